import argparse
import math
import re
import shutil
import string
import subprocess
import sys
from dataclasses import dataclass, field

from scipy.optimize import linear_sum_assignment

from . import project

TEMPLATE = project.TEMPLATES / "extract.tcl"
TOLERANCE = 0.01
SIZES = ("w", "l", "ad", "as", "pd", "ps")
FLIPPED = {"w": "w", "l": "l", "ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)

# Assignment cost of a pair outside the limit, so that a pairing in which every
# device passes always wins over one with fewer but larger differences.
OUTSIDE = 1e6
NAME_TIE = 1e-9


class NetlistError(Exception):
    pass


class TclTemplate(string.Template):
    delimiter = "@"


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    sizes: dict
    others: dict = field(default_factory=dict)

    def describe(self):
        return f"{self.name} ({self.model} d={self.drain} g={self.gate} s={self.source} b={self.bulk})"


@dataclass
class Netlist:
    path: object
    name: str
    ports: list
    devices: list
    capacitors: int


@dataclass
class Comparison:
    problems: list
    devices: int
    largest: float = 0.0
    where: str = ""


def shown(path):
    try:
        return str(path.relative_to(project.ROOT))
    except ValueError:
        return str(path)


# SPICE text

def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Joins continuation lines, keeping the number of each statement's first line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation without a statement")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def kit_subcircuit(cell):
    """Physical lines of the cell's subcircuit in the kit SPICE, .subckt to .ends."""
    full = project.full_name(cell)
    path = project.kit_spice()
    lines = path.read_text().splitlines()
    for start, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == full:
            break
    else:
        raise project.KitError(f"no subcircuit {full} in {path}")
    for end in range(start + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            return lines[start:end + 1]
    raise project.KitError(f"subcircuit {full} in {path} has no .ends")


def kit_ports(cell):
    statement = logical_lines("\n".join(kit_subcircuit(cell)))[0][1]
    return statement.split()[2:]


# Netlist reading

def parse_device(number, tokens):
    positional = [token for token in tokens if "=" not in token]
    assigned = [token for token in tokens if "=" in token]
    if tokens[:len(positional)] != positional:
        raise NetlistError(f"line {number}: parameter before a terminal in {tokens[0]}")
    if len(positional) != 6:
        raise NetlistError(f"line {number}: {tokens[0]} has {len(positional) - 2} terminals, expected 4")

    values = {}
    for token in assigned:
        key, _, text = token.partition("=")
        key = key.lower()
        if not key or key in values:
            raise NetlistError(f"line {number}: bad or repeated parameter '{token}' in {tokens[0]}")
        try:
            values[key] = spice_number(text)
        except ValueError as error:
            raise NetlistError(f"line {number}: {error} in {tokens[0]}") from None

    missing = [key for key in SIZES if key not in values]
    if missing:
        raise NetlistError(f"line {number}: {tokens[0]} lacks {', '.join(missing).upper()}")
    sizes = {key: values.pop(key) for key in SIZES}
    name, drain, gate, source, bulk, model = positional
    return Device(name, drain, gate, source, bulk, model, sizes, values)


def read_netlist(path, cell):
    """Parses one subcircuit of four-terminal devices and capacitors. Any other line is an error."""
    full = project.full_name(cell)
    if not path.is_file():
        raise NetlistError(f"no netlist {shown(path)}")

    name = None
    ports = []
    devices = []
    capacitors = 0
    ended = False
    for number, line in logical_lines(path.read_text()):
        tokens = line.split()
        head = tokens[0].lower()
        if ended:
            raise NetlistError(f"line {number}: statement after .ends: {line}")
        if head == ".subckt":
            if name is not None:
                raise NetlistError(f"line {number}: second .subckt")
            if len(tokens) < 2 or tokens[1] != full or any("=" in token for token in tokens):
                raise NetlistError(f"line {number}: expected .subckt {full} with its ports: {line}")
            name, ports = tokens[1], tokens[2:]
        elif name is None:
            raise NetlistError(f"line {number}: statement before .subckt: {line}")
        elif head == ".ends":
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != full):
                raise NetlistError(f"line {number}: {line} does not close {full}")
            ended = True
        elif head[0] in "xm":
            devices.append(parse_device(number, tokens))
        elif head[0] == "c" and len(tokens) == 4:
            try:
                spice_number(tokens[3])
            except ValueError as error:
                raise NetlistError(f"line {number}: {error}") from None
            capacitors += 1
        else:
            raise NetlistError(f"line {number}: unparsed statement: {line}")

    if name is None or not ended:
        raise NetlistError(f"no complete .subckt {full}")
    if not devices:
        raise NetlistError(f"subcircuit {full} has no devices")
    names = [device.name.lower() for device in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"repeated device name in {full}")

    # Net names
    # Magic ends the names it makes up with '#', which the signoff netlist drops.
    # Compare without it, and refuse a netlist in which that merges two nets.
    nets = {net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)}
    nets.update(ports)
    merged = {}
    for net in nets:
        merged.setdefault(net.removesuffix("#"), set()).add(net)
    clashes = sorted(" ".join(sorted(group)) for group in merged.values() if len(group) > 1)
    if clashes:
        raise NetlistError(f"nets that differ only by a trailing '#': {'; '.join(clashes)}")
    for device in devices:
        for terminal in ("drain", "gate", "source", "bulk"):
            setattr(device, terminal, getattr(device, terminal).removesuffix("#"))
    ports = [port.removesuffix("#") for port in ports]

    return Netlist(path, name, ports, devices, capacitors)


