"""Waveform shapes shared by the case generator and the tests."""

import math

import numpy as np


def step_response(time, start, height, zeta, natural_hz, lift=3.0):
    """Second-order closed-loop step from start; lift stands for the zero that raises the first peak."""
    sigma = zeta * 2 * math.pi * natural_hz
    ringing = 2 * math.pi * natural_hz * math.sqrt(abs(1 - zeta ** 2))
    after = np.clip(time - start, 0, None)
    if zeta < 1:
        shape = np.cos(ringing * after) - lift * np.sin(ringing * after)
    else:
        shape = np.cosh(ringing * after) + sigma / ringing * np.sinh(ringing * after)
    return height * (1 - np.exp(-sigma * after) * shape)


def butterworth_db(freq, corner):
    """Gain in dB of a second-order Butterworth low-pass."""
    s = 1j * np.asarray(freq, dtype=float) / corner
    return 20 * np.log10(np.abs(1 / (s * s + math.sqrt(2) * s + 1)))


def relative_corner(corner, reference=10.0):
    """Frequency 3 dB below a Butterworth's own gain at reference."""
    # |H|^2 = 1 / (1 + (f/fc)^4), solved for 3 dB below its value at the reference
    ratio4 = (1 + (reference / corner) ** 4) * 10 ** 0.3 - 1
    return corner * ratio4 ** 0.25


def corner_for(cutoff, reference=10.0):
    """Butterworth corner whose cutoff, 3 dB below its gain at reference, lies at cutoff."""
    corner = cutoff
    for _ in range(20):
        corner *= cutoff / relative_corner(corner, reference)
    return corner
