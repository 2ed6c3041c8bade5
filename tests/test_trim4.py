import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from khub_meas import OutputError, read_wrdata
from khub_meas import trim4

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim4"

ON_TARGET = {1: 150.0, 0: 40.0}


def scaled(band1, band0):
    """Code-011 cutoffs at the given fractions of 150 Hz and 40 Hz."""
    return {1: 150.0 * band1, 0: 40.0 * band0}


def law_table(start, codes=trim4.CODES):
    """Cutoffs of the given codes exactly on the code law."""
    return {code: cutoffs for code, cutoffs in trim4.predicted(start).items() if code in codes}


# code law and errors

def test_code_law_is_khubs():
    # code 111 over 011 and 000 over 011 in khub's last run: 1.2655 to 1.2657, 0.7743 to 0.7752
    assert 1.2655 <= trim4.CODE_LAW[7] <= 1.2657
    assert 0.7743 <= trim4.CODE_LAW[0] <= 0.7752
    assert trim4.CODE_LAW[trim4.DEFAULT_CODE] == 1.0
    assert all(low < high for low, high in zip(trim4.CODE_LAW, trim4.CODE_LAW[1:]))


def test_errors_against_each_band_target():
    errors = trim4.relative_errors({1: 165.0, 0: 36.0})
    assert errors[1] == pytest.approx(0.10) and errors[0] == pytest.approx(-0.10)
    assert trim4.worse_error({1: 147.0, 0: 42.0}) == pytest.approx(0.05)
    with pytest.raises(ValueError, match="no cutoff in the 40 Hz band"):
        trim4.worse_error({1: 150.0})


# prediction

@pytest.mark.parametrize("fraction, code", [
    (1.0, 3),
    (1.0 / 1.0695, 4),
    (1.0 / 0.928, 2),
    (1.0 / 0.7749, 0),
    (1.6, 0),
    (1.0 / 1.2656, 7),
    (0.6, 7),
])
def test_prediction_over_the_code_range(fraction, code):
    assert trim4.prediction(scaled(fraction, fraction)) == (code, [])


@pytest.mark.parametrize("band1, band0, code", [
    # 40 Hz band 10% low with the 150 Hz band on target: code 100 holds both
    # within 7%, where code 011 leaves band 0 at -10% and code 101 band 1 at +13.7%
    (1.00, 0.90, 4),
    (0.90, 1.00, 4),
    (1.00, 1.10, 2),
    (1.10, 1.00, 2),
    (1.02, 0.95, 3),
    (0.95, 1.02, 3),
])
def test_worse_band_sets_the_code(band1, band0, code):
    assert trim4.prediction(scaled(band1, band0))[0] == code


def test_prediction_near_a_half_step_adds_the_neighbour():
    # both bands 3.36% low put codes 011 and 100 equally far from their targets
    tie = 2 / (trim4.CODE_LAW[3] + trim4.CODE_LAW[4])
    assert trim4.prediction(scaled(tie * 1.009, tie * 1.009)) == (3, [4])
    assert trim4.prediction(scaled(tie * 0.991, tie * 0.991)) == (4, [3])
    assert trim4.prediction(scaled(tie * 1.011, tie * 1.011)) == (3, [])
    assert trim4.prediction(scaled(tie * 0.989, tie * 0.989)) == (4, [])
    assert trim4.prediction(scaled(tie * 1.05, tie * 1.05)) == (3, [])


def test_neighbours_at_the_ends_of_the_range():
    tie = 2 / (trim4.CODE_LAW[6] + trim4.CODE_LAW[7])
    assert trim4.prediction(scaled(tie * 0.995, tie * 0.995)) == (7, [6])
    assert trim4.prediction(scaled(0.5, 0.5)) == (7, [])
    assert trim4.prediction(scaled(2.0, 2.0)) == (0, [])


