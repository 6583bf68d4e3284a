import ast
import copy
import json
import shutil
from pathlib import Path

import pytest

from muvec import gates, histogram, project, report
from muvec.project import KitError

CASES = Path(__file__).parent / "cases" / "histogram"
DRAFTS = Path(__file__).parent / "cases" / "report"
DECISION = {
    "corner": "tt", "kit_limit_pct": 10.0,
    "limit_reason": "extraction-versus-plain spread measured at 4.1% (median over 2 states), not above 10%, "
                    "so the 10% figure applies",
    "cells": {
        "inv_1": {"cell": "inv_1", "kit_median_pct": 39.37, "spread_pct": 4.1, "worst_ratio": 1.2e-05,
                  "worst_error_W": 1.2e-17, "worst_limit_W": 1e-12, "failed": [], "misses": ["kit median error 39.4% over the 10% figure"],
                  "merged": False},
        "dlrtp_1": {"cell": "dlrtp_1", "refused": "has a latch group, which muvec does not carry",
                    "misses": ["refused by the kit step: has a latch group, which muvec does not carry"],
                    "merged": False},
    },
}
TABLE = ("when,extracted_W,plain_W,kit_W,error_pct,spread_pct\n"
         "!A,2.04916e-13,2.21712e-13,1.95834e-13,4.63752,-7.57563\n"
         "A,2.70773e-12,2.72463e-12,1.04575e-11,-74.1076,-0.620187\n")


CAPACITANCE = {
    "cell": "inv_1", "corner": "tt",
    "pins": {"A": {"rise_capacitance": 2.4218e-15, "fall_capacitance": 2.4211e-15, "capacitance": 2.42145e-15,
                   "least": {"rise": {"value": 2.4218e-15, "when": ""}, "fall": {"value": 2.4211e-15, "when": ""}},
                   "greatest": {"rise": {"value": 2.4218e-15, "when": ""},
                                "fall": {"value": 2.4211e-15, "when": ""}}}},
}
CHECK = ("pin,side_state,edge,transient_f,ac_f,error,limit,result\n"
         "A,none,rise,2.4218e-15,2.4231e-15,-0.000536,0.05,pass\n"
         "A,none,fall,2.4211e-15,2.4231e-15,-0.000825,0.05,pass\n")


DIRECT = ("when,liberty_W,direct_W,error_W,error_pct,limit_W,result\n"
          "!A,2.048870e-13,2.048992e-13,-1.218358e-17,-5.946135e-03,1.000000e-12,pass\n"
          "A,2.707750e-12,2.707751e-12,-1.061231e-18,-3.919235e-05,1.000000e-12,pass\n")


def write_capacitance(build, measured=CAPACITANCE, check=CHECK):
    measure = build / "build" / "measure" / "tt"
    measure.mkdir(parents=True, exist_ok=True)
    (measure / "inv_1.capacitance.json").write_text(json.dumps(measured))
    (build / "build" / "check" / "tt" / "inv_1.capacitance.csv").write_text(check)


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "BUILD", tmp_path / "build")
    monkeypatch.setattr(project, "ROOT", tmp_path)
    folder = tmp_path / "build" / "check" / "tt"
    folder.mkdir(parents=True)
    (folder / "library.json").write_text(json.dumps(DECISION))
    (folder / "inv_1.kit.csv").write_text(TABLE)
    (folder / "inv_1.direct.csv").write_text(DIRECT)
    write_capacitance(tmp_path)
    histogram.run("tt", ["inv_1", "dlrtp_1"], {"dlrtp_1": DECISION["cells"]["dlrtp_1"]["refused"]},
                  "commit 0000000")
    monkeypatch.setattr(project, "commit", lambda: "commit 0000000")
    return tmp_path


def made():
    """The report made in the build and copied to reports/, as make and make report do."""
    return report.main("report", ["--corner", "tt"]) == 0 and report.main("report", ["--corner", "tt", "--publish"]) == 0


def committed(build):
    return build / "reports" / "tt" / "kit.md"


@pytest.mark.parametrize("value, text", [(7.77016, "7.770"), (55.7003, "55.70"), (10827.3, "10827"),
                                         (0.0489, "0.04890"), (2708.1, "2708"), (999.95, "1000")])
