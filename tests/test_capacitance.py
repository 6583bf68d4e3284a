import csv
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from muvec import capacitance, kit, project, simulate
from muvec.project import KitError

CASES = Path(__file__).parent / "cases" / "capacitance"
WINDOWS = {"rise": [1.0, 2.0], "fall": [2.0, 3.0]}
# Im(Y) / (2 pi f) of ebufn_8 Z with the driver on, A low and high, from the committed run
DRIVER_ON = [1.440138e-14, 1.900799e-14]


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "capacitance"
    shutil.copytree(CASES / "inv_1", folder)
    return folder


@pytest.fixture
def sweep(tmp_path):
    folder = tmp_path / "admittance"
    shutil.copytree(CASES / "inv_1_admittance", folder)
    return folder


def state(when, rise, fall):
    return {"when": when, "vector": {}, "rise": rise, "fall": fall}


def inverter(folder):
    return capacitance.measure("inv_1", {"A": folder})


def item(rise=1e-15, fall=1e-15, settle=1e-4):
    return {"pin": "A", "when": "B&!C", "vdd": 1.8, "rise": rise, "fall": fall,
            "settle": {"rise": settle, "fall": settle}}


# Transient run of inv_1

def test_inverter_run(run):
    result = inverter(run)
    assert list(result["pins"]) == ["A"]
    pin = result["pins"]["A"]
    assert pin["rise_capacitance"] == pytest.approx(2.4218e-15, rel=1e-4)
    assert pin["fall_capacitance"] == pytest.approx(2.4211e-15, rel=1e-4)
    assert pin["capacitance"] == pytest.approx((pin["rise_capacitance"] + pin["fall_capacitance"]) / 2, rel=1e-12)
    assert pin["least"]["rise"] == {"value": pin["rise_capacitance"], "when": ""}
    assert result["settle_worst"] < capacitance.SETTLE_LIMIT
    assert result["leakage_worst"] < 1e-9


def test_missing_raw_fails(run):
    (run / capacitance.TRANSIENT_RAW).unlink()
    with pytest.raises(KitError, match="raw file missing"):
        inverter(run)


