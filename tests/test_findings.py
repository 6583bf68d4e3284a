import json
from pathlib import Path

import pytest

from muvec import extract, findings, project
from muvec.findings import CellData, differ
from muvec.power import Cell, State
from muvec.project import KitError

CASES = Path(__file__).parent / "cases" / "findings"
FEMTO = 1e-15
PICO = 1e-12
VECTORS = ["!A&!B", "!A&B", "A&!B", "A&B"]


def cell(extracted, shipped=None, plain=None, name="nand2_1", pins=("A", "B"), shipped_leakage="mean", ours=None):
    """A two-input cell whose shipped states are a list of (when, watts); watts None is a state with no value.

    The shipped cell_leakage_power is the mean of the states unless given, and None when a state has no value."""
    shipped = shipped if shipped is not None else list(extracted.items())
    states = [{"when": when, "power": watts} for when, watts in shipped]
    if shipped_leakage == "mean":
        values = [watts for _, watts in shipped]
        shipped_leakage = None if None in values else sum(values) / len(values)
    return CellData(name, list(pins), states, shipped_leakage,
                    dict(extracted), dict(plain if plain is not None else extracted), {}, ours)


# Tolerance

@pytest.mark.parametrize("first, second, apart", [
    (1000 * FEMTO, 1052.6 * FEMTO, False), (1000 * FEMTO, 1052.7 * FEMTO, True),
    (7.8 * FEMTO, 55 * FEMTO, True), (20 * FEMTO, 29 * FEMTO, False), (0.0, 10.1 * FEMTO, True),
    (1 * PICO, 1 * PICO, False),
])
def test_tolerance_in_both_orders(first, second, apart):
    assert differ(first, second) is apart
    assert differ(second, first) is apart


# State sets

def test_minterms_not_strings():
    pins = ["A", "B"]
    assert findings.minterms("A&!B", pins, "cell") == findings.minterms("!B&A", pins, "cell") == {(1, 0)}
    assert findings.minterms("A", pins, "cell") == {(1, 0), (1, 1)}
    assert findings.minterms("A&!A", pins, "cell") == frozenset()


def test_one_missing_and_one_extra_minterm():
    measured = dict(zip(VECTORS, [1 * FEMTO, 2 * FEMTO, 3 * FEMTO, 4 * FEMTO]))
    shipped = [("!B&!A", 1 * FEMTO), ("B&!A", 2 * FEMTO), ("A", 3 * FEMTO)]
    found = findings.state_set_findings(cell(measured, shipped))
    assert [(item.state, item.note) for item in found] == [
        ("A", "extra shipped state: covers 2 vectors"),
        ("A&!B", "missing: no shipped state for this vector"),
        ("A&B", "missing: no shipped state for this vector")]


def test_repeated_and_empty_shipped_states_are_extra():
    measured = dict(zip(VECTORS, [1 * FEMTO] * 4))
    shipped = [(when, 1 * FEMTO) for when in VECTORS] + [("B&A", 1 * FEMTO), ("A&!A", 1 * FEMTO)]
    found = findings.state_set_findings(cell(measured, shipped))
    assert [(item.state, item.note) for item in found] == [
        ("B&A", "extra shipped state: a second shipped state for one vector"),
        ("A&!A", "extra shipped state: true at no vector")]


def test_equal_sets_give_no_finding():
    measured = dict(zip(VECTORS, [1 * FEMTO] * 4))
    shipped = [("!B&!A", 1 * FEMTO), ("B&!A", 1 * FEMTO), ("!B&A", 1 * FEMTO), ("B&A", 1 * FEMTO)]
    assert findings.state_set_findings(cell(measured, shipped)) == []


