import csv
import json
import shutil
import struct
from pathlib import Path

import pytest

from muvec import histogram, project
from muvec.project import KitError

CASES = Path(__file__).parent / "cases" / "histogram"
GARBLED = sorted(path.name for path in CASES.glob("garbled_*.kit.csv"))


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "BUILD", tmp_path / "build")
    path = tmp_path / "build" / "check" / "tt"
    path.mkdir(parents=True)
    return path


def place(folder, **cells):
    """Copy case tables into the build as CELL.kit.csv."""
    for cell, case in cells.items():
        shutil.copyfile(CASES / case, folder / f"{cell}.kit.csv")


def text_chunks(path):
    data = path.read_bytes()
    chunks = {}
    position = 8
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        if kind == b"tEXt":
            key, _, value = data[position + 8:position + 8 + length].partition(b"\0")
            chunks[key.decode()] = value.decode()
        chunks.setdefault(kind.decode(), None)
        position += 12 + length
    return chunks


# bins

@pytest.mark.parametrize("value, edge", [(3.0, 5.0), (5.0, 5.0), (5.000001, 10.0), (10.0, 10.0), (10.5, 20.0),
                                         (0.2, 0.2), (0.21, 0.5), (999.0, 1000.0), (1000.0, 1000.0)])
def test_step_up(value, edge):
    assert histogram.step_up(value) == edge


def test_small_case_bins_by_hand():
    # 5 and 10 lie exactly on edges and count below them, 10.5 is just past the 10% line
    edges, counts = histogram.bins([3.0, 5.0, 10.0, 10.5, 48.0, 700.0])
    assert edges == [2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0]
    assert counts == [2, 1, 1, 1, 0, 0, 0, 1]


@pytest.mark.parametrize("errors", [[10.0, 3.0], [3.0, 10.0]])
def test_bins_in_both_orders(errors):
    assert histogram.bins(errors) == ([2.0, 5.0, 10.0], [1, 1])


def test_just_past_the_line():
    edges, counts = histogram.bins([10.0, 10.001])
    assert edges == [5.0, 10.0, 20.0]
    assert counts == [1, 1]


def test_zero_error_counts_in_the_first_bin():
    assert histogram.bins([0.0, 0.3, 4.0]) == ([0.2, 0.5, 1.0, 2.0, 5.0], [2, 0, 0, 1])


@pytest.mark.parametrize("errors", [[], [-1.0, 2.0], [float("nan")], [float("inf")]])
def test_bad_errors_fail(errors):
    with pytest.raises(KitError):
        histogram.bins(errors)


# per-cell figures

def rows(errors, spreads):
    return [{"error_pct": error, "spread_pct": spread} for error, spread in zip(errors, spreads)]


