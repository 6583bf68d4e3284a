import hashlib
import json
from pathlib import Path

import pytest

from muvec import kit, project
from muvec.project import KitError

CASES = Path(__file__).parent / "cases" / "kit"
# corners whose table the kit ships
CORNER_TABLES = ("tt", "ss_n40C_1v60", "ff_n40C_1v95")
LEF = CASES / "cells.lef"
SPICE = CASES / "cells.spice"


def read(cells, liberty="tt_inv.lib", lef=LEF, spice=SPICE):
    data, seconds = kit.read_kit("tt", cells, liberty=CASES / liberty, lef=lef, spice=spice)
    return data


def variant(tmp_path, old, new, source="tt_inv.lib"):
    text = (CASES / source).read_text()
    assert old in text
    path = tmp_path / source
    path.write_text(text.replace(old, new))
    return path


# Case files

def test_header():
    header = read(["inv_1"])["header"]
    assert header["library"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header["delay_model"] == "table_lookup"
    assert header["leakage_power_unit"] == "1nW"
    assert header["capacitive_load_unit"] == [1.0, "pf"]
    assert header["nom_voltage"] == 1.8 and header["nom_temperature"] == 25.0
    assert header["operating_conditions"] == {"name": "tt_025C_1v80", "process": 1.0, "temperature": 25.0,
                                              "voltage": 1.8, "tree_type": "balanced_tree"}
    assert header["voltage_map"] == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}
    assert header["thresholds"]["slew_upper_threshold_pct_fall"] == 80.0
    assert set(header["thresholds"]) == set(kit.THRESHOLDS)


