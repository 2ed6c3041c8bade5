"""Figures of merit from frequency responses, transient records and corners."""

import math

import numpy as np


def _log_interp(freq, values, at):
    # np.interp holds the end values outside the sweep and misreads a sweep
    # that does not rise, so both are rejected here.
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2 or not np.all(np.diff(freq) > 0):
        raise ValueError("sweep frequencies do not rise strictly")
    if not math.isfinite(at) or at < freq[0] or at > freq[-1]:
        raise ValueError(f"{at} Hz lies outside the sweep {freq[0]} to {freq[-1]} Hz")
    return float(np.interp(math.log10(at), np.log10(freq), values))


def gain_at(freq, gain_db, at):
    """Gain in dB at one frequency, interpolated on a log frequency axis."""
    return _log_interp(freq, np.asarray(gain_db, dtype=float), at)


def cutoff(freq, gain_db, reference_hz=10.0, drop_db=3.0):
    """First frequency above reference_hz where the gain falls drop_db below its value there.

    The level is relative to the record's own gain at reference_hz, so a
    filter with a passband loss still gives its true corner.
    """
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    target = gain_at(freq, gain_db, reference_hz) - drop_db

    above = np.nonzero(freq > reference_hz)[0]
    below_target = above[gain_db[above] < target]
    if below_target.size == 0:
        raise ValueError(f"gain never falls {drop_db} dB below its {reference_hz} Hz value")
    index = below_target[0]

    # the point before the crossing may be the reference itself
    low_f = reference_hz if index == above[0] else freq[index - 1]
    low_gain = target + drop_db if index == above[0] else gain_db[index - 1]
    high_f, high_gain = freq[index], gain_db[index]
    low_u, high_u = math.log10(low_f), math.log10(high_f)
    crossing = low_u + (low_gain - target) / (low_gain - high_gain) * (high_u - low_u)

    # A straight line between two points of a 50 per decade sweep misplaces the
    # corner by about 0.03%, so refine it on a parabola through three points.
    if index > above[0] and index + 1 < freq.size:
        points = slice(index - 1, index + 2)
        a, b, c = np.polyfit(np.log10(freq[points]), gain_db[points], 2)
        roots = np.roots([a, b, c - target])
        roots = roots[np.isreal(roots)].real
        roots = roots[(roots >= low_u) & (roots <= high_u)]
        if roots.size == 1:
            crossing = roots[0]
    return float(10 ** crossing)


def _uniform_step(time):
    time = np.asarray(time, dtype=float)
    if time.size < 4:
        raise ValueError("record has fewer than four samples")
    steps = np.diff(time)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise ValueError("record is not uniformly sampled (linearize it first)")
    return step


def last_whole_periods(time, signals, frequency, periods=None):
    """Cut the last whole periods of frequency from a uniform record.

    Returns the time axis and the signals without the closing sample, which
    belongs to the next period. With periods=None every whole period is kept.
    """
    time = np.asarray(time, dtype=float)
    step = _uniform_step(time)
    period = 1.0 / frequency
    available = int(math.floor((time[-1] - time[0]) / period + 1e-6))
    if available < 1:
        raise ValueError(
            f"record of {time[-1] - time[0]:.6g} s holds no whole period of {frequency} Hz")
    if periods is None:
        periods = available
    if periods > available:
        raise ValueError(f"record holds {available} whole periods, {periods} wanted")

    start = time[-1] - periods * period
    first = int(round((start - time[0]) / step))
    if abs(time[first] - start) > 1e-3 * step:
        raise ValueError(f"a period of {frequency} Hz is not a whole number of samples")
    cut = slice(first, time.size - 1)
    return time[cut], [np.asarray(signal, dtype=float)[cut] for signal in signals]


def _phasor(time, signal, frequency):
    step = _uniform_step(time)
    cycles = len(time) * step * frequency
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise ValueError(f"record is {cycles:.4f} periods of {frequency} Hz, not a whole number")
    if frequency >= 0.5 / step:
        raise ValueError(f"{frequency} Hz lies above the Nyquist frequency of the record")
    rotation = np.exp(-2j * math.pi * frequency * (np.asarray(time) - time[0]))
    return 2.0 * np.mean(np.asarray(signal, dtype=float) * rotation)