@pytest.mark.parametrize("when", ["A&&B", "A&C", "A&(B", "", "A&B)"])
def test_garbled_when_fails(when):
    measured = dict(zip(VECTORS, [1 * FEMTO] * 4))
    shipped = [(name, 1 * FEMTO) for name in VECTORS[:3]] + [(when, 1 * FEMTO)]
    with pytest.raises(KitError, match="nand2_1 shipped: when"):
        findings.state_set_findings(cell(measured, shipped))


def test_vector_measured_twice_fails():
    with pytest.raises(KitError, match="measured states 'A&!B' and '!B&A' are one vector"):
        findings.state_set_findings(cell({"A&!B": 1 * FEMTO, "!B&A": 2 * FEMTO}))


def test_measured_state_that_is_not_one_minterm_fails():
    with pytest.raises(KitError, match="measured state 'A' is 2 minterms"):
        findings.state_set_findings(cell({"A": 1 * FEMTO, "!A&B": 1 * FEMTO, "!A&!B": 1 * FEMTO}))


# Least and greatest states

def extremes(shipped, measured, kind, order=1):
    """The extreme findings of a cell with the states given in one order or the other."""
    whens = VECTORS[::order]
    data = cell({when: measured[when] for when in whens}, [(when, shipped[when]) for when in whens])
    return findings.extreme_findings(data, kind)


@pytest.mark.parametrize("order", [1, -1])
def test_different_minimum_in_both_orders(order):
    shipped = {"!A&!B": 10 * FEMTO, "!A&B": 50 * FEMTO, "A&!B": 60 * FEMTO, "A&B": 900 * FEMTO}
    measured = {"!A&!B": 90 * FEMTO, "!A&B": 20 * FEMTO, "A&!B": 60 * FEMTO, "A&B": 800 * FEMTO}
    found = extremes(shipped, measured, "minimum", order)
    assert len(found) == 1 and not found[0].tie
    assert (found[0].state, found[0].other_state) == ("!A&B", "!A&!B")
    assert (found[0].shipped_W, found[0].other_shipped_W) == (50 * FEMTO, 10 * FEMTO)
    assert (found[0].extracted_W, found[0].other_extracted_W) == (20 * FEMTO, 90 * FEMTO)


@pytest.mark.parametrize("order", [1, -1])
def test_different_maximum_in_both_orders(order):
    shipped = {"!A&!B": 10 * FEMTO, "!A&B": 50 * FEMTO, "A&!B": 960 * FEMTO, "A&B": 900 * FEMTO}
    measured = {"!A&!B": 9 * FEMTO, "!A&B": 20 * FEMTO, "A&!B": 600 * FEMTO, "A&B": 800 * FEMTO}
    found = extremes(shipped, measured, "maximum", order)
    assert [(item.state, item.other_state, item.tie) for item in found] == [("A&B", "A&!B", False)]


@pytest.mark.parametrize("kind", ["minimum", "maximum"])
def test_same_extreme_gives_no_finding(kind):
    shipped = {"!A&!B": 10 * FEMTO, "!A&B": 50 * FEMTO, "A&!B": 60 * FEMTO, "A&B": 900 * FEMTO}
    measured = {"!A&!B": 9 * FEMTO, "!A&B": 40 * FEMTO, "A&!B": 70 * FEMTO, "A&B": 800 * FEMTO}
    assert extremes(shipped, measured, kind) == []


def test_equal_values_on_our_side():
    # our two least states are equal, and one of them is the kit's least
    shipped = {"!A&!B": 10 * FEMTO, "!A&B": 50 * FEMTO, "A&!B": 60 * FEMTO, "A&B": 900 * FEMTO}
    measured = {"!A&!B": 1000 * FEMTO, "!A&B": 1000 * FEMTO, "A&!B": 2000 * FEMTO, "A&B": 3000 * FEMTO}
    assert extremes(shipped, measured, "minimum") == []
    assert extremes(shipped, measured, "minimum", -1) == []


