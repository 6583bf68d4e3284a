import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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

UNITS = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}
NOT_CONVERGED = ("transient op", "failed", "could not be simulated", "aborted", "iteration limit")

MARKER = re.compile(r"^direct point (\d+)$")
PRINTED = re.compile(r"^(i\([^()\s]+\))\s*=\s*(\S+)$")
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


def minterm(text, inputs):
    tree = parse_when(text)
    unknown = sorted(pins_of(tree) - set(inputs))
    if unknown:
        raise WhenError(f"names {', '.join(unknown)}, not an input pin")
    states = [state for state in all_states(inputs) if evaluate(tree, dict(zip(inputs, state)))]
    if len(states) != 1:
        raise WhenError(f"covers {len(states)} of {2 ** len(inputs)} states, "
                        f"not one minterm over {' '.join(inputs)}")
    return states[0]


def state_text(inputs, state):
    return "&".join(pin if level else "!" + pin for pin, level in zip(inputs, state))


def match_states(whens, inputs):
    """Map each state to the index of its when string, and list every problem."""
    found = {}
    problems = []
    for index, text in enumerate(whens):
        try:
            state = minterm(text, inputs)
        except WhenError as error:
            problems.append(f'when "{text}": {error}')
            continue
        if state in found:
            problems.append(f'when "{text}" repeats state {state_text(inputs, state)} '
                            f'of when "{whens[found[state]]}"')
            continue
        found[state] = index
    for state in all_states(inputs):
        if state not in found:
            problems.append(f"no leakage_power for state {state_text(inputs, state)}")
    return found, problems


# Cell file

@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    whens: list
    watts: list
    states: dict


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

    inputs, outputs = [], []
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

    states = {}
    if inputs:
        states, mismatches = match_states(whens, inputs)
        problems.extend(mismatches)
    if problems:
        raise CheckError("\n".join(problems))
    return Cell(project.full_name(cell), inputs, outputs, whens,
                [value * factor for value in values], states)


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


def write_deck(cell, ports, netlist_path, corner, state):
    project.check_ladder(LADDER)
    pins = set(cell.inputs) | set(cell.outputs) | set(project.SUPPLIES)
    problems = [f"port {port} is not a pin of the cell file" for port in ports if port not in pins]
    problems += [f"pin {pin} is not a port of the netlist" for pin in sorted(pins) if pin not in ports]
    if problems:
        raise CheckError("\n".join(problems))

    settings = project.CORNERS[corner]
    when = cell.whens[cell.states[state]]
    lines = [f"* direct leakage of {cell.name}, corner {corner}, state {when}"]
    lines += project.model_lines(corner)
    lines += [f".include {netlist_path}", f".temp {settings.temperature}", f".option abstol={ABSTOL}"]

    # One instance in one state
    levels = {"VPWR": settings.vdd, "VPB": settings.vdd, "VGND": 0.0, "VNB": 0.0}
    levels.update({pin: settings.vdd * level for pin, level in zip(cell.inputs, state)})
    for port in ports:
        if port in levels:
            lines.append(f"{source(port)} n_{port} 0 {levels[port]}")
    nodes = " ".join(f"n_{port}" for port in ports)
    lines.append(f"x1 {nodes} {cell.name}")

    # The gmin ladder, with the transient fallback off
    lines += [".control", "optran 1 1 1 0 0 0"]
    for point, gmin in enumerate(LADDER, 1):
        lines += [f"option gmin={gmin}", f"echo direct point {point}", "op",
                  f"print {' '.join(VECTORS)}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    for line in preamble:
        if "error" in line.lower():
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
            if not lower.startswith("i("):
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


def run_deck(folder):
    log = folder / "deck.log"
    log.unlink(missing_ok=True)

    # ngspice -o keeps stdout and stderr in one file, in the order they were written.
    try:
        run = subprocess.run(["ngspice", "-b", "-o", log.name, "deck.sp"], cwd=folder,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise CheckError("ngspice is not on PATH") from None
    if not log.is_file():
        raise CheckError(f"ngspice wrote no log {log}")
    text = log.read_text(errors="replace")
    if run.returncode == 0:
        return read_log(text, VECTORS)

    # ngspice also exits with 1 when every point of the ladder failed; that
    # state has no solution, while any other exit is a broken run.
    try:
        sections = split_log(text)
    except CheckError:
        sections = None
    if run.returncode != 1 or sections is None or \
            not all(any(failed(line) for line in lines) for lines in sections):
        raise CheckError(f"ngspice exited with {run.returncode}, see {log}")
    return [None] * len(sections)


def simulate(cell, corner):
    """Solve each state in a deck and an ngspice process of its own."""
    netlist_path = project.signoff_netlist(cell.name)
    if not netlist_path.is_file():
        raise CheckError(f"no extracted netlist {netlist_path}")
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    ports = subckt_ports(netlist_path.read_text(), cell.name)

    # Decks
    folder = project.check_folder(corner) / "direct" / project.short_name(cell.name)
    if folder.exists():
        shutil.rmtree(folder)
    states = all_states(cell.inputs)
    folders = {}
    for position, state in enumerate(states):
        deck = write_deck(cell, ports, netlist_path.resolve(), corner, state)
        folders[state] = state_folder(folder, position, len(states))
        folders[state].mkdir(parents=True)
        (folders[state] / ".spiceinit").write_text("set num_threads=1\n")
        (folders[state] / "deck.sp").write_text(deck)

    # A whole deck of states fails to converge on larger cells, where each state
    # alone converges, hence one process per state and at most two at a time.
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        runs = {state: pool.submit(run_deck, folders[state]) for state in states}

    points, problems = {}, []
    for state, run in runs.items():
        try:
            points[state] = run.result()
        except CheckError as error:
            problems.append(f"{folders[state].name} {cell.whens[cell.states[state]]}: {error}")
    if problems:
        raise CheckError("\n".join(problems))
    return points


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


def compare_row(when, liberty_w, direct_w):
    if direct_w is None:
        return {"when": when, "liberty_W": liberty_w, "direct_W": None, "error_W": None,
                "error_pct": None, "limit_W": None, "result": "no solution"}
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
    unsolved = []
    for state, index in sorted(cell.states.items()):
        try:
            direct_w = state_power(points[state], vdd)
        except CheckError as error:
            print(f"direct {full} {cell.whens[index]}: {error}", file=sys.stderr)
            direct_w = None
            unsolved.append(cell.whens[index])
        rows.append(compare_row(cell.whens[index], cell.watts[index], direct_w))

    # Comparison
    output.parent.mkdir(parents=True, exist_ok=True)
    write_csv(output, rows)
    failed = [row for row in rows if row["result"] == "fail"]
    for row in failed:
        percent = "" if row["error_pct"] is None else f" ({row['error_pct']:+.1f}%)"
        print(f"direct {full} {row['when']}: liberty {row['liberty_W']:.4g} W, "
              f"direct {row['direct_W']:.4g} W, error {row['error_W']:+.3g} W{percent}, "
              f"limit {row['limit_W']:.3g} W")
    summary = (f"direct {full} {args.corner}: {len(rows) - len(failed) - len(unsolved)} of {len(rows)} "
               f"states within tolerance")
    if unsolved:
        summary += f", {len(unsolved)} without a solution ({', '.join(unsolved)})"
    top = worst(rows)
    if top:
        summary += (f", worst {top['when']} error {top['error_W']:+.3g} W "
                    f"against {top['limit_W']:.3g} W")
    print(summary)
    return 1 if failed or unsolved else 0
