import argparse
import itertools
import json
import math
import re
from pathlib import Path

from . import project, storage
from .kit import CELL_GROUP, SUPPLIES, THRESHOLDS, UNITS, group_end, known_corner, power_scale, usable
from .project import KitError

COMMENT = "/* Written by muvec from its own ngspice runs of the extracted cell layouts. */"
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
CAPACITANCE_KEYS = ("capacitance", "rise_capacitance", "fall_capacitance")
LITERAL = re.compile(r"(!?)([A-Za-z_][A-Za-z0-9_]*)")


def number(value):
    return f"{value:.10g}"


def quoted(value):
    return f'"{value}"'


# Inputs

def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{what} missing: {path}")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise KitError(f"{what} {path} is not readable JSON: {error}") from None


def field(mapping, key, kind, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise KitError(f"{where}: no {key}")
    value = mapping[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KitError(f"{where}: {key} is {value!r}, not a number")
        return float(value)
    if not isinstance(value, kind):
        raise KitError(f"{where}: {key} is {value!r}, not {kind.__name__}")
    return value


def load_kit(path, corner):
    data = read_json(path, "kit data")
    where = f"kit data {path}"
    if field(data, "corner", str, where) != corner:
        raise KitError(f"{where} is for corner {data['corner']}, not {corner}")
    header = field(data, "header", dict, where)
    where = f"{where} header"
    field(header, "delay_model", str, where)
    for name in UNITS:
        field(header, name, str, where)
    load = field(header, "capacitive_load_unit", list, where)
    if len(load) != 2 or isinstance(load[0], bool) or not isinstance(load[0], (int, float)) \
            or not isinstance(load[1], str):
        raise KitError(f"{where}: capacitive_load_unit is {load!r}")
    for name in ("nom_process", "nom_temperature", "nom_voltage"):
        field(header, name, float, where)
    field(header, "default_operating_conditions", str, where)
    conditions = field(header, "operating_conditions", dict, where)
    field(conditions, "name", str, f"{where} operating_conditions")
    field(conditions, "tree_type", str, f"{where} operating_conditions")
    for name in ("process", "temperature", "voltage"):
        field(conditions, name, float, f"{where} operating_conditions")
    voltages = field(header, "voltage_map", dict, where)
    for name in SUPPLIES:
        field(voltages, name, float, f"{where} voltage_map")
    thresholds = field(header, "thresholds", dict, where)
    for name in THRESHOLDS:
        field(thresholds, name, float, f"{where} thresholds")
    power_scale(header["leakage_power_unit"])
    held_to_corner(header, corner, where)
    field(data, "cells", dict, f"kit data {path}")
    return data


def held_to_corner(header, corner, where):
    """Fail a header whose conditions or supplies are not the corner's.

    OpenSTA warns 1144 when default_operating_conditions names no group, and
    signoff reports a supply whose voltage_map is not its run voltage."""
    settings = project.CORNERS[known_corner(corner)]
    conditions = header["operating_conditions"]
    if header["default_operating_conditions"] != conditions["name"]:
        raise KitError(f"{where}: default_operating_conditions {header['default_operating_conditions']} is not the "
                       f"operating_conditions group {conditions['name']}")
    levels = {"nom_voltage": header["nom_voltage"], "operating_conditions voltage": conditions["voltage"]}
    levels |= {f"voltage_map {name}": header["voltage_map"][name] for name in ("VPWR", "VPB")}
    for name, value in levels.items():
        if value != settings.vdd:
            raise KitError(f"{where}: {name} is {value:g} V, not the {corner} supply {settings.vdd:g} V")
    for name in ("VGND", "VNB"):
        if header["voltage_map"][name] != 0.0:
            raise KitError(f"{where}: voltage_map {name} is {header['voltage_map'][name]:g} V, not 0 V")
    for name, value in (("nom_temperature", header["nom_temperature"]),
                        ("operating_conditions temperature", conditions["temperature"])):
        if value != settings.temperature:
            raise KitError(f"{where}: {name} is {value:g} C, not the {corner} temperature {settings.temperature:g} C")


def kit_cell(data, cell, path):
    where = f"kit data {path} cell {cell}"
    entry = usable(data, cell)
    field(entry, "name", str, where)
    field(entry, "area", float, where)
    for key in ("pg_pins", "pins", "leakage"):
        for item in field(entry, key, list, where):
            field(item, "name" if key != "leakage" else "when", str, f"{where} {key}")
    for pin in entry["pins"]:
        for key in ("direction", "related_power_pin", "related_ground_pin"):
            field(pin, key, str, f"{where} pin {pin['name']}")
        if pin["direction"] == "output":
            field(pin, "function", str, f"{where} pin {pin['name']}")
        if pin.get("three_state") is not None:
            if pin["direction"] != "output":
                raise KitError(f"{where} pin {pin['name']}: three_state on an {pin['direction']} pin")
            field(pin, "three_state", str, f"{where} pin {pin['name']}")
    if entry.get("ff") is not None:
        flop = field(entry, "ff", dict, where)
        field(flop, "names", list, f"{where} ff")
        field(flop, "attributes", dict, f"{where} ff")
    if entry.get("test_cell") is not None:
        test = field(entry, "test_cell", dict, where)
        field(field(test, "ff", dict, f"{where} test_cell"), "attributes", dict, f"{where} test_cell ff")
        for pin in field(test, "pins", list, f"{where} test_cell"):
            field(pin, "direction", str, f"{where} test_cell pin")
    return entry


def load_measurement(path, corner, cell, vdd):
    data = read_json(path, "measurement")
    where = f"measurement {path}"
    for key, expected in (("cell", cell), ("corner", corner), ("view", "extracted")):
        if field(data, key, str, where) != expected:
            raise KitError(f"{where}: {key} is {data[key]}, not {expected}")
    if field(data, "vdd", float, where) != vdd:
        raise KitError(f"{where}: vdd {data['vdd']} V is not the kit's nom_voltage {vdd} V")
    field(data, "log", str, where)
    states = field(data, "states", list, where)
    if not states:
        raise KitError(f"{where}: no states")
    for state in states:
        when = field(state, "when", str, f"{where} state")
        if not isinstance(field(state, "solved", object, f"{where} state {when}"), bool):
            raise KitError(f"{where} state {when}: solved is {state['solved']!r}")
        field(state, "reason", str, f"{where} state {when}")
        if state["solved"]:
            power = field(state, "power", float, f"{where} state {when}")
            if power <= 0:
                raise KitError(f"{where} state {when}: power {power} W is not positive")
    return data


def capacitance_scale(load):
    """Farads per unit of a capacitive_load_unit such as (1, "pf")."""
    scale, unit = load
    factor = CAPACITANCE_UNITS.get(unit.strip().lower()) if isinstance(unit, str) else None
    if factor is None or isinstance(scale, bool) or not isinstance(scale, (int, float)) or not scale > 0:
        raise KitError(f"capacitive_load_unit {load!r} is not a Liberty capacitance unit")
    return scale * factor


def load_capacitance(path, corner, entry, vdd):
    """Capacitance of each pin in farads; every input and three-state output must have one,
    and no pin the cell lacks."""
    data = read_json(path, "capacitance measurement")
    where = f"capacitance measurement {path}"
    cell = project.short_name(entry["name"])
    for key, expected in (("cell", cell), ("corner", corner), ("view", "extracted")):
        if field(data, key, str, where) != expected:
            raise KitError(f"{where}: {key} is {data[key]}, not {expected}")
    if field(data, "vdd", float, where) != vdd:
        raise KitError(f"{where}: vdd {data['vdd']} V is not the kit's nom_voltage {vdd} V")
    pins = field(data, "pins", dict, where)
    names = [pin["name"] for pin in entry["pins"]]
    extra = sorted(set(pins) - set(names))
    if extra:
        raise KitError(f"{where} names pin {' '.join(extra)}, which {entry['name']} does not have")
    for kind, test in (("input", lambda pin: pin["direction"] == "input"),
                       ("three-state output", lambda pin: pin.get("three_state") is not None)):
        missing = [pin["name"] for pin in entry["pins"] if test(pin) and pin["name"] not in pins]
        if missing:
            raise KitError(f"{where}: no capacitance of {kind} pin {' '.join(missing)} of {entry['name']}")

    values = {}
    for name, pin in pins.items():
        values[name] = {key: field(pin, key, float, f"{where} pin {name}") for key in CAPACITANCE_KEYS}
        for key, value in values[name].items():
            if not value > 0:
                raise KitError(f"{where} pin {name}: {key} {value} F is not positive")
    return values


def with_capacitance(entry, values, load):
    """A copy of the kit entry whose measured pins carry their capacitance in the header's unit."""
    scale = capacitance_scale(load)
    pins = []
    for pin in entry["pins"]:
        if pin["name"] in values:
            pin = dict(pin, capacitance={key: values[pin["name"]][key] / scale for key in CAPACITANCE_KEYS})
        pins.append(pin)
    return dict(entry, pins=pins)


def literals(when, where):
    """A when string of ANDed literals as a set of (pin, level) pairs."""
    terms = [term.strip() for term in when.split("&")]
    pairs = set()
    for term in terms:
        match = LITERAL.fullmatch(term)
        if not match:
            raise KitError(f"{where}: when '{when}' is not a conjunction of pins")
        pairs.add((match.group(2), 0 if match.group(1) else 1))
    if len({name for name, _ in pairs}) != len(terms):
        raise KitError(f"{where}: when '{when}' names a pin twice")
    return frozenset(pairs)


def check_states(states, entry, where):
    """The measured states must be every state of the cell, each once: every input
    vector, and for a flip-flop the stored level at each value that clear and preset allow."""
    measured = {}
    for state in states:
        pairs = literals(state["when"], where)
        if pairs in measured:
            raise KitError(f"{where}: states '{measured[pairs]}' and '{state['when']}' are the same")
        measured[pairs] = state["when"]
        vector = state.get("vector")
        if vector is not None:
            levels = dict(vector, **(state.get("output") or {})) if isinstance(vector, dict) else None
            if levels is None or set(levels.items()) != pairs:
                raise KitError(f"{where}: state '{state['when']}' has vector {vector!r}")
    if entry.get("ff") is not None:
        expected = {literals(state["when"], where) for state in storage.stored_levels(entry)}
    else:
        inputs = entry["inputs"]
        expected = {frozenset(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))}
    missing = len(expected - set(measured))
    extra = [measured[pairs] for pairs in measured if pairs not in expected]
    if missing or extra:
        raise KitError(f"{where}: states are not the {len(expected)} states of {' '.join(storage.state_pins(entry))}, "
                       f"{missing} missing, extra {' '.join(extra) or 'none'}")


# Liberty text

def header_lines(corner, header):
    conditions = header["operating_conditions"]
    scale, unit = header["capacitive_load_unit"]
    lines = [COMMENT, f"library ({quoted('muvec_' + corner)}) {{",
             f"  delay_model : {quoted(header['delay_model'])};"]
    lines += [f"  {name} : {quoted(header[name])};" for name in UNITS]
    lines += [f"  capacitive_load_unit ({number(scale)}, {quoted(unit)});"]
    for name in ("nom_process", "nom_temperature", "nom_voltage"):
        lines.append(f"  {name} : {number(header[name])};")
    lines += [f"  operating_conditions ({quoted(conditions['name'])}) {{"]
    lines += [f"    {name} : {number(conditions[name])};" for name in ("process", "temperature", "voltage")]
    lines += [f"    tree_type : {quoted(conditions['tree_type'])};", "  }",
              f"  default_operating_conditions : {quoted(header['default_operating_conditions'])};"]
    lines += [f"  voltage_map ({quoted(name)}, {number(header['voltage_map'][name])});" for name in SUPPLIES]
    lines += [f"  {name} : {number(header['thresholds'][name])};" for name in THRESHOLDS]
    return lines


def flop_lines(flop, indent):
    names = ", ".join(quoted(name) for name in flop["names"])
    lines = [f"{indent}ff ({names}) {{"]
    lines += [f"{indent}  {key} : {quoted(value)};" for key, value in flop["attributes"].items()]
    return lines + [f"{indent}}}"]


def cell_lines(entry, powers, unit):
    """The cell group, with leakage as (when, watts) pairs written in the header's unit."""
    scale = power_scale(unit)
    mean = sum(power for _, power in powers) / len(powers)
    lines = [f"  cell ({quoted(entry['name'])}) {{",
             f"    area : {number(entry['area'])};",
             f"    cell_leakage_power : {mean / scale:.6g};"]

    pg_pins = {pg_pin["name"]: pg_pin for pg_pin in entry["pg_pins"]}
    extra = sorted(set(pg_pins) - set(SUPPLIES))
    if extra:
        raise KitError(f"cell {entry['name']}: pg_pin {' '.join(extra)} is not one muvec supplies")
    for name in SUPPLIES:
        if name not in pg_pins:
            raise KitError(f"cell {entry['name']}: no pg_pin {name} in the kit data")
        lines.append(f"    pg_pin ({quoted(name)}) {{")
        for key in ("pg_type", "voltage_name", "related_bias_pin", "physical_connection"):
            if key in pg_pins[name]:
                lines.append(f"      {key} : {quoted(pg_pins[name][key])};")
        lines.append("    }")

    if entry.get("ff"):
        lines += flop_lines(entry["ff"], "    ")
    if entry.get("test_cell"):
        lines.append("    test_cell () {")
        lines += flop_lines(entry["test_cell"]["ff"], "      ")
        for pin in entry["test_cell"]["pins"]:
            lines.append(f"      pin ({quoted(pin['name'])}) {{")
            lines += [f"        {key} : {quoted(pin[key])};" for key in ("direction", "function", "signal_type")
                      if key in pin]
            lines.append("      }")
        lines.append("    }")

    for pin in entry["pins"]:
        lines += [f"    pin ({quoted(pin['name'])}) {{", f"      direction : {quoted(pin['direction'])};"]
        values = pin.get("capacitance")
        kind = "input" if pin["direction"] == "input" else "three-state output"
        if values is None and (pin["direction"] == "input" or pin.get("three_state") is not None):
            raise KitError(f"cell {entry['name']}: {kind} pin {pin['name']} has no capacitance")
        lines += [f"      {key} : {value:.6g};" for key, value in (values or {}).items()]
        if pin["direction"] == "output":
            lines.append(f"      function : {quoted(pin['function'])};")
        if pin.get("three_state") is not None:
            lines.append(f"      three_state : {quoted(pin['three_state'])};")
        lines += [f"      related_power_pin : {quoted(pin['related_power_pin'])};",
                  f"      related_ground_pin : {quoted(pin['related_ground_pin'])};",
                  "    }"]

    for when, power in powers:
        lines += ["    leakage_power () {",
                  f"      when : {quoted(when)};",
                  f"      value : {power / scale:.6g};",
                  '      related_pg_pin : "VPWR";',
                  "    }"]
    lines.append("  }")
    return lines


def write_text(path, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# Steps

def write_cell(corner, cell, kit=None, measurement=None, output=None, unsolved=None, capacitance=None):
    """Write the cell's Liberty, or its .unsolved note when a state failed; returns the path written."""
    if kit is None:
        kit = project.kit_cell_json(corner, cell)
        if not kit.is_file():
            raise project.not_listed(cell)
    kit = Path(kit)
    measurement = Path(measurement or project.measure_json(corner, cell, "extracted"))
    capacitance = Path(capacitance or project.measure_json(corner, cell, "capacitance"))
    output = Path(output or project.cell_liberty(corner, cell))
    unsolved = Path(unsolved or project.unsolved_file(corner, cell))

    data = load_kit(kit, corner)
    entry = kit_cell(data, cell, kit)
    header = data["header"]
    measured = load_measurement(measurement, corner, cell, header["nom_voltage"])
    states = measured["states"]
    pins = load_capacitance(capacitance, corner, entry, header["nom_voltage"])
    entry = with_capacitance(entry, pins, header["capacitive_load_unit"])

    failed = [state for state in states if not state["solved"]]
    if failed:
        output.unlink(missing_ok=True)
        lines = [f"{cell} {corner}: {len(failed)} of {len(states)} states unsolved, no Liberty written"]
        for state in failed:
            lines.append(f"{state['when']}: {state['reason'] or 'no reason given'} (log {measured['log']})")
        write_text(unsolved, lines)
        print("\n".join(lines))
        return unsolved

    check_states(states, entry, f"measurement {measurement}")
    powers = [(state["when"], state["power"]) for state in states]
    lines = header_lines(corner, header) + cell_lines(entry, powers, header["leakage_power_unit"]) + ["}"]
    write_text(output, lines)
    unsolved.unlink(missing_ok=True)
    return output


def cell_groups(path, header):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"cell Liberty missing: {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read cell Liberty {path}: {error}") from None
    if not text.startswith("\n".join(header) + "\n"):
        raise KitError(f"{path} was written with another kit header; write it again with the liberty step")
    from liberty.parser import LibertyParserError, parse_liberty
    try:
        parse_liberty(text)
    except LibertyParserError as error:
        raise KitError(f"{path} does not parse: {' '.join(str(error).split())}") from None
    groups = []
    for match in CELL_GROUP.finditer(text):
        end = group_end(text, match.end() - 1, path.name, match.group(1))
        groups.append((match.group(1), text[match.start():end]))
    if not groups:
        raise KitError(f"{path} holds no cell group")
    return groups


def merge(corner, cell_files, output, kit=None):
    """One library of the cell files' groups in order, under the kit header."""
    kit = Path(kit or project.kit_json(corner))
    return merge_under(header_lines(corner, load_kit(kit, corner)["header"]), cell_files, output)


def merge_under(header, cell_files, output):
    """One library of the cell files' groups in order, under the given header lines."""
    lines = list(header)
    seen = {}
    for path in cell_files:
        for name, group in cell_groups(path, header):
            if name in seen:
                raise KitError(f"cell {name} is in both {seen[name]} and {path}")
            seen[name] = path
            lines.append(group)
    lines.append("}")
    write_text(output, lines)
    return Path(output)


def main(step, argv):
    parser = argparse.ArgumentParser(prog=f"muvec {step}")
    parser.add_argument("--corner", default="tt", choices=sorted(project.CORNERS))
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)

    for cell in args.cells:
        cell = project.short_name(cell)
        path = write_cell(args.corner, cell)
        if path.suffix == ".lib":
            print(f"liberty {args.corner} {cell}: wrote {path}")
    return 0
