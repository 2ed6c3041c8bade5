import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
RUN_CASE = CASE / "run"

sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError, Row  # noqa: E402


@pytest.fixture
def config():
    return datasheet.load_config("signoff/khub.toml", CASE)


# The case keeps each bench's printed figures as bench_output.txt, and the run
# folder that the generator reads is laid out from it with signoff's command.log names.
@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("case") / "run"
    shutil.copytree(RUN_CASE, folder)
    for output in folder.rglob("bench_output.txt"):
        output.rename(output.with_name("command.log"))
    return folder


@pytest.fixture
def collected(config, run):
    info = datasheet.read_run(run, "signoff/khub.toml", CASE)
    return {result.row.name: result for result in datasheet.results(config, run, info.pending)}


@pytest.fixture
def run_copy(tmp_path, run):
    copy = tmp_path / "run"
    shutil.copytree(run, copy)
    return copy


# configuration

def test_config_reads_included_rows_first(config):
    assert config.corners == ["tt", "slow", "fast"]
    names = [row.name for row in config.rows]
    assert names[:6] == ["fc_untrimmed", "passband_gain", "noise", "noise_stretch",
                         "passband_gain_mismatch", "model_agreement"]
    assert names[6:] == ["trim_span_up", "bias_compliance", "offset_sigma"]


# worst case

@pytest.mark.parametrize("values", [
    {"tt": 250.0, "slow": 200.0, "fast": 300.0},
    {"fast": 300.0, "slow": 200.0, "tt": 250.0},
])
def test_worst_of_min_row_in_both_orders(values):
    row = Row("low", "ac.x", min=190)
    assert datasheet.pick_worst(values, row) == ("slow", 200.0)


@pytest.mark.parametrize("values", [
    {"tt": 48.0, "slow": 45.0, "fast": 54.0},
    {"fast": 54.0, "slow": 45.0, "tt": 48.0},
])
def test_worst_of_max_row_in_both_orders(values):
    row = Row("high", "trim.x", max=70)
    assert datasheet.pick_worst(values, row) == ("fast", 54.0)


@pytest.mark.parametrize("values, expected", [
    ({"tt": 250.0, "slow": 200.0, "fast": 300.0}, ("slow", 200.0)),
    ({"tt": 250.0, "slow": 215.0, "fast": 300.0}, ("fast", 300.0)),
    ({"fast": 300.0, "tt": 250.0, "slow": 215.0}, ("fast", 300.0)),
])
def test_worst_of_two_sided_row_is_the_smaller_margin(values, expected):
    row = Row("window", "ac.x", min=190, max=320)
    assert datasheet.pick_worst(values, row) == expected


def test_worst_per_corner_from_the_run(collected):
    assert collected["fc_untrimmed"].worst == ("slow", 200.0)
    assert collected["passband_gain"].worst == ("slow", 0.9)
    assert collected["noise"].worst == ("fast", 54.0)
    assert collected["trim_span_up"].worst == ("fast", 1.22)
    assert collected["noise"].corners == {"tt": 48.0, "slow": 45.0, "fast": 54.0}


def test_repeated_figure_keeps_the_worst_of_its_corner(config, run):
    row = Row("margin", "ac.pm_deg", min=45)
    values = {"margin": [datasheet.Value(where, value, "deg") for where, value in [
        ("tt", 65.0), ("tt", 61.0), ("slow", 62.0), ("slow", 68.0), ("fast", 60.8), ("fast", 61.6)]]}
    result = datasheet.row_result(row, config, values, "met", run)
    assert result.corners == {"tt": 61.0, "slow": 62.0, "fast": 60.8}
    assert result.worst == ("fast", 60.8)


# status

def test_stretch_rows_carry_their_own_status(collected):
    assert collected["noise_stretch"].status == "missed, stretch"
    assert collected["noise"].status == "met"
    assert collected["offset_sigma"].status == "met, stretch"


