"""khub4 trim search: one code for both bands, predicted from code 011 and confirmed."""

import re
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from . import trim
from .analysis import integrated_noise
from .spice import RESPONSE, OutputError, read_figures

CODES = trim.CODES
DEFAULT_CODE = trim.DEFAULT_CODE

# band pin level, nominal cutoff and the frequencies read in each band
BANDS = (1, 0)
TARGET_HZ = {1: 150.0, 0: 40.0}
REFERENCE_HZ = {1: 10.0, 0: 5.0}
STOPBAND_HZ = {1: 600.0, 0: 160.0}
SWEEP_HZ = {1: (10.0, 700.0), 0: (5.0, 200.0)}
SWEEP_PER_DECADE = 50
NOISE_LOW_HZ = 0.5
NOISE_STEP_HZ = 0.5

FC_WINDOW = trim.FC_WINDOW
VCM_TARGET_V = trim.VCM_TARGET_V
VCM_WINDOW_V = trim.VCM_WINDOW_V

# Cutoff at each code over code 011, the mean of khub's trim bench at tt, slow
# and fast in the whole sign-off run of main 55ea562 (RUN_TABLES of khub's
# trim tests). The three corners agree within 0.1%, so the law is taken as
# the same at every corner and in both bands.
CODE_LAW = (0.7749, 0.8531, 0.9280, 1.0, 1.0695, 1.1367, 1.2021, 1.2656)

# A neighbour is confirmed too where a 1% error in the prediction would change
# the choice, and the search falls back to every code where a confirmed code
# misses by more than that against an unmeasured neighbour's prediction.
MARGIN = 0.01
SCALES = (1 - MARGIN, 1 + MARGIN)

# Errors are compared as relative errors, and a later code must beat the best
# by TIE, so the lower code wins a tie in the deck and here alike.
TIE = 1e-9

SPICEINIT = trim.SPICEINIT


def label(band):
    return f"{TARGET_HZ[band]:g}"


# Search in ngspice
#
# The deck mirrors search() below. Each code is measured in both bands, band 1
# first. alterparam sets the band and the code, and reset rebuilds the circuit,
# which keeps the mismatch draw made when the netlist was read. Each operating
# point then starts afresh from fixture4's nodeset. With an alter of the band and
# trim sources and no reset, about one slow sample in 40 found no operating point
# by gmin or source stepping.
#
# A failed meas keeps its vector as it was, so each figure has a name of its own
# and a sentinel first. meas rounds its result to 7 digits and prints it so, and
# the deck prints the cutoff again with print, which shows the whole vector, so
# our search runs on exactly the numbers that the deck's search used.
#
# The output common mode and offset come from the operating point that each .ac
# keeps (keepopinfo), which saves an .op a code. A save list makes ngspice
# refuse .noise, hence delete all before it.
_MEASURE = """\
      destroy all
      alterparam band = {band}
      alterparam code = $k
      reset
      ac dec {per_decade} {sweep_low} {sweep_high}
      let gain = {response}
      let gain_{name}_code$k = -1000
      let loss_{name}_code$k = 1000
      let fc_line_{name}_code$k = -1
      meas ac gain_{name}_code$k find gain at={reference}
      meas ac loss_{name}_code$k find gain at={stopband}
      if gain_{name}_code$k > -999
        let level = gain_{name}_code$k - 3
        meas ac fc_line_{name}_code$k when gain=level fall=1
        if fc_line_{name}_code$k > 0
          let fc_{name}[$k] = fc_line_{name}_code$k
          let fc_{name}_code$k = fc_line_{name}_code$k
          print fc_{name}_code$k
        end
      end
      let vcm_{name}_code$k = (op1.v(outp) + op1.v(outn)) / 2
      let offset_{name}_code$k = op1.v(outp) - op1.v(outn)
      print vcm_{name}_code$k offset_{name}_code$k
"""

_NOISE = """\
  destroy all
  alterparam band = {band}
  alterparam code = $k
  reset
  delete all
  noise v(outp,outn) vdin lin {points} {low} {high}
  setplot previous
  wrdata {record} inoise_spectrum
"""

