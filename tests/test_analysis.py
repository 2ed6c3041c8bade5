import math
import sys
from pathlib import Path

import numpy as np
import pytest

from khub_meas import (
    cutoff,
    gain_at,
    harmonics,
    integrated_noise,
    last_whole_periods,
    periodic_fit,
    read_wrdata,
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

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

from make_probe_cases import cubic_harmonics  # noqa: E402
from shapes import relative_corner, step_response  # noqa: E402


def response(name):
    record = read_wrdata(CASES / name, ["gain"])
    return record["frequency"], record["gain"]


# frequency response

def test_butterworth_gain_at_10hz():
    freq, gain = response("butterworth_250hz.txt")
    exact = -10 * math.log10(1 + (10 / 250) ** 4)
    assert gain_at(freq, gain, 10.0) == pytest.approx(exact, abs=1e-6)


def test_butterworth_cutoff():
    freq, gain = response("butterworth_250hz.txt")
    assert cutoff(freq, gain) == pytest.approx(relative_corner(250.0), rel=2e-4)


def test_cutoff_is_relative_to_passband_gain():
    freq, gain = response("butterworth_minus4db.txt")
    assert gain_at(freq, gain, 10.0) == pytest.approx(-4.0, abs=1e-4)
    assert cutoff(freq, gain) == pytest.approx(relative_corner(250.0), rel=2e-4)


def test_cutoff_ignores_rising_edge_below_reference():
    freq, gain = response("bandpass_1hz_250hz.txt")
    fc = cutoff(freq, gain)
    assert 240 < fc < 252


@pytest.mark.parametrize("at", [0.5, 10001.0, 1e5, float("nan")])
def test_gain_at_rejects_frequency_outside_sweep(at):
    freq, gain = response("butterworth_250hz.txt")
    with pytest.raises(ValueError, match="outside the sweep"):
        gain_at(freq, gain, at)


def test_gain_at_accepts_both_ends_of_sweep():
    freq, gain = response("butterworth_250hz.txt")
    assert gain_at(freq, gain, 1.0) == pytest.approx(gain[0], abs=1e-12)
    assert gain_at(freq, gain, 10000.0) == pytest.approx(gain[-1], abs=1e-12)


def test_gain_at_needs_rising_sweep():
    freq, gain = response("butterworth_250hz.txt")
    swapped = freq.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with pytest.raises(ValueError, match="do not rise"):
        gain_at(swapped, gain, 10.0)
    with pytest.raises(ValueError, match="do not rise"):
        gain_at(freq[::-1], gain[::-1], 10.0)


def test_cutoff_without_crossing_raises():
    freq, gain = response("butterworth_250hz.txt")
    inside = freq < 200
    with pytest.raises(ValueError):
        cutoff(freq[inside], gain[inside])


# tones

def test_harmonics_of_synthetic_tone():
    record = read_wrdata(CASES / "tone_20hz.txt", ["v(outp,outn)", "v(din)"])
    time, (out,) = last_whole_periods(record["time"], [record["v(outp,outn)"]], 20.0, periods=1)
    assert len(time) == 2500
    result = harmonics(time, out, 20.0)
    assert result["fundamental"] == pytest.approx(0.1, rel=1e-5)
    assert result["hd2_db"] == pytest.approx(-46.0, abs=0.01)
    assert result["hd3_db"] == pytest.approx(-52.0, abs=0.01)
    expected = 20 * math.log10(math.hypot(10 ** (-46 / 20), 10 ** (-52 / 20)))
    assert result["thd_db"] == pytest.approx(expected, abs=0.01)


def test_thd_sums_every_harmonic_to_the_tenth():
    record = read_wrdata(CASES / "tone_20hz_odd.txt", ["v(outp,outn)", "v(din)"])
    time, (out,) = last_whole_periods(record["time"], [record["v(outp,outn)"]], 20.0, periods=1)
    result = harmonics(time, out, 20.0)
    expected = 10 * math.log10(sum(10 ** (level / 10) for level in (-50, -48, -55, -60, -66)))
    assert result["thd_db"] == pytest.approx(expected, abs=0.01)
    assert result["hd2_db"] == pytest.approx(-50.0, abs=0.01)
    assert result["hd3_db"] == pytest.approx(-48.0, abs=0.01)


def test_tone_needs_whole_periods():
    time = np.arange(0, 0.03, 1e-5)
    with pytest.raises(ValueError):
        tone_amplitude(time, np.sin(2 * math.pi * 40 * time), 40.0)


def test_two_tone_amplitudes():
    record = read_wrdata(CASES / "tran_40hz_2khz.txt", ["v(outp,outn)", "v(din)"])
    time, (out, into) = last_whole_periods(
        record["time"], [record["v(outp,outn)"], record["v(din)"]], 40.0, periods=1)
    assert tone_amplitude(time, into, 40.0) == pytest.approx(0.05, rel=1e-6)
    assert tone_amplitude(time, into, 2000.0) == pytest.approx(0.05, rel=1e-6)
    loss = 20 * math.log10(tone_amplitude(time, out, 2000.0) / tone_amplitude(time, into, 2000.0))
    assert loss == pytest.approx(-36.0, abs=1e-3)


def cm_record(name):
    record = read_wrdata(CASES / name, ["v(outp,outn)", "v(incm)"])
    return record["time"], record["v(outp,outn)"]


def test_settled_tone_of_common_mode_record():
    time, out = cm_record("cm_50hz.txt")
    amplitude, change = settled_tone(time, out, 50.0, 1e-6)
    assert amplitude == pytest.approx(30e-6, rel=1e-5)

    # the 20 uV, 2 ms transient integrated over the periods from 5 and 25 ms
    period, tau = 0.02, 2e-3
    exact = (2 / period * 20e-6 * (math.exp(-5e-3 / tau) - math.exp(-25e-3 / tau))
             * (1 - math.exp(-period / tau)) / abs(1 / tau + 2j * math.pi * 50.0))
    assert change == pytest.approx(exact, rel=0.03)


def test_settled_tone_rejects_transient():
    time, out = cm_record("cm_50hz_unsettled.txt")
    with pytest.raises(ValueError, match="has not settled"):
        settled_tone(time, out, 50.0, 0.5e-6)


def test_settled_tone_needs_two_periods_and_finite_values():
    time, out = cm_record("cm_50hz.txt")
    last = time >= 0.025 - 1e-9
    with pytest.raises(ValueError, match="holds 1 whole periods, 2 wanted"):
        settled_tone(time[last], out[last], 50.0, 1e-6)
    out = out.copy()
    out[700] = float("nan")
    with pytest.raises(ValueError, match="not finite"):
        settled_tone(time, out, 50.0, 1e-6)


def test_periodic_fit_gives_offset_and_harmonics():
    time = np.arange(0, 0.1, 200e-6)
    signal = 0.02 + 0.05 * np.sin(2 * math.pi * 20 * time + 0.3) + 1e-3 * np.cos(2 * math.pi * 100 * time)
    fitted = periodic_fit(time, signal, 20.0)
    later = np.arange(0.2, 0.25, 1e-3)
    expected = 0.02 + 0.05 * np.sin(2 * math.pi * 20 * later + 0.3) + 1e-3 * np.cos(2 * math.pi * 100 * later)
    assert fitted(later) == pytest.approx(expected, abs=1e-12)


def test_periodic_fit_rejects_damaged_records():
    time = np.arange(0, 0.1, 200e-6)
    signal = np.sin(2 * math.pi * 20 * time)
    with pytest.raises(ValueError, match="not a whole number"):
        periodic_fit(time[:-40], signal[:-40], 20.0)
    signal[100] = float("nan")
    with pytest.raises(ValueError, match="not finite"):
        periodic_fit(time, signal, 20.0)


def trim_record():
    record = read_wrdata(CASES / "trim_step.txt", ["vout", "vocm", "v(trim2)", "v(trim1)", "v(trim0)", "v(vdd)"])
    return record["time"], record["vout"]


def test_step_departure_against_the_settled_tone():
    time, vout = trim_record()

    # 12 mV falling with 2 ms from the step at 25 ms, first sampled 0.2 ms later
    result = step_departure(time, vout, 20.0, 0.025, 0.175, 1e-3, 1e-6)
    assert result["peak"] == pytest.approx(12e-3 * math.exp(-0.1), rel=1e-6)
    assert result["settle"] == pytest.approx(2e-3 * math.log(12), abs=5e-6)
    assert result["change"] < 1e-9


def test_step_departure_needs_a_settled_tone_after_the_step():
    time, vout = trim_record()
    with pytest.raises(ValueError, match="do not fit between the step"):
        step_departure(time, vout, 20.0, 0.025, 0.12, 1e-3, 1e-6)

    # the next step inside the last two periods
    with pytest.raises(ValueError, match="has not settled"):
        step_departure(time, vout, 20.0, 0.025, 0.2, 1e-3, 1e-6)

    # a departure that lasts into the fitted periods
    slow = vout + np.where(time > 0.025, 5e-3 * np.exp(-(time - 0.025) / 20e-3), 0)
    with pytest.raises(ValueError, match="has not settled"):
        step_departure(time, slow, 20.0, 0.025, 0.175, 1e-3, 1e-6)

    garbled = vout.copy()
    garbled[500] = float("nan")
    with pytest.raises(ValueError, match="not finite"):
        step_departure(time, garbled, 20.0, 0.025, 0.175, 1e-3, 1e-6)


def test_short_record_has_no_whole_period():
    time = np.arange(0, 0.04, 2e-5)
    with pytest.raises(ValueError):
        last_whole_periods(time, [np.sin(2 * math.pi * 20 * time)], 20.0)


def test_more_periods_than_recorded_raise():
    time = np.arange(0, 0.1100001, 20e-6)
    with pytest.raises(ValueError, match="holds 2 whole periods, 3 wanted"):
        last_whole_periods(time, [np.sin(2 * math.pi * 20 * time)], 20.0, periods=3)


# harmonics of a DC transfer curve

def transfer(a2, a3, step=0.1e-3):
    """y = x + a2 x^2 + a3 x^3 swept from -200 to 200 mV."""
    sweep = np.linspace(-0.2, 0.2, int(round(0.4 / step)) + 1)
    return sweep, sweep + a2 * sweep ** 2 + a3 * sweep ** 3


# harmonics() takes no dB of a harmonic that is exactly zero, which a curve with
# only odd or only even terms can give, so each curve has both
@pytest.mark.parametrize("amplitude", [0.05, 0.1])
def test_static_harmonics_of_a_cubic(amplitude):
    a2, a3 = 0.01, -2.4
    result = static_harmonics(*transfer(a2, a3), amplitude)
    hd2, hd3 = cubic_harmonics(a2, a3, amplitude)
    # about a3 A^2 / 4: -56.4 dB at 50 mV and -44.3 dB at 100 mV
    assert hd3 == pytest.approx(20 * math.log10(abs(a3) * amplitude ** 2 / 4), abs=0.2)
    assert result["hd3_db"] == pytest.approx(hd3, abs=0.01)
    assert result["hd2_db"] == pytest.approx(hd2, abs=0.01)
    assert result["fundamental"] == pytest.approx(amplitude * (1 + 0.75 * a3 * amplitude ** 2), rel=1e-6)
    assert result["thd_db"] == pytest.approx(10 * math.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10)), abs=0.01)


