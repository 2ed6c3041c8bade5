#!/usr/bin/env python3
"""Figures from the wrdata records of the ac, thd, tran, startup, common-mode and trim-step benches,
and of khub4's thd4, startup4 and cmloop4."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khub_meas import (  # noqa: E402
    OutputError,
    cutoff,
    gain_at,
    harmonics,
    last_whole_periods,
    phase_margin,
    read_wrdata,
    second_order_margin,
    settled_tone,
    settling_time,
    step_departure,
    step_ringing,
    time_average,
    tone_amplitude,
)
from khub_meas.spice import RESPONSE, read_response  # noqa: E402

OUT = "v(outp,outn)"
IN = "v(din)"

RAMP_S = 100e-6
VCM_TARGET_V = 0.5
VCM_BAND_V = 0.05
POWER_WINDOW_S = 2e-3
IREF_LATE_S = 3e-3

# MR's gate in each cell, held by the level-shift loop, settled to its final value
GATES = ("gate1", "gate2", "gate3", "gate4")
GATE_BAND_V = 5e-3

# common-mode current steps, node 1 first, each judged from 0.5 ms before it
NODE1_STEP_S = 1e-3
OUTPUT_STEP_S = 3e-3
STEP_LEAD_S = 0.5e-3

# input common modes of the cm_gain bench, and how far the operating point may miss them
CM_GAIN_MV = (450, 500, 550)
CM_GAIN_TOLERANCE_V = 1e-3

# common-mode tone of the cm_50hz bench, and the most its output phasor may still move
# from one period to the next
CM_TONE_HZ = 50.0
CM_TONE_V = 0.1
CM_TONE_SETTLED_V = 0.5e-6

# trim code changed while running under a 20 Hz tone, 011 to 111 and then 111 to 000
TRIM_TONE_HZ = 20.0
TRIM_CODES = (0b011, 0b111, 0b000)
TRIM_PINS = ("v(trim2)", "v(trim1)", "v(trim0)")
TRIM_BAND_V = 1e-3
TRIM_SETTLED_V = 0.1e-3
TRIM_VCM_BAND_V = 5e-3

# khub4 THD tone of each band, and the band pin's threshold, half the lowest supply
BAND_TONES_HZ = {1: 20.0, 0: 10.0}
TONE_V = 0.1
BAND_PIN_THRESHOLD_V = 0.6

# how long the common mode must stay in its band before a khub4 record ends or the band changes
CM_HOLD_S = 2e-3

# khub4 common-mode loops, each stage's node 1 and output, in both bands
CM_LOOPS = ("a_node1", "a_out", "b_node1", "b_out")


def ac(folder):
    freq, gain = read_response(folder / "ac.txt")
    return {"gain_10hz_db": gain_at(freq, gain, 10.0), "fc_hz": cutoff(freq, gain)}


def cm_gain(folder):
    values = {}
    for millivolts in CM_GAIN_MV:
        record = read_wrdata(folder / f"cm_gain_{millivolts}mv.txt", [RESPONSE, "incm"],
                             scale="frequency")
        error = np.abs(record["incm"] - millivolts * 1e-3)
        if np.max(error) > CM_GAIN_TOLERANCE_V:
            raise ValueError(f"input common mode is {record['incm'][np.argmax(error)]:.4g} V "
                             f"in the {millivolts} mV record")
        values[f"gain_cm{millivolts}_db"] = gain_at(record["frequency"], record[RESPONSE], 10.0)
    gains = list(values.values())
    values["cm_gain_change_db"] = max(gains) - min(gains)
    return values


def cm_50hz(folder):
    common = "v(incm)"
    record = read_wrdata(folder / "cm_50hz.txt", [OUT, common])
    time = record["time"]
    output, change = settled_tone(time, record[OUT], CM_TONE_HZ, CM_TONE_SETTLED_V)
    last, (source,) = last_whole_periods(time, [record[common]], CM_TONE_HZ, periods=1)
    tone = tone_amplitude(last, source, CM_TONE_HZ)
    if abs(tone / CM_TONE_V - 1) > 0.01:
        raise ValueError(
            f"common-mode tone is {tone * 1e3:.4g} mV peak, not {CM_TONE_V * 1e3:g} mV")
    if output == 0:
        raise ValueError("the differential output holds no 50 Hz at all")
    return {"out_50hz_uv": output * 1e6, "rejection_db": 20 * math.log10(tone / output),
            "change_uv": change * 1e6}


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
    record = read_wrdata(folder / "startup.txt", ["vocm", "isupply", "v(vdd)", *GATES])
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
    return {"settle_ms": settle * 1e3, "power_uw": power * 1e6,
            "gate_settle_ms": gate_settling(record) * 1e3}


def gate_settling(record):
    """Latest time, from the start of the supply ramp, at which a cell's MR gate settles."""
    latest = 0.0
    for name in GATES:
        signal = record[name]
        try:
            settle = settling_time(record["time"], signal, float(signal[-1]), GATE_BAND_V, start=RAMP_S)
        except ValueError as error:
            raise ValueError(f"{name} never settles ({error})") from None
        # settled against its own last value, so it must then hold for 2 ms at least
        if RAMP_S + settle > record["time"][-1] - 2e-3:
            raise ValueError(f"{name} is still moving 2 ms before the record ends")
        latest = max(latest, RAMP_S + settle)
    return latest