@pytest.mark.parametrize("ours, tie", [(1052.6 * FEMTO, True), (1052.7 * FEMTO, False)])
def test_tie_within_and_just_outside_the_tolerance(ours, tie):
    # ours is our value of the kit's least state; 1000 fW is our least, and 1000 / 0.95 = 1052.63 fW the edge
    shipped = {"!A&!B": 10 * FEMTO, "!A&B": 50 * FEMTO, "A&!B": 60 * FEMTO, "A&B": 900 * FEMTO}
    measured = {"!A&!B": ours, "!A&B": 1000 * FEMTO, "A&!B": 2000 * FEMTO, "A&B": 3000 * FEMTO}
    found = extremes(shipped, measured, "minimum")
    assert len(found) == 1 and found[0].tie is tie
    assert found[0].other_state == "!A&!B" and found[0].state == ("!A&!B !A&B" if tie else "!A&B")


@pytest.mark.parametrize("order", [1, -1])
def test_equal_values_on_the_kit_side(order):
    # two shipped states share the least value and ours is one of them
    shipped = {"!A&!B": 10 * FEMTO, "!A&B": 10 * FEMTO, "A&!B": 60 * FEMTO, "A&B": 900 * FEMTO}
    measured = {"!A&!B": 90 * FEMTO, "!A&B": 20 * FEMTO, "A&!B": 60 * FEMTO, "A&B": 800 * FEMTO}
    assert extremes(shipped, measured, "minimum", order) == []


@pytest.mark.parametrize("order", [1, -1])
def test_near_tie_in_the_kit_takes_both_states(order):
    # the kit's two greatest states lie 1% apart, and ours is the lower of them
    shipped = {"!A&!B": 10 * FEMTO, "!A&B": 50 * FEMTO, "A&!B": 16.13 * PICO, "A&B": 15.97 * PICO}
    measured = {"!A&!B": 9 * FEMTO, "!A&B": 20 * FEMTO, "A&!B": 27.61 * PICO, "A&B": 30.13 * PICO}
    found = extremes(shipped, measured, "maximum", order)
    assert [(item.state, item.other_state, item.tie) for item in found] == [("A&B", "A&!B A&B", True)]


def test_tie_below_the_floor():
    shipped = {"!A&!B": 1 * FEMTO, "!A&B": 50 * FEMTO, "A&!B": 60 * FEMTO, "A&B": 900 * FEMTO}
    measured = {"!A&!B": 16 * FEMTO, "!A&B": 7 * FEMTO, "A&!B": 60 * FEMTO, "A&B": 800 * FEMTO}
    found = extremes(shipped, measured, "minimum")
    assert len(found) == 1 and found[0].tie


# cell_leakage_power

def test_average_against_a_hand_figure():
    # shipped states 1, 2 and 4 pW have the mean 7/3 = 2.333 pW; 2.5 pW is 0.167 pW off, more than 5% of 2.5
    shipped = [("!A&!B", 1 * PICO), ("!A&B", 2 * PICO), ("A&!B", 4 * PICO)]
    measured = {"!A&!B": 1 * PICO, "!A&B": 2 * PICO, "A&!B": 1 * PICO}
    found = findings.average_findings(cell(measured, shipped, shipped_leakage=2.5 * PICO))
    assert [(item.shipped_W, item.extracted_W) for item in found] == [(2.5 * PICO, None), (2.5 * PICO, 4 * PICO / 3)]
    assert "mean of the 3 shipped states, 2.333 pW" in found[0].note
    assert "mean of our 3 extracted states" in found[1].note
    assert findings.average_findings(cell(dict(shipped), shipped, shipped_leakage=2.45 * PICO)) == []


