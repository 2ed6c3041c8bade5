"""khub_gm Verilog-A model: transistor and model decks, and the parameter fit."""

import math
from pathlib import Path

import numpy as np

from .analysis import (cutoff, gain_at, harmonics, integrated_noise, last_whole_periods,
                       settling_time)
from .netlist import NetlistError, subcircuit_text
from .spice import RESPONSE, OutputError, read_response, read_text, read_wrdata

DEFAULT_CODE = 3
SWEEP_RANGE_V = 0.45
FIT_RANGE_V = 0.15
FIT_STEP_V = 0.005
CUBIC_TOLERANCE = 0.02
OUTPUT_RANGE_V = 0.05
OUTPUT_STEP_V = 0.01
CAPACITANCE_HZ = 100.0
NOISE_FIT_HZ = (0.5, 250.0)
NOISE_BAND_HZ = (0.5, 250.0)
NOISE_POINTS = 500
THD_HZ = 20.0
THD_PEAK_V = 0.1

# the model's common-mode hold, which no fit sets
CM_CONDUCTANCE_S = 1e-6

PARAMETERS = ("gm0", "alpha1", "alpha2", "gout", "cin", "cout", "tau", "sth", "kf",
              "vdfit", "vdknee", "gcm")

_TRIM = """\
.param code={code}
Vtrim2 trim2 0 {{vdd*floor(code/4)}}
Vtrim1 trim1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
Vtrim0 trim0 0 {{vdd*(code-2*floor(code/2))}}
"""

# khub_gm alone, biased by khub_bias, outputs held at the biquad's 0.5 V.
# Bias outputs that feed no cell here sink from vdd.
_CELL = """\
* khub_gm characterisation for its model
.include {header}
.include {netlist}
Vsupply vdd 0 {{vdd}}
Iref vdd iref 20n
{trim}
Xbias vdd 0 iref trim0 trim1 trim2 ibias vdd vdd vdd itune vdd vdd vdd khub_bias
Xdut vdd 0 inp inn outp outn vcm ibias itune cm cm vdd khub_gm
Vcm vcm 0 0.5

* differential input vd around 0.5 V, each input through a 0 V source for its current
Vic ic 0 0.5
Vd vd 0 dc 0 ac 0
Einp inpe ic vd 0 0.5
Einn inne ic vd 0 -0.5
Vsinp inpe inp 0
Vsinn inne inn 0

* outputs 0.5 V +- vod/2; i(Eoutp) is the current out of outp
Vod vod 0 dc 0 ac 0
Eoutp outp ocm vod 0 0.5
Eoutn outn ocm vod 0 -0.5
Vocm ocm 0 0.5

* noiseless sense of the differential output current, (iout_p - iout_n) / 2
Hp hp 0 Eoutp 0.5
Hn hn 0 Eoutn 0.5

.control
set wr_singlescale
set wr_vecnames
save eoutp#branch eoutn#branch vsinp#branch

dc Vd -{sweep} {sweep_end} {fit_step}
wrdata cell_transfer.txt i(eoutp) i(eoutn)

dc Vod -{out} {out_end} {out_step}
wrdata cell_output.txt i(eoutp) i(eoutn)

alter Vd ac = 1
ac lin 3 {ac_hz} {ac_hz2}
let iin = i(vsinp)
let iin_re = real(iin)
let iin_im = imag(iin)
let iout = i(eoutp)
let iout_re = real(iout)
let iout_im = imag(iout)
wrdata cell_input_ac.txt iin_re iin_im iout_re iout_im

alter Vd ac = 0
alter Vod ac = 1
ac lin 3 {ac_hz} {ac_hz2}
let iout = i(eoutp)
let iout_re = real(iout)
let iout_im = imag(iout)
wrdata cell_output_ac.txt iout_re iout_im

alter Vod ac = 0
alter Vd ac = 1
* ngspice runs no noise analysis under a save list, so the list is cleared first
delete all
noise v(hp, hn) Vd dec 20 {noise_low} {noise_high}
setplot previous
wrdata cell_noise.txt onoise_spectrum
echo "cell_complete = 1"
.endc
.end
"""

