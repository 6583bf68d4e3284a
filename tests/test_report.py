import json

import pytest

from muvec import project, report
from muvec.project import KitError

DECISION = {
    "corner": "tt", "kit_limit_pct": 20.0,
    "limit_reason": "extraction-versus-plain spread measured at 77.6% (median over 18 states), above 10%, "
                    "so the leakage class takes the 20% figure",
    "cells": {
        "inv_1": {"cell": "inv_1", "kit_median_pct": 39.37, "spread_pct": 4.1, "worst_ratio": 1.2e-05,
                  "worst_error_W": 1.2e-17, "failed": [], "misses": ["kit median error 39.4% over the 20% figure"],
                  "merged": False},
        "dlrtp_1": {"cell": "dlrtp_1", "refused": "has a latch group, which muvec does not carry",
                    "misses": ["refused by the kit step: has a latch group, which muvec does not carry"],
                    "merged": False},
    },
}
TABLE = ("when,extracted_W,plain_W,kit_W,error_pct,spread_pct\n"
         "!A,2.04916e-13,2.21712e-13,1.95834e-13,4.63752,-7.57563\n"
         "A,2.70773e-12,2.72463e-12,1.04575e-11,-74.1076,-0.620187\n")


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "BUILD", tmp_path / "build")
    monkeypatch.setattr(project, "ROOT", tmp_path)
    folder = tmp_path / "build" / "check" / "tt"
    folder.mkdir(parents=True)
    (folder / "library.json").write_text(json.dumps(DECISION))
    (folder / "inv_1.kit.csv").write_text(TABLE)
    monkeypatch.setattr(report, "commit", lambda: "commit 0000000")
    return tmp_path


@pytest.mark.parametrize("value, text", [(7.77016, "7.770"), (55.7003, "55.70"), (10827.3, "10827"),
                                         (0.0489, "0.04890"), (2708.1, "2708"), (999.95, "1000")])
def test_figure(value, text):
    assert report.figure(value) == text


def test_written_report(build):
    assert report.main("report", ["--corner", "tt"]) == 0
    text = (build / "reports" / "tt" / "kit.md").read_text()
    assert text.startswith(report.GENERATED + "commit 0000000.\n# Leakage against the shipped tt table")
    assert "| dlrtp_1 | | | | left out: refused by the kit step: has a latch group" in text

    # 2.70773e-12 W is 2708 fW, and -74.1076% is -74.1%
    assert "| A | 2708 | 2725 | 10458 | -74.1% | -0.6% |" in text
    assert "| !A | 204.9 | 221.7 | 195.8 | +4.6% | -7.6% |" in text
    assert report.main("report", ["--corner", "tt", "--check"]) == 0


@pytest.mark.parametrize("old, new", [("| A | 2708 |", "| A | 5416 |"), ("-74.1%", "+74.1%"),
                                      ("| A | 2708 |", "| !A | 2708 |"), ("39.4%", "19.7%")])
def test_report_that_drifted_fails(build, old, new):
    assert report.main("report", ["--corner", "tt"]) == 0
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
    ("| A | 1.0 |", "| B | 1.0 |", True),
    ("| A | 1.0 |\n", "| A | 1.0 |\n| B | 1.0 |\n", True),
])
def test_drift_limits(committed, fresh, drifted):
    assert bool(report.drift(committed, fresh)) is drifted


def test_missing_report_fails(build):
    with pytest.raises(KitError, match="is missing; run make report"):
        report.main("report", ["--corner", "tt", "--check"])


def test_report_without_generator_line_fails(build):
    assert report.main("report", ["--corner", "tt"]) == 0
    path = build / "reports" / "tt" / "kit.md"
    path.write_text(path.read_text().split("\n", 1)[1])
    with pytest.raises(KitError, match="does not begin with the line of its generator"):
        report.main("report", ["--corner", "tt", "--check"])


@pytest.mark.parametrize("table", [None, "", "when,extracted_W\nA,1e-12\n",
                                   TABLE.replace("2.70773e-12", "many")])
def test_garbled_state_table_fails(build, table):
    path = build / "build" / "check" / "tt" / "inv_1.kit.csv"
    if table is None:
        path.unlink()
    else:
        path.write_text(table)
    with pytest.raises(KitError):
        report.main("report", ["--corner", "tt"])
