"""Cutoff trim search: the ngspice deck and the reading of its output."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .analysis import cutoff, gain_at, integrated_noise
from .spice import RESPONSE, OutputError, read_figures, read_response

TARGET_HZ = 250.0
CODES = range(8)
DEFAULT_CODE = 3
NOISE_BAND_HZ = (0.5, 250.0)
NOISE_POINTS = 500
FC_WINDOW = 0.10
VCM_TARGET_V = 0.5
VCM_WINDOW_V = 0.05
REFERENCE_HZ = 10.0
TIE_HZ = 1e-3
RESPONSE_FILE = "response_code{code}.txt"

# ngspice's figures must match ours within 0.1%. Gains are compared as linear
# ratios, because 0.1% of a figure near 0 dB is no tolerance at all.
MEAS_TOLERANCE = 1e-3
GAIN_TOLERANCE_DB = 20 * math.log10(1 + MEAS_TOLERANCE)

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set num_threads=1
set numdgt=10
"""

# A decade sweep stops short of its end frequency, so .noise runs a linear
# sweep whose points land on both band edges (0.5 Hz steps).
#
# A failed meas leaves its vector as it was, so every per-code figure gets its
# own name and a sentinel first: the gain starts at -1000 dB and the crossing
# at -1 Hz. The best distance is carried as printed text, so a code must beat
# it by TIE_HZ, which keeps the lower code on a tie as nearest_code does.
#
# meas interpolates the crossing on a straight line in frequency, which reads
# the corner about 0.02% low on this sweep. That is enough to pick another code
# than our own figures on a near tie, so the crossing is refined on a parabola
# through three points in log frequency, as khub_meas.analysis.cutoff does.
# Indexing past the end of a vector returns its last value, hence the guard.
_CONTROL = """\
.control
set wr_singlescale
set wr_vecnames
set best = -1
set best_distance = 1e30

foreach k {codes}
  alterparam code = $k
  reset
  ac dec 50 1 2k
  wrdata response_code{{$k}}.txt {response}
  let gain = {response}
  let gain_10hz_db_code$k = -1000
  let fc_line_code$k = -1
  meas ac gain_10hz_db_code$k find gain at={reference}
  let target = gain_10hz_db_code$k - 3
  meas ac fc_line_code$k when gain=target fall=1
  if gain_10hz_db_code$k > -999
    if fc_line_code$k > 0
      let index = floor(mean(real(frequency) lt fc_line_code$k) * length(gain) + 0.5)
      if index < length(gain) - 1
        let u = log10(real(frequency))
        let step = (u[index + 1] - u[index - 1]) / 2
        let slope = (gain[index + 1] - gain[index - 1]) / (2 * step)
        let bend = (gain[index + 1] - 2 * gain[index] + gain[index - 1]) / (2 * step * step)
        let rest = target - gain[index]
        let discriminant = slope * slope + 4 * bend * rest
        if discriminant >= 0
          let fc_hz_code$k = 10 ^ (u[index] + 2 * rest / (slope - sqrt(discriminant)))
          print fc_hz_code$k
          let distance = abs(fc_hz_code$k - {target})
          if distance < $best_distance - {tie}
            set best_distance = "$&distance"
            set best = $k
          end
        end
      end
    end
  end
end

echo "trim_code = $best"
if $best >= 0
  alterparam code = $best
  reset
  noise v(outp,outn) vdin lin {noise_points} {noise_low} {noise_high}
  setplot previous
  wrdata noise.txt inoise_spectrum
  op
  let vcm = (v(outp) + v(outn)) / 2
  let offset = v(outp) - v(outn)
  echo "trim_vcm_v = $&vcm"
  echo "trim_offset_v = $&offset"
end
echo "trim_complete = 1"
.endc
.end
"""


def control(codes=CODES):
    """The deck's .control section: every code's .ac, then .noise and .op at the best code."""
    return _CONTROL.format(
        codes=" ".join(str(code) for code in codes),
        response=RESPONSE,
        reference=f"{REFERENCE_HZ:g}",
        target=f"{TARGET_HZ:g}",
        tie=f"{TIE_HZ:g}",
        noise_low=f"{NOISE_BAND_HZ[0]:g}",
        noise_high=f"{NOISE_BAND_HZ[1]:g}",
        noise_points=NOISE_POINTS,
    )


