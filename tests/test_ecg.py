import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from khub_meas import OutputError
from khub_meas import ecg

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def step_response(t, cutoff_hz, gain):
    w0 = 2 * math.pi * cutoff_hz
    zeta = 1 / math.sqrt(2)
    damped = w0 * math.sqrt(1 - zeta ** 2)
    t = np.maximum(t, 0.0)
    ringing = np.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t)
    return gain * (1 - np.exp(-zeta * w0 * t) * ringing)


@pytest.fixture(scope="module")
def clean():
    return ecg.synthetic(duration_s=20.0, seed=3, wander_v=0.0, mains_v=0.0, muscle_rms_v=0.0)


@pytest.fixture(scope="module")
def noisy():
    return ecg.synthetic(duration_s=20.0, seed=5)


# reference filter

def test_reference_step_between_corners():
    # a 1 ps edge stands in for the step; the output times fall between the input's corners
    corners = np.array([0.0, 1e-3, 1e-3 + 1e-12, 0.03])
    level = np.array([0.2, 0.2, -0.8, -0.8])
    at = np.arange(0, 0.03, 1 / 7000) + 1 / 21000
    at = at[at <= 0.03]
    result = ecg.butterworth(corners, level, 250.0, 0.9, at)
    expected = 0.9 * 0.2 - step_response(at - 1e-3, 250.0, 0.9)
    assert np.max(np.abs(result - expected)) < 1e-8


def test_reference_sine_gain_and_phase():
    frequency, cutoff_hz = 100.0, 250.0
    time = np.arange(0, 0.2 + 1e-12, 1e-5)
    value = 0.05 * np.sin(2 * math.pi * frequency * time)
    result = ecg.butterworth(time, value, cutoff_hz, 2.0, time)

    # fit the last 10 periods, well after the start-up
    last = time >= 0.1
    basis = np.column_stack((np.sin(2 * math.pi * frequency * time[last]),
                             np.cos(2 * math.pi * frequency * time[last])))
    (in_phase, quadrature), *_ = np.linalg.lstsq(basis, result[last], rcond=None)
    response = 2.0 / (1 - (frequency / cutoff_hz) ** 2 + 1j * math.sqrt(2) * frequency / cutoff_hz)
    assert math.hypot(in_phase, quadrature) == pytest.approx(0.05 * abs(response), rel=1e-4)
    assert math.atan2(quadrature, in_phase) == pytest.approx(np.angle(response), abs=1e-4)


def test_reference_starts_settled():
    time = np.array([0.0, 0.01])
    result = ecg.butterworth(time, [0.03, 0.03], 250.0, 0.8, np.linspace(0, 0.01, 11))
    assert np.allclose(result, 0.024, atol=1e-12)


def test_reference_refuses_times_outside_the_input():
    with pytest.raises(ValueError, match="leave the input"):
        ecg.butterworth([0.0, 1.0], [0.0, 1.0], 250.0, 1.0, [0.5, 1.5])


# generator

def test_generator_is_seeded():
    first = ecg.synthetic(duration_s=5.0, seed=11)
    again = ecg.synthetic(duration_s=5.0, seed=11)
    other = ecg.synthetic(duration_s=5.0, seed=12)
    assert np.array_equal(first.value, again.value)
    assert np.array_equal(first.beats, again.beats)
    assert not np.allclose(first.value, other.value)


def test_generator_stays_within_100_mv():
    for seed in range(4):
        record = ecg.synthetic(duration_s=20.0, seed=seed)
        assert np.max(np.abs(record.value)) <= ecg.PEAK_LIMIT_V
        assert np.max(np.abs(record.value)) > 0.05

    for amplitude in (0.12, 0.3):
        loud = ecg.synthetic(duration_s=5.0, seed=1, r_amplitude_v=amplitude)
        assert np.max(np.abs(loud.value)) == pytest.approx(ecg.PEAK_LIMIT_V, rel=1e-12)
        assert np.max(np.abs(loud.value)) <= ecg.PEAK_LIMIT_V


def test_generator_r_wave_dominates(clean):
    top = clean.time[np.argmax(clean.value)]
    assert np.min(np.abs(clean.beats - top)) < 2e-3
    assert np.max(clean.value) == pytest.approx(0.06, rel=0.02)
    assert np.max(clean.value) > 3 * np.max(np.abs(np.min(clean.value)))


