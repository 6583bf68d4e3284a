import argparse
import math
import re
import shutil
import string
import subprocess
import sys
from dataclasses import dataclass, field, replace


from . import kit, project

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
SEARCH_LIMIT = 20000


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
    nets: dict = field(default_factory=dict)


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


def polarity(model):
    """1 for an nfet, -1 for a pfet, by the model's name."""
    kind = model.lower().removeprefix("sky130_fd_pr__")
    if "pfet" in kind:
        return -1
    if "nfet" in kind:
        return 1
    raise project.KitError(f"device model {model} is neither an nfet nor a pfet")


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


def terminals(device):
    return (device.drain, device.gate, device.source, device.bulk)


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
    if worst > TOLERANCE or ours.others != theirs.others:
        cost = OUTSIDE + min(worst, OUTSIDE)
    else:
        cost = worst
    # Between equally good partners, keep the device of the same name.
    return cost if ours.name.lower() == theirs.name.lower() else cost + NAME_TIE


def connection(device):
    return (device.model, device.gate, device.bulk, frozenset((device.drain, device.source)))


def pair_devices(mine, theirs):
    """Pairs devices of equal connection, within each group by least size difference."""
    groups = {}
    for side, devices in ((0, mine), (1, theirs)):
        for device in devices:
            groups.setdefault(connection(device), ([], []))[side].append(device)

    pairs = []
    unpaired_mine = []
    unpaired_theirs = []
    for first, second in groups.values():
        if not (first and second):
            unpaired_mine.extend(first)
            unpaired_theirs.extend(second)
            continue
        from scipy.optimize import linear_sum_assignment
        rows, columns = linear_sum_assignment([[pair_cost(a, b) for b in second] for a in first])
        pairs.extend((first[r], second[c]) for r, c in zip(rows, columns))
        unpaired_mine.extend(device for i, device in enumerate(first) if i not in set(rows))
        unpaired_theirs.extend(device for j, device in enumerate(second) if j not in set(columns))
    return pairs, unpaired_mine, unpaired_theirs


@dataclass(frozen=True)
class Tally:
    unpaired_ours: int = 0
    unpaired_signoff: int = 0
    failures: int = 0
    largest: float = 0.0

    def __add__(self, other):
        return Tally(self.unpaired_ours + other.unpaired_ours, self.unpaired_signoff + other.unpaired_signoff,
                     self.failures + other.failures, max(self.largest, other.largest))

    @property
    def rank(self):
        # An unpaired device on each side is one changed connection.
        return (max(self.unpaired_ours, self.unpaired_signoff) + self.failures, self.largest)

    @property
    def clean(self):
        return not (self.unpaired_ours or self.unpaired_signoff or self.failures)


def tally(mine, theirs):
    pairs, unpaired_mine, unpaired_theirs = pair_devices(mine, theirs)
    failures = 0
    largest = 0.0
    for a, b in pairs:
        worst, _ = best_orientation(a, b)
        largest = max(largest, worst)
        failures += worst > TOLERANCE or a.others != b.others
    return Tally(len(unpaired_mine), len(unpaired_theirs), failures, largest)


def renamed(device, fixed, nets):
    """Our device with its internal nets under their signoff names."""
    def image(net):
        if net in fixed:
            return net
        # A net without a counterpart gets a key that no signoff net can equal.
        return nets[net] if nets.get(net) is not None else ("ours", net)
    return replace(device, drain=image(device.drain), gate=image(device.gate),
                   source=image(device.source), bulk=image(device.bulk))


@dataclass
class NetMatch:
    nets: dict
    exact: bool
    stopped: bool