# the best measured code, kept, with its worse band's error, kept_worse; a
# later code must beat it by TIE
_KEPT = """\
let kept = -1
let kept_worse = 1e30
foreach k 0 1 2 3 4 5 6 7
  if worse[$k] < kept_worse - {tie}
    let kept = $k
    let kept_worse = worse[$k]
  end
end"""

_CONTROL = """\
.options keepopinfo
.control
set wr_singlescale
set wr_vecnames
save outp outn
let law = vector(8)
{law}
let fc_{band1} = vector(8) * 0 - 1
let fc_{band0} = vector(8) * 0 - 1
let worse = vector(8) * 0 + 1e30
let predicted = vector(8) * 0 + 1e30
let wanted = vector(8) * 0
let measured = vector(8) * 0
let wanted[{start}] = 1
set stage = 1
set full = 0
set searching = 1

while $searching > 0
  * every wanted code in both bands
  foreach k 0 1 2 3 4 5 6 7
    if wanted[$k] > measured[$k]
{measure}
      let measured[$k] = 1
      if fc_{band1}[$k] > 0
        if fc_{band0}[$k] > 0
          let worse[$k] = abs(fc_{band1}[$k] / {band1} - 1)
          let other = abs(fc_{band0}[$k] / {band0} - 1)
          if other > worse[$k]
            let worse[$k] = other
          end
        end
      end
    end
  end
  set handled = 0

  * prediction from code 011, with a neighbour where a 1% error would change it
  if $stage = 1
    set handled = 1
    set stage = 2
    set usable = 0
    if fc_{band1}[{start}] > 0
      if fc_{band0}[{start}] > 0
        set usable = 1
      end
    end
    if $usable = 1
      foreach scale 1 {low_scale} {high_scale}
        let best = -1
        let best_worse = 1e30
        foreach c 0 1 2 3 4 5 6 7
          let guess = abs(fc_{band1}[{start}] * $scale * law[$c] / {band1} - 1)
          let other = abs(fc_{band0}[{start}] * $scale * law[$c] / {band0} - 1)
          if other > guess
            let guess = other
          end
          if $scale = 1
            let predicted[$c] = guess
          end
          if guess < best_worse - {tie}
            let best = $c
            let best_worse = guess
          end
        end
        set pick = "$&best"
        let wanted[$pick] = 1
      end
    else
      echo "# trim4: code 011 has no cutoff in one band, so every code is measured"
      set full = 1
    end
  end

  * confirmation: every confirmed code must have both cutoffs, and the kept
  * code must not miss by more than the margin against an unmeasured neighbour
  if $handled = 0
    if $stage = 2
      set handled = 1
      set stage = 3
      foreach k 0 1 2 3 4 5 6 7
        if wanted[$k] > 0
          if worse[$k] > 1e29
            if $full = 0
              echo "# trim4: code $k has no cutoff in one band, so every code is measured"
            end
            set full = 1
          end
        end
      end
      if $full = 0
{kept_inner}
        set keep = "$&kept"
        foreach step -1 1
          let adjacent = $keep + $step
          if adjacent >= 0
            if adjacent <= 7
              set near = "$&adjacent"
              if measured[$near] = 0
                if kept_worse > predicted[$near] + {margin}
                  if $full = 0
                    echo "# trim4: code $keep misses by more than its prediction against code $near, so every code is measured"
                  end
                  set full = 1
                end
              end
            end
          end
        end
      end
    end
  end

  if $handled = 0
    set searching = 0
  end
  if $full = 1
    if $stage < 4
      set stage = 4
      let wanted = vector(8) * 0 + 1
    end
  end
end

* best measured code
{kept}
echo "trim4_full_search = $full"
echo "trim4_code = $&kept"
if kept >= 0
  if {noise} = 1
    set k = "$&kept"
{noise_runs}
  end
end
echo "trim4_complete = 1"
.endc
.end
"""


def noise_points(band):
    """Points of a linear noise sweep in NOISE_STEP_HZ steps from NOISE_LOW_HZ to the band's cutoff."""
    return round((TARGET_HZ[band] - NOISE_LOW_HZ) / NOISE_STEP_HZ) + 1


def noise_record(band):
    return f"noise_{label(band)}.txt"


