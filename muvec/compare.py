import argparse
import csv
import json
import re

import numpy as np

from . import kit, project, storage

PIN = re.compile(r"^(!?)([A-Za-z_][A-Za-z0-9_]*)$")
# kit median limit; a state further than it from its shipped value is named
KIT_LIMIT_PCT = 10.0


def minterm(when, inputs):
    """A full product term such as 'A&!B' as a tuple of levels in input order."""
    levels = {}
    for literal in when.replace(" ", "").split("&"):
        match = PIN.match(literal)
        if not match or match.group(2) not in inputs or match.group(2) in levels:
            raise project.KitError(f"'{when}' is not a minterm over {' '.join(inputs)}")
        levels[match.group(2)] = 0 if match.group(1) else 1
    if len(levels) != len(inputs):
        raise project.KitError(f"'{when}' leaves out {' '.join(sorted(set(inputs) - set(levels)))}")
    return tuple(levels[pin] for pin in inputs)


def median(values):
    if len(values) == 0:
        raise ValueError("median of no values")
    return float(np.median(np.asarray(values, dtype=float)))


def relative_error(value, reference):
    return 100.0 * (value - reference) / reference


def load_json(path, what):
    if not path.is_file():
        raise project.KitError(f"{path} is missing; run make")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise project.KitError(f"{path} is not valid JSON: {error}")


def compare(kit_cell, extracted, plain):
    inputs = storage.state_pins(kit_cell)
    shipped = {}
    for state in kit_cell["leakage"]:
        shipped[minterm(state["when"], inputs)] = state["power"]
    plain_power = {minterm(state["when"], inputs): state["power"]
                   for state in plain["states"] if state["solved"]}

    rows = []
    for state in extracted["states"]:
        key = minterm(state["when"], inputs)
        kit = shipped.get(key)
        other = plain_power.get(key)
        value = state["power"] if state["solved"] else None
        rows.append({
            "when": state["when"],
            "extracted_W": value,
            "plain_W": other,
            "kit_W": kit,
            "error_pct": None if kit is None or value is None else relative_error(value, kit),
            "spread_pct": None if other is None or value is None else relative_error(value, other),
        })
    return rows


def summary(cell, rows):
    errors = [abs(row["error_pct"]) for row in rows if row["error_pct"] is not None]
    spreads = [abs(row["spread_pct"]) for row in rows if row["spread_pct"] is not None]
    # A draft library's cell with no leakage values is held to the direct run alone.
    return {
        "cell": cell,
        "states": len(rows),
        "compared": len(errors),
        "median_error_pct": median(errors) if errors else None,
        "worst_error_pct": max(errors) if errors else None,
        "spread_states": len(spreads),
        "median_spread_pct": median(spreads) if spreads else None,
        "spreads_pct": spreads,
    }


def flagged(rows):
    """The states further than the kit median limit from their shipped values."""
    return [row["when"] for row in rows if row["error_pct"] is not None and abs(row["error_pct"]) > KIT_LIMIT_PCT]


def main(step, argv):
    parser = argparse.ArgumentParser(prog="muvec compare")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    kit_cell = kit.usable(kit.load_cell(args.corner, args.cell), args.cell)
    extracted = load_json(project.measure_json(args.corner, args.cell, "extracted"), "measure")
    plain = load_json(project.measure_json(args.corner, args.cell, "plain"), "measure")
    rows = compare(kit_cell, extracted, plain)
    result = summary(args.cell, rows)
    result["flagged"] = flagged(rows)

    folder = project.check_folder(args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{args.cell}.kit.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: "" if value is None else (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    (folder / f"{args.cell}.kit.json").write_text(json.dumps(result, indent=1) + "\n")
    spread = "not measured" if result["median_spread_pct"] is None else f"{result['median_spread_pct']:.1f}%"
    error = "no shipped value in any state" if result["median_error_pct"] is None else \
        f"kit median error {result['median_error_pct']:.1f}% over {result['compared']} states"
    print(f"{args.cell}: {error}, extraction-versus-plain spread {spread}")
    for row in rows:
        if row["when"] in result["flagged"]:
            print(f"{args.cell} {row['when']}: {row['error_pct']:+.1f}% against the shipped value, "
                  f"beyond {KIT_LIMIT_PCT:g}%")
    return 0