def test_generator_heart_rate():
    record = ecg.synthetic(duration_s=60.0, seed=2, heart_rate_bpm=72.0, rr_variation=0.04)
    intervals = np.diff(record.beats)
    assert 60 / np.mean(intervals) == pytest.approx(72.0, rel=0.03)
    assert np.std(intervals) / np.mean(intervals) == pytest.approx(0.04, rel=0.5)
    assert record.time[1] - record.time[0] == pytest.approx(0.5e-3)
    assert record.time[-1] == pytest.approx(60.0)


# R peaks and the comparison

def test_r_peaks_land_on_the_beats(clean):
    times, heights = ecg.r_peaks(clean.time, clean.value)
    assert times.size == clean.beats.size
    assert np.max(np.abs(times - clean.beats)) < 0.2e-3
    assert np.all(np.abs(heights / 0.06 - 1) < 0.06)


def test_r_peak_heights_ignore_an_offset(clean):
    _, heights = ecg.r_peaks(clean.time, clean.value)
    _, shifted = ecg.r_peaks(clean.time, clean.value + 0.02)
    assert np.allclose(shifted, heights, atol=1e-12)


def test_ideal_output_has_no_error_and_the_group_delay(clean):
    time = np.sort(np.concatenate((clean.time, clean.time[:-1] + 0.17e-3)))
    reference = ecg.butterworth(clean.time, clean.value, 250.0, 1.0, time)
    figures = ecg.compare(clean.time, clean.value, time, reference, 250.0, 1.0)
    assert figures["rms_error_uv"] < 1e-6
    assert figures["r_amplitude_error_worst_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["r_delay_ref_ms"] == pytest.approx(0.0, abs=1e-9)
    assert figures["beats"] == clean.beats.size
    assert figures["unmatched_beats"] == 0

    # a second-order Butterworth delays slow content by sqrt(2)/w0, 0.90 ms at 250 Hz
    group_delay_ms = math.sqrt(2) / (2 * math.pi * 250.0) * 1e3
    assert figures["r_delay_ms"] == pytest.approx(group_delay_ms, abs=0.05)


def test_gain_error_shows_in_amplitude_and_rms(noisy):
    time = noisy.time
    reference = ecg.butterworth(noisy.time, noisy.value, 250.0, 0.95, time)
    figures = ecg.compare(noisy.time, noisy.value, time, 1.04 * reference, 250.0, 0.95)
    assert figures["r_amplitude_error_mean_pct"] == pytest.approx(4.0, abs=1e-6)
    assert figures["r_amplitude_error_worst_pct"] == pytest.approx(4.0, abs=1e-6)
    power = np.sum(0.5 * (reference[1:] ** 2 + reference[:-1] ** 2) * np.diff(time))
    expected_rms = 0.04 * math.sqrt(power / (time[-1] - time[0]))
    assert figures["rms_error_uv"] == pytest.approx(expected_rms * 1e6, rel=1e-6)


def test_worst_amplitude_error_keeps_its_sign(noisy):
    reference = ecg.butterworth(noisy.time, noisy.value, 250.0, 1.0, noisy.time)
    figures = ecg.compare(noisy.time, noisy.value, noisy.time, 0.97 * reference, 250.0, 1.0)
    assert figures["r_amplitude_error_worst_pct"] == pytest.approx(-3.0, abs=1e-6)


def test_delayed_record_gives_its_delay(noisy):
    time = np.sort(np.concatenate((noisy.time, noisy.time[:-1] + 0.3e-3)))
    delayed = np.interp(time - 3.7e-3, noisy.time, noisy.value)
    figures = ecg.compare(noisy.time, noisy.value, time, delayed, 250.0, 1.0)
    assert figures["r_delay_ms"] == pytest.approx(3.7, abs=0.05)


def test_one_sample_late_output_is_seen(noisy):
    step = noisy.time[1] - noisy.time[0]
    time = noisy.time[noisy.time >= step]
    late = ecg.butterworth(noisy.time, noisy.value, 250.0, 1.0, time - step)
    figures = ecg.compare(noisy.time, noisy.value, time, late, 250.0, 1.0)
    assert figures["r_delay_ref_ms"] == pytest.approx(step * 1e3, abs=0.02)
    assert figures["r_delay_ms"] == pytest.approx(step * 1e3 + 0.90, abs=0.1)


def test_inverted_output_is_far_off(noisy):
    # the inverted S waves pass for R peaks, late and small
    reference = ecg.butterworth(noisy.time, noisy.value, 250.0, 1.0, noisy.time)
    figures = ecg.compare(noisy.time, noisy.value, noisy.time, -reference, 250.0, 1.0)
    rms = math.sqrt(np.mean(reference ** 2))
    assert figures["rms_error_uv"] == pytest.approx(2 * rms * 1e6, rel=0.01)
    assert figures["r_amplitude_error_mean_pct"] < -50
    assert figures["r_delay_ref_ms"] > 20


# record files

def test_record_round_trip(tmp_path, noisy):
    path = tmp_path / "record.txt"
    ecg.write_record(path, noisy.time, noisy.value)
    time, value = ecg.read_record(path)
    assert np.array_equal(time, noisy.time)
    assert np.max(np.abs(value - noisy.value)) < 1e-13


def test_record_case_reads():
    time, value = ecg.read_record(CASES / "ecg_record.txt")
    assert list(time) == [0.0, 0.0005, 0.001, 0.0015]
    assert value[2] == 0.0035


@pytest.mark.parametrize("name, message", [
    ("ecg_record_missing.txt", "no such file"),
    ("ecg_record_empty.txt", "empty record"),
    ("ecg_record_garbled.txt", "line 3"),
    ("ecg_record_truncated.txt", "no end of line"),
    ("ecg_record_time_repeats.txt", "rise strictly"),
])
def test_bad_record_fails(name, message):
    with pytest.raises(OutputError, match=message):
        ecg.read_record(CASES / name)


# the bench stops before simulating when signoff did not start it

def test_bench_needs_the_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    environment.pop("SIGNOFF_NETLIST", None)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ecg.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr
    assert not (tmp_path / "ecg.sp").exists()


# beat shape

# angle (rad), amplitude and width of P, Q, R, S and T, as McSharry et al. tabulate them
PAPER_WAVES = [
    (-math.pi / 3, 1.2, 0.25),
    (-math.pi / 12, -5.0, 0.1),
    (0.0, 30.0, 0.1),
    (math.pi / 12, -7.5, 0.1),
    (math.pi / 2, 0.75, 0.4),
]


def closed_form(phase):
    total = 0.0
    for angle, amplitude, width in PAPER_WAVES:
        distance = min((phase - angle + 2 * math.pi * turn for turn in range(-2, 3)), key=abs)
        total += amplitude * width ** 2 * math.exp(-distance ** 2 / (2 * width ** 2))
    return total


@pytest.mark.parametrize("phase", [0.0, -math.pi / 3, -math.pi / 12, math.pi / 12, math.pi / 2,
                                   1.0, -2.0, 2.8, math.pi, -math.pi, 4.0, -5.5])
def test_beat_shape_matches_the_closed_form(phase):
    assert float(ecg.beat_shape(phase)) == pytest.approx(closed_form(phase), rel=1e-12, abs=1e-15)


def test_beat_shape_repeats_every_turn():
    phase = np.linspace(-math.pi, math.pi, 1001)
    one_turn = ecg.beat_shape(phase)
    for turns in (-3, -1, 1, 4):
        assert np.allclose(ecg.beat_shape(phase + 2 * math.pi * turns), one_turn, rtol=0, atol=1e-12)


def test_beat_shape_wraps_at_half_a_turn():
    assert float(ecg.beat_shape(math.pi)) == pytest.approx(float(ecg.beat_shape(-math.pi)), abs=1e-15)
    assert float(ecg.beat_shape(math.pi - 1e-9)) == pytest.approx(
        float(ecg.beat_shape(-math.pi + 1e-9)), abs=1e-11)

    # just past -pi the T wave is only pi/2 + 0.05 away, the other way round, and the
    # other four waves are below 1e-15 there
    t_wave = 0.75 * 0.4 ** 2 * math.exp(-(math.pi / 2 + 0.05) ** 2 / (2 * 0.4 ** 2))
    assert float(ecg.beat_shape(-math.pi + 0.05)) == pytest.approx(t_wave, rel=1e-9)


def test_beat_shape_peaks_at_the_r_wave():
    phase = np.linspace(-math.pi, math.pi, 200001)
    shape = ecg.beat_shape(phase)
    peak = np.argmax(shape)
    assert abs(phase[peak]) < 2e-3
    assert shape[peak] == pytest.approx(30.0 * 0.1 ** 2, rel=0.02)
    assert np.max(shape[np.abs(phase) > 0.3]) < 0.5 * shape[peak]

    # Q and S pull below the baseline either side of R
    assert ecg.beat_shape(-math.pi / 12) < 0
    assert ecg.beat_shape(math.pi / 12) < 0


def test_beat_shape_takes_scalars_lists_and_arrays():
    scalar = ecg.beat_shape(0.5)
    assert np.ndim(scalar) == 0
    assert float(scalar) == pytest.approx(closed_form(0.5), rel=1e-12)
    assert float(ecg.beat_shape(0)) == float(ecg.beat_shape(0.0))

    listed = ecg.beat_shape([0.0, 0.5, -1.0])
    assert isinstance(listed, np.ndarray) and listed.shape == (3,)
    assert listed[1] == float(scalar)

    grid = np.array([[0.0, 0.5, 1.0], [-1.0, -2.0, 3.0]])
    kept = grid.copy()
    shaped = ecg.beat_shape(grid)
    assert shaped.shape == grid.shape
    assert np.array_equal(grid, kept)
    for index in np.ndindex(grid.shape):
        assert shaped[index] == float(ecg.beat_shape(grid[index]))


# RR intervals

SEEDS = range(8)


@pytest.fixture(scope="module")
def tachograms():
    return [ecg.rr_intervals(5000, 0.9, 0.05, np.random.default_rng(seed)) for seed in SEEDS]


def test_rr_intervals_count():
    for count in (0, 1, 7, 200):
        intervals = ecg.rr_intervals(count, 0.9, 0.05, np.random.default_rng(1))
        assert intervals.shape == (count,)
        assert intervals.dtype == float


def test_rr_intervals_repeat_for_one_seed():
    first = ecg.rr_intervals(200, 0.9, 0.05, np.random.default_rng(21))
    again = ecg.rr_intervals(200, 0.9, 0.05, np.random.default_rng(21))
    other = ecg.rr_intervals(200, 0.9, 0.05, np.random.default_rng(22))
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)

    # the tones are drawn before the count matters, so a shorter draw is the start of a longer one
    shorter = ecg.rr_intervals(50, 0.9, 0.05, np.random.default_rng(21))
    assert np.array_equal(shorter, first[:50])


