import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from . import kit, liberty, project
from .direct import WhenError, evaluate, parse_when, pins_of
from .project import KitError

SCRIPT = project.ROOT / "scripts" / "sta_power.tcl"
TOP = "muvec_power"
CASES = ("forced", "vectors", "half")
HALF = 0.5
LIMIT = 0.001

NUMBER = r"[-+]?\d+\.\d+e[-+]\d+"
FIRST_LINE = re.compile(r"^sta_power\.tcl: OpenSTA (\S+), case (\S+)$")
CASE_LINE = re.compile(r"^case (\S+) ([01])$")
DUTY_LINE = re.compile(r"^duty (\S+) (\d+(?:\.\d+)?)$")
GROUP_ROW = re.compile(rf"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})"
                       rf"\s+({NUMBER})\s+\d+\.\d%$")
INSTANCE_ROW = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)$")
PERCENT_ROW = re.compile(r"^\s*\d+\.\d%\s+\d+\.\d%\s+\d+\.\d%$")
HEADINGS = {"Group Internal Switching Leakage Total", "Internal Switching Leakage Total",
            "Power Power Power Power (Watts)"}
RULE = re.compile(r"^-+$")


@dataclass
class State:
    when: str
    tree: tuple
    watts: float


@dataclass
class Cell:
    name: str
    path: Path
    inputs: list
    outputs: list
    states: list
    cell_leakage: float

    @property
    def instance(self):
        return project.short_name(self.name)


# Cell files