def build_deck(header, netlist, root):
    """Deck for one sample: every code's .ac, then .noise and .op at the best code."""
    root = Path(root).resolve()
    lines = [
        "* KHUB trim search",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {root / 'cells' / 'khub_biquad.spice'}",
        f".include {root / 'cells' / 'khub.spice'}",
        f".include {root / 'benches' / 'fixture.spice'}",
        "Vsupply vdd 0 {vdd}",
        "Iref vdd iref 20n",
        "Vdin din 0 dc 0 ac 1",
        "",
    ]
    return "\n".join(lines) + "\n" + control()


_MEAS_FAILURE = re.compile(r"^Error: measure\s+(gain_10hz_db|fc_line)_code\d\b")


def check_errors(stderr):
    """Raise on any ngspice error other than a per-code measure that found nothing."""
    for line in stderr.splitlines():
        line = line.strip()
        if line.lower().startswith("error") and not _MEAS_FAILURE.match(line):
            raise OutputError(f"ngspice: {line}")


@dataclass
class TrimRun:
    gain_db: dict = field(default_factory=dict)
    fc_hz: dict = field(default_factory=dict)
    code: int = None
    vcm_v: float = None
    offset_v: float = None

    @property
    def measured(self):
        return sorted(code for code in self.fc_hz if code in self.gain_db)


def nearest_code(fc_hz, target=TARGET_HZ):
    """Code whose cutoff is nearest the target, picked as the deck picks it.

    Codes are taken in rising order and a later one wins only when it is
    nearer by more than TIE_HZ, so the lower code wins a tie.
    """
    best = None
    for code in sorted(fc_hz):
        distance = abs(fc_hz[code] - target)
        if best is None or distance < best_distance - TIE_HZ:
            best, best_distance = code, distance
    return best


def parse_log(stdout):
    """Read the trim deck's output into a TrimRun of ngspice's own figures.

    A code without a cutoff is left out of fc_hz. The output must reach its
    closing line, and the code that ngspice chose must be the nearest by its
    own figures.
    """
    figures = read_figures(stdout, "trim output")
    if figures.get("trim_complete") != 1:
        raise OutputError("trim output is truncated (no trim_complete line)")
    if "trim_code" not in figures:
        raise OutputError("trim output has no trim_code line")

    run = TrimRun()
    for code in CODES:
        gain = figures.get(f"gain_10hz_db_code{code}")
        fc = figures.get(f"fc_hz_code{code}")
        if gain is None:
            continue
        run.gain_db[code] = gain
        if fc is not None and fc > 0:
            run.fc_hz[code] = fc

    chosen = int(figures["trim_code"])
    expected = nearest_code(run.fc_hz)
    if expected is None:
        if chosen != -1:
            raise OutputError(f"ngspice chose code {chosen} but no code was measured")
        return run
    if chosen not in run.fc_hz:
        raise OutputError(f"ngspice chose code {chosen}, which has no measured cutoff")
    if chosen != expected:
        raise OutputError(f"ngspice chose code {chosen}, but code {expected} is nearer {TARGET_HZ:g} Hz")
    run.code = chosen

    for name in ("trim_vcm_v", "trim_offset_v"):
        if name not in figures:
            raise OutputError(f"trim output has no {name} line for code {chosen}")
    run.vcm_v = figures["trim_vcm_v"]
    run.offset_v = figures["trim_offset_v"]
    return run


def response_paths(folder):
    return {code: Path(folder) / RESPONSE_FILE.format(code=code) for code in CODES}


def read_responses(folder):
    """Every code's response as the deck wrote it, {code: (frequency, gain in dB)}."""
    return {code: read_response(path) for code, path in response_paths(folder).items()}


