import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from muvec import kit, liberty, project
from muvec.project import KitError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "kit"
SCRIPT = ROOT / "scripts" / "read_liberty.tcl"
DIGITS = 5e-6  # half a unit in the sixth significant digit of a written value
INVERTER = [("A", {"A": 1}, 3.0e-12), ("!A", {"A": 0}, 1.234567e-12)]
FLOP = [(f"{'' if clock else '!'}CLK&{'' if data else '!'}D&{'' if stored else '!'}Q",
         {"CLK": clock, "D": data, "Q": stored}, (8.1 + clock - data + 0.3 * stored) * 1e-12)
        for clock in (0, 1) for data in (0, 1) for stored in (0, 1)]
BUFFER = [("!A&!TE_B", {"A": 0, "TE_B": 0}, 6.2e-12), ("!A&TE_B", {"A": 0, "TE_B": 1}, 3.8e-12),
          ("A&!TE_B", {"A": 1, "TE_B": 0}, 8.5e-12), ("A&TE_B", {"A": 1, "TE_B": 1}, 6.8e-12)]
# rise and fall capacitance in farads
PINS = {"inv_1": {"A": (2.4254e-15, 2.4197e-15)},
        "dfxtp_1": {"CLK": (1.8e-15, 1.7e-15), "D": (1.9e-15, 1.95e-15)},
        "ebufn_8": {"A": (4.82e-15, 4.819e-15), "TE_B": (11.64e-15, 11.638e-15), "Z": (17.462e-15, 16.925e-15)}}


@pytest.fixture(scope="module")
def buffer_entry():
    data, _ = kit.read_kit("tt", ["ebufn_8"])
    return data["cells"]["ebufn_8"]


@pytest.fixture
def kit_json(tmp_path, buffer_entry):
    data, _ = kit.read_kit("tt", ["inv_1"], liberty=CASES / "tt_inv.lib",
                           lef=CASES / "cells.lef", spice=CASES / "cells.spice")
    flop, _ = kit.read_kit("tt", ["dfxtp_1"], liberty=CASES / "tt_dfxtp.lib",
                           lef=CASES / "cells.lef", spice=CASES / "cells.spice")
    data["cells"].update(flop["cells"])
    data["cells"]["ebufn_8"] = buffer_entry

    # dfxtp_1 has no latch nodes in muvec's table, which the writer does not
    # need, so the kit step's refusal is lifted here.
    data["cells"]["dfxtp_1"]["refused"] = None
    path = tmp_path / "kit" / "tt.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    return path


def measurement(folder, cell, states, changes=None):
    data = {"cell": cell, "view": "extracted", "corner": "tt", "vdd": 1.8,
            "log": f"build/runs/tt/{cell}/extracted/ngspice.log", "ladder": [1e-16, 1e-15],
            "states": [{"when": when, "vector": vector, "solved": True, "power": power, "ground": power * 0.99,
                        "reason": "", "points": []} for when, vector, power in states]}
    data.update(changes or {})
    path = Path(folder) / f"{cell}.extracted.json"
    path.write_text(json.dumps(data))
    return path


def capacitance(folder, cell, pins=None, changes=None):
    pins = PINS.get(cell, {}) if pins is None else pins
    data = {"cell": cell, "corner": "tt", "view": "extracted", "vdd": 1.8,
            "pins": {pin: {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}
                     for pin, (rise, fall) in pins.items()}}
    data.update(changes or {})
    path = Path(folder) / f"{cell}.capacitance.json"
    path.write_text(json.dumps(data))
    return path


def write(tmp_path, kit_json, cell="inv_1", states=INVERTER, changes=None, pins=None, pin_changes=None):
    source = measurement(tmp_path, cell, states, changes)
    return liberty.write_cell("tt", cell, kit=kit_json, measurement=source,
                              output=tmp_path / "cells" / f"{cell}.lib",
                              unsolved=tmp_path / "cells" / f"{cell}.unsolved",
                              capacitance=capacitance(tmp_path, cell, pins, pin_changes))


def cell_group(path):
    return parse_liberty(path.read_text()).get_groups("cell")[0]


