#!/usr/bin/env python3
"""Writes the lsloop*.txt and transfer*.txt records in this folder (python3 tests/cases/make_probe_cases.py).

tests/test_probes.py hands them to benches/probes.py in place of ngspice's.
The loops and the transfer curve are defined here, so the tests can compute
the figures that the bench must print from them.
"""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# lsloop.sp: ac dec 20 1 10meg
LOOP_FREQ = 10 ** (np.arange(141) / 20)

# (a0, p1 Hz, p2 Hz) of each cell's level-shift loop, the worst margin in cell 3
CELL_LOOPS = [(400.0, 25.0, 15e3), (350.0, 30.0, 14e3), (420.0, 24.0, 11e3), (380.0, 28.0, 13e3)]

# gm_dc.sp: dc Vd -150m 150m 1m, and the cell's differential current
# g (vd + a2 vd^2 + a3 vd^3) on an even common-mode current that cancels
TRANSFER_SWEEP = np.arange(-150, 151) / 1000
TRANSFER_GM = 140e-9
TRANSFER_A2 = 0.05
TRANSFER_A3 = -2.4


def two_pole_loop(freq, a0, p1, p2):
    """T = a0 / ((1 + s/p1) (1 + s/p2)), with s = jf and the poles in Hz."""
    s = 1j * np.asarray(freq, dtype=float)
    return a0 / ((1 + s / p1) * (1 + s / p2))


def two_pole_unity(a0, p1, p2):
    """Unity-gain frequency and phase margin of two_pole_loop, in closed form.

    |T| = 1 is a quadratic in u = f^2: u^2 / (p1 p2)^2 + u (1/p1^2 + 1/p2^2) + 1 - a0^2 = 0.
    """
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - a0 ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / p1)) - math.degrees(math.atan(crossing / p2))
    return crossing, margin


def cubic_harmonics(a2, a3, amplitude):
    """HD2 and HD3 in dB of y = x + a2 x^2 + a3 x^3 driven by a sine of this peak.

    x^2 gives a2 A^2 / 2 at the second harmonic, and x^3 gives 3 a3 A^3 / 4 at the
    fundamental and a3 A^3 / 4 at the third.
    """
    fundamental = abs(amplitude * (1 + 3 * a3 * amplitude ** 2 / 4))
    return (20 * math.log10(abs(a2) * amplitude ** 2 / 2 / fundamental),
            20 * math.log10(abs(a3) * amplitude ** 3 / 4 / fundamental))


def wrdata(name, columns, text_edit=None):
    """A record as ngspice's wrdata writes it with wr_singlescale and wr_vecnames.

    A complex vector gives two columns, real and imaginary, under one name.
    """
    names = []
    table = []
    for key, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [key, key]
            table += [values.real, values.imag]
        else:
            names.append(key)
            table.append(values.astype(float))
    lines = [" " + "".join(f"{key:<16s}" for key in names)]
    for row in np.column_stack(table):
        lines.append("".join(f"{value: .8e} " for value in row))
    text = "\n".join(lines) + "\n"
    if text_edit:
        text = text_edit(text)
    (HERE / name).write_text(text)


def garble(row, column, value):
    def edit(text):
        lines = text.splitlines()
        fields = lines[row].split()
        fields[column] = value
        lines[row] = " ".join(fields)
        return "\n".join(lines) + "\n"
    return edit


def main():
    loops = {"frequency": LOOP_FREQ}
    for cell, (a0, p1, p2) in enumerate(CELL_LOOPS, start=1):
        loops[f"t{cell}"] = two_pole_loop(LOOP_FREQ, a0, p1, p2)
    wrdata("lsloop.txt", loops)
    wrdata("lsloop_garbled.txt", loops, garble(90, 5, "-3.1x4e-01"))
    # a run killed mid-write, and one whose sweep ends at 1 kHz, before any crossing
    wrdata("lsloop_truncated.txt", loops, lambda text: text[: len(text) * 2 // 3])
    wrdata("lsloop_short.txt", {key: values[:61] for key, values in loops.items()})

    vd = TRANSFER_SWEEP
    differential = TRANSFER_GM * (vd + TRANSFER_A2 * vd ** 2 + TRANSFER_A3 * vd ** 3)
    common = -8e-9 + 20e-9 * vd ** 2
    transfer = {"v-sweep": vd, "i(voutp)": common - differential, "i(voutn)": common + differential}
    wrdata("transfer.txt", transfer)
    wrdata("transfer_garbled.txt", transfer, garble(120, 1, "-1.1x7e-08"))


if __name__ == "__main__":
    main()
