import argparse
import csv
import itertools
import json
import math
import re
import sys
from string import Template

import numpy as np

from . import kit, project, rawfile, simulate, storage
from .decks import supply_levels
from .project import KitError

# pin waveform, seconds
# Stack nodes left floating by the side inputs keep charging in subthreshold
# after the ramp, so the pin current falls off as 1/t and the charge grows by
# a fraction of a percent each time the hold doubles. Holds of 2, 10 and 20 ns
# moved no pin mean of the six first cells by more than 0.3% from the 5 ns we
# use (one side state by up to 0.9%), and a 1 ns ramp moved pin means by up to
# 0.3%.
RAMP = 100e-12
HOLD = 5e-9
STEP = 100e-12

# With a 1/t tail the closing current times the window length is the charge
# gained per e-fold of hold, about 0.6% at worst in nand4_1 at any hold from
# 2 ns to 20 ns. Holds cut short at 200 ps (nand4_1) or 50 ps (inv_1) give
# 2% and more.
SETTLE_LIMIT = 1e-2
SETTLE_SHARE = 0.1

# admittance sweep
# The ac second method runs at tt alone; every corner's transient keeps its own settling checks.
ADMITTANCE_CORNER = "tt"

# The C(V) of fa_1 has peaks about 10 mV wide (73 fF at 0.775 V on A), which
# steps of 10 mV left 7% short. At 1 mV, halving the step again moved no pin
# of the six first cells by more than 0.2%.
FREQUENCY = 1e6
BIAS_STEPS = 1800

# Both methods give the charge between the same two end states, and they agreed
# within 1.4% on the six first cells. 5% leaves room for the steps of C(V) and
# still catches a factor of 2.
AGREEMENT_LIMIT = 0.05

# gmin of the transient and ac decks, siemens
# At ngspice's default of 1e-12 the gmin currents move the floating stack
# nodes. A scratch run of both decks on the nine cells at 1e-12, 1e-14, 1e-15
# and 1e-18 moved pin means by up to 1.1% (ebufn_8 Z rise) and one side state
# by 2.0% from 1e-12 to 1e-15, and by at most 0.04% from 1e-15 to 1e-18. The
# decks run at 1e-18, the gmin of signoff's own runs of the same cells.
GMIN = 1e-18

EDGES = ("rise", "fall")
TRANSIENT_RAW = "capacitance.raw"
ADMITTANCE_RAW = "admittance.raw"
DRIVER_ON_RAW = "driver_on.raw"

# Names

def node(port, number):
    return f"{port.lower()}_{number}"


def source(port, number):
    return f"v{port.lower()}_{number}"


def side_when(vector):
    return storage.when_string(list(vector), list(vector.values()))


def shown(when):
    return when or "none"


def side_states(inputs, pin):
    """Every vector of the other inputs, in the order of the leakage states."""
    return vectors([name for name in inputs if name != pin])


