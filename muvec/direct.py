import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from itertools import product

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from . import project

# The ladder stops at 1e-18 because 1e-19 reads low on the smallest stack
# states, and starts at 1e-16 because larger gmin moves the stack nodes.
LADDER = (1e-16, 3e-17, 1e-17, 3e-18, 1e-18)
MIN_POINTS = 3
RELATIVE = 0.05
FLOOR_W = 1e-12
ABSTOL = 1e-18
PROCESSES = 2

# settling transient of a stored state
PHASE_S = 1e-9
RAMP_S = 100e-12
KEPT_S = 50e-12
STEP_S = 10e-12
HELD = 0.10

UNITS = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}
NOT_CONVERGED = ("transient op", "failed", "could not be simulated", "aborted", "iteration limit")

MARKER = re.compile(r"^direct point (\d+)$")
PRINTED = re.compile(r"^([iv]\([^()\s]+\))\s*=\s*(\S+)$")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([&|!()]))")


class CheckError(Exception):
    pass


class WhenError(ValueError):
    pass


# When strings

def tokens(text):
    items = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise WhenError(f"unexpected '{text[position:].strip()[:1]}' at {position}")
        items.append(match.group(1) or match.group(2))
        position = match.end()
    return items


def parse_when(text):
    items = tokens(text)
    if not items:
        raise WhenError("empty")
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def expression():
        node = term()
        while peek() == "|":
            take()
            node = ("or", node, term())
        return node

    def term():
        node = factor()
        while peek() == "&":
            take()
            node = ("and", node, factor())
        return node

    def factor():
        item = peek()
        if item is None:
            raise WhenError("ends early")
        if item == "!":
            take()
            return ("not", factor())
        if item == "(":
            take()
            node = expression()
            if peek() != ")":
                raise WhenError("unbalanced parentheses")
            take()
            return node
        if item in ("&", "|", ")"):
            raise WhenError(f"unexpected '{item}'")
        return ("pin", take())

    tree = expression()
    if position != len(items):
        raise WhenError(f"unexpected '{items[position]}'")
    return tree


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins_of(child) for child in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        return levels[tree[1]]
    if kind == "not":
        return not evaluate(tree[1], levels)
    if kind == "and":
        return evaluate(tree[1], levels) and evaluate(tree[2], levels)
    return evaluate(tree[1], levels) or evaluate(tree[2], levels)


def all_states(inputs):
    return list(product((0, 1), repeat=len(inputs)))


def minterm(text, pins):
    tree = parse_when(text)
    unknown = sorted(pins_of(tree) - set(pins))
    if unknown:
        raise WhenError(f"names {', '.join(unknown)}, not an input pin")
    states = [state for state in all_states(pins) if evaluate(tree, dict(zip(pins, state)))]
    if len(states) != 1:
        raise WhenError(f"covers {len(states)} of {2 ** len(pins)} states, "
                        f"not one minterm over {' '.join(pins)}")
    return states[0]


def state_text(pins, state):
    return "&".join(pin if level else "!" + pin for pin, level in zip(pins, state))


def match_states(whens, pins, expected=None, excluded=None):
    """Map each expected state to the index of its when string, and list every problem.
    A minterm outside the expected states fails with the reason excluded gives."""
    expected = all_states(pins) if expected is None else expected
    allowed = set(expected)
    found = {}
    problems = []
    for index, text in enumerate(whens):
        try:
            state = minterm(text, pins)
        except WhenError as error:
            problems.append(f'when "{text}": {error}')
            continue
        if state not in allowed:
            problems.append(f'when "{text}": {excluded(state)}')
            continue
        if state in found:
            problems.append(f'when "{text}" repeats state {state_text(pins, state)} '
                            f'of when "{whens[found[state]]}"')
            continue
        found[state] = index
    for state in expected:
        if state not in found:
            problems.append(f"no leakage_power for state {state_text(pins, state)}")
    return found, problems


# Flip-flops

