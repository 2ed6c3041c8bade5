"""Readers for ngspice wrdata files and "name = value" lines."""

import math
import re
from pathlib import Path

import numpy as np


class OutputError(Exception):
    """ngspice output that is missing, truncated or garbled."""


_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(.*)$")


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


def read_wrdata(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from column name to array. A complex vector gives two
    columns under one name, which come back as one complex array. With names
    given, exactly those vectors must be present after the scale.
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

    scale = header[0]
    if np.any(np.diff(columns[scale].real) <= 0):
        raise OutputError(f"{path}: scale {scale} does not rise monotonically")

    if names is not None:
        found = [name for name in columns if name != scale]
        if found != list(names):
            raise OutputError(f"{path}: vectors {found}, expected {list(names)}")
    return columns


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
