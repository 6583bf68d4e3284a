import json
import math
import shutil
from pathlib import Path

import pytest

from muvec import decks, project
from muvec.project import KitError

NETLIST = Path(__file__).parent / "cases" / "findings" / "inv_1.spice"
STATES = {
    "cell": "inv_1", "name": "sky130_fd_sc_hd__inv_1", "inputs": ["A"],
    "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "states": [{"vector": {"A": 0}, "when": "!A"}, {"vector": {"A": 1}, "when": "A"}],
}


# Ladder order

def test_ladder_falls():
    project.check_ladder(decks.LADDER)


def test_repeated_point_fails():
    with pytest.raises(KitError, match="5e-17 follows 5e-17"):
        project.check_ladder((1e-16, 5e-17, 5e-17, 1e-17))


@pytest.mark.parametrize("ladder, falls", [
    ((1e-16, 5e-17, 2e-17, 1e-18), True), ((1e-16, 2e-17, 5e-17, 1e-18), False),
    ((1e-16, 5e-17), True), ((5e-17, 1e-16), False)])
def test_pair_in_both_orders(ladder, falls):
    if falls:
        project.check_ladder(ladder)
    else:
        with pytest.raises(KitError, match="does not fall strictly"):
            project.check_ladder(ladder)


def test_next_lower_point_passes():
    project.check_ladder((1e-17, math.nextafter(1e-17, 0)))


@pytest.mark.parametrize("gmin", [0.0, -1e-18, math.nan])
def test_point_that_is_not_positive_fails(gmin):
    with pytest.raises(KitError, match="not a positive conductance"):
        project.check_ladder((1e-16, gmin))


def test_smallest_positive_point_passes():
    project.check_ladder((1e-16, math.nextafter(0.0, 1.0)))


@pytest.mark.parametrize("ladder", [(), None, "1e-16", (1e-16, "5e-17"), (math.inf, 1e-16), (True,)])
def test_garbled_ladder_fails(ladder):
    with pytest.raises(KitError):
        project.check_ladder(ladder)


# Deck

def test_deck_refuses_a_ladder_that_does_not_fall(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    with pytest.raises(KitError, match="does not fall strictly"):
        decks.write_deck("tt", "inv_1", "extracted", ladder=(1e-16, 5e-17, 1e-17, 5e-17))
    assert list(tmp_path.iterdir()) == []


def test_deck_steps_the_ladder(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    project.states_json("inv_1").parent.mkdir(parents=True)
    project.states_json("inv_1").write_text(json.dumps(STATES))
    project.netlist("inv_1", "extracted").parent.mkdir(parents=True)
    shutil.copy(NETLIST, project.netlist("inv_1", "extracted"))
    folder = decks.write_deck("tt", "inv_1", "extracted")

    lines = (folder / "deck.sp").read_text().splitlines()
    assert ".options abstol=1e-18" in lines
    steps = [line for line in lines if line.startswith("option gmin=")]
    assert steps == [f"option gmin={gmin:g}" for gmin in decks.LADDER] * 2
    setup = json.loads((folder / "states.json").read_text())
    assert setup["ladder"] == list(decks.LADDER)

    # every leakage current of both devices is saved before the first point
    saves = [line for line in lines if line.startswith("save ")]
    assert saves[0] == "save all" and len(saves) == 3
    assert saves[2] == "save " + " ".join(f"@m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[{current}]"
                                          for current in ("id", "ibd", "ibs", "igidl", "igisl", "isub"))
    assert lines.index(saves[-1]) < lines.index("op")
    assert setup["devices"][1] == {"name": "X1", "model": "sky130_fd_pr__pfet_01v8_hvt", "drain": "Y", "gate": "A",
                                   "source": "VPWR", "bulk": "VPB", "w": 1.0, "l": 0.15}


def test_plain_deck_saves_no_device(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    project.states_json("inv_1").parent.mkdir(parents=True)
    project.states_json("inv_1").write_text(json.dumps(STATES))
    project.netlist("inv_1", "plain").parent.mkdir(parents=True)
    project.netlist("inv_1", "plain").write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    folder = decks.write_deck("tt", "inv_1", "plain")
    assert "save " not in (folder / "deck.sp").read_text()
    assert json.loads((folder / "states.json").read_text())["devices"] == []
