#!/usr/bin/env python3
"""Benches that probe khub_gm devices, found in the netlist by their nets."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khub_meas import OutputError  # noqa: E402
from khub_meas.netlist import NetlistError, khub_gm_groups, probe_include, read_netlist  # noqa: E402
from khub_meas.noise import summary  # noqa: E402
from khub_meas.spice import bench_environment, read_figure_lines, run_deck  # noqa: E402

FIGURES = {
    "gm_dc": ("supply_na", "gmf_ns", "gm_ns", "gm_sign", "g0mr_ns", "r_ratio",
              "gm50_ns", "gm100_ns", "gm100_pct"),
    "gm_headroom": ("mirror_unit_margin_mv", "itune_pin_v", "margin_mv", "margin_ut"),
    "noise_top": (),
}
NOISE_FILE = "noise_devices.txt"
SHOWN_GROUPS = 6


def fail(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)
    sys.exit(1)


def build_deck(bench, header, netlist, probes):
    title, *body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    lines = [title, f".include {header}", f".include {netlist}", f".include {probes}"]
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {ROOT / words[1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def annotate(line, groups_of):
    """A note from the deck, with the group of every instance that it names."""
    return " ".join(f"{word} ({groups_of[word]})" if word in groups_of else word
                    for word in line.split())


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        print(f"usage: probes.py {{{'|'.join(FIGURES)}}}", file=sys.stderr)
        sys.exit(2)
    bench = sys.argv[1]
    try:
        run_dir, header, netlist = bench_environment()
    except OutputError as error:
        fail(bench, str(error))

    try:
        grouping = khub_gm_groups(read_netlist(netlist))
    except NetlistError as error:
        fail(bench, str(error))
    probes = run_dir / "probes.inc"
    probes.write_text(probe_include(grouping))
    groups_of = {device.name: name for name, devices in grouping.members.items()
                 for device in devices}

    # a noise file from an earlier run must never be read as this one's
    (run_dir / NOISE_FILE).unlink(missing_ok=True)

    try:
        output = run_deck(run_dir, bench, build_deck(bench, header, netlist, probes))
        figures = read_figure_lines(output, f"{bench} output")
        missing = sorted(set(FIGURES[bench]) - {name for name, _ in figures})
        if missing:
            raise OutputError(f"ngspice printed no {', '.join(missing)}")
        notes = [annotate(line, groups_of) for line in output.splitlines() if line.startswith("# ")]
        if bench == "noise_top":
            group_notes, noise = summary(run_dir / NOISE_FILE, grouping.kinds(), SHOWN_GROUPS)
            notes += group_notes
            figures += list(noise.items())
    except OutputError as error:
        fail(bench, str(error))

    for note in notes:
        print(note)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
