import itertools
import math
from types import SimpleNamespace

import numpy as np
import pytest

from muvec import physics
from muvec.physics import Params
from muvec.project import KitError

VT = physics.thermal_voltage(25.0)
VTH0 = 0.45


def device(i0, m, eta, gamma=0.0):
    def current(vgs, vds, vsb):
        return i0 * math.exp((vgs - gamma * vsb + eta * vds) / (m * VT)) * -math.expm1(-vds / VT)
    return current


def bisect(function, low, high):
    for _ in range(200):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def sweep(box, params):
    vgs, vds, vsb = physics.grid(physics.FIT[box])
    return vgs, vds, vsb, physics.equation1(params, vgs, vds, vsb, VTH0, VT)


# grids

def test_thermal_voltage_at_25c():
    assert VT == pytest.approx(0.025693, abs=1e-6)


AXES = [(physics.FIT[box][axis], physics.UNSEEN[box][axis]) for box in physics.FIT for axis in ("vgs", "vds", "vsb")]


@pytest.mark.parametrize("fit, unseen", AXES)
def test_unseen_axis_holds_every_midpoint(fit, unseen):
    for a, b in zip(fit, fit[1:]):
        assert any(value == pytest.approx((a + b) / 2) for value in unseen), (a, b)


@pytest.mark.parametrize("fit, unseen", AXES)
def test_unseen_axis_comes_close_to_both_faces(fit, unseen):
    assert min(unseen) - fit[0] <= 0.2 * (fit[1] - fit[0])
    assert fit[-1] - max(unseen) <= 0.2 * (fit[-1] - fit[-2])


@pytest.mark.parametrize("fit, unseen", AXES)
def test_unseen_axis_lies_inside_and_off_the_fit_points(fit, unseen):
    assert all(fit[0] < value < fit[-1] for value in unseen)
    assert not set(unseen) & set(fit)


def test_grid_sizes():
    assert len(physics.grid(physics.FIT["low"])[0]) == 4 * 4 * 4
    assert len(physics.grid(physics.FIT["middle"])[0]) == 4 * 3 * 4
    assert len(physics.grid(physics.FIT["high"])[0]) == 4 * 4 * 4
    sizes = {box: [len(values) for values in physics.unseen_axes(box).values()] for box in physics.FIT}
    assert sizes == {"low": [10, 9, 10], "middle": [10, 11, 10], "high": [10, 9, 10]}


def test_boxes_cover_the_stack_range_without_a_gap():
    ranges = [(min(axes["vds"]), max(axes["vds"])) for axes in physics.FIT.values()]
    assert ranges == [(0.002, 0.020), (0.020, 0.100), (1.5, 1.8)]


# fit

@pytest.mark.parametrize("box, truth", [("low", Params(3e-7, 1.35, 0.08, 0.12)),
                                        ("middle", Params(4e-7, 1.45, 0.06, 0.2)),
                                        ("high", Params(5e-8, 1.6, 0.03, 0.25))])
def test_fit_recovers_parameters(box, truth):
    found = physics.fit(*sweep(box, truth), VTH0, VT)
    for name in physics.NAMES:
        assert getattr(found, name) == pytest.approx(getattr(truth, name), rel=1e-3)


def test_equation1_takes_a_dict():
    params = {"A": 3e-7, "m": 1.35, "eta": 0.08, "gamma": 0.12}
    assert physics.equation1(params, -0.1, 0.05, 0.05, VTH0, VT) == \
        physics.equation1(Params(**params), -0.1, 0.05, 0.05, VTH0, VT)


@pytest.mark.parametrize("bad", [-1e-12, 0.0, math.nan])
def test_fit_refuses_bad_current(bad):
    vgs, vds, vsb, current = sweep("low", Params(3e-7, 1.35, 0.08, 0.12))
    current[7] = bad
    with pytest.raises(KitError, match="current"):
        physics.fit(vgs, vds, vsb, current, VTH0, VT)


