import csv
import os
import re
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
    project.write_spiceinit(folder)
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


def test_two_states_in_two_folders(tmp_path, monkeypatch, capsys):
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
        assert (folder / name / ".spiceinit").read_text() == project.spiceinit()
        lines = (folder / name / "deck.sp").read_text().splitlines()
        assert sum(line.startswith("x") for line in lines) == 1
        assert f"v_a n_A 0 {level}" in lines
        assert (folder / name / "deck.log").is_file()
    low = direct.state_power(points[(0,)], 1.8)
    high = direct.state_power(points[(1,)], 1.8)
    assert low == pytest.approx(0.2049e-12, rel=0.05, abs=0)
    assert high == pytest.approx(2.708e-12, rel=0.05, abs=0)
    assert capsys.readouterr().out.splitlines() == ["direct sky130_fd_sc_hd__inv_1 tt: 1 of 2 states run",
                                                    "direct sky130_fd_sc_hd__inv_1 tt: 2 of 2 states run"]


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
    build = tmp_path / project.DEFAULT_LIBRARY
    netlists = build / "extracted"
    netlists.mkdir(parents=True, exist_ok=True)
    shutil.copy(extracted(cell), netlists)
    if case:
        cells = build / "cells" / "tt"
        cells.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, cells / f"{cell}.lib")
    environment = dict(os.environ, MUVEC_BUILD=str(tmp_path))
    environment.pop("MUVEC_LIBRARY", None)
    run = subprocess.run([sys.executable, "-m", "muvec", "direct", cell, "--corner", "tt"],
                         cwd=project.ROOT, env=environment, capture_output=True, text=True)
    return run, build / "check" / "tt" / f"{cell}.direct.csv"


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_inv_1_passes(tmp_path):
    run, output = run_direct(tmp_path, "inv_1", "inv_1.lib")
    assert run.returncode == 0, run.stdout + run.stderr
    rows = read_rows(output)
    assert [row["when"] for row in rows] == ["!A", "A"]
    assert [row["result"] for row in rows] == ["pass", "pass"]
    folder = tmp_path / project.DEFAULT_LIBRARY / "check" / "tt" / "direct" / "inv_1"
    assert sorted(path.name for path in folder.iterdir()) == ["state_00", "state_01"]
    assert "2 of 2 states within tolerance" in run.stdout


def test_nand4_1_passes(tmp_path):
    run, output = run_direct(tmp_path, "nand4_1", "nand4_1.lib")
    assert run.returncode == 0, run.stdout + run.stderr
    rows = read_rows(output)
    assert len(rows) == 16
    assert all(row["result"] == "pass" for row in rows)
    folder = tmp_path / project.DEFAULT_LIBRARY / "check" / "tt" / "direct" / "nand4_1"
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


# Stored states

SDFRTP_4 = (CASES / "sdfrtp_4.lib").read_text()
SDFRTP_4_PORTS = ["CLK", "D", "RESET_B", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]


def sdfrtp_4(text=SDFRTP_4):
    return direct.read_cell(text, "sdfrtp_4")


def test_flop_cell_file():
    cell = sdfrtp_4()
    assert cell.pins == ["CLK", "D", "RESET_B", "SCD", "SCE", "Q"]
    assert (cell.flop.clock, cell.flop.holding, cell.flop.outputs) == ("CLK", 1, {"Q": False})
    assert len(cell.states) == 48
    assert not any(state[2] == 0 and state[5] == 1 for state in cell.states)


def test_when_naming_q_is_a_stored_state():
    cell = sdfrtp_4()
    state = direct.minterm("RESET_B&CLK&D&!SCD&!SCE&Q", cell.pins)
    assert state == (1, 1, 1, 0, 0, 1)
    assert cell.whens[cell.states[state]] == "CLK&D&RESET_B&!SCD&!SCE&Q"
    assert cell.watts[cell.states[state]] == pytest.approx(0.0107e-9, rel=1e-9, abs=0)


def test_kit_order_of_literals_reads_the_same():
    text = SDFRTP_4.replace('"CLK&D&RESET_B&!SCD&!SCE&Q"', '"RESET_B&CLK&D&!SCD&!SCE&Q"')
    assert sdfrtp_4(text).states == sdfrtp_4().states


def test_garbled_flop_when_fails():
    text = SDFRTP_4.replace('"CLK&D&RESET_B&!SCD&!SCE&Q"', '"CLK&D&RESET_B&!SCD&!SCE&&Q"')
    with pytest.raises(direct.CheckError, match='when "CLK&D&RESET_B&!SCD&!SCE&&Q": unexpected'):
        sdfrtp_4(text)


def test_when_without_q_fails():
    text = SDFRTP_4.replace('"CLK&D&RESET_B&!SCD&!SCE&Q"', '"CLK&D&RESET_B&!SCD&!SCE"')
    with pytest.raises(direct.CheckError, match="covers 2 of 64 states"):
        sdfrtp_4(text)