def leakage(group):
    return {state["when"].value: state["value"] for state in group.get_groups("leakage_power")}


def sta_read(*paths):
    assert shutil.which("sta"), "sta is not on PATH"
    environment = dict(os.environ, MUVEC_LIBERTY=" ".join(str(path) for path in paths))
    result = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    problems = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    return result.returncode, problems, output


# Cell file

def test_units_round_trip(tmp_path, kit_json):
    group = cell_group(write(tmp_path, kit_json))
    values = leakage(group)
    assert values["A"] * 1e-9 == pytest.approx(3.0e-12, rel=DIGITS, abs=0)
    assert values["!A"] * 1e-9 == pytest.approx(1.234567e-12, rel=DIGITS, abs=0)
    assert all(state["related_pg_pin"].value == "VPWR" for state in group.get_groups("leakage_power"))


def test_units_follow_kit_header(tmp_path, kit_json):
    data = json.loads(kit_json.read_text())
    data["header"]["leakage_power_unit"] = "1pW"
    kit_json.write_text(json.dumps(data))
    path = write(tmp_path, kit_json)
    library = parse_liberty(path.read_text())
    assert library["leakage_power_unit"].value == "1pW"
    value = leakage(library.get_groups("cell")[0])["!A"]
    assert value * 1e-12 == pytest.approx(1.234567e-12, rel=DIGITS, abs=0)


@pytest.mark.parametrize("states", [INVERTER, INVERTER[::-1]])
def test_cell_leakage_is_mean(tmp_path, kit_json, states):
    group = cell_group(write(tmp_path, kit_json, states=states))
    mean = (3.0e-12 + 1.234567e-12) / 2
    assert group["cell_leakage_power"] * 1e-9 == pytest.approx(mean, rel=DIGITS, abs=0)


def test_cell_file_layout(tmp_path, kit_json):
    path = write(tmp_path, kit_json)
    text = path.read_text()
    assert text.startswith("/* Written by muvec from its own ngspice runs")
    library = parse_liberty(text)
    assert library.args[0].value == "muvec_tt"
    assert library["leakage_power_unit"].value == "1nW"
    assert library["nom_voltage"] == 1.8
    assert library["default_operating_conditions"].value == "tt_025C_1v80"
    assert [entry[0].value for entry in library.get_attributes("voltage_map")] == ["VPWR", "VGND", "VPB", "VNB"]
    group = library.get_groups("cell")[0]
    assert group.args[0].value == "sky130_fd_sc_hd__inv_1"
    assert group["area"] == 3.7536
    assert [pg_pin.args[0].value for pg_pin in group.get_groups("pg_pin")] == ["VPWR", "VGND", "VPB", "VNB"]
    assert group.get_group("pg_pin", "VPB")["physical_connection"].value == "device_layer"
    assert group.get_group("pg_pin", "VPWR")["related_bias_pin"].value == "VPB"
    output = group.get_group("pin", "Y")
    assert output["function"].value == "(!A)"
    assert output["related_ground_pin"].value == "VGND"
    assert "function" not in group.get_group("pin", "A")
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert key in group.get_group("pin", "A")
        assert key not in group.get_group("pin", "Y")


def test_flip_flop(tmp_path, kit_json):
    group = cell_group(write(tmp_path, kit_json, "dfxtp_1", FLOP))
    flop = group.get_group("ff")
    assert [name.value for name in flop.args] == ["IQ", "IQ_N"]
    assert flop["clocked_on"].value == "CLK"
    mean = sum(power for *_, power in FLOP) / len(FLOP)
    assert group["cell_leakage_power"] * 1e-9 == pytest.approx(mean, rel=DIGITS, abs=0)


def test_flip_flop_without_stored_level_fails(tmp_path, kit_json):
    combinational = [(when.rsplit("&", 1)[0], {"CLK": vector["CLK"], "D": vector["D"]}, power)
                     for when, vector, power in FLOP if vector["Q"] == 0]
    with pytest.raises(KitError, match="not the 8 states of CLK D Q, 8 missing"):
        write(tmp_path, kit_json, "dfxtp_1", combinational)


