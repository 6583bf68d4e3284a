import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from muvec import power, project
from muvec.project import KitError

CASES = Path(__file__).parent / "cases" / "power"
NAND2 = CASES / "nand2_1.lib"
SWAPPED = CASES / "nand2_1.swapped.lib"
INV = CASES / "inv_1.lib"
CAPTURED = (CASES / "nand2_1_inv_1.forced.txt").read_text()
CAPTURED_PORTS = {"nand2_1_A": 1, "nand2_1_B": 0, "inv_1_A": 1}
NAND2_STATES = {"!A&!B": 0.0201e-9, "!A&B": 0.0347e-9, "A&!B": 0.0412e-9, "A&B": 1.234e-9}
ROW = " 0.000000e+00 0.000000e+00 2.640000e-11 2.640000e-11 inv_1\n"


def variant(tmp_path, name, changes, source=NAND2):
    text = source.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def without_group(tmp_path, name, when, cell_leakage):
    """The nand2 case with the group of one state left out."""
    text = NAND2.read_text()
    start = text.index(f'    leakage_power () {{\n      when : "{when}";')
    end = text.index("    }\n", start) + len("    }\n")
    text = text[:start] + text[end:]
    text = text.replace("cell_leakage_power : 0.3325;", f"cell_leakage_power : {cell_leakage};")
    path = tmp_path / name
    path.write_text(text)
    return path


def half(path):
    return power.hand_figures([power.read_cell(path)], "half")


# Hand figures

def test_forced_state_in_watts():
    cell = power.read_cell(NAND2)
    assert power.forced_levels(cell) == {"A": 1, "B": 0}
    when, watts = power.forced_leakage(cell, power.forced_levels(cell))
    assert when == "A&!B"
    assert watts == pytest.approx(0.0412e-9, rel=1e-12)


def test_every_state_distinct():
    cell = power.read_cell(NAND2)
    for state in cell.states:
        levels = {pin: int(f"!{pin}" not in state.when) for pin in cell.inputs}
        assert power.forced_leakage(cell, levels) == (state.when, pytest.approx(NAND2_STATES[state.when]))
    assert len(set(NAND2_STATES.values())) == 4


def test_unit_scale(tmp_path):
    picowatts = variant(tmp_path, "nand2_1.pW.lib", [('"1nW"', '"1pW"')])
    cell = power.read_cell(picowatts)
    assert power.forced_leakage(cell, power.forced_levels(cell))[1] == pytest.approx(0.0412e-12, rel=1e-12)
    assert cell.cell_leakage == pytest.approx(0.3325e-12, rel=1e-12)


def test_factor_1000_caught(tmp_path):
    picowatts = variant(tmp_path, "nand2_1.pW.lib", [('"1nW"', '"1pW"')])
    figures, _ = power.hand_figures([power.read_cell(picowatts)], "forced")
    _, problems = power.compare(figures, {"nand2_1": 4.12e-11}, 4.12e-11)
    assert any("nand2_1 A&!B" in problem for problem in problems), problems
    figures, _ = power.hand_figures([power.read_cell(NAND2)], "forced")
    assert power.compare(figures, {"nand2_1": 4.12e-11}, 4.12e-11)[1] == []


def test_bad_unit_fails(tmp_path):
    with pytest.raises(KitError, match="not a Liberty power unit"):
        power.read_cell(variant(tmp_path, "unit.lib", [('"1nW"', '"1xW"')]))


@pytest.mark.parametrize("count", [1, 2, 3, 4, 5, 6])
def test_forced_vector_alternates(count):
    inputs = [f"I{position}" for position in range(count)]
    cell = power.Cell("sky130_fd_sc_hd__test", NAND2, inputs, ["Y"], [], 1e-12)
    levels = power.forced_levels(cell)
    assert [levels[pin] for pin in inputs] == [1, 0, 1, 0, 1, 0][:count]


def test_forced_without_its_state_fails(tmp_path):
    cell = power.read_cell(without_group(tmp_path, "three.lib", "A&!B", 0.032))
    with pytest.raises(KitError, match=r"0 when strings hold at A=1 B=0 \(none\), not one"):
        power.forced_leakage(cell, power.forced_levels(cell))


def test_forced_with_two_states_fails(tmp_path):
    cell = power.read_cell(variant(tmp_path, "twice.lib", [('when : "!A&B"', 'when : "A"')]))
    with pytest.raises(KitError, match='2 when strings hold at A=1 B=0 \\("A" "A&!B"\\)'):
        power.forced_leakage(cell, power.forced_levels(cell))


def test_half_even_count():
    figures, problems = half(NAND2)
    assert problems == []
    assert figures["nand2_1"][1] == pytest.approx(sum(NAND2_STATES.values()) / 4, rel=1e-12)
    figures, problems = half(INV)
    assert problems == []
    assert figures["inv_1"][1] == pytest.approx((0.0158e-9 + 0.0264e-9) / 2, rel=1e-12)


