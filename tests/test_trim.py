import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from khub_meas import OutputError, gain_at, read_figures, read_wrdata
from khub_meas import trim
from khub_meas.spice import read_response

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

from shapes import butterworth_db, corner_for, relative_corner  # noqa: E402


LOW_GAIN = CASES / "trim_low_gain"


def responses_with(replaced=()):
    """The low-gain sample's responses, the codes in replaced made flat at their own 10 Hz gain."""
    responses = trim.read_responses(LOW_GAIN)
    freq, flat = read_response(CASES / "response_flat.txt")
    for code in replaced:
        responses[code] = (freq, flat + gain_at(*responses[code], 10.0))
    return responses


def figures_of(log, replaced=()):
    run = trim.confirm(trim.parse_log((CASES / log).read_text()), responses_with(replaced))
    return trim.figures(run, read_wrdata(CASES / "trim_noise.txt"))


def test_low_gain_sample_still_trims():
    values = figures_of("trim_low_gain.out")
    assert values["code"] == 4
    assert values["fc_hz"] == pytest.approx(246.3, rel=2e-5)
    assert values["gain_10hz_db"] == pytest.approx(-4.01, abs=1e-4)
    assert values["in_window"] == 1
    assert values["span_up"] == pytest.approx(292.5 / 229.9, rel=2e-5)
    assert values["span_down"] == pytest.approx(178.2 / 229.9, rel=2e-5)
    assert values["noise_uvrms"] == pytest.approx(34.39, rel=5e-3)
    assert values["offset_mv"] == pytest.approx(2.1)


def test_printed_figures_are_our_own():
    # the log's meas read 0.04% and 0.004 dB high
    values = figures_of("trim_low_gain.out")
    run = trim.parse_log((CASES / "trim_low_gain.out").read_text())
    assert run.fc_hz[4] == pytest.approx(246.3 * 1.0004, rel=1e-9)
    assert values["fc_hz"] != pytest.approx(run.fc_hz[4], rel=2e-4)
    assert values["gain_10hz_db"] != pytest.approx(run.gain_db[4], abs=2e-3)
    for code, fc in enumerate([178.2, 196.0, 213.1, 229.9, 246.3, 262.0, 277.4, 292.5]):
        assert values[f"fc_code{code}_hz"] == pytest.approx(fc, rel=2e-5)


def test_code_with_failed_measure_is_left_out():
    values = figures_of("trim_missing_code.out", replaced=[4])
    assert "fc_code4_hz" not in values
    assert values["fc_code3_hz"] == pytest.approx(229.9, rel=2e-5)
    assert values["fc_code5_hz"] == pytest.approx(262.0, rel=2e-5)
    assert values["code"] == 5


def test_sample_without_measured_code():
    assert figures_of("trim_no_code.out", replaced=trim.CODES) == {"in_window": 0, "full_search": 1}


@pytest.mark.parametrize("log, message", [
    ("trim_truncated.out", "truncated"),
    ("trim_no_complete.out", "truncated"),
    ("trim_garbled.out", "not a number"),
    ("trim_wrong_choice.out", "ngspice chose code 5, but code 4 is nearer"),
    ("trim_choice_without_codes.out", "ngspice chose code 3 but no code was measured"),
    ("trim_choice_without_cutoff.out", "ngspice chose code 4, which has no measured cutoff"),
    ("trim_no_operating_point.out", "no trim_vcm_v line for code 4"),
    ("trim_no_walk_line.out", "no trim_walk line"),
    ("trim_walk_claimed.out", "the walk went through, but code 4 has no cutoff"),
    ("trim_walk_cut_short.out", "the walk needs code 5, which was not measured"),
    ("trim_walk_not_needed.out", "every code was searched, but the walk goes through to code 4"),
    ("trim_walk_broken_early.out", r"code 4 has no cutoff, but codes \[6, 7\] were never searched"),
])
def test_damaged_output_fails(log, message):
    with pytest.raises(OutputError, match=message):
        trim.parse_log((CASES / log).read_text())


