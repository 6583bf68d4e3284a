import json
from string import Template

import numpy as np

from . import extract, project, rawfile, simulate, storage

# gmin ladder, siemens
# Above 1e-16 gmin moves the stack nodes and the current bends; at 1e-19 the
# smallest nand4_1 states read about 4% low, so the ladder stays in between.
LADDER = (1e-16, 5e-17, 2e-17, 1e-17, 5e-18, 2e-18, 1e-18)
MARKER = "muvec state"

# write transient, seconds
# Each phase is long against the flip-flop's own delays, so every node has
# settled before the next edge.
PHASE = 1e-9
RAMP = 100e-12
WRITE_STEP = 10e-12
WRITE_KEPT = 50e-12
WRITE_LARGEST = 100e-12

# stored states a circuit
# ngspice's subcircuit expansion of the sky130 models took about 0.3 s an
# instance of sdfrtp_4 up to 12 instances, and 88 s and 1.6 GB for 48, so the
# states are loaded in groups, one circuit after another in one process.
GROUP = 8

# device currents
# BSIM4 leaks through its channel, both junctions, GIDL at either end and
# impact ionisation. Each with the voltage across it gives a device's share of
# the state's power, which the findings use to name the dominant device.
DEVICE_CURRENTS = ("id", "ibd", "ibs", "igidl", "igisl", "isub")


def node(port):
    return port.lower()


def source(port):
    return f"v{port.lower()}"


def raw_name(state, point):
    return f"state_{state}_point_{point}.raw"


def supply_levels(vdd):
    return {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}


def instance_lines(ports, inputs, cell_name, vdd):
    supplies = supply_levels(vdd)
    lines = [f"xcell {' '.join(node(port) for port in ports)} {cell_name}"]
    for port in ports:
        if port in supplies:
            lines.append(f"{source(port)} {node(port)} 0 {supplies[port]:g}")
        elif port in inputs:
            lines.append(f"{source(port)} {node(port)} 0 0")
    return lines


def view_devices(cell, view, netlist):
    """The devices of the extracted view, whose currents the decks save; the plain view saves none."""
    if view != "extracted":
        return []
    try:
        devices = extract.read_netlist(netlist, cell).devices
    except extract.NetlistError as error:
        raise project.KitError(f"{netlist}: {error}") from None
    return [{"name": device.name, "model": device.model, "drain": device.drain, "gate": device.gate,
             "source": device.source, "bulk": device.bulk, "w": device.sizes["w"], "l": device.sizes["l"]}
            for device in devices]


def device_vector(instance, device, current):
    return f"@m.{instance}.{device['name'].lower()}.m{device['model'].lower()}[{current}]"


def save_lines(instances, devices):
    """Every node and branch, and the leakage currents of each device of each instance."""
    if not devices:
        return []
    return ["save all"] + [f"save {' '.join(device_vector(instance, device, current) for current in DEVICE_CURRENTS)}"
                           for instance in instances for device in devices]


def ladder_lines(states, inputs, vdd, ladder):
    # States are solved one after another on one instance, because a deck
    # holding every state as its own instance failed to converge at any gmin
    # for a2111oi_2 while each state alone converged.
    lines = []
    for number, state in enumerate(states):
        lines += [f"* state {number}: {state['when']}", simulate.progress_line("state", number + 1, len(states))]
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


# Stored states

def numbered(port, number):
    return f"{port.lower()}_{number}"


def numbered_source(port, number):
    return f"v{port.lower()}_{number}"


def groups(count, size=GROUP):
    return [list(range(start, min(start + size, count))) for start in range(0, count, size)]


def group_file(group):
    return f"group_{group}.sp"


def write_raw(group):
    return f"write_{group}.raw"


def point_raw(group, point):
    return f"group_{group}_point_{point}.raw"


def stored_instance(ports, name, number, supplies, inputs):
    """One instance with its own supplies; inputs maps each input port to its source's value."""
    lines = [f"x{number} {' '.join(numbered(port, number) for port in ports)} {name}"]
    for port in ports:
        if port in supplies:
            lines.append(f"{numbered_source(port, number)} {numbered(port, number)} 0 {supplies[port]:g}")
        elif port in inputs:
            lines.append(f"{numbered_source(port, number)} {numbered(port, number)} 0 {inputs[port]}")
    return lines