def vectors(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def enabled(function, vector, where):
    """Whether a three_state function turns the driver off at this input vector."""
    try:
        return storage.value(function, vector) == 1
    except KitError as error:
        raise KitError(f"{where}: three_state '{function}': {error}") from None


def driver_off_states(inputs, function, where):
    """The input vectors at which the three_state function is true, in the order of the leakage states."""
    states = [vector for vector in vectors(inputs) if enabled(function, vector, where)]
    if not states:
        raise KitError(f"{where}: three_state '{function}' is true at no vector of {' '.join(inputs)}")
    return states


def three_state_pins(entry):
    """The three_state function of each three-state output of a kit entry."""
    functions = {}
    for pin in entry["pins"]:
        if pin.get("direction") == "output" and pin.get("three_state") is not None:
            if not isinstance(pin["three_state"], str):
                raise KitError(f"{entry['name']} pin {pin['name']}: three_state is {pin['three_state']!r}")
            functions[pin["name"]] = pin["three_state"]
    return functions


def driven_pins(entry):
    """Side states of every pin we drive: each input over the vectors of the others, and each
    three-state output with its driver off over the vectors of all inputs."""
    inputs = entry["inputs"]
    sides = {pin: side_states(inputs, pin) for pin in inputs}
    for pin, function in three_state_pins(entry).items():
        sides[pin] = driver_off_states(inputs, function, f"{entry['name']} pin {pin}")
    return sides


# Decks

def instance_lines(ports, name, vdd, number, pin, vector, drive):
    """One cell with its own supplies, side inputs at their levels and the pin driven; other ports float."""
    supplies = supply_levels(vdd)
    lines = [f"x{number} {' '.join(node(port, number) for port in ports)} {name}"]
    for port in ports:
        if port == pin:
            lines.append(f"{source(port, number)} {node(port, number)} 0 {drive}")
        elif port in supplies:
            lines.append(f"{source(port, number)} {node(port, number)} 0 {supplies[port]:g}")
        elif port in vector:
            lines.append(f"{source(port, number)} {node(port, number)} 0 {vdd * vector[port]:g}")
    return lines


def timing(ramp, hold):
    """Corners of the pin's waveform and the rise and fall windows."""
    rise_start = hold
    fall_start = 2 * hold + ramp
    stop = 3 * hold + 2 * ramp
    corners = [0.0, rise_start, rise_start + ramp, fall_start, fall_start + ramp, stop]
    return corners, {"rise": [rise_start, fall_start], "fall": [fall_start, stop]}


def pulse(vdd, ramp, hold):
    corners, _ = timing(ramp, hold)
    levels = [0.0, 0.0, vdd, vdd, 0.0, 0.0]
    return "pwl(" + " ".join(f"{time:.6g} {level:g}" for time, level in zip(corners, levels)) + ")"


def read_states(cell):
    path = project.states_json(cell)
    if not path.is_file():
        raise KitError(f"{path} is missing; run make")
    try:
        states = json.loads(path.read_text())
        ports, inputs, name = states["ports"], states["inputs"], states["name"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"{path} is not a state list: {error}") from None
    missing = [port for port in project.SUPPLIES if port not in ports]
    if missing:
        raise KitError(f"{cell} has no port {' '.join(missing)}")
    if not inputs or any(pin not in ports for pin in inputs):
        raise KitError(f"{path}: inputs {inputs} are not ports of {name}")
    return name, ports, inputs


def kit_entry(corner, cell, inputs=None):
    """The kit entry of the cell, whose inputs must be those of its state list when given."""
    entry = kit.usable(kit.load_cell(corner, cell), cell)
    try:
        entry["name"], entry["pins"], entry["inputs"]
        names = [pin["name"] for pin in entry["pins"]]
    except (KeyError, TypeError) as error:
        raise KitError(f"{project.kit_cell_json(corner, cell)} is not the kit step's entry of {cell}: "
                       f"{error}") from None
    if inputs is not None and entry["inputs"] != inputs:
        raise KitError(f"{cell}: the kit data has inputs {' '.join(entry['inputs'])}, "
                       f"the state list {' '.join(inputs)}; run make")
    if len(set(names)) != len(names):
        raise KitError(f"{cell}: the kit data names a pin twice: {' '.join(names)}")
    return entry


def extracted_netlist(cell):
    netlist = project.netlist(cell, "extracted")
    if not netlist.is_file():
        raise KitError(f"{netlist} is missing; run make")
    return netlist


def write_text(folder, deck, setup):
    folder.mkdir(parents=True, exist_ok=True)
    project.write_spiceinit(folder)
    (folder / "setup.json").write_text(json.dumps(setup, indent=1) + "\n")
    (folder / "deck.sp").write_text(deck)
    return folder


def latch_nodes(corner, cell):
    """The latch nodes that the extracted view's write runs found, or None for a cell that stores nothing."""
    path = project.run_folder(corner, cell, "extracted") / "states.json"
    if not path.is_file():
        raise KitError(f"{path} is missing; run make")
    try:
        latch = json.loads(path.read_text())["latch"]
        if latch is not None:
            [(found["node"], found["inverted"]) for role in ("slave", "master") for found in latch[role]]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"{path} is not a deck's state list with its latch nodes: {error}") from None
    return latch


def cleared_lines(entry, latch, count, vdd):
    """Nodesets that start every instance of a flip-flop at the stored level that its
    clear or preset forces, 0 with neither.

    An unset flip-flop settles at either value, and sdfrtp_4's RESET_B charge
    moves by about 7% with it, so both methods start alike. dfstp_2's side states
    hold SET_B low, and a start at 0 there sent ngspice into gmin stepping. A
    master latch that the clock leaves open follows next_state whatever its start."""
    if entry.get("ff") is None:
        return []
    if not latch:
        raise KitError(f"{entry['name']} stores state and its write runs found no latch nodes")
    attributes = entry["ff"]["attributes"]
    start = 1 if "preset" in attributes and "clear" not in attributes else 0
    levels = " ".join(f"v(x{{number}}.{found['node']})={vdd * (start ^ found['inverted']):g}"
                      for nodes in latch.values() for found in nodes)
    return [".nodeset " + levels.format(number=number) for number in range(count)]


# pin names that can stand as a folder and as a word of the generated makefile
PIN_NAME = re.compile(r"[A-Za-z0-9_]+")


def pin_list(corner, cell):
    """The pins that the capacitance runs drive, in order, and the three-state ones, from the kit entry alone."""
    entry = kit_entry(corner, cell)
    driven = list(driven_pins(entry))
    odd = [pin for pin in driven if not PIN_NAME.fullmatch(pin)]
    if odd:
        raise KitError(f"{cell}: pin {' '.join(map(repr, odd))} cannot name a run folder")
    return driven, list(three_state_pins(entry))


