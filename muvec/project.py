import argparse
import json
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
PENDING = ROOT / "signoff" / "pending"

# library under check
# The default library's configuration keeps the name of its locked limits,
# muvec.toml; every other library has signoff/LIBRARY.toml.
DEFAULT_LIBRARY = "sky130_fd_sc_hd"
LIBRARY = os.environ.get("MUVEC_LIBRARY") or DEFAULT_LIBRARY
BUILD_ROOT = Path(os.environ.get("MUVEC_BUILD", ROOT / "build"))
BUILD = BUILD_ROOT / LIBRARY

SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")
VIEWS = ("extracted", "plain")


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    # the kit's Liberty file of a kit library is LIBRARY__TABLE.lib
    table: str
    # nom_process and operating_conditions process, 1.0 in the kit's tt, ss and ff tables alike
    nom_process: float


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 25.0, "tt_025C_1v80", 1.0),
    "ss_n40C_1v60": Corner("ss_n40C_1v60", "ss", 1.6, -40.0, "ss_n40C_1v60", 1.0),
    "ff_n40C_1v95": Corner("ff_n40C_1v95", "ff", 1.95, -40.0, "ff_n40C_1v95", 1.0),
    "ss_125C_1v60": Corner("ss_125C_1v60", "ss", 1.6, 125.0, "ss_125C_1v60", 1.0),
    "ff_125C_1v95": Corner("ff_125C_1v95", "ff", 1.95, 125.0, "ff_125C_1v95", 1.0),
}
# the corner whose kit file decides a cell's netlists and states, which every corner shares
LAYOUT_CORNER = "tt"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise KitError(f"no kit at {path}")
    return path


def kit_file(*parts):
    path = pdk_root().joinpath(*parts)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def config_path(library):
    return ROOT / "signoff" / ("muvec.toml" if library == DEFAULT_LIBRARY else f"{library}.toml")


SIGNOFF_CONFIG = config_path(LIBRARY)


@dataclass(frozen=True)
class Library:
    name: str
    prefix: str
    config: Path
    liberty: dict
    lef: Path
    spice: Path
    # layout path with {cell} for the cell's full name, a .mag as signoff reads it
    layout: str
    # views taken from the kit's libs.ref, by the library's name
    kit: bool

    def layout_of(self, cell):
        return Path(self.layout.replace("{cell}", cell))


