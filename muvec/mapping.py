import argparse
import itertools
import json
import os
import shutil
import signal
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from . import liberty, project
from .kit import load as load_kit
from .project import KitError

SCRIPT = project.ROOT / "scripts" / "map.tcl"
DESIGN = project.ROOT / "tests" / "cases" / "mapping" / "compare2.v"
TOP = "compare2"
# A run of the small design takes well under a second; this only stops a hung abc.
TIMEOUT_S = 300
OUTPUTS = ("stat.json", "mapped.v", "design.json", "netlist.json", "map.json",
           "map.log", "read.log", "prove.log")

INVERTER = (True, False)
BUFFER = (False, True)
# AND, NAND, OR and NOR
TWO_INPUT = {(False, False, False, True), (True, True, True, False), (False, True, True, True),
             (True, False, False, False)}
STORAGE = ("ff", "latch", "statetable")


def plain(value):
    return getattr(value, "value", value)


# Library

def library_cells(path):
    """Each cell's inputs, and its outputs with the truth table of their functions."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"library missing: {path}")
    try:
        parsed = parse_liberty(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read library {path}: {error}") from None
    except LibertyParserError as error:
        raise KitError(f"library {path} does not parse: {' '.join(str(error).split())}") from None

    cells = {}
    for group in parsed.get_groups("cell"):
        name = plain(group.args[0])
        pins = group.get_groups("pin")
        inputs = [plain(pin.args[0]) for pin in pins if plain(pin.get("direction")) == "input"]
        storage = [kind for kind in STORAGE if group.get_groups(kind)]
        variables = {plain(variable) for stored in group.get_groups("ff") for variable in stored.args}
        outputs = {}
        three_state = []
        for pin in pins:
            if plain(pin.get("direction")) != "output":
                continue
            if pin.get("three_state") is not None:
                three_state.append(plain(pin.args[0]))
            outputs[plain(pin.args[0])] = truth_table(pin, inputs, f"{path} cell {name}", variables)
        cells[name] = {"inputs": inputs, "outputs": outputs, "storage": storage, "three_state": three_state}
    if not cells:
        raise KitError(f"library {path} holds no cell")
    return cells


def truth_table(pin, inputs, where, variables=()):
    """Output levels over every input vector, the first input most significant.

    None without a function, or where the function names a stored variable of
    the cell's ff group.
    """
    if pin.get("function") is None:
        return None
    try:
        function = pin.get_boolean_function("function")
    except Exception as error:
        raise KitError(f"{where}: function '{plain(pin['function'])}' does not parse: {error}") from None
    symbols = {str(symbol): symbol for symbol in function.free_symbols}
    unknown = sorted(set(symbols) - set(inputs) - set(variables))
    if unknown:
        kinds = "an input or a stored variable" if variables else "an input"
        raise KitError(f"{where}: function '{plain(pin['function'])}' names {' '.join(unknown)}, not {kinds}")
    if set(symbols) & set(variables):
        return None
    table = []
    for levels in itertools.product((False, True), repeat=len(inputs)):
        value = function.subs({symbols[name]: level for name, level in zip(inputs, levels) if name in symbols})
        table.append(bool(value))
    return tuple(table)


# the kinds of cell abc needs, and why
NEEDED = {
    "inverter": "no inverter (a one-output cell whose function is !A); abc crashes without one",
    "buffer": "no buffer (a one-output cell whose function is A); abc crashes without one",
    "two-input": "no two-input AND, NAND, OR or NOR cell; abc needs one to cover every node of its "
                 "AND-inverter graph",
}


def lacking_kinds(cells):
    """The kinds of cell abc needs that are not among the cells it uses."""
    left_out = left_out_by_abc(cells)
    tables = [next(iter(cell["outputs"].values())) for name, cell in cells.items() if name not in left_out]
    present = {"inverter": INVERTER in tables, "buffer": BUFFER in tables,
               "two-input": any(table in TWO_INPUT for table in tables)}
    return [kind for kind in NEEDED if not present[kind]]


def missing_kinds(cells):
    """Reasons why abc cannot map onto the cells it uses."""
    return [NEEDED[kind] for kind in lacking_kinds(cells)]


def left_out_by_abc(cells):
    """Cells that abc does not map onto, each with the reason.

    Yosys hands abc only combinational cells with one output and no three_state,
    and says nothing of the others, so we name them here.
    """
    reasons = {}
    for name, cell in sorted(cells.items()):
        if cell["storage"]:
            reasons[name] = f"stores state ({' and '.join(cell['storage'])} group)"
        elif cell["three_state"]:
            reasons[name] = f"three-state output {' '.join(cell['three_state'])}"
        elif len(cell["outputs"]) != 1:
            reasons[name] = f"{len(cell['outputs'])} outputs"
    return reasons


# Yosys

def yosys(step, output, design, top, library=None, netlist=None):
    """One step of scripts/map.tcl, logged to STEP.log; returns (status, log text)."""
    program = shutil.which("yosys")
    if program is None:
        raise KitError("yosys is not on PATH, so the mapping cannot run")
    environment = dict(os.environ, MUVEC_STEP=step, MUVEC_DESIGN=str(design), MUVEC_TOP=top,
                       MUVEC_OUTPUT=str(output), MUVEC_LIBERTY=str(library or ""), MUVEC_NETLIST=str(netlist or ""))

    # abc hangs on a long TMPDIR and leaves its folders behind when it
    # crashes, so each run gets a short folder of its own under /tmp.
    scratch = tempfile.mkdtemp(prefix="muvec-abc-", dir="/tmp")
    environment["TMPDIR"] = scratch
    try:
        process = subprocess.Popen([program, "-c", str(SCRIPT)], env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace", start_new_session=True)
        try:
            text, _ = process.communicate(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            text, _ = process.communicate()
            (Path(output) / f"{step}.log").write_text(text)
            raise KitError(f"yosys {step} did not finish within {TIMEOUT_S} s (log {Path(output) / f'{step}.log'})")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    (Path(output) / f"{step}.log").write_text(text)
    return process.returncode, text


def failure(text):
    """The lines of a Yosys log that say why it stopped."""
    marks = ("ERROR", "Error", "Assertion", "Segmentation", "cannot be used", "Could not")
    lines = [line.strip() for line in text.splitlines() if any(mark in line for mark in marks)]
    if not lines:
        lines = [line.strip() for line in text.splitlines() if line.strip()][-1:] or ["no output"]
    return " / ".join(dict.fromkeys(lines))


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"yosys wrote no {what} ({path})")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise KitError(f"{what} {path} is not readable JSON: {error}") from None


def top_module(data, top, what):
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict):
        raise KitError(f"{what} holds no modules")
    for name, module in modules.items():
        if name.lstrip("\\") == top and isinstance(module, dict):
            return module
    raise KitError(f"{what} has no module {top}")


def ports(module, what):
    found = module.get("ports")
    if not isinstance(found, dict) or not found:
        raise KitError(f"{what} has no ports")
    try:
        return {name: (port["direction"], len(port["bits"])) for name, port in found.items()}
    except (KeyError, TypeError) as error:
        raise KitError(f"{what} has a port without direction or bits: {error}") from None


# Checks

def check_netlist(netlist, design, top, library, output):
    """Cell counts of a netlist that holds library cells alone and keeps the design's ports."""
    cells = library_cells(library)
    status, text = yosys("read", output, design, top, netlist=netlist)
    if status != 0:
        raise KitError(f"yosys could not read {design} or {netlist}: {failure(text)}")

    source = ports(top_module(read_json(Path(output) / "design.json", "design JSON"), top, str(design)),
                   str(design))
    module = top_module(read_json(Path(output) / "netlist.json", "netlist JSON"), top, str(netlist))
    mapped = ports(module, str(netlist))
    if mapped != source:
        lost = sorted(set(source) - set(mapped))
        changed = sorted(name for name in set(source) & set(mapped) if source[name] != mapped[name])
        added = sorted(set(mapped) - set(source))
        raise KitError(f"{netlist} does not keep the ports of {top}: lost {' '.join(lost) or 'none'}, "
                       f"changed {' '.join(changed) or 'none'}, added {' '.join(added) or 'none'}")

    instances = module.get("cells")
    if not isinstance(instances, dict):
        raise KitError(f"{netlist}: module {top} has no cell list")
    counts = Counter()
    for name, instance in instances.items():
        kind = instance.get("type") if isinstance(instance, dict) else None
        if not isinstance(kind, str):
            raise KitError(f"{netlist}: cell {name} has no type")
        counts[kind.removeprefix("\\")] += 1
    internal = sorted(kind for kind in counts if kind.startswith("$"))
    foreign = sorted(kind for kind in counts if not kind.startswith("$") and kind not in cells)
    if internal or foreign:
        raise KitError(f"{netlist} holds cells that are not in {library}: "
                       f"Yosys internal {' '.join(internal) or 'none'}, other {' '.join(foreign) or 'none'}")
    if not counts:
        raise KitError(f"{netlist} holds no cell")
    return dict(sorted(counts.items()))


