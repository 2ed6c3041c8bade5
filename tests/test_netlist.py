import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from khub_meas.netlist import (KHUB_GM_GROUPS, NetlistError, group_devices, khub_gm_groups,
                               move_gates, probe_include, read_netlist, read_subcircuits,
                               subcircuit_text)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "cells" / "khub_gm.spice"


def signatures(devices):
    """What an extraction keeps of each device: model, nets with drain and source unordered, size."""
    return Counter((device.model, frozenset((device.drain, device.source)), device.gate, device.bulk,
                    float(device.params["w"]), float(device.params["l"])) for device in devices)


def groups_of(path):
    return khub_gm_groups(read_netlist(path))


def test_schematic_fills_every_group():
    grouping = groups_of(SCHEMATIC)
    counts = {name: len(devices) for name, devices in grouping.members.items()}
    assert sum(counts.values()) == 259
    assert counts["mmp"] == 1 and counts["m1p"] == 3 and counts["m1sp"] == 9 and counts["mnp"] == 1
    assert counts["mssp"] == 17 and counts["mtsn"] == 6 and counts["sup"] == 1 and counts["stn"] == 1
    assert counts["mrpa"] == 6 and counts["mrra"] == 3 and counts["mkcn"] == 2
    assert [device.name for device in grouping.members["mcp2"]] == ["xmcp2"]
    assert grouping.capacitors == [] and grouping.dummies == []


def test_flat_renamed_shuffled_netlist_gives_the_schematic_groups():
    schematic = groups_of(SCHEMATIC)
    flat = groups_of(CASES / "khub_gm_flat.spice")
    for group in KHUB_GM_GROUPS:
        assert signatures(flat.members[group.name]) == signatures(schematic.members[group.name]), group.name
    flat_names = {device.name for devices in flat.members.values() for device in devices}
    assert not flat_names & set(schematic.kinds())
    assert Counter(flat.kinds().values()) - Counter({"dummy": 3}) == Counter(schematic.kinds().values())


def test_flat_netlist_keeps_parasitics_and_dummies_apart():
    flat = groups_of(CASES / "khub_gm_flat.spice")
    assert len(flat.capacitors) == 13
    assert sorted(device.drain for device in flat.dummies) == ["sp", "vdd", "vss"]
    include = probe_include(flat)
    assert "* capacitors left out: 13" in include
    assert include.count("\nset ") == len(KHUB_GM_GROUPS)


def test_swapped_drain_and_source_stay_in_their_group():
    schematic = groups_of(SCHEMATIC)
    flat = groups_of(CASES / "khub_gm_flat.spice")
    swapped = 0
    for name, devices in flat.members.items():
        drains = {device.drain for device in schematic.members[name]}
        swapped += sum(device.drain not in drains for device in devices)
    total = sum(len(devices) for devices in flat.members.values())
    assert 0.3 * total < swapped < 0.7 * total


def test_missing_group_raises():
    with pytest.raises(NetlistError, match=r"no device found for group mnp .*mnn"):
        groups_of(CASES / "khub_gm_flat_no_cancellation.spice")


SMALL_CELL = """\
.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc
{body}
.ends
"""


def one_device_grouping(body):
    groups = [group for group in KHUB_GM_GROUPS if group.name == "mmp"]
    return group_devices(read_subcircuits(SMALL_CELL.format(body=body))["khub_gm"], groups)


def test_one_device_in_its_group():
    grouping = one_device_grouping("XA vss inp sp sp sky130_fd_pr__pfet_01v8_lvt w = 20 l=12 $ unit")
    assert [device.name for device in grouping.members["mmp"]] == ["xa"]
    assert grouping.members["mmp"][0].params["w"] == "20"