def test_lower_code_wins_a_tie():
    table = {3: {1: 145.0, 0: 40.0}, 4: {1: 155.0, 0: 40.0}}
    assert trim4.best_code(table) == 3
    assert trim4.best_code({4: table[4], 3: table[3]}) == 3
    assert trim4.best_code({3: {1: 145.0}, 4: table[4]}) == 4
    assert trim4.best_code({3: {1: 145.0}}) is None


# search

def test_search_confirms_the_prediction():
    start = scaled(0.95, 0.95)
    cutoffs = law_table(start, (3, 4))
    assert trim4.search(cutoffs, {3, 4}) == ({3, 4}, 4, None)
    assert trim4.search(law_table(ON_TARGET, (3,)), {3}) == ({3}, 3, None)


def test_search_keeps_the_better_confirmed_code():
    tie = 2 / (trim4.CODE_LAW[3] + trim4.CODE_LAW[4])
    start = scaled(tie * 1.005, tie * 1.005)
    cutoffs = law_table(start, (3, 4))
    assert trim4.search(cutoffs, {3, 4}) == ({3, 4}, 3, None)
    cutoffs[4] = {band: fc * 0.99 for band, fc in cutoffs[4].items()}
    assert trim4.search(cutoffs, {3, 4}) == ({3, 4}, 4, None)


def test_search_falls_back_where_the_confirmation_misses():
    # code 011 12% low: code 101 is predicted at +0.03%, code 100 at -5.88% and
    # code 110 at +5.78%, so a confirmation of code 101 stands up to +6.78%
    start = scaled(0.88, 0.88)
    assert trim4.prediction(start) == (5, [])
    everything = law_table(start)
    threshold = abs(start[1] * trim4.CODE_LAW[6] / 150 - 1) + trim4.MARGIN
    assert threshold == pytest.approx(0.06785, abs=1e-5)
    for miss, note in [(threshold - 5e-4, None),
                       (threshold + 5e-4, "code 5 misses by more than its prediction against code 6")]:
        cutoffs = {code: dict(values) for code, values in everything.items()}
        cutoffs[5] = {1: 150 * (1 + miss), 0: 40 * (1 + miss * 0.5)}
        confirmed = {code: cutoffs[code] for code in (3, 5)}
        if note is None:
            assert trim4.search(confirmed, {3, 5}) == ({3, 5}, 5, None)
        else:
            with pytest.raises(OutputError, match=r"needs codes \[0, 1, 2, 4, 6, 7\]"):
                trim4.search(confirmed, {3, 5})
            assert trim4.search(cutoffs, set(trim4.CODES)) == (set(trim4.CODES), 6, note)


def test_confirmed_code_without_a_cutoff_is_left_out():
    start = scaled(0.88, 0.88)
    cutoffs = law_table(start)
    del cutoffs[5][0]
    codes, kept, note = trim4.search(cutoffs, set(trim4.CODES))
    assert note == "code 5 has no cutoff in one band"
    assert codes == set(trim4.CODES) and kept == 6
    with pytest.raises(OutputError, match=r"needs codes \[0, 1, 2, 4, 6, 7\]"):
        trim4.search({code: cutoffs[code] for code in (3, 5)}, {3, 5})


def test_code_011_without_a_cutoff_measures_every_code():
    cutoffs = law_table(scaled(0.95, 0.95))
    del cutoffs[3][1]
    assert trim4.search(cutoffs, set(trim4.CODES)) == \
        (set(trim4.CODES), 4, "code 011 has no cutoff in one band")
    with pytest.raises(OutputError, match=r"needs codes \[0, 1, 2, 5, 6, 7\]"):
        trim4.search({code: cutoffs[code] for code in (3, 4)}, {3, 4})


def test_search_needs_its_codes_measured():
    with pytest.raises(OutputError, match="code 011 was not measured"):
        trim4.search({}, set())
    with pytest.raises(OutputError, match="confirms code 4, which was not measured"):
        trim4.search(law_table(scaled(0.95, 0.95), (3,)), {3})


# logs of the deck on the behavioural filter below

def log(name):
    return (CASES / f"{name}.out").read_text()