def pin_makefile(corner, cell):
    return project.run_folder(corner, cell, "capacitance") / "pins.mk"


def write_pin_list(corner, cell, path=None):
    driven, three_state = pin_list(corner, cell)
    path = path or pin_makefile(corner, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# Generated by python -m muvec capacitance-deck --pin-list from the kit entry of {cell} at {corner}",
             " ".join([f"CAPACITANCE_PINS.{cell} :="] + driven),
             " ".join([f"THREE_STATE_PINS.{cell} :="] + three_state)]
    path.write_text("\n".join(lines) + "\n")
    return path


def pin_folders(corner, cell, run, pins):
    root = project.run_folder(corner, cell, run)
    return {pin: root / pin for pin in pins}


def chosen(cell, run, pins, every):
    """The pins of a deck step, every pin of the run when none is named."""
    if pins is None:
        return list(every)
    unknown = [pin for pin in pins if pin not in every]
    if unknown:
        raise KitError(f"{cell}: the {run} runs drive {' '.join(every) or 'no pin'}, not {' '.join(unknown)}")
    return list(pins)


def write_decks(corner, cell, folder=None, pins=None, ramp=RAMP, hold=HOLD, step=STEP, gmin=GMIN):
    """One transient deck for each driven pin, or each of pins, in a folder of its own: one instance,
    one transient for each side state."""
    name, ports, inputs = read_states(cell)
    entry = kit_entry(corner, cell, inputs)
    netlist = extracted_netlist(cell)
    settings = project.CORNERS[corner]
    drive = pulse(settings.vdd, ramp, hold)
    corners, windows = timing(ramp, hold)
    sides = driven_pins(entry)
    missing = [pin for pin in sides if pin not in ports]
    if missing:
        raise KitError(f"{cell}: pin {' '.join(missing)} is not a port of {name}")
    latch = latch_nodes(corner, cell)
    root = folder or project.run_folder(corner, cell, "capacitance")

    folders = {}
    for pin in chosen(cell, "capacitance", pins, sides):
        states = sides[pin]
        lines = [f"* {pin} driven"]
        lines += instance_lines(ports, name, settings.vdd, 0, pin, states[0], drive)
        lines += cleared_lines(entry, latch, 1, settings.vdd)

        # ngspice spent most of a2111oi_2's run expanding subcircuits when each
        # side state had an instance of its own, so the side states take turns.
        runs, control = [], []
        saved = f"i({source(pin, 0)})"
        for index, vector in enumerate(states):
            control += [f"* side state {index}", simulate.progress_line("side state", index + 1, len(states))]
            control += [f"alter {source(port, 0)} dc={settings.vdd * level:g}" for port, level in vector.items()]
            control += [f"tran {step:g} {corners[-1]:g} 0 {step:g}", f"write {TRANSIENT_RAW} {saved}"]
            runs.append([{"pin": pin, "when": side_when(vector), "vector": vector, "source": source(pin, 0)}])

        deck = Template((project.TEMPLATES / "capacitance.sp").read_text()).substitute(
            cell=name, pin=pin, corner=corner, models="\n".join(project.model_lines(corner)),
            netlist=netlist.resolve(), temperature=f"{settings.temperature:g}", gmin=f"{gmin:g}",
            instances="\n".join(lines), saves=saved, runs="\n".join(control))
        setup = {"generator": "python -m muvec capacitance-deck", "cell": cell, "name": name, "corner": corner,
                 "view": "extracted", "vdd": settings.vdd, "ramp": ramp, "hold": hold, "step": step,
                 "windows": windows, "three_state": three_state_pins(entry), "pin": pin, "runs": runs}
        folders[pin] = write_text(root / pin, deck, setup)
    return folders


# Reading a run

def read_setup(folder, keys):
    path = folder / "setup.json"
    if not path.is_file():
        raise KitError(f"{path} is missing; run make")
    try:
        setup = json.loads(path.read_text())
        for key in keys:
            setup[key]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"{path} is not a deck's setup: {error}") from None
    return setup


# Transient charge

def window_charge(time, current, start, end):
    """Integral of the current from start to end over ngspice's own time points."""
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]))
    return float(np.trapezoid(values, times))


def settle_share(time, current, start, end, charge):
    """Charge the window's closing current would carry over the whole window, as a share of its charge."""
    tail = (time >= end - SETTLE_SHARE * (end - start)) & (time <= end)
    closing = float(np.max(np.abs(current[tail])))
    return closing * (end - start) / abs(charge)


