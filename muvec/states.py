import argparse
import itertools
import json

from . import kit, project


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


def main(step, argv):
    parser = argparse.ArgumentParser(prog="muvec states")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    kit_cell = kit.usable(kit.load_cell(args.corner, args.cell), args.cell)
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
