from pathlib import Path

import pytest

from khub_meas import OutputError
from khub_meas.netlist import khub_gm_groups, read_netlist
from khub_meas.noise import noise_figures, noise_groups, ranked, read_contributions, summary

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


def test_summary_ranks_white_and_flicker_groups(flat_kinds):
    notes, figures = summary(NOISE, flat_kinds, shown=6)
    shares = [note[2:-len("% of output noise power")].split(": ") for note in notes]
    assert [key for key, _ in shares[:3]] == ["xgm3.mo.white", "xgm1.md.white", "xa0.m.flicker"]
    assert {key: float(share) for key, share in shares} == {
        "xgm3.mo.white": 36.0, "xgm1.md.white": 25.0, "xa0.m.flicker": 6.0,
        "xgm1.md.flicker": 5.0, "xgm1.m1.white": 5.0, "xgm1.m1.flicker": 5.0}
    assert figures == pytest.approx({"out_noise_uvrms": 31.6228, "top_share_pct": 36.0}, rel=1e-5)


def test_schematic_names_do_not_fit_the_flat_record():
    kinds = khub_gm_groups(read_netlist(ROOT / "cells" / "khub_gm.spice")).kinds()
    with pytest.raises(OutputError, match="is in no khub_gm group"):
        noise_groups(NOISE, kinds)


@pytest.mark.parametrize("case, message", [
    ("noise_flat_truncated.txt", "add up to 9.1% of the total"),
    ("noise_flat_total_low.txt", "add up to 101.5% of the total"),
    ("noise_flat_empty.txt", "empty file"),
    ("noise_flat_nan.txt", "not finite"),
])
def test_captured_damage_fails(flat_kinds, case, message):
    with pytest.raises(OutputError, match=message):
        noise_groups(CASES / case, flat_kinds)
    with pytest.raises(OutputError, match=message):
        summary(CASES / case, flat_kinds)


def test_total_within_one_percent_passes(tmp_path, flat_kinds):
    text = NOISE.read_text()
    first = text.splitlines()[0]
    path = tmp_path / "noise_devices.txt"
    path.write_text(text.replace(first, f"onoise_total = {1e-9 ** 0.5 * 0.995 ** 0.5:.10e}", 1))
    total, _ = noise_groups(path, flat_kinds)
    assert total ** 2 == pytest.approx(0.995e-9)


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
    (lambda text: "", "empty file"),
])
def test_damaged_record_fails(tmp_path, flat_kinds, edit, message):
    with pytest.raises(OutputError, match=message):
        noise_groups(edited(tmp_path, edit), flat_kinds)


def test_missing_record_fails(tmp_path, flat_kinds):
    with pytest.raises(OutputError, match="no such file"):
        noise_groups(tmp_path / "noise_devices.txt", flat_kinds)


def test_record_without_transistors_fails(tmp_path, flat_kinds):
    lines = [line for line in NOISE.read_text().splitlines() if ".m." not in line]
    path = tmp_path / "noise_devices.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(OutputError, match="no transistor noise contributions"):
        noise_groups(path, flat_kinds)


def test_zero_total_fails(tmp_path, flat_kinds):
    path = edited(tmp_path, lambda text: text.replace(text.splitlines()[0], "onoise_total = 0.0", 1))
    with pytest.raises(OutputError, match="onoise_total is 0"):
        noise_groups(path, flat_kinds)



def test_extracted_bias_devices_form_one_group():
    from khub_meas.noise import group_key
    assert group_key("xkhub.xbias.x17", {}) == "xbias.all"
    assert group_key("xkhub.xbias.xa0.xm3", {}) == "xa0.m"


# contributions as read from ngspice's print all

CAPTURE = CASES / "helpers_noise_devices.txt"
BSIM4_SOURCES = {"1overf", "corl", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps",
                 "rbsb", "rd", "rg", "rs"}