# The filter, at the default code, for its cutoff, distortion and noise. The transient
# keeps the thd bench's record, one 20 Hz period from 15 to 65 ms.
_RESPONSE_CONTROL = """\
.control
set wr_singlescale
set wr_vecnames
save outp outn
ac dec 50 1 10k
wrdata {prefix}_ac.txt {response}
"""

_FILTER_CONTROL = _RESPONSE_CONTROL + """
* ngspice runs no noise analysis under a save list, so the list is cleared first
delete all
noise v(outp,outn) vdin lin {noise_points} {noise_low} {noise_high}
setplot previous
wrdata {prefix}_noise.txt inoise_spectrum

save outp outn din
tran 20u 65m 15m 20u
linearize v(outp) v(outn) v(din)
let vout = v(outp) - v(outn)
wrdata {prefix}_thd.txt vout v(din)
echo "{prefix}_complete = 1"
.endc
.end
"""

# the response alone, for the short bench that carries the model's cutoff row
_CUTOFF_CONTROL = _RESPONSE_CONTROL + """echo "{prefix}_complete = 1"
.endc
.end
"""

_TRANSISTOR_FILTER = """\
* khub filter on transistors, against its model
.include {header}
.include {netlist}
.include {root}/cells/khub_biquad.spice
.include {root}/cells/khub.spice
.include {root}/benches/fixture.spice
.param code={code}
Vsupply vdd 0 {{vdd}}
Iref vdd iref 20n
{source}
"""

# The model biquad keeps the capacitor array, source and loads of the
# transistor one. Its bias pins are tied off because the model needs no bias.
_MODEL_FILTER = """\
* khub filter on the khub_gm model
.include {header}
{params}
.include {root}/model/khub_gm_model.spice
.include {capacitors}
.include {root}/cells/khub_biquad.spice
.include {root}/benches/surroundings.spice
.param code={code}
Xcore vdd 0 inp inn outp outn vcm 0 0 0 0 0 0 0 0 khub_biquad
Vsupply vdd 0 {{vdd}}
{source}
"""


def _number(value):
    return f"{value:.6e}"


def _trim_code(code):
    """code as a whole number of 0 to 7; any other would drive a trim pin outside the supply."""
    if code not in range(8):
        raise ValueError(f"trim code {code!r} is not one of 0 to 7")
    return int(code)


def cell_deck(header, netlist, code=DEFAULT_CODE):
    return _CELL.format(
        header=Path(header).resolve(), netlist=Path(netlist).resolve(),
        trim=_TRIM.format(code=_trim_code(code)),
        sweep=SWEEP_RANGE_V, sweep_end=SWEEP_RANGE_V + FIT_STEP_V / 2, fit_step=FIT_STEP_V,
        out=OUTPUT_RANGE_V, out_end=OUTPUT_RANGE_V + OUTPUT_STEP_V / 2, out_step=OUTPUT_STEP_V,
        ac_hz=CAPACITANCE_HZ, ac_hz2=2 * CAPACITANCE_HZ, noise_low=NOISE_FIT_HZ[0] / 2, noise_high=NOISE_FIT_HZ[1] * 2)


def cutoff_control(prefix):
    return _CUTOFF_CONTROL.format(prefix=prefix, response=RESPONSE)


def model_cutoff(folder, prefix):
    """Cutoff of one filter run from its ac record alone."""
    frequency, gain_db = read_response(Path(folder) / f"{prefix}_ac.txt")
    return cutoff(frequency, gain_db)


def _filter_control(prefix):
    return _FILTER_CONTROL.format(prefix=prefix, response=RESPONSE, noise_points=NOISE_POINTS,
                                  noise_low=NOISE_BAND_HZ[0], noise_high=NOISE_BAND_HZ[1])


def tone_source(peak=THD_PEAK_V):
    return f"Vdin din 0 dc 0 ac 1 sin(0 {peak:g} {THD_HZ:g})"