def startup_late(folder):
    record = read_wrdata(folder / "startup_late.txt", ["vocm", "n1cm", *GATES])
    time = record["time"]
    values = {}
    for name, node, label in (("settle_ms", "vocm", "output"), ("node1_settle_ms", "n1cm", "node 1")):
        try:
            settle = settling_time(time, record[node], VCM_TARGET_V, VCM_BAND_V, start=RAMP_S)
        except ValueError as error:
            raise ValueError(f"{label} common mode never settles ({error})") from None
        values[name] = settle * 1e3
    late = time >= IREF_LATE_S
    values["vocm_peak_v"] = float(record["vocm"][late].max())
    values["node1_peak_v"] = float(record["n1cm"][late].max())
    values["gate_settle_ms"] = gate_settling(record) * 1e3
    return values


def cmstep(folder):
    record = read_wrdata(folder / "cmstep.txt", ["n1cm", "vocm"])
    time = record["time"]
    values = {}
    steps = (("n1", "n1cm", NODE1_STEP_S, OUTPUT_STEP_S), ("out", "vocm", OUTPUT_STEP_S, math.inf))
    for prefix, node, step_at, stop in steps:
        inside = (time >= step_at - STEP_LEAD_S) & (time < stop)
        shape = step_ringing(time[inside], record[node][inside], step_at)
        values[f"{prefix}_step_mv"] = shape["step"] * 1e3
        values[f"{prefix}_overshoot_pct"] = shape["overshoot_pct"]
        if shape["zeta"] is None:
            print(f"# {prefix}: no ringing above 0.2% of the step, so the damping ratio is above about 0.5")
            continue
        margin, crossover = second_order_margin(shape["zeta"], shape["ring_hz"])
        values[f"{prefix}_ring_hz"] = shape["ring_hz"]
        values[f"{prefix}_zeta"] = shape["zeta"]
        values[f"{prefix}_pm_est_deg"] = margin
        values[f"{prefix}_ugf_est_hz"] = crossover
    return values


def trim_codes(record):
    """Code on the trim pins at every sample, each pin read against half the supply."""
    half = record["v(vdd)"] / 2
    code = np.zeros(record["time"].size, dtype=int)
    for pin in TRIM_PINS:
        code = 2 * code + (record[pin] > half)
    return code


def trim_step(folder):
    record = read_wrdata(folder / "trim_step.txt", ["vout", "vocm", *TRIM_PINS, "v(vdd)"])
    time = record["time"]
    code = trim_codes(record)

    # each step is timed from the last sample before the pins change
    changes = np.nonzero(np.diff(code))[0]
    codes = [int(code[0])] + [int(code[index + 1]) for index in changes]
    if tuple(codes) != TRIM_CODES:
        raise ValueError("trim pins run through codes " + ", ".join(f"{value:03b}" for value in codes)
                         + ", not " + ", ".join(f"{value:03b}" for value in TRIM_CODES))
    starts = [float(time[index]) for index in changes]
    stops = starts[1:] + [float(time[-1])]

    # A 50 mV tone moves the common mode by a few mV at twice its frequency, which
    # brushes a 5 mV band about 0.5 V at code 000. So the common mode is timed against
    # its own settled waveform, and its settled average must lie within 5 mV of 0.5 V.
    values = {}
    for new_code, start, stop in zip(TRIM_CODES[1:], starts, stops):
        prefix = f"to{new_code:03b}"
        output = step_departure(time, record["vout"], TRIM_TONE_HZ, start, stop,
                                TRIM_BAND_V, TRIM_SETTLED_V)
        common = step_departure(time, record["vocm"], TRIM_TONE_HZ, start, stop,
                                TRIM_VCM_BAND_V, TRIM_SETTLED_V)
        inside = (time >= start) & (time < stop)
        swing = record["vocm"][inside]
        _, (settled,) = last_whole_periods(time[inside], [swing], TRIM_TONE_HZ, periods=1)
        average = float(np.mean(settled))
        if abs(average - VCM_TARGET_V) > TRIM_VCM_BAND_V:
            raise ValueError(f"output common mode settles at {average:.4g} V after the step to "
                             f"{new_code:03b}, not within {TRIM_VCM_BAND_V * 1e3:g} mV of "
                             f"{VCM_TARGET_V} V: latched")
        values[f"{prefix}_disturbance_mv"] = output["peak"] * 1e3
        values[f"{prefix}_settle_ms"] = output["settle"] * 1e3
        values[f"{prefix}_fit_change_uv"] = output["change"] * 1e6
        values[f"{prefix}_vocm_extreme_v"] = float(swing[np.argmax(np.abs(swing - VCM_TARGET_V))])
        values[f"{prefix}_vocm_settle_ms"] = common["settle"] * 1e3
        values[f"{prefix}_vocm_settled_v"] = average
        values[f"{prefix}_vocm_settled_low_v"] = float(np.min(settled))
    return values