def test_half_odd_count(tmp_path):
    # Three of the four states, so cell_leakage_power fills the quarter that no group covers.
    figures, problems = half(without_group(tmp_path, "three.lib", "A&B", 0.032))
    assert problems == []
    assert figures["nand2_1"][1] == pytest.approx((0.0201e-9 + 0.0347e-9 + 0.0412e-9) / 3, rel=1e-12)


def test_half_cell_leakage_off_mean_fails(tmp_path):
    figures, problems = half(without_group(tmp_path, "three.lib", "A&B", 0.5))
    assert figures["nand2_1"][1] == pytest.approx((0.0201e-9 + 0.0347e-9 + 0.0412e-9) / 4 + 0.5e-9 / 4)
    assert any("mean of the states" in problem for problem in problems), problems
    _, problems = half(variant(tmp_path, "off.lib", [("cell_leakage_power : 0.3325;", "cell_leakage_power : 0.334;")]))
    assert len(problems) == 1 and "cell_leakage_power 3.340000e-10 W" in problems[0], problems


def test_other_power_pin_fails(tmp_path):
    path = variant(tmp_path, "vpb.lib", [('related_pg_pin : "VPWR";\n    }\n    leakage_power () {\n      when : "!A&B"',
                                          'related_pg_pin : "VPB";\n    }\n    leakage_power () {\n      when : "!A&B"')])
    with pytest.raises(KitError, match="related to VPB, not the primary power pin VPWR"):
        power.read_cell(path)


def test_when_on_unknown_pin_fails(tmp_path):
    with pytest.raises(KitError, match="names C, not an input pin"):
        power.read_cell(variant(tmp_path, "pin.lib", [('when : "A&B"', 'when : "A&C"')]))


def test_missing_cell_file_fails(tmp_path):
    with pytest.raises(KitError, match="cell file missing"):
        power.read_cell(tmp_path / "none.lib")


# Limit

def test_limit_edges():
    assert power.within(1.000999e-12, 1e-12)
    assert power.within(0.999001e-12, 1e-12)
    assert not power.within(1.001001e-12, 1e-12)
    assert not power.within(0.998999e-12, 1e-12)


@pytest.mark.parametrize("reported, failing", [(4.12411e-11, False), (4.12419e-11, True),
                                               (4.11589e-11, False), (4.11581e-11, True)])
def test_limit_in_comparison(reported, failing):
    figures, _ = power.hand_figures([power.read_cell(NAND2)], "forced")
    _, problems = power.compare(figures, {"nand2_1": reported}, reported)
    assert bool(problems) == failing, problems


# sta's output

def test_parse_captured_output():
    version, instances, total = power.parse_report(CAPTURED, "forced", CAPTURED_PORTS)
    assert version == "3.1.0"
    assert instances == {"nand2_1": 4.12e-11, "inv_1": 2.64e-11}
    assert total == 6.76e-11


@pytest.mark.parametrize("old, new, message", [
    (ROW, " 0.000000e+00 0.000000e+00 2.640000e-11 inv_1\n", "unparsed line 22"),
    (ROW, " 0.000000e+00 0.000000e+00 -nan 2.640000e-11 inv_1\n", "unparsed line 22"),
    (ROW, ROW + "inv_1 2.64e-11\n", "unparsed line 23"),
    ("case inv_1_A 1\n", "case inv_1_A 0\n", "different inv_1_A"),
    ("case inv_1_A 1\n", "", "missing inv_1_A"),
    ("case forced", "case half", "ran case half"),
    ("report end\n", "", "not design, instances and end"),
    ("Total ", "Totals ", "unparsed line 15"),
    ("report design\n", "report design\nWarning 1140: cells.lib line 2, library muvec_tt already exists.\n",
     "sta: Warning 1140"),
    ("report end\n", "report end\nError: report_power failed\n", "sta: Error"),
    (CAPTURED, "", "printed nothing"),
])
def test_garbled_output_fails(old, new, message):
    assert old in CAPTURED
    with pytest.raises(KitError, match=message):
        power.parse_report(CAPTURED.replace(old, new), "forced", CAPTURED_PORTS)


def half_output(line="duty inv_1_A 0.5\n"):
    text = CAPTURED.replace("case forced", "case half")
    text = text.replace("case nand2_1_A 1\n", "duty nand2_1_A 0.5\n").replace("case nand2_1_B 0\n", "duty nand2_1_B 0.5\n")
    return text.replace("case inv_1_A 1\n", line)


def test_half_output():
    ports = {"nand2_1_A": 0.5, "nand2_1_B": 0.5, "inv_1_A": 0.5}
    assert power.parse_report(half_output(), "half", ports)[1] == {"nand2_1": 4.12e-11, "inv_1": 2.64e-11}
    with pytest.raises(KitError, match="unparsed line 4: duty inv_1_A half"):
        power.parse_report(half_output("duty inv_1_A half\n"), "half", ports)
    with pytest.raises(KitError, match="different inv_1_A"):
        power.parse_report(half_output("duty inv_1_A 1\n"), "half", ports)