def test_test_cell_is_written(tmp_path, kit_json):
    data = json.loads(kit_json.read_text())
    data["cells"]["dfxtp_1"]["test_cell"] = {
        "ff": {"names": ["IQ", "IQ_N"], "attributes": {"clocked_on": "CLK", "next_state": "D"}},
        "pins": [{"name": "D", "direction": "input"},
                 {"name": "Q", "direction": "output", "function": "IQ", "signal_type": "test_scan_out"}]}
    kit_json.write_text(json.dumps(data))
    test = cell_group(write(tmp_path, kit_json, "dfxtp_1", FLOP)).get_group("test_cell")
    assert test.get_group("ff")["next_state"].value == "D"
    assert test.get_group("pin", "Q")["signal_type"].value == "test_scan_out"


def test_unsolved_state(tmp_path, kit_json):
    stale = tmp_path / "cells" / "inv_1.lib"
    stale.parent.mkdir()
    stale.write_text("stale")
    source = measurement(tmp_path, "inv_1", INVERTER)
    data = json.loads(source.read_text())
    data["states"][1].update(solved=False, power=None, reason="no convergence at 1e-15 S")
    source.write_text(json.dumps(data))
    path = liberty.write_cell("tt", "inv_1", kit=kit_json, measurement=source, output=stale,
                              unsolved=tmp_path / "cells" / "inv_1.unsolved",
                              capacitance=capacitance(tmp_path, "inv_1"))
    assert path == tmp_path / "cells" / "inv_1.unsolved"
    assert not stale.exists()
    text = path.read_text()
    assert "1 of 2 states unsolved" in text
    assert "!A: no convergence at 1e-15 S (log build/runs/tt/inv_1/extracted/ngspice.log)" in text
    assert "\nA:" not in text


def test_solved_removes_stale_note(tmp_path, kit_json):
    note = tmp_path / "cells" / "inv_1.unsolved"
    note.parent.mkdir()
    note.write_text("stale")
    write(tmp_path, kit_json)
    assert not note.exists()


def test_main(tmp_path, kit_json, monkeypatch, capsys):
    sources = {"extracted": measurement(tmp_path, "inv_1", INVERTER), "capacitance": capacitance(tmp_path, "inv_1")}
    monkeypatch.setattr(project, "kit_cell_json", lambda corner, cell: kit_json)
    monkeypatch.setattr(project, "measure_json", lambda corner, cell, view: sources[view])
    monkeypatch.setattr(project, "cell_liberty", lambda corner, cell: tmp_path / "out" / f"{cell}.lib")
    monkeypatch.setattr(project, "unsolved_file", lambda corner, cell: tmp_path / "out" / f"{cell}.unsolved")
    assert liberty.main("liberty", ["inv_1", "--corner", "tt"]) == 0
    assert (tmp_path / "out" / "inv_1.lib").is_file()
    assert "wrote" in capsys.readouterr().out


# Bad inputs

def test_missing_measurement_fails(tmp_path, kit_json):
    with pytest.raises(KitError, match="measurement missing"):
        liberty.write_cell("tt", "inv_1", kit=kit_json, measurement=tmp_path / "none.json",
                           output=tmp_path / "inv_1.lib", unsolved=tmp_path / "inv_1.unsolved",
                           capacitance=capacitance(tmp_path, "inv_1"))
    assert not (tmp_path / "inv_1.lib").exists()


def test_garbled_measurement_fails(tmp_path, kit_json):
    source = tmp_path / "inv_1.extracted.json"
    source.write_text('{"cell": "inv_1", "states": [')
    with pytest.raises(KitError, match="not readable JSON"):
        liberty.write_cell("tt", "inv_1", kit=kit_json, measurement=source,
                           output=tmp_path / "inv_1.lib", unsolved=tmp_path / "inv_1.unsolved",
                           capacitance=capacitance(tmp_path, "inv_1"))
    assert not (tmp_path / "inv_1.lib").exists()


