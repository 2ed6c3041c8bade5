#!/usr/bin/env python3
"""Types out cells/khub4_cap_a.spice and cells/khub4_cap_b.spice for a stage Gm.

Each stage gets C1 = Q Gm / w0 and C2 = Gm / (Q w0) for 150 Hz at code 011, less the
fixed loads of its nodes, in whole anti-parallel unit pairs.
"""

import argparse
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNIT = "sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85"
UNIT_PF = 1.46
FC_HZ = 150.0

# khub_gm alone at tt, code 011, band 1, outputs held at 0.5 V (9.1 nA ibias, 18.2 nA itune)
GM_NS = 129.9

# Differential loads already on the nodes, in pF. The gate and wire estimates were fitted
# to the first cut's cutoff at tt (150.4 Hz), the output load is the ADC driver's 1 pF a side.
NODE1_PARASITIC_PF = 5.0
OUTPUT_PARASITIC_PF = 3.0
LOAD_PF = 1.0

# Q, units from each side of node 1 and of the output to vss. Stage A's output units
# stand in for the 1 pF a side that stage B's output sees.
STAGES = {
    "a": {"q": 1.3066, "n1_cm": 8, "out_cm": 1, "load_pf": 0.0},
    "b": {"q": 0.5412, "n1_cm": 8, "out_cm": 0, "load_pf": LOAD_PF},
}


def counts(stage, gm_ns):
    """Units per anti-parallel half of C1 and C2 for one stage."""
    spec = STAGES[stage]
    scale_pf = gm_ns * 1e-9 / (2 * math.pi * FC_HZ) * 1e12
    c1 = spec["q"] * scale_pf - spec["n1_cm"] * UNIT_PF / 2 - NODE1_PARASITIC_PF
    c2 = (scale_pf / spec["q"] - spec["out_cm"] * UNIT_PF / 2 - spec["load_pf"] / 2
          - OUTPUT_PARASITIC_PF)
    return {**spec, "c1": round(c1 / (2 * UNIT_PF)), "c2": round(c2 / (2 * UNIT_PF))}


def half(name, first, second, count):
    return [f"X{name}{index:<3d} {first} {second} {UNIT}" for index in range(1, count + 1)]


def cell(stage, units, gm_ns):
    c1 = 2 * units["c1"] * UNIT_PF
    c2 = 2 * units["c2"] * UNIT_PF
    lines = [
        f"* khub4_cap_{stage}: C1, C2 and the common-mode loads of khub4 stage {stage.upper()} "
        f"(Q {units['q']}, Gm {gm_ns} nS), written by scripts/khub4_caps.py",
        f".subckt khub4_cap_{stage} n1p n1n outp outn vss",
        "",
        f"* C1, {c1:.1f} pF in two anti-parallel halves of {units['c1']} units",
        *half("C1a", "n1p", "n1n", units["c1"]),
        *half("C1b", "n1n", "n1p", units["c1"]),
        "",
        f"* C2, {c2:.1f} pF in two anti-parallel halves of {units['c2']} units",
        *half("C2a", "outp", "outn", units["c2"]),
        *half("C2b", "outn", "outp", units["c2"]),
    ]
    if units["n1_cm"]:
        lines += ["", f"* node-1 common-mode compensation, {units['n1_cm']} units a side",
                  *half("Ccmp", "n1p", "vss", units["n1_cm"]),
                  *half("Ccmn", "n1n", "vss", units["n1_cm"])]
    if units["out_cm"]:
        lines += ["", f"* output common-mode load in place of the next stage's 1 pF, "
                  f"{units['out_cm']} unit a side",
                  *half("Cop", "outp", "vss", units["out_cm"]),
                  *half("Con", "outn", "vss", units["out_cm"])]
    lines += ["", f".ends khub4_cap_{stage}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gm-ns", type=float, default=GM_NS)
    parser.add_argument("--out", type=Path, default=ROOT / "cells")
    args = parser.parse_args()

    total = 0
    for stage in STAGES:
        units = counts(stage, args.gm_ns)
        (args.out / f"khub4_cap_{stage}.spice").write_text(cell(stage, units, args.gm_ns))
        used = 2 * units["c1"] + 2 * units["c2"] + 2 * units["n1_cm"] + 2 * units["out_cm"]
        total += used
        print(f"stage {stage}: C1 2 x {units['c1']}, C2 2 x {units['c2']}, {used} units")
    print(f"{total} units, {total * 782e-6:.3f} mm2 of MIM")


if __name__ == "__main__":
    main()
