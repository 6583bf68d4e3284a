import itertools
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from muvec import extract, physics, project, simulate, sweep
from muvec.project import KitError

CASES = Path(__file__).parent / "cases" / "sweep"
SMALL_GRID = {"vgs": (-0.05, 0.0), "vds": (0.0, 0.002, 1.8), "vsb": (0.0, 0.1)}


@pytest.fixture
def small(tmp_path):
    folder = tmp_path / "small"
    shutil.copytree(CASES / "small", folder)
    return folder


# Grid

def test_grid_covers_every_box_of_the_fit():
    for boxes in (physics.FIT, physics.UNSEEN):
        for axes in boxes.values():
            for axis, values in axes.items():
                assert set(values) <= set(sweep.GRID[axis]), axis
    assert 0.0 in sweep.VDS


def devices_removed(text):
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith((".include", ".param", "x"))) + "\n"


@pytest.mark.parametrize("name", ["nfet_01v8", "pfet_01v8_hvt"])
def test_ngspice_reads_every_grid_value_back_exactly(tmp_path, name):
    # the sweep deck without its devices, so that only the sources are read
    text, manifest = sweep.sweep_deck(sweep.DEVICES[name])
    folder = tmp_path / name
    sweep.prepare(folder, devices_removed(text), manifest, [])
    sweep.execute(folder, manifest)
    data = sweep.read(folder)
    read_back = set(zip(data.vgs.tolist(), data.vds.tolist(), data.vsb.tolist()))
    assert read_back == set(itertools.product(sweep.VGS, sweep.VDS, sweep.VSB))


def test_netlist_numbers_that_ngspice_would_round():
    assert sweep.netlist_number(1.65) == "1.650000"
    assert sweep.netlist_number(-0.0075) == "-0.007500"
    assert sweep.netlist_number(1.7) == "1.70"
    assert sweep.netlist_number(0.15) == "0.15"
    assert sweep.netlist_number(0.0) == "0"


# Reading

def test_small_sweep_reads(small):
    result = sweep.channel(sweep.read(small), SMALL_GRID)
    assert len(result["current"]) == 8
    assert np.all(result["current"] > 0)
    assert result["vds"].tolist() == [0.002, 0.002, 1.8, 1.8] * 2


def test_truncated_raw_fails(small):
    raw = small / "sweep.raw"
    raw.write_bytes(raw.read_bytes()[:-40])
    with pytest.raises(KitError, match="not a readable raw file"):
        sweep.read(small)


def test_raw_cut_after_its_first_plot_fails(small):
    raw = small / "sweep.raw"
    text = raw.read_bytes()
    raw.write_bytes(text[:text.index(b"Title:", 1)])
    with pytest.raises(KitError, match="holds 1 plots, its deck writes 2"):
        sweep.read(small)


def test_garbled_raw_header_fails(small):
    raw = small / "sweep.raw"
    raw.write_bytes(raw.read_bytes().replace(b"No. Variables", b"No. Varaibles", 1))
    with pytest.raises(KitError, match="not a readable raw file"):
        sweep.read(small)


def test_garbled_raw_values_fail(small):
    raw = small / "sweep.raw"
    data = bytearray(raw.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start:start + 8] = b"\xff" * 8
    raw.write_bytes(bytes(data))
    with pytest.raises(KitError, match="holds no point at VGS = -0.05 V"):
        sweep.channel(sweep.read(small), SMALL_GRID)


def test_missing_bias_value_fails(small):
    grid = dict(SMALL_GRID, vds=(0.0, 0.002, 0.005, 1.8))
    with pytest.raises(KitError, match=r"nfet_01v8: the raw file holds no point at VGS = -0.05 V, VDS = 0.005 V"):
        sweep.channel(sweep.read(small), grid)


def test_missing_zero_drain_fails(small):
    data = sweep.read(small)
    data.vds[data.vds == 0] = 1e-9
    with pytest.raises(KitError, match=r"no point at VGS = -0.05 V, VDS = 0 V, VSB = 0 V"):
        sweep.channel(data, SMALL_GRID)


def test_negative_channel_current_fails(small):
    data = sweep.read(small)
    at = {key: index for index, key in enumerate(zip(data.vgs, data.vds, data.vsb))}
    data.source[at[(0.0, 0.002, 0.1)]] = data.source[at[(0.0, 0.0, 0.1)]] - 1e-18
    with pytest.raises(KitError, match=r"nfet_01v8: channel current -1e-18 A at VGS = 0 V, VDS = 0.002 V, "
                                       r"VSB = 0.1 V"):
        sweep.channel(data, SMALL_GRID)


def test_nan_channel_current_fails(small):
    data = sweep.read(small)
    data.source[-1] = math.nan
    with pytest.raises(KitError, match="channel current nan A"):
        sweep.channel(data, SMALL_GRID)


