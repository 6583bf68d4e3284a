import json

import pytest

from muvec import gates
from muvec.project import KitError


def record(cell, median, merged, failed=(), misses=None):
    entry = {"cell": cell, "kit_median_pct": median, "failed": list(failed), "worst_ratio": 0.1,
             "spread_pct": 50.0, "merged": merged}
    entry["misses"] = misses if misses is not None else ([] if merged else ["kit median error"])
    return entry


def result(*records):
    return {"corner": "tt", "kit_limit_pct": 20.0, "limit_reason": "", "cells": {r["cell"]: r for r in records}}


@pytest.mark.parametrize("spreads, limit", [([9.95, 9.95, 9.95], 10.0), ([10.05, 10.05, 10.05], 20.0),
                                            ([], 10.0)])
def test_class_limit_edge(spreads, limit):
    assert gates.class_limit(spreads)[0] == limit


def test_class_limit_takes_the_median():
    assert gates.class_limit([1.0, 50.0, 2.0])[0] == 10.0
    assert gates.class_limit([50.0, 11.0, 2.0])[0] == 20.0


@pytest.mark.parametrize("median, merged", [(9.95, True), (10.05, False)])
def test_kit_median_edge(tmp_path, monkeypatch, median, merged):
    checked(tmp_path, ["cell"], median)
    monkeypatch.setattr(gates.project, "BUILD", tmp_path)
    decision = gates.decide("tt", ["cell"])
    assert decision["kit_limit_pct"] == 10.0
    assert decision["cells"]["cell"]["merged"] is merged


def write_direct(path, rows):
    path.write_text("when,liberty_W,direct_W,error_W,error_pct,limit_W,result\n" + "".join(rows))


def checked(build, cells, median, spreads=(1.0, 2.0)):
    """Kit comparison and passing direct run of each cell, as the compare and direct steps write them."""
    folder = build / "check" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.kit.json").write_text(json.dumps(
            {"median_error_pct": median, "median_spread_pct": spreads[0], "spreads_pct": list(spreads)}))
        write_direct(folder / f"{cell}.direct.csv", ["A,1e-12,1e-12,0,0,1e-12,pass\n"])
        measured = build / "measure" / "tt"
        measured.mkdir(parents=True, exist_ok=True)
        (measured / f"{cell}.capacitance.json").write_text(json.dumps({"unsettled": []}))
    return folder


def test_unsettled_capacitance_leaves_the_cell_out(tmp_path, monkeypatch):
    checked(tmp_path, ["settled", "unsettled"], 5.0)
    line = "unsettled pin Z side state A&TE_B: fall window has not settled, its closing current carries 0.0148"
    (tmp_path / "measure" / "tt" / "unsettled.capacitance.json").write_text(json.dumps({"unsettled": [line]}))
    monkeypatch.setattr(gates.project, "BUILD", tmp_path)
    decision = gates.decide("tt", ["settled", "unsettled"])
    assert decision["cells"]["settled"]["merged"]
    assert decision["cells"]["unsettled"]["misses"] == [f"pin capacitance not settled: {line}"]


@pytest.mark.parametrize("text", [None, "{}", '{"unsettled": "none"}', '{"unsettled": [1]}', "garbled"])
def test_missing_or_garbled_capacitance_fails(tmp_path, monkeypatch, text):
    checked(tmp_path, ["cell"], 5.0)
    path = tmp_path / "measure" / "tt" / "cell.capacitance.json"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    monkeypatch.setattr(gates.project, "BUILD", tmp_path)
    with pytest.raises(KitError):
        gates.decide("tt", ["cell"])


@pytest.mark.parametrize("reason, problem", [
    ("kit median error 5.0% over the 10% figure; pin capacitance not settled on Z", None),
    ("kit median error 5.0% over the 10% figure", "does not say 'not settled'")])
def test_unsettled_row_must_say_so(reason, problem):
    entry = record("cell", 5.0, False, misses=["pin capacitance not settled: Z"])
    entry["unsettled"] = ["Z fall"]
    found = gates.row_problem(entry, reason)
    assert (found is None) if problem is None else (problem in found)


def test_direct_rows(tmp_path):
    path = tmp_path / "cell.direct.csv"
    write_direct(path, ["A,1e-12,1e-12,0.5e-12,50,1e-12,pass\n", "!A,1e-12,1e-12,2e-12,200,1e-12,fail\n"])
    assert gates.read_direct(path) == {"worst_ratio": 2.0, "worst_error_W": 2e-12, "worst_limit_W": 1e-12,
                                       "failed": ["!A"]}


@pytest.mark.parametrize("order", [1, -1])
def test_direct_worst_in_both_orders(tmp_path, order):
    path = tmp_path / "cell.direct.csv"
    rows = ["A,1e-12,1e-12,0.3e-12,30,1e-12,pass\n", "!A,1e-10,1e-10,0.4e-12,0.4,5e-12,pass\n"]
    write_direct(path, rows[::order])
    assert gates.read_direct(path) == {"worst_ratio": pytest.approx(0.3), "worst_error_W": 0.3e-12,
                                       "worst_limit_W": 1e-12, "failed": []}


