import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from muvec import measure, project, simulate
from muvec.project import KitError

ROOT = Path(__file__).resolve().parent.parent
STORED = Path(__file__).parent / "cases" / "measure" / "sdfrtp_4"

DECK = """* progress and a closing note
r1 a 0 1k
v1 a 0 1
.control
{commands}
.endc
.end
"""


def deck(folder, *commands):
    folder.mkdir(parents=True, exist_ok=True)
    project.write_spiceinit(folder)
    (folder / "deck.sp").write_text(DECK.format(commands="\n".join(commands)))
    return folder


# Finished runs

def test_finished_run_takes_the_log_name(tmp_path, capsys):
    folder = deck(tmp_path / "run", simulate.progress_line("state", 1, 2), "op",
                  simulate.progress_line("state", 2, 2), "op")
    log = simulate.run(folder, label="inv_1 extracted")
    assert log == folder / "ngspice.log"
    assert not (folder / simulate.PARTIAL).exists()
    assert simulate.finished(log.read_text())
    assert capsys.readouterr().out.splitlines() == ["inv_1 extracted: state 1 of 2", "inv_1 extracted: state 2 of 2"]


def test_run_that_quits_early_leaves_no_log(tmp_path):
    # ngspice exits 0 after quit, with no closing note
    folder = deck(tmp_path / "run", "op", "quit", "op")
    with pytest.raises(KitError, match="ngspice.partial.log is incomplete"):
        simulate.run(folder)
    assert not (folder / "ngspice.log").exists()


def test_killed_run_leaves_no_log(tmp_path):
    folder = deck(tmp_path / "run", simulate.progress_line("state", 1, 2), "op", "shell sleep 60",
                  simulate.progress_line("state", 2, 2), "op")
    code = f"from pathlib import Path; from muvec import simulate; simulate.run(Path({str(folder)!r}))"
    process = subprocess.Popen([sys.executable, "-c", code], cwd=ROOT, start_new_session=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    partial = folder / simulate.PARTIAL
    for _ in range(200):
        if partial.is_file() and "state 1 of 2" in partial.read_text(errors="replace"):
            break
        time.sleep(0.1)
    else:
        os.killpg(process.pid, signal.SIGKILL)
        pytest.fail("the run never reached its first state")
    os.killpg(process.pid, signal.SIGKILL)
    process.wait()
    assert not (folder / "ngspice.log").exists()
    with pytest.raises(KitError, match="ngspice.log is missing; run make"):
        simulate.read_log(folder)


def test_run_that_exits_with_an_error_leaves_no_log(tmp_path):
    folder = deck(tmp_path / "run", "op")
    (folder / "deck.sp").write_text("* missing include\n.include nofile.sp\nr1 a 0 1\nv1 a 0 1\n"
                                    ".control\nop\n.endc\n.end\n")
    with pytest.raises(KitError, match="ngspice exited 1; see .*ngspice.out"):
        simulate.run(folder)
    assert not (folder / "ngspice.log").exists()


def test_missing_deck_names_the_make_target(tmp_path, monkeypatch):
    monkeypatch.setattr(project, "ROOT", tmp_path)
    with pytest.raises(KitError, match=r"build/runs/tt/inv_1/extracted/deck.sp is missing; "
                                       r"run make build/runs/tt/inv_1/extracted/deck.sp"):
        simulate.run(tmp_path / "build" / "runs" / "tt" / "inv_1" / "extracted")


# Logs cut short

@pytest.mark.parametrize("text, complete", [
    (f"binary raw file \"x.raw\"\n{simulate.CLOSING} \n", True),
    (f"{simulate.CLOSING}\n\n", True),
    (f"{simulate.CLOSING}\nbinary raw file \"x.raw\"\n", False),
    ("binary raw file \"x.raw\"\n", False),
    ("", False),
])
def test_closing_note_must_end_the_log(text, complete):
    assert simulate.finished(text) is complete


@pytest.fixture
def stored(tmp_path):
    folder = tmp_path / "sdfrtp_4"
    shutil.copytree(STORED, folder)
    return folder


def cut_after(folder, line):
    log = folder / "ngspice.log"
    text = log.read_text()
    log.write_text(text[:text.index(line) + len(line) + 1])


@pytest.mark.parametrize("line", ['binary raw file "group_2_point_3.raw"', 'binary raw file "group_0_point_6.raw"'])
def test_cut_stored_log_fails_rather_than_unsolved(stored, line):
    cut_after(stored, line)
    with pytest.raises(KitError, match=r"ngspice.log is incomplete: its ngspice run did not finish.*"
                                       r"\(rm .*ngspice.log && make\)"):
        measure.measure(stored)


def test_cut_capacitance_log_fails(tmp_path):
    folder = tmp_path / "inv_1"
    shutil.copytree(Path(__file__).parent / "cases" / "capacitance" / "inv_1", folder)
    cut_after(folder, "No. of Data Rows : 400")
    with pytest.raises(KitError, match="is incomplete"):
        simulate.check_log(folder)
