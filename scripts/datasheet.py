#!/usr/bin/env python3
"""Results tables of doc/datasheet.md, from a whole sign-off run of signoff/khub.toml."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khub_meas import worst_case  # noqa: E402
from khub_meas.netlist import NetlistError, read_netlist  # noqa: E402
from khub_meas.spice import OutputError, read_figure_lines, read_figures, read_text  # noqa: E402

BEGIN = "<!-- begin generated: results by scripts/datasheet.py -->"
END = "<!-- end generated -->"

RUN = Path("build/signoff/khub")
GM_RUN = Path("build/signoff/khub_gm")
CONFIG = Path("signoff/khub.toml")
GM_CONFIG = Path("signoff/khub_gm.toml")
DATASHEET = Path("doc/datasheet.md")
GDS = Path("build/layout/khub_gm.gds")
CAPACITORS = Path("cells/khub_cap.spice")
MIM = "sky130_fd_pr__cap_mim_m3_1"

EXTRACTED = "extracted core"
EXTRACTED_ALL = "extracted"
SCHEMATIC = "schematic"
MODEL = "model"

# figures that set the model against the transistors
COMPARED = {"fc_err_pct", "thd_diff_db", "noise_diff_pct"}

TRIM_CODES = range(8)


class DatasheetError(Exception):
    """A run or configuration that cannot give a complete datasheet."""


# configurations

@dataclass
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: list = None
    samples: int = None
    statistic: str = None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]


@dataclass
class Config:
    path: Path
    corners: list
    processes: dict
    rows: list


def _read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root=ROOT):
    """Corners and [[spec]] rows of a configuration and the files it includes, included first."""
    path = Path(root) / path
    data = _read_toml(path)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    corners, processes, rows = [], {}, []
    for part in [_read_toml(Path(root) / include) for include in includes] + [data]:
        for corner in part.get("corner", []):
            corners.append(corner["name"])
            processes[corner["name"]] = corner.get("process")
        for spec in part.get("spec", []):
            if "figure" not in spec or "." not in spec["figure"]:
                raise DatasheetError(f"{path}: row {spec.get('name')} has no BENCH.NAME figure")
            corner_list = spec.get("corners")
            rows.append(Row(
                name=spec["name"], figure=spec["figure"], min=spec.get("min"), max=spec.get("max"),
                unit=spec.get("unit", ""), about=spec.get("about", spec["name"]),
                stretch=bool(spec.get("stretch", False)),
                corners=list(corner_list) if corner_list else None,
                samples=spec.get("samples"), statistic=spec.get("statistic")))
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in it or in its includes")
    names = [row.name for row in rows]
    for name in names:
        if names.count(name) > 1:
            raise DatasheetError(f"{path}: row {name} is defined twice")
    return Config(path, corners, processes, rows)


def typical_corner(config):
    found = [name for name in config.corners if config.processes.get(name) == "tt"]
    return found[0] if found else config.corners[0]


def required_corners(row, config):
    if row.corners:
        return row.corners
    if row.samples:
        # mismatch without named corners runs at the typical corner
        return [typical_corner(config)]
    return config.corners


# run folder

@dataclass
class Value:
    where: str
    value: float
    unit: str


_SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
_STATISTIC = re.compile(r"^(\w+), (\S+) of (\d+) samples$")


def parse_where(where):
    """(corner, sample, statistic) of a values.csv place; sample and statistic may be None."""
    match = _SAMPLE.match(where)
    if match:
        return match.group(1), int(match.group(2)), None
    match = _STATISTIC.match(where)
    if match:
        return match.group(1), None, match.group(2)
    if re.fullmatch(r"\w+", where):
        return where, None, None
    raise DatasheetError(f"unrecognised place '{where}'")


def read_values(path):
    """Every figure of a values.csv, by row name, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (is this the folder of a whole sign-off run?)")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {header} is not row,where,value,unit,netlist")
        values = {}
        for number, record in enumerate(reader, start=2):
            if len(record) != 5:
                raise DatasheetError(f"{path}: line {number} has {len(record)} fields, not 5")
            name, where, text, unit, _netlist = record
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}: line {number}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {number}: value {text} is not finite")
            try:
                parse_where(where)
            except DatasheetError as error:
                raise DatasheetError(f"{path}: line {number}: {error}") from None
            values.setdefault(name, []).append(Value(where, value, unit))
    return values