@pytest.mark.parametrize("log, replaced, message", [
    ("trim_cutoff_off.out", (), "code 4: ngspice's cutoff 246.793 Hz differs"),
    ("trim_gain_sign.out", (), "code 2: ngspice's 10 Hz gain 4.024 dB differs"),
    ("trim_low_gain.out", (2,), "code 2: ngspice gives a cutoff and the response none"),
    ("trim_missing_code.out", (), "code 4: the response gives a cutoff and ngspice none"),
])
def test_meas_against_responses(log, replaced, message):
    run = trim.parse_log((CASES / log).read_text())
    with pytest.raises(OutputError, match=message):
        trim.confirm(run, responses_with(replaced))


def test_missing_gain_meas_fails():
    text = (CASES / "trim_low_gain.out").read_text()
    run = trim.parse_log("\n".join(line for line in text.splitlines()
                                   if not line.startswith("gain_10hz_db_code6")) + "\n")
    with pytest.raises(OutputError, match="code 6: ngspice printed no 10 Hz gain"):
        trim.confirm(run, responses_with())


def test_gain_agrees_within_a_tenth_of_a_percent():
    responses = responses_with()
    run = trim.parse_log((CASES / "trim_low_gain.out").read_text())
    run.gain_db[3] = trim.measure(responses)[0][3] + 0.0085
    assert trim.confirm(run, responses).code == 4
    run.gain_db[3] += 0.0005
    with pytest.raises(OutputError, match="code 3: ngspice's 10 Hz gain"):
        trim.confirm(run, responses)


def test_every_code_needs_a_response():
    responses = responses_with()
    del responses[7]
    run = trim.parse_log((CASES / "trim_low_gain.out").read_text())
    with pytest.raises(OutputError, match=r"responses of codes \[0, 1, 2, 3, 4, 5, 6\]"):
        trim.confirm(run, responses)


def test_chosen_code_needs_its_noise_record():
    run = trim.confirm(trim.parse_log((CASES / "trim_low_gain.out").read_text()), responses_with())
    with pytest.raises(OutputError, match="no noise record"):
        trim.figures(run, None)
    record = read_wrdata(CASES / "trim_noise.txt")
    with pytest.raises(OutputError, match="no inoise_spectrum"):
        trim.figures(run, {"frequency": record["frequency"], "onoise_spectrum": record["inoise_spectrum"]})


def test_integrated_input_noise():
    record = read_wrdata(CASES / "trim_noise.txt")
    assert trim.integrated_input_noise(record) * 1e6 == pytest.approx(34.39, rel=5e-3)
    with pytest.raises(OutputError, match="no noise record"):
        trim.integrated_input_noise(None)
    with pytest.raises(OutputError, match="noise record: "):
        trim.integrated_input_noise({name: values[::-1] for name, values in record.items()})


def butterworth_responses(cutoffs, gain_db=0.0):
    freq = 10 ** (np.arange(166) / 50)
    return {code: (freq, butterworth_db(freq, corner_for(fc)) + gain_db) for code, fc in enumerate(cutoffs)}


def test_choice_must_be_our_nearest_code():
    # A near tie: our figures put code 3 nearer by 0.1 Hz, and ngspice's,
    # each inside 0.1%, put code 4 nearer.
    cutoffs = [180.0, 200.0, 222.0, 245.0, 255.1, 270.0, 285.0, 300.0]
    responses = butterworth_responses(cutoffs)
    ours = trim.measure(responses)[1]
    assert trim.nearest_code(ours) == 3
    fc_hz = dict(ours)
    fc_hz[3] *= 1 - 5e-4
    fc_hz[4] *= 1 - 8e-4
    run = trim.TrimRun(gain_db=trim.measure(responses)[0], fc_hz=fc_hz, code=4, vcm_v=0.5, offset_v=0.0)
    with pytest.raises(OutputError, match="ngspice chose code 4, but the responses put code 3 nearest"):
        trim.confirm(run, responses)
    run.code = 3
    assert trim.confirm(run, responses).code == 3


@pytest.mark.parametrize("order", [[3, 4], [4, 3]])
def test_lower_code_wins_a_tie(order):
    cutoffs = {3: 240.0, 4: 260.0}
    assert trim.nearest_code({code: cutoffs[code] for code in order}) == 3
    assert trim.nearest_code({3: 240.0, 4: 259.9995}) == 3
    assert trim.nearest_code({3: 240.0, 4: 259.998}) == 4
    assert trim.nearest_code({}) is None


