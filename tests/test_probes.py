import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from khub_meas.netlist import Element, khub_gm_groups, read_subcircuits
from khub_meas.spice import read_figure_lines

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

from make_probe_cases import (  # noqa: E402
    CELL_LOOPS,
    TRANSFER_A2,
    TRANSFER_A3,
    cubic_harmonics,
    two_pole_unity,
)

# stands in for ngspice: prints what PROBE_OUTPUT holds and copies PROBE_RECORD
# into the run folder as PROBE_RECORD_NAME
STAND_IN = """\
#!/bin/sh
printf '%s' "$PROBE_OUTPUT"
printf '%s' "$PROBE_ERRORS" >&2
if [ -n "$PROBE_RECORD" ]; then cp "$PROBE_RECORD" "$PROBE_RECORD_NAME"; fi
"""


def probes(tmp_path, bench, output="", record=None, errors="", record_name="noise_devices.txt",
           netlist=CASES / "khub_gm_flat.spice", band=None):
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    (tools / "ngspice").write_text(STAND_IN)
    (tools / "ngspice").chmod(0o755)
    run_dir = tmp_path / "run"
    run_dir.mkdir(exist_ok=True)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(run_dir),
                       SIGNOFF_HEADER="/kit/header.spice",
                       SIGNOFF_NETLIST=str(netlist), PROBE_OUTPUT=output, PROBE_ERRORS=errors,
                       PROBE_RECORD=str(record or ""), PROBE_RECORD_NAME=record_name)
    arguments = [bench] + ([band] if band else [])
    return subprocess.run([sys.executable, str(ROOT / "benches" / "probes.py"), *arguments], cwd=ROOT,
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


# the cell's harmonics from the gm_dc transfer curve

GM_DC_OUTPUT = ("supply_na = 220\ngmf_ns = 400\ngm_ns = 140\ngm_sign = 1\ng0mr_ns = 35\n"
                "r_ratio = 0.25\ngm50_ns = 139\ngm100_ns = 137\ngm100_pct = -2.1\n")


def test_gm_dc_prints_the_cell_harmonics(tmp_path):
    result = probes(tmp_path, "gm_dc", GM_DC_OUTPUT, CASES / "transfer.txt", record_name="transfer.txt")
    assert result.returncode == 0, result.stderr
    figures = read_figure_lines(result.stdout)
    printed = [line.split(" = ")[0] for line in GM_DC_OUTPUT.splitlines()]
    assert [name for name, _ in figures] == printed + ["cell_hd2_db", "cell_hd3_db"]

    # the bench drives the curve at 100 mV peak: -51.9 and -44.3 dB
    hd2, hd3 = cubic_harmonics(TRANSFER_A2, TRANSFER_A3, 0.1)
    assert figures[-2][1] == pytest.approx(hd2, abs=0.01)
    assert figures[-1][1] == pytest.approx(hd3, abs=0.01)


@pytest.mark.parametrize("record, message", [
    ("transfer_garbled.txt", "is not a number"),
    (None, "transfer.txt: no such file"),
])
def test_gm_dc_rejects_damaged_transfer(tmp_path, record, message):
    # a good record from an earlier run, which must never be read as this one's
    (tmp_path / "run").mkdir()
    shutil.copy(CASES / "transfer.txt", tmp_path / "run" / "transfer.txt")
    result = probes(tmp_path, "gm_dc", GM_DC_OUTPUT, record and CASES / record, record_name="transfer.txt")
    assert result.returncode == 1
    assert result.stderr.startswith("gm_dc: ") and message in result.stderr
    assert result.stdout == ""


# the level-shift loop, broken at the follower gates

LSLOOP_OUTPUT = "lsloop_complete = 1\n"


def one_line_netlist(tmp_path):
    """khub_gm_flat.spice with each device on one line, as Magic writes an extraction.

    Another subcircuit follows khub_gm, with a device of the follower's name whose
    gate is on itune too, which the loop break must leave alone.
    """
    lines = []
    for line in (CASES / "khub_gm_flat.spice").read_text().splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    text = "\n".join(lines) + "\n"
    followers = khub_gm_groups(read_subcircuits(text)).members["mf"]
    lines += [".subckt pin_load itune vss",
              f"{followers[0].name.upper()} vss itune vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1",
              ".ends"]
    path = tmp_path / "khub_gm_one_line.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def lsloop(tmp_path, record):
    return probes(tmp_path, "lsloop", LSLOOP_OUTPUT, record, record_name="lsloop.txt",
                  netlist=one_line_netlist(tmp_path))


def test_lsloop_prints_each_cell_margin_and_the_worst(tmp_path):
    result = lsloop(tmp_path, CASES / "lsloop.txt")
    assert result.returncode == 0, result.stderr
    figures = read_figure_lines(result.stdout)
    names = ["lsloop_complete"] + [f"{kind}{cell}_{unit}" for cell in range(1, 5)
                                   for kind, unit in (("ugf", "khz"), ("pm", "deg"))] + ["pm_deg"]
    assert [name for name, _ in figures] == names
    values = dict(figures)

    margins = []
    for cell, loop in enumerate(CELL_LOOPS, start=1):
        crossing, margin = two_pole_unity(*loop)
        assert values[f"ugf{cell}_khz"] == pytest.approx(crossing / 1e3, rel=2e-3)
        assert values[f"pm{cell}_deg"] == pytest.approx(margin, abs=0.1)
        margins.append(margin)
    # the worst is cell 3's 53.8 degrees
    assert min(margins) == margins[2]
    assert values["pm_deg"] == values["pm3_deg"]


def test_lsloop_breaks_the_loop_at_the_follower_gates(tmp_path):
    result = lsloop(tmp_path, CASES / "lsloop.txt")
    assert result.returncode == 0, result.stderr
    before = read_subcircuits((tmp_path / "khub_gm_one_line.spice").read_text())
    after = read_subcircuits((tmp_path / "run" / "lsloop_netlist.spice").read_text())
    followers = {device.name for device in khub_gm_groups(before).members["mf"]}
    assert followers

    # every follower gate on lsb and nothing else changed, then Vbreak inside khub_gm
    expected = []
    for element in before["khub_gm"].elements:
        if element.name in followers:
            element = Element(element.name, element.positional[:1] + ("lsb",) + element.positional[2:],
                              element.params)
        expected.append(element)
    expected.append(Element("vbreak", ("lsb", "itune", "dc", "0", "ac", "1")))
    assert after["khub_gm"].elements == expected
    assert [element.params for element in after["khub_gm"].elements[:-1]] == \
        [element.params for element in expected[:-1]]
    assert after["khub_gm"].ports == before["khub_gm"].ports
    assert after["pin_load"].elements == before["pin_load"].elements


@pytest.mark.parametrize("record, message", [
    ("lsloop_garbled.txt", "is not a number"),
    ("lsloop_truncated.txt", "truncated"),
    ("lsloop_short.txt", "never falls through unity"),
    (None, "lsloop.txt: no such file"),
])
def test_lsloop_rejects_damaged_records(tmp_path, record, message):
    # a good record from an earlier run, which must never be read as this one's
    (tmp_path / "run").mkdir()
    shutil.copy(CASES / "lsloop.txt", tmp_path / "run" / "lsloop.txt")
    result = lsloop(tmp_path, record and CASES / record)
    assert result.returncode == 1
    assert result.stderr.startswith("lsloop: ") and message in result.stderr
    assert result.stdout == ""


def test_lsloop_needs_followers_on_one_line(tmp_path):
    # khub_gm_flat.spice continues every device on a second line
    result = probes(tmp_path, "lsloop", LSLOOP_OUTPUT, CASES / "lsloop.txt", record_name="lsloop.txt")
    assert result.returncode == 1
    assert result.stderr.startswith("lsloop: ") and "is not a one-line transistor" in result.stderr
    assert result.stdout == ""


# gm_headroom in band 0: the band pin tied low in the deck, idle units unprobed

GM_HEADROOM_OUTPUT = ("mirror_unit_margin_mv = 21\nmirror_unit_margin_mv = 23\nitune_pin_v = 0.31\n"
                      "level_shift_v = 0.27\nmr_gate_v = 0.04\nmargin_mv = 121\nmargin_ut = 4.7\n")


def banded_netlist(tmp_path):
    """khub_gm_flat.spice with band among its ports, as the drawn cell has it."""
    text = (CASES / "khub_gm_flat.spice").read_text()
    port_line = text.splitlines()[1]
    assert port_line.endswith(" cmc")
    path = tmp_path / "khub_gm_band.spice"
    path.write_text(text.replace(port_line, port_line + " band", 1))
    return path


def dut_line(deck):
    (line,) = [line for line in deck.splitlines() if line.split()[:1] == ["Xdut"]]
    return line.split()


def probe_sets(path):
    sets = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["set"]:
            sets[words[1]] = words[4:-1]
    return sets


def test_gm_headroom_band0_ties_the_band_pin_low(tmp_path):
    netlist = banded_netlist(tmp_path)
    result = probes(tmp_path, "gm_headroom", GM_HEADROOM_OUTPUT, band="band0", netlist=netlist)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "# band 0, unprobed without current: mssp, mssn, mtsp, mtsn"
    assert read_figure_lines(result.stdout)[-1] == ("margin_ut", 4.7)

    # band is khub_gm's last port, and only it moves from vdd to ground
    plain = dut_line((ROOT / "benches" / "gm_headroom.sp").read_text())
    tied = dut_line((tmp_path / "run" / "gm_headroom.sp").read_text())
    ports = read_subcircuits(netlist.read_text())["khub_gm"].ports
    assert ports[-1] == "band" and plain[-2] == "vdd"
    assert tied == plain[:-2] + ["0", "khub_gm"]


def test_gm_headroom_band0_leaves_out_the_switched_off_units(tmp_path):
    result = probes(tmp_path, "gm_headroom", GM_HEADROOM_OUTPUT, band="band0",
                    netlist=banded_netlist(tmp_path))
    assert result.returncode == 0, result.stderr
    sets = probe_sets(tmp_path / "run" / "probes.inc")
    groups = khub_gm_groups(read_subcircuits((CASES / "khub_gm_flat.spice").read_text())).members
    for name in ("mssp", "mssn", "mtsp", "mtsn"):
        assert sets[name] == []
    for name in ("mtp", "mtn", "m1sp", "m1sn", "mnp", "mnn"):
        assert sets[name] == [device.name for device in groups[name]]


@pytest.mark.parametrize("band", [None, "band1"])
def test_gm_headroom_band1_builds_the_bench_as_it_stands(tmp_path, band):
    result = probes(tmp_path, "gm_headroom", GM_HEADROOM_OUTPUT, band=band)
    assert result.returncode == 0, result.stderr
    assert not result.stdout.startswith("# band 0")
    deck = (tmp_path / "run" / "gm_headroom.sp").read_text().splitlines()
    bench = (ROOT / "benches" / "gm_headroom.sp").read_text().splitlines()
    assert deck[0] == bench[0]
    assert deck[4:] == bench[1:]
    sets = probe_sets(tmp_path / "run" / "probes.inc")
    assert sets["mtsp"] and sets["mssn"]


def test_band0_needs_the_band_port(tmp_path):
    # khub_gm_flat.spice keeps band as an inner net, so the bench's instance has a node too many
    result = probes(tmp_path, "gm_headroom", GM_HEADROOM_OUTPUT, band="band0")
    assert result.returncode == 1
    assert result.stderr.startswith("gm_headroom: ") and "khub_gm has 11 ports" in result.stderr
    assert result.stdout == ""


def test_band0_names_the_band_port(tmp_path):
    netlist = banded_netlist(tmp_path)
    netlist.write_text(netlist.read_text().replace(" cmc band\n", " cmc bandin\n", 1))
    result = probes(tmp_path, "gm_headroom", GM_HEADROOM_OUTPUT, band="band0", netlist=netlist)
    assert result.returncode == 1
    assert "khub_gm has no band port" in result.stderr


@pytest.mark.parametrize("arguments", [["gm_headroom", "band2"], ["gm_headroom", "band0", "band1"], ["band0"]])
def test_unknown_arguments_print_the_usage(tmp_path, arguments):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "probes.py"), *arguments],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("usage: probes.py {gm_dc|gm_headroom|noise_top|lsloop} [band1|band0]")
