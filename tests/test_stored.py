import json
import re
import subprocess

import pytest

from muvec import decks, measure, project, rawfile, simulate
from muvec.project import KitError

VDD = 1.8
CLOCK = ("CLK", 1)
INPUTS = ["CLK", "D", "RESET_B"]
PORTS = INPUTS + ["Q", "VGND", "VNB", "VPB", "VPWR"]


# Groups

@pytest.mark.parametrize("count, sizes", [(48, [8] * 6), (9, [8, 1]), (8, [8]), (1, [1]), (0, [])])
def test_groups_hold_every_state_once(count, sizes):
    groups = decks.groups(count)
    assert [len(group) for group in groups] == sizes
    assert sum(groups, []) == list(range(count))


# Write waveforms

def levels(wave):
    numbers = [float(value) for value in re.findall(r"[-0-9.e]+", wave)]
    return list(zip(numbers[0::2], numbers[1::2]))


def rising_edges(points):
    return [time for (_, before), (time, after) in zip(points, points[1:]) if after > before]


@pytest.mark.parametrize("target", [{"CLK": 0, "D": 0, "RESET_B": 1}, {"CLK": 1, "D": 0, "RESET_B": 1}])
def test_one_capturing_edge_then_the_target(target):
    state = {"vector": target, "write": {"CLK": 0, "D": 1, "RESET_B": 1}}
    waves = decks.write_waves(state, INPUTS, CLOCK, VDD)
    clock = levels(waves["CLK"])
    assert rising_edges(clock) == [pytest.approx(decks.PHASE + decks.RAMP)]
    assert clock[-1][1] == VDD * target["CLK"]

    # data moves while the clock is high, and the clock moves last
    data = levels(waves["D"])
    moved = [time for (_, before), (time, after) in zip(data, data[1:]) if after != before]
    assert moved == [pytest.approx(2 * decks.PHASE + decks.RAMP)]
    high = [time for time, level in clock if level == VDD]
    assert min(high) < moved[0] < max(high)
    assert data[-1][1] == 0.0


def test_negative_edge_clock_captures_on_the_fall():
    state = {"vector": {"CLK": 1, "D": 1, "RESET_B": 1}, "write": {"CLK": 1, "D": 1, "RESET_B": 1}}
    clock = levels(decks.write_waves(state, INPUTS, ("CLK", 0), VDD)["CLK"])
    assert [level for _, level in clock[:3]] == [VDD, VDD, 0.0]
    assert len(rising_edges(clock)) == 1 and clock[-1][1] == VDD


# Decks

FLOP = {"name": "sky130_fd_sc_hd__flop", "inputs": INPUTS, "clock": list(CLOCK),
        "ports": INPUTS + ["Q", "VGND", "VNB", "VPB", "VPWR"],
        "states": [{"when": "CLK&D&RESET_B&Q", "vector": {"CLK": 1, "D": 1, "RESET_B": 1},
                    "write": {"CLK": 0, "D": 1, "RESET_B": 1}}]}


@pytest.mark.parametrize("template", ["write.sp", "stored.sp"])
def test_stored_decks_run_at_the_corner_temperature(tmp_path, template):
    netlist = tmp_path / "flop.spice"
    text = decks.circuit(template, FLOP, netlist, "tt", "extracted", ["* none"])
    assert ".temp 25\n" in text
    assert text.count(".temp") == 1


def test_write_groups_run_at_the_corner_temperature(tmp_path):
    folder = decks.write_phase(FLOP, tmp_path / "flop.spice", "tt", "extracted", tmp_path / "write")
    group = (folder / decks.group_file(0)).read_text()
    assert ".temp 25\n" in group
    assert "x0 clk_0 d_0 reset_b_0 q_0 vgnd_0 vnb_0 vpb_0 vpwr_0 sky130_fd_sc_hd__flop" in group
    assert "echo muvec progress write group 1 of 1\nsource group_0.sp" in (folder / "deck.sp").read_text()


# Driver commands

