import argparse
import csv
import json
import math

import numpy as np

from . import kit, project
from . import compare
from .gates import CLASS_LIMIT_PCT, KIT_LIMIT_PCT, class_figure

COLUMNS = ("when", "extracted_W", "plain_W", "kit_W", "error_pct", "spread_pct")
NUMERIC = COLUMNS[1:]
STEPS = (1, 2, 5)


def command(corner):
    return f"python -m muvec histogram --corner {corner}"


def table_file(corner):
    return project.check_folder(corner) / "kit.csv"


def figure_file(corner):
    return project.check_folder(corner) / "kit_errors.png"


def summary_file(corner):
    return project.check_folder(corner) / "kit_errors.json"


# per-cell table

def read_table(path):
    """Rows of a CELL.kit.csv as written by the compare step, numbers as floats or None."""
    if not path.is_file():
        raise project.KitError(f"{path} is missing; run make")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        try:
            header = next(reader)
        except StopIteration:
            raise project.KitError(f"{path} is empty") from None
        lines = list(reader)
    if tuple(header) != COLUMNS:
        raise project.KitError(f"{path} has the columns {','.join(header)}, not {','.join(COLUMNS)}")
    if not lines:
        raise project.KitError(f"{path} holds no state")

    rows = []
    seen = set()
    for number, line in enumerate(lines, 2):
        if len(line) != len(COLUMNS):
            raise project.KitError(f"{path}:{number}: {len(line)} fields, not {len(COLUMNS)}")
        text = dict(zip(COLUMNS, line))
        if not text["when"].strip() or text["when"] in seen:
            raise project.KitError(f"{path}:{number}: state '{text['when']}' is empty or given twice")
        seen.add(text["when"])
        row = {"when": text["when"]}
        for column in NUMERIC:
            row[column] = number_or_none(text[column], path, number, column)

        # the compare step leaves a figure blank exactly when one of its inputs is blank
        if (row["error_pct"] is None) != (row["extracted_W"] is None or row["kit_W"] is None):
            raise project.KitError(f"{path}:{number}: error_pct does not match extracted_W and kit_W")
        if (row["spread_pct"] is None) != (row["extracted_W"] is None or row["plain_W"] is None):
            raise project.KitError(f"{path}:{number}: spread_pct does not match extracted_W and plain_W")
        rows.append((row, text))
    return rows


