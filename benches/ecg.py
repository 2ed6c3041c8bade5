#!/usr/bin/env python3
"""Model biquad through a minute of synthetic ECG, figures on stdout."""

import json
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from khub_meas import OutputError, cutoff, gain_at, read_wrdata  # noqa: E402
from khub_meas import ecg, model, trim  # noqa: E402
from khub_meas.spice import (RESPONSE, bench_environment, model_environment,  # noqa: E402
                             read_response, run_deck)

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
  wrdata response_code{{$k}}.txt {response}
end
echo "trim_complete = 1"
.endc
.end
"""

# The record comes from its file, with the ac drive in series. The series source
# cancels the record's first value for the .ac, so the cutoff is taken at din = 0
# as in the ac bench.
SOURCE = """\
Vdin din record dc {cancel} ac 1
Arecord %vd([record 0]) record_file
.model record_file filesource (file="record.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)"""

CONTROL = """\
.control
set wr_singlescale
set wr_vecnames

ac dec 50 1 10k
wrdata ac.txt {response}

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


def response(path):
    """Cutoff (Hz) and 10 Hz gain (dB) of the written .ac response."""
    frequency, gain_db = read_response(path)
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
                codes=" ".join(str(code) for code in trim.CODES), response=RESPONSE)),
            "trim_complete")
        _, cutoffs = trim.measure(trim.read_responses(run_dir, trim.CODES))
        code = trim.nearest_code(cutoffs)
        run_deck(run_dir, "cell", model.cell_deck(header, netlist, code=code), "cell_complete")
        parameters = model.cell_parameters(run_dir)
        capacitors = model.capacitor_array(netlist, run_dir)
    except (OutputError, ValueError) as error:
        fail(str(error))

    record = ecg.synthetic(duration_s=DURATION_S, rate_hz=RATE_HZ, seed=SEED)
    ecg.write_record(run_dir / "record.txt", record.time, record.value)
    (run_dir / "ecg.json").unlink(missing_ok=True)

    deck = model.model_filter_deck(
        header, ROOT, parameters, capacitors,
        source=SOURCE.format(cancel=f"{-record.value[0]:.12g}"),
        control=CONTROL.format(response=RESPONSE, step=f"{1 / RATE_HZ:g}",
                               stop=f"{record.time[-1]:.12g}", max_step=f"{MAX_STEP_S:g}"))

    try:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run_deck(run_dir, "ecg", deck, "ecg_complete")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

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