@pytest.mark.parametrize("written, finding", [(3.0 * PICO, False), (3.2 * PICO, True)])
def test_average_of_our_cell_file(written, finding):
    states = [State("!A", None, 2 * PICO), State("A", None, 4 * PICO)]
    ours = Cell("inv_1", Path("inv_1.lib"), ["A"], [], states, written, None, None)
    data = cell({"!A": 2 * PICO, "A": 4 * PICO}, name="inv_1", pins=("A",), ours=ours)
    found = findings.average_findings(data)
    assert bool(found) is finding
    if finding:
        assert found[0].extracted_W == written and "mean of our 2 states, 3 pW" in found[0].note


# Extraction against plain

def test_diffusion_at_the_floor():
    extracted = {"!A&!B": 7.8 * FEMTO, "!A&B": 20 * FEMTO, "A&!B": 100 * FEMTO, "A&B": 1 * PICO}
    plain = {"!A&!B": 55 * FEMTO, "!A&B": 29 * FEMTO, "A&!B": 105.2 * FEMTO, "A&B": 1.06 * PICO}
    found = findings.diffusion_findings(cell(extracted, plain=plain))
    assert [(item.state, item.extracted_W, item.plain_W) for item in found] == [
        ("!A&!B", 7.8 * FEMTO, 55 * FEMTO), ("A&B", 1 * PICO, 1.06 * PICO)]


def test_diffusion_without_a_plain_state_fails():
    with pytest.raises(KitError, match="state A&B has no plain value"):
        findings.diffusion_findings(cell({"A&B": 1 * PICO}, plain={"!A&B": 1 * PICO}))


# One device at one bias

STATES = json.loads((CASES / "states.json").read_text())
SHIPPED = {("inv_1", "A"): 10.4575 * PICO, ("inv_1", "!A"): 0.195834 * PICO,
           ("nand4_1", "A&B&C&D"): 6.7214 * PICO, ("nand4_1", "!A&B&C&D"): 0.3519 * PICO}


def device_cell(name, pins):
    devices = extract.read_netlist(CASES / f"{name}.spice", name).devices
    extracted = {when: state["power"] for when, state in STATES[name].items()}
    data = cell(extracted, [(when, SHIPPED[(name, when)]) for when in extracted], name=name, pins=pins)
    data.operating = {when: (state["voltages"], state["devices"]) for when, state in STATES[name].items()}
    data.devices = devices
    return data


def dominant(data, when):
    voltages, powers = data.operating[when]
    classes = {device.name: findings.device_class(device, voltages, when) for device in data.devices}
    return findings.dominant_class(classes, powers, when)


@pytest.mark.parametrize("name, when", [("inv_1", "A"), ("inv_1", "!A"), ("nand4_1", "A&B&C&D"),
                                        ("nand4_1", "!A&B&C&D")])
def test_device_powers_add_up_to_the_supply_side(name, when):
    # the device powers come from each device's own currents, the state's power from the supply sources
    state = STATES[name][when]
    assert sum(state["devices"].values()) == pytest.approx(state["power"], rel=1e-3)


def test_dominant_devices_of_real_states():
    inv = device_cell("inv_1", ("A",))
    nand = device_cell("nand4_1", ("A", "B", "C", "D"))
    pfet = ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, (0, 90, 0))
    assert dominant(inv, "A") == (pfet, 1)
    assert dominant(nand, "A&B&C&D") == (pfet, 4)
    assert dominant(inv, "!A") == (("sky130_fd_pr__nfet_01v8", 0.65, 0.15, (0, 90, 0)), 1)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("share, single", [(0.95, True), (0.949, False)])
def test_dominant_share_edge_in_both_orders(order, share, single):
    classes = dict([("X0", "pfet"), ("X1", "nfet")][::order])
    powers = dict([("X0", share * PICO), ("X1", (1 - share) * PICO)][::order])
    assert findings.dominant_class(classes, powers, "cell") == (("pfet", 1) if single else None)


def test_equal_devices_are_all_dominant():
    classes = {"X0": "pfet", "X1": "pfet", "X2": "pfet", "X3": "nfet"}
    powers = {"X0": 1 * PICO, "X1": 1 * PICO, "X2": 1 * PICO, "X3": 0.01 * PICO}
    assert findings.dominant_class(classes, powers, "cell") == ("pfet", 3)