def edge_values(time, current, windows, vdd):
    """Rise and fall capacitance of one instance in farads, each window's settle share, and the
    share of the rise charge that the pin's resting current would carry over both windows."""
    # ngspice's branch current flows into the source's positive terminal, so
    # the charge delivered to the pin is minus its integral.
    delivered = -window_charge(time, current, *windows["rise"])
    returned = window_charge(time, current, *windows["fall"])
    values = {"rise": delivered / vdd, "fall": returned / vdd}
    settle = {}
    for edge, charge in (("rise", delivered), ("fall", returned)):
        settle[edge] = settle_share(time, current, *windows[edge], charge) if charge > 0 else math.inf
    start, stop = windows["rise"][0], windows["fall"][1]
    resting = abs(float(np.interp(start, time, current))) * (stop - start)
    leakage = resting / delivered if delivered > 0 else math.inf
    return values, settle, leakage


def sense_problems(cell, item):
    """A window whose charge has the wrong sense, which no capacitance can come from."""
    problems = []
    where = f"{cell} pin {item['pin']} side state {shown(item['when'])}"
    if not item["rise"] > 0:
        problems.append(f"{where}: rise draws {item['rise'] * item['vdd']:.4g} C, no positive charge")
    if not item["fall"] > 0:
        problems.append(f"{where}: fall returns {item['fall'] * item['vdd']:.4g} C, no positive charge")
    return problems


def settle_problems(cell, item):
    """Windows whose closing current still carries more than the limit of their charge."""
    where = f"{cell} pin {item['pin']} side state {shown(item['when'])}"
    return [f"{where}: {edge} window has not settled, its closing current carries "
            f"{item['settle'][edge]:.3g} of its charge, limit {SETTLE_LIMIT:g}"
            for edge in EDGES if item[edge] > 0 and not item["settle"][edge] <= SETTLE_LIMIT]


def check_instance(cell, item):
    """Problems of one instance: a window with the wrong sense or one that has not settled."""
    return sense_problems(cell, item) + settle_problems(cell, item)


def pin_summary(states):
    """Means over the side states, and the least and greatest of each edge with its side state."""
    summary = {f"{edge}_capacitance": float(np.mean([state[edge] for state in states])) for edge in EDGES}
    summary["capacitance"] = (summary["rise_capacitance"] + summary["fall_capacitance"]) / 2
    for name, pick in (("least", min), ("greatest", max)):
        summary[name] = {}
        for edge in EDGES:
            chosen = pick(states, key=lambda state: state[edge])
            summary[name][edge] = {"value": chosen[edge], "when": chosen["when"]}
    return summary


def run_time(values, stop, raw):
    if "time" not in values:
        raise KitError(f"{raw}: a plot has no time trace, not a transient")
    time = np.real(values["time"]).astype(float)
    if np.any(np.diff(time) < 0) or time[0] != 0 or not math.isclose(time[-1], stop, rel_tol=1e-9):
        raise KitError(f"{raw}: time runs from {time[0]:g} to {time[-1]:g} s, not from 0 to {stop:g} s in order")
    return time


# setup entries that every pin's run of a cell must share
SHARED = ("cell", "name", "corner", "view", "vdd", "ramp", "hold", "step", "windows", "three_state")


def measure_pin(folder, pin):
    """The side states of one pin's run, with the problems that fail it and the windows that have not settled."""
    setup = read_setup(folder, SHARED + ("runs",))
    log = simulate.check_log(folder)
    raw = folder / TRANSIENT_RAW
    plots = rawfile.plots(raw)
    if len(plots) != len(setup["runs"]):
        raise KitError(f"{raw} holds {len(plots)} transients, the deck runs {len(setup['runs'])}")

    cell, vdd = setup["cell"], setup["vdd"]
    states, problems, unsettled = [], [], []
    for values, items in zip(plots, setup["runs"]):
        time = run_time(values, setup["windows"]["fall"][1], raw)
        for instance in items:
            if instance["pin"] != pin:
                raise KitError(f"{folder / 'setup.json'} drives pin {instance['pin']}, not {pin}")
            current = np.real(rawfile.branch_current(values, instance["source"], raw)).astype(float)
            edges, settle, leakage = edge_values(time, current, setup["windows"], vdd)
            item = {"when": instance["when"], "vector": instance["vector"], **edges, "settle": settle,
                    "leakage": leakage}
            problems += sense_problems(cell, {**item, "pin": pin, "vdd": vdd})
            unsettled += settle_problems(cell, {**item, "pin": pin, "vdd": vdd})
            states.append(item)
    if not states:
        raise KitError(f"{folder / 'setup.json'} runs no side state of pin {pin}")
    return setup, log, states, problems, unsettled