def transistor_filter_deck(header, netlist, root, code=DEFAULT_CODE, source=None, control=None):
    """The whole filter on transistors; by default the model bench's ac, noise and THD runs."""
    root = Path(root).resolve()
    return _TRANSISTOR_FILTER.format(
        header=Path(header).resolve(), netlist=Path(netlist).resolve(), root=root, code=_trim_code(code),
        source=source or tone_source()) + (control or _filter_control("transistor"))


def param_lines(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    return "\n".join(f".param {name}={_number(params[name])}" for name in PARAMETERS)


def capacitor_array(netlist, folder):
    """khub_cap copied out of a bench's netlist into FOLDER/khub_cap.spice, for the model filter.

    The model filter cannot include the netlist whole, because its khub_gm would
    stand beside the model's.
    """
    try:
        text = subcircuit_text(read_text(netlist), "khub_cap", str(netlist))
    except NetlistError as error:
        raise OutputError(str(error)) from None
    path = Path(folder) / "khub_cap.spice"
    path.write_text(text)
    return path


def model_filter_deck(header, root, params, capacitors, code=DEFAULT_CODE, source=None, control=None):
    """The same filter with the model's khub_gm and the capacitor array in CAPACITORS."""
    root = Path(root).resolve()
    return _MODEL_FILTER.format(
        header=Path(header).resolve(), params=param_lines(params), root=root,
        capacitors=Path(capacitors).resolve(), code=_trim_code(code),
        source=source or tone_source()) + (control or _filter_control("model"))


# fits

def fit_transfer(vd, current):
    """gm0, alpha1 and alpha2 of i = i0 + gm0 (1 + alpha1 vd + alpha2 vd^2) vd.

    current is the differential output current, out of outp. The offset
    current i0 is fitted so that it does not bend the others, and returned.
    """
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vd.size < 8 or vd.size != current.size:
        raise ValueError("transfer needs at least eight points of vd and current")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(current))):
        raise ValueError("transfer holds a value that is not finite")
    if vd.min() >= 0 or vd.max() <= 0:
        raise ValueError("transfer must span both signs of vd")
    c3, c2, c1, c0 = np.polyfit(vd, current, 3)
    if c1 <= 0:
        raise ValueError(f"transfer has no positive slope at vd = 0 ({c1:.3g} S)")
    return {"gm0": c1, "alpha1": c2 / c1, "alpha2": c3 / c1, "offset_current": c0}


def fit_saturation(vd, current, fit, tolerance=CUBIC_TOLERANCE):
    """Where the cubic stops following the cell, and how far its current still rises.

    vdfit is the largest |vd| up to which the cubic stays within tolerance of
    the cell on both sides. Past it the model bends over within vdknee, chosen
    so that the cubic's slope at vdfit reaches the cell's current at the end of
    the sweep.
    """
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float) - fit["offset_current"]
    cubic = fit["gm0"] * (1 + fit["alpha1"] * vd + fit["alpha2"] * vd ** 2) * vd

    # outward from the fitted range, both signs at each step
    vdfit = None
    magnitudes = np.unique(np.round(np.abs(vd), 9))
    for magnitude in magnitudes[magnitudes >= FIT_RANGE_V * (1 - 1e-9)]:
        both = np.abs(np.abs(vd) - magnitude) < 1e-9
        if both.sum() < 2 or np.max(np.abs(current[both] / cubic[both] - 1)) > tolerance:
            break
        vdfit = float(magnitude)
    if vdfit is None:
        raise ValueError(f"cubic misses the cell by over {tolerance:.0%} at the edge of its fit")

    def cubic_at(x):
        return fit["gm0"] * (1 + fit["alpha1"] * x + fit["alpha2"] * x ** 2) * x

    def slope_at(x):
        return fit["gm0"] * (1 + 2 * fit["alpha1"] * x + 3 * fit["alpha2"] * x ** 2)

    knees = []
    for sign in (1, -1):
        end = vd.argmax() if sign > 0 else vd.argmin()
        rise = sign * (current[end] - cubic_at(sign * vdfit))
        slope = slope_at(sign * vdfit)
        if rise <= 0 or slope <= 0:
            raise ValueError("cell current does not rise past the cubic's range")
        knees.append(rise / slope)
    return vdfit, float(np.mean(knees))


