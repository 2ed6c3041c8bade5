import shutil
import subprocess
from pathlib import Path

import pytest

from khub_meas import OutputError, read_figures, read_wrdata
from khub_meas import trim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def figures_of(log):
    run = trim.parse_log((CASES / log).read_text())
    return trim.figures(run, read_wrdata(CASES / "trim_noise.txt"))


def test_low_gain_sample_still_trims():
    values = figures_of("trim_low_gain.out")
    assert values["code"] == 4
    assert values["fc_hz"] == pytest.approx(246.3)
    assert values["gain_10hz_db"] == pytest.approx(-4.01)
    assert values["in_window"] == 1
    assert values["span_up"] == pytest.approx(292.5 / 229.9)
    assert values["span_down"] == pytest.approx(178.2 / 229.9)
    assert values["noise_uvrms"] == pytest.approx(34.39, rel=5e-3)
    assert values["offset_mv"] == pytest.approx(2.1)


def test_code_with_failed_measure_is_left_out():
    values = figures_of("trim_missing_code.out")
    assert "fc_code4_hz" not in values
    assert values["fc_code3_hz"] == pytest.approx(238.0)
    assert values["fc_code5_hz"] == pytest.approx(265.0)
    assert values["code"] == 3


def test_sample_without_measured_code():
    assert figures_of("trim_no_code.out") == {"in_window": 0}


@pytest.mark.parametrize("log", ["trim_truncated.out", "trim_garbled.out", "trim_wrong_choice.out"])
def test_damaged_output_fails(log):
    with pytest.raises(OutputError):
        trim.parse_log((CASES / log).read_text())


def test_cutoff_outside_window_is_flagged():
    run = trim.parse_log((CASES / "trim_low_gain.out").read_text())
    run.fc_hz[run.code] = 280.0
    assert trim.figures(run, read_wrdata(CASES / "trim_noise.txt"))["in_window"] == 0


def test_noise_record_cut_short_fails():
    run = trim.parse_log((CASES / "trim_low_gain.out").read_text())
    record = read_wrdata(CASES / "trim_noise.txt")
    short = {name: values[:-40] for name, values in record.items()}
    with pytest.raises(OutputError):
        trim.figures(run, short)


def test_error_lines():
    trim.check_errors("Error: measure  fc_hz_code5  when(WHEN) : out of interval\n")
    with pytest.raises(OutputError):
        trim.check_errors("Error: no such vector inoise_spectrum\n")


def test_deck_loops_every_code_with_sentinels():
    deck = trim.build_deck("/kit/header.spice", "/run/cells.spice", ROOT)
    assert f".include {ROOT / 'benches' / 'fixture.spice'}" in deck
    assert "foreach k 0 1 2 3 4 5 6 7" in deck
    assert "let fc_hz_code$k = -1" in deck
    assert "noise v(outp,outn) vdin lin 500 0.5 250" in deck
    assert deck.rstrip().endswith(".end")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_alterparam_and_reset_reevaluate_trim_pins(tmp_path):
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
