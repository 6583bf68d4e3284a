"""Writes states.json of the findings tests from a built tree; run it in this folder after make."""
import json
import subprocess
from pathlib import Path

BUILD = Path("../../../build/measure/tt")
STATES = (("inv_1", "A"), ("inv_1", "!A"), ("nand4_1", "A&B&C&D"), ("nand4_1", "!A&B&C&D"))

commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                        check=True).stdout.strip()
cases = {"generator": f"python tests/cases/findings/make_states.py, from the build of commit {commit}"}
for cell, when in STATES:
    measured = json.loads((BUILD / f"{cell}.extracted.json").read_text())
    state = next(state for state in measured["states"] if state["when"] == when)
    cases.setdefault(cell, {})[when] = {"power": state["power"], "voltages": state["voltages"],
                                        "devices": state["devices"]}
Path("states.json").write_text(json.dumps(cases, indent=1) + "\n")