def without(text, prefix):
    return "\n".join(line for line in text.splitlines() if not line.startswith(prefix)) + "\n"


def test_log_with_a_neighbour():
    run = trim4.parse_log(log("neighbour"))
    assert run.measured == [3, 4] and run.code == 3 and not run.full_search
    assert run.fc_hz[1, 3] == 144.8697 and run.fc_hz[0, 3] == 38.74787
    assert run.fc_hz[1, 4] == 154.8785 and run.fc_hz[0, 4] == 41.45772
    assert run.offset_v[1, 3] == pytest.approx(2e-3) and run.offset_v[0, 3] == pytest.approx(-5e-3)


def test_log_of_a_slow_sample():
    # transistors, one slow mismatch sample: code 011 lies 5.3% and 3.0% low
    run = trim4.parse_log(log("slow_sample"))
    assert run.measured == [3, 4] and run.code == 4 and not run.full_search
    values = trim4.figures(run)
    assert values["fc_150_code3_hz"] == 142.0837 and values["fc_40_code3_hz"] == 38.79518
    assert values["fc_150_hz"] == 151.8618 and values["fc_40_hz"] == 41.48229
    assert values["error_40_pct"] == pytest.approx(3.705725)
    assert values["gain_150_db"] == pytest.approx(-0.5086755)
    assert values["atten_40_db"] == pytest.approx(46.62903 - 0.4526408)
    assert values["offset_150_mv"] == pytest.approx(-14.17026)
    assert values["offset_40_mv"] == pytest.approx(-20.58361)
    assert values["in_window"] == 1


def test_log_of_the_fast_corner():
    # transistors at fast: code 011 lies 4.1% and 5.6% high, and code 010 holds both
    run = trim4.parse_log(log("fast"))
    assert run.measured == [2, 3] and run.code == 2 and not run.full_search
    noise = {band: read_wrdata(CASES / f"fast_{trim4.noise_record(band)}") for band in trim4.BANDS}
    values = trim4.figures(run, noise)
    assert values["fc_150_code3_hz"] == 156.0939 and values["fc_40_code3_hz"] == 42.25132
    assert values["fc_150_hz"] == 144.8436 and values["fc_40_hz"] == 39.17137
    assert values["error_150_pct"] == pytest.approx(-3.4376, abs=1e-4)
    assert values["error_40_pct"] == pytest.approx(-2.07158, abs=1e-4)
    assert values["gain_40_db"] == pytest.approx(-0.0847473)
    assert values["atten_150_db"] == pytest.approx(49.28329 - 0.1055168)
    assert values["vcm_150_v"] == pytest.approx(0.4995473) and values["vcm_40_v"] == pytest.approx(0.4965382)
    assert values["noise_150_uvrms"] == pytest.approx(61.155, abs=1e-3)
    assert values["noise_40_uvrms"] == pytest.approx(58.785, abs=1e-3)


def test_log_of_a_full_search():
    run = trim4.parse_log(log("full_search"))
    assert run.full_search and run.measured == list(trim4.CODES)
    assert run.note == "code 5 misses by more than its prediction against code 4"
    assert run.code == 4


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("trim4_complete = 1\n", ""), "truncated"),
    (lambda text: text[:text.index("vcm_40_code4")], "truncated"),
    (lambda text: text.replace("fc_40_code3 = 3.874787", "fc_40_code3 = 3.8x4787"), "not a number"),
    (lambda text: text.replace("trim4_code = 3", "trim4_code = 4"),
     "ngspice kept code 4, but the search keeps 3"),
    (lambda text: text.replace("trim4_full_search = 0", "trim4_full_search = 1"), "full search flag"),
    (lambda text: without(text, "trim4_code"), "no trim4_code line"),
    (lambda text: without(text, "vcm_40_code4"), "half its operating point"),
    (lambda text: without(without(text, "vcm_40_code4"), "offset_40_code4"),
     "figures in the 40 Hz band but no operating point"),
    (lambda text: without(text, "gain_150_code4"), "cutoff in the 150 Hz band but no passband gain"),
    # a cutoff meas that found nothing sends the search to every code
    (lambda text: without(text, "fc_150_code4"), r"the search needs codes \[0, 1, 2, 5, 6, 7\]"),
    (lambda text: text + "fc_150_code4 = 1.5e2\n", "fc_150_code4 is printed twice"),
])
def test_damaged_log_fails(edit, message):
    with pytest.raises(OutputError, match=message):
        trim4.parse_log(edit(log("neighbour")))