def tone_amplitude(time, signal, frequency):
    """Peak amplitude of one tone in a uniform record of whole periods."""
    return float(abs(_phasor(time, signal, frequency)))


def settled_tone(time, signal, frequency, tolerance):
    """Peak amplitude of one tone over the last whole period, and its change from the period before.

    The change is the magnitude of the difference of the two periods' phasors,
    in the signal's unit. A change above tolerance means that a start-up
    transient is still in the record, and raises ValueError.
    """
    time, (signal,) = last_whole_periods(time, [signal], frequency, periods=2)
    if not np.all(np.isfinite(signal)):
        raise ValueError("record holds a value that is not finite")
    half = time.size // 2
    earlier = _phasor(time[:half], signal[:half], frequency)
    last = _phasor(time[half:], signal[half:], frequency)
    change = float(abs(last - earlier))
    if not change <= tolerance:
        raise ValueError(
            f"{frequency} Hz tone changes by {change:.4g} between the last two periods, "
            f"more than {tolerance:.4g}: the record has not settled")
    return float(abs(last)), change


def periodic_fit(time, signal, frequency, count=5):
    """Offset and harmonics 1 to count of frequency, fitted on a uniform record of whole periods.

    Returns the fitted waveform as a function of time, which repeats it outside the record.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise ValueError(f"record has {time.size} times and {signal.size} values")
    if not np.all(np.isfinite(signal)):
        raise ValueError("record holds a value that is not finite")
    phasors = [_phasor(time, signal, order * frequency) for order in range(1, count + 1)]
    offset = float(np.mean(signal))
    origin = time[0]

    def waveform(at):
        turn = 2j * math.pi * frequency * (np.asarray(at, dtype=float) - origin)
        return offset + sum(np.real(phasor * np.exp(order * turn))
                            for order, phasor in enumerate(phasors, start=1))

    return waveform


def step_departure(time, signal, frequency, step_at, stop, band, tolerance, count=5):
    """Largest departure of a periodic signal from its settled waveform after a step.

    The settled waveform is fitted with periodic_fit on the last two whole periods
    before stop. Fitted on each of those periods alone, it must not move by more than
    tolerance at any sample, and the departure must be back within band before the
    two periods begin. Returns the peak departure, the time from step_at after which
    it stays within band, and the change between the two periods' fits.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise ValueError(f"record has {time.size} times and {signal.size} values")
    step = _uniform_step(time)
    samples = int(round(1.0 / (frequency * step)))
    if samples < 4 or abs(samples * step * frequency - 1) > 1e-3:
        raise ValueError(f"a period of {frequency} Hz is not a whole number of samples")
    end = int(np.searchsorted(time, stop))
    first = end - 2 * samples
    if first < 0 or time[first] < step_at:
        raise ValueError(
            f"two periods of {frequency} Hz do not fit between the step at {step_at:.6g} s and {stop:.6g} s")

    middle = first + samples
    earlier = periodic_fit(time[first:middle], signal[first:middle], frequency, count)
    later = periodic_fit(time[middle:end], signal[middle:end], frequency, count)
    change = float(np.max(np.abs(earlier(time[middle:end]) - later(time[middle:end]))))
    if not change <= tolerance:
        raise ValueError(
            f"the waveform changes by {change:.4g} between the last two periods before {stop:.6g} s, "
            f"more than {tolerance:.4g}: it has not settled")
    settled = periodic_fit(time[first:end], signal[first:end], frequency, count)

    after = slice(int(np.searchsorted(time, step_at)), end)
    departure = signal[after] - settled(time[after])
    settle = settling_time(time[after], departure, 0.0, band, start=step_at)
    if step_at + settle > time[first]:
        raise ValueError(
            f"the departure is still above {band:.4g} at {step_at + settle:.6g} s, "
            f"inside the fitted periods from {time[first]:.6g} s")
    return {"peak": float(np.max(np.abs(departure))), "settle": settle, "change": change}


