import argparse
import json
from string import Template

from . import project

# gmin ladder, siemens
# Above 1e-16 gmin moves the stack nodes and the current bends; at 1e-19 the
# smallest nand4_1 states read about 4% low, so the ladder stays in between.
LADDER = (1e-16, 5e-17, 2e-17, 1e-17, 5e-18, 2e-18, 1e-18)
ITERATIONS = 200
MARKER = "muvec point"


def node(port, index):
    return f"{port.lower()}_{index}"


def source(port, index):
    return f"v{port.lower()}_{index}"


def instance_lines(states, ports, inputs, cell_name, vdd):
    supply_levels = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    lines = []
    for index, state in enumerate(states):
        lines.append(f"* state {index}: {state['when']}")
        nodes = " ".join(node(port, index) for port in ports)
        lines.append(f"xstate_{index} {nodes} {cell_name}")
        for port in ports:
            if port in supply_levels:
                level = supply_levels[port]
            elif port in inputs:
                level = vdd if state["vector"][port] else 0.0
            else:
                continue
            lines.append(f"{source(port, index)} {node(port, index)} 0 {level:g}")
    return lines


def ladder_lines(ladder):
    lines = []
    for index, gmin in enumerate(ladder):
        lines += [
            f"option gmin={gmin:g}",
            f"echo {MARKER} {index} gmin {gmin:g}",
            "op",
            f"write point_{index}.raw all",
        ]
    return lines


def write_deck(corner, cell, view, ladder=LADDER):
    states_path = project.states_json(cell)
    if not states_path.is_file():
        raise project.KitError(f"{states_path} is missing; run the states step first")
    netlist = project.netlist(cell, view)
    if not netlist.is_file():
        raise project.KitError(f"{netlist} is missing; run the {view} step first")
    states = json.loads(states_path.read_text())
    settings = project.CORNERS[corner]
    missing = [port for port in project.SUPPLIES if port not in states["ports"]]
    if missing:
        raise project.KitError(f"{cell} has no port {' '.join(missing)}")

    template = Template((project.TEMPLATES / "leakage.sp").read_text())
    deck = template.substitute(
        cell=states["name"],
        view=view,
        corner=corner,
        models="\n".join(project.model_lines(corner)),
        netlist=netlist.resolve(),
        temperature=f"{settings.temperature:g}",
        iterations=ITERATIONS,
        instances="\n".join(instance_lines(
            states["states"], states["ports"], states["inputs"], states["name"], settings.vdd)),
        ladder="\n".join(ladder_lines(ladder)),
    )

    folder = project.run_folder(corner, cell, view)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    (folder / "states.json").write_text(json.dumps({
        "cell": cell, "view": view, "corner": corner, "vdd": settings.vdd,
        "ladder": list(ladder), "ports": states["ports"], "inputs": states["inputs"],
        "states": states["states"],
    }, indent=1) + "\n")
    return folder


def main(step, argv):
    parser = argparse.ArgumentParser(prog="muvec decks")
    parser.add_argument("cell")
    parser.add_argument("--view", choices=("extracted", "plain"), required=True)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    folder = write_deck(args.corner, args.cell, args.view)
    print(f"{folder / 'deck.sp'}")
    return 0
