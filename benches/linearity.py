#!/usr/bin/env python3
"""Linear range and overload recovery, on the model with transistor points."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khub_meas import OutputError, harmonics, last_whole_periods, model, read_wrdata  # noqa: E402
from khub_meas.spice import bench_environment, model_environment, run_deck  # noqa: E402

OSDI = ROOT / "build" / "model" / "khub_gm.osdi"

MODEL_PEAKS_MV = (25, 50, 75, 100, 125, 150, 175, 200, 225, 250, 275, 300)
TRANSISTOR_PEAKS_MV = (25, 300)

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


def thd_control(prefix, peaks_mv):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for peak in peaks_mv:
        lines += [
            f"alter @vdin[sin] = [ 0 {peak * 1e-3:g} {model.THD_HZ:g} ]",
            "tran 20u 75m 25m 20u",
            "linearize v(outp) v(outn)",
            "let vout = v(outp) - v(outn)",
            f"wrdata {prefix}_thd_{peak}mv.txt vout",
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


def thd_of(path):
    record = read_wrdata(path, ["vout"])
    time, (vout,) = last_whole_periods(record["time"], [record["vout"]], model.THD_HZ, periods=1)
    return harmonics(time, vout, model.THD_HZ)["thd_db"]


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

        run_deck(run_dir, "model_thd", model.model_filter_deck(
            header, ROOT, params, capacitors, control=thd_control("model", MODEL_PEAKS_MV)),
            "model_complete")
        run_deck(run_dir, "transistor_thd", model.transistor_filter_deck(
            header, netlist, ROOT, control=thd_control("transistor", TRANSISTOR_PEAKS_MV)),
            "transistor_complete")
        for prefix, peaks in (("model", MODEL_PEAKS_MV), ("transistor", TRANSISTOR_PEAKS_MV)):
            for peak in peaks:
                values[f"thd_{prefix}_{peak}mv_db"] = thd_of(run_dir / f"{prefix}_thd_{peak}mv.txt")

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