def test_device_powers_of_other_devices_fail():
    with pytest.raises(KitError, match="device powers name X0 X9, the netlist X0 X1"):
        findings.dominant_class({"X0": "pfet", "X1": "nfet"}, {"X0": 1e-12, "X9": 1e-12}, "cell A")


@pytest.mark.parametrize("order", [1, -1])
def test_inverter_and_nand4_pfets_contradict_in_both_orders(order):
    cells = [device_cell("inv_1", ("A",)), device_cell("nand4_1", ("A", "B", "C", "D"))][::order]
    members, unattributed = findings.device_classes(cells)
    found, unlike = findings.device_findings(members)
    assert unattributed == []
    pairs = {frozenset([(item.cell, item.state), (item.other_cell, item.other_state)]) for item in found}
    assert frozenset([("inv_1", "A"), ("nand4_1", "A&B&C&D")]) in pairs
    pfet = next(item for item in found if "pfet" in item.note)
    assert "1 and 4 such devices" in pfet.note or "4 and 1 such devices" in pfet.note
    assert "per device measured 2.70" in pfet.note


def test_agreeing_shipped_values_give_no_device_finding():
    cells = [device_cell("inv_1", ("A",)), device_cell("nand4_1", ("A", "B", "C", "D"))]
    cells[1].shipped = [{"when": "A&B&C&D", "power": 4 * 10.4575 * PICO},
                        {"when": "!A&B&C&D", "power": 0.195834 * PICO}]
    members, _ = findings.device_classes(cells)
    found, _ = findings.device_findings(members)
    assert found == []


def test_state_whose_devices_do_not_add_up_is_left_out():
    inv = device_cell("inv_1", ("A",))
    voltages, powers = inv.operating["A"]
    inv.operating["A"] = (voltages, {name: 0.98 * value for name, value in powers.items()})
    members, unattributed = findings.device_classes([inv])
    assert unattributed == ["inv_1 A"]
    assert all(state[1] != "A" for states in members.values() for state in states)


def test_device_without_a_net_voltage_fails():
    inv = device_cell("inv_1", ("A",))
    voltages = dict(inv.operating["A"][0])
    del voltages["Y"]
    with pytest.raises(KitError, match="no voltage of net 'Y' of device X0"):
        findings.terminal_bias(inv.devices[0], voltages, "inv_1 A")


# Inputs and outputs

def test_unsolved_state_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    folder = tmp_path / "measure" / "tt"
    folder.mkdir(parents=True)
    for view in project.VIEWS:
        (folder / f"nand2_1.{view}.json").write_text(json.dumps({"states": [
            {"when": "A&B", "power": None, "solved": False}]}))
    monkeypatch.setattr(findings.kit, "load_cell", lambda corner, name: {"cells": {name: {
        "name": "sky130_fd_sc_hd__nand2_1", "inputs": ["A", "B"], "ff": None, "refused": None,
        "leakage": [{"when": "A&B", "power": 1e-12}], "cell_leakage_power": 1e-12}}})
    with pytest.raises(KitError, match="states A&B are unsolved"):
        findings.read_cell("tt", "nand2_1")


def test_missing_measurement_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    monkeypatch.setattr(findings.kit, "load_cell", lambda corner, name: {"cells": {name: {
        "name": "sky130_fd_sc_hd__nand2_1", "inputs": ["A", "B"], "ff": None, "refused": None,
        "leakage": [{"when": "A&B", "power": 1e-12}], "cell_leakage_power": 1e-12}}})
    with pytest.raises(KitError, match="nand2_1.extracted.json is missing; run make"):
        findings.read_cell("tt", "nand2_1")


