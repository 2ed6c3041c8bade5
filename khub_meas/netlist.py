"""khub_gm device groups, found in a SPICE netlist by model and terminal nets."""

import re
from dataclasses import dataclass, field
from fnmatch import fnmatchcase

from .spice import OutputError, read_text


class NetlistError(Exception):
    """A netlist that cannot be read, or whose devices do not form the expected groups."""


@dataclass(frozen=True)
class Element:
    name: str
    positional: tuple
    params: dict = field(default_factory=dict, compare=False)


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    elements: list = field(default_factory=list)


_INLINE_COMMENT = re.compile(r"\s[$;].*$")


def _logical_lines(text):
    """Lines with comments removed and continuations joined, all in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = _INLINE_COMMENT.sub("", " " + line).strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line '{raw.strip()}' has nothing to continue")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return [line.lower() for line in lines]


def _element(line):
    # "w = 20" and "w=20" are the same parameter
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = []
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key] = value
        elif params:
            raise NetlistError(f"'{line}': '{word}' follows the parameters")
        else:
            positional.append(word)
    return Element(words[0], tuple(positional), params)


def read_subcircuits(text, where="netlist"):
    """Every .subckt of a netlist, by lower-case name. Lines outside them are skipped."""
    subcircuits = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0]
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            if current is not None:
                raise NetlistError(f"{where}: .subckt {words[1]} opens inside {current.name}")
            ports = tuple(word for word in words[2:] if "=" not in word and word != "params:")
            current = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            subcircuits[current.name] = current
            current = None
        elif current is not None and not keyword.startswith("."):
            current.elements.append(_element(line))
    if current is not None:
        raise NetlistError(f"{where}: {current.name} has no .ends (truncated netlist)")
    return subcircuits


def read_netlist(path):
    try:
        text = read_text(path)
    except OutputError as error:
        raise NetlistError(str(error)) from None
    return read_subcircuits(text, str(path))


def subcircuit_text(text, name, where="netlist"):
    """One .subckt of a netlist as written, from its .subckt line to its .ends."""
    lines = text.splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if start is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                start = number
        elif keyword == ".subckt":
            inner = words[1] if len(words) > 1 else "without a name"
            raise NetlistError(f"{where}: .subckt {inner} opens inside {name}")
        elif keyword == ".ends":
            return "\n".join(lines[start:number + 1]) + "\n"
    if start is None:
        raise NetlistError(f"{where}: no subcircuit {name}")
    raise NetlistError(f"{where}: {name} has no .ends (truncated netlist)")


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    params: dict = field(default_factory=dict, compare=False)

    def describe(self):
        return (f"{self.name} ({self.model} d={self.drain} g={self.gate} "
                f"s={self.source} b={self.bulk})")


@dataclass(frozen=True)
class Group:
    """Devices of one model with these gate and bulk nets and this pair of channel nets.

    Drain and source may come in either order, because an extraction is free to
    swap them. Each net is an exact name or a shell pattern (rp* for rp1 to rp3).
    """
    name: str
    kind: str
    model: str
    gate: str
    bulk: str
    channel: tuple

    def matches(self, device):
        if device.model != self.model:
            return False
        if not (fnmatchcase(device.gate, self.gate) and fnmatchcase(device.bulk, self.bulk)):
            return False
        first, second = self.channel
        return ((fnmatchcase(device.drain, first) and fnmatchcase(device.source, second))
                or (fnmatchcase(device.drain, second) and fnmatchcase(device.source, first)))


_FET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
_CAPACITOR = re.compile(r"sky130_fd_pr__cap_\w+$")


@dataclass
class Grouping:
    groups: tuple
    members: dict
    capacitors: list
    dummies: list

    def kinds(self):
        """Noise label of every transistor instance, shorted dummies included."""
        labels = {device.name: "dummy" for device in self.dummies}
        for group in self.groups:
            for device in self.members[group.name]:
                labels[device.name] = group.kind
        return labels


def group_devices(subcircuit, groups):
    """Sort every element of a subcircuit into the given groups.

    Capacitors (an extraction's parasitics and kit capacitors) carry no probe,
    and a transistor in no group whose drain and source share a net is a
    shorted dummy.
    Both are kept apart and listed. Any other element, a transistor in no group
    or in two, and a group left without a device all raise NetlistError.
    """
    where = subcircuit.name
    members = {group.name: [] for group in groups}
    capacitors = []
    dummies = []
    for element in subcircuit.elements:
        letter = element.name[0]
        model = element.positional[-1] if letter == "x" and element.positional else ""
        if letter == "c" or _CAPACITOR.match(model):
            capacitors.append(element)
            continue
        if not _FET.match(model):
            raise NetlistError(
                f"{where}: {element.name} ({model or 'element ' + letter}) is neither a "
                f"kit transistor nor a capacitor, so no bench knows how to probe it")
        if len(element.positional) != 5:
            raise NetlistError(f"{where}: transistor {element.name} has "
                               f"{len(element.positional) - 1} terminals, not 4")
        device = Transistor(element.name, model, *element.positional[:4], element.params)
        found = [group.name for group in groups if group.matches(device)]
        if not found and device.drain == device.source:
            dummies.append(device)
            continue
        if not found:
            raise NetlistError(f"{where}: {device.describe()} is in no group")
        if len(found) > 1:
            raise NetlistError(f"{where}: {device.describe()} is in groups {', '.join(found)}")
        members[found[0]].append(device)

    empty = [group for group in groups if not members[group.name]]
    if empty:
        missing = "; ".join(
            f"{group.name} ({group.model} g={group.gate} b={group.bulk} "
            f"channel {group.channel[0]}/{group.channel[1]})" for group in empty)
        raise NetlistError(f"{where}: no device found for group {missing}")
    return Grouping(tuple(groups), members, capacitors, dummies)


# khub_gm groups, named after the schematic's instances without the unit number.
# The kind is the label under which noise_top adds both halves of the cell.
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
SWITCH_PFET = "sky130_fd_pr__pfet_01v8"
SWITCH_NFET = "sky130_fd_pr__nfet_01v8"

KHUB_GM_GROUPS = (
    # ibias diode and the sources it feeds
    Group("mbd", "mbd", PFET, "ibias", "vdd", ("ibias", "vdd")),
    Group("mbpp", "mbp", PFET, "ibias", "vdd", ("sp", "vdd")),
    Group("mbpn", "mbp", PFET, "ibias", "vdd", ("sn", "vdd")),
    Group("msp", "ms", PFET, "ibias", "vdd", ("outp", "vdd")),
    Group("msn", "ms", PFET, "ibias", "vdd", ("outn", "vdd")),
    Group("mssp", "ms", PFET, "ibias", "vdd", ("outp", "vsp")),
    Group("mssn", "ms", PFET, "ibias", "vdd", ("outn", "vsn")),
    Group("mbf", "mbf", PFET, "ibias", "vdd", ("fb", "vdd")),
    Group("mcf", "mcf", PFET, "itune", "vdd", ("vdd", "vdd")),
    Group("mtp", "mt", PFET, "ibias", "vdd", ("tp", "vdd")),
    Group("mtn", "mt", PFET, "ibias", "vdd", ("tn", "vdd")),
    Group("mtsp", "mt", PFET, "ibias", "vdd", ("tp", "vtp")),
    Group("mtsn", "mt", PFET, "ibias", "vdd", ("tn", "vtn")),

    # followers: division, fixed and steered units, cancellation
    Group("mmp", "mm", PFET, "inp", "sp", ("vss", "sp")),
    Group("m1p", "m1", PFET, "inp", "sp", ("ma", "sp")),
    Group("m1sp", "m1", PFET, "inp", "sp", ("up", "sp")),
    Group("mnp", "mn", PFET, "inp", "sp", ("cp", "sp")),
    Group("mmn", "mm", PFET, "inn", "sn", ("vss", "sn")),
    Group("m1n", "m1", PFET, "inn", "sn", ("mb", "sn")),
    Group("m1sn", "m1", PFET, "inn", "sn", ("un", "sn")),
    Group("mnn", "mn", PFET, "inn", "sn", ("cn", "sn")),

    # MR halves and replica; a is the upper device of each series pair
    Group("mrpa", "mr", PFET, "g", "mid", ("sp", "rp*")),
    Group("mrpb", "mr", PFET, "g", "mid", ("rp*", "mid")),
    Group("mrna", "mr", PFET, "g", "mid", ("sn", "rn*")),
    Group("mrnb", "mr", PFET, "g", "mid", ("rn*", "mid")),
    Group("mrra", "mrr", PFET, "g", "mid", ("mid", "rr*")),
    Group("mrrb", "mrr", PFET, "g", "mid", ("rr*", "itune")),

    # level shift between the itune pin and MR's gate
    Group("mf", "mf", NFET, "itune", "vss", ("vdd", "g")),
    Group("mfs", "mfs", NFET, "fb", "vss", ("g", "vss")),
    Group("mfd", "mfd", NFET, "fb", "vss", ("fb", "vss")),

    # output mirrors
    Group("mdp", "md", NFET, "ma", "vss", ("ydp", "vss")),
    Group("mdcp", "mdc", NFET, "ma", "vss", ("ma", "ydp")),
    Group("mop", "mo", NFET, "ma", "vss", ("yop", "vss")),
    Group("mocp", "moc", NFET, "ma", "vss", ("outp", "yop")),
    Group("mdn", "md", NFET, "mb", "vss", ("ydn", "vss")),
    Group("mdcn", "mdc", NFET, "mb", "vss", ("mb", "ydn")),
    Group("mon", "mo", NFET, "mb", "vss", ("yon", "vss")),
    Group("mocn", "moc", NFET, "mb", "vss", ("outn", "yon")),

    # CMFB sinks
    Group("mkp", "mk", NFET, "cmc", "vss", ("ykp", "vss")),
    Group("mkcp", "mkc", NFET, "cmc", "vss", ("outp", "ykp")),
    Group("mkn", "mk", NFET, "cmc", "vss", ("ykn", "vss")),
    Group("mkcn", "mkc", NFET, "cmc", "vss", ("outn", "ykn")),

    # CMFB pairs, output side 1 and reference side 2, and the cmo diode
    Group("mcp1", "mc", PFET, "outp", "tp", ("vss", "tp")),
    Group("mcp2", "mc", PFET, "vcm", "tp", ("cmo", "tp")),
    Group("mcn1", "mc", PFET, "outn", "tn", ("vss", "tn")),
    Group("mcn2", "mc", PFET, "vcm", "tn", ("cmo", "tn")),
    Group("mcd", "mcd", NFET, "cmo", "vss", ("ycd", "vss")),
    Group("mcdc", "mcdc", NFET, "cmo", "vss", ("cmo", "ycd")),

    # band steering: inverter, drain switches of the steered units, source switches
    Group("mip", "sw", SWITCH_PFET, "band", "vdd", ("bandb", "vdd")),
    Group("min", "sw", SWITCH_NFET, "band", "vss", ("bandb", "vss")),
    Group("sup", "sw", SWITCH_NFET, "band", "vss", ("ma", "up")),
    Group("sgp", "sw", SWITCH_NFET, "bandb", "vss", ("vss", "up")),
    Group("scp", "sw", SWITCH_NFET, "band", "vss", ("mb", "cp")),
    Group("skp", "sw", SWITCH_NFET, "bandb", "vss", ("vss", "cp")),
    Group("sun", "sw", SWITCH_NFET, "band", "vss", ("mb", "un")),
    Group("sgn", "sw", SWITCH_NFET, "bandb", "vss", ("vss", "un")),
    Group("scn", "sw", SWITCH_NFET, "band", "vss", ("ma", "cn")),
    Group("skn", "sw", SWITCH_NFET, "bandb", "vss", ("vss", "cn")),
    Group("ssp", "sw", SWITCH_PFET, "bandb", "vdd", ("vsp", "vdd")),
    Group("ssn", "sw", SWITCH_PFET, "bandb", "vdd", ("vsn", "vdd")),
    Group("stp", "sw", SWITCH_PFET, "bandb", "vdd", ("vtp", "vdd")),
    Group("stn", "sw", SWITCH_PFET, "bandb", "vdd", ("vtn", "vdd")),
)


def khub_gm_groups(subcircuits):
    if "khub_gm" not in subcircuits:
        raise NetlistError("netlist has no subcircuit khub_gm")
    return group_devices(subcircuits["khub_gm"], KHUB_GM_GROUPS)


def probe_include(grouping):
    """An ngspice include that lists each group's instances in a variable of its name."""
    lines = ["* khub_gm device groups found in the netlist", ".control"]
    for name, devices in grouping.members.items():
        names = " ".join(device.name for device in devices)
        lines.append(f"set {name} = ( {names} )")
    lines.append(".endc")
    if grouping.dummies:
        lines.append("* shorted dummies: " + " ".join(device.name for device in grouping.dummies))
    lines.append(f"* capacitors left out: {len(grouping.capacitors)}")
    return "\n".join(lines) + "\n"


def move_gates(text, subcircuit, names, net):
    """Netlist text with the gate of each named transistor of a subcircuit on another net.

    The loop benches break a loop this way. Names are matched without regard to
    case, each must be found exactly once, and each must be a one-line element.
    """
    wanted = {name.lower() for name in names}
    if not wanted:
        raise NetlistError("no transistor named to move")
    found = set()
    inside = False
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword in wanted:
            if keyword in found:
                raise NetlistError(f"{subcircuit}: {words[0]} appears twice")
            following = lines[index + 1].lstrip() if index + 1 < len(lines) else ""
            if len(words) < 6 or following.startswith("+"):
                raise NetlistError(f"{subcircuit}: {words[0]} is not a one-line transistor")
            words[2] = net
            lines[index] = " ".join(words)
            found.add(keyword)
    missing = sorted(wanted - found)
    if missing:
        raise NetlistError(f"{subcircuit}: no {', '.join(missing)} to move")
    return "\n".join(lines) + "\n"