# Cutoff (Hz) at every code, as the trim bench printed them in the whole
# sign-off run of main 55ea562, at the corners and in one slow sample.
RUN_TABLES = {
    "tt": [190.872, 210.218, 228.724, 246.509, 263.661, 280.259, 296.361, 312.017],
    "slow": [179.456, 197.545, 214.852, 231.491, 247.554, 263.112, 278.229, 292.954],
    "fast": [199.041, 219.112, 238.33, 256.813, 274.655, 291.929, 308.697, 325.01],
    "slow sample 1": [171.342, 189.2, 205.855, 222.329, 237.535, 252.979, 267.593, 282.227],
}


def run_table(name):
    return dict(enumerate(RUN_TABLES[name]))


@pytest.mark.parametrize("name", RUN_TABLES)
def test_walk_keeps_the_full_search_choice(name):
    table = run_table(name)
    low, high = table[0] - 20, table[7] + 20
    for target in np.linspace(low, high, 2001):
        code, path = trim.walk(table, set(trim.CODES), target)
        assert code == trim.nearest_code(table, target), target
        assert path[0] == 3 and code in path[-2:]


@pytest.mark.parametrize("name", RUN_TABLES)
@pytest.mark.parametrize("place, code, path", [
    ("below code 000", 0, [3, 2, 1, 0]),
    ("above code 111", 7, [3, 4, 5, 6, 7]),
    ("just under code 011", 3, [3, 2]),
    ("just over code 011", 3, [3, 4]),
    ("on code 011", 3, [3]),
    ("between codes 010 and 011", 2, [3, 2]),
    ("between codes 011 and 100", 3, [3, 4]),
    ("between codes 101 and 110", 5, [3, 4, 5, 6]),
])
def test_walk_on_the_run_tables(name, place, code, path):
    table = run_table(name)
    target = {
        "below code 000": table[0] - 5,
        "above code 111": table[7] + 5,
        "just under code 011": table[3] - 0.01,
        "just over code 011": table[3] + 0.01,
        "on code 011": table[3],
        "between codes 010 and 011": (table[2] + table[3]) / 2,
        "between codes 011 and 100": (table[3] + table[4]) / 2,
        "between codes 101 and 110": (table[5] + table[6]) / 2,
    }[place]
    assert trim.walk(table, set(trim.CODES), target) == (code, path)
    assert trim.nearest_code(table, target) == code


@pytest.mark.parametrize("missing, broken", [(3, 3), (4, 4), (5, 5), (2, None), (6, None)])
def test_walk_breaks_on_a_missing_measure(missing, broken):
    # slow: code 011 sits at 231.5 Hz and code 100 at 247.6 Hz, so the walk
    # runs 3, 4, 5 and keeps code 100
    table = run_table("slow")
    del table[missing]
    if broken is None:
        assert trim.walk(table, set(trim.CODES)) == (4, [3, 4, 5])
        return
    with pytest.raises(trim.WalkBroken, match=f"code {broken} has no cutoff"):
        trim.walk(table, set(trim.CODES))
    code, note = trim.choice(table, set(trim.CODES), walked=False)
    assert code == trim.nearest_code(table) and note == f"code {broken} has no cutoff"


def test_walk_breaks_on_a_falling_table():
    falling = {code: fc for code, fc in zip(trim.CODES, reversed(RUN_TABLES["tt"]))}
    with pytest.raises(trim.WalkBroken, match="code 2 moves the cutoff the wrong way from code 3"):
        trim.walk(falling, set(trim.CODES))
    assert trim.choice(falling, set(trim.CODES), walked=False) == \
        (4, "code 2 moves the cutoff the wrong way from code 3")


def test_walk_breaks_on_a_step_back():
    table = run_table("tt")
    table[4] = table[3] - 0.5
    with pytest.raises(trim.WalkBroken, match="code 4 moves the cutoff the wrong way from code 3"):
        trim.walk(table, set(trim.CODES))
    with pytest.raises(OutputError, match="the walk went through, but code 4 moves"):
        trim.choice(table, set(trim.CODES), walked=True)
    assert trim.choice(table, set(trim.CODES), walked=False)[0] == 3


