import argparse
import itertools
import json
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from . import decks, extract, project, rawfile, sweep
from .project import KitError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# fit grids, volts
FIT_VGS = (-0.15, -0.10, -0.05, 0.0)
FIT_VSB = (0.0, 0.05, 0.10, 0.15)
FIT_VDS_LOW = (0.002, 0.005, 0.010, 0.020)
FIT_VDS_MIDDLE = (0.020, 0.050, 0.100)
FIT_VDS_HIGH = (1.5, 1.6, 1.7, 1.8)

# unseen values: midway between fit points, close inside every face, and more of the last intervals;
# with the fit values they make the unseen grid of each box
UNSEEN_VGS = (-0.149, -0.125, -0.075, -0.025, -0.010, -0.001)
UNSEEN_VSB = (0.001, 0.025, 0.075, 0.125, 0.140, 0.149)
UNSEEN_VDS_LOW = (0.0025, 0.0035, 0.0075, 0.015, 0.019)
UNSEEN_VDS_MIDDLE = (0.021, 0.030, 0.035, 0.040, 0.043, 0.060, 0.075, 0.099)
UNSEEN_VDS_HIGH = (1.51, 1.55, 1.65, 1.75, 1.79)

# Boxes by VDS, each with its own parameters, because the fitted DIBL term
# falls from about 0.22 below 20 mV to 0.10 above it and 0.04 near VDD; one
# term over 2 to 100 mV leaves 5.4% to 6.7% even at its best fit. A VDS on a
# shared edge belongs to the first box. The high box ends at VDD of the tt
# corner; another corner needs its own top value.
FIT = {
    "low": {"vgs": FIT_VGS, "vds": FIT_VDS_LOW, "vsb": FIT_VSB},
    "middle": {"vgs": FIT_VGS, "vds": FIT_VDS_MIDDLE, "vsb": FIT_VSB},
    "high": {"vgs": FIT_VGS, "vds": FIT_VDS_HIGH, "vsb": FIT_VSB},
}
UNSEEN = {
    "low": {"vgs": UNSEEN_VGS, "vds": UNSEEN_VDS_LOW, "vsb": UNSEEN_VSB},
    "middle": {"vgs": UNSEEN_VGS, "vds": UNSEEN_VDS_MIDDLE, "vsb": UNSEEN_VSB},
    "high": {"vgs": UNSEEN_VGS, "vds": UNSEEN_VDS_HIGH, "vsb": UNSEEN_VSB},
}

NAMES = ("A", "m", "eta", "gamma")
START = {"m": 1.3, "eta": 0.05, "gamma": 0.1}
LOWER = {"m": 1.0, "eta": 0.0, "gamma": -0.5}
UPPER = {"m": 3.0, "eta": 0.5, "gamma": 1.0}

LIMIT = 0.05
KCL_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Params:
    A: float
    m: float
    eta: float
    gamma: float


@dataclass(frozen=True)
class Stack:
    voltages: list
    currents: list
    ground: float


def thermal_voltage(temperature):
    """kT/q in volts at a temperature in degrees Celsius."""
    return BOLTZMANN * (temperature + ZERO_CELSIUS) / CHARGE


def grid(axes):
    """The full cartesian product of a box's axes as arrays vgs, vds, vsb."""
    rows = np.array(list(itertools.product(axes["vgs"], axes["vds"], axes["vsb"])), dtype=float)
    return rows[:, 0], rows[:, 1], rows[:, 2]


# equation 1

def unpacked(params):
    if isinstance(params, Params):
        return params.A, params.m, params.eta, params.gamma
    return tuple(float(params[name]) for name in NAMES)


def log_equation1(log_a, m, eta, gamma, vgs, vds, vsb, vth0, vt):
    # log1p keeps the drain factor accurate at the smallest VDS of the low box
    return (log_a + (vgs - vth0 - gamma * vsb + eta * vds) / (m * vt)
            + np.log1p(-np.exp(-vds / vt)))


def equation1(params, vgs, vds, vsb, vth0, vt):
    """Subthreshold current of equation 1 in "Leakage in Nanometer Scale CMOS Circuits", Section 2.2."""
    a, m, eta, gamma = unpacked(params)
    vgs, vds, vsb = (np.asarray(bias, dtype=float) for bias in (vgs, vds, vsb))
    return a * np.exp((vgs - vth0 - gamma * vsb + eta * vds) / (m * vt)) * -np.expm1(-vds / vt)


