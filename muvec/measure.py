import json
import re
import sys

import numpy as np

from . import project, rawfile
from .decks import MARKER, raw_name, source

LINEAR_TOLERANCE = 0.01
# Points of states below about 20 fW lie up to 1.5% off their line whatever
# reltol is set, so the line test has a 1 fW floor.
LINEAR_FLOOR = 1e-15
GROUND_TOLERANCE = 0.01
GROUND_FLOOR = 10e-15
MINIMUM_POINTS = 3

FALLBACK = re.compile(r"transient op", re.I)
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


def statuses(sections):
    """Status of each section; a point right after a failed one is not used."""
    result = {}
    previous = "converged"
    for key, section in sections.items():
        status = point_status(section)
        result[key] = status
        if status == "converged" and previous != "converged":
            result[key] = "follows a point that did not converge"
        previous = status
    return result


def state_power(values, vdd):
    supply = -(rawfile.branch_current(values, source("VPWR"))
               + rawfile.branch_current(values, source("VPB")))
    ground = (rawfile.branch_current(values, source("VGND"))
              + rawfile.branch_current(values, source("VNB")))
    return vdd * supply, vdd * ground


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


def measure(folder):
    setup_path = folder / "states.json"
    log_path = folder / "ngspice.log"
    for path in (setup_path, log_path):
        if not path.is_file():
            raise project.KitError(f"{path} is missing; run the decks and simulate steps first")
    try:
        setup = json.loads(setup_path.read_text())
        ladder, vdd = setup["ladder"], setup["vdd"]
        whens = [(state["when"], state["vector"]) for state in setup["states"]]
        project.check_ladder(ladder)
    except (json.JSONDecodeError, KeyError, TypeError, project.KitError) as error:
        raise project.KitError(f"{setup_path} is not a deck's state list: {error}")
    log_text = log_path.read_text(errors="replace")
    sections = split_log(log_text, len(whens), ladder)
    status = statuses(sections)
    fallback = FALLBACK.search(log_text) is not None

    states = []
    for number, (when, vector) in enumerate(whens):
        points = []
        for index, gmin in enumerate(ladder):
            point = {"gmin": gmin, "status": status.get((number, index), "not reached")}
            if fallback:
                point["status"] = "transient fallback"
            if point["status"] == "converged":
                values = rawfile.operating_point(folder / raw_name(number, index))
                point["power"], point["ground"] = state_power(values, vdd)
            points.append(point)
        states.append({"when": when, "vector": vector, "points": points})

    for state in states:
        if fallback:
            value, reason = None, "log shows the transient operating-point fallback"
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
        "log": str(log_path.relative_to(project.ROOT)) if log_path.is_relative_to(project.ROOT) else str(log_path),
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
