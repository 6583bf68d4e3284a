import json
import os
import shutil
import stat
from pathlib import Path

import pytest

from muvec import kit, liberty, mapping
from muvec.__main__ import main
from muvec.project import KitError

CASES = Path(__file__).parent / "cases" / "mapping"
KIT_CASES = Path(__file__).parent / "cases" / "kit"
COMPARE = CASES / "compare2.v"
PICK = CASES / "pick.v"
COMPLETE = CASES / "complete.lib"
COMPLETE_CELLS = {"inv", "buf", "nand2", "nor2", "nand4", "mux2i"}


def fake_yosys(folder, script, step="map"):
    """A PATH whose yosys runs script for one step and the real yosys for the others."""
    real = shutil.which("yosys")
    assert real, "yosys is not on PATH"
    folder.mkdir()
    program = folder / "yosys"
    program.write_text(f'#!/bin/sh\nif [ "$MUVEC_STEP" = {step} ]; then\n{script}\nexit 0\nfi\nexec {real} "$@"\n')
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return f"{folder}:{os.environ['PATH']}"


@pytest.fixture
def kit_json(tmp_path):
    data, _ = kit.read_kit("tt", ["inv_1"], liberty=KIT_CASES / "tt_inv.lib",
                           lef=KIT_CASES / "cells.lef", spice=KIT_CASES / "cells.spice")
    path = tmp_path / "kit" / "tt.json"
    path.parent.mkdir()
    path.write_text(json.dumps(data))
    return path


def cell_files(folder, kit_json, source=COMPLETE):
    """One cell file a cell of the source library, under the kit header as the liberty step writes it."""
    header = liberty.header_lines("tt", liberty.load_kit(kit_json, "tt")["header"])
    text = source.read_text()
    folder.mkdir()
    for match in kit.CELL_GROUP.finditer(text):
        name = match.group(1)
        group = text[match.start():kit.group_end(text, match.end() - 1, source.name, name)]
        (folder / f"{name}.lib").write_text("\n".join(header + [group, "}"]) + "\n")
    return folder


# Mapping onto a library

def test_complete_library_maps(tmp_path):
    result = mapping.map_library(COMPLETE, COMPARE, "compare2", tmp_path)
    assert set(result["cells"]) <= COMPLETE_CELLS
    assert len(result["cells"]) > 1
    assert result["equivalence"] == "Of those cells 4 are proven and 0 are unproven."
    counts, _ = mapping.stat_counts(tmp_path / "stat.json", "compare2")
    assert counts == result["cells"]
    assert json.loads((tmp_path / "map.json").read_text())["cells"] == result["cells"]


def test_merged_cell_files_map(tmp_path, kit_json):
    folder = cell_files(tmp_path / "cells", kit_json)
    result = mapping.run("tt", folder, COMPARE, "compare2", tmp_path / "out", kit=kit_json)
    assert set(result["cells"]) <= COMPLETE_CELLS
    assert len(result["cell_files"]) == len(COMPLETE_CELLS)


@pytest.mark.parametrize("case, named, not_named", [
    ("no_inverter", ["no inverter"], ["no buffer", "no two-input"]),
    ("no_buffer", ["no buffer"], ["no inverter", "no two-input"]),
    ("nand_only", ["no inverter", "no buffer"], ["no two-input"]),
    ("no_two_input", ["no two-input"], ["no inverter", "no buffer"]),
])
def test_missing_cell_kind_fails(tmp_path, case, named, not_named):
    with pytest.raises(KitError, match="lacks cells abc needs") as caught:
        mapping.map_library(CASES / f"{case}.lib", COMPARE, "compare2", tmp_path)
    for reason in named:
        assert reason in str(caught.value)
    for reason in not_named:
        assert reason not in str(caught.value)


def test_garbled_library_fails(tmp_path):
    with pytest.raises(KitError, match="does not parse"):
        mapping.map_library(CASES / "garbled.lib", COMPARE, "compare2", tmp_path)


# Hand-written netlists

def test_library_netlist_passes(tmp_path):
    counts = mapping.check_netlist(CASES / "pick.good.v", PICK, "pick", COMPLETE, tmp_path)
    assert counts == {"inv": 1, "mux2i": 1, "nand2": 1}
    assert "2 are proven" in mapping.prove(CASES / "pick.good.v", PICK, "pick", COMPLETE, tmp_path)


