import json
from string import Template

from . import project

# gmin ladder, siemens
# Above 1e-16 gmin moves the stack nodes and the current bends; at 1e-19 the
# smallest nand4_1 states read about 4% low, so the ladder stays in between.
LADDER = (1e-16, 5e-17, 2e-17, 1e-17, 5e-18, 2e-18, 1e-18)
MARKER = "muvec state"


def node(port):
    return port.lower()


def source(port):
    return f"v{port.lower()}"


def raw_name(state, point):
    return f"state_{state}_point_{point}.raw"


def instance_lines(ports, inputs, cell_name, vdd):
    supply_levels = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    lines = [f"xcell {' '.join(node(port) for port in ports)} {cell_name}"]
    for port in ports:
        if port in supply_levels:
            lines.append(f"{source(port)} {node(port)} 0 {supply_levels[port]:g}")
        elif port in inputs:
            lines.append(f"{source(port)} {node(port)} 0 0")
    return lines


def ladder_lines(states, inputs, vdd, ladder):
    # States are solved one after another on one instance, because a deck
    # holding every state as its own instance failed to converge at any gmin
    # for a2111oi_2 while each state alone converged.
    lines = []
    for number, state in enumerate(states):
        lines.append(f"* state {number}: {state['when']}")
        for pin in inputs:
            level = vdd if state["vector"][pin] else 0.0
            lines.append(f"alter {source(pin)} dc={level:g}")
        for index, gmin in enumerate(ladder):
            lines += [
                f"option gmin={gmin:g}",
                f"echo {MARKER} {number} point {index} gmin {gmin:g}",
                "op",
                f"write {raw_name(number, index)} all",
            ]
    return lines


def write_deck(corner, cell, view, ladder=LADDER):
    project.check_ladder(ladder)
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
        instance="\n".join(instance_lines(states["ports"], states["inputs"], states["name"], settings.vdd)),
        ladder="\n".join(ladder_lines(states["states"], states["inputs"], settings.vdd, ladder)),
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
    args = project.view_arguments(step, argv)
    folder = write_deck(args.corner, args.cell, args.view)
    print(f"{folder / 'deck.sp'}")
    return 0