def harmonics(time, signal, fundamental, count=10):
    """THD and the second and third harmonics, in dB below the fundamental.

    The record must be uniform and hold whole periods of the fundamental.
    THD sums harmonics 2 to count that lie below the Nyquist frequency.
    """
    step = float(np.median(np.diff(time)))
    orders = [order for order in range(1, count + 1) if order * fundamental < 0.5 / step]
    if len(orders) < 3:
        raise ValueError("record is too coarse for the third harmonic")
    amplitudes = {order: tone_amplitude(time, signal, order * fundamental) for order in orders}
    base = amplitudes[1]
    if base <= 0:
        raise ValueError("no fundamental in the record")
    distortion = math.sqrt(sum(amplitudes[order] ** 2 for order in orders[1:]))
    return {
        "fundamental": base,
        "thd_db": 20 * math.log10(distortion / base),
        "hd2_db": 20 * math.log10(amplitudes[2] / base),
        "hd3_db": 20 * math.log10(amplitudes[3] / base),
    }


def integrated_noise(freq, density, low_hz, high_hz):
    """RMS value of a noise density (per root hertz) integrated from low_hz to high_hz.

    Each interval is taken as a power law, as ngspice does for its own totals,
    so white and 1/f parts are integrated exactly on a coarse log sweep.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size == 0 or density.size == 0:
        raise ValueError("noise record is empty")
    if freq.shape != density.shape:
        raise ValueError(f"noise record has {freq.size} frequencies and {density.size} densities")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("noise record holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("noise record frequencies do not rise strictly")
    power = density ** 2
    tolerance = 1e-6
    if freq[0] > low_hz * (1 + tolerance) or freq[-1] < high_hz * (1 - tolerance):
        raise ValueError(f"sweep {freq[0]} to {freq[-1]} Hz does not cover {low_hz} to {high_hz} Hz")
    if np.any(power <= 0):
        raise ValueError("noise density must be positive")
    inside = (freq >= low_hz * (1 - tolerance)) & (freq <= high_hz * (1 + tolerance))
    freq, power = freq[inside], power[inside]
    if freq.size < 2 or freq[0] > low_hz * (1 + tolerance) or freq[-1] < high_hz * (1 - tolerance):
        raise ValueError(f"sweep has no points at {low_hz} and {high_hz} Hz")

    total = 0.0
    for f1, f2, p1, p2 in zip(freq[:-1], freq[1:], power[:-1], power[1:]):
        ratio = f2 / f1
        exponent = math.log(p2 / p1) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(ratio)
        else:
            total += p1 * f1 / (exponent + 1) * (ratio ** (exponent + 1) - 1)
    return math.sqrt(total)


def settling_time(time, signal, target, band, start=0.0):
    """Time after start from which the signal stays within target +- band to the end.

    Raises ValueError when the last sample is still outside the band.
    """
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(signal, dtype=float) - target)
    after = time >= start
    if not np.any(after):
        raise ValueError(f"record ends before {start} s")
    if error[-1] > band:
        raise ValueError(
            f"signal ends {error[-1]:.4g} away from {target}, outside the band of {band}")
    outside = np.nonzero(after & (error > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def step_ringing(time, signal, step_at, floor=2e-3):
    """Overshoot, ringing frequency and damping ratio of a step response.

    The response is scaled between its mean before step_at and the mean of
    the last tenth of the record. Each half period between two crossings of
    the final value gives one extremum. The first one is left out of the
    damping fit, because a disturbance injected inside the loop adds a zero
    that raises the first peak but not the later decay. Extrema smaller than
    floor (of the step) end the fit. ring_hz and zeta are None when fewer
    than three extrema remain, which happens for a damping ratio above about 0.5.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = time < step_at
    tail = time >= time[-1] - 0.1 * (time[-1] - step_at)
    if np.count_nonzero(before) < 2 or np.count_nonzero(tail) < 2 or time[-1] <= step_at:
        raise ValueError(f"record needs samples before and well after the step at {step_at} s")
    initial = float(np.mean(signal[before]))
    final = float(np.mean(signal[tail]))
    step = final - initial
    if step == 0:
        raise ValueError("the response has no step")

    after = ~before
    times = time[after]
    error = (signal[after] - initial) / step - 1
    crossings = np.nonzero(np.sign(error[1:]) != np.sign(error[:-1]))[0] + 1
    extrema = []
    for first, last in zip(crossings[:-1], crossings[1:]):
        index = first + int(np.argmax(np.abs(error[first:last])))
        if extrema and abs(error[index]) < floor:
            break
        extrema.append((times[index], error[index]))

    overshoot = 100 * max(float(np.max(error)), 0.0)
    result = {"step": step, "overshoot_pct": overshoot, "ring_hz": None, "zeta": None}
    later = extrema[1:]
    if len(later) < 3:
        return result
    half_periods = np.diff([at for at, _ in later])
    ring_hz = 1 / (2 * float(np.mean(half_periods)))
    slope = np.polyfit(np.arange(len(later)), np.log([abs(value) for _, value in later]), 1)[0]
    decrement = -float(slope)
    if decrement <= 0:
        raise ValueError("the ringing grows: the loop is unstable")
    result["ring_hz"] = ring_hz
    result["zeta"] = decrement / math.sqrt(math.pi ** 2 + decrement ** 2)
    return result


