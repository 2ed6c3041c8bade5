import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "gm_spread.py"

sys.path.insert(0, str(ROOT / "scripts"))
import gm_spread  # noqa: E402


def run(case, samples=5):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), "--samples", str(samples)],
                          capture_output=True, text=True)


def test_reads_only_the_samples_of_its_row():
    assert gm_spread.read_samples(CASES / "gm_values.csv") == {
        1: 66.0, 2: 67.0, 3: 68.0, 4: 69.0, 5: 70.0}


def test_spread_of_known_values():
    result = run("gm_values.csv")
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["samples"]) == 5
    assert float(values["gm_mean_ns"]) == pytest.approx(68.0)
    assert float(values["gm_sigma_ns"]) == pytest.approx(1.58114, rel=1e-5)
    assert float(values["gm_sigma_over_mean_pct"]) == pytest.approx(2.32521, rel=1e-5)


@pytest.mark.parametrize("case, samples", [
    ("gm_values_garbled.csv", 5), ("gm_values_missing.csv", 5),
    ("gm_values.csv", 300), ("no_such_file.csv", 5), ("tone_20hz.txt", 5)])
def test_bad_input_fails(case, samples):
    result = run(case, samples)
    assert result.returncode == 1
    assert result.stderr.startswith("gm_spread: ")
    assert result.stdout == ""
