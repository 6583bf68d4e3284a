import argparse
import itertools
import json

from . import kit, project, storage


def combinational_states(inputs):
    if not inputs:
        raise project.KitError("cell has no input pins")
    states = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        states.append({
            "vector": dict(zip(inputs, levels)),
            "when": storage.when_string(inputs, levels),
        })
    return states


def main(step, argv):
    parser = argparse.ArgumentParser(prog="muvec states")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    kit_cell = kit.usable(kit.load_cell(args.corner, args.cell), args.cell)
    stored = kit_cell.get("ff") is not None
    states = storage.stored_states(kit_cell) if stored else combinational_states(kit_cell["inputs"])
    output = project.states_json(args.cell)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps({
        "cell": args.cell,
        "name": kit_cell["name"],
        "inputs": kit_cell["inputs"],
        "ports": kit_cell["ports"],
        "stored": stored,
        "clock": storage.clock(kit_cell) if stored else None,
        "states": states,
    }, indent=1) + "\n")
    print(f"{args.cell}: {len(states)} {'stored states' if stored else 'states'}")
    return 0
