import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VENV = ROOT / ".venv"
LATCH_REASON = "has a latch group, which muvec does not carry"


def cell_list(*cells):
    return "cells = [" + ", ".join(f'"sky130_fd_sc_hd__{cell}"' for cell in cells) + "]"


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    """The project's files in a folder of their own, built with the project's venv."""
    assert (VENV / "installed").is_file(), "the project's venv is not set up; run make first"
    folder = tmp_path_factory.mktemp("route") / "muvec"
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    for name in listed:
        if (ROOT / name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, folder / name)

    # a checkout of its own, as a clone is, so that the report can name its commit
    identity = {"GIT_AUTHOR_NAME": "muvec", "GIT_AUTHOR_EMAIL": "muvec@localhost", "GIT_COMMITTER_NAME": "muvec",
                "GIT_COMMITTER_EMAIL": "muvec@localhost"}
    for command in (["init", "-q"], ["add", "-A"], ["commit", "-q", "-m", "copy"]):
        subprocess.run(["git", *command], cwd=folder, check=True, capture_output=True, env={**os.environ, **identity})
    return folder


def make(folder, *targets, environment=None):
    command = ["make", f"VENV={VENV}", "JOBS=2", *targets]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          env={**os.environ, **(environment or {})})


def built(folder):
    return folder / "build" / "sky130_fd_sc_hd"


def set_list(folder, *cells):
    config = folder / "signoff" / "muvec.toml"
    text = config.read_text()
    config.write_text(re.sub(r"^cells = \[.*\]$", cell_list(*cells), text, count=1, flags=re.M))


@pytest.mark.parametrize("where", ["command line", "environment"])
def test_cell_list_given_to_make_is_refused(copy, where):
    if where == "command line":
        run = make(copy, "CELLS=nor2_1", "liberty")
    else:
        run = make(copy, "liberty", environment={"CELLS": "nor2_1"})
    assert run.returncode == 2
    assert "the cell list is [library] cells in signoff/muvec.toml" in run.stderr
    assert not (copy / "build").exists()


def test_added_cell_builds_beside_a_refused_latch(copy):
    set_list(copy, "nor2_1", "dlrtp_1")
    run = make(copy, "library")
    assert run.returncode == 0, run.stdout + run.stderr
    assert f"sky130_fd_sc_hd__dlrtp_1 refused: {LATCH_REASON}" in run.stdout
    assert "direct sky130_fd_sc_hd__nor2_1 tt: 4 of 4 states within tolerance" in run.stdout

    cells = built(copy) / "cells" / "tt"
    assert (cells / "nor2_1.lib").is_file()
    assert (built(copy) / "check" / "tt" / "nor2_1.kit.csv").is_file()
    assert (cells / "dlrtp_1.refused").read_text() == \
        f"sky130_fd_sc_hd__dlrtp_1 refused by the kit step: {LATCH_REASON}\n"
    assert not [path for path in (built(copy)).glob("**/dlrtp_1*") if "kit" not in path.parts
                and path.suffix != ".refused"]

    for step in ("extract", "plain", "states"):
        refused = subprocess.run([str(VENV / "bin" / "python"), "-m", "muvec", step, "dlrtp_1"], cwd=copy,
                                 capture_output=True, text=True)
        assert refused.returncode == 1
        assert f"sky130_fd_sc_hd__dlrtp_1 was refused by the kit step: {LATCH_REASON}" in refused.stderr

    # pending holds every cell left out, with the figure of its miss
    pending = copy / "signoff" / "pending"
    pending.write_text("")
    run = make(copy, "pending")
    assert run.returncode != 0
    assert (f"dlrtp_1: left out (refused by the kit step: {LATCH_REASON}), but signoff/pending has no row "
            "muvec:liberty:sky130_fd_sc_hd__dlrtp_1/tt/present") in run.stderr

    decision = json.loads((built(copy) / "check" / "tt" / "library.json").read_text())
    rows = [f"muvec:liberty:sky130_fd_sc_hd__dlrtp_1/tt/present  refused by the kit step: {LATCH_REASON}"]
    if not decision["cells"]["nor2_1"]["merged"]:
        rows.append(f"muvec:liberty:sky130_fd_sc_hd__nor2_1/tt/present  kit median error "
                    f"{decision['cells']['nor2_1']['kit_median_pct']:.1f}% over the class figure")
    pending.write_text("\n".join(rows) + "\n")
    run = make(copy, "pending")
    assert run.returncode == 0, run.stdout + run.stderr

    # A change of the list remakes the library and no measurement of the cells
    # kept. signoff's extraction follows its configuration, so it runs again
    # with the netlist comparison and the direct run.
    logs = [built(copy) / "runs" / "tt" / "nor2_1" / view / "ngspice.log" for view in ("extracted", "plain")]
    simulated = [log.stat().st_mtime_ns for log in logs]
    set_list(copy, "nor2_1")
    run = make(copy, "library")
    assert run.returncode == 0, run.stdout + run.stderr
    assert len(re.findall(r"^kit tt: ", run.stdout, re.M)) == 1, run.stdout
    assert [log.stat().st_mtime_ns for log in logs] == simulated
    assert "muvec library" in run.stdout
    assert not re.search(r"muvec (states|decks|simulate|measure|extract|plain) ", run.stdout)
    assert not (cells / "dlrtp_1.refused").exists()
    decision = json.loads((built(copy) / "check" / "tt" / "library.json").read_text())
    assert list(decision["cells"]) == ["nor2_1"]