def read_table(path):
    """(about, status) of every row of the run's table.md, in order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not lines[0].endswith("| Status |"):
        raise DatasheetError(f"{path}: not a results table")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: line {number} has {len(cells)} columns, not 8")
        rows.append((cells[0], cells[-1]))
    return rows


_STATUS = re.compile(r"^(met|missed|not measured)(?: on the (?:schematic|layout))?( \(stretch\))?$")


def parse_status(text):
    """(state, stretch) from a status that signoff printed, such as 'missed on the schematic (stretch)'."""
    match = _STATUS.match(text)
    if not match:
        raise DatasheetError(f"unknown status '{text}'")
    return match.group(1), bool(match.group(2))


@dataclass
class RunInfo:
    folder: Path
    command: str
    verdict: str
    finished: str
    pending: dict
    changed: list = field(default_factory=list)
    recorded: int = 0


def read_run(folder, config_path, root=ROOT):
    """The run's command, verdict, date and pending rows, and the inputs that differ from the tree."""
    folder = Path(folder)
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{folder}: no report.json, so it is not the folder of a whole sign-off run "
                             f"(make one with 'signoff run {config_path}')")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: {error}") from None
    verdict = report.get("verdict")
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{report_path}: verdict {verdict}, not that of a whole run")
    if report.get("not_run"):
        raise DatasheetError(f"{report_path}: checks left out: {report['not_run']}")

    pending = {}
    for item in report.get("checks", {}).get("spec", {}).get("items", []):
        if "pending" in item:
            pending[item["name"]] = item["pending"]

    # Built files such as the GDS carry their own time stamp, so only sources are compared.
    changed, recorded = [], 0
    for name, digest in sorted(report.get("inputs", {}).items()):
        if name.startswith("build/"):
            continue
        recorded += 1
        source = Path(root) / name
        if not source.is_file() or hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            changed.append(name)

    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    return RunInfo(folder, f"signoff run {config_path}", verdict,
                   stamp.strftime("%Y-%m-%d %H:%M UTC"), pending, changed, recorded)


def tree_version(root=ROOT):
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root,
                                capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"cannot run git ({error})") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


# sources

_CELL_HEADER = re.compile(r"^\*\s+(\w+)(, extracted by (\w+))?\s*$")


def cells_source(path):
    """How a run's cells.spice holds its blocks.

    'extracted' when every block in it was extracted, 'extracted core' when
    khub_gm was and another block was not, else 'schematic'.
    """
    try:
        text = read_text(path)
    except OutputError as error:
        raise DatasheetError(str(error)) from None
    extracted = {}
    for line in text.splitlines():
        match = _CELL_HEADER.match(line)
        if match and match.group(1).startswith("khub"):
            extracted[match.group(1)] = bool(match.group(2))
    if "khub_gm" not in extracted and re.search(r"^\.subckt\s+khub_gm\s", text, re.M | re.I):
        raise DatasheetError(f"{path}: khub_gm is there, but no header says how it was made")
    if not extracted.get("khub_gm"):
        return EXTRACTED_ALL if extracted and all(extracted.values()) else SCHEMATIC
    return EXTRACTED_ALL if all(extracted.values()) else EXTRACTED


def run_folders(run, bench, places):
    """Run folders of one bench for values.csv places ('slow', 'slow sample 3', 'slow, mean of 40 samples')."""
    spec = Path(run) / "spec" / bench
    folders = []
    for where in places:
        corner, sample, statistic = parse_where(where)
        if statistic:
            found = sorted(spec.glob(f"{corner}_sample_*"))
            if not found:
                raise DatasheetError(f"{spec}: no sample folders for {where}")
            folders.extend(found)
        elif sample:
            folders.append(spec / f"{corner}_sample_{sample}")
        else:
            folders.append(spec / corner)
    return folders


def figure_source(row, run, places):
    """Where a row's figure comes from: the model, the extracted core or the schematic."""
    if "model" in row.quantity:
        return MODEL
    labels = set()
    for folder in run_folders(run, row.bench, places):
        labels.add(cells_source(folder / "cells.spice"))
    if len(labels) != 1:
        raise DatasheetError(f"row {row.name}: its runs disagree on the netlist ({sorted(labels)})")
    label = labels.pop()
    if row.quantity in COMPARED:
        return f"{MODEL} against {label}"
    return label