def test_document_names_every_kind_and_count(monkeypatch):
    monkeypatch.setattr(project, "commit", lambda: "commit 0000000")
    found = [findings.Finding("diffusion", "nand4_1", "!A&!B&!C&!D", extracted_W=7.77 * FEMTO, plain_W=55.5 * FEMTO),
             findings.Finding("minimum", "fa_1", "!A&!B&!CIN", tie=True)]
    text = findings.document("tt", ["nand4_1", "fa_1"], found, {}, 0, [], {"dlrtp_1": "refused"})
    assert text.startswith("# Findings against the shipped tt library\n\n" + findings.GENERATED + "commit 0000000.\n")
    assert "| nand4_1 | 0 | 0 | 0 | 0 | 1 | 0 |" in text and "| fa_1 | 0 | 0 | 0 | 0 | 0 | 0 |" in text
    assert "| nand4_1 | !A&!B&!C&!D |  | 7.77 fW | 55.5 fW |" in text
    assert "Ties, not findings:" in text and "Not checked: dlrtp_1 (refused)." in text
    for title in findings.TITLES.values():
        assert f"## {title}\n" in text


def test_committed_findings_that_drifted_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(project, "BUILD", tmp_path / "build")
    monkeypatch.setattr(project, "ROOT", tmp_path)
    built = findings.report_file()
    built.parent.mkdir(parents=True)
    built.write_text(f"# Findings\n\n{findings.GENERATED}commit 1.\n\n| a | 7.770 fW |\n")
    with pytest.raises(KitError, match="reports/findings.md is missing"):
        findings.main("findings", ["--check"])
    assert findings.main("findings", ["--publish"]) == 0
    assert findings.main("findings", ["--check"]) == 0
    findings.committed_file().write_text(f"# Findings\n\n{findings.GENERATED}commit 1.\n\n| a | 15.54 fW |\n")
    assert findings.main("findings", ["--check"]) == 1
    findings.committed_file().write_text("# Findings\n\n| a | 7.770 fW |\n")
    with pytest.raises(KitError, match="does not hold the line of its generator"):
        findings.main("findings", ["--check"])


# No shipped value

DRAFT = CASES / "draft.kit.json"
NO_VALUE = {"!A&!B": None, "!A&B": 50 * FEMTO, "A&!B": 960 * FEMTO, "A&B": 900 * FEMTO}


@pytest.mark.parametrize("order", [1, -1])
def test_state_without_value_gives_no_extreme_finding(order):
    # our least state is the one the kit gives no value, so the least of the rest agree
    measured = {"!A&!B": 9 * FEMTO, "!A&B": 40 * FEMTO, "A&!B": 600 * FEMTO, "A&B": 800 * FEMTO}
    assert extremes(NO_VALUE, measured, "minimum", order) == []


@pytest.mark.parametrize("order", [1, -1])
def test_states_with_values_keep_their_findings(order):
    measured = {"!A&!B": 9 * FEMTO, "!A&B": 40 * FEMTO, "A&!B": 600 * FEMTO, "A&B": 800 * FEMTO}
    found = extremes(NO_VALUE, measured, "maximum", order)
    assert [(item.state, item.other_state, item.tie) for item in found] == [("A&B", "A&!B", False)]


def test_cell_without_values_gives_no_extreme_or_average_finding():
    measured = {"!A&!B": 9 * FEMTO, "!A&B": 40 * FEMTO, "A&!B": 600 * FEMTO, "A&B": 800 * FEMTO}
    data = cell(measured, [(when, None) for when in VECTORS])
    assert data.shipped_cell_leakage is None
    assert findings.common_states(data) == {}
    assert findings.extreme_findings(data, "minimum") == findings.extreme_findings(data, "maximum") == []
    assert findings.average_findings(data) == []