def test_figure(value, text):
    assert report.figure(value) == text


def test_written_report(build):
    assert report.main("report", ["--corner", "tt"]) == 0
    text = (build / "build" / "report" / "tt" / "kit.md").read_text()
    assert not committed(build).exists()
    assert text.startswith("# Leakage against the shipped tt table\n\n" + report.GENERATED + "commit 0000000.\n\n")
    assert "| dlrtp_1 | | | | left out: refused by the kit step: has a latch group" in text
    assert report.main("report", ["--corner", "tt", "--publish"]) == 0
    assert committed(build).read_text() == text

    # 2.70773e-12 W is 2708 fW, and -74.1076% is -74.1%
    assert "| A | 2708 | 2725 | 10458 | -74.1% | -0.6% |" in text
    assert "| !A | 204.9 | 221.7 | 195.8 | +4.6% | -7.6% |" in text
    assert report.main("report", ["--corner", "tt", "--check"]) == 0


@pytest.mark.parametrize("old, new", [("| A | 2708 |", "| A | 5416 |"), ("-74.1%", "+74.1%"),
                                      ("| A | 2708 |", "| !A | 2708 |"), ("39.4%", "19.7%")])
def test_report_that_drifted_fails(build, old, new):
    assert made()
    path = build / "reports" / "tt" / "kit.md"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    assert report.main("report", ["--corner", "tt", "--check"]) == 1


@pytest.mark.parametrize("committed, fresh, drifted", [
    ("| A | 1000.0 |", "| A | 1004.9 |", False),
    ("| A | 1000.0 |", "| A | 1005.1 |", True),
    ("| A | 1005.1 |", "| A | 1000.0 |", True),
    ("| A | 0.040 |", "| A | 0.049 |", False),
    ("| A | 0.040 |", "| A | 0.051 |", True),
    ("| A | 0.051 |", "| A | 0.040 |", True),
    ("| A | -0.42% |", "| A | -0.41% |", False),
    ("| A | -0.41% |", "| A | -0.42% |", False),
    ("| A | -0.43% |", "| A | -0.41% |", True),
    ("| A | -0.41% |", "| A | -0.43% |", True),
    ("| A | 1.0 |", "| B | 1.0 |", True),
    ("| A | 1.0 |\n", "| A | 1.0 |\n| B | 1.0 |\n", True),
])
def test_drift_limits(committed, fresh, drifted):
    assert bool(report.drift(committed, fresh)) is drifted


def test_missing_report_fails(build):
    with pytest.raises(KitError, match="is missing; run make report"):
        report.main("report", ["--corner", "tt", "--check"])


def test_report_without_generator_line_fails(build):
    assert made()
    path = build / "reports" / "tt" / "kit.md"
    lines = path.read_text().split("\n")
    assert lines[2].startswith(report.GENERATED)
    path.write_text("\n".join(lines[:2] + lines[3:]))
    with pytest.raises(KitError, match="does not hold the line of its generator under its title"):
        report.main("report", ["--corner", "tt", "--check"])


def test_publish_without_a_built_report_fails(build):
    with pytest.raises(KitError, match="build/report/tt/kit.md is missing; run make"):
        report.main("report", ["--corner", "tt", "--publish"])


def test_report_defines_its_terms_and_limits(build):
    assert made()
    text = committed(build).read_text()
    assert ("The written library, `build/lib/tt/muvec.lib`, holds no cell and is header-only, because every one "
            "of the 2 listed cells misses a gate below.") in text
    assert "The plain view is the library's SPICE subcircuit, which has no diffusion areas" in text
    assert "must agree with it within 5% or 1 pW, whichever is larger" in text
    assert "| inv_1 | 39.4% | 4.1% | 0.012 fW against a limit of 1 pW | left out: kit median error 39.4%" in text


def test_report_names_the_merged_cells(build):
    decision = copy.deepcopy(DECISION)
    decision["cells"]["inv_1"].update(merged=True, misses=[])
    (build / "build" / "check" / "tt" / "library.json").write_text(json.dumps(decision))
    assert made()
    assert "The written library, `build/lib/tt/muvec.lib`, holds 1 of the 2 listed cells: inv_1." in \
        committed(build).read_text()