def test_total_row_required():
    text = "".join(line + "\n" for line in CAPTURED.splitlines() if not line.startswith(("Total", "    ")))
    with pytest.raises(KitError, match="no Total row"):
        power.parse_report(text, "forced", CAPTURED_PORTS)


def test_missing_instance_fails():
    ports = {"nand2_1_A": 1, "nand2_1_B": 0, "inv_1_A": 1}
    _, instances, total = power.parse_report(CAPTURED.replace(ROW, ""), "forced", ports)
    figures, _ = power.hand_figures([power.read_cell(NAND2), power.read_cell(INV)], "forced")
    _, problems = power.compare(figures, instances, total)
    assert "inv_1: missing from sta's report" in problems


def test_extra_instance_fails():
    _, instances, total = power.parse_report(CAPTURED, "forced", CAPTURED_PORTS)
    figures, _ = power.hand_figures([power.read_cell(NAND2)], "forced")
    _, problems = power.compare(figures, instances, total)
    assert "inv_1: in sta's report but not a checked cell" in problems
    assert any(problem.startswith("total:") for problem in problems)


def test_duplicate_instance_fails():
    with pytest.raises(KitError, match="inv_1 is reported twice"):
        power.parse_report(CAPTURED.replace(ROW, ROW + ROW), "forced", CAPTURED_PORTS)


# Library for the run

def test_two_cell_files_warn_in_one_run(tmp_path):
    assert shutil.which("sta"), "sta is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {NAND2}\nread_liberty {INV}\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert "Warning 1140" in result.stdout + result.stderr


def test_merge_keeps_every_cell(tmp_path):
    merged = power.merge_cells([NAND2, INV], tmp_path / "cells.lib")
    text = merged.read_text()
    assert text.count('library ("muvec_tt")') == 1
    assert 'cell ("sky130_fd_sc_hd__nand2_1")' in text and 'cell ("sky130_fd_sc_hd__inv_1")' in text


def test_merge_of_other_header_fails(tmp_path):
    other = variant(tmp_path, "inv_1.lib", [("nom_temperature : 25;", "nom_temperature : 85;")], source=INV)
    with pytest.raises(KitError, match="another library header"):
        power.merge_cells([NAND2, other], tmp_path / "cells.lib")


def test_merge_of_cell_twice_fails(tmp_path):
    with pytest.raises(KitError, match="is in both"):
        power.merge_cells([NAND2, SWAPPED], tmp_path / "cells.lib")


def test_merge_of_missing_file_fails(tmp_path):
    with pytest.raises(KitError, match="cell file missing"):
        power.merge_cells([NAND2, tmp_path / "none.lib"], tmp_path / "cells.lib")


# Runs of sta

def test_cases_pass(tmp_path):
    lines, problems = power.check([NAND2, INV], [NAND2, INV], tmp_path)
    assert problems == [], "\n".join(lines + problems)
    assert any(re.match(r"^  nand2_1 +A&!B ", line) for line in lines)
    assert sum(line.startswith("  total") for line in lines) == 4

    # every vector of both cells in the vectors case
    for name, when in (("nand2_1_00", "!A&!B"), ("nand2_1_01", "!A&B"), ("nand2_1_10", "A&!B"),
                       ("nand2_1_11", "A&B"), ("inv_1_0", "!A"), ("inv_1_1", "A")):
        assert any(re.match(rf"^  {name} +{re.escape(when)} ", line) for line in lines), name


def test_swapped_when_fails(tmp_path):
    lines, problems = power.check([SWAPPED], [NAND2], tmp_path)
    assert any(problem.startswith("nand2_1 A&!B: sta 3.470000e-11 W, hand 4.120000e-11 W") for problem in problems), \
        "\n".join(lines + problems)


def test_unit_on_sta_side(tmp_path):
    picowatts = variant(tmp_path, "nand2_1.pW.lib", [('"1nW"', '"1pW"')])
    _, problems = power.check([picowatts], [picowatts], tmp_path / "pW")
    assert problems == []
    _, problems = power.check([NAND2], [picowatts], tmp_path / "mixed")
    # forced: one instance and the total; vectors: four instances and the total; half and uneven: one and the total
    assert len(problems) == 11 and all("+99900.000%" in problem for problem in problems), problems


def test_odd_count_follows_opensta(tmp_path):
    # sta's own figure for three groups and a cell_leakage_power off their mean
    path = without_group(tmp_path, "three.lib", "A&B", 0.5)
    lines, problems = power.check([path], [path], tmp_path / "run")
    assert [problem for problem in problems if "sta " in problem] == [], "\n".join(lines + problems)
    assert any("mean of the states" in problem for problem in problems)


def test_sta_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError, match="sta is not on PATH"):
        power.run_sta(NAND2, tmp_path / "top.v", "forced", {}, tmp_path / "forced.log")
    _, problems = power.check([NAND2], [NAND2], tmp_path / "run")
    assert problems == ["forced: sta is not on PATH", "vectors: sta is not on PATH",
                        "half: sta is not on PATH", "uneven: sta is not on PATH"]


