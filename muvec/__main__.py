import importlib
import sys

from .project import KitError

STEPS = {
    "kit": "kit",
    "extract": "extract",
    "plain": "extract",
    "netcheck": "extract",
    "states": "states",
    "decks": "decks",
    "simulate": "simulate",
    "measure": "measure",
    "capacitance-deck": "capacitance",
    "capacitance-run": "capacitance",
    "capacitance": "capacitance",
    "admittance": "capacitance",
    "liberty": "liberty",
    "direct": "direct",
    "compare": "compare",
    "histogram": "histogram",
    "library": "gates",
    "pending": "gates",
    "report": "report",
    "findings": "findings",
    "map": "mapping",
    "power": "power",
    "twins": "twins",
    "physics": "physics",
    "sweep": "sweep",
    "junction": "sweep",
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in STEPS:
        print("usage: python -m muvec STEP [ARGS]\nsteps: " + " ".join(STEPS), file=sys.stderr)
        return 2
    step, rest = argv[0], argv[1:]
    module = importlib.import_module(f"muvec.{STEPS[step]}")
    try:
        status = module.main(step, rest)
    except KitError as error:
        print(f"muvec {step}: {error}", file=sys.stderr)
        return 1

    # A step that ends without a status may have skipped its work.
    if not isinstance(status, int) or isinstance(status, bool):
        print(f"muvec {step}: the step ended with no exit status ({status!r})", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
