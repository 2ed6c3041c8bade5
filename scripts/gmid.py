#!/usr/bin/env python3
"""gm/ID tables of the SKY130 devices that khub_gm uses, at the KHUB corners.

Usage: python3 scripts/gmid.py OUTDIR [--vds 0.3]
Writes OUTDIR/<device>_<corner>.csv with one row per length and gate voltage.
"""

import argparse
import csv
import os
import subprocess
import sys
import tempfile

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

CORNERS = {
    "tt": {"process": "tt", "temp": 27},
    "ss": {"process": "ss", "temp": 0},
    "ff": {"process": "ff", "temp": 70},
}

DEVICES = {
    "nfet_01v8": {"polarity": 1, "lengths": [0.5, 1, 2, 4, 8, 16]},
    "nfet_01v8_lvt": {"polarity": 1, "lengths": [0.5, 1, 2, 4, 8, 16]},
    "pfet_01v8": {"polarity": -1, "lengths": [0.5, 1, 2, 4, 8, 16]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 1, 2, 4, 8, 16]},
}

WIDTH = 10.0
COLUMNS = ["length_um", "vgs", "id", "id_per_um", "gm", "gds", "gm_id", "gm_gds", "vdsat", "vth", "cgg"]
PARAMETERS = ["id", "gm", "gds", "vdsat", "vth", "cgg"]


def header(corner):
    process = CORNERS[corner]["process"]
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {PDK}/continuous/parameters_fet_{process}.spice",
        f".include {PDK}/continuous/parameters_res_nom.spice",
        f".include {PDK}/continuous/parameters_cap_nom.spice",
        f".include {PDK}/continuous/models_global.spice",
        f".include {PDK}/continuous/models_fet.spice",
        f".include {PDK}/corners/{process}.spice",
        f".include {PDK}/corners/{process}/specialized_cells.spice",
        f".temp {CORNERS[corner]['temp']}",
    ]
    return "\n".join(lines)


def deck(device, corner, vds, data):
    spec = DEVICES[device]
    sign = spec["polarity"]
    lines = [f"* gm/ID sweep of {device} at {corner}", header(corner)]

    # Source and bulk at 0 V for every device; a pfet sees negative vgs and vds.
    lines.append(f"Vg g 0 0")
    saves = []
    for index, length in enumerate(spec["lengths"]):
        perimeter = 2 * (WIDTH + 0.29)
        area = WIDTH * 0.29
        lines.append(f"Vd{index} d{index} 0 {sign * vds}")
        lines.append(
            f"XM{index} d{index} g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 "
            f"ad={area:.3f} as={area:.3f} pd={perimeter:.3f} ps={perimeter:.3f}"
        )
        name = f"@m.xm{index}.msky130_fd_pr__{device}"
        saves += [f"{name}[{parameter}]" for parameter in PARAMETERS]

    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("save " + " ".join(saves))
    lines.append(f"dc Vg 0 {sign * 1.2} {sign * 0.01}")
    lines.append(f"wrdata {data} " + " ".join(saves))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def sweep(device, corner, vds, workdir):
    data = os.path.join(workdir, f"{device}_{corner}.dat")
    path = os.path.join(workdir, f"{device}_{corner}.sp")
    with open(path, "w") as handle:
        handle.write(deck(device, corner, vds, data))
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(data):
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"gmid: ngspice failed on {device} at {corner}")

    # wrdata repeats the sweep value before every vector
    rows = []
    lengths = DEVICES[device]["lengths"]
    sign = DEVICES[device]["polarity"]
    with open(data) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            values = [float(field) for field in fields]
            vgs = abs(values[0])
            vectors = values[1::2]
            for index, length in enumerate(lengths):
                identity, gm, gds, vdsat, vth, cgg = vectors[index * 6:(index + 1) * 6]
                current = abs(identity)
                if current <= 0:
                    continue
                rows.append({
                    "length_um": length,
                    "vgs": vgs,
                    "id": current,
                    "id_per_um": current / WIDTH,
                    "gm": gm,
                    "gds": gds,
                    "gm_id": gm / current,
                    "gm_gds": gm / gds if gds > 0 else float("inf"),
                    "vdsat": abs(vdsat),
                    "vth": abs(vth),
                    "cgg": cgg,
                })
    rows.sort(key=lambda row: (row["length_um"], row["vgs"]))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("outdir")
    parser.add_argument("--vds", type=float, default=0.3, help="drain-source voltage magnitude (V)")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES))
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    arguments = parser.parse_args()

    os.makedirs(arguments.outdir, exist_ok=True)
    with tempfile.TemporaryDirectory() as workdir:
        for device in arguments.device or DEVICES:
            for corner in arguments.corner or CORNERS:
                rows = sweep(device, corner, arguments.vds, workdir)
                path = os.path.join(arguments.outdir, f"{device}_{corner}.csv")
                with open(path, "w", newline="") as handle:
                    writer = csv.DictWriter(handle, fieldnames=COLUMNS)
                    writer.writeheader()
                    for row in rows:
                        writer.writerow({key: f"{value:.6g}" for key, value in row.items()})
                print(f"{path}: {len(rows)} rows")


if __name__ == "__main__":
    main()