def test_fit_refuses_missing_point():
    vgs, vds, vsb, current = sweep("low", Params(3e-7, 1.35, 0.08, 0.12))
    with pytest.raises(KitError, match="unequal lengths"):
        physics.fit(vgs, vds, vsb, current[:-1], VTH0, VT)


def test_fit_refuses_fewer_points_than_parameters():
    vgs, vds, vsb, current = sweep("low", Params(3e-7, 1.35, 0.08, 0.12))
    with pytest.raises(KitError, match="fewer than"):
        physics.fit(vgs[:3], vds[:3], vsb[:3], current[:3], VTH0, VT)


# unseen points

@pytest.mark.parametrize("error, passes", [(0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False)])
def test_unseen_point_at_the_limit(error, passes):
    params = Params(3e-7, 1.35, 0.08, 0.12)
    point = (-0.075, 0.0075, 0.075)
    spice = physics.equation1(params, *point, VTH0, VT) / (1 + error)
    errors = physics.unseen_errors(params, [(*point, spice)], VTH0, VT)
    assert errors[0] == pytest.approx(error, rel=1e-9)
    assert physics.within(errors) is passes


@pytest.mark.parametrize("errors, expected", [([0.01, 0.03], (1, 0.03)),
                                              ([0.03, 0.01], (0, 0.03)),
                                              ([0.04, -0.045, 0.02], (1, -0.045)),
                                              ([-0.02, 0.02], (0, -0.02))])
def test_worst(errors, expected):
    assert physics.worst(errors) == expected


@pytest.mark.parametrize("errors", [[], [0.01, math.nan]])
def test_empty_or_nan_errors_fail(errors):
    with pytest.raises(KitError):
        physics.within(errors)
    with pytest.raises(KitError):
        physics.worst(errors)


# stack solver

# eta 0 leaves the top device flat in VDS, the hardest case for the solver
@pytest.mark.parametrize("eta, gamma", [(0.08, 0.1), (0.0, 0.0)])
def test_two_stack_by_hand(eta, gamma):
    top, bottom = device(1e-9, 1.4, eta, gamma), device(1e-9, 1.4, eta, gamma)
    node = bisect(lambda v: top(-v, 1.8 - v, v) - bottom(0.0, v, 0.0), 0.0, 1.8)
    solved = physics.solve_stack([top, bottom], 1.8, [lambda v: 0.0])
    assert solved.voltages[0] == pytest.approx(node, abs=1e-4)
    assert solved.ground == pytest.approx(bottom(0.0, node, 0.0), rel=1e-3)
    assert physics.stack_factor(top(0.0, 1.8, 0.0), solved.ground) > 1.5


def test_two_stack_junction_takes_its_share():
    leak = lambda v: 2e-11 * math.expm1(v / VT)
    top, bottom = device(1e-9, 1.4, 0.08), device(1e-9, 1.4, 0.08)
    solved = physics.solve_stack([top, bottom], 1.8, [leak])
    node = solved.voltages[0]
    assert solved.currents[0] - solved.ground == pytest.approx(leak(node), rel=1e-6)
    assert leak(node) > 0.01 * solved.ground


@pytest.mark.parametrize("n", [3, 4])
def test_longer_stack_balances_every_node(n):
    devices = [device(1e-9 * (1 + 0.2 * k), 1.4, 0.08, 0.1) for k in range(n)]
    junction = [lambda v: 1e-13 * math.expm1(v / VT)] * (n - 1)
    solved = physics.solve_stack(devices, 1.8, junction)
    voltages = [1.8] + solved.voltages + [0.0]
    assert all(upper > lower for upper, lower in zip(voltages, voltages[1:]))
    for k, node in enumerate(solved.voltages):
        balance = solved.currents[k] - solved.currents[k + 1] - junction[k](node)
        assert abs(balance) <= 1e-6 * solved.currents[k]


