import json
import shutil
from pathlib import Path

import pytest
from spicelib import RawRead

from muvec import measure, simulate
from muvec.project import KitError

CASE = Path(__file__).parent / "cases" / "measure" / "inv_1"
VDD = 1.8


@pytest.fixture
def run(tmp_path):
    # the committed run saved no device currents, as a plain view does not
    folder = tmp_path / "inv_1"
    shutil.copytree(CASE, folder)
    setup = json.loads((folder / "states.json").read_text())
    (folder / "states.json").write_text(json.dumps({**setup, "devices": []}))
    return folder


def ladder_points(values, gmins=(1e-16, 5e-17, 2e-17, 1e-17, 5e-18, 2e-18, 1e-18)):
    return [{"gmin": g, "status": "converged", "power": p, "ground": p} for g, p in zip(gmins, values)]


def state(result, when):
    return next(item for item in result["states"] if item["when"] == when)


# power of one state from the raw currents
def test_state_power_from_raw_currents(run):
    result = measure.measure(run)
    setup = json.loads((run / "states.json").read_text())
    index = next(i for i, item in enumerate(setup["states"]) if item["when"] == "A")
    gmins, powers = [], []
    for point, gmin in enumerate(setup["ladder"]):
        raw = RawRead(str(run / f"state_{index}_point_{point}.raw"), verbose=False)
        currents = {name.lower(): raw.get_trace(name).get_wave(0)[0] for name in raw.get_trace_names()}
        supply = currents["i(vvpwr)"] + currents["i(vvpb)"]
        gmins.append(gmin)
        powers.append(-VDD * supply)
    # least-squares intercept written out
    count = len(gmins)
    mean_g = sum(gmins) / count
    mean_p = sum(powers) / count
    slope = sum((g - mean_g) * (p - mean_p) for g, p in zip(gmins, powers)) / sum((g - mean_g) ** 2 for g in gmins)
    intercept = mean_p - slope * mean_g
    assert state(result, "A")["power"] == pytest.approx(intercept, rel=1e-9, abs=0)
    assert intercept == pytest.approx(2.708e-12, rel=0.01, abs=0)
    assert state(result, "!A")["power"] < state(result, "A")["power"]


# ground side of one point from the raw currents
def test_ground_side_from_raw_currents(run):
    result = measure.measure(run)
    raw = RawRead(str(run / "state_0_point_6.raw"), verbose=False)
    currents = {name.lower(): raw.get_trace(name).get_wave(0)[0] for name in raw.get_trace_names()}
    assert abs(currents["i(vvnb)"]) > 1e-3 * abs(currents["i(vvgnd)"])
    ground = VDD * (currents["i(vvgnd)"] + currents["i(vvnb)"])
    assert state(result, "!A")["points"][6]["ground"] == pytest.approx(ground, rel=1e-9, abs=0)


def test_net_voltages_of_the_last_converged_point(run):
    result = measure.measure(run)
    low, high = state(result, "!A"), state(result, "A")
    assert low["voltages_gmin"] == high["voltages_gmin"] == 1e-18
    assert low["voltages"]["A"] == 0.0 and low["voltages"]["Y"] == pytest.approx(1.8, abs=1e-6)
    assert high["voltages"]["A"] == 1.8 and high["voltages"]["Y"] == pytest.approx(0.0, abs=1e-6)
    assert low["voltages"]["VPWR"] == 1.8 and sorted(low["voltages"]) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert all("voltages" not in point for point in low["points"])


PFET = {"name": "X1", "model": "sky130_fd_pr__pfet_01v8_hvt", "drain": "Y", "gate": "A", "source": "VPWR",
        "bulk": "VPB", "w": 1.0, "l": 0.15}


def test_device_power_by_hand():
    # inv_1 with A high: GIDL of 1.499 pA and a channel current of 4.571 fA, each across 1.8 V,
    # and 0.664 fA through the drain junction, also across 1.8 V
    currents = {"id": 4.570836e-15, "ibd": -6.635124e-16, "ibs": 3.6e-25, "igidl": 1.499078e-12, "igisl": 0.0,
                "isub": 2.6e-20}
    values = {f"i(@m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[{name}])": value for name, value in currents.items()}
    voltages = {"Y": 0.0, "A": 1.8, "VPWR": 1.8, "VPB": 1.8}
    powers = measure.device_powers(values, [PFET], voltages, "xcell")
    assert powers["X1"] == pytest.approx(1.8 * (1.499078e-12 + 4.570836e-15 + 6.635124e-16 + 2.6e-20), rel=1e-12)
    assert powers["X1"] == pytest.approx(2.7077e-12, rel=1e-4)