# fit

def checked_sweep(vgs, vds, vsb, current):
    arrays = [np.atleast_1d(np.asarray(column, dtype=float)) for column in (vgs, vds, vsb, current)]
    lengths = [len(column) for column in arrays]
    if len(set(lengths)) != 1:
        raise KitError(f"sweep arrays have unequal lengths {lengths} (vgs, vds, vsb, current)")
    for name, column in zip(("vgs", "vds", "vsb", "current"), arrays):
        bad = np.flatnonzero(~np.isfinite(column))
        if bad.size:
            raise KitError(f"sweep {name} holds NaN or infinite values at points {bad.tolist()}")
    current = arrays[3]
    if np.any(current <= 0):
        raise KitError(f"sweep current is zero or negative at points {np.flatnonzero(current <= 0).tolist()}")
    if np.any(arrays[1] <= 0):
        raise KitError(f"sweep VDS is zero or negative at points {np.flatnonzero(arrays[1] <= 0).tolist()}")
    return arrays


def checked_bias(vth0, vt):
    if not (math.isfinite(vth0) and math.isfinite(vt) and vt > 0):
        raise KitError(f"bad vth0 {vth0} or thermal voltage {vt}")


def fit(vgs, vds, vsb, current, vth0, vt):
    """A, m, eta and gamma of equation 1 by least squares on log current, Vth0 held."""
    vgs, vds, vsb, current = checked_sweep(vgs, vds, vsb, current)
    checked_bias(vth0, vt)
    if len(current) < len(NAMES):
        raise KitError(f"sweep has {len(current)} points, fewer than the {len(NAMES)} parameters")
    measured = np.log(current)

    def residual(x):
        return log_equation1(*x, vgs, vds, vsb, vth0, vt) - measured

    # start log A where the starting shape meets the data on average
    shape = log_equation1(0.0, START["m"], START["eta"], START["gamma"], vgs, vds, vsb, vth0, vt)
    start = [np.mean(measured - shape), START["m"], START["eta"], START["gamma"]]
    lower = [-np.inf] + [LOWER[name] for name in NAMES[1:]]
    upper = [np.inf] + [UPPER[name] for name in NAMES[1:]]

    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac",
                           xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)
    if result.status <= 0 or not np.all(np.isfinite(result.x)):
        raise KitError(f"fit of equation 1 did not converge: {result.message}")
    log_a, m, eta, gamma = result.x
    return Params(float(np.exp(log_a)), float(m), float(eta), float(gamma))


# unseen points

def checked_errors(errors):
    errors = np.atleast_1d(np.asarray(errors, dtype=float))
    if errors.size == 0:
        raise KitError("no unseen point to judge")
    if not np.all(np.isfinite(errors)):
        raise KitError(f"unseen errors hold NaN at points {np.flatnonzero(~np.isfinite(errors)).tolist()}")
    return errors


def unseen_errors(params, points, vth0, vt):
    """(model - ngspice) / ngspice of rows vgs, vds, vsb, current."""
    rows = np.asarray(points, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise KitError(f"unseen points must be rows of vgs, vds, vsb, current, not shape {rows.shape}")
    vgs, vds, vsb, current = checked_sweep(*rows.T)
    checked_bias(vth0, vt)
    return (equation1(params, vgs, vds, vsb, vth0, vt) - current) / current


def worst(errors):
    """Index and value of the largest error in magnitude, the first of ties."""
    errors = checked_errors(errors)
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])


def within(errors, limit=LIMIT):
    errors = checked_errors(errors)
    return bool(np.all(np.abs(errors) <= limit))


# series stack of off devices

def channel(devices, k, drain, source):
    current = float(devices[k](0.0 - source, drain - source, source))
    if not math.isfinite(current):
        raise KitError(f"stack device {k} gives {current} at drain {drain:.6g} V, source {source:.6g} V")
    return current


def junction_current(junction, k, voltage):
    current = float(junction[k](voltage))
    if not math.isfinite(current):
        raise KitError(f"junction of stack node {k} gives {current} at {voltage:.6g} V")
    return current