# worst case

def bounds(row):
    return [bound for bound in ("min", "max") if getattr(row, bound) is not None]


def pick_worst(values, row):
    """(place, value) nearest the row's limit, with the project's worst-case picker.

    A row bounded on both sides is worst on the side with the smaller margin.
    """
    sides = bounds(row)
    if not sides:
        raise DatasheetError(f"row {row.name} has neither min nor max")
    candidates = []
    for bound in sides:
        where, value = worst_case(values, bound)
        margin = value - row.min if bound == "min" else row.max - value
        candidates.append((margin, where, value))
    candidates.sort(key=lambda candidate: candidate[0])
    return candidates[0][1], candidates[0][2]


def sample_figures(run, bench, quantity, corner):
    """One figure of every mismatch sample of a bench at one corner, from the runs' logs, by sample."""
    spec = Path(run) / "spec" / bench
    found = {}
    folders = sorted(spec.glob(f"{corner}_sample_*"), key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    for folder in folders:
        sample = int(folder.name.rsplit("_", 1)[1])
        values = []
        for log in ("command.log", "post.log", "run.log"):
            if (folder / log).is_file():
                try:
                    lines = read_figure_lines((folder / log).read_text(), str(folder / log))
                except OutputError as error:
                    raise DatasheetError(str(error)) from None
                values += [value for name, value in lines if name == quantity]
        if not values:
            raise DatasheetError(f"{folder}: no {quantity} in its logs")
        found[sample] = values
    return found


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise DatasheetError(f"{values.size} samples, at least 2 needed for a sigma")
    return float(values.mean()), float(values.std(ddof=1))


# rows

@dataclass
class Result:
    row: Row
    state: str
    pending: str = None
    corners: dict = field(default_factory=dict)
    worst: tuple = None
    source: str = ""
    statistic: float = None
    samples: dict = field(default_factory=dict)
    sample_worst: tuple = None
    mean: float = None
    sigma: float = None

    @property
    def status(self):
        text = self.state
        if self.row.stretch:
            text += ", stretch"
        if self.pending:
            text += ", pending"
        return text


def row_result(row, config, values, state, run, pending=None):
    """Figures of one row at its corners or over its samples, with their worst and their source."""
    result = Result(row, state, pending)
    found = values.get(row.name, [])
    if not found and state == "not measured":
        return result
    if not found:
        raise DatasheetError(f"row {row.name} has no value in the run, which printed it as {state}")

    corners = required_corners(row, config)
    places = [value.where for value in found]

    if row.samples and row.statistic:
        # one summary figure per corner, judged as it stands
        for corner in corners:
            expected = f"{corner}, {row.statistic} of {row.samples} samples"
            matches = [value for value in found if value.where == expected]
            if len(matches) != 1 and state != "not measured":
                raise DatasheetError(f"row {row.name} has no value for '{expected}'")
            if matches:
                result.statistic = matches[0].value
                result.worst = (expected, matches[0].value)
        for corner in corners:
            per_sample = sample_figures(run, row.bench, row.quantity, corner)
            _check_samples(row, corner, per_sample)
            for sample, figures in per_sample.items():
                result.samples[f"{corner} sample {sample}"] = pick_worst(dict(enumerate(figures)), row)[1]
    elif row.samples:
        by_place = {value.where: value.value for value in found}
        for corner in corners:
            present = {parse_where(where)[1] for where in by_place if parse_where(where)[0] == corner}
            missing = sorted(set(range(1, row.samples + 1)) - present)
            if missing and state != "not measured":
                raise DatasheetError(f"row {row.name} has no value for {corner} samples {missing[:5]}")
        result.samples = dict(by_place)
        result.worst = pick_worst(result.samples, row)
    else:
        by_corner = {}
        for value in found:
            corner, sample, statistic = parse_where(value.where)
            if sample or statistic:
                raise DatasheetError(f"row {row.name} has no samples, but the run gave '{value.where}'")
            by_corner.setdefault(corner, []).append(value.value)
        for corner in corners:
            if corner not in by_corner and state != "not measured":
                raise DatasheetError(f"row {row.name} has no value at corner {corner}")
        extra = sorted(set(by_corner) - set(corners))
        if extra:
            raise DatasheetError(f"row {row.name} has values at {extra}, outside its corners {corners}")
        # a bench may print a figure more than once per corner (one per loop, say)
        result.corners = {corner: pick_worst(dict(enumerate(by_corner[corner])), row)[1]
                          for corner in corners if corner in by_corner}
        result.worst = pick_worst(result.corners, row)

    if result.samples:
        result.sample_worst = pick_worst(result.samples, row)
        result.mean, result.sigma = spread(list(result.samples.values()))
    result.source = figure_source(row, run, places)
    return result


def _check_samples(row, corner, per_sample):
    missing = sorted(set(range(1, row.samples + 1)) - set(per_sample))
    if missing:
        raise DatasheetError(f"row {row.name}: the run has no {corner} samples {missing[:5]}")


def results(config, run, pending=None):
    """Every row of a configuration, checked against the run's values and table."""
    run = Path(run)
    pending = pending or {}
    values = read_values(run / "spec" / "values.csv")
    table = read_table(run / "spec" / "table.md")

    unknown = sorted(set(values) - {row.name for row in config.rows})
    if unknown:
        raise DatasheetError(f"{run}: values for rows that {config.path} does not define: {unknown}")
    if len(table) != len(config.rows):
        raise DatasheetError(f"{run / 'spec' / 'table.md'} has {len(table)} rows, "
                             f"{config.path} defines {len(config.rows)}")

    collected = []
    for row, (about, status) in zip(config.rows, table):
        if about != row.about:
            raise DatasheetError(f"table.md row '{about}' does not match row {row.name} ('{row.about}')")
        state, stretch = parse_status(status)
        if stretch != row.stretch:
            raise DatasheetError(f"row {row.name}: table.md and {config.path} disagree on stretch")
        collected.append(row_result(row, config, values, state, run, pending.get(row.name)))
    return collected


# offset, trim and area

@dataclass
class Offset:
    corner: str
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float
    source: str


def offset_summary(run, corner):
    """Untrimmed differential output offset (mV) over the trim bench's samples at one corner."""
    per_sample = sample_figures(run, "trim", "offset_mv", corner)
    if not per_sample:
        raise DatasheetError(f"{run}: no trim samples at {corner} for the untrimmed offset")
    offsets = []
    for sample in sorted(per_sample):
        if len(per_sample[sample]) != 1:
            raise DatasheetError(f"trim {corner} sample {sample} prints offset_mv "
                                 f"{len(per_sample[sample])} times")
        offsets.append(per_sample[sample][0])
    mean, sigma = spread(offsets)
    folders = sorted((Path(run) / "spec" / "trim").glob(f"{corner}_sample_*"))
    sources = {cells_source(folder / "cells.spice") for folder in folders}
    if len(sources) != 1:
        raise DatasheetError(f"trim samples at {corner} disagree on the netlist ({sorted(sources)})")
    return Offset(corner, len(offsets), mean, sigma, min(offsets), max(offsets), sources.pop())


def sample_corners(run, bench="trim"):
    corners = set()
    for folder in (Path(run) / "spec" / bench).glob("*_sample_*"):
        corners.add(folder.name.rsplit("_sample_", 1)[0])
    return sorted(corners)


def trim_table(run, corners):
    """Cutoff (Hz) at every code and the chosen code, by corner, from the trim bench's own log."""
    table = {}
    for corner in corners:
        log = Path(run) / "spec" / "trim" / corner / "command.log"
        if not log.is_file():
            continue
        try:
            figures = read_figures(log.read_text(), str(log))
        except OutputError as error:
            raise DatasheetError(str(error)) from None
        if "code" not in figures:
            raise DatasheetError(f"{log}: no chosen code")
        table[corner] = {
            "code": int(figures["code"]),
            "fc": {code: figures.get(f"fc_code{code}_hz") for code in TRIM_CODES},
            "source": cells_source(log.parent / "cells.spice"),
        }
    return table


def gds_size(path):
    """Width and height (um) of the top cell's bounding box, read by KLayout."""
    path = Path(path)
    if not path.is_file():
        return None
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.read(sys.argv[1])\n"
              "box = layout.top_cell().dbbox()\n"
              "print(box.width(), box.height())\n")
    python = os.environ.get("PYTHON_EXE", sys.executable)
    result = subprocess.run([python, "-c", script, str(path)], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"KLayout could not read {path}: {result.stderr.strip()}")
    width, height = (float(word) for word in result.stdout.split())
    return width, height