def prove(netlist, design, top, library, output):
    """Yosys equivalence of the netlist, with the library's functions, against the design."""
    status, text = yosys("prove", output, design, top, library=library, netlist=netlist)
    if status != 0 or "Equivalence successfully proven!" not in text:
        raise KitError(f"{netlist} is not proven equivalent to {design}: {failure(text)} "
                       f"(log {Path(output) / 'prove.log'})")
    proven = [line.strip() for line in text.splitlines() if "are proven and 0 are unproven" in line]
    if not proven:
        raise KitError(f"prove log {Path(output) / 'prove.log'} gives no count of proven outputs")
    return proven[-1]


def stat_counts(path, top):
    module = top_module(read_json(path, "stat JSON"), top, str(path))
    counts = module.get("num_cells_by_type")
    area = module.get("area")
    if not isinstance(counts, dict) or not all(isinstance(count, int) for count in counts.values()):
        raise KitError(f"stat JSON {path} has no cell counts for {top}")
    if isinstance(area, bool) or not isinstance(area, (int, float)):
        raise KitError(f"stat JSON {path} has no area for {top}")
    return {kind.removeprefix("\\"): count for kind, count in counts.items()}, float(area)


def map_library(library, design, top, output, name=None):
    """Map the design onto a library, check the netlist and prove it; returns the result."""
    design = Path(design)
    if not design.is_file():
        raise KitError(f"design missing: {design}")
    library = Path(library)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    for stale in OUTPUTS:
        (output / stale).unlink(missing_ok=True)

    # Yosys caches the Liberty data it hands to abc under the file's path, so
    # every run reads its library from a folder made for that run alone.
    work = Path(tempfile.mkdtemp(prefix="muvec-map-", dir="/tmp"))
    try:
        fresh = work / library.name
        shutil.copyfile(library, fresh)
        return mapped(fresh, design, top, output, name or f"the library {library}")
    finally:
        shutil.rmtree(work, ignore_errors=True)


