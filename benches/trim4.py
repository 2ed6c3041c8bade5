#!/usr/bin/env python3
"""khub4 trim search bench: one ngspice run per corner or sample, figures on stdout."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khub_meas import OutputError, read_wrdata  # noqa: E402
from khub_meas import trim4  # noqa: E402
from khub_meas.spice import bench_environment  # noqa: E402


def fail(message):
    print(f"trim4: {message}", file=sys.stderr)
    sys.exit(1)


def corner_run():
    """True at a corner, where signoff sets no seed; a mismatch sample has one."""
    return not os.environ.get("SIGNOFF_SEED", "").strip()


def supply():
    text = os.environ.get("SIGNOFF_VDD", "").strip()
    try:
        return float(text)
    except ValueError:
        raise OutputError(f"SIGNOFF_VDD is '{text}', not a supply voltage (run through signoff)") from None


def main():
    try:
        run_dir, header, netlist = bench_environment()
        vdd = supply()
    except OutputError as error:
        fail(str(error))

    # The samples are judged on the trimmed cutoffs, gain, common mode and
    # offset, so only the corners run .noise.
    noise = corner_run()
    (run_dir / "trim4.sp").write_text(trim4.build_deck(header, netlist, ROOT, vdd, noise))
    (run_dir / ".spiceinit").write_text(trim4.SPICEINIT)

    # records from an earlier run must never be read as this one's
    records = {band: run_dir / trim4.noise_record(band) for band in trim4.BANDS}
    for path in records.values():
        path.unlink(missing_ok=True)

    try:
        result = subprocess.run(["ngspice", "-b", "trim4.sp"], cwd=run_dir,
                                capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot start ngspice ({error})")
    (run_dir / "trim4.log").write_text(result.stdout)
    (run_dir / "trim4.err").write_text(result.stderr)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}; see {run_dir / 'trim4.err'}")

    try:
        trim4.check_errors(result.stderr)
        run = trim4.parse_log(result.stdout)
        spectra = None
        if noise and run.code is not None:
            spectra = {band: read_wrdata(path, ["inoise_spectrum"], scale="frequency")
                       for band, path in records.items()}
        values = trim4.figures(run, spectra)
    except OutputError as error:
        fail(str(error))

    if run.note:
        print(f"# trim4 prediction failed ({run.note}), so every code was measured")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
