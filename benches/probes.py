#!/usr/bin/env python3
"""Benches that probe khub_gm devices, found in the netlist by their nets."""

import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khub_meas import OutputError, phase_margin, read_wrdata, static_harmonics  # noqa: E402
from khub_meas.netlist import (  # noqa: E402
    NetlistError,
    khub_gm_groups,
    move_gates,
    probe_include,
    read_netlist,
)
from khub_meas.noise import summary  # noqa: E402
from khub_meas.spice import bench_environment, read_figure_lines, read_text, run_deck  # noqa: E402

FIGURES = {
    "gm_dc": ("supply_na", "gmf_ns", "gm_ns", "gm_sign", "g0mr_ns", "r_ratio",
              "gm50_ns", "gm100_ns", "gm100_pct"),
    "gm_headroom": ("mirror_unit_margin_mv", "itune_pin_v", "level_shift_v", "mr_gate_v",
                    "margin_mv", "margin_ut"),
    "noise_top": (),
    "lsloop": ("lsloop_complete",),
}
NOISE_FILE = "noise_devices.txt"
TRANSFER_FILE = "transfer.txt"
LOOP_FILE = "lsloop.txt"
# the level-shift loop break, added to the copy of khub_gm that lsloop simulates
LOOP_BREAK = ["Vbreak lsb itune dc 0 ac 1"]
HD_AMPLITUDE_V = 0.1
SHOWN_GROUPS = 6

# The optional band argument; band1 builds each bench as it stands. In band 0 the
# source switches leave these units without current, so no bench probes them.
BANDS = ("band1", "band0")
IDLE_IN_BAND0 = ("mssp", "mssn", "mtsp", "mtsn")


def fail(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)
    sys.exit(1)


def build_deck(bench, header, netlist, probes, band_ports=None):
    """The bench's deck with the run's includes, and with band_ports (khub_gm's port
    list) every khub_gm instance's band pin on ground."""
    title, *body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    lines = [title, f".include {header}", f".include {netlist}", f".include {probes}"]
    tied = 0
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {ROOT / words[1]}"
        if band_ports and words and words[0][0].lower() == "x" and words[-1].lower() == "khub_gm":
            line = tie_band_low(words, band_ports)
            tied += 1
        lines.append(line)
    if band_ports and not tied:
        raise NetlistError(f"benches/{bench}.sp has no one-line khub_gm instance to put in band 0")
    return "\n".join(lines) + "\n"


def tie_band_low(words, ports):
    nodes = words[1:-1]
    if len(nodes) != len(ports):
        raise NetlistError(f"{words[0]} has {len(nodes)} nodes, khub_gm has {len(ports)} ports")
    if "band" not in ports:
        raise NetlistError("khub_gm has no band port")
    nodes[ports.index("band")] = "0"
    return " ".join([words[0], *nodes, words[-1]])


def annotate(line, groups_of):
    """A note from the deck, with the group of every instance that it names."""
    return " ".join(f"{word} ({groups_of[word]})" if word in groups_of else word
                    for word in line.split())


def cell_harmonics(path):
    """HD2 and HD3 of the differential output current for a 100 mV peak input."""
    record = read_wrdata(path, ["i(voutp)", "i(voutn)"], scale="v-sweep")
    current = (record["i(voutp)"] - record["i(voutn)"]) / 2
    result = static_harmonics(record["v-sweep"], current, HD_AMPLITUDE_V)
    return [("cell_hd2_db", result["hd2_db"]), ("cell_hd3_db", result["hd3_db"])]


def broken_loop_netlist(netlist, grouping, run_dir):
    """A copy of the netlist whose khub_gm has its follower gates on the loop break."""
    followers = [device.name for device in grouping.members["mf"]]
    text = move_gates(read_text(netlist), "khub_gm", followers, "lsb")
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines)
            if line.split()[:1] == [".ends"] and index > _subckt_line(lines, "khub_gm")]
    lines[ends[0]:ends[0]] = LOOP_BREAK
    path = run_dir / "lsloop_netlist.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def _subckt_line(lines, name):
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            return index
    raise NetlistError(f"netlist has no subcircuit {name}")


def loop_margins(path):
    """Unity-gain frequency and phase margin of each cell's loop, and the worst margin."""
    names = [f"t{cell}" for cell in range(1, 5)]
    record = read_wrdata(path, names, scale="frequency")
    figures = []
    for cell, name in enumerate(names, start=1):
        crossing, margin = phase_margin(record["frequency"], record[name])
        figures += [(f"ugf{cell}_khz", crossing / 1e3), (f"pm{cell}_deg", margin)]
    figures.append(("pm_deg", min(value for name, value in figures if name.startswith("pm"))))
    return figures


def main():
    arguments = sys.argv[1:]
    if not (len(arguments) in (1, 2) and arguments[0] in FIGURES and set(arguments[1:]) <= set(BANDS)):
        print(f"usage: probes.py {{{'|'.join(FIGURES)}}} [{'|'.join(BANDS)}]", file=sys.stderr)
        sys.exit(2)
    bench = arguments[0]
    band0 = arguments[1:] == ["band0"]
    try:
        run_dir, header, netlist = bench_environment()
    except OutputError as error:
        fail(bench, str(error))

    try:
        subcircuits = read_netlist(netlist)
        grouping = khub_gm_groups(subcircuits)
    except NetlistError as error:
        fail(bench, str(error))
    probed = grouping
    if band0:
        probed = dataclasses.replace(grouping, members={
            name: [] if name in IDLE_IN_BAND0 else devices for name, devices in grouping.members.items()})
    probes = run_dir / "probes.inc"
    probes.write_text(probe_include(probed))
    groups_of = {device.name: name for name, devices in grouping.members.items()
                 for device in devices}

    # records from an earlier run must never be read as this one's
    (run_dir / NOISE_FILE).unlink(missing_ok=True)
    (run_dir / TRANSFER_FILE).unlink(missing_ok=True)
    (run_dir / LOOP_FILE).unlink(missing_ok=True)

    if bench == "lsloop":
        try:
            netlist = broken_loop_netlist(netlist, grouping, run_dir)
        except (OutputError, NetlistError) as error:
            fail(bench, str(error))

    try:
        band_ports = subcircuits["khub_gm"].ports if band0 else None
        output = run_deck(run_dir, bench, build_deck(bench, header, netlist, probes, band_ports))
        figures = read_figure_lines(output, f"{bench} output")
        missing = sorted(set(FIGURES[bench]) - {name for name, _ in figures})
        if missing:
            raise OutputError(f"ngspice printed no {', '.join(missing)}")
        notes = [annotate(line, groups_of) for line in output.splitlines() if line.startswith("# ")]
        if band0:
            notes.insert(0, "# band 0, unprobed without current: " + ", ".join(IDLE_IN_BAND0))
        if bench == "noise_top":
            group_notes, noise = summary(run_dir / NOISE_FILE, grouping.kinds(), SHOWN_GROUPS)
            notes += group_notes
            figures += list(noise.items())
        if bench == "gm_dc":
            figures += cell_harmonics(run_dir / TRANSFER_FILE)
        if bench == "lsloop":
            figures += loop_margins(run_dir / LOOP_FILE)
    except (OutputError, NetlistError, ValueError) as error:
        fail(bench, str(error))

    for note in notes:
        print(note)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