# Comparison

def relative(value, reference):
    if reference == 0:
        return 0.0 if value == 0 else math.inf
    return abs(value - reference) / abs(reference)


def orientations(ours, theirs):
    found = []
    if (ours.drain, ours.source) == (theirs.drain, theirs.source):
        found.append(False)
    if (ours.drain, ours.source) == (theirs.source, theirs.drain):
        found.append(True)
    return found


def pair_differences(ours, theirs, flipped):
    """Relative difference of each size, ours against signoff."""
    return {
        key: relative(ours.sizes[FLIPPED[key] if flipped else key], theirs.sizes[key])
        for key in SIZES
    }


def best_orientation(ours, theirs):
    choices = [(max(pair_differences(ours, theirs, flipped).values()), flipped)
               for flipped in orientations(ours, theirs)]
    return min(choices)


def pair_cost(ours, theirs):
    worst, _ = best_orientation(ours, theirs)
    cost = OUTSIDE + min(worst, OUTSIDE) if worst > TOLERANCE else worst
    # Between equally good partners, keep the device of the same name.
    return cost if ours.name.lower() == theirs.name.lower() else cost + NAME_TIE


def connection(device):
    return (device.model, device.gate, device.bulk, frozenset((device.drain, device.source)))


def compare(ours, signoff):
    problems = []
    if ours.ports != signoff.ports:
        problems.append(f"ports differ: ours {' '.join(ours.ports)}, signoff {' '.join(signoff.ports)}")
    if len(ours.devices) != len(signoff.devices):
        problems.append(f"device count differs: ours {len(ours.devices)}, signoff {len(signoff.devices)}")

    # Pairing within groups of equal connection
    groups = {}
    for side, netlist in ((0, ours), (1, signoff)):
        for device in netlist.devices:
            groups.setdefault(connection(device), ([], []))[side].append(device)

    pairs = []
    unmatched_ours = []
    unmatched_signoff = []
    for mine, theirs in groups.values():
        if not (mine and theirs):
            unmatched_ours.extend(mine)
            unmatched_signoff.extend(theirs)
            continue
        rows, columns = linear_sum_assignment([[pair_cost(a, b) for b in theirs] for a in mine])
        pairs.extend((mine[r], theirs[c]) for r, c in zip(rows, columns))
        unmatched_ours.extend(device for i, device in enumerate(mine) if i not in rows)
        unmatched_signoff.extend(device for j, device in enumerate(theirs) if j not in columns)

    # Unmatched devices
    by_name = {device.name.lower(): device for device in unmatched_signoff}
    for device in unmatched_ours:
        other = by_name.pop(device.name.lower(), None)
        if other is not None:
            problems.append(f"connection differs for {device.name}: ours {device.describe()}, signoff {other.describe()}")
        else:
            problems.append(f"ours {device.describe()} has no match in the signoff netlist")
    for device in by_name.values():
        problems.append(f"signoff {device.describe()} has no match in ours")

    # Sizes of paired devices
    result = Comparison(problems, len(ours.devices))
    for mine, theirs in pairs:
        _, flipped = best_orientation(mine, theirs)
        label = f"{mine.name}" if mine.name == theirs.name else f"{mine.name} (signoff {theirs.name})"
        if flipped:
            label += " with source and drain swapped"
        for key, difference in pair_differences(mine, theirs, flipped).items():
            if difference > result.largest:
                result.largest, result.where = difference, f"{key.upper()} of {mine.name}"
            if difference > TOLERANCE:
                value = mine.sizes[FLIPPED[key] if flipped else key]
                problems.append(f"{label} {key.upper()}: ours {value:g}, signoff {theirs.sizes[key]:g}, "
                                f"difference {difference:.3%} over {TOLERANCE:.0%}")
        if mine.others != theirs.others:
            problems.append(f"{label} other parameters differ: ours {mine.others}, signoff {theirs.others}")
    return result


def summary(cell, comparison, ours, signoff):
    where = f" ({comparison.where})" if comparison.where else ""
    return (f"{cell}: {comparison.devices} devices match the signoff extraction, "
            f"largest relative difference {comparison.largest:.3%}{where}, limit {TOLERANCE:.0%}. "
            f"Parasitic capacitors are not compared ({ours.capacitors} ours, {signoff.capacitors} signoff).")


# Steps