@pytest.mark.parametrize("rows", [["A,1e-12,1e-12,x,0,1e-12,pass\n"], ["A,1e-12,1e-12,0,0,1e-12,maybe\n"], []])
def test_garbled_direct_fails(tmp_path, rows):
    path = tmp_path / "cell.direct.csv"
    write_direct(path, rows)
    with pytest.raises(KitError):
        gates.read_direct(path)


def test_missing_direct_fails(tmp_path):
    with pytest.raises(KitError):
        gates.read_direct(tmp_path / "none.csv")


ROW = "muvec:liberty:sky130_fd_sc_hd__inv_1/tt/present"


def test_listed_cell_with_its_figure_passes():
    rows = {ROW: "kit median error 39.3% over the 20% figure"}
    assert gates.check_pending(result(record("inv_1", 39.3, False)), rows) == []


def test_figure_that_moved_fails():
    rows = {ROW: "kit median error 39.4% over the 20% figure"}
    assert gates.check_pending(result(record("inv_1", 39.3, False)), rows)


def test_row_without_figure_fails():
    assert gates.check_pending(result(record("inv_1", 39.3, False)), {ROW: "left out"})


def test_missing_row_fails():
    assert gates.check_pending(result(record("inv_1", 39.3, False)), {}) == [
        f"inv_1: left out (kit median error), but signoff/pending has no row {ROW}"]


def test_row_problems_name_the_file_and_key(tmp_path):
    path = tmp_path / "pending"
    problems = gates.check_pending(result(record("inv_1", 39.3, False)), {ROW: "left out"}, path)
    assert problems == [f"inv_1: row {ROW} of {path}: row gives no 'kit median error N%' figure (measured 39.3%)"]
    problems = gates.check_pending(result(record("inv_1", 3.0, True)), {ROW: "kit median error 3.0%"}, path)
    assert problems == [f"inv_1: passes every gate but stands in {path} as {ROW}; remove that row"]
    problems = gates.check_pending(result(record("inv_1", 3.0, True)),
                                   {"muvec:liberty:sky130_fd_sc_hd__nand2_1/tt/present": "kit median error 3.0%"}, path)
    assert problems == [f"nand2_1: {path} has row muvec:liberty:sky130_fd_sc_hd__nand2_1/tt/present, but "
                        "sky130_fd_sc_hd__nand2_1 is not in [library] cells of signoff/muvec.toml; "
                        "remove the row or add the cell"]


def test_extra_row_fails():
    rows = {ROW: "kit median error 3.0% over the 20% figure"}
    assert gates.check_pending(result(record("inv_1", 3.0, True)), rows)


def test_listed_cell_that_misses_direct_still_fails():
    rows = {ROW: "kit median error 39.3% over the 20% figure"}
    problems = gates.check_pending(result(record("inv_1", 39.3, False, failed=["A"])), rows)
    assert any("direct" in problem for problem in problems)


def test_accuracy_gate_on_the_list_fails():
    rows = {ROW: "kit median error 39.3% over the 20% figure", "muvec:direct:inv_1": "not run"}
    assert gates.check_pending(result(record("inv_1", 39.3, False)), rows)


def test_pending_rows_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("muvec:a  first reason\n\nmuvec:b second reason\n")
    assert gates.read_pending(path) == {"muvec:a": "first reason", "muvec:b": "second reason"}


