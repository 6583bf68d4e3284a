import re
import shutil
import subprocess
from pathlib import Path

import pytest

from muvec import __main__ as cli
from muvec import extract, project

CASES = Path(__file__).parent / "cases" / "netlist"


def variant(folder, case, old, new):
    text = (CASES / case).read_text()
    assert text.count(old) == 1, f"{old!r} not once in {case}"
    path = folder / case
    path.write_text(text.replace(old, new))
    return path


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


def test_netcheck_garbled_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    garbled = variant(tmp_path, "nand2_1.signoff.spice", "w=0.65 l=0.15\nX3", "w=0,65 l=0.15\nX3")
    place("nand2_1", CASES / "nand2_1.magic.spice", garbled)
    assert extract.main("netcheck", ["nand2_1"]) == 1
    assert "not a SPICE number: 0,65" in capsys.readouterr().err


# extract and plain steps

def test_extract_without_kit_fails(monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert cli.main(["extract", "inv_1"]) == 1
    assert "no kit at" in capsys.readouterr().err


def test_extract_unknown_cell_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    assert cli.main(["extract", "nocell_1"]) == 1
    assert "kit file missing" in capsys.readouterr().err
    assert cli.main(["plain", "nocell_1"]) == 1
    assert "no subcircuit sky130_fd_sc_hd__nocell_1" in capsys.readouterr().err


def test_extract_without_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    template = tmp_path / "extract.tcl"
    template.write_text("load {@layout}\nputs {extract.tcl finished}\nquit -noprompt\n")
    monkeypatch.setattr(extract, "TEMPLATE", template)
    assert extract.main("extract", ["inv_1"]) == 1
    assert "no netlist sky130_fd_sc_hd__inv_1.spice" in capsys.readouterr().err
    assert not project.netlist("inv_1", "extracted").exists()


def test_extract_follows_kit_port_order(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    order = ["Y", "VPWR", "VPB", "VNB", "VGND", "A"]
    monkeypatch.setattr(extract, "kit_ports", lambda cell: order)
    assert extract.main("extract", ["inv_1"]) == 0
    assert extract.read_netlist(project.netlist("inv_1", "extracted"), "inv_1").ports == order


def test_extract_with_other_ports_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(project, "BUILD", tmp_path)
    monkeypatch.setattr(extract, "kit_ports", lambda cell: ["A", "VGND", "VNB", "VPB", "VPWR", "Z"])
    assert extract.main("extract", ["inv_1"]) == 1
    assert "differ from kit ports" in capsys.readouterr().err
    assert not project.netlist("inv_1", "extracted").exists()


@pytest.fixture(scope="module")
def inv_1(tmp_path_factory):
    """Magic and kit views of inv_1 beside a copy of the signoff netlist."""
    signoff = project.signoff_netlist("inv_1")
    if not signoff.is_file():
        subprocess.run(["signoff", "extract", "signoff/muvec.toml", "sky130_fd_sc_hd__inv_1"],
                       cwd=project.ROOT, check=True)
    build = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(project, "BUILD", build)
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
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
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