def second_order_margin(zeta, ring_hz):
    """Phase margin (deg) and unity-gain frequency of the two-pole loop that rings so.

    The loop is wn^2 / (s (s + 2 zeta wn)), whose closed-loop poles ring at
    wn sqrt(1 - zeta^2).
    """
    if not 0 < zeta < 1:
        raise ValueError(f"damping ratio {zeta} does not ring")
    natural_hz = ring_hz / math.sqrt(1 - zeta ** 2)
    crossover = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    margin = math.degrees(math.atan(2 * zeta / crossover))
    return margin, natural_hz * crossover


def time_average(time, signal, start, stop):
    """Average of a non-uniform record over start to stop, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start} to {stop} s is not inside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (stop - start))


def worst_case(values, bound):
    """The corner whose value is worst for a bound, as (corner, value).

    A "min" bound is worst at the smallest value and a "max" bound at the
    largest. values maps corner names to figures.
    """
    if bound not in ("min", "max"):
        raise ValueError(f"bound must be 'min' or 'max', not {bound!r}")
    if not values:
        raise ValueError("no corners to compare")
    worst = None
    for corner, value in values.items():
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"corner {corner} has no finite value ({value})")
        if worst is None:
            worst = (corner, value)
        elif (bound == "min" and value < worst[1]) or (bound == "max" and value > worst[1]):
            worst = (corner, value)
    return worst


def static_harmonics(sweep, response, amplitude, count=10, points=4096):
    """Harmonics of a DC transfer curve driven by a sine of the given peak amplitude.

    The curve is read on one period of the sine by linear interpolation, so the
    sweep must rise and reach the amplitude on both sides. Returns the same
    figures as harmonics.
    """
    sweep = np.asarray(sweep, dtype=float)
    response = np.asarray(response, dtype=float)
    if sweep.size < 4 or sweep.shape != response.shape:
        raise ValueError("transfer curve needs at least four points and one response a point")
    if not np.all(np.isfinite(sweep)) or not np.all(np.isfinite(response)):
        raise ValueError("transfer curve holds a value that is not finite")
    if np.any(np.diff(sweep) <= 0):
        raise ValueError("sweep does not rise")
    if not (sweep[0] <= -amplitude and amplitude <= sweep[-1]):
        raise ValueError(f"sweep {sweep[0]} to {sweep[-1]} does not reach +-{amplitude}")
    phase = np.arange(points) / points
    drive = amplitude * np.sin(2 * math.pi * phase)
    return harmonics(phase, np.interp(drive, sweep, response), 1.0, count)


def phase_margin(freq, loop):
    """Unity-gain frequency and phase margin in degrees of a complex loop gain.

    The loop gain is T in the sense 1 + T, so a loop with no phase shift has
    180 degrees of margin. The crossing is the first fall through unity,
    interpolated on a log axis, and the phase is unwrapped from the first point.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.size < 3 or freq.shape != loop.shape:
        raise ValueError("loop record needs at least three points and one value a point")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive and rise")
    if not np.all(np.isfinite(loop)):
        raise ValueError("loop gain holds a value that is not finite")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below unity at the first frequency")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falls.size == 0:
        raise ValueError("loop gain never falls through unity")
    index = falls[0]
    low, high = math.log10(magnitude[index]), math.log10(magnitude[index + 1])
    share = low / (low - high)
    crossing = 10 ** (math.log10(freq[index])
                      + share * (math.log10(freq[index + 1]) - math.log10(freq[index])))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise ValueError(f"loop phase starts at {phase[0]:.1f} degrees, not near 0 (positive feedback)")
    at = phase[index] + share * (phase[index + 1] - phase[index])
    return crossing, float(180.0 + at)
