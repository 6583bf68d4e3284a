import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from . import kit, liberty, project, storage
from .direct import WhenError, evaluate, parse_when, pins_of
from .project import KitError

SCRIPT = project.ROOT / "scripts" / "sta_power.tcl"
TOP = "muvec_power"
CASES = ("forced", "vectors", "half", "uneven")
HALF = 0.5
# input duties of the uneven case, in turn from the first input
UNEVEN = (0.2, 0.7, 0.4, 0.9, 0.6)
# OpenSTA gives every input this duty unless set_power_activity says otherwise,
# set_case_analysis included
DEFAULT_DUTY = 0.5
LIMIT = 0.001

NUMBER = r"[-+]?\d+\.\d+e[-+]\d+"
FIRST_LINE = re.compile(r"^sta_power\.tcl: OpenSTA (\S+), case (\S+)$")
CASE_LINE = re.compile(r"^case (\S+) ([01])$")
STORED_LINE = re.compile(r"^stored (\S+) (\d+(?:\.\d+)?)$")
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
class Flop:
    next_state: tuple
    clear: tuple = None
    preset: tuple = None
    names: tuple = ("IQ", "IQ_N")



@dataclass
class Cell:
    name: str
    path: Path
    inputs: list
    outputs: list
    states: list
    cell_leakage: float
    flop: Flop = None
    # output pin showing the stored variable, to True where it shows it inverted
    stored: dict = field(default_factory=dict)

    @property
    def instance(self):
        return project.short_name(self.name)

    @property
    def variables(self):
        return self.inputs + list(self.stored)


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
    flop, stored = read_flop(group, inputs, where)
    variables = inputs + list(stored)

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
        unknown = sorted(pins_of(tree) - set(variables))
        if unknown:
            raise KitError(f'{label}: when "{when}" names {" ".join(unknown)}, '
                           f'not an input pin{" or a stored output" if stored else ""}')
        states.append(State(when, tree, figure(only(leakage, "value", label), f"{label} value") * scale))
    if not states:
        raise KitError(f"{where} has no leakage_power group")
    cell_leakage = figure(only(group, "cell_leakage_power", where), f"{where} cell_leakage_power") * scale
    return Cell(name, path, inputs, outputs, states, cell_leakage, flop, stored)


def read_flop(group, inputs, where):
    """The ff group as trees over the inputs, and the outputs that show its variables.

    Latches, statetables and clear_preset_var are refused, because the check
    does not model them.
    """
    for kind in ("latch", "statetable"):
        if group.get_groups(kind):
            raise KitError(f"{where} has a {kind} group, which the power check does not model")
    flops = group.get_groups("ff")
    if not flops:
        # The check models only a cell's own ff, never that of its test_cell.
        if group.get_groups("test_cell"):
            raise KitError(f"{where} has a test_cell but no ff group of its own")
        return None, {}
    if len(flops) != 1:
        raise KitError(f"{where} has {len(flops)} ff groups, not one")
    names = [plain(name) for name in flops[0].args]
    if len(names) != 2:
        raise KitError(f"{where} ff names {len(names)} variables, not two")
    label = f"{where} ff ({', '.join(names)})"
    for attribute in ("clear_preset_var1", "clear_preset_var2"):
        if flops[0].get_attributes(attribute):
            raise KitError(f"{label} has {attribute}, which the power check does not model")
    only(flops[0], "clocked_on", label)

    # next_state, clear and preset

    trees = {}
    for attribute in ("next_state", "clear", "preset"):
        values = flops[0].get_attributes(attribute)
        if attribute != "next_state" and not values:
            continue
        text = plain(only(flops[0], attribute, label))
        trees[attribute] = storage.parse(text)
        allowed = set(inputs) | (set(names) if attribute == "next_state" else set())
        unknown = sorted(storage.names(trees[attribute]) - allowed)
        if unknown:
            raise KitError(f"{label} {attribute} '{text}' names {' '.join(unknown)}, not an input pin")

    # outputs that show a variable
    stored = {}
    for pin in group.get_groups("pin"):
        if plain(pin.get("direction")) != "output":
            continue
        text = plain(only(pin, "function", f"{where} pin {plain(pin.args[0])}"))
        function = storage.parse(text)
        if function[0] == "pin" and function[1] in names:
            stored[plain(pin.args[0])] = function[1] == names[1]
        elif storage.names(function) & set(names):
            raise KitError(f"{where} pin {plain(pin.args[0])} function '{text}' is not a plain ff variable")
    if not stored:
        raise KitError(f"{label} shows on no output pin")
    return Flop(trees["next_state"], trees.get("clear"), trees.get("preset"), names), stored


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
    """Instance name, cell, input levels or duties and stored levels of every instance of a case's netlist.

    The vectors case places one instance for every state of every cell, so that
    OpenSTA reads each when string of the file at least once. OpenSTA 3.1 leaves
    a flip-flop's output unknown whatever constants its inputs get, the clear
    included, so a forced state sets the stored output on the instance's pin as
    well. The forced case adds one flip-flop instance whose output is left to
    OpenSTA, which then gives it the duty sum at its default input duty.
    """
    placed = []
    for cell in cells:
        if case == "vectors":
            for levels, shown in cell_states(cell):
                name = f"{cell.instance}_{''.join(str(levels[pin]) for pin in cell.inputs)}"
                if cell.stored:
                    name += f"_{''.join(str(shown[pin]) for pin in cell.stored)}"
                placed.append((name, cell, levels, shown))
        elif case == "forced":
            levels = forced_levels(cell)
            placed.append((cell.instance, cell, levels, stored_levels(cell, levels)))
            if cell.stored:
                placed.append((f"{cell.instance}_unknown", cell, levels, None))
        else:
            duties = case_duties(cell, case)
            placed.append((cell.instance, cell, duties, held_duties(cell, duties)))
    return placed