def test_static_harmonics_of_a_square_term():
    a2, a3 = 0.4, 0.05
    result = static_harmonics(*transfer(a2, a3, step=1e-3), 0.1)
    hd2, hd3 = cubic_harmonics(a2, a3, 0.1)
    # about a2 A / 2 = 0.02, or -34 dB
    assert hd2 == pytest.approx(20 * math.log10(a2 * 0.1 / 2), abs=0.01)
    assert result["hd2_db"] == pytest.approx(hd2, abs=0.01)
    assert result["hd3_db"] == pytest.approx(hd3, abs=0.01)


def test_static_harmonics_rejects_damaged_curves():
    sweep, response = transfer(0.01, -2.4)
    with pytest.raises(ValueError, match="does not reach"):
        static_harmonics(sweep[sweep < 0.09], response[sweep < 0.09], 0.1)
    with pytest.raises(ValueError, match="does not reach"):
        static_harmonics(sweep[sweep > -0.09], response[sweep > -0.09], 0.1)
    with pytest.raises(ValueError, match="does not rise"):
        static_harmonics(sweep[::-1], response[::-1], 0.1)
    for bad in (float("nan"), float("inf")):
        damaged = response.copy()
        damaged[1500] = bad
        with pytest.raises(ValueError, match="not finite"):
            static_harmonics(sweep, damaged, 0.1)
    with pytest.raises(ValueError, match="one response a point"):
        static_harmonics(sweep, response[:-1], 0.1)