def control(noise=True):
    """The deck's .control section: code 011, the predicted codes, and .noise with noise set."""
    measure = "".join(_MEASURE.format(
        name=label(band), band=band, per_decade=SWEEP_PER_DECADE,
        sweep_low=f"{SWEEP_HZ[band][0]:g}", sweep_high=f"{SWEEP_HZ[band][1]:g}",
        response=RESPONSE, reference=f"{REFERENCE_HZ[band]:g}",
        stopband=f"{STOPBAND_HZ[band]:g}") for band in BANDS)
    noise_runs = "".join(_NOISE.format(
        band=band, points=noise_points(band), low=f"{NOISE_LOW_HZ:g}",
        high=f"{TARGET_HZ[band]:g}", record=noise_record(band)) for band in BANDS)
    law = "\n".join(f"let law[{code}] = {ratio!r}" for code, ratio in enumerate(CODE_LAW))
    kept = _KEPT.format(tie=f"{TIE:g}")
    return _CONTROL.format(
        kept=kept, kept_inner=textwrap.indent(kept, " " * 8), law=law, start=DEFAULT_CODE, band1=label(1), band0=label(0),
        measure=measure.rstrip("\n"), low_scale=repr(SCALES[0]), high_scale=repr(SCALES[1]),
        tie=f"{TIE:g}", margin=f"{MARGIN:g}", noise=int(bool(noise)), noise_runs=noise_runs.rstrip("\n"))


def build_deck(header, netlist, root, noise=True):
    """Deck for one corner or sample: the trim search, then .noise at the kept code with noise set."""
    root = Path(root).resolve()
    lines = [
        "* khub4 trim search",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {root / 'cells' / 'khub4_stage.spice'}",
        f".include {root / 'cells' / 'khub4.spice'}",
        f".include {root / 'benches' / 'fixture4.spice'}",
        "Vsupply vdd 0 {vdd}",
        "Iref vdd iref 20n",
        "Vdin din 0 dc 0 ac 1",
        "",
    ]
    # KLU takes a third off each operating point, but it breaks .noise, so only
    # a run without noise (a mismatch sample) uses it
    if not noise:
        lines[-1:-1] = [".options klu"]
    return "\n".join(lines) + "\n" + control(noise)


_MEAS_FAILURE = re.compile(r"^Error: measure\s+(gain|loss|fc_line)_(150|40)_code\d\b")


def check_errors(stderr):
    """Raise on any ngspice error other than a per-code measure that found nothing.

    Where source stepping fails too, ngspice takes the operating point from a
    transient, which can settle on a false state, so that fails as well.
    """
    for line in stderr.splitlines():
        line = line.strip()
        if line.lower().startswith("error") and not _MEAS_FAILURE.match(line):
            raise OutputError(f"ngspice: {line}")
        if line.lower().startswith("warning: source stepping failed"):
            raise OutputError("ngspice found no operating point by source stepping and took one "
                              "from a transient")


# Search, as the deck runs it

def relative_errors(cutoffs):
    """Relative error of each band's cutoff against its target, {band: error}."""
    return {band: cutoffs[band] / TARGET_HZ[band] - 1 for band in cutoffs}


def worse_error(cutoffs):
    """Larger magnitude of the two bands' relative errors."""
    missing = [label(band) for band in BANDS if band not in cutoffs]
    if missing:
        raise ValueError(f"no cutoff in the {' and '.join(missing)} Hz band")
    return max(abs(cutoffs[band] / TARGET_HZ[band] - 1) for band in BANDS)


def best_code(table):
    """Code of table {code: {band: cutoff}} whose worse band lies nearest its target.

    A code without a cutoff in either band is left out, and the lower code
    wins a tie. None where no code has both cutoffs.
    """
    best, best_worse = None, None
    for code in sorted(table):
        if any(band not in table[code] for band in BANDS):
            continue
        worse = worse_error(table[code])
        if best is None or worse < best_worse - TIE:
            best, best_worse = code, worse
    return best


def predicted(start, scale=1.0):
    """Cutoffs of every code by the code law, from code 011's {band: cutoff}."""
    return {code: {band: start[band] * scale * ratio for band in BANDS}
            for code, ratio in enumerate(CODE_LAW)}


def prediction(start):
    """Predicted code, and the neighbours that a 1% error in the prediction would choose."""
    code = best_code(predicted(start))
    shifted = {best_code(predicted(start, scale)) for scale in SCALES}
    return code, sorted(shifted - {code})