def test_device_without_its_current_fails():
    values = {"i(@m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[id])": 1e-15}
    with pytest.raises(KitError, match="no ibd of device X1"):
        measure.device_powers(values, [PFET], {"Y": 0.0, "A": 1.8, "VPWR": 1.8, "VPB": 1.8}, "xcell")
    with pytest.raises(KitError, match="no voltage of net 'VPB' of device X1"):
        measure.device_powers(values, [PFET], {"Y": 0.0, "A": 1.8, "VPWR": 1.8}, "xcell")


def test_every_state_solved(run):
    result = measure.measure(run)
    assert all(item["solved"] for item in result["states"])
    for item in result["states"]:
        assert abs(item["ground"] - item["power"]) <= max(0.01 * item["power"], 10e-15)


def test_transient_fallback_fails_every_state(run):
    log = run / "ngspice.log"
    text = log.read_text().replace("muvec state 0 point 3 gmin 1e-17\n",
                                   "muvec state 0 point 3 gmin 1e-17\nNote: Transient op started\n"
                                   "Note: Transient op finished successfully\n")
    log.write_text(text)
    result = measure.measure(run)
    assert not any(item["solved"] for item in result["states"])
    assert "transient" in state(result, "A")["reason"]


def test_failed_stepping_drops_the_point_and_the_next(run):
    log = run / "ngspice.log"
    log.write_text(log.read_text().replace("muvec state 1 point 2 gmin 2e-17\n",
                                           "muvec state 1 point 2 gmin 2e-17\nWarning: Dynamic gmin stepping failed\n"))
    (run / "state_1_point_2.raw").unlink()
    result = measure.measure(run)
    points = state(result, "A")["points"]
    assert state(result, "A")["solved"]
    assert points[2]["status"].startswith("not converged")
    assert points[3]["status"] == "follows a point that did not converge"
    assert "power" not in points[3]
    assert points[4]["status"] == "converged"
    assert all(point["status"] == "converged" for point in state(result, "!A")["points"])


def test_failure_in_one_state_leaves_the_other(run):
    log = run / "ngspice.log"
    text = log.read_text()
    for point in range(7):
        text = text.replace(f"binary raw file \"state_1_point_{point}.raw\"", "DC solution failed -")
    log.write_text(text)
    result = measure.measure(run)
    assert state(result, "!A")["solved"]
    assert not state(result, "A")["solved"]


def test_two_points_are_too_few(run):
    log = run / "ngspice.log"
    text = log.read_text()
    for point in (0, 2, 4):
        text = text.replace(f"binary raw file \"state_1_point_{point}.raw\"", "DC solution failed -")
    log.write_text(text)
    result = measure.measure(run)
    assert not state(result, "A")["solved"]
    # points 1, 3 and 5 follow a failed point, so only 6 is left
    assert "1 converged" in state(result, "A")["reason"]


def test_missing_raw_fails(run):
    (run / "state_1_point_4.raw").unlink()
    with pytest.raises(KitError):
        measure.measure(run)


def test_garbled_raw_fails(run):
    (run / "state_1_point_4.raw").write_bytes(b"Title: nothing\nNo. Variables: x\n")
    with pytest.raises(KitError):
        measure.measure(run)


def test_missing_log_fails(run):
    (run / "ngspice.log").unlink()
    with pytest.raises(KitError):
        measure.measure(run)


def test_marker_off_the_ladder_fails(run):
    log = run / "ngspice.log"
    log.write_text(log.read_text().replace("muvec state 1 point 2 gmin 2e-17", "muvec state 1 point 2 gmin 3e-17"))
    with pytest.raises(KitError):
        measure.measure(run)


@pytest.mark.parametrize("marker", ["muvec state 2 point 0 gmin 1e-16", "muvec state 0 point 0 gmin 1e-16"])
def test_marker_of_no_state_or_repeated_fails(run, marker):
    log = run / "ngspice.log"
    log.write_text(log.read_text().replace(simulate.CLOSING, marker + "\n" + simulate.CLOSING))
    with pytest.raises(KitError, match="log marker"):
        measure.measure(run)