def test_sta_error_fails(tmp_path):
    netlist = power.write_netlist([power.read_cell(NAND2)], tmp_path / "top.v")
    with pytest.raises(KitError, match="sta exited with 1"):
        power.run_sta(tmp_path / "none.lib", netlist, "forced", {"nand2_1_A": 1, "nand2_1_B": 0},
                      tmp_path / "forced.log")


def test_input_without_level_fails(tmp_path):
    library = power.merge_cells([NAND2], tmp_path / "cells.lib")
    netlist = power.write_netlist([power.read_cell(NAND2)], tmp_path / "top.v")
    with pytest.raises(KitError, match="sta exited with 1"):
        power.run_sta(library, netlist, "forced", {"nand2_1_A": 1}, tmp_path / "forced.log")
    assert "input nand2_1_B has no level" in (tmp_path / "forced.log").read_text()


# Step

def step(tmp_path, monkeypatch, cells, merged=(), written=None):
    """The power step on the cells given; merged names the cells of the written library, whose file is written."""
    data = {"listed": list(cells), "cells": {cell: {"refused": refused} for cell, (_, refused) in cells.items()}}
    folder = tmp_path / "cells"
    folder.mkdir(exist_ok=True)
    for cell, (source, _) in cells.items():
        if source == "unsolved":
            (folder / f"{cell}.unsolved").write_text(f"{cell} tt: 1 of 2 states unsolved\n")
        elif source is not None:
            shutil.copy(source, folder / f"{cell}.lib")
    check = tmp_path / "check"
    check.mkdir(exist_ok=True)
    if merged is not None:
        decision = {"cells": {cell: {"merged": cell in merged} for cell in cells}}
        (check / "library.json").write_text(json.dumps(decision))
    library = tmp_path / "lib" / "muvec.lib"
    if written is not None:
        library.parent.mkdir(exist_ok=True)
        shutil.copy(written, library)
    monkeypatch.setattr(power.kit, "load", lambda corner: data)
    monkeypatch.setattr(project, "cell_liberty", lambda corner, cell: folder / f"{cell}.lib")
    monkeypatch.setattr(project, "unsolved_file", lambda corner, cell: folder / f"{cell}.unsolved")
    monkeypatch.setattr(project, "check_folder", lambda corner: check)
    monkeypatch.setattr(project, "library_file", lambda corner: library)
    return power.main("power", ["--corner", "tt"])


def test_step_names_cells_not_checked(tmp_path, monkeypatch, capsys):
    status = step(tmp_path, monkeypatch, {"nand2_1": (NAND2, None), "inv_1": ("unsolved", None),
                                          "dlrtp_1": (None, "has a latch group")})
    out = capsys.readouterr().out
    assert status == 0, out
    assert "inv_1: not checked, unsolved states" in out
    assert "dlrtp_1: not checked, refused by the kit step" in out
    assert re.search(r"nand2_1 +A&!B ", out)
    assert (tmp_path / "check" / "power" / "power.txt").read_text().endswith("PASS\n")
    assert "written library: not checked, it holds no cell" in out
    assert out.endswith("power tt: every figure within 0.1% of the hand figure\n")


def test_step_without_cell_file_fails(tmp_path, monkeypatch, capsys):
    status = step(tmp_path, monkeypatch, {"nand2_1": (NAND2, None), "inv_1": (None, None)})
    assert status == 1
    assert "inv_1: no cell file" in capsys.readouterr().err


def test_step_with_nothing_to_check_fails(tmp_path, monkeypatch, capsys):
    status = step(tmp_path, monkeypatch, {"inv_1": ("unsolved", None)})
    assert status == 1
    assert "no cell file to check" in capsys.readouterr().err


def test_step_checks_the_written_library(tmp_path, monkeypatch, capsys):
    status = step(tmp_path, monkeypatch, {"nand2_1": (NAND2, None), "inv_1": ("unsolved", None)},
                  merged=["nand2_1"], written=NAND2)
    out = capsys.readouterr().out
    assert status == 0, out
    assert re.search(r"written library: +nand2_1 +A&!B ", out)
    assert (tmp_path / "check" / "power" / "written" / "cells.lib").is_file()


def test_step_with_a_written_library_off_its_cells_fails(tmp_path, monkeypatch, capsys):
    changed = tmp_path / "changed.lib"
    changed.write_text(NAND2.read_text().replace('when : "A&!B"', 'when : "!A&B"', 1))
    status = step(tmp_path, monkeypatch, {"nand2_1": (NAND2, None)}, merged=["nand2_1"], written=changed)
    assert status == 1
    assert "written library: " in capsys.readouterr().err


def test_step_without_the_library_decision_fails(tmp_path, monkeypatch):
    with pytest.raises(KitError, match="library.json is missing"):
        step(tmp_path, monkeypatch, {"nand2_1": (NAND2, None)}, merged=None)


# Flip-flops and three-state outputs

