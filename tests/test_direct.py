import csv
import os
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from muvec import direct, project

CASES = Path(__file__).parent / "cases" / "direct"

INV_1 = (CASES / "inv_1.lib").read_text()


def row(when, liberty_w, direct_w):
    return direct.compare_row(when, liberty_w, direct_w)


# Tolerance

def test_five_percent_edge():
    assert direct.within(104.9e-12, 100e-12)
    assert direct.within(95.1e-12, 100e-12)
    assert not direct.within(105.1e-12, 100e-12)
    assert not direct.within(94.9e-12, 100e-12)


def test_one_picowatt_edge():
    assert direct.within(5.99e-12, 5e-12)
    assert direct.within(4.01e-12, 5e-12)
    assert not direct.within(6.01e-12, 5e-12)
    assert not direct.within(3.99e-12, 5e-12)


def test_row_results():
    assert row("A", 105.1e-12, 100e-12)["result"] == "fail"
    assert row("A", 104.9e-12, 100e-12)["result"] == "pass"
    assert row("A", 1e-12, None)["result"] == "no solution"


def test_worst_in_both_orders():
    small = row("!A", 0.5e-12, 0.2e-12)
    large = row("A", 2.0e-12, 2.7e-12)
    assert direct.worst([small, large])["when"] == "A"
    assert direct.worst([large, small])["when"] == "A"


def test_worst_is_relative_to_limit():
    # 3 pW on 100 pW is 0.6 of its limit, 0.8 pW on 1 pW is 0.8 of its limit.
    wide = row("A&B", 103e-12, 100e-12)
    narrow = row("!A&!B", 1.8e-12, 1e-12)
    assert direct.worst([wide, narrow])["when"] == "!A&!B"
    assert direct.worst([narrow, wide])["when"] == "!A&!B"


def test_worst_skips_unsolved():
    unsolved = row("A", 1e-9, None)
    solved = row("!A", 0.2e-12, 0.2e-12)
    assert direct.worst([unsolved, solved])["when"] == "!A"
    assert direct.worst([unsolved]) is None


# When strings

def test_minterm():
    assert direct.minterm("A&!B", ["A", "B"]) == (1, 0)
    assert direct.minterm("!(A|B) & C", ["A", "B", "C"]) == (0, 0, 1)
    assert direct.minterm(" !A & !B ", ["A", "B"]) == (0, 0)


@pytest.mark.parametrize("text", ["A&&B", "A+B", "A&(B", "A&B)", "A B", "A&B'", "", "A&!"])
def test_garbled_when_fails(text):
    with pytest.raises(direct.WhenError):
        direct.minterm(text, ["A", "B"])


def test_term_leaving_a_pin_out_fails():
    with pytest.raises(direct.WhenError, match="covers 2 of 8"):
        direct.minterm("A&B", ["A", "B", "C"])


def test_contradiction_fails():
    with pytest.raises(direct.WhenError, match="covers 0 of 4"):
        direct.minterm("A&!A&B", ["A", "B"])


def test_pin_that_is_not_an_input_fails():
    with pytest.raises(direct.WhenError, match="names Y"):
        direct.minterm("A&Y", ["A"])


def test_states_complete():
    found, problems = direct.match_states(["!A&!B", "!A&B", "A&!B", "A&B"], ["A", "B"])
    assert problems == []
    assert found == {(0, 0): 0, (0, 1): 1, (1, 0): 2, (1, 1): 3}


def test_repeated_minterm_fails():
    _, problems = direct.match_states(["!A", "A", "!(A)"], ["A"])
    assert problems == ['when "!(A)" repeats state !A of when "!A"']


def test_missing_minterm_fails():
    _, problems = direct.match_states(["!A&!B", "A&B", "A&!B"], ["A", "B"])
    assert problems == ["no leakage_power for state !A&B"]


def test_extra_minterm_fails():
    _, problems = direct.match_states(["!A", "A", "A&C"], ["A"])
    assert problems == ['when "A&C": names C, not an input pin']