@pytest.mark.parametrize("line, message", [
    ("R1 sp vss 1k", "neither a kit transistor nor a capacitor"),
    ("D1 vss sp sky130_fd_pr__diode_pw2nd_05v5", "neither a kit transistor nor a capacitor"),
    ("X9 sp vss khub_other", "neither a kit transistor nor a capacitor"),
    ("XB vss inp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12", "has 3 terminals"),
    ("XB ma inn sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12", "xb .* is in no group"),
])
def test_unknown_element_raises(line, message):
    body = "XA vss inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12\n" + line
    with pytest.raises(NetlistError, match=message):
        one_device_grouping(body)


def test_device_in_two_groups_raises():
    groups = [group for group in KHUB_GM_GROUPS if group.name == "mmp"] * 2
    cell = read_subcircuits(SMALL_CELL.format(body="XA vss inp sp sp sky130_fd_pr__pfet_01v8_lvt"))
    with pytest.raises(NetlistError, match="is in groups mmp, mmp"):
        group_devices(cell["khub_gm"], groups)


@pytest.mark.parametrize("text, message", [
    (".subckt khub_gm a b\nXA a b a b sky130_fd_pr__pfet_01v8_lvt\n", "no .ends"),
    ("+ w=1\n", "nothing to continue"),
    (".subckt khub_bias a b\n.ends\n", "no subcircuit khub_gm"),
])
def test_damaged_netlist_raises(text, message):
    with pytest.raises(NetlistError, match=message):
        khub_gm_groups(read_subcircuits(text))


def test_missing_netlist_file_raises():
    with pytest.raises(NetlistError, match="no such file"):
        read_netlist(CASES / "no_such_netlist.spice")