@pytest.mark.parametrize("table", [None, "", "when,extracted_W\nA,1e-12\n",
                                   TABLE.replace("2.70773e-12", "many"),
                                   (DRAFTS / "garbled_error_without_value.kit.csv").read_text()])
def test_garbled_state_table_fails(build, table):
    path = build / "build" / "check" / "tt" / "inv_1.kit.csv"
    if table is None:
        path.unlink()
    else:
        path.write_text(table)
    with pytest.raises(KitError):
        report.main("report", ["--corner", "tt"])


# histogram section

def test_histogram_section(build):
    assert made()
    text = committed(build).read_text()
    assert "![Per-state error against the shipped tt table](kit_errors.png)" in text
    assert (build / "reports" / "tt" / "kit_errors.png").read_bytes() == histogram.figure_file("tt").read_bytes()
    assert "no kit comparison: dlrtp_1 (refused by the kit step: has a latch group" in text

    # errors 4.63752 and 74.1076 fall in the first and the last of five bins
    assert ("| errors above | up to | states |\n|---|---|---|\n| 2% | 5% | 1 |\n| 5% | 10% | 0 |\n"
            "| 10% | 20% | 0 |\n| 20% | 50% | 0 |\n| 50% | 100% | 1 |\n") in text
    assert "| inv_1 | 2 | 39.4% | 74.1% | 4.1% | 7.6% |" in text
    assert "dotted line" not in text


@pytest.mark.parametrize("old, new", [("| 50% | 100% | 1 |", "| 50% | 100% | 2 |"),
                                      ("| 5% | 10% | 0 |", "| 5% | 10% | 1 |"),
                                      ("| 2% | 5% | 1 |\n", "")])
def test_changed_bin_count_fails(build, old, new):
    assert made()
    path = committed(build)
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    assert report.main("report", ["--corner", "tt", "--check"]) == 1


def test_bin_counts_are_exact():
    # 301 against 300 is inside the drift limits, so the counts need their own check
    before = f"{report.BIN_HEADER}\n|---|---|---|\n| 50% | 100% | 300 |\n"
    after = before.replace("300", "301")
    assert report.drift(before, after) == []
    assert report.count_problems(before, after) == ["histogram bin '| 50% | 100% | 300 |' is now '| 50% | 100% | 301 |'"]
    assert report.count_problems(before, before) == []
    assert report.count_problems("no table\n", before) == ["the committed report has no histogram bin table"]


def test_committed_figure_missing_or_different_fails(build):
    assert made()
    figure = build / "reports" / "tt" / "kit_errors.png"
    figure.unlink()
    assert report.main("report", ["--corner", "tt", "--check"]) == 1

    # a figure of other counts
    (build / "build" / "check" / "tt" / "inv_1.kit.csv").write_text(TABLE.replace("4.63752", "14.6375"))
    histogram.run("tt", ["inv_1", "dlrtp_1"], {"dlrtp_1": "has a latch group"}, "commit 0000000")
    shutil.copyfile(histogram.figure_file("tt"), figure)
    (build / "build" / "check" / "tt" / "inv_1.kit.csv").write_text(TABLE)
    histogram.run("tt", ["inv_1", "dlrtp_1"], {"dlrtp_1": "has a latch group"}, "commit 0000000")
    assert report.main("report", ["--corner", "tt", "--check"]) == 1

    figure.write_bytes(b"not a picture")
    assert report.main("report", ["--corner", "tt", "--check"]) == 1


def test_missing_histogram_fails(build):
    histogram.figure_file("tt").unlink()
    with pytest.raises(KitError, match="run make histogram"):
        report.main("report", ["--corner", "tt"])
    histogram.summary_file("tt").unlink()
    with pytest.raises(KitError, match="missing"):
        report.main("report", ["--corner", "tt"])


