#!/usr/bin/env python3
"""Plots of doc/datasheet.md, from the records of a whole sign-off run of signoff/khub.toml."""

import argparse
import io
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402
from khub_meas import OutputError, read_wrdata  # noqa: E402

GAIN = "vdb(outp,outn)"
SIZE_IN = (9, 5)
DPI = 100
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
PALETTE_COLOURS = 64
SETTLE_V = 0.5
SETTLE_BAND_V = 0.05


# drawing

def _response(axes, records, labels, colours, low, high):
    for (name, record), colour in zip(records.items(), colours):
        axes.semilogx(record["frequency"], record[GAIN], color=colour, label=labels[name], linewidth=1.2)
    axes.axhline(-3, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlim(low, high)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)


def draw_response_corners(figure, records):
    axes = figure.add_subplot()
    _response(axes, records, {name: name for name in records},
              [COLOURS.get(name, None) for name in records], 1, 10e3)
    axes.set_ylim(-70, 5)


def draw_response_codes(figure, records):
    import matplotlib

    axes = figure.add_subplot()
    palette = matplotlib.colormaps["viridis"](np.linspace(0, 0.9, len(records)))
    _response(axes, records, {code: f"{code:03b}" for code in records}, palette, 10, 2e3)
    axes.set_ylim(-30, 2)


def draw_noise(figure, records):
    from matplotlib.ticker import FuncFormatter

    axes = figure.add_subplot()
    for name, record in records.items():
        axes.loglog(record["frequency"], record["inoise_spectrum"] * 1e6,
                    color=COLOURS.get(name), label=name, linewidth=1.2)
    axes.set_xlim(0.5, 250)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (uV/√Hz)")
    plain = FuncFormatter(lambda value, _: f"{value:g}")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(plain)
    axes.yaxis.set_minor_formatter(plain)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)


def draw_startup(figure, records):
    common, current = figure.subplots(2, 1, sharex=True)
    last_outside, end = 0.0, None
    for name, record in records.items():
        time_ms = record["time"] * 1e3
        common.plot(time_ms, record["vocm"], color=COLOURS.get(name), label=name, linewidth=1.2)
        current.plot(time_ms, record["isupply"] * 1e6, color=COLOURS.get(name), linewidth=1.2)
        outside = np.abs(record["vocm"] - SETTLE_V) > SETTLE_BAND_V
        if outside.any():
            last_outside = max(last_outside, time_ms[outside][-1])
        end = time_ms[-1] if end is None else min(end, time_ms[-1])
    for level in (SETTLE_V - SETTLE_BAND_V, SETTLE_V + SETTLE_BAND_V):
        common.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    common.set_ylabel("output CM (V)")
    current.set_ylabel("supply current (uA)")
    current.set_xlabel("time (ms)")
    current.set_xlim(0, min(end, max(2.0, 2 * last_outside)))
    for axes in (common, current):
        axes.grid(True, linewidth=0.3)
    common.legend(fontsize=8)


DRAW = {
    "response_corners.png": (draw_response_corners, [GAIN]),
    "response_codes.png": (draw_response_codes, [GAIN]),
    "noise_density.png": (draw_noise, ["inoise_spectrum"]),
    "startup.png": (draw_startup, ["vocm", "isupply", "v(vdd)", "gate1", "gate2", "gate3", "gate4"]),
}


def read_records(figure, run, config, names):
    records = {}
    for (corner, code), path in zip(figure.places(config), figure.inputs(run, config)):
        try:
            records[corner if code is None else code] = read_wrdata(path, names)
        except OutputError as error:
            raise datasheet.DatasheetError(str(error)) from None
    return records


def draw(figure, run, config, out, footer):
    import matplotlib.pyplot as plt
    from PIL import Image

    function, names = DRAW[figure.file]
    records = read_records(figure, run, config, names)
    canvas = plt.figure(figsize=SIZE_IN, dpi=DPI, layout="constrained")
    function(canvas, records)
    canvas.suptitle(figure.title, fontsize=11)
    canvas.text(0.01, 0.005, f"{figure.source(run, config)}; {footer}", fontsize=7, color="dimgrey",
                ha="left", va="bottom")
    canvas.get_layout_engine().set(h_pad=0.2)
    buffer = io.BytesIO()
    canvas.savefig(buffer, dpi=DPI, format="png")
    plt.close(canvas)

    # An adaptive palette keeps the eight-curve plots well under 100 kB.
    path = Path(out) / figure.file
    image = Image.open(buffer).convert("RGB").quantize(PALETTE_COLOURS)
    image.save(path, optimize=True)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=datasheet.RUN, help="folder of a whole run of signoff/khub.toml")
    parser.add_argument("--out", type=Path, default=datasheet.ROOT / "doc")
    arguments = parser.parse_args(argv)

    import matplotlib

    matplotlib.use("Agg")

    if not arguments.out.is_dir():
        print(f"datasheet_plots: {arguments.out} is not a folder", file=sys.stderr)
        return 1

    failures = []
    try:
        config = datasheet.load_config(datasheet.CONFIG)
        info = datasheet.read_run(arguments.run, datasheet.CONFIG)
        footer = (f"{info.command}, {info.finished}, tree {datasheet.tree_version()}; "
                  "drawn by scripts/datasheet_plots.py")
    except datasheet.DatasheetError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    # Every figure is tried, so one run reports all that is missing.
    for figure in datasheet.FIGURES:
        missing = [path for path in figure.inputs(arguments.run, config) if not path.is_file()]
        if missing:
            failures.append(f"{figure.file}: {missing[0]} is missing")
            continue
        try:
            path = draw(figure, arguments.run, config, arguments.out, footer)
        except datasheet.DatasheetError as error:
            failures.append(f"{figure.file}: {error}")
            continue
        print(f"datasheet_plots: wrote {path} ({path.stat().st_size // 1024} kB)")

    for failure in failures:
        print(f"datasheet_plots: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
