#!/usr/bin/env python3
"""Trim search bench: one ngspice run per sample, figures on stdout."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khub_meas import OutputError, read_wrdata  # noqa: E402
from khub_meas import trim  # noqa: E402
from khub_meas.spice import bench_environment, corner_run, run_batch  # noqa: E402


def fail(message):
    print(f"trim: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    # Only the corners' rows read the noise, the spans and every code's cutoff.
    # A mismatch sample is judged on its gain, common mode and trimmed cutoff,
    # so it runs the walk alone.
    every_code = corner_run()
    try:
        run_dir, header, netlist = bench_environment()
        (run_dir / ".spiceinit").write_text(trim.SPICEINIT)
        # records from an earlier run must never be read as this one's
        noise_path = run_dir / "noise.txt"
        for path in [noise_path, *trim.response_paths(run_dir).values()]:
            path.unlink(missing_ok=True)
        stdout, stderr = run_batch(run_dir, "trim", trim.build_deck(header, netlist, ROOT, every_code))
        trim.check_errors(stderr)
        log = trim.parse_log(stdout)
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