def test_garbled_raw_fails(run):
    raw = run / capacitance.TRANSIENT_RAW
    data = raw.read_bytes()
    raw.write_bytes(data[:len(data) // 2])
    with pytest.raises(KitError, match="not a readable raw file"):
        inverter(run)


def test_raw_of_text_fails(run):
    (run / capacitance.TRANSIENT_RAW).write_text("Title: not a raw file\n")
    with pytest.raises(KitError, match="not a readable raw file|holds no traces"):
        inverter(run)


def test_stale_plot_fails(run):
    # ngspice appends to the raw file, so a plot left from another run shows as an extra transient.
    raw = run / capacitance.TRANSIENT_RAW
    raw.write_bytes(raw.read_bytes() * 2)
    with pytest.raises(KitError, match="holds 2 transients, the deck runs 1"):
        inverter(run)


def test_short_run_fails(run):
    setup = json.loads((run / "setup.json").read_text())
    setup["windows"]["fall"][1] *= 1.01
    (run / "setup.json").write_text(json.dumps(setup))
    with pytest.raises(KitError, match="time runs from 0 to"):
        inverter(run)


def test_missing_log_fails(run):
    (run / "ngspice.log").unlink()
    with pytest.raises(KitError, match="ngspice.log is missing"):
        inverter(run)


def test_log_with_error_fails(run):
    log = run / "ngspice.log"
    log.write_text(log.read_text().replace(simulate.CLOSING, "doAnalyses: TRAN:  Timestep too small; time = 5.1e-09, "
                                           "timestep = 1.25e-22: trouble\n" + simulate.CLOSING))
    with pytest.raises(KitError, match="Timestep too small"):
        inverter(run)


def test_missing_setup_fails(run):
    (run / "setup.json").unlink()
    with pytest.raises(KitError, match="setup.json is missing"):
        inverter(run)


def test_setup_of_other_source_fails(run):
    setup = json.loads((run / "setup.json").read_text())
    setup["runs"][0][0]["source"] = "vb_0"
    (run / "setup.json").write_text(json.dumps(setup))
    with pytest.raises(KitError, match="no current of source vb_0"):
        inverter(run)


# A cell's pins, one run each

# keys of the measurement, as the one-deck runs wrote them
MEASUREMENT_KEYS = ["cell", "name", "corner", "view", "vdd", "ramp", "hold", "step", "windows", "three_state",
                    "settle_limit", "settle_worst", "leakage_worst", "unsettled", "log", "pins"]


def pin_run(tmp_path, pin, changes=None):
    """The committed inv_1 run, copied as the run of another pin of a two-pin cell."""
    folder = tmp_path / pin
    shutil.copytree(CASES / "inv_1", folder)
    setup = json.loads((folder / "setup.json").read_text())
    setup["runs"][0][0]["pin"] = pin
    setup.update(changes or {})
    (folder / "setup.json").write_text(json.dumps(setup))
    return folder


def test_two_pins_from_their_own_runs(run, tmp_path):
    result = capacitance.measure("inv_1", {"A": run, "B": pin_run(tmp_path, "B")})
    assert list(result) == MEASUREMENT_KEYS
    assert list(result["pins"]) == ["A", "B"]
    assert result["log"] == {pin: project.relative(folder / "ngspice.log")
                             for pin, folder in (("A", run), ("B", tmp_path / "B"))}
    single = inverter(run)
    for pin in ("A", "B"):
        # the committed figures of inv_1's one-deck run
        assert result["pins"][pin]["rise_capacitance"] == pytest.approx(2.4218e-15, rel=1e-4)
        assert result["pins"][pin]["fall_capacitance"] == pytest.approx(2.4211e-15, rel=1e-4)
        assert result["pins"][pin] == single["pins"]["A"]
    assert {key: result[key] for key in MEASUREMENT_KEYS[:13]} == {key: single[key] for key in MEASUREMENT_KEYS[:13]}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_every_pin(run, monkeypatch, order):
    # A's run has the worse resting current, B's the worse settling.
    setup = json.loads((run / "setup.json").read_text())
    shares = {"A": (1e-3, 2e-6), "B": (4e-3, 1e-6)}

    def pin_states(folder, pin):
        settle, leakage = shares[pin]
        side = {**state("", 1e-15, 1e-15), "settle": {"rise": settle, "fall": settle / 2}, "leakage": leakage}
        return setup, folder / "ngspice.log", [side], [], [f"{pin} not settled"]

    monkeypatch.setattr(capacitance, "measure_pin", pin_states)
    folders = dict([("A", run), ("B", run)][::order])
    result = capacitance.measure("inv_1", folders)
    assert list(result["pins"]) == list(folders)
    assert (result["settle_worst"], result["leakage_worst"]) == (4e-3, 2e-6)
    assert result["unsettled"] == [f"{pin} not settled" for pin in folders]


def test_missing_pin_run_fails(run, tmp_path):
    with pytest.raises(KitError, match="^inv_1 pin B: .*B/setup.json is missing"):
        capacitance.measure("inv_1", {"A": run, "B": tmp_path / "B"})


def test_unfinished_pin_run_fails(run, tmp_path):
    folder = pin_run(tmp_path, "B")
    (folder / "ngspice.log").unlink()
    with pytest.raises(KitError, match="^inv_1 pin B: .*B/ngspice.log is missing"):
        capacitance.measure("inv_1", {"A": run, "B": folder})


def test_garbled_pin_run_fails(run, tmp_path):
    raw = pin_run(tmp_path, "B") / capacitance.TRANSIENT_RAW
    raw.write_bytes(raw.read_bytes()[:len(raw.read_bytes()) // 2])
    with pytest.raises(KitError, match="^inv_1 pin B: .*not a readable raw file"):
        capacitance.measure("inv_1", {"A": run, "B": tmp_path / "B"})


def test_run_of_other_pin_fails(run, tmp_path):
    with pytest.raises(KitError, match="^inv_1 pin B: .*setup.json drives pin A, not B"):
        capacitance.measure("inv_1", {"A": run, "B": run})


@pytest.mark.parametrize("changes, message", [
    ({"vdd": 1.6}, "has another vdd than the run of pin A"),
    ({"corner": "ss_n40C_1v60", "hold": 1e-9}, "has another corner hold than the run of pin A"),
    ({"cell": "nand2_1"}, "is a run of nand2_1"),
])
def test_pin_runs_of_other_decks_fail(run, tmp_path, changes, message):
    with pytest.raises(KitError, match=f"^inv_1 pin B: .*{message}"):
        capacitance.measure("inv_1", {"A": run, "B": pin_run(tmp_path, "B", changes)})


def test_run_without_side_state_fails(tmp_path):
    folder = pin_run(tmp_path, "A", {"runs": []})
    (folder / capacitance.TRANSIENT_RAW).write_bytes(b"")
    with pytest.raises(KitError, match="inv_1 pin A: "):
        capacitance.measure("inv_1", {"A": folder})


def test_cell_without_pins_fails():
    with pytest.raises(KitError, match="inv_1: no pin to measure"):
        capacitance.measure("inv_1", {})


# Charge and its checks

def test_window_charge_between_time_points():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    current = np.array([0.0, 2.0, 2.0, 0.0])
    # trapezoids from 0.5 to 3: (1 + 2) / 2 * 0.5 + 2 * 1 + (2 + 1) / 2 * 1 = 4.25
    assert capacitance.window_charge(time, current, 0.5, 3.0) == pytest.approx(4.25, rel=1e-12)


def pulse_current(charge, closing):
    """A branch current that delivers charge in the rise window's first tenth and then
    draws closing amperes to its end, returning it all in the fall window."""
    time = np.array([0.0, 1.0, 1.0001, 1.0999, 1.1, 2.0, 2.0001, 2.0999, 2.1, 3.0])
    level = charge / 0.0999
    current = np.array([0.0, 0.0, -level, -level, -closing, -closing, level, level, closing, closing])
    return time, current


@pytest.mark.parametrize("share, settled", [(capacitance.SETTLE_LIMIT * 1.001, False),
                                            (capacitance.SETTLE_LIMIT * 0.999, True)])
def test_settle_limit(share, settled):
    # closing current I over the unit window against the charge Q + 0.9 I: I = share Q / (1 - 0.9 share)
    charge = 1e-15
    closing = share * charge / (1 - 0.9 * share)
    time, current = pulse_current(charge, closing)
    values, settle, _ = capacitance.edge_values(time, current, WINDOWS, 1.0)
    assert settle["rise"] == pytest.approx(share, rel=1e-3 * share)
    problems = capacitance.check_instance("nand2_1", {"pin": "A", "when": "B", "vdd": 1.0, **values,
                                                       "settle": settle})
    assert (problems == []) == settled, problems
    if not settled:
        assert "nand2_1 pin A side state B: rise window has not settled" in problems[0]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_settle_limit_on_each_edge(edge):
    settle = {"rise": 1e-4, "fall": 1e-4, edge: capacitance.SETTLE_LIMIT * 1.001}
    problems = capacitance.check_instance("nand2_1", {**item(), "settle": settle})
    assert len(problems) == 1 and f"{edge} window has not settled" in problems[0]


def test_rise_and_fall_take_their_own_windows():
    # 3 fC delivered in the rise window and 2 fC returned in the fall window, at 2 V
    time, current = pulse_current(3e-15, 0.0)
    fall = time >= 2.0
    current[fall] = current[fall] * 2.0 / 3.0
    values, _, _ = capacitance.edge_values(time, current, WINDOWS, 2.0)
    assert values["rise"] == pytest.approx(1.5e-15, rel=1e-9)
    assert values["fall"] == pytest.approx(1.0e-15, rel=1e-9)


def test_resting_current_share():
    time, current = pulse_current(1e-15, 0.0)
    current = current - 1e-18
    _, _, leakage = capacitance.edge_values(time, current, WINDOWS, 1.0)
    # 1e-18 A over two seconds against about 1e-15 C
    assert leakage == pytest.approx(2e-3, rel=1e-2)


@pytest.mark.parametrize("rise, fall, message", [
    (-1e-21, 1e-15, "nand2_1 pin A side state B&!C: rise draws -1.8e-21 C, no positive charge"),
    (0.0, 1e-15, "rise draws 0 C"),
    (1e-15, -1e-21, "nand2_1 pin A side state B&!C: fall returns -1.8e-21 C, no positive charge"),
    (1e-15, 0.0, "fall returns 0 C"),
])
def test_wrong_sense_fails(rise, fall, message):
    problems = capacitance.check_instance("nand2_1", item(rise, fall))
    assert any(message in problem for problem in problems), problems


def test_least_positive_sense_passes():
    assert capacitance.check_instance("nand2_1", item(1e-21, 1e-21)) == []


def test_reversed_current_fails_the_run(run):
    # The run read with the source's current reversed draws no charge on the rise.
    setup = json.loads((run / "setup.json").read_text())
    setup["windows"] = {"rise": setup["windows"]["fall"], "fall": setup["windows"]["rise"]}
    setup["windows"]["fall"] = [setup["windows"]["rise"][1], setup["windows"]["rise"][1]]
    (run / "setup.json").write_text(json.dumps(setup))
    with pytest.raises(KitError, match="inv_1 pin A side state none: rise draws -.* C, no positive charge"):
        inverter(run)


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest(order):
    states = [state("B", 1.0e-15, 3.0e-15), state("!B", 2.0e-15, 1.0e-15), state("", 1.5e-15, 2.0e-15)][::order]
    summary = capacitance.pin_summary(states)
    assert summary["least"]["rise"] == {"value": 1.0e-15, "when": "B"}
    assert summary["greatest"]["rise"] == {"value": 2.0e-15, "when": "!B"}
    assert summary["least"]["fall"] == {"value": 1.0e-15, "when": "!B"}
    assert summary["greatest"]["fall"] == {"value": 3.0e-15, "when": "B"}
    assert summary["rise_capacitance"] == pytest.approx(1.5e-15, rel=1e-12)
    assert summary["fall_capacitance"] == pytest.approx(2.0e-15, rel=1e-12)
    assert summary["capacitance"] == pytest.approx(1.75e-15, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_checked_side_is_greatest_mean(order):
    states = [state("B", 1.0e-15, 3.1e-15), state("!B", 2.0e-15, 2.0e-15)][::order]
    assert capacitance.checked_side({"side_states": states})["when"] == "B"


# Decks

def test_side_states():
    assert capacitance.side_states(["A", "B", "C"], "B") == [
        {"A": 0, "C": 0}, {"A": 0, "C": 1}, {"A": 1, "C": 0}, {"A": 1, "C": 1}]
    assert capacitance.side_states(["A"], "A") == [{}]
    assert capacitance.side_when({"A": 0, "C": 1}) == "!A&C"


def test_pulse_and_windows():
    corners, windows = capacitance.timing(1e-10, 5e-9)
    assert corners == pytest.approx([0, 5e-9, 5.1e-9, 10.1e-9, 10.2e-9, 15.2e-9], rel=1e-12)
    assert windows == {"rise": [5e-9, 10.1e-9], "fall": [10.1e-9, 15.2e-9]}
    assert capacitance.pulse(1.8, 1e-10, 5e-9) == "pwl(0 0 5e-09 0 5.1e-09 1.8 1.01e-08 1.8 1.02e-08 0 1.52e-08 0)"


@pytest.fixture(scope="module")
def kit_cells():
    data, _ = kit.read_kit("tt", ["nand2_1", "ebufn_8"])
    return data["cells"]


def stage(folder, monkeypatch, entry, three_state=None):
    """State list, netlist and kit data of one cell in folder, where the steps look for them."""
    cell = project.short_name(entry["name"])
    entry = json.loads(json.dumps(entry))
    if three_state is not None:
        next(pin for pin in entry["pins"] if pin["name"] == "Z")["three_state"] = three_state
    states = folder / f"{cell}.json"
    states.write_text(json.dumps({"cell": cell, "name": entry["name"], "inputs": entry["inputs"],
                                  "ports": entry["ports"]}))
    netlist = folder / f"{cell}.spice"
    netlist.write_text(f".subckt {entry['name']} {' '.join(entry['ports'])}\n.ends\n")
    data = folder / f"{cell}.kit.json"
    data.write_text(json.dumps({"corner": "tt", "cells": {cell: entry}}))
    monkeypatch.setattr(project, "states_json", lambda name: states)
    monkeypatch.setattr(project, "netlist", lambda name, view: netlist)
    monkeypatch.setattr(project, "kit_cell_json", lambda corner, name: data)
    return folder


@pytest.fixture
def nand2(tmp_path, monkeypatch, kit_cells):
    return stage(tmp_path, monkeypatch, kit_cells["nand2_1"])


@pytest.fixture
def ebufn(tmp_path, monkeypatch, kit_cells):
    return lambda three_state=None: stage(tmp_path, monkeypatch, kit_cells["ebufn_8"], three_state)


def test_deck_runs_each_side_state(nand2):
    folders = capacitance.write_decks("tt", "nand2_1", folder=nand2 / "run")
    assert folders == {"A": nand2 / "run" / "A", "B": nand2 / "run" / "B"}
    deck = (folders["A"] / "deck.sp").read_text()
    setup = json.loads((folders["A"] / "setup.json").read_text())
    assert deck.startswith("* muvec capacitance: sky130_fd_sc_hd__nand2_1 pin A, extracted view, corner tt\n")
    assert (folders["A"] / ".spiceinit").read_text() == project.spiceinit()
    assert deck.count("\nx") == 1 and deck.count("\ntran ") == 2
    assert "x0 a_0 b_0 vgnd_0 vnb_0 vpb_0 vpwr_0 y_0 sky130_fd_sc_hd__nand2_1" in deck
    assert "va_0 a_0 0 pwl(0 0 5e-09 0 5.1e-09 1.8" in deck
    assert "vy_0" not in deck
    assert "alter vb_0 dc=1.8\ntran" in deck
    assert [[item["when"] for item in items] for items in setup["runs"]] == [["!B"], ["B"]]
    assert setup["pin"] == "A" and setup["generator"] == "python -m muvec capacitance-deck"
    other = json.loads((folders["B"] / "setup.json").read_text())
    assert [[(item["pin"], item["when"], item["source"]) for item in items] for items in other["runs"]] == [
        [("B", "!A", "vb_0")], [("B", "A", "vb_0")]]
    assert "alter va_0 dc=1.8\ntran" in (folders["B"] / "deck.sp").read_text()


def test_every_side_state_is_written(nand2):
    deck = (capacitance.write_decks("tt", "nand2_1", folder=nand2 / "run")["B"] / "deck.sp").read_text()
    control = deck[deck.index(".control"):].splitlines()
    runs = [number for number, line in enumerate(control) if line.startswith("tran ")]
    writes = [number for number, line in enumerate(control) if line == "write capacitance.raw i(vb_0)"]
    assert len(runs) == len(writes) == 2
    assert [write - run for run, write in zip(runs, writes)] == [1, 1]
    assert "echo muvec progress side state 2 of 2" in control
    assert ".save i(vb_0)" in deck


@pytest.mark.parametrize("gmin", [capacitance.GMIN, 1e-13])
def test_decks_carry_their_gmin(nand2, gmin):
    for folder in capacitance.write_decks("tt", "nand2_1", folder=nand2 / "run", gmin=gmin).values():
        assert f".options method=gear reltol=1e-4 chgtol=1e-18 gmin={gmin:g}\n" in (folder / "deck.sp").read_text()
    measured = {"pins": {pin: {"side_states": [dict(state("", 1e-15, 1e-15), vector={other: 0})]}
                         for pin, other in (("A", "B"), ("B", "A"))}}
    folders = capacitance.write_admittance_decks("tt", "nand2_1", measured, folder=nand2 / "ac", steps=4, gmin=gmin)
    for folder in folders.values():
        assert f"\n.options gmin={gmin:g}\n" in (folder / "deck.sp").read_text()


def test_table_makes_its_folder(tmp_path):
    path = tmp_path / "new" / "check" / "cell.capacitance.csv"
    capacitance.write_rows(path, [{"pin": "A", "side_state": "none", "edge": "rise", "transient_f": 1.5e-15,
                                   "ac_f": 1.5e-15, "error": 0.0, "limit": 0.05, "result": "pass"}])
    assert path.read_text().splitlines() == ["pin,side_state,edge,transient_f,ac_f,error,limit,result",
                                             "A,none,rise,1.5e-15,1.5e-15,0,0.05,pass"]


def test_deck_of_one_pin(nand2):
    folders = capacitance.write_decks("tt", "nand2_1", folder=nand2 / "run", pins=["B"])
    assert folders == {"B": nand2 / "run" / "B"}
    assert sorted(path.name for path in (nand2 / "run").iterdir()) == ["B"]
    with pytest.raises(KitError, match="nand2_1: the capacitance runs drive A B, not C"):
        capacitance.write_decks("tt", "nand2_1", folder=nand2 / "run", pins=["C"])


def test_deck_without_states_fails(nand2, monkeypatch):
    monkeypatch.setattr(project, "states_json", lambda cell: nand2 / "none.json")
    with pytest.raises(KitError, match="none.json is missing; run make"):
        capacitance.write_decks("tt", "nand2_1", folder=nand2 / "run")


def test_admittance_deck_biases_every_pin(nand2):
    measured = {"pins": {"A": {"side_states": [state("!B", 1e-15, 1e-15), state("B", 2e-15, 2e-15)]},
                         "B": {"side_states": [state("!A", 3e-15, 3e-15), state("A", 1e-15, 1e-15)]}}}
    measured["pins"]["A"]["side_states"][1]["vector"] = {"B": 1}
    measured["pins"]["B"]["side_states"][0]["vector"] = {"A": 0}
    folders = capacitance.write_admittance_decks("tt", "nand2_1", measured, folder=nand2 / "ac", steps=4)
    assert list(folders) == ["A", "B"]
    decks = {pin: (folder / "deck.sp").read_text() for pin, folder in folders.items()}
    setups = {pin: json.loads((folder / "setup.json").read_text()) for pin, folder in folders.items()}
    assert setups["A"]["biases"] == pytest.approx([0, 0.45, 0.9, 1.35, 1.8])
    assert [setups[pin]["pins"] for pin in ("A", "B")] == [[{"pin": "A", "when": "B", "source": "va_0"}],
                                                          [{"pin": "B", "when": "!A", "source": "vb_0"}]]
    assert decks["A"].startswith("* muvec admittance: sky130_fd_sc_hd__nand2_1 pin A, extracted view, corner tt\n")
    assert "vb_0 b_0 0 1.8" in decks["A"] and "va_0 a_0 0 0" in decks["B"]
    for pin, deck in decks.items():
        assert deck.count("\nx") == 1
        assert deck.count("\nac lin 1 1e+06 1e+06\n") == 5
        assert deck.count("\necho muvec progress bias point ") == 5
        assert f"bias point 5 of 5\nalter v{pin.lower()}_0 dc=1.8\nac lin" in deck
        assert f"alter v{pin.lower()}_0 dc=1.35\nac lin 1 1e+06 1e+06\nwrite admittance.raw i(v{pin.lower()}_0)\n" in deck


def test_admittance_deck_of_other_pins_fails(nand2):
    measured = {"pins": {"A": {"side_states": [state("B", 1e-15, 1e-15)]}}}
    with pytest.raises(KitError, match="the measurement has pins A, the cell drives A B"):
        capacitance.write_admittance_decks("tt", "nand2_1", measured, folder=nand2 / "ac")


# Pin list

def test_pin_list(ebufn):
    path = capacitance.write_pin_list("tt", "ebufn_8", path=ebufn() / "ebufn_8" / "pins.mk")
    assert path.read_text().splitlines()[1:] == ["CAPACITANCE_PINS.ebufn_8 := A TE_B Z", "THREE_STATE_PINS.ebufn_8 := Z"]


def test_pin_list_without_three_state(nand2):
    path = capacitance.write_pin_list("tt", "nand2_1", path=nand2 / "pins.mk")
    assert path.read_text().splitlines() == [
        "# Generated by python -m muvec capacitance-deck --pin-list from the kit entry of nand2_1 at tt",
        "CAPACITANCE_PINS.nand2_1 := A B", "THREE_STATE_PINS.nand2_1 :="]


@pytest.mark.parametrize("pin, named", [("A_1", True), ("A-1", False), ("A/B", False), ("", False)])
def test_pin_name_must_name_a_folder(nand2, monkeypatch, pin, named):
    monkeypatch.setattr(capacitance, "driven_pins", lambda entry: {"B": [{}], pin: [{}]})
    if named:
        assert capacitance.pin_list("tt", "nand2_1") == (["B", pin], [])
    else:
        with pytest.raises(KitError, match=f"nand2_1: pin {pin!r} cannot name a run folder"):
            capacitance.pin_list("tt", "nand2_1")


def test_pin_list_without_kit_data_fails(nand2):
    (nand2 / "nand2_1.kit.json").write_text('{"corner": "tt", "cells": {')
    with pytest.raises(KitError, match="is not the kit step's file"):
        capacitance.write_pin_list("tt", "nand2_1", path=nand2 / "pins.mk")
    assert not (nand2 / "pins.mk").exists()


# Run steps, one pin each

@pytest.mark.parametrize("run, raw", [("capacitance", capacitance.TRANSIENT_RAW),
                                      ("admittance", capacitance.ADMITTANCE_RAW),
                                      ("driver_on", capacitance.DRIVER_ON_RAW)])
def test_run_step_runs_one_pin(nand2, monkeypatch, run, raw):
    calls = []
    monkeypatch.setattr(simulate, "run", lambda folder, outputs, label=None: calls.append((folder, outputs))
                        or folder / "ngspice.log")
    options = [] if run == "capacitance" else ["--run", run]
    assert capacitance.main("capacitance-run", ["nand2_1", "--pin", "B", *options]) == 0
    assert calls == [(project.run_folder("tt", "nand2_1", run) / "B", raw)]


@pytest.mark.parametrize("options, pins", [([], None), (["--pin", "B"], ["B"]),
                                           (["--run", "driver_on", "--pin", "Z"], ["Z"])])
def test_deck_step_writes_the_named_pin(nand2, monkeypatch, options, pins):
    calls = []
    monkeypatch.setattr(capacitance, "write_run_decks", lambda corner, cell, run, pins: calls.append(
        (run, pins)) or {})
    assert capacitance.main("capacitance-deck", ["nand2_1", *options]) == 0
    assert calls == [("driver_on" if "driver_on" in options else "capacitance", pins)]


def test_run_step_without_pin_fails(nand2):
    with pytest.raises(SystemExit):
        capacitance.main("capacitance-run", ["nand2_1"])


# Admittance

def test_admittance_of_inverter(sweep):
    values = capacitance.admittance_values(sweep)
    # 18 steps of 0.1 V on a committed run of inv_1; the build uses finer steps
    assert values == {"A": {"when": "", "value": pytest.approx(2.4409e-15, rel=1e-4)}}


def test_admittance_missing_raw_fails(sweep):
    (sweep / capacitance.ADMITTANCE_RAW).unlink()
    with pytest.raises(KitError, match="raw file missing"):
        capacitance.admittance_values(sweep)


def test_admittance_truncated_raw_fails(sweep):
    raw = sweep / capacitance.ADMITTANCE_RAW
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(KitError, match="holds 18 ac runs, the deck has 19 bias points"):
        capacitance.admittance_values(sweep)


def test_admittance_garbled_raw_fails(sweep):
    raw = sweep / capacitance.ADMITTANCE_RAW
    data = raw.read_bytes()
    second = data.index(b"Variables:", data.index(b"Variables:") + 1)
    raw.write_bytes(data[:second] + b"Garbled" + data[second + 7:])
    with pytest.raises(KitError, match="not a readable raw file"):
        capacitance.admittance_values(sweep)


def test_admittance_points_must_match_biases(sweep):
    setup = json.loads((sweep / "setup.json").read_text())
    setup["biases"] = setup["biases"][:-1]
    (sweep / "setup.json").write_text(json.dumps(setup))
    with pytest.raises(KitError, match="holds 19 ac runs, the deck has 18 bias points"):
        capacitance.admittance_values(sweep)


def test_admittance_of_other_frequency_fails(sweep):
    setup = json.loads((sweep / "setup.json").read_text())
    setup["frequency"] = 1e7
    (sweep / "setup.json").write_text(json.dumps(setup))
    with pytest.raises(KitError, match="not a one-frequency ac run at 1e\\+07 Hz"):
        capacitance.admittance_values(sweep)


def measured_pin(rise, fall):
    return {"pins": {"A": {"side_states": [state("B", 9e-15, 9e-15), state("!B", rise, fall)]}}}


@pytest.mark.parametrize("ratio, result", [
    (1 + capacitance.AGREEMENT_LIMIT * 1.002, "miss"),
    (1 + capacitance.AGREEMENT_LIMIT * 0.998, "pass"),
    (1 - capacitance.AGREEMENT_LIMIT * 1.002, "miss"),
    (1 - capacitance.AGREEMENT_LIMIT * 0.998, "pass"),
    (2.0, "miss"),
    (0.5, "miss"),
])
def test_agreement_limit(ratio, result):
    rows = capacitance.compare("nand2_1", measured_pin(2e-15 * ratio, 2e-15), {"A": {"when": "!B", "value": 2e-15}},
                              {})
    assert [(row["edge"], row["side_state"], row["result"]) for row in rows] == [
        ("rise", "!B", result), ("fall", "!B", "pass")]
    assert rows[0]["error"] == pytest.approx(ratio - 1, rel=1e-9)
    assert rows[0]["limit"] == capacitance.AGREEMENT_LIMIT


def test_factor_two_misses_on_fall():
    rows = capacitance.compare("nand2_1", measured_pin(2e-15, 1e-15), {"A": {"when": "!B", "value": 2e-15}}, {})
    assert [row["result"] for row in rows] == ["pass", "miss"]


def test_agreement_with_no_ac_value_misses():
    rows = capacitance.compare("nand2_1", measured_pin(2e-15, 2e-15), {"A": {"when": "!B", "value": 0.0}}, {})
    assert [row["result"] for row in rows] == ["miss", "miss"]
    assert math.isnan(rows[0]["error"])


@pytest.mark.parametrize("admittance, message", [
    ({}, "no admittance value of pin A"),
    ({"A": {"when": "C", "value": 1e-15}}, "pin A has no transient value at side state C"),
    ({"A": {"when": "B", "value": 9e-15}, "B": {"when": "A", "value": 1e-15}}, "pins B that were not measured"),
])
def test_agreement_of_other_pins_fails(admittance, message):
    with pytest.raises(KitError, match=message):
        capacitance.compare("nand2_1", measured_pin(2e-15, 2e-15), admittance, {})


def test_check_step_fails_on_a_miss(nand2, monkeypatch):
    tmp_path = nand2
    measured = {"cell": "nand2_1", "corner": "tt", **measured_pin(2e-15, 2e-15)}
    measured["pins"]["B"] = {"side_states": [state("A", 2e-15, 2e-15)]}
    source = tmp_path / "nand2_1.capacitance.json"
    source.write_text(json.dumps(measured))
    output = tmp_path / "nand2_1.capacitance.csv"
    monkeypatch.setattr(project, "measure_json", lambda corner, cell, view: source)
    monkeypatch.setattr(capacitance, "check_csv", lambda corner, cell: output)
    monkeypatch.setattr(capacitance, "three_state_csv", lambda corner, cell: tmp_path / "nand2_1.three_state.csv")
    monkeypatch.setattr(simulate, "run", lambda *args, **keywords: pytest.fail("the check step ran ngspice"))
    read = []
    for value, status in ((1e-15, 1), (2e-15, 0)):
        def pin_values(cell, folders, value=value):
            read.append(folders)
            return {"A": {"when": "!B", "value": value}, "B": {"when": "A", "value": 2e-15}}
        monkeypatch.setattr(capacitance, "admittance_of_pins", pin_values)
        assert capacitance.main("admittance", ["nand2_1"]) == status
        with open(output) as handle:
            rows = list(csv.DictReader(handle))
        assert [row["result"] for row in rows] == (["miss", "miss"] if status else ["pass", "pass"]) + ["pass", "pass"]
    assert not (tmp_path / "nand2_1.three_state.csv").exists()
    assert read[0] == capacitance.pin_folders("tt", "nand2_1", "admittance", ["A", "B"])
    assert list(read[0]) == ["A", "B"] and read[0]["B"] == project.run_folder("tt", "nand2_1", "admittance") / "B"


def test_admittance_of_every_pin(sweep, tmp_path):
    other = tmp_path / "B"
    shutil.copytree(sweep, other)
    setup = json.loads((other / "setup.json").read_text())
    setup["pins"][0]["pin"] = "B"
    (other / "setup.json").write_text(json.dumps(setup))
    values = capacitance.admittance_of_pins("inv_1", {"A": sweep, "B": other})
    assert list(values) == ["A", "B"]
    assert values["A"] == values["B"] == {"when": "", "value": pytest.approx(2.4409e-15, rel=1e-4)}


def test_admittance_of_missing_pin_fails(sweep, tmp_path):
    with pytest.raises(KitError, match="^inv_1 pin B: .*B/setup.json is missing"):
        capacitance.admittance_of_pins("inv_1", {"A": sweep, "B": tmp_path / "B"})


def test_admittance_of_garbled_pin_fails(sweep, tmp_path):
    other = tmp_path / "B"
    shutil.copytree(sweep, other)
    raw = other / capacitance.ADMITTANCE_RAW
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(KitError, match="^inv_1 pin B: .*holds 18 ac runs, the deck has 19 bias points"):
        capacitance.admittance_of_pins("inv_1", {"A": sweep, "B": other})


def test_admittance_run_of_other_pin_fails(sweep):
    with pytest.raises(KitError, match="^inv_1 pin B: .*setup.json holds pin A"):
        capacitance.admittance_of_pins("inv_1", {"A": sweep, "B": sweep})


def test_measurement_of_other_cell_fails(tmp_path):
    source = tmp_path / "inv_1.capacitance.json"
    source.write_text(json.dumps({"cell": "inv_1", "corner": "tt", **measured_pin(2e-15, 2e-15)}))
    with pytest.raises(KitError, match="is for inv_1 at tt, not nand2_1 at tt"):
        capacitance.read_measurement(source, "tt", "nand2_1")
    source.write_text('{"cell": "inv_1", "pins": {')
    with pytest.raises(KitError, match="not a capacitance measurement"):
        capacitance.read_measurement(source, "tt", "inv_1")
    with pytest.raises(KitError, match="capacitance measurement missing"):
        capacitance.read_measurement(tmp_path / "none.json", "tt", "inv_1")


def test_step_for_unlisted_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "kit_cell_json", lambda corner, cell: tmp_path / "none.json")
    with pytest.raises(KitError, match="nand2_1 is not in the cell list"):
        capacitance.main("capacitance", ["nand2_1"])


# Three-state outputs

def test_three_state_side_states(kit_cells):
    sides = capacitance.driven_pins(kit_cells["ebufn_8"])
    assert sides == {"A": [{"TE_B": 0}, {"TE_B": 1}], "TE_B": [{"A": 0}, {"A": 1}],
                     "Z": [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]}
    assert list(capacitance.driven_pins(kit_cells["nand2_1"])) == ["A", "B"]


@pytest.mark.parametrize("function, expected", [
    ("(!TE_B)", [{"A": 0, "TE_B": 0}, {"A": 1, "TE_B": 0}]),
    ("(TE_B&A)", [{"A": 1, "TE_B": 1}]),
    ("A | TE_B", [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 0}, {"A": 1, "TE_B": 1}]),
])
def test_driver_off_states_follow_the_function(function, expected):
    assert capacitance.driver_off_states(["A", "TE_B"], function, "ebufn_8 pin Z") == expected


@pytest.mark.parametrize("function, message", [
    ("TE_B & !TE_B", "three_state 'TE_B & !TE_B' is true at no vector of A TE_B"),
    ("(EN)", "three_state '\\(EN\\)': function names EN, which has no level here"),
    ("(TE_B &", "three_state '\\(TE_B &'"),
    ("", "three_state '': function is empty"),
])
def test_bad_three_state_function_fails(function, message):
    with pytest.raises(KitError, match=message):
        capacitance.driver_off_states(["A", "TE_B"], function, "ebufn_8 pin Z")


def test_three_state_of_wrong_type_fails(kit_cells):
    entry = json.loads(json.dumps(kit_cells["ebufn_8"]))
    entry["pins"][2]["three_state"] = 1
    with pytest.raises(KitError, match="pin Z: three_state is 1"):
        capacitance.driven_pins(entry)


def test_pins_get_a_deck_each(ebufn):
    folders = capacitance.write_decks("tt", "ebufn_8", folder=ebufn() / "run")
    assert list(folders) == ["A", "TE_B", "Z"]
    for pin, folder in folders.items():
        deck = (folder / "deck.sp").read_text()
        setup = json.loads((folder / "setup.json").read_text())
        assert deck.count("\nx") == 1 and deck.count("\nx0 ") == 1
        assert f"v{pin.lower()}_0 {pin.lower()}_0 0 pwl(0 0 5e-09 0 5.1e-09 1.8" in deck
        assert deck.count("\ntran ") == len(setup["runs"]) == 2
        assert {item["pin"] for items in setup["runs"] for item in items} == {pin}
        assert all(len(items) == 1 for items in setup["runs"])


def test_deck_drives_three_state_output(ebufn):
    folder = capacitance.write_decks("tt", "ebufn_8", folder=ebufn() / "run")["Z"]
    deck = (folder / "deck.sp").read_text()
    setup = json.loads((folder / "setup.json").read_text())
    assert setup["three_state"] == {"Z": "(TE_B)"}
    assert [[(item["pin"], item["when"]) for item in items] for items in setup["runs"]] == [
        [("Z", "!A&TE_B")], [("Z", "A&TE_B")]]
    assert "vz_0 z_0 0 pwl(0 0 5e-09 0 5.1e-09 1.8" in deck
    assert "va_0 a_0 0 0\nvte_b_0 te_b_0 0 1.8\n" in deck
    assert ".save i(vz_0)" in deck
    assert "alter va_0 dc=1.8\nalter vte_b_0 dc=1.8\ntran" in deck


@pytest.mark.parametrize("function, count", [
    # Z with fewer side states than the inputs, and with more
    ("(TE_B&A)", 1),
    ("(TE_B|A)", 3),
])
def test_deck_with_unequal_side_states(ebufn, function, count):
    folders = capacitance.write_decks("tt", "ebufn_8", folder=ebufn(function) / "run")
    for pin, runs in (("A", 2), ("TE_B", 2), ("Z", count)):
        deck = (folders[pin] / "deck.sp").read_text()
        setup = json.loads((folders[pin] / "setup.json").read_text())
        assert len(setup["runs"]) == runs and deck.count("\ntran ") == runs and deck.count("\nx") == 1
        assert f"echo muvec progress side state {runs} of {runs}\n" in deck
        for items, control in zip(setup["runs"], deck.split("* side state ")[1:]):
            assert control.count("alter ") == len(items[0]["vector"])
            for port, level in items[0]["vector"].items():
                assert f"alter v{port.lower()}_0 dc={1.8 * level:g}\n" in control
    if count == 3:
        setup = json.loads((folders["Z"] / "setup.json").read_text())
        assert setup["runs"][2][0]["vector"] == {"A": 1, "TE_B": 1}


def test_measure_of_unequal_side_states(tmp_path):
    # the committed inv_1 run as pin A, and read twice as pin Z
    first = pin_run(tmp_path, "A")
    folder = pin_run(tmp_path, "Z")
    raw = folder / capacitance.TRANSIENT_RAW
    raw.write_bytes(raw.read_bytes() * 2)
    setup = json.loads((folder / "setup.json").read_text())
    setup["runs"] = [setup["runs"][0], [dict(setup["runs"][0][0], when="A", vector={"A": 1})]]
    (folder / "setup.json").write_text(json.dumps(setup))
    result = capacitance.measure("inv_1", {"A": first, "Z": folder})
    assert [len(result["pins"][pin]["side_states"]) for pin in ("A", "Z")] == [1, 2]
    assert [state["when"] for state in result["pins"]["Z"]["side_states"]] == ["", "A"]


def test_deck_of_cell_unlike_its_state_list_fails(ebufn, monkeypatch):
    folder = ebufn()
    states = json.loads((folder / "ebufn_8.json").read_text())
    states["inputs"] = ["TE_B", "A"]
    (folder / "ebufn_8.json").write_text(json.dumps(states))
    with pytest.raises(KitError, match="the kit data has inputs A TE_B, the state list TE_B A"):
        capacitance.write_decks("tt", "ebufn_8", folder=folder / "run")


def test_deck_without_kit_data_fails(ebufn, monkeypatch):
    folder = ebufn()
    monkeypatch.setattr(project, "kit_cell_json", lambda corner, cell: folder / "none.json")
    with pytest.raises(KitError, match="ebufn_8 is not in the cell list"):
        capacitance.write_decks("tt", "ebufn_8", folder=folder / "run")
    (folder / "none.json").write_text('{"corner": "tt", "cells": {')
    with pytest.raises(KitError, match="is not the kit step's file"):
        capacitance.write_decks("tt", "ebufn_8", folder=folder / "run")


def buffer_measurement(z_rise=17e-15, z_fall=17e-15, z_vectors=({"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1})):
    pins = {"A": {"side_states": [dict(state("!TE_B", 5e-15, 5e-15), vector={"TE_B": 0})]},
            "TE_B": {"side_states": [dict(state("!A", 12e-15, 12e-15), vector={"A": 0})]},
            "Z": {"side_states": []}}
    for vector in z_vectors:
        pins["Z"]["side_states"].append(dict(state(capacitance.side_when(vector), z_rise, z_fall), vector=vector))
    return {"cell": "ebufn_8", "corner": "tt", "vdd": 1.8, "pins": pins}


def buffer_admittance(value=17e-15, when="A&TE_B"):
    return {"A": {"when": "!TE_B", "value": 5e-15}, "TE_B": {"when": "!A", "value": 12e-15},
            "Z": {"when": when, "value": value}}


def test_admittance_deck_drives_three_state_output(ebufn):
    measured = buffer_measurement()
    measured["pins"]["Z"]["side_states"][1]["fall"] = 18e-15
    folders = capacitance.write_admittance_decks("tt", "ebufn_8", measured, folder=ebufn() / "ac", steps=2)
    assert list(folders) == ["A", "TE_B", "Z"]
    setups = [json.loads((folder / "setup.json").read_text()) for folder in folders.values()]
    assert [(item["pin"], item["when"]) for setup in setups for item in setup["pins"]] == [
        ("A", "!TE_B"), ("TE_B", "!A"), ("Z", "A&TE_B")]
    deck = (folders["Z"] / "deck.sp").read_text()
    assert "vz_0 z_0 0 dc 0 ac 1\n" in deck and "va_0 a_0 0 1.8\nvte_b_0 te_b_0 0 1.8\n" in deck
    assert "alter vz_0 dc=0.9\nac lin" in deck and deck.count("alter ") == 3


def test_admittance_deck_without_three_state_pin_fails(ebufn):
    measured = buffer_measurement()
    del measured["pins"]["Z"]
    with pytest.raises(KitError, match="the measurement has pins A TE_B, the cell drives A TE_B Z"):
        capacitance.write_admittance_decks("tt", "ebufn_8", measured, folder=ebufn() / "ac")


@pytest.mark.parametrize("vector", [{"A": 1, "TE_B": 0}, {"A": 0, "TE_B": 0}])
def test_driver_on_side_state_fails(ebufn, vector):
    measured = buffer_measurement(z_vectors=({"A": 0, "TE_B": 1}, vector))
    when = capacitance.side_when(vector)
    message = f"ebufn_8 pin Z side state {when} leaves the driver on \\(three_state '\\(TE_B\\)' is false\\)"
    with pytest.raises(KitError, match=message):
        capacitance.compare("ebufn_8", measured, buffer_admittance(when="!A&TE_B"), {"Z": "(TE_B)"})
    with pytest.raises(KitError, match=message):
        capacitance.write_admittance_decks("tt", "ebufn_8", measured, folder=ebufn() / "ac")


def test_driver_on_by_the_function_not_the_when(ebufn):
    # a side state whose when string reads driver off but whose vector turns the driver on
    measured = buffer_measurement(z_vectors=({"A": 1, "TE_B": 0},))
    measured["pins"]["Z"]["side_states"][0]["when"] = "A&TE_B"
    with pytest.raises(KitError, match="side state A&TE_B leaves the driver on"):
        capacitance.compare("ebufn_8", measured, buffer_admittance(), {"Z": "(TE_B)"})


@pytest.mark.parametrize("vector", [{"A": 1}, {"A": 1, "TE_B": 1, "C": 0}])
def test_three_state_side_state_of_other_inputs_fails(vector):
    measured = buffer_measurement(z_vectors=(vector,))
    with pytest.raises(KitError, match="does not set the inputs A TE_B"):
        capacitance.compare("ebufn_8", measured, buffer_admittance(), {"Z": "(TE_B)"})


def test_three_state_pin_without_transient_fails():
    measured = buffer_measurement()
    del measured["pins"]["Z"]
    with pytest.raises(KitError, match="no transient value of three-state pin Z"):
        capacitance.compare("ebufn_8", measured, buffer_admittance(), {"Z": "(TE_B)"})


@pytest.mark.parametrize("ratio, result", [
    (2.0, "miss"),
    (0.5, "miss"),
    (1 + capacitance.AGREEMENT_LIMIT * 1.002, "miss"),
    (1 - capacitance.AGREEMENT_LIMIT * 0.998, "pass"),
])
def test_three_state_agreement(ratio, result):
    rows = capacitance.compare("ebufn_8", buffer_measurement(z_rise=17e-15 * ratio), buffer_admittance(),
                               {"Z": "(TE_B)"})
    assert [(row["pin"], row["edge"], row["result"]) for row in rows if row["pin"] == "Z"] == [
        ("Z", "rise", result), ("Z", "fall", "pass")]


# Three-state outputs with the driver on

@pytest.fixture
def driver_on(tmp_path):
    folder = tmp_path / "driver_on"
    shutil.copytree(CASES / "ebufn_8_driver_on", folder)
    return folder


def buffer_entry(folder):
    return json.loads((folder / "ebufn_8.kit.json").read_text())["cells"]["ebufn_8"]


def test_driver_on_deck(ebufn):
    folders = capacitance.write_driver_on_decks("tt", "ebufn_8", buffer_entry(ebufn()), folder=ebufn() / "on")
    assert folders == {"Z": ebufn() / "on" / "Z"}
    deck = (folders["Z"] / "deck.sp").read_text()
    setup = json.loads((folders["Z"] / "setup.json").read_text())
    assert deck.startswith("* muvec driver on: sky130_fd_sc_hd__ebufn_8 pin Z, extracted view, corner tt\n")
    assert [(item["pin"], item["when"], item["bias"]) for item in setup["pins"]] == [
        ("Z", "!A&!TE_B", 0.0), ("Z", "A&!TE_B", 1.8)]
    assert "vz_0 z_0 0 dc 0 ac 1\n" in deck and "vz_1 z_1 0 dc 1.8 ac 1\n" in deck
    assert "va_1 a_1 0 1.8\nvte_b_1 te_b_1 0 0\n" in deck
    assert deck.count("\nac lin 1 1e+06 1e+06\n") == 1


def test_driver_on_deck_of_cell_without_three_state_fails(nand2, kit_cells):
    with pytest.raises(KitError, match="nand2_1: no three-state output"):
        capacitance.write_driver_on_decks("tt", "nand2_1", kit_cells["nand2_1"], folder=nand2 / "on")


def test_driver_on_deck_of_input_fails(ebufn):
    folder = ebufn()
    with pytest.raises(KitError, match="ebufn_8: the driver-on runs drive Z, not A"):
        capacitance.write_driver_on_decks("tt", "ebufn_8", buffer_entry(folder), folder=folder / "on", pins=["A"])


def test_driver_never_on_fails(ebufn):
    folder = ebufn("(TE_B|!TE_B)")
    with pytest.raises(KitError, match="pin Z: three_state '\\(TE_B\\|!TE_B\\)' turns the driver on at no input"):
        capacitance.write_driver_on_decks("tt", "ebufn_8", buffer_entry(folder), folder=folder / "on")


def test_driver_on_of_every_pin(driver_on, tmp_path):
    with pytest.raises(KitError, match="^ebufn_8 pin Y: .*setup.json holds pin Z"):
        capacitance.driver_on_of_pins("ebufn_8", {"Z": driver_on, "Y": driver_on})
    with pytest.raises(KitError, match="^ebufn_8 pin Y: .*Y/setup.json is missing"):
        capacitance.driver_on_of_pins("ebufn_8", {"Z": driver_on, "Y": tmp_path / "Y"})
    values = capacitance.driver_on_of_pins("ebufn_8", {"Z": driver_on})
    assert [item["value"] for item in values] == pytest.approx(DRIVER_ON, rel=1e-4)


def test_driver_on_values(driver_on):
    values = capacitance.driver_on_values(driver_on)
    assert [(item["pin"], item["when"], item["bias"]) for item in values] == [
        ("Z", "!A&!TE_B", 0.0), ("Z", "A&!TE_B", 1.8)]
    assert [item["value"] for item in values] == pytest.approx(DRIVER_ON, rel=1e-4)


def test_driver_on_missing_raw_fails(driver_on):
    (driver_on / capacitance.DRIVER_ON_RAW).unlink()
    with pytest.raises(KitError, match="raw file missing"):
        capacitance.driver_on_values(driver_on)


def test_driver_on_garbled_raw_fails(driver_on):
    raw = driver_on / capacitance.DRIVER_ON_RAW
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(KitError, match="not a readable raw file"):
        capacitance.driver_on_values(driver_on)


def test_driver_on_stale_plot_fails(driver_on):
    raw = driver_on / capacitance.DRIVER_ON_RAW
    raw.write_bytes(raw.read_bytes() * 2)
    with pytest.raises(KitError, match="holds 2 ac runs, the deck has one"):
        capacitance.driver_on_values(driver_on)


def test_driver_on_other_frequency_fails(driver_on):
    setup = json.loads((driver_on / "setup.json").read_text())
    setup["frequency"] = 2e6
    (driver_on / "setup.json").write_text(json.dumps(setup))
    with pytest.raises(KitError, match="not a one-frequency ac run at 2e\\+06 Hz"):
        capacitance.driver_on_values(driver_on)


def test_driver_on_missing_log_fails(driver_on):
    (driver_on / "ngspice.log").unlink()
    with pytest.raises(KitError, match="ngspice.log is missing"):
        capacitance.driver_on_values(driver_on)


def test_three_state_rows():
    measured = buffer_measurement()
    measured["pins"]["Z"].update(rise_capacitance=17.4e-15, fall_capacitance=16.9e-15, capacitance=17.15e-15)
    driver_on = [{"pin": "Z", "when": "!A&!TE_B", "bias": 0.0, "value": 30e-15},
                 {"pin": "Z", "when": "A&!TE_B", "bias": 1.8, "value": 40e-15}]
    rows = capacitance.three_state_rows(measured, buffer_admittance(), driver_on, {"Z": "(TE_B)"}, 1.8)
    assert [(row["driver"], row["side_state"], row["bias_v"], row["method"], row["capacitance_f"]) for row in rows] == [
        ("off", "!A&TE_B A&TE_B", "0 to 1.8", "transient rise mean", 17.4e-15),
        ("off", "!A&TE_B A&TE_B", "0 to 1.8", "transient fall mean", 16.9e-15),
        ("off", "!A&TE_B A&TE_B", "0 to 1.8", "transient capacitance", 17.15e-15),
        ("off", "A&TE_B", "0 to 1.8", "ac charge per volt", 17e-15),
        ("on", "!A&!TE_B", "0", "ac one point", 30e-15),
        ("on", "A&!TE_B", "1.8", "ac one point", 40e-15)]
    with pytest.raises(KitError, match="pin Z has no rise_capacitance fall_capacitance capacitance to report"):
        capacitance.three_state_rows(buffer_measurement(), buffer_admittance(), driver_on, {"Z": "(TE_B)"}, 1.8)


def test_check_step_writes_three_state_table(ebufn, monkeypatch):
    folder = ebufn()
    measured = buffer_measurement()
    measured["pins"]["Z"].update(rise_capacitance=17e-15, fall_capacitance=17e-15, capacitance=17e-15)
    source = folder / "ebufn_8.capacitance.json"
    source.write_text(json.dumps(measured))
    table = folder / "ebufn_8.three_state.csv"
    monkeypatch.setattr(project, "measure_json", lambda corner, cell, view: source)
    monkeypatch.setattr(capacitance, "check_csv", lambda corner, cell: folder / "ebufn_8.capacitance.csv")
    monkeypatch.setattr(capacitance, "three_state_csv", lambda corner, cell: table)
    monkeypatch.setattr(simulate, "run", lambda *args, **keywords: pytest.fail("the check step ran ngspice"))
    read = []
    monkeypatch.setattr(capacitance, "driver_on_of_pins", lambda cell, folders: read.append(folders) or [
        {"pin": "Z", "when": "!A&!TE_B", "bias": 0.0, "value": 30e-15}])
    for value, status in ((34e-15, 1), (17e-15, 0)):
        monkeypatch.setattr(capacitance, "admittance_of_pins", lambda cell, folders: buffer_admittance(value))
        assert capacitance.main("admittance", ["ebufn_8"]) == status
        with open(table) as handle:
            rows = list(csv.DictReader(handle))
        assert list(rows[0]) == ["pin", "driver", "side_state", "bias_v", "method", "capacitance_f"]
        assert [(row["driver"], row["method"], row["capacitance_f"]) for row in rows[3:]] == [
            ("off", "ac charge per volt", f"{value:.6g}"), ("on", "ac one point", "3e-14")]
    assert read[0] == {"Z": project.run_folder("tt", "ebufn_8", "driver_on") / "Z"}