@pytest.mark.parametrize("text", ["muvec:a\n", "muvec:a one\nmuvec:a two\n"])
def test_garbled_pending_fails(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(KitError):
        gates.read_pending(path)


# every cell misses
def test_every_cell_misses_gives_a_header_only_library(tmp_path, monkeypatch):
    import os
    import subprocess

    from muvec import kit, project

    monkeypatch.setattr(project, "BUILD", tmp_path)
    assert kit.main("kit", ["--corner", "tt"]) == 0
    folder = checked(tmp_path, project.library_cells(), 50.0, (30.0, 30.0))
    assert gates.library("tt") == 0

    decision = json.loads((folder / "library.json").read_text())
    assert not any(record["merged"] for record in decision["cells"].values())
    library = project.library_file("tt")
    assert "cell (" not in library.read_text()
    assert gates.check_pending(decision, {}) != []

    read = subprocess.run(["sta", "-no_init", "-exit", str(project.ROOT / "scripts" / "read_liberty.tcl")],
                          env={**os.environ, "MUVEC_LIBERTY": str(library)}, capture_output=True, text=True)
    assert read.returncode == 0, read.stdout + read.stderr
    assert "Warning" not in read.stdout + read.stderr
    assert f"read_liberty {library}: 0 cells" in read.stdout


def unsolved(cell, states=("A",)):
    return {"cell": cell, "unsolved": f"{len(states)} of 2 states unsolved", "unsolved_states": list(states),
            "misses": ["states not solved"], "merged": False}


def refused(cell, reason="has a latch group, which muvec does not carry"):
    return {"cell": cell, "refused": reason, "misses": [f"refused by the kit step: {reason}"], "merged": False}


def test_unsolved_cell_must_be_listed():
    assert gates.check_pending(result(unsolved("inv_1")), {})
    assert gates.check_pending(result(unsolved("inv_1")), {ROW: "unsolved in state A (ngspice log)"}) == []


@pytest.mark.parametrize("reason", ["kit median error 39.3% over the 20% figure", "unsolved in state !A",
                                    "state A did not converge", "unsolved in state A&B"])
def test_unsolved_cell_listed_for_another_miss_fails(reason):
    assert gates.check_pending(result(unsolved("inv_1")), {ROW: reason})


@pytest.mark.parametrize("states", [("A", "!A"), ("!A", "A")])
def test_unsolved_row_names_every_state(states):
    assert gates.check_pending(result(unsolved("inv_1", states)), {ROW: f"unsolved: {states[0]}"})
    assert gates.check_pending(result(unsolved("inv_1", states)), {ROW: "unsolved: A, !A"}) == []


def test_refused_cell_must_be_listed_with_its_reason():
    reason = "has a latch group, which muvec does not carry"
    assert gates.check_pending(result(refused("inv_1")), {})
    assert gates.check_pending(result(refused("inv_1")), {ROW: "refused: has a latch group"})
    assert gates.check_pending(result(refused("inv_1")), {ROW: "kit median error 39.3%"})
    assert gates.check_pending(result(refused("inv_1")), {ROW: f"refused by the kit step: {reason}"}) == []


def test_unsolved_cell_is_left_out(tmp_path, monkeypatch):
    monkeypatch.setattr(gates.project, "BUILD", tmp_path)
    folder = tmp_path / "cells" / "tt"
    folder.mkdir(parents=True)
    (folder / "cell.unsolved").write_text("cell tt: 2 of 4 states unsolved, no Liberty written\n"
                                          "A&!B: 2 converged ladder points, 3 needed (log x)\n"
                                          "A&B: negative power -1e-15 W at zero gmin (log x)\n")
    decision = gates.decide("tt", ["cell"])
    assert decision["cells"]["cell"]["merged"] is False
    assert decision["cells"]["cell"]["unsolved_states"] == ["A&!B", "A&B"]
    assert decision["cells"]["cell"]["misses"] == ["states not solved: A&!B A&B"]


@pytest.mark.parametrize("text", ["cell tt: 1 of 2 states unsolved\n",
                                  "cell tt: 2 of 2 states unsolved\nA: no points\nstray line\n", ""])
def test_garbled_unsolved_note_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(gates.project, "BUILD", tmp_path)
    folder = tmp_path / "cells" / "tt"
    folder.mkdir(parents=True)
    (folder / "cell.unsolved").write_text(text)
    with pytest.raises(KitError, match="names no unsolved state"):
        gates.decide("tt", ["cell"])


def test_refused_cell_is_left_out_and_others_decided(tmp_path, monkeypatch):
    monkeypatch.setattr(gates.project, "BUILD", tmp_path)
    checked(tmp_path, ["cell"], 5.0)
    decision = gates.decide("tt", ["cell", "latch"], {"latch": "has a latch group, which muvec does not carry"})
    assert decision["cells"]["cell"]["merged"] is True
    assert decision["cells"]["latch"]["merged"] is False
    assert decision["cells"]["latch"]["misses"] == [
        "refused by the kit step: has a latch group, which muvec does not carry"]


def test_missing_comparison_names_make(tmp_path, monkeypatch):
    monkeypatch.setattr(gates.project, "BUILD", tmp_path)
    with pytest.raises(KitError, match="make builds it for every listed cell"):
        gates.decide("tt", ["cell"])


def test_pending_of_another_list_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(gates.project, "BUILD", tmp_path)
    folder = tmp_path / "check" / "tt"
    folder.mkdir(parents=True)
    (folder / "library.json").write_text(json.dumps(result(record("inv_1", 39.3, False))))
    pending = tmp_path / "pending"
    pending.write_text(f"{ROW}  kit median error 39.3% over the 20% figure\n")
    with pytest.raises(KitError, match="library.json was made for the cells inv_1"):
        gates.pending("tt", pending)


def test_main_writes_the_library(tmp_path, monkeypatch):
    from muvec import kit, project

    monkeypatch.setattr(project, "BUILD", tmp_path)
    assert kit.main("kit", ["--corner", "tt"]) == 0
    folder = checked(tmp_path, project.library_cells(), 50.0, (30.0,))
    assert gates.main("library", ["--corner", "tt"]) == 0
    assert project.library_file("tt").read_text().startswith("/* Written by muvec")
    assert (folder / "library.json").is_file()


@pytest.mark.parametrize("status, code", [(None, 1), (True, 1), ("0", 1), (0, 0), (1, 1)])
def test_step_without_an_exit_status_fails(monkeypatch, capsys, status, code):
    from muvec import __main__ as cli

    monkeypatch.setattr(gates, "main", lambda step, argv: status)
    assert cli.main(["library"]) == code
    if code and status != 1:
        assert "the step ended with no exit status" in capsys.readouterr().err