def test_default_goal_is_the_library():
    database = subprocess.run(["make", "-p", "-q", "CORNER=tt", "clean"], cwd=ROOT, capture_output=True,
                              text=True).stdout
    assert re.findall(r"^\.DEFAULT_GOAL := (\S+)$", database, re.M) == ["all"]
    assert re.search(r"^all: corner$", database, re.M)
    goal = re.search(r"^corner: (.*)$", database, re.M)
    assert {"build/sky130_fd_sc_hd/lib/tt/muvec.lib", "build/sky130_fd_sc_hd/report/tt/kit.md"} <= \
        set(goal.group(1).split())


def test_jobs_follow_the_cores_given():
    # nproc also reads OMP_NUM_THREADS, which the Makefile exports as 1 for the Python steps.
    # a make of its own, not one below the make that runs the tests
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    database = subprocess.run(["taskset", "-c", "0,1", "make", "-p", "-q", "CORNER=tt", "clean"], cwd=ROOT,
                              capture_output=True, text=True, env={**environment, "OMP_NUM_THREADS": "1"}).stdout
    assert re.findall(r"^MFLAGS = .*?(-j\d+)", database, re.M) == ["-j2"]


def test_deleted_build_files_are_made_again(copy):
    run = make(copy)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (built(copy) / "report" / "tt" / "kit.md").is_file()
    assert (built(copy) / "check" / "tt" / "kit_errors.png").is_file()

    cell_file = built(copy) / "cells" / "tt" / "nor2_1.lib"
    measured = built(copy) / "measure" / "tt" / "nor2_1.extracted.json"
    for path in (cell_file, measured):
        path.unlink()
    run = make(copy)
    assert run.returncode == 0, run.stdout + run.stderr
    assert cell_file.is_file() and measured.is_file()
    assert "muvec measure nor2_1 --view extracted" in run.stdout
    assert "muvec simulate" not in run.stdout

    log = built(copy) / "runs" / "tt" / "nor2_1" / "plain" / "ngspice.log"
    log.unlink()
    run = make(copy)
    assert run.returncode == 0, run.stdout + run.stderr
    assert log.is_file()
    assert "nor2_1 plain: state 4 of 4" in run.stdout


def test_step_for_a_cell_off_the_list_names_the_list(copy):
    python = VENV / "bin" / "python"
    run = subprocess.run([str(python), "-m", "muvec", "states", "inv_2"], cwd=copy,
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "add sky130_fd_sc_hd__inv_2 to [library] cells in signoff/muvec.toml" in run.stderr


def test_clean_with_a_misspelt_cell(copy):
    set_list(copy, "nand2_x")
    run = make(copy, "library")
    assert run.returncode != 0
    assert "sky130_fd_sc_hd__nand2_x is not in the kit Liberty" in run.stderr
    run = make(copy, "clean")
    assert run.returncode == 0, run.stdout + run.stderr
    assert not (copy / "build").exists()