def mim_area(path):
    """Count and total plate area (um2) of the MIM units in a schematic."""
    try:
        subcircuits = read_netlist(path)
    except NetlistError as error:
        raise DatasheetError(str(error)) from None
    count, area = 0, 0.0
    for subcircuit in subcircuits.values():
        for element in subcircuit.elements:
            if element.positional and element.positional[-1] == MIM:
                count += 1
                area += float(element.params["w"]) * float(element.params["l"])
    if not count:
        raise DatasheetError(f"{path}: no {MIM} units")
    return count, area


# figures

@dataclass(frozen=True)
class Figure:
    file: str
    title: str
    caption: str
    bench: str
    record: str
    per_code: bool = False

    def places(self, config):
        if self.per_code:
            return [(typical_corner(config), code) for code in TRIM_CODES]
        return [(corner, None) for corner in config.corners]

    def inputs(self, run, config):
        spec = Path(run) / "spec" / self.bench
        return [spec / corner / self.record.format(code=code) for corner, code in self.places(config)]

    def source(self, run, config):
        folders = {Path(run) / "spec" / self.bench / corner for corner, _ in self.places(config)}
        labels = {cells_source(folder / "cells.spice") for folder in folders}
        if len(labels) != 1:
            raise DatasheetError(f"{self.file}: its runs disagree on the netlist ({sorted(labels)})")
        return labels.pop()