def search(cutoffs, measured):
    """Codes that the search must measure, the code it keeps and why it fell back.

    cutoffs maps each measured code to its {band: cutoff}, without a band whose
    cutoff was not found, and measured holds the codes that were simulated
    (each in both bands). Returns (codes, kept, note), with kept None where no
    code has both cutoffs and note None where the prediction held.
    """
    everything = set(CODES)
    start = cutoffs.get(DEFAULT_CODE, {})
    if DEFAULT_CODE not in measured:
        raise OutputError("code 011 was not measured")
    if any(band not in start for band in BANDS):
        note = "code 011 has no cutoff in one band"
        return everything, best_code(_measured(cutoffs, everything, measured)), note

    code, neighbours = prediction(start)
    confirmed = {code, *neighbours}
    codes = {DEFAULT_CODE} | confirmed
    note = None
    for candidate in sorted(confirmed):
        if candidate not in measured:
            raise OutputError(f"the search confirms code {candidate}, which was not measured")
        if any(band not in cutoffs.get(candidate, {}) for band in BANDS):
            note = f"code {candidate} has no cutoff in one band"
            break
    if note is None:
        table = _measured(cutoffs, codes, measured)
        kept = best_code(table)
        kept_worse = worse_error(table[kept])
        guess = predicted(start)
        for adjacent in (kept - 1, kept + 1):
            if adjacent in CODES and adjacent not in codes \
                    and kept_worse > worse_error(guess[adjacent]) + MARGIN:
                note = f"code {kept} misses by more than its prediction against code {adjacent}"
                break
    if note is None:
        return codes, kept, None
    return everything, best_code(_measured(cutoffs, everything, measured)), note


def _measured(cutoffs, codes, measured):
    missing = sorted(set(codes) - set(measured))
    if missing:
        raise OutputError(f"the search needs codes {missing}, which were not measured")
    return {code: cutoffs.get(code, {}) for code in sorted(codes)}


# Reading the log

@dataclass
class Trim4Run:
    gain_db: dict = field(default_factory=dict)
    loss_db: dict = field(default_factory=dict)
    fc_hz: dict = field(default_factory=dict)
    vcm_v: dict = field(default_factory=dict)
    offset_v: dict = field(default_factory=dict)
    code: int = None
    full_search: bool = False
    note: str = None

    @property
    def measured(self):
        return sorted({code for _, code in self.vcm_v})

    def cutoffs(self, code):
        return {band: self.fc_hz[band, code] for band in BANDS if (band, code) in self.fc_hz}


def parse_log(stdout):
    """Read the deck's output into a Trim4Run and check the search that it ran.

    Each measured code must carry its operating point in both bands. A band
    whose gain or cutoff meas failed has no cutoff at that code. The codes
    measured, the fallback and the kept code must all be those that search()
    gives from the log's own cutoffs.
    """
    figures = read_figures(stdout, "trim4 output")
    if figures.get("trim4_complete") != 1:
        raise OutputError("trim4 output is truncated (no trim4_complete line)")
    for name in ("trim4_full_search", "trim4_code"):
        if name not in figures:
            raise OutputError(f"trim4 output has no {name} line")

    run = Trim4Run()
    for code in CODES:
        for band in BANDS:
            key, suffix = (band, code), f"{label(band)}_code{code}"
            present = [name in figures for name in (f"vcm_{suffix}", f"offset_{suffix}")]
            if not any(present):
                if any(f"{kind}_{suffix}" in figures for kind in ("gain", "loss", "fc")):
                    raise OutputError(f"code {code} has figures in the {label(band)} Hz band "
                                      "but no operating point")
                continue
            if not all(present):
                raise OutputError(f"code {code} has half its operating point in the {label(band)} Hz band")
            run.vcm_v[key] = figures[f"vcm_{suffix}"]
            run.offset_v[key] = figures[f"offset_{suffix}"]
            if f"gain_{suffix}" in figures:
                run.gain_db[key] = figures[f"gain_{suffix}"]
            if f"loss_{suffix}" in figures:
                run.loss_db[key] = figures[f"loss_{suffix}"]
            if f"fc_{suffix}" in figures:
                if key not in run.gain_db:
                    raise OutputError(f"code {code} has a cutoff in the {label(band)} Hz band "
                                      "but no passband gain")
                if figures[f"fc_{suffix}"] <= 0:
                    raise OutputError(f"code {code} has a cutoff of {figures[f'fc_{suffix}']} Hz "
                                      f"in the {label(band)} Hz band")
                run.fc_hz[key] = figures[f"fc_{suffix}"]
        bands = [band for band in BANDS if (band, code) in run.vcm_v]
        if bands and len(bands) != len(BANDS):
            raise OutputError(f"code {code} was measured in the {label(bands[0])} Hz band alone")

    measured = set(run.measured)
    cutoffs = {code: run.cutoffs(code) for code in measured}
    codes, kept, run.note = search(cutoffs, measured)
    if measured != codes:
        raise OutputError(f"ngspice measured codes {sorted(measured)}, the search needs {sorted(codes)}")
    run.full_search = run.note is not None
    if figures["trim4_full_search"] != int(run.full_search):
        raise OutputError(f"ngspice's full search flag is {figures['trim4_full_search']:g}, "
                          f"the search gives {int(run.full_search)}")
    chosen = int(figures["trim4_code"])
    if chosen != (-1 if kept is None else kept):
        raise OutputError(f"ngspice kept code {chosen}, but the search keeps {kept}")
    run.code = kept
    return run


