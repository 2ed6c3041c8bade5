#!/usr/bin/env python3
"""Figures from the wrdata records of the thd, tran and startup benches."""

import math
import os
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


def thd(folder):
    record = read_wrdata(folder / "thd.txt", [OUT, IN])
    time, (out,) = last_whole_periods(record["time"], [record[OUT]], 20.0, periods=1)
    result = harmonics(time, out, 20.0)
    return {name: result[name] for name in ("thd_db", "hd2_db", "hd3_db")}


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


BENCHES = {"thd": thd, "tran": tran, "startup": startup}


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