@dataclass
class Flop:
    names: list
    clock: str
    holding: int
    next_state: tuple
    clear: tuple
    preset: tuple
    texts: dict
    outputs: dict

    def forced(self, levels):
        """The stored level that the clear or the preset decides, or None."""
        if self.clear and evaluate(self.clear, levels):
            return 0
        if self.preset and evaluate(self.preset, levels):
            return 1
        return None

    def captured(self, levels):
        """The level a capturing edge writes whatever is stored, or None where
        next_state follows the stored level."""
        written = set()
        for stored in (0, 1):
            bound = dict(levels)
            bound[self.names[0]], bound[self.names[1]] = stored, 1 - stored
            written.add(int(evaluate(self.next_state, bound)))
        return written.pop() if len(written) == 1 else None

    def shown(self, stored):
        """The output levels of a stored level."""
        return tuple(stored ^ inverted for inverted in self.outputs.values())

    def naming(self, levels):
        return " and ".join(f"{pin} at {level}" for pin, level in zip(self.outputs, levels))


def flop_function(attributes, name, inputs, clock, names, problems):
    text = attributes.get(name)
    if text is None:
        return None
    try:
        tree = parse_when(text)
    except WhenError as error:
        problems.append(f'ff {name} "{text}": {error}')
        return None
    if name == "next_state":
        allowed, kind = set(inputs) | set(names), "an input pin or a variable of the ff"
    else:
        allowed, kind = set(inputs) - {clock}, "an input pin the direct run can hold"
    unknown = sorted(pins_of(tree) - allowed)
    if unknown:
        problems.append(f'ff {name} "{text}" names {", ".join(unknown)}, not {kind}')
        return None
    return tree


def read_flop(group, inputs, functions, problems):
    """The ff group of a cell file and the outputs that show its variables, or None."""
    for kind in ("latch", "statetable"):
        if group.get_groups(kind):
            problems.append(f"stores state in a {kind} group, which the direct run does not set")
    flops = group.get_groups("ff")
    if not flops:
        return None
    if len(flops) > 1:
        problems.append(f"has {len(flops)} ff groups")
        return None
    names = [plain(arg) for arg in flops[0].args]
    if len(names) != 2:
        problems.append(f"ff ({', '.join(names)}) does not name a variable and its inverse")
        return None
    attributes = {}
    for attribute in flops[0].attributes:
        if attribute.name in attributes:
            problems.append(f"ff has {attribute.name} twice")
        attributes[attribute.name] = plain(attribute.value).strip()
    extra = sorted(set(attributes) - {"clocked_on", "next_state", "clear", "preset"})
    if extra:
        problems.append(f"ff has {' '.join(extra)}, which the direct run does not model")
    if "clear" in attributes and "preset" in attributes:
        problems.append("ff has both clear and preset, and the direct run sets cells with one of them")

    clocked_on = attributes.get("clocked_on", "")
    match = re.fullmatch(r"(!?)\s*([A-Za-z_][A-Za-z0-9_]*)", clocked_on)
    if not match or match.group(2) not in inputs:
        problems.append(f'ff clocked_on "{clocked_on}" is not an input pin')
        return None
    clock = match.group(2)
    if "next_state" not in attributes:
        problems.append("ff has no next_state")
    trees = {name: flop_function(attributes, name, inputs, clock, names, problems)
             for name in ("next_state", "clear", "preset")}

    # Outputs, at most one for each variable
    outputs = {}
    for name in names:
        showing = [pin for pin, function in functions.items() if function == name]
        if len(showing) > 1:
            problems.append(f"has {len(showing)} output pins that show ff variable {name} "
                            f"({', '.join(showing)}), and the direct run reads back one for each")
            return None
        outputs.update((pin, name == names[1]) for pin in showing)
    if not outputs:
        problems.append(f"has no output pin that shows ff variable {names[0]} or {names[1]}")
        return None
    return Flop(names, clock, 0 if match.group(1) else 1, trees["next_state"], trees["clear"],
                trees["preset"], attributes, outputs)


def stored_states(flop, inputs):
    """Every input vector with the stored level at 0 and 1, except where clear or preset decides it."""
    states = []
    for vector in all_states(inputs):
        decided = flop.forced(dict(zip(inputs, vector)))
        for stored in (0, 1):
            if decided is None or stored == decided:
                states.append(vector + flop.shown(stored))
    return states


