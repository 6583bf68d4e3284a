import argparse
import json
import sys

from . import project

# A cell copied from the default library keeps its devices, so its states must
# measure as the original's within this share.
LIMIT = 1e-4


def measured(path):
    """State powers by when string from a measure step's file."""
    if not path.is_file():
        raise project.KitError(f"{project.relative(path)} is missing; run make for its library first")
    try:
        states = json.loads(path.read_text())["states"]
        return {state["when"]: state["power"] for state in states}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise project.KitError(f"{project.relative(path)} is not a measure step's file: {error}") from None


def compare(ours, theirs, cell):
    """Problems between a cell's states and those of its twin in the default library."""
    if set(ours) != set(theirs):
        return [f"{cell}: states {' '.join(sorted(set(ours) ^ set(theirs)))} are not in both libraries"]
    problems = []
    for when in sorted(ours):
        mine, other = ours[when], theirs[when]
        if mine is None or other is None:
            problems.append(f"{cell} {when}: not solved in both libraries")
        elif abs(mine - other) > LIMIT * abs(other):
            problems.append(f"{cell} {when}: {mine:.6e} W against {other:.6e} W in {project.DEFAULT_LIBRARY}, "
                            f"{100 * (mine - other) / other:+.4f}% against a limit of {100 * LIMIT:g}%")
    return problems


def main(step, argv):
    parser = argparse.ArgumentParser(prog=f"muvec {step}")
    parser.add_argument("--corner", default="tt", choices=sorted(project.CORNERS))
    args = parser.parse_args(argv)
    if project.LIBRARY == project.DEFAULT_LIBRARY:
        raise project.KitError(f"twins compares another library with {project.DEFAULT_LIBRARY}; set LIBRARY")

    problems = []
    cells = project.library_cells()
    for cell in cells:
        for view in project.VIEWS:
            other = project.BUILD_ROOT / project.DEFAULT_LIBRARY / "measure" / args.corner / f"{cell}.{view}.json"
            problems += [f"{view}: {problem}" for problem in
                         compare(measured(project.measure_json(args.corner, cell, view)), measured(other), cell)]
    for problem in problems:
        print(f"twins: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"twins {args.corner}: every state of {' '.join(cells)} in both views within {100 * LIMIT:g}% of "
          f"{project.DEFAULT_LIBRARY}")
    return 0
