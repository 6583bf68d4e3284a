import json
import re
import sys

import numpy as np

from . import project, rawfile, simulate
from .storage import LEVEL_TOLERANCE
from .decks import DEVICE_CURRENTS, MARKER, device_vector, numbered, numbered_source, point_raw, raw_name, source, voltage

LINEAR_TOLERANCE = 0.01
# Points of states below about 20 fW lie up to 1.5% off their line whatever
# reltol is set, so the line test has a 1 fW floor.
LINEAR_FLOOR = 1e-15
GROUND_TOLERANCE = 0.01
GROUND_FLOOR = 10e-15
MINIMUM_POINTS = 3

FALLBACK = re.compile(r"transient op", re.I)
# Gmin and source stepping start from their own guesses and drop the
# nodesets, so a stored state solved that way may hold either value.
STEPPING = re.compile(r"gmin stepping|source stepping", re.I)
FAILURE = re.compile(r"fail|could not be simulated|no writable vector|error", re.I)


def split_log(text, states, ladder):
    """Log section of each (state, point), in the order ngspice ran them."""
    marker = re.compile(rf"^{MARKER} (\d+) point (\d+) gmin (\S+)\s*$", re.M)
    found = list(marker.finditer(text))
    sections = {}
    for number, match in enumerate(found):
        state, index, gmin = int(match.group(1)), int(match.group(2)), float(match.group(3))
        if state >= states or index >= len(ladder) or abs(gmin - ladder[index]) > 1e-3 * ladder[index]:
            raise project.KitError(f"log marker '{match.group(0)}' is not a state and point of the deck")
        if (state, index) in sections:
            raise project.KitError(f"log marker '{match.group(0)}' appears twice")
        end = found[number + 1].start() if number + 1 < len(found) else len(text)
        sections[(state, index)] = text[match.end():end]
    return sections


def point_status(section):
    if FALLBACK.search(section):
        return "transient fallback"
    match = FAILURE.search(section)
    if match:
        line = section[section.rfind("\n", 0, match.start()) + 1:].splitlines()[0].strip()
        return f"not converged ({line})"
    return "converged"


def split_group_log(text, groups, ladder):
    """Log section of each (group, point) of a stored-state run."""
    marker = re.compile(rf"^{MARKER} group (\d+) point (\d+) gmin (\S+)\s*$", re.M)
    found = list(marker.finditer(text))
    sections = {}
    for number, match in enumerate(found):
        group, index, gmin = int(match.group(1)), int(match.group(2)), float(match.group(3))
        if group >= groups or index >= len(ladder) or abs(gmin - ladder[index]) > 1e-3 * ladder[index]:
            raise project.KitError(f"log marker '{match.group(0)}' is not a group and point of the deck")
        if (group, index) in sections:
            raise project.KitError(f"log marker '{match.group(0)}' appears twice")
        end = found[number + 1].start() if number + 1 < len(found) else len(text)
        sections[(group, index)] = text[match.end():end]
    return sections


def stored_status(section):
    status = point_status(section)
    if status == "converged" and STEPPING.search(section):
        return "solved by stepping, which drops the nodesets"
    return status


def statuses(sections, circuit=lambda key: None, judge=point_status):
    """Status of each section; a point right after a failed one of the same circuit is not used."""
    result = {}
    previous = "converged"
    last = None
    for key, section in sections.items():
        if circuit(key) != last:
            previous, last = "converged", circuit(key)
        status = judge(section)
        result[key] = status
        if status == "converged" and previous != "converged":
            result[key] = "follows a point that did not converge"
        previous = status
    return result


def state_power(values, vdd, name=source):
    supply = -(rawfile.branch_current(values, name("VPWR"))
               + rawfile.branch_current(values, name("VPB")))
    ground = (rawfile.branch_current(values, name("VGND"))
              + rawfile.branch_current(values, name("VNB")))
    return vdd * supply, vdd * ground


def read_back(values, state, number, vdd):
    """Voltages of the output and the latch nodes, and each one off its intended rail."""
    read = {}
    wrong = []
    expected = {numbered(pin, number): (pin, level) for pin, level in state["output"].items()}
    expected.update({f"x{number}.{node}": (node, level) for node, level in state["nodes"].items()})
    for key, (name, level) in expected.items():
        read[name] = voltage(values, key)
        if abs(read[name] - vdd * level) > LEVEL_TOLERANCE * vdd:
            wrong.append(f"{name} reads {read[name]:.4g} V, intended {vdd * level:g} V")
    return read, wrong