def test_stale_histogram_fails(build):
    decision = copy.deepcopy(DECISION)
    decision["cells"]["buf_1"] = dict(decision["cells"]["inv_1"], cell="buf_1")
    (build / "build" / "check" / "tt" / "library.json").write_text(json.dumps(decision))
    with pytest.raises(KitError, match="while the library step compared inv_1 buf_1"):
        report.main("report", ["--corner", "tt"])


def test_class_figure_and_spread_in_report(build):
    folder = build / "build" / "check" / "tt"
    shutil.copyfile(CASES / "wide.kit.csv", folder / "wide.kit.csv")
    summary = histogram.run("tt", ["wide"], {}, "commit 0000000")
    limit, reason = gates.class_limit([50.0, 60.0, 70.0, 55.0])
    decision = {"corner": "tt", "kit_limit_pct": limit, "limit_reason": reason, "cells": {
        "wide": {"cell": "wide", "kit_median_pct": 20.0, "spread_pct": 57.5, "worst_ratio": 0.1,
                 "worst_error_W": 1e-16, "worst_limit_W": 1e-12, "failed": [], "misses": [], "merged": True}}}
    (folder / "library.json").write_text(json.dumps(decision))
    (build / "build" / "measure" / "tt" / "wide.capacitance.json").write_text(json.dumps({**CAPACITANCE, "cell": "wide"}))
    (folder / "wide.capacitance.csv").write_text(CHECK)
    (folder / "wide.direct.csv").write_text(DIRECT)
    assert summary["kit_limit_pct"] == limit == 20.0

    assert made()
    text = committed(build).read_text()
    assert ("The kit median limit is 20%. The extraction-versus-plain spread measured at 57.5% (median over 4 states), "
            "above 10%, so the leakage class takes the 20% figure.") in text
    assert "the dotted line is the 20% class figure, which applies here" in text
    assert "| wide | 4 | 20.0% | 35.0% | 57.5% | 70.0% |" in text
    assert "Every listed cell has a kit comparison" in text
    assert report.main("report", ["--corner", "tt", "--check"]) == 0


# No shipped value

def draft(build, tables, records):
    """A build whose cells take the case tables and library records given, with the histogram drawn again."""
    folder = build / "build" / "check" / "tt"
    decision = copy.deepcopy(DECISION)
    del decision["cells"]["dlrtp_1"]
    for cell, case in tables.items():
        shutil.copyfile(DRAFTS / case, folder / f"{cell}.kit.csv")
        decision["cells"][cell] = dict(decision["cells"]["inv_1"], cell=cell, **records.get(cell, {}))
        measured = build / "build" / "measure" / "tt" / f"{cell}.capacitance.json"
        measured.write_text(json.dumps({**CAPACITANCE, "cell": cell}))
        (folder / f"{cell}.capacitance.csv").write_text(CHECK)
        (folder / f"{cell}.direct.csv").write_text(DIRECT)
    (folder / "library.json").write_text(json.dumps(decision))
    histogram.run("tt", list(decision["cells"]), {}, "commit 0000000")
    assert made()
    assert report.main("report", ["--corner", "tt", "--check"]) == 0
    return committed(build).read_text()


def test_state_without_value(build):
    passed = {"kit_median_pct": 4.63752, "merged": True, "misses": []}
    text = draft(build, {"inv_1": "some_value.kit.csv"}, {"inv_1": passed})
    assert "| A | 2708 | 2725 | no shipped value |  | -0.6% |" in text
    assert "| !A | 204.9 | 221.7 | 195.8 | +4.6% | -7.6% |" in text
    assert "| inv_1 | 4.6% | 4.1% | 0.012 fW against a limit of 1 pW | merged |" in text
    assert "held to the direct run alone" not in text
    assert "1 states of 1 cells, in 1-2-5 bins" in text
    assert "It leaves out 1 state with no shipped value. The dashed line" in text
    assert "| inv_1 | 1 | 4.6% | 4.6% | 4.1% | 7.6% |" in text