def test_every_problem_is_listed():
    _, problems = direct.match_states(["A&B", "A&B", "A&C", "A"], ["A", "B"])
    assert problems == [
        'when "A&B" repeats state A&B of when "A&B"',
        'when "A&C": names C, not an input pin',
        'when "A": covers 2 of 4 states, not one minterm over A B',
        "no leakage_power for state !A&!B",
        "no leakage_power for state !A&B",
        "no leakage_power for state A&!B",
    ]


# Cell file

def test_read_cell():
    cell = direct.read_cell(INV_1, "inv_1")
    assert cell.inputs == ["A"]
    assert cell.outputs == ["Y"]
    assert cell.states == {(0,): 0, (1,): 1}
    assert cell.watts == pytest.approx([0.2049e-12, 2.708e-12], rel=1e-6, abs=0)


@pytest.mark.parametrize("unit, factor", [
    ("1pW", 1e-12), ("1nW", 1e-9), ("10nW", 1e-8), ("1uW", 1e-6), ("1mW", 1e-3), ("1W", 1.0)])
def test_units(unit, factor):
    cell = direct.read_cell(INV_1.replace('"1nW"', f'"{unit}"'), "inv_1")
    assert cell.watts[1] == pytest.approx(0.002708 * factor, rel=1e-9, abs=0)


@pytest.mark.parametrize("unit", ["1nA", "1kW", "nW1", "0nW", ""])
def test_unknown_unit_fails(unit):
    with pytest.raises(direct.CheckError, match="leakage_power_unit"):
        direct.read_cell(INV_1.replace('"1nW"', f'"{unit}"'), "inv_1")


def test_missing_unit_fails():
    with pytest.raises(direct.CheckError, match="no leakage_power_unit"):
        direct.read_cell((CASES / "inv_1.nounit.lib").read_text(), "inv_1")


def test_missing_value_fails():
    text = INV_1.replace("value : 0.002708;", "")
    with pytest.raises(direct.CheckError, match="no value"):
        direct.read_cell(text, "inv_1")


def test_value_that_is_not_a_number_fails():
    text = INV_1.replace("value : 0.002708;", 'value : "n/a";')
    with pytest.raises(direct.CheckError, match="not a number"):
        direct.read_cell(text, "inv_1")


def test_missing_when_fails():
    text = INV_1.replace('when : "A"; ', "")
    with pytest.raises(direct.CheckError, match="no when"):
        direct.read_cell(text, "inv_1")


def test_garbled_file_fails():
    with pytest.raises(direct.CheckError, match="not a Liberty file"):
        direct.read_cell((CASES / "inv_1.garbled.lib").read_text(), "inv_1")


def test_other_cell_fails():
    with pytest.raises(direct.CheckError, match="expected sky130_fd_sc_hd__inv_2"):
        direct.read_cell(INV_1, "inv_2")


def test_inout_pin_fails():
    text = INV_1.replace('direction : "output"', 'direction : "inout"')
    with pytest.raises(direct.CheckError, match="direction inout"):
        direct.read_cell(text, "inv_1")


# Deck