def number_or_none(text, path, number, column):
    if not text.strip():
        return None
    try:
        value = float(text)
    except ValueError:
        raise project.KitError(f"{path}:{number}: {column} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise project.KitError(f"{path}:{number}: {column} is {text}")
    return value


def cell_figures(cell, rows):
    figures = compare.summary(cell, rows)
    spreads = figures.pop("spreads_pct")
    del figures["cell"]
    figures["worst_spread_pct"] = max(spreads) if spreads else None
    return figures


# bins

def decade(value):
    exponent = math.floor(math.log10(value))
    while float(f"1e{exponent}") > value:
        exponent -= 1
    while float(f"1e{exponent + 1}") <= value:
        exponent += 1
    return exponent


def step_up(value):
    """The least 1-2-5 value at or above value."""
    exponent = decade(value)
    higher = [float(f"{step}e{exponent}") for step in STEPS] + [float(f"1e{exponent + 1}")]
    return min(edge for edge in higher if edge >= value)


def step_down(edge):
    """The 1-2-5 value below a 1-2-5 edge."""
    exponent = decade(edge)
    lower = [float(f"{step}e{exponent}") for step in STEPS] + [float(f"5e{exponent - 1}")]
    return max(value for value in lower if value < edge)


def step_next(edge):
    """The 1-2-5 value above a 1-2-5 edge."""
    exponent = decade(edge)
    higher = [float(f"{step}e{exponent}") for step in STEPS] + [float(f"1e{exponent + 1}")]
    return min(value for value in higher if value > edge)


def ladder(lower, upper):
    """The 1-2-5 values from the edge lower up to the first at or above upper."""
    edges = [lower]
    while edges[-1] < upper:
        edges.append(step_next(edges[-1]))
    return edges


def bins(errors):
    """1-2-5 edges over the errors, and the count of each bin."""
    if len(errors) == 0:
        raise project.KitError("no state has an error to count")
    errors = np.asarray(errors, dtype=float)
    if np.any(errors < 0) or not np.all(np.isfinite(errors)):
        raise project.KitError("the errors counted must be finite and not negative")
    positive = errors[errors > 0]
    first = step_up(float(positive.min())) if positive.size else 1.0
    edges = [step_down(first)] + ladder(first, float(errors.max()))

    # A bin holds the errors above its lower edge and up to its upper edge, so an
    # error equal to a limit is counted with those that pass it, as the gates do.
    # The first bin also takes an error of zero.
    places = np.searchsorted(np.asarray(edges[1:]), errors, side="left")
    counts = np.bincount(places, minlength=len(edges) - 1)
    held = int(counts[:len(edges) - 1].sum())
    if held != len(errors):
        raise project.KitError(f"the bins hold {held} of {len(errors)} errors")
    return edges, [int(count) for count in counts]


# figure

def draw(path, edges, counts, limit, reason, corner, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FixedLocator, MaxNLocator, NullLocator

    figure, axes = plt.subplots(figsize=(7.0, 4.0), dpi=100)
    if counts:
        axes.stairs(counts, edges, fill=True, color="#8fa8c8", edgecolor="#2d4a6e")
        axes.stairs(counts, edges, color="#2d4a6e")
    else:
        axes.text(0.5, 0.5, "no state has a shipped value", transform=axes.transAxes, ha="center", va="center",
                  color="#2d4a6e", bbox={"facecolor": "white", "edgecolor": "#2d4a6e"}, zorder=3)
    axes.set_xscale("log")

    # the axis reaches past the limit lines when every error lies below them
    lines = [KIT_LIMIT_PCT] + ([CLASS_LIMIT_PCT] if limit == CLASS_LIMIT_PCT else [])
    lowest, highest = step_down(KIT_LIMIT_PCT), step_next(max(lines))
    if edges:
        lowest, highest = min(edges[0], lowest), max(edges[-1], highest)
    ticks = ladder(lowest, highest)
    axes.set_xlim(ticks[0], ticks[-1])
    axes.xaxis.set_major_locator(FixedLocator(ticks))
    axes.xaxis.set_minor_locator(NullLocator())
    axes.set_xticklabels([f"{tick:g}" for tick in ticks])
    axes.set_ylim(0, max(counts) * 1.15 + 0.5 if counts else 1)
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel(f"absolute error of a state against the shipped {corner} table (%)")
    axes.set_ylabel("states")

    top = axes.get_ylim()[1]
    axes.axvline(KIT_LIMIT_PCT, color="#b03020", linestyle="--", label=f"{KIT_LIMIT_PCT:g}% kit median limit")
    axes.text(KIT_LIMIT_PCT, top * 0.97, f" {KIT_LIMIT_PCT:g}%", color="#b03020", va="top", fontsize=8)
    if limit == CLASS_LIMIT_PCT:
        axes.axvline(CLASS_LIMIT_PCT, color="#d08000", linestyle=":", linewidth=2,
                     label=f"{CLASS_LIMIT_PCT:g}% class figure, which applies")
        axes.text(CLASS_LIMIT_PCT, top * 0.90, f" {CLASS_LIMIT_PCT:g}%", color="#d08000", va="top", fontsize=8)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(caption, fontsize=9)
    figure.tight_layout()

    # Agg writes the matplotlib version as Software unless told not to
    figure.savefig(path, format="png", metadata={
        "Software": None,
        "Title": "Per-state leakage error against the shipped table",
        "Description": reason,
    })
    plt.close(figure)


# step

def run(corner, cells, refused, commit):
    folder = project.check_folder(corner)
    tables = {}
    without = {}
    for cell in cells:
        if cell in refused:
            without[cell] = f"refused by the kit step: {refused[cell]}"
            continue
        rows = read_table(folder / f"{cell}.kit.csv")

        # the liberty step writes no cell file when an extracted state failed
        unsolved = [row["when"] for row, _ in rows if row["extracted_W"] is None]
        if unsolved:
            without[cell] = f"unsolved: {' '.join(unsolved)}"
            continue
        tables[cell] = rows
    if not tables:
        raise project.KitError("no listed cell has a kit comparison")

    figures = {cell: cell_figures(cell, [row for row, _ in rows]) for cell, rows in tables.items()}
    errors = [abs(row["error_pct"]) for rows in tables.values() for row, _ in rows if row["error_pct"] is not None]
    spreads = [abs(row["spread_pct"]) for rows in tables.values() for row, _ in rows
               if row["spread_pct"] is not None]
    limit, reason = class_figure(corner, spreads)

    # A draft library may give no state a value; its table and an empty figure
    # are still written, so that the report can say so.
    edges, counts = bins(errors) if errors else ([], [])

    with open(table_file(corner), "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("cell",) + COLUMNS)
        for cell, rows in tables.items():
            for _, text in rows:
                writer.writerow([cell] + [text[column] for column in COLUMNS])

    made = f"Drawn by {command(corner)} from the build of {commit}"
    counted = [cell for cell, figure in figures.items() if figure["compared"]]
    if errors:
        caption = (f"Per-state leakage error against the shipped {corner} table, {len(errors)} states of "
                   f"{len(counted)} cells")
    else:
        named = f"{len(tables)} cell" if len(tables) == 1 else f"{len(tables)} cells"
        caption = (f"Per-state leakage error against the shipped {corner} table: no state of the {named} has a "
                   "shipped value")
    draw(figure_file(corner), edges, counts, limit, f"{made}. The {reason}.", corner, caption)

    summary = {
        "corner": corner,
        "command": command(corner),
        "made": made,
        "cells": figures,
        "without": without,
        "states": len(errors),
        "kit_limit_pct": limit,
        "limit_reason": reason,
        "edges_pct": edges,
        "counts": counts,
    }
    summary_file(corner).write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def main(step, argv):
    parser = argparse.ArgumentParser(prog=f"muvec {step}")
    parser.add_argument("--corner", default="tt", choices=sorted(project.CORNERS))
    args = parser.parse_args(argv)

    data = kit.load(args.corner)
    refused = {cell: entry["refused"] for cell, entry in data["cells"].items() if entry["refused"] is not None}
    project.check_folder(args.corner).mkdir(parents=True, exist_ok=True)
    summary = run(args.corner, data["listed"], refused, project.commit())
    for cell, reason in summary["without"].items():
        print(f"{cell}: no kit comparison ({reason})")
    if not summary["states"]:
        print(f"histogram: no state of {len(summary['cells'])} cells has a shipped value")
        return 0
    bars = " ".join(f"{count}" for count in summary["counts"])
    counted = sum(1 for figures in summary["cells"].values() if figures["compared"])
    print(f"histogram: {summary['states']} states of {counted} cells, "
          f"edges {' '.join(f'{edge:g}' for edge in summary['edges_pct'])}%, counts {bars}")
    return 0