def net_voltages(values, ports, instance, numbered=lambda port: port.lower()):
    """Voltages of the cell's ports and inner nets, named as in its subcircuit."""
    voltages = {port: voltage(values, numbered(port)) for port in ports}
    prefix = f"v({instance}."
    for name, level in values.items():
        if name.startswith(prefix) and name.endswith(")"):
            voltages[name[len(prefix):-1].removesuffix("#")] = level
    return voltages


def device_powers(values, devices, voltages, instance):
    """Power each device takes at an operating point, from its leakage currents and the voltages
    across them; every one of these paths is passive, so each term counts as a magnitude."""
    powers = {}
    for device in devices:
        try:
            drain, gate, source, bulk = (voltages[device[terminal]] for terminal in ("drain", "gate", "source", "bulk"))
        except KeyError as error:
            raise project.KitError(f"no voltage of net {error} of device {device['name']}") from None
        across = {"id": drain - source, "ibd": bulk - drain, "ibs": bulk - source, "igidl": drain - bulk,
                  "igisl": source - bulk, "isub": drain - bulk}
        total = 0.0
        for current in DEVICE_CURRENTS:
            name = f"i({device_vector(instance, device, current)})"
            if name not in values:
                raise project.KitError(f"no {current} of device {device['name']} ({name})")
            total += abs(values[name] * across[current])
        powers[device["name"]] = total
    return powers


def operating(points, values_of, setup, instance, numbered=lambda port: port.lower()):
    """Net voltages and device powers of the last converged point, the one nearest zero gmin."""
    converged = [index for index, point in enumerate(points) if point["status"] == "converged"]
    if not converged:
        return {"voltages": None, "devices": None, "voltages_gmin": None}
    values = values_of(converged[-1])
    voltages = net_voltages(values, setup["ports"], instance, numbered)
    return {"voltages": voltages, "devices": device_powers(values, setup["devices"], voltages, instance),
            "voltages_gmin": points[converged[-1]]["gmin"]}


def within(measured, reference, relative, floor):
    return abs(measured - reference) <= max(relative * abs(reference), floor)


def fit_ladder(points):
    """Zero-gmin intercept of the converged points, or the reason there is none."""
    usable = [point for point in points if point["status"] == "converged"]
    if len(usable) < MINIMUM_POINTS:
        return None, f"{len(usable)} converged ladder points, {MINIMUM_POINTS} needed"
    for point in usable:
        if point["power"] < 0:
            return None, f"negative power {point['power']:.4g} W at gmin {point['gmin']:g}"
        if not within(point["ground"], point["power"], GROUND_TOLERANCE, GROUND_FLOOR):
            return None, (f"ground side {point['ground']:.4g} W against {point['power']:.4g} W "
                          f"at gmin {point['gmin']:g}")
    gmin = np.array([point["gmin"] for point in usable])
    power = np.array([point["power"] for point in usable])
    slope, intercept = np.polyfit(gmin, power, 1)
    line = intercept + slope * gmin
    for point, fitted in zip(usable, line):
        if not within(point["power"], fitted, LINEAR_TOLERANCE, LINEAR_FLOOR):
            return None, (f"ladder not linear: {point['power']:.4g} W at gmin {point['gmin']:g}, "
                          f"line gives {fitted:.4g} W")
    if intercept <= 0:
        return None, f"negative power {intercept:.4g} W at zero gmin"
    return float(intercept), ""


def combinational_points(folder, setup, log_text, vdd, fallback):
    whens = setup["states"]
    ladder = setup["ladder"]
    status = statuses(split_log(log_text, len(whens), ladder))
    states = []
    for number, state in enumerate(whens):
        points = []
        for index, gmin in enumerate(ladder):
            point = {"gmin": gmin, "status": "transient fallback" if fallback
                     else status.get((number, index), "not reached")}
            if point["status"] == "converged":
                values = rawfile.operating_point(folder / raw_name(number, index))
                point["power"], point["ground"] = state_power(values, vdd)
            points.append(point)
        states.append({"when": state["when"], "vector": state["vector"], "points": points,
                       **operating(points, lambda index: rawfile.operating_point(folder / raw_name(number, index)),
                                   setup, "xcell")})
    return states


