import pytest

from muvec import compare
from muvec.project import KitError

KIT_CELL = {
    "inputs": ["A", "B"],
    "leakage": [
        {"when": "!A&!B", "power": 1.0e-12},
        {"when": "!A&B", "power": 2.0e-12},
        {"when": "B&A", "power": 4.0e-12},
        {"when": "A&!B", "power": 8.0e-12},
    ],
}


def measurement(values):
    return {"states": [{"when": when, "solved": True, "power": power} for when, power in values.items()]}


def test_minterm_order_does_not_matter():
    assert compare.minterm("B&!A", ["A", "B"]) == compare.minterm("!A&B", ["A", "B"]) == (0, 1)


@pytest.mark.parametrize("when", ["A&", "A&A", "A|B", "A&C", "A", "A&!!B", ""])
def test_garbled_minterm_fails(when):
    with pytest.raises(KitError):
        compare.minterm(when, ["A", "B"])


def test_errors_and_even_median():
    extracted = measurement({"!A&!B": 1.1e-12, "!A&B": 2.6e-12, "A&B": 4.0e-12, "A&!B": 4.0e-12})
    plain = measurement({"!A&!B": 1.0e-12, "!A&B": 2.6e-12, "A&B": 5.0e-12, "A&!B": 4.0e-12})
    rows = compare.compare(KIT_CELL, extracted, plain)
    errors = {row["when"]: row["error_pct"] for row in rows}
    assert errors["!A&!B"] == pytest.approx(10.0)
    assert errors["!A&B"] == pytest.approx(30.0)
    assert errors["A&B"] == pytest.approx(0.0)
    assert errors["A&!B"] == pytest.approx(-50.0)
    result = compare.summary("cell", rows)
    # even count: mean of the middle two of 0, 10, 30, 50
    assert result["median_error_pct"] == pytest.approx(20.0)
    assert result["median_spread_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_both_orders(order):
    values = {"!A&!B": 1.5e-12, "!A&B": 2.2e-12, "A&B": 4.0e-12, "A&!B": 8.0e-12}
    items = list(values.items())[::order]
    rows = compare.compare(KIT_CELL, measurement(dict(items)), measurement(dict(items)))
    assert compare.summary("cell", rows)["worst_error_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("order", [1, -1])
def test_even_median_of_unequal_errors_in_both_orders(order):
    # errors 10, 45, 0 and 75, so the median is the mean of 10 and 45
    values = {"!A&!B": 1.1e-12, "!A&B": 2.9e-12, "A&B": 4.0e-12, "A&!B": 2.0e-12}
    items = dict(list(values.items())[::order])
    result = compare.summary("cell", compare.compare(KIT_CELL, measurement(items), measurement(items)))
    assert result["median_error_pct"] == pytest.approx(27.5)
    assert result["worst_error_pct"] == pytest.approx(75.0)


def test_unsolved_state_has_no_error():
    extracted = measurement({"!A&!B": 1.0e-12, "!A&B": 2.0e-12, "A&B": 4.0e-12, "A&!B": 8.0e-12})
    extracted["states"][0]["solved"] = False
    rows = compare.compare(KIT_CELL, extracted, extracted)
    assert rows[0]["error_pct"] is None
    assert compare.summary("cell", rows)["compared"] == 3


def test_odd_median():
    assert compare.median([3.0, 1.0, 2.0]) == 2.0


def test_empty_median_fails():
    with pytest.raises(ValueError):
        compare.median([])


def test_missing_file_fails(tmp_path):
    with pytest.raises(KitError):
        compare.load_json(tmp_path / "none.json", "measure")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text("{states: ")
    with pytest.raises(KitError):
        compare.load_json(path, "measure")