def differential_current(current_p, current_n):
    """Differential output current from the currents out of outp and outn."""
    return (np.asarray(current_p, dtype=float) - np.asarray(current_n, dtype=float)) / 2


def fit_output_conductance(vod, current):
    """Conductance of each output to its common mode, from an output sweep.

    With outp at +vod/2 and outn at -vod/2, each output sinks gout vod/2 into
    the cell, so the differential current out of outp is -gout vod/2.
    """
    vod = np.asarray(vod, dtype=float)
    current = np.asarray(current, dtype=float)
    if vod.size < 3 or vod.size != current.size:
        raise ValueError("output sweep needs at least three points")
    slope = np.polyfit(vod, current, 1)[0]
    gout = -2 * slope
    if not gout > 0:
        raise ValueError(f"output conductance is not positive ({gout:.3g} S)")
    return gout


def capacitance(frequency, current_imag, drive_v):
    """Capacitance from the imaginary part of a node's current at one frequency."""
    value = float(current_imag) / (2 * math.pi * float(frequency) * drive_v)
    if not value > 0:
        raise ValueError(f"capacitance is not positive ({value:.3g} F)")
    return value


def excess_delay(frequency, current):
    """Time constant of the Gm's phase lag, from the complex output current."""
    frequency = np.asarray(frequency, dtype=float)
    phase = np.angle(np.asarray(current, dtype=complex))
    if np.any(np.abs(phase) > math.pi / 4):
        raise ValueError("Gm phase is over 45 degrees, not a small excess phase")
    tau = float(np.mean(np.tan(-phase) / (2 * math.pi * frequency)))
    if tau < 0:
        raise ValueError(f"Gm leads its input ({tau:.3g} s)")
    return tau


def fit_noise(frequency, psd, band=NOISE_FIT_HZ):
    """White level and 1 Hz flicker level of a current noise density, psd = sth + kf / f.

    The fit weighs every point by its own level, so the flicker corner and the
    white floor count alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.size != psd.size or frequency.size < 4:
        raise ValueError("noise record needs at least four points")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0)):
        raise ValueError("noise density must be positive and finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("noise frequencies must rise")
    inside = (frequency >= band[0] * (1 - 1e-6)) & (frequency <= band[1] * (1 + 1e-6))
    if inside.sum() < 4:
        raise ValueError(f"noise record has under four points in {band[0]} to {band[1]} Hz")
    frequency, psd = frequency[inside], psd[inside]
    design = np.column_stack((1 / psd, 1 / (frequency * psd)))
    (sth, kf), *_ = np.linalg.lstsq(design, np.ones_like(psd), rcond=None)
    if sth < 0:
        sth = 0.0
        kf = float(np.sum(1 / (frequency * psd)) / np.sum(1 / (frequency * psd) ** 2))
    if kf < 0:
        kf = 0.0
        sth = float(np.sum(1 / psd) / np.sum(1 / psd ** 2))
    if sth <= 0 and kf <= 0:
        raise ValueError("noise fit gives no noise")
    return float(sth), float(kf)


# reading the runs

def cell_parameters(folder):
    """Model parameters of one khub_gm from the cell deck's records."""
    folder = Path(folder)
    transfer = read_wrdata(folder / "cell_transfer.txt", ["i(eoutp)", "i(eoutn)"])
    vd = transfer["v-sweep"]
    current = differential_current(transfer["i(eoutp)"], transfer["i(eoutn)"])
    inside = np.abs(vd) <= FIT_RANGE_V * (1 + 1e-9)
    fit = fit_transfer(vd[inside], current[inside])
    vdfit, vdknee = fit_saturation(vd, current, fit)

    output = read_wrdata(folder / "cell_output.txt", ["i(eoutp)", "i(eoutn)"])
    gout = fit_output_conductance(
        output["v-sweep"], differential_current(output["i(eoutp)"], output["i(eoutn)"]))

    # Each input moves by half of the 1 V differential drive, and i(Vsinp) flows
    # into inp.
    inputs = read_wrdata(folder / "cell_input_ac.txt", ["iin_re", "iin_im", "iout_re", "iout_im"])
    cin = capacitance(inputs["frequency"][0], inputs["iin_im"][0], 0.5)
    tau = excess_delay(inputs["frequency"], inputs["iout_re"] + 1j * inputs["iout_im"])

    # The output source drives outp by +0.5 V, and i(Eoutp) is the current out of
    # outp, so the cell's capacitance draws -i(Eoutp).
    outputs = read_wrdata(folder / "cell_output_ac.txt", ["iout_re", "iout_im"])
    cout = capacitance(outputs["frequency"][0], -outputs["iout_im"][0], 0.5)

    noise = read_wrdata(folder / "cell_noise.txt", ["onoise_spectrum"])
    sth, kf = fit_noise(noise["frequency"], noise["onoise_spectrum"] ** 2)

    return {
        "gm0": fit["gm0"], "alpha1": fit["alpha1"], "alpha2": fit["alpha2"],
        "offset_current": fit["offset_current"], "gout": gout, "cin": cin, "cout": cout, "tau": tau,
        "sth": sth, "kf": kf, "vdfit": vdfit, "vdknee": vdknee, "gcm": CM_CONDUCTANCE_S,
    }