FIGURES = [
    Figure("response_corners.png", "Magnitude response at code 011",
           "Differential gain from the input source to the outputs at the default code, "
           "with 50 kOhm per input side and 1 pF per output.",
           "ac", "ac.txt"),
    Figure("response_codes.png", "Magnitude response at every trim code",
           "The same response at the typical corner for codes 000 to 111.",
           "trim", "response_code{code}.txt", per_code=True),
    Figure("noise_density.png", "Input-referred noise density",
           "Noise density at the trimmed code of each corner, over the 0.5 to 250 Hz band "
           "that the noise row integrates.",
           "trim", "noise.txt"),
    Figure("startup.png", "Start-up",
           "Output common mode and supply current from a 100 us supply ramp with every node at 0 V. "
           "The dashed lines are the 50 mV settling band.",
           "startup", "startup.txt"),
]

# pictures that other make targets draw, linked as they are
OTHER_FIGURES = [
    ("khub_gm_layout.png", "khub_gm layout",
     "The drawn transconductor, from build/layout/khub_gm.gds by `make layout-png`."),
]


# markdown

def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa}e{int(exponent)}"
    return text


def limit_text(row):
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g}"
    if row.min is not None:
        return f"at least {row.min:g}"
    return f"at most {row.max:g}"


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


def corner_table(collected, corners):
    lines = []
    for result in collected:
        row = result.row
        if result.worst:
            worst, where = number(result.worst[1]), result.worst[0]
        else:
            worst, where = result.state, ""
        lines.append([row.name, row.unit, limit_text(row), worst, where]
                     + [number(result.corners.get(corner)) for corner in corners]
                     + [result.status, result.source])
    return table(["row", "unit", "limit", "worst", "at"] + corners + ["status", "source"], lines)


def mismatch_table(collected):
    lines = []
    for result in collected:
        row = result.row
        judged = f"{row.statistic} of {row.samples}" if row.statistic else f"each of {row.samples}"
        value = number(result.worst[1]) if result.worst else result.state
        worst_sample = (f"{number(result.sample_worst[1])} ({result.sample_worst[0]})"
                        if result.sample_worst else "")
        lines.append([row.name, row.unit, limit_text(row), judged, value, worst_sample,
                      number(result.mean), number(result.sigma), result.status, result.source])
    return table(["row", "unit", "limit", "judged on", "value", "worst sample", "mean", "sigma",
                  "status", "source"], lines)


def conditions_table(collected):
    return table(["row", "figure", "condition"],
                 [[result.row.name, result.row.figure, result.row.about] for result in collected])


def run_sentence(info, version):
    text = (f"Run: `{info.command}`, verdict {info.verdict}, report dated {info.finished} "
            f"(its file time). Tables made on the tree at `{version}`")
    if info.changed:
        return text + ". These inputs of the run differ from that tree: " + ", ".join(info.changed) + "."
    if not info.recorded:
        return text + ". The run recorded no input digests, so nothing ties it to that tree."
    return text + ", whose decks and cells are the ones the run recorded."