def shoot(devices, junction, vdd, bottom):
    """Node voltages upward from the bottom node, and how far the top misses vdd.

    The miss is in volts while every device can carry its current below vdd. Once
    one cannot, it is the share of current that device lacks at vdd, which is still
    positive and meets zero where the top drain reaches vdd, so the sign is enough.
    """
    n = len(devices)
    nodes = [bottom]
    required = channel(devices, n - 1, bottom, 0.0)
    for k in range(n - 2, -1, -1):
        source = nodes[0]
        required += junction_current(junction, k, source)
        available = channel(devices, k, vdd, source)
        if available < required:
            return nodes, (required - available) / required
        drain = brentq(lambda v: channel(devices, k, v, source) - required, source, vdd,
                       xtol=1e-15, rtol=4 * np.finfo(float).eps, maxiter=500)
        nodes.insert(0, drain)
        required = channel(devices, k, drain, source)
    return nodes[1:], nodes[0] - vdd


def solve_stack(devices, vdd, junction):
    """Node voltages, device currents and ground current of a stack of off devices, top first."""
    n = len(devices)
    if n == 0:
        raise KitError("a stack needs at least one device")
    if len(junction) != n - 1:
        raise KitError(f"a stack of {n} devices has {n - 1} internal nodes, not {len(junction)} junctions")
    if not (math.isfinite(vdd) and vdd > 0):
        raise KitError(f"bad stack supply {vdd}")
    if n == 1:
        current = channel(devices, 0, vdd, 0.0)
        return Stack([], [current], current)

    # A dead stack sits at 0 V, so the bracket's low end is set rather than evaluated.
    def miss(bottom):
        if bottom <= 0:
            return -vdd
        return shoot(devices, junction, vdd, bottom)[1]

    try:
        bottom = brentq(miss, 0.0, vdd, xtol=1e-15, rtol=4 * np.finfo(float).eps, maxiter=500)
    except (ValueError, RuntimeError) as error:
        raise KitError(f"stack of {n} devices did not converge: {error}") from None
    nodes, _ = shoot(devices, junction, vdd, bottom)
    if len(nodes) != n - 1:
        raise KitError(f"stack of {n} devices did not converge: top device cannot carry the current below vdd")

    # residual on the solved nodes
    voltages = [vdd] + nodes + [0.0]
    if not all(upper > lower for upper, lower in zip(voltages, voltages[1:])):
        raise KitError(f"stack node voltages {nodes} do not fall from vdd {vdd} to ground")
    currents = [channel(devices, k, voltages[k], voltages[k + 1]) for k in range(n)]
    for k in range(n - 1):
        leak = junction_current(junction, k, nodes[k])
        balance = currents[k] - currents[k + 1] - leak
        if not abs(balance) <= KCL_TOLERANCE * abs(currents[k]):
            raise KitError(f"stack node {k} at {nodes[k]:.6g} V is off balance by {balance:.3e} A "
                           f"of {currents[k]:.3e} A")
    return Stack(nodes, currents, currents[-1])


def stack_factor(single, stack):
    """Single off device current over stack current."""
    if not (math.isfinite(single) and math.isfinite(stack) and single > 0 and stack > 0):
        raise KitError(f"stack factor needs positive currents, not {single} and {stack}")
    return single / stack


# nand4_1 pull-down stack

STACK_CELL = "nand4_1"
STACK_STATE = "!A&!B&!C&!D"
OUTPUT = "Y"
GROUND = "VGND"


@dataclass(frozen=True)
class Point:
    """One stack device at its operating point, with the net above it as drain."""
    name: str
    model: str
    sizes: dict
    drain: str
    source: str
    vgs: float
    vds: float
    vsb: float


def series(devices, output=OUTPUT, ground=GROUND):
    """The nfets in series from the output to ground, top first, each with its upper net."""
    chain, node, used = [], output, set()
    while node != ground:
        below = [device for device in devices if "nfet" in device.model and device.name not in used
                 and node in (device.drain, device.source) and device.gate not in (node,)]
        if len(below) != 1:
            raise KitError(f"net {node} has {len(below)} nfets below it, not one series device")
        device = below[0]
        used.add(device.name)
        lower = device.source if device.drain == node else device.drain
        chain.append((device, node, lower))
        node = lower
        if len(chain) > len(devices):
            raise KitError(f"the nfets from {output} do not reach {ground}")
    return chain


