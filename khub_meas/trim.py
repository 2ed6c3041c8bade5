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

# The walk starts at code 011 and steps toward the target until a code reaches
# or passes it, then keeps the nearest code it measured. Where the cutoff rises
# with the code that is the full search's choice. A code without a cutoff, or a
# step that moves the cutoff the wrong way, ends the walk: every code is then
# measured and searched, and trim_walk prints 0. With every_code set, as at the
# corners, the codes that the walk left out are measured afterwards for the span
# rows and the per-code table, and .noise runs at the chosen code.
#
# The output common mode and offset come from the operating point that each
# .ac keeps (keepopinfo), which saves a reset and .op at the chosen code. The
# option must stand in the netlist, because reset drops one set in .control.
#
# A decade sweep stops short of its end frequency, so .noise runs a linear
# sweep whose points land on both band edges (0.5 Hz steps).
#
# A failed meas leaves its vector as it was, so every per-code figure gets its
# own name and a sentinel first: the gain starts at -1000 dB and the crossing
# at -1 Hz. Cutoffs are kept in fcs, -1 for a code without one. The best
# distance is carried as printed text, so a code must beat it by TIE_HZ, which
# keeps the lower code on a tie as nearest_code does.
#
# meas interpolates the crossing on a straight line in frequency, which reads
# the corner about 0.02% low on this sweep. That is enough to pick another code
# than our own figures on a near tie, so the crossing is refined on a parabola
# through three points in log frequency, as khub_meas.analysis.cutoff does.
# Indexing past the end of a vector returns its last value, hence the guard.
_CONTROL = """\
.options keepopinfo
.control
set wr_singlescale
set wr_vecnames
let fcs = vector(8) * 0 - 1
let vcms = vector(8) * 0
let offsets = vector(8) * 0
let done = vector(8) * 0
let walked = vector(8) * 0
set k = {start}
set previous = -1
set direction = 0
set walking = 1
set searching = 1

while $searching > 0
  destroy all
  alterparam code = $k
  reset
  ac dec 50 1 2k
  wrdata response_code{{$k}}.txt {response}
  let gain = {response}
  let gain_10hz_db_code$k = -1000
  let fc_line_code$k = -1
  meas ac gain_10hz_db_code$k find gain at={reference}
  let level = gain_10hz_db_code$k - 3
  meas ac fc_line_code$k when gain=level fall=1
  if gain_10hz_db_code$k > -999
    if fc_line_code$k > 0
      let index = floor(mean(real(frequency) lt fc_line_code$k) * length(gain) + 0.5)
      if index < length(gain) - 1
        let u = log10(real(frequency))
        let step = (u[index + 1] - u[index - 1]) / 2
        let slope = (gain[index + 1] - gain[index - 1]) / (2 * step)
        let bend = (gain[index + 1] - 2 * gain[index] + gain[index - 1]) / (2 * step * step)
        let rest = level - gain[index]
        let discriminant = slope * slope + 4 * bend * rest
        if discriminant >= 0
          let fc_hz_code$k = 10 ^ (u[index] + 2 * rest / (slope - sqrt(discriminant)))
          print fc_hz_code$k
          let fcs[$k] = fc_hz_code$k
        end
      end
    end
  end
  let vcms[$k] = (op1.v(outp) + op1.v(outn)) / 2
  let offsets[$k] = op1.v(outp) - op1.v(outn)
  let done[$k] = 1
  set next = -1

  * walk step
  if $walking = 1
    if fcs[$k] < 0
      echo "# trim walk: code $k has no cutoff, so every code is searched"
      set walking = 0
    end
  end
  if $walking = 1
    if $previous < 0
      if fcs[$k] < {target}
        set direction = 1
      end
      if fcs[$k] > {target}
        set direction = -1
      end
    else
      let rise = $direction * (fcs[$k] - fcs[$previous])
      if rise <= 0
        echo "# trim walk: code $k moves the cutoff the wrong way from code $previous, so every code is searched"
        set walking = 0
      end
    end
  end
  if $walking = 1
    let walked[$k] = 1
    let ahead = $direction * ({target} - fcs[$k])
    let following = $k + $direction
    set previous = $k
    set walking = 2
    if ahead > 0
      if following >= 0
        if following <= 7
          set next = "$&following"
          set walking = 1
        end
      end
    end
  end

  * codes left after the walk
  set others = 1
  if $walking = 1
    set others = 0
  end
  if $walking = 2
    set others = {every_code}
  end
  if $others = 1
    foreach code 7 6 5 4 3 2 1 0
      if done[$code] = 0
        set next = $code
      end
    end
  end
  if $next < 0
    set searching = 0
  else
    set k = $next
  end
end

* nearest of the walked codes, or of every code once the walk broke
set best = -1
set best_distance = 1e30
foreach k 0 1 2 3 4 5 6 7
  let candidate = fcs[$k] ge 0
  if $walking = 2
    let candidate = candidate * walked[$k]
  end
  if candidate > 0
    let distance = abs(fcs[$k] - {target})
    if distance < $best_distance - {tie}
      set best_distance = "$&distance"
      set best = $k
    end
  end
end

if $walking = 2
  echo "trim_walk = 1"
else
  echo "trim_walk = 0"
end
echo "trim_code = $best"
if $best >= 0
  if {every_code} = 1
    alterparam code = $best
    reset
    noise v(outp,outn) vdin lin {noise_points} {noise_low} {noise_high}
    setplot previous
    wrdata noise.txt inoise_spectrum
  end
  let vcm = vcms[$best]
  let offset = offsets[$best]
  echo "trim_vcm_v = $&vcm"
  echo "trim_offset_v = $&offset"
end
echo "trim_complete = 1"
.endc
.end
"""


