#!/usr/bin/env python3
"""Benches that probe khub_gm devices, found in the netlist by their nets."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khub_meas import OutputError  # noqa: E402
from khub_meas.netlist import NetlistError, khub_gm_groups, probe_include, read_netlist  # noqa: E402
from khub_meas.noise import noise_figures, noise_groups, ranked  # noqa: E402
from khub_meas.spice import read_figure_lines  # noqa: E402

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


def simulate(bench, run_dir, deck):
    deck_path = run_dir / f"{bench}.sp"
    deck_path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir,
                                capture_output=True, text=True)
    except OSError as error:
        raise OutputError(f"cannot start ngspice ({error})") from None
    (run_dir / f"{bench}.log").write_text(result.stdout)
    (run_dir / f"{bench}.err").write_text(result.stderr)
    if result.returncode != 0:
        raise OutputError(f"ngspice exited with {result.returncode}; see {run_dir / (bench + '.err')}")
    for line in (result.stderr + result.stdout).splitlines():
        if line.strip().lower().startswith("error"):
            raise OutputError(f"ngspice: {line.strip()}")
    return result.stdout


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
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        fail(bench, f"{missing.args[0]} is not set (run through signoff)")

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
        output = simulate(bench, run_dir, build_deck(bench, header, netlist, probes))
        figures = read_figure_lines(output, f"{bench} output")
        missing = sorted(set(FIGURES[bench]) - {name for name, _ in figures})
        if missing:
            raise OutputError(f"ngspice printed no {', '.join(missing)}")
        notes = [annotate(line, groups_of) for line in output.splitlines() if line.startswith("# ")]
        if bench == "noise_top":
            total, groups = noise_groups(run_dir / NOISE_FILE, grouping.kinds())
            for key, power in ranked(groups)[:SHOWN_GROUPS]:
                notes.append(f"# {key}: {100 * power / total ** 2:.1f}% of output noise power")
            figures += list(noise_figures(total, groups).items())
    except OutputError as error:
        fail(bench, str(error))

    for note in notes:
        print(note)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