def test_rr_intervals_without_variation_are_the_mean():
    intervals = ecg.rr_intervals(100, 0.85, 0.0, np.random.default_rng(4))
    assert np.all(intervals == 0.85)


def test_rr_interval_mean_and_spread(tachograms):
    # The mean comes out low by about variation squared (0.25% here), because the tones
    # are read at the beat times and short intervals are read more often. 0.5% covers it.
    for seed, intervals in zip(SEEDS, tachograms):
        assert np.mean(intervals) == pytest.approx(0.9, rel=5e-3), seed
        assert np.std(intervals) / np.mean(intervals) == pytest.approx(0.05, rel=0.1), seed


def test_rr_intervals_stay_positive():
    # 0.15 keeps the sum of the tone amplitudes (5.6) times the variation below 1
    for seed in SEEDS:
        intervals = ecg.rr_intervals(1000, 0.9, 0.15, np.random.default_rng(seed))
        assert np.all(intervals > 0), seed


@pytest.mark.xfail(reason="rr_intervals does not bound the modulation, so near a variation of "
                          "0.45 some draws hold negative intervals; only synthetic() refuses them",
                   strict=False)
def test_rr_intervals_stay_positive_at_the_largest_variation():
    for seed in SEEDS:
        intervals = ecg.rr_intervals(200, 1.0, 0.45, np.random.default_rng(seed))
        assert np.all(intervals > 0), seed


