from pathlib import Path

import pytest

from khub_meas.spice import run_deck
from khub_meas import OutputError, read_figures, read_wrdata
from khub_meas.spice import read_response

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_columns_by_name():
    record = read_wrdata(CASES / "tone_20hz.txt", ["v(outp,outn)", "v(din)"])
    assert list(record) == ["time", "v(outp,outn)", "v(din)"]
    assert len(record["time"]) == 5501


@pytest.mark.parametrize("name", ["tone_20hz_truncated.txt", "tone_20hz_garbled.txt"])
def test_damaged_wrdata_raises(name):
    with pytest.raises(OutputError):
        read_wrdata(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("response_swapped_rows.txt", "does not rise monotonically"),
    ("trim_noise_falling.txt", "does not rise monotonically"),
    ("trim_noise_nan.txt", "not finite"),
    ("trim_noise_empty.txt", "only 0 data rows"),
])
def test_damaged_records_raise(name, message):
    with pytest.raises(OutputError, match=message):
        read_wrdata(CASES / name)


def test_response_needs_its_scale_and_vector():
    freq, gain = read_response(CASES / "ac_response.txt")
    assert len(freq) == 201 and freq[0] == 1.0 and gain[0] == pytest.approx(-0.5, abs=1e-4)
    with pytest.raises(OutputError, match="expected"):
        read_response(CASES / "butterworth_250hz.txt")
    with pytest.raises(OutputError, match="scale is time, expected frequency"):
        read_wrdata(CASES / "tone_20hz.txt", scale="frequency")


def test_missing_file_raises():
    with pytest.raises(OutputError):
        read_wrdata(CASES / "no_such_file.txt")


def test_wrong_vectors_raise():
    with pytest.raises(OutputError):
        read_wrdata(CASES / "tone_20hz.txt", ["v(outp,outn)"])


@pytest.mark.parametrize("text, message", [
    (" 1.0 0.5\n 2.0 0.25\n 3.0 0.1\n", "first line is data"),
    (" frequency gain gain2 gain\n 1.0 0.5 0.1 0.2\n 2.0 0.25 0.1 0.2\n", "appears twice"),
    (" frequency gain\n 1.0 0.5\n", "only 1 data rows"),
])
def test_malformed_wrdata_raises(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(OutputError, match=message):
        read_wrdata(path)


def test_complex_columns_pair_up(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(out) v(out)\n 1.0 0.5 -0.5 \n 2.0 0.25 -0.25 \n 3.0 0.1 0.0 \n")
    record = read_wrdata(path)
    assert record["v(out)"][0] == pytest.approx(0.5 - 0.5j)


def test_figures_skip_prose_and_read_meas_lines():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "gain_10hz_db        =  -6.720453e-03\n"
            "trim_vcm_v = 5.0E-01\n")
    assert read_figures(text) == {"gain_10hz_db": -6.720453e-03, "trim_vcm_v": 0.5}


@pytest.mark.parametrize("text", ["fc_hz = \n", "fc_hz = 2.4x7e+02\n", "fc_hz = 1\nfc_hz = 2\n",
                                  "fc_hz = nan\n"])
def test_garbled_figures_raise(text):
    with pytest.raises(OutputError):
        read_figures(text)


# batch runs

def test_run_deck_needs_its_completion_line(tmp_path):
    deck = "* completion\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"done = 1\"\n.endc\n.end\n"
    assert "done = 1" in run_deck(tmp_path, "good", deck, "done")
    with pytest.raises(OutputError, match="truncated"):
        run_deck(tmp_path, "short", deck.replace('echo "done = 1"', ""), "done")


def test_run_deck_stops_on_an_error(tmp_path):
    deck = "* broken\nR1 a 0 1k\nX1 a nosuchcell\n.control\nop\necho \"done = 1\"\n.endc\n.end\n"
    with pytest.raises(OutputError):
        run_deck(tmp_path, "broken", deck, "done")