def contradiction(flop, inputs):
    def reason(state):
        vector, levels = state[:len(inputs)], state[len(inputs):]
        if len({level ^ inverted for level, inverted in zip(levels, flop.outputs.values())}) > 1:
            return (f"{' and '.join(flop.outputs)} both at {levels[0]} in state "
                    f"{state_text(inputs + list(flop.outputs), state)}, "
                    f"though they show {flop.names[0]} and its inverse {flop.names[1]}")
        decided = flop.forced(dict(zip(inputs, vector)))
        kind = "clear" if decided == 0 else "preset"
        verb = "contradicts" if len(levels) == 1 else "contradict"
        return (f"{flop.naming(levels)} {verb} the {kind} \"{flop.texts[kind]}\", "
                f"which holds {flop.naming(flop.shown(decided))} there")
    return reason


# Cell file

@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    whens: list
    watts: list
    states: dict
    flop: Flop = None

    @property
    def pins(self):
        """The pins a when string names: the inputs, and the outputs of a flip-flop."""
        return self.inputs + (list(self.flop.outputs) if self.flop else [])

    def stored(self, state):
        """The level a flip-flop state stores, from its first output."""
        inverted = next(iter(self.flop.outputs.values()))
        return state[len(self.inputs)] ^ inverted


def plain(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def unit_factor(text):
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)?\s*(pW|nW|uW|mW|W)\s*", text)
    if not match:
        raise CheckError(f'leakage_power_unit "{text}" is not one of {", ".join(UNITS)}')
    scale = float(match.group(1)) if match.group(1) else 1.0
    if not scale > 0:
        raise CheckError(f'leakage_power_unit "{text}" has no positive scale')
    return scale * UNITS[match.group(2)]


def single(group, name, label, problems):
    values = group.get_attributes(name)
    if not values:
        problems.append(f"{label} has no {name}")
        return None
    if len(values) > 1:
        problems.append(f"{label} has {len(values)} {name} attributes")
        return None
    return values[0]


def read_cell(text, cell):
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CheckError(f"not a Liberty file: {error}") from None
    if library.group_name != "library":
        raise CheckError(f"top group is {library.group_name}, not library")

    cells = library.get_groups("cell")
    names = [plain(group.args[0]) if group.args else "" for group in cells]
    if names != [project.full_name(cell)]:
        raise CheckError(f"holds cells {names or 'none'}, expected {project.full_name(cell)} alone")
    group = cells[0]

    problems = []
    factor = None
    unit = single(library, "leakage_power_unit", "library", problems)
    if unit is not None:
        try:
            factor = unit_factor(plain(unit))
        except CheckError as error:
            problems.append(str(error))

    inputs, outputs, functions = [], [], {}
    if group.get_groups("bus") or group.get_groups("bundle"):
        problems.append("has bus or bundle pins")
    for pin in group.get_groups("pin"):
        name = plain(pin.args[0]) if pin.args else ""
        direction = single(pin, "direction", f"pin {name}", problems)
        if direction is None:
            continue
        direction = plain(direction)
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            outputs.append(name)
            function = pin.get_attributes("function")
            if len(function) == 1:
                functions[name] = re.sub(r"[()\s]", "", plain(function[0]))
        else:
            problems.append(f"pin {name} has direction {direction}")
    if not inputs:
        problems.append("has no input pins")

    whens, values = [], []
    for index, leakage in enumerate(group.get_groups("leakage_power"), 1):
        label = f"leakage_power group {index}"
        when = single(leakage, "when", label, problems)
        value = single(leakage, "value", label, problems)
        if when is None or value is None:
            continue
        try:
            number = float(plain(value))
        except ValueError:
            problems.append(f'{label}: value "{plain(value)}" is not a number')
            continue
        if not math.isfinite(number) or number < 0:
            problems.append(f"{label}: value {number} is not a leakage")
            continue
        whens.append(plain(when))
        values.append(number)

    # The states follow from the ff group, so a broken one leaves them unmatched.
    known = len(problems)
    flop = read_flop(group, inputs, functions, problems) if inputs else None
    states = {}
    if inputs and len(problems) == known:
        if flop:
            states, mismatches = match_states(whens, inputs + list(flop.outputs),
                                              stored_states(flop, inputs), contradiction(flop, inputs))
        else:
            states, mismatches = match_states(whens, inputs)
        problems.extend(mismatches)
    if problems:
        raise CheckError("\n".join(problems))
    return Cell(project.full_name(cell), inputs, outputs, whens,
                [value * factor for value in values], states, flop)