def test_walk_needs_every_code_it_reaches():
    table = run_table("slow")
    with pytest.raises(OutputError, match="the walk needs code 4, which was not measured"):
        trim.walk(table, {3})
    with pytest.raises(OutputError, match=r"code 4 has no cutoff, but codes \[5, 6, 7\] were never searched"):
        trim.choice({code: table[code] for code in (0, 1, 2, 3)}, {0, 1, 2, 3, 4}, walked=False)


def test_corner_walk_must_agree_with_every_code():
    # fc dips at code 000 only, off the walk's path: the walk keeps code 2, the
    # full search code 0
    cutoffs = [249.9, 200.0, 240.0, 260.0, 270.0, 280.0, 290.0, 300.0]
    responses = butterworth_responses(cutoffs)
    gains, ours = trim.measure(responses)
    assert trim.walk(ours, set(trim.CODES)) == (2, [3, 2])
    run = trim.TrimRun(gain_db=gains, fc_hz=dict(ours), code=2, vcm_v=0.5, offset_v=0.0)
    with pytest.raises(OutputError, match="the walk chose code 2, but code 0 is the nearest of every code"):
        trim.confirm(run, responses)
    sample = {code: responses[code] for code in (2, 3)}
    run = trim.TrimRun(gain_db={code: gains[code] for code in (2, 3)},
                       fc_hz={code: ours[code] for code in (2, 3)}, code=2, vcm_v=0.5, offset_v=0.0)
    assert trim.confirm(run, sample, every_code=False).code == 2


def test_sample_records_must_match_its_log():
    responses = {code: response for code, response in responses_with().items() if code in (3, 4, 5, 6)}
    run = trim.parse_log((CASES / "trim_walk_sample.out").read_text())
    with pytest.raises(OutputError, match="code 6: ngspice printed no 10 Hz gain"):
        trim.confirm(run, responses, every_code=False)
    del responses[6]
    values = trim.figures(trim.confirm(run, responses, every_code=False))
    assert values["code"] == 4 and values["full_search"] == 0
    assert "noise_uvrms" not in values and "span_up" not in values
    with pytest.raises(OutputError, match=r"responses of codes \[3, 4, 5\], expected"):
        trim.confirm(run, responses)


@pytest.mark.parametrize("case, message", [
    ("response_garbled.txt", "not a number"),
    ("response_swapped_rows.txt", "does not rise monotonically"),
    ("butterworth_250hz.txt", "expected"),
    ("trim_noise.txt", "expected"),
    (None, "no such file"),
])
def test_damaged_response_fails(tmp_path, case, message):
    shutil.copytree(LOW_GAIN, tmp_path, dirs_exist_ok=True)
    target = tmp_path / "response_code5.txt"
    target.unlink()
    if case:
        shutil.copy(CASES / case, target)
    with pytest.raises(OutputError, match=message):
        trim.read_responses(tmp_path, trim.CODES)


def test_cutoff_outside_window_is_flagged():
    run = trim.confirm(trim.parse_log((CASES / "trim_low_gain.out").read_text()), responses_with())
    noise = read_wrdata(CASES / "trim_noise.txt")
    for fc, inside in [(224.9, 0), (225.0, 1), (225.1, 1), (274.9, 1), (275.0, 1), (275.1, 0)]:
        run.fc_hz[run.code] = fc
        assert trim.figures(run, noise)["in_window"] == inside, fc


def test_common_mode_outside_window_is_flagged():
    run = trim.confirm(trim.parse_log((CASES / "trim_low_gain.out").read_text()), responses_with())
    noise = read_wrdata(CASES / "trim_noise.txt")
    for vcm, inside in [(0.449, 0), (0.451, 1), (0.549, 1), (0.551, 0)]:
        run.vcm_v = vcm
        assert trim.figures(run, noise)["in_window"] == inside, vcm


def test_noise_record_cut_short_fails():
    run = trim.confirm(trim.parse_log((CASES / "trim_low_gain.out").read_text()), responses_with())
    record = read_wrdata(CASES / "trim_noise.txt")
    short = {name: values[:-40] for name, values in record.items()}
    with pytest.raises(OutputError):
        trim.figures(run, short)


