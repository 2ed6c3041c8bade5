import math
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
    lines = [line for line in stdout.splitlines() if not line.startswith("#")]
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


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


def test_startup_late_figures(tmp_path):
    shutil.copy(CASES / "startup_late.txt", tmp_path / "startup_late.txt")
    result = post("startup_late", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_ms"] == pytest.approx(4.4385, abs=1e-3)
    assert values["node1_settle_ms"] == pytest.approx(4.0583, abs=1e-3)
    assert values["vocm_peak_v"] == pytest.approx(1.15, abs=1e-6)
    assert values["node1_peak_v"] == pytest.approx(1.10, abs=1e-6)


@pytest.mark.parametrize("case, node", [("startup_late_latched.txt", "output"),
                                        ("startup_late_node1_latched.txt", "node 1")])
def test_startup_late_latch_fails(tmp_path, case, node):
    shutil.copy(CASES / case, tmp_path / "startup_late.txt")
    result = post("startup_late", tmp_path)
    assert result.returncode == 1
    assert f"{node} common mode never settles" in result.stderr
    assert result.stdout == ""


def test_cmstep_figures(tmp_path):
    shutil.copy(CASES / "cmstep.txt", tmp_path / "cmstep.txt")
    result = post("cmstep", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["n1_step_mv"] == pytest.approx(3.0, rel=1e-3)
    assert values["n1_zeta"] == pytest.approx(0.17, rel=0.01)
    assert values["n1_ring_hz"] == pytest.approx(11.8e3 * math.sqrt(1 - 0.17 ** 2), rel=0.01)
    assert values["n1_pm_est_deg"] == pytest.approx(19.29, abs=0.3)
    assert values["out_step_mv"] == pytest.approx(9.0, rel=1e-3)
    assert values["out_overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert "out_zeta" not in values
    assert "# out: no ringing" in result.stdout


@pytest.mark.parametrize("bench, case", [
    ("thd", None), ("thd", "tone_20hz_truncated.txt"), ("thd", "tone_20hz_garbled.txt"),
    ("tran", None), ("startup", None), ("startup", "startup_unsettled.txt"),
    ("startup_late", None), ("startup_late", "startup_overshoot.txt"),
    ("cmstep", None), ("cmstep", "tone_20hz_truncated.txt")])
def test_bad_input_fails(tmp_path, bench, case):
    if case:
        shutil.copy(CASES / case, tmp_path / f"{bench}.txt")
    result = post(bench, tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith(f"post {bench}: ")
    assert result.stdout == ""