def test_contradictory_when_fails():
    text = SDFRTP_4.replace('"!CLK&!D&!RESET_B&!SCD&!SCE&!Q"', '"!CLK&!D&!RESET_B&!SCD&!SCE&Q"')
    with pytest.raises(direct.CheckError) as error:
        sdfrtp_4(text)
    assert str(error.value).splitlines() == [
        'when "!CLK&!D&!RESET_B&!SCD&!SCE&Q": Q at 1 contradicts the clear "!RESET_B", '
        'which holds Q at 0 there',
        "no leakage_power for state !CLK&!D&!RESET_B&!SCD&!SCE&!Q"]


def test_missing_stored_state_fails():
    text = SDFRTP_4.replace(
        '    leakage_power () { when : "CLK&D&RESET_B&SCD&SCE&Q"; value : 0.0110; related_pg_pin : "VPWR"; }\n', "")
    with pytest.raises(direct.CheckError, match=r"^no leakage_power for state CLK&D&RESET_B&SCD&SCE&Q$"):
        sdfrtp_4(text)


def test_repeated_stored_state_fails():
    text = SDFRTP_4.replace('"CLK&D&RESET_B&SCD&SCE&Q"', '"Q&SCE&SCD&RESET_B&D&CLK"').replace(
        '"CLK&D&RESET_B&SCD&SCE&!Q"', '"CLK&D&RESET_B&SCD&SCE&Q"')
    with pytest.raises(direct.CheckError, match="repeats state CLK&D&RESET_B&SCD&SCE&Q"):
        sdfrtp_4(text)


def test_inverted_output_reads_the_clear_inverted():
    # With Q showing IQ_N, the clear holds Q at 1, so every state with RESET_B low contradicts it.
    text = SDFRTP_4.replace('function : "IQ"', 'function : "IQ_N"')
    with pytest.raises(direct.CheckError) as error:
        sdfrtp_4(text)
    lines = str(error.value).splitlines()
    assert sum("contradicts the clear" in line and "holds Q at 1" in line for line in lines) == 16
    assert sum(line.startswith("no leakage_power for state") and "!RESET_B" in line for line in lines) == 16


@pytest.mark.parametrize("old, new, message", [
    ('clocked_on : "CLK";', 'clocked_on : "CLK&D";', 'clocked_on "CLK&D" is not an input pin'),
    ('clocked_on : "CLK";', "", 'clocked_on "" is not an input pin'),
    ('next_state : "(D&!SCE) | (SCD&SCE)";', "", "ff has no next_state"),
    ('next_state : "(D&!SCE) | (SCD&SCE)";', 'next_state : "D+SCE";', "ff next_state \"D\\+SCE\": unexpected"),
    ('clear : "!RESET_B";', 'clear : "!RESET_B"; preset : "!SCD";', "both clear and preset"),
    ('clear : "!RESET_B";', 'clear : "!CLK";', 'clear "!CLK" names CLK'),
    ('function : "IQ";', 'function : "D";', "has no output pin that shows ff variable IQ or IQ_N"),
    ('ff ("IQ","IQ_N") {', 'ff ("IQ") {', "does not name a variable and its inverse"),
    ('ff ("IQ","IQ_N") {', 'latch ("IQ","IQ_N") { enable : "CLK"; } ff ("IQ","IQ_N") {', "latch group"),
])
def test_broken_ff_group_fails(old, new, message):
    assert old in SDFRTP_4
    with pytest.raises(direct.CheckError, match=message):
        sdfrtp_4(SDFRTP_4.replace(old, new, 1))


def test_two_outputs_showing_the_variable_fail():
    text = SDFRTP_4.replace('    pin ("RESET_B")', '    pin ("Q2") { direction : "output"; function : "(IQ)"; '
                            'related_power_pin : "VPWR"; related_ground_pin : "VGND"; }\n    pin ("RESET_B")')
    with pytest.raises(direct.CheckError, match="2 output pins that show ff variable"):
        sdfrtp_4(text)


def test_three_state_output_is_an_output():
    cell = direct.read_cell(INV_1.replace('function : "!A";', 'function : "!A"; three_state : "A";'), "inv_1")
    assert (cell.outputs, cell.pins, cell.flop) == (["Y"], ["A"], None)
    assert cell.states == {(0,): 0, (1,): 1}


# Read-back of the stored level

READBACK = direct.VECTORS + ["v(n_q)"]


def held(volts, state):
    sections = [GOOD + [f"v(n_q) = {volts}"]] * len(direct.LADDER)
    points = direct.read_log(log_text(sections), READBACK)
    direct.check_held(points, sdfrtp_4(), state, 1.8)


Q_HIGH = (0, 0, 1, 0, 0, 1)
Q_LOW = (0, 0, 1, 0, 0, 0)


@pytest.mark.parametrize("volts, state", [
    ("1.800000e+00", Q_HIGH), ("1.621000e+00", Q_HIGH), ("1.790000e-01", Q_LOW), ("-1.790000e-01", Q_LOW)])
