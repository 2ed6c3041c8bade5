from pathlib import Path

import pytest

from khub_meas import OutputError, read_figures, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_columns_by_name():
    record = read_wrdata(CASES / "tone_20hz.txt", ["v(outp,outn)", "v(din)"])
    assert list(record) == ["time", "v(outp,outn)", "v(din)"]
    assert len(record["time"]) == 5501


@pytest.mark.parametrize("name", ["tone_20hz_truncated.txt", "tone_20hz_garbled.txt"])
def test_damaged_wrdata_raises(name):
    with pytest.raises(OutputError):
        read_wrdata(CASES / name)


def test_missing_file_raises():
    with pytest.raises(OutputError):
        read_wrdata(CASES / "no_such_file.txt")


def test_wrong_vectors_raise():
    with pytest.raises(OutputError):
        read_wrdata(CASES / "tone_20hz.txt", ["v(outp,outn)"])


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