def test_every_option_follows_its_source():
    commands = decks.operating_commands(2, (1e-16, 1e-17, 1e-18), 3)
    assert commands[0] == "echo muvec progress group 3 of 3"
    assert commands[1] == "source group_2.sp" and commands[2] == "optran 1 1 1 0 0 0"
    assert commands[-1] == "remcirc"
    options = [number for number, line in enumerate(commands) if line.startswith("option gmin")]
    solves = [number for number, line in enumerate(commands) if line == "op"]
    assert len(options) == len(solves) == 3
    assert all(option < solve for option, solve in zip(options, solves))


GROUP = """* group {number}
d1 0 n1 dleak
vsource n1 0 1.8
.model dleak d is=1e-18
.end
"""


def test_second_group_runs_at_the_ladder_gmin(tmp_path):
    # A reverse diode carries gmin times its voltage, so a reset gmin shows at once.
    project.write_spiceinit(tmp_path)
    commands = []
    for number in (0, 1):
        (tmp_path / decks.group_file(number)).write_text(GROUP.format(number=number))
        commands += decks.operating_commands(number, (1e-16,), 2)
    (tmp_path / "deck.sp").write_text("* driver\n.control\nset filetype=binary\n" + "\n".join(commands)
                                      + "\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.sp"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    first, second = (rawfile.operating_point(tmp_path / decks.point_raw(number, 0))["i(vsource)"]
                     for number in (0, 1))
    assert second == pytest.approx(first, rel=1e-9, abs=0)
    assert abs(first) < 1e-14


# Read-back

def stored_setup(folder, ladder=(1e-16, 1e-17, 1e-18)):
    states = [{"when": "CLK&D&RESET_B&Q", "vector": {"CLK": 1, "D": 1, "RESET_B": 1}, "output": {"Q": 1},
               "nodes": {"a_1": 1, "a_2": 1}},
              {"when": "!CLK&!D&RESET_B&!Q", "vector": {"CLK": 0, "D": 0, "RESET_B": 1}, "output": {"Q": 0},
               "nodes": {"a_1": 0, "a_2": 0}}]
    setup = {"cell": "flop", "view": "extracted", "corner": "tt", "vdd": VDD, "ladder": list(ladder),
             "ports": PORTS, "devices": [], "stored": True, "groups": [[0, 1]], "states": states}
    (folder / "states.json").write_text(json.dumps(setup))
    log = "".join(f"{decks.MARKER} group 0 point {index} gmin {gmin:g}\nop done\n" for index, gmin in enumerate(ladder))
    (folder / "ngspice.log").write_text(log + simulate.CLOSING + "\n")
    return setup


def point_values(powers=(10e-12, 20e-12), read=None):
    """Operating-point values of both instances: each state's power at 1 pW per 1e-17 S of gmin."""
    read = read or {}
    values = {}
    for number, power in enumerate(powers):
        level = VDD if number == 0 else 0.0
        for port in PORTS:
            values[f"v({port.lower()}_{number})"] = {"VPWR": VDD, "VPB": VDD}.get(port, 0.0)
        values[f"v(q_{number})"] = read.get(("Q", number), level)
        for node in ("a_1", "a_2"):
            values[f"v(x{number}.{node})"] = read.get((node, number), level)
        values[f"i(vvpwr_{number})"] = -power / VDD
        values[f"i(vvpb_{number})"] = 0.0
        values[f"i(vvgnd_{number})"] = power / VDD
        values[f"i(vvnb_{number})"] = 0.0
    return values


def run_measure(tmp_path, monkeypatch, read=None, log=None):
    setup = stored_setup(tmp_path)
    if log:
        (tmp_path / "ngspice.log").write_text(log)

    def operating_point(path):
        index = int(re.search(r"point_(\d+)", path.name).group(1))
        extra = 1e-12 * setup["ladder"][index] / 1e-17
        return point_values((10e-12 + extra, 20e-12 + extra), read)

    monkeypatch.setattr(rawfile, "operating_point", operating_point)
    return measure.measure(tmp_path)["states"]


def test_held_states_solve(tmp_path, monkeypatch):
    states = run_measure(tmp_path, monkeypatch)
    assert [state["solved"] for state in states] == [True, True]
    assert states[0]["voltages"] == {"CLK": 0.0, "D": 0.0, "RESET_B": 0.0, "Q": VDD, "VGND": 0.0, "VNB": 0.0,
                                     "VPB": VDD, "VPWR": VDD, "a_1": VDD, "a_2": VDD}
    assert states[1]["voltages"]["a_1"] == 0.0 and states[1]["voltages_gmin"] == 1e-18
    assert states[0]["power"] == pytest.approx(10e-12, rel=1e-9, abs=0)
    assert states[1]["power"] == pytest.approx(20e-12, rel=1e-9, abs=0)


def test_wrong_q_fails_its_state_only(tmp_path, monkeypatch):
    states = run_measure(tmp_path, monkeypatch, read={("Q", 0): 0.0})
    assert not states[0]["solved"] and states[1]["solved"]
    assert states[0]["reason"].startswith("does not hold its state: Q reads 0 V, intended 1.8 V")


def test_latch_node_at_mid_rail_fails(tmp_path, monkeypatch):
    states = run_measure(tmp_path, monkeypatch, read={("a_2", 1): 0.9})
    assert states[0]["solved"] and not states[1]["solved"]
    assert "a_2 reads 0.9 V, intended 0 V" in states[1]["reason"]


@pytest.mark.parametrize("level, held", [(0.1 * VDD * 0.99, True), (0.1 * VDD * 1.01, False),
                                         (VDD - 0.1 * VDD * 0.99, False), (VDD * 1.01 - 0.1 * VDD * 1.01, False)])
def test_read_back_limit_from_a_low_rail(level, held):
    state = {"output": {"Q": 0}, "nodes": {}}
    _, wrong = measure.read_back({"v(q_3)": level}, state, 3, VDD)
    assert (wrong == []) == held


@pytest.mark.parametrize("level, held", [(VDD * 0.901, True), (VDD * 0.899, False)])
def test_read_back_limit_from_a_high_rail(level, held):
    state = {"output": {"Q": 1}, "nodes": {"a_1": 1}}
    _, wrong = measure.read_back({"v(q_0)": VDD, "v(x0.a_1)": level}, state, 0, VDD)
    assert (wrong == []) == held


def test_missing_latch_node_fails():
    with pytest.raises(KitError, match="no voltage of node x0.a_9"):
        measure.read_back({"v(q_0)": VDD}, {"output": {"Q": 1}, "nodes": {"a_9": 1}}, 0, VDD)


def test_stepping_drops_the_point(tmp_path, monkeypatch):
    ladder = (1e-16, 1e-17, 1e-18)
    log = "".join(f"{decks.MARKER} group 0 point {index} gmin {gmin:g}\n"
                  + ("Note: Starting dynamic gmin stepping\n" if index == 1 else "") for index, gmin in enumerate(ladder))
    log += simulate.CLOSING + "\n"
    states = run_measure(tmp_path, monkeypatch, log=log)
    statuses = [point["status"] for point in states[0]["points"]]
    assert statuses[1] == "solved by stepping, which drops the nodesets"
    assert statuses[2] == "follows a point that did not converge"
    assert not states[0]["solved"] and "1 converged ladder points" in states[0]["reason"]


def test_groups_missing_from_the_setup_fail(tmp_path):
    setup = stored_setup(tmp_path)
    del setup["groups"]
    (tmp_path / "states.json").write_text(json.dumps(setup))
    with pytest.raises(KitError, match="not a deck's state list"):
        measure.measure(tmp_path)


def test_group_marker_of_no_group_fails(tmp_path):
    stored_setup(tmp_path)
    (tmp_path / "ngspice.log").write_text(f"{decks.MARKER} group 3 point 0 gmin 1e-16\n{simulate.CLOSING}\n")
    with pytest.raises(KitError, match="not a group and point of the deck"):
        measure.measure(tmp_path)


# Nodesets from the write run

def test_final_voltages_take_the_last_point(monkeypatch, tmp_path):
    plot = {"time": [3.95e-9, 4e-9], "v(x0.a_1)": [1.7, 1.79], "v(x1.a_1)": [0.2, 0.01], "v(q_0)": [1.8, 1.8]}
    monkeypatch.setattr(rawfile, "plots", lambda path: [{name: __import__("numpy").array(wave)
                                                         for name, wave in plot.items()}])
    nodes = decks.final_voltages(tmp_path, [0, 1], 0)
    assert nodes == {0: {"a_1": 1.79}, 1: {"a_1": 0.01}}
    assert decks.nodeset_lines(nodes) == [".nodeset v(x0.a_1)=1.79", ".nodeset v(x1.a_1)=0.01"]


@pytest.mark.parametrize("plot, message", [
    ({"time": [4e-9], "v(x0.a_1)": [1.8], "v(x5.a_1)": [0.0]}, "names instance x5, which is not in group 0"),
    ({"time": [4e-9], "v(x0.a_1)": [1.8]}, "holds no inner node of instance x1"),
    ({"v(x0.a_1)": [1.8], "v(x1.a_1)": [1.8]}, "is not one transient"),
])
def test_garbled_write_run_fails(monkeypatch, tmp_path, plot, message):
    import numpy
    monkeypatch.setattr(rawfile, "plots", lambda path: [{name: numpy.array(wave) for name, wave in plot.items()}])
    with pytest.raises(KitError, match=message):
        decks.final_voltages(tmp_path, [0, 1], 0)


# Capacitance runs of a flip-flop

LATCH = {"slave": [{"node": "a_1592_47#", "inverted": False}],
         "master": [{"node": "a_1245_303#", "inverted": False}, {"node": "a_9#", "inverted": True}]}


@pytest.mark.parametrize("attributes, start", [({"clear": "!RESET_B"}, 0), ({}, 0), ({"preset": "!SET_B"}, 1)])
def test_flip_flop_capacitance_runs_start_at_the_forced_level(attributes, start):
    from muvec import capacitance
    entry = {"name": "sky130_fd_sc_hd__flop", "ff": {"names": ["IQ", "IQ_N"], "attributes": attributes}}
    lines = capacitance.cleared_lines(entry, LATCH, 2, VDD)
    high, low = f"{VDD * start:g}", f"{VDD * (1 - start):g}"
    assert lines == [f".nodeset v(x0.a_1592_47#)={high} v(x0.a_1245_303#)={high} v(x0.a_9#)={low}",
                     f".nodeset v(x1.a_1592_47#)={high} v(x1.a_1245_303#)={high} v(x1.a_9#)={low}"]


def test_capacitance_runs_of_a_flop_without_latch_nodes_fail():
    from muvec import capacitance
    assert capacitance.cleared_lines({"name": "sky130_fd_sc_hd__inv_1", "ff": None}, None, 1, VDD) == []
    entry = {"name": "sky130_fd_sc_hd__flop", "ff": {"names": ["IQ", "IQ_N"], "attributes": {}}}
    with pytest.raises(KitError, match="found no latch nodes"):
        capacitance.cleared_lines(entry, None, 1, VDD)


def test_latch_nodes_missing_from_the_deck_fail(tmp_path, monkeypatch):
    from muvec import capacitance
    monkeypatch.setattr(project, "BUILD", tmp_path)
    with pytest.raises(KitError, match="is missing; run make"):
        capacitance.latch_nodes("tt", "flop")
    folder = project.run_folder("tt", "flop", "extracted")
    folder.mkdir(parents=True)
    (folder / "states.json").write_text(json.dumps({"latch": {"slave": [{"node": "a_1"}]}}))
    with pytest.raises(KitError, match="not a deck's state list with its latch nodes"):
        capacitance.latch_nodes("tt", "flop")


def test_transient_fallback_fails_every_point(tmp_path, monkeypatch):
    ladder = (1e-16, 1e-17, 1e-18)
    log = "".join(f"{decks.MARKER} group 0 point {index} gmin {gmin:g}\n" for index, gmin in enumerate(ladder))
    states = run_measure(tmp_path, monkeypatch,
                         log=log + "Note: Transient op finished successfully\n" + simulate.CLOSING + "\n")
    assert all(point["status"] == "transient fallback" for state in states for point in state["points"])
    assert [state["reason"] for state in states] == ["log shows the transient operating-point fallback"] * 2