def extract(cell):
    full = project.full_name(cell)
    layout = project.kit_file("libs.ref", "sky130_fd_sc_hd", "mag", f"{full}.mag")
    rcfile = project.magic_rc()
    ports = kit_ports(cell)
    magic = shutil.which("magic")
    if magic is None:
        print("muvec extract: magic is not on PATH", file=sys.stderr)
        return 1

    target = project.netlist(cell, "extracted")
    target.unlink(missing_ok=True)
    work = target.parent / "work" / cell
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Magic run
    # stdin is closed so that a script error ends Magic instead of leaving it at
    # its prompt.
    output = work / f"{full}.spice"
    script = work / "extract.tcl"
    script.write_text(TclTemplate(TEMPLATE.read_text()).substitute(
        layout=layout, cell=full, netlist=output.name))
    log = work / "extract.log"
    with open(log, "w") as handle:
        run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                             cwd=work, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.startswith("extract.tcl failed")]
    reasons = failed[:1]
    if run.returncode != 0:
        reasons.append(f"exit status {run.returncode}")
    if "extract.tcl finished" not in text:
        reasons.append("script did not finish")
    if not output.is_file():
        reasons.append(f"no netlist {output.name}")
    if reasons:
        print(f"muvec extract {cell}: Magic failed ({', '.join(reasons)}), see {shown(log)}", file=sys.stderr)
        return 1

    # Kit port order
    lines = output.read_text().splitlines()
    heads = [i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".subckt"]
    if len(heads) != 1:
        print(f"muvec extract {cell}: {shown(output)} has {len(heads)} .subckt lines", file=sys.stderr)
        return 1
    start = end = heads[0]
    while end + 1 < len(lines) and lines[end + 1].lstrip().startswith("+"):
        end += 1
    found = logical_lines("\n".join(lines[start:end + 1]))[0][1].split()[2:]
    if sorted(found) != sorted(ports):
        print(f"muvec extract {cell}: Magic ports {' '.join(found)} differ from kit ports {' '.join(ports)}",
              file=sys.stderr)
        return 1
    lines[start:end + 1] = [f".subckt {full} {' '.join(ports)}"]
    header = f"* {full} extracted by Magic from libs.ref/sky130_fd_sc_hd/mag/{full}.mag, capacitance only"

    # Check before publishing
    staged = work / "staged.spice"
    staged.write_text("\n".join([header] + lines) + "\n")
    try:
        netlist = read_netlist(staged, cell)
    except NetlistError as error:
        print(f"muvec extract {cell}: {shown(output)}: {error}", file=sys.stderr)
        return 1
    staged.replace(target)
    print(f"{cell}: {len(netlist.devices)} devices, {netlist.capacitors} capacitors -> {shown(target)}")
    return 0


def plain(cell):
    full = project.full_name(cell)
    block = kit_subcircuit(cell)

    # The kit writes sizes such as w=650000u, which is 0.65 and becomes 0.65 um
    # under the scale=1u option of the sky130 models, so the text is copied as is.
    target = project.netlist(cell, "plain")
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {full} as written in the kit netlist libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    staged = target.with_suffix(".staged")
    staged.write_text("\n".join([header] + block) + "\n")
    staged.replace(target)
    devices = sum(1 for line in block if line.split()[:1] and line[0].lower() in "xm")
    print(f"{cell}: {devices} devices -> {shown(target)}")
    return 0


def netcheck(cell, corner):
    report = project.check_folder(corner) / f"{cell}.netlist.txt"
    report.unlink(missing_ok=True)
    sources = (
        (project.netlist(cell, "extracted"), f"python -m muvec extract {cell}"),
        (project.signoff_netlist(cell), f"signoff extract signoff/muvec.toml {project.full_name(cell)}"),
    )
    netlists = []
    for path, command in sources:
        try:
            netlists.append(read_netlist(path, cell))
        except NetlistError as error:
            hint = "" if path.is_file() else f" (made by '{command}')"
            print(f"muvec netcheck {cell}: {error}{hint}", file=sys.stderr)
            return 1
    ours, signoff = netlists

    comparison = compare(ours, signoff)
    if comparison.problems:
        print(f"{cell}: {len(comparison.problems)} differences between {shown(ours.path)} and {shown(signoff.path)}")
        for problem in comparison.problems:
            print(f"  {problem}")
        return 1

    line = summary(cell, comparison, ours, signoff)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(line + "\n")
    print(line)
    return 0


def main(step, argv):
    parser = argparse.ArgumentParser(prog=f"muvec {step}")
    parser.add_argument("cell", help="cell name such as nand4_1")
    if step == "netcheck":
        parser.add_argument("--corner", default="tt", choices=sorted(project.CORNERS))
    args = parser.parse_args(argv)
    cell = project.short_name(args.cell)

    if step == "extract":
        return extract(cell)
    if step == "plain":
        return plain(cell)
    if step == "netcheck":
        return netcheck(cell, args.corner)
    raise ValueError(f"extract.py does not serve step {step}")