def read_config(config=None):
    config = Path(config or SIGNOFF_CONFIG)
    try:
        with open(config, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise KitError(f"library configuration missing: {relative(config)}") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{relative(config)} does not read as TOML: {error}") from None


def expand(text, variables, config):
    """A configuration path with $PDK_ROOT and [vars] entries put in, as signoff reads it."""
    def value(match):
        name = match.group(1) or match.group(2)
        if name == "PDK_ROOT":
            return os.environ.get("PDK_ROOT") or ""
        if name in variables and isinstance(variables[name], str):
            return variables[name]
        raise KitError(f"{relative(config)}: path '{text}' names ${name}, which is neither PDK_ROOT nor in [vars]")
    path = Path(re.sub(r"\$(?:\{(\w+)\}|(\w+))", value, text))
    return path if path.is_absolute() else ROOT / path


def library_view(config, variables, entry, key, what):
    if not isinstance(entry.get(key), str):
        raise KitError(f"{relative(config)}: [library] {key}, the library's {what}, is not set")
    path = expand(entry[key], variables, config)
    if not path.exists():
        raise KitError(f"{relative(config)}: [library] {key} {path} is missing")
    return path


def describe(config=None):
    """The library under check, as its configuration describes it."""
    config = Path(config or SIGNOFF_CONFIG)
    data = read_config(config)
    variables = data.get("vars", {})
    entry = data.get("library", {})
    if not isinstance(variables, dict) or not isinstance(entry, dict):
        raise KitError(f"{relative(config)}: [vars] or [library] is not a table")
    name, prefix = naming(variables, config)
    views = [key for key in ("lef", "schematic", "layout") if key in entry]

    # a kit library
    if not views:
        folder = pdk_root() / "libs.ref" / name
        if not folder.is_dir():
            raise KitError(f"{relative(config)}: no [library] lef, schematic and layout, and the kit has no "
                           f"library {name} at {folder}")
        # a corner whose table the kit does not ship has no entry
        liberty = {corner: folder / "lib" / f"{name}__{settings.table}.lib" for corner, settings in CORNERS.items()
                   if (folder / "lib" / f"{name}__{settings.table}.lib").is_file()}
        return Library(name, prefix, config, liberty, folder / "lef" / f"{name}.lef",
                       folder / "spice" / f"{name}.spice", str(folder / "mag" / "{cell}.mag"), True)

    # a library of its own views
    spice = library_view(config, variables, entry, "schematic", "SPICE subcircuits")
    if spice.suffix.lower() == ".cdl":
        raise KitError(f"{relative(config)}: [library] schematic {spice} is CDL, which ngspice cannot read "
                       f"as it is (\"can't find model 'pfet_01v8_hvt'\"); give the SPICE subcircuits")
    liberty = {}
    for corner in CORNERS:
        key = f"liberty_{corner}"
        if key in variables:
            if not isinstance(variables[key], str):
                raise KitError(f"{relative(config)}: [vars] {key} is not a path")
            liberty[corner] = expand(variables[key], variables, config)
    if not liberty:
        raise KitError(f"{relative(config)}: [vars] gives no liberty_CORNER, the library's Liberty file")
    layout = entry.get("layout")
    if not isinstance(layout, str) or "{cell}" not in layout or Path(layout).suffix != ".mag":
        raise KitError(f"{relative(config)}: [library] layout, the cells' layouts, is not a .mag path with {{cell}}")
    folder = expand(str(Path(layout).parent), variables, config)
    if not folder.is_dir():
        raise KitError(f"{relative(config)}: [library] layout folder {folder} is missing")
    return Library(name, prefix, config, liberty, library_view(config, variables, entry, "lef", "LEF"), spice,
                   str(folder / Path(layout).name), False)


def config_name(config=None):
    """The name signoff gives the library's configuration, the first word of its pending keys."""
    config = Path(config or SIGNOFF_CONFIG)
    name = read_config(config).get("name", config.stem)
    if not isinstance(name, str) or not name:
        raise KitError(f"{relative(config)}: name is not a name")
    return name


def library_file_of(path, what):
    if not path.is_file():
        raise KitError(f"{what} missing: {path}")
    return path


def kit_liberty(corner):
    library = describe()
    if corner not in library.liberty:
        raise KitError(f"{relative(library.config)} gives no Liberty file of {library.name} at corner {corner}")
    return library_file_of(library.liberty[corner], "library file")


def kit_lef():
    return library_file_of(describe().lef, "library file")


def kit_spice():
    return library_file_of(describe().spice, "library file")


def kit_layout(cell):
    return library_file_of(describe().layout_of(full_name(cell)), "library file")


def magic_rc():
    return kit_file("libs.tech", "magic", "sky130A.magicrc")


def model_lines(corner):
    """Lines that load the corner's models without scanning every section."""
    library = kit_file("libs.tech", "combined", "sky130.lib.spice")
    section = CORNERS[corner].process
    text = library.read_text()
    match = re.search(rf"^\.lib {section}\s*$(.*?)^\.endl {section}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"no section '{section}' in {library}")
    lines = []
    for line in match.group(1).splitlines():
        line = line.strip()
        if line.lower().startswith(".param"):
            lines.append(line)
        elif line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip('"')
            path = library.parent / name
            if not path.is_file():
                raise KitError(f"model file missing: {path}")
            lines.append(f".include {path}")
    if not any(line.startswith(".include") for line in lines):
        raise KitError(f"section '{section}' of {library} includes no model file")
    return lines


def spiceinit():
    """The run folder's .spiceinit: the kit's own ngspice start-up, then one thread a run."""
    startup = kit_file("libs.tech", "ngspice", "spinit").read_text()
    return startup + ("" if startup.endswith("\n") else "\n") + "set num_threads=1\n"


def write_spiceinit(folder):
    # The kit's start-up sets ngbehavior=hsa, under which a W = 1 pfet_01v8_hvt
    # takes the size bin that starts at 1 um, as the kit intends.
    (Path(folder) / ".spiceinit").write_text(spiceinit())


def check_ladder(ladder):
    """Refuse a gmin ladder unless its points are positive and strictly falling."""
    if not isinstance(ladder, (list, tuple)) or not ladder:
        raise KitError(f"gmin ladder {ladder!r} is not a list of points")
    for gmin in ladder:
        if isinstance(gmin, bool) or not isinstance(gmin, (int, float)) or not (math.isfinite(gmin) and gmin > 0):
            raise KitError(f"gmin ladder point {gmin!r} is not a positive conductance")

    # A repeated point weighs twice in the fit and moves the intercept.
    for higher, lower in zip(ladder, ladder[1:]):
        if not lower < higher:
            raise KitError(f"gmin ladder does not fall strictly: {lower:g} follows {higher:g}")


def naming(variables, config):
    """The library's name and cell-name prefix from its [vars], NAME__ when no prefix is given."""
    if not isinstance(variables, dict):
        raise KitError(f"{relative(config)}: [vars] is not a table")
    name = variables.get("library", DEFAULT_LIBRARY)
    prefix = variables.get("prefix", f"{name}__")
    if not isinstance(name, str) or not isinstance(prefix, str) or not prefix:
        raise KitError(f"{relative(config)}: [vars] library or prefix is not a name")
    return name, prefix


def prefix(config=None):
    """The cell-name prefix of the library under check."""
    config = config or SIGNOFF_CONFIG
    return naming(read_config(config).get("vars", {}), config)[1]


def full_name(cell):
    start = prefix()
    return cell if cell.startswith(start) else start + cell


def short_name(cell):
    start = prefix()
    return cell[len(start):] if cell.startswith(start) else cell


def library_cells(config=None):
    """The cell list, [library] cells of the signoff configuration, the one place it is set."""
    config = config or SIGNOFF_CONFIG
    try:
        names = read_config(config)["library"]["cells"]
    except (KeyError, TypeError) as error:
        raise KitError(f"{config} has no readable [library] cells: {error}") from None
    shown = relative(config)
    start = prefix(config)
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise KitError(f"[library] cells in {shown} is not a list of cell names such as \"{start}inv_1\"")
    if not names:
        raise KitError(f"[library] cells in {shown} is empty; list at least one cell, such as \"{start}inv_1\"")
    wrong = [name for name in names if not name.startswith(start)]
    if wrong:
        raise KitError(f"[library] cells in {shown} names {' '.join(wrong)}, not {start}CELL")
    cells = [name[len(start):] for name in names]
    twice = sorted({start + cell for cell in cells if cells.count(cell) > 1})
    if twice:
        raise KitError(f"[library] cells in {shown} names {' '.join(twice)} more than once; keep one of each")
    return cells


def library_corners(config=None):
    """The corners the library is built at: the [[corner]] names of its signoff configuration,
    those of its included file first."""
    config = Path(config or SIGNOFF_CONFIG)
    data = read_config(config)
    entries = []
    include = data.get("include")
    if include is not None:
        if not isinstance(include, str):
            raise KitError(f"{relative(config)}: include is not a path")
        entries += read_config(ROOT / include).get("corner", [])
    entries += data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise KitError(f"{relative(config)}: [[corner]] is not a list of tables")
    # an entry of the same name adds keys to the included one, as signoff reads it
    names = [entry.get("name") for entry in entries]
    unknown = [str(name) for name in names if name not in CORNERS]
    if unknown:
        raise KitError(f"{relative(config)}: corner {' '.join(unknown)} is not one of {' '.join(CORNERS)}")
    if LAYOUT_CORNER not in names:
        raise KitError(f"{relative(config)}: no corner {LAYOUT_CORNER}, whose kit files every corner's netlists follow")
    return [name for name in CORNERS if name in names]


def not_listed(cell):
    return KitError(f"{cell} is not in the cell list; add {full_name(cell)} to [library] cells in "
                    f"{relative(SIGNOFF_CONFIG)} and run make")


def relative(path):
    """A path under the project as it is named from the project's root."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_if_changed(path, text):
    """Write text unless the file already holds it, so that make sees no change."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    staged = path.with_name(path.name + ".staged")
    staged.write_text(text)
    staged.replace(path)
    return True


def signoff_netlist(cell):
    return BUILD / "extracted" / f"{full_name(cell)}.spice"


def netlist(cell, view):
    return BUILD / "netlist" / view / f"{cell}.spice"


def kit_json(corner):
    return BUILD / "kit" / f"{corner}.json"


def kit_folder(corner):
    return BUILD / "kit" / corner


def kit_cell_json(corner, cell):
    return kit_folder(corner) / f"{cell}.json"


def kit_make(corner):
    return BUILD / "kit" / f"{corner}.mk"


def states_json(cell):
    return BUILD / "states" / f"{cell}.json"


def run_folder(corner, cell, view):
    return BUILD / "runs" / corner / cell / view


def measure_json(corner, cell, view):
    return BUILD / "measure" / corner / f"{cell}.{view}.json"


def cells_folder(corner):
    return BUILD / "cells" / corner


def cell_liberty(corner, cell):
    return cells_folder(corner) / f"{cell}.lib"


def unsolved_file(corner, cell):
    return cells_folder(corner) / f"{cell}.unsolved"


def refused_file(corner, cell):
    return cells_folder(corner) / f"{cell}.refused"


def check_folder(corner):
    return BUILD / "check" / corner


def library_file(corner):
    return BUILD / "lib" / corner / "muvec.lib"


def merged_cells(corner):
    """The cells the written library of the corner holds, from the library step's decision."""
    path = check_folder(corner) / "library.json"
    if not path.is_file():
        raise KitError(f"{relative(path)} is missing; run make")
    try:
        records = json.loads(path.read_text())["cells"]
        return [cell for cell, record in records.items() if record["merged"] is True]
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise KitError(f"{relative(path)} is not the library step's decision: {error}") from None


def view_arguments(step, argv):
    """CELL, --view and --corner of the per-view steps."""
    parser = argparse.ArgumentParser(prog=f"muvec {step}")
    parser.add_argument("cell")
    parser.add_argument("--view", choices=VIEWS, required=True)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    return parser.parse_args(argv)


def commit():
    """The commit of the tree, and whether it had uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise KitError(f"cannot name the commit: {error}") from None
    return f"commit {head}" + (" with uncommitted changes" if changed else "")