def test_error_lines():
    trim.check_errors("Error: measure  fc_line_code5  when(WHEN) : out of interval\n")
    trim.check_errors("Error: measure  gain_10hz_db_code0  find(AT) : out of interval\n")
    for line in ["Error: no such vector inoise_spectrum", "Error: measure  fc_hz_code5  out of interval"]:
        with pytest.raises(OutputError):
            trim.check_errors(line + "\n")


@pytest.mark.parametrize("every_code", [True, False])
def test_deck_walks_from_code_011_with_sentinels(every_code):
    deck = trim.build_deck("/kit/header.spice", "/run/cells.spice", ROOT, every_code)
    assert f".include {ROOT / 'benches' / 'fixture.spice'}" in deck
    assert "set k = 3" in deck
    assert "let fc_line_code$k = -1" in deck
    assert "wrdata response_code{$k}.txt vdb(outp,outn)" in deck
    assert f"if {int(every_code)} = 1\n    alterparam code = $best\n    reset\n" \
        "    noise v(outp,outn) vdin lin 500 0.5 250" in deck
    assert ".options keepopinfo\n.control" in deck
    assert deck.rstrip().endswith(".end")


# A Gm-C biquad of ideal transconductors in place of khub. Gm follows the code
# as Iu (7 + code) does, so the cutoff is 240.1 Hz (7 + code) / 10 for 64 nS.
# The output common mode sits 1 mV a code above vcm, so the operating point
# read for the chosen code can be told from any other.
BEHAVIOURAL_KHUB = """\
.subckt khub vdd vss inp inn outp outn vcm iref trim2 trim1 trim0
G1 vss n1 inp inn {gm0*LAW}
G2 n1 vss n1 vss {gm0*LAW}
G4 n1 vss out vss {gm0*LAW}
G3 vss out n1 vss {gm0*LAW}
C1 n1 vss 30p
C2 out vss 60p
Vshift shifted vcm {code*1m}
Ep outp shifted out vss 0.5
En outn shifted out vss -0.5
Ri iref vss 1meg
.ends
"""
RISING = "(7+code)/10"
FALLING = "(14-code)/10"
# code 4 of the rising law with its cutoff far above the sweep
UNMEASURABLE_4 = "(7+code)/10*(1+100*(code==4))"
PER_SIEMENS = 1 / (2 * math.pi * math.sqrt(30e-12 * 60e-12))


def tied_gm0():
    """gm0 that puts codes 3 and 4 equally far from 250 Hz."""
    gm0 = 64e-9
    for _ in range(30):
        low = relative_corner(gm0 * PER_SIEMENS)
        high = relative_corner(gm0 * 1.1 * PER_SIEMENS)
        gm0 *= 500 / (low + high)
    return gm0


