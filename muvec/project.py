import argparse
import os
import re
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


def kit_gds():
    return kit_file("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")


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


def full_name(cell):
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def short_name(cell):
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell


def library_cells(config=SIGNOFF_CONFIG):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    return [short_name(name) for name in data["library"]["cells"]]


def signoff_netlist(cell):
    return BUILD / "extracted" / f"{full_name(cell)}.spice"


def netlist(cell, view):
    return BUILD / "netlist" / view / f"{cell}.spice"


def kit_json(corner):
    return BUILD / "kit" / f"{corner}.json"


def states_json(cell):
    return BUILD / "states" / f"{cell}.json"


def run_folder(corner, cell, view):
    return BUILD / "runs" / corner / cell / view


def measure_json(corner, cell, view):
    return BUILD / "measure" / corner / f"{cell}.{view}.json"


def cell_liberty(corner, cell):
    return BUILD / "cells" / corner / f"{cell}.lib"


def unsolved_file(corner, cell):
    return BUILD / "cells" / corner / f"{cell}.unsolved"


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