def test_rr_spectrum_has_the_two_bands(tachograms):
    ratios = []
    for seed, intervals in zip(SEEDS, tachograms):
        # beat number to time by the mean interval
        spacing = np.mean(intervals)
        power = np.abs(np.fft.rfft(intervals - spacing)) ** 2
        frequency = np.fft.rfftfreq(intervals.size, spacing)
        low = np.abs(frequency - ecg.LOW_BAND_HZ) < 5 * ecg.BAND_SPREAD_HZ
        high = np.abs(frequency - ecg.HIGH_BAND_HZ) < 5 * ecg.BAND_SPREAD_HZ

        assert (power[low].sum() + power[high].sum()) / power.sum() > 0.95, seed
        for band, centre in ((low, ecg.LOW_BAND_HZ), (high, ecg.HIGH_BAND_HZ)):
            centroid = np.sum(frequency[band] * power[band]) / np.sum(power[band])
            assert abs(centroid - centre) < 2 * ecg.BAND_SPREAD_HZ, seed
        ratios.append(power[low].sum() / power[high].sum())

    # one draw of eight tones a band lands within 25% of the ratio, the average within 10%
    assert np.all(np.abs(np.array(ratios) / ecg.LOW_HIGH_RATIO - 1) < 0.25)
    assert np.mean(ratios) == pytest.approx(ecg.LOW_HIGH_RATIO, rel=0.1)
