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