class NetSearch:
    """Backtracking search for a one-to-one mapping of our internal nets onto signoff's.

    Ports keep their names. The strict search admits only mappings under which
    every device pairs within TOLERANCE and keeps the one with the smallest
    largest difference. The closest search, for the report when there is none,
    keeps the mapping with the fewest differences that it finds.
    """

    def __init__(self, ours, signoff):
        self.ours = ours.devices
        self.signoff = signoff.devices
        self.fixed = set(ours.ports) | set(signoff.ports)
        self.our_nets = sorted({net for device in self.ours for net in terminals(device)} - self.fixed)
        self.their_nets = sorted({net for device in self.signoff for net in terminals(device)} - self.fixed)
        self.our_inner = [frozenset(terminals(device)) - self.fixed for device in self.ours]
        self.their_inner = [frozenset(terminals(device)) - self.fixed for device in self.signoff]
        self.our_touch = {net: [] for net in self.our_nets}
        for i, inner in enumerate(self.our_inner):
            for net in sorted(inner):
                self.our_touch[net].append(i)
        self.their_touch = {net: [] for net in self.their_nets}
        for j, inner in enumerate(self.their_inner):
            for net in sorted(inner):
                self.their_touch[net].append(j)

        # Device pairs that fit on model, ports and sizes
        self.fits = [[] for _ in self.ours]
        self.fitted = [[] for _ in self.signoff]
        our_floor = [math.inf] * len(self.ours)
        their_floor = [math.inf] * len(self.signoff)
        for i, mine in enumerate(self.ours):
            for j, theirs in enumerate(self.signoff):
                for links, worst in self.links(mine, theirs):
                    self.fits[i].append((j, links))
                    self.fitted[j].append((i, links))
                    our_floor[i] = min(our_floor[i], worst)
                    their_floor[j] = min(their_floor[j], worst)
        self.floor = max(our_floor + their_floor, default=0.0)
        self.least_problems = max(our_floor.count(math.inf), their_floor.count(math.inf))

        # Net signatures
        our_signatures = self.signatures(self.ours, self.our_nets)
        their_signatures = self.signatures(self.signoff, self.their_nets)
        self.options = {
            net: sorted((other for other in self.their_nets if their_signatures[other] == our_signatures[net]),
                        key=lambda other: (other != net, other))
            for net in self.our_nets
        }

        self.nets = {}
        self.inverse = {}
        self.steps = 0
        self.stopped = False
        self.best = None
        self.best_tally = None

    def links(self, mine, theirs):
        """Orientations in which theirs fits mine, each as its internal net pairs and largest difference."""
        if mine.model != theirs.model or mine.others != theirs.others:
            return []
        found = []
        for flipped in (False, True):
            drain, source = (theirs.source, theirs.drain) if flipped else (theirs.drain, theirs.source)
            pairs = set(zip(terminals(mine), (drain, theirs.gate, source, theirs.bulk)))
            if any((x in self.fixed) != (y in self.fixed) or (x in self.fixed and x != y) for x, y in pairs):
                continue
            if not len(pairs) == len({x for x, _ in pairs}) == len({y for _, y in pairs}):
                continue
            worst = max(pair_differences(mine, theirs, flipped).values())
            if worst <= TOLERANCE:
                found.append((tuple(sorted((x, y) for x, y in pairs if x not in self.fixed)), worst))
        return found

    def signatures(self, devices, nets):
        """For each internal net, the roles it takes on devices of each model and port pattern."""
        def mark(net):
            return net if net in self.fixed else "*"

        found = {net: [] for net in nets}
        for device in devices:
            pattern = (device.model, mark(device.gate), mark(device.bulk),
                       tuple(sorted((mark(device.drain), mark(device.source)))))
            for role, net in (("diffusion", device.drain), ("gate", device.gate),
                              ("diffusion", device.source), ("bulk", device.bulk)):
                if net in found:
                    found[net].append((role, pattern))
        return {net: sorted(roles) for net, roles in found.items()}

    def assign(self, net, other):
        self.nets[net] = other
        if other is not None:
            self.inverse[other] = net

    def unassign(self, net, other):
        del self.nets[net]
        self.inverse.pop(other, None)

    def settled(self, mine, theirs):
        return tally([renamed(self.ours[i], self.fixed, self.nets) for i in mine], [self.signoff[j] for j in theirs])

    def newly_settled(self, net, other):
        mine = [i for i in self.our_touch[net] if self.our_inner[i] <= self.nets.keys()]
        if other is None:
            return mine, []
        theirs = [j for j in self.their_touch[other] if self.their_inner[j] <= self.inverse.keys()]
        return mine, theirs

    def start(self):
        mine = [i for i, inner in enumerate(self.our_inner) if not inner]
        theirs = [j for j, inner in enumerate(self.their_inner) if not inner]
        return self.settled(mine, theirs), len(theirs)

    def placeable(self, i):
        return any(all(self.nets[x] == y if x in self.nets else y not in self.inverse for x, y in links)
                   for _, links in self.fits[i])

    def placeable_signoff(self, j):
        return any(all(self.inverse[y] == x if y in self.inverse else x not in self.nets for x, y in links)
                   for _, links in self.fitted[j])

    def consistent(self, net, other):
        self.assign(net, other)
        try:
            return (all(self.placeable(i) for i in self.our_touch[net])
                    and all(self.placeable_signoff(j) for j in self.their_touch[other]))
        finally:
            self.unassign(net, other)

    def narrowest(self):
        """The unmapped net with the fewest consistent candidates, and those candidates."""
        chosen = None
        for net in self.our_nets:
            if net in self.nets:
                continue
            options = [other for other in self.options[net]
                       if other not in self.inverse and self.consistent(net, other)]
            if chosen is None or len(options) < len(chosen[1]):
                chosen = (net, options)
            if not options:
                break
        return chosen

    def spend(self):
        if self.steps >= SEARCH_LIMIT:
            self.stopped = True
            return False
        self.steps += 1
        return True

    # Strict search

    def strict(self):
        if len(self.our_nets) != len(self.their_nets) or not all(self.fits) or not all(self.fitted):
            return None
        begun, _ = self.start()
        if not begun.clean:
            return None
        self.descend_strict(begun)
        return self.best

    def descend_strict(self, reached):
        """Returns True when the search should end."""
        if len(self.nets) == len(self.our_nets):
            if self.best_tally is None or reached.largest < self.best_tally.largest:
                self.best, self.best_tally = dict(self.nets), reached
            return reached.largest <= self.floor

        net, options = self.narrowest()
        for other in options:
            if not self.spend():
                return True
            self.assign(net, other)
            found = reached + self.settled(*self.newly_settled(net, other))
            better = found.clean and (self.best_tally is None or found.largest < self.best_tally.largest)
            done = better and self.descend_strict(found)
            self.unassign(net, other)
            if done:
                return True
        return False

    # Closest search

    def closest(self):
        self.best = self.best_tally = None
        begun, settled = self.start()
        spare = max(len(self.our_nets) - len(self.their_nets), 0)
        self.descend_closest(begun, settled, spare)
        return self.best

    def next_net(self):
        """The unmapped net that settles the most devices, so that differences show early."""
        def order(net):
            settling = sum(self.our_inner[i] - {net} <= self.nets.keys() for i in self.our_touch[net])
            return (-settling, not self.options[net], len(self.options[net]), net)
        return min((net for net in self.our_nets if net not in self.nets), key=order)

    def descend_closest(self, reached, settled, spare):
        if len(self.nets) == len(self.our_nets):
            final = reached + Tally(unpaired_signoff=len(self.signoff) - settled)
            if self.best_tally is None or final.rank < self.best_tally.rank:
                self.best, self.best_tally = dict(self.nets), final
            return final.rank[0] <= self.least_problems

        # Candidates, fewest differences first
        net = self.next_net()
        others = [other for other in self.their_nets if other not in self.inverse]
        if spare:
            others.append(None)
        scored = []
        for other in others:
            # The report needs a mapping, so the limit ends this search only after its first.
            if not self.spend() and self.best is not None:
                return True
            self.assign(net, other)
            mine, theirs = self.newly_settled(net, other)
            found = reached + self.settled(mine, theirs)
            loose = sum(not self.placeable(i) for i in self.our_touch[net] if i not in mine)
            self.unassign(net, other)
            order = (found.rank, loose, other is None, other not in self.options[net], other != net, other or "")
            scored.append((order, found, len(theirs), other))
        scored.sort(key=lambda entry: entry[0])

        for _, found, count, other in scored:
            if self.best_tally is not None and found.rank >= self.best_tally.rank:
                break
            self.assign(net, other)
            done = self.descend_closest(found, settled + count, spare - (other is None))
            self.unassign(net, other)
            if done:
                return True
        return False