def operating_points(devices, voltages, output=OUTPUT, ground=GROUND):
    """VGS, VDS and VSB of each stack device from the net voltages of a measured state."""
    points = []
    for device, upper, lower in series(devices, output, ground):
        try:
            drain, source = voltages[upper], voltages[lower]
            gate, bulk = voltages[device.gate], voltages[device.bulk]
        except KeyError as error:
            raise KitError(f"no voltage of net {error} of stack device {device.name}") from None
        points.append(Point(device.name, device.model, dict(device.sizes), upper, lower,
                            gate - source, drain - source, source - bulk))
    return points


def box_of(vds):
    """The fit box whose VDS range holds a bias, or None."""
    for box, axes in FIT.items():
        if min(axes["vds"]) <= vds <= max(axes["vds"]):
            return box
    return None


# The step

DEVICE_NAMES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_hvt")
# the stack devices are the kit's nfet_01v8, swept at their own W and L
STACK_DEVICE = "nfet_01v8"
PENDING_PREFIX = "use_case_3:physics:"
TITLE = "# Equation 1 against ngspice, and the nand4_1 stack"
GENERATED = "Generated by python -m muvec physics, which make runs, from the build of "


def report_file():
    return project.ROOT / "reports" / "physics.md"


def built_file():
    return project.BUILD / "report" / "physics.md"


def figure_name(device):
    return f"physics_{device}.png"


def measured_state(corner):
    """Net voltages of the stack state and its current into VGND, from the extracted run."""
    path = project.measure_json(corner, STACK_CELL, "extracted")
    if not path.is_file():
        raise KitError(f"{project.relative(path)} is missing; run make")
    try:
        states = json.loads(path.read_text())["states"]
        number, state = next((number, state) for number, state in enumerate(states) if state["when"] == STACK_STATE)
        voltages = state["voltages"]
        points = state["points"]
    except (json.JSONDecodeError, KeyError, TypeError, StopIteration) as error:
        raise KitError(f"{project.relative(path)} holds no {STACK_STATE} with its net voltages: {error}") from None
    if not state["solved"] or not voltages:
        raise KitError(f"{STACK_CELL} {STACK_STATE} is not solved in {project.relative(path)}")

    # I(VGND) at every converged ladder point, taken to zero gmin as the power is
    folder = project.run_folder(corner, STACK_CELL, "extracted")
    gmin, ground = [], []
    for index, point in enumerate(points):
        if point["status"] != "converged":
            continue
        values = rawfile.operating_point(folder / decks.raw_name(number, index))
        gmin.append(point["gmin"])
        ground.append(rawfile.branch_current(values, decks.source("VGND")))
    if len(gmin) < 3:
        raise KitError(f"{STACK_CELL} {STACK_STATE} has {len(gmin)} converged points, 3 needed for I(VGND)")
    slope, intercept = np.polyfit(gmin, ground, 1)
    return voltages, float(intercept)


def pending_boxes(path):
    """Every row of the pending list under the physics key, whatever follows it, with its reason."""
    from .gates import read_pending
    return {key: reason for key, reason in read_pending(path).items() if key.startswith(PENDING_PREFIX)}


def box_problems(results, listed, path):
    """Every box that misses, and every box row of the list, which an accuracy gate never has."""
    shown = project.relative(path)
    problems = []
    for (device, box), result in results.items():
        if not result["passed"]:
            row, error = result["worst"]
            problems.append(f"{device} {box}-VDS box: worst unseen error {100 * error:+.2f}% at {bias_text(row)}, "
                            f"over the 5% limit")
    for key in listed:
        problems.append(f"{shown} lists {key}, but the unseen-point limit is an accuracy "
                        f"gate and never stands on the list; remove the row")
    return problems


def unseen_axes(box):
    """Every value of each axis inside the box, fit or unseen; a point off the fit grid in one axis is unseen."""
    return {axis: tuple(sorted(set(FIT[box][axis]) | set(UNSEEN[box][axis]))) for axis in FIT[box]}


def unseen_rows(swept, box, name="device"):
    """Rows of vgs, vds, vsb and current at every grid point of the box that is not a fit point."""
    fitted = set(itertools.product(FIT[box]["vgs"], FIT[box]["vds"], FIT[box]["vsb"]))
    return [row for row in zip(*sweep.box(swept, unseen_axes(box), name)) if tuple(row[:3]) not in fitted]


