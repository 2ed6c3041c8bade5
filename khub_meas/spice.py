"""Readers for ngspice wrdata files and "name = value" lines."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np


class OutputError(Exception):
    """ngspice output that is missing, truncated or garbled."""


_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(.*)$")

# differential response in dB, as the ac and trim benches write it
RESPONSE = "vdb(outp,outn)"


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise OutputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise OutputError(f"{where}: value {text} is not finite")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: no such file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise OutputError(f"{path}: unreadable ({error})") from None


def read_wrdata(path, names=None, scale=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from column name to array. A complex vector gives two
    columns under one name, which come back as one complex array. With names
    given, exactly those vectors must be present after the scale, and with
    scale given, the first column must be that vector.
    """
    text = read_text(path)
    if not text.strip():
        raise OutputError(f"{path}: empty file")

    # wrdata ends every row with a newline, so a missing one means the file was cut
    if not text.endswith("\n"):
        raise OutputError(f"{path}: truncated (last row has no end of line)")

    lines = [line for line in text.splitlines() if line.strip()]
    header = lines[0].split()
    if len(lines) < 3:
        raise OutputError(f"{path}: only {len(lines) - 1} data rows")
    for name in header:
        try:
            float(name)
        except ValueError:
            continue
        raise OutputError(f"{path}: first line is data, not vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise OutputError(
                f"{path}: line {number} has {len(fields)} columns, header has {len(header)}")
        rows.append([_number(field, f"{path}: line {number}") for field in fields])
    table = np.array(rows)

    # repeated names are the real and imaginary parts of one vector
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            if name in columns:
                raise OutputError(f"{path}: vector {name} appears twice")
            columns[name] = table[:, index]
            index += 1

    if scale is not None and header[0] != scale:
        raise OutputError(f"{path}: scale is {header[0]}, expected {scale}")
    scale = header[0]
    if np.any(np.diff(columns[scale].real) <= 0):
        raise OutputError(f"{path}: scale {scale} does not rise monotonically")

    if names is not None:
        found = [name for name in columns if name != scale]
        if found != list(names):
            raise OutputError(f"{path}: vectors {found}, expected {list(names)}")
    return columns


def read_response(path):
    """Frequency and differential gain in dB from an ac record, as two arrays."""
    record = read_wrdata(path, [RESPONSE], scale="frequency")
    return record["frequency"], record[RESPONSE]


def read_figure_lines(text, where="output"):
    """Every "name = value" line, as meas, print and echo write them, in order.

    Every such line must carry one finite number. A name may repeat.
    """
    figures = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = _FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not value or len(value.split()) != 1:
            raise OutputError(f"{where}: line {number} '{line.strip()}' has no single value")
        figures.append((name, _number(value, f"{where}: line {number}")))
    return figures


def read_figures(text, where="output"):
    """Collect "name = value" lines by name.

    No name may appear twice, because a repeated name usually means a stale value.
    """
    figures = {}
    for name, value in read_figure_lines(text, where):
        if name in figures:
            raise OutputError(f"{where}: {name} is printed twice")
        figures[name] = value
    return figures


def bench_environment():
    """Run folder, header and netlist of a command bench, as signoff sets them."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise OutputError(f"{missing.args[0]} is not set (run through signoff)") from None


def model_environment(osdi, folder):
    """Check that ngspice will load the model, and clear the run folder for it.

    signoff's own .spiceinit, found through SPICE_USERINIT_DIR, loads the OSDI
    library of [spice] osdi, so a run-folder .spiceinit must not shadow it.
    Records of an earlier run are removed, so they are never read as this one's.
    """
    if not Path(osdi).is_file():
        raise OutputError(f"{osdi} is missing (make model)")
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise OutputError("SPICE_USERINIT_DIR is not set, so ngspice would not load the model")
    (Path(folder) / ".spiceinit").unlink(missing_ok=True)
    for stale in Path(folder).glob("*.txt"):
        stale.unlink()


def corner_run():
    """True at a corner, where signoff sets no seed; a mismatch sample has one."""
    return not os.environ.get("SIGNOFF_SEED", "").strip()


def run_batch(folder, name, deck):
    """Run one deck in batch mode in folder and return ngspice's (stdout, stderr).

    The deck goes to NAME.sp and ngspice's output to NAME.log and NAME.err. A
    non-zero exit raises OutputError.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise OutputError(f"cannot start ngspice ({error})") from None
    (folder / f"{name}.log").write_text(result.stdout)
    (folder / f"{name}.err").write_text(result.stderr)
    if result.returncode != 0:
        raise OutputError(f"ngspice exited with {result.returncode} on {name}; see {folder / (name + '.err')}")
    return result.stdout, result.stderr


def run_deck(folder, name, deck, complete=None):
    """Run one deck with run_batch and return its output.

    Any line starting with "error" raises OutputError, as does an output that
    never prints "COMPLETE = 1" when complete is given.
    """
    stdout, stderr = run_batch(folder, name, deck)
    for line in (stderr + stdout).splitlines():
        if line.strip().lower().startswith("error"):
            raise OutputError(f"ngspice on {name}: {line.strip()}")
    if complete is not None and read_figures(stdout, f"{name} output").get(complete) != 1:
        raise OutputError(f"{name} output is truncated (no {complete} line)")
    return stdout
