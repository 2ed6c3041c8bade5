import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# stands in for ngspice: prints what PROBE_OUTPUT holds and copies PROBE_RECORDS
# into the run folder as noise_devices.txt
STAND_IN = """\
#!/bin/sh
printf '%s' "$PROBE_OUTPUT"
printf '%s' "$PROBE_ERRORS" >&2
if [ -n "$PROBE_RECORD" ]; then cp "$PROBE_RECORD" noise_devices.txt; fi
"""


def probes(tmp_path, bench, output="", record=None, errors=""):
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    (tools / "ngspice").write_text(STAND_IN)
    (tools / "ngspice").chmod(0o755)
    run_dir = tmp_path / "run"
    run_dir.mkdir(exist_ok=True)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(run_dir),
                       SIGNOFF_HEADER="/kit/header.spice",
                       SIGNOFF_NETLIST=str(CASES / "khub_gm_flat.spice"),
                       PROBE_OUTPUT=output, PROBE_ERRORS=errors, PROBE_RECORD=str(record or ""))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "probes.py"), bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_noise_top_prints_groups_and_figures(tmp_path):
    result = probes(tmp_path, "noise_top", record=CASES / "noise_flat.txt")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "# xgm3.mo.white: 36.0% of output noise power"
    assert "# xa0.m.flicker: 6.0% of output noise power" in lines
    assert lines[-2:] == ["out_noise_uvrms = 31.6228", "top_share_pct = 36"]


@pytest.mark.parametrize("record, message", [
    ("noise_flat_truncated.txt", "add up to 9.1%"),
    ("noise_flat_empty.txt", "empty file"),
    ("noise_flat_nan.txt", "not finite"),
])
def test_noise_top_rejects_damaged_records(tmp_path, record, message):
    result = probes(tmp_path, "noise_top", record=CASES / record)
    assert result.returncode == 1
    assert result.stderr.startswith("noise_top: ") and message in result.stderr
    assert result.stdout == ""


def test_noise_top_never_reads_a_stale_record(tmp_path):
    (tmp_path / "run").mkdir()
    shutil.copy(CASES / "noise_flat.txt", tmp_path / "run" / "noise_devices.txt")
    result = probes(tmp_path, "noise_top")
    assert result.returncode == 1
    assert "noise_devices.txt: no such file" in result.stderr


def test_ngspice_error_fails(tmp_path):
    result = probes(tmp_path, "noise_top", record=CASES / "noise_flat.txt",
                    errors="Error: no such vector onoise_spectrum\n")
    assert result.returncode == 1
    assert "ngspice on noise_top: Error: no such vector" in result.stderr


def test_missing_figures_fail(tmp_path):
    output = "supply_na = 220\ngmf_ns = 400\ngm_ns = 140\ngm_sign = 1\n"
    result = probes(tmp_path, "gm_dc", output=output)
    assert result.returncode == 1
    assert "ngspice printed no g0mr_ns, gm100_ns, gm100_pct, gm50_ns, r_ratio" in result.stderr
