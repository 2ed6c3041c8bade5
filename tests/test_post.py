import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def post(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), bench],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def assert_fails(result, message):
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def figures(stdout):
    lines = [line for line in stdout.splitlines() if not line.startswith("#")]
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


def test_ac_figures(tmp_path):
    shutil.copy(CASES / "ac_response.txt", tmp_path / "ac.txt")
    result = post("ac", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values == pytest.approx({"gain_10hz_db": -0.50001, "fc_hz": 233.6}, rel=2e-5)


def test_thd_figures(tmp_path):
    shutil.copy(CASES / "tone_20hz.txt", tmp_path / "thd.txt")
    result = post("thd", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["hd2_db"] == pytest.approx(-46.0, abs=0.01)


def test_thd_codes_read_their_own_records(tmp_path):
    shutil.copy(CASES / "tone_20hz.txt", tmp_path / "thd_code0.txt")
    shutil.copy(CASES / "tone_20hz_odd.txt", tmp_path / "thd_code7.txt")
    shutil.copy(CASES / "tone_20hz_odd.txt", tmp_path / "thd.txt")
    result = post("thd_codes", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["hd2_code0_db"] == pytest.approx(-46.0, abs=0.01)
    assert values["hd3_code0_db"] == pytest.approx(-52.0, abs=0.01)
    assert values["hd2_code7_db"] == pytest.approx(-50.0, abs=0.01)
    assert values["hd3_code7_db"] == pytest.approx(-48.0, abs=0.01)
    assert values["thd_code7_db"] == pytest.approx(
        10 * math.log10(sum(10 ** (level / 10) for level in (-50, -48, -55, -60, -66))), abs=0.01)


def test_tran_figures(tmp_path):
    shutil.copy(CASES / "tran_40hz_2khz.txt", tmp_path / "tran.txt")
    result = post("tran", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_40hz_db"] == pytest.approx(0.0, abs=1e-4)
    assert values["atten_2khz_db"] == pytest.approx(36.0, abs=1e-3)


def test_startup_figures(tmp_path):
    shutil.copy(CASES / "startup_overshoot.txt", tmp_path / "startup.txt")
    result = post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_ms"] == pytest.approx(2.0667, abs=1e-3)
    assert values["power_uw"] == pytest.approx(1.3, rel=1e-6)
    assert values["gate_settle_ms"] == pytest.approx(2.9667, abs=1e-3)


def test_startup_gate_still_moving_fails(tmp_path):
    shutil.copy(CASES / "startup_gate_creeping.txt", tmp_path / "startup.txt")
    result = post("startup", tmp_path)
    assert_fails(result, "gate2 is still moving")


def test_startup_power_is_the_last_two_milliseconds(tmp_path):
    shutil.copy(CASES / "startup_decaying_current.txt", tmp_path / "startup.txt")
    result = post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    # 1.3 V times the mean of 1 uA + 0.5 uA exp(-t / 4 ms) from 13 to 15 ms
    mean = 1e-6 + 0.5e-6 * 4e-3 / 2e-3 * (math.exp(-13 / 4) - math.exp(-15 / 4))
    assert figures(result.stdout)["power_uw"] == pytest.approx(1.3 * mean * 1e6, rel=1e-5)


def test_startup_too_late_for_the_power_window_fails(tmp_path):
    shutil.copy(CASES / "startup_settles_late.txt", tmp_path / "startup.txt")
    result = post("startup", tmp_path)
    assert_fails(result, "too late for a 2 ms power window")


def test_startup_late_figures(tmp_path):
    shutil.copy(CASES / "startup_late.txt", tmp_path / "startup_late.txt")
    result = post("startup_late", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_ms"] == pytest.approx(4.4385, abs=1e-3)
    assert values["node1_settle_ms"] == pytest.approx(4.0583, abs=1e-3)
    assert values["vocm_peak_v"] == pytest.approx(1.15, abs=1e-6)
    assert values["node1_peak_v"] == pytest.approx(1.10, abs=1e-6)
    assert values["gate_settle_ms"] == pytest.approx(3.5861, abs=1e-3)


@pytest.mark.parametrize("case, node", [("startup_late_latched.txt", "output"),
                                        ("startup_late_node1_latched.txt", "node 1")])
def test_startup_late_latch_fails(tmp_path, case, node):
    shutil.copy(CASES / case, tmp_path / "startup_late.txt")
    result = post("startup_late", tmp_path)
    assert_fails(result, f"{node} common mode never settles")


def test_cmstep_figures(tmp_path):
    shutil.copy(CASES / "cmstep.txt", tmp_path / "cmstep.txt")
    result = post("cmstep", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["n1_step_mv"] == pytest.approx(3.0, rel=1e-3)
    assert values["n1_zeta"] == pytest.approx(0.17, rel=0.01)
    assert values["n1_ring_hz"] == pytest.approx(11.8e3 * math.sqrt(1 - 0.17 ** 2), rel=0.01)
    assert values["n1_pm_est_deg"] == pytest.approx(19.29, abs=0.3)
    assert values["out_step_mv"] == pytest.approx(9.0, rel=1e-3)
    assert values["out_overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert "out_zeta" not in values
    assert "# out: no ringing" in result.stdout


def copy_cm_gain(folder, replace=None):
    for millivolts in (450, 500, 550):
        case = replace if replace and millivolts == 450 else f"cm_gain_{millivolts}mv.txt"
        shutil.copy(CASES / case, folder / f"cm_gain_{millivolts}mv.txt")


def test_cm_gain_figures(tmp_path):
    copy_cm_gain(tmp_path)
    result = post("cm_gain", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_cm450_db"] == pytest.approx(-0.23, abs=1e-5)
    assert values["gain_cm500_db"] == pytest.approx(-0.10, abs=1e-5)
    assert values["gain_cm550_db"] == pytest.approx(-0.07, abs=1e-5)
    assert values["cm_gain_change_db"] == pytest.approx(0.16, abs=1e-5)


@pytest.mark.parametrize("case, message", [
    ("cm_gain_450mv_at_500mv.txt", "input common mode is 0.5 V in the 450 mV record"),
    ("cm_gain_below_10hz.txt", "outside the sweep"),
    ("response_garbled.txt", "not a number"),
    ("ac_response.txt", "expected ['vdb(outp,outn)', 'incm']")])
def test_cm_gain_bad_record_fails(tmp_path, case, message):
    copy_cm_gain(tmp_path, replace=case)
    result = post("cm_gain", tmp_path)
    assert_fails(result, message)


def test_cm_gain_missing_record_fails(tmp_path):
    copy_cm_gain(tmp_path)
    (tmp_path / "cm_gain_550mv.txt").unlink()
    result = post("cm_gain", tmp_path)
    assert_fails(result, "cm_gain_550mv.txt: no such file")


def test_cm_50hz_figures(tmp_path):
    shutil.copy(CASES / "cm_50hz.txt", tmp_path / "cm_50hz.txt")
    result = post("cm_50hz", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["out_50hz_uv"] == pytest.approx(30.0, rel=1e-5)
    assert values["rejection_db"] == pytest.approx(20 * math.log10(0.1 / 30e-6), abs=1e-4)
    assert values["change_uv"] == pytest.approx(0.278, abs=0.01)


@pytest.mark.parametrize("case, message", [
    ("cm_50hz_unsettled.txt", "has not settled"),
    ("cm_50hz_no_tone.txt", "mV peak, not 100 mV")])
def test_cm_50hz_bad_record_fails(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "cm_50hz.txt")
    result = post("cm_50hz", tmp_path)
    assert_fails(result, message)


def test_trim_step_figures(tmp_path):
    shutil.copy(CASES / "trim_step.txt", tmp_path / "trim_step.txt")
    result = post("trim_step", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["to111_disturbance_mv"] == pytest.approx(12 * math.exp(-0.1), rel=1e-5)
    assert values["to111_settle_ms"] == pytest.approx(2 * math.log(12), abs=5e-3)
    assert values["to111_vocm_extreme_v"] == pytest.approx(0.498 + 0.022 * math.exp(-0.2), abs=1e-5)
    assert values["to111_vocm_settle_ms"] == pytest.approx(math.log(22 / 5), abs=0.02)
    assert values["to000_disturbance_mv"] == pytest.approx(15 * math.exp(-0.2 / 1.5), rel=1e-5)
    assert values["to000_settle_ms"] == pytest.approx(1.5 * math.log(15), abs=5e-3)
    assert values["to000_vocm_extreme_v"] == pytest.approx(0.498 - 0.055 * math.exp(-0.4), abs=1e-5)
    assert values["to000_vocm_settle_ms"] == pytest.approx(0.5 * math.log(55 / 5), abs=0.03)
    assert values["to000_fit_change_uv"] < 1e-3

    # the 40 Hz dip of up to 1.5 mV averages to half of it
    assert values["to000_vocm_settled_v"] == pytest.approx(0.498 - 0.75e-3, abs=1e-9)
    assert values["to000_vocm_settled_low_v"] == pytest.approx(0.498 - 1.5e-3, abs=1e-9)


def test_trim_step_latch_fails(tmp_path):
    shutil.copy(CASES / "trim_step_latched.txt", tmp_path / "trim_step.txt")
    result = post("trim_step", tmp_path)
    assert_fails(result, "settles at 0.443 V after the step to 000, not within 5 mV of 0.5 V: latched")


def test_trim_step_needs_the_planned_codes(tmp_path):
    def stay_at_110(columns):
        columns["v(trim2)"] = np.where(columns["time"] > 0.025, 1.3, 0.0)
        columns["v(trim1)"] = np.where(columns["time"] > 0.175, 1.3, columns["v(trim1)"])

    rewrite(CASES / "trim_step.txt", tmp_path / "trim_step.txt", stay_at_110)
    result = post("trim_step", tmp_path)
    assert_fails(result, "trim pins run through codes 011, 111, 110, not 011, 111, 000")


@pytest.mark.parametrize("bench, case", [
    ("ac", None), ("ac", "response_garbled.txt"), ("ac", "response_swapped_rows.txt"),
    ("ac", "butterworth_250hz.txt"), ("ac", "response_flat.txt"), ("ac", "tone_20hz_truncated.txt"),
    ("thd", None), ("thd", "tone_20hz_truncated.txt"), ("thd", "tone_20hz_garbled.txt"),
    ("tran", None), ("startup", None), ("startup", "startup_unsettled.txt"),
    ("startup_late", None), ("startup_late", "startup_overshoot.txt"),
    ("cmstep", None), ("cmstep", "tone_20hz_truncated.txt"),
    ("cm_gain", None), ("cm_50hz", None), ("cm_50hz", "cm_50hz_truncated.txt"),
    ("cm_50hz", "cm_50hz_garbled.txt"), ("cm_50hz", "tone_20hz.txt"),
    ("trim_step", None), ("trim_step", "trim_step_garbled.txt"), ("trim_step", "tone_20hz.txt")])
def test_bad_input_fails(tmp_path, bench, case):
    if case:
        shutil.copy(CASES / case, tmp_path / f"{bench}.txt")
    result = post(bench, tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith(f"post {bench}: ")
    assert result.stdout == ""


# windows and scales that the named cases leave free

def rewrite(source, target, change):
    """Copy a wrdata case with change(columns) applied to its columns."""
    from khub_meas import read_wrdata

    columns = read_wrdata(source)
    change(columns)
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    text = " ".join(f"{name:<17}" for name in names) + "\n"
    text += "".join(" ".join(f"{value: .10e}" for value in row) + "\n" for row in rows)
    target.write_text(text)


def test_tran_gain_uses_the_measured_input(tmp_path):
    def halve(columns):
        columns["v(outp,outn)"] = columns["v(outp,outn)"] / 2
        columns["v(din)"] = columns["v(din)"] / 2

    rewrite(CASES / "tran_40hz_2khz.txt", tmp_path / "tran.txt", halve)
    result = post("tran", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_40hz_db"] == pytest.approx(0.0, abs=1e-4)
    assert values["atten_2khz_db"] == pytest.approx(36.0, abs=1e-3)


def test_startup_late_peaks_only_after_the_late_reference(tmp_path):
    def spike(columns):
        early = (columns["time"] > 0.9e-3) & (columns["time"] < 1.1e-3)
        columns["vocm"][early] = 1.4
        columns["n1cm"][early] = 1.4

    rewrite(CASES / "startup_late.txt", tmp_path / "startup_late.txt", spike)
    result = post("startup_late", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["vocm_peak_v"] == pytest.approx(1.15, abs=1e-6)
    assert values["node1_peak_v"] == pytest.approx(1.10, abs=1e-6)


def test_cmstep_output_window_starts_before_its_own_step(tmp_path):
    def bump(columns):
        during_node1 = (columns["time"] > 1.2e-3) & (columns["time"] < 1.5e-3)
        columns["vocm"][during_node1] += 5e-3

    rewrite(CASES / "cmstep.txt", tmp_path / "cmstep.txt", bump)
    result = post("cmstep", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["out_step_mv"] == pytest.approx(9.0, rel=1e-3)
    assert values["out_overshoot_pct"] == pytest.approx(0, abs=1e-3)


# khub4 benches, on records captured from their tt runs

THD4_PRINTED = {"thd_band1_db": -43.0701, "hd3_band1_db": -43.0742,
                "thd_band0_db": -39.351, "hd3_band0_db": -39.3542}


def copy_case(bench, folder):
    for path in (CASES / bench).iterdir():
        shutil.copy(path, folder / path.name)


def rewrite_loop(source, target, change):
    """Copy a complex loop record with change(frequency, loop) applied to its loop gain."""
    from khub_meas import read_wrdata

    columns = read_wrdata(source, scale="frequency")
    (name,) = [key for key in columns if key != "frequency"]
    loop = change(columns["frequency"], columns[name])
    text = f"{'frequency':<17} {name:<17} {name:<17}\n"
    text += "".join(f"{freq: .10e} {value.real: .10e} {value.imag: .10e}\n"
                    for freq, value in zip(columns["frequency"], loop))
    target.write_text(text)


def test_thd4_figures(tmp_path):
    copy_case("thd4", tmp_path)
    result = post("thd4", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["thd_band1_db", "hd3_band1_db", "thd_band0_db", "hd3_band0_db"]

    # the bench printed these from every sample; the cases keep every fifth
    assert values == pytest.approx(THD4_PRINTED, abs=0.02)


def test_thd4_records_hold_their_own_band(tmp_path):
    copy_case("thd4", tmp_path)
    (tmp_path / "thd4_band1.txt").rename(tmp_path / "swap.txt")
    (tmp_path / "thd4_band0.txt").rename(tmp_path / "thd4_band1.txt")
    (tmp_path / "swap.txt").rename(tmp_path / "thd4_band0.txt")
    assert_fails(post("thd4", tmp_path), "band pin is not at 1 over the whole thd4_band1.txt record")


def test_thd4_needs_each_band_tone(tmp_path):
    # the 40 Hz band's record still driven at 20 Hz, as if the sine had not been altered
    def twenty_hz(columns):
        columns["v(din)"] = 0.1 * np.sin(2 * math.pi * 20.0 * columns["time"])

    copy_case("thd4", tmp_path)
    rewrite(CASES / "thd4" / "thd4_band0.txt", tmp_path / "thd4_band0.txt", twenty_hz)
    assert_fails(post("thd4", tmp_path), "input holds")


@pytest.mark.parametrize("name", ["thd4_band1.txt", "thd4_band0.txt"])
def test_thd4_missing_record_fails(tmp_path, name):
    copy_case("thd4", tmp_path)
    (tmp_path / name).unlink()
    assert_fails(post("thd4", tmp_path), f"{name}: no such file")


STARTUP4_PRINTED = {
    "band1_settle_ms": 1.61584, "a_band1_settle_ms": 1.63206, "power_band1_uw": 2.90529,
    "band0_settle_ms": 1.80792, "a_band0_settle_ms": 1.91172, "power_band0_uw": 1.84137,
    "to0_settle_ms": 0.283971, "a_to0_settle_ms": 0.291182, "to0_vocm_extreme_v": 0.313151,
    "to1_settle_ms": 0.0450607, "a_to1_settle_ms": 0.053185, "to1_vocm_extreme_v": 0.590459,
    "a_settle_ms": 1.91172}

STARTUP4_NAMES = ["band1_settle_ms", "a_band1_settle_ms", "power_band1_uw",
                  "band0_settle_ms", "a_band0_settle_ms", "power_band0_uw",
                  "to0_settle_ms", "a_to0_settle_ms", "to0_vocm_extreme_v",
                  "to1_settle_ms", "a_to1_settle_ms", "to1_vocm_extreme_v", "a_settle_ms"]


def test_startup4_figures(tmp_path):
    copy_case("startup4", tmp_path)
    result = post("startup4", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == STARTUP4_NAMES

    # the cases keep every fourth sample, about 40 us apart
    for name, printed in STARTUP4_PRINTED.items():
        if name.startswith("power"):
            assert values[name] == pytest.approx(printed, rel=0.005), name
        elif name.endswith("_v"):
            assert values[name] == pytest.approx(printed, abs=0.02), name
        else:
            assert values[name] == pytest.approx(printed, abs=0.03), name
    assert values["a_settle_ms"] == max(values[name] for name in STARTUP4_NAMES[:-1]
                                        if name.startswith("a_"))


def test_startup4_latch_after_the_band_change_fails(tmp_path):
    def latch(columns):
        after = columns["time"] > 14e-3
        columns["vocm"][after] = 0.33

    copy_case("startup4", tmp_path)
    rewrite(CASES / "startup4" / "startup4_band1.txt", tmp_path / "startup4_band1.txt", latch)
    assert_fails(post("startup4", tmp_path), "output common mode after the change to band 0 never settles")


def test_startup4_settling_must_hold_before_the_change(tmp_path):
    # stage A enters the band 1.5 ms before the change, too late for the 2 ms hold
    def late(columns):
        early = (columns["time"] > 1e-3) & (columns["time"] < 11e-3)
        columns["vacm"][early] = 0.9

    copy_case("startup4", tmp_path)
    rewrite(CASES / "startup4" / "startup4_band0.txt", tmp_path / "startup4_band0.txt", late)
    assert_fails(post("startup4", tmp_path), "stage A output common mode in band 0 is still outside the band")


def test_startup4_slowest_stage_a_case_is_reported(tmp_path):
    def slow(columns):
        columns["vacm"][(columns["time"] > 1e-3) & (columns["time"] < 7e-3)] = 0.9

    copy_case("startup4", tmp_path)
    rewrite(CASES / "startup4" / "startup4_band0.txt", tmp_path / "startup4_band0.txt", slow)
    result = post("startup4", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["a_band0_settle_ms"] == pytest.approx(7.0, abs=0.06)
    assert values["a_settle_ms"] == values["a_band0_settle_ms"]


def test_startup4_band_pin_must_change_once(tmp_path):
    def stuck(columns):
        columns["v(band)"] = columns["v(vdd)"].copy()

    copy_case("startup4", tmp_path)
    rewrite(CASES / "startup4" / "startup4_band1.txt", tmp_path / "startup4_band1.txt", stuck)
    assert_fails(post("startup4", tmp_path), "band pin does not start at 1 and change once to 0")


def test_startup4_power_is_taken_before_the_band_change(tmp_path):
    def surge(columns):
        columns["isupply"][columns["time"] > 12.6e-3] *= 10

    copy_case("startup4", tmp_path)
    rewrite(CASES / "startup4" / "startup4_band1.txt", tmp_path / "startup4_band1.txt", surge)
    result = post("startup4", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["power_band1_uw"] == pytest.approx(
        STARTUP4_PRINTED["power_band1_uw"], rel=0.005)


CM_LOOPS = ("a_node1", "a_out", "b_node1", "b_out")
CMLOOP4_PRINTED = {
    "ugf_a_node1_band1_khz": 5.12188, "pm_a_node1_band1_deg": 63.6891,
    "ugf_a_out_band1_khz": 6.19917, "pm_a_out_band1_deg": 55.2213,
    "ugf_b_node1_band1_khz": 5.19584, "pm_b_node1_band1_deg": 64.3979,
    "ugf_b_out_band1_khz": 8.08404, "pm_b_out_band1_deg": 59.1781, "pm_band1_deg": 55.2213,
    "ugf_a_node1_band0_khz": 1.40383, "pm_a_node1_band0_deg": 78.919,
    "ugf_a_out_band0_khz": 2.36771, "pm_a_out_band0_deg": 60.4259,
    "ugf_b_node1_band0_khz": 1.40348, "pm_b_node1_band0_deg": 78.9793,
    "ugf_b_out_band0_khz": 3.05407, "pm_b_out_band0_deg": 58.8965, "pm_band0_deg": 58.8965}


def test_cmloop4_figures(tmp_path):
    copy_case("cmloop4", tmp_path)
    result = post("cmloop4", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    names = []
    for band in (1, 0):
        for loop in CM_LOOPS:
            names += [f"ugf_{loop}_band{band}_khz", f"pm_{loop}_band{band}_deg"]
        names.append(f"pm_band{band}_deg")
    assert list(values) == names
    assert values == pytest.approx(CMLOOP4_PRINTED, abs=1e-3)
    for band in (1, 0):
        assert values[f"pm_band{band}_deg"] == min(values[f"pm_{loop}_band{band}_deg"] for loop in CM_LOOPS)


def test_cmloop4_margin_is_the_worst_loop_of_its_band(tmp_path):
    # stage B's output loop given an extra 60 degrees of lag becomes the worst in band 0
    def lag(freq, loop):
        return loop * np.exp(-1j * np.radians(60.0))

    copy_case("cmloop4", tmp_path)
    rewrite_loop(CASES / "cmloop4" / "cmloop4_b_out_band0.txt", tmp_path / "cmloop4_b_out_band0.txt", lag)
    result = post("cmloop4", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pm_b_out_band0_deg"] == pytest.approx(CMLOOP4_PRINTED["pm_b_out_band0_deg"] - 60.0, abs=1e-3)
    assert values["pm_band0_deg"] == values["pm_b_out_band0_deg"]
    assert values["pm_band1_deg"] == pytest.approx(CMLOOP4_PRINTED["pm_band1_deg"], abs=1e-3)


def test_cmloop4_loop_below_unity_fails(tmp_path):
    copy_case("cmloop4", tmp_path)
    rewrite_loop(CASES / "cmloop4" / "cmloop4_a_node1_band1.txt", tmp_path / "cmloop4_a_node1_band1.txt",
                 lambda freq, loop: loop / 1e3)
    assert_fails(post("cmloop4", tmp_path), "a_node1 loop in band 1: loop gain is below unity")


@pytest.mark.parametrize("name", [f"cmloop4_{loop}_band{band}.txt" for loop in CM_LOOPS for band in (1, 0)])
def test_cmloop4_missing_record_fails(tmp_path, name):
    copy_case("cmloop4", tmp_path)
    (tmp_path / name).unlink()
    assert_fails(post("cmloop4", tmp_path), f"{name}: no such file")
