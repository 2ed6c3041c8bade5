import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from khub_meas.netlist import (KHUB_GM_GROUPS, NetlistError, group_devices, khub_gm_groups,
                               probe_include, read_netlist, read_subcircuits)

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
