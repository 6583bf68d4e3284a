import argparse
import itertools
import json

from . import project


def when_string(inputs, levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(inputs, levels))


def combinational_states(inputs):
    if not inputs:
        raise project.KitError("cell has no input pins")
    states = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        states.append({
            "vector": dict(zip(inputs, levels)),
            "when": when_string(inputs, levels),
        })
    return states


def load_kit_cell(corner, cell):
    path = project.kit_json(corner)
    if not path.is_file():
        raise project.KitError(f"{path} is missing; run the kit step first")
    try:
        kit = json.loads(path.read_text())
        return kit["cells"][cell]
    except (json.JSONDecodeError, KeyError) as error:
        raise project.KitError(f"{path} has no usable entry for {cell}: {error}")


def main(step, argv):
    parser = argparse.ArgumentParser(prog="muvec states")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    kit_cell = load_kit_cell(args.corner, args.cell)
    if kit_cell.get("ff"):
        raise project.KitError(f"{args.cell} stores state; stored states are not built yet")
    states = combinational_states(kit_cell["inputs"])

    output = project.states_json(args.cell)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps({
        "cell": args.cell,
        "name": kit_cell["name"],
        "inputs": kit_cell["inputs"],
        "ports": kit_cell["ports"],
        "states": states,
    }, indent=1) + "\n")
    print(f"{args.cell}: {len(states)} states")
    return 0