EBUFN = CASES / "ebufn_8.lib"
SDFRTP = CASES / "sdfrtp_4.lib"
FLOP_CAPTURED = (CASES / "ebufn_8_sdfrtp_4.forced.txt").read_text()
FLOP_PORTS = {f"{name}_{pin}": level for name, pins in (
    ("ebufn_8", {"A": 1, "TE_B": 0}),
    ("sdfrtp_4", {"CLK": 1, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 1}),
    ("sdfrtp_4_unknown", {"CLK": 1, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 1})) for pin, level in pins.items()}
FLOP_STORED = {"sdfrtp_4/Q": 0}
FLOP_INPUTS = ["CLK", "D", "RESET_B", "SCD", "SCE"]
UNEVEN_Q = 0.7 * (1 - 0.6) + 0.9 * 0.6


def flop_figure(cell, q_duty, duties):
    """The duty sum written out, with the stored output at a given duty."""
    duties = dict(duties, Q=q_duty)
    weighted, covered = 0.0, 0.0
    for state in cell.states:
        weight = 1.0
        for literal in state.when.split("&"):
            pin = literal.lstrip("!")
            weight *= 1.0 - duties[pin] if literal.startswith("!") else duties[pin]
        weighted += weight * state.watts
        covered += weight
    return weighted + cell.cell_leakage * (1.0 - covered)