def integrated_input_noise(band, record):
    """Input-referred noise in V rms from NOISE_LOW_HZ to the band's cutoff."""
    if record is None:
        raise OutputError(f"no noise record for the {label(band)} Hz band")
    if "inoise_spectrum" not in record:
        raise OutputError(f"noise record of the {label(band)} Hz band has no inoise_spectrum")
    scale = next(iter(record))
    try:
        return integrated_noise(record[scale], record["inoise_spectrum"], NOISE_LOW_HZ, TARGET_HZ[band])
    except ValueError as error:
        raise OutputError(f"noise record of the {label(band)} Hz band: {error}") from None


def figures(run, noise=None):
    """Figures of one corner or sample, in printing order.

    noise maps each band to its wrdata record of inoise_spectrum at the kept
    code; the corners have one and the samples none.
    """
    result = {}
    for band in BANDS:
        if (band, DEFAULT_CODE) in run.fc_hz:
            result[f"fc_{label(band)}_code3_hz"] = run.fc_hz[band, DEFAULT_CODE]
    for band in BANDS:
        if (band, DEFAULT_CODE) in run.offset_v:
            result[f"offset_{label(band)}_mv"] = run.offset_v[band, DEFAULT_CODE] * 1e3
    if run.code is None:
        result.update({"in_window": 0, "full_search": int(run.full_search)})
        return result

    code = run.code
    errors = relative_errors(run.cutoffs(code))
    result["code"] = code
    for band in BANDS:
        name = label(band)
        result[f"fc_{name}_hz"] = run.fc_hz[band, code]
        result[f"error_{name}_pct"] = errors[band] * 100
    for band in BANDS:
        if (band, code) not in run.loss_db:
            raise OutputError(f"code {code} has no gain at {STOPBAND_HZ[band]:g} Hz "
                              f"in the {label(band)} Hz band")
        result[f"gain_{label(band)}_db"] = run.gain_db[band, code]
        result[f"atten_{label(band)}_db"] = run.gain_db[band, code] - run.loss_db[band, code]
    for band in BANDS:
        result[f"vcm_{label(band)}_v"] = run.vcm_v[band, code]
    if noise is not None:
        for band in BANDS:
            result[f"noise_{label(band)}_uvrms"] = integrated_input_noise(band, noise.get(band)) * 1e6

    in_window = all(abs(errors[band]) <= FC_WINDOW and
                    abs(run.vcm_v[band, code] - VCM_TARGET_V) <= VCM_WINDOW_V for band in BANDS)
    result["in_window"] = int(in_window)
    result["full_search"] = int(run.full_search)
    for band in BANDS:
        for measured in run.measured:
            if measured != DEFAULT_CODE and (band, measured) in run.fc_hz:
                result[f"fc_{label(band)}_code{measured}_hz"] = run.fc_hz[band, measured]
    return result