@pytest.mark.parametrize("changes, message", [
    ({"cell": "nand4_1"}, "cell is nand4_1"),
    ({"view": "plain"}, "view is plain"),
    ({"vdd": 1.801}, "vdd 1.801 V"),
    ({"vdd": 1.799}, "vdd 1.799 V"),
    ({"states": []}, "no states"),
    ({"states": [{"when": "A", "solved": "yes", "power": 1e-12, "reason": ""}]}, "solved is 'yes'"),
    ({"states": [{"when": "A", "solved": True, "power": "1e-12", "reason": ""}]}, "power is '1e-12'"),
    ({"states": [{"when": "A", "solved": True, "power": 0.0, "reason": ""}]}, "not positive"),
    ({"states": [{"when": "A", "solved": True, "reason": ""}]}, "no power"),
])
def test_bad_measurement_fails(tmp_path, kit_json, changes, message):
    with pytest.raises(KitError, match=message):
        write(tmp_path, kit_json, changes=changes)
    assert not (tmp_path / "cells" / "inv_1.lib").exists()


@pytest.mark.parametrize("states, message", [
    (INVERTER[:1], "1 missing, extra none"),
    (INVERTER + [("A&B", {"A": 1, "B": 1}, 1e-12)], "0 missing, extra A&B"),
    ([("A", {"A": 1}, 1e-12), ("A", {"A": 1}, 2e-12)], "are the same"),
    ([("A", {"A": 0}, 1e-12), ("!A", {"A": 0}, 2e-12)], "has vector"),
    ([("A|B", {"A": 1}, 1e-12)], "not a conjunction"),
])
def test_states_not_every_vector_fail(tmp_path, kit_json, states, message):
    with pytest.raises(KitError, match=message):
        write(tmp_path, kit_json, states=states)


def test_missing_kit_data_fails(tmp_path):
    with pytest.raises(KitError, match="kit data missing"):
        write(tmp_path, tmp_path / "none.json")


def test_cell_not_in_kit_data_fails(tmp_path, kit_json):
    with pytest.raises(KitError, match=r"nand4_1 is not in the cell list; add sky130_fd_sc_hd__nand4_1 to \[library\] cells"):
        write(tmp_path, kit_json, "nand4_1", INVERTER)


@pytest.mark.parametrize("pin, key", [(0, "related_power_pin"), (0, "related_ground_pin"), (1, "function"),
                                      (1, "related_power_pin")])
def test_kit_pin_without_attribute_fails(tmp_path, kit_json, pin, key):
    data = json.loads(kit_json.read_text())
    del data["cells"]["inv_1"]["pins"][pin][key]
    kit_json.write_text(json.dumps(data))
    with pytest.raises(KitError, match=f"no {key}"):
        write(tmp_path, kit_json)


def test_refused_cell_fails(tmp_path, kit_json):
    data = json.loads(kit_json.read_text())
    data["cells"]["inv_1"]["refused"] = "has a latch group, which muvec does not carry"
    kit_json.write_text(json.dumps(data))
    with pytest.raises(KitError, match="refused by the kit step: has a latch group"):
        write(tmp_path, kit_json)


def test_kit_data_without_unit_fails(tmp_path, kit_json):
    data = json.loads(kit_json.read_text())
    del data["header"]["leakage_power_unit"]
    kit_json.write_text(json.dumps(data))
    with pytest.raises(KitError, match="no leakage_power_unit"):
        write(tmp_path, kit_json)


# Pin capacitance

@pytest.mark.parametrize("load, written", [
    # 2.4254e-15 F is 0.0024254 pF, 2.4254 fF and 0.24254 of a 10 fF unit
    ([1.0, "pf"], 0.0024254),
    ([1.0, "ff"], 2.4254),
    ([10.0, "ff"], 0.24254),
    ([1.0, "PF"], 0.0024254),
])
def test_capacitance_units_by_hand(tmp_path, kit_json, load, written):
    data = json.loads(kit_json.read_text())
    data["header"]["capacitive_load_unit"] = load
    kit_json.write_text(json.dumps(data))
    pin = cell_group(write(tmp_path, kit_json, pins={"A": (2.4254e-15, 2.4254e-15)})).get_group("pin", "A")
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert pin[key] == pytest.approx(written, rel=DIGITS, abs=0)


