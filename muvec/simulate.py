import re
import shutil
import subprocess
import time

from . import project

# ngspice log lines that fail a transient or ac run
FAILURE = re.compile(r"error|fail|abort|too small|singular|could not|no writable vector", re.I)

# ngspice's own last line of a batch run whose control section ran to its end
CLOSING = "Note: Simulation executed from .control section"

# progress lines that the decks echo, such as "muvec progress state 3 of 16"
PROGRESS = "muvec progress"
POLL = 0.5

LOG = "ngspice.log"
# ngspice writes here, and the log takes its name only when the run finished
PARTIAL = "ngspice.partial.log"


def progress_line(what, number, total):
    return f"echo {PROGRESS} {what} {number} of {total}"


def finished(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return bool(lines) and lines[-1] == CLOSING


def incomplete(log):
    shown = project.relative(log)
    return project.KitError(f"{shown} is incomplete: its ngspice run did not finish, so nothing in it is read; "
                            f"remove it and run make again (rm {shown} && make)")


def follow(process, partial, label):
    """Print the deck's progress lines while ngspice runs."""
    offset, rest = 0, ""
    while True:
        running = process.poll() is None
        if partial.is_file():
            with open(partial, errors="replace") as handle:
                handle.seek(offset)
                text = handle.read()
                offset = handle.tell()
            lines = (rest + text).split("\n")
            rest = lines.pop()
            for line in lines:
                if line.startswith(PROGRESS):
                    print(f"{label}: {line[len(PROGRESS):].strip()}", flush=True)
        if not running:
            return process.returncode
        time.sleep(POLL)


def run(folder, outputs="*point_*.raw", label=None):
    if shutil.which("ngspice") is None:
        raise project.KitError("ngspice is not on PATH")
    deck = folder / "deck.sp"
    if not deck.is_file():
        raise project.KitError(f"{project.relative(deck)} is missing; run make {project.relative(deck)}")
    for stale in folder.glob(outputs):
        stale.unlink()
    log, partial = folder / LOG, folder / PARTIAL
    log.unlink(missing_ok=True)
    partial.unlink(missing_ok=True)

    # ngspice's own log keeps stderr in order with the point markers, which
    # a shell redirection of a block-buffered stdout does not.
    with open(folder / "ngspice.out", "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", "-o", PARTIAL, "deck.sp"], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        try:
            status = follow(process, partial, label or project.relative(folder))
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    if status != 0:
        raise project.KitError(f"ngspice exited {status}; see {project.relative(folder / 'ngspice.out')}")
    if not partial.is_file():
        raise project.KitError(f"ngspice wrote no log in {project.relative(folder)}")
    if not finished(partial.read_text(errors="replace")):
        raise incomplete(partial)
    partial.replace(log)
    return log


def read_log(folder):
    """The text of a finished run's log."""
    log = folder / LOG
    if not log.is_file():
        raise project.KitError(f"{project.relative(log)} is missing; run make")
    text = log.read_text(errors="replace")
    if not finished(text):
        raise incomplete(log)
    return text


def check_log(folder):
    text = read_log(folder)
    problems = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if problems:
        raise project.KitError(f"{project.relative(folder / LOG)}: {problems[0]}")
    return folder / LOG


def main(step, argv):
    args = project.view_arguments(step, argv)
    log = run(project.run_folder(args.corner, args.cell, args.view), label=f"{args.cell} {args.view}")
    print(project.relative(log))
    return 0