@pytest.mark.parametrize("text, expected", [
    ("met on the schematic", ("met", False)),
    ("missed on the schematic (stretch)", ("missed", True)),
    ("met", ("met", False)),
    ("not measured", ("not measured", False)),
])
def test_status_text(text, expected):
    assert datasheet.parse_status(text) == expected


def test_unknown_status_fails():
    with pytest.raises(DatasheetError, match="unknown status"):
        datasheet.parse_status("passed")


def test_row_not_measured_is_kept(collected, config):
    result = collected["model_agreement"]
    assert result.state == "not measured"
    assert result.status == "not measured, pending"
    assert result.worst is None
    assert "| model_agreement | % | at most 3 | not measured |" in datasheet.corner_table(
        [result], config.corners)


# mismatch

def test_mismatch_row_worst_mean_sigma(collected):
    result = collected["passband_gain_mismatch"]
    assert result.worst == ("slow sample 1", -0.5)
    assert result.sample_worst == ("slow sample 1", -0.5)
    assert result.mean == pytest.approx(-0.05)
    assert result.sigma == pytest.approx(0.341565, rel=1e-5)


def test_statistic_row_reads_its_samples(collected):
    result = collected["offset_sigma"]
    assert result.worst == ("slow, sigma of 4 samples", pytest.approx(4.163332))
    assert result.sample_worst == ("slow sample 3", 6.0)
    assert result.sigma == pytest.approx(4.163332, rel=1e-6)


def test_untrimmed_offset(run):
    offset = datasheet.offset_summary(run, "slow")
    assert offset.count == 4
    assert offset.mean == pytest.approx(1.0)
    assert offset.sigma == pytest.approx(4.163332, rel=1e-6)
    assert (offset.least, offset.greatest) == (-4.0, 6.0)
    assert offset.source == "extracted core"