def behavioural_search(folder, gm0, every_code=True, law=RISING):
    deck = "\n".join([
        "* trim search on a behavioural filter",
        f".param vdd=1.3 gm0={gm0:.12g}",
        BEHAVIOURAL_KHUB.replace("LAW", law),
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        "Vsupply vdd 0 {vdd}",
        "Iref vdd iref 20n",
        "Vdin din 0 dc 0 ac 1",
        trim.control(every_code),
    ])
    (folder / "trim.sp").write_text(deck)
    (folder / ".spiceinit").write_text(trim.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    trim.check_errors(result.stderr)
    meas = trim.parse_log(result.stdout)
    run = trim.confirm(meas, trim.read_responses(folder, meas.gain_db), every_code)
    order = [int(line.split()[0].removeprefix("gain_10hz_db_code"))
             for line in result.stdout.splitlines() if line.startswith("gain_10hz_db_code")]
    return meas, run, order, result.stdout


@pytest.mark.parametrize("gm0, chosen", [(64e-9, 3), (tied_gm0(), 3), (tied_gm0() * 0.99999, 4)])
def test_deck_on_a_behavioural_filter(tmp_path, gm0, chosen):
    meas, run, order, _ = behavioural_search(tmp_path, gm0)
    assert order[:2] == [3, 4] and sorted(order) == list(trim.CODES)
    for code in trim.CODES:
        assert run.fc_hz[code] == pytest.approx(meas.fc_hz[code], rel=1e-6)
        corner = gm0 * (7 + code) / 10 * PER_SIEMENS
        assert run.fc_hz[code] == pytest.approx(relative_corner(corner), rel=1e-5)
        assert run.gain_db[code] == pytest.approx(0, abs=1e-4)
    values = trim.figures(run, read_wrdata(tmp_path / "noise.txt", ["inoise_spectrum"], scale="frequency"))
    assert values["code"] == chosen
    assert values["full_search"] == 0
    assert values["vcm_v"] == pytest.approx(0.5 + chosen * 1e-3, abs=1e-6)
    assert values["offset_mv"] == pytest.approx(0, abs=1e-6)
    if gm0 == 64e-9:
        assert values["fc_hz"] == pytest.approx(239.80, abs=0.01)
    else:
        assert abs(run.fc_hz[3] + run.fc_hz[4] - 500) < 0.01

    # the two 50 kOhm source resistors are the only noise
    thermal = 4 * 1.380649e-23 * 300.15 * 50e3
    assert values["noise_uvrms"] == pytest.approx(1e6 * math.sqrt(2 * thermal * 249.5), rel=0.01)


# gm0 for code 011 at 150, 230, 270 and 450 Hz: the walk goes up to code 111,
# one step up, one step down, and down to code 000
@pytest.mark.parametrize("gm0, order, chosen", [
    (40e-9, [3, 4, 5, 6, 7], 7),
    (64e-9, [3, 4], 3),
    (72e-9, [3, 2], 2),
    (120e-9, [3, 2, 1, 0], 0),
])
def test_deck_walks_alone_in_a_sample(tmp_path, gm0, order, chosen):
    meas, run, walked, _ = behavioural_search(tmp_path, gm0, every_code=False)
    assert walked == order
    assert sorted(trim.response_paths(tmp_path)[code].name for code in order) == \
        sorted(path.name for path in tmp_path.glob("response_code*.txt"))
    assert not (tmp_path / "noise.txt").exists()
    values = trim.figures(run)
    assert values["code"] == chosen
    assert values["vcm_v"] == pytest.approx(0.5 + chosen * 1e-3, abs=1e-6)
    assert values["full_search"] == 0
    assert "noise_uvrms" not in values
    assert sorted(name for name in values if name.startswith("fc_code")) == \
        sorted(f"fc_code{code}_hz" for code in order)
    assert trim.walk(run.fc_hz, set(order)) == (chosen, order)


@pytest.mark.parametrize("law, note, chosen", [
    (FALLING, "# trim walk: code 2 moves the cutoff the wrong way from code 3, so every code is searched", 4),
    (UNMEASURABLE_4, "# trim walk: code 4 has no cutoff, so every code is searched", 3),
])
def test_deck_searches_every_code_where_the_walk_breaks(tmp_path, law, note, chosen):
    meas, run, order, output = behavioural_search(tmp_path, 64e-9, every_code=False, law=law)
    assert note in output.splitlines()
    assert sorted(order) == list(trim.CODES)
    assert not meas.walked and not run.walked
    values = trim.figures(run)
    assert values["code"] == chosen
    assert values["vcm_v"] == pytest.approx(0.5 + chosen * 1e-3, abs=1e-6)
    assert values["full_search"] == 1


# benches/trim.py end to end, with a stand-in for ngspice that prints a log
# and copies the records named in its environment into the run folder
STAND_IN = """\
#!/bin/sh
cat "$TRIM_LOG"
for record in $TRIM_RECORDS; do cp "$record" .; done
"""


def trim_bench(tmp_path, log, records, seed=""):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(STAND_IN)
    (tools / "ngspice").chmod(0o755)
    run_dir = tmp_path / "run"
    run_dir.mkdir(exist_ok=True)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(run_dir),
                       SIGNOFF_HEADER="/kit/header.spice", SIGNOFF_NETLIST="/run/cells.spice",
                       SIGNOFF_SEED=seed, TRIM_LOG=str(CASES / log),
                       TRIM_RECORDS=" ".join(str(path) for path in records))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def noise_copy(tmp_path):
    path = tmp_path / "noise.txt"
    shutil.copy(CASES / "trim_noise.txt", path)
    return path


