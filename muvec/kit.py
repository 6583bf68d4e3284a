import argparse
import copy
import hashlib
import json
import re
import time
from collections import Counter
from pathlib import Path

from . import project, storage
from .project import KitError

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
NOMINALS = ("nom_process", "nom_temperature", "nom_voltage")
THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
CONDITIONS = ("process", "temperature", "voltage")
PG_ATTRIBUTES = ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")
PIN_ATTRIBUTES = ("direction", "function", "related_power_pin", "related_ground_pin")
OPTIONAL_PIN_ATTRIBUTES = ("function", "three_state")
TEST_PIN_ATTRIBUTES = ("direction", "function", "signal_type")
FF_ATTRIBUTES = ("clocked_on", "next_state", "clear", "preset")
UNCARRIED = ("latch", "statetable", "bus", "bundle")
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
PREFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

CELL_GROUP = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"()\s]+)"?[ \t]*\)[ \t]*\{', re.M)
GROUP_TOKEN = re.compile(r'"|/\*|\{|\}')


def power_scale(unit):
    """Watts per unit of a Liberty power unit such as "1nW"."""
    match = re.fullmatch(r"(1|10|100)([munpf]?)W", unit.strip())
    if not match:
        raise KitError(f"leakage_power_unit '{unit}' is not a Liberty power unit")
    return float(match.group(1)) * PREFIXES.get(match.group(2), 1.0)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {what} {path}: {error}") from None


# Liberty cut

def group_end(text, start, source, name):
    depth = 0
    position = start
    while True:
        match = GROUP_TOKEN.search(text, position)
        if not match:
            raise KitError(f"{source}: group of cell {name} is not closed")
        token = match.group()
        if token == '"':
            close = text.find('"', match.end())
            if close < 0:
                raise KitError(f"{source}: string in cell {name} is not closed")
            position = close + 1
        elif token == "/*":
            close = text.find("*/", match.end())
            if close < 0:
                raise KitError(f"{source}: comment in cell {name} is not closed")
            position = close + 2
        else:
            depth += 1 if token == "{" else -1
            position = match.end()
            if depth == 0:
                return position


def cut_liberty(text, names, source):
    """The header and the named cell groups, closed as one library."""
    groups = {}
    for match in CELL_GROUP.finditer(text):
        groups.setdefault(match.group(1), match)
    if not groups:
        raise KitError(f"{source}: no cell group found")
    first = min(match.start() for match in groups.values())
    parts = [text[:first]]
    for name in names:
        match = groups.get(name)
        if match is None:
            raise KitError(f"cell {name} is not in the kit Liberty {source}")
        parts.append(text[match.start():group_end(text, match.end() - 1, source, name)])
        parts.append("\n")
    parts.append("}\n")
    return "".join(parts)


# Attribute values

def plain(value):
    from liberty.types import EscapedString
    return value.value if isinstance(value, EscapedString) else value


def single(group, name, where):
    values = group.get_attributes(name)
    if not values:
        raise KitError(f"{where}: no {name}")
    if len(values) > 1:
        raise KitError(f"{where}: {len(values)} values of {name}")
    return plain(values[0])


def text_of(group, name, where):
    value = single(group, name, where)
    if not isinstance(value, str):
        raise KitError(f"{where}: {name} is {value!r}, not a string")
    return value


def number_of(group, name, where):
    value = single(group, name, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{where}: {name} is {value!r}, not a number")
    return float(value)


# Header

def read_header(library, source):
    where = f"{source} header"
    header = {"library": plain(library.args[0]) if library.args else None}
    if not isinstance(header["library"], str):
        raise KitError(f"{where}: library group has no name")
    header["delay_model"] = text_of(library, "delay_model", where)
    for name in UNITS:
        header[name] = text_of(library, name, where)
    load = single(library, "capacitive_load_unit", where)
    if not isinstance(load, list) or len(load) != 2:
        raise KitError(f"{where}: capacitive_load_unit is {load!r}")
    scale, unit = plain(load[0]), plain(load[1])
    if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not isinstance(unit, str):
        raise KitError(f"{where}: capacitive_load_unit is {load!r}")
    header["capacitive_load_unit"] = [float(scale), unit]
    for name in NOMINALS:
        header[name] = number_of(library, name, where)
    default = text_of(library, "default_operating_conditions", where)
    header["default_operating_conditions"] = default
    groups = library.get_groups("operating_conditions", default)
    if len(groups) != 1:
        raise KitError(f"{where}: {len(groups)} operating_conditions groups named {default}")
    conditions = {"name": default}
    for name in CONDITIONS:
        conditions[name] = number_of(groups[0], name, f"{where} operating_conditions {default}")
    conditions["tree_type"] = text_of(groups[0], "tree_type", f"{where} operating_conditions {default}")
    header["operating_conditions"] = conditions
    header["voltage_map"] = {}
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise KitError(f"{where}: voltage_map {entry!r}")
        name, voltage = plain(entry[0]), plain(entry[1])
        if not isinstance(name, str) or isinstance(voltage, bool) or not isinstance(voltage, (int, float)):
            raise KitError(f"{where}: voltage_map {entry!r}")
        header["voltage_map"][name] = float(voltage)
    missing = [name for name in SUPPLIES if name not in header["voltage_map"]]
    if missing:
        raise KitError(f"{where}: no voltage_map for {' '.join(missing)}")
    header["thresholds"] = {name: number_of(library, name, where) for name in THRESHOLDS}
    power_scale(header["leakage_power_unit"])
    return header


def check_header(header, corner, source):
    expected = f"{project.describe().name}__{project.CORNERS[corner].table}"
    if header["library"] != expected:
        raise KitError(f"{source}: library {header['library']} is not {expected} of corner {corner}")
    vdd = project.CORNERS[corner].vdd
    temperature = project.CORNERS[corner].temperature
    conditions = header["operating_conditions"]
    supply = header["voltage_map"].get("VPWR")
    voltages = (("nom_voltage", header["nom_voltage"]),
                ("operating_conditions voltage", conditions["voltage"]),
                ("voltage_map VPWR", supply))
    for name, value in voltages:
        if value != vdd:
            raise KitError(f"{source}: {name} {value} V is not the {corner} supply {vdd} V")
    for name, value in (("nom_temperature", header["nom_temperature"]),
                        ("operating_conditions temperature", conditions["temperature"])):
        if value != temperature:
            raise KitError(f"{source}: {name} {value} C is not the {corner} temperature {temperature} C")


# Cells

def read_cell(group, scale, source):
    name = plain(group.args[0])
    where = f"{source} cell {name}"
    for kind in UNCARRIED:
        if group.get_groups(kind):
            raise KitError(f"has a {kind} group, which muvec does not carry")
    cell = {"name": name, "liberty_area": number_of(group, "area", where)}

    cell["pg_pins"] = []
    for pg_pin in group.get_groups("pg_pin"):
        entry = {"name": plain(pg_pin.args[0])}
        for key in PG_ATTRIBUTES:
            if key in pg_pin or key in ("pg_type", "voltage_name"):
                entry[key] = text_of(pg_pin, key, f"{where} pg_pin {entry['name']}")
        cell["pg_pins"].append(entry)

    cell["pins"] = []
    for pin in group.get_groups("pin"):
        entry = {"name": plain(pin.args[0])}
        for key in PIN_ATTRIBUTES + OPTIONAL_PIN_ATTRIBUTES[1:]:
            if key in pin or key not in OPTIONAL_PIN_ATTRIBUTES:
                entry[key] = text_of(pin, key, f"{where} pin {entry['name']}")
        cell["pins"].append(entry)
    if not cell["pins"]:
        raise KitError(f"{where}: no pin groups")

    cell["ff"] = read_flop(group, where)
    tests = group.get_groups("test_cell")
    if len(tests) > 1:
        raise KitError(f"{where}: {len(tests)} test_cell groups")
    cell["test_cell"] = None
    if tests:
        pins = []
        for pin in tests[0].get_groups("pin"):
            entry = {"name": plain(pin.args[0])}
            for key in TEST_PIN_ATTRIBUTES:
                if key in pin or key == "direction":
                    entry[key] = text_of(pin, key, f"{where} test_cell pin {entry['name']}")
            pins.append(entry)
        cell["test_cell"] = {"ff": read_flop(tests[0], f"{where} test_cell"), "pins": pins}

    # A draft library may give a state no value yet, and its cell no
    # cell_leakage_power; a value that is there must be a number.
    cell["leakage"] = []
    for state in group.get_groups("leakage_power"):
        when = text_of(state, "when", f"{where} leakage_power")
        value = None
        if "value" in state:
            try:
                value = number_of(state, "value", f"{where} leakage_power {when}") * scale
            except KitError as error:
                raise GarbledValue(str(error), name, when) from None
        cell["leakage"].append({"when": when, "power": value})
    cell["cell_leakage_power"] = None
    if "cell_leakage_power" in group:
        try:
            cell["cell_leakage_power"] = number_of(group, "cell_leakage_power", where) * scale
        except KitError as error:
            raise GarbledValue(str(error), name, None) from None
    return cell


class GarbledValue(KitError):
    """A leakage value that is there but is no number, which stops the kit step."""

    def __init__(self, message, cell, when):
        super().__init__(message)
        self.cell, self.when = cell, when


def value_line(text, error):
    """The line of the Liberty text that holds a garbled value, counted from 1."""
    start = next((match.start() for match in CELL_GROUP.finditer(text) if match.group(1) == error.cell), 0)
    if error.when is None:
        found = re.compile(r"^\s*cell_leakage_power\s*:", re.M).search(text, start)
    else:
        found = re.compile(rf'^\s*when\s*:\s*"{re.escape(error.when)}"', re.M).search(text, start)
        if found:
            found = re.compile(r"^\s*value\s*:", re.M).search(text, found.end()) or found
    return text.count("\n", 0, found.start() if found else start) + 1


def read_flop(group, where):
    """The ff group's state names and attributes, or None."""
    flops = group.get_groups("ff")
    if len(flops) > 1:
        raise KitError(f"{where}: {len(flops)} ff groups")
    if not flops:
        return None
    attributes = {attribute.name: plain(attribute.value) for attribute in flops[0].attributes}
    if any(not isinstance(value, str) for value in attributes.values()):
        raise KitError(f"{where}: ff attributes {attributes}")
    return {"names": [plain(arg) for arg in flops[0].args], "attributes": attributes}


def lef_area(text, name, path):
    start = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$", text, re.M)
    if not start:
        raise KitError(f"cell {name} is not in the kit LEF {path}")
    end = re.compile(rf"^\s*END\s+{re.escape(name)}\s*$", re.M).search(text, start.end())
    if not end:
        raise KitError(f"{path}: MACRO {name} has no END")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text[start.end():end.start()], re.M)
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except (AttributeError, ValueError):
        raise KitError(f"{path}: MACRO {name} has no readable SIZE") from None
    return round(width * height, 6)


def spice_subcircuits(path):
    """Ports and text digest of each subcircuit of a SPICE file."""
    text = read_text(path, "SPICE netlist")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    subckts = {}
    name = None
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            name = words[1] if words[1] not in subckts else None
            if name:
                subckts[name] = {"ports": [word for word in words[2:] if "=" not in word], "text": []}
        if name:
            subckts[name]["text"].append(line)
        if words[:1] and words[0].lower() == ".ends":
            name = None
    if not subckts:
        raise KitError(f"{path}: no .subckt found")
    return {name: {"ports": entry["ports"], "digest": digest("\n".join(entry["text"]).encode())}
            for name, entry in subckts.items()}


def digest(data):
    return hashlib.sha256(data).hexdigest()


def layout_digest(name):
    path = project.kit_layout(name)
    try:
        return digest(path.read_bytes())
    except OSError as error:
        raise KitError(f"cannot read the layout {path}: {error}") from None


def gds_refusal(layout):
    """Fail a library layout whose GDS_FILE property points into the kit's GDS.

    Magic writes the structure that GDS_FILE, GDS_START and GDS_END name in
    place of the layout in the file, so a .mag copied from the kit and edited
    is extracted as the kit's own cell."""
    root = str(project.pdk_root().parent)
    for line in layout.read_text(errors="replace").splitlines():
        words = line.split(None, 2)
        if words[:2] == ["string", "GDS_FILE"] and len(words) == 3:
            target = words[2]
            if "PDK_ROOT" in target or target.startswith(root) or "libs.ref/" in target:
                raise KitError(f"{layout}: GDS_FILE points into the kit's GDS ({target}), so Magic would write "
                               f"the kit's structure; remove its GDS_FILE, GDS_START and GDS_END lines")


def flop_refusal(entry):
    """Why muvec cannot solve this flip-flop's stored states, or None."""
    flop = entry["ff"]
    if "clear" in flop["attributes"] and "preset" in flop["attributes"]:
        return "stores state with both clear and preset, and muvec models one of them"
    extra = sorted(set(flop["attributes"]) - set(FF_ATTRIBUTES))
    if extra:
        return f"stores state with ff attributes {' '.join(extra)}, which muvec does not model"
    if not re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*", flop["attributes"].get("clocked_on", "").strip()):
        return "stores state clocked on an expression, and muvec models a clock pin"
    if len(flop["names"]) != 2:
        return f"stores state in ff ({', '.join(flop['names'])}), not in a true and an inverted variable"
    try:
        storage.shown(entry)
    except KitError as error:
        return f"stores state, and its outputs are not the stored variable and its inverse ({error})"
    return None


def refusal(entry):
    """Why muvec cannot characterise this cell today, or None."""
    if entry["ff"] is not None:
        reason = flop_refusal(entry)
        if reason:
            return reason
    pg_pins = {pg_pin["name"] for pg_pin in entry["pg_pins"]}
    if pg_pins != set(SUPPLIES):
        return f"has pg_pins {' '.join(sorted(pg_pins))}, and muvec supplies only {' '.join(SUPPLIES)}"
    if not entry["inputs"]:
        return "has no input pin, so it has no input vector to solve"
    for pin in entry["pins"]:
        if pin["direction"] not in ("input", "output"):
            return f"has pin {pin['name']} of direction {pin['direction']}, and muvec carries only inputs and outputs"
        if pin["direction"] == "output" and "function" not in pin:
            return f"has output {pin['name']} without a function"
    return None


def read_entry(library, name, area, ports, scale, source):
    """The kit data of one cell; a cell muvec cannot carry gets its reason only."""
    groups = library.get_groups("cell", name)
    try:
        entry = read_cell(groups[0], scale, source)
        liberty_ports = {pin["name"] for pin in entry["pins"] + entry["pg_pins"]}
        if liberty_ports != set(ports):
            raise KitError(f"has SPICE ports {' '.join(ports)}, which are not its Liberty pins "
                           f"{' '.join(sorted(liberty_ports))} in {source}")
    except GarbledValue:
        raise
    except KitError as error:
        return {"name": name, "refused": str(error)}
    directions = {pin["name"]: pin["direction"] for pin in entry["pins"]}
    cell = {
        "name": name,
        "area": area,
        "liberty_area": entry["liberty_area"],
        "ports": ports,
        "pg_pins": entry["pg_pins"],
        "pins": entry["pins"],
        "inputs": [port for port in ports if directions.get(port) == "input"],
        "ff": entry["ff"],
        "test_cell": entry["test_cell"],
        "leakage": entry["leakage"],
        "cell_leakage_power": entry["cell_leakage_power"],
    }
    cell["refused"] = refusal(cell)
    return cell


def known_corner(corner):
    if corner not in project.CORNERS:
        raise KitError(f"corner {corner} is not one of {' '.join(project.CORNERS)}")
    return corner


def read_kit(corner, cells, liberty=None, lef=None, spice=None):
    """Kit data of the cells from the corner's shipped table, with the seconds spent reading and parsing."""
    known_corner(corner)
    liberty = Path(liberty) if liberty else project.kit_liberty(corner)
    lef = Path(lef) if lef else project.kit_lef()
    spice = Path(spice) if spice else project.kit_spice()
    names = [project.full_name(cell) for cell in cells]
    if len(set(names)) != len(names):
        raise KitError(f"cells named twice: {' '.join(cells)}")

    started = time.perf_counter()
    text = read_text(liberty, "Liberty")
    cut = cut_liberty(text, names, liberty.name)
    cutting = time.perf_counter() - started
    # The parser is imported here, because its import takes about a second
    # and most steps read only the kit step's JSON.
    from liberty.parser import LibertyParserError, parse_liberty
    started = time.perf_counter()
    try:
        library = parse_liberty(cut)
    except LibertyParserError as error:
        message = " ".join(str(error).split())
        raise KitError(f"{liberty.name}: cannot parse header and {' '.join(cells)}: {message}") from None
    parsing = time.perf_counter() - started

    if library.group_name != "library":
        raise KitError(f"{liberty.name}: top group is {library.group_name}, not library")
    header = read_header(library, liberty.name)
    check_header(header, corner, liberty.name)
    scale = power_scale(header["leakage_power_unit"])

    lef_text = read_text(lef, "LEF")
    if not re.search(r"^\s*MACRO\s", lef_text, re.M):
        raise KitError(f"{lef}: no MACRO found")
    areas = {name: lef_area(lef_text, name, lef) for name in names}
    subckts = spice_subcircuits(spice)
    missing = [name for name in names if name not in subckts]
    if missing:
        raise KitError(f"cell {' '.join(missing)} is not in the kit SPICE {spice}")

    listed = [project.short_name(name) for name in names]
    data = {"corner": corner, "source": liberty.name, "shipped": True, "header": header, "listed": listed,
            "cells": {}}
    own_views = not project.describe().kit
    for cell, name in zip(cells, names):
        try:
            entry = read_entry(library, name, areas[name], subckts[name]["ports"], scale, liberty.name)
        except GarbledValue as error:
            raise KitError(f"{liberty}:{value_line(text, error)}: {error}") from None

        # The kit's files carry no useful dates, so the extraction follows their content.
        try:
            layout = layout_digest(name)
            if own_views:
                gds_refusal(project.kit_layout(name))
        except KitError as error:
            layout = None
            entry["refused"] = entry.get("refused") or str(error)
        entry["sources"] = {"spice": subckts[name]["digest"], "layout": layout}
        data["cells"][project.short_name(name)] = entry
    return data, {"cut": cutting, "parse": parsing}


# Corners

def layout_difference(entry, layout, corner):
    """How a cell's entry at the corner departs from its tt entry in what its netlists and states follow, or None."""
    tt = project.LAYOUT_CORNER
    for key in ("pg_pins", "pins"):
        here = {pin["name"]: pin for pin in entry[key]}
        there = {pin["name"]: pin for pin in layout[key]}
        if set(here) != set(there):
            return f"has {key} {' '.join(sorted(here))} at {corner} and {' '.join(sorted(there))} at {tt}"
        for name, pin in here.items():
            for attribute in sorted(set(pin) | set(there[name])):
                if pin.get(attribute) != there[name].get(attribute):
                    return (f"has {attribute} {pin.get(attribute)!r} on {key[:-1]} {name} at {corner} "
                            f"and {there[name].get(attribute)!r} at {tt}")
    for key in ("ff", "test_cell"):
        if entry[key] != layout[key]:
            return f"has the {key} group {json.dumps(entry[key])} at {corner} and {json.dumps(layout[key])} at {tt}"
    here = Counter(state["when"] for state in entry["leakage"])
    there = Counter(state["when"] for state in layout["leakage"])
    if here != there:
        extra, missing = here - there, there - here
        return (f"has leakage states {' '.join(extra.elements()) or 'none'} at {corner} that {tt} lacks, "
                f"and lacks {' '.join(missing.elements()) or 'none'} that {tt} has")
    return None


def follow_layout(data, layout):
    """Refuse at a shipped corner every cell refused at tt or differing from its tt entry."""
    tt = project.LAYOUT_CORNER
    for cell, entry in data["cells"].items():
        reason = layout["cells"][cell]["refused"]
        if reason is not None:
            entry["refused"] = f"refused at {tt}: {reason}"
        elif entry["refused"] is None:
            difference = layout_difference(entry, layout["cells"][cell], data["corner"])
            if difference:
                entry["refused"] = f"{difference}, and its netlists and states follow {tt}"
    return data


def corner_header(corner, layout_header, source):
    """The header of a corner without a shipped table: units and thresholds of tt, every
    voltage, temperature and process of the corner."""
    settings = project.CORNERS[corner]
    tt = project.CORNERS[project.LAYOUT_CORNER]
    header = {key: copy.deepcopy(layout_header[key])
              for key in ("delay_model", *UNITS, "capacitive_load_unit", "thresholds")}
    header["library"] = f"{project.describe().name}__{settings.table}"
    header["nom_process"] = settings.nom_process
    header["nom_temperature"] = settings.temperature
    header["nom_voltage"] = settings.vdd
    header["default_operating_conditions"] = settings.table
    header["operating_conditions"] = {"name": settings.table, "process": settings.nom_process,
                                      "temperature": settings.temperature, "voltage": settings.vdd,
                                      "tree_type": layout_header["operating_conditions"]["tree_type"]}

    # Only the supply rail and ground are known to move with the corner.
    header["voltage_map"] = {}
    for name, voltage in layout_header["voltage_map"].items():
        if voltage == tt.vdd:
            header["voltage_map"][name] = settings.vdd
        elif voltage == 0.0:
            header["voltage_map"][name] = 0.0
        else:
            raise KitError(f"{source}: voltage_map {name} is {voltage:g} V, neither 0 nor the {tt.name} supply "
                           f"{tt.vdd:g} V, so its voltage at {corner} is not known")
    check_header(header, corner, f"{corner} header made from {source}")
    return {key: header[key] for key in layout_header}


def without_table(corner, layout):
    """Kit data of a corner whose table the kit does not ship: tt's cells with no leakage value."""
    tt = project.LAYOUT_CORNER
    name = f"{project.describe().name}__{project.CORNERS[corner].table}.lib"
    data = {"corner": corner, "shipped": False,
            "source": f"{layout['source']}, for pins, states and units only, as {name} is not shipped",
            "header": corner_header(corner, layout["header"], layout["source"]),
            "listed": list(layout["listed"]), "cells": {}}
    for cell, entry in layout["cells"].items():
        entry = copy.deepcopy(entry)
        if "leakage" in entry:
            entry["leakage"] = [dict(state, power=None) for state in entry["leakage"]]
            entry["cell_leakage_power"] = None
        if entry["refused"] is not None:
            entry["refused"] = f"refused at {tt}: {entry['refused']}"
        data["cells"][cell] = entry
    return data


def load(corner, path=None):
    """The kit step's file, which must be for this corner and the present cell list."""
    built = path is None
    path = Path(path or project.kit_json(corner))
    if not path.is_file():
        raise KitError(f"{path} is missing; run make, which runs the kit step first")
    try:
        data = json.loads(path.read_text())
        made_for, cells = data["corner"], data["cells"]
        listed = data["listed"] if built else list(cells)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"{path} is not the kit step's file: {error}") from None
    if made_for != corner:
        raise KitError(f"{path} is for corner {made_for}, not {corner}")
    if built and listed != project.library_cells():
        raise KitError(f"{path} was made for the cells {' '.join(map(str, listed))}, not for [library] cells of "
                       f"{project.SIGNOFF_CONFIG.name}; run make")
    return data