def measure(cell, folders):
    """Every pin's run of a cell in one measurement, the pins in the order of folders."""
    if not folders:
        raise KitError(f"{cell}: no pin to measure")
    pins, logs, problems, unsettled = {}, {}, [], []
    shared = None
    for pin, folder in folders.items():
        try:
            setup, log, states, pin_problems, pin_unsettled = measure_pin(folder, pin)
        except KitError as error:
            raise KitError(f"{cell} pin {pin}: {error}") from None
        if setup["cell"] != cell:
            raise KitError(f"{cell} pin {pin}: {folder / 'setup.json'} is a run of {setup['cell']}")
        if shared is None:
            shared, first = {key: setup[key] for key in SHARED}, pin
        differ = [key for key in SHARED if setup[key] != shared[key]]
        if differ:
            raise KitError(f"{cell} pin {pin}: {folder / 'setup.json'} has another {' '.join(differ)} "
                           f"than the run of pin {first}; run make")
        pins[pin] = {"side_states": states, **pin_summary(states)}
        logs[pin] = project.relative(log)
        problems += pin_problems
        unsettled += pin_unsettled
    if problems:
        raise KitError("\n".join(problems))

    every = [state for entry in pins.values() for state in entry["side_states"]]
    return {**shared, "settle_limit": SETTLE_LIMIT,
            "settle_worst": max(state["settle"][edge] for state in every for edge in EDGES),
            "leakage_worst": max(state["leakage"] for state in every),
            "unsettled": unsettled, "log": logs, "pins": pins}


# Admittance

def checked_side(entry):
    """The side state with the greatest mean of rise and fall."""
    return max(entry["side_states"], key=lambda state: (state["rise"] + state["fall"]) / 2)


def biases(vdd, steps=BIAS_STEPS):
    return [vdd * step / steps for step in range(steps + 1)]