def test_foreign_cell_fails(tmp_path):
    with pytest.raises(KitError, match="internal none, other and2"):
        mapping.check_netlist(CASES / "pick.foreign.v", PICK, "pick", COMPLETE, tmp_path)


def test_internal_cell_fails(tmp_path):
    with pytest.raises(KitError, match=r"internal \$_NAND_, other none"):
        mapping.check_netlist(CASES / "pick.internal.v", PICK, "pick", COMPLETE, tmp_path)


def test_lost_port_fails(tmp_path):
    with pytest.raises(KitError, match="lost n, changed none, added none"):
        mapping.check_netlist(CASES / "pick.noport.v", PICK, "pick", COMPLETE, tmp_path)


def test_wrong_function_fails(tmp_path):
    mapping.check_netlist(CASES / "pick.wrong.v", PICK, "pick", COMPLETE, tmp_path)
    with pytest.raises(KitError, match="not proven equivalent"):
        mapping.prove(CASES / "pick.wrong.v", PICK, "pick", COMPLETE, tmp_path)


# Missing and garbled inputs

def test_missing_yosys_fails(tmp_path, monkeypatch, kit_json):
    folder = cell_files(tmp_path / "cells", kit_json)
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(KitError, match="yosys is not on PATH"):
        mapping.run("tt", folder, COMPARE, "compare2", tmp_path / "out", kit=kit_json)
    with pytest.raises(KitError, match="yosys is not on PATH"):
        mapping.map_library(COMPLETE, COMPARE, "compare2", tmp_path / "out")


def test_missing_design_fails(tmp_path):
    with pytest.raises(KitError, match="design missing"):
        mapping.map_library(COMPLETE, tmp_path / "absent.v", "compare2", tmp_path)


def test_empty_cells_folder_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    with pytest.raises(KitError, match="holds no cell file"):
        mapping.run("tt", tmp_path / "cells", COMPARE, "compare2", tmp_path / "out")
    assert main(["map", "--cells", str(tmp_path / "cells"), "--output", str(tmp_path / "out")]) == 1


def test_garbled_stat_fails(tmp_path, monkeypatch):
    script = "printf '{\"modules\": ' > \"$MUVEC_OUTPUT/stat.json\"\nprintf 'garbled\\n' > \"$MUVEC_OUTPUT/mapped.v\""
    monkeypatch.setenv("PATH", fake_yosys(tmp_path / "bin", script))
    with pytest.raises(KitError, match="not readable JSON"):
        mapping.map_library(COMPLETE, COMPARE, "compare2", tmp_path / "out")


def test_unwritten_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_yosys(tmp_path / "bin", "echo garbled"))
    with pytest.raises(KitError, match="wrote no mapped netlist"):
        mapping.map_library(COMPLETE, COMPARE, "compare2", tmp_path / "out")


@pytest.mark.parametrize("nand2", [0, 2])
def test_stat_disagreeing_with_netlist_fails(tmp_path, monkeypatch, nand2):
    counts = {"inv": 1, "mux2i": 1, "nand2": nand2}
    stat_json = json.dumps({"modules": {"\\pick": {"num_cells_by_type": counts, "area": 7.0}}})
    script = f"printf '%s' '{stat_json}' > \"$MUVEC_OUTPUT/stat.json\"\ncp {CASES / 'pick.good.v'} \"$MUVEC_OUTPUT/mapped.v\""
    monkeypatch.setenv("PATH", fake_yosys(tmp_path / "bin", script))
    with pytest.raises(KitError, match="differ from the cells"):
        mapping.map_library(COMPLETE, PICK, "pick", tmp_path / "out")


def test_stat_without_counts_fails(tmp_path):
    path = tmp_path / "stat.json"
    path.write_text(json.dumps({"modules": {"\\pick": {"area": 7.0}}}))
    with pytest.raises(KitError, match="no cell counts"):
        mapping.stat_counts(path, "pick")
    path.write_text(json.dumps({"modules": {"\\other": {"num_cells_by_type": {}, "area": 7.0}}}))
    with pytest.raises(KitError, match="no module pick"):
        mapping.stat_counts(path, "pick")