def results_section(config, collected, heading, lead=None):
    corners = config.corners
    plain = [result for result in collected if not result.row.samples]
    mismatch = [result for result in collected if result.row.samples]
    parts = [f"### {heading}", ""]
    if lead:
        parts += [lead, ""]
    parts.append(corner_table(plain, corners))
    if mismatch:
        parts += ["", "Mismatch rows, over the samples of the run:", "", mismatch_table(mismatch)]
    parts += ["", "Conditions of each row:", "", conditions_table(collected)]
    return "\n".join(parts)


def trim_section(trims, corners):
    shown = [corner for corner in corners if corner in trims]
    if not shown:
        return "The run has no nominal trim search, so the cutoff per code is not shown."
    lines = []
    for code in TRIM_CODES:
        line = [f"{code:03b}"]
        for corner in shown:
            fc = trims[corner]["fc"][code]
            cell = "not measured" if fc is None else number(fc)
            if trims[corner]["code"] == code:
                cell = f"**{cell}**"
            line.append(cell)
        lines.append(line)
    sources = sorted({trims[corner]["source"] for corner in shown})
    return (table(["code"] + [f"{corner} (Hz)" for corner in shown], lines)
            + f"\n\nThe code that the search chose at each corner is in bold. Source: {', '.join(sources)}.")


def offset_section(offsets):
    lines = [[offset.corner, offset.count, number(offset.mean), number(offset.sigma),
              f"{number(offset.least)} to {number(offset.greatest)}", offset.source]
             for offset in offsets]
    return (table(["corner", "samples", "mean (mV)", "sigma (mV)", "range (mV)", "source"], lines)
            + "\n\nThe offset is v(outp) - v(outn) at the trimmed code with no differential input, "
              "and sigma is the sample standard deviation.")


def area_section(size, signoff_area, gm_info, mim):
    lines = []
    if size:
        width, height = size
        lines.append(["khub_gm drawn size", f"{width:.1f} x {height:.1f} um",
                      f"bounding box of {GDS}"])
    if signoff_area is not None:
        lines.append(["khub_gm area", f"{signoff_area:.0f} um²", f"`{gm_info.command}`, {gm_info.finished}"])
        cell_area = signoff_area
    elif size:
        cell_area = size[0] * size[1]
        lines.append(["khub_gm area", f"{cell_area:.0f} um²", f"bounding box of {GDS}"])
    else:
        raise DatasheetError(f"no area: neither {GDS} nor a khub_gm sign-off run was found")
    lines.append(["four khub_gm", f"{4 * cell_area / 1e6:.3f} mm²", "four times the cell"])
    count, plate = mim
    lines.append(["MIM plate", f"{plate / 1e6:.4f} mm² in {count} units",
                  f"{SCHEMATIC} ({CAPACITORS}), before spacing and wiring"])
    return table(["item", "value", "source"], lines)


def figures_section(run, config, root):
    parts = []
    for figure in FIGURES:
        missing = [path for path in figure.inputs(run, config) if not path.is_file()]
        if missing:
            relative = missing[0].relative_to(run)
            parts.append(f"**{figure.title}.** Not drawn: the run has no {relative}.")
            continue
        source = figure.source(run, config)
        parts.append(f"![{figure.title}]({figure.file})\n\n"
                     f"**{figure.title}.** {figure.caption} Source: {source}, from the run above.")
    for file, title, caption in OTHER_FIGURES:
        if (Path(root) / "doc" / file).is_file():
            parts.append(f"![{title}]({file})\n\n**{title}.** {caption}")
        else:
            parts.append(f"**{title}.** Not made yet: doc/{file} does not exist. {caption}")
    return "\n\n".join(parts)


# fitted model parameters, as the model bench printed them
MODEL_PARAMETERS = [
    ("gm0_ns", "gm0", "nS"), ("alpha1", "alpha1", "1/V"), ("alpha2", "alpha2", "1/V²"),
    ("gout_ns", "gout", "nS"), ("cin_ff", "cin", "fF"), ("cout_ff", "cout", "fF"),
    ("tau_us", "tau", "us"), ("sth_a2hz", "sth", "A²/Hz"), ("kf_a2", "kf", "A²"),
    ("vdfit_mv", "vdfit", "mV"), ("vdknee_mv", "vdknee", "mV"),
]