NETLIST = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB
+ VPWR Y
.ends
"""


@pytest.mark.parametrize("state, level", [((0,), "0.0"), ((1,), "1.8")])
def test_deck_holds_one_instance(state, level):
    cell = direct.read_cell(INV_1, "inv_1")
    ports = direct.subckt_ports(NETLIST, cell.name)
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    lines = direct.write_deck(cell, ports, Path("inv_1.spice"), "tt", state).splitlines()
    assert "optran 1 1 1 0 0 0" in lines
    assert ".option abstol=1e-18" in lines
    assert ".temp 25.0" in lines
    assert [line for line in lines if line.startswith("v")] == [
        f"v_a n_A 0 {level}", "v_vgnd n_VGND 0 0.0", "v_vnb n_VNB 0 0.0",
        "v_vpb n_VPB 0 1.8", "v_vpwr n_VPWR 0 1.8"]
    assert [line for line in lines if line.startswith("x")] == \
        ["x1 n_A n_VGND n_VNB n_VPB n_VPWR n_Y sky130_fd_sc_hd__inv_1"]
    assert [line for line in lines if line.startswith("option gmin=")] == \
        [f"option gmin={gmin}" for gmin in direct.LADDER]
    assert lines.count("print i(v_vpwr) i(v_vpb)") == len(direct.LADDER)


def test_port_without_pin_fails():
    cell = direct.read_cell(INV_1, "inv_1")
    ports = direct.subckt_ports(NETLIST.replace("VPWR Y", "VPWR Y Z"), cell.name)
    with pytest.raises(direct.CheckError, match="port Z"):
        direct.write_deck(cell, ports, Path("inv_1.spice"), "tt", (0,))


def test_pin_without_port_fails():
    cell = direct.read_cell(INV_1, "inv_1")
    ports = direct.subckt_ports(NETLIST.replace("VPWR Y", "VPWR"), cell.name)
    with pytest.raises(direct.CheckError, match="pin Y"):
        direct.write_deck(cell, ports, Path("inv_1.spice"), "tt", (0,))


def test_missing_subckt_fails():
    with pytest.raises(direct.CheckError, match="no .subckt"):
        direct.subckt_ports(NETLIST, "sky130_fd_sc_hd__inv_2")


def test_ladder_falls():
    project.check_ladder(direct.LADDER)


def test_deck_refuses_a_ladder_that_does_not_fall(monkeypatch):
    monkeypatch.setattr(direct, "LADDER", (1e-16, 3e-17, 1e-17, 3e-17, 1e-18))
    cell = direct.read_cell(INV_1, "inv_1")
    with pytest.raises(project.KitError, match="does not fall strictly"):
        direct.write_deck(cell, direct.subckt_ports(NETLIST, cell.name), Path("inv_1.spice"), "tt", (0,))


# Log and fit

VECTORS = direct.VECTORS


def log_text(sections):
    lines = ["Note: No compatibility mode selected!", "Circuit: * direct leakage"]
    for point, body in enumerate(sections, 1):
        lines.append(f"direct point {point}")
        lines += body
    return "\n".join(lines) + "\n"


GOOD = ["No. of Data Rows : 1", "i(v_vpwr) = -1.13821e-13", "i(v_vpb) = -3.46945e-17"]
FAILED = ["Error: The operating point could not be simulated successfully.", "DC solution failed -"]


def test_log_points():
    points = direct.read_log(log_text([GOOD] * len(direct.LADDER)), VECTORS)
    assert points[0] == {"i(v_vpwr)": -1.13821e-13, "i(v_vpb)": -3.46945e-17}


@pytest.mark.parametrize("message", [
    "DC solution failed -", "Warning: source stepping failed", "Transient op started",
    "Error: The operating point could not be simulated successfully."])
def test_unconverged_point_is_dropped(message):
    sections = [GOOD] * len(direct.LADDER)
    sections[1] = [message] + GOOD
    points = direct.read_log(log_text(sections), VECTORS)
    assert [point is not None for point in points] == [True, False, False, True, True]


def test_point_without_values_is_dropped():
    sections = [GOOD] * len(direct.LADDER)
    sections[1] = ["Warning from checkvalid: vector v_vpwr is not available or has zero length."]
    assert direct.read_log(log_text(sections), VECTORS)[1] is None


def test_point_after_a_failed_one_is_dropped():
    sections = [GOOD] * len(direct.LADDER)
    sections[2] = FAILED
    points = direct.read_log(log_text(sections), VECTORS)
    assert [point is not None for point in points] == [True, True, False, False, True]


def test_failed_first_point_drops_the_second():
    sections = [FAILED] + [GOOD] * (len(direct.LADDER) - 1)
    points = direct.read_log(log_text(sections), VECTORS)
    assert [point is not None for point in points] == [False, False, True, True, True]


def test_failed_last_point_drops_no_other():
    sections = [GOOD] * (len(direct.LADDER) - 1) + [FAILED]
    points = direct.read_log(log_text(sections), VECTORS)
    assert [point is not None for point in points] == [True, True, True, True, False]


def test_short_log_fails():
    with pytest.raises(direct.CheckError, match="log holds points"):
        direct.read_log(log_text([GOOD] * (len(direct.LADDER) - 1)), VECTORS)


def test_unparsed_value_fails():
    sections = [GOOD] * len(direct.LADDER)
    sections[0] = ["i(v_vpwr) = -1.1e-13x", "i(v_vpb) = 0"]
    with pytest.raises(direct.CheckError, match="unparsed"):
        direct.read_log(log_text(sections), VECTORS)


def test_error_before_first_point_fails():
    text = "Error on line 12 : x0 unknown subckt\n" + log_text([GOOD] * len(direct.LADDER))
    with pytest.raises(direct.CheckError, match="unknown subckt"):
        direct.read_log(text, VECTORS)


def test_intercept_of_a_line():
    gmins = [1e-16, 1e-17, 1e-18]
    powers = [2e-13 + 5 * gmin for gmin in gmins]
    assert direct.intercept(gmins, powers) == pytest.approx(2e-13, rel=1e-9, abs=0)


def test_two_points_fail():
    with pytest.raises(direct.CheckError, match="2 converged points"):
        direct.intercept([1e-16, 1e-18], [1e-13, 1e-13])


def test_negative_intercept_fails():
    with pytest.raises(direct.CheckError, match="negative"):
        direct.intercept([1e-16, 1e-17, 1e-18], [1e-13, 1e-14, -1e-15])


def test_state_power_uses_delivered_current():
    points = direct.read_log(log_text([GOOD] * len(direct.LADDER)), VECTORS)
    expected = 1.8 * (1.13821e-13 + 3.46945e-17)
    assert direct.state_power(points, 1.8) == pytest.approx(expected, rel=1e-9, abs=0)


def test_state_power_with_three_points_left():
    sections = [FAILED] + [GOOD] * (len(direct.LADDER) - 1)
    points = direct.read_log(log_text(sections), VECTORS)
    expected = 1.8 * (1.13821e-13 + 3.46945e-17)
    assert direct.state_power(points, 1.8) == pytest.approx(expected, rel=1e-9, abs=0)


def test_state_power_with_two_points_left_fails():
    sections = [FAILED] * 2 + [GOOD] * (len(direct.LADDER) - 2)
    points = direct.read_log(log_text(sections), VECTORS)
    with pytest.raises(direct.CheckError, match="2 converged points"):
        direct.state_power(points, 1.8)


# Runs

def test_state_folders():
    assert direct.state_folder(Path("inv_1"), 0, 2) == Path("inv_1/state_00")
    assert direct.state_folder(Path("a2111oi_2"), 31, 32) == Path("a2111oi_2/state_31")
    assert direct.state_folder(Path("x"), 99, 100) == Path("x/state_99")
    assert direct.state_folder(Path("x"), 7, 101) == Path("x/state_007")


def state_run(tmp_path, state, options):
    """A real inv_1 deck with extra options on chosen ladder points."""
    cell = direct.read_cell(INV_1, "inv_1")
    netlist = extracted("inv_1")
    ports = direct.subckt_ports(netlist.read_text(), cell.name)
    deck = direct.write_deck(cell, ports, netlist.resolve(), "tt", state)
    for point, extra in options.items():
        line = f"option gmin={direct.LADDER[point]}"
        deck = deck.replace(line + "\n", f"{line} {extra}\n")
    folder = tmp_path / "state"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    return folder


# Plain Newton with one iteration and no stepping cannot solve the cell.
UNSOLVABLE = "noopiter itl1=1 gminsteps=0 srcsteps=0"
SOLVABLE = "itl1=100 gminsteps=10 srcsteps=10"


def test_real_point_after_a_failed_one_is_dropped(tmp_path):
    folder = state_run(tmp_path, (1,), {0: UNSOLVABLE, 1: SOLVABLE})
    points = direct.run_deck(folder)
    assert [point is not None for point in points] == [False, False, True, True, True]
    sections = direct.split_log((folder / "deck.log").read_text())
    assert [any(map(direct.failed, lines)) for lines in sections] == [True, False, False, False, False]


def test_state_with_no_converged_point_has_no_solution(tmp_path):
    folder = state_run(tmp_path, (1,), {point: UNSOLVABLE for point in range(len(direct.LADDER))})
    points = direct.run_deck(folder)
    assert points == [None] * len(direct.LADDER)
    with pytest.raises(direct.CheckError, match="0 converged points"):
        direct.state_power(points, 1.8)


def test_broken_deck_fails(tmp_path):
    folder = state_run(tmp_path, (1,), {})
    deck = folder / "deck.sp"
    deck.write_text(deck.read_text().replace(" sky130_fd_sc_hd__inv_1\n", " sky130_fd_sc_hd__inv_9\n"))
    with pytest.raises(direct.CheckError, match="ngspice exited with 1"):
        direct.run_deck(folder)


def test_garbled_deck_fails(tmp_path):
    folder = tmp_path / "state"
    folder.mkdir()
    (folder / "deck.sp").write_text("* garbled\n.control\necho direct point 1\n")
    with pytest.raises(direct.CheckError, match="ngspice exited with 1"):
        direct.run_deck(folder)


def test_ladder_without_analyses_fails(tmp_path):
    folder = tmp_path / "state"
    folder.mkdir()
    markers = "".join(f"echo direct point {point}\n" for point in range(1, len(direct.LADDER) + 1))
    (folder / "deck.sp").write_text(f"* no analyses\nr1 a 0 1\n.control\n{markers}.endc\n.end\n")
    with pytest.raises(direct.CheckError, match="ngspice exited with 1"):
        direct.run_deck(folder)


def test_two_states_in_two_folders(tmp_path, monkeypatch):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    shutil.copy(extracted("inv_1"), netlists)
    monkeypatch.setattr(project, "BUILD", tmp_path)

    # Count the ngspice processes, their folders and how many run at once.
    calls, running, most = [], [0], [0]
    lock = threading.Lock()
    real_run = subprocess.run

    def counted_run(command, **options):
        with lock:
            calls.append((command[0], Path(options["cwd"])))
            running[0] += 1
            most[0] = max(most[0], running[0])
        try:
            return real_run(command, **options)
        finally:
            with lock:
                running[0] -= 1

    monkeypatch.setattr(direct.subprocess, "run", counted_run)
    cell = direct.read_cell(INV_1, "inv_1")
    points = direct.simulate(cell, "tt")

    folder = tmp_path / "check" / "tt" / "direct" / "inv_1"
    assert sorted(calls) == [("ngspice", folder / "state_00"), ("ngspice", folder / "state_01")]
    assert 1 <= most[0] <= direct.PROCESSES <= 2
    for name, level in (("state_00", "0.0"), ("state_01", "1.8")):
        assert (folder / name / ".spiceinit").read_text() == "set num_threads=1\n"
        lines = (folder / name / "deck.sp").read_text().splitlines()
        assert sum(line.startswith("x") for line in lines) == 1
        assert f"v_a n_A 0 {level}" in lines
        assert (folder / name / "deck.log").is_file()
    low = direct.state_power(points[(0,)], 1.8)
    high = direct.state_power(points[(1,)], 1.8)
    assert low == pytest.approx(0.2049e-12, rel=0.05, abs=0)
    assert high == pytest.approx(2.708e-12, rel=0.05, abs=0)


def test_stale_folders_are_cleared(tmp_path, monkeypatch):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    shutil.copy(extracted("inv_1"), netlists)
    monkeypatch.setattr(project, "BUILD", tmp_path)
    folder = tmp_path / "check" / "tt" / "direct" / "inv_1"
    (folder / "state_05").mkdir(parents=True)
    (folder / "deck.log").write_text("direct point 1\n")
    direct.simulate(direct.read_cell(INV_1, "inv_1"), "tt")
    assert sorted(path.name for path in folder.iterdir()) == ["state_00", "state_01"]


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    shutil.copy(extracted("inv_1"), netlists)
    monkeypatch.setattr(project, "BUILD", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(direct.CheckError, match="ngspice is not on PATH"):
        direct.simulate(direct.read_cell(INV_1, "inv_1"), "tt")


# End to end

def extracted(cell):
    path = project.signoff_netlist(cell)
    if not path.is_file():
        subprocess.run(["signoff", "extract", "signoff/muvec.toml", project.full_name(cell),
                        "--to", str(path.parent)], cwd=project.ROOT, check=True)
    assert path.is_file()
    return path


def run_direct(tmp_path, cell, case):
    netlists = tmp_path / "extracted"
    netlists.mkdir(exist_ok=True)
    shutil.copy(extracted(cell), netlists)
    if case:
        cells = tmp_path / "cells" / "tt"
        cells.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, cells / f"{cell}.lib")
    environment = dict(os.environ, MUVEC_BUILD=str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "muvec", "direct", cell, "--corner", "tt"],
                         cwd=project.ROOT, env=environment, capture_output=True, text=True)
    return run, tmp_path / "check" / "tt" / f"{cell}.direct.csv"


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_inv_1_passes(tmp_path):
    run, output = run_direct(tmp_path, "inv_1", "inv_1.lib")
    assert run.returncode == 0, run.stdout + run.stderr
    rows = read_rows(output)
    assert [row["when"] for row in rows] == ["!A", "A"]
    assert [row["result"] for row in rows] == ["pass", "pass"]
    folder = tmp_path / "check" / "tt" / "direct" / "inv_1"
    assert sorted(path.name for path in folder.iterdir()) == ["state_00", "state_01"]
    assert "2 of 2 states within tolerance" in run.stdout


def test_nand4_1_passes(tmp_path):
    run, output = run_direct(tmp_path, "nand4_1", "nand4_1.lib")
    assert run.returncode == 0, run.stdout + run.stderr
    rows = read_rows(output)
    assert len(rows) == 16
    assert all(row["result"] == "pass" for row in rows)
    folder = tmp_path / "check" / "tt" / "direct" / "nand4_1"
    assert sorted(path.name for path in folder.iterdir()) == [f"state_{index:02d}" for index in range(16)]


def test_inv_1_swapped_fails(tmp_path):
    run, output = run_direct(tmp_path, "inv_1", "inv_1.swapped.lib")
    assert run.returncode == 1
    assert "sky130_fd_sc_hd__inv_1 A: liberty 2.049e-13 W, direct 2.708e-12 W" in run.stdout
    assert "sky130_fd_sc_hd__inv_1 !A: liberty 2.708e-12 W, direct 2.049e-13 W" in run.stdout
    assert [row["result"] for row in read_rows(output)] == ["fail", "fail"]


def test_inv_1_wrong_unit_fails(tmp_path):
    run, output = run_direct(tmp_path, "inv_1", "inv_1.unit.lib")
    assert run.returncode == 1
    assert "liberty 2.708e-09 W" in run.stdout
    assert [row["result"] for row in read_rows(output)] == ["fail", "fail"]


def test_missing_cell_file_fails(tmp_path):
    run, output = run_direct(tmp_path, "inv_1", None)
    assert run.returncode == 1
    assert "no cell file" in run.stderr
    assert not output.exists()


def test_missing_unit_fails_end_to_end(tmp_path):
    run, output = run_direct(tmp_path, "inv_1", "inv_1.nounit.lib")
    assert run.returncode == 1
    assert "no leakage_power_unit" in run.stderr
    assert not output.exists()


def test_garbled_file_fails_end_to_end(tmp_path):
    run, output = run_direct(tmp_path, "inv_1", "inv_1.garbled.lib")
    assert run.returncode == 1
    assert "not a Liberty file" in run.stderr
    assert not output.exists()


def test_unsolved_state_is_named_in_the_summary(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "cells" / "tt"
    cells.mkdir(parents=True)
    shutil.copy(CASES / "inv_1.lib", cells / "inv_1.lib")
    monkeypatch.setattr(project, "BUILD", tmp_path)
    solved = direct.read_log(log_text([GOOD] * len(direct.LADDER)), VECTORS)
    unsolved = [None] * len(direct.LADDER)
    monkeypatch.setattr(direct, "simulate", lambda cell, corner: {(0,): solved, (1,): unsolved})

    assert direct.main("direct", ["inv_1"]) == 1
    out, err = capsys.readouterr()
    assert ("direct sky130_fd_sc_hd__inv_1 tt: 1 of 2 states within tolerance, "
            "1 without a solution (A), worst !A error") in out
    assert "direct sky130_fd_sc_hd__inv_1 A: 0 converged points, 3 needed" in err
    rows = read_rows(tmp_path / "check" / "tt" / "inv_1.direct.csv")
    assert [(row["when"], row["result"]) for row in rows] == [("!A", "pass"), ("A", "no solution")]


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "cells" / "tt"
    cells.mkdir(parents=True)
    shutil.copy(CASES / "inv_1.lib", cells / "inv_1.lib")
    monkeypatch.setattr(project, "BUILD", tmp_path)
    assert direct.main("direct", ["inv_1"]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