def test_missing_sample_fails(config, run_copy):
    lines = (run_copy / "spec" / "values.csv").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("passband_gain_mismatch,slow sample 3,")]
    (run_copy / "spec" / "values.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(DatasheetError, match=r"passband_gain_mismatch .*slow samples \[3\]"):
        datasheet.results(config, run_copy)


def test_missing_sample_folder_fails(config, run_copy):
    shutil.rmtree(run_copy / "spec" / "trim" / "slow_sample_2")
    with pytest.raises(DatasheetError, match=r"slow_sample_2|slow samples \[2\]"):
        datasheet.results(config, run_copy)


# sources

def test_source_from_cells_spice(collected):
    assert collected["fc_untrimmed"].source == "extracted core"
    assert collected["passband_gain_mismatch"].source == "extracted core"
    assert collected["bias_compliance"].source == "schematic"


def test_cells_spice_labels(run):
    assert datasheet.cells_source(run / "spec" / "ac" / "tt" / "cells.spice") == "extracted core"
    assert datasheet.cells_source(CASE / "cells_schematic.spice") == "schematic"
    assert datasheet.cells_source(CASE / "cells_all_extracted.spice") == "extracted"
    assert datasheet.cells_source(CASE / "cells_schematic_array.spice") == "extracted core"
    assert datasheet.cells_source(run / "spec" / "bias_dc" / "tt" / "cells.spice") == "schematic"


def test_unlabelled_khub_gm_fails():
    with pytest.raises(DatasheetError, match="no header"):
        datasheet.cells_source(CASE / "cells_unlabelled.spice")


def test_missing_cells_spice_fails(config, run_copy):
    (run_copy / "spec" / "ac" / "fast" / "cells.spice").unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.results(config, run_copy)


def test_model_figures(run):
    model = Row("fc_model", "model.fc_model_hz", max=1)
    assert datasheet.figure_source(model, run, ["tt"]) == "model"
    compared = Row("fc_err", "ac.fc_err_pct", max=3)
    assert datasheet.figure_source(compared, run, ["tt", "slow"]) == "model against extracted core"


# bad runs

def test_missing_values_fail(config, run_copy):
    (run_copy / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv: no such file"):
        datasheet.results(config, run_copy)


def test_garbled_values_fail(config, run_copy):
    shutil.copy(CASE / "values_garbled.csv", run_copy / "spec" / "values.csv")
    with pytest.raises(DatasheetError, match=r"line 3: '2O0' is not a number"):
        datasheet.results(config, run_copy)


def test_missing_corner_fails(config, run_copy):
    lines = (run_copy / "spec" / "values.csv").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("noise,slow,")]
    (run_copy / "spec" / "values.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(DatasheetError, match="row noise has no value at corner slow"):
        datasheet.results(config, run_copy)


def test_unknown_row_fails(config, run_copy):
    with (run_copy / "spec" / "values.csv").open("a") as handle:
        handle.write("retired_row,tt,1.0,,schematic\n")
    with pytest.raises(DatasheetError, match="retired_row"):
        datasheet.results(config, run_copy)


def test_table_out_of_step_fails(config, run_copy):
    table = run_copy / "spec" / "table.md"
    table.write_text(table.read_text().replace("| cutoff at code 011 |", "| cutoff at code 100 |"))
    with pytest.raises(DatasheetError, match="does not match row fc_untrimmed"):
        datasheet.results(config, run_copy)


def test_folder_without_report_is_not_a_run(tmp_path):
    with pytest.raises(DatasheetError, match="not the folder of a whole sign-off run"):
        datasheet.read_run(tmp_path, "signoff/khub.toml", CASE)


# trim and markdown

def test_trim_table_marks_the_chosen_code(run):
    trims = datasheet.trim_table(run, ["tt", "slow", "fast"])
    assert trims["slow"]["code"] == 4
    assert trims["fast"]["fc"][7] == 321.0
    text = datasheet.trim_section(trims, ["tt", "slow", "fast"])
    assert "| 100 | 266 | **249** | 275 |" in text


def test_generated_block_is_replaced():
    text = f"# KHUB\n\nprose\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nmore prose\n"
    block = f"{datasheet.BEGIN}\nnew\n{datasheet.END}"
    assert datasheet.replace_generated(text, block) == (
        f"# KHUB\n\nprose\n\n{datasheet.BEGIN}\nnew\n{datasheet.END}\n\nmore prose\n")


def test_datasheet_without_markers_fails():
    with pytest.raises(DatasheetError, match="marker"):
        datasheet.replace_generated("# KHUB\n", "block")


def test_imports_without_matplotlib():
    blocked = ("import sys; sys.modules['matplotlib'] = None; "
               f"sys.path.insert(0, {str(ROOT / 'scripts')!r}); import datasheet, datasheet_plots")
    result = subprocess.run([sys.executable, "-c", blocked], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# fitted model parameters

MODEL_LOG = """gm0_ns = 138.427
alpha1 = -3.4838e-08
alpha2 = -2.50845
gout_ns = 2.92164
cin_ff = 2378.46
cout_ff = 1077.17
tau_us = 10.165
vdfit_mv = 280
vdknee_mv = 126.672
offset_na = -1.38e-07
sth_a2hz = 2.73486e-26
kf_a2 = 5.64329e-25
fc_err_pct = 0.200956
"""


def test_model_parameters_from_bench_logs(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(MODEL_LOG)
    parameters = datasheet.model_parameters(tmp_path, ["tt", "slow"])
    assert list(parameters) == ["tt"]
    assert parameters["tt"]["gm0_ns"] == 138.427
    section = datasheet.model_section(parameters, ["tt", "slow"])
    assert "| gm0 | nS | 138.4 |" in section


def test_model_parameters_need_every_figure(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(MODEL_LOG.replace("tau_us = 10.165\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="tau_us"):
        datasheet.model_parameters(tmp_path, ["tt"])