# noise

def test_integrated_noise_white_and_flicker():
    record = read_wrdata(CASES / "trim_noise.txt", ["inoise_spectrum"])
    exact = math.sqrt(1e-10 * math.log(250 / 0.5) + 2.25e-12 * (250 - 0.5))
    rms = integrated_noise(record["frequency"], record["inoise_spectrum"], 0.5, 250.0)
    assert rms == pytest.approx(exact, rel=5e-3)


def test_integrated_noise_of_pure_flicker_is_exact():
    freq = np.logspace(math.log10(0.5), math.log10(250), 30)
    rms = integrated_noise(freq, np.sqrt(1e-10 / freq), 0.5, 250.0)
    assert rms == pytest.approx(math.sqrt(1e-10 * math.log(500)), rel=1e-9)


def test_integrated_noise_needs_whole_band():
    freq = np.linspace(0.5, 200, 100)
    with pytest.raises(ValueError):
        integrated_noise(freq, np.full_like(freq, 1e-6), 0.5, 250.0)


@pytest.mark.parametrize("case, message", [
    ("trim_noise_empty.txt", "empty"),
    ("trim_noise_nan.txt", "not finite"),
    ("trim_noise_falling.txt", "do not rise strictly"),
])
def test_integrated_noise_rejects_damaged_records(case, message):
    # read without the wrdata reader, whose own checks would stop these first
    lines = (CASES / case).read_text().splitlines()[1:]
    table = np.array([[float(field) for field in line.split()] for line in lines]).reshape(-1, 2)
    with pytest.raises(ValueError, match=message):
        integrated_noise(table[:, 0], table[:, 1], 0.5, 250.0)