def load_cell(corner, cell):
    """The kit step's file of one listed cell."""
    path = project.kit_cell_json(corner, cell)
    if not path.is_file():
        raise project.not_listed(cell)
    return load(corner, path)


def usable(data, cell):
    """The entry of a listed cell that the kit step did not refuse."""
    entry = data["cells"].get(cell)
    if entry is None:
        raise project.not_listed(cell)
    if entry.get("refused") is not None:
        raise KitError(f"{entry.get('name', cell)} was refused by the kit step: {entry['refused']}")
    return entry


def make_lines(data, corners):
    characterised = [cell for cell, entry in data["cells"].items() if entry["refused"] is None]
    refused = [cell for cell, entry in data["cells"].items() if entry["refused"] is not None]
    return [f"# Generated by python -m muvec kit from [library] cells and [[corner]] of {project.SIGNOFF_CONFIG.name}",
            f"FULL := {project.prefix()}",
            f"CHARACTERISED := {' '.join(characterised)}",
            f"REFUSED := {' '.join(refused)}",
            f"CORNERS := {' '.join(corners)}",
            f"SHIPPED := {'yes' if data['shipped'] else ''}".rstrip()]


def write_cell_files(data):
    """One file a listed cell, so that a change of one cell's entry or of the list
    remakes nothing for the others."""
    for stale in project.kit_folder(data["corner"]).glob("*.json"):
        if stale.stem not in data["cells"]:
            stale.unlink()
    for cell, entry in data["cells"].items():
        single = {key: value for key, value in data.items() if key not in ("cells", "listed")}
        single["cells"] = {cell: entry}
        project.write_if_changed(project.kit_cell_json(data["corner"], cell), json.dumps(single, indent=1) + "\n")