def stored_points(folder, setup, log_text, vdd, fallback):
    """Points of every stored state, each checked for the state it was meant to hold."""
    ladder, groups = setup["ladder"], setup["groups"]
    numbers = sorted(number for members in groups for number in members)
    if numbers != list(range(len(setup["states"]))):
        raise project.KitError(f"{folder / 'states.json'}: groups do not hold every state once")
    status = statuses(split_group_log(log_text, len(groups), ladder), circuit=lambda key: key[0],
                      judge=stored_status)
    if fallback:
        status = {key: "transient fallback" for key in status}
    states = [None] * len(setup["states"])
    for group, members in enumerate(groups):
        raws = {index: rawfile.operating_point(folder / point_raw(group, index))
                for index in range(len(ladder)) if status.get((group, index)) == "converged"}
        for number in members:
            state = setup["states"][number]
            points = []
            for index, gmin in enumerate(ladder):
                point = {"gmin": gmin, "status": status.get((group, index), "not reached")}
                if point["status"] == "converged":
                    values = raws[index]
                    point["power"], point["ground"] = state_power(
                        values, vdd, lambda port: numbered_source(port, number))
                    point["read"], point["wrong"] = read_back(values, state, number, vdd)
                points.append(point)
            states[number] = {"when": state["when"], "vector": state["vector"], "output": state["output"],
                              "points": points, **operating(points, raws.get, setup, f"x{number}",
                                                            lambda port, number=number: numbered(port, number))}
    return states


def measure(folder):
    setup_path = folder / "states.json"
    log_path = folder / simulate.LOG
    if not setup_path.is_file():
        raise project.KitError(f"{project.relative(setup_path)} is missing; run make")
    try:
        setup = json.loads(setup_path.read_text())
        ladder, vdd = setup["ladder"], setup["vdd"]
        for state in setup["states"]:
            state["when"], state["vector"]
            if setup.get("stored"):
                state["output"], state["nodes"]
        if setup.get("stored") and not isinstance(setup.get("groups"), list):
            raise KeyError("groups")
        if not isinstance(setup["ports"], list) or not isinstance(setup["devices"], list):
            raise KeyError("ports or devices")
        project.check_ladder(ladder)
    except (json.JSONDecodeError, KeyError, TypeError, project.KitError) as error:
        raise project.KitError(f"{setup_path} is not a deck's state list: {error}")
    log_text = simulate.read_log(folder)
    fallback = FALLBACK.search(log_text) is not None
    if setup.get("stored"):
        states = stored_points(folder, setup, log_text, vdd, fallback)
    else:
        states = combinational_points(folder, setup, log_text, vdd, fallback)

    for state in states:
        wrong = [f"{problem} at gmin {point['gmin']:g}" for point in state["points"]
                 for problem in point.get("wrong", [])]
        if fallback:
            value, reason = None, "log shows the transient operating-point fallback"
        elif wrong:
            value, reason = None, f"does not hold its state: {wrong[0]}"
        else:
            value, reason = fit_ladder(state["points"])
        state["solved"] = value is not None
        state["power"] = value
        state["reason"] = reason
        if value is not None:
            ground = [point["ground"] for point in state["points"] if point["status"] == "converged"]
            gmin = [point["gmin"] for point in state["points"] if point["status"] == "converged"]
            state["ground"] = float(np.polyfit(gmin, ground, 1)[1])
        else:
            state["ground"] = None

    return {
        "cell": setup["cell"], "view": setup["view"], "corner": setup["corner"], "vdd": vdd,
        "log": project.relative(log_path),
        "ladder": ladder, "states": states,
    }


def main(step, argv):
    args = project.view_arguments(step, argv)

    result = measure(project.run_folder(args.corner, args.cell, args.view))
    output = project.measure_json(args.corner, args.cell, args.view)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(result, indent=1) + "\n")

    failed = [state for state in result["states"] if not state["solved"]]
    for state in failed:
        print(f"{args.cell} {args.view} state {state['when']} failed: {state['reason']} (log {result['log']})",
              file=sys.stderr)
    print(f"{args.cell} {args.view}: {len(result['states']) - len(failed)} of {len(result['states'])} states solved")
    return 0
