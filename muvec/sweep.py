import argparse
import itertools
import json
import math
import re
import time
from dataclasses import dataclass
from string import Template

import numpy as np

from . import decks, extract, project, rawfile, simulate


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    width: float
    length: float
    # +1 for an nfet; a pfet sees every bias mirrored
    polarity: int


DEVICES = {device.name: device for device in (
    Device("nfet_01v8", "sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1),
    Device("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", 0.65, 0.15, 1),
    Device("pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, -1),
)}

# sweep grid, volts, source-referenced
# Every fit and unseen value of the physics step, and VDS = 0 for I_S(0).
VGS = (-0.15, -0.149, -0.125, -0.1, -0.075, -0.05, -0.025, -0.010, -0.001, 0.0)
VSB = (0.0, 0.001, 0.025, 0.05, 0.075, 0.1, 0.125, 0.140, 0.149, 0.15)
VDS = (0.0, 0.002, 0.0025, 0.0035, 0.005, 0.0075, 0.010, 0.015, 0.019, 0.020,
       0.021, 0.030, 0.035, 0.040, 0.043, 0.050, 0.060, 0.075, 0.099, 0.100,
       1.5, 1.51, 1.55, 1.6, 1.65, 1.7, 1.75, 1.79, 1.8)
GRID = {"vgs": VGS, "vds": VDS, "vsb": VSB}

GMIN = 1e-18
ABSTOL = 1e-18

# constant-current threshold
THRESHOLD_VDS = 0.05
THRESHOLD_STEP = 0.002
# amperes a square, times W/L
THRESHOLD_CURRENT = 100e-9

# junction sweep, volts
JUNCTION_TOP = 0.2
JUNCTION_STEP = 0.001

# A point's bias may read back this far from the one asked for, volts. Grid
# points are matched exactly instead.
READ_BACK = 1e-12

MARKER = "muvec options"
OPTION = re.compile(r"^\s*(gmin|abstol)\s*\([^)]*\)\s*=\s*(\S+)", re.M)
TERMINALS = ("drain", "gate", "source", "bulk")


# Numbers and names

def netlist_number(value):
    """Text that ngspice's netlist reader turns back into the same double."""
    # ngspice reads a netlist number as its digits times a power of ten, so
    # 1.65 comes back as 1.6500000000000001 and 0.0075 as 0.007500000000000001.
    # Trailing zeros change that product; the first count that lands on the
    # value is written. The values read back are checked all the same.
    value = float(value)
    if not math.isfinite(value):
        raise project.KitError(f"bias {value} is not a number")
    if value == 0:
        return "0"
    sign = "-" if value < 0 else ""
    magnitude = abs(value)
    for places in range(18):
        text = f"{magnitude:.{places}f}"
        digits = text.replace(".", "")
        if len(digits.lstrip("0")) > 15 or float(text) != magnitude:
            continue
        if int(digits) * 10.0 ** -places == magnitude:
            return sign + text
    return sign + repr(magnitude)


def device_of(name):
    if name not in DEVICES:
        raise project.KitError(f"no device {name}; the sweeps know {' '.join(DEVICES)}")
    return DEVICES[name]


def bias_text(vgs, vds, vsb):
    return f"VGS = {vgs:.6g} V, VDS = {vds:.6g} V, VSB = {vsb:.6g} V"


def run_folder(name, run):
    return project.BUILD / "physics" / name / run


# Decks

class Bench:
    """Instances of one device, each on its own source node, and the sources that bias them."""

    def __init__(self, device):
        self.device = device
        self.sources = {}
        self.instances = []

    def bias(self, node, volts):
        self.sources[node] = volts
        return node

    def add(self, drain, gate, bulk):
        number = len(self.instances)
        self.instances.append({"name": f"x{number}", "drain": drain, "gate": gate, "source": f"s{number}",
                               "bulk": bulk})

    def lines(self):
        device = self.device
        lines = [f"v{node} {node} 0 {netlist_number(volts)}" for node, volts in self.sources.items()]
        for entry in self.instances:
            lines += [f"{entry['name']} {' '.join(entry[terminal] for terminal in TERMINALS)} {device.model} "
                      f"w={netlist_number(device.width)} l={netlist_number(device.length)}",
                      f"v{entry['source']} {entry['source']} 0 0"]
        return lines

    def saves(self):
        nodes = [f"v({node})" for node in self.sources]
        lines = [f"save {' '.join(nodes[start:start + 20])}" for start in range(0, len(nodes), 20)]
        return lines + [f"save v({entry['source']}) i(v{entry['source']})" for entry in self.instances]


def models(corner):
    if corner not in project.CORNERS:
        raise project.KitError(f"no corner {corner}")
    return "\n".join(project.model_lines(corner))


def bench_deck(bench, run, corner, commands, raw, plots):
    device = bench.device
    text = Template((project.TEMPLATES / "sweep.sp").read_text()).substitute(
        run=run, device=device.name, model=device.model, width=f"{device.width:g}", length=f"{device.length:g}",
        corner=corner, models=models(corner), temperature=f"{project.CORNERS[corner].temperature:g}",
        gmin=f"{GMIN:g}", abstol=f"{ABSTOL:g}", instances="\n".join(bench.lines()), saves="\n".join(bench.saves()),
        commands="\n".join(commands), marker=MARKER)
    manifest = {"device": device.name, "model": device.model, "width": device.width, "length": device.length,
                "polarity": device.polarity, "corner": corner, "run": run, "raw": raw, "plots": plots,
                "instances": bench.instances}
    return text, manifest


def sweep_deck(device, corner="tt", grid=GRID):
    """One instance for each VGS and VDS of the grid, all on one bulk source, stepped over VSB."""
    # ngspice's .dc adds its step to the source over and over, so a 25 mV
    # sweep reads -0.07500000000000001 and ends at -6.9e-18 instead of 0.
    # Every grid value is therefore a source of its own, or an alter.
    p = device.polarity
    bench = Bench(device)
    gates = [bench.bias(f"g{index}", p * vgs) for index, vgs in enumerate(grid["vgs"])]
    drains = [bench.bias(f"d{index}", p * vds) for index, vds in enumerate(grid["vds"])]
    bulk = bench.bias("b", -p * grid["vsb"][0])
    for gate, drain in itertools.product(gates, drains):
        bench.add(drain, gate, bulk)

    # alter has a number parser of its own, which reads these plain values exactly
    commands = []
    for index, vsb in enumerate(grid["vsb"]):
        commands += [simulate.progress_line("VSB", index + 1, len(grid["vsb"])), f"alter vb dc={-p * vsb!r}", "op",
                     "write sweep.raw"]
    return bench_deck(bench, "sweep", corner, commands, "sweep.raw", len(grid["vsb"]))


def threshold_deck(device, corner="tt"):
    """VGS from 0 to VDD at VDS = 50 mV and VSB = 0, beside a twin at VDS = 0."""
    p = device.polarity
    vdd = project.CORNERS[corner].vdd
    bench = Bench(device)
    gate = bench.bias("g", 0.0)
    bench.add(bench.bias("d", p * THRESHOLD_VDS), gate, "0")
    bench.add("0", gate, "0")
    commands = [f"dc vg 0 {p * vdd!r} {p * THRESHOLD_STEP!r}", "write threshold.raw"]
    return bench_deck(bench, "threshold", corner, commands, "threshold.raw", 1)


def points_deck(device, biases, corner="tt"):
    """Each bias point on sources of its own, beside a twin with its drain at the source."""
    p = device.polarity
    bench = Bench(device)
    for index, (vgs, vds, vsb) in enumerate(biases):
        gate = bench.bias(f"g{index}", p * vgs)
        bulk = bench.bias(f"b{index}", -p * vsb)
        bench.add(bench.bias(f"d{index}", p * vds), gate, bulk)
        bench.add("0", gate, bulk)
    return bench_deck(bench, "points", corner, ["op", "write points.raw"], "points.raw", 1)


# Runs

def prepare(folder, text, manifest, results):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (manifest["raw"], *results):
        (folder / stale).unlink(missing_ok=True)
    project.write_spiceinit(folder)
    (folder / "deck.sp").write_text(text)
    (folder / "deck.json").write_text(json.dumps(manifest, indent=1) + "\n")


def checked_log(folder):
    """The run's log, refused on a failure line or on options other than those asked for."""
    text = simulate.read_log(folder)
    log = project.relative(folder / simulate.LOG)
    run, marker, options = text.partition(MARKER)
    if not marker:
        raise project.KitError(f"{log} holds no option printout after its last analysis")
    problems = [line.strip() for line in run.splitlines() if simulate.FAILURE.search(line)]
    if problems:
        raise project.KitError(f"{log}: {problems[0]}")
    held = dict(OPTION.findall(options))
    for name, wanted in (("gmin", GMIN), ("abstol", ABSTOL)):
        try:
            value = float(held[name])
        except (KeyError, ValueError):
            raise project.KitError(f"{log} prints no {name}") from None
        if value != wanted:
            raise project.KitError(f"{log}: the run held {name} = {value:g}, not {wanted:g}")
    return folder / simulate.LOG


def execute(folder, manifest):
    simulate.run(folder, manifest["raw"], label=f"{manifest['device']} {manifest['run']}")
    checked_log(folder)


# Reading

@dataclass
class Sweep:
    """Rows of source-referenced bias and source current, positive where the device conducts from drain to source."""
    device: str
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    source: np.ndarray


def wave(plot, name, raw):
    if name not in plot:
        raise project.KitError(f"{project.relative(raw)} has no vector {name}")
    values = plot[name]
    if np.iscomplexobj(values):
        raise project.KitError(f"{project.relative(raw)}: {name} is complex")
    return np.asarray(values, dtype=float)


def node_wave(plot, node, raw, length):
    return np.zeros(length) if node == "0" else wave(plot, f"v({node})", raw)


def read(folder):
    """The rows of a finished device run, in the order of its plots and instances."""
    path = folder / "deck.json"
    if not path.is_file():
        raise project.KitError(f"{project.relative(path)} is missing; run the device sweep")
    manifest = json.loads(path.read_text())
    raw = folder / manifest["raw"]
    plots = rawfile.plots(raw)
    if len(plots) != manifest["plots"]:
        raise project.KitError(f"{project.relative(raw)} holds {len(plots)} plots, its deck writes "
                               f"{manifest['plots']}")
    p = manifest["polarity"]
    columns = {"vgs": [], "vds": [], "vsb": [], "source": []}
    for plot in plots:
        length = len(next(iter(plot.values())))
        for entry in manifest["instances"]:
            drain, gate, source, bulk = (node_wave(plot, entry[terminal], raw, length) for terminal in TERMINALS)
            columns["vgs"].append(p * (gate - source))
            columns["vds"].append(p * (drain - source))
            columns["vsb"].append(p * (source - bulk))
            columns["source"].append(p * wave(plot, f"i(v{entry['source']})", raw))
    return Sweep(manifest["device"], **{key: np.concatenate(values) for key, values in columns.items()})


# Channel current

def difference(device, vgs, vds, vsb, on, zero):
    current = on - zero
    if not (math.isfinite(current) and current > 0):
        raise project.KitError(f"{device}: channel current {current:.4g} A at {bias_text(vgs, vds, vsb)} "
                               f"(I_S {on:.4g} A, I_S at VDS = 0 {zero:.4g} A)")
    return current


def table(data):
    found = {}
    for vgs, vds, vsb, current in zip(data.vgs, data.vds, data.vsb, data.source):
        key = (float(vgs), float(vds), float(vsb))
        if key in found:
            raise project.KitError(f"{data.device}: two source currents at {bias_text(*key)}")
        found[key] = float(current)
    return found


def lookup(found, device, vgs, vds, vsb):
    try:
        return found[(vgs, vds, vsb)]
    except KeyError:
        raise project.KitError(f"{device}: the raw file holds no point at {bias_text(vgs, vds, vsb)}") from None


def channel(data, grid=GRID):
    """I_S(VDS) - I_S(0) at every grid point of nonzero VDS, as flat arrays in the order of the
    product of VGS, VDS and VSB; zero is I_S(0) at each point."""
    found = table(data)
    rows = []
    for vgs, vds, vsb in itertools.product(grid["vgs"], [vds for vds in grid["vds"] if vds != 0], grid["vsb"]):
        on = lookup(found, data.device, vgs, vds, vsb)
        zero = lookup(found, data.device, vgs, 0.0, vsb)
        rows.append((vgs, vds, vsb, difference(data.device, vgs, vds, vsb, on, zero), zero))
    columns = np.array(rows, dtype=float).reshape(-1, 5).T
    return dict(zip(("vgs", "vds", "vsb", "current", "zero"), columns))


def box(result, axes, device="device"):
    """vgs, vds, vsb and channel current over the product of a box's axes, taken from a channel result."""
    found = {(float(vgs), float(vds), float(vsb)): float(current)
             for vgs, vds, vsb, current in zip(result["vgs"], result["vds"], result["vsb"], result["current"])}
    rows = [(vgs, vds, vsb, lookup(found, device, vgs, vds, vsb))
            for vgs, vds, vsb in itertools.product(axes["vgs"], axes["vds"], axes["vsb"])]
    return tuple(np.array(rows, dtype=float).reshape(-1, 4).T)


def threshold_voltage(vgs, current, target, device="device"):
    """VGS where the current first reaches target, interpolated in log current."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.shape != current.shape or vgs.ndim != 1:
        raise project.KitError(f"{device}: VGS and current of unequal shape {vgs.shape} and {current.shape}")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise project.KitError(f"{device}: the threshold sweep holds NaN or infinite values")
    reached = np.flatnonzero(current >= target)
    if reached.size == 0 or reached[0] == 0:
        where = "never reaches" if reached.size == 0 else "starts above"
        raise project.KitError(f"{device}: the channel current {where} {target:.4g} A between VGS = "
                               f"{vgs[0]:.4g} and {vgs[-1]:.4g} V, so it never crosses")
    above = reached[0]
    below = above - 1
    if not current[below] > 0:
        raise project.KitError(f"{device}: channel current {current[below]:.4g} A at VGS = {vgs[below]:.6g} V, "
                               f"below the crossing, has no logarithm")
    share = math.log(target / current[below]) / math.log(current[above] / current[below])
    return float(vgs[below] + share * (vgs[above] - vgs[below]))


# Device runs

def sweep(name, corner="tt", folder=None, grid=GRID):
    """Runs the grid sweep of a device and returns its channel current; see channel."""
    device = device_of(name)
    folder = folder or run_folder(name, "sweep")
    text, manifest = sweep_deck(device, corner, grid)
    prepare(folder, text, manifest, ["channel.npz"])
    execute(folder, manifest)
    result = channel(read(folder), grid)
    np.savez(folder / "channel.npz", **result)
    return result


def threshold(name, corner="tt", folder=None):
    """Vth0 by constant current: VGS where the channel current at VDS = 50 mV is 100 nA x W/L."""
    device = device_of(name)
    folder = folder or run_folder(name, "threshold")
    text, manifest = threshold_deck(device, corner)
    prepare(folder, text, manifest, ["threshold.json"])
    execute(folder, manifest)
    data = read(folder)
    count = len(data.vgs) // 2
    on, zero = slice(0, count), slice(count, 2 * count)
    if not (np.array_equal(data.vgs[on], data.vgs[zero]) and np.all(data.vds[zero] == 0)
            and np.all(data.vds[on] == THRESHOLD_VDS)):
        raise project.KitError(f"{project.relative(folder)}: the two threshold sweeps do not share their gate "
                               f"or hold their drains")
    target = THRESHOLD_CURRENT * device.width / device.length
    vth0 = threshold_voltage(data.vgs[on], data.source[on] - data.source[zero], target, name)
    result = {"device": name, "model": device.model, "width": device.width, "length": device.length,
              "corner": corner, "vds": THRESHOLD_VDS, "target": target, "vth0": vth0}
    (folder / "threshold.json").write_text(json.dumps(result, indent=1) + "\n")
    return vth0


def points(name, biases, corner="tt", folder=None):
    """Channel current I_S(VDS) - I_S(0) at each (VGS, VDS, VSB) point, and I_S(0) as zero."""
    device = device_of(name)
    biases = [tuple(float(value) for value in bias) for bias in biases]
    if not biases or any(len(bias) != 3 for bias in biases):
        raise project.KitError(f"{name}: points must be (VGS, VDS, VSB) triples, not {biases!r}")
    folder = folder or run_folder(name, "points")
    text, manifest = points_deck(device, biases, corner)
    prepare(folder, text, manifest, ["points.json"])
    execute(folder, manifest)
    data = read(folder)

    rows = []
    for index, (vgs, vds, vsb) in enumerate(biases):
        on, zero = 2 * index, 2 * index + 1
        read_back = (data.vgs[on], data.vds[on], data.vsb[on])
        twin = (data.vgs[zero], data.vds[zero], data.vsb[zero])
        if max(abs(a - b) for a, b in zip(read_back, (vgs, vds, vsb))) > READ_BACK or \
                max(abs(a - b) for a, b in zip(twin, (vgs, 0.0, vsb))) > READ_BACK:
            raise project.KitError(f"{name}: point {index} reads back at {bias_text(*read_back)}, "
                                   f"not {bias_text(vgs, vds, vsb)}")
        current = difference(name, vgs, vds, vsb, data.source[on], data.source[zero])
        rows.append((vgs, vds, vsb, current, float(data.source[zero])))
    result = dict(zip(("vgs", "vds", "vsb", "current", "zero"), np.array(rows, dtype=float).T))
    (folder / "points.json").write_text(json.dumps(
        {"device": name, "corner": corner, "points": [dict(zip(("vgs", "vds", "vsb", "current", "zero"), row))
                                                      for row in rows]}, indent=1) + "\n")
    return result


# Junctions of extracted devices

def cell_devices(cell, names=None):
    """Devices of the cell's extracted netlist, all or those named, in the order named."""
    path = project.netlist(cell, "extracted")
    try:
        devices = extract.read_netlist(path, cell).devices
    except extract.NetlistError as error:
        raise project.KitError(f"{project.relative(path)}: {error}") from None
    if names is None:
        return devices
    by_name = {device.name.lower(): device for device in devices}
    missing = [name for name in names if name.lower() not in by_name]
    if missing:
        raise project.KitError(f"{cell} has no device {' '.join(missing)}")
    return [by_name[name.lower()] for name in names]


def junction_vector(device, current):
    return decks.device_vector("xcell", {"name": device.name, "model": device.model}, current)


def junction_deck(devices, cell, corner="tt", top=JUNCTION_TOP, step=JUNCTION_STEP):
    lines, saves = [], ["save v(high)"]
    for device in devices:
        if not device.name.lower().startswith("x"):
            raise project.KitError(f"{cell} device {device.name} is not a subcircuit call of the kit's models")
        node = "high" if extract.polarity(device.model) > 0 else "low"
        sizes = " ".join(f"{key}={netlist_number(value)}" for key, value in {**device.sizes, **device.others}.items())
        lines.append(f"{device.name} {node} 0 {node} 0 {device.model} {sizes}")
        saves.append(f"save {junction_vector(device, 'ibd')} {junction_vector(device, 'ibs')}")
    return Template((project.TEMPLATES / "junction.sp").read_text()).substitute(
        cell=cell, names=" ".join(device.name for device in devices), corner=corner, models=models(corner),
        temperature=f"{project.CORNERS[corner].temperature:g}", gmin=f"{GMIN:g}", abstol=f"{ABSTOL:g}",
        subcircuit="junction_devices", devices="\n".join(lines), saves="\n".join(saves), top=f"{top!r}",
        step=f"{step!r}", raw="junction.raw", marker=MARKER)


def junction(devices, cell, corner="tt", folder=None, top=JUNCTION_TOP, step=JUNCTION_STEP):
    """Each device alone with drain = source = V, gate and bulk at ground, V from 0 to top.

    Returns, by device name, the reverse bias voltage and BSIM4's ibd and ibs of the
    instance with their sign turned, so that both are positive under reverse bias:
    for an nfet the current from the diffusion into the body. A stack node's
    junction current is ibs of the device above plus ibd of the device below."""
    devices = list(devices)
    if not devices:
        raise project.KitError(f"{cell}: no device to sweep")
    folder = folder or run_folder(cell, "junction")
    manifest = {"device": cell, "run": "junction", "raw": "junction.raw", "plots": 1}
    prepare(folder, junction_deck(devices, cell, corner, top, step), manifest, ["junction.npz", "junction.json"])
    execute(folder, manifest)

    raw = folder / "junction.raw"
    plots = rawfile.plots(raw)
    if len(plots) != 1:
        raise project.KitError(f"{project.relative(raw)} holds {len(plots)} plots, its deck writes 1")
    voltage = wave(plots[0], "v(high)", raw)
    result = {}
    for device in devices:
        currents = {current: -wave(plots[0], f"i({junction_vector(device, current)})", raw)
                    for current in ("ibd", "ibs")}
        bad = [current for current, values in currents.items() if not np.all(np.isfinite(values))]
        if bad:
            raise project.KitError(f"{cell} {device.name}: {bad[0]} holds NaN or infinite values in "
                                   f"{project.relative(raw)}")
        result[device.name] = {"voltage": voltage, **currents}

    np.savez(folder / "junction.npz", voltage=voltage,
             **{f"{name}_{current}": values[current] for name, values in result.items() for current in ("ibd", "ibs")})
    (folder / "junction.json").write_text(json.dumps({
        "cell": cell, "corner": corner, "top": top, "step": step,
        "sign": "ibd and ibs of BSIM4 with their sign turned, positive under reverse bias",
        "devices": [{"name": device.name, "model": device.model, "drain": device.drain, "source": device.source,
                     **device.sizes} for device in devices]}, indent=1) + "\n")
    return result


# Command line

def main(step, argv):
    parser = argparse.ArgumentParser(prog=f"muvec {step}")
    parser.add_argument("--corner", choices=sorted(project.CORNERS), default="tt")
    if step == "junction":
        parser.add_argument("cell")
        parser.add_argument("devices", nargs="*", help="device names, such as X4; all when none")
        args = parser.parse_args(argv)
        devices = cell_devices(args.cell, args.devices or None)
        result = junction(devices, args.cell, args.corner)
        for name, values in result.items():
            print(f"{args.cell} {name}: ibd {values['ibd'][-1]:.4g} A, ibs {values['ibs'][-1]:.4g} A at "
                  f"{values['voltage'][-1]:.4g} V")
        return 0

    parser.add_argument("devices", nargs="*", help=f"any of {' '.join(DEVICES)}; all when none")
    args = parser.parse_args(argv)
    for name in args.devices or list(DEVICES):
        start = time.monotonic()
        result = sweep(name, args.corner)
        vth0 = threshold(name, args.corner)
        print(f"{name}: Vth0 {vth0:.4f} V, {len(result['current'])} channel currents, "
              f"{time.monotonic() - start:.1f} s")
    return 0