def test_garbled_proof_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_yosys(tmp_path / "bin", "echo garbled", step="prove"))
    with pytest.raises(KitError, match="not proven equivalent"):
        mapping.map_library(COMPLETE, COMPARE, "compare2", tmp_path / "out")


def test_hung_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_yosys(tmp_path / "bin", "sleep 30"))
    monkeypatch.setattr(mapping, "TIMEOUT_S", 1)
    with pytest.raises(KitError, match="did not finish within 1 s"):
        mapping.map_library(COMPLETE, COMPARE, "compare2", tmp_path / "out")


# Listed cell files

def listed(tmp_path, monkeypatch, cells):
    from muvec import project

    monkeypatch.setattr(project, "BUILD", tmp_path)
    data = {"listed": list(cells), "cells": {cell: {"refused": refused} for cell, refused in cells.items()}}
    monkeypatch.setattr(mapping, "load_kit", lambda corner: data)
    folder = project.cells_folder("tt")
    folder.mkdir(parents=True)
    return folder


def test_listed_files_skip_refused_cells(tmp_path, monkeypatch):
    folder = listed(tmp_path, monkeypatch, {"inv_1": None, "dlrtp_1": "has a latch group", "nand2_1": None})
    for cell in ("inv_1", "nand2_1", "nor2_1"):
        (folder / f"{cell}.lib").write_text("")
    assert mapping.listed_files("tt") == [folder / "inv_1.lib", folder / "nand2_1.lib"]


def test_listed_cell_without_file_fails(tmp_path, monkeypatch):
    folder = listed(tmp_path, monkeypatch, {"inv_1": None, "nand2_1": None})
    (folder / "inv_1.lib").write_text("")
    with pytest.raises(KitError, match="nand2_1 has no cell file"):
        mapping.listed_files("tt")


# Flip-flops and three-state cells

STORED = CASES / "stored.lib"
FLOP = CASES / "flop.v"


def test_stored_and_three_state_cells_left_out(tmp_path):
    result = mapping.map_library(STORED, COMPARE, "compare2", tmp_path)
    assert set(result["cells"]) <= COMPLETE_CELLS
    assert result["left_out_by_abc"] == {"ebufn": "three-state output Z", "sdfrtp": "stores state (ff group)"}
    assert result["equivalence"] == "Of those cells 4 are proven and 0 are unproven."


def test_merged_stored_cell_files_map(tmp_path, kit_json):
    folder = cell_files(tmp_path / "cells", kit_json, STORED)
    result = mapping.run("tt", folder, COMPARE, "compare2", tmp_path / "out", kit=kit_json)
    assert set(result["left_out_by_abc"]) == {"ebufn", "sdfrtp"}
    assert len(result["cell_files"]) == len(COMPLETE_CELLS) + 2
    assert "0 are unproven" in result["equivalence"]


def test_three_state_buffer_is_no_buffer(tmp_path):
    # abc stops when the three-state buffer is the only buffer, so it does not use it
    with pytest.raises(KitError, match="lacks cells abc needs") as caught:
        mapping.map_library(CASES / "three_state_buffer.lib", COMPARE, "compare2", tmp_path)
    message = str(caught.value)
    assert "no buffer" in message and "no inverter" not in message and "no two-input" not in message
    assert "abc leaves out ebufn (three-state output Z)" in message
    assert "yosys stopped with" in message


def test_left_out_reasons():
    cells = {"flop": {"inputs": ["D"], "outputs": {"Q": None}, "storage": ["ff"], "three_state": ["Q"]},
             "buffer": {"inputs": ["A"], "outputs": {"Z": (False, True)}, "storage": [], "three_state": ["Z"]},
             "adder": {"inputs": ["A", "B"], "outputs": {"S": None, "C": None}, "storage": [], "three_state": []},
             "none": {"inputs": ["A"], "outputs": {}, "storage": [], "three_state": []},
             "inv": {"inputs": ["A"], "outputs": {"Y": (True, False)}, "storage": [], "three_state": []}}
    assert mapping.left_out_by_abc(cells) == {"adder": "2 outputs", "buffer": "three-state output Z",
                                               "flop": "stores state (ff group)", "none": "0 outputs"}
    assert mapping.missing_kinds(cells)[0].startswith("no buffer")