def test_box_picks_a_product_of_axes(small):
    result = sweep.channel(sweep.read(small), SMALL_GRID)
    vgs, vds, vsb, current = sweep.box(result, {"vgs": (0.0,), "vds": (1.8,), "vsb": (0.0, 0.1)})
    assert vgs.tolist() == [0.0, 0.0] and vsb.tolist() == [0.0, 0.1]
    assert np.all(current > 1e-14)
    with pytest.raises(KitError, match="VDS = 0.1 V"):
        sweep.box(result, {"vgs": (0.0,), "vds": (0.1,), "vsb": (0.0,)})


def test_log_with_another_gmin_fails(tmp_path):
    (tmp_path / simulate.LOG).write_text(f"op done\n{sweep.MARKER}\nabstol      (current) = 1e-18\n"
                                         f"gmin     (devices)  = 1e-12\n{simulate.CLOSING}\n")
    with pytest.raises(KitError, match="held gmin = 1e-12, not 1e-18"):
        sweep.checked_log(tmp_path)


# Constant-current threshold

def test_threshold_of_an_exponential():
    # I = I0 exp((VGS - V0) / (m vT)) reaches It at V0 + m vT ln(It / I0):
    # 0.45 + 1.4 x 0.025693 x ln(433.3 nA / 100 nA) = 0.50276 V
    vt = 1.380649e-23 * 298.15 / 1.602176634e-19
    start, v0, m = 1e-7, 0.45, 1.4
    vgs = np.arange(901) * 0.002
    current = start * np.exp((vgs - v0) / (m * vt))
    target = 100e-9 * 0.65 / 0.15
    found = sweep.threshold_voltage(vgs, current, target)
    assert found == pytest.approx(v0 + m * vt * math.log(target / start), abs=1e-4)
    assert found == pytest.approx(0.50276, abs=1e-4)


def test_threshold_that_never_crosses_fails():
    vgs = np.linspace(0, 1.8, 10)
    with pytest.raises(KitError, match="never reaches 4.333e-07 A .* never crosses"):
        sweep.threshold_voltage(vgs, np.full(10, 1e-9), 100e-9 * 0.65 / 0.15)
    with pytest.raises(KitError, match="starts above"):
        sweep.threshold_voltage(vgs, np.full(10, 1e-3), 1e-6)


# One ngspice run of each kind

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    point = sweep.points("nfet_01v8", [(0.0, 0.002, 0.1)], folder=folder / "points")
    device = extract.Device("X7", "a_109_47", "D", "VGND", "VNB", "sky130_fd_pr__nfet_01v8",
                            {"w": 0.65, "l": 0.15, "ad": 0.08775, "as": 0.169, "pd": 0.92, "ps": 1.82})
    junction = sweep.junction([device], "nand4_1", folder=folder / "junction")
    return {"folder": folder, "point": point, "junction": junction["X7"]}


def test_real_point_has_a_channel_current_under_the_junction_current(real):
    point = real["point"]
    assert point["current"][0] > 0

    # the gate-edge junction of the source terminal, reverse biased by VSB
    assert point["zero"][0] < 0
    assert abs(point["zero"][0]) > point["current"][0]
    assert (real["folder"] / "points" / "points.json").is_file()


def test_real_junction_currents_are_positive_and_rise(real):
    values = real["junction"]
    voltage = values["voltage"]
    assert voltage[0] == 0 and voltage[-1] == pytest.approx(0.2)
    at = np.searchsorted(voltage, 0.1)
    for current in ("ibd", "ibs"):
        assert values[current][at] > 0
        assert np.all(np.diff(values[current][1:]) > 0)

    # X7's source diffusion is nearly twice its drain's
    assert values["ibs"][at] > 1.5 * values["ibd"][at]


# Every device box against ngspice

@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fits")
    original = project.BUILD
    project.BUILD = folder
    try:
        vt = physics.thermal_voltage(project.CORNERS["tt"].temperature)
        return {name: physics.fit_device(name, "tt", vt) for name in physics.DEVICE_NAMES}
    finally:
        project.BUILD = original


@pytest.mark.parametrize("name", physics.DEVICE_NAMES)
def test_every_box_holds_its_unseen_points(fitted, name):
    results = {(name, box): result for box, result in fitted[name]["boxes"].items()}
    assert physics.box_problems(results, {}, project.PENDING) == []


def test_no_box_stands_on_the_list():
    assert physics.pending_boxes(project.PENDING) == {}


@pytest.mark.parametrize("start", [{"m": 1.0, "eta": 0.0, "gamma": -0.5}, {"m": 3.0, "eta": 0.5, "gamma": 1.0}])
def test_fit_does_not_follow_its_start(fitted, monkeypatch, start):
    vt = physics.thermal_voltage(project.CORNERS["tt"].temperature)
    for name in physics.DEVICE_NAMES:
        for box, result in fitted[name]["boxes"].items():
            monkeypatch.setattr(physics, "START", start)
            again = physics.fit(*result["fitted"], fitted[name]["vth0"], vt)
            for parameter in physics.NAMES:
                assert getattr(again, parameter) == pytest.approx(getattr(result["params"], parameter), rel=1e-6), \
                    (name, box, parameter)
