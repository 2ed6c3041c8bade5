#!/usr/bin/env python3
"""Plot a few seconds of an ECG record that the ecg bench ran through the model biquad."""

import argparse
import io
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khub_meas import OutputError, read_wrdata  # noqa: E402
from khub_meas import ecg  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the ecg bench at one corner")
    parser.add_argument("png", type=Path)
    parser.add_argument("--start", type=float, default=20.0, help="first second shown")
    parser.add_argument("--length", type=float, default=3.0, help="seconds shown")
    arguments = parser.parse_args()

    try:
        record_time, record_value = ecg.read_record(arguments.run / "record.txt")
        output = read_wrdata(arguments.run / "output.txt", ["vout", "vin"])
        filter_figures = json.loads((arguments.run / "ecg.json").read_text())
    except (OSError, OutputError, json.JSONDecodeError) as error:
        sys.exit(f"ecg_plot: {error}")

    # The error is taken at the simulator's own points, then everything is shown on the
    # record's sampling, which is enough for the eye and keeps the PNG small.
    reference = ecg.butterworth(record_time, record_value, filter_figures["fc_hz"],
                                filter_figures["gain"], output["time"])
    stop = arguments.start + arguments.length
    time = record_time[(record_time >= arguments.start) & (record_time <= stop)]
    if time.size < 2:
        sys.exit(f"ecg_plot: the record holds nothing from {arguments.start} to {stop} s")
    source = np.interp(time, output["time"], output["vin"])
    response = np.interp(time, output["time"], output["vout"])
    ideal = np.interp(time, output["time"], reference)
    difference = np.interp(time, output["time"], output["vout"] - reference)

    figure, (signals, error) = plt.subplots(
        2, 1, figsize=(10, 5), dpi=100, sharex=True, gridspec_kw={"height_ratios": [2, 1]})

    signals.plot(time, 1e3 * source, color="0.6", linewidth=0.8, label="input")
    signals.plot(time, 1e3 * response, color="tab:blue", linewidth=1.0, label="model biquad output")
    signals.plot(time, 1e3 * ideal, color="tab:red", linewidth=0.8, linestyle="--",
                 label=f"Butterworth, {filter_figures['fc_hz']:.1f} Hz")
    signals.set_ylabel("differential (mV)")
    signals.legend(loc="upper right", fontsize=8)
    signals.grid(alpha=0.3)

    error.plot(time, 1e6 * difference, color="tab:blue", linewidth=0.8)
    error.set_xlabel("time (s)")
    error.set_ylabel("output - reference (uV)")
    error.grid(alpha=0.3)

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")

    # a 64-colour palette keeps the picture under 100 kB
    buffer.seek(0)
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(arguments.png, optimize=True)


if __name__ == "__main__":
    main()
