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