def test_trim_bench_prints_our_figures(tmp_path):
    records = sorted(LOW_GAIN.glob("response_code*.txt")) + [noise_copy(tmp_path)]
    result = trim_bench(tmp_path, "trim_low_gain.out", records)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["code"]) == 4
    assert float(values["fc_hz"]) == pytest.approx(246.3, rel=2e-5)
    assert float(values["gain_10hz_db"]) == pytest.approx(-4.01, abs=1e-4)


def test_trim_bench_never_reads_stale_records(tmp_path):
    run_dir = tmp_path / "run"
    shutil.copytree(LOW_GAIN, run_dir)
    noise_copy(run_dir)
    records = sorted(LOW_GAIN.glob("response_code*.txt"))[:7] + [noise_copy(tmp_path)]
    result = trim_bench(tmp_path, "trim_low_gain.out", records)
    assert result.returncode == 1
    assert "response_code7.txt: no such file" in result.stderr
    assert result.stdout == ""


def test_trim_bench_fails_on_disagreement(tmp_path):
    records = sorted(LOW_GAIN.glob("response_code*.txt")) + [noise_copy(tmp_path)]
    result = trim_bench(tmp_path, "trim_cutoff_off.out", records)
    assert result.returncode == 1
    assert result.stderr.startswith("trim: code 4: ngspice's cutoff")
    assert result.stdout == ""


def test_trim_bench_walks_alone_in_a_sample(tmp_path):
    records = [LOW_GAIN / f"response_code{code}.txt" for code in (3, 4, 5)]
    result = trim_bench(tmp_path, "trim_walk_sample.out", records, seed="7")
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert sorted(values) == sorted(["code", "fc_hz", "gain_10hz_db", "vcm_v", "offset_mv", "in_window",
                                     "full_search", "fc_code3_hz", "fc_code4_hz", "fc_code5_hz"])
    assert float(values["code"]) == 4
    deck = (tmp_path / "run" / "trim.sp").read_text()
    assert "if 0 = 1\n    alterparam code = $best" in deck


def test_trim_bench_says_where_the_walk_broke(tmp_path):
    records = [path for path in sorted(LOW_GAIN.glob("response_code*.txt")) if path.name != "response_code4.txt"]
    flat = tmp_path / "response_code4.txt"
    shutil.copy(CASES / "response_flat_code4.txt", flat)
    result = trim_bench(tmp_path, "trim_missing_code.out", records + [flat, noise_copy(tmp_path)])
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "# trim walk broke (code 4 has no cutoff), so every code was searched"
    assert "full_search = 1" in lines and "code = 5" in lines


def test_sample_needs_a_seed_to_skip_noise(tmp_path):
    # without a seed the run is a corner's, which must have its noise record
    records = [LOW_GAIN / f"response_code{code}.txt" for code in (3, 4, 5)]
    result = trim_bench(tmp_path, "trim_walk_sample.out", records)
    assert result.returncode == 1
    assert "responses of codes [3, 4, 5], expected" in result.stderr
    assert result.stdout == ""


def test_alterparam_and_reset_reevaluate_trim_pins(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "pins.sp"
    deck.write_text(f"""* trim pins after alterparam
.param vdd=1.3
.subckt khub vdd vss inp inn outp outn vcm iref trim2 trim1 trim0
R2 trim2 vss 1meg
R1 trim1 vss 1meg
R0 trim0 vss 1meg
Rp outp vss 1meg
Rn outn vss 1meg
Rd inp inn 1meg
Rc vcm vss 1meg
Ri iref vss 1meg
.ends
.include {ROOT / 'benches' / 'fixture.spice'}
Vsupply vdd 0 {{vdd}}
Iref vdd iref 20n
Vdin din 0 dc 0
.control
foreach k 0 5 6
  alterparam code = $k
  reset
  op
  let pins = 4 * v(trim2) / 1.3 + 2 * v(trim1) / 1.3 + v(trim0) / 1.3
  echo "pins_code$k = $&pins"
end
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, check=True)
    values = read_figures(result.stdout)
    assert values == {"pins_code0": 0, "pins_code5": 5, "pins_code6": 6}
