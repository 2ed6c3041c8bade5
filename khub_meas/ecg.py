"""Synthetic ECG records, their ideal Butterworth reference and the R-peak comparison."""

import math
from dataclasses import dataclass

import numpy as np

from .analysis import time_average
from .spice import OutputError, read_text

# The five waves of a beat, from McSharry, Clifford, Tarassenko and Smith, "A dynamical
# model for generating synthetic electrocardiogram signals", IEEE Transactions on
# Biomedical Engineering, 2003, section "The dynamical model" and its table of
# parameters: angle on the beat phase (rad), amplitude a and width b (rad).
WAVES = {
    "P": (-math.pi / 3, 1.2, 0.25),
    "Q": (-math.pi / 12, -5.0, 0.1),
    "R": (0.0, 30.0, 0.1),
    "S": (math.pi / 12, -7.5, 0.1),
    "T": (math.pi / 2, 0.75, 0.4),
}

# RR spectrum of the same paper's section "Heart rate variability": Mayer waves and
# respiratory sinus arrhythmia, each a Gaussian of the same spread, and their power ratio
LOW_BAND_HZ = 0.1
HIGH_BAND_HZ = 0.25
BAND_SPREAD_HZ = 0.01
LOW_HIGH_RATIO = 0.5

PEAK_LIMIT_V = 0.1
WANDER_BAND_HZ = (0.05, 0.5)


@dataclass
class Record:
    time: np.ndarray
    value: np.ndarray
    beats: np.ndarray