def test_state_set_of_states_without_values():
    measured = dict(zip(VECTORS, [1 * FEMTO, 2 * FEMTO, 3 * FEMTO, 4 * FEMTO]))
    shipped = [("!B&!A", None), ("B&!A", 2 * FEMTO), ("A", None)]
    found = findings.state_set_findings(cell(measured, shipped))
    assert [(item.state, item.shipped_W, item.note) for item in found] == [
        ("A", None, "extra shipped state: covers 2 vectors"),
        ("A&!B", None, "missing: no shipped state for this vector"),
        ("A&B", None, "missing: no shipped state for this vector")]


def test_unvalued_rows_name_each_state_and_the_cell():
    measured = dict(zip(VECTORS, [1 * PICO, 2 * PICO, 3 * PICO, 6 * PICO]))
    shipped = [("!B&!A", None), ("B&!A", 2 * PICO), ("A&!B", 3 * PICO), ("A&B", None)]
    found = findings.unvalued_findings(cell(measured, shipped))
    assert [(item.kind, item.state, item.shipped_W, item.extracted_W) for item in found] == [
        ("no shipped value", "!B&!A", None, 1 * PICO), ("no shipped value", "A&B", None, 6 * PICO),
        ("no shipped value", "cell_leakage_power", None, 3 * PICO)]
    assert [item.note for item in found] == ["no shipped value"] * 2 + [
        "no shipped value; extracted is the mean of our 4 states"]
    assert findings.unvalued_findings(cell(measured)) == []


def test_shipped_average_of_some_states_is_not_checked():
    # the two valued states have the mean 2 pW, far from 4.5 pW, which matches the mean of ours
    measured = dict(zip(VECTORS, [3 * PICO, 4 * PICO, 5 * PICO, 6 * PICO]))
    shipped = [("!A&!B", 1 * PICO), ("!A&B", 3 * PICO), ("A&!B", None), ("A&B", None)]
    assert findings.average_findings(cell(measured, shipped, shipped_leakage=4.5 * PICO)) == []
    found = findings.average_findings(cell(measured, shipped, shipped_leakage=2 * PICO))
    assert [(item.shipped_W, item.extracted_W) for item in found] == [(2 * PICO, pytest.approx(4.5 * PICO))]
    assert "mean of our 4 extracted states" in found[0].note


def test_cell_leakage_without_value_still_checks_our_cell_file():
    states = [State("!A", None, 2 * PICO), State("A", None, 4 * PICO)]
    ours = Cell("inv_1", Path("inv_1.lib"), ["A"], [], states, 3.2 * PICO, None, None)
    data = cell({"!A": 2 * PICO, "A": 4 * PICO}, [("!A", 1 * PICO), ("A", 9 * PICO)], name="inv_1", pins=("A",),
                shipped_leakage=None, ours=ours)
    found = findings.average_findings(data)
    assert [(item.shipped_W, item.extracted_W) for item in found] == [(None, 3.2 * PICO)]
    assert found[0].note.startswith("our cell_leakage_power")


def test_state_without_value_has_no_device_finding():
    cells = [device_cell("inv_1", ("A",)), device_cell("nand4_1", ("A", "B", "C", "D"))]
    cells[0].shipped = [{"when": "A", "power": None}, {"when": "!A", "power": 0.195834 * PICO}]
    members, unattributed = findings.device_classes(cells)
    assert unattributed == []
    assert ("inv_1", "A") not in {state[:2] for states in members.values() for state in states}
    found, _ = findings.device_findings(members)
    assert not any("inv_1" in (item.cell, item.other_cell) and "A" in (item.state, item.other_state)
                   for item in found)


