"""Output noise of the filter by device group, from ngspice's per-device noise totals."""

import re

from .spice import OutputError, read_figure_lines, read_figures, read_text

TOTAL = "onoise_total"
SUM_TOLERANCE = 0.01

_GM_CELL = re.compile(r"xgm\d+$")
_UNIT_NUMBER = re.compile(r"\d+[a-d]?$")


def read_contributions(path):
    """The integrated output noise and each contribution, from `print all` of the noise2 plot.

    Returns the total, {(instance path, source): value} for every transistor
    noise source, and {element: value} for each element outside a subcircuit.
    """
    text = read_text(path)
    if not text.strip():
        raise OutputError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise OutputError(f"{path}: truncated (last line has no end of line)")
    # print all writes nothing else, and read_figures passes over any other line
    lines = [line for line in text.splitlines() if line.strip()]
    if len(read_figure_lines(text, str(path))) != len(lines):
        raise OutputError(f"{path}: a line is not 'name = value'")
    figures = read_figures(text, str(path))
    if TOTAL not in figures:
        raise OutputError(f"{path}: no {TOTAL} line")

    sources = {}
    top_level = {}
    for name, value in figures.items():
        if name.startswith(TOTAL + "."):
            parts = name[len(TOTAL) + 1:].split(".")
            model = next((index for index, part in enumerate(parts)
                          if part.startswith("msky130_fd_pr__")), None)
            if parts[0] != "m" or model is None or len(parts) - model > 2:
                raise OutputError(f"{path}: '{name}' is no transistor noise source")
            if len(parts) - model == 2:
                sources[(".".join(parts[1:model]), parts[model + 1])] = value
        elif name.startswith(TOTAL + "_"):
            top_level[name[len(TOTAL) + 1:]] = value

    # an element's total is the name that its own sources extend (rinn, rinn_thermal)
    element_totals = {name: value for name, value in top_level.items()
                      if any(other.startswith(name + "_") for other in top_level)}
    return figures[TOTAL], sources, element_totals


def group_key(instance, kinds):
    """Group of one transistor: its cell and device kind, as in xgm3.mo or xd0.m.

    kinds maps each khub_gm instance to its group's kind. khub_bias's schematic
    devices are grouped by their instance names. Its extraction renumbers them
    (x0, x1 and so on), so there they form the one group xbias.all.
    """
    parts = instance.split(".")
    if parts[0] != "xkhub" or len(parts) < 3:
        raise OutputError(f"noise source {instance} lies outside khub")
    cell, device = parts[-2], parts[-1]
    if _GM_CELL.match(cell):
        if device not in kinds:
            raise OutputError(f"noise source {instance} is in no khub_gm group")
        return f"{cell}.{kinds[device]}"
    if parts[1] == "xbias":
        kind = _UNIT_NUMBER.sub("", device.lstrip("x"))
        return f"{cell}.{kind or 'all'}"
    raise OutputError(f"noise source {instance} is neither in khub_gm nor in khub_bias")


def noise_groups(path, kinds):
    """Output noise power of each group, flicker and white apart, and the total noise.

    The contributions must add up to the total within 1%, so a file cut short
    or a device left out fails instead of giving a small share.
    """
    total, sources, element_totals = read_contributions(path)
    if total <= 0:
        raise OutputError(f"{path}: {TOTAL} is {total}")
    groups = {}
    for (instance, source), value in sources.items():
        part = "flicker" if source == "1overf" else "white"
        key = f"{group_key(instance, kinds)}.{part}"
        groups[key] = groups.get(key, 0.0) + value ** 2
    if not groups:
        raise OutputError(f"{path}: no transistor noise contributions")

    power = sum(groups.values()) + sum(value ** 2 for value in element_totals.values())
    if abs(power / total ** 2 - 1) > SUM_TOLERANCE:
        raise OutputError(f"{path}: contributions add up to {100 * power / total ** 2:.1f}% "
                          f"of the total noise power")
    return total, groups


def ranked(groups):
    return sorted(groups.items(), key=lambda item: item[1], reverse=True)


def noise_figures(total, groups):
    return {"out_noise_uvrms": total * 1e6,
            "top_share_pct": 100 * ranked(groups)[0][1] / total ** 2}


def summary(path, kinds, shown=6):
    """Notes on the largest groups of a noise record, and the noise_top figures."""
    total, groups = noise_groups(path, kinds)
    notes = [f"# {key}: {100 * power / total ** 2:.1f}% of output noise power"
             for key, power in ranked(groups)[:shown]]
    return notes, noise_figures(total, groups)
