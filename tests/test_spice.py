from pathlib import Path

import pytest

from khub_meas.spice import run_deck
from khub_meas import OutputError, read_figures, read_wrdata
from khub_meas.spice import (bench_environment, corner_run, model_environment, read_response,
                             run_batch)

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


# signoff environment

def test_bench_environment_reads_signoff_variables(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/run/ecg")
    monkeypatch.setenv("SIGNOFF_HEADER", "/kit/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    assert bench_environment() == (Path("/run/ecg"), "/kit/header.spice", "/run/cells.spice")


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_bench_environment_names_the_missing_variable(monkeypatch, missing):
    for variable in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.setenv(variable, "/somewhere")
    monkeypatch.delenv(missing)
    with pytest.raises(OutputError, match=f"^{missing} is not set"):
        bench_environment()


@pytest.mark.parametrize("seed, corner", [(None, True), ("", True), ("  ", True), ("7", False),
                                          ("0", False)])
def test_corner_run_is_a_run_without_seed(monkeypatch, seed, corner):
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert corner_run() is corner


def run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    for name in ["cell.txt", "noise_40.txt", "cell.sp", "cell.log", "gm_values.csv"]:
        (folder / name).write_text("old\n")
    (folder / "sub").mkdir()
    (folder / "sub" / "old.txt").write_text("old\n")
    return folder


def test_model_environment_clears_stale_records(tmp_path, monkeypatch):
    osdi = tmp_path / "khub.osdi"
    osdi.write_bytes(b"")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    folder = run_folder(tmp_path)
    model_environment(osdi, folder)
    assert sorted(path.name for path in folder.iterdir()) == ["cell.log", "cell.sp", "gm_values.csv",
                                                              "sub"]

    # subfolders are left alone
    assert (folder / "sub" / "old.txt").is_file()

    # a clean folder is fine too
    model_environment(osdi, folder)


def test_model_environment_needs_the_osdi_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    folder = run_folder(tmp_path)
    with pytest.raises(OutputError, match="khub.osdi is missing"):
        model_environment(tmp_path / "khub.osdi", folder)
    assert (folder / ".spiceinit").is_file() and (folder / "cell.txt").is_file()


def test_model_environment_needs_spice_userinit_dir(tmp_path, monkeypatch):
    osdi = tmp_path / "khub.osdi"
    osdi.write_bytes(b"")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    folder = run_folder(tmp_path)
    with pytest.raises(OutputError, match="SPICE_USERINIT_DIR is not set"):
        model_environment(osdi, folder)
    assert (folder / ".spiceinit").is_file() and (folder / "cell.txt").is_file()


# batch runs against a stand-in for ngspice that prints what its environment
# says, exits with the code given and leaves its arguments in the run folder
STAND_IN = """\
#!/bin/sh
echo "$*" > arguments
printf '%s' "$STAND_IN_OUTPUT"
printf '%s' "$STAND_IN_ERRORS" >&2
exit "${STAND_IN_EXIT:-0}"
"""

DECK = "* divider\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n"


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(STAND_IN)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(tools), prepend=":")
    folder = tmp_path / "run"
    folder.mkdir()

    def run(output="", errors="", exit_code=0):
        monkeypatch.setenv("STAND_IN_OUTPUT", output)
        monkeypatch.setenv("STAND_IN_ERRORS", errors)
        monkeypatch.setenv("STAND_IN_EXIT", str(exit_code))
        return folder

    return run


def test_run_batch_keeps_deck_and_output(stand_in):
    folder = stand_in("v(a) = 1\n", "note: no .spiceinit\n")
    assert run_batch(folder, "divider", DECK) == ("v(a) = 1\n", "note: no .spiceinit\n")
    assert (folder / "divider.sp").read_text() == DECK
    assert (folder / "arguments").read_text() == "-b divider.sp\n"
    assert (folder / "divider.log").read_text() == "v(a) = 1\n"
    assert (folder / "divider.err").read_text() == "note: no .spiceinit\n"


def test_run_batch_raises_on_a_failed_exit(stand_in):
    folder = stand_in("half a log\n", "segmentation fault\n", exit_code=3)
    with pytest.raises(OutputError, match="ngspice exited with 3 on divider"):
        run_batch(folder, "divider", DECK)

    # the output is still kept for the post-mortem
    assert (folder / "divider.log").read_text() == "half a log\n"
    assert (folder / "divider.err").read_text() == "segmentation fault\n"


@pytest.mark.parametrize("tool", ["none", "not_executable"])
def test_run_batch_raises_when_ngspice_cannot_start(tmp_path, monkeypatch, tool):
    tools = tmp_path / "tools"
    tools.mkdir()
    if tool == "not_executable":
        (tools / "ngspice").write_text(STAND_IN)
        (tools / "ngspice").chmod(0o644)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(OutputError, match="cannot start ngspice"):
        run_batch(tmp_path, "divider", DECK)
    assert (tmp_path / "divider.sp").is_file()


@pytest.mark.parametrize("output, errors", [
    ("Error: no such vector v(b)\n", ""),
    ("", "  ERROR during parse of the deck\n"),
    ("Circuit: * divider\nerror on line 3 : x1 a nosuchcell\ndone = 1\n", ""),
])
def test_run_deck_raises_on_an_error_line(stand_in, output, errors):
    folder = stand_in(output, errors)
    with pytest.raises(OutputError, match="ngspice on divider: "):
        run_deck(folder, "divider", DECK, "done")


def test_run_deck_accepts_error_inside_a_line(stand_in):
    output = "Warning: error tolerance relaxed\ndone = 1\n"
    folder = stand_in(output, "note: no error in the deck\n")
    assert run_deck(folder, "divider", DECK, "done") == output


@pytest.mark.parametrize("output, errors, message", [
    ("v(a) = 1\n", "", "divider output is truncated"),
    ("done = 0\n", "", "divider output is truncated"),
    ("", "done = 1\n", "divider output is truncated"),
    ("done = 1\ndone = 1\n", "", "done is printed twice"),
])
def test_run_deck_needs_one_completion_line_on_stdout(stand_in, output, errors, message):
    folder = stand_in(output, errors)
    with pytest.raises(OutputError, match=message):
        run_deck(folder, "divider", DECK, "done")


def test_run_deck_without_completion_returns_any_output(stand_in):
    folder = stand_in("v(a) = 1\n")
    assert run_deck(folder, "divider", DECK) == "v(a) = 1\n"


def test_real_ngspice_solves_a_divider(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = ("* divider\nV1 in 0 1\nR1 in mid 1k\nR2 mid 0 3k\n.control\nop\n"
            "let mid_v = v(mid)\nprint mid_v\necho \"divider_complete = 1\"\n.endc\n.end\n")
    output = run_deck(tmp_path, "divider", deck, "divider_complete")
    assert read_figures(output, "divider")["mid_v"] == pytest.approx(0.75, rel=1e-6)
    assert (tmp_path / "divider.log").read_text() == output