def test_captured_record_reads():
    total, sources, element_totals = read_contributions(CAPTURE)
    assert total == 3.036919e-06
    instances = {"xkhub.xcore.x139", "xkhub.xcore.x191", "xkhub.xbias.xa0.xm2"}
    assert set(sources) == {(instance, source) for instance in instances for source in BSIM4_SOURCES}
    assert sources[("xkhub.xcore.x139", "1overf")] == 2.659111e-06
    assert sources[("xkhub.xcore.x191", "id")] == 3.589204e-08
    assert sources[("xkhub.xbias.xa0.xm2", "rd")] == 0.0
    assert element_totals == {"rinp": 1.110194e-08}


def test_input_referred_lines_are_passed_over(tmp_path):
    text = CAPTURE.read_text()
    output_only = "".join(line + "\n" for line in text.splitlines() if not line.startswith("inoise"))
    path = tmp_path / "noise_devices.txt"
    path.write_text(output_only)
    assert read_contributions(path) == read_contributions(CAPTURE)


def test_element_totals_need_their_own_sources(tmp_path):
    text = CAPTURE.read_text() + ("onoise_total_r_load = 2e-08\nonoise_total_r_load_1overf = 0.0\n"
                                  "onoise_total_r_load_thermal = 2e-08\nonoise_total_vin = 1e-08\n")
    path = tmp_path / "noise_devices.txt"
    path.write_text(text)
    _, _, element_totals = read_contributions(path)
    assert element_totals == {"rinp": 1.110194e-08, "r_load": 2e-08}


def edited_capture(tmp_path, edit):
    path = tmp_path / "noise_devices.txt"
    path.write_text(edit(CAPTURE.read_text()))
    return path


X139_ID = "onoise_total.m.xkhub.xcore.x139.msky130_fd_pr__nfet_01v8_lvt.id = 9.688552e-08"


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "empty file"),
    (lambda text: "\n \n", "empty file"),
    (lambda text: text.rstrip("\n"), "truncated"),
    (lambda text: text[:text.index(X139_ID) + 40], "truncated"),
    (lambda text: text.replace(X139_ID, X139_ID.replace("e-08", "x-08")), "is not a number"),
    (lambda text: text.replace(X139_ID, X139_ID + " 1.0e-08"), "has no single value"),
    (lambda text: text.replace(X139_ID, X139_ID.split("=")[0] + "="), "has no single value"),
    (lambda text: text.replace(X139_ID, X139_ID.replace("9.688552e-08", "nan")), "not finite"),
    (lambda text: text.replace(X139_ID, X139_ID + "\n" + X139_ID), "printed twice"),
    (lambda text: text + text, "printed twice"),
    (lambda text: "".join(line + "\n" for line in text.splitlines()
                          if not line.startswith("onoise_total =")), "no onoise_total line"),
    (lambda text: "".join(line + "\n" for line in text.splitlines() if line.startswith("inoise")),
     "no onoise_total line"),
    (lambda text: text + "onoise_total.r.xkhub.r1 = 1e-08\n", "is no transistor noise source"),
    (lambda text: text.replace(".msky130_fd_pr__nfet_01v8_lvt.id", ".mnlvt.id"),
     "is no transistor noise source"),
    (lambda text: text.replace(X139_ID, X139_ID.replace(".id =", ".id.extra =")),
     "is no transistor noise source"),
])
def test_damaged_capture_fails(tmp_path, edit, message):
    with pytest.raises(OutputError, match=message):
        read_contributions(edited_capture(tmp_path, edit))


def test_missing_capture_fails(tmp_path):
    with pytest.raises(OutputError, match="no such file"):
        read_contributions(tmp_path / "noise_devices.txt")


def test_line_without_equals_sign_fails(tmp_path):
    path = edited_capture(tmp_path, lambda text: text.replace(X139_ID, X139_ID.replace(" =", "")))
    with pytest.raises(OutputError):
        read_contributions(path)


def test_line_with_a_malformed_name_fails(tmp_path):
    path = edited_capture(tmp_path, lambda text: text.replace(X139_ID, "9" + X139_ID))
    with pytest.raises(OutputError):
        read_contributions(path)