def read_measurement(path, corner, cell):
    if not path.is_file():
        raise KitError(f"capacitance measurement missing: {path}")
    try:
        data = json.loads(path.read_text())
        made = (data["cell"], data["corner"])
        for entry in data["pins"].values():
            for state in entry["side_states"]:
                state["when"], state["vector"], state["rise"], state["fall"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise KitError(f"{path} is not a capacitance measurement: {error}") from None
    if made != (cell, corner):
        raise KitError(f"{path} is for {made[0]} at {made[1]}, not {cell} at {corner}")
    return data


def check_driver_off(cell, measured, functions):
    """Every side state of a three-state pin must set all inputs and leave the driver off,
    by the kit's own three_state function."""
    inputs = sorted(set(measured["pins"]) - set(functions))
    for pin, function in functions.items():
        if pin not in measured["pins"]:
            raise KitError(f"{cell}: no transient value of three-state pin {pin}")
        for state in measured["pins"][pin]["side_states"]:
            where = f"{cell} pin {pin} side state {shown(state['when'])}"
            if not isinstance(state["vector"], dict) or sorted(state["vector"]) != inputs:
                raise KitError(f"{where}: vector {state['vector']!r} does not set the inputs {' '.join(inputs)}")
            if not enabled(function, state["vector"], where):
                raise KitError(f"{where} leaves the driver on (three_state '{function}' is false), "
                               f"but a three-state pin is measured with its driver off")


def write_admittance_decks(corner, cell, measured, folder=None, pins=None, frequency=FREQUENCY, steps=BIAS_STEPS,
                           gmin=GMIN):
    """One ac deck for each driven pin, or each of pins, in a folder of its own: one instance at the
    pin's checked side state, biased point by point."""
    name, ports, inputs = read_states(cell)
    entry = kit_entry(corner, cell, inputs)
    netlist = extracted_netlist(cell)
    settings = project.CORNERS[corner]
    driven = inputs + list(three_state_pins(entry))
    if sorted(measured["pins"]) != sorted(driven):
        raise KitError(f"{cell}: the measurement has pins {' '.join(sorted(measured['pins']))}, "
                       f"the cell drives {' '.join(sorted(driven))}")
    check_driver_off(cell, measured, three_state_pins(entry))
    latch = latch_nodes(corner, cell)
    root = folder or project.run_folder(corner, cell, "admittance")
    points = biases(settings.vdd, steps)

    folders = {}
    for pin in chosen(cell, "admittance", pins, driven):
        side = checked_side(measured["pins"][pin])
        lines = [f"* {pin} at {shown(side['when'])}"]
        lines += instance_lines(ports, name, settings.vdd, 0, pin, side["vector"], "dc 0 ac 1")
        lines += cleared_lines(entry, latch, 1, settings.vdd)
        item = {"pin": pin, "when": side["when"], "source": source(pin, 0)}

        sweep = []
        for number, bias in enumerate(points):
            if number % max(1, steps // 10) == 0:
                sweep.append(simulate.progress_line("bias point", number + 1, len(points)))
            sweep += [f"alter {item['source']} dc={bias:.9g}", f"ac lin 1 {frequency:g} {frequency:g}",
                      f"write {ADMITTANCE_RAW} i({item['source']})", "destroy all"]

        deck = Template((project.TEMPLATES / "admittance.sp").read_text()).substitute(
            what="admittance", cell=name, pin=pin, corner=corner, models="\n".join(project.model_lines(corner)),
            netlist=netlist.resolve(), temperature=f"{settings.temperature:g}", gmin=f"{gmin:g}",
            instances="\n".join(lines), sweep="\n".join(sweep))
        setup = {"generator": "python -m muvec capacitance-deck", "cell": cell, "corner": corner,
                 "vdd": settings.vdd, "frequency": frequency, "biases": points, "pins": [item]}
        folders[pin] = write_text(root / pin, deck, setup)
    return folders


def admittance_values(folder):
    """Charge per volt of each pin from C(V) = Im(Y) / (2 pi f), integrated over the bias, in farads."""
    setup = read_setup(folder, ("vdd", "frequency", "biases", "pins"))
    simulate.check_log(folder)
    raw = folder / ADMITTANCE_RAW
    points = rawfile.plots(raw)
    bias = np.array(setup["biases"], dtype=float)
    if len(points) != bias.size:
        raise KitError(f"{raw} holds {len(points)} ac runs, the deck has {bias.size} bias points")
    if np.any(np.diff(bias) <= 0) or bias[0] != 0 or not math.isclose(bias[-1], setup["vdd"]):
        raise KitError(f"{folder / 'setup.json'}: the biases do not run from 0 to {setup['vdd']} V")
    for values in points:
        frequency = values.get("frequency")
        if frequency is None or frequency.size != 1 or not math.isclose(abs(frequency[0]), setup["frequency"],
                                                                        rel_tol=1e-9):
            raise KitError(f"{raw} is not a one-frequency ac run at {setup['frequency']:g} Hz")

    result = {}
    for item in setup["pins"]:
        # The pin's admittance is minus the source's branch current per volt of ac drive.
        current = np.array([complex(rawfile.branch_current(values, item["source"], raw)[0]) for values in points])
        capacitance = -current.imag / (2 * math.pi * setup["frequency"])
        result[item["pin"]] = {"when": item["when"], "value": float(np.trapezoid(capacitance, bias)) / setup["vdd"]}
    return result


def pin_values(cell, folders, read):
    """The values that read takes from each pin's folder, each of which must hold that pin alone."""
    values = {}
    for pin, folder in folders.items():
        try:
            found = read(folder)
            pins = sorted(found) if isinstance(found, dict) else sorted({item["pin"] for item in found})
        except KitError as error:
            raise KitError(f"{cell} pin {pin}: {error}") from None
        if pins != [pin]:
            raise KitError(f"{cell} pin {pin}: {folder / 'setup.json'} holds pin {' '.join(pins) or 'none'}")
        values[pin] = found
    return values


def admittance_of_pins(cell, folders):
    return {pin: found[pin] for pin, found in pin_values(cell, folders, admittance_values).items()}


def driver_on_of_pins(cell, folders):
    return [item for found in pin_values(cell, folders, driver_on_values).values() for item in found]


def compare(cell, measured, admittance, functions, limit=AGREEMENT_LIMIT):
    """Rows of the check: the transient rise and fall at the checked side state against the ac value."""
    check_driver_off(cell, measured, functions)
    rows = []
    for pin, entry in measured["pins"].items():
        if pin not in admittance:
            raise KitError(f"{cell}: no admittance value of pin {pin}")
        reference = admittance[pin]
        state = next((state for state in entry["side_states"] if state["when"] == reference["when"]), None)
        if state is None:
            raise KitError(f"{cell}: pin {pin} has no transient value at side state {shown(reference['when'])}")
        for edge in EDGES:
            if reference["value"] > 0:
                error = state[edge] / reference["value"] - 1
                result = "pass" if abs(error) <= limit else "miss"
            else:
                error, result = math.nan, "miss"
            rows.append({"pin": pin, "side_state": shown(reference["when"]), "edge": edge,
                         "transient_f": state[edge], "ac_f": reference["value"], "error": error,
                         "limit": limit, "result": result})
    extra = sorted(set(admittance) - set(measured["pins"]))
    if extra:
        raise KitError(f"{cell}: admittance values of pins {' '.join(extra)} that were not measured")
    return rows


def write_rows(path, rows):
    write_table(path, rows, ["pin", "side_state", "edge", "transient_f", "ac_f", "error", "limit", "result"])


# Three-state outputs with the driver on

def write_driver_on_decks(corner, cell, entry, folder=None, pins=None, frequency=FREQUENCY, gmin=GMIN):
    """One ac deck for each three-state output, or each of pins, in a folder of its own: one instance
    at each input vector that turns its driver on, with the pin biased at the level the driver holds."""
    name, ports, _ = read_states(cell)
    netlist = extracted_netlist(cell)
    settings = project.CORNERS[corner]
    outputs = {pin["name"]: pin for pin in entry["pins"]}
    functions = three_state_pins(entry)
    if not functions:
        raise KitError(f"{cell}: no three-state output")
    root = folder or project.run_folder(corner, cell, "driver_on")

    folders = {}
    for pin in chosen(cell, "driver-on", pins, functions):
        function, where = functions[pin], f"{entry['name']} pin {pin}"
        if not isinstance(outputs[pin].get("function"), str):
            raise KitError(f"{where}: a three-state output without a function")
        lines, items = [], []
        for vector in vectors(entry["inputs"]):
            if enabled(function, vector, where):
                continue
            try:
                level = storage.value(outputs[pin]["function"], vector)
            except KitError as error:
                raise KitError(f"{where}: function '{outputs[pin]['function']}': {error}") from None
            number = len(items)
            bias = settings.vdd * level
            lines.append(f"* {pin} driven to {bias:g} V at {side_when(vector)}")
            lines += instance_lines(ports, name, settings.vdd, number, pin, vector, f"dc {bias:g} ac 1")
            items.append({"pin": pin, "when": side_when(vector), "vector": vector, "bias": bias,
                          "source": source(pin, number)})
        if not items:
            raise KitError(f"{where}: three_state '{function}' turns the driver on at no input vector")

        currents = " ".join(f"i({item['source']})" for item in items)
        sweep = [f"ac lin 1 {frequency:g} {frequency:g}", f"write {DRIVER_ON_RAW} {currents}"]
        deck = Template((project.TEMPLATES / "admittance.sp").read_text()).substitute(
            what="driver on", cell=name, pin=pin, corner=corner, models="\n".join(project.model_lines(corner)),
            netlist=netlist.resolve(), temperature=f"{settings.temperature:g}", gmin=f"{gmin:g}",
            instances="\n".join(lines), sweep="\n".join(sweep))
        setup = {"generator": "python -m muvec capacitance-deck", "cell": cell, "corner": corner,
                 "vdd": settings.vdd, "frequency": frequency, "pins": items}
        folders[pin] = write_text(root / pin, deck, setup)
    return folders


def driver_on_values(folder):
    """Im(Y) / (2 pi f) of each driven three-state output at its one bias, in farads."""
    setup = read_setup(folder, ("frequency", "pins"))
    simulate.check_log(folder)
    raw = folder / DRIVER_ON_RAW
    points = rawfile.plots(raw)
    if len(points) != 1:
        raise KitError(f"{raw} holds {len(points)} ac runs, the deck has one")
    values = points[0]
    frequency = values.get("frequency")
    if frequency is None or frequency.size != 1 or not math.isclose(abs(frequency[0]), setup["frequency"],
                                                                    rel_tol=1e-9):
        raise KitError(f"{raw} is not a one-frequency ac run at {setup['frequency']:g} Hz")
    result = []
    for item in setup["pins"]:
        current = complex(rawfile.branch_current(values, item["source"], raw)[0])
        result.append({"pin": item["pin"], "when": item["when"], "bias": item["bias"],
                       "value": -current.imag / (2 * math.pi * setup["frequency"])})
    return result


def three_state_rows(measured, admittance, driver_on, functions, vdd):
    """Driver-off values of each three-state output, transient and ac, beside its driver-on values."""
    rows = []
    swing = f"0 to {vdd:g}"
    for pin in functions:
        entry = measured["pins"][pin]
        missing = [key for key in ("rise_capacitance", "fall_capacitance", "capacitance") if key not in entry]
        if missing or pin not in admittance:
            raise KitError(f"pin {pin} has no {' '.join(missing) or 'admittance value'} to report")
        every = " ".join(shown(state["when"]) for state in entry["side_states"])
        for key, method in (("rise_capacitance", "transient rise mean"), ("fall_capacitance", "transient fall mean"),
                            ("capacitance", "transient capacitance")):
            rows.append({"pin": pin, "driver": "off", "side_state": every, "bias_v": swing, "method": method,
                         "capacitance_f": entry[key]})
        rows.append({"pin": pin, "driver": "off", "side_state": shown(admittance[pin]["when"]), "bias_v": swing,
                     "method": "ac charge per volt", "capacitance_f": admittance[pin]["value"]})
        for item in driver_on:
            if item["pin"] == pin:
                rows.append({"pin": pin, "driver": "on", "side_state": shown(item["when"]),
                             "bias_v": f"{item['bias']:g}", "method": "ac one point", "capacitance_f": item["value"]})
    return rows


def write_table(path, rows, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


# Steps

def check_csv(corner, cell):
    return project.check_folder(corner) / f"{cell}.capacitance.csv"


def three_state_csv(corner, cell):
    return project.check_folder(corner) / f"{cell}.three_state.csv"


# the run folders under a cell's, and the raw file that each run writes
RUNS = {"capacitance": TRANSIENT_RAW, "admittance": ADMITTANCE_RAW, "driver_on": DRIVER_ON_RAW}


def write_run_decks(corner, cell, run, pins=None):
    if run == "capacitance":
        return write_decks(corner, cell, pins=pins)
    if run == "admittance":
        measured = read_measurement(project.measure_json(corner, cell, "capacitance"), corner, cell)
        return write_admittance_decks(corner, cell, measured, pins=pins)
    return write_driver_on_decks(corner, cell, kit_entry(corner, cell, read_states(cell)[2]), pins=pins)


def main(step, argv):
    parser = argparse.ArgumentParser(prog=f"muvec {step}")
    parser.add_argument("cell")
    parser.add_argument("--corner", choices=sorted(project.CORNERS), default="tt")
    if step in ("capacitance-deck", "capacitance-run"):
        parser.add_argument("--run", choices=list(RUNS), default="capacitance")
        parser.add_argument("--pin", required=step == "capacitance-run", help="one pin's deck or run")
    if step == "capacitance-deck":
        parser.add_argument("--pin-list", action="store_true", help="write the makefile of the driven pins alone")
    args = parser.parse_args(argv)
    cell = project.short_name(args.cell)
    if not project.kit_cell_json(args.corner, cell).is_file():
        raise project.not_listed(cell)

    if step == "capacitance-deck" and args.pin_list:
        print(project.relative(write_pin_list(args.corner, cell)))
        return 0

    if step == "capacitance-deck":
        folders = write_run_decks(args.corner, cell, args.run, None if args.pin is None else [args.pin])
        for folder in folders.values():
            print(project.relative(folder / "deck.sp"))
        return 0

    # one ngspice process, which runs one pin's deck
    if step == "capacitance-run":
        folder = project.run_folder(args.corner, cell, args.run) / args.pin
        print(project.relative(simulate.run(folder, RUNS[args.run], label=f"{cell} {args.pin} {args.run}")))
        return 0

    entry = kit_entry(args.corner, cell, read_states(cell)[2])
    functions = three_state_pins(entry)
    driven = list(driven_pins(entry))

    if step == "capacitance":
        result = measure(cell, pin_folders(args.corner, cell, "capacitance", driven))
        output = project.measure_json(args.corner, cell, "capacitance")
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(json.dumps(result, indent=1) + "\n")
        for pin, values in result["pins"].items():
            print(f"{cell} {pin}: rise {values['rise_capacitance'] * 1e15:.4f} fF, "
                  f"fall {values['fall_capacitance'] * 1e15:.4f} fF, "
                  f"{len(values['side_states'])} side states")
        # A window that has not settled leaves the cell out of the library,
        # which the library step decides; its figures are still written.
        for line in result["unsettled"]:
            print(line, file=sys.stderr)
        print(f"{cell}: worst settle share {result['settle_worst']:.3g}, limit {SETTLE_LIMIT:g}, "
              f"worst resting-current share {result['leakage_worst']:.3g}")
        return 0

    measured = read_measurement(project.measure_json(args.corner, cell, "capacitance"), args.corner, cell)
    admittance = admittance_of_pins(cell, pin_folders(args.corner, cell, "admittance", driven))
    rows = compare(cell, measured, admittance, functions)

    # driver on, a reported figure with no limit
    table = three_state_csv(args.corner, cell)
    table.unlink(missing_ok=True)
    if functions:
        driver_on = driver_on_of_pins(cell, pin_folders(args.corner, cell, "driver_on", functions))
        figures = three_state_rows(measured, admittance, driver_on, functions, project.CORNERS[args.corner].vdd)
        write_table(table, figures, ["pin", "driver", "side_state", "bias_v", "method", "capacitance_f"])
        for row in figures:
            print(f"{cell} {row['pin']} driver {row['driver']} at {row['side_state']}, {row['bias_v']} V, "
                  f"{row['method']}: {row['capacitance_f'] * 1e15:.4f} fF")

    write_rows(check_csv(args.corner, cell), rows)
    for row in rows:
        print(f"{cell} {row['pin']} {row['edge']} at {row['side_state']}: "
              f"transient {row['transient_f'] * 1e15:.4f} fF, ac {row['ac_f'] * 1e15:.4f} fF, "
              f"error {row['error']:+.2%}, limit {row['limit']:.0%}: {row['result']}")
    misses = [row for row in rows if row["result"] != "pass"]
    return 1 if misses else 0