def test_integrated_noise_needs_positive_density():
    freq = np.linspace(0.5, 250, 500)
    density = np.full_like(freq, 1e-6)
    density[100] = 0.0
    with pytest.raises(ValueError, match="must be positive"):
        integrated_noise(freq, density, 0.5, 250.0)


def test_integrated_noise_rejects_unequal_lengths():
    freq = np.linspace(0.5, 250, 500)
    with pytest.raises(ValueError, match="500 frequencies and 499 densities"):
        integrated_noise(freq, np.full(499, 1e-6), 0.5, 250.0)
    with pytest.raises(ValueError, match="empty"):
        integrated_noise([], [], 0.5, 250.0)


# settling and averages

def test_settling_after_overshoot():
    record = read_wrdata(CASES / "startup_overshoot.txt")
    settle = settling_time(record["time"], record["vocm"], 0.5, 0.05, start=1e-4)
    assert settle == pytest.approx(2e-3 + 1e-3 / 6 - 1e-4, rel=1e-6)


def test_settling_never_reached_raises():
    record = read_wrdata(CASES / "startup_unsettled.txt")
    with pytest.raises(ValueError):
        settling_time(record["time"], record["vocm"], 0.5, 0.05, start=1e-4)


def test_time_average_on_uneven_grid():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    assert time_average(time, 2 * time, 1.0, 3.0) == pytest.approx(4.0)
    for start, stop in [(-1.0, 3.0), (1.0, 5.0), (3.0, 1.0)]:
        with pytest.raises(ValueError):
            time_average(time, 2 * time, start, stop)