def fit_device(name, corner, vt, stack_points=()):
    """Sweeps, Vth0 and the fit of each box of one device, with its unseen errors."""
    swept = sweep.sweep(name, corner)
    vth0 = sweep.threshold(name, corner)
    boxes = {}
    for box in FIT:
        vgs, vds, vsb, current = sweep.box(swept, FIT[box], name)
        params = fit(vgs, vds, vsb, current, vth0, vt)
        rows = unseen_rows(swept, box, name)
        own = [point for point in stack_points if box_of(point[1]) == box]
        rows += own
        errors = unseen_errors(params, rows, vth0, vt)
        index, value = worst(errors)
        boxes[box] = {"params": params, "rows": rows, "errors": errors, "worst": (rows[index], value),
                      "stack_points": len(own), "passed": within(errors), "fit_points": len(current),
                      "fitted": (vgs, vds, vsb, current)}
    return {"swept": swept, "vth0": vth0, "boxes": boxes}


def off_current(swept, vdd):
    """ngspice's channel current at VGS = 0, VDS = VDD and VSB = 0."""
    for vgs, vds, vsb, current in zip(swept["vgs"], swept["vds"], swept["vsb"], swept["current"]):
        if vgs == 0 and vds == vdd and vsb == 0:
            return float(current)
    raise KitError(f"the sweep holds no point at VGS = 0, VDS = {vdd:g} V, VSB = 0")


def node_junctions(points, junctions):
    """The junction current of each internal node, ibs or ibd of the device terminal on either side."""
    functions = []
    for upper, lower in zip(points, points[1:]):
        node = upper.source
        sides = []
        for point, terminal in ((upper, "source"), (lower, "drain")):
            device = junctions[point.name]
            own = point.source if terminal == "source" else point.drain
            # The netlist may name either diffusion drain; the one on the node counts.
            current = device["ibs"] if device["netlist_source"] == own else device["ibd"]
            sides.append((device["voltage"], current))
        functions.append(lambda v, sides=sides: sum(float(np.interp(v, voltage, current))
                                                    for voltage, current in sides))
        if node != lower.drain:
            raise KitError(f"stack devices {upper.name} and {lower.name} do not share net {node}")
    return functions


def run(corner="tt", pending=None):
    """Every device fitted, the stack predicted; returns the results and the gate's problems."""
    settings = project.CORNERS[corner]
    vt = thermal_voltage(settings.temperature)
    voltages, ground = measured_state(corner)
    netlist = project.netlist(STACK_CELL, "extracted")
    try:
        devices = extract.read_netlist(netlist, STACK_CELL).devices
    except extract.NetlistError as error:
        raise KitError(f"{project.relative(netlist)}: {error}") from None
    points = operating_points(devices, voltages)
    outside = [point.name for point in points if box_of(point.vds) is None or
               not (min(FIT_VGS) <= point.vgs <= max(FIT_VGS) and min(FIT_VSB) <= point.vsb <= max(FIT_VSB))]
    if outside:
        raise KitError(f"{STACK_CELL} {STACK_STATE}: devices {' '.join(outside)} sit outside both fit boxes")
    wrong = [point.name for point in points if point.model != sweep.DEVICES[STACK_DEVICE].model]
    if wrong:
        raise KitError(f"{STACK_CELL} stack devices {' '.join(wrong)} are not {STACK_DEVICE}")

    # The stack's own bias points join the unseen points of their box.
    bias = [(point.vgs, point.vds, point.vsb) for point in points]
    measured = sweep.points(STACK_DEVICE, bias, corner)
    own = list(zip(measured["vgs"], measured["vds"], measured["vsb"], measured["current"]))
    fitted = {name: fit_device(name, corner, vt, own if name == STACK_DEVICE else ()) for name in DEVICE_NAMES}
    results = {(name, box): fitted[name]["boxes"][box] for name in DEVICE_NAMES for box in FIT}
    path = Path(pending or project.PENDING)
    problems = box_problems(results, pending_boxes(path), path)

    # stack prediction, from the boxes that pass
    stack = None
    needed = {box_of(point.vds) for point in points}
    left_out = [box for box in sorted(needed) if not fitted[STACK_DEVICE]["boxes"][box]["passed"]]
    if not left_out:
        vth0 = fitted[STACK_DEVICE]["vth0"]

        def model(box):
            params = fitted[STACK_DEVICE]["boxes"][box]["params"]
            return lambda vgs, vds, vsb: float(equation1(params, vgs, vds, vsb, vth0, vt))

        junctions = sweep.junction(sweep.cell_devices(STACK_CELL, [point.name for point in points]),
                                   STACK_CELL, corner)
        by_name = {device.name: device for device in devices}
        for name, values in junctions.items():
            values["netlist_source"] = by_name[name].source
        solved = solve_stack([model(box_of(point.vds)) for point in points], settings.vdd,
                             node_junctions(points, junctions))
        single = model("high")(0.0, settings.vdd, 0.0)
        stack = {"solved": solved, "single": single, "factor": stack_factor(single, solved.ground),
                 "single_ngspice": off_current(fitted[STACK_DEVICE]["swept"], settings.vdd)}
    return {"corner": corner, "vt": vt, "points": points, "voltages": voltages, "ground": ground,
            "fitted": fitted, "stack": stack, "left_out": left_out}, problems