def test_level_within_ten_percent_passes(volts, state):
    held(volts, state)


@pytest.mark.parametrize("volts, state", [
    ("1.619000e+00", Q_HIGH), ("2.107113e-09", Q_HIGH), ("1.810000e-01", Q_LOW), ("1.800000e+00", Q_LOW),
    ("-1.810000e-01", Q_LOW)])
def test_level_outside_ten_percent_fails(volts, state):
    with pytest.raises(direct.CheckError, match=f"Q reads {float(volts):.4g} V at gmin 1e-16"):
        held(volts, state)


def test_wrong_level_at_one_point_fails():
    sections = [GOOD + ["v(n_q) = 1.8"]] * len(direct.LADDER)
    sections[3] = GOOD + ["v(n_q) = 0.9"]
    points = direct.read_log(log_text(sections), READBACK)
    with pytest.raises(direct.CheckError, match="Q reads 0.9 V at gmin 3e-18"):
        direct.check_held(points, sdfrtp_4(), Q_HIGH, 1.8)


def test_point_without_readback_is_dropped():
    sections = [GOOD + ["v(n_q) = 1.8"]] * len(direct.LADDER)
    sections[0] = GOOD
    points = direct.read_log(log_text(sections), READBACK)
    assert [point is not None for point in points] == [False, False, True, True, True]


def test_unparsed_readback_fails():
    sections = [GOOD + ["v(n_q) = 1.8V"]] * len(direct.LADDER)
    with pytest.raises(direct.CheckError, match="unparsed"):
        direct.read_log(log_text(sections), READBACK)