def test_capacitance_mean_of_rise_and_fall(tmp_path, kit_json):
    pin = cell_group(write(tmp_path, kit_json)).get_group("pin", "A")
    assert pin["rise_capacitance"] == pytest.approx(0.0024254, rel=DIGITS, abs=0)
    assert pin["fall_capacitance"] == pytest.approx(0.0024197, rel=DIGITS, abs=0)
    assert pin["capacitance"] == pytest.approx(0.00242255, rel=DIGITS, abs=0)


def test_flip_flop_pins_carry_capacitance(tmp_path, kit_json):
    group = cell_group(write(tmp_path, kit_json, "dfxtp_1", FLOP))
    assert group.get_group("pin", "CLK")["rise_capacitance"] == pytest.approx(0.0018, rel=DIGITS, abs=0)
    assert group.get_group("pin", "D")["fall_capacitance"] == pytest.approx(0.00195, rel=DIGITS, abs=0)


@pytest.mark.parametrize("load", [[1.0, "nf"], [0.0, "ff"], [1.0, "1pf"]])
def test_capacitance_unit_not_liberty_fails(tmp_path, kit_json, load):
    data = json.loads(kit_json.read_text())
    data["header"]["capacitive_load_unit"] = load
    kit_json.write_text(json.dumps(data))
    with pytest.raises(KitError, match="not a Liberty capacitance unit"):
        write(tmp_path, kit_json)


@pytest.mark.parametrize("cell, pins, message", [
    ("inv_1", {}, "no capacitance of input pin A of sky130_fd_sc_hd__inv_1"),
    ("dfxtp_1", {"CLK": (1e-15, 1e-15)}, "no capacitance of input pin D"),
    ("inv_1", {"A": (1e-15, 1e-15), "B": (1e-15, 1e-15)}, "names pin B, which sky130_fd_sc_hd__inv_1 does not have"),
    ("inv_1", {"A": (1e-15, 0.0)}, "fall_capacitance 0.0 F is not positive"),
    ("inv_1", {"A": (-1e-15, 3e-15)}, "rise_capacitance -1e-15 F is not positive"),
])
def test_capacitance_pins_must_match(tmp_path, kit_json, cell, pins, message):
    states = INVERTER if cell == "inv_1" else FLOP
    with pytest.raises(KitError, match=message):
        write(tmp_path, kit_json, cell, states, pins=pins)
    assert not (tmp_path / "cells" / f"{cell}.lib").exists()


@pytest.mark.parametrize("changes, message", [
    ({"cell": "nand4_1"}, "cell is nand4_1, not inv_1"),
    ({"corner": "nokit"}, "corner is nokit, not tt"),
    ({"view": "plain"}, "view is plain"),
    ({"vdd": 1.7}, "vdd 1.7 V"),
    ({"pins": [1e-15]}, "pins is"),
])
def test_capacitance_of_other_cell_or_corner_fails(tmp_path, kit_json, changes, message):
    with pytest.raises(KitError, match=message):
        write(tmp_path, kit_json, pin_changes=changes)
    assert not (tmp_path / "cells" / "inv_1.lib").exists()