def draft_build(tmp_path, monkeypatch, case):
    """A build of inv_1 and nand4_1 from the measured states, checked against a draft kit file."""
    monkeypatch.setattr(project, "BUILD", tmp_path)
    monkeypatch.setattr(project, "commit", lambda: "commit 0000000")
    load = findings.kit.load
    monkeypatch.setattr(findings.kit, "load", lambda corner, path=None: load(corner, path or case))
    monkeypatch.setattr(findings.kit, "load_cell", lambda corner, name: load(corner, case))
    measure = tmp_path / "measure" / "tt"
    netlists = tmp_path / "netlist" / "extracted"
    measure.mkdir(parents=True)
    netlists.mkdir(parents=True)
    for name in ("inv_1", "nand4_1"):
        states = [{"when": when, "power": state["power"], "solved": True, "voltages": state["voltages"],
                   "devices": state["devices"]} for when, state in STATES[name].items()]
        (measure / f"{name}.extracted.json").write_text(json.dumps({"states": states}))
        (measure / f"{name}.plain.json").write_text(json.dumps({"states": [
            {"when": state["when"], "power": state["power"], "solved": True} for state in states]}))
        (netlists / f"{name}.spice").write_text((CASES / f"{name}.spice").read_text())


def test_draft_values_read_as_none_or_numbers(tmp_path, monkeypatch):
    draft_build(tmp_path, monkeypatch, DRAFT)
    inv = findings.read_cell("tt", "inv_1")
    assert [state["power"] for state in inv.shipped] == [None, None] and inv.shipped_cell_leakage is None
    nand = findings.read_cell("tt", "nand4_1")
    assert [state["power"] for state in nand.shipped] == [6.7214e-12, None]
    assert nand.shipped_cell_leakage == 3.5e-12


@pytest.mark.parametrize("name", ["inv_1", "nand4_1", "nand2_1"])
def test_garbled_draft_value_fails(tmp_path, monkeypatch, name):
    draft_build(tmp_path, monkeypatch, CASES / "draft_garbled.kit.json")
    with pytest.raises(KitError, match="has no readable shipped leakage"):
        findings.read_cell("tt", name)


def test_draft_findings_name_every_state_without_value(tmp_path, monkeypatch):
    draft_build(tmp_path, monkeypatch, DRAFT)
    found, unlike = findings.run("tt")
    assert unlike == 0
    assert not [item for item in found if item.kind in ("minimum", "maximum", "device", "state set")]
    assert [(item.cell, item.note) for item in found if item.kind == "average"] == [
        ("nand4_1", "shipped cell_leakage_power against the mean of our 2 extracted states")]
    assert [(item.cell, item.state) for item in found if item.kind == "no shipped value"] == [
        ("inv_1", "A"), ("inv_1", "!A"), ("inv_1", "cell_leakage_power"), ("nand4_1", "!A&B&C&D")]

    text = findings.report_file().read_text()
    inv = {when: state["power"] for when, state in STATES["inv_1"].items()}
    mean = findings.watts(sum(inv.values()) / 2)
    assert f"## No shipped value\n\n{findings.UNVALUED_RULE}\n\n| cell | state |" in text
    assert f"| inv_1 | A |  | {findings.watts(inv['A'])} |  |  | no shipped value |" in text
    assert f"| inv_1 | cell_leakage_power |  | {mean} |  |  | no shipped value; extracted is the mean" in text
    assert "| nand4_1 | !A&B&C&D |  | 205.2 fW |  |  | no shipped value |" in text
    assert "| inv_1 | 0 | 0 | 0 | 0 | 0 | 0 |" in text and "| nand4_1 | 0 | 0 | 0 | 1 | 0 | 0 |" in text
    rows = findings.report_file().with_suffix(".csv").read_text().splitlines()
    assert sum(row.startswith("no shipped value,") for row in rows) == 4


def test_document_without_unvalued_states_has_no_such_section(monkeypatch):
    monkeypatch.setattr(project, "commit", lambda: "commit 0000000")
    found = [findings.Finding("diffusion", "nand4_1", "!A&!B&!C&!D", extracted_W=7.77 * FEMTO, plain_W=55.5 * FEMTO)]
    text = findings.document("tt", ["nand4_1"], found, {}, 0, [], {})
    assert "no shipped value" not in text.lower()
