import math
import sys
from pathlib import Path

import numpy as np
import pytest

from khub_meas import phase_margin

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

from make_probe_cases import two_pole_loop, two_pole_unity  # noqa: E402


def sweep(per_decade, first, last):
    """Log sweep from 10^first to 10^last Hz, as ngspice's ac dec gives it."""
    return 10 ** (np.arange(first * per_decade, last * per_decade + 1) / per_decade)


def delayed_pole_loop(freq, a0, p1, delay):
    """T = a0 e^(-s delay) / (1 + s/p1), the pole in Hz and the delay in seconds."""
    freq = np.asarray(freq, dtype=float)
    return a0 * np.exp(-2j * math.pi * freq * delay) / (1 + 1j * freq / p1)


def delayed_pole_unity(a0, p1, delay):
    """|T| = 1 at f = p1 sqrt(a0^2 - 1), where the delay adds 360 f delay degrees of lag."""
    crossing = p1 * math.sqrt(a0 ** 2 - 1)
    return crossing, 180 - math.degrees(math.atan(crossing / p1)) - 360 * crossing * delay


# loops with a margin in closed form

@pytest.mark.parametrize("a0, p1, p2", [(1000.0, 10.0, 10e3), (300.0, 30.0, 5e3)])
def test_two_pole_margin(a0, p1, p2):
    crossing, margin = two_pole_unity(a0, p1, p2)
    assert abs(two_pole_loop(crossing, a0, p1, p2)) == pytest.approx(1, rel=1e-12)
    freq = sweep(50, 0, 6)
    found, found_margin = phase_margin(freq, two_pole_loop(freq, a0, p1, p2))
    assert found == pytest.approx(crossing, rel=1e-3)
    assert found_margin == pytest.approx(margin, abs=0.05)


def test_delayed_pole_margin():
    # 54.6 degrees: 89.4 of lag from the pole and 36 from the delay, unwrapped
    # through more than a turn by the end of the sweep
    a0, p1, delay = 100.0, 100.0, 10e-6
    crossing, margin = delayed_pole_unity(a0, p1, delay)
    freq = sweep(50, 0, 5)
    found, found_margin = phase_margin(freq, delayed_pole_loop(freq, a0, p1, delay))
    assert found == pytest.approx(crossing, rel=1e-3)
    assert found_margin == pytest.approx(margin, abs=0.05)


# a crossing between the points of a coarse sweep

@pytest.mark.parametrize("loop, unity", [
    (lambda freq: two_pole_loop(freq, 1000.0, 10.0, 10e3), two_pole_unity(1000.0, 10.0, 10e3)),
    (lambda freq: delayed_pole_loop(freq, 125.0, 100.0, 8e-6), delayed_pole_unity(125.0, 100.0, 8e-6)),
])
def test_crossing_between_sweep_points_is_interpolated(loop, unity):
    crossing, margin = unity
    freq = sweep(5, 0, 5)
    before = np.nonzero(freq < crossing)[0][-1]
    # the crossing lies near the middle of its interval, away from both points
    assert 0.3 < math.log10(crossing / freq[before]) * 5 < 0.7

    # the phase is interpolated on a log axis too, which misses the delay's lag,
    # linear in frequency, by about a degree at five points a decade
    found, found_margin = phase_margin(freq, loop(freq))
    assert found == pytest.approx(crossing, rel=0.02)
    assert found_margin == pytest.approx(margin, abs=1.5)

    # the point before the crossing is off by about 20% and 6 or 7 degrees
    margin_before = 180 + math.degrees(np.angle(loop(freq[before])))
    assert abs(found / crossing - 1) < abs(freq[before] / crossing - 1) / 4
    assert abs(found_margin - margin) < abs(margin_before - margin) / 4


def test_first_fall_through_unity_is_reported():
    # falls through unity near 10 Hz, rises again at 1 kHz on the double zero and
    # falls for good near 100 kHz on the double pole
    def loop(freq):
        s = 1j * np.asarray(freq, dtype=float)
        return 10 * (1 + s / 100) ** 2 / ((1 + s) * (1 + s / 10e3) ** 2)

    freq = sweep(20, -1, 7)
    magnitude = np.abs(loop(freq))
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    assert freq[falls[0]] < 20 and freq[falls[-1]] > 50e3

    found, found_margin = phase_margin(freq, loop(freq))
    assert found < 20
    assert abs(loop(found)) == pytest.approx(1, abs=1e-3)
    assert found_margin == pytest.approx(180 + math.degrees(np.angle(loop(found))), abs=0.05)


def test_positive_feedback_raises():
    freq = sweep(20, 0, 6)
    loop = -two_pole_loop(freq, 1000.0, 10.0, 10e3)
    with pytest.raises(ValueError, match="positive feedback"):
        phase_margin(freq, loop)


@pytest.mark.parametrize("edit, message", [
    (lambda freq, loop: (freq, loop / 2000), "below unity at the first frequency"),
    (lambda freq, loop: (freq[:50], loop[:50]), "never falls through unity"),
    (lambda freq, loop: (freq, np.where(freq == freq[80], np.nan, loop)), "not finite"),
    (lambda freq, loop: (freq[::-1], loop[::-1]), "positive and rise"),
    (lambda freq, loop: (freq, loop[:-1]), "one value a point"),
])
def test_phase_margin_rejects_damaged_loops(edit, message):
    freq = sweep(20, 0, 6)
    with pytest.raises(ValueError, match=message):
        phase_margin(*edit(freq, two_pole_loop(freq, 1000.0, 10.0, 10e3)))
