import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from khub_meas import OutputError, model, read_figures, read_wrdata
from khub_meas.spice import run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELL = CASES / "model_cell_tt"


# transfer fit

def cubic(vd, gm0, alpha1, alpha2, offset=0.0):
    return offset + gm0 * (1 + alpha1 * vd + alpha2 * vd ** 2) * vd


def test_transfer_fit_recovers_the_cubic():
    vd = np.linspace(-0.15, 0.15, 61)
    fit = model.fit_transfer(vd, cubic(vd, 140e-9, 0.3, -2.5, offset=1e-10))
    assert fit["gm0"] == pytest.approx(140e-9, rel=1e-9)
    assert fit["alpha1"] == pytest.approx(0.3, rel=1e-6)
    assert fit["alpha2"] == pytest.approx(-2.5, rel=1e-6)
    assert fit["offset_current"] == pytest.approx(1e-10, rel=1e-6)


def test_transfer_fit_rejects_an_inverted_cell():
    vd = np.linspace(-0.15, 0.15, 61)
    with pytest.raises(ValueError):
        model.fit_transfer(vd, cubic(vd, -140e-9, 0.0, -2.5))


@pytest.mark.parametrize("vd", [np.linspace(0, 0.15, 31), np.linspace(-0.15, 0.15, 5)])
def test_transfer_fit_needs_both_signs_and_points(vd):
    with pytest.raises(ValueError):
        model.fit_transfer(vd, cubic(vd, 140e-9, 0.0, -2.5))


def test_transfer_fit_rejects_nan():
    vd = np.linspace(-0.15, 0.15, 61)
    current = cubic(vd, 140e-9, 0.0, -2.5)
    current[10] = math.nan
    with pytest.raises(ValueError):
        model.fit_transfer(vd, current)


def saturating(vd, gm0, alpha2, edge):
    """A cubic up to edge, then a straight rise at half the cubic's slope there."""
    inner = gm0 * (1 + alpha2 * vd ** 2) * vd
    outside = np.abs(vd) > edge
    slope = gm0 * (1 + 3 * alpha2 * edge ** 2)
    at_edge = gm0 * (1 + alpha2 * edge ** 2) * edge
    ramp = at_edge + slope * (np.abs(vd) - edge) * 0.5
    inner[outside] = np.sign(vd[outside]) * ramp[outside]
    return inner


def test_saturation_edge_and_knee():
    vd = np.linspace(-0.45, 0.45, 181)
    current = saturating(vd, 140e-9, -2.5, 0.25)
    inside = np.abs(vd) <= 0.15 + 1e-9
    fit = model.fit_transfer(vd[inside], current[inside])
    vdfit, vdknee = model.fit_saturation(vd, current, fit)
    # the rise at half the cubic's slope parts from it by 2% near 0.27 V
    assert 0.25 <= vdfit < 0.275
    slope = 140e-9 * (1 + 3 * -2.5 * vdfit ** 2)
    cubic_edge = 140e-9 * (1 + -2.5 * vdfit ** 2) * vdfit
    rise = current[-1] - cubic_edge
    assert vdknee == pytest.approx(rise / slope, rel=1e-6)


def test_saturation_needs_a_rising_cell():
    vd = np.linspace(-0.45, 0.45, 181)
    current = 140e-9 * vd
    fit = {"gm0": 140e-9, "alpha1": 0.0, "alpha2": -2.5, "offset_current": 0.0}
    with pytest.raises(ValueError):
        model.fit_saturation(vd, current, fit)


def test_differential_current_halves_the_difference():
    assert model.differential_current([3.0], [-1.0])[0] == pytest.approx(2.0)


# output, capacitance and phase

def test_output_conductance_from_a_sweep():
    vod = np.linspace(-0.05, 0.05, 11)
    gout = 3e-9
    current = -gout * vod / 2
    assert model.fit_output_conductance(vod, current) == pytest.approx(gout)
    with pytest.raises(ValueError):
        model.fit_output_conductance(vod, -current)