def measure(responses):
    """Our own 10 Hz gain and cutoff of every code, as two dicts.

    A response that never falls 3 dB below its 10 Hz gain has no cutoff and
    is left out of the second dict, as the deck leaves out its code.
    """
    gains, cutoffs = {}, {}
    for code, (freq, gain) in sorted(responses.items()):
        try:
            gains[code] = gain_at(freq, gain, REFERENCE_HZ)
        except ValueError as error:
            raise OutputError(f"response of code {code}: {error}") from None
        try:
            cutoffs[code] = cutoff(freq, gain, REFERENCE_HZ)
        except ValueError:
            continue
    return gains, cutoffs


def confirm(run, responses):
    """A TrimRun that carries our figures, once ngspice's agree with them.

    Every code that ngspice measured must be measured here too and the other
    way round, each meas must agree within MEAS_TOLERANCE, and ngspice's
    choice must be our nearest code.
    """
    if sorted(responses) != list(CODES):
        raise OutputError(f"responses of codes {sorted(responses)}, expected {list(CODES)}")
    gains, cutoffs = measure(responses)

    for code in CODES:
        if code not in run.gain_db:
            raise OutputError(f"code {code}: ngspice printed no 10 Hz gain, the response gives "
                              f"{gains[code]:.6g} dB")
        if abs(run.gain_db[code] - gains[code]) > GAIN_TOLERANCE_DB:
            raise OutputError(f"code {code}: ngspice's 10 Hz gain {run.gain_db[code]:.6g} dB differs "
                              f"from the response's {gains[code]:.6g} dB")
        if (code in run.fc_hz) != (code in cutoffs):
            found, missed = ("ngspice", "the response") if code in run.fc_hz else ("the response", "ngspice")
            raise OutputError(f"code {code}: {found} gives a cutoff and {missed} none")
        if code in cutoffs and abs(run.fc_hz[code] - cutoffs[code]) > MEAS_TOLERANCE * cutoffs[code]:
            raise OutputError(f"code {code}: ngspice's cutoff {run.fc_hz[code]:.6g} Hz differs from "
                              f"the response's {cutoffs[code]:.6g} Hz by more than {MEAS_TOLERANCE:.1%}")

    nearest = nearest_code(cutoffs)
    if nearest != run.code:
        raise OutputError(f"ngspice chose code {run.code}, but the responses put code {nearest} "
                          f"nearest {TARGET_HZ:g} Hz")
    return TrimRun(gain_db=gains, fc_hz=cutoffs, code=run.code, vcm_v=run.vcm_v, offset_v=run.offset_v)


def figures(run, noise=None):
    """Figures of one sample, in printing order.

    noise is the wrdata record of inoise_spectrum at the chosen code. We
    integrate it ourselves: after alterparam and reset, ngspice's own
    inoise_total of a linear sweep can come out NaN. A record cut short no
    longer reaches 250 Hz and fails the integration.
    """
    if run.code is None:
        return {"in_window": 0}
    if noise is None:
        raise OutputError("no noise record for the chosen code")

    scale = next(iter(noise))
    if "inoise_spectrum" not in noise:
        raise OutputError("noise record has no inoise_spectrum")
    try:
        noise_v = integrated_noise(noise[scale], noise["inoise_spectrum"], *NOISE_BAND_HZ)
    except ValueError as error:
        raise OutputError(f"noise record: {error}") from None

    fc = run.fc_hz[run.code]
    in_window = (abs(fc - TARGET_HZ) <= FC_WINDOW * TARGET_HZ
                 and abs(run.vcm_v - VCM_TARGET_V) <= VCM_WINDOW_V)
    result = {
        "code": run.code,
        "fc_hz": fc,
        "gain_10hz_db": run.gain_db[run.code],
        "noise_uvrms": noise_v * 1e6,
        "vcm_v": run.vcm_v,
        "offset_mv": run.offset_v * 1e3,
        "in_window": int(in_window),
    }
    for code in run.measured:
        result[f"fc_code{code}_hz"] = run.fc_hz[code]
    if 7 in run.fc_hz and DEFAULT_CODE in run.fc_hz:
        result["span_up"] = run.fc_hz[7] / run.fc_hz[DEFAULT_CODE]
    if 0 in run.fc_hz and DEFAULT_CODE in run.fc_hz:
        result["span_down"] = run.fc_hz[0] / run.fc_hz[DEFAULT_CODE]
    return result