def band_pin(record, band, where):
    """Check that the band pin held one band over a whole record."""
    high = record["v(band)"] > BAND_PIN_THRESHOLD_V
    if not np.all(high == bool(band)):
        raise ValueError(f"band pin is not at {band} over the whole {where} record")


def thd4(folder):
    values = {}
    for band, tone in BAND_TONES_HZ.items():
        name = f"thd4_band{band}.txt"
        record = read_wrdata(folder / name, [OUT, IN, "v(band)"])
        band_pin(record, band, name)
        time, (out, into) = last_whole_periods(
            record["time"], [record[OUT], record[IN]], tone, periods=1)
        drive = tone_amplitude(time, into, tone)
        if abs(drive / TONE_V - 1) > 0.01:
            raise ValueError(f"{name}: input holds {drive * 1e3:.4g} mV peak at {tone:g} Hz, "
                             f"not {TONE_V * 1e3:g} mV")
        result = harmonics(time, out, tone)
        values[f"thd_band{band}_db"] = result["thd_db"]
        values[f"hd3_band{band}_db"] = result["hd3_db"]
    return values


def common_mode_settling(time, signal, start, stop, label):
    """Settling time from start into the 50 mV band about 0.5 V, held for CM_HOLD_S before stop."""
    inside = (time >= start) & (time <= stop)
    try:
        settle = settling_time(time[inside], signal[inside], VCM_TARGET_V, VCM_BAND_V, start=start)
    except ValueError as error:
        raise ValueError(f"{label} never settles ({error})") from None
    if start + settle > stop - CM_HOLD_S:
        raise ValueError(f"{label} is still outside the band {CM_HOLD_S * 1e3:g} ms "
                         f"before its record ends: latched or too slow")
    return settle


def startup4(folder):
    values = {}
    changes = {}
    for first in (1, 0):
        other = 1 - first
        name = f"startup4_band{first}.txt"
        record = read_wrdata(folder / name, ["vocm", "vacm", "isupply", "v(vdd)", "v(band)"])
        time = record["time"]

        # the band change is timed from the last sample before the pin crosses half the supply
        powered = time >= RAMP_S
        band = record["v(band)"] > record["v(vdd)"] / 2
        flips = np.nonzero(np.diff(band[powered]))[0]
        if flips.size != 1 or band[powered][0] != bool(first):
            raise ValueError(f"{name}: band pin does not start at {first} and change once to {other}")
        change = float(time[powered][flips[0]])

        for prefix, node, label in (("", "vocm", "output"), ("a_", "vacm", "stage A output")):
            signal = record[node]
            # start-up is timed from the start of the supply ramp
            values[f"{prefix}band{first}_settle_ms"] = 1e3 * (RAMP_S + common_mode_settling(
                time, signal, RAMP_S, change, f"{label} common mode in band {first}"))
            changes[f"{prefix}to{other}_settle_ms"] = 1e3 * common_mode_settling(
                time, signal, change, float(time[-1]),
                f"{label} common mode after the change to band {other}")

        after = time > change
        swing = record["vocm"][after]
        changes[f"to{other}_vocm_extreme_v"] = float(swing[np.argmax(np.abs(swing - VCM_TARGET_V))])

        # idle power over the last 2 ms before the change, iref included
        values[f"power_band{first}_uw"] = 1e6 * time_average(
            time, record["isupply"] * record["v(vdd)"], change - POWER_WINDOW_S, change)

    values.update(changes)
    values["a_settle_ms"] = max(value for name, value in values.items()
                                if name.startswith("a_") and name.endswith("_settle_ms"))
    return values


def cmloop4(folder):
    values = {}
    for band in (1, 0):
        margins = []
        for loop in CM_LOOPS:
            record = read_wrdata(folder / f"cmloop4_{loop}_band{band}.txt", [loop], scale="frequency")
            try:
                crossing, margin = phase_margin(record["frequency"], record[loop])
            except ValueError as error:
                raise ValueError(f"{loop} loop in band {band}: {error}") from None
            values[f"ugf_{loop}_band{band}_khz"] = crossing / 1e3
            values[f"pm_{loop}_band{band}_deg"] = margin
            margins.append(margin)
        values[f"pm_band{band}_deg"] = min(margins)
    return values

BENCHES = {"ac": ac, "thd": thd, "thd_codes": thd_codes, "tran": tran, "startup": startup,
           "startup_late": startup_late, "cmstep": cmstep, "cm_gain": cm_gain, "cm_50hz": cm_50hz,
           "trim_step": trim_step, "thd4": thd4, "startup4": startup4, "cmloop4": cmloop4}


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
