#!/usr/bin/env python3
"""Model biquad through a minute of synthetic ECG, figures on stdout."""

import json
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from khub_meas import OutputError, cutoff, gain_at, read_wrdata  # noqa: E402
from khub_meas import ecg, model  # noqa: E402
from khub_meas.spice import bench_environment, model_environment, run_deck  # noqa: E402
from khub_meas.trim import CODES, nearest_code  # noqa: E402

OSDI = ROOT / "build" / "model" / "khub_gm.osdi"
DURATION_S = 60.0
RATE_HZ = 2000.0
SEED = 1
# At 50 us the integration leaves about 1% of the rms error at tt, and at 100 us 4%.
MAX_STEP_S = 50e-6
RECORD_TOLERANCE_V = 1e-6

# every code's response on the transistors, for the trimmed code
TRIM_CONTROL = """\
.control
set wr_singlescale
set wr_vecnames
foreach k {codes}
  alterparam code = $k
  reset
  ac dec 50 1 2k
  let gain_db = vdb(outp, outn)
  wrdata response_code{{$k}}.txt gain_db
end
echo "trim_complete = 1"
.endc
.end
"""

# signoff's own .spiceinit loads the model from [spice] osdi before the deck is read
DECK = """\
* KHUB model biquad, synthetic ECG record
.include {header}
{parameters}
.include {root}/model/khub_gm_model.spice
.include {root}/cells/khub_biquad.spice
.include {root}/benches/surroundings.spice
Vsupply vdd 0 {{vdd}}
Xcore vdd 0 inp inn outp outn vcm 0 0 0 0 0 0 0 0 khub_biquad

* Record from its file, with the ac drive in series. The series source cancels the
* record's first value for the .ac, so the cutoff is taken at din = 0 as in the ac bench.
Vdin din record dc {cancel} ac 1
Arecord %vd([record 0]) record_file
.model record_file filesource (file="record.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

.control
set wr_singlescale
set wr_vecnames

ac dec 50 1 10k
let response = v(outp) - v(outn)
wrdata ac.txt response

alter vdin dc = 0
tran {step} {stop} 0 {max_step}
let vout = v(outp) - v(outn)
let vin = v(din)
wrdata output.txt vout vin
echo "ecg_complete = 1"
.endc
.end
"""


def fail(message):
    print(f"ecg: {message}", file=sys.stderr)
    sys.exit(1)


def trimmed_code(run_dir):
    """The code whose transistor cutoff lies nearest 250 Hz, from each code's response."""
    cutoffs = {}
    for code in CODES:
        data = read_wrdata(run_dir / f"response_code{code}.txt", ["gain_db"])
        cutoffs[code] = cutoff(data["frequency"], data["gain_db"])
    return nearest_code(cutoffs), cutoffs


def response(path):
    """Cutoff (Hz) and 10 Hz gain (dB) of the written .ac response."""
    data = read_wrdata(path, ["response"])
    frequency = next(iter(data.values())).real
    gain_db = 20 * np.log10(np.abs(data["response"]))
    try:
        return cutoff(frequency, gain_db), gain_at(frequency, gain_db, 10.0)
    except ValueError as error:
        raise OutputError(f"{path}: {error}") from None


def main():
    try:
        run_dir, header, netlist = bench_environment()
        model_environment(OSDI, run_dir)
    except OutputError as error:
        fail(str(error))

    # trimmed code on the transistors, then the model fitted at that code
    try:
        run_deck(run_dir, "trim", model.transistor_filter_deck(
            header, netlist, ROOT, control=TRIM_CONTROL.format(
                codes=" ".join(str(code) for code in CODES))), "trim_complete")
        code, cutoffs = trimmed_code(run_dir)
        run_deck(run_dir, "cell", model.cell_deck(header, netlist, code=code), "cell_complete")
        parameters = model.cell_parameters(run_dir)
    except (OutputError, ValueError) as error:
        fail(str(error))

    record = ecg.synthetic(duration_s=DURATION_S, rate_hz=RATE_HZ, seed=SEED)
    ecg.write_record(run_dir / "record.txt", record.time, record.value)
    (run_dir / "ecg.json").unlink(missing_ok=True)

    deck = DECK.format(
        header=Path(header).resolve(),
        parameters=model.param_lines(parameters),
        root=ROOT,
        cancel=f"{-record.value[0]:.12g}",
        step=f"{1 / RATE_HZ:g}",
        stop=f"{record.time[-1]:.12g}",
        max_step=f"{MAX_STEP_S:g}",
    )
    (run_dir / "ecg.sp").write_text(deck)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", "ecg.sp"], cwd=run_dir,
                                capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot start ngspice ({error})")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (run_dir / "ecg.log").write_text(result.stdout)
    (run_dir / "ecg.err").write_text(result.stderr)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}; see {run_dir / 'ecg.err'}")

    try:
        for line in (result.stdout + result.stderr).splitlines():
            if line.strip().lower().startswith("error"):
                raise OutputError(f"ngspice: {line.strip()}")
        if "ecg_complete = 1" not in result.stdout:
            raise OutputError("ngspice output stops before the end of the deck")

        fc_hz, gain_db = response(run_dir / "ac.txt")
        record_time, record_value = ecg.read_record(run_dir / "record.txt")
        output = read_wrdata(run_dir / "output.txt", ["vout", "vin"])
        time = next(iter(output.values()))

        # the simulated input must be the record itself, read back point for point
        drift = np.max(np.abs(output["vin"] - np.interp(time, record_time, record_value)))
        if drift > RECORD_TOLERANCE_V:
            raise OutputError(f"ngspice's input leaves the record by {drift:.3g} V")
        if abs(time[-1] - record_time[-1]) > 1 / RATE_HZ:
            raise OutputError(
                f"output ends at {time[-1]:.6g} s, the record at {record_time[-1]:.6g} s")

        gain = 10 ** (gain_db / 20)
        figures = ecg.compare(record_time, record_value, time, output["vout"], fc_hz, gain)
    except (OutputError, ValueError) as error:
        fail(str(error))

    (run_dir / "ecg.json").write_text(json.dumps({"fc_hz": fc_hz, "gain": gain}))
    values = {"trim_code": code, "fc_transistor_hz": cutoffs[code], "fc_hz": fc_hz,
              "gain_10hz_db": gain_db, **figures, "cpu_s": cpu_s}
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