def control(every_code=True):
    """The deck's .control section: the walk, then the chosen code's operating point (and .noise with every_code)."""
    return _CONTROL.format(
        start=DEFAULT_CODE,
        every_code=int(bool(every_code)),
        response=RESPONSE,
        reference=f"{REFERENCE_HZ:g}",
        target=f"{TARGET_HZ:g}",
        tie=f"{TIE_HZ:g}",
        noise_low=f"{NOISE_BAND_HZ[0]:g}",
        noise_high=f"{NOISE_BAND_HZ[1]:g}",
        noise_points=NOISE_POINTS,
    )


def build_deck(header, netlist, root, every_code=True):
    """Deck for one sample: the walk's .ac runs, then the chosen code's figures (and .noise with every_code)."""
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
    return "\n".join(lines) + "\n" + control(every_code)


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
    walked: bool = True
    every_code: bool = True
    note: str = None

    @property
    def measured(self):
        return sorted(code for code in self.fc_hz if code in self.gain_db)


class WalkBroken(Exception):
    """The walk met a code without a cutoff, or a step that moved the cutoff the wrong way."""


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


def walk(fc_hz, measured, target=TARGET_HZ, start=DEFAULT_CODE):
    """Code that the walk keeps, and the codes it went through, as (code, path).

    The walk starts at code 011, steps toward the target until a code reaches or
    passes it or the code range ends, and keeps the nearest code of its path.
    measured holds every code that was simulated. A measured code without a
    cutoff, or a step that moves the cutoff the wrong way, raises WalkBroken; a
    code that the walk needs and nobody measured is an OutputError.
    """
    path, code, direction = [], start, 0
    while True:
        if code not in measured:
            raise OutputError(f"the walk needs code {code}, which was not measured")
        if code not in fc_hz:
            raise WalkBroken(f"code {code} has no cutoff")
        if not path:
            direction = int(fc_hz[code] < target) - int(fc_hz[code] > target)
        elif direction * (fc_hz[code] - fc_hz[path[-1]]) <= 0:
            raise WalkBroken(f"code {code} moves the cutoff the wrong way from code {path[-1]}")
        path.append(code)
        following = code + direction
        if direction * (target - fc_hz[code]) <= 0 or following not in CODES:
            break
        code = following
    return nearest_code({code: fc_hz[code] for code in path}, target), path


def choice(fc_hz, measured, walked):
    """Code that the deck must choose, and why its walk broke (None where it went through).

    walked tells whether the deck's walk went through. Where it broke, every
    code must have been measured, and the nearest of them is the choice.
    """
    try:
        code, _ = walk(fc_hz, measured)
    except WalkBroken as broken:
        if walked:
            raise OutputError(f"the walk went through, but {broken}") from None
        missing = sorted(set(CODES) - set(measured))
        if missing:
            raise OutputError(f"{broken}, but codes {missing} were never searched") from None
        return nearest_code(fc_hz), str(broken)
    if not walked:
        raise OutputError(f"every code was searched, but the walk goes through to code {code}")
    return code, None


