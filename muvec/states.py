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


def state_list(cell, kit_cell):
    """The states step's file of a cell: every input vector, and for a flip-flop every stored state."""
    stored = kit_cell.get("ff") is not None
    return {
        "cell": cell,
        "name": kit_cell["name"],
        "inputs": kit_cell["inputs"],
        "ports": kit_cell["ports"],
        "stored": stored,
        "clock": storage.clock(kit_cell) if stored else None,
        "entry": {key: kit_cell[key] for key in ("name", "inputs", "pins", "ff")} if stored else None,
        "states": storage.stored_states(kit_cell) if stored else combinational_states(kit_cell["inputs"]),
    }


def main(step, argv):
    parser = argparse.ArgumentParser(prog="muvec states")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    # every corner shares the tt state list
    kit_cell = kit.usable(kit.load_cell(project.LAYOUT_CORNER, args.cell), args.cell)
    states = state_list(args.cell, kit_cell)
    output = project.states_json(args.cell)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(states, indent=1) + "\n")
    print(f"{args.cell}: {len(states['states'])} {'stored states' if states['stored'] else 'states'}")
    return 0