def match_nets(ours, signoff):
    search = NetSearch(ours, signoff)
    nets = search.strict()
    if nets is not None:
        return NetMatch(nets, True, search.stopped)
    stopped = search.stopped
    search.steps = 0
    return NetMatch(search.closest(), False, stopped)


def compare(ours, signoff):
    problems = []
    if ours.ports != signoff.ports:
        problems.append(f"ports differ: ours {' '.join(ours.ports)}, signoff {' '.join(signoff.ports)}")
    if len(ours.devices) != len(signoff.devices):
        problems.append(f"device count differs: ours {len(ours.devices)}, signoff {len(signoff.devices)}")

    # Internal nets
    match = match_nets(ours, signoff)
    fixed = set(ours.ports) | set(signoff.ports)
    our_nets = {net for device in ours.devices for net in terminals(device)} - fixed
    their_nets = {net for device in signoff.devices for net in terminals(device)} - fixed
    if len(our_nets) != len(their_nets):
        problems.append(f"internal net count differs: ours {len(our_nets)}, signoff {len(their_nets)}")
        problems.extend(f"ours internal net {net} has no counterpart in the signoff netlist"
                        for net in sorted(our_nets) if match.nets.get(net) is None)
        problems.extend(f"signoff internal net {net} has no counterpart in ours"
                        for net in sorted(their_nets - set(match.nets.values())))

    # Device pairing under the net mapping
    originals = {device.name: device for device in ours.devices}
    mapped = [renamed(device, fixed, match.nets) for device in ours.devices]
    pairs, unmatched_ours, unmatched_signoff = pair_devices(mapped, signoff.devices)

    # Unmatched devices
    by_name = {device.name.lower(): device for device in unmatched_signoff}
    for device in unmatched_ours:
        mine = originals[device.name]
        other = by_name.pop(device.name.lower(), None)
        if other is not None:
            problems.append(f"connection differs for {mine.name}: ours {mine.describe()}, signoff {other.describe()}")
        else:
            problems.append(f"ours {mine.describe()} has no match in the signoff netlist")
    for device in by_name.values():
        problems.append(f"signoff {device.describe()} has no match in ours")

    # Sizes of paired devices
    result = Comparison(problems, len(ours.devices), nets=match.nets)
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

    # A mapping beyond the step limit may still pair every device. The check
    # fails all the same, since a check that cannot finish must not pass.
    if problems and match.stopped and not match.exact:
        problems.insert(0, f"net search stopped at its step limit ({SEARCH_LIMIT}) without a mapping of internal "
                           f"nets under which every device matches")
    return result


