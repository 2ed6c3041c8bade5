#!/usr/bin/env python3
"""khub4 trim search bench: one ngspice run per corner or sample, figures on stdout."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khub_meas import OutputError, read_wrdata  # noqa: E402
from khub_meas import trim4  # noqa: E402
from khub_meas.spice import bench_environment, corner_run, run_batch  # noqa: E402


def fail(message):
    print(f"trim4: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    # The samples are judged on the trimmed cutoffs, gain, common mode and
    # offset, so only the corners run .noise.
    noise = corner_run()
    try:
        run_dir, header, netlist = bench_environment()
        (run_dir / ".spiceinit").write_text(trim4.SPICEINIT)
        # records from an earlier run must never be read as this one's
        records = {band: run_dir / trim4.noise_record(band) for band in trim4.BANDS}
        for path in records.values():
            path.unlink(missing_ok=True)
        stdout, stderr = run_batch(run_dir, "trim4", trim4.build_deck(header, netlist, ROOT, noise))
        trim4.check_errors(stderr)
        run = trim4.parse_log(stdout)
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
