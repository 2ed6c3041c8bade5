import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def post(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), bench],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines())}


def test_thd_figures(tmp_path):
    shutil.copy(CASES / "tone_20hz.txt", tmp_path / "thd.txt")
    result = post("thd", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["hd2_db"] == pytest.approx(-46.0, abs=0.01)


def test_tran_figures(tmp_path):
    shutil.copy(CASES / "tran_40hz_2khz.txt", tmp_path / "tran.txt")
    result = post("tran", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_40hz_db"] == pytest.approx(0.0, abs=1e-4)
    assert values["atten_2khz_db"] == pytest.approx(36.0, abs=1e-3)


def test_startup_figures(tmp_path):
    shutil.copy(CASES / "startup_overshoot.txt", tmp_path / "startup.txt")
    result = post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_ms"] == pytest.approx(2.0667, abs=1e-3)
    assert values["power_uw"] == pytest.approx(1.3, rel=1e-6)


@pytest.mark.parametrize("bench, case", [
    ("thd", None), ("thd", "tone_20hz_truncated.txt"), ("thd", "tone_20hz_garbled.txt"),
    ("tran", None), ("startup", None), ("startup", "startup_unsettled.txt")])
def test_bad_input_fails(tmp_path, bench, case):
    if case:
        shutil.copy(CASES / case, tmp_path / f"{bench}.txt")
    result = post(bench, tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith(f"post {bench}: ")
    assert result.stdout == ""