def test_stack_of_nan_device_raises():
    broken = lambda vgs, vds, vsb: math.nan
    with pytest.raises(KitError):
        physics.solve_stack([device(1e-9, 1.4, 0.08), broken], 1.8, [lambda v: 0.0])


# nand4_1 stack points

step = physics


def fet(name, drain, gate, source, model="sky130_fd_pr__nfet_01v8"):
    return SimpleNamespace(name=name, model=model, drain=drain, gate=gate, source=source, bulk="VNB",
                           sizes={"w": 0.65, "l": 0.15})


# as Magic writes nand4_1: X3 and X5 named one way, and a pfet on the output
NAND = [fet("X0", "Y", "B", "VPWR", "sky130_fd_pr__pfet_01v8_hvt"), fet("X3", "n2", "C", "n1"),
        fet("X4", "Y", "A", "n3"), fet("X5", "n2", "B", "n3"), fet("X7", "n1", "D", "VGND")]
VOLTAGES = {"A": 0.0, "B": 0.0, "C": 0.0, "D": 0.0, "Y": 1.8, "VGND": 0.0, "VNB": 0.0, "VPWR": 1.8,
            "n3": 0.1023, "n2": 0.0294, "n1": 0.0109}


def test_stack_is_walked_from_the_output():
    chain = step.series(NAND)
    assert [(one.name, upper, lower) for one, upper, lower in chain] == \
        [("X4", "Y", "n3"), ("X5", "n3", "n2"), ("X3", "n2", "n1"), ("X7", "n1", "VGND")]


def test_stack_points_by_hand():
    points = step.operating_points(NAND, VOLTAGES)
    assert [point.name for point in points] == ["X4", "X5", "X3", "X7"]
    top, second = points[0], points[1]
    assert (top.vgs, top.vds, top.vsb) == pytest.approx((-0.1023, 1.8 - 0.1023, 0.1023))
    assert (second.vgs, second.vds, second.vsb) == pytest.approx((-0.0294, 0.1023 - 0.0294, 0.0294))
    assert [step.box_of(point.vds) for point in points] == ["high", "middle", "low", "low"]


@pytest.mark.parametrize("vds, box", [(0.0019, None), (0.002, "low"), (0.02, "low"), (0.0201, "middle"),
                                      (0.1, "middle"), (0.1001, None),
                                      (1.4999, None), (1.5, "high"), (1.8, "high"), (1.8001, None)])
def test_box_edges(vds, box):
    assert step.box_of(vds) == box


def test_broken_stack_fails():
    with pytest.raises(KitError, match="net n2 has 0 nfets below it"):
        step.series([one for one in NAND if one.name != "X3"])
    with pytest.raises(KitError, match="no voltage of net 'n2'"):
        step.operating_points(NAND, {key: value for key, value in VOLTAGES.items() if key != "n2"})


# the gate on device boxes

def boxes(**worst):
    return {tuple(key.split("__")): {"passed": abs(value) <= 0.05, "worst": ((0, 0, 0), value)}
            for key, value in worst.items()}


@pytest.mark.parametrize("worst", [
    {"nfet_01v8__low": -0.039, "nfet_01v8_lvt__low": -0.0501},
    {"nfet_01v8_lvt__low": -0.0501, "nfet_01v8__low": -0.039},
])
def test_box_that_misses_fails(tmp_path, worst):
    problems = step.box_problems(boxes(**worst), {}, tmp_path / "pending")
    assert problems == ["nfet_01v8_lvt low-VDS box: worst unseen error -5.01% at VGS 0.0 mV, VDS 0.0 mV, "
                        "VSB 0.0 mV, over the 5% limit"]


def test_boxes_within_the_limit_pass(tmp_path):
    assert step.box_problems(boxes(nfet_01v8__low=-0.0499, nfet_01v8__high=0.0499), {}, tmp_path / "pending") == []