def test_flop_netlist_proven(tmp_path):
    assert mapping.check_netlist(CASES / "flop.good.v", FLOP, "flop", STORED, tmp_path) == {"sdfrtp": 1}
    assert "1 are proven" in mapping.prove(CASES / "flop.good.v", FLOP, "flop", STORED, tmp_path)


@pytest.mark.parametrize("netlist", ["flop.wrong.v", "flop.noclear.v"])
def test_wrong_flop_netlist_fails(tmp_path, netlist):
    mapping.check_netlist(CASES / netlist, FLOP, "flop", STORED, tmp_path)
    with pytest.raises(KitError, match="not proven equivalent"):
        mapping.prove(CASES / netlist, FLOP, "flop", STORED, tmp_path)


def test_flop_function_on_unknown_variable_fails(tmp_path):
    path = tmp_path / "stored.lib"
    path.write_text(STORED.read_text().replace('function : "IQ";\n    }\n    test_cell',
                                               'function : "IQX";\n    }\n    test_cell'))
    with pytest.raises(KitError, match="names IQX, not an input or a stored variable"):
        mapping.library_cells(path)
    path.write_text(STORED.read_text().replace('function : "(A)";', 'function : "(A&IQ)";'))
    with pytest.raises(KitError, match="names IQ, not an input$"):
        mapping.library_cells(path)


def test_step_names_cells_left_out(tmp_path, monkeypatch, capsys):
    result = {"cell_files": ["a.lib", "b.lib"], "support_files": [], "area": 29.5,
              "equivalence": "Of those cells 4 are proven",
              "cells": {"inv": 6}, "left_out_by_abc": {"ebufn": "three-state output Z",
                                                       "sdfrtp": "stores state (ff group)"}}
    monkeypatch.setattr(mapping, "run", lambda *args, **kwargs: result)
    assert main(["map", "--cells", str(tmp_path), "--output", str(tmp_path / "out")]) == 0
    out = capsys.readouterr().out
    assert "  left out by abc: ebufn, three-state output Z\n" in out
    assert "  left out by abc: sdfrtp, stores state (ff group)\n" in out


# Support cells of the default library

def default_build(tmp_path, kit_json):
    """A default library's build with inverter, buffer and nand2 cell files named as its support cells."""
    source = cell_files(tmp_path / "all", kit_json)
    folder = tmp_path / "default" / "cells" / "tt"
    folder.mkdir(parents=True)
    for cell, support in (("inv", "inv_1"), ("buf", "buf_1"), ("nand2", "nand2_1")):
        shutil.copy(source / f"{cell}.lib", folder / f"{support}.lib")
    (tmp_path / "default" / "kit").mkdir()
    shutil.copy(kit_json, tmp_path / "default" / "kit" / "tt.json")
    return tmp_path / "default"


def test_library_without_support_cells_takes_the_default_ones(tmp_path, kit_json):
    source = cell_files(tmp_path / "own", kit_json)
    own = [source / "nand4.lib", source / "mux2i.lib"]
    default = default_build(tmp_path, kit_json)
    result = mapping.run("tt", source, COMPARE, "compare2", tmp_path / "out", kit=kit_json, files=own,
                         support=True, default=default)
    assert [Path(path).name for path in result["support_files"]] == ["inv_1.lib", "buf_1.lib", "nand2_1.lib"]
    assert "with the default library's support cells inv_1, buf_1, nand2_1" in result["library"]
    assert result["equivalence"] == "Of those cells 4 are proven and 0 are unproven."


def test_library_with_its_own_support_cells_takes_none(tmp_path, kit_json):
    source = cell_files(tmp_path / "own", kit_json)
    result = mapping.run("tt", source, COMPARE, "compare2", tmp_path / "out", kit=kit_json, support=True,
                         default=tmp_path / "none")
    assert result["support_files"] == []


def test_unbuilt_default_support_cells_fail(tmp_path, kit_json):
    source = cell_files(tmp_path / "own", kit_json)
    with pytest.raises(KitError, match="lacks inverter, buffer, two-input cells, and the default library's support"):
        mapping.run("tt", source, COMPARE, "compare2", tmp_path / "out", kit=kit_json,
                    files=[source / "nand4.lib"], support=True, default=tmp_path / "none")
