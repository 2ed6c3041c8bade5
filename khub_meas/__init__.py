"""Measurements on ngspice output for the KHUB filter benches."""

from .spice import OutputError, read_figures, read_wrdata
from .analysis import (
    cutoff,
    gain_at,
    harmonics,
    integrated_noise,
    last_whole_periods,
    periodic_fit,
    phase_margin,
    second_order_margin,
    settled_tone,
    settling_time,
    static_harmonics,
    step_departure,
    step_ringing,
    time_average,
    tone_amplitude,
    worst_case,
)

__all__ = [
    "OutputError",
    "cutoff",
    "gain_at",
    "harmonics",
    "integrated_noise",
    "last_whole_periods",
    "periodic_fit",
    "phase_margin",
    "read_figures",
    "read_wrdata",
    "second_order_margin",
    "settled_tone",
    "settling_time",
    "static_harmonics",
    "step_departure",
    "step_ringing",
    "time_average",
    "tone_amplitude",
    "worst_case",
]