def model_parameters(run, corners, bench="model"):
    """{corner: {figure: value}} from each corner's model bench log."""
    found = {}
    for corner in corners:
        log = Path(run) / "spec" / bench / corner / "command.log"
        if not log.is_file():
            continue
        try:
            figures = read_figures(log.read_text(), str(log))
        except OutputError as error:
            raise DatasheetError(str(error)) from None
        missing = [name for name, _, _ in MODEL_PARAMETERS if name not in figures]
        if missing:
            raise DatasheetError(f"{log}: no {', '.join(missing)}")
        found[corner] = figures
    return found


def model_section(parameters, corners):
    shown = [corner for corner in corners if corner in parameters]
    if not shown:
        return "The run has no model bench logs, so the fitted parameters are not shown."
    lines = [[symbol, unit] + [number(parameters[corner][name]) for corner in shown]
             for name, symbol, unit in MODEL_PARAMETERS]
    return (table(["parameter", "unit"] + shown, lines)
            + "\n\nFitted by the model bench on the extracted core at code 011, one fit per corner.")


def generated_block(info, version, sections):
    lines = [BEGIN, "",
             "_Made by `make datasheet` (scripts/datasheet.py and scripts/datasheet_plots.py) "
             "from one whole sign-off run. Edit the prose outside these markers only._", "",
             run_sentence(info, version), ""]
    for section in sections:
        lines += [section, ""]
    lines.append(END)
    return "\n".join(lines)


def replace_generated(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise DatasheetError("the datasheet must hold exactly one begin and one end marker")
    start, stop = text.index(BEGIN), text.index(END)
    if stop < start:
        raise DatasheetError("the end marker comes before the begin marker")
    return text[:start] + block + text[stop + len(END):]


def build(run, gm_run, root=ROOT):
    """The whole generated block for a run folder and, where there is one, the khub_gm run beside it."""
    root = Path(root)
    run = Path(run)
    config = load_config(CONFIG, root)
    info = read_run(run, CONFIG, root)
    collected = results(config, run, info.pending)
    version = tree_version(root)

    sections = [results_section(config, collected, "Filter")]

    gm_config = load_config(GM_CONFIG, root)
    signoff_area, gm_info = None, None
    if (Path(gm_run) / "report.json").is_file():
        gm_info = read_run(gm_run, GM_CONFIG, root)
        gm_results = results(gm_config, gm_run, gm_info.pending)
        sections.append(results_section(gm_config, gm_results, "khub_gm as drawn",
                                        run_sentence(gm_info, version)))
        report = json.loads((Path(gm_run) / "report.json").read_text())
        signoff_area = report.get("figures", {}).get("khub_gm.area_um2")
    else:
        sections.append(f"### khub_gm as drawn\n\nNo run of `signoff run {GM_CONFIG}` was found "
                        f"in {gm_run}, so its rows are not shown here.")

    trims = trim_table(run, config.corners)
    sections.append("### Cutoff at every trim code\n\n" + trim_section(trims, config.corners))

    offsets = [offset_summary(run, corner) for corner in sample_corners(run)]
    if not offsets:
        raise DatasheetError(f"{run}: no trim samples, so the untrimmed offset cannot be reported")
    sections.append("### Untrimmed offset\n\n" + offset_section(offsets))

    sections.append("### Model parameters\n\n"
                    + model_section(model_parameters(run, config.corners), config.corners))

    sections.append("### Area\n\n" + area_section(gds_size(root / GDS), signoff_area, gm_info,
                                                   mim_area(root / CAPACITORS)))
    sections.append("### Figures\n\n" + figures_section(run, config, root))
    return generated_block(info, version, sections)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="folder of a whole run of signoff/khub.toml")
    parser.add_argument("--gm-run", type=Path, default=GM_RUN, help="folder of a run of signoff/khub_gm.toml")
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    arguments = parser.parse_args(argv)

    try:
        block = build(arguments.run, arguments.gm_run)
        path = ROOT / arguments.datasheet
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        path.write_text(replace_generated(path.read_text(), block))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {arguments.datasheet} from {arguments.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