def write_waves(state, inputs, clock, vdd, phase=PHASE, ramp=RAMP):
    """PWL sources that write the stored level with one clock edge, then move the
    other inputs to the target while the master holds, then the clock."""
    pin, holding = clock
    start, target = state["write"], state["vector"]

    def wave(points):
        return "pwl(" + " ".join(f"{time:.6g} {vdd * level:g}" for time, level in points) + ")"

    waves = {}
    for name in inputs:
        if name == pin:
            waves[name] = wave([(0, 1 - holding), (phase, 1 - holding), (phase + ramp, holding),
                                (3 * phase, holding), (3 * phase + ramp, target[name]), (4 * phase, target[name])])
        else:
            waves[name] = wave([(0, start[name]), (2 * phase, start[name]), (2 * phase + ramp, target[name]),
                                (4 * phase, target[name])])
    return waves


def circuit(template, states, netlist, corner, view, lines):
    settings = project.CORNERS[corner]
    return Template((project.TEMPLATES / template).read_text()).substitute(
        cell=states["name"], view=view, corner=corner, models="\n".join(project.model_lines(corner)),
        netlist=netlist.resolve(), temperature=f"{settings.temperature:g}", instances="\n".join(lines))


def driver(what, states, corner, view, commands):
    return Template((project.TEMPLATES / "driver.sp").read_text()).substitute(
        what=what, cell=states["name"], view=view, corner=corner, commands="\n".join(commands))


def write_phase(states, netlist, corner, view, folder, phase=PHASE):
    """The write decks: one instance a stored state, each ending at its target vector."""
    vdd = project.CORNERS[corner].vdd
    folder.mkdir(parents=True, exist_ok=True)
    commands = []
    every = groups(len(states["states"]))
    for group, members in enumerate(every):
        lines = []
        for number in members:
            state = states["states"][number]
            lines.append(f"* state {number}: {state['when']}")
            waves = write_waves(state, states["inputs"], states["clock"], vdd, phase)
            lines += stored_instance(states["ports"], states["name"], number, supply_levels(vdd), waves)
        (folder / group_file(group)).write_text(circuit("write.sp", states, netlist, corner, view, lines))
        # Only the last points are kept. tmax is given, because with a tstart
        # ngspice takes a fiftieth of the kept span as its largest step.
        commands += [simulate.progress_line("write group", group + 1, len(every)), f"source {group_file(group)}",
                     f"tran {WRITE_STEP:g} {4 * phase:g} {4 * phase - WRITE_KEPT:g} {WRITE_LARGEST:g}",
                     f"write {write_raw(group)} all", "remcirc"]
    project.write_spiceinit(folder)
    (folder / "deck.sp").write_text(driver("stored-state write", states, corner, view, commands))
    return folder


def voltage(values, node):
    for key in (f"v({node})", node):
        if key in values:
            return values[key]
    raise project.KitError(f"no voltage of node {node}")


def final_voltages(folder, members, group):
    """The last time point of every node inside each instance of a group's write run."""
    raw = folder / write_raw(group)
    plots = rawfile.plots(raw)
    if len(plots) != 1 or "time" not in plots[0]:
        raise project.KitError(f"{raw} is not one transient")
    nodes = {number: {} for number in members}
    for name, wave in plots[0].items():
        inner = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        head, dot, node_name = inner.partition(".")
        if not dot or not head.startswith("x") or not head[1:].isdigit():
            continue
        number = int(head[1:])
        if number not in nodes:
            raise project.KitError(f"{raw} names instance {head}, which is not in group {group}")
        nodes[number][node_name] = float(np.real(wave[-1]))
    empty = [number for number, found in nodes.items() if not found]
    if empty:
        raise project.KitError(f"{raw} holds no inner node of instance x{empty[0]}")
    return nodes


def nodeset_lines(nodes):
    return [f".nodeset {' '.join(f'v(x{number}.{name})={level:.6g}' for name, level in sorted(found.items()))}"
            for number, found in nodes.items()]


