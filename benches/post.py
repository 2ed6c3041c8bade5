#!/usr/bin/env python3
"""Figures from the wrdata records of the thd, tran and startup benches."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khub_meas import (  # noqa: E402
    OutputError,
    harmonics,
    last_whole_periods,
    read_wrdata,
    settling_time,
    time_average,
    tone_amplitude,
)

OUT = "v(outp,outn)"
IN = "v(din)"

RAMP_S = 100e-6
VCM_TARGET_V = 0.5
VCM_BAND_V = 0.05
POWER_WINDOW_S = 2e-3


def thd(folder, name="thd.txt"):
    record = read_wrdata(folder / name, [OUT, IN])
    time, (out,) = last_whole_periods(record["time"], [record[OUT]], 20.0, periods=1)
    result = harmonics(time, out, 20.0)
    return {name: result[name] for name in ("thd_db", "hd2_db", "hd3_db")}


def thd_codes(folder):
    values = {}
    for code in (0, 7):
        for name, value in thd(folder, f"thd_code{code}.txt").items():
            values[name.replace("_db", f"_code{code}_db")] = value
    return values


def tran(folder):
    record = read_wrdata(folder / "tran.txt", [OUT, IN])
    time, (out, into) = last_whole_periods(
        record["time"], [record[OUT], record[IN]], 40.0, periods=1)

    def gain_db(frequency):
        return 20 * math.log10(
            tone_amplitude(time, out, frequency) / tone_amplitude(time, into, frequency))

    passband = gain_db(40.0)
    return {"gain_40hz_db": passband, "atten_2khz_db": passband - gain_db(2000.0)}


def startup(folder):
    record = read_wrdata(folder / "startup.txt", ["vocm", "isupply", "v(vdd)"])
    time = record["time"]
    settle = settling_time(time, record["vocm"], VCM_TARGET_V, VCM_BAND_V, start=RAMP_S)

    # idle power only from the part of the record where the output has settled
    stop = time[-1]
    start = stop - POWER_WINDOW_S
    if RAMP_S + settle > start:
        raise ValueError(
            f"output settles at {(RAMP_S + settle) * 1e3:.3g} ms, too late for a "
            f"{POWER_WINDOW_S * 1e3:g} ms power window before the record ends at {stop * 1e3:.3g} ms")
    power = time_average(time, record["isupply"] * record["v(vdd)"], start, stop)
    return {"settle_ms": settle * 1e3, "power_uw": power * 1e6}


def noise_top(folder, shown=6):
    """Output noise of each device group, largest first.

    A group is one device kind of one cell (gm1 mirror diodes, bias splitter
    sinks), with its flicker and its white part apart.
    """
    path = folder / "noise_devices.txt"
    try:
        text = path.read_text()
    except OSError as error:
        raise OutputError(f"{path}: {error}") from None
    pattern = re.compile(r"^onoise_total\.m\.xkhub\.(\S+)\.m\S+?\.(\w+)\s*=\s*(\S+)\s*$")
    groups = {}
    total = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("onoise_total ="):
            total = float(line.split("=")[1])
            continue
        match = pattern.match(line)
        if not match:
            continue
        path_name, source, value = match.groups()
        cell, _, device = path_name.rpartition(".")
        cell = cell.rpartition(".")[2] or "bias"
        kind = re.sub(r"\d+[a-d]?$", "", device.lstrip("x"))
        kind = kind[:-1] if kind[-1] in "pn" and cell != "xbias" else kind
        key = f"{cell}.{kind}.{'flicker' if source == '1overf' else 'white'}"
        groups[key] = groups.get(key, 0.0) + float(value) ** 2
    if total is None or not groups:
        raise OutputError(f"{path}: no integrated noise contributions")

    ranked = sorted(groups.items(), key=lambda item: item[1], reverse=True)
    for key, power in ranked[:shown]:
        print(f"# {key}: {100 * power / total ** 2:.1f}% of output noise power")
    return {"out_noise_uvrms": total * 1e6, "top_share_pct": 100 * ranked[0][1] / total ** 2}


BENCHES = {"thd": thd, "thd_codes": thd_codes, "tran": tran, "startup": startup, "noise_top": noise_top}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        sys.exit(2)
    bench = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = BENCHES[bench](folder)
    except (OutputError, ValueError) as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