# Deck

def subckt_ports(text, name):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise CheckError(f"no .subckt {name}")


def source(port):
    return f"v_{port}".lower()


VECTORS = [f"i({source(supply)})" for supply in ("VPWR", "VPB")]


def readback(cell):
    """The printed voltages of the outputs that show the stored level."""
    return [f"v(n_{pin})".lower() for pin in cell.flop.outputs] if cell.flop else []


def check_ports(cell, ports):
    pins = set(cell.inputs) | set(cell.outputs) | set(project.SUPPLIES)
    problems = [f"port {port} is not a pin of the cell file" for port in ports if port not in pins]
    problems += [f"pin {pin} is not a port of the netlist" for pin in sorted(pins) if pin not in ports]
    if problems:
        raise CheckError("\n".join(problems))


def header(netlist_path, corner, title):
    settings = project.CORNERS[corner]
    lines = [title]
    lines += project.model_lines(corner)
    lines += [f".include {netlist_path}", f".temp {settings.temperature}"]
    return lines


def supplies(corner):
    vdd = project.CORNERS[corner].vdd
    return {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}


def instance(cell, ports):
    return f"x1 {' '.join(f'n_{port}' for port in ports)} {cell.name}"


def write_deck(cell, ports, netlist_path, corner, state, nodesets=()):
    project.check_ladder(LADDER)
    check_ports(cell, ports)
    vdd = project.CORNERS[corner].vdd
    when = cell.whens[cell.states[state]]
    lines = header(netlist_path, corner,
                   f"* direct leakage of {cell.name}, corner {corner}, state {when}")
    lines.append(f".option abstol={ABSTOL}")

    # One instance in one state
    levels = supplies(corner)
    levels.update({pin: vdd * level for pin, level in zip(cell.inputs, state)})
    for port in ports:
        if port in levels:
            lines.append(f"{source(port)} n_{port} 0 {levels[port]}")
    lines.append(instance(cell, ports))
    lines += [f".nodeset v({node})={volts:.6g}" for node, volts in nodesets]

    # The gmin ladder, with the transient fallback off
    lines += [".control", "optran 1 1 1 0 0 0"]
    for point, gmin in enumerate(LADDER, 1):
        lines += [f"option gmin={gmin}", f"echo direct point {point}", "op",
                  f"print {' '.join(VECTORS + readback(cell))}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Settling a stored state

def closest(levels, pins, condition):
    """levels with pins changed as little as it takes to meet condition, or None."""
    best = None
    for values in product((0, 1), repeat=len(pins)):
        candidate = dict(levels)
        candidate.update(zip(pins, values))
        if not condition(candidate):
            continue
        distance = sum(candidate[pin] != levels[pin] for pin in pins)
        if best is None or distance < best[0]:
            best = (distance, candidate)
    return None if best is None else best[1]


def settle_phases(cell, state):
    """The named input levels of each phase of the transient that sets a stored state.
    A clear sets 0 and a preset sets 1 by a pulse with the clock held, any other
    level is captured by one clock edge. The inputs then move to the target while
    the clock holds, and the clock moves last."""
    flop = cell.flop
    target = dict(zip(cell.inputs, state))
    stored = cell.stored(state)
    holding = dict(target)
    holding[flop.clock] = flop.holding

    kind = ("clear", "preset")[stored]
    pulse = getattr(flop, kind)
    if pulse:
        pins = sorted(pins_of(pulse))
        released = closest(holding, pins, lambda levels: not evaluate(pulse, levels))
        asserted = released and closest(released, pins, lambda levels: evaluate(pulse, levels))
        if not asserted:
            raise CheckError(f'no levels of {" ".join(pins)} both assert and release '
                             f'the {kind} "{flop.texts[kind]}"')
        phases = [("release", released), (kind, asserted), ("release", released)]
    else:
        def writes(levels):
            return flop.forced(levels) is None and flop.captured(levels) == stored

        start = dict(target)
        start[flop.clock] = 1 - flop.holding
        others = [pin for pin in cell.inputs if pin != flop.clock]
        written = closest(start, others, writes)
        if written is None:
            raise CheckError(f"no input vector gives next_state {stored} whatever is stored, "
                             f"with the clear and preset released")
        captured = dict(written)
        captured[flop.clock] = flop.holding
        phases = [("write", written), ("capture", captured)]
    return phases + [("inputs", holding), ("clock", target)]


def waveform(levels, vdd):
    """A source through the phases, each change ramping at the start of its phase."""
    if len(set(levels)) == 1:
        return f"{vdd * levels[0]:g}"
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * PHASE_S
            points += [(start, levels[index - 1]), (start + RAMP_S, levels[index])]
    return "pwl(" + " ".join(f"{time:g} {vdd * level:g}" for time, level in points) + ")"


def settle_deck(cell, ports, netlist_path, corner, state):
    check_ports(cell, ports)
    vdd = project.CORNERS[corner].vdd
    when = cell.whens[cell.states[state]]
    phases = settle_phases(cell, state)
    lines = header(netlist_path, corner,
                   f"* direct settling of {cell.name}, corner {corner}, state {when}")
    for index, (name, levels) in enumerate(phases):
        lines.append(f"* phase {index} at {index * PHASE_S:g} s, {name}: "
                     + " ".join(f"{pin}={levels[pin]}" for pin in cell.inputs))

    # One instance driven through the phases
    fixed = supplies(corner)
    for port in ports:
        if port in fixed:
            lines.append(f"{source(port)} n_{port} 0 {fixed[port]}")
        elif port in cell.inputs:
            lines.append(f"{source(port)} n_{port} 0 {waveform([levels[port] for _, levels in phases], vdd)}")
    lines.append(instance(cell, ports))

    # Only the last points are kept, so tmax is given, because its default
    # follows the kept span and would be 1 ps.
    stop = len(phases) * PHASE_S
    lines += [".control", "set filetype=ascii",
              f"tran {STEP_S:g} {stop:g} {stop - KEPT_S:g} {STEP_S:g}",
              "write settle.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(text):
    """The last point of an ngspice ASCII raw file, by lower-case vector name."""
    lines = [line.rstrip() for line in text.splitlines()]
    fields = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise CheckError(f"raw file flags {fields.get('Flags')!r}, not real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        names = lines.index("Variables:")
        values = lines.index("Values:")
    except (KeyError, ValueError):
        raise CheckError("raw file has no variable count, point count, variables or values") from None
    if count < 1 or points < 1 or values != names + count + 1:
        raise CheckError(f"raw file lists {values - names - 1} variables and {points} points "
                         f"for {count} variables")

    variables = []
    for position, line in enumerate(lines[names + 1:values]):
        parts = line.split()
        if len(parts) != 3 or parts[0] != str(position):
            raise CheckError(f"unparsed raw file variable: {line.strip()}")
        variables.append(parts[1].lower())
    numbers = " ".join(lines[values + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise CheckError(f"raw file holds {len(numbers)} numbers for {points} points of {count} variables")
    last = numbers[-(count + 1):]
    if last[0] != str(points - 1):
        raise CheckError(f"raw file's last point is numbered {last[0]}, not {points - 1}")
    try:
        return dict(zip(variables, (float(number) for number in last[1:])))
    except ValueError as error:
        raise CheckError(f"unparsed raw file value: {error}") from None


def settled_nodes(values, cell, stop):
    """Nodeset voltages for the nets inside the instance and its outputs. The
    devices' own body nodes are left out, because ngspice refuses a nodeset there."""
    time = values.get("time")
    if time is None or abs(time - stop) > STEP_S / 10:
        raise CheckError(f"settling transient ends at {time} s, not {stop:g} s")
    outputs = [f"v(n_{pin})".lower() for pin in cell.outputs]
    missing = [name for name in outputs if name not in values]
    inside = [name for name in values if name.startswith("v(x1.")]
    if missing or not inside:
        raise CheckError(f"settling transient wrote no {' '.join(missing) or 'node inside x1'}")
    return [(name[2:-1], values[name]) for name in outputs + sorted(inside)]


# Log

def split_log(text):
    """The lines of each ladder point, in ladder order."""
    preamble, sections, order = [], {}, []
    current = preamble
    for line in text.splitlines():
        line = line.strip()
        marker = MARKER.match(line)
        if marker:
            point = int(marker.group(1))
            order.append(point)
            current = sections.setdefault(point, [])
            continue
        current.append(line)
    if order != list(range(1, len(LADDER) + 1)):
        raise CheckError(f"log holds points {order}, expected 1 to {len(LADDER)}")
    # A nodeset on a node that does not exist is only a warning to ngspice.
    for line in preamble:
        if "error" in line.lower() or "non-existent" in line.lower():
            raise CheckError(f"ngspice: {line}")
    return [sections[point] for point in order]


def failed(line):
    return any(word in line.lower() for word in NOT_CONVERGED)


def read_log(text, vectors):
    """Give each ladder point its printed currents, or None where it did not converge."""
    points = []
    for point, lines in enumerate(split_log(text), 1):
        currents = {}
        converged = True
        for line in lines:
            lower = line.lower()
            if failed(line):
                converged = False
            if not lower.startswith(("i(", "v(")):
                continue
            match = PRINTED.match(lower)
            try:
                value = float(match.group(2)) if match else None
            except ValueError:
                value = None
            if value is None:
                raise CheckError(f"unparsed line at point {point}: {line}")
            if match.group(1) in currents:
                raise CheckError(f"{match.group(1)} printed twice at point {point}")
            currents[match.group(1)] = value
        if converged and set(currents) != set(vectors):
            converged = False
        points.append(currents if converged else None)

    # Drop a converged point that comes right after a failed one in the same
    # process; one such point read 5.8% high.
    return [currents if position == 0 or points[position - 1] is not None else None
            for position, currents in enumerate(points)]


def intercept(gmins, powers):
    if len(gmins) < MIN_POINTS:
        raise CheckError(f"{len(gmins)} converged points, {MIN_POINTS} needed")
    _, offset = np.polyfit(np.asarray(gmins), np.asarray(powers), 1)
    if offset < 0:
        raise CheckError(f"intercept {offset:.4g} W is negative")
    return float(offset)


def state_power(points, vdd):
    gmins, powers = [], []
    for gmin, currents in zip(LADDER, points):
        if currents is None:
            continue
        delivered = -sum(currents[vector] for vector in VECTORS)
        gmins.append(gmin)
        powers.append(vdd * delivered)
    return intercept(gmins, powers)


def state_folder(folder, position, count):
    width = max(2, len(str(count - 1)))
    return folder / f"state_{position:0{width}d}"


def ngspice(folder, deck, log_name):
    """Run one deck in its folder, giving the exit status and the log text."""
    log = folder / log_name
    log.unlink(missing_ok=True)

    # ngspice -o keeps stdout and stderr in one file, in the order they were written.
    try:
        run = subprocess.run(["ngspice", "-b", "-o", log.name, deck], cwd=folder,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise CheckError("ngspice is not on PATH") from None
    if not log.is_file():
        raise CheckError(f"ngspice wrote no log {log}")
    return run.returncode, log.read_text(errors="replace")


def run_deck(folder, vectors=VECTORS):
    returncode, text = ngspice(folder, "deck.sp", "deck.log")
    if returncode == 0:
        return read_log(text, vectors)

    # ngspice also exits with 1 when every point of the ladder failed; that
    # state has no solution, while any other exit is a broken run.
    try:
        sections = split_log(text)
    except CheckError:
        sections = None
    if returncode != 1 or sections is None or \
            not all(any(failed(line) for line in lines) for lines in sections):
        raise CheckError(f"ngspice exited with {returncode}, see {folder / 'deck.log'}")
    return [None] * len(sections)


def run_stored(folder, cell, ports, netlist_path, corner, state):
    """Settle the stored state by a transient, then run the ladder from its node voltages."""
    returncode, text = ngspice(folder, "settle.sp", "settle.log")
    problems = [line.strip() for line in text.splitlines() if "error" in line.lower()]
    if returncode != 0 or problems:
        raise CheckError(f"settling transient exited with {returncode}"
                         f"{': ' + problems[0] if problems else ''}, see {folder / 'settle.log'}")
    raw = folder / "settle.raw"
    if not raw.is_file():
        raise CheckError(f"settling transient wrote no {raw}")
    stop = len(settle_phases(cell, state)) * PHASE_S
    nodes = settled_nodes(read_raw(raw.read_text(errors="replace")), cell, stop)
    (folder / "deck.sp").write_text(write_deck(cell, ports, netlist_path, corner, state, nodes))
    return run_deck(folder, VECTORS + readback(cell))


def expected_states(cell):
    return stored_states(cell.flop, cell.inputs) if cell.flop else all_states(cell.inputs)


def simulate(cell, corner):
    """Solve each state in a folder and an ngspice process of its own, a stored
    state after a transient of its own that sets it."""
    netlist_path = project.signoff_netlist(cell.name)
    if not netlist_path.is_file():
        raise CheckError(f"no extracted netlist {netlist_path}")
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    ports = subckt_ports(netlist_path.read_text(), cell.name)
    netlist_path = netlist_path.resolve()

    # Decks
    folder = project.check_folder(corner) / "direct" / project.short_name(cell.name)
    if folder.exists():
        shutil.rmtree(folder)
    states = expected_states(cell)
    folders = {}
    for position, state in enumerate(states):
        folders[state] = state_folder(folder, position, len(states))
        folders[state].mkdir(parents=True)
        project.write_spiceinit(folders[state])
        if cell.flop:
            (folders[state] / "settle.sp").write_text(settle_deck(cell, ports, netlist_path, corner, state))
        else:
            (folders[state] / "deck.sp").write_text(write_deck(cell, ports, netlist_path, corner, state))

    # A whole deck of states fails to converge on larger cells, where each state
    # alone converges, hence one process per state and at most two at a time.
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        if cell.flop:
            runs = {state: pool.submit(run_stored, folders[state], cell, ports, netlist_path, corner, state)
                    for state in states}
        else:
            runs = {state: pool.submit(run_deck, folders[state]) for state in states}
        for done, _ in enumerate(as_completed(runs.values()), 1):
            print(f"direct {cell.name} {corner}: {done} of {len(states)} states run", flush=True)

    points, problems = {}, []
    for state, run in runs.items():
        try:
            points[state] = run.result()
        except CheckError as error:
            problems.append(f"{folders[state].name} {cell.whens[cell.states[state]]}: {error}")
    if problems:
        raise CheckError("\n".join(problems))
    return points


def check_held(points, cell, state, vdd):
    """Fail a stored state whose outputs sit more than 10% of VDD from their levels at any converged point."""
    levels = dict(zip(cell.flop.outputs, state[len(cell.inputs):]))
    for gmin, values in zip(LADDER, points):
        if values is None:
            continue
        for pin, node in zip(cell.flop.outputs, readback(cell)):
            volts = values[node]
            if abs(volts - levels[pin] * vdd) > HELD * vdd:
                raise CheckError(f"{pin} reads {volts:.4g} V at gmin {gmin:g}, "
                                 f"more than {HELD * vdd:.3g} V from its level {levels[pin]}")


# Tolerance

def limit(direct_w):
    return max(RELATIVE * abs(direct_w), FLOOR_W)


def within(liberty_w, direct_w):
    return abs(liberty_w - direct_w) <= limit(direct_w)


def worst(rows):
    """The row whose error is largest against its limit."""
    solved = [row for row in rows if row["direct_W"] is not None]
    if not solved:
        return None
    return max(solved, key=lambda row: abs(row["error_W"]) / row["limit_W"])


def compare_row(when, liberty_w, direct_w, missing="no solution"):
    if direct_w is None:
        return {"when": when, "liberty_W": liberty_w, "direct_W": None, "error_W": None,
                "error_pct": None, "limit_W": None, "result": missing}
    error = liberty_w - direct_w
    return {"when": when, "liberty_W": liberty_w, "direct_W": direct_w, "error_W": error,
            "error_pct": 100 * error / direct_w if direct_w else None,
            "limit_W": limit(direct_w),
            "result": "pass" if within(liberty_w, direct_w) else "fail"}


def write_csv(path, rows):
    columns = ["when", "liberty_W", "direct_W", "error_W", "error_pct", "limit_W", "result"]

    def cell_text(value):
        if value is None:
            return ""
        return f"{value:.6e}" if isinstance(value, float) else value

    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([cell_text(row[column]) for column in columns])


def main(step, argv):
    parser = argparse.ArgumentParser(prog=f"muvec {step}")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="tt", choices=sorted(project.CORNERS))
    args = parser.parse_args(argv)
    cell_name = project.short_name(args.cell)
    full = project.full_name(cell_name)

    output = project.check_folder(args.corner) / f"{cell_name}.direct.csv"
    output.unlink(missing_ok=True)

    # Cell file
    path = project.cell_liberty(args.corner, cell_name)
    if not path.is_file():
        print(f"direct {full}: no cell file {path}", file=sys.stderr)
        return 1
    try:
        cell = read_cell(path.read_text(errors="replace"), cell_name)
    except CheckError as error:
        for line in str(error).splitlines():
            print(f"direct {full}: {path.name}: {line}", file=sys.stderr)
        return 1

    # Simulation
    vdd = project.CORNERS[args.corner].vdd
    try:
        points = simulate(cell, args.corner)
    except CheckError as error:
        for line in str(error).splitlines():
            print(f"direct {full}: {line}", file=sys.stderr)
        return 1
    rows = []
    unsolved, not_held = [], []
    for state, index in sorted(cell.states.items()):
        when = cell.whens[index]
        if cell.flop:
            try:
                check_held(points[state], cell, state, vdd)
            except CheckError as error:
                print(f"direct {full} {when}: {error}", file=sys.stderr)
                not_held.append(when)
                rows.append(compare_row(when, cell.watts[index], None, "not held"))
                continue
        try:
            direct_w = state_power(points[state], vdd)
        except CheckError as error:
            print(f"direct {full} {when}: {error}", file=sys.stderr)
            direct_w = None
            unsolved.append(when)
        rows.append(compare_row(when, cell.watts[index], direct_w))

    # Comparison
    output.parent.mkdir(parents=True, exist_ok=True)
    write_csv(output, rows)
    failed = [row for row in rows if row["result"] == "fail"]
    for row in failed:
        percent = "" if row["error_pct"] is None else f" ({row['error_pct']:+.1f}%)"
        print(f"direct {full} {row['when']}: liberty {row['liberty_W']:.4g} W, "
              f"direct {row['direct_W']:.4g} W, error {row['error_W']:+.3g} W{percent}, "
              f"limit {row['limit_W']:.3g} W")
    passed = len(rows) - len(failed) - len(unsolved) - len(not_held)
    summary = f"direct {full} {args.corner}: {passed} of {len(rows)} states within tolerance"
    if unsolved:
        summary += f", {len(unsolved)} without a solution ({', '.join(unsolved)})"
    if not_held:
        summary += f", {len(not_held)} not held ({', '.join(not_held)})"
    top = worst(rows)
    if top:
        summary += (f", worst {top['when']} error {top['error_W']:+.3g} W "
                    f"against {top['limit_W']:.3g} W")
    print(summary)
    return 1 if failed or unsolved or not_held else 0