def _series(time, value, what):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError(f"{what}: time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise ValueError(f"{what}: fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError(f"{what}: values must be finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{what}: time must rise strictly")
    return time, value


def beat_shape(phase):
    """Sum of the five Gaussian waves at a beat phase (rad), R at 0, in the paper's units.

    We take each wave in closed form, a b^2 exp(-d^2 / 2 b^2) at a phase distance d, which
    is what the paper's equation for z integrates to at a steady rate, leaving out its
    pull back to the baseline.
    """
    phase = np.asarray(phase, dtype=float)
    total = np.zeros_like(phase)
    for angle, amplitude, width in WAVES.values():
        offset = np.remainder(phase - angle + math.pi, 2 * math.pi) - math.pi
        total += amplitude * width ** 2 * np.exp(-offset ** 2 / (2 * width ** 2))
    return total


def rr_intervals(count, mean_s, variation, rng):
    """count RR intervals (s) with a relative spread of variation and the bimodal spectrum.

    Each band is a few tones drawn around its centre frequency. The tones are read at the
    beat times, so the tachogram follows the beats and not a fixed clock.
    """
    tones = 8
    high_share = 1 / (1 + LOW_HIGH_RATIO)
    frequency = np.concatenate([rng.normal(LOW_BAND_HZ, BAND_SPREAD_HZ, tones),
                                rng.normal(HIGH_BAND_HZ, BAND_SPREAD_HZ, tones)])
    amplitude = np.concatenate([np.full(tones, math.sqrt(2 * (1 - high_share) / tones)),
                                np.full(tones, math.sqrt(2 * high_share / tones))])
    phase = rng.uniform(0, 2 * math.pi, 2 * tones)

    intervals = np.empty(count)
    at = 0.0
    for index in range(count):
        modulation = np.sum(amplitude * np.sin(2 * math.pi * frequency * at + phase))
        intervals[index] = mean_s * (1 + variation * modulation)
        at += intervals[index]
    return intervals


def _band_limited_noise(count, rate_hz, band_hz, rms, rng):
    white = rng.standard_normal(count)
    spectrum = np.fft.rfft(white)
    frequency = np.fft.rfftfreq(count, 1 / rate_hz)
    spectrum[(frequency < band_hz[0]) | (frequency > band_hz[1])] = 0
    noise = np.fft.irfft(spectrum, count)
    return noise * rms / np.sqrt(np.mean(noise ** 2))


def synthetic(duration_s=60.0, rate_hz=2000.0, seed=1, heart_rate_bpm=68.0, rr_variation=0.03,
              r_amplitude_v=0.06, wander_v=0.02, mains_v=0.002, mains_hz=50.0,
              muscle_rms_v=0.5e-3, muscle_band_hz=(20.0, 500.0), peak_limit_v=PEAK_LIMIT_V):
    """A seeded ECG record as the preamplifier hands it to the filter (differential volts).

    Beats of the sum-of-Gaussians shape with R at r_amplitude_v, on RR intervals around
    heart_rate_bpm, plus baseline wander (sines in 0.05 to 0.5 Hz, wander_v at most), mains
    and band-limited muscle noise. A record whose peak would pass peak_limit_v is scaled
    down as a whole to that limit. Returns a Record with the true R-peak times in beats.
    """
    if duration_s <= 0 or rate_hz <= 0 or heart_rate_bpm <= 0:
        raise ValueError("duration, sample rate and heart rate must be positive")
    if not 0 <= rr_variation < 0.5:
        raise ValueError(f"RR variation {rr_variation} lies outside 0 to 0.5")
    rng = np.random.default_rng(seed)
    count = int(round(duration_s * rate_hz)) + 1
    time = np.arange(count) / rate_hz

    # beats from one interval before the record to one after it
    mean_rr = 60.0 / heart_rate_bpm
    intervals = rr_intervals(int(duration_s / mean_rr * 1.5) + 4, mean_rr, rr_variation, rng)
    first = -rng.uniform(0.2, 0.8) * mean_rr
    peaks = first + np.concatenate(([0.0], np.cumsum(intervals)))
    if np.min(intervals) < 0.5 * mean_rr or peaks[-1] <= time[-1]:
        raise ValueError(f"RR variation {rr_variation} leaves the intervals unfit for a record")
    beat = np.searchsorted(peaks, time, side="right") - 1
    phase = 2 * math.pi * (time - peaks[beat]) / (peaks[beat + 1] - peaks[beat])
    ecg = beat_shape(phase) * r_amplitude_v / beat_shape(0.0)

    # baseline wander, its tones' amplitudes add up to wander_v
    tones = 3
    weights = rng.dirichlet(np.ones(tones))
    wander_hz = rng.uniform(*WANDER_BAND_HZ, tones)
    wander_phase = rng.uniform(0, 2 * math.pi, tones)
    wander = sum(wander_v * weight * np.sin(2 * math.pi * frequency * time + offset)
                 for weight, frequency, offset in zip(weights, wander_hz, wander_phase))

    mains = mains_v * np.sin(2 * math.pi * mains_hz * time + rng.uniform(0, 2 * math.pi))
    muscle = _band_limited_noise(count, rate_hz, muscle_band_hz, muscle_rms_v, rng)

    value = ecg + wander + mains + muscle
    peak = np.max(np.abs(value))
    if peak > peak_limit_v:
        # the clip only removes the rounding of the scale factor
        value = np.clip(value * (peak_limit_v / peak), -peak_limit_v, peak_limit_v)
    beats = peaks[(peaks >= time[0]) & (peaks <= time[-1])]
    return Record(time=time, value=value, beats=beats)


def write_record(path, time, value):
    """Write a record as "time value" lines, as ngspice's filesource reads them."""
    time, value = _series(time, value, str(path))
    np.savetxt(path, np.column_stack((time, value)), fmt="%.12g")


def read_record(path):
    """Read a record written by write_record, as (time, value) arrays."""
    text = read_text(path)
    if not text.strip():
        raise OutputError(f"{path}: empty record")
    if not text.endswith("\n"):
        raise OutputError(f"{path}: truncated (last line has no end of line)")
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise OutputError(f"{path}: line {number} has {len(fields)} fields, not time and value")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise OutputError(
                f"{path}: line {number} '{line.strip()}' is not two numbers") from None
        rows.append(row)
    table = np.array(rows)
    try:
        return _series(table[:, 0], table[:, 1], str(path))
    except (ValueError, IndexError) as error:
        raise OutputError(str(error)) from None


def _phi1(x):
    return np.expm1(x) / x


def _phi2(x):
    # (e^x - 1 - x) / x^2, by its series where the difference cancels
    small = np.abs(x) < 0.05
    result = np.empty_like(x)
    big = ~small
    result[big] = (np.expm1(x[big]) - x[big]) / x[big] ** 2
    term = np.full(np.count_nonzero(small), 0.5, dtype=complex)
    total = term.copy()
    for order in range(3, 10):
        term = term * x[small] / order
        total += term
    result[small] = total
    return result


def _recurrence(factor, drive, start, decay_limit=300.0):
    """z[0] = start, z[k+1] = factor[k] z[k] + drive[k], for a decaying factor.

    Within a chunk z[k] is the running product P[k] times the sum of drive / P. Chunks end
    before P falls below exp(-decay_limit), to keep 1/P inside the float range.
    """
    state = np.empty(factor.size + 1, dtype=complex)
    state[0] = start
    with np.errstate(divide="ignore"):
        decay = -np.cumsum(np.log(np.abs(factor)))
    begin = 0
    while begin < factor.size:
        base = decay[begin - 1] if begin else 0.0
        end = int(np.searchsorted(decay, base + decay_limit, side="right"))
        if end <= begin:
            state[begin + 1] = factor[begin] * state[begin] + drive[begin]
            begin += 1
            continue
        product = np.cumprod(factor[begin:end])
        state[begin + 1:end + 1] = product * (state[begin] + np.cumsum(drive[begin:end] / product))
        begin = end
    return state


def butterworth(time, value, cutoff_hz, gain, at):
    """Second-order Butterworth low-pass response to a piecewise-linear input, exactly.

    time and value are the input's corners, joined by straight lines. The filter starts at
    its dc state for the first value, as the simulator's operating point does. Returns
    the output at the times in at, which must lie inside the input's time span.
    """
    time, value = _series(time, value, "input")
    at = np.asarray(at, dtype=float)
    if cutoff_hz <= 0 or not math.isfinite(cutoff_hz) or not math.isfinite(gain):
        raise ValueError(
            f"cutoff {cutoff_hz} Hz and gain {gain} must be finite, the cutoff positive")
    if at.ndim != 1 or at.size == 0 or not np.all(np.isfinite(at)):
        raise ValueError("output times must be a finite one-dimensional array")
    slack = 1e-12 * (time[-1] - time[0])
    if at.min() < time[0] - slack or at.max() > time[-1] + slack:
        raise ValueError(f"output times {at.min():.6g} to {at.max():.6g} s leave the input's "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")
    at = np.clip(at, time[0], time[-1])

    # y'' + sqrt(2) w0 y' + w0^2 y = gain w0^2 u, taken apart into its two modes
    w0 = 2 * math.pi * cutoff_hz
    system = np.array([[0.0, 1.0], [-w0 ** 2, -math.sqrt(2) * w0]])
    poles, vectors = np.linalg.eig(system)
    modal_input = np.linalg.solve(vectors, np.array([0.0, gain * w0 ** 2]))
    modal_start = np.linalg.solve(vectors, np.array([gain * value[0], 0.0]))
    modal_output = vectors[0, :]

    # The input is straight between any two of these points, so each step is exact.
    points = np.union1d(time, at)
    level = np.interp(points, time, value)
    step = np.diff(points)
    slope = np.diff(level) / step

    output = np.zeros(points.size)
    for pole, drive_gain, start, weight in zip(poles, modal_input, modal_start, modal_output):
        x = pole * step
        drive = drive_gain * (step * _phi1(x) * level[:-1] + step ** 2 * _phi2(x) * slope)
        output += (weight * _recurrence(np.exp(x), drive, start)).real
    return output[np.searchsorted(points, at)]


def _moving_average(signal, width):
    width = max(1, int(round(width)) // 2 * 2 + 1)
    padded = np.pad(signal, width // 2, mode="edge")
    total = np.cumsum(np.concatenate(([0.0], padded)))
    return (total[width:] - total[:-width]) / width


def r_peaks(time, signal, grid_hz=2000.0, refractory_s=0.25, search_s=0.03, baseline_s=0.5):
    """R peaks of an ECG record, as arrays of times (s) and heights above the local baseline.

    The difference of a 20 ms and a 200 ms moving average finds the QRS complexes above
    half their typical height. Each peak time is the vertex of a parabola through the
    three samples around the signal's maximum near the complex, so records of any sampling
    give comparable times. The baseline is the median over baseline_s either side.
    """
    time, signal = _series(time, signal, "ECG record")
    grid = np.arange(time[0], time[-1], 1 / grid_hz)
    uniform = np.interp(grid, time, signal)
    band = _moving_average(uniform, 0.02 * grid_hz) - _moving_average(uniform, 0.2 * grid_hz)

    # typical QRS height from the largest band value in each 2 s window
    window = int(2 * grid_hz)
    if grid.size >= window:
        level = np.median(band[:grid.size // window * window].reshape(-1, window).max(axis=1))
    else:
        level = band.max()
    if level <= 0:
        raise ValueError("record holds no QRS complex")

    rising = (band[1:-1] > band[:-2]) & (band[1:-1] >= band[2:]) & (band[1:-1] > 0.5 * level)
    candidates = np.nonzero(rising)[0] + 1
    chosen = []
    for index in candidates[np.argsort(band[candidates])[::-1]]:
        if all(abs(grid[index] - grid[other]) > refractory_s for other in chosen):
            chosen.append(index)

    times, heights = [], []
    for index in sorted(chosen):
        centre = grid[index]
        first, last = np.searchsorted(time, [centre - search_s, centre + search_s])
        if first == 0 or last >= time.size:
            continue
        top = first + int(np.argmax(signal[first:last]))
        around = slice(top - 1, top + 2)
        a, b, c = np.polyfit(time[around] - time[top], signal[around], 2)
        if a < 0:
            shift = float(np.clip(-b / (2 * a), time[top - 1] - time[top],
                                  time[top + 1] - time[top]))
            peak = c + shift * (b + a * shift)
        else:
            shift, peak = 0.0, signal[top]
        near = (grid >= centre - baseline_s) & (grid <= centre + baseline_s)
        times.append(time[top] + shift)
        heights.append(peak - float(np.median(uniform[near])))
    if not times:
        raise ValueError("no R peak found in the record")
    return np.array(times), np.array(heights)


def _match(reference, other, tolerance_s):
    """Index pairs of the nearest peaks within tolerance_s, and the count left unmatched."""
    pairs = []
    for index, at in enumerate(reference):
        nearest = int(np.argmin(np.abs(other - at)))
        if abs(other[nearest] - at) <= tolerance_s:
            pairs.append((index, nearest))
    used = {nearest for _, nearest in pairs}
    return pairs, (reference.size - len(pairs)) + (other.size - len(used))


def compare(record_time, record_value, time, output, cutoff_hz, gain, tolerance_s=0.05):
    """Figures of a filter output against the ideal Butterworth of the same record.

    The reference has cutoff_hz and gain and sees the record's own corners. The rms error
    is time-weighted over the whole output. R-peak amplitude errors are in % of the
    reference's heights, and delays are output minus input and output minus reference.
    """
    time, output = _series(time, output, "output")
    record_time, record_value = _series(record_time, record_value, "record")
    reference = butterworth(record_time, record_value, cutoff_hz, gain, time)
    error = output - reference
    rms = math.sqrt(time_average(time, error ** 2, time[0], time[-1]))

    input_times, _ = r_peaks(record_time, record_value)
    reference_times, reference_heights = r_peaks(time, reference)
    output_times, output_heights = r_peaks(time, output)

    to_reference, unmatched = _match(reference_times, output_times, tolerance_s)
    to_input, _ = _match(input_times, output_times, tolerance_s)
    if not to_reference or not to_input:
        raise ValueError("no R peak of the output lies near one of the reference or the input")

    amplitude_error = np.array([100 * (output_heights[out] / reference_heights[ref] - 1)
                                for ref, out in to_reference])
    worst = amplitude_error[np.argmax(np.abs(amplitude_error))]
    return {
        "beats": len(to_reference),
        "unmatched_beats": unmatched,
        "rms_error_uv": rms * 1e6,
        "r_amplitude_error_mean_pct": float(np.mean(amplitude_error)),
        "r_amplitude_error_worst_pct": float(worst),
        "r_delay_ms": 1e3 * float(np.mean([output_times[out] - input_times[inp]
                                           for inp, out in to_input])),
        "r_delay_ref_ms": 1e3 * float(np.mean([output_times[out] - reference_times[ref]
                                               for ref, out in to_reference])),
    }