def test_state_not_held_fails_the_run(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "cells" / "tt"
    cells.mkdir(parents=True)
    (cells / "sdfrtp_4.lib").write_text(SDFRTP_4)
    monkeypatch.setattr(project, "BUILD", tmp_path)
    cell = sdfrtp_4()

    def simulate(cell, corner):
        points = {}
        for state in cell.states:
            volts = 1.8 * state[-1] if state != Q_HIGH else 0.02
            sections = [GOOD + [f"v(n_q) = {volts}"]] * len(direct.LADDER)
            points[state] = direct.read_log(log_text(sections), READBACK)
        return points

    monkeypatch.setattr(direct, "simulate", simulate)
    assert direct.main("direct", ["sdfrtp_4"]) == 1
    out, err = capsys.readouterr()
    when = cell.whens[cell.states[Q_HIGH]]
    assert f", 1 not held ({when})" in out
    assert f"direct sky130_fd_sc_hd__sdfrtp_4 {when}: Q reads 0.02 V at gmin 1e-16" in err
    rows = {row["when"]: row for row in read_rows(tmp_path / "check" / "tt" / "sdfrtp_4.direct.csv")}
    assert rows[when]["result"] == "not held"
    assert rows[when]["direct_W"] == ""


# Settling deck

def sources(deck):
    """Each input source's levels in volts over time, from the deck text."""
    waves = {}
    for line in deck.splitlines():
        fields = line.split(None, 3)
        if not line.startswith("v_") or fields[1][2:] in project.SUPPLIES:
            continue
        text = fields[3]
        if text.startswith("pwl("):
            numbers = [float(number) for number in text[4:-1].split()]
            waves[fields[1][2:]] = list(zip(numbers[::2], numbers[1::2]))
        else:
            waves[fields[1][2:]] = [(0.0, float(text))]
    return waves


def edges(wave, rising):
    return [start for (start, low), (_, high) in zip(wave, wave[1:]) if (high > low) == rising and high != low]


def settle(state, text=SDFRTP_4):
    cell = sdfrtp_4(text)
    return direct.settle_deck(cell, SDFRTP_4_PORTS, Path("sdfrtp_4.spice"), "tt", state)


def test_q_high_is_captured_once_and_held():
    # !CLK&!D&RESET_B&!SCD&!SCE&Q: D=1 is captured, D falls while CLK is high, then CLK falls.
    deck = settle(Q_HIGH)
    waves = sources(deck)
    assert edges(waves["CLK"], rising=True) == [1e-9]
    assert edges(waves["CLK"], rising=False) == [3e-9]
    assert edges(waves["D"], rising=False) == [2e-9]
    assert waves["D"][0] == (0.0, 1.8)
    assert waves["RESET_B"] == [(0.0, 1.8)]
    assert [wave[-1][1] for wave in waves.values()] == [0.0, 0.0, 1.8, 0.0, 0.0]
    assert "tran 1e-11 4e-09 3.95e-09 1e-11" in deck.splitlines()
    assert "* phase 1 at 1e-09 s, capture: CLK=1 D=1 RESET_B=1 SCD=0 SCE=0" in deck.splitlines()


def test_q_low_is_cleared_with_the_clock_held():
    # CLK&D&RESET_B&!SCD&!SCE&!Q: the clear pulses while CLK stays high, with no clock edge at all.
    deck = settle((1, 1, 1, 0, 0, 0))
    waves = sources(deck)
    assert waves["CLK"] == [(0.0, 1.8)]
    assert edges(waves["RESET_B"], rising=False) == [1e-9]
    assert edges(waves["RESET_B"], rising=True) == [2e-9]
    assert [wave[-1][1] for wave in waves.values()] == [1.8, 1.8, 1.8, 0.0, 0.0]
    assert "tran 1e-11 5e-09 4.95e-09 1e-11" in deck.splitlines()


def test_q_low_ending_with_clock_low_has_no_rising_edge():
    # !CLK&D&!RESET_B&SCD&SCE&!Q: the clear pulses, is asserted again with the inputs, then CLK falls.
    deck = settle((0, 1, 0, 1, 1, 0))
    waves = sources(deck)
    assert edges(waves["CLK"], rising=True) == []
    assert edges(waves["CLK"], rising=False) == [4e-9]
    assert edges(waves["RESET_B"], rising=False) == [1e-9, 3e-9]
    assert edges(waves["RESET_B"], rising=True) == [2e-9]
    assert [wave[-1][1] for wave in waves.values()] == [0.0, 1.8, 0.0, 1.8, 1.8]


def test_q_low_without_a_clear_captures_next_state_0():
    cell = sdfrtp_4()
    cell.flop.clear = None
    phases = direct.settle_phases(cell, (1, 1, 1, 0, 0, 0))
    assert [name for name, _ in phases] == ["write", "capture", "inputs", "clock"]
    assert phases[0][1] == {"CLK": 0, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 0}
    assert phases[1][1] == {"CLK": 1, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 0}
    assert phases[3][1] == {"CLK": 1, "D": 1, "RESET_B": 1, "SCD": 0, "SCE": 0}


def test_falling_clock_captures_on_its_fall():
    # clocked_on "!CLK" holds with CLK low, so the one edge before the inputs move is a fall.
    deck = settle(Q_HIGH, SDFRTP_4.replace('clocked_on : "CLK"', 'clocked_on : "!CLK"'))
    waves = sources(deck)
    assert edges(waves["CLK"], rising=False) == [1e-9]
    assert edges(waves["CLK"], rising=True) == []
    assert edges(waves["D"], rising=False) == [2e-9]


def differ_or_low(levels):
    return levels["A"] != levels["B"] or not (levels["A"] or levels["B"])


def test_closest_takes_the_nearer_levels_in_both_orders():
    # From A=1 B=1 the nearer A=0 B=1 comes after A=0 B=0, from A=0 B=0 it comes first.
    assert direct.closest({"A": 1, "B": 1}, ["A", "B"], differ_or_low) == {"A": 0, "B": 1}
    assert direct.closest({"A": 0, "B": 0}, ["A", "B"], lambda levels: levels["B"] == 1) == {"A": 0, "B": 1}
    assert direct.closest({"A": 1, "B": 1}, ["A", "B"], lambda levels: False) is None


def test_no_vector_writes_the_level_fails():
    cell = sdfrtp_4()
    cell.flop.next_state = ("and", ("pin", "D"), ("not", ("pin", "D")))
    with pytest.raises(direct.CheckError, match="no input vector gives next_state 1"):
        direct.settle_phases(cell, Q_HIGH)


def test_ladder_deck_sets_nodes_and_reads_q():
    cell = sdfrtp_4()
    nodes = [("n_q", 1.79999), ("x1.a_1592_47", 1.79998)]
    lines = direct.write_deck(cell, SDFRTP_4_PORTS, Path("sdfrtp_4.spice"), "tt", Q_HIGH, nodes).splitlines()
    assert [line for line in lines if line.startswith(".nodeset")] == [
        ".nodeset v(n_q)=1.79999", ".nodeset v(x1.a_1592_47)=1.79998"]
    assert lines.count("print i(v_vpwr) i(v_vpb) v(n_q)") == len(direct.LADDER)
    assert "v_clk n_CLK 0 0.0" in lines and "v_reset_b n_RESET_B 0 1.8" in lines
    assert not any(line.startswith("v_q") for line in lines)


# Raw file of the settling transient

RAW = (CASES / "settle.raw").read_text()


def test_raw_last_point():
    values = direct.read_raw(RAW)
    assert values["time"] == 4e-9
    assert values["v(n_q)"] == 1.79999
    assert values["v(x1.a_27_47)"] == -4.44206e-06


def test_settled_nodes_are_inside_the_instance():
    cell = sdfrtp_4()
    assert direct.settled_nodes(direct.read_raw(RAW), cell, 4e-9) == [
        ("n_q", 1.79999), ("x1.a_1592_47", 1.79998), ("x1.a_27_47", -4.44206e-06)]


def test_transient_that_ends_early_fails():
    with pytest.raises(direct.CheckError, match="ends at 4e-09 s, not 5e-09 s"):
        direct.settled_nodes(direct.read_raw(RAW), sdfrtp_4(), 5e-9)


def test_raw_without_output_fails():
    values = direct.read_raw(RAW)
    del values["v(n_q)"]
    with pytest.raises(direct.CheckError, match="wrote no v\\(n_q\\)"):
        direct.settled_nodes(values, sdfrtp_4(), 4e-9)


@pytest.mark.parametrize("old, new, message", [
    ("No. Points: 2", "No. Points: 3", "holds 16 numbers for 3 points"),
    ("No. Variables: 7", "No. Variables: 6", "lists 7 variables"),
    ("Flags: real", "Flags: complex", "not real"),
    ("Values:", "Data:", "no variable count"),
    ("1.799990000000000e+00", "1.79999O", "unparsed raw file value"),
    (" 1\t4.0", " 2\t4.0", "numbered 2"),
    ("\t6\tv(x1.a_1592_47)", "\t6 v(x1.a 1592_47)", "unparsed raw file variable"),
])
def test_garbled_raw_fails(old, new, message):
    assert old in RAW
    with pytest.raises(direct.CheckError, match=message):
        direct.read_raw(RAW.replace(old, new))


def test_empty_raw_fails():
    with pytest.raises(direct.CheckError):
        direct.read_raw("")


def test_missing_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(direct, "ngspice", lambda folder, deck, log: (0, "No. of Data Rows : 6\n"))
    with pytest.raises(direct.CheckError, match="wrote no .*settle.raw"):
        direct.run_stored(tmp_path, sdfrtp_4(), SDFRTP_4_PORTS, Path("x.spice"), "tt", Q_HIGH)


def test_settling_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(direct, "ngspice", lambda folder, deck, log: (0, "Error: timestep too small\n"))
    with pytest.raises(direct.CheckError, match="exited with 0: Error: timestep too small"):
        direct.run_stored(tmp_path, sdfrtp_4(), SDFRTP_4_PORTS, Path("x.spice"), "tt", Q_HIGH)


def test_real_garbled_settling_deck_fails(tmp_path):
    (tmp_path / "settle.sp").write_text("* garbled\nx1 a b nosuchcell\n.control\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(direct.CheckError, match="settling transient exited with 1"):
        direct.run_stored(tmp_path, sdfrtp_4(), SDFRTP_4_PORTS, Path("x.spice"), "tt", Q_HIGH)


def test_nodeset_on_a_missing_node_fails():
    text = "Warning : Nodeset on non-existent node - x1.a_9, ignored\n" + \
        log_text([GOOD + ["v(n_q) = 1.8"]] * len(direct.LADDER))
    with pytest.raises(direct.CheckError, match="non-existent"):
        direct.read_log(text, READBACK)


# Stored states on the extracted netlist

def stored_run(tmp_path, state, keep_nodesets=True):
    cell = sdfrtp_4()
    netlist = extracted("sdfrtp_4").resolve()
    ports = direct.subckt_ports(netlist.read_text(), cell.name)
    folder = tmp_path / "state"
    folder.mkdir()
    project.write_spiceinit(folder)
    (folder / "settle.sp").write_text(direct.settle_deck(cell, ports, netlist, "tt", state))
    points = direct.run_stored(folder, cell, ports, netlist, "tt", state)
    if not keep_nodesets:
        deck = folder / "deck.sp"
        deck.write_text("".join(line for line in deck.read_text().splitlines(True)
                                if not line.startswith(".nodeset")))
        points = direct.run_deck(folder, READBACK)
    return cell, points


@pytest.mark.parametrize("state", [Q_HIGH, (1, 1, 1, 0, 0, 0)])
def test_real_stored_state_is_held(tmp_path, state):
    cell, points = stored_run(tmp_path, state)
    assert all(point is not None for point in points)
    direct.check_held(points, cell, state, 1.8)
    assert direct.state_power(points, 1.8) > 0


def test_real_state_without_nodesets_is_not_held(tmp_path):
    # Without the settled voltages CLK&D&RESET_B&!SCD&!SCE solves with Q low,
    # which the read-back must catch.
    state = (1, 1, 1, 0, 0, 1)
    cell, points = stored_run(tmp_path, state, keep_nodesets=False)
    with pytest.raises(direct.CheckError, match="Q reads .* V at gmin 1e-16"):
        direct.check_held(points, cell, state, 1.8)


# Kit flip-flops

def kit_flop(cell, text=None):
    return direct.read_cell(text or (CASES / f"{cell}.lib").read_text(), cell)


def state_of(cell, when):
    return direct.minterm(when, cell.pins)


def phase_levels(cell, when):
    phases = direct.settle_phases(cell, state_of(cell, when))
    return [(name, {pin: levels[pin] for pin in cell.inputs}) for name, levels in phases]


def kit_ports(cell):
    return cell.inputs[:] + list(project.SUPPLIES) + cell.outputs


DFRBP_2 = (CASES / "dfrbp_2.lib").read_text()


def test_kit_flops_read():
    for name, clock, holding, outputs, count in [
            ("dfrbp_2", "CLK", 1, {"Q": False, "Q_N": True}, 12), ("dfstp_2", "CLK", 1, {"Q": False}, 12),
            ("dfxtp_4", "CLK", 1, {"Q": False}, 8), ("dfrtn_1", "CLK_N", 0, {"Q": False}, 12),
            ("edfxtp_1", "CLK", 1, {"Q": False}, 16)]:
        cell = kit_flop(name)
        assert (cell.flop.clock, cell.flop.holding, cell.flop.outputs, len(cell.states)) == \
            (clock, holding, outputs, count), name


def test_q_n_is_the_inverse_in_every_state():
    cell = kit_flop("dfrbp_2")
    assert cell.pins == ["CLK", "D", "RESET_B", "Q", "Q_N"]
    assert all(state[3] != state[4] for state in cell.states)
    assert state_of(cell, "RESET_B&CLK&D&!Q&Q_N") == (1, 1, 1, 0, 1)
    assert cell.stored((1, 1, 1, 0, 1)) == 0


def test_preset_sets_q_high_with_the_clock_held():
    cell = kit_flop("dfstp_2")
    assert phase_levels(cell, "CLK&D&SET_B&Q") == [
        ("release", {"CLK": 1, "D": 1, "SET_B": 1}), ("preset", {"CLK": 1, "D": 1, "SET_B": 0}),
        ("release", {"CLK": 1, "D": 1, "SET_B": 1}), ("inputs", {"CLK": 1, "D": 1, "SET_B": 1}),
        ("clock", {"CLK": 1, "D": 1, "SET_B": 1})]
    deck = direct.settle_deck(cell, kit_ports(cell), Path("dfstp_2.spice"), "tt",
                              state_of(cell, "!CLK&!D&SET_B&Q"))
    waves = sources(deck)
    assert edges(waves["SET_B"], rising=False) == [1e-9]
    assert edges(waves["SET_B"], rising=True) == [2e-9]
    assert edges(waves["CLK"], rising=True) == []
    assert edges(waves["CLK"], rising=False) == [4e-9]


def test_preset_flop_captures_q_low():
    cell = kit_flop("dfstp_2")
    assert [name for name, _ in phase_levels(cell, "CLK&D&SET_B&!Q")] == ["write", "capture", "inputs", "clock"]
    assert phase_levels(cell, "CLK&D&SET_B&!Q")[0] == ("write", {"CLK": 0, "D": 0, "SET_B": 1})


def test_flop_without_clear_captures_q_low():
    cell = kit_flop("dfxtp_4")
    assert phase_levels(cell, "CLK&D&!Q") == [
        ("write", {"CLK": 0, "D": 0}), ("capture", {"CLK": 1, "D": 0}),
        ("inputs", {"CLK": 1, "D": 1}), ("clock", {"CLK": 1, "D": 1})]
    waves = sources(direct.settle_deck(cell, kit_ports(cell), Path("dfxtp_4.spice"), "tt",
                                       state_of(cell, "CLK&D&!Q")))
    assert edges(waves["CLK"], rising=True) == [1e-9]
    assert edges(waves["CLK"], rising=False) == []
    assert edges(waves["D"], rising=True) == [2e-9]


def test_falling_clock_flop_captures_on_the_fall():
    cell = kit_flop("dfrtn_1")
    phases = phase_levels(cell, "RESET_B&CLK_N&D&Q")
    assert [name for name, _ in phases] == ["write", "capture", "inputs", "clock"]
    assert (phases[0][1]["CLK_N"], phases[1][1]["CLK_N"]) == (1, 0)
    assert phases[1][1] == {"CLK_N": 0, "D": 1, "RESET_B": 1}
    waves = sources(direct.settle_deck(cell, kit_ports(cell), Path("dfrtn_1.spice"), "tt",
                                       state_of(cell, "RESET_B&CLK_N&D&Q")))
    assert edges(waves["CLK_N"], rising=False) == [1e-9]
    assert edges(waves["CLK_N"], rising=True) == [3e-9]
    assert waves["CLK_N"][0] == (0.0, 1.8)


def test_falling_clock_flop_clears_with_the_clock_low():
    cell = kit_flop("dfrtn_1")
    phases = phase_levels(cell, "RESET_B&CLK_N&D&!Q")
    assert [name for name, _ in phases] == ["release", "clear", "release", "inputs", "clock"]
    assert [levels["CLK_N"] for _, levels in phases] == [0, 0, 0, 0, 1]


@pytest.mark.parametrize("when, stored", [("CLK&D&!DE&!Q", 0), ("CLK&!D&!DE&Q", 1),
                                          ("!CLK&!D&DE&!Q", 0), ("!CLK&D&DE&Q", 1)])
def test_enable_flop_writes_with_de_high(when, stored):
    cell = kit_flop("edfxtp_1")
    phases = phase_levels(cell, when)
    assert phases[0] == ("write", {"CLK": 0, "D": stored, "DE": 1})
    assert phases[1] == ("capture", {"CLK": 1, "D": stored, "DE": 1})
    assert phases[2][1]["DE"] == state_of(cell, when)[2]


def test_enable_flop_next_state_follows_iq_with_de_low():
    flop = kit_flop("edfxtp_1").flop
    assert flop.captured({"CLK": 0, "D": 1, "DE": 0}) is None
    assert flop.captured({"CLK": 0, "D": 1, "DE": 1}) == 1
    assert flop.captured({"CLK": 0, "D": 0, "DE": 1}) == 0


def test_next_state_naming_iq_n_reads_it_inverted():
    text = (CASES / "edfxtp_1.lib").read_text().replace(
        'next_state : "(D&DE) | (IQ&!DE)"', 'next_state : "(D&DE) | (!IQ_N&!DE)"')
    cell = kit_flop("edfxtp_1", text)
    assert phase_levels(cell, "CLK&!D&!DE&Q")[0] == ("write", {"CLK": 0, "D": 1, "DE": 1})


def test_next_state_that_only_follows_iq_fails():
    text = (CASES / "edfxtp_1.lib").read_text().replace('next_state : "(D&DE) | (IQ&!DE)"', 'next_state : "IQ"')
    cell = kit_flop("edfxtp_1", text)
    with pytest.raises(direct.CheckError, match="no input vector gives next_state 1 whatever is stored"):
        direct.settle_phases(cell, state_of(cell, "CLK&D&DE&Q"))


# Read-back of Q and Q_N

READBACK_QN = direct.VECTORS + ["v(n_q)", "v(n_q_n)"]


def held_qn(q_volts, q_n_volts, when):
    cell = kit_flop("dfrbp_2")
    sections = [GOOD + [f"v(n_q) = {q_volts}", f"v(n_q_n) = {q_n_volts}"]] * len(direct.LADDER)
    points = direct.read_log(log_text(sections), READBACK_QN)
    direct.check_held(points, cell, state_of(cell, when), 1.8)


def test_deck_reads_back_q_and_q_n():
    cell = kit_flop("dfrbp_2")
    assert direct.readback(cell) == ["v(n_q)", "v(n_q_n)"]
    lines = direct.write_deck(cell, kit_ports(cell), Path("dfrbp_2.spice"), "tt",
                              state_of(cell, "RESET_B&CLK&D&Q&!Q_N")).splitlines()
    assert lines.count("print i(v_vpwr) i(v_vpb) v(n_q) v(n_q_n)") == len(direct.LADDER)


@pytest.mark.parametrize("q, q_n, when", [
    ("1.8", "2.1e-09", "RESET_B&CLK&D&Q&!Q_N"), ("-0.05", "1.7", "RESET_B&CLK&D&!Q&Q_N")])
def test_q_and_q_n_at_their_levels_pass(q, q_n, when):
    held_qn(q, q_n, when)


@pytest.mark.parametrize("q, q_n, when, message", [
    ("1.8", "1.8", "RESET_B&CLK&D&Q&!Q_N", "Q_N reads 1.8 V at gmin 1e-16, more than 0.18 V from its level 0"),
    ("0.0", "0.9", "RESET_B&CLK&D&!Q&Q_N", "Q_N reads 0.9 V at gmin 1e-16, more than 0.18 V from its level 1"),
    ("0.9", "1.8", "RESET_B&CLK&D&!Q&Q_N", "Q reads 0.9 V")])
def test_wrong_q_or_q_n_level_fails(q, q_n, when, message):
    with pytest.raises(direct.CheckError, match=message):
        held_qn(q, q_n, when)


def test_point_without_q_n_is_dropped():
    sections = [GOOD + ["v(n_q) = 1.8", "v(n_q_n) = 0"]] * len(direct.LADDER)
    sections[2] = GOOD + ["v(n_q) = 1.8"]
    points = direct.read_log(log_text(sections), READBACK_QN)
    assert [point is not None for point in points] == [True, True, False, False, True]


@pytest.mark.parametrize("level", [0, 1])
def test_q_and_q_n_at_one_level_fails(level):
    when = "RESET_B&CLK&D&Q&Q_N" if level else "RESET_B&CLK&D&!Q&!Q_N"
    text = DFRBP_2.replace('"RESET_B&CLK&D&!Q&Q_N"', f'"{when}"')
    with pytest.raises(direct.CheckError) as error:
        kit_flop("dfrbp_2", text)
    state = "CLK&D&RESET_B&Q&Q_N" if level else "CLK&D&RESET_B&!Q&!Q_N"
    assert str(error.value).splitlines() == [
        f'when "{when}": Q and Q_N both at {level} in state {state}, though they show IQ and its inverse IQ_N',
        "no leakage_power for state CLK&D&RESET_B&!Q&Q_N"]


def test_q_and_q_n_against_the_clear_fail():
    text = DFRBP_2.replace('"!RESET_B&CLK&!D&!Q&Q_N"', '"!RESET_B&CLK&!D&Q&!Q_N"')
    with pytest.raises(direct.CheckError) as error:
        kit_flop("dfrbp_2", text)
    assert str(error.value).splitlines()[0] == (
        'when "!RESET_B&CLK&!D&Q&!Q_N": Q at 1 and Q_N at 0 contradict the clear "!RESET_B", '
        "which holds Q at 0 and Q_N at 1 there")


def test_when_without_q_n_fails():
    text = DFRBP_2.replace('"RESET_B&CLK&D&!Q&Q_N"', '"RESET_B&CLK&D&!Q"')
    with pytest.raises(direct.CheckError, match='when "RESET_B&CLK&D&!Q": covers 2 of 32 states'):
        kit_flop("dfrbp_2", text)


# Refused flip-flops

def test_flop_with_clear_and_preset_is_refused():
    with pytest.raises(direct.CheckError) as error:
        kit_flop("dfbbp_1")
    assert "ff has both clear and preset, and the direct run sets cells with one of them" in \
        str(error.value).splitlines()


def test_flop_with_clear_and_preset_fails_the_run(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "cells" / "tt"
    cells.mkdir(parents=True)
    shutil.copy(CASES / "dfbbp_1.lib", cells / "dfbbp_1.lib")
    monkeypatch.setattr(project, "BUILD", tmp_path)
    assert direct.main("direct", ["dfbbp_1"]) == 1
    assert "direct sky130_fd_sc_hd__dfbbp_1: dfbbp_1.lib: ff has both clear and preset" in capsys.readouterr().err
    assert not (tmp_path / "check" / "tt" / "dfbbp_1.direct.csv").exists()


@pytest.mark.parametrize("old, new, message", [
    ('clocked_on : "CLK"; ', "", 'clocked_on "" is not an input pin'),
    ('clocked_on : "CLK";', 'clocked_on : "CLK)";', 'clocked_on "CLK\\)" is not an input pin'),
    ('clocked_on : "CLK";', 'clocked_on : "!!CLK";', 'clocked_on "!!CLK" is not an input pin'),
    (' next_state : "D";', "", "ff has no next_state"),
    ('next_state : "D";', 'next_state : "D&";', 'ff next_state "D&": ends early'),
    ('next_state : "D";', 'next_state : "D|IQ_X";', 'next_state "D\\|IQ_X" names IQ_X, not an input pin or a variable'),
    ('clear : "!RESET_B";', 'clear : "!IQ";', 'ff clear "!IQ" names IQ, not an input pin'),
    ('clear : "!RESET_B";', 'clear : "!RESET_B"; enable : "D";', "ff has enable, which the direct run does not model"),
    ('function : "IQ_N";', 'function : "IQ";', "2 output pins that show ff variable IQ \\(Q, Q_N\\)"),
])
def test_garbled_or_missing_ff_attribute_fails(old, new, message):
    assert old in DFRBP_2
    with pytest.raises(direct.CheckError, match=message):
        kit_flop("dfrbp_2", DFRBP_2.replace(old, new, 1))


# Kit flip-flops on the kit netlist

def kit_netlist(cell, folder):
    """The kit's schematic subcircuit of one cell, with widths and lengths in
    microns as the extracted netlists give them, as a stand-in for signoff's netlist."""
    text = project.kit_spice().read_text()
    start = text.index(f".subckt {cell} ")
    body = text[start:text.index(".ends", start)] + ".ends\n"
    body = re.sub(r"\b([wl])=([0-9.e+]+)u\b", lambda match: f"{match.group(1)}={float(match.group(2)) * 1e-6:g}", body)
    path = folder / f"{cell}.spice"
    path.write_text(body.replace("#", ""))
    return path.resolve()


@pytest.mark.parametrize("name, when", [
    ("dfrbp_2", "RESET_B&CLK&D&Q&!Q_N"), ("dfrbp_2", "RESET_B&!CLK&D&!Q&Q_N"), ("dfstp_2", "SET_B&!CLK&!D&Q"),
    ("dfxtp_4", "CLK&D&!Q"), ("dfrtn_1", "RESET_B&CLK_N&!D&Q"), ("edfxtp_1", "CLK&D&!DE&!Q")])
def test_real_kit_flop_state_is_held(tmp_path, name, when):
    cell = kit_flop(name)
    state = state_of(cell, when)
    netlist = kit_netlist(cell.name, tmp_path)
    ports = direct.subckt_ports(netlist.read_text(), cell.name)
    folder = tmp_path / "state"
    folder.mkdir()
    project.write_spiceinit(folder)
    (folder / "settle.sp").write_text(direct.settle_deck(cell, ports, netlist, "tt", state))
    points = direct.run_stored(folder, cell, ports, netlist, "tt", state)
    assert all(point is not None for point in points)
    direct.check_held(points, cell, state, 1.8)
    assert direct.state_power(points, 1.8) > 0
