import argparse
import csv
import json
import re
import sys
from pathlib import Path

from . import kit, liberty, project
from .compare import KIT_LIMIT_PCT, load_json, median

CLASS_LIMIT_PCT = 20.0
SPREAD_LIMIT_PCT = 10.0
PRESENT = re.compile(r"^([^:\s]+):liberty:(\S+)/(\S+)/present$")
KIT_FIGURE = re.compile(r"kit median error (\d+(?:\.\d+)?)%")
# keys of accuracy gates, which may never stand on the list
ACCURACY = re.compile(r"direct|median|unseen|:reference|:arcs(?!:run$)", re.I)


def class_limit(spreads):
    """Kit-median limit for the leakage class and its written reason."""
    if not spreads:
        return KIT_LIMIT_PCT, "extraction-versus-plain spread not measured, so the 10% figure applies"
    spread = median(spreads)
    if spread > SPREAD_LIMIT_PCT:
        return CLASS_LIMIT_PCT, (
            f"extraction-versus-plain spread measured at {spread:.1f}% (median over {len(spreads)} states), "
            f"above 10%, so the leakage class takes the 20% figure")
    return KIT_LIMIT_PCT, (
        f"extraction-versus-plain spread measured at {spread:.1f}% (median over {len(spreads)} states), "
        f"not above 10%, so the 10% figure applies")


def class_figure(corner, spreads):
    """The class figure of the library under check: the default library measures
    it for the kit and corner, and every other library takes it from there, so
    that identical devices are held to one figure."""
    if project.LIBRARY == project.DEFAULT_LIBRARY:
        return class_limit(spreads)
    path = project.BUILD_ROOT / project.DEFAULT_LIBRARY / "check" / corner / "library.json"
    if not path.is_file():
        raise project.KitError(f"{project.relative(path)} is missing; the class figure is measured on the default "
                               f"library, so run make for {project.DEFAULT_LIBRARY} first")
    data = load_json(path, "library")
    try:
        limit, reason = float(data["kit_limit_pct"]), str(data["limit_reason"])
    except (KeyError, TypeError, ValueError):
        raise project.KitError(f"{project.relative(path)} has no class figure and reason") from None
    return limit, (f"class figure of the kit at {corner}, measured on the default library "
                   f"{project.DEFAULT_LIBRARY}: {reason}")


def read_direct(path):
    if not path.is_file():
        raise project.KitError(f"{path} is missing; the direct run has not been made")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise project.KitError(f"{path} holds no state")
    worst = 0.0
    worst_error = 0.0
    worst_limit = None
    failed = []
    for row in rows:
        try:
            error = abs(float(row["error_W"]))
            limit = float(row["limit_W"])
            result = row["result"].strip().lower()
        except (KeyError, ValueError, AttributeError) as error_text:
            raise project.KitError(f"{path}: unreadable row {row}: {error_text}")
        if result not in ("pass", "fail"):
            raise project.KitError(f"{path}: result '{row['result']}' is neither pass nor fail")
        if not limit > 0:
            raise project.KitError(f"{path}: state {row['when']} has limit {limit:g} W, not a positive one")
        if result == "fail" or error > limit:
            failed.append(row["when"])
        if worst_limit is None or error / limit >= worst:
            worst, worst_error, worst_limit = error / limit, error, limit
    return {"worst_ratio": worst, "worst_error_W": worst_error, "worst_limit_W": worst_limit, "failed": failed}


def unsolved_states(path):
    """The when strings of an .unsolved note, one state a line after its first."""
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    states = [line.split(":", 1)[0].strip() for line in lines[1:] if ":" in line]
    if not states or len(states) != len(lines) - 1:
        raise project.KitError(f"{path} names no unsolved state on each line after its first")
    return states


def read_unsettled(path):
    """The capacitance windows that had not settled, from the capacitance step's file."""
    if not path.is_file():
        raise project.KitError(f"{path} is missing; make builds it for every listed cell before the library")
    data = load_json(path, "capacitance")
    unsettled = data.get("unsettled") if isinstance(data, dict) else None
    if not isinstance(unsettled, list) or not all(isinstance(line, str) for line in unsettled):
        raise project.KitError(f"{path} has no list of unsettled windows")
    return unsettled


def checked(folder, cell, suffix):
    path = folder / f"{cell}.{suffix}"
    if not path.is_file():
        raise project.KitError(f"{path} is missing; make builds it for every listed cell before the library")
    return path


def decide(corner, cells, refused=None):
    refused = refused or {}
    folder = project.check_folder(corner)
    records = {}
    spreads = []
    for cell in cells:
        record = {}
        if cell in refused:
            record["refused"] = refused[cell]
        elif project.unsolved_file(corner, cell).is_file():
            note = project.unsolved_file(corner, cell)
            record["unsolved"] = note.read_text().strip()
            record["unsolved_states"] = unsolved_states(note)
        else:
            summary = load_json(checked(folder, cell, "kit.json"), "compare")
            record["kit_median_pct"] = summary["median_error_pct"]
            record["spread_pct"] = summary["median_spread_pct"]
            spreads += summary["spreads_pct"]
            record.update(read_direct(checked(folder, cell, "direct.csv")))
            record["unsettled"] = read_unsettled(project.measure_json(corner, cell, "capacitance"))
        records[cell] = record

    limit, reason = class_figure(corner, spreads)
    for record in records.values():
        misses = []
        if "refused" in record:
            misses.append(f"refused by the kit step: {record['refused']}")
        elif "unsolved" in record:
            misses.append(f"states not solved: {' '.join(record['unsolved_states'])}")
        else:
            if record["failed"]:
                misses.append(f"direct run misses in {' '.join(record['failed'])}")
            if record["kit_median_pct"] is None:
                record["no_shipped_value"] = True
            elif record["kit_median_pct"] > limit:
                misses.append(f"kit median error {record['kit_median_pct']:.1f}% over the {limit:g}% figure")
            if record["unsettled"]:
                misses.append(f"pin capacitance not settled: {'; '.join(record['unsettled'])}")
        record["misses"] = misses
        record["merged"] = not misses
    return {"corner": corner, "kit_limit_pct": limit, "limit_reason": reason, "cells": records}


