import shutil

import pytest

from muvec import compare, gates, kit, project, twins
from muvec.project import KitError

ROOT = project.ROOT
FIXTURES = ROOT / "tests" / "fixtures" / "library"
DRAFT = ROOT / "tests" / "cases" / "library" / "muvec_demo__tt.lib"
CONFIG = """include = "signoff/muvec.limits.toml"
name = "muvec_demo"

[vars]
library = "muvec_demo"
prefix = "muvec_demo__"
liberty_tt = "{liberty}"

[library]
cells = [{cells}]
parasitics = "c"
layout = "{mag}/{{cell}}.mag"
schematic = "{spice}"
lef = "{lef}"
"""
CELLS = ("nand2_1", "inv_1", "buf_1")


def library(tmp_path, monkeypatch, cells=CELLS, **changes):
    """A copy of the test library and its configuration, as the library under check."""
    folder = tmp_path / "library"
    shutil.copytree(FIXTURES, folder)
    shutil.copy(DRAFT, folder)
    views = {"liberty": folder / DRAFT.name, "mag": folder / "mag", "spice": folder / "muvec_demo.spice",
             "lef": folder / "muvec_demo.lef"}
    views.update(changes)
    config = tmp_path / "muvec_demo.toml"
    config.write_text(CONFIG.format(cells=", ".join(f'"muvec_demo__{cell}"' for cell in cells), **views))
    monkeypatch.setattr(project, "LIBRARY", "muvec_demo")
    monkeypatch.setattr(project, "SIGNOFF_CONFIG", config)
    monkeypatch.setattr(project, "BUILD", tmp_path / "build" / "muvec_demo")
    monkeypatch.setattr(project, "BUILD_ROOT", tmp_path / "build")
    return folder


def read(cells=CELLS):
    data, _ = kit.read_kit("tt", list(cells))
    return data["cells"]


# The library's description

def test_library_is_read_from_its_configuration(tmp_path, monkeypatch):
    folder = library(tmp_path, monkeypatch)
    described = project.describe()
    assert (described.name, described.prefix, described.kit) == ("muvec_demo", "muvec_demo__", False)
    assert described.layout_of("muvec_demo__inv_1") == folder / "mag" / "muvec_demo__inv_1.mag"
    assert described.liberty == {"tt": folder / DRAFT.name}
    assert project.full_name("inv_1") == "muvec_demo__inv_1" and project.library_cells() == list(CELLS)


def test_default_library_is_the_kit():
    described = project.describe(project.config_path(project.DEFAULT_LIBRARY))
    assert described.kit and described.prefix == "sky130_fd_sc_hd__"
    assert described.liberty["tt"].name == "sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.mark.parametrize("view, key", [("mag", "layout folder"), ("spice", "schematic"), ("lef", "lef")])
def test_missing_view_names_the_file(tmp_path, monkeypatch, view, key):
    library(tmp_path, monkeypatch, **{view: tmp_path / "none"})
    with pytest.raises(KitError, match=rf"muvec_demo.toml: \[library\] {key} {tmp_path / 'none'} is missing"):
        project.describe()


def test_missing_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "SIGNOFF_CONFIG", tmp_path / "nokit.toml")
    with pytest.raises(KitError, match="library configuration missing: .*nokit.toml"):
        project.describe()


def test_cdl_is_refused_by_name(tmp_path, monkeypatch):
    cdl = tmp_path / "muvec_demo.cdl"
    cdl.write_text("* CDL\n")
    library(tmp_path, monkeypatch, spice=cdl)
    with pytest.raises(KitError, match=rf"schematic {cdl} is CDL"):
        project.describe()


# The kit step on the library

def test_draft_values_are_read(tmp_path, monkeypatch):
    library(tmp_path, monkeypatch)
    cells = read()
    assert all(entry["refused"] is None for entry in cells.values())
    nand = {state["when"]: state["power"] for state in cells["nand2_1"]["leakage"]}
    assert nand["A&!B"] == pytest.approx(0.471e-12) and nand["!A&!B"] == pytest.approx(17.6e-15)
    assert [state["power"] for state in cells["inv_1"]["leakage"]] == [None, None]
    assert cells["inv_1"]["cell_leakage_power"] is None


def test_unreadable_value_names_file_and_line(tmp_path, monkeypatch):
    folder = library(tmp_path, monkeypatch)
    liberty = folder / DRAFT.name
    text = liberty.read_text()
    liberty.write_text(text.replace("value : 0.000471;", 'value : "0.000471x";'))
    line = text[:text.index("value : 0.000471;")].count("\n") + 1
    with pytest.raises(KitError, match=rf"{liberty}:{line}: .*leakage_power A&!B: value is"):
        read()


