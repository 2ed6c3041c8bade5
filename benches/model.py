#!/usr/bin/env python3
"""Model bench: fit the khub_gm model at this corner and compare the filters.

With the argument cutoff, only the model filter's cutoff is run, on the same fit.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khub_meas import OutputError, model  # noqa: E402
from khub_meas.spice import bench_environment, model_environment, run_deck  # noqa: E402

OSDI = ROOT / "build" / "model" / "khub_gm.osdi"


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def cutoff_only(run_dir, header, netlist):
    """The model filter's cutoff at code 011, with this corner's fit."""
    run_deck(run_dir, "cell", model.cell_deck(header, netlist), "cell_complete")
    params = model.cell_parameters(run_dir)
    capacitors = model.capacitor_array(netlist, run_dir)
    run_deck(run_dir, "model", model.model_filter_deck(header, ROOT, params, capacitors,
                                                       control=model.cutoff_control("model")),
             "model_complete")
    return model.model_cutoff(run_dir, "model")


def main():
    if sys.argv[1:] not in ([], ["cutoff"]):
        print("usage: model.py [cutoff]", file=sys.stderr)
        sys.exit(2)
    try:
        run_dir, header, netlist = bench_environment()
        model_environment(OSDI, run_dir)
    except OutputError as error:
        fail(str(error))

    if sys.argv[1:] == ["cutoff"]:
        try:
            fc = cutoff_only(run_dir, header, netlist)
        except (OutputError, ValueError) as error:
            fail(str(error))
        print(f"fc_model_hz = {fc:.6g}")
        return

    try:
        run_deck(run_dir, "cell", model.cell_deck(header, netlist), "cell_complete")
        params = model.cell_parameters(run_dir)
        run_deck(run_dir, "transistor", model.transistor_filter_deck(header, netlist, ROOT),
                 "transistor_complete")
        capacitors = model.capacitor_array(netlist, run_dir)
        run_deck(run_dir, "model", model.model_filter_deck(header, ROOT, params, capacitors),
                 "model_complete")
        values = model.agreement(model.filter_figures(run_dir, "transistor"),
                                 model.filter_figures(run_dir, "model"))
    except (OutputError, ValueError) as error:
        fail(str(error))

    print(f"gm0_ns = {params['gm0'] * 1e9:.6g}")
    print(f"alpha1 = {params['alpha1']:.6g}")
    print(f"alpha2 = {params['alpha2']:.6g}")
    print(f"gout_ns = {params['gout'] * 1e9:.6g}")
    print(f"cin_ff = {params['cin'] * 1e15:.6g}")
    print(f"cout_ff = {params['cout'] * 1e15:.6g}")
    print(f"tau_us = {params['tau'] * 1e6:.6g}")
    print(f"vdfit_mv = {params['vdfit'] * 1e3:.6g}")
    print(f"vdknee_mv = {params['vdknee'] * 1e3:.6g}")
    print(f"offset_na = {params['offset_current'] * 1e9:.6g}")
    print(f"sth_a2hz = {params['sth']:.6g}")
    print(f"kf_a2 = {params['kf']:.6g}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
