import fcntl
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from muvec import __main__ as cli
from muvec import extract, kit, project

CASES = Path(__file__).parent / "cases" / "netlist"
# netlists written by Magic and by signoff extract, copied unchanged
FIXTURES = Path(__file__).parent / "fixtures" / "netlist"


def edited(folder, case, replacements):
    source = FIXTURES / case if (FIXTURES / case).is_file() else CASES / case
    text = source.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, f"{old!r} not once in {case}"
        text = text.replace(old, new)
    path = folder / case
    path.write_text(text)
    return path


def variant(folder, case, old, new):
    return edited(folder, case, [(old, new)])


def scaled(folder, case, device, key, factor):
    text = (CASES / case).read_text()
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(device + " "))
    match = re.search(rf"\b{key}=(\S+)", lines[index])
    lines[index] = lines[index].replace(match.group(0), f"{key}={float(match.group(1)) * factor!r}")
    path = folder / case
    path.write_text("\n".join(lines) + "\n")
    return path


def compared(ours, signoff, cell="nand2_1"):
    return extract.compare(extract.read_netlist(ours, cell), extract.read_netlist(signoff, cell))


def place(cell, ours, signoff):
    """Puts a pair of netlists where netcheck looks for them."""
    for source, target in ((ours, project.netlist(cell, "extracted")), (signoff, project.signoff_netlist(cell))):
        if source is not None:
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target)


# Comparison of written netlists

def test_equal_netlists_pass():
    result = compared(CASES / "nand2_1.magic.spice", CASES / "nand2_1.signoff.spice")
    assert result.problems == []
    assert result.devices == 4
    assert result.largest == 0.0


def test_swapped_source_and_drain_with_areas_pass(tmp_path):
    ours = variant(tmp_path, "nand2_1.magic.spice",
                   "X2 a_113_47# B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82",
                   "X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92")
    assert compared(ours, CASES / "nand2_1.signoff.spice").problems == []


def test_swapped_source_and_drain_without_areas_fail(tmp_path):
    ours = variant(tmp_path, "nand2_1.magic.spice",
                   "X2 a_113_47# B VGND VNB", "X2 VGND B a_113_47# VNB")
    problems = compared(ours, CASES / "nand2_1.signoff.spice").problems
    assert any("X2 with source and drain swapped AD" in problem for problem in problems)