def test_cell_without_layout_is_refused_naming_the_file(tmp_path, monkeypatch):
    folder = library(tmp_path, monkeypatch)
    (folder / "mag" / "muvec_demo__inv_1.mag").unlink()
    refused = read()["inv_1"]["refused"]
    assert refused == f"library file missing: {folder / 'mag' / 'muvec_demo__inv_1.mag'}"


def test_layout_pointing_into_the_kit_is_refused(tmp_path, monkeypatch):
    folder = library(tmp_path, monkeypatch)
    layout = folder / "mag" / "muvec_demo__nand2_1.mag"
    text = layout.read_text()
    layout.write_text(text.replace("<< properties >>\n", "<< properties >>\nstring GDS_FILE $PDKPATH/libs.ref/"
                                   "sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds\nstring GDS_START 1831120\n"))
    refused = read()["nand2_1"]["refused"]
    assert refused.startswith(f"{layout}: GDS_FILE points into the kit's GDS")
    assert read()["inv_1"]["refused"] is None


def test_liberty_pin_the_subcircuit_lacks_is_refused(tmp_path, monkeypatch):
    folder = library(tmp_path, monkeypatch)
    liberty = folder / DRAFT.name
    text = liberty.read_text()
    start = text.index('cell ("muvec_demo__inv_1")')
    liberty.write_text(text[:start] + text[start:].replace('pin ("A")', 'pin ("C")', 1))
    refused = read()["inv_1"]["refused"]
    assert "which are not its Liberty pins" in refused and str(liberty.name) in refused


def test_library_layouts_carry_no_kit_gds():
    for layout in (FIXTURES / "mag").glob("*.mag"):
        assert "GDS_FILE" not in layout.read_text(), layout


# Gates of a draft

def test_cell_without_shipped_values_is_held_to_the_direct_run():
    rows = [{"when": "A", "extracted_W": 2e-12, "plain_W": 2.1e-12, "kit_W": None, "error_pct": None,
             "spread_pct": -4.8}]
    summary = compare.summary("inv_1", rows)
    assert summary["median_error_pct"] is None and summary["compared"] == 0


@pytest.mark.parametrize("shipped, flagged", [(174.4e-15, []), (174.7e-15, ["A&!B"]), (142.9e-15, []),
                                              (142.7e-15, ["A&!B"]), (471.0e-15, ["A&!B"])])
def test_wrong_draft_state_is_flagged(shipped, flagged):
    # our nand2_1 at tt against the draft, whose A&!B is three times too high
    measured = {"!A&!B": 17.57e-15, "!A&B": 204.9e-15, "A&!B": 157.1e-15, "A&B": 5414e-15}
    draft = {"!A&!B": 17.6e-15, "!A&B": 205.0e-15, "A&!B": shipped, "A&B": 5410e-15}
    rows = [{"when": when, "extracted_W": value, "plain_W": value, "kit_W": draft[when],
             "error_pct": compare.relative_error(value, draft[when]), "spread_pct": 0.0}
            for when, value in measured.items()]
    assert compare.flagged(rows) == flagged
    assert compare.summary("nand2_1", rows)["median_error_pct"] < 1.0


def test_class_figure_comes_from_the_default_library(tmp_path, monkeypatch):
    library(tmp_path, monkeypatch)
    with pytest.raises(KitError, match="measured on the default library, so run make for sky130_fd_sc_hd first"):
        gates.class_figure("tt", [16.1, 16.1])
    folder = tmp_path / "build" / "sky130_fd_sc_hd" / "check" / "tt"
    folder.mkdir(parents=True)
    (folder / "library.json").write_text('{"kit_limit_pct": 10.0, "limit_reason": "spread 7.5%"}')
    limit, reason = gates.class_figure("tt", [16.1, 16.1])
    assert limit == 10.0 and "default library sky130_fd_sc_hd: spread 7.5%" in reason


# Twins

@pytest.mark.parametrize("ratio, failing", [(1.00009, False), (1.00011, True), (0.99989, True)])
def test_twin_limit(ratio, failing):
    problems = twins.compare({"A": 2e-12 * ratio}, {"A": 2e-12}, "inv_1")
    assert bool(problems) == failing


def test_twin_state_sets_differ():
    assert twins.compare({"A": 1e-12}, {"A": 1e-12, "!A": 2e-13}, "inv_1") == \
        ["inv_1: states !A are not in both libraries"]
    assert "not solved in both libraries" in twins.compare({"A": None}, {"A": 1e-12}, "inv_1")[0]


def test_twin_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(KitError, match="is missing"):
        twins.measured(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cells": []}')
    with pytest.raises(KitError, match="is not a measure step's file"):
        twins.measured(garbled)
