import shutil
import subprocess

from . import project


def run(folder, outputs="state_*_point_*.raw"):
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


def main(step, argv):
    args = project.view_arguments(step, argv)
    log = run(project.run_folder(args.corner, args.cell, args.view))
    print(log)
    return 0