# Report

def volts(value):
    return f"{1000 * value:.1f} mV" if abs(value) < 1 else f"{value:.3f} V"


def amperes(value):
    return f"{value * 1e15:.4g} fA"


def bias_text(row):
    return f"VGS {volts(row[0])}, VDS {volts(row[1])}, VSB {volts(row[2])}"


def points_section(result):
    ranges = ", ".join(f"{box} from {volts(min(axes['vds']))} to {volts(max(axes['vds']))}"
                       for box, axes in FIT.items())
    lines = ["## Stack operating points", "",
             f"The extracted {STACK_CELL} in {STACK_STATE} holds its pull-down stack at these points, and the "
             f"fit boxes are declared from them before any fit runs. The top device sits at VGS near "
             f"{volts(result['points'][0].vgs)} and VDS near VDD, and the lower three at VDS of a few tens of mV. "
             f"One set of parameters cannot follow the DIBL term from a few mV to 100 mV, so the low VDS range is "
             f"split in two, and the boxes cover VDS {ranges}. Every box spans VGS from "
             f"{volts(min(FIT_VGS))} to {volts(max(FIT_VGS))} and VSB from {volts(min(FIT_VSB))} to "
             f"{volts(max(FIT_VSB))}, and every stack point lies inside one of them.", "",
             "| device | drain | source | VGS | VDS | VSB | box |", "|---|---|---|---|---|---|---|"]
    for point in result["points"]:
        lines.append(f"| {point.name} | {point.drain} | {point.source} | {volts(point.vgs)} | {volts(point.vds)} "
                     f"| {volts(point.vsb)} | {box_of(point.vds)}-VDS |")
    return lines + [""]