def test_error_lines():
    trim4.check_errors("Error: measure  fc_line_40_code5  when(WHEN) : out of interval\n")
    trim4.check_errors("Error: measure  loss_150_code0  find(AT) : out of interval\n")
    for line in ["Error: no such vector inoise_spectrum", "Error: measure  fc_150_code5  out of interval",
                 "Error: measure  fc_line_250_code5  out of interval"]:
        with pytest.raises(OutputError):
            trim4.check_errors(line + "\n")
    trim4.check_errors("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                       "Note: Source stepping completed\n")
    with pytest.raises(OutputError, match="took one from a transient"):
        trim4.check_errors("Warning: source stepping failed\nNote: Transient op started\n")


# figures

def test_figures_of_one_code():
    run = trim4.parse_log(log("neighbour"))
    noise = {band: read_wrdata(CASES / trim4.noise_record(band)) for band in trim4.BANDS}
    values = trim4.figures(run, noise)
    assert values["code"] == 3
    assert values["fc_150_code3_hz"] == values["fc_150_hz"] == run.fc_hz[1, 3]
    assert values["fc_40_code3_hz"] == values["fc_40_hz"] == run.fc_hz[0, 3]
    assert values["error_150_pct"] == pytest.approx((run.fc_hz[1, 3] / 150 - 1) * 100)
    assert values["error_40_pct"] == pytest.approx((run.fc_hz[0, 3] / 40 - 1) * 100)
    assert values["fc_150_code4_hz"] == run.fc_hz[1, 4]
    assert values["atten_150_db"] == pytest.approx(run.gain_db[1, 3] - run.loss_db[1, 3])
    assert values["offset_150_mv"] == pytest.approx(2.0) and values["offset_40_mv"] == pytest.approx(-5.0)
    assert values["vcm_150_v"] == pytest.approx(0.503) and values["vcm_40_v"] == pytest.approx(0.503)
    assert values["noise_150_uvrms"] == pytest.approx(resistor_noise(150), rel=1e-3)
    assert values["noise_40_uvrms"] == pytest.approx(resistor_noise(40), rel=1e-3)
    assert values["in_window"] == 1 and values["full_search"] == 0


def test_noise_records_are_read_per_band():
    run = trim4.parse_log(log("neighbour"))
    noise = {band: read_wrdata(CASES / trim4.noise_record(band)) for band in trim4.BANDS}
    short = {name: values[:-4] for name, values in noise[0].items()}
    with pytest.raises(OutputError, match="40 Hz band: sweep"):
        trim4.figures(run, {1: noise[1], 0: short})
    with pytest.raises(OutputError, match="no noise record for the 150 Hz band"):
        trim4.figures(run, {0: noise[0]})
    with pytest.raises(OutputError, match="150 Hz band: sweep"):
        trim4.figures(run, {1: noise[0], 0: noise[0]})


@pytest.mark.parametrize("band, fc, inside", [
    (1, 134.9, 0), (1, 135.1, 1), (1, 164.9, 1), (1, 165.1, 0),
    (0, 35.9, 0), (0, 36.1, 1), (0, 43.9, 1), (0, 44.1, 0),
])
def test_window_in_each_band(band, fc, inside):
    run = trim4.parse_log(log("neighbour"))
    run.fc_hz[band, run.code] = fc
    assert trim4.figures(run)["in_window"] == inside


@pytest.mark.parametrize("band", trim4.BANDS)
def test_common_mode_window_in_each_band(band):
    run = trim4.parse_log(log("neighbour"))
    for vcm, inside in [(0.449, 0), (0.451, 1), (0.549, 1), (0.551, 0)]:
        run.vcm_v[band, run.code] = vcm
        assert trim4.figures(run)["in_window"] == inside, vcm


def test_sample_without_any_code():
    run = trim4.Trim4Run(vcm_v={(1, 3): 0.5, (0, 3): 0.5}, offset_v={(1, 3): 1e-3, (0, 3): 2e-3},
                         full_search=True)
    assert trim4.figures(run) == {"offset_150_mv": 1.0, "offset_40_mv": 2.0, "in_window": 0, "full_search": 1}


# The deck on a behavioural khub4: Gm follows the code law (or another) and
# the band, with the fourth-order Butterworth's two stages. The output common
# mode sits 1 mV a code above vcm, and the offset is 2 mV in band 1 and -5 mV in
# band 0, so the operating point read for each code and band can be told apart.
PINS_CODE = "((4*v(trim2)+2*v(trim1)+v(trim0))/v(vdd))"
PINS_BAND = "(v(band)/v(vdd) > 0.5)"


def law_expression(law):
    expression = f"{law[-1]!r}"
    for code in reversed(range(len(law) - 1)):
        expression = f"({PINS_CODE} < {code + 0.5} ? {law[code]!r} : {expression})"
    return expression


def behavioural_khub4(fc_150, fc_40, law=trim4.CODE_LAW, band0_extra=""):
    gm = 2 * math.pi * fc_150 * 30e-12
    return f"""\
.subckt khub4 vdd vss inp inn outp outn vcm iref trim2 trim1 trim0 band
Bg g vss V = {gm!r} * {law_expression(law)} * ({PINS_BAND} ? 1 : {fc_40 / fc_150!r}{band0_extra})
Rg g vss 1meg
B1 vss n1a I = v(g) * (v(inp) - v(inn))
B2 n1a vss I = v(g) * v(n1a)
B4 n1a vss I = v(g) * v(a)
B3 vss a I = v(g) * v(n1a)
C1a n1a vss {1.3066 * 30}p
C2a a vss {30 / 1.3066}p
B5 vss n1b I = v(g) * v(a)
B6 n1b vss I = v(g) * v(n1b)
B8 n1b vss I = v(g) * v(b)
B7 vss b I = v(g) * v(n1b)
C1b n1b vss {0.5412 * 30}p
C2b b vss {30 / 0.5412}p
Bp outp vcm V = 1m * {PINS_CODE} + 0.5 * v(b) + ({PINS_BAND} ? 1m : -2.5m)
Bn outn vcm V = 1m * {PINS_CODE} - 0.5 * v(b) - ({PINS_BAND} ? 1m : -2.5m)
Ri iref vss 1meg
.ends
"""


def behavioural_search(folder, fc_150, fc_40, noise=True, **khub4):
    deck = "\n".join([
        "* trim search on a behavioural khub4",
        ".param vdd=1.3",
        behavioural_khub4(fc_150, fc_40, **khub4),
        f".include {ROOT / 'benches' / 'fixture4.spice'}",
        "Vsupply vdd 0 {vdd}",
        "Iref vdd iref 20n",
        "Vdin din 0 dc 0 ac 1",
        trim4.control(noise),
    ])
    (folder / "trim4.sp").write_text(deck)
    (folder / ".spiceinit").write_text(trim4.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "trim4.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    trim4.check_errors(result.stderr)
    return trim4.parse_log(result.stdout), result.stdout


def resistor_noise(band_hz):
    thermal = 4 * 1.380649e-23 * 300.15 * 50e3
    return 1e6 * math.sqrt(2 * thermal * (band_hz - trim4.NOISE_LOW_HZ))


def fourth_order_cutoff(corner):
    # a Butterworth's own gain at the reference is not quite 0 dB
    return corner * 0.99941


@pytest.mark.parametrize("fc_150, fc_40, measured, code", [
    (150.4, 40.65, [3], 3),
    (145.0, 38.8, [3, 4], 3),
    (200.0, 55.0, [0, 3], 0),
    (100.0, 26.0, [3, 7], 7),
    (150.0, 36.0, [3, 4], 4),
    (135.0, 40.0, [3, 4], 4),
])
def test_deck_on_a_behavioural_filter(tmp_path, fc_150, fc_40, measured, code):
    run, _ = behavioural_search(tmp_path, fc_150, fc_40)
    assert run.measured == measured and run.code == code and not run.full_search
    for chosen in measured:
        for band, corner in ((1, fc_150), (0, fc_40)):
            expected = fourth_order_cutoff(corner * trim4.CODE_LAW[chosen])
            assert run.fc_hz[band, chosen] == pytest.approx(expected, rel=2e-3)
            # fixture4's nodeset starts the outputs at 0.5 V, and Newton's method stops
            # within its tolerance (0.05 uV here), far inside the 1 mV between codes
            assert run.vcm_v[band, chosen] == pytest.approx(0.5 + chosen * 1e-3, abs=1e-6)
            assert run.gain_db[band, chosen] == pytest.approx(0, abs=1e-3)
    records = {band: read_wrdata(tmp_path / trim4.noise_record(band), ["inoise_spectrum"], scale="frequency")
               for band in trim4.BANDS}
    values = trim4.figures(run, records)
    assert values["offset_150_mv"] == pytest.approx(2.0, abs=1e-6)
    assert values["offset_40_mv"] == pytest.approx(-5.0, abs=1e-6)
    assert values["noise_150_uvrms"] == pytest.approx(resistor_noise(150), rel=1e-3)
    assert values["noise_40_uvrms"] == pytest.approx(resistor_noise(40), rel=1e-3)
    # fourth order at four times the band's nominal cutoff
    for band, corner, stopband in ((1, fc_150, 600), (0, fc_40, 160)):
        ratio = stopband / (corner * trim4.CODE_LAW[code])
        expected = 10 * math.log10(1 + ratio ** 8)
        assert values[f"atten_{trim4.label(band)}_db"] == pytest.approx(expected, abs=0.02)


def test_deck_falls_back_where_the_law_is_wrong(tmp_path):
    # Gm rises 12.5% a code, so code 101 lands 10% high where the law puts it on target
    law = tuple(1 + 0.125 * (code - 3) for code in trim4.CODES)
    run, output = behavioural_search(tmp_path, 132.0, 35.2, noise=False, law=law)
    assert "# trim4: code 5 misses by more than its prediction against code 4, " \
        "so every code is measured" in output.splitlines()
    assert run.full_search and run.measured == list(trim4.CODES)
    assert run.code == 4
    assert not list(tmp_path.glob("noise_*.txt"))


def test_deck_keeps_a_confirmation_within_the_margin(tmp_path):
    # code 101 lands at +6.3% against its predicted +0.03%: worse than code 110's
    # predicted +5.78%, but by less than the margin
    law = trim4.CODE_LAW[:5] + (1.063 / 0.88,) + trim4.CODE_LAW[6:]
    run, output = behavioural_search(tmp_path, 132.0 / 0.99941, 35.2 / 0.99941, noise=False, law=law)
    assert run.measured == [3, 5] and run.code == 5 and not run.full_search
    assert trim4.worse_error(run.cutoffs(5)) == pytest.approx(0.063, abs=1e-3)


def test_deck_leaves_out_a_code_without_cutoff(tmp_path):
    # code 100 in band 0 puts its cutoff far above the sweep
    run, output = behavioural_search(tmp_path, 140.0, 37.3, noise=False,
                                     band0_extra=f" * (1 + 100 * ({PINS_CODE} > 3.5) * ({PINS_CODE} < 4.5))")
    assert "# trim4: code 4 has no cutoff in one band, so every code is measured" in output.splitlines()
    assert run.full_search and run.measured == list(trim4.CODES)
    assert (0, 4) not in run.fc_hz and (1, 4) in run.fc_hz
    assert run.code == 5


def test_deck_shape():
    deck = trim4.build_deck("/kit/header.spice", "/run/cells.spice", ROOT)
    assert f".include {ROOT / 'benches' / 'fixture4.spice'}" in deck
    assert ".options keepopinfo\n.control" in deck
    assert "alterparam band = 1\n" in deck and "alterparam band = 0\n" in deck
    assert deck.count("alterparam code = $k\n      reset\n") == 2
    assert "ac dec 50 10 700" in deck and "ac dec 50 5 200" in deck
    assert "noise v(outp,outn) vdin lin 300 0.5 150" in deck
    assert "noise v(outp,outn) vdin lin 80 0.5 40" in deck
    assert "alter v" not in deck
    sample = trim4.build_deck("/kit/header.spice", "/run/cells.spice", ROOT, noise=False)
    assert "if 0 = 1" in sample
    assert ".options klu\n" in sample and "klu" not in deck
    assert deck.rstrip().endswith(".end")


# benches/trim4.py end to end, with a stand-in for ngspice that prints a log
# and copies the records named in its environment into the run folder
STAND_IN = """\
#!/bin/sh
cat "$TRIM4_LOG"
for record in $TRIM4_RECORDS; do cp "$record" .; done
"""


def trim4_bench(tmp_path, log_path, records, seed=""):
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    (tools / "ngspice").write_text(STAND_IN)
    (tools / "ngspice").chmod(0o755)
    run_dir = tmp_path / "run"
    run_dir.mkdir(exist_ok=True)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(run_dir),
                       SIGNOFF_HEADER="/kit/header.spice", SIGNOFF_NETLIST="/run/cells.spice",
                       SIGNOFF_SEED=seed, SIGNOFF_VDD="1.3", TRIM4_LOG=str(log_path),
                       TRIM4_RECORDS=" ".join(str(path) for path in records))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "trim4.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


NOISE_RECORDS = [CASES / trim4.noise_record(band) for band in trim4.BANDS]


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("#"))