@pytest.mark.parametrize("key", extract.SIZES)
@pytest.mark.parametrize("factor, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_size_limit(tmp_path, key, factor, passes):
    ours = scaled(tmp_path, "nand2_1.magic.spice", "X2", key, factor)
    result = compared(ours, CASES / "nand2_1.signoff.spice")
    assert (result.problems == []) == passes
    assert result.largest == pytest.approx(abs(factor - 1), rel=1e-6)
    if not passes:
        assert f"X2 {key.upper()}: ours" in result.problems[0]
        assert "signoff" in result.problems[0]


def test_changed_net_fails(tmp_path):
    ours = variant(tmp_path, "nand2_1.magic.spice", "X3 Y B VPWR", "X3 Y A VPWR")
    problems = compared(ours, CASES / "nand2_1.signoff.spice").problems
    assert len(problems) == 1
    assert problems[0].startswith("connection differs for X3")


def test_missing_device_fails(tmp_path):
    ours = variant(tmp_path, "nand2_1.magic.spice",
                   "X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15\n", "")
    problems = compared(ours, CASES / "nand2_1.signoff.spice").problems
    assert "device count differs: ours 3, signoff 4" in problems
    assert any("signoff X3" in problem and "no match in ours" in problem for problem in problems)


def test_extra_device_fails(tmp_path):
    ours = variant(tmp_path, "nand2_1.magic.spice", "C0 B VPB",
                   "X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15\nC0 B VPB")
    problems = compared(ours, CASES / "nand2_1.signoff.spice").problems
    assert "device count differs: ours 5, signoff 4" in problems
    assert any("ours X4" in problem and "no match" in problem for problem in problems)


def test_port_order_fails(tmp_path):
    ours = variant(tmp_path, "nand2_1.magic.spice", "nand2_1 A B VGND", "nand2_1 B A VGND")
    problems = compared(ours, CASES / "nand2_1.signoff.spice").problems
    assert problems == ["ports differ: ours B A VGND VNB VPB VPWR Y, signoff A B VGND VNB VPB VPWR Y"]


def test_parallel_devices_pair_by_size():
    for ours, signoff in (("inv_2.magic.spice", "inv_2.signoff.spice"), ("inv_2.signoff.spice", "inv_2.magic.spice")):
        result = compared(CASES / ours, CASES / signoff, "inv_2")
        assert result.problems == []
        assert result.largest == 0.0


def inv_2_netlist(folder, name, nfets):
    lines = [".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y",
             "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15"]
    for number, (width, area) in enumerate(nfets, 1):
        lines.append(f"X{number} Y A VGND VNB sky130_fd_pr__nfet_01v8 ad={area} pd=1 as=1 ps=1 w={width} l=0.15")
    path = folder / name
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return path


def test_parallel_devices_pair_within_limit(tmp_path):
    """Pairing X1 with X1 and X2 with X2 has the smaller sum but puts X2 at 1.1%."""
    signoff = inv_2_netlist(tmp_path, "signoff.spice", [(1, 1), (1.008, 1)])
    for nfets in ([(1, 1), (0.99691, 1.008)], [(0.99691, 1.008), (1, 1)]):
        ours = inv_2_netlist(tmp_path, "ours.spice", nfets)
        result = compared(ours, signoff, "inv_2")
        assert result.problems == []
        assert result.largest == pytest.approx(0.008, rel=1e-3)


def test_largest_difference_in_both_orders(tmp_path):
    for first, second, where in ((1.003, 1.006, "W of X2"), (1.006, 1.003, "W of X1")):
        ours = scaled(tmp_path, "nand2_1.magic.spice", "X1", "w", first)
        text = ours.read_text()
        ours.write_text(text.replace("X2 a_113_47# B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65",
                                     f"X2 a_113_47# B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w={0.65 * second!r}"))
        result = compared(ours, CASES / "nand2_1.signoff.spice")
        assert result.problems == []
        assert result.largest == pytest.approx(0.006, rel=1e-6)
        assert result.where == where


# Internal nets by structure

A2111OI_RENAMED = {"a_115_297": "net_0_575_1_485", "a_287_297": "net_1_435_1_485",
                   "a_684_47": "net_3_42_0_235", "a_923_47": "net_4_615_0_235"}


def test_renamed_internal_nets_pass():
    ours, signoff = FIXTURES / "a2111oi_2.magic.spice", FIXTURES / "a2111oi_2.signoff.spice"
    result = compared(ours, signoff, "a2111oi_2")
    assert result.problems == []
    assert result.devices == 20
    assert result.largest == 0.0
    assert result.nets == {**A2111OI_RENAMED, "a_28_297": "a_28_297", "a_467_297": "a_467_297"}

    backwards = compared(signoff, ours, "a2111oi_2")
    assert backwards.problems == []
    assert {other: net for net, other in backwards.nets.items()} == result.nets


def test_renamed_stack_net_passes(tmp_path):
    ours = edited(tmp_path, "nand2_1.magic.spice",
                  [("X1 Y A a_113_47#", "X1 Y A a_200_47#"), ("X2 a_113_47# B", "X2 a_200_47# B"),
                   ("C3 a_113_47# VGND", "C3 a_200_47# VGND"), ("C4 VPWR a_113_47#", "C4 VPWR a_200_47#")])
    result = compared(ours, CASES / "nand2_1.signoff.spice")
    assert result.problems == []
    assert result.nets == {"a_200_47": "a_113_47"}


def test_nets_swapped_on_equal_devices_pass(tmp_path):
    """The two D1 pfets have equal sizes, so trading their stack nets only renames the stacks."""
    ours = edited(tmp_path, "a2111oi_2.magic.spice",
                  [("X1 a_287_297# D1 Y", "X1 a_115_297# D1 Y"), ("X12 Y D1 a_115_297#", "X12 Y D1 a_287_297#")])
    assert compared(ours, FIXTURES / "a2111oi_2.signoff.spice", "a2111oi_2").problems == []


def test_nets_swapped_across_stacks_fail(tmp_path):
    """Both C1 pfets end on one net and both D1 pfets on the other."""
    ours = edited(tmp_path, "a2111oi_2.magic.spice",
                  [("X7 a_28_297# C1 a_287_297#", "X7 a_28_297# C1 a_115_297#"),
                   ("X12 Y D1 a_115_297#", "X12 Y D1 a_287_297#")])
    problems = compared(ours, FIXTURES / "a2111oi_2.signoff.spice", "a2111oi_2").problems
    assert len(problems) == 2
    assert problems[0].startswith("connection differs for X12: ours X12 (sky130_fd_pr__pfet_01v8_hvt d=Y g=D1 "
                                  "s=a_287_297 b=VPB), signoff X12 (sky130_fd_pr__pfet_01v8_hvt d=Y g=D1 "
                                  "s=net_0_575_1_485 b=VPB)")
    assert problems[1].startswith("connection differs for X7")


def test_nets_swapped_on_unequal_devices_fail(tmp_path):
    """The stacks keep their shape, but the A1 nfets bring their drain areas to the other stack."""
    ours = edited(tmp_path, "a2111oi_2.magic.spice",
                  [("X8 Y A1 a_923_47#", "X8 Y A1 a_684_47#"), ("X19 a_684_47# A1 Y", "X19 a_923_47# A1 Y")])
    problems = compared(ours, FIXTURES / "a2111oi_2.signoff.spice", "a2111oi_2").problems
    assert problems
    assert all(re.search(r" (AD|AS|PD|PS): ours \S+, signoff \S+, difference", problem) for problem in problems)


def test_extra_internal_net_fails(tmp_path):
    split = variant(tmp_path, "nand2_1.magic.spice", "X2 a_113_47# B", "X2 a_999_47# B")
    problems = compared(split, CASES / "nand2_1.signoff.spice").problems
    assert problems[:2] == ["internal net count differs: ours 2, signoff 1",
                            "ours internal net a_999_47 has no counterpart in the signoff netlist"]
    assert problems[2].startswith("connection differs for X2")
    assert len(problems) == 3

    problems = compared(CASES / "nand2_1.signoff.spice", split).problems
    assert problems[:2] == ["internal net count differs: ours 1, signoff 2",
                            "signoff internal net a_999_47 has no counterpart in ours"]
    assert problems[2].startswith("connection differs for X2")
    assert len(problems) == 3


def test_equal_stacks_pair_either_way():
    """Both pairings of the two stack nets match, and the search keeps the first in name order."""
    ours, signoff = CASES / "nand2_2.magic.spice", CASES / "nand2_2.signoff.spice"
    result = compared(ours, signoff, "nand2_2")
    assert result.problems == []
    assert result.largest == 0.0
    assert result.nets == {"a_113_47": "net_0_575_0_235", "a_285_47": "net_1_435_0_235"}
    assert compared(ours, signoff, "nand2_2").nets == result.nets
    assert compared(signoff, ours, "nand2_2").problems == []


@pytest.mark.parametrize("device, nets", [
    ("X2", {"a_113_47": "net_0_575_0_235", "a_285_47": "net_1_435_0_235"}),
    ("X5", {"a_113_47": "net_1_435_0_235", "a_285_47": "net_0_575_0_235"}),
])
def test_stacks_pair_by_least_difference(tmp_path, device, nets):
    """Either pairing is inside the limit; the one that keeps the wider B nfets together wins."""
    (tmp_path / "signoff").mkdir()
    signoff = scaled(tmp_path / "signoff", "nand2_2.signoff.spice", "X2", "w", 1.005)
    ours = scaled(tmp_path, "nand2_2.magic.spice", device, "w", 1.005)
    result = compared(ours, signoff, "nand2_2")
    assert result.problems == []
    assert result.largest == 0.0
    assert result.nets == nets


@pytest.mark.parametrize("limit, passes", [(3, False), (4, True)])
def test_net_search_limit(monkeypatch, limit, passes):
    """The one mapping of the four stack nets that matches takes four steps to find."""
    monkeypatch.setattr(extract, "SEARCH_LIMIT", limit)
    result = compared(CASES / "nand3_2.magic.spice", CASES / "nand3_2.signoff.spice", "nand3_2")
    if passes:
        assert result.problems == []
        assert result.nets == {"a_1_0": "net_2_0", "a_1_1": "net_2_1", "a_2_0": "net_1_0", "a_2_1": "net_1_1"}
    else:
        assert result.problems[0] == ("net search stopped at its step limit (3) without a mapping of internal nets "
                                      "under which every device matches")
        assert len(result.problems) > 1


@pytest.mark.parametrize("old, new", [
    ("w=0.65 l=0.15\nX3", "w=0.6.5 l=0.15\nX3"),
    ("ps=1.82 w=0.65 l=0.15\nX3", "w=0.65 l=0.15\nX3"),
    ("C5 VPB VNB 0.33898f", "R0 VPB VNB 100"),
    ("C5 VPB VNB 0.33898f", "C5 VPB VNB"),
    ("X3 Y B VPWR VPB", "X3 Y B VPWR"),
    (".ends", ""),
    (".subckt sky130_fd_sc_hd__nand2_1", ".subckt sky130_fd_sc_hd__nand3_1"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    ours = variant(tmp_path, "nand2_1.magic.spice", old, new)
    with pytest.raises(extract.NetlistError):
        extract.read_netlist(ours, "nand2_1")


def test_merged_net_names_fail(tmp_path):
    ours = variant(tmp_path, "nand2_1.magic.spice", "X2 a_113_47# B VGND", "X2 a_113_47 B VGND")
    with pytest.raises(extract.NetlistError, match="trailing"):
        extract.read_netlist(ours, "nand2_1")


@pytest.mark.parametrize("text, value", [("0.65", 0.65), ("650000u", 0.65), ("1e+06u", 1.0), ("0.139f", 0.139e-15),
                                         ("2meg", 2e6), (".5", 0.5)])
def test_spice_number(text, value):
    assert extract.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "0.65x", "1..2", "nan"])
def test_spice_number_refuses(text):
    with pytest.raises(ValueError):
        extract.spice_number(text)


# netcheck step

def test_netcheck_writes_summary(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    place("nand2_1", CASES / "nand2_1.magic.spice", CASES / "nand2_1.signoff.spice")
    assert extract.main("netcheck", ["nand2_1", "--corner", "tt"]) == 0
    report = (tmp_path / "check" / "tt" / "nand2_1.netlist.txt").read_text()
    assert report == capsys.readouterr().out
    assert "4 devices" in report
    assert "Parasitic capacitors are not compared (6 ours, 5 signoff)" in report


def test_netcheck_difference_fails_and_removes_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    place("nand2_1", scaled(tmp_path, "nand2_1.magic.spice", "X0", "l", 1.02), CASES / "nand2_1.signoff.spice")
    report = tmp_path / "check" / "tt" / "nand2_1.netlist.txt"
    report.parent.mkdir(parents=True)
    report.write_text("stale\n")
    assert extract.main("netcheck", ["nand2_1"]) == 1
    assert not report.exists()
    assert "X0 L: ours 0.153, signoff 0.15, difference 2.000% over 1%" in capsys.readouterr().out


@pytest.mark.parametrize("missing", ["ours", "signoff"])
def test_netcheck_missing_file_fails(tmp_path, monkeypatch, capsys, missing):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    ours = None if missing == "ours" else CASES / "nand2_1.magic.spice"
    signoff = None if missing == "signoff" else CASES / "nand2_1.signoff.spice"
    place("nand2_1", ours, signoff)
    assert extract.main("netcheck", ["nand2_1"]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "check" / "tt" / "nand2_1.netlist.txt").exists()


def test_netcheck_pairs_renamed_nets(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    place("a2111oi_2", FIXTURES / "a2111oi_2.magic.spice", FIXTURES / "a2111oi_2.signoff.spice")
    assert extract.main("netcheck", ["a2111oi_2"]) == 0
    report = (tmp_path / "check" / "tt" / "a2111oi_2.netlist.txt").read_text()
    assert report == capsys.readouterr().out
    assert report.startswith("a2111oi_2: 20 devices match")
    assert "Internal nets paired by connection: 6 (4 under other names)." in report


def test_netcheck_swapped_nets_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    ours = edited(tmp_path, "a2111oi_2.magic.spice",
                  [("X7 a_28_297# C1 a_287_297#", "X7 a_28_297# C1 a_115_297#"),
                   ("X12 Y D1 a_115_297#", "X12 Y D1 a_287_297#")])
    place("a2111oi_2", ours, FIXTURES / "a2111oi_2.signoff.spice")
    assert extract.main("netcheck", ["a2111oi_2"]) == 1
    out = capsys.readouterr().out
    assert "a2111oi_2: 2 differences" in out
    pairing = ", ".join(f"{net}={other}" for net, other in sorted(A2111OI_RENAMED.items()))
    assert f"  internal nets paired as {pairing}, the others under their own names" in out
    assert not (tmp_path / "check" / "tt" / "a2111oi_2.netlist.txt").exists()


def test_netcheck_garbled_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    garbled = variant(tmp_path, "nand2_1.signoff.spice", "w=0.65 l=0.15\nX3", "w=0,65 l=0.15\nX3")
    place("nand2_1", CASES / "nand2_1.magic.spice", garbled)
    assert extract.main("netcheck", ["nand2_1"]) == 1
    assert "not a SPICE number: 0,65" in capsys.readouterr().err


# extract and plain steps

def listed(monkeypatch, build):
    """The kit step's files of the cell list in a build folder of the test's own."""
    monkeypatch.setattr(project, "BUILD", build)
    assert kit.main("kit", ["--corner", "tt"]) == 0


def test_extract_without_kit_fails(tmp_path, monkeypatch, capsys):
    listed(monkeypatch, tmp_path)
    monkeypatch.setenv("PDK", "nokit")
    assert cli.main(["extract", "inv_1"]) == 1
    assert "no kit at" in capsys.readouterr().err


def test_extract_unknown_cell_fails(tmp_path, monkeypatch, capsys):
    listed(monkeypatch, tmp_path)
    for step in ("extract", "plain"):
        assert cli.main([step, "nocell_1"]) == 1
        assert "nocell_1 is not in the cell list; add sky130_fd_sc_hd__nocell_1" in capsys.readouterr().err
    with pytest.raises(project.KitError, match="library file missing"):
        extract.extract("nocell_1")
    with pytest.raises(project.KitError, match="no subcircuit sky130_fd_sc_hd__nocell_1"):
        extract.plain("nocell_1")


def test_extract_without_netlist_fails(tmp_path, monkeypatch, capsys):
    listed(monkeypatch, tmp_path)
    template = tmp_path / "extract.tcl"
    template.write_text("load {@layout}\nputs {extract.tcl finished}\nquit -noprompt\n")
    monkeypatch.setattr(extract, "TEMPLATE", template)
    assert extract.main("extract", ["inv_1"]) == 1
    assert "no netlist sky130_fd_sc_hd__inv_1.spice" in capsys.readouterr().err
    assert not project.netlist("inv_1", "extracted").exists()


def test_extract_follows_kit_port_order(tmp_path, monkeypatch):
    listed(monkeypatch, tmp_path)
    order = ["Y", "VPWR", "VPB", "VNB", "VGND", "A"]
    monkeypatch.setattr(extract, "kit_ports", lambda cell: order)
    assert extract.main("extract", ["inv_1"]) == 0
    assert extract.read_netlist(project.netlist("inv_1", "extracted"), "inv_1").ports == order


def test_extract_with_other_ports_fails(tmp_path, monkeypatch, capsys):
    listed(monkeypatch, tmp_path)
    monkeypatch.setattr(extract, "kit_ports", lambda cell: ["A", "VGND", "VNB", "VPB", "VPWR", "Z"])
    assert extract.main("extract", ["inv_1"]) == 1
    assert "differ from kit ports" in capsys.readouterr().err
    assert not project.netlist("inv_1", "extracted").exists()


def test_locked_layout_fails(tmp_path):
    """Magic finds the layout locked by this process, opens it read-only and writes no netlist."""
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    full = project.full_name("inv_1")
    layout = tmp_path / f"{full}.mag"
    shutil.copyfile(project.kit_file("libs.ref", "sky130_fd_sc_hd", "mag", f"{full}.mag"), layout)
    with open(layout, "r+") as handle:
        fcntl.lockf(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        reasons = extract.run_magic(magic, layout, tmp_path)
    assert reasons[0] == f"File <{layout}> is already locked by pid {os.getpid()}. Opening read-only"
    assert f"extract.tcl failed: {full} opened read-only" in (tmp_path / "extract.log").read_text()
    assert not (tmp_path / f"{full}.spice").exists()


def test_extract_of_locked_layout_fails(tmp_path, monkeypatch, capsys):
    listed(monkeypatch, tmp_path)
    target = project.netlist("inv_1", "extracted")
    target.parent.mkdir(parents=True)
    target.write_text("stale\n")

    # Lock the copy as soon as it is made
    copy_layout = extract.copy_layout
    handles = []

    def locked_copy(layout, work):
        copy = copy_layout(layout, work)
        handles.append(open(copy, "r+"))
        fcntl.lockf(handles[-1], fcntl.LOCK_EX | fcntl.LOCK_NB)
        return copy

    monkeypatch.setattr(extract, "copy_layout", locked_copy)
    assert extract.main("extract", ["inv_1"]) == 1
    handles[0].close()
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert "is already locked by pid" in error
    assert not target.exists()


@pytest.fixture(scope="module")
def inv_1(tmp_path_factory):
    """Magic and kit views of inv_1 beside a copy of the signoff netlist."""
    signoff = project.signoff_netlist("inv_1")
    if not signoff.is_file():
        subprocess.run(["signoff", "extract", "signoff/muvec.toml", "sky130_fd_sc_hd__inv_1"],
                       cwd=project.ROOT, check=True)
    build = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as patch:
        listed(patch, build)
        place("inv_1", None, signoff)
        assert extract.main("extract", ["inv_1"]) == 0
        assert extract.main("plain", ["inv_1"]) == 0
    return build


def test_extract_matches_signoff(inv_1, monkeypatch, capsys):
    monkeypatch.setattr(project, "BUILD", inv_1)
    netlist = extract.read_netlist(project.netlist("inv_1", "extracted"), "inv_1")
    assert netlist.ports == extract.kit_ports("inv_1")
    assert (inv_1 / "netlist" / "extracted" / "work" / "inv_1" / "extract.log").is_file()
    assert extract.main("netcheck", ["inv_1"]) == 0
    assert capsys.readouterr().out.startswith("inv_1: 2 devices match")


def test_extract_loads_work_copy(inv_1):
    """Magic is given a copy of the kit layout in the work folder, never the kit file itself."""
    full = project.full_name("inv_1")
    work = inv_1 / "netlist" / "extracted" / "work" / "inv_1"
    kit = project.kit_file("libs.ref", "sky130_fd_sc_hd", "mag", f"{full}.mag")
    assert (work / f"{full}.mag").read_bytes() == kit.read_bytes()
    assert f"load {{{work / full}.mag}}" in (work / "extract.tcl").read_text()
    assert f"Cell {full} read from path {work}" in (work / "extract.log").read_text().splitlines()


def device_line(path, model):
    lines = [line.split() for line in path.read_text().splitlines()]
    return next(tokens for tokens in lines if len(tokens) > 5 and tokens[0][0] in "Xx" and tokens[5] == model)


def test_plain_and_extracted_sizes_agree_in_ngspice(inv_1, tmp_path):
    """The nfet of each view, biased fully on, carries the same drain current."""
    model = "sky130_fd_pr__nfet_01v8"
    plain = device_line(inv_1 / "netlist" / "plain" / "inv_1.spice", model)
    extracted = device_line(inv_1 / "netlist" / "extracted" / "inv_1.spice", model)
    assert plain[6:] == ["w=650000u", "l=150000u"]

    deck = ["* nfet of the plain and extracted inv_1", *project.model_lines("tt"),
            "Vgate gate 0 1.8", "Vplain dplain 0 1.8", "Vextracted dextracted 0 1.8",
            f"Xplain dplain gate 0 0 {model} {' '.join(plain[6:])}",
            f"Xextracted dextracted gate 0 0 {model} {' '.join(extracted[6:])}",
            ".control", "op", "print i(Vplain) i(Vextracted)", ".endc", ".end"]
    project.write_spiceinit(tmp_path)
    (tmp_path / "deck.spice").write_text("\n".join(deck) + "\n")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    currents = dict(re.findall(r"^i\((\w+)\)\s*=\s*(\S+)", run.stdout, re.M))
    assert set(currents) == {"vplain", "vextracted"}, run.stdout

    # A 0.65 um nfet fully on draws a few hundred microamperes.
    plain_current, extracted_current = float(currents["vplain"]), float(currents["vextracted"])
    assert 1e-4 < abs(plain_current) < 1e-3
    assert extracted_current == pytest.approx(plain_current, rel=1e-4)


# Capacitor order

CAPACITORS = ["* header", ".subckt cell A Y VPWR", "X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
              "C0 A VPWR 0.2f", "C1 Y A 0.1f", "C2 A Y 0.3f", ".ends"]


def test_capacitors_in_one_order():
    shuffled = CAPACITORS[:3] + ["C7 A Y 0.3f", "C3 A VPWR 0.2f", "c9 Y A 0.1f"] + CAPACITORS[-1:]
    expected = CAPACITORS[:3] + ["C0 A VPWR 0.2f", "C1 A Y 0.3f", "C2 Y A 0.1f"] + CAPACITORS[-1:]
    assert extract.ordered_capacitors(CAPACITORS) == expected
    assert extract.ordered_capacitors(shuffled) == expected


@pytest.mark.parametrize("lines", [
    CAPACITORS[:3] + ["C0 A VPWR"] + CAPACITORS[-1:],
    CAPACITORS[:3] + ["C0 A VPWR", "+ 0.2f"] + CAPACITORS[-1:],
])
def test_garbled_capacitor_fails(lines):
    with pytest.raises(extract.NetlistError, match="is not 'Cname node node value'"):
        extract.ordered_capacitors(lines)
