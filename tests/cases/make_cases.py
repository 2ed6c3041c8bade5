#!/usr/bin/env python3
"""Writes the synthetic test inputs in this folder (python3 tests/cases/make_cases.py)."""

import math
from pathlib import Path

import numpy as np

from shapes import butterworth_db, corner_for, step_response

HERE = Path(__file__).resolve().parent


def wrdata(name, columns, text_edit=None):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[key], dtype=float) for key in names])
    lines = [" " + "".join(f"{key:<18s}" for key in names)]
    for row in table:
        lines.append("".join(f"{value: .10e} " for value in row))
    text = "\n".join(lines) + "\n"
    if text_edit:
        text = text_edit(text)
    (HERE / name).write_text(text)


def swap_lines(text, index):
    lines = text.splitlines()
    lines[index], lines[index + 1] = lines[index + 1], lines[index]
    return "\n".join(lines) + "\n"


# frequency responses, 50 points a decade
freq = 10 ** np.arange(0, 4.0001, 0.02)
wrdata("butterworth_250hz.txt", {"frequency": freq, "gain": butterworth_db(freq, 250.0)})
wrdata("butterworth_minus4db.txt",
       {"frequency": freq, "gain": butterworth_db(freq, 250.0) - 4.0})

# a 1 Hz first-order high-pass in front gives a rising -3 dB edge below 10 Hz
wide = 10 ** np.arange(-1, 4.0001, 0.02)
highpass_db = 20 * np.log10(np.abs((1j * wide / 1.0) / (1 + 1j * wide / 1.0)))
wrdata("bandpass_1hz_250hz.txt",
       {"frequency": wide, "gain": butterworth_db(wide, 250.0) + highpass_db})

# 20 Hz tone, 100 mV peak, HD2 at -46 dB and HD3 at -52 dB, with a start-up
# transient that has died out before the last whole period
step = 20e-6
time = np.arange(0, 0.1100001, step)
second = 0.1 * 10 ** (-46 / 20)
third = 0.1 * 10 ** (-52 / 20)
out = (0.1 * np.sin(2 * math.pi * 20 * time)
       + second * np.sin(2 * math.pi * 40 * time + 0.3)
       + third * np.sin(2 * math.pi * 60 * time + 1.1)
       + 0.05 * np.exp(-time / 1e-3))
din = 0.1 * np.sin(2 * math.pi * 20 * time)
tone = {"time": time, "v(outp,outn)": out, "v(din)": din}
wrdata("tone_20hz.txt", tone)

# the same tone with HD2 at -50 dB and odd harmonics up to the ninth
odd = {3: -48.0, 5: -55.0, 7: -60.0, 9: -66.0}
out = 0.1 * np.sin(2 * math.pi * 20 * time) + 0.1 * 10 ** (-50 / 20) * np.sin(2 * math.pi * 40 * time)
for order, level in odd.items():
    out += 0.1 * 10 ** (level / 20) * np.sin(2 * math.pi * 20 * order * time + 0.2 * order)