def net_pairing(nets):
    """Internal nets that the comparison paired under other names, or left without a counterpart."""
    renamed_nets = [f"{net}={other}" for net, other in sorted(nets.items()) if other is not None and other != net]
    lone = [f"{net}=none" for net, other in sorted(nets.items()) if other is None]
    return renamed_nets + lone


def summary(cell, comparison, ours, signoff):
    where = f" ({comparison.where})" if comparison.where else ""
    others = sum(1 for net, other in comparison.nets.items() if other != net)
    return (f"{cell}: {comparison.devices} devices match the signoff extraction, "
            f"largest relative difference {comparison.largest:.3%}{where}, limit {TOLERANCE:.0%}. "
            f"Internal nets paired by connection: {len(comparison.nets)} ({others} under other names). "
            f"Parasitic capacitors are not compared ({ours.capacitors} ours, {signoff.capacitors} signoff).")


# Steps

def copy_layout(layout, work):
    """Copies a kit layout, and the layouts its use lines name, into work. Returns the copy of layout."""
    pending = [layout]
    while pending:
        source = pending.pop()
        copy = work / source.name
        if copy.exists():
            continue

        # Magic takes a write lock on every layout it can open for writing, so it
        # is given copies and never the kit's own files. copyfile, unlike copy,
        # makes a writable copy of a read-only kit file. Magic would open a
        # read-only layout without an edit cell, and the script would stop.
        shutil.copyfile(source, copy)
        for line in copy.read_text().splitlines():
            if line.startswith("use "):
                pending.append(project.library_file_of(layout.parent / f"{line.split()[1]}.mag", "library file"))
    return work / layout.name