def test_bench_at_a_corner(tmp_path):
    result = trim4_bench(tmp_path, CASES / "neighbour.out", NOISE_RECORDS)
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert float(values["code"]) == 3
    assert float(values["noise_40_uvrms"]) == pytest.approx(resistor_noise(40), rel=1e-3)
    assert "alterparam band = 0" in (tmp_path / "run" / "trim4.sp").read_text()


def test_bench_in_a_sample(tmp_path):
    result = trim4_bench(tmp_path, CASES / "full_search.out", [], seed="7")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "# trim4 prediction failed (code 5 misses by more than its prediction " \
        "against code 4), so every code was measured"
    values = printed(result)
    assert "noise_150_uvrms" not in values and float(values["full_search"]) == 1
    assert "if 0 = 1" in (tmp_path / "run" / "trim4.sp").read_text()


def test_bench_never_reads_stale_records(tmp_path):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    for path in NOISE_RECORDS:
        shutil.copy(path, run_dir)
    result = trim4_bench(tmp_path, CASES / "neighbour.out", NOISE_RECORDS[:1])
    assert result.returncode == 1
    assert "noise_40.txt: no such file" in result.stderr
    assert result.stdout == ""


def test_bench_fails_on_a_truncated_log(tmp_path):
    cut = tmp_path / "cut.out"
    text = log("neighbour")
    cut.write_text(text[:text.index("trim4_full_search")])
    result = trim4_bench(tmp_path, cut, NOISE_RECORDS)
    assert result.returncode == 1
    assert result.stderr.startswith("trim4: trim4 output is truncated")
    assert result.stdout == ""


@pytest.mark.parametrize("band", trim4.BANDS)
def test_noise_sweep_lands_on_both_band_edges(band):
    points = trim4.noise_points(band)
    last = trim4.NOISE_LOW_HZ + (points - 1) * trim4.NOISE_STEP_HZ
    assert last == pytest.approx(trim4.TARGET_HZ[band], abs=1e-9)
    assert points == {1: 300, 0: 80}[band]