wrdata("tone_20hz_odd.txt", {"time": time, "v(outp,outn)": out, "v(din)": din})
wrdata("tone_20hz_truncated.txt", tone, lambda text: text[: len(text) * 2 // 3])
wrdata("tone_20hz_garbled.txt", tone,
       lambda text: text.replace(text.splitlines()[1200].split()[1], "9.8x31e-02", 1))

# 40 Hz at 0 dB and 2 kHz at -36 dB, 50 mV peak each, last 40 Hz period only
step = 5e-6
time = np.arange(0.025, 0.0500001, step)
din = 0.05 * np.sin(2 * math.pi * 40 * time) + 0.05 * np.sin(2 * math.pi * 2000 * time)
out = (0.05 * np.sin(2 * math.pi * 40 * time - 0.2)
       + 0.05 * 10 ** (-36 / 20) * np.sin(2 * math.pi * 2000 * time - 3.0))
wrdata("tran_40hz_2khz.txt", {"time": time, "v(outp,outn)": out, "v(din)": din})

# start-up: enters the 50 mV band at 1 ms, overshoots to 0.56 V at 2 ms and is
# back at 0.5 V by 3 ms, so it settles where it falls through 0.55 V
# MR's gates fall to 0.1 V, the slowest (gate3) through 0.105 V at 2.9667 ms
time = np.arange(0, 0.0150001, 10e-6)
vocm = np.interp(time, [0, 1e-4, 1e-3, 2e-3, 3e-3, 0.015], [0, 0, 0.46, 0.56, 0.5, 0.5])
supply = np.minimum(time / 1e-4, 1.0) * 1.3
current = np.full_like(time, 1e-6)
fast_gate = np.interp(time, [0, 1e-4, 1e-3, 1.5e-3, 0.015], [0, 0, 0.2, 0.1, 0.1])
slow_gate = np.interp(time, [0, 1e-4, 2e-3, 3e-3, 0.015], [0, 0, 0.25, 0.1, 0.1])
gates = {"gate1": fast_gate, "gate2": fast_gate, "gate3": slow_gate, "gate4": fast_gate}
wrdata("startup_overshoot.txt", {"time": time, "vocm": vocm, "isupply": current, "v(vdd)": supply, **gates})
wrdata("startup_unsettled.txt",
       {"time": time, "vocm": np.minimum(vocm, 0.4), "isupply": current, "v(vdd)": supply, **gates})
# gate2 still climbing 5 mV a millisecond when the record ends
creeping = dict(gates, gate2=fast_gate + np.maximum(time - 8e-3, 0) * 5.0)
wrdata("startup_gate_creeping.txt", {"time": time, "vocm": vocm, "isupply": current, "v(vdd)": supply, **creeping})

# Supply current falling from 1.5 uA to 1 uA with a 4 ms time constant, so the
# power depends on where the window sits. The second record settles at 13.5 ms,
# inside the last 2 ms.
decaying = 1e-6 + 0.5e-6 * np.exp(-time / 4e-3)
wrdata("startup_decaying_current.txt",
       {"time": time, "vocm": vocm, "isupply": decaying, "v(vdd)": supply, **gates})
late = np.interp(time, [0, 1e-4, 13e-3, 14e-3, 0.015], [0, 0, 0.4, 0.5, 0.5])
wrdata("startup_settles_late.txt", {"time": time, "vocm": late, "isupply": current, "v(vdd)": supply, **gates})

# start-up with the reference 3 ms late: both nodes wait near 0.07 V, overshoot and
# fall back through 0.55 V at 4.5385 ms (outputs) and 4.1583 ms (node 1)
vocm = np.interp(time, [0, 1e-4, 3.1e-3, 3.8e-3, 4.6e-3, 0.015], [0, 0.07, 0.07, 1.15, 0.5, 0.5])
node1 = np.interp(time, [0, 1e-4, 3.1e-3, 3.7e-3, 4.2e-3, 0.015], [0, 0.07, 0.07, 1.10, 0.5, 0.5])
latched = np.interp(time, [0, 1e-4, 3.1e-3, 3.8e-3, 0.015], [0, 0.07, 0.07, 1.23, 1.23])
# the gates wait at 0.3 V for the reference and fall through 0.125 V at 3.5861 ms
gate = np.interp(time, [0, 1e-4, 3.1e-3, 3.6e-3, 0.015], [0, 0.3, 0.3, 0.12, 0.12])
gates = {name: gate for name in ("gate1", "gate2", "gate3", "gate4")}
wrdata("startup_late.txt", {"time": time, "vocm": vocm, "n1cm": node1, **gates})
wrdata("startup_late_latched.txt", {"time": time, "vocm": latched, "n1cm": latched, **gates})
wrdata("startup_late_node1_latched.txt", {"time": time, "vocm": vocm, "n1cm": latched, **gates})


# common-mode current steps: node 1 rings (zeta 0.17, 11.8 kHz natural) from 1 ms
# and the outputs settle without ringing (zeta 1.5) from 3 ms
time = np.arange(0.5e-3, 5.0000001e-3, 1e-6)
wrdata("cmstep.txt", {"time": time,
                      "n1cm": 0.498 + step_response(time, 1e-3, 3e-3, 0.17, 11.8e3),
                      "vocm": 0.498 + step_response(time, 3e-3, 9e-3, 1.5, 11.8e3)})

# input-referred noise, white 1.5 uV/rtHz plus 1e-10 V^2 of flicker, on the
# trim bench's linear sweep of 500 points from 0.5 to 250 Hz
freq = np.linspace(0.5, 250.0, 500)
wrdata("trim_noise.txt", {"frequency": freq, "inoise_spectrum": np.sqrt(1e-10 / freq + 2.25e-12)})


# the same record cut short, with a NaN, and with two rows swapped
noise = {"frequency": freq, "inoise_spectrum": np.sqrt(1e-10 / freq + 2.25e-12)}
wrdata("trim_noise_empty.txt", noise, lambda text: text.splitlines()[0] + "\n")
wrdata("trim_noise_nan.txt", noise,
       lambda text: text.replace(text.splitlines()[200].split()[1], "nan", 1))
wrdata("trim_noise_falling.txt", noise, lambda text: swap_lines(text, 300))


# ac records as the ac and trim benches write them, 50 points a decade from 1 Hz
# to 10 kHz (ac) and to 2 kHz (trim)
RESPONSE = "vdb(outp,outn)"
ac_freq = 10 ** (np.arange(201) / 50)
trim_freq = 10 ** (np.arange(166) / 50)


def response(name, freq, cutoff, gain_db, text_edit=None):
    """Butterworth response whose cutoff, 3 dB below its own 10 Hz gain, lies at cutoff."""
    wrdata(name, {"frequency": freq,
                  RESPONSE: butterworth_db(freq, corner_for(cutoff)) + gain_db}, text_edit)


# 233.6 Hz with 0.5 dB of passband loss, and the same record damaged
response("ac_response.txt", ac_freq, 233.6, -0.5)
response("response_garbled.txt", ac_freq, 233.6, -0.5,
         lambda text: text.replace(text.splitlines()[120].split()[1], "-3.1x7e+00", 1))
response("response_swapped_rows.txt", ac_freq, 233.6, -0.5, lambda text: swap_lines(text, 118))

# a code whose response never falls 3 dB inside the trim sweep
wrdata("response_flat.txt", {"frequency": trim_freq, RESPONSE: butterworth_db(trim_freq, 20e3)})

# every code of a sample with 4 dB of passband loss, as the trim deck writes them
low_gains = [-4.03, -4.02, -4.02, -4.01, -4.01, -4.00, -4.00, -3.99]
sweep = [178.2, 196.0, 213.1, 229.9, 246.3, 262.0, 277.4, 292.5]
(HERE / "trim_low_gain").mkdir(exist_ok=True)
for code, (gain, fc) in enumerate(zip(low_gains, sweep)):
    response(f"trim_low_gain/response_code{code}.txt", trim_freq, fc, gain)

# code 100 of that sample with no cutoff inside the sweep
wrdata("response_flat_code4.txt",
       {"frequency": trim_freq, RESPONSE: butterworth_db(trim_freq, 20e3) + low_gains[4]})


# Trim search output in the form ngspice prints it, None marking a failed meas.
# The refined cutoffs read 0.04% high and the gains 0.004 dB high against the
# records above, inside the 0.1% that the search allows, so a test can tell
# which figures were printed. order lists the codes as the deck runs them: the
# walk from code 011 first, then the codes left at a corner or after a broken walk.
CORNER_ORDER = [3, 4, 5, 0, 1, 2, 6, 7]
WALK_ORDER = [3, 4, 5]
BROKEN_AT_4 = [3, 4, 0, 1, 2, 5, 6, 7]
BROKEN_AT_3 = [3, 0, 1, 2, 4, 5, 6, 7]


def trim_log(name, gains, cutoffs, chosen, order=CORNER_ORDER, walked=True, broken=None,
             every_code=True, tail=True, cut_after=None, edit=None):
    lines = ["", "Note: Compatibility modes selected: hs a", "", "", "Circuit: * KHUB trim search", ""]
    for index, code in enumerate(order):
        if index == cut_after:
            break
        if index:
            lines += ["Reset re-loads circuit * KHUB trim search", "", "Circuit: * KHUB trim search", ""]
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
                  "Using SPARSE 1.3 as Direct Linear Solver", "", "No. of Data Rows : 166"]
        gain, fc = gains[code], cutoffs[code]
        if gain is not None:
            lines.append(f"gain_10hz_db_code{code:<2d} =  {gain + 0.004:.6e}")
        if fc is not None:
            lines.append(f"fc_line_code{code:<7d} =  {fc * (1 - 1.8e-4):.6e}")
            lines.append(f"fc_hz_code{code} = {fc * (1 + 4e-4):.10e}")
        if broken and broken[0] == code:
            lines.append(f"# trim walk: code {code} {broken[1]}, so every code is searched")
    if tail:
        lines.append(f"trim_walk = {int(walked)}")
        lines.append(f"trim_code = {chosen}")
        if chosen >= 0:
            lines += ["Reset re-loads circuit * KHUB trim search", ""]
            if every_code:
                lines += ["No. of Data Rows : 500", ""]
            lines += ["No. of Data Rows : 1", "No. of Data Rows : 1",
                      "trim_vcm_v = 0.5031",
                      "trim_offset_v = 0.0021"]
        lines += ["trim_complete = 1", "Note: Simulation executed from .control section"]
    text = "\n".join(lines) + "\n"
    if edit:
        text = edit(text)
    (HERE / name).write_text(text)


no_cutoff = (4, "has no cutoff")
missing_4 = sweep[:4] + [None] + sweep[5:]
trim_log("trim_low_gain.out", low_gains, sweep, 4)
trim_log("trim_walk_sample.out", low_gains, sweep, 4, order=WALK_ORDER, every_code=False)
trim_log("trim_missing_code.out", low_gains, missing_4, 5, order=BROKEN_AT_4, walked=False,
         broken=no_cutoff)
trim_log("trim_no_code.out", low_gains, [None] * 8, -1, order=BROKEN_AT_3, walked=False,
         broken=(3, "has no cutoff"))
trim_log("trim_truncated.out", low_gains, sweep, 4, tail=False, cut_after=6)
trim_log("trim_garbled.out", low_gains, sweep, 4,
         edit=lambda text: text.replace("2.4639852000e+02", "2.46#9852000e+02"))
trim_log("trim_wrong_choice.out", low_gains, sweep, 5)

# a code chosen with no code measured, a choice without a cutoff, and no
# common-mode and offset lines after the choice
trim_log("trim_choice_without_codes.out", low_gains, [None] * 8, 3, order=BROKEN_AT_3, walked=False,
         broken=(3, "has no cutoff"))
trim_log("trim_choice_without_cutoff.out", low_gains, missing_4, 4, order=BROKEN_AT_4, walked=False,
         broken=no_cutoff)
trim_log("trim_no_operating_point.out", low_gains, sweep, 4,
         edit=lambda text: text.replace("trim_vcm_v = 0.5031\ntrim_offset_v = 0.0021\n", ""))

# every figure there, but ngspice stopped before its closing line, or printed
# no word on its walk
trim_log("trim_no_complete.out", low_gains, sweep, 4,
         edit=lambda text: text.replace("trim_complete = 1\n", ""))
trim_log("trim_no_walk_line.out", low_gains, sweep, 4,
         edit=lambda text: text.replace("trim_walk = 1\n", ""))

# walks that do not fit their codes: a walk that claims to have gone through a
# code without a cutoff, a walk that stopped short of the target, a full search
# that the walk did not need, and a broken walk that left codes unsearched
trim_log("trim_walk_claimed.out", low_gains, missing_4, 5, order=BROKEN_AT_4)
trim_log("trim_walk_cut_short.out", low_gains, sweep, 4, order=[3, 4], every_code=False)
trim_log("trim_walk_not_needed.out", low_gains, sweep, 4, walked=False)
trim_log("trim_walk_broken_early.out", low_gains, missing_4, 5, order=BROKEN_AT_4[:6], walked=False,
         broken=no_cutoff)

# ngspice's figures against the records: a cutoff 0.2% off, a gain of the wrong sign
trim_log("trim_cutoff_off.out", low_gains, sweep[:4] + [246.3 * 1.0016] + sweep[5:], 4)
trim_log("trim_gain_sign.out", low_gains[:2] + [4.02] + low_gains[3:], sweep, 4)


# cm_gain records, 50 points a decade from 5 to 20 Hz, each at its own 10 Hz gain
cm_freq = 5 * 10 ** (np.arange(31) / 50)


def cm_response(name, gain_db, common, freq=cm_freq):
    shape = butterworth_db(freq, 250.0) - butterworth_db(10.0, 250.0) + gain_db
    wrdata(name, {"frequency": freq, RESPONSE: shape, "incm": np.full(freq.size, common)})


for millivolts, gain_db in ((450, -0.23), (500, -0.10), (550, -0.07)):
    cm_response(f"cm_gain_{millivolts}mv.txt", gain_db, millivolts / 1000)

# an operating point left at 0.5 V, and a sweep that stops at 9 Hz
cm_response("cm_gain_450mv_at_500mv.txt", -0.23, 0.5)
cm_response("cm_gain_below_10hz.txt", -0.23, 0.45, freq=cm_freq[cm_freq < 9.0])

# The cm_50hz record: 100 mV of 50 Hz on the common mode and 30 uV of 50 Hz at the
# output, with 2 mV of offset, 40 uV at 100 Hz and a start-up transient of 20 uV that
# falls with 2 ms, which moves the 50 Hz phasor by 0.28 uV between the two periods.
step = 50e-6
time = np.arange(0.005, 0.0450001, step)
common = 0.5 + 0.1 * np.sin(2 * math.pi * 50 * time)


def cm_tone(name, transient_v, transient_s, common=common, text_edit=None):
    out = (30e-6 * np.sin(2 * math.pi * 50 * time + 0.7) + 2e-3
           + 40e-6 * np.sin(2 * math.pi * 100 * time + 0.2)
           + transient_v * np.exp(-time / transient_s))
    wrdata(name, {"time": time, "v(outp,outn)": out, "v(incm)": common}, text_edit)


cm_tone("cm_50hz.txt", 20e-6, 2e-3)
cm_tone("cm_50hz_unsettled.txt", 400e-6, 4e-3)
cm_tone("cm_50hz_no_tone.txt", 20e-6, 2e-3, common=np.full(time.size, 0.5))
cm_tone("cm_50hz_truncated.txt", 20e-6, 2e-3, text_edit=lambda text: text[: len(text) * 2 // 3])
cm_tone("cm_50hz_garbled.txt", 20e-6, 2e-3,
        text_edit=lambda text: text.replace(text.splitlines()[500].split()[1], "2.0x13e-03", 1))


# Trim code steps under a 20 Hz tone: 011 to 111 at 25 ms and 111 to 000 at 175 ms.
# Each step changes the tone and adds a decaying departure (12 mV with 2 ms, then -15 mV
# with 1.5 ms), and bumps the common mode to 0.520 V (1 ms) and then to 0.443 V (0.5 ms).
# The common mode also dips by up to 1.5 mV at 40 Hz, which is zero at both steps.
step = 200e-6
time = np.arange(0, 0.3250001, step)
first, second = 0.025, 0.175
tones = [(0.0497, -0.114), (0.0494, -0.091), (0.0499, -0.146)]
segment = np.digitize(time, [first + step / 2, second + step / 2])
after_first = np.clip(time - first, 0, None)
after_second = np.clip(time - second, 0, None)
vout = np.zeros_like(time)
for index, (peak, phase) in enumerate(tones):
    inside = segment == index
    vout[inside] = (peak * np.sin(2 * math.pi * 20 * time[inside] + phase)
                    + 0.02 * peak * np.sin(2 * math.pi * 60 * time[inside] + 3 * phase) - 0.4e-3)
vout += np.where(segment == 1, 12e-3 * np.exp(-after_first / 2e-3), 0)
vout += np.where(segment == 2, -15e-3 * np.exp(-after_second / 1.5e-3), 0)
ripple = -1.5e-3 * np.sin(2 * math.pi * 20 * time) ** 2
vocm = 0.498 + ripple
vocm += np.where(segment == 1, 0.022 * np.exp(-after_first / 1e-3), 0)
vocm += np.where(segment == 2, -0.055 * np.exp(-after_second / 0.5e-3), 0)
supply = np.full_like(time, 1.3)
pins = {"v(trim2)": np.where(segment == 1, 1.3, 0.0),
        "v(trim1)": np.where(segment == 2, 0.0, 1.3),
        "v(trim0)": np.where(segment == 2, 0.0, 1.3)}
trim_step = {"time": time, "vout": vout, "vocm": vocm, **pins, "v(vdd)": supply}
wrdata("trim_step.txt", trim_step)
wrdata("trim_step_garbled.txt", trim_step,
       lambda text: text.replace(text.splitlines()[900].split()[1], "4.1x77e-02", 1))
latched = np.where(segment == 2, 0.443, vocm)
wrdata("trim_step_latched.txt", {**trim_step, "vocm": latched})