def test_bench_fails_on_a_netlist_without_a_group(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(CASES / "khub_gm_flat_no_cancellation.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "probes.py"), "gm_dc"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("gm_dc: khub_gm: no device found for group mnp")
    assert result.stdout == ""


# gates moved for the loop benches

FLAT = (CASES / "khub_gm_flat.spice").read_text()


def joined(text, keep=()):
    """Netlist text with continuation lines joined, except for the elements named in keep."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines[-1].split()[0].lower() not in keep:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


ONE_LINE = joined(FLAT)
GROUPS = khub_gm_groups(read_subcircuits(ONE_LINE))
FOLLOWERS = [device.name for device in GROUPS.members["mf"]]
LEVEL_SHIFT = FOLLOWERS + [device.name for device in GROUPS.members["mfs"]]


def changed_lines(before, after):
    assert len(before.splitlines()) == len(after.splitlines())
    return [(old, new) for old, new in zip(before.splitlines(), after.splitlines()) if old != new]


def test_move_gates_moves_only_the_named_gates():
    moved = move_gates(ONE_LINE, "khub_gm", LEVEL_SHIFT, "lsb")
    changes = changed_lines(ONE_LINE, moved)
    assert sorted(old.split()[0].lower() for old, _ in changes) == sorted(LEVEL_SHIFT)
    for old, new in changes:
        words = old.split()
        words[2] = "lsb"
        assert new == " ".join(words)
    assert moved.endswith(".ends\n")


def test_move_gates_leaves_other_subcircuits_and_the_top_level_alone():
    name = FOLLOWERS[0].upper()
    other = (f".subckt pin_load itune vss\n{name} vss itune vss vss sky130_fd_pr__nfet_01v8_lvt"
             f" w=1 l=1\n.ends\n{name} a itune b b sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n")
    text = ONE_LINE + other
    moved = move_gates(text, "khub_gm", FOLLOWERS, "lsb")
    assert moved.endswith(other)
    assert len(changed_lines(text, moved)) == len(FOLLOWERS)


def test_move_gates_ignores_case():
    expected = move_gates(ONE_LINE, "khub_gm", FOLLOWERS, "lsb")
    assert move_gates(ONE_LINE, "KHUB_GM", [name.upper() for name in FOLLOWERS], "lsb") == expected
    upper = ONE_LINE.replace(".subckt khub_gm", ".SUBCKT KHUB_GM").replace(".ends", ".ENDS")
    changes = changed_lines(upper, move_gates(upper, "khub_gm", FOLLOWERS, "lsb"))
    assert [new for _, new in changes] == [new for _, new in changed_lines(ONE_LINE, expected)]


def test_move_gates_keeps_other_continued_elements_as_written():
    text = joined(FLAT, keep={"x0", "x1"})
    assert "\n+ " in text
    moved = move_gates(text, "khub_gm", FOLLOWERS, "lsb")
    assert len(changed_lines(text, moved)) == len(FOLLOWERS)


def test_move_gates_refuses_continued_elements():
    with pytest.raises(NetlistError, match=f"khub_gm: {FOLLOWERS[0].upper()} is not a one-line transistor"):
        move_gates(FLAT, "khub_gm", FOLLOWERS, "lsb")


def test_move_gates_refuses_an_element_too_short_for_a_transistor():
    with pytest.raises(NetlistError, match="C7 is not a one-line transistor"):
        move_gates(ONE_LINE, "khub_gm", ["C7"], "lsb")


@pytest.mark.parametrize("subcircuit, names, message", [
    ("khub_gm", ["X999"], "khub_gm: no x999 to move"),
    ("khub_gm", FOLLOWERS + ["X999", "X998"], "khub_gm: no x998, x999 to move"),
    ("khub_bias", FOLLOWERS, f"khub_bias: no {FOLLOWERS[0]} to move"),
    ("khub_gm", [], "no transistor named to move"),
])
def test_move_gates_refuses_names_it_cannot_find(subcircuit, names, message):
    with pytest.raises(NetlistError, match=message):
        move_gates(ONE_LINE, subcircuit, names, "lsb")


def test_move_gates_refuses_a_repeated_transistor():
    follower = next(line for line in ONE_LINE.splitlines()
                    if line.split()[:1] == [FOLLOWERS[0].upper()])
    text = ONE_LINE.replace(follower, follower + "\n" + follower)
    with pytest.raises(NetlistError, match=f"{FOLLOWERS[0].upper()} appears twice"):
        move_gates(text, "khub_gm", FOLLOWERS, "lsb")


# one subcircuit's text

TWO_CELLS = """\
* two cells and a top level
.subckt khub_gm2 a b
R1 a b 1k
.ends
.SUBCKT Khub_Gm a b
+ c
XA a b c c sky130_fd_pr__pfet_01v8_lvt
+ w=1 l=1
.ENDS Khub_Gm
X1 n1 n2 n3 Khub_Gm
"""


def test_subcircuit_text_of_the_flat_netlist():
    text = subcircuit_text(FLAT, "khub_gm")
    assert text == "".join(line + "\n" for line in FLAT.splitlines()[1:])
    assert read_subcircuits(text) == read_subcircuits(FLAT)


def test_subcircuit_text_keeps_the_cell_as_written():
    expected = ".SUBCKT Khub_Gm a b\n+ c\nXA a b c c sky130_fd_pr__pfet_01v8_lvt\n+ w=1 l=1\n.ENDS Khub_Gm\n"
    assert subcircuit_text(TWO_CELLS, "khub_gm") == expected
    assert subcircuit_text(TWO_CELLS, "KHUB_GM2") == ".subckt khub_gm2 a b\nR1 a b 1k\n.ends\n"


@pytest.mark.parametrize("text, message", [
    (TWO_CELLS, "cells.spice: no subcircuit khub_bias"),
    (".subckt khub_bias a b\nR1 a b 1k\n", "cells.spice: khub_bias has no .ends"),
    (".subckt khub_bias a b\n.subckt inner a\n.ends\n.ends\n", ".subckt inner opens inside khub_bias"),
])
def test_subcircuit_text_refuses_a_damaged_netlist(text, message):
    with pytest.raises(NetlistError, match=message):
        subcircuit_text(text, "khub_bias", "cells.spice")


def test_subcircuit_text_refuses_a_nameless_inner_subckt():
    with pytest.raises(NetlistError):
        subcircuit_text(".subckt khub_bias a b\n.subckt\n.ends\n", "khub_bias")
