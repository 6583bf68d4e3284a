import re
import shutil
import subprocess

from . import project

# ngspice log lines that fail a transient or ac run
FAILURE = re.compile(r"error|fail|abort|too small|singular|could not|no writable vector", re.I)


def run(folder, outputs="*point_*.raw"):
    if shutil.which("ngspice") is None:
        raise project.KitError("ngspice is not on PATH")
    deck = folder / "deck.sp"
    if not deck.is_file():
        raise project.KitError(f"{deck} is missing; run the decks step first")
    for stale in folder.glob(outputs):
        stale.unlink()
    log = folder / "ngspice.log"
    log.unlink(missing_ok=True)

    # ngspice's own log keeps stderr in order with the point markers, which
    # a shell redirection of a block-buffered stdout does not.
    with open(folder / "ngspice.out", "w") as handle:
        result = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise project.KitError(f"ngspice exited {result.returncode}; see {folder / 'ngspice.out'}")
    if not log.is_file():
        raise project.KitError(f"ngspice wrote no log in {folder}")
    return log


def check_log(folder):
    log = folder / "ngspice.log"
    if not log.is_file():
        raise project.KitError(f"{log} is missing; run ngspice on {folder / 'deck.sp'} first")
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if problems:
        raise project.KitError(f"{log}: {problems[0]}")
    return log


def main(step, argv):
    args = project.view_arguments(step, argv)
    log = run(project.run_folder(args.corner, args.cell, args.view))
    print(log)
    return 0