def test_capacitance_from_a_current():
    current = 2 * math.pi * 100 * 2e-12 * 0.5
    assert model.capacitance(100, current, 0.5) == pytest.approx(2e-12, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        model.capacitance(100, -current, 0.5)


def test_excess_delay_of_a_first_order_lag():
    frequency = np.array([100.0, 150.0, 200.0])
    tau = 10e-6
    current = 140e-9 / (1 + 2j * math.pi * frequency * tau)
    assert model.excess_delay(frequency, current) == pytest.approx(tau, rel=1e-6)
    with pytest.raises(ValueError):
        model.excess_delay(frequency, np.conj(current))


# noise fit

def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(np.log10(0.25), np.log10(500), 81)
    sth, kf = model.fit_noise(frequency, 3e-26 + 6e-25 / frequency)
    assert sth == pytest.approx(3e-26, rel=1e-6)
    assert kf == pytest.approx(6e-25, rel=1e-6)


def test_noise_fit_of_white_noise_alone():
    frequency = np.logspace(0, 3, 31)
    sth, kf = model.fit_noise(frequency, np.full(31, 2e-26))
    assert sth == pytest.approx(2e-26, rel=1e-6)
    assert kf == pytest.approx(0, abs=1e-30)


@pytest.mark.parametrize("damage", ["nan", "zero", "falling", "short"])
def test_noise_fit_rejects_damaged_records(damage):
    frequency = np.logspace(np.log10(0.25), np.log10(500), 81)
    psd = 3e-26 + 6e-25 / frequency
    if damage == "nan":
        psd[5] = math.nan
    elif damage == "zero":
        psd[5] = 0
    elif damage == "falling":
        frequency = frequency[::-1]
    else:
        frequency, psd = frequency[:3], psd[:3]
    with pytest.raises(ValueError):
        model.fit_noise(frequency, psd)


# captured cell records

def test_cell_parameters_from_captured_records():
    params = model.cell_parameters(CELL)
    assert params["gm0"] == pytest.approx(138.427e-9, rel=1e-5)
    assert params["alpha2"] == pytest.approx(-2.50845, rel=1e-5)
    assert params["gout"] == pytest.approx(2.92164e-9, rel=1e-5)
    assert params["cin"] == pytest.approx(2378.46e-15, rel=1e-5, abs=0)
    assert params["cout"] == pytest.approx(1077.17e-15, rel=1e-5, abs=0)
    assert params["tau"] == pytest.approx(10.165e-6, rel=1e-4)
    assert params["vdfit"] == pytest.approx(0.28)
    assert params["vdknee"] == pytest.approx(0.1266720347212033, rel=1e-6)
    assert set(model.PARAMETERS) <= set(params)


@pytest.mark.parametrize("name", ["cell_transfer.txt", "cell_noise.txt", "cell_input_ac.txt"])
def test_cell_parameters_need_every_record(tmp_path, name):
    for record in CELL.glob("cell_*.txt"):
        shutil.copy(record, tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(OutputError):
        model.cell_parameters(tmp_path)


def test_cell_record_cut_short_fails(tmp_path):
    for record in CELL.glob("cell_*.txt"):
        shutil.copy(record, tmp_path)
    text = (tmp_path / "cell_transfer.txt").read_text()
    (tmp_path / "cell_transfer.txt").write_text(text[:-20])
    with pytest.raises(OutputError):
        model.cell_parameters(tmp_path)


# decks and figures

def test_model_deck_sets_every_parameter():
    params = model.cell_parameters(CELL)
    deck = model.model_filter_deck("header.spice", ".", params, "khub_cap.spice")
    for name in model.PARAMETERS:
        assert f".param {name}=" in deck
    del params["tau"]
    with pytest.raises(ValueError):
        model.model_filter_deck("header.spice", ".", params, "khub_cap.spice")


NETLIST = """\
* The cells of bench model
* khub_gm, extracted by Magic
.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc
X0 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
.ends khub_gm
* khub_cap, extracted by Magic
.SUBCKT khub_cap n1p n1n outp outn vss
X0 n1p n1n sky130_fd_pr__cap_mim_m3_1 l=26.85 w=26.85
+ m=1
Cw0 n1n n1p 2.2e-12
.ends khub_cap
"""


def test_model_deck_takes_the_benchs_capacitor_array(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    capacitors = model.capacitor_array(netlist, tmp_path)
    text = capacitors.read_text()
    assert text.startswith(".SUBCKT khub_cap") and text.rstrip().endswith(".ends khub_cap")
    assert "Cw0 n1n n1p 2.2e-12" in text and "khub_gm" not in text
    deck = model.model_filter_deck("header.spice", ".", model.cell_parameters(CELL), capacitors)
    assert f".include {capacitors.resolve()}" in deck


@pytest.mark.parametrize("text", [NETLIST.split("* khub_cap")[0], NETLIST.replace(".ends khub_cap\n", "")])
def test_capacitor_array_missing_or_cut_short_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(OutputError):
        model.capacitor_array(netlist, tmp_path)


def figures(fc, thd, noise):
    return {"fc_hz": fc, "gain_10hz_db": 0.0, "thd_db": thd, "noise_uvrms": noise}


@pytest.mark.parametrize("transistor, model_fc, error", [(250.0, 240.0, 4.0), (240.0, 250.0, 25 / 6)])
def test_agreement_in_both_orders(transistor, model_fc, error):
    values = model.agreement(figures(transistor, -50.0, 40.0), figures(model_fc, -53.0, 44.0))
    assert values["fc_err_pct"] == pytest.approx(error)
    assert values["thd_diff_db"] == pytest.approx(3.0)
    assert values["noise_diff_pct"] == pytest.approx(10.0)
    swapped = model.agreement(figures(transistor, -53.0, 44.0), figures(model_fc, -50.0, 40.0))
    assert swapped["thd_diff_db"] == pytest.approx(3.0)
    assert swapped["noise_diff_pct"] == pytest.approx(100 * (1 - 40 / 44))


# overload step

def overload(tau):
    """A 0.4 V output held to 11 ms that decays with tau, and a CM sag that does too."""
    time = np.linspace(0, 25e-3, 2501)
    released = np.maximum(time - 11e-3, 0)
    vout = np.where(time < 1e-3, 0.0, 0.4)
    vout = np.where(time < 11e-3, vout, 0.4 * np.exp(-released / tau))
    vocm = np.where((time >= 1e-3) & (time < 11e-3), 0.35, 0.5)
    vocm = np.where(time < 11e-3, vocm, 0.5 - 0.15 * np.exp(-released / tau))
    return time, vout, vocm


def test_overload_recovery_of_a_first_order_decay():
    time, vout, vocm = overload(1e-3)
    figures = model.overload_recovery(time, vout, vocm, 11e-3, 4e-3, 0.5, 0.05)
    # 0.4 exp(-t / tau) falls to 4 mV after tau ln 100, and 0.15 exp(-t / tau) to 50 mV after tau ln 3
    assert figures["recovery_ms"] == pytest.approx(math.log(100), rel=2e-3)
    assert figures["cm_recovery_ms"] == pytest.approx(math.log(3), rel=5e-3)
    assert figures["peak_mv"] == pytest.approx(400)
    assert figures["vocm_min_v"] == pytest.approx(0.35)


def test_overload_recovery_fails_when_the_output_stays_out():
    time, vout, vocm = overload(1e-3)
    vout[-1] = 0.2
    with pytest.raises(ValueError):
        model.overload_recovery(time, vout, vocm, 11e-3, 4e-3, 0.5, 0.05)
    with pytest.raises(ValueError):
        model.overload_recovery(time, vout, vocm, 30e-3, 4e-3, 0.5, 0.05)


# the model filter's cutoff alone

def test_cutoff_deck_runs_the_filters_ac_alone():
    control = model.cutoff_control("model")
    full = model._filter_control("model")
    sweep = "ac dec 50 1 10k\nwrdata model_ac.txt vdb(outp,outn)\n"
    assert sweep in control and sweep in full
    assert "noise" not in control and "tran" not in control
    assert 'echo "model_complete = 1"' in control


def test_model_cutoff_reads_the_ac_record(tmp_path):
    shutil.copy(CASES / "ac_response.txt", tmp_path / "model_ac.txt")
    assert model.model_cutoff(tmp_path, "model") == pytest.approx(233.6, rel=2e-4)
    with pytest.raises(OutputError, match="no such file"):
        model.model_cutoff(tmp_path, "transistor")
    shutil.copy(CASES / "response_garbled.txt", tmp_path / "model_ac.txt")
    with pytest.raises(OutputError, match="not a number"):
        model.model_cutoff(tmp_path, "model")


# one filter run's figures, as the model bench reads them

def filter_run(folder, prefix, ac="ac_response.txt"):
    shutil.copy(CASES / ac, folder / f"{prefix}_ac.txt")
    shutil.copy(CASES / "trim_noise.txt", folder / f"{prefix}_noise.txt")
    tone = (CASES / "tone_20hz.txt").read_text()
    (folder / f"{prefix}_thd.txt").write_text(tone.replace("v(outp,outn)", "vout        ", 1))


def test_filter_figures_of_known_records(tmp_path):
    filter_run(tmp_path, "transistor")
    values = model.filter_figures(tmp_path, "transistor")
    assert values["fc_hz"] == pytest.approx(233.6, rel=2e-4)
    assert values["gain_10hz_db"] == pytest.approx(-0.5, abs=1e-3)
    # HD2 at -46 dB and HD3 at -52 dB, higher harmonics none
    assert values["thd_db"] == pytest.approx(10 * math.log10(10 ** -4.6 + 10 ** -5.2), abs=0.01)
    assert values["noise_uvrms"] == pytest.approx(34.39, rel=5e-3)


@pytest.mark.parametrize("damage, message", [
    ("garbled", "not a number"),
    ("missing", "no such file"),
])
def test_filter_figures_reject_damaged_records(tmp_path, damage, message):
    filter_run(tmp_path, "model", ac="response_garbled.txt" if damage == "garbled" else "ac_response.txt")
    if damage == "missing":
        (tmp_path / "model_thd.txt").unlink()
    with pytest.raises(OutputError, match=message):
        model.filter_figures(tmp_path, "model")


# model decks through ngspice, on stand-in cells

HEADER = CASES / "model_decks_header.spice"
STAND_INS = CASES / "model_decks_cells.spice"
VDD = 1.3
BOLTZMANN = 1.380649e-23

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

TRIM_PROBE = """\
.control
op
let bit2 = v(trim2)
let bit1 = v(trim1)
let bit0 = v(trim0)
print bit2 bit1 bit0
.endc
.end
"""


def spice_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    return folder


def trim_pins(folder, deck):
    """trim2, trim1 and trim0 at the operating point of a deck ending in TRIM_PROBE."""
    figures = read_figures(run_deck(folder, "trim", deck))
    return [figures[f"bit{bit}"] for bit in (2, 1, 0)]


def code_pins(code):
    return [VDD * (code >> bit & 1) for bit in (2, 1, 0)]


def cell_circuit(code=model.DEFAULT_CODE):
    deck = model.cell_deck(HEADER, STAND_INS, code=code)
    return deck[:deck.index(".control\n")]


def includes(deck):
    return [line.split(None, 1)[1] for line in deck.splitlines() if line.startswith(".include")]


def seconds(text):
    return float(text[:-1]) * {"m": 1e-3, "u": 1e-6}[text[-1]]


# cell deck

def test_cell_deck_includes_header_then_netlist_by_full_path(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    deck = model.cell_deck("header.spice", "cells/khub.spice")
    here = tmp_path.resolve()
    lines = deck.splitlines()
    assert lines[0] == "* khub_gm characterisation for its model"
    assert lines[1:3] == [f".include {here / 'header.spice'}", f".include {here / 'cells' / 'khub.spice'}"]
    assert len(includes(deck)) == 2
    assert deck.endswith(".endc\n.end\n")


def test_cell_deck_default_code_is_011():
    assert model.DEFAULT_CODE == 3
    assert ".param code=3\n" in model.cell_deck(HEADER, STAND_INS)


@needs_ngspice
@pytest.mark.parametrize("code", range(8))
def test_cell_deck_code_reaches_the_trim_pins(tmp_path, code):
    pins = trim_pins(spice_folder(tmp_path), cell_circuit(code) + TRIM_PROBE)
    assert pins == pytest.approx(code_pins(code), abs=1e-9)


@needs_ngspice
def test_cell_deck_records_give_the_stand_ins_parameters(tmp_path):
    folder = spice_folder(tmp_path)
    run_deck(folder, "cell", model.cell_deck(HEADER, STAND_INS), "cell_complete")

    # sweeps symmetric about zero and with both ends
    transfer = read_wrdata(folder / "cell_transfer.txt", ["i(eoutp)", "i(eoutn)"])
    assert transfer["v-sweep"] == pytest.approx(np.linspace(-0.45, 0.45, 181), abs=1e-9)
    output = read_wrdata(folder / "cell_output.txt", ["i(eoutp)", "i(eoutn)"])
    assert output["v-sweep"] == pytest.approx(np.linspace(-0.05, 0.05, 11), abs=1e-9)
    noise = read_wrdata(folder / "cell_noise.txt", ["onoise_spectrum"])
    assert noise["frequency"][0] <= model.NOISE_FIT_HZ[0] and noise["frequency"][-1] >= model.NOISE_FIT_HZ[1]

    # pytest.approx adds 1e-12 of absolute slack unless told otherwise, so the small values get abs=0
    params = model.cell_parameters(folder)
    assert params["gm0"] == pytest.approx(140e-9, rel=2e-3, abs=0)
    assert params["alpha1"] == pytest.approx(0, abs=1e-6)
    assert params["gout"] == pytest.approx(1 / 333e6, rel=1e-4, abs=0)
    assert params["cin"] == pytest.approx(2e-12, rel=1e-4, abs=0)
    assert params["cout"] == pytest.approx(1e-12, rel=1e-4, abs=0)
    assert params["tau"] == pytest.approx(10e-6, rel=1e-4, abs=0)

    # the lag resistor's noise through gm0, plus a quarter of each output resistor's
    four_kt = 4 * BOLTZMANN * 300.15
    sth = four_kt * (1e6 * 140e-9 ** 2 + 2 / (4 * 333e6))
    assert params["sth"] == pytest.approx(sth, rel=0.02, abs=0)


# transistor filter deck

def test_transistor_deck_includes_in_order(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    deck = model.transistor_filter_deck("header.spice", "cells.spice", ".")
    here = tmp_path.resolve()
    assert deck.startswith("* khub filter on transistors, against its model\n")
    assert includes(deck) == [str(here / "header.spice"), str(here / "cells.spice"),
                              f"{here}/cells/khub_biquad.spice", f"{here}/cells/khub.spice",
                              f"{here}/benches/fixture.spice"]

    # the project's own files are all there
    for path in includes(model.transistor_filter_deck(HEADER, STAND_INS, ROOT))[2:]:
        assert Path(path).is_file()


def test_transistor_deck_circuit_after_the_includes():
    deck = model.transistor_filter_deck(HEADER, STAND_INS, ROOT)
    circuit = deck[:deck.index(".control\n")].splitlines()
    assert circuit[6:] == [".param code=3", "Vsupply vdd 0 {vdd}", "Iref vdd iref 20n", model.tone_source()]


@needs_ngspice
@pytest.mark.parametrize("code", range(8))
def test_transistor_deck_code_reaches_the_trim_pins(tmp_path, code):
    # surroundings.spice sets code=3 too, so the deck's own line, read after it, must win
    deck = model.transistor_filter_deck(HEADER, STAND_INS, ROOT, code=code, control=TRIM_PROBE)
    assert trim_pins(spice_folder(tmp_path), deck) == pytest.approx(code_pins(code), abs=1e-9)


@needs_ngspice
def test_transistor_deck_code_follows_alterparam(tmp_path):
    # the ecg bench's trim run steps the code this way
    probe = TRIM_PROBE.replace(".control\n", ".control\nalterparam code = 6\nreset\n")
    deck = model.transistor_filter_deck(HEADER, STAND_INS, ROOT, code=1, control=probe)
    assert trim_pins(spice_folder(tmp_path), deck) == pytest.approx(code_pins(6), abs=1e-9)


@needs_ngspice
@pytest.mark.parametrize("deck", ["cell", "transistor"])
@pytest.mark.parametrize("code", [-1, 8])
def test_codes_beyond_0_to_7_are_refused_or_kept_within_the_supply(tmp_path, deck, code):
    try:
        if deck == "cell":
            text = cell_circuit(code) + TRIM_PROBE
        else:
            text = model.transistor_filter_deck(HEADER, STAND_INS, ROOT, code=code, control=TRIM_PROBE)
    except ValueError:
        return
    pins = trim_pins(spice_folder(tmp_path), text)
    assert all(-1e-9 <= pin <= VDD + 1e-9 for pin in pins), pins


def test_transistor_deck_default_control_is_the_model_benchs():
    control = model.transistor_filter_deck(HEADER, STAND_INS, ROOT).split(".control\n", 1)[1]
    assert "ac dec 50 1 10k\nwrdata transistor_ac.txt vdb(outp,outn)\n" in control
    points, low, high = re.search(r"^noise v\(outp,outn\) vdin lin (\S+) (\S+) (\S+)$", control, re.M).groups()
    assert (int(points), float(low), float(high)) == (model.NOISE_POINTS, *model.NOISE_BAND_HZ)
    assert "wrdata transistor_noise.txt inoise_spectrum\n" in control
    assert "wrdata transistor_thd.txt vout v(din)\n" in control
    assert control.endswith('echo "transistor_complete = 1"\n.endc\n.end\n')

    # the transient keeps exactly one tone period
    step, stop, start, max_step = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", control, re.M).groups()
    assert (seconds(stop) - seconds(start)) * model.THD_HZ == pytest.approx(1)


@needs_ngspice
def test_transistor_deck_default_runs_give_the_model_benchs_figures(tmp_path):
    folder = spice_folder(tmp_path)
    deck = model.transistor_filter_deck(HEADER, STAND_INS, ROOT)
    run_deck(folder, "transistor", deck, "transistor_complete")

    tone = read_wrdata(folder / "transistor_thd.txt", ["vout", "v(din)"])
    assert tone["time"][[0, -1]] == pytest.approx([15e-3, 65e-3], abs=1e-9)
    assert np.max(np.abs(tone["v(din)"])) == pytest.approx(model.THD_PEAK_V, rel=1e-3)
    noise = read_wrdata(folder / "transistor_noise.txt", ["inoise_spectrum"])
    assert noise["frequency"].size == model.NOISE_POINTS
    assert noise["frequency"][[0, -1]] == pytest.approx(model.NOISE_BAND_HZ)

    # the stand-in biquad has unity gain and its cutoff near 245 Hz
    figures = model.filter_figures(folder, "transistor")
    assert figures["gain_10hz_db"] == pytest.approx(0, abs=0.2)
    assert 200 < figures["fc_hz"] < 300
    assert math.isfinite(figures["thd_db"]) and figures["noise_uvrms"] > 0


STEP_SOURCE = "Vdin din 0 dc 0 pwl(0 0 1m 0 1.01m 0.4 11m 0.4 11.01m 0)"
STEP_CONTROL = """\
.control
tran 10u 25m 0 10u
echo "transistor_complete = 1"
.endc
.end
"""


def test_transistor_deck_takes_its_source_and_control():
    deck = model.transistor_filter_deck(HEADER, STAND_INS, ROOT, source=STEP_SOURCE, control=STEP_CONTROL)
    assert deck.endswith(f"Iref vdd iref 20n\n{STEP_SOURCE}\n{STEP_CONTROL}")
    assert deck.count("Vdin ") == 1 and deck.count(".control") == 1
    assert "sin(" not in deck and "wrdata" not in deck


# tone source

def test_tone_source_text():
    assert model.tone_source() == "Vdin din 0 dc 0 ac 1 sin(0 0.1 20)"
    assert model.tone_source(0.3) == "Vdin din 0 dc 0 ac 1 sin(0 0.3 20)"
    assert model.tone_source(25e-6) == "Vdin din 0 dc 0 ac 1 sin(0 2.5e-05 20)"


TONE_PROBE = """\
.control
tran 0.1m 50m 0 0.1m
meas tran crest find v(din) at=12.5m
meas tran trough find v(din) at=37.5m
ac lin 1 20 20
let ac_gain = mag(v(din))
print ac_gain
alter @vdin[sin] = [ 0.05 0.2 20 ]
tran 0.1m 50m 0 0.1m
meas tran shifted_crest find v(din) at=12.5m
.endc
.end
"""


@needs_ngspice
@pytest.mark.parametrize("peak", [model.THD_PEAK_V, 0.3, 25e-6])
def test_tone_source_through_ngspice(tmp_path, peak):
    deck = f"* tone source\n{model.tone_source(peak)}\nRload din 0 1k\n{TONE_PROBE}"
    figures = read_figures(run_deck(spice_folder(tmp_path), "tone", deck))
    assert figures["crest"] == pytest.approx(peak, rel=1e-3, abs=0)
    assert figures["trough"] == pytest.approx(-peak, rel=1e-3, abs=0)
    assert figures["ac_gain"] == pytest.approx(1)

    # the linearity bench sets the tone's offset and peak with this alter
    assert figures["shifted_crest"] == pytest.approx(0.25, rel=1e-3)


# model parameter lines

def test_param_lines_write_every_parameter_in_order():
    params = model.cell_parameters(CELL)
    text = model.param_lines(params)
    assert [line.split("=")[0] for line in text.split("\n")] == [f".param {name}" for name in model.PARAMETERS]
    assert "offset_current" not in text and not text.endswith("\n")


def test_param_lines_number_format():
    params = dict.fromkeys(model.PARAMETERS, 1.0)
    params.update(gm0=1.3899214e-07, alpha1=-6.355525e-08, sth=2.731982e-26, kf=0.0, vdknee=1 / 3, gcm=1e-6)
    written = dict(line[len(".param "):].split("=") for line in model.param_lines(params).split("\n"))
    assert written == {
        "gm0": "1.389921e-07", "alpha1": "-6.355525e-08", "alpha2": "1.000000e+00", "gout": "1.000000e+00",
        "cin": "1.000000e+00", "cout": "1.000000e+00", "tau": "1.000000e+00", "sth": "2.731982e-26",
        "kf": "0.000000e+00", "vdfit": "1.000000e+00", "vdknee": "3.333333e-01", "gcm": "1.000000e-06",
    }


def test_param_lines_names_are_the_models():
    card = (ROOT / "model" / "khub_gm_model.spice").read_text()
    assert set(re.findall(r"(\w+)=\{(\w+)\}", card)) == {(name, name) for name in model.PARAMETERS}
    source = (ROOT / "model" / "khub_gm.va").read_text()
    assert set(re.findall(r"parameter real (\w+)", source)) == set(model.PARAMETERS)


def test_param_lines_name_every_missing_parameter():
    params = model.cell_parameters(CELL)
    del params["tau"], params["gcm"]
    with pytest.raises(ValueError, match="^model parameters missing: tau, gcm$"):
        model.param_lines(params)


@needs_ngspice
@pytest.mark.parametrize("awkward", [{}, {"gm0": 1.3899214e-07, "alpha1": -6.355525e-08, "alpha2": -2.5,
                                          "sth": 2.731982e-26, "kf": 0.0, "vdknee": 1 / 3}])
def test_param_lines_read_back_by_ngspice(tmp_path, awkward):
    params = {**model.cell_parameters(CELL), **awkward}
    names = model.PARAMETERS
    deck = "\n".join(["* model parameters read back", model.param_lines(params),
                      *(f".csparam {name}={{{name}}}" for name in names),
                      "Vread a 0 1", "Rread a 0 1k", ".control", "set numdgt=15", "op",
                      f"print {' '.join(names)}",
                      ".endc", ".end", ""])
    figures = read_figures(run_deck(spice_folder(tmp_path), "params", deck))

    # seven significant digits written, and ngspice reads them as written
    written = dict(line[len(".param "):].split("=") for line in model.param_lines(params).split("\n"))
    for name in names:
        assert figures[name] == pytest.approx(float(written[name]), rel=1e-14, abs=0), name
        assert figures[name] == pytest.approx(params[name], rel=5e-7, abs=0), name