@pytest.mark.parametrize("order", [1, -1])
def test_cell_figures_in_both_orders(order):
    # even count: the median is the mean of the middle two, 5 and 10
    figures = histogram.cell_figures("cell", rows([3.0, -5.0, 10.0, -10.5][::order], [1.0, -2.0, 3.0, 4.0][::order]))
    assert figures["median_error_pct"] == pytest.approx(7.5)
    assert figures["worst_error_pct"] == pytest.approx(10.5)
    assert figures["median_spread_pct"] == pytest.approx(2.5)
    assert figures["worst_spread_pct"] == pytest.approx(4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_odd_median_and_worst_in_both_orders(order):
    figures = histogram.cell_figures("cell", rows([-700.0, 48.0, 1.0][::order], [30.0, -40.0, None][::order]))
    assert figures["median_error_pct"] == pytest.approx(48.0)
    assert figures["worst_error_pct"] == pytest.approx(700.0)
    assert figures["median_spread_pct"] == pytest.approx(35.0)
    assert figures["worst_spread_pct"] == pytest.approx(40.0)
    assert figures["spread_states"] == 2


def test_cell_without_shipped_value_has_no_error_figures():
    figures = histogram.cell_figures("cell", rows([None, None], [1.0, -3.0]))
    assert figures["compared"] == 0 and figures["states"] == 2
    assert figures["median_error_pct"] is None and figures["worst_error_pct"] is None
    assert figures["median_spread_pct"] == pytest.approx(2.0)
    assert figures["worst_spread_pct"] == pytest.approx(3.0)


# tables

def test_read_table():
    table = histogram.read_table(CASES / "small.kit.csv")
    assert [row["error_pct"] for row, _ in table] == [3.0, -5.0, 10.0, 10.5]
    assert table[3][1]["extracted_W"] == "8.84e-12"


def test_missing_table_fails(folder):
    place(folder, small="small.kit.csv")
    with pytest.raises(KitError, match="missing"):
        histogram.run("tt", ["small", "large"], {}, "commit 0000000")
    assert not histogram.summary_file("tt").exists()


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table_fails(folder, case):
    place(folder, small=case, large="large.kit.csv")
    with pytest.raises(KitError):
        histogram.run("tt", ["small", "large"], {}, "commit 0000000")
    assert not histogram.summary_file("tt").exists()


def test_empty_table_fails(folder):
    (folder / "small.kit.csv").write_text("")
    with pytest.raises(KitError, match="empty"):
        histogram.run("tt", ["small"], {}, "commit 0000000")


def test_no_cell_with_a_comparison_fails(folder):
    with pytest.raises(KitError, match="no listed cell"):
        histogram.run("tt", ["latch"], {"latch": "has a latch group"}, "commit 0000000")


# the step

def test_step(folder):
    place(folder, small="small.kit.csv", large="large.kit.csv", stuck="unsolved.kit.csv")
    summary = histogram.run("tt", ["small", "latch", "large", "stuck"], {"latch": "has a latch group"},
                            "commit 0000000")
    assert summary["edges_pct"] == [2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0]
    assert summary["counts"] == [2, 1, 1, 1, 0, 0, 0, 1]
    assert summary["states"] == 6
    assert list(summary["cells"]) == ["small", "large"]
    assert summary["without"] == {"latch": "refused by the kit step: has a latch group", "stuck": "unsolved: A"}
    assert summary["cells"]["large"]["median_error_pct"] == pytest.approx(374.0)

    # pooled spreads 1 2 3 4 30 40, median 3.5
    assert summary["kit_limit_pct"] == 10.0
    assert "3.5%" in summary["limit_reason"]
    assert json.loads(histogram.summary_file("tt").read_text()) == summary

    with open(histogram.table_file("tt"), newline="") as handle:
        table = list(csv.reader(handle))
    assert table[0] == ["cell"] + list(histogram.COLUMNS)
    assert [line[:2] for line in table[1:]] == [["small", "!A&!B"], ["small", "!A&B"], ["small", "A&!B"],
                                                ["small", "A&B"], ["large", "!A"], ["large", "A"]]
    assert table[6][1:] == (CASES / "large.kit.csv").read_text().splitlines()[2].split(",")


def test_class_figure_from_spread(folder):
    # pooled spreads 30 40 50 55 60 70, median 52.5
    place(folder, wide="wide.kit.csv", large="large.kit.csv")
    summary = histogram.run("tt", ["wide", "large"], {}, "commit 0000000")
    assert summary["kit_limit_pct"] == 20.0
    assert "52.5%" in summary["limit_reason"]


def test_figure_metadata_and_reproducible(folder):
    place(folder, small="small.kit.csv", large="large.kit.csv")
    histogram.run("tt", ["small", "large"], {}, "commit 0000000")
    figure = histogram.figure_file("tt")
    first = figure.read_bytes()
    chunks = text_chunks(figure)
    assert "python -m muvec histogram --corner tt" in chunks["Description"]
    assert "commit 0000000" in chunks["Description"]
    assert "Software" not in chunks and "tIME" not in chunks
    histogram.run("tt", ["small", "large"], {}, "commit 0000000")
    assert figure.read_bytes() == first


def test_bins_hold_every_error(monkeypatch):
    # edges that stop short of the greatest error must fail, not drop it
    monkeypatch.setattr(histogram, "ladder", lambda lower, upper: [lower * 2])
    with pytest.raises(project.KitError, match="the bins hold 1 of 2 errors"):
        histogram.bins([1.5, 300.0])


# no shipped value

def spy(monkeypatch):
    """The arguments of every draw, which still writes the figure."""
    calls = []
    draw = histogram.draw

    def recorded(path, edges, counts, limit, reason, corner, caption):
        calls.append({"edges": edges, "counts": counts, "caption": caption})
        draw(path, edges, counts, limit, reason, corner, caption)
    monkeypatch.setattr(histogram, "draw", recorded)
    return calls


def test_states_without_value_are_left_out(folder, monkeypatch):
    # errors 3 and 10 of some_value, 48 and 700 of large
    calls = spy(monkeypatch)
    place(folder, small="some_value.kit.csv", large="large.kit.csv")
    summary = histogram.run("tt", ["small", "large"], {}, "commit 0000000")
    assert summary["states"] == 4
    assert summary["edges_pct"] == [2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0]
    assert summary["counts"] == [1, 1, 0, 1, 0, 0, 0, 1]
    assert summary["cells"]["small"]["compared"] == 2 and summary["cells"]["small"]["states"] == 4
    assert summary["cells"]["small"]["median_error_pct"] == pytest.approx(6.5)
    assert calls[0]["caption"].endswith("4 states of 2 cells")
    with open(histogram.table_file("tt"), newline="") as handle:
        table = list(csv.reader(handle))
    assert ["small", "A&B", "8.84e-12", "8.5e-12", "", "", "4"] in table


def test_cell_without_value_is_not_counted(folder, monkeypatch):
    calls = spy(monkeypatch)
    place(folder, draft="no_value.kit.csv", small="small.kit.csv")
    summary = histogram.run("tt", ["draft", "small"], {}, "commit 0000000")
    assert summary["states"] == 4 and summary["counts"] == [2, 1, 1]
    assert list(summary["cells"]) == ["draft", "small"] and summary["without"] == {}
    assert summary["cells"]["draft"]["median_error_pct"] is None
    assert calls[0]["caption"].endswith("4 states of 1 cells")


def test_library_without_any_value_draws_an_empty_figure(folder, monkeypatch):
    calls = spy(monkeypatch)
    place(folder, first="no_value.kit.csv", second="no_value.kit.csv")
    summary = histogram.run("tt", ["first", "second"], {}, "commit 0000000")
    assert summary["states"] == 0 and summary["edges_pct"] == [] and summary["counts"] == []
    assert [figures["median_error_pct"] for figures in summary["cells"].values()] == [None, None]

    # the spreads still set the class figure: 0.620187 0.620187 7.57563 7.57563, median 4.1
    assert summary["kit_limit_pct"] == 10.0 and "4.1%" in summary["limit_reason"]
    assert json.loads(histogram.summary_file("tt").read_text()) == summary
    assert calls[0]["counts"] == [] and "no state of the 2 cells has a shipped value" in calls[0]["caption"]

    with open(histogram.table_file("tt"), newline="") as handle:
        table = list(csv.reader(handle))
    assert [line[:2] for line in table[1:]] == [["first", "!A"], ["first", "A"], ["second", "!A"], ["second", "A"]]

    figure = histogram.figure_file("tt")
    first = figure.read_bytes()
    assert first.startswith(b"\x89PNG") and "commit 0000000" in text_chunks(figure)["Description"]
    histogram.run("tt", ["first", "second"], {}, "commit 0000000")
    assert figure.read_bytes() == first


def test_empty_figure_differs_from_a_drawn_one(folder):
    from matplotlib.image import imread
    place(folder, first="no_value.kit.csv")
    histogram.run("tt", ["first"], {}, "commit 0000000")
    empty = imread(histogram.figure_file("tt"))
    place(folder, first="small.kit.csv")
    histogram.run("tt", ["first"], {}, "commit 0000000")
    assert empty.shape == imread(histogram.figure_file("tt")).shape
    assert not (empty == imread(histogram.figure_file("tt"))).all()
