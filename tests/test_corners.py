import json
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import pytest

from muvec import decks, measure, project, simulate

CASES = Path(__file__).parent / "cases"
HAND = CASES / "corners" / "hand_state.sp"
NETLISTS = {"inv_1": CASES / "findings" / "inv_1.spice", "nand2_1": CASES / "netlist" / "nand2_1.magic.spice"}
STATES = {
    "inv_1": {
        "cell": "inv_1", "name": "sky130_fd_sc_hd__inv_1", "inputs": ["A"],
        "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        "states": [{"vector": {"A": 0}, "when": "!A"}, {"vector": {"A": 1}, "when": "A"}],
    },
    "nand2_1": {
        "cell": "nand2_1", "name": "sky130_fd_sc_hd__nand2_1", "inputs": ["A", "B"],
        "ports": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
        "states": [{"vector": {"A": a, "B": b}, "when": f"{'' if a else '!'}A&{'' if b else '!'}B"}
                   for a in (0, 1) for b in (0, 1)],
    },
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
def cells(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    for cell, netlist in NETLISTS.items():
        project.states_json(cell).parent.mkdir(parents=True, exist_ok=True)
        project.states_json(cell).write_text(json.dumps(STATES[cell]))
        for view in project.VIEWS:
            project.netlist(cell, view).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(netlist, project.netlist(cell, view))
    return tmp_path


# Deck settings

@pytest.mark.parametrize("corner", list(project.CORNERS))
def test_deck_carries_its_corner(cells, corner):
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

def kit_startup():
    """The kit's own ngspice start-up file, which the kit asks to be copied as .spiceinit."""
    return project.kit_file("libs.tech", "ngspice", "spinit").read_text()


def hand_power(folder, corner, cell, vector):
    """Power of one state from a hand deck that starts and loads the kit's models as a user would."""
    settings = project.CORNERS[corner]
    library = project.kit_file("libs.tech", "combined", "sky130.lib.spice")
    ports = STATES[cell]["ports"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit_startup() + "set num_threads=1\n")
    (folder / "hand.sp").write_text(Template(HAND.read_text()).substitute(
        cell=cell, library=library, section=settings.process, netlist=NETLISTS[cell],
        temperature=f"{settings.temperature:g}", vdd=f"{settings.vdd:g}",
        instance=f"xcell {' '.join(port.lower() for port in ports)} {STATES[cell]['name']}",
        inputs="\n".join(f"v{pin.lower()} {pin.lower()} 0 {settings.vdd * level:g}" for pin, level in vector.items())))
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    currents = dict(re.findall(r"^i\((\w+)\)\s*=\s*(\S+)", run.stdout, re.M))
    assert set(currents) == {"vpwr", "vpb"}, run.stdout
    return -settings.vdd * (float(currents["vpwr"]) + float(currents["vpb"]))


def product_power(corner, cell, when):
    folder = decks.write_deck(corner, cell, "plain")
    simulate.run(folder)
    result = measure.measure(folder)
    state = next(state for state in result["states"] if state["when"] == when)
    assert state["solved"], state["reason"]
    return state["power"]


@pytest.mark.parametrize("corner", [corner for corner in project.CORNERS if corner != "tt"])
def test_state_against_hand_deck(cells, corner):
    power = product_power(corner, "inv_1", "A")
    hand = hand_power(cells / "hand" / corner, corner, "inv_1", {"A": 1})

    # The hand deck gives 0.41, 2.71, 9.88, 24.7 and 1794 pW at the five corners, at least
    # 2.5 times apart, so 1% tells any two apart.
    assert power == pytest.approx(hand, rel=0.01)


# At ff 125 C the off pfet_01v8_hvt (W = 1) takes another size bin without the
# kit's start-up, and these states read 28% high.
@pytest.mark.parametrize("cell, when, vector", [
    ("inv_1", "A", {"A": 1}),
    ("nand2_1", "A&B", {"A": 1, "B": 1}),
])
def test_off_pfet_state_with_kit_startup(cells, cell, when, vector):
    power = product_power("ff_125C_1v95", cell, when)
    hand = hand_power(cells / "hand" / cell, "ff_125C_1v95", cell, vector)
    assert abs(power - hand) <= max(0.05 * abs(hand), 1e-12)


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


# Run folder start-up

def test_spiceinit_starts_with_the_kit_startup():
    text = project.spiceinit()
    assert text.startswith(kit_startup())
    assert "set ngbehavior=hsa" in text.splitlines()
    assert text.endswith("\nset num_threads=1\n")


def test_spiceinit_without_the_kit_startup_fails(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(project.KitError, match="spinit"):
        project.spiceinit()