def test_generated_cases_current(tmp_path):
    shutil.copy(NAND2, tmp_path)
    subprocess.run([sys.executable, str(CASES / "make_cells.py")], cwd=tmp_path, check=True)
    for name in ("ebufn_8.lib", "sdfrtp_4.lib"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_flop_read():
    cell = power.read_cell(SDFRTP)
    assert cell.inputs == FLOP_INPUTS and cell.outputs == ["Q"]
    assert cell.stored == {"Q": False}
    assert len(cell.states) == 48
    assert len({state.watts for state in cell.states}) == 48
    assert cell.cell_leakage == pytest.approx(sum(state.watts for state in cell.states) / 48, rel=1e-6)
    assert power.read_cell(EBUFN).stored == {}


def test_flop_states_each_hold_once():
    cell = power.read_cell(SDFRTP)
    states = power.cell_states(cell)
    assert len(states) == 48
    assert not any(levels["RESET_B"] == 0 and shown["Q"] == 1 for levels, shown in states)
    whens = [power.forced_leakage(cell, {**levels, **shown})[0] for levels, shown in states]
    assert sorted(whens) == sorted(state.when for state in cell.states)


@pytest.mark.parametrize("levels, expected", [
    ({"CLK": 1, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 1}, 0),
    ({"CLK": 1, "D": 0, "RESET_B": 1, "SCD": 1, "SCE": 1}, 1),
    ({"CLK": 1, "D": 1, "RESET_B": 1, "SCD": 0, "SCE": 0}, 1),
    ({"CLK": 1, "D": 1, "RESET_B": 0, "SCD": 1, "SCE": 0}, 0),
])
def test_stored_level(levels, expected):
    assert power.stored_levels(power.read_cell(SDFRTP), levels) == {"Q": expected}


def test_forced_flop_placements():
    placed = {name: (levels, stored) for name, _, levels, stored in
              power.placements([power.read_cell(SDFRTP)], "forced")}
    assert placed == {"sdfrtp_4": ({"CLK": 1, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 1}, {"Q": 0}),
                      "sdfrtp_4_unknown": ({"CLK": 1, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 1}, None)}
    figures, problems = power.hand_figures([power.read_cell(SDFRTP)], "forced")
    assert problems == []
    assert figures["sdfrtp_4"] == ("CLK&!D&RESET_B&!SCD&SCE&!Q", pytest.approx(0.016e-9))
    assert figures["sdfrtp_4_unknown"] == ("Q unknown at duty 0.5", pytest.approx(0.0335e-9))


def test_inverted_output(tmp_path):
    path = variant(tmp_path, "qn.lib", [('function : "IQ";\n      related', 'function : "IQ_N";\n      related')],
                   source=SDFRTP)
    cell = power.read_cell(path)
    assert cell.stored == {"Q": True}
    assert power.stored_levels(cell, {"CLK": 1, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 1}) == {"Q": 1}
    assert power.variable_duties(cell, power.case_duties(cell, "uneven"))["Q"] == pytest.approx(1 - UNEVEN_Q)
    # the clear forces IQ low, so IQ_N and the output high
    assert all(shown["Q"] == 1 for levels, shown in power.cell_states(cell) if levels["RESET_B"] == 0)


def test_clear_and_preset_together_fail(tmp_path):
    path = variant(tmp_path, "preset.lib", [('clear : "!RESET_B";\n      clocked_on',
                                             'clear : "!RESET_B";\n      preset : "!SCE";\n      clocked_on')],
                   source=SDFRTP)
    cell = power.read_cell(path)
    assert power.stored_levels(cell, {"CLK": 0, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 0}) == {"Q": 1}
    with pytest.raises(KitError, match="clear and preset both asserted at CLK=0 D=0 RESET_B=0 SCD=0 SCE=0"):
        power.stored_levels(cell, {"CLK": 0, "D": 0, "RESET_B": 0, "SCD": 0, "SCE": 0})


def test_uneven_duties():
    cell = power.read_cell(SDFRTP)
    duties = power.case_duties(cell, "uneven")
    assert duties == {"CLK": 0.2, "D": 0.7, "RESET_B": 0.4, "SCD": 0.9, "SCE": 0.6}
    assert power.variable_duties(cell, duties)["Q"] == pytest.approx(UNEVEN_Q)
    six = power.Cell("sky130_fd_sc_hd__test", NAND2, [f"I{position}" for position in range(6)], ["Y"], [], 1e-12)
    assert list(power.case_duties(six, "uneven").values()) == [0.2, 0.7, 0.4, 0.9, 0.6, 0.2]
    with pytest.raises(KitError, match="case skewed is not one of"):
        power.case_duties(six, "skewed")


def test_uneven_figure_follows_next_state_alone():
    cell = power.read_cell(SDFRTP)
    duties = power.case_duties(cell, "uneven")
    figure = power.duty_leakage(cell, duties)
    assert figure == pytest.approx(flop_figure(cell, UNEVEN_Q, duties), rel=1e-12)

    # Q held low by the clear, Q after the test_cell's next_state (D) or Q at 0.5
    # would each miss by more than the limit
    for other in (UNEVEN_Q * duties["RESET_B"], duties["D"], 0.5):
        assert not power.within(flop_figure(cell, other, duties), figure)


def test_half_flop_is_mean():
    figures, problems = half(SDFRTP)
    assert problems == []
    assert figures["sdfrtp_4"][1] == pytest.approx(0.0335e-9, rel=1e-6)


def test_half_flop_off_half(tmp_path):
    # next_state D&SCE sits at a duty of 0.25, so only cell_leakage_power is held to the mean
    path = variant(tmp_path, "and.lib", [('next_state : "(D&!SCE) | (SCD&SCE)"', 'next_state : "D&SCE"')],
                   source=SDFRTP)
    figures, problems = half(path)
    assert problems == []
    cell = power.read_cell(path)
    assert figures["sdfrtp_4"][1] == pytest.approx(flop_figure(cell, 0.25, {pin: 0.5 for pin in FLOP_INPUTS}))
    off = variant(tmp_path, "off.lib", [("cell_leakage_power : 0.0335;", "cell_leakage_power : 0.03354;")], source=path)
    _, problems = half(off)
    assert len(problems) == 1 and "differs from the mean of the states" in problems[0], problems
    near = variant(tmp_path, "near.lib", [("cell_leakage_power : 0.0335;", "cell_leakage_power : 0.03353;")],
                   source=path)
    assert half(near)[1] == []


@pytest.mark.parametrize("changes, message", [
    ([('when : "CLK&D&RESET_B&SCD&SCE&Q"', 'when : "CLK&D&RESET_B&SCD&SCE&IQ"')],
     "names IQ, not an input pin or a stored output"),
    ([('next_state : "(D&!SCE) | (SCD&SCE)"', 'next_state : "(D&!SCE) | (SCX&SCE)"')],
     "next_state '\\(D&!SCE\\) \\| \\(SCX&SCE\\)' names SCX, not an input pin"),
    ([('next_state : "(D&!SCE) | (SCD&SCE)"', 'next_state : "(D&!SCE) | (SCD&SCE"')], "unbalanced parentheses"),
    ([('function : "IQ";\n      related', 'function : "!IQ";\n      related')], "is not a plain ff variable"),
    ([('function : "IQ";\n      related', 'function : "D";\n      related')], "shows on no output pin"),
    ([('    ff ("IQ", "IQ_N") {\n      clear', '    latch ("IQ", "IQ_N") {\n      clear')],
     "has a latch group"),
    ([('ff ("IQ", "IQ_N") {\n      clear', 'ff ("IQ") {\n      clear')], "ff names 1 variables"),
    ([('      clocked_on : "CLK";\n      next', '      next')], "has 0 clocked_on attributes"),
    ([('      clear : "!RESET_B";\n      clocked_on', '      clear : "!RESET_B";\n      clear_preset_var1 : L;\n'
                                                     '      clocked_on')], "has clear_preset_var1"),
])
def test_garbled_flop_fails(tmp_path, changes, message):
    with pytest.raises(KitError, match=message):
        power.read_cell(variant(tmp_path, "garbled.lib", changes, source=SDFRTP))


def test_test_cell_without_ff_fails(tmp_path):
    text = SDFRTP.read_text()
    start = text.index('    ff ("IQ", "IQ_N") {')
    end = text.index("    }\n", start) + len("    }\n")
    path = tmp_path / "bare.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(KitError, match="has a test_cell but no ff group of its own"):
        power.read_cell(path)


def test_when_on_three_state_output_fails(tmp_path):
    with pytest.raises(KitError, match="names Z, not an input pin$"):
        power.read_cell(variant(tmp_path, "z.lib", [('when : "A&TE_B"', 'when : "A&Z"')], source=EBUFN))


def test_flop_group_on_no_state_fails(tmp_path):
    # a Q=1 group under the clear: OpenSTA would never read it
    extra = ('    leakage_power () {\n      when : "!CLK&!D&!RESET_B&!SCD&!SCE&Q";\n      value : 0.077;\n'
             '      related_pg_pin : "VPWR";\n    }\n  }\n}\n')
    path = tmp_path / "extra.lib"
    path.write_text(SDFRTP.read_text().removesuffix("  }\n}\n") + extra)
    _, problems = power.hand_figures([power.read_cell(path)], "vectors")
    assert problems == ['sdfrtp_4: when "!CLK&!D&!RESET_B&!SCD&!SCE&Q" holds at no state of the cell']
    assert power.hand_figures([power.read_cell(SDFRTP)], "vectors")[1] == []


def test_flop_state_without_group_fails(tmp_path):
    path = variant(tmp_path, "lost.lib", [('when : "CLK&!D&RESET_B&!SCD&SCE&!Q"', 'when : "CLK&!D&RESET_B&!SCD&SCE&Q"')],
                   source=SDFRTP)
    with pytest.raises(KitError, match=r"0 when strings hold at CLK=1 D=0 RESET_B=1 SCD=0 SCE=1 Q=0 \(none\)"):
        power.hand_figures([power.read_cell(path)], "forced")


@pytest.mark.parametrize("scale, failing", [(1.00099, False), (1.00101, True), (0.99901, False), (0.99899, True)])
def test_flop_limit(scale, failing):
    figures, _ = power.hand_figures([power.read_cell(SDFRTP)], "uneven")
    watts = figures["sdfrtp_4"][1]
    _, problems = power.compare(figures, {"sdfrtp_4": watts * scale}, watts * scale)
    assert bool(problems) == failing, problems


def test_parse_flop_output():
    version, instances, total = power.parse_report(FLOP_CAPTURED, "forced", FLOP_PORTS, FLOP_STORED)
    assert instances == {"ebufn_8": 4.66e-11, "sdfrtp_4_unknown": 3.35e-11, "sdfrtp_4": 1.6e-11}
    assert total == 9.61e-11


@pytest.mark.parametrize("old, new, message", [
    ("stored sdfrtp_4/Q 0\n", "", "stored outputs other than asked: missing sdfrtp_4/Q"),
    ("stored sdfrtp_4/Q 0\n", "stored sdfrtp_4/Q 1\n", "stored outputs other than asked: missing none, different sdfrtp_4/Q"),
    ("stored sdfrtp_4/Q 0\n", "stored sdfrtp_4/Q 0\nstored sdfrtp_4_unknown/Q 0\n", "different sdfrtp_4_unknown/Q"),
    ("stored sdfrtp_4/Q 0\n", "stored sdfrtp_4/Q X\n", "unparsed line 14"),
])
def test_garbled_flop_output_fails(old, new, message):
    with pytest.raises(KitError, match=message):
        power.parse_report(FLOP_CAPTURED.replace(old, new), "forced", FLOP_PORTS, FLOP_STORED)


def test_unasked_stored_duty_fails():
    text = half_output().replace("report design\n", "stored nand2_1/Y 0\nreport design\n")
    with pytest.raises(KitError, match="stored outputs other than asked: missing none, different nand2_1/Y"):
        power.parse_report(text, "half", {"nand2_1_A": 0.5, "nand2_1_B": 0.5, "inv_1_A": 0.5})


def test_stored_pin_missing_from_design_fails(tmp_path):
    library = power.merge_cells([NAND2], tmp_path / "cells.lib")
    netlist = power.write_netlist([power.read_cell(NAND2)], tmp_path / "top.v")
    with pytest.raises(KitError, match="sta exited with 1"):
        power.run_sta(library, netlist, "forced", {"nand2_1_A": 1, "nand2_1_B": 0}, tmp_path / "forced.log",
                      {"nand2_1/Q": 1})
    assert "stored output nand2_1/Q is not one pin of the design" in (tmp_path / "forced.log").read_text()


def test_input_without_duty_fails(tmp_path):
    library = power.merge_cells([NAND2], tmp_path / "cells.lib")
    netlist = power.write_netlist([power.read_cell(NAND2)], tmp_path / "top.v", "uneven")
    with pytest.raises(KitError, match="sta exited with 1"):
        power.run_sta(library, netlist, "uneven", {"nand2_1_A": 0.2}, tmp_path / "uneven.log")
    assert "input nand2_1_B has no duty" in (tmp_path / "uneven.log").read_text()


def test_flop_cases_pass(tmp_path):
    files = [NAND2, INV, EBUFN, SDFRTP]
    lines, problems = power.check(files, files, tmp_path)
    assert problems == [], "\n".join(lines + problems)
    assert any(re.match(r"^  sdfrtp_4 +CLK&!D&RESET_B&!SCD&SCE&!Q ", line) for line in lines)
    assert any(re.match(r"^  sdfrtp_4_unknown +Q unknown at duty 0.5 ", line) for line in lines)
    assert any(re.match(r"^  ebufn_8 +A&!TE_B ", line) for line in lines)
    for state in power.read_cell(SDFRTP).states:
        assert any(re.match(rf"^  sdfrtp_4_\d{{5}}_[01] +{re.escape(state.when)} ", line) for line in lines), state.when
    assert sum(bool(re.match(r"^  sdfrtp_4_\d{5}_[01] ", line)) for line in lines) == 48


@pytest.mark.parametrize("sta_side", [True, False])
def test_swapped_q_fails(tmp_path, sta_side):
    swapped = variant(tmp_path, "swapped.lib", [('when : "CLK&!D&RESET_B&!SCD&SCE&!Q"', 'when : "SWAP"'),
                                                ('when : "CLK&!D&RESET_B&!SCD&SCE&Q"', 'when : "CLK&!D&RESET_B&!SCD&SCE&!Q"'),
                                                ('when : "SWAP"', 'when : "CLK&!D&RESET_B&!SCD&SCE&Q"')], source=SDFRTP)
    sta_files, hand_files = ([swapped], [SDFRTP]) if sta_side else ([SDFRTP], [swapped])
    lines, problems = power.check(sta_files, hand_files, tmp_path)
    failing = {problem.split(":")[0] for problem in problems}
    assert failing == {"sdfrtp_4 CLK&!D&RESET_B&!SCD&SCE&!Q", "sdfrtp_4_10101_0 CLK&!D&RESET_B&!SCD&SCE&!Q",
                       "sdfrtp_4_10101_1 CLK&!D&RESET_B&!SCD&SCE&Q", "total"}, "\n".join(lines + problems)


# next_state naming the stored variable

ENABLE = [('next_state : "(D&!SCE) | (SCD&SCE)"', 'next_state : "(D&SCE) | (IQ&!SCE)"')]


def test_hold_duty_by_hand(tmp_path):
    # uneven duties: u = P(D&SCE) = 0.42 sets, v = P(!D&SCE) = 0.18 clears, so 0.42 / 0.60
    cell = power.read_cell(variant(tmp_path, "enable.lib", ENABLE, source=SDFRTP))
    duties = power.case_duties(cell, "uneven")
    assert power.hold_duty(cell, duties) == pytest.approx(0.7, abs=1e-12)
    assert power.held_duties(cell, duties) == {"Q": 0.7}
    assert power.variable_duties(cell, duties)["Q"] == 0.7
    assert power.held_duties(power.read_cell(SDFRTP), duties) == {}


@pytest.mark.parametrize("text", ["(IQ&!SCE) | (D&SCE)", "(!SCE&!IQ_N) | (SCE&D)"])
def test_hold_duty_follows_no_written_order(tmp_path, text):
    changes = [('next_state : "(D&!SCE) | (SCD&SCE)"', f'next_state : "{text}"')]
    cell = power.read_cell(variant(tmp_path, "order.lib", changes, source=SDFRTP))
    assert power.hold_duty(cell, power.case_duties(cell, "uneven")) == pytest.approx(0.7, abs=1e-12)


def test_inverted_output_holds_the_inverse_duty(tmp_path):
    changes = ENABLE + [('function : "IQ";\n      related', 'function : "IQ_N";\n      related')]
    cell = power.read_cell(variant(tmp_path, "inverse.lib", changes, source=SDFRTP))
    assert power.held_duties(cell, power.case_duties(cell, "uneven")) == {"Q": pytest.approx(0.3)}


def test_state_that_never_changes_fails(tmp_path):
    changes = [('next_state : "(D&!SCE) | (SCD&SCE)"', 'next_state : "IQ"')]
    cell = power.read_cell(variant(tmp_path, "still.lib", changes, source=SDFRTP))
    with pytest.raises(KitError, match="never changes the stored variable"):
        power.hold_duty(cell, power.case_duties(cell, "uneven"))


def test_enable_flop_cases_pass(tmp_path):
    path = variant(tmp_path, "enable.lib", ENABLE, source=SDFRTP)
    lines, problems = power.check([path], [path], tmp_path / "run")
    assert problems == [], "\n".join(lines + problems)
    assert "stored sdfrtp_4/Q 0.7" in (tmp_path / "run" / "uneven.log").read_text()


def test_held_duty_output(tmp_path):
    ports = {"nand2_1_A": 0.5, "nand2_1_B": 0.5, "inv_1_A": 0.5}
    text = half_output("duty inv_1_A 0.5\nstored nand2_1/Y 0.7\n")
    assert power.parse_report(text, "half", ports, {"nand2_1/Y": 0.7})[1] == {"nand2_1": 4.12e-11, "inv_1": 2.64e-11}
    with pytest.raises(KitError, match="stored outputs other than asked: missing nand2_1/Y"):
        power.parse_report(half_output(), "half", ports, {"nand2_1/Y": 0.7})


def test_forced_stored_duty_fails():
    text = CAPTURED.replace("case inv_1_A 1\n", "case inv_1_A 1\nstored nand2_1/Y 0.5\n")
    with pytest.raises(KitError, match="unparsed line .*: stored nand2_1/Y 0.5"):
        power.parse_report(text, "forced", {"nand2_1_A": 1, "nand2_1_B": 0, "inv_1_A": 1})