def fit_section(result):
    lines = ["## Fits", "",
             "Each device is swept alone at W/L as below, one instance a grid point and VSB stepped between "
             "operating points, because a `.dc` sweep adds its step and reads -0.07500000000000001 V for -75 mV. "
             "The fitted current is the channel current I_S(VDS) - I_S(0) at the same VGS and VSB, because the source "
             "carries a gate-edge junction current even with no diffusion area. Vth0 is the VGS at which the channel "
             f"current at VDS = {volts(sweep.THRESHOLD_VDS)} reaches {sweep.THRESHOLD_CURRENT * 1e9:g} nA times W/L. "
             "A, m, eta and gamma are fitted by least squares on the logarithm of the current, one set per box. "
             "The unseen points are every grid point of the box that is not a fit point, its faces included. "
             "Besides the fit values, each axis holds the midpoints of the fit intervals, values close inside both "
             "faces and more of the last intervals. The stack's own bias points join the box they fall in. Every "
             f"unseen point must lie within "
             f"{100 * LIMIT:g}% of ngspice.", "",
             "| device | W/L (um) | Vth0 | box | A | m | eta | gamma | fit points | unseen points | worst unseen error "
             "| at | result |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in DEVICE_NAMES:
        device = sweep.DEVICES[name]
        data = result["fitted"][name]
        for box, fitted in data["boxes"].items():
            params = fitted["params"]
            row, error = fitted["worst"]
            unseen = f"{len(fitted['rows'])}" + (f" ({fitted['stack_points']} of the stack)"
                                                if fitted["stack_points"] else "")
            lines.append(f"| {name} | {device.width:g}/{device.length:g} | {data['vth0']:.4f} V | {box}-VDS | "
                         f"{params.A:.4g} A | {params.m:.4f} | {params.eta:.4f} | {params.gamma:.4f} | "
                         f"{fitted['fit_points']} | {unseen} | {100 * error:+.2f}% | {bias_text(row)} | "
                         f"{'within 5%' if fitted['passed'] else 'misses 5%'} |")
    return lines + [""]


def stack_section(result):
    lines = ["## Stack prediction", ""]
    if result["stack"] is None:
        return lines + [f"The {', '.join(result['left_out'])}-VDS box of {STACK_DEVICE} misses the unseen-point "
                        f"limit, so the stack is not predicted.", ""]
    solved = result["stack"]["solved"]
    measured = [result["voltages"][point.source] for point in result["points"][:-1]]
    lines += [f"The three internal nodes are solved so that the channel current entering each node equals the "
              f"current leaving through the device below plus the node's junction current to the body. Each "
              f"device takes the fit of {STACK_DEVICE} in the box that holds its VDS, and each "
              f"node's junction current is BSIM4's ibd and ibs of the extracted devices on either side, swept with "
              f"both diffusions at the node voltage. The prediction is held against I(VGND) of the extracted run, "
              f"taken to zero gmin, and no limit applies.", "",
              "| node | extracted run | predicted | difference |", "|---|---|---|---|"]
    for point, extracted, predicted in zip(result["points"], measured, solved.voltages):
        lines.append(f"| {point.source} | {volts(extracted)} | {volts(predicted)} | "
                     f"{100 * (predicted - extracted) / extracted:+.1f}% |")
    lines += ["", "| figure | value |", "|---|---|",
              f"| stack current into VGND, predicted | {amperes(solved.ground)} |",
              f"| I(VGND) of the extracted run | {amperes(result['ground'])} |",
              f"| predicted over extracted | {solved.ground / result['ground']:.3f} |",
              f"| single off {STACK_DEVICE} at VGS = 0, VDS = VDD, VSB = 0, high-VDS fit | "
              f"{amperes(result['stack']['single'])} |",
              f"| the same from ngspice | {amperes(result['stack']['single_ngspice'])} |",
              f"| stack factor, single-off current over stack current | {result['stack']['factor']:.2f} |", ""]
    return lines


def multi_vth_section(result):
    vdd = project.CORNERS[result["corner"]].vdd
    lines = ["## Multiple threshold voltages", "",
             "The three devices side by side: the fitted parameters of each box and the off-current at VGS = 0, "
             "VDS = VDD and VSB = 0, from ngspice and from the high-VDS fit.", "",
             f"| device | Vth0 | m {'/'.join(FIT)} | eta {'/'.join(FIT)} | gamma {'/'.join(FIT)} | "
             f"off-current, ngspice | off-current, fit |",
             "|---|---|---|---|---|---|---|"]
    for name in DEVICE_NAMES:
        data = result["fitted"][name]
        params = [data["boxes"][box]["params"] for box in FIT]
        fitted = float(equation1(data["boxes"]["high"]["params"], 0.0, vdd, 0.0, data["vth0"], result["vt"]))
        lines.append(f"| {name} | {data['vth0']:.4f} V | {' / '.join(f'{one.m:.3f}' for one in params)} | "
                     f"{' / '.join(f'{one.eta:.4f}' for one in params)} | "
                     f"{' / '.join(f'{one.gamma:.4f}' for one in params)} | "
                     f"{amperes(off_current(data['swept'], vdd))} | {amperes(fitted)} |")
    lines += ["", "Figures of each fit against ngspice, the channel current over VGS at VSB = 0 for every fit VDS:", ""]
    lines += [f"![{name}]({figure_name(name)})" for name in DEVICE_NAMES]
    return lines + [""]


def body(result):
    intro = ("This report holds equation 1 of \"Leakage in Nanometer Scale CMOS Circuits\" (Section 2.2), the "
             "subthreshold current with DIBL and body effect, against ngspice for nfet_01v8, nfet_01v8_lvt and "
             f"pfet_01v8_hvt at {result['corner']}, and its prediction of the {STACK_CELL} all-off pull-down "
             "(Section 3.2). A pfet is swept with every bias mirrored, so the same form applies.")
    lines = [TITLE, "", intro, ""] + points_section(result) + fit_section(result) + stack_section(result)
    return "\n".join(lines + multi_vth_section(result))


def draw(result, folder):
    """One figure a device: each box's fit as lines against ngspice as markers."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    for name in DEVICE_NAMES:
        data = result["fitted"][name]
        figure, axes = pyplot.subplots(1, len(FIT), figsize=(15, 4))
        for axis, (box, fitted) in zip(axes, data["boxes"].items()):
            vgs, vds, vsb, current = fitted["fitted"]
            for level in FIT[box]["vds"]:
                chosen = (vds == level) & (vsb == 0)
                axis.semilogy(vgs[chosen], current[chosen], "o", markersize=4)
                line = np.linspace(min(FIT_VGS), max(FIT_VGS), 31)
                axis.semilogy(line, equation1(fitted["params"], line, level, 0.0, data["vth0"], result["vt"]), "-",
                              color=axis.lines[-1].get_color(), label=f"VDS {volts(level)}")
            axis.set_title(f"{name}, {box}-VDS box, VSB 0")
            axis.set_xlabel("VGS (V)")
            axis.set_ylabel("channel current (A)")
            axis.legend(fontsize=6)
        figure.tight_layout()
        figure.savefig(folder / figure_name(name), dpi=100, metadata={"Software": None})
        pyplot.close(figure)


def write(corner, pending=None):
    result, problems = run(corner, pending)
    folder = built_file().parent
    folder.mkdir(parents=True, exist_ok=True)
    draw(result, folder)
    text = body(result)
    title, _, rest = text.partition("\n")
    built_file().write_text(f"{title}\n\n{GENERATED}{project.commit()}.\n{rest}\n")
    (folder / "physics.json").write_text(json.dumps({"body": text}) + "\n")
    for problem in problems:
        print(f"physics: {problem}", file=sys.stderr)
    for name in DEVICE_NAMES:
        for box, fitted in result["fitted"][name]["boxes"].items():
            print(f"physics {corner}: {name} {box}-VDS box, worst unseen error {100 * fitted['worst'][1]:+.2f}% at "
                  f"{bias_text(fitted['worst'][0])}")
    if result["stack"]:
        solved = result["stack"]["solved"]
        print(f"physics {corner}: stack nodes {' '.join(volts(v) for v in solved.voltages)}, current "
              f"{amperes(solved.ground)} against I(VGND) {amperes(result['ground'])}")
    print(f"physics: wrote {project.relative(built_file())}")
    return 1 if problems else 0


def publish():
    folder = built_file().parent
    sources = [built_file()] + [folder / figure_name(name) for name in DEVICE_NAMES]
    for source in sources:
        if not source.is_file():
            raise KitError(f"{project.relative(source)} is missing; run make")
    target = report_file().parent
    target.mkdir(parents=True, exist_ok=True)
    for source in sources:
        shutil.copyfile(source, target / source.name)
    print(f"physics: wrote {project.relative(report_file())} and its {len(DEVICE_NAMES)} figures")
    return 0


def check():
    """The committed report against the build, to the report's drift limits."""
    from .report import drift, verdict, without_generator
    path = report_file()
    if not path.is_file():
        raise KitError(f"{project.relative(path)} is missing; run make report and commit it")
    rest = without_generator(path.read_text(), GENERATED)
    if rest is None:
        raise KitError(f"{project.relative(path)} does not hold the line of its generator under its title")
    built = built_file().parent / "physics.json"
    if not built.is_file():
        raise KitError(f"{project.relative(built)} is missing; run make")
    problems = drift(rest.rstrip("\n"), json.loads(built.read_text())["body"])
    problems += [f"{figure_name(name)} is missing" for name in DEVICE_NAMES
                 if not (path.parent / figure_name(name)).is_file()]
    return verdict("physics", path, problems)


def main(step, argv):
    parser = argparse.ArgumentParser(prog=f"muvec {step}")
    parser.add_argument("--corner", default="tt", choices=sorted(project.CORNERS))
    parser.add_argument("--pending", default=str(project.PENDING))
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--publish", action="store_true", help="copy the built report to reports/")
    action.add_argument("--check", action="store_true", help="compare the committed report with this build")
    args = parser.parse_args(argv)
    if args.check:
        return check()
    if args.publish:
        return publish()
    return write(args.corner, args.pending)