def run_magic(magic, layout, work):
    """Extracts layout with extract.tcl in work. Returns the reasons it failed, none on success."""
    full = layout.stem
    output = work / f"{full}.spice"
    output.unlink(missing_ok=True)

    # stdin is closed so that a script error ends Magic instead of leaving it at
    # its prompt.
    script = work / "extract.tcl"
    script.write_text(TclTemplate(TEMPLATE.read_text()).substitute(
        layout=layout, cell=full, netlist=output.name))
    log = work / "extract.log"
    with open(log, "w") as handle:
        run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(project.magic_rc()), script.name],
                             cwd=work, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)

    # Magic reports a lock held by another process, opens the layout read-only
    # and still exits with status 0.
    text = log.read_text(errors="replace")
    locked = [" ".join(line.split()).rstrip(".") for line in text.splitlines() if "is already locked" in line]
    failed = [line for line in text.splitlines() if line.startswith("extract.tcl failed")]
    reasons = locked[:1] or failed[:1]
    if run.returncode != 0:
        reasons.append(f"exit status {run.returncode}")
    if "extract.tcl finished" not in text:
        reasons.append("script did not finish")
    if not output.is_file():
        reasons.append(f"no netlist {output.name}")
    if reasons:
        output.unlink(missing_ok=True)
    return reasons


def ordered_capacitors(lines):
    """Parasitic capacitor lines sorted by their nodes and value and numbered afresh.

    Magic numbers and orders the parasitic capacitors differently from run to
    run, which moves a transient by up to 1e-4 through ngspice's step control,
    so the netlist is written in one order.
    """
    places = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0][0] in "Cc"]
    capacitors = []
    for index in places:
        fields = lines[index].split()
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if len(fields) != 4 or following.lstrip().startswith("+"):
            raise NetlistError(f"capacitor line '{lines[index]}' is not 'Cname node node value'")
        capacitors.append(fields[1:])
    capacitors.sort()
    result = list(lines)
    for number, (index, (first, second, value)) in enumerate(zip(places, capacitors)):
        result[index] = f"C{number} {first} {second} {value}"
    return result


def extract(cell):
    full = project.full_name(cell)
    layout = project.kit_layout(cell)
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
    reasons = run_magic(magic, copy_layout(layout, work), work)
    if reasons:
        print(f"muvec extract {cell}: Magic failed ({', '.join(reasons)}), see {shown(work / 'extract.log')}",
              file=sys.stderr)
        return 1
    output = work / f"{full}.spice"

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
    header = f"* {full} extracted by Magic from {shown(layout)}, capacitance only"
    try:
        lines = ordered_capacitors(lines)
    except NetlistError as error:
        print(f"muvec extract {cell}: {shown(output)}: {error}", file=sys.stderr)
        return 1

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
    header = f"* {full} as written in the library netlist {shown(project.kit_spice())}"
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
        (project.signoff_netlist(cell), f"signoff extract {project.relative(project.SIGNOFF_CONFIG)} "
                                        f"{project.full_name(cell)} "
                                        f"--to {project.relative(project.BUILD / 'extracted')}"),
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
        pairing = net_pairing(comparison.nets)
        if pairing:
            print(f"  internal nets paired as {', '.join(pairing)}, the others under their own names")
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
    if step in ("extract", "plain"):
        kit.usable(kit.load_cell(project.LAYOUT_CORNER, cell), cell)

    if step == "extract":
        return extract(cell)
    if step == "plain":
        return plain(cell)
    if step == "netcheck":
        return netcheck(cell, args.corner)
    raise ValueError(f"extract.py does not serve step {step}")
