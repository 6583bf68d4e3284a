import json
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import pytest

from muvec import decks, measure, project, simulate

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "findings" / "inv_1.spice"
HAND = CASES / "corners" / "hand_inv_1.sp"
STATES = {
    "cell": "inv_1", "name": "sky130_fd_sc_hd__inv_1", "inputs": ["A"],
    "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "states": [{"vector": {"A": 0}, "when": "!A"}, {"vector": {"A": 1}, "when": "A"}],
}


def settings(deck):
    """Model section, temperature and supply level that a leakage deck sets."""
    sections = set(re.findall(r"^\.include \S+/corners/(\w+)\.spice$", deck, re.M))
    parameters = set(re.findall(r"^\.include \S+/parameters_fet_(\w+)\.spice$", deck, re.M))
    temperatures = re.findall(r"^\.temp (\S+)$", deck, re.M)
    supplies = re.findall(r"^vvpwr vpwr 0 (\S+)$", deck, re.M)
    if len(sections) != 1 or parameters != sections or len(temperatures) != 1 or len(supplies) != 1:
        raise ValueError("deck does not set one model section, temperature and supply")
    return sections.pop(), float(temperatures[0]), float(supplies[0])


def expected(corner):
    settings = project.CORNERS[corner]
    return settings.process, settings.temperature, settings.vdd


@pytest.fixture
def inv_1(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    project.states_json("inv_1").parent.mkdir(parents=True)
    project.states_json("inv_1").write_text(json.dumps(STATES))
    for view in project.VIEWS:
        project.netlist("inv_1", view).parent.mkdir(parents=True)
        shutil.copy(NETLIST, project.netlist("inv_1", view))
    return tmp_path


# Deck settings

@pytest.mark.parametrize("corner", list(project.CORNERS))
def test_deck_carries_its_corner(inv_1, corner):
    deck = (decks.write_deck(corner, "inv_1", "extracted") / "deck.sp").read_text()
    assert settings(deck) == expected(corner)
    for other in project.CORNERS:
        if other != corner:
            assert settings(deck) != expected(other), f"a {corner} deck passes as {other}"


def test_deck_without_a_corner_fails():
    with pytest.raises(ValueError):
        settings("* deck\n.temp 25\nvvpwr vpwr 0 1.8\n")


def test_corner_list_is_the_specification_table():
    table = {name: (corner.process, corner.vdd, corner.temperature, corner.table)
             for name, corner in project.CORNERS.items()}
    assert table == {
        "tt": ("tt", 1.8, 25.0, "tt_025C_1v80"),
        "ss_n40C_1v60": ("ss", 1.6, -40.0, "ss_n40C_1v60"),
        "ff_n40C_1v95": ("ff", 1.95, -40.0, "ff_n40C_1v95"),
        "ss_125C_1v60": ("ss", 1.6, 125.0, "ss_125C_1v60"),
        "ff_125C_1v95": ("ff", 1.95, 125.0, "ff_125C_1v95"),
    }


# One state against a hand deck

def hand_power(folder, corner):
    """Power of inv_1 A from the hand deck, which loads the kit's .lib section as a user would."""
    settings = project.CORNERS[corner]
    library = project.kit_file("libs.tech", "combined", "sky130.lib.spice")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "hand.sp").write_text(Template(HAND.read_text()).substitute(
        library=library, section=settings.process, netlist=NETLIST, temperature=f"{settings.temperature:g}",
        vdd=f"{settings.vdd:g}"))
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    currents = dict(re.findall(r"^i\((\w+)\)\s*=\s*(\S+)", run.stdout, re.M))
    assert set(currents) == {"vpwr", "vpb"}, run.stdout
    return -settings.vdd * (float(currents["vpwr"]) + float(currents["vpb"]))


@pytest.mark.parametrize("corner", [corner for corner in project.CORNERS if corner != "tt"])
def test_state_against_hand_deck(inv_1, corner):
    folder = decks.write_deck(corner, "inv_1", "plain")
    simulate.run(folder)
    result = measure.measure(folder)
    state = next(state for state in result["states"] if state["when"] == "A")
    assert state["solved"], state["reason"]
    hand = hand_power(inv_1 / "hand" / corner, corner)

    # The hand deck gives 0.41, 2.71, 9.88, 24.7 and 2292 pW at the five corners, at least
    # 2.5 times apart, so 1% tells any two apart.
    assert state["power"] == pytest.approx(hand, rel=0.01)


# Corner list of a configuration

def configuration(tmp_path, corners, limits=("tt",)):
    """A configuration that includes a limits file; both name their corners."""
    (tmp_path / "limits.toml").write_text("".join(f'[[corner]]\nname = "{name}"\n' for name in limits))
    path = tmp_path / "library.toml"
    path.write_text(f'include = "{tmp_path / "limits.toml"}"\n' +
                    "".join(f'[[corner]]\nname = "{name}"\n' for name in corners))
    return path


def test_corners_in_table_order(tmp_path):
    path = configuration(tmp_path, ["ff_125C_1v95", "tt", "ss_125C_1v60"])
    assert project.library_corners(path) == ["tt", "ss_125C_1v60", "ff_125C_1v95"]


def test_included_corner_counts(tmp_path):
    assert project.library_corners(configuration(tmp_path, ["ss_n40C_1v60"])) == ["tt", "ss_n40C_1v60"]


@pytest.mark.parametrize("corners, limits, message", [
    (["xx_0C_0v00"], ("tt",), "corner xx_0C_0v00 is not one of"),
    (["ss_125C_1v60"], (), "no corner tt"),
])
def test_corner_list_that_cannot_be_built_fails(tmp_path, corners, limits, message):
    with pytest.raises(project.KitError, match=message):
        project.library_corners(configuration(tmp_path, corners, limits))


def test_garbled_corner_list_fails(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text('corner = "tt"\n')
    with pytest.raises(project.KitError, match="is not a list of tables"):
        project.library_corners(path)


# Cells of a written library

@pytest.mark.parametrize("text, cells", [
    ('{"cells": {"inv_1": {"merged": true}, "buf_1": {"merged": false}}}', ["inv_1"]),
    ('{"cells": {"buf_1": {"merged": false}, "inv_1": {"merged": true}}}', ["inv_1"]),
])
def test_merged_cells(tmp_path, monkeypatch, text, cells):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    project.check_folder("tt").mkdir(parents=True)
    (project.check_folder("tt") / "library.json").write_text(text)
    assert project.merged_cells("tt") == cells


@pytest.mark.parametrize("text", [None, "{", '{"cells": {"inv_1": {}}}', '{"cells": []}'])
def test_merged_cells_of_a_missing_or_garbled_decision_fail(tmp_path, monkeypatch, text):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    project.check_folder("tt").mkdir(parents=True)
    if text is not None:
        (project.check_folder("tt") / "library.json").write_text(text)
    with pytest.raises(project.KitError, match="library.json"):
        project.merged_cells("tt")
