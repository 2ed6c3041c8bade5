"""Writes the flat khub_gm netlists and noise_flat*.txt in this folder (python3 tests/cases/make_flat_gm.py)."""

import random
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCHEMATIC = HERE.parent.parent / "cells" / "khub_gm.spice"

PARASITIC_NETS = ["sp", "sn", "ma", "mb", "outp", "outn", "mid", "itune", "ibias", "cmo", "tp", "tn"]
DUMMIES = [
    "vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt",
    "sp inp sp sp sky130_fd_pr__pfet_01v8_lvt",
    "vss vss vss vss sky130_fd_pr__nfet_01v8_lvt",
]


def schematic_devices():
    """(name, nodes, model, params) of every device line of the schematic."""
    devices = []
    for line in SCHEMATIC.read_text().splitlines():
        line = line.split(" $ ")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        params = [word for word in words if "=" in word]
        positional = [word for word in words[1:] if "=" not in word]
        devices.append((words[0], positional[:4], positional[4], params))
    return devices


def flat_netlist(devices, rng, dropped=()):
    """The cell flat, devices shuffled and renumbered, some drains and sources swapped,
    parameters in another order, long lines continued, parasitics and dummies added."""
    kept = [device for device in devices if not any(re.match(pattern, device[0]) for pattern in dropped)]
    rng.shuffle(kept)
    lines = ["* khub_gm as extracted: flat, devices renumbered",
             ".subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc"]
    names = {}
    for number, (name, nodes, model, params) in enumerate(kept):
        drain, gate, source, bulk = nodes
        if rng.random() < 0.5:
            drain, source = source, drain
        params = sorted(params, key=lambda word: rng.random())
        instance = f"X{number}"
        names[name] = instance
        lines.append(f"{instance} {drain} {gate} {source} {bulk} {model}")
        lines.append("+ " + " ".join(params))
    for number, dummy in enumerate(DUMMIES):
        lines.append(f"X{len(kept) + number} {dummy} w=1 l=1")
    for number, net in enumerate(PARASITIC_NETS):
        lines.append(f"C{number} {net} vss {0.2 + 0.1 * number:.1f}f")
    lines.append("C99 outp outn 0.35f")
    lines.append(".ends")
    return "\n".join(lines) + "\n", names


def noise_case(names):
    """print all lines of a noise2 plot for a few devices, with a total that they sum to."""
    lines = []
    power = 0.0

    def add(name, value):
        lines.append(f"{name} = {value:.10e}")

    # 40% of the power in gm3's mirror outputs, 10% of it flicker
    contributions = [
        ("xcore.xcore.xgm3", "XMOp1", "nfet", 0.36e-9 / 4, 0.04e-9 / 4),
        ("xcore.xcore.xgm3", "XMOp2", "nfet", 0.36e-9 / 4, 0.04e-9 / 4),
        ("xcore.xcore.xgm3", "XMOn1", "nfet", 0.36e-9 / 4, 0.04e-9 / 4),
        ("xcore.xcore.xgm3", "XMOn4", "nfet", 0.36e-9 / 4, 0.04e-9 / 4),
        ("xcore.xcore.xgm1", "XMDp1", "nfet", 0.25e-9, 0.05e-9),
        ("xcore.xcore.xgm1", "XM1p2", "pfet", 0.05e-9, 0.05e-9),
        ("xbias.xa0", "XM2", "nfet", 0.04e-9, 0.06e-9),
    ]
    models = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}
    for cell, device, kind, white, flicker in contributions:
        instance = names.get(device, device).lower() if "xgm" in cell else device.lower()
        model = models[kind] if "xgm" in cell else "sky130_fd_pr__nfet_01v8"
        path = f"onoise_total.m.xkhub.{cell}.{instance}.m{model}"
        add(path, (white + flicker) ** 0.5)
        add(path + ".1overf", flicker ** 0.5)
        add(path + ".id", (white * 0.9) ** 0.5)
        add(path + ".rbdb", (white * 0.1) ** 0.5)
        power += white + flicker
    resistor = 0.1e-9
    add("onoise_total_rinp", resistor ** 0.5)
    add("onoise_total_rinp_1overf", 0.0)
    add("onoise_total_rinp_thermal", resistor ** 0.5)
    power += resistor
    text = "\n".join([f"onoise_total = {power ** 0.5:.10e}"] + lines) + "\n"
    return text


def main():
    devices = schematic_devices()
    text, names = flat_netlist(devices, random.Random(1))
    (HERE / "khub_gm_flat.spice").write_text(text)
    text, _ = flat_netlist(devices, random.Random(1), dropped=[r"XMN[pn]\d"])
    (HERE / "khub_gm_flat_no_cancellation.spice").write_text(text)

    noise = noise_case(names)
    (HERE / "noise_flat.txt").write_text(noise)
    # cut short after the total line, as a run killed mid-write leaves it
    (HERE / "noise_flat_truncated.txt").write_text("\n".join(noise.splitlines()[:4]) + "\n")

    # empty, a NaN contribution, and a total 1.5% below the contributions' power
    (HERE / "noise_flat_empty.txt").write_text("")
    lines = noise.splitlines()
    name, _ = lines[7].split(" = ")
    lines[7] = f"{name} = nan"
    (HERE / "noise_flat_nan.txt").write_text("\n".join(lines) + "\n")
    name, value = noise.splitlines()[0].split(" = ")
    low = noise.replace(noise.splitlines()[0], f"{name} = {float(value) * 0.985 ** 0.5:.10e}", 1)
    (HERE / "noise_flat_total_low.txt").write_text(low)


if __name__ == "__main__":
    main()
