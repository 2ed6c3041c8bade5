import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import linearity_plot  # noqa: E402
from khub_meas import OutputError  # noqa: E402


def test_thd_points_sorted_by_amplitude(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("thd_model_100mv_db = -53\nthd_model_25mv_db = -77\n"
                   "thd_transistor_300mv_db = -25\nthd_transistor_25mv_db = -76\n"
                   "step_model_settle_ms = 3\n")
    points = linearity_plot.thd_points(log)
    assert points["model"] == [(25, -77.0), (100, -53.0)]
    assert points["transistor"] == [(25, -76.0), (300, -25.0)]


@pytest.mark.parametrize("text", ["thd_model_25mv_db = -77\n", "thd_model_25mv_db = nan?\n", ""])
def test_thd_points_need_both_kinds_and_numbers(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text + "thd_model_50mv_db = -65\n")
    with pytest.raises(OutputError):
        linearity_plot.thd_points(log)


def test_offset_points_sorted_by_offset():
    points = linearity_plot.offset_points(CASES / "linearity_offset.out")
    assert points["model"] == [(0, -50.4, -71.2, 0.5), (150, -28.8, -29.1, 0.4995)]
    assert points["transistor"] == [(0, -49.7, -68.3, 0.501), (150, -27.9, -29.0, 0.459)]


@pytest.mark.parametrize("name", ["linearity_offset_no_cm.out", "linearity_offset_garbled.out",
                                  "linearity_offset_model_only.out", "linearity_offset_absent.out"])
def test_offset_points_need_every_figure(name):
    with pytest.raises(OutputError):
        linearity_plot.offset_points(CASES / name)