def parse_log(stdout):
    """Read the trim deck's output into a TrimRun of ngspice's own figures.

    A code without a cutoff is left out of fc_hz. The output must reach its
    closing line, and the code that ngspice chose must be the walk's choice, or
    the nearest of every code where the walk broke, by its own figures.
    """
    figures = read_figures(stdout, "trim output")
    if figures.get("trim_complete") != 1:
        raise OutputError("trim output is truncated (no trim_complete line)")
    for name in ("trim_walk", "trim_code"):
        if name not in figures:
            raise OutputError(f"trim output has no {name} line")

    run = TrimRun(walked=figures["trim_walk"] == 1)
    for code in CODES:
        gain = figures.get(f"gain_10hz_db_code{code}")
        fc = figures.get(f"fc_hz_code{code}")
        if gain is None:
            continue
        run.gain_db[code] = gain
        if fc is not None and fc > 0:
            run.fc_hz[code] = fc

    chosen = int(figures["trim_code"])
    expected, run.note = choice(run.fc_hz, set(run.gain_db), run.walked)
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


def read_responses(folder, codes=()):
    """Responses as the deck wrote them, {code: (frequency, gain in dB)}.

    Every code in codes must have its record, and any other record in the
    folder is read too.
    """
    paths = response_paths(folder)
    wanted = sorted(set(codes) | {code for code, path in paths.items() if path.exists()})
    return {code: read_response(paths[code]) for code in wanted}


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


def confirm(run, responses, every_code=True):
    """A TrimRun that carries our figures, once ngspice's agree with them.

    Every code that ngspice measured must have its response and the other way
    round, each meas must agree within MEAS_TOLERANCE, and ngspice's choice
    must be the one that our figures give. With every_code, all eight codes
    must be there, and where the walk went through, its choice must also be
    the nearest of them all, which it is wherever the cutoff rises with the code.
    """
    measured = sorted(responses)
    if every_code and measured != list(CODES):
        raise OutputError(f"responses of codes {measured}, expected {list(CODES)}")
    gains, cutoffs = measure(responses)

    for code in sorted(set(measured) | set(run.gain_db)):
        if code not in gains:
            raise OutputError(f"code {code}: ngspice printed a 10 Hz gain but wrote no response")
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

    expected, note = choice(cutoffs, set(measured), run.walked)
    if expected != run.code:
        raise OutputError(f"ngspice chose code {run.code}, but the responses put code {expected} "
                          f"nearest {TARGET_HZ:g} Hz")
    if every_code and run.walked and nearest_code(cutoffs) != expected:
        raise OutputError(f"the walk chose code {expected}, but code {nearest_code(cutoffs)} is the "
                          f"nearest of every code")
    return TrimRun(gain_db=gains, fc_hz=cutoffs, code=run.code, vcm_v=run.vcm_v, offset_v=run.offset_v,
                   walked=run.walked, every_code=every_code, note=note)


def figures(run, noise=None):
    """Figures of one sample, in printing order.

    noise is the wrdata record of inoise_spectrum at the chosen code, which a
    run of every code must have and a walk alone does not make. We integrate
    it ourselves: after alterparam and reset, ngspice's own inoise_total of a
    linear sweep can come out NaN. A record cut short no longer reaches 250 Hz
    and fails the integration.
    """
    if run.code is None:
        return {"in_window": 0, "full_search": int(not run.walked)}

    fc = run.fc_hz[run.code]
    in_window = (abs(fc - TARGET_HZ) <= FC_WINDOW * TARGET_HZ
                 and abs(run.vcm_v - VCM_TARGET_V) <= VCM_WINDOW_V)
    result = {"code": run.code, "fc_hz": fc, "gain_10hz_db": run.gain_db[run.code]}
    if run.every_code:
        result["noise_uvrms"] = integrated_input_noise(noise) * 1e6
    result.update({
        "vcm_v": run.vcm_v,
        "offset_mv": run.offset_v * 1e3,
        "in_window": int(in_window),
        "full_search": int(not run.walked),
    })
    for code in run.measured:
        result[f"fc_code{code}_hz"] = run.fc_hz[code]
    if 7 in run.fc_hz and DEFAULT_CODE in run.fc_hz:
        result["span_up"] = run.fc_hz[7] / run.fc_hz[DEFAULT_CODE]
    if 0 in run.fc_hz and DEFAULT_CODE in run.fc_hz:
        result["span_down"] = run.fc_hz[0] / run.fc_hz[DEFAULT_CODE]
    return result


def integrated_input_noise(noise):
    """Input-referred noise in V rms over the noise band, from the chosen code's record."""
    if noise is None:
        raise OutputError("no noise record for the chosen code")
    scale = next(iter(noise))
    if "inoise_spectrum" not in noise:
        raise OutputError("noise record has no inoise_spectrum")
    try:
        return integrated_noise(noise[scale], noise["inoise_spectrum"], *NOISE_BAND_HZ)
    except ValueError as error:
        raise OutputError(f"noise record: {error}") from None