# ladder fit
def test_linear_ladder_gives_intercept():
    gmins = (1e-16, 5e-17, 2e-17, 1e-17, 5e-18, 2e-18, 1e-18)
    points = ladder_points([2e-12 + 3.0 * g for g in gmins])
    value, reason = measure.fit_ladder(points)
    assert reason == ""
    assert value == pytest.approx(2e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("factor, solved", [(1.0085, True), (1.0125, False), (0.9915, True), (0.9875, False)])
def test_linearity_edge(factor, solved):
    values = [2e-12] * 7
    values[3] *= factor
    value, reason = measure.fit_ladder(ladder_points(values))
    assert (value is not None) == solved, reason


@pytest.mark.parametrize("offset, solved", [(0.95e-15, True), (1.15e-15, False)])
def test_linearity_floor_edge(offset, solved):
    values = [20e-15] * 6 + [20e-15 + offset * 7 / 6]
    value, reason = measure.fit_ladder(ladder_points(values))
    assert (value is not None) == solved, reason


def test_negative_power_fails():
    value, reason = measure.fit_ladder(ladder_points([-1e-13] * 7))
    assert value is None and "negative" in reason


def test_negative_intercept_fails():
    gmins = (1e-16, 8e-17, 6e-17)
    points = ladder_points([-1e-16 + 2.0 * g for g in gmins], gmins)
    assert all(point["power"] > 0 for point in points)
    value, reason = measure.fit_ladder(points)
    assert value is None
    assert reason.startswith("negative power") and reason.endswith("at zero gmin")


def test_negative_intercept_leaves_the_state_unsolved(run, monkeypatch):
    # Every point of state A is positive, but its line crosses zero at -1 aW.
    ladder = json.loads((run / "states.json").read_text())["ladder"]
    powers = {}
    for point, gmin in enumerate(ladder):
        powers[f"state_0_point_{point}.raw"] = 2e-13
        powers[f"state_1_point_{point}.raw"] = -1e-18 + 3.0 * gmin
    monkeypatch.setattr(measure.rawfile, "operating_point", lambda path: path.name)
    monkeypatch.setattr(measure, "state_power", lambda name, vdd: (powers[name], powers[name]))
    monkeypatch.setattr(measure, "net_voltages", lambda *args: {})
    result = measure.measure(run)
    assert state(result, "!A")["solved"]
    item = state(result, "A")
    assert all(point["power"] > 0 for point in item["points"])
    assert not item["solved"] and item["power"] is None and item["ground"] is None
    assert item["reason"].startswith("negative power") and item["reason"].endswith("at zero gmin")


@pytest.mark.parametrize("ground, solved", [(1.0095e-12, True), (1.0105e-12, False), (0.9905e-12, True),
                                            (0.9895e-12, False)])
def test_ground_side_edge(ground, solved):
    points = ladder_points([1e-12] * 7)
    for point in points:
        point["ground"] = ground
    value, reason = measure.fit_ladder(points)
    assert (value is not None) == solved, reason


@pytest.mark.parametrize("ground, solved", [(1e-15 + 9.9e-15, True), (1e-15 + 10.1e-15, False)])
def test_ground_side_floor(ground, solved):
    points = ladder_points([1e-15] * 7)
    for point in points:
        point["ground"] = ground
    value, reason = measure.fit_ladder(points)
    assert (value is not None) == solved, reason


@pytest.mark.parametrize("text", ["{\"ladder\": [1e-16]", "{\"vdd\": 1.8, \"ladder\": [1e-16]}"])
def test_garbled_state_list_fails(run, text):
    (run / "states.json").write_text(text)
    with pytest.raises(KitError):
        measure.measure(run)


# The second ladder has the 5e-18 point moved to 5e-17, which repeats a point out of order.
@pytest.mark.parametrize("ladder", [[1e-16, 5e-17, 5e-17, 1e-17, 5e-18, 2e-18, 1e-18],
                                    [1e-16, 5e-17, 2e-17, 1e-17, 5e-17, 2e-18, 1e-18],
                                    [1e-16, 2e-17, 5e-17, 1e-17, 5e-18, 2e-18, 1e-18]])
def test_ladder_that_does_not_fall_fails(run, ladder):
    setup = json.loads((run / "states.json").read_text())
    setup["ladder"] = ladder
    (run / "states.json").write_text(json.dumps(setup))
    with pytest.raises(KitError, match="does not fall strictly"):
        measure.measure(run)
