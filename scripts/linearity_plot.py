#!/usr/bin/env python3
"""THD against amplitude and offset, and overload recovery plots, from a `make linearity` run."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khub_meas import OutputError, read_figures, read_wrdata  # noqa: E402
from khub_meas.spice import read_text  # noqa: E402

COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
SIZE_IN = (9, 5)
DPI = 100
THD_FIGURE = re.compile(r"thd_(model|transistor)_(\d+)mv_db$")
OFFSET_FIGURE = re.compile(r"offset_(model|transistor)_(\d+)mv_(thd_db|hd2_db|vocm_v)$")
OFFSET_NAMES = ("thd_db", "hd2_db", "vocm_v")


def thd_points(log):
    """{"model": [(mV, dB), ...], "transistor": [...]} from a bench log."""
    points = {"model": [], "transistor": []}
    for name, value in read_figures(Path(log).read_text(), str(log)).items():
        match = THD_FIGURE.match(name)
        if match:
            points[match.group(1)].append((int(match.group(2)), value))
    if not points["model"] or not points["transistor"]:
        raise OutputError(f"{log}: no THD figures for both the model and the transistors")
    return {kind: sorted(values) for kind, values in points.items()}


def offset_points(log):
    """{"model": [(mV, THD dB, HD2 dB, common mode V), ...], "transistor": [...]} from a bench log."""
    found = {"model": {}, "transistor": {}}
    for name, value in read_figures(read_text(log), str(log)).items():
        match = OFFSET_FIGURE.match(name)
        if match:
            kind, offset, figure = match.groups()
            found[kind].setdefault(int(offset), {})[figure] = value

    points = {}
    for kind, offsets in found.items():
        if not offsets:
            raise OutputError(f"{log}: no offset figures for the {kind} filter")
        for offset, figures in offsets.items():
            missing = [name for name in OFFSET_NAMES if name not in figures]
            if missing:
                raise OutputError(f"{log}: {kind} at {offset} mV offset has no {', '.join(missing)}")
        points[kind] = [(offset, *(offsets[offset][name] for name in OFFSET_NAMES))
                        for offset in sorted(offsets)]
    return points


def finish(figure, title, footer, path):
    """Title, footer and save; returns the path written."""
    import matplotlib.pyplot as plt

    figure.suptitle(title, fontsize=11)
    figure.text(0.01, 0.005, footer, fontsize=7, color="dimgrey", ha="left", va="bottom")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def draw_thd(corners, out, footer):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI, layout="constrained")
    for corner, folder in corners.items():
        points = thd_points(folder / "command.log")
        peak, thd = zip(*points["model"])
        axes.plot(peak, thd, color=COLOURS.get(corner), label=f"model, {corner}", linewidth=1.2)
        peak, thd = zip(*points["transistor"])
        axes.plot(peak, thd, "o", color=COLOURS.get(corner), label=f"transistors, {corner}")
    axes.axhline(-40, color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(100, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("input amplitude (mV peak differential)")
    axes.set_ylabel("THD at 20 Hz (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    return finish(figure, "THD against input amplitude, code 011", footer, out / "thd_amplitude.png")


def draw_offset(corners, out, footer):
    import matplotlib.pyplot as plt

    figure, (distortion, common) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI,
                                                layout="constrained")
    for corner, folder in corners.items():
        points = offset_points(folder / "command.log")
        colour = COLOURS.get(corner)
        offset, thd, hd2, vocm = zip(*points["model"])
        distortion.plot(offset, thd, color=colour, linewidth=1.2, label=f"model THD, {corner}")
        distortion.plot(offset, hd2, "--", color=colour, linewidth=1.0, label=f"model HD2, {corner}")
        common.plot(offset, vocm, color=colour, linewidth=1.2, label=f"model, {corner}")
        offset, thd, hd2, vocm = zip(*points["transistor"])
        distortion.plot(offset, thd, "o", color=colour, label=f"transistors THD, {corner}")
        distortion.plot(offset, hd2, "x", color=colour, label=f"transistors HD2, {corner}")
        common.plot(offset, vocm, "o", color=colour, label=f"transistors, {corner}")
    # HD2 with no offset lies 100 dB or more down, so the axis is cut below
    distortion.set_ylim(bottom=-90)
    distortion.axhline(-40, color="grey", linestyle="--", linewidth=0.8)
    common.axhline(0.5, color="grey", linestyle=":", linewidth=0.8)
    distortion.set_ylabel("at 20 Hz (dB)")
    common.set_ylabel("output CM (V)")
    common.set_xlabel("differential DC offset under the tone (mV)")
    for axes in (distortion, common):
        axes.grid(True, linewidth=0.3)
    distortion.legend(fontsize=7, ncol=2)
    common.legend(fontsize=7, ncol=2)
    return finish(figure, "100 mV peak at 20 Hz on a DC offset, code 011", footer, out / "thd_offset.png")


def draw_step(corner, folder, out, footer):
    import matplotlib.pyplot as plt

    figure, (differential, common) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI,
                                                  layout="constrained")
    for kind, style in (("transistor", "-"), ("model", "--")):
        record = read_wrdata(folder / f"{kind}_step.txt", ["vout", "vocm"])
        time_ms = record["time"] * 1e3
        label = "transistors" if kind == "transistor" else "model"
        differential.plot(time_ms, record["vout"] * 1e3, style, color=COLOURS.get(corner),
                          label=label, linewidth=1.2)
        common.plot(time_ms, record["vocm"], style, color=COLOURS.get(corner), linewidth=1.2)
    differential.set_ylabel("output (mV differential)")
    common.set_ylabel("output CM (V)")
    common.set_xlabel("time (ms)")
    for axes in (differential, common):
        axes.grid(True, linewidth=0.3)
    differential.legend(fontsize=8)
    return finish(figure, f"400 mV input held for 10 ms and released, {corner}, code 011", footer, out / "overload_step.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="spec/linearity folder of a make linearity run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--step-corner", default="slow")
    arguments = parser.parse_args(argv)

    import matplotlib

    matplotlib.use("Agg")

    corners = {folder.name: folder for folder in sorted(arguments.run.iterdir()) if folder.is_dir()}
    if arguments.step_corner not in corners:
        print(f"linearity_plot: no {arguments.step_corner} run in {arguments.run}", file=sys.stderr)
        return 1
    footer = "make linearity; scripts/linearity_plot.py"
    try:
        for path in (draw_thd(corners, arguments.out, footer),
                     draw_offset(corners, arguments.out, footer),
                     draw_step(arguments.step_corner, corners[arguments.step_corner],
                               arguments.out, footer)):
            print(f"linearity_plot: wrote {path} ({path.stat().st_size // 1024} kB)")
    except (OSError, OutputError) as error:
        print(f"linearity_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