def plain(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def only(group, name, where):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise KitError(f"{where} has {len(values)} {name} attributes, not one")
    return values[0]


def figure(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"{where} is {plain(value)!r}, not a number")
    return float(value)


def read_cell(path):
    """The states of a one-cell Liberty file in watts, with cell_leakage_power."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"cell file missing: {path}")
    try:
        library = parse_liberty(path.read_text())
    except (OSError, UnicodeDecodeError, LibertyParserError) as error:
        raise KitError(f"{path} does not parse: {' '.join(str(error).split())}") from None
    scale = kit.power_scale(plain(only(library, "leakage_power_unit", f"{path} library")))
    groups = library.get_groups("cell")
    if len(groups) != 1:
        raise KitError(f"{path} holds {len(groups)} cell groups, not one")
    group = groups[0]
    name = plain(group.args[0])
    where = f"{path} cell {name}"

    # OpenSTA counts only the groups of the primary power pin, so we refuse any
    # other related_pg_pin rather than model it.
    primary = [plain(pg.args[0]) for pg in group.get_groups("pg_pin")
               if plain(only(pg, "pg_type", f"{where} pg_pin")) == "primary_power"]
    if len(primary) != 1:
        raise KitError(f"{where} has {len(primary)} primary_power pins, not one")

    inputs, outputs = [], []
    for pin in group.get_groups("pin"):
        direction = plain(only(pin, "direction", f"{where} pin {plain(pin.args[0])}"))
        if direction not in ("input", "output"):
            raise KitError(f"{where} pin {plain(pin.args[0])} has direction {direction}")
        (inputs if direction == "input" else outputs).append(plain(pin.args[0]))
    if not inputs:
        raise KitError(f"{where} has no input pin")

    states = []
    for index, leakage in enumerate(group.get_groups("leakage_power"), 1):
        label = f"{where} leakage_power group {index}"
        when = plain(only(leakage, "when", label))
        related = plain(only(leakage, "related_pg_pin", label))
        if related != primary[0]:
            raise KitError(f"{label} is related to {related}, not the primary power pin {primary[0]}")
        try:
            tree = parse_when(when)
        except WhenError as error:
            raise KitError(f'{label}: when "{when}" {error}') from None
        unknown = sorted(pins_of(tree) - set(inputs))
        if unknown:
            raise KitError(f'{label}: when "{when}" names {" ".join(unknown)}, not an input pin')
        states.append(State(when, tree, figure(only(leakage, "value", label), f"{label} value") * scale))
    if not states:
        raise KitError(f"{where} has no leakage_power group")
    cell_leakage = figure(only(group, "cell_leakage_power", where), f"{where} cell_leakage_power") * scale
    return Cell(name, path, inputs, outputs, states, cell_leakage)


def merge_cells(paths, output):
    """One library of the cell groups under the header the files share."""
    header = None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise KitError(f"cell file missing: {path}")
        text = path.read_text()
        match = kit.CELL_GROUP.search(text)
        if not match:
            raise KitError(f"{path} holds no cell group")
        if header is None:
            header = text[:match.start()].splitlines()
        elif text[:match.start()].splitlines() != header:
            raise KitError(f"{path} has another library header than {paths[0]}")
    if header is None:
        raise KitError("no cell file to merge")
    return liberty.merge_under(header, paths, output)


def placements(cells, case):
    """Instance name, cell and input levels of every instance of a case's netlist.

    The vectors case places one instance for every input vector of every cell,
    so that OpenSTA reads each when string of the file at least once.
    """
    if case == "vectors":
        return [(f"{cell.instance}_{''.join(str(level) for level in levels)}", cell, dict(zip(cell.inputs, levels)))
                for cell in cells for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
    if case == "forced":
        return [(cell.instance, cell, forced_levels(cell)) for cell in cells]
    return [(cell.instance, cell, {pin: HALF for pin in cell.inputs}) for cell in cells]


def write_netlist(cells, output, case="forced"):
    placed = placements(cells, case)
    ports = [f"{name}_{pin}" for name, cell, _ in placed for pin in cell.inputs + cell.outputs]
    lines = [f"// Written by python -m muvec power: the {case} case, every pin on a port",
             f"module {TOP} ({', '.join(ports)});"]
    for name, cell, _ in placed:
        lines.append(f"  input {', '.join(f'{name}_{pin}' for pin in cell.inputs)};")
        if cell.outputs:
            lines.append(f"  output {', '.join(f'{name}_{pin}' for pin in cell.outputs)};")
    for name, cell, _ in placed:
        connections = ", ".join(f".{pin}({name}_{pin})" for pin in cell.inputs + cell.outputs)
        lines.append(f"  {cell.name} {name} ({connections});")
    lines.append("endmodule")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return output


# Hand figures

def forced_levels(cell):
    """1 and 0 in turn from the first input, so that no cell sits in its all-zero state."""
    return {pin: 1 - position % 2 for position, pin in enumerate(cell.inputs)}


def when_duty(tree, inputs, duties):
    """Probability that a when holds with independent inputs at the given duties."""
    total = 0.0
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        weight = 1.0
        for pin, level in zip(inputs, levels):
            weight *= duties[pin] if level else 1.0 - duties[pin]
        if weight and evaluate(tree, dict(zip(inputs, levels))):
            total += weight
    return total


def forced_leakage(cell, levels):
    """The state OpenSTA picks when every input is a constant, and its watts.

    With set_case_analysis the when strings are evaluated as logic, and the one
    that holds gives the instance leakage alone, cell_leakage_power aside.
    """
    holding = [state for state in cell.states if evaluate(state.tree, levels)]

    # OpenSTA takes the last group read when several hold and falls back to the
    # duty sum when none holds. We refuse both.
    if len(holding) != 1:
        vector = " ".join(f"{pin}={levels[pin]}" for pin in cell.inputs)
        names = " ".join(f'"{state.when}"' for state in holding) or "none"
        raise KitError(f"{cell.name}: {len(holding)} when strings hold at {vector} ({names}), not one")
    return holding[0].when, holding[0].watts


def duty_leakage(cell, duties):
    """OpenSTA's leakage of an instance whose inputs have duties but no constant.

    Each group is weighted by the probability of its when, and cell_leakage_power
    fills the probability that no group with positive leakage covers.
    """
    weighted = 0.0
    covered = 0.0
    for state in cell.states:
        duty = when_duty(state.tree, cell.inputs, duties)
        weighted += state.watts * duty
        if state.watts > 0:
            covered += duty
    return weighted + cell.cell_leakage * (1.0 - covered)


def hand_figures(cells, case):
    """Instance name to (state, watts) for one case, with the problems of the cell files."""
    figures = {}
    problems = []
    for name, cell, levels in placements(cells, case):
        if case != "half":
            figures[name] = forced_leakage(cell, levels)
            continue
        watts = duty_leakage(cell, {pin: HALF for pin in cell.inputs})
        figures[name] = (f"duty {HALF:g}, {len(cell.states)} states", watts)

        # With every vector listed once the duty sum is the plain mean, which
        # the liberty step also writes as cell_leakage_power.
        mean = sum(state.watts for state in cell.states) / len(cell.states)
        for label, value in (("mean of the states", mean), ("cell_leakage_power", cell.cell_leakage)):
            if not within(value, watts):
                problems.append(f"{cell.instance}: {label} {value:.6e} W differs from the duty {HALF:g} "
                                f"figure {watts:.6e} W by {error_percent(value, watts):+.3f}%")
    return figures, problems


def within(reported, expected):
    return abs(reported - expected) <= LIMIT * abs(expected)


def error_percent(reported, expected):
    return 100.0 * (reported - expected) / expected if expected else math.inf


# OpenSTA

def settings(cells, case):
    return {f"{name}_{pin}": level for name, _, levels in placements(cells, case) for pin, level in levels.items()}


def run_sta(library, netlist, case, ports, log):
    if shutil.which("sta") is None:
        raise KitError("sta is not on PATH")
    environment = dict(os.environ, MUVEC_POWER_LIBERTY=str(library), MUVEC_POWER_NETLIST=str(netlist),
                       MUVEC_POWER_TOP=TOP, MUVEC_POWER_CASE=case,
                       MUVEC_POWER_LEVELS=" ".join(f"{port} {level}" for port, level in ports.items()
                                                   if case != "half"))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    if result.returncode != 0:
        raise KitError(f"sta exited with {result.returncode}, see {log}")
    return text


def parse_report(text, case, ports):
    """sta's leakage per instance and in total, from the script's output."""
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    flagged = [line for _, line in lines if "warning" in line.lower() or "error" in line.lower()]
    if flagged:
        raise KitError("sta: " + "\n".join(flagged))
    if not lines:
        raise KitError("sta printed nothing")
    first = FIRST_LINE.match(lines[0][1])
    if not first:
        raise KitError(f"unparsed line {lines[0][0]}: {lines[0][1]}")
    version = first.group(1)
    if first.group(2) != case:
        raise KitError(f"sta ran case {first.group(2)}, not {case}")

    applied = {}
    markers = []
    section = None
    total = None
    instances = {}
    for number, line in lines[1:]:
        words = " ".join(line.split())
        if line in ("report design", "report instances", "report end"):
            section = line.split()[1]
            markers.append(section)
            continue
        if section is None:
            match = CASE_LINE.match(line) if case != "half" else DUTY_LINE.match(line)
            if match:
                value = int(match.group(2)) if case != "half" else float(match.group(2))
                applied[match.group(1)] = value
                continue
        elif section in ("design", "instances") and (words in HEADINGS or RULE.match(line)):
            continue
        elif section == "design":
            row = GROUP_ROW.match(line)
            if row and row.group(1) == "Total":
                total = float(row.group(4))
            if row or (total is not None and PERCENT_ROW.match(line)):
                continue
        elif section == "instances":
            row = INSTANCE_ROW.match(line)
            if row:
                if row.group(5) in instances:
                    raise KitError(f"instance {row.group(5)} is reported twice")
                instances[row.group(5)] = float(row.group(3))
                continue
        raise KitError(f"unparsed line {number}: {line}")

    if markers != ["design", "instances", "end"]:
        raise KitError(f"sta's output has the report sections {' '.join(markers) or 'none'}, "
                       f"not design, instances and end")
    if total is None:
        raise KitError("sta's output has no Total row")
    if applied != ports:
        missing = sorted(set(ports) - set(applied))
        wrong = sorted(port for port in applied if ports.get(port) != applied[port])
        raise KitError(f"sta set the inputs other than asked: missing {' '.join(missing) or 'none'}, "
                       f"different {' '.join(wrong) or 'none'}")
    return version, instances, total


def compare(figures, instances, total):
    """Rows of the comparison, and every problem."""
    rows = []
    problems = []
    for instance, (state, watts) in figures.items():
        if instance not in instances:
            problems.append(f"{instance}: missing from sta's report")
            continue
        reported = instances[instance]
        rows.append((instance, state, watts, reported))
        if not within(reported, watts):
            problems.append(f"{instance} {state}: sta {reported:.6e} W, hand {watts:.6e} W, "
                            f"{error_percent(reported, watts):+.3f}% against a limit of {100 * LIMIT:g}%")
    for instance in sorted(set(instances) - set(figures)):
        problems.append(f"{instance}: in sta's report but not a checked cell")
    expected = sum(watts for _, watts in figures.values())
    rows.append(("total", "", expected, total))
    if not within(total, expected):
        problems.append(f"total: sta {total:.6e} W, hand {expected:.6e} W, "
                        f"{error_percent(total, expected):+.3f}% against a limit of {100 * LIMIT:g}%")
    return rows, problems


def check_case(cells, case, library, netlist, folder):
    """One sta run against the hand figures; returns the lines to print and every problem."""
    figures, problems = hand_figures(cells, case)
    ports = settings(cells, case)
    text = run_sta(library, netlist, case, ports, Path(folder) / f"{case}.log")
    version, instances, total = parse_report(text, case, ports)
    rows, mismatches = compare(figures, instances, total)
    lines = [f"{case} (OpenSTA {version}):"]
    for instance, state, watts, reported in rows:
        lines.append(f"  {instance:<16} {state:<20} hand {watts:.6e} W  sta {reported:.6e} W  "
                     f"{error_percent(reported, watts):+.5f}%")
    return lines, problems + mismatches


def check(sta_files, hand_files, folder):
    """sta on sta_files against the hand figures of hand_files; returns the report lines and every problem."""
    folder = Path(folder)
    cells = [read_cell(path) for path in hand_files]
    library = merge_cells(sta_files, folder / "cells.lib")
    lines, problems = [], []
    for case in CASES:
        netlist = write_netlist(cells, folder / f"{TOP}.{case}.v", case)
        try:
            case_lines, case_problems = check_case(cells, case, library, netlist, folder)
        except KitError as error:
            case_lines, case_problems = [f"{case}: no figures"], [f"{case}: {error}"]
        lines += case_lines
        problems += case_problems
    return lines, problems


def main(step, argv):
    parser = argparse.ArgumentParser(prog=f"muvec {step}")
    parser.add_argument("--corner", default="tt", choices=sorted(project.CORNERS))
    args = parser.parse_args(argv)

    # Cells to check, naming those without a cell file
    data = kit.load(args.corner)
    files = []
    problems = []
    for cell in data["listed"]:
        entry = data["cells"][cell]
        path = project.cell_liberty(args.corner, cell)
        if entry["refused"] is not None:
            print(f"power {args.corner} {cell}: not checked, refused by the kit step: {entry['refused']}")
        elif path.is_file():
            files.append(path)
        elif project.unsolved_file(args.corner, cell).is_file():
            print(f"power {args.corner} {cell}: not checked, unsolved states "
                  f"({project.unsolved_file(args.corner, cell)})")
        else:
            problems.append(f"{cell}: no cell file {path}; run make liberty")
    if not files:
        problems.append("no cell file to check")

    folder = project.check_folder(args.corner) / "power"
    summary = folder / "power.txt"
    summary.unlink(missing_ok=True)
    lines = []
    if files:
        case_lines, case_problems = check(files, files, folder)
        lines += case_lines
        problems += case_problems
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text("\n".join(lines + [f"FAIL {problem}" for problem in problems]
                                 + ([] if problems else ["PASS"])) + "\n")
    for line in lines:
        print(f"power {args.corner}: {line}")
    for problem in problems:
        for part in problem.splitlines():
            print(f"power {args.corner}: {part}", file=sys.stderr)
    if problems:
        print(f"power {args.corner}: {len(problems)} problems, see {summary}", file=sys.stderr)
        return 1
    print(f"power {args.corner}: every figure within {100 * LIMIT:g}% of the hand figure")
    return 0