def case_duties(cell, case):
    if case == "half":
        return {pin: HALF for pin in cell.inputs}
    if case == "uneven":
        return {pin: UNEVEN[position % len(UNEVEN)] for position, pin in enumerate(cell.inputs)}
    raise KitError(f"case {case} is not one of {' '.join(CASES)}")


def write_netlist(cells, output, case="forced"):
    placed = placements(cells, case)
    ports = [f"{name}_{pin}" for name, cell, _, _ in placed for pin in cell.inputs + cell.outputs]
    lines = [f"// Written by python -m muvec power: the {case} case, every pin on a port",
             f"module {TOP} ({', '.join(ports)});"]
    for name, cell, _, _ in placed:
        lines.append(f"  input {', '.join(f'{name}_{pin}' for pin in cell.inputs)};")
        if cell.outputs:
            lines.append(f"  output {', '.join(f'{name}_{pin}' for pin in cell.outputs)};")
    for name, cell, _, _ in placed:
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


def stored_value(cell, levels):
    """The variable a clock edge at these inputs leaves stored, clear and preset first."""
    flop = cell.flop
    clear = flop.clear is not None and storage.evaluate(flop.clear, levels)
    preset = flop.preset is not None and storage.evaluate(flop.preset, levels)
    if clear and preset:
        vector = " ".join(f"{pin}={levels[pin]}" for pin in cell.inputs)
        raise KitError(f"{cell.name}: clear and preset both asserted at {vector}")
    if clear or preset:
        return int(preset), True
    # Where next_state follows the stored level both levels are states of the
    # cell, and the forced case shows the one at 0.
    value = storage.captured_value(flop.next_state, flop.names, levels)
    return (0 if value is None else value), False


def stored_levels(cell, levels):
    """The level of each stored output after a clock edge at these inputs."""
    if not cell.stored:
        return {}
    value, _ = stored_value(cell, levels)
    return {pin: value ^ inverted for pin, inverted in cell.stored.items()}


def cell_states(cell):
    """Every input vector with each stored level that clear and preset allow there."""
    states = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        levels = dict(zip(cell.inputs, values))
        if not cell.stored:
            states.append((levels, {}))
            continue
        value, decided = stored_value(cell, levels)
        for stored in (value,) if decided else (0, 1):
            states.append((levels, {pin: stored ^ inverted for pin, inverted in cell.stored.items()}))
    return states


def holds_state(cell):
    return bool(cell.flop) and bool(storage.names(cell.flop.next_state) & set(cell.flop.names))


def hold_duty(cell, duties):
    """Duty of a variable whose next_state names it: each edge sets it with
    probability u = P(next_state | IQ=0) and clears it with v = P(!next_state | IQ=1),
    so it is at 1 for u / (u + v) of the time."""
    names = cell.flop.names
    pins = cell.inputs + list(names)
    rising = when_duty(cell.flop.next_state, pins, {**duties, names[0]: 0.0, names[1]: 1.0}, storage.evaluate)
    falling = 1.0 - when_duty(cell.flop.next_state, pins, {**duties, names[0]: 1.0, names[1]: 0.0},
                              storage.evaluate)
    if rising + falling == 0:
        raise KitError(f"{cell.name}: next_state never changes the stored variable at these duties")
    return rising / (rising + falling)