def test_capacitance_missing_or_garbled_fails(tmp_path, kit_json):
    source = measurement(tmp_path, "inv_1", INVERTER)
    arguments = dict(kit=kit_json, measurement=source, output=tmp_path / "inv_1.lib",
                     unsolved=tmp_path / "inv_1.unsolved")
    with pytest.raises(KitError, match="capacitance measurement missing"):
        liberty.write_cell("tt", "inv_1", capacitance=tmp_path / "none.json", **arguments)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "inv_1", "pins": {')
    with pytest.raises(KitError, match="not readable JSON"):
        liberty.write_cell("tt", "inv_1", capacitance=garbled, **arguments)
    assert not (tmp_path / "inv_1.lib").exists()


def test_input_without_capacitance_is_not_written(kit_json):
    entry = json.loads(kit_json.read_text())["cells"]["inv_1"]
    with pytest.raises(KitError, match="input pin A has no capacitance"):
        liberty.cell_lines(entry, [("A", 1e-12)], "1nW")


def test_three_state_output(tmp_path, kit_json):
    group = cell_group(write(tmp_path, kit_json, "ebufn_8", BUFFER))
    output = group.get_group("pin", "Z")
    assert output["direction"].value == "output"
    assert output["function"].value == "(A)"
    assert output["three_state"].value == "(TE_B)"
    assert output["rise_capacitance"] == pytest.approx(0.017462, rel=DIGITS, abs=0)
    assert output["fall_capacitance"] == pytest.approx(0.016925, rel=DIGITS, abs=0)
    assert output["capacitance"] == pytest.approx(0.0171935, rel=DIGITS, abs=0)
    assert "three_state" not in group.get_group("pin", "A")
    assert group.get_group("pin", "TE_B")["rise_capacitance"] == pytest.approx(0.01164, rel=DIGITS, abs=0)


@pytest.mark.parametrize("pins, message", [
    ({"A": (1e-15, 1e-15), "TE_B": (1e-15, 1e-15)},
     "no capacitance of three-state output pin Z of sky130_fd_sc_hd__ebufn_8"),
    ({"TE_B": (1e-15, 1e-15), "Z": (1e-15, 1e-15)}, "no capacitance of input pin A of sky130_fd_sc_hd__ebufn_8"),
    ({"A": (1e-15, 1e-15), "TE_B": (1e-15, 1e-15), "Z": (1e-15, 0.0)}, "pin Z: fall_capacitance 0.0 F is not positive"),
])
def test_three_state_output_without_capacitance_fails(tmp_path, kit_json, pins, message):
    with pytest.raises(KitError, match=message):
        write(tmp_path, kit_json, "ebufn_8", BUFFER, pins=pins)
    assert not (tmp_path / "cells" / "ebufn_8.lib").exists()


def test_three_state_output_is_not_written_without_capacitance(buffer_entry):
    pins = [dict(pin, capacitance={"capacitance": 1.0}) if pin["direction"] == "input" else pin
            for pin in buffer_entry["pins"]]
    with pytest.raises(KitError, match="three-state output pin Z has no capacitance"):
        liberty.cell_lines(dict(buffer_entry, pins=pins), [("A", 1e-12)], "1nW")


@pytest.mark.parametrize("pin, value, message", [
    ("Z", 1, "pin Z: three_state is 1, not str"),
    ("A", "(TE_B)", "pin A: three_state on an input pin"),
])
def test_kit_three_state_of_wrong_kind_fails(tmp_path, kit_json, pin, value, message):
    data = json.loads(kit_json.read_text())
    next(item for item in data["cells"]["ebufn_8"]["pins"] if item["name"] == pin)["three_state"] = value
    kit_json.write_text(json.dumps(data))
    with pytest.raises(KitError, match=message):
        write(tmp_path, kit_json, "ebufn_8", BUFFER)


# Corners without a shipped table

def corner_kit(kit_json, corner, changes=None):
    """Kit data of a corner without a shipped table, made from the tt kit data by the kit step."""
    data = kit.without_table(corner, json.loads(kit_json.read_text()))
    for key, value in (changes or {}).items():
        *groups, name = key.split(".")
        place = data["header"]
        for group in groups:
            place = place[group]
        place[name] = value
    path = kit_json.with_name(f"{corner}.json")
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("corner", ["ss_125C_1v60", "ff_125C_1v95"])
def test_corner_without_table(tmp_path, kit_json, corner):
    settings = project.CORNERS[corner]
    path = corner_kit(kit_json, corner)
    data = liberty.load_kit(path, corner)
    assert [state["power"] for state in liberty.kit_cell(data, "inv_1", path)["leakage"]] == [None, None]

    at_corner = {"corner": corner, "vdd": settings.vdd}
    output = liberty.write_cell(corner, "inv_1", kit=path, output=tmp_path / "cells" / "inv_1.lib",
                                measurement=measurement(tmp_path, "inv_1", INVERTER, at_corner),
                                unsolved=tmp_path / "cells" / "inv_1.unsolved",
                                capacitance=capacitance(tmp_path, "inv_1", changes=at_corner))
    library = parse_liberty(output.read_text())
    assert library.args[0].value == f"muvec_{corner}"
    assert {entry[0].value: entry[1] for entry in library.get_attributes("voltage_map")} == \
        {"VPWR": settings.vdd, "VGND": 0.0, "VPB": settings.vdd, "VNB": 0.0}
    assert (library["nom_voltage"], library["nom_temperature"], library["nom_process"]) == (settings.vdd, 125.0, 1.0)
    conditions = library.get_groups("operating_conditions")
    assert [group.args[0].value for group in conditions] == [corner]
    assert (conditions[0]["voltage"], conditions[0]["temperature"], conditions[0]["process"]) == \
        (settings.vdd, 125.0, 1.0)
    assert library["default_operating_conditions"].value == corner
    status, problems, text = sta_read(output)
    assert status == 0 and problems == [], text


@pytest.mark.parametrize("changes, message", [
    ({"default_operating_conditions": "tt_025C_1v80"},
     "default_operating_conditions tt_025C_1v80 is not the operating_conditions group ss_125C_1v60"),
    ({"voltage_map.VPWR": 1.8}, "voltage_map VPWR is 1.8 V, not the ss_125C_1v60 supply 1.6 V"),
    ({"voltage_map.VPB": 1.6001}, "voltage_map VPB is 1.6001 V, not the ss_125C_1v60 supply 1.6 V"),
    ({"nom_voltage": 1.5999}, "nom_voltage is 1.5999 V"),
    ({"operating_conditions.voltage": 1.8}, "operating_conditions voltage is 1.8 V"),
    ({"voltage_map.VNB": 0.0001}, "voltage_map VNB is 0.0001 V, not 0 V"),
    ({"nom_temperature": 25.0}, "nom_temperature is 25 C, not the ss_125C_1v60 temperature 125 C"),
    ({"operating_conditions.temperature": 124.99}, "operating_conditions temperature is 124.99 C"),
])
def test_kit_header_off_its_corner_fails(kit_json, changes, message):
    with pytest.raises(KitError, match=message):
        liberty.load_kit(corner_kit(kit_json, "ss_125C_1v60", changes), "ss_125C_1v60")


# Library merge

def test_header_only_library(tmp_path, kit_json):
    output = liberty.merge("tt", [], tmp_path / "lib" / "muvec.lib", kit=kit_json)
    library = parse_liberty(output.read_text())
    assert library.get_groups("cell") == []
    assert library["leakage_power_unit"].value == "1nW"


def test_library_keeps_cell_order(tmp_path, kit_json):
    flop = write(tmp_path, kit_json, "dfxtp_1", FLOP)
    inverter = write(tmp_path, kit_json)
    output = liberty.merge("tt", [flop, inverter], tmp_path / "muvec.lib", kit=kit_json)
    library = parse_liberty(output.read_text())
    assert [cell.args[0].value for cell in library.get_groups("cell")] == \
        ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1"]
    assert leakage(library.get_groups("cell")[1]) == leakage(cell_group(inverter))


def test_library_of_missing_cell_file_fails(tmp_path, kit_json):
    with pytest.raises(KitError, match="cell Liberty missing"):
        liberty.merge("tt", [tmp_path / "none.lib"], tmp_path / "muvec.lib", kit=kit_json)


def test_library_of_garbled_cell_file_fails(tmp_path, kit_json):
    path = write(tmp_path, kit_json)
    path.write_text(path.read_text().replace("area : 3.7536;", "area 3.7536;"))
    with pytest.raises(KitError, match="does not parse"):
        liberty.merge("tt", [path], tmp_path / "muvec.lib", kit=kit_json)


def test_library_of_cell_file_from_other_header_fails(tmp_path, kit_json):
    path = write(tmp_path, kit_json)
    path.write_text(path.read_text().replace('"1nW"', '"1pW"'))
    with pytest.raises(KitError, match="another kit header"):
        liberty.merge("tt", [path], tmp_path / "muvec.lib", kit=kit_json)


def test_library_with_cell_twice_fails(tmp_path, kit_json):
    path = write(tmp_path, kit_json)
    with pytest.raises(KitError, match="in both"):
        liberty.merge("tt", [path, path], tmp_path / "muvec.lib", kit=kit_json)


# OpenSTA and Yosys

def test_sta_reads_header_only_library(tmp_path, kit_json):
    output = liberty.merge("tt", [], tmp_path / "muvec.lib", kit=kit_json)
    status, problems, text = sta_read(output)
    assert status == 0 and problems == [], text
    assert f"read_liberty {output}: 0 cells" in text


def test_sta_reads_cell_library(tmp_path, kit_json):
    cells = [write(tmp_path, kit_json), write(tmp_path, kit_json, "dfxtp_1", FLOP)]
    single = liberty.merge("tt", cells[:1], tmp_path / "one.lib", kit=kit_json)
    status, problems, text = sta_read(single)
    assert status == 0 and problems == [], text
    assert f"read_liberty {single}: 1 cells muvec_tt/sky130_fd_sc_hd__inv_1" in text
    both = liberty.merge("tt", cells, tmp_path / "two.lib", kit=kit_json)
    status, problems, text = sta_read(both)
    assert status == 0 and problems == [], text


@pytest.mark.parametrize("cell, states", [("inv_1", INVERTER), ("ebufn_8", BUFFER)])
def test_sta_reads_cell_file(tmp_path, kit_json, cell, states):
    path = write(tmp_path, kit_json, cell, states)
    status, problems, text = sta_read(path)
    assert status == 0 and problems == [], text


def test_sta_warns_on_broken_file(tmp_path, kit_json):
    path = write(tmp_path, kit_json)
    path.write_text(path.read_text().replace('"1nW"', '"1xW"'))
    status, problems, text = sta_read(path)
    assert status != 0 and problems, text


def test_sta_fails_on_syntax_error(tmp_path, kit_json):
    path = write(tmp_path, kit_json)
    path.write_text(path.read_text().replace("area : 3.7536;", "area 3.7536;"))
    status, problems, text = sta_read(path)
    assert status != 0 and problems, text


def test_sta_script_without_files_fails():
    status, problems, text = sta_read()
    assert status != 0 and problems, text


def yosys_read(path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_yosys_reads_cell_library(tmp_path, kit_json):
    output = liberty.merge("tt", [write(tmp_path, kit_json)], tmp_path / "one.lib", kit=kit_json)
    status, text = yosys_read(output)
    assert status == 0, text
    assert "ERROR" not in text and "Warning" not in text, text
    assert "Imported 1 cell types from liberty file." in text


def test_yosys_reads_three_state_cell(tmp_path, kit_json):
    status, text = yosys_read(write(tmp_path, kit_json, "ebufn_8", BUFFER))
    assert status == 0, text
    assert "ERROR" not in text and "Warning" not in text, text


def test_yosys_fails_on_syntax_error(tmp_path, kit_json):
    path = write(tmp_path, kit_json)
    path.write_text(path.read_text()[:-3])
    status, text = yosys_read(path)
    assert status != 0 and "ERROR" in text, text


@pytest.mark.parametrize("level, watts", [(1, 3.0e-12), (0, 1.234567e-12)])
def test_sta_reports_state_leakage_in_watts(tmp_path, kit_json, level, watts):
    assert shutil.which("sta"), "sta is not on PATH"
    path = write(tmp_path, kit_json)
    (tmp_path / "top.v").write_text("module top (a, y);\n  input a;\n  output y;\n"
                                    "  sky130_fd_sc_hd__inv_1 cell (.A(a), .Y(y));\nendmodule\n")
    (tmp_path / "power.tcl").write_text(f"read_liberty {path}\nread_verilog {tmp_path / 'top.v'}\n"
                                        f"link_design top\nset_case_analysis {level} a\nreport_power -digits 6\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "power.tcl")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    totals = [line.split() for line in result.stdout.splitlines() if line.startswith("Total ")]
    assert len(totals) == 1, result.stdout
    assert float(totals[0][3]) == pytest.approx(watts, rel=1e-5, abs=0)
