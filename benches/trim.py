#!/usr/bin/env python3
"""Trim search bench: one ngspice run per sample, figures on stdout."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khub_meas import OutputError, read_wrdata  # noqa: E402
from khub_meas import trim  # noqa: E402
from khub_meas.spice import bench_environment  # noqa: E402


def fail(message):
    print(f"trim: {message}", file=sys.stderr)
    sys.exit(1)


def corner_run():
    """True at a corner, where signoff sets no seed; a mismatch sample has one."""
    return not os.environ.get("SIGNOFF_SEED", "").strip()


def main():
    try:
        run_dir, header, netlist = bench_environment()
    except OutputError as error:
        fail(str(error))

    # Only the corners' rows read the noise, the spans and every code's cutoff.
    # A mismatch sample is judged on its gain, common mode and trimmed cutoff,
    # so it runs the walk alone.
    every_code = corner_run()
    (run_dir / "trim.sp").write_text(trim.build_deck(header, netlist, ROOT, every_code))
    (run_dir / ".spiceinit").write_text(trim.SPICEINIT)

    # records from an earlier run must never be read as this one's
    noise_path = run_dir / "noise.txt"
    for path in [noise_path, *trim.response_paths(run_dir).values()]:
        path.unlink(missing_ok=True)

    try:
        result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=run_dir,
                                capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot start ngspice ({error})")
    (run_dir / "trim.log").write_text(result.stdout)
    (run_dir / "trim.err").write_text(result.stderr)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}; see {run_dir / 'trim.err'}")

    try:
        trim.check_errors(result.stderr)
        log = trim.parse_log(result.stdout)
        run = trim.confirm(log, trim.read_responses(run_dir, log.gain_db), every_code)
        noise = (read_wrdata(noise_path, ["inoise_spectrum"], scale="frequency")
                 if every_code and run.code is not None else None)
        values = trim.figures(run, noise)
    except OutputError as error:
        fail(str(error))

    if run.note:
        print(f"# trim walk broke ({run.note}), so every code was searched")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