def test_tone_above_nyquist_raises():
    time = np.arange(0, 0.05, 1e-3)
    with pytest.raises(ValueError, match="Nyquist"):
        tone_amplitude(time, np.sin(2 * math.pi * 20 * time), 600.0)


# step response of a common-mode loop

def ringing_step(zeta, natural_hz, lift=3.0, step_at=1e-3, stop=3e-3, step=0.5e-6):
    time = np.arange(0.5e-3, stop, step)
    return time, 0.5 + step_response(time, step_at, 3e-3, zeta, natural_hz, lift)


@pytest.mark.parametrize("zeta", [0.17, 0.35])
def test_step_ringing_recovers_damping(zeta):
    time, response = ringing_step(zeta, 11.8e3)
    shape = step_ringing(time, response, 1e-3)
    assert shape["step"] == pytest.approx(3e-3, rel=1e-3)
    assert shape["zeta"] == pytest.approx(zeta, rel=0.01)
    assert shape["ring_hz"] == pytest.approx(11.8e3 * math.sqrt(1 - zeta ** 2), rel=0.01)
    assert shape["overshoot_pct"] > 100


def test_step_ringing_of_a_damped_loop_gives_no_ratio():
    time, response = ringing_step(1.5, 11.8e3)
    shape = step_ringing(time, response, 1e-3)
    assert shape["zeta"] is None and shape["ring_hz"] is None
    assert shape["overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_step_ringing_needs_a_record_around_the_step():
    time, response = ringing_step(0.17, 11.8e3)
    with pytest.raises(ValueError):
        step_ringing(time, response, 0.4e-3)
    with pytest.raises(ValueError):
        step_ringing(time, np.full_like(time, 0.5), 1e-3)


def test_second_order_margin_matches_the_loop():
    zeta, natural_hz = 0.3, 10e3
    margin, crossover = second_order_margin(zeta, natural_hz * math.sqrt(1 - zeta ** 2))

    # the loop wn^2 / (s (s + 2 zeta wn)) evaluated at its own crossover
    wn = 2 * math.pi * natural_hz
    s = 2j * math.pi * crossover
    loop = wn ** 2 / (s * (s + 2 * zeta * wn))
    assert abs(loop) == pytest.approx(1, rel=1e-9)
    assert margin == pytest.approx(180 + math.degrees(np.angle(loop)), abs=1e-6)
    assert second_order_margin(0.5, 1.0)[0] == pytest.approx(51.83, abs=0.01)
    with pytest.raises(ValueError):
        second_order_margin(1.2, 1.0)


# worst corner

@pytest.mark.parametrize("order", [["tt", "slow", "fast"], ["fast", "slow", "tt"]])
def test_worst_case_for_both_bounds(order):
    figures = {"tt": 250.0, "slow": 231.5, "fast": 268.2}
    values = {corner: figures[corner] for corner in order}
    assert worst_case(values, "min") == ("slow", 231.5)
    assert worst_case(values, "max") == ("fast", 268.2)


def test_worst_case_rejects_missing_value():
    with pytest.raises(ValueError):
        worst_case({"tt": 1.0, "slow": float("nan")}, "max")
    with pytest.raises(ValueError):
        worst_case({}, "min")