def held_duties(cell, duties):
    """Duties set on the stored output pins, for a cell whose next_state names its own variable.

    OpenSTA 3.1 gave edfxtp_1's Q the duty 0.46, 0.28 and 0.0 for one next_state
    written as (D&DE) | (IQ&!DE), (DE&D) | (!DE&IQ) and (IQ&!DE) | (D&DE), at
    D 0.7 and DE 0.4, so its own figure follows the text. The check sets the duty
    on the pins instead and holds the when weighting to it."""
    if not holds_state(cell):
        return {}
    duty = round(hold_duty(cell, duties), 6)
    return {pin: 1.0 - duty if inverted else duty for pin, inverted in cell.stored.items()}


def variable_duties(cell, duties):
    """Duties of the inputs and of the stored outputs, as OpenSTA 3.1 derives them.

    A stored output gets the duty of next_state over the input duties, or the
    duty set on its pin where next_state names the stored variable. Clear and
    preset do not enter, and OpenSTA treats the output as independent of the
    inputs when it weights a when that names both.
    """
    result = dict(duties)
    held = held_duties(cell, duties)
    if held:
        result.update(held)
    elif cell.stored:
        state = when_duty(cell.flop.next_state, cell.inputs, duties, storage.evaluate)
        for pin, inverted in cell.stored.items():
            result[pin] = 1.0 - state if inverted else state
    return result


def when_duty(tree, pins, duties, rule=evaluate):
    """Probability that a when holds with independent pins at the given duties."""
    total = 0.0
    for levels in itertools.product((0, 1), repeat=len(pins)):
        weight = 1.0
        for pin, level in zip(pins, levels):
            weight *= duties[pin] if level else 1.0 - duties[pin]
        if weight and rule(tree, dict(zip(pins, levels))):
            total += weight
    return total


def forced_leakage(cell, levels):
    """The state OpenSTA picks when every input and stored output is a constant, and its watts.

    With set_case_analysis the when strings are evaluated as logic, and the one
    that holds gives the instance leakage alone, cell_leakage_power aside.
    """
    holding = [state for state in cell.states if evaluate(state.tree, levels)]

    # OpenSTA takes the last group read when several hold and falls back to the
    # duty sum when none holds. We refuse both.
    if len(holding) != 1:
        vector = " ".join(f"{pin}={levels[pin]}" for pin in cell.variables)
        names = " ".join(f'"{state.when}"' for state in holding) or "none"
        raise KitError(f"{cell.name}: {len(holding)} when strings hold at {vector} ({names}), not one")
    return holding[0].when, holding[0].watts


def duty_leakage(cell, duties):
    """OpenSTA's leakage of an instance whose inputs have duties but no constant.

    Each group is weighted by the probability of its when, and cell_leakage_power
    fills the probability that no group with positive leakage covers.
    """
    duties = variable_duties(cell, duties)
    weighted = 0.0
    covered = 0.0
    for state in cell.states:
        duty = when_duty(state.tree, cell.variables, duties)
        weighted += state.watts * duty
        if state.watts > 0:
            covered += duty
    return weighted + cell.cell_leakage * (1.0 - covered)


def hand_figures(cells, case):
    """Instance name to (state, watts) for one case, with the problems of the cell files."""
    figures = {}
    problems = []
    held = set()
    for name, cell, levels, stored in placements(cells, case):
        if forced_case(case) and stored is None:
            defaults = {pin: DEFAULT_DUTY for pin in cell.inputs}
            duties = variable_duties(cell, defaults)
            label = ", ".join(f"{pin} unknown at duty {duties[pin]:g}" for pin in cell.stored)
            figures[name] = (label, duty_leakage(cell, defaults))
            continue
        if forced_case(case):
            figures[name] = forced_leakage(cell, {**levels, **stored})
            held.add((cell.name, figures[name][0]))
            continue
        watts = duty_leakage(cell, levels)
        figures[name] = (f"{case} duties, {len(cell.states)} states", watts)
        if case == "half":
            problems += mean_problems(cell, watts)

    # a group that holds at none of the placed states is never read by OpenSTA
    if case == "vectors":
        for cell in cells:
            for state in cell.states:
                if (cell.name, state.when) not in held:
                    problems.append(f'{cell.instance}: when "{state.when}" holds at no state of the cell')
    return figures, problems


