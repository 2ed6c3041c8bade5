#!/usr/bin/env python3
"""Linear range and overload recovery, on the model with transistor points."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khub_meas import OutputError, harmonics, last_whole_periods, model, read_wrdata  # noqa: E402
from khub_meas.spice import bench_environment, model_environment, run_deck  # noqa: E402

OSDI = ROOT / "build" / "model" / "khub_gm.osdi"

MODEL_PEAKS_MV = (25, 50, 75, 100, 125, 150, 175, 200, 225, 250, 275, 300)
TRANSISTOR_PEAKS_MV = (25, 300)

# the THD row's tone on a differential DC offset
OFFSET_PEAK_MV = 100
MODEL_OFFSETS_MV = (0, 25, 50, 75, 100, 125, 150, 175, 200)
TRANSISTOR_OFFSETS_MV = (0, 150)

# The amplitude sweep settles for 25 ms and keeps the 20 Hz period after it. The
# offset tones start from an operating point on their offset, so they settle for 10 ms and step at
# 40 us, which saves about half a minute a transistor run. At tt this moved THD by
# under 0.001 dB and the output common mode by under 1 uV, at 0 and 150 mV of offset.
THD_TRAN = "tran 20u 75m 25m 20u"
OFFSET_TRAN = "tran 40u 60m 10m 40u"

# 400 mV held for 10 ms, then released; recovery to 1% of the step and to the
# 50 mV common-mode band of the start-up row
STEP_V = 0.4
STEP_AT_S = 1e-3
RELEASE_AT_S = 11e-3
STEP_STOP_S = 25e-3
RECOVERY_BAND_V = 0.01 * STEP_V
VCM_TARGET_V = 0.5
VCM_BAND_V = 0.05


def fail(message):
    print(f"linearity: {message}", file=sys.stderr)
    sys.exit(1)


def tone_record(prefix, offset_mv, peak_mv):
    return f"{prefix}_{offset_mv}mv_{peak_mv}mv.txt"


def thd_control(prefix, tones_mv, tran):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for offset, peak in tones_mv:
        # The transient's operating point takes the sine's offset, so each record
        # starts settled on it. ngspice's note that the dc value is used concerns .op only.
        lines += [
            f"alter @vdin[sin] = [ {offset * 1e-3:g} {peak * 1e-3:g} {model.THD_HZ:g} ]",
            tran,
            "linearize v(outp) v(outn)",
            "let vout = v(outp) - v(outn)",
            "let vocm = (v(outp) + v(outn)) / 2",
            f"wrdata {tone_record(prefix, offset, peak)} vout vocm",
            "destroy all",
        ]
    lines += [f'echo "{prefix}_complete = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def step_source():
    rise = 10e-6
    return (f"Vdin din 0 dc 0 pwl(0 0 {STEP_AT_S:g} 0 {STEP_AT_S + rise:g} {STEP_V:g} "
            f"{RELEASE_AT_S:g} {STEP_V:g} {RELEASE_AT_S + rise:g} 0)")


def step_control(prefix):
    return "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 10u {STEP_STOP_S:g} 0 10u",
        "linearize v(outp) v(outn)",
        "let vout = v(outp) - v(outn)",
        "let vocm = (v(outp) + v(outn)) / 2",
        f"wrdata {prefix}_step.txt vout vocm",
        f'echo "{prefix}_complete = 1"', ".endc", ".end", ""])


def tone_figures(path):
    """THD, HD2 and the mean output common mode over the last period of a tone record."""
    record = read_wrdata(path, ["vout", "vocm"])
    time, (vout, vocm) = last_whole_periods(
        record["time"], [record["vout"], record["vocm"]], model.THD_HZ, periods=1)
    distortion = harmonics(time, vout, model.THD_HZ)
    return {"thd_db": distortion["thd_db"], "hd2_db": distortion["hd2_db"],
            "vocm_v": float(np.mean(vocm))}


def tone_sweep(run_dir, name, deck, tones_mv, tran):
    """Figures of every (offset, peak) tone, run in one deck built by DECK from its control."""
    run_deck(run_dir, name, deck(thd_control(name, tones_mv, tran)), f"{name}_complete")
    return {tone: tone_figures(run_dir / tone_record(name, *tone)) for tone in tones_mv}


def main():
    try:
        run_dir, header, netlist = bench_environment()
        model_environment(OSDI, run_dir)
    except OutputError as error:
        fail(str(error))

    values = {}
    try:
        run_deck(run_dir, "cell", model.cell_deck(header, netlist), "cell_complete")
        params = model.cell_parameters(run_dir)
        capacitors = model.capacitor_array(netlist, run_dir)

        def model_filter(control):
            return model.model_filter_deck(header, ROOT, params, capacitors, control=control)

        def transistor_filter(control):
            return model.transistor_filter_deck(header, netlist, ROOT, control=control)

        sweeps = (("model", model_filter, MODEL_PEAKS_MV, MODEL_OFFSETS_MV),
                  ("transistor", transistor_filter, TRANSISTOR_PEAKS_MV, TRANSISTOR_OFFSETS_MV))
        for prefix, deck, peaks, offsets in sweeps:
            amplitude = tone_sweep(run_dir, f"{prefix}_thd", deck, [(0, peak) for peak in peaks],
                                   THD_TRAN)
            for (_, peak), figures in amplitude.items():
                values[f"thd_{prefix}_{peak}mv_db"] = figures["thd_db"]

            offset_tones = [(offset, OFFSET_PEAK_MV) for offset in offsets]
            offset_figures = tone_sweep(run_dir, f"{prefix}_offset", deck, offset_tones, OFFSET_TRAN)
            for (offset, _), figures in offset_figures.items():
                for name, value in figures.items():
                    values[f"offset_{prefix}_{offset}mv_{name}"] = value

        run_deck(run_dir, "model_step", model.model_filter_deck(
            header, ROOT, params, capacitors, source=step_source(), control=step_control("model")),
            "model_complete")
        run_deck(run_dir, "transistor_step", model.transistor_filter_deck(
            header, netlist, ROOT, source=step_source(), control=step_control("transistor")),
            "transistor_complete")
        for prefix in ("model", "transistor"):
            record = read_wrdata(run_dir / f"{prefix}_step.txt", ["vout", "vocm"])
            figures = model.overload_recovery(record["time"], record["vout"], record["vocm"],
                                              RELEASE_AT_S, RECOVERY_BAND_V, VCM_TARGET_V, VCM_BAND_V)
            for name, value in figures.items():
                values[f"step_{prefix}_{name}"] = value
    except (OutputError, ValueError) as error:
        fail(str(error))

    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