def filter_figures(folder, prefix):
    """Cutoff, 10 Hz gain, THD and integrated input noise of one filter run."""
    folder = Path(folder)
    frequency, gain_db = read_response(folder / f"{prefix}_ac.txt")
    fc = cutoff(frequency, gain_db)
    gain = gain_at(frequency, gain_db, 10.0)

    noise = read_wrdata(folder / f"{prefix}_noise.txt", ["inoise_spectrum"])
    noise_v = integrated_noise(noise["frequency"], noise["inoise_spectrum"], *NOISE_BAND_HZ)

    record = read_wrdata(folder / f"{prefix}_thd.txt", ["vout", "v(din)"])
    time, (vout,) = last_whole_periods(record["time"], [record["vout"]], THD_HZ, periods=1)
    thd = harmonics(time, vout, THD_HZ)["thd_db"]
    return {"fc_hz": fc, "gain_10hz_db": gain, "thd_db": thd, "noise_uvrms": noise_v * 1e6}


def overload_recovery(time, vout, vocm, release_at, band_v, vcm_target, vcm_band_v):
    """Recovery of the outputs after an overloading input is released to zero.

    The output has recovered once it stays within band_v of zero, and the
    common mode once it stays within vcm_band_v of vcm_target. The peak and the
    lowest common mode are taken before the release.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    vocm = np.asarray(vocm, dtype=float)
    if time.size != vout.size or time.size != vocm.size or time.size < 4:
        raise ValueError("step record needs matching time, output and common mode")
    if not time[0] < release_at < time[-1]:
        raise ValueError(f"release at {release_at} s lies outside the record")
    held = time < release_at
    return {
        "recovery_ms": settling_time(time, vout, 0.0, band_v, start=release_at) * 1e3,
        "cm_recovery_ms": settling_time(time, vocm, vcm_target, vcm_band_v, start=release_at) * 1e3,
        "peak_mv": float(np.max(np.abs(vout[held]))) * 1e3,
        "vocm_min_v": float(np.min(vocm[held])),
    }


def agreement(transistor, model):
    """Figures printed by the model bench, from both filters' figures."""
    if not transistor["fc_hz"] > 0:
        raise OutputError("transistor cutoff is not positive")
    return {
        "fc_transistor_hz": transistor["fc_hz"],
        "fc_model_hz": model["fc_hz"],
        "fc_err_pct": 100 * abs(model["fc_hz"] / transistor["fc_hz"] - 1),
        "gain_transistor_db": transistor["gain_10hz_db"],
        "gain_model_db": model["gain_10hz_db"],
        "thd_transistor_db": transistor["thd_db"],
        "thd_model_db": model["thd_db"],
        "thd_diff_db": abs(model["thd_db"] - transistor["thd_db"]),
        "noise_transistor_uvrms": transistor["noise_uvrms"],
        "noise_model_uvrms": model["noise_uvrms"],
        "noise_diff_pct": 100 * abs(model["noise_uvrms"] / transistor["noise_uvrms"] - 1),
    }