def mapped(library, design, top, output, name):
    cells = library_cells(library)
    reasons = missing_kinds(cells)
    status, text = yosys("map", output, design, top, library=library)
    left_out = left_out_by_abc(cells)
    if reasons:
        if left_out:
            reasons.append("abc leaves out " + ", ".join(f"{name} ({why})" for name, why in left_out.items()))
        said = f"; yosys stopped with: {failure(text)}" if status != 0 else ""
        raise KitError(f"{name} lacks cells abc needs: {'; '.join(reasons)}{said}")
    if status != 0:
        raise KitError(f"yosys could not map {design} onto {name}: {failure(text)} "
                       f"(log {output / 'map.log'})")

    netlist = output / "mapped.v"
    if not netlist.is_file():
        raise KitError(f"yosys wrote no mapped netlist ({netlist})")
    stat, area = stat_counts(output / "stat.json", top)
    counts = check_netlist(netlist, design, top, library, output)
    if stat != counts:
        raise KitError(f"stat JSON counts {stat} differ from the cells of {netlist}, {counts}")
    proven = prove(netlist, design, top, library, output)

    result = {"library": name, "design": str(design), "top": top, "cells": counts,
              "area": area, "left_out_by_abc": left_out, "equivalence": proven}
    (output / "map.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def listed_files(corner):
    """The cell file of every listed cell that the kit step did not refuse."""
    data = load_kit(corner)
    files = []
    for cell in data["listed"]:
        if data["cells"][cell]["refused"] is not None:
            continue
        path = project.cell_liberty(corner, cell)
        if not path.is_file():
            raise KitError(f"{cell} has no cell file {path}, so the mapping cannot use it; run make liberty")
        files.append(path)
    return files


# support cells of the default library, by the kind abc needs
SUPPORT = {"inverter": "inv_1", "buffer": "buf_1", "two-input": "nand2_1"}


def support_files(corner, library, default=None):
    """The default library's cell files that give a library the kinds it lacks; default
    is the default library's build folder."""
    kinds = lacking_kinds(library_cells(library))
    if not kinds:
        return []
    default = Path(default or project.BUILD_ROOT / project.DEFAULT_LIBRARY)
    files = [default / "cells" / corner / f"{SUPPORT[kind]}.lib" for kind in kinds]
    missing = [path for path in files if not path.is_file()]
    if missing:
        raise KitError(f"the library lacks {', '.join(kinds)} cells, and the default library's support cell "
                       f"files {' '.join(map(str, missing))} are not built; run make for "
                       f"{project.DEFAULT_LIBRARY} first")
    return files


def run(corner, folder, design, top, output, kit=None, files=None, support=False, default=None):
    """Merge the cell files (every one in the folder unless named) into one library and map the design onto it.
    With support, a library without an inverter, a buffer or a two-input gate takes the default library's,
    whose build folder is default."""
    if shutil.which("yosys") is None:
        raise KitError("yosys is not on PATH, so the mapping cannot run")
    folder = Path(folder)
    files = sorted(folder.glob("*.lib")) if files is None else list(files)
    if not files:
        raise KitError(f"{folder} holds no cell file; run make liberty first")
    work = Path(tempfile.mkdtemp(prefix="muvec-merge-", dir="/tmp"))
    try:
        library = liberty.merge(corner, files, work / f"muvec_{corner}.lib", kit=kit)
        extra = support_files(corner, library, default) if support else []
        name = f"the library merged from {folder}"
        if extra:
            default_kit = Path(default or project.BUILD_ROOT / project.DEFAULT_LIBRARY) / "kit" / f"{corner}.json"
            header = liberty.header_lines(corner, load_kit(corner, default_kit)["header"])
            groups = [group for path in extra for _, group in liberty.cell_groups(path, header)]
            text = library.read_text().rstrip()
            library.write_text(text[:text.rindex("}")] + "\n".join(groups) + "\n}\n")
            name += f" with the default library's support cells {', '.join(path.stem for path in extra)}"
        result = map_library(library, design, top, output, name=name)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    result["cell_files"] = [str(path) for path in files]
    result["support_files"] = [str(path) for path in extra]
    (Path(output) / "map.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(step, argv):
    parser = argparse.ArgumentParser(prog=f"muvec {step}")
    parser.add_argument("--corner", default="tt", choices=sorted(project.CORNERS))
    parser.add_argument("--cells", type=Path, help="folder of cell files (default build/LIBRARY/cells/CORNER)")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--output", type=Path, help="folder for the results (default build/LIBRARY/map/CORNER)")
    args = parser.parse_args(argv)
    folder = args.cells or project.cells_folder(args.corner)
    output = args.output or project.BUILD / "map" / args.corner
    files = None if args.cells else listed_files(args.corner)

    support = args.cells is None and project.LIBRARY != project.DEFAULT_LIBRARY
    result = run(args.corner, folder, args.design, args.top, output, files=files, support=support)
    print(f"map {args.corner}: {args.top} onto {len(result['cell_files'])} cell files, "
          f"area {result['area']:g}, {result['equivalence']}")
    if result["support_files"]:
        print(f"  with the default library's support cells, which the library lacks: "
              f"{' '.join(result['support_files'])}")
    for kind, count in result["cells"].items():
        print(f"  {kind}: {count}")
    for name, why in result["left_out_by_abc"].items():
        print(f"  left out by abc: {name}, {why}")

    # the written library itself, once it holds a cell
    if args.cells is None and not project.merged_cells(args.corner):
        print(f"map {args.corner}: the written library holds no cell, so no design is mapped onto it "
              f"(every cell misses a gate; the cells stand in {project.relative(project.PENDING)})")
    elif args.cells is None:
        written = project.library_file(args.corner)
        result = map_library(written, args.design, args.top, output / "written",
                             name=f"the written library {project.relative(written)}")
        print(f"map {args.corner}: {args.top} onto the written library, {len(project.merged_cells(args.corner))} "
              f"cells, area {result['area']:g}, {result['equivalence']}")
        for kind, count in result["cells"].items():
            print(f"  {kind}: {count}")
    return 0