def write_notes(data):
    """One CELL.refused note a refused cell, and none for the others."""
    folder = project.cells_folder(data["corner"])
    for stale in folder.glob("*.refused"):
        if data["cells"].get(stale.stem, {}).get("refused") is None:
            stale.unlink()
    for cell, entry in data["cells"].items():
        if entry["refused"] is not None:
            project.write_if_changed(project.refused_file(data["corner"], cell),
                                     f"{entry['name']} refused by the kit step: {entry['refused']}\n")


def write_corner(data, corners):
    """The corner's kit file, .mk, cell files and refusal notes; whether the kit file changed."""
    corner = data["corner"]
    changed = project.write_if_changed(project.kit_json(corner), json.dumps(data, indent=1) + "\n")
    project.write_if_changed(project.kit_make(corner), "\n".join(make_lines(data, corners)) + "\n")
    write_cell_files(data)
    write_notes(data)
    return changed


def main(step, argv):
    parser = argparse.ArgumentParser(prog=f"muvec {step}")
    parser.add_argument("--corner", help="write this corner only")
    args = parser.parse_args(argv)

    if args.corner is not None:
        known_corner(args.corner)
    corners = project.library_corners()
    if args.corner is not None and args.corner not in corners:
        raise KitError(f"corner {args.corner} is not a [[corner]] of {project.relative(project.SIGNOFF_CONFIG)}, "
                       f"which names {' '.join(corners)}")
    written = [args.corner] if args.corner is not None else corners
    cells = project.library_cells()
    tables = project.describe().liberty

    # Every corner is read before any is written, so a failure leaves the last run's files.
    layout, seconds = read_kit(project.LAYOUT_CORNER, cells)
    loaded = []
    for corner in written:
        if corner == project.LAYOUT_CORNER:
            loaded.append((layout, seconds))
        elif corner in tables:
            data, timing = read_kit(corner, cells)
            loaded.append((follow_layout(data, layout), timing))
        else:
            loaded.append((without_table(corner, layout), None))

    for data, timing in loaded:
        corner = data["corner"]
        changed = write_corner(data, corners)
        output = f"{'wrote' if changed else 'no change to'} {project.relative(project.kit_json(corner))}"
        if timing is None:
            print(f"kit {corner}: {' '.join(cells)} from {data['source']}, {output}")
        else:
            print(f"kit {corner}: {' '.join(cells)} from {data['source']}, cut {timing['cut']:.2f} s, "
                  f"parsed {timing['parse']:.2f} s, {output}")
        for entry in data["cells"].values():
            if entry["refused"] is not None:
                print(f"kit {corner}: {entry['name']} refused: {entry['refused']}")
    return 0