@pytest.mark.parametrize("merged", [True, False])
def test_cell_without_value(build, merged):
    misses = [] if merged else ["direct run misses in A"]
    record = {"kit_median_pct": None, "no_shipped_value": True, "merged": merged, "misses": misses}
    text = draft(build, {"inv_1": "no_value.kit.csv"}, {"inv_1": record})
    verdict = "merged" if merged else "left out: direct run misses in A"
    assert (f"| inv_1 | no shipped value | 4.1% | 0.012 fW against a limit of 1 pW | {verdict}; held to the direct "
            "run alone, as no state has a shipped value |") in text
    assert ("`kit_errors.png` has no bar, because no state of the 1 compared cell has a value in the shipped tt "
            "table. The dashed line is the 10% limit.") in text
    assert f"{report.BIN_HEADER}\n|---|---|---|\n\n" in text
    assert "| inv_1 | 0 | no shipped value | no shipped value | 4.1% | 7.6% |" in text
    assert "| !A | 204.9 | 221.7 | no shipped value |  | -7.6% |" in text
    assert "| A | 2708 | 2725 | no shipped value |  | -0.6% |" in text


def test_cells_with_and_without_values(build):
    record = {"kit_median_pct": None, "no_shipped_value": True, "merged": True, "misses": []}
    passed = {"kit_median_pct": 4.63752, "merged": True, "misses": []}
    text = draft(build, {"buf_1": "no_value.kit.csv", "nand2_1": "some_value.kit.csv"},
                 {"buf_1": record, "nand2_1": passed})
    assert "| inv_1 | 39.4% | 4.1% | 0.012 fW against a limit of 1 pW | left out: kit median error 39.4%" in text
    assert "| buf_1 | no shipped value | 4.1% |" in text and "| nand2_1 | 4.6% | 4.1% |" in text
    assert "holds 2 of the 3 listed cells: buf_1, nand2_1." in text
    assert ("3 states of 2 cells, in 1-2-5 bins. A bin holds the errors above its lower edge and up to and including "
            "its upper edge. It leaves out 3 states with no shipped value, among them every state of buf_1.") in text
    assert "| 2% | 5% | 2 |\n| 5% | 10% | 0 |\n| 10% | 20% | 0 |\n| 20% | 50% | 0 |\n| 50% | 100% | 1 |\n" in text
    assert "| buf_1 | 0 | no shipped value | no shipped value |" in text
    assert text.count("no shipped value |  |") == 3


# Pin capacitance

def test_capacitance_row(build):
    assert report.capacitance_rows("tt", "inv_1") == [
        "| inv_1 | A | 2.422 | 2.421 | 2.421 | 2.421 (fall, none) | 2.422 (rise, none) | 2.423 at none, -0.08% |"]


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_extremes_in_both_orders(build, order):
    measured = copy.deepcopy(CAPACITANCE)
    low, high = {"value": 1.5e-15, "when": "B"}, {"value": 3.5e-15, "when": "!B"}
    edges = ("rise", "fall")[::order]
    measured["pins"]["A"]["least"] = {edges[0]: low, edges[1]: {"value": 2.0e-15, "when": "!B"}}
    measured["pins"]["A"]["greatest"] = {edges[0]: {"value": 3.0e-15, "when": "B"}, edges[1]: high}
    write_capacitance(build, measured)
    row = report.capacitance_rows("tt", "inv_1")[0]
    assert f"| 1.500 ({edges[0]}, B) | 3.500 ({edges[1]}, !B) |" in row


def test_capacitance_worse_error_in_both_orders(build):
    lines = CHECK.splitlines()
    for rows in (lines[1:], lines[:0:-1]):
        write_capacitance(build, check="\n".join([lines[0]] + rows) + "\n")
        assert report.capacitance_rows("tt", "inv_1")[0].endswith("2.423 at none, -0.08% |")


@pytest.mark.parametrize("check, message", [
    (None, "inv_1.capacitance.csv is missing"),
    (CHECK.replace("pass\n", "miss\n", 1), "pin A has no passing rise and fall rows"),
    (CHECK.splitlines()[0] + "\n" + CHECK.splitlines()[1] + "\n", "pin A has no passing rise and fall rows"),
    (CHECK.replace("-0.000536", "garbled"), "unreadable capacitance figures"),
])
def test_capacitance_check_missing_or_garbled_fails(build, check, message):
    write_capacitance(build)
    path = build / "build" / "check" / "tt" / "inv_1.capacitance.csv"
    if check is None:
        path.unlink()
    else:
        path.write_text(check)
    with pytest.raises(KitError, match=message):
        report.capacitance_rows("tt", "inv_1")


