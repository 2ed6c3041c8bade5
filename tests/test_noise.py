from pathlib import Path

import pytest

from khub_meas import OutputError
from khub_meas.netlist import khub_gm_groups, read_netlist
from khub_meas.noise import noise_figures, noise_groups, ranked

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NOISE = CASES / "noise_flat.txt"


@pytest.fixture(scope="module")
def flat_kinds():
    return khub_gm_groups(read_netlist(CASES / "khub_gm_flat.spice")).kinds()


def test_groups_of_a_renumbered_cell(flat_kinds):
    total, groups = noise_groups(NOISE, flat_kinds)
    assert total == pytest.approx(1e-9 ** 0.5)
    assert groups == pytest.approx({
        "xgm3.mo.white": 0.36e-9, "xgm3.mo.flicker": 0.04e-9,
        "xgm1.md.white": 0.25e-9, "xgm1.md.flicker": 0.05e-9,
        "xgm1.m1.white": 0.05e-9, "xgm1.m1.flicker": 0.05e-9,
        "xa0.m.white": 0.04e-9, "xa0.m.flicker": 0.06e-9,
    })
    assert ranked(groups)[1][0] == "xgm1.md.white"
    figures = noise_figures(total, groups)
    assert figures["out_noise_uvrms"] == pytest.approx(31.6228, rel=1e-5)
    assert figures["top_share_pct"] == pytest.approx(36.0)


def test_schematic_names_do_not_fit_the_flat_record():
    kinds = khub_gm_groups(read_netlist(ROOT / "cells" / "khub_gm.spice")).kinds()
    with pytest.raises(OutputError, match="is in no khub_gm group"):
        noise_groups(NOISE, kinds)


def test_truncated_record_fails(flat_kinds):
    with pytest.raises(OutputError, match="add up to"):
        noise_groups(CASES / "noise_flat_truncated.txt", flat_kinds)


def edited(tmp_path, edit):
    path = tmp_path / "noise_devices.txt"
    path.write_text(edit(NOISE.read_text()))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda text: "\n".join(line for line in text.splitlines()
                           if f".{text.splitlines()[1].split('.')[6]}." not in line) + "\n", "add up to"),
    (lambda text: text.replace("xgm1.x", "xgm1.xq"), "is in no khub_gm group"),
    (lambda text: text.replace("xkhub.xbias.", "xkhub.xother."), "neither in khub_gm nor in khub_bias"),
    (lambda text: text.replace("m.xkhub.xbias", "m.xbench"), "outside khub"),
    (lambda text: text.replace("m.xkhub.xbias", "r.xkhub.xbias"), "no transistor noise source"),
    (lambda text: text.replace("1.0000000000e-05", "nan", 1), "not finite"),
    (lambda text: text.splitlines()[1] + "\n", "no onoise_total line"),
    (lambda text: text.rstrip("\n"), "truncated"),
    (lambda text: "", "truncated"),
])
def test_damaged_record_fails(tmp_path, flat_kinds, edit, message):
    with pytest.raises(OutputError, match=message):
        noise_groups(edited(tmp_path, edit), flat_kinds)


def test_missing_record_fails(tmp_path, flat_kinds):
    with pytest.raises(OutputError, match="no such file"):
        noise_groups(tmp_path / "noise_devices.txt", flat_kinds)