def test_listed_box_fails_whether_it_misses_or_not(tmp_path):
    results = boxes(nfet_01v8__low=-0.039, nfet_01v8_lvt__low=-0.0549)
    listed = {"use_case_3:physics:nfet_01v8/low": "worst unseen error 3.9%",
              "use_case_3:physics:nfet_01v8_lvt/low": "worst unseen error 5.5%",
              "use_case_3:physics:pfet_01v8/low": "worst unseen error 9.0%"}
    problems = step.box_problems(results, listed, tmp_path / "pending")
    assert len(problems) == 4
    assert problems[0].startswith("nfet_01v8_lvt low-VDS box: worst unseen error -5.49%")
    assert all("accuracy gate and never stands on the list" in problem for problem in problems[1:])


@pytest.mark.parametrize("key", ["use_case_3:physics:nfet_01v8", "use_case_3:physics:nfet_01v8/low-VDS",
                                 "use_case_3:physics:"])
def test_any_physics_row_of_the_list_is_found(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(f"{key}  worst unseen error 5.5%\nuse_case_2:findings  another row\n")
    assert list(step.pending_boxes(path)) == [key]


def test_unseen_rows_hold_the_faces_and_no_fit_point():
    axes = step.unseen_axes("middle")
    grid = {(vgs, vds, vsb) for vgs in axes["vgs"] for vds in axes["vds"] for vsb in axes["vsb"]}
    fitted = set(itertools.product(*(step.FIT["middle"][axis] for axis in ("vgs", "vds", "vsb"))))
    swept = {"vgs": [], "vds": [], "vsb": [], "current": []}
    for vgs, vds, vsb in grid:
        for key, value in (("vgs", vgs), ("vds", vds), ("vsb", vsb), ("current", 1e-12)):
            swept[key].append(value)
    rows = {tuple(row[:3]) for row in step.unseen_rows(swept, "middle")}
    assert rows == grid - fitted
    assert (-0.15, 0.043, 0.0) in rows and (0.0, 0.1, 0.15) not in rows


# node junctions

def test_node_junction_takes_the_diffusion_on_the_node():
    # X3 is named n2 drain, n1 source; X5 n2 drain, n3 source; the node n2 is X5's drain side
    # in the netlist, though X5's upper net is n3
    points = step.operating_points(NAND, VOLTAGES)
    voltage = np.array([0.0, 0.01, 0.02, 0.2])
    table = {name: {"voltage": voltage, "ibd": base * np.array([0.0, 1.0, 1.5, 3.0]),
                    "ibs": base * np.array([0.0, 2.0, 2.5, 4.0]), "netlist_source": source}
             for name, base, source in (("X4", 1e-16, "n3"), ("X5", 1e-17, "n3"), ("X3", 1e-18, "n1"),
                                        ("X7", 1e-19, "VGND"))}
    node = step.node_junctions(points, table)
    # n3: X4's source (ibs) and X5's netlist source (ibs); n2: X5's drain (ibd) and X3's drain (ibd)
    assert node[0](0.01) == pytest.approx(2e-16 + 2e-17)
    assert node[1](0.01) == pytest.approx(1e-17 + 1e-18)
    # off the grid, and in the last interval
    assert node[2](0.015) == pytest.approx(2.25e-18 + 1.25e-19)
    assert node[2](0.11) == pytest.approx(1e-18 * 3.25 + 1e-19 * 2.25)


def test_measured_state_without_its_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(step.project, "BUILD", tmp_path)
    with pytest.raises(KitError, match="nand4_1.extracted.json is missing"):
        step.measured_state("tt")
    path = step.project.measure_json("tt", "nand4_1", "extracted")
    path.parent.mkdir(parents=True)
    path.write_text('{"states": [{"when": "A&B&C&D"}]}')
    with pytest.raises(KitError, match="holds no !A&!B&!C&!D"):
        step.measured_state("tt")