def mean_problems(cell, watts):
    """Where cell_leakage_power or the mean of the states departs from the duty-0.5 figure.

    With every variable at 0.5 and every state listed once, the duty sum is the
    plain mean, which the liberty step also writes as cell_leakage_power. A
    stored output whose next_state is not at 0.5 there breaks the first part,
    so only cell_leakage_power is held to the mean.
    """
    mean = sum(state.watts for state in cell.states) / len(cell.states)
    duties = variable_duties(cell, {pin: HALF for pin in cell.inputs})
    if any(duty != HALF for duty in duties.values()):
        if within(cell.cell_leakage, mean):
            return []
        return [f"{cell.instance}: cell_leakage_power {cell.cell_leakage:.6e} W differs from the mean of the "
                f"states {mean:.6e} W by {error_percent(cell.cell_leakage, mean):+.3f}%"]
    return [f"{cell.instance}: {label} {value:.6e} W differs from the duty {HALF:g} "
            f"figure {watts:.6e} W by {error_percent(value, watts):+.3f}%"
            for label, value in (("mean of the states", mean), ("cell_leakage_power", cell.cell_leakage))
            if not within(value, watts)]


def within(reported, expected):
    return abs(reported - expected) <= LIMIT * abs(expected)


def error_percent(reported, expected):
    return 100.0 * (reported - expected) / expected if expected else math.inf


# OpenSTA

def settings(cells, case):
    """Input port to level or duty, and instance pin to stored level or duty."""
    ports, stored = {}, {}
    for name, _, levels, shown in placements(cells, case):
        ports.update({f"{name}_{pin}": level for pin, level in levels.items()})
        stored.update({f"{name}/{pin}": level for pin, level in (shown or {}).items()})
    return ports, stored


def forced_case(case):
    return case in ("forced", "vectors")


def pairs(values):
    return " ".join(f"{key} {value:g}" for key, value in values.items())


def run_sta(library, netlist, case, ports, log, stored=None):
    if shutil.which("sta") is None:
        raise KitError("sta is not on PATH")
    environment = dict(os.environ, MUVEC_POWER_LIBERTY=str(library), MUVEC_POWER_NETLIST=str(netlist),
                       MUVEC_POWER_TOP=TOP, MUVEC_POWER_CASE=case,
                       MUVEC_POWER_LEVELS=pairs(ports) if forced_case(case) else "",
                       MUVEC_POWER_STORED=pairs(stored or {}),
                       MUVEC_POWER_DUTIES="" if forced_case(case) else pairs(ports))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    if result.returncode != 0:
        raise KitError(f"sta exited with {result.returncode}, see {log}")
    return text


def parse_report(text, case, ports, stored=None):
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

    stored = stored or {}
    applied = {}
    applied_stored = {}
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
            match = CASE_LINE.match(line) if forced_case(case) else DUTY_LINE.match(line)
            if match:
                value = int(match.group(2)) if forced_case(case) else float(match.group(2))
                applied[match.group(1)] = value
                continue
            match = STORED_LINE.match(line)
            if match and (not forced_case(case) or match.group(2) in ("0", "1")):
                value = match.group(2)
                applied_stored[match.group(1)] = int(value) if forced_case(case) else float(value)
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
    for what, asked, done in (("inputs", ports, applied), ("stored outputs", stored, applied_stored)):
        if done != asked:
            missing = sorted(set(asked) - set(done))
            wrong = sorted(pin for pin in done if asked.get(pin) != done[pin])
            raise KitError(f"sta set the {what} other than asked: missing {' '.join(missing) or 'none'}, "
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
    ports, stored = settings(cells, case)
    text = run_sta(library, netlist, case, ports, Path(folder) / f"{case}.log", stored)
    version, instances, total = parse_report(text, case, ports, stored)
    rows, mismatches = compare(figures, instances, total)
    lines = [f"{case} (OpenSTA {version}):"]
    for instance, state, watts, reported in rows:
        lines.append(f"  {instance:<16} {state:<28} hand {watts:.6e} W  sta {reported:.6e} W  "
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

    # the written library itself, against the hand figures of its cells' files
    merged = project.merged_cells(args.corner)
    if not merged:
        lines.append(f"written library: not checked, it holds no cell (every cell misses a gate; the cells stand "
                     f"in {project.relative(project.PENDING)})")
    else:
        written = project.library_file(args.corner)
        case_lines, case_problems = check([written], [project.cell_liberty(args.corner, cell) for cell in merged],
                                          folder / "written")
        lines += [f"written library: {line}" for line in case_lines]
        problems += [f"written library: {problem}" for problem in case_problems]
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
