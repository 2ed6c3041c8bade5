import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from khub_meas import OutputError, model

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
    assert model.capacitance(100, current, 0.5) == pytest.approx(2e-12)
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
    assert params["cin"] == pytest.approx(2378.46e-15, rel=1e-5)
    assert params["cout"] == pytest.approx(1077.17e-15, rel=1e-5)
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
