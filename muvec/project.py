import argparse
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("MUVEC_BUILD", ROOT / "build"))
TEMPLATES = ROOT / "templates"
SIGNOFF_CONFIG = ROOT / "signoff" / "muvec.toml"
PENDING = ROOT / "signoff" / "pending"

PREFIX = "sky130_fd_sc_hd__"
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
    liberty: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 25.0, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
}
# the corner whose kit file decides a cell's netlists, which every corner shares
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


def kit_liberty(corner):
    return kit_file("libs.ref", "sky130_fd_sc_hd", "lib", CORNERS[corner].liberty)


def kit_lef():
    return kit_file("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")


def kit_spice():
    return kit_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def kit_layout(cell):
    return kit_file("libs.ref", "sky130_fd_sc_hd", "mag", f"{full_name(cell)}.mag")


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


def full_name(cell):
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def short_name(cell):
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell


def library_cells(config=None):
    """The cell list, [library] cells of the signoff configuration, the one place it is set."""
    config = config or SIGNOFF_CONFIG
    try:
        with open(config, "rb") as handle:
            names = tomllib.load(handle)["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise KitError(f"{config} has no readable [library] cells: {error}") from None
    shown = relative(config)
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise KitError(f"[library] cells in {shown} is not a list of cell names such as \"{PREFIX}inv_1\"")
    if not names:
        raise KitError(f"[library] cells in {shown} is empty; list at least one cell, such as \"{PREFIX}inv_1\"")
    wrong = [name for name in names if not name.startswith(PREFIX)]
    if wrong:
        raise KitError(f"[library] cells in {shown} names {' '.join(wrong)}, not {PREFIX}CELL")
    cells = [short_name(name) for name in names]
    twice = sorted({full_name(cell) for cell in cells if cells.count(cell) > 1})
    if twice:
        raise KitError(f"[library] cells in {shown} names {' '.join(twice)} more than once; keep one of each")
    return cells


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