def stored_decks(states, netlist, corner, view, folder, ladder, devices):
    """The operating-point decks, each instance started from its own write run's end,
    and the latch nodes that the write runs show."""
    vdd = project.CORNERS[corner].vdd
    write_folder = write_phase(states, netlist, corner, view, folder / "write")
    simulate.run(write_folder, "write_*.raw", label=f"{project.short_name(states['name'])} {view}")
    simulate.check_log(write_folder)
    every = groups(len(states["states"]))
    ends = {}
    for group, members in enumerate(every):
        ends.update(final_voltages(write_folder, members, group))

    # latch nodes of this view
    latch = storage.find_latch(states["entry"], states["states"], ends, vdd)
    for state in states["states"]:
        state["nodes"] = storage.latch_levels(states["entry"], latch, state["vector"], state["stored"])

    commands = []
    for group, members in enumerate(every):
        lines = []
        for number in members:
            state = states["states"][number]
            lines.append(f"* state {number}: {state['when']}")
            levels = {pin: f"{vdd * level:g}" for pin, level in state["vector"].items()}
            lines += stored_instance(states["ports"], states["name"], number, supply_levels(vdd), levels)
        lines += [""] + nodeset_lines({number: ends[number] for number in members})
        (folder / group_file(group)).write_text(circuit("stored.sp", states, netlist, corner, view, lines))
        commands += operating_commands(group, ladder, len(every), save_lines([f"x{number}" for number in members],
                                                                             devices))
    return driver("stored-state leakage", states, corner, view, commands), latch


def operating_commands(group, ladder, count, saves=()):
    # An option or save set before a source is lost with the old circuit, so
    # each follows the source of the circuit it is meant for.
    commands = [simulate.progress_line("group", group + 1, count), f"source {group_file(group)}",
                "optran 1 1 1 0 0 0", *saves]
    for index, gmin in enumerate(ladder):
        commands += [f"option gmin={gmin:g}", f"echo {MARKER} group {group} point {index} gmin {gmin:g}", "op",
                     f"write {point_raw(group, index)} all"]
    return commands + ["remcirc"]


def write_deck(corner, cell, view, ladder=LADDER):
    project.check_ladder(ladder)
    states_path = project.states_json(cell)
    if not states_path.is_file():
        raise project.KitError(f"{states_path} is missing; run make")
    netlist = project.netlist(cell, view)
    if not netlist.is_file():
        raise project.KitError(f"{netlist} is missing; run make")
    states = json.loads(states_path.read_text())
    settings = project.CORNERS[corner]
    missing = [port for port in project.SUPPLIES if port not in states["ports"]]
    if missing:
        raise project.KitError(f"{cell} has no port {' '.join(missing)}")

    devices = view_devices(cell, view, netlist)
    folder = project.run_folder(corner, cell, view)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("group_*.sp"):
        stale.unlink()
    latch = None
    if states.get("stored"):
        deck, latch = stored_decks(states, netlist, corner, view, folder, ladder, devices)
    else:
        template = Template((project.TEMPLATES / "leakage.sp").read_text())
        deck = template.substitute(
            cell=states["name"],
            view=view,
            corner=corner,
            models="\n".join(project.model_lines(corner)),
            netlist=netlist.resolve(),
            temperature=f"{settings.temperature:g}",
            instance="\n".join(instance_lines(states["ports"], states["inputs"], states["name"], settings.vdd)),
            ladder="\n".join(save_lines(["xcell"], devices)
                             + ladder_lines(states["states"], states["inputs"], settings.vdd, ladder)),
        )
    project.write_spiceinit(folder)
    (folder / "deck.sp").write_text(deck)
    (folder / "states.json").write_text(json.dumps({
        "cell": cell, "view": view, "corner": corner, "vdd": settings.vdd,
        "ladder": list(ladder), "ports": states["ports"], "inputs": states["inputs"],
        "stored": bool(states.get("stored")), "states": states["states"],
        "groups": groups(len(states["states"])) if states.get("stored") else None, "latch": latch,
        "devices": devices,
    }, indent=1) + "\n")
    return folder


def main(step, argv):
    args = project.view_arguments(step, argv)
    folder = write_deck(args.corner, args.cell, args.view)
    print(project.relative(folder / "deck.sp"))
    return 0