def library(corner):
    data = kit.load(corner)
    cells = data["listed"]
    refused = {cell: entry["refused"] for cell, entry in data["cells"].items() if entry["refused"] is not None}
    result = decide(corner, cells, refused)
    merged = [project.cell_liberty(corner, cell) for cell, record in result["cells"].items() if record["merged"]]
    output = project.library_file(corner)
    output.parent.mkdir(parents=True, exist_ok=True)
    liberty.merge(corner, merged, output)

    folder = project.check_folder(corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "library.json").write_text(json.dumps(result, indent=1) + "\n")
    for cell, record in result["cells"].items():
        state = "merged" if record["merged"] else "left out (" + "; ".join(record["misses"]) + ")"
        print(f"{cell}: {state}")
    print(f"{project.relative(output)}: {len(merged)} of {len(cells)} cells")
    return 0


def read_pending(path):
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise project.KitError(f"{path}:{number}: row has no reason")
        if parts[0] in rows:
            raise project.KitError(f"{path}:{number}: {parts[0]} stands twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def row_problem(record, reason):
    """What the row of a cell left out fails to say of its actual miss, or None."""
    if "refused" in record:
        if record["refused"] not in reason:
            return f"refused by the kit step, and the row does not give its reason '{record['refused']}'"
        return None
    if "unsolved" in record:
        words = set(re.split(r"[\s,;]+", reason))
        missing = [when for when in record["unsolved_states"] if when not in words]
        if "unsolved" not in reason.lower() or missing:
            return (f"states {' '.join(record['unsolved_states'])} are unsolved, and the row does not say "
                    f"'unsolved' with each of them")
        return None
    if record.get("unsettled") and "not settled" not in reason:
        return "pin capacitance has windows that have not settled, and the row does not say 'not settled'"
    if record.get("kit_median_pct") is None:
        return None
    figure = KIT_FIGURE.search(reason)
    measured = f"{record['kit_median_pct']:.1f}"
    if not figure:
        return f"row gives no 'kit median error N%' figure (measured {measured}%)"
    if figure.group(1) != measured:
        return f"row gives kit median error {figure.group(1)}%, measured {measured}%"
    return None


def present_key(cell, corner):
    return f"{project.config_name()}:liberty:{project.full_name(cell)}/{corner}/present"


def check_pending(result, rows, path=None):
    """Problems between the library decision and the pending rows."""
    shown = project.relative(path or project.PENDING)
    problems = []
    corner = result["corner"]
    listed = {}
    for key, reason in rows.items():
        match = PRESENT.match(key)
        if match:
            if match.group(1) == project.config_name() and match.group(3) == corner:
                listed[project.short_name(match.group(2))] = reason
        elif ACCURACY.search(key):
            problems.append(f"{shown}: row {key} is an accuracy gate, which may never stand on the list")

    for cell, record in result["cells"].items():
        key = present_key(cell, corner)
        if record.get("failed"):
            problems.append(f"{cell}: direct run misses in {' '.join(record['failed'])} "
                            f"({project.relative(project.check_folder(corner) / (cell + '.direct.csv'))}); "
                            f"an accuracy gate cannot stand in {shown}")
        if record["merged"]:
            if cell in listed:
                problems.append(f"{cell}: passes every gate but stands in {shown} as {key}; remove that row")
            continue
        if cell not in listed:
            problems.append(f"{cell}: left out ({'; '.join(record['misses'])}), but {shown} has no row {key}")
            continue
        problem = row_problem(record, listed[cell])
        if problem:
            problems.append(f"{cell}: row {key} of {shown}: {problem}")
    for cell in listed:
        if cell not in result["cells"]:
            problems.append(f"{cell}: {shown} has row {present_key(cell, corner)}, but {project.full_name(cell)} "
                            f"is not in [library] cells of {project.relative(project.SIGNOFF_CONFIG)}; "
                            f"remove the row or add the cell")
    return problems


def pending(corner, path):
    result = load_json(project.check_folder(corner) / "library.json", "library")
    if list(result["cells"]) != project.library_cells():
        raise project.KitError(f"library.json was made for the cells {' '.join(result['cells'])}, not for "
                               f"[library] cells of {project.relative(project.SIGNOFF_CONFIG)}; run make")
    if not path.is_file():
        raise project.KitError(f"{project.relative(path)} is missing")
    problems = check_pending(result, read_pending(path), path)
    for problem in problems:
        print(f"pending: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"pending: the listed cells are the {sum(not r['merged'] for r in result['cells'].values())} "
          f"cells left out at {corner}")
    return 0


def main(step, argv):
    parser = argparse.ArgumentParser(prog=f"muvec {step}")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--pending", default=str(project.PENDING))
    args = parser.parse_args(argv)
    if step == "library":
        return library(args.corner)
    return pending(args.corner, Path(args.pending))
