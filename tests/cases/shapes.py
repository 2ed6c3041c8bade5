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