def test_inverter():
    data = read(["sky130_fd_sc_hd__inv_1"])
    assert data["corner"] == "tt" and data["source"] == "tt_inv.lib"
    cell = data["cells"]["inv_1"]
    assert cell["name"] == "sky130_fd_sc_hd__inv_1"
    assert cell["area"] == 3.7536
    assert cell["liberty_area"] == 3.75
    assert cell["ports"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell["inputs"] == ["A"]
    assert cell["ff"] is None
    assert cell["pg_pins"][1] == {"name": "VNB", "pg_type": "pwell", "voltage_name": "VNB",
                                  "physical_connection": "device_layer"}
    assert cell["pins"][1] == {"name": "Y", "direction": "output", "function": "(!A)",
                               "related_power_pin": "VPWR", "related_ground_pin": "VGND"}
    assert [state["when"] for state in cell["leakage"]] == ["A", "!A"]
    assert cell["leakage"][0]["power"] == pytest.approx(12.5e-12, rel=1e-12, abs=0)
    assert cell["leakage"][1]["power"] == pytest.approx(0.3e-12, rel=1e-12, abs=0)
    assert cell["cell_leakage_power"] == pytest.approx(6.4e-12, rel=1e-12, abs=0)
    assert cell["refused"] is None


def test_flip_flop_inputs_in_port_order():
    cell = read(["dfxtp_1"], "tt_dfxtp.lib")["cells"]["dfxtp_1"]
    assert [pin["name"] for pin in cell["pins"]] == ["D", "CLK", "Q"]
    assert cell["ports"] == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert cell["inputs"] == ["CLK", "D"]
    assert cell["ff"] == {"names": ["IQ", "IQ_N"], "attributes": {"clocked_on": "CLK", "next_state": "D"}}
    assert cell["area"] == 20.0192
    assert cell["refused"] is None


# Cell list and refusals

def configure(tmp_path, monkeypatch, cells, corners=tuple(project.CORNERS), tables=None):
    """A configuration of the cells at the corners, whose shipped tables are the cut-down CORNER_pair.lib."""
    config = tmp_path / "muvec.toml"
    config.write_text("".join(f'[[corner]]\nname = "{corner}"\n' for corner in corners) +
                      "[library]\ncells = [%s]\n" % ", ".join(f'"sky130_fd_sc_hd__{cell}"' for cell in cells))
    tables = {corner: CASES / f"{corner}_pair.lib" for corner in CORNER_TABLES} | (tables or {})
    monkeypatch.setattr(project, "SIGNOFF_CONFIG", config)
    monkeypatch.setattr(project, "BUILD", tmp_path / "build")
    monkeypatch.setattr(project, "kit_liberty", lambda corner: tables[corner])
    monkeypatch.setattr(project, "kit_lef", lambda: LEF)
    monkeypatch.setattr(project, "kit_spice", lambda: SPICE)
    return config


def test_main_reads_the_list_and_refuses_one_cell(tmp_path, monkeypatch):
    configure(tmp_path, monkeypatch, ["inv_1", "dfxtp_1"])
    layout = project.kit_layout

    def missing(cell):
        if cell.endswith("dfxtp_1"):
            raise KitError(f"kit file missing: {cell}.mag")
        return layout(cell)
    monkeypatch.setattr(project, "kit_layout", missing)
    assert kit.main("kit", ["--corner", "tt"]) == 0

    data = kit.load("tt")
    assert data["listed"] == ["inv_1", "dfxtp_1"]
    assert data["header"]["default_operating_conditions"] == "tt_025C_1v80"
    assert kit.usable(kit.load_cell("tt", "inv_1"), "inv_1")["inputs"] == ["A"]
    with pytest.raises(KitError, match="dfxtp_1 was refused by the kit step: kit file missing"):
        kit.usable(kit.load_cell("tt", "dfxtp_1"), "dfxtp_1")

    note = project.refused_file("tt", "dfxtp_1")
    assert note.read_text().startswith("sky130_fd_sc_hd__dfxtp_1 refused by the kit step: kit file missing")
    assert not project.refused_file("tt", "inv_1").exists()
    assert project.kit_make("tt").read_text().splitlines()[1:] == [
        "FULL := sky130_fd_sc_hd__", "CHARACTERISED := inv_1", "REFUSED := dfxtp_1",
        "CORNERS := tt ss_n40C_1v60 ff_n40C_1v95 ss_125C_1v60 ff_125C_1v95", "SHIPPED := yes"]


def test_list_change_rewrites_only_what_changed(tmp_path, monkeypatch):
    configure(tmp_path, monkeypatch, ["inv_1", "dfxtp_1"])
    assert kit.main("kit", ["--corner", "tt"]) == 0
    inverter = project.kit_cell_json("tt", "inv_1")
    stamp = inverter.stat().st_mtime_ns

    configure(tmp_path, monkeypatch, ["inv_1"])
    assert kit.main("kit", ["--corner", "tt"]) == 0
    assert inverter.stat().st_mtime_ns == stamp
    assert not project.kit_cell_json("tt", "dfxtp_1").exists()
    assert not project.refused_file("tt", "dfxtp_1").exists()
    assert kit.load("tt")["listed"] == ["inv_1"]
    with pytest.raises(KitError, match=r"add sky130_fd_sc_hd__dfxtp_1 to \[library\] cells"):
        kit.load_cell("tt", "dfxtp_1")


def test_kit_file_of_another_list_fails(tmp_path, monkeypatch):
    configure(tmp_path, monkeypatch, ["inv_1"])
    assert kit.main("kit", ["--corner", "tt"]) == 0
    configure(tmp_path, monkeypatch, ["inv_1", "dfxtp_1"])
    with pytest.raises(KitError, match=r"was made for the cells inv_1, not for \[library\] cells"):
        kit.load("tt")


@pytest.mark.parametrize("text, message", [
    ("this is not toml", "does not read as TOML"),
    ("[other]\ncells = []\n", "no readable"),
    ("[library]\ncells = []\n", r"muvec.toml is empty; list at least one cell, such as \"sky130_fd_sc_hd__inv_1\""),
    ('[library]\ncells = "sky130_fd_sc_hd__inv_1"\n', "not a list of cell names"),
    ('[library]\ncells = ["inv_1"]\n', "names inv_1, not sky130_fd_sc_hd__CELL"),
    ('[library]\ncells = ["nokit__inv_1"]\n', "names nokit__inv_1"),
    ('[library]\ncells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_1"]\n',
     "muvec.toml names sky130_fd_sc_hd__inv_1 more than once; keep one of each"),
])
def test_garbled_cell_list_fails(tmp_path, text, message):
    config = tmp_path / "muvec.toml"
    config.write_text(text)
    with pytest.raises(KitError, match=message):
        project.library_cells(config)


def test_missing_cell_list_fails(tmp_path):
    with pytest.raises(KitError, match="library configuration missing: .*none.toml"):
        project.library_cells(tmp_path / "none.toml")


def test_cell_outside_the_kit_stops_the_kit_step(tmp_path, monkeypatch):
    configure(tmp_path, monkeypatch, ["inv_1", "nand2_1"])
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nand2_1 is not in the kit Liberty"):
        kit.main("kit", ["--corner", "tt"])


@pytest.mark.parametrize("text, message", [
    (None, "is missing; run make"),
    ("{", "is not the kit step's file"),
    ('{"corner": "tt"}', "is not the kit step's file"),
    ('{"corner": "ss", "cells": {}, "listed": []}', "is for corner ss, not tt"),
])
def test_garbled_kit_file_fails(tmp_path, text, message):
    path = tmp_path / "tt.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(KitError, match=message):
        kit.load("tt", path)


def entry(**changes):
    cell = read(["inv_1"])["cells"]["inv_1"]
    cell.update(changes)
    return cell


@pytest.mark.parametrize("changes, reason", [
    ({}, None),
    ({"ff": {"names": ["IQ", "IQ_N"], "attributes": {}}}, "stores state clocked on an expression"),
    ({"ff": {"names": ["IQ", "IQ_N"], "attributes": {"clocked_on": "A", "next_state": "A", "clear": "A",
                                                     "preset": "A"}}}, "both clear and preset"),
    ({"ff": {"names": ["IQ", "IQ_N"], "attributes": {"clocked_on": "A", "next_state": "A",
                                                     "clear_preset_var1": "L"}}}, "clear_preset_var1"),
    ({"ff": {"names": ["IQ", "IQ_N"], "attributes": {"clocked_on": "A", "next_state": "A"}}},
     "its outputs are not the stored variable and its inverse"),
    ({"inputs": []}, "has no input pin"),
    ({"pg_pins": [{"name": name} for name in ("VPWR", "VGND", "VPB", "VNB", "KAPWR")]},
     "has pg_pins KAPWR VGND VNB VPB VPWR"),
    ({"pg_pins": [{"name": name} for name in ("VPWR", "VGND", "VPB")]}, "has pg_pins VGND VPB VPWR"),
    ({"pins": [{"name": "A", "direction": "input"}, {"name": "Y", "direction": "output"}]},
     "has output Y without a function"),
    ({"pins": [{"name": "A", "direction": "inout"}]}, "has pin A of direction inout"),
])
def test_refusal(changes, reason):
    refused = kit.refusal(entry(**changes))
    assert refused == reason if reason is None else reason in refused


def test_sources_follow_the_kit_content(tmp_path):
    sources = read(["inv_1"])["cells"]["inv_1"]["sources"]
    assert sources["layout"] == hashlib.sha256(project.kit_layout("inv_1").read_bytes()).hexdigest()
    spice = tmp_path / "cells.spice"
    spice.write_text(SPICE.read_text().replace("inv_1 A VGND VNB VPB VPWR Y\n", "inv_1 A VGND VNB VPB VPWR Y\n* x\n"))
    changed = read(["inv_1"], spice=spice)["cells"]["inv_1"]["sources"]
    assert changed["spice"] != sources["spice"] and changed["layout"] == sources["layout"]


def test_cell_without_layout_is_refused(monkeypatch):
    def missing(cell):
        raise KitError(f"kit file missing: {cell}.mag")
    monkeypatch.setattr(project, "kit_layout", missing)
    assert read(["inv_1"])["cells"]["inv_1"]["refused"] == "kit file missing: sky130_fd_sc_hd__inv_1.mag"


def test_written_only_when_changed(tmp_path):
    path = tmp_path / "file.txt"
    assert project.write_if_changed(path, "one\n")
    stamp = path.stat().st_mtime_ns
    assert not project.write_if_changed(path, "one\n")
    assert path.stat().st_mtime_ns == stamp
    assert project.write_if_changed(path, "two\n")
    assert path.read_text() == "two\n"


# Corners

def test_main_writes_every_corner(tmp_path, monkeypatch):
    configure(tmp_path, monkeypatch, ["inv_1", "dfxtp_1"], corners=("tt", "ss_n40C_1v60", "ss_125C_1v60"))
    assert kit.main("kit", []) == 0
    written = sorted(path for path in project.BUILD.rglob("*") if path.is_file())
    assert [path.name for path in written if path.suffix == ".mk"] == ["ss_125C_1v60.mk", "ss_n40C_1v60.mk", "tt.mk"]
    assert not project.kit_json("ff_n40C_1v95").exists()

    for corner, shipped in (("tt", "SHIPPED := yes"), ("ss_n40C_1v60", "SHIPPED := yes"),
                            ("ss_125C_1v60", "SHIPPED :=")):
        lines = project.kit_make(corner).read_text().splitlines()
        assert lines[-2:] == ["CORNERS := tt ss_n40C_1v60 ss_125C_1v60", shipped]
        assert kit.load_cell(corner, "inv_1")["corner"] == corner
    cold = kit.load("ss_n40C_1v60")
    assert cold["shipped"] and cold["source"] == "ss_n40C_1v60_pair.lib"
    assert cold["cells"]["inv_1"]["leakage"][0]["power"] == pytest.approx(3.125e-12, rel=1e-12, abs=0)
    hot = kit.load("ss_125C_1v60")
    assert not hot["shipped"] and hot["source"].startswith("tt_pair.lib, for pins, states and units only")
    assert hot["cells"]["inv_1"]["cell_leakage_power"] is None
    assert [state["power"] for state in hot["cells"]["inv_1"]["leakage"]] == [None, None]

    # a second run rewrites nothing
    stamps = {path: path.stat().st_mtime_ns for path in written}
    assert kit.main("kit", []) == 0
    assert {path: path.stat().st_mtime_ns for path in written} == stamps


def test_main_writes_one_corner(tmp_path, monkeypatch):
    configure(tmp_path, monkeypatch, ["inv_1"])
    assert kit.main("kit", ["--corner", "ff_125C_1v95"]) == 0
    assert [path.name for path in (project.BUILD / "kit").glob("*.json")] == ["ff_125C_1v95.json"]
    assert kit.load("ff_125C_1v95")["header"]["nom_voltage"] == 1.95


@pytest.mark.parametrize("corners, corner, message", [
    (tuple(project.CORNERS), "xx_0C_0v00", "corner xx_0C_0v00 is not one of tt ss_n40C_1v60"),
    (("tt", "ss_n40C_1v60"), "ff_n40C_1v95", r"corner ff_n40C_1v95 is not a \[\[corner\]\] of .*muvec.toml, "
                                              "which names tt ss_n40C_1v60"),
])
def test_unknown_corner_fails(tmp_path, monkeypatch, corners, corner, message):
    configure(tmp_path, monkeypatch, ["inv_1"], corners=corners)
    with pytest.raises(KitError, match=message):
        kit.main("kit", ["--corner", corner])
    with pytest.raises(KitError, match="corner xx_0C_0v00 is not one of"):
        kit.read_kit("xx_0C_0v00", ["inv_1"])


@pytest.mark.parametrize("corner, argv", [("ff_n40C_1v95", []), ("tt", ["--corner", "ss_125C_1v60"])])
def test_missing_corner_table_fails(tmp_path, monkeypatch, corner, argv):
    configure(tmp_path, monkeypatch, ["inv_1"], tables={corner: tmp_path / "none.lib"})
    with pytest.raises(KitError, match="kit file missing: .*none.lib"):
        kit.main("kit", argv)
    assert not (project.BUILD / "kit").exists()


def test_garbled_corner_table_fails(tmp_path, monkeypatch):
    garbled = variant(tmp_path, "cell_leakage_power : 0.0016000000;", "cell_leakage_power 0.0016000000;",
                      "ss_n40C_1v60_pair.lib")
    configure(tmp_path, monkeypatch, ["inv_1"], tables={"ss_n40C_1v60": garbled})
    with pytest.raises(KitError, match="ss_n40C_1v60_pair.lib: cannot parse"):
        kit.main("kit", ["--corner", "ss_n40C_1v60"])


def corner_read(corner, cells, liberty):
    data, seconds = kit.read_kit(corner, cells, liberty=liberty, lef=LEF, spice=SPICE)
    return kit.follow_layout(data, read(cells, "tt_pair.lib"))


@pytest.mark.parametrize("old, new, reason", [
    ('function : "(!A)"', 'function : "(A)"', "has function '(A)' on pin Y at ss_n40C_1v60 and '(!A)' at tt"),
    ('related_ground_pin : "VGND";', 'related_ground_pin : "VNB";',
     "has related_ground_pin 'VNB' on pin A at ss_n40C_1v60 and 'VGND' at tt"),
    ('when : "!A";', 'when : "!A&!B";', "has leakage states !A&!B at ss_n40C_1v60 that tt lacks, and lacks !A"),
    ('when : "!A";', 'when : "A";', "has leakage states A at ss_n40C_1v60 that tt lacks, and lacks !A"),
    ('pg_type : "nwell";', 'pg_type : "pwell";', "has pg_type 'pwell' on pg_pin VPB at ss_n40C_1v60"),
])
def test_cell_unlike_its_tt_entry_is_refused(tmp_path, old, new, reason):
    text = (CASES / "ss_n40C_1v60_pair.lib").read_text()
    cell = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    path = tmp_path / "ss_n40C_1v60_pair.lib"
    path.write_text(text[:cell] + text[cell:].replace(old, new, 1))
    data = corner_read("ss_n40C_1v60", ["inv_1", "dfxtp_1"], path)
    assert data["cells"]["inv_1"]["refused"].startswith(reason)
    assert data["cells"]["inv_1"]["refused"].endswith("and its netlists and states follow tt")
    assert data["cells"]["dfxtp_1"]["refused"] is None


def test_flop_unlike_its_tt_entry_is_refused(tmp_path):
    path = variant(tmp_path, 'next_state : "D";', 'next_state : "!D";', "ss_n40C_1v60_pair.lib")
    refused = corner_read("ss_n40C_1v60", ["dfxtp_1"], path)["cells"]["dfxtp_1"]["refused"]
    assert refused.startswith('has the ff group {"names": ["IQ", "IQ_N"], "attributes": {"clocked_on": "CLK", '
                              '"next_state": "!D"}} at ss_n40C_1v60')


def test_cell_refused_at_tt_is_refused_at_every_corner():
    layout = read(["inv_1"], "tt_pair.lib")
    layout["cells"]["inv_1"]["refused"] = "kit file missing: sky130_fd_sc_hd__inv_1.mag"
    data, seconds = kit.read_kit("ff_n40C_1v95", ["inv_1"], liberty=CASES / "ff_n40C_1v95_pair.lib", lef=LEF,
                                 spice=SPICE)
    for corner_data in (kit.follow_layout(data, layout), kit.without_table("ff_125C_1v95", layout)):
        assert corner_data["cells"]["inv_1"]["refused"] == \
            "refused at tt: kit file missing: sky130_fd_sc_hd__inv_1.mag"


@pytest.mark.parametrize("corner, vdd, temperature", [("ss_125C_1v60", 1.6, 125.0), ("ff_125C_1v95", 1.95, 125.0)])
def test_corner_without_table(corner, vdd, temperature):
    layout = read(["inv_1", "dfxtp_1"], "tt_pair.lib")
    data = kit.without_table(corner, layout)
    header = data["header"]
    assert header["library"] == f"sky130_fd_sc_hd__{corner}"
    assert header["voltage_map"] == {"VGND": 0.0, "VNB": 0.0, "VPB": vdd, "VPWR": vdd}
    assert (header["nom_voltage"], header["nom_temperature"], header["nom_process"]) == (vdd, temperature, 1.0)
    assert header["operating_conditions"] == {"name": corner, "process": 1.0, "temperature": temperature,
                                              "voltage": vdd, "tree_type": "balanced_tree"}
    assert header["default_operating_conditions"] == corner
    for key in ("delay_model", "leakage_power_unit", "capacitive_load_unit", "thresholds"):
        assert header[key] == layout["header"][key]
    kit.check_header(header, corner, corner)

    flop = data["cells"]["dfxtp_1"]
    assert flop["ff"] == layout["cells"]["dfxtp_1"]["ff"] and flop["pins"] == layout["cells"]["dfxtp_1"]["pins"]
    assert [state["when"] for state in flop["leakage"]] == ["!CLK&!D", "!CLK&D", "CLK&!D", "CLK&D"]
    assert {state["power"] for state in flop["leakage"]} == {None} and flop["cell_leakage_power"] is None
    assert layout["cells"]["dfxtp_1"]["leakage"][0]["power"] is not None


@pytest.mark.parametrize("voltage", [1.2, 1.7999, 1.8001, -0.0001])
def test_voltage_map_off_supply_and_ground_fails(voltage):
    header = read(["inv_1"])["header"]
    header["voltage_map"]["KAPWR"] = voltage
    with pytest.raises(KitError, match=f"voltage_map KAPWR is {voltage:g} V, neither 0 nor the tt supply 1.8 V"):
        kit.corner_header("ss_125C_1v60", header, "tt_inv.lib")


# Power units

@pytest.mark.parametrize("unit, watts", [
    ("1nW", 1e-9), ("100pW", 1e-10), ("10uW", 1e-5), ("1mW", 1e-3), ("1W", 1.0),
])
def test_power_scale(unit, watts):
    assert kit.power_scale(unit) == pytest.approx(watts, rel=1e-15, abs=0)


@pytest.mark.parametrize("unit", ["1nA", "2nW", "1000nW", "nW", "1 kW", ""])
def test_power_scale_rejects(unit):
    with pytest.raises(KitError, match="leakage_power_unit"):
        kit.power_scale(unit)


# Bad Liberty

def test_garbled_liberty_fails():
    with pytest.raises(KitError, match="cannot parse"):
        read(["inv_1"], "garbled.lib")


def test_missing_unit_fails():
    with pytest.raises(KitError, match="no leakage_power_unit"):
        read(["inv_1"], "missing_unit.lib")


def test_cell_of_another_kit_fails():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__inv_1 is not in the kit Liberty nokit.lib"):
        read(["inv_1"], "nokit.lib")


def test_library_of_another_kit_fails(tmp_path):
    path = variant(tmp_path, 'library ("sky130_fd_sc_hd__tt_025C_1v80")', 'library ("nokit__tt_025C_1v80")')
    with pytest.raises(KitError, match="nokit__tt_025C_1v80 is not sky130_fd_sc_hd__tt_025C_1v80"):
        read(["inv_1"], path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(KitError, match="kit file missing"):
        read(["inv_1"], tmp_path / "none.lib")


def test_unclosed_cell_fails(tmp_path):
    text = (CASES / "tt_inv.lib").read_text().rstrip()
    path = tmp_path / "open.lib"
    path.write_text(text[:text.rindex("}", 0, len(text) - 1)])
    with pytest.raises(KitError, match="group of cell sky130_fd_sc_hd__inv_1 is not closed"):
        read(["inv_1"], path)


def test_uncarried_group_refuses_the_cell(tmp_path):
    latch = '        latch ("IQ","IQ_N") {\n        }\n'
    path = variant(tmp_path, "        area : 3.75", latch + "        area : 3.75")
    cell = read(["inv_1"], path)["cells"]["inv_1"]
    assert cell["refused"] == "has a latch group, which muvec does not carry"
    assert set(cell) == {"name", "refused", "sources"}


def test_pin_without_related_power_refuses_the_cell(tmp_path):
    path = variant(tmp_path, '            related_power_pin : "VPWR";\n        }\n        pin ("Y")',
                   '        }\n        pin ("Y")')
    assert "pin A: no related_power_pin" in read(["inv_1"], path)["cells"]["inv_1"]["refused"]


@pytest.mark.parametrize("old, new, message", [
    ("nom_voltage : 1.8000000000", "nom_voltage : 1.8010000000", "nom_voltage 1.801 V"),
    ("nom_voltage : 1.8000000000", "nom_voltage : 1.7990000000", "nom_voltage 1.799 V"),
    ("        voltage : 1.8000000000", "        voltage : 1.8010000000",
     "operating_conditions voltage 1.801 V"),
    ('voltage_map("VPWR", 1.8000000000)', 'voltage_map("VPWR", 1.7990000000)', "voltage_map VPWR 1.799 V"),
    ("nom_temperature : 25.000000000", "nom_temperature : 25.010000000", "nom_temperature 25.01 C"),
    ("temperature : 25.000000000;\n        tree", "temperature : 24.990000000;\n        tree",
     "operating_conditions temperature 24.99 C"),
])
def test_header_off_corner_fails(tmp_path, old, new, message):
    path = variant(tmp_path, old, new)
    with pytest.raises(KitError, match=message):
        read(["inv_1"], path)


@pytest.mark.parametrize("name", ["nom_process", "default_operating_conditions", "slew_derate_from_library",
                                  "input_threshold_pct_rise", "delay_model"])
def test_missing_header_attribute_fails(tmp_path, name):
    text = (CASES / "tt_inv.lib").read_text()
    path = tmp_path / "header.lib"
    path.write_text("\n".join(line for line in text.splitlines() if not line.strip().startswith(name + " ")))
    with pytest.raises(KitError, match=f"no {name}"):
        read(["inv_1"], path)


def test_missing_supply_voltage_fails(tmp_path):
    path = variant(tmp_path, '    voltage_map("VNB", 0.0000000000);\n', "")
    with pytest.raises(KitError, match="no voltage_map for VNB"):
        read(["inv_1"], path)


# Bad LEF and SPICE

def test_garbled_lef_fails():
    with pytest.raises(KitError, match="no readable SIZE"):
        read(["inv_1"], lef=CASES / "garbled.lef")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(KitError, match="kit file missing"):
        read(["inv_1"], lef=tmp_path / "none.lef")


def test_cell_not_in_lef_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF.read_text().replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"))
    with pytest.raises(KitError, match="not in the kit LEF"):
        read(["inv_1"], lef=lef)


def test_garbled_spice_fails():
    with pytest.raises(KitError, match="no .subckt"):
        read(["inv_1"], spice=CASES / "garbled.spice")


def test_missing_spice_fails(tmp_path):
    with pytest.raises(KitError, match="kit file missing"):
        read(["inv_1"], spice=tmp_path / "none.spice")


def test_spice_ports_unlike_liberty_refuse_the_cell(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(SPICE.read_text().replace("inv_1 A VGND", "inv_1 A B VGND"))
    assert "which are not its Liberty pins" in read(["inv_1"], spice=spice)["cells"]["inv_1"]["refused"]


def test_cell_not_in_spice_fails(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(SPICE.read_text().replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"))
    with pytest.raises(KitError, match="is not in the kit SPICE"):
        read(["inv_1"], spice=spice)


def test_cell_named_twice_fails():
    with pytest.raises(KitError, match="named twice"):
        read(["inv_1", "sky130_fd_sc_hd__inv_1"])


# Shipped kit

@pytest.mark.parametrize("corner, other", [("ss_n40C_1v60", "ff_n40C_1v95"), ("ff_n40C_1v95", "ss_n40C_1v60")])
def test_shipped_header_held_to_its_corner(corner, other):
    header = kit.read_kit(corner, ["inv_1"])[0]["header"]
    assert header["library"] == f"sky130_fd_sc_hd__{corner}"
    assert header["default_operating_conditions"] == corner
    assert header["nom_process"] == project.CORNERS[corner].nom_process
    kit.check_header(header, corner, corner)
    with pytest.raises(KitError, match=f"library sky130_fd_sc_hd__{corner} is not sky130_fd_sc_hd__{other}"):
        kit.check_header(header, other, corner)
    with pytest.raises(KitError, match=f"is not sky130_fd_sc_hd__{other} of corner {other}"):
        kit.read_kit(other, ["inv_1"], liberty=project.kit_liberty(corner))


def test_shipped_inverter():
    data, seconds = kit.read_kit("tt", ["inv_1"])
    cell = data["cells"]["inv_1"]
    assert data["header"]["leakage_power_unit"] == "1nW"
    assert cell["area"] == 3.7536
    assert sorted(state["when"] for state in cell["leakage"]) == ["!A", "A"]
    assert all(state["power"] > 0 for state in cell["leakage"])
    assert cell["inputs"] == ["A"]