def test_capacitance_measurement_missing_fails(build):
    (build / "build" / "measure" / "tt" / "inv_1.capacitance.json").unlink()
    with pytest.raises(KitError, match="missing"):
        report.capacitance_rows("tt", "inv_1")


def test_capacitance_of_another_cell_fails(build):
    write_capacitance(build, {**CAPACITANCE, "cell": "nand2_1"})
    with pytest.raises(KitError, match="is for nand2_1 at tt"):
        report.capacitance_rows("tt", "inv_1")


def imported(module):
    """Every muvec module that a module imports, at its top or inside a function."""
    tree = ast.parse(Path(module.__file__).read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            names |= {node.module} if node.module else {alias.name for alias in node.names}
    return names


def test_histogram_and_report_do_not_import_each_other():
    assert "histogram" in imported(report)
    assert "report" not in imported(histogram)


# Direct run

def test_direct_section(build):
    assert made()
    text = committed(build).read_text()
    assert "| inv_1 | 2 | !A | 204.9 fW | 204.9 fW | -0.01218 fW | 1000 fW | pass |" in text


@pytest.mark.parametrize("order", [1, -1])
def test_direct_worst_in_both_orders(build, order):
    header, *rows = DIRECT.splitlines()
    rows = rows[::order]
    (build / "build" / "check" / "tt" / "inv_1.direct.csv").write_text("\n".join([header] + rows) + "\n")
    assert "| inv_1 | 2 | !A |" in report.body("tt")


@pytest.mark.parametrize("text, message", [
    (None, "inv_1.direct.csv is missing"),
    ("when,liberty_W,direct_W,error_W,error_pct,limit_W,result\n!A,x,1,1,1,1e-12,pass\n", "unreadable row"),
    ("when,liberty_W,direct_W,error_W,error_pct,limit_W,result\n!A,1,1,1,1,0,pass\n", "unreadable row"),
])
def test_direct_missing_or_garbled_fails(build, text, message):
    path = build / "build" / "check" / "tt" / "inv_1.direct.csv"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(KitError, match=message):
        report.body("tt")


def test_direct_failure_is_reported(build):
    (build / "build" / "check" / "tt" / "inv_1.direct.csv").write_text(DIRECT.replace("1.000000e-12,pass", "1.000000e-12,fail", 1))
    assert "| 1000 fW | fail |" in report.body("tt")


# Corner with no shipped table

def test_corner_without_table(build, monkeypatch):
    corner = "ss_125C_1v60"
    tt = build / "build" / "check" / "tt"
    folder = build / "build" / "check" / corner
    folder.mkdir(parents=True)
    decision = copy.deepcopy(DECISION)
    decision["corner"] = corner
    decision["cells"]["inv_1"].update(kit_median_pct=None, misses=[], merged=True)
    (folder / "library.json").write_text(json.dumps(decision))
    shutil.copyfile(DRAFTS / "no_value.kit.csv", folder / "inv_1.kit.csv")
    shutil.copyfile(tt / "inv_1.direct.csv", folder / "inv_1.direct.csv")
    measure = build / "build" / "measure" / corner
    measure.mkdir(parents=True)
    (measure / "inv_1.capacitance.json").write_text(json.dumps({**CAPACITANCE, "corner": corner}))
    assert report.main("report", ["--corner", corner]) == 0
    assert report.main("report", ["--corner", corner, "--publish"]) == 0
    assert report.main("report", ["--corner", corner, "--check"]) == 0
    text = (build / "reports" / corner / "kit.md").read_text()
    assert text.startswith(f"# Leakage at {corner}\n")
    assert f"The kit ships no table at {corner}" in text
    assert "## Error histogram" not in text and "ac check" not in text
    assert "The kit median limit" not in text and "held to the direct run alone" not in text
    assert "| inv_1 | 2 | !A |" in text
    assert "| A | 2708 | 2725 | no shipped value |" in text
    assert not (build / "reports" / corner / "kit_errors.png").exists()
