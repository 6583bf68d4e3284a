# muvec

muvec measures the state-dependent leakage of sky130_fd_sc_hd cells from their own layout. Magic extracts each cell from the kit's layout, ngspice solves every input vector of the cell at a DC operating point, and the supply currents are read from ngspice's binary raw files with NumPy. The result is one Liberty file per cell with a `leakage_power` group per state, which is then held against the kit's shipped tt table and against an independent transistor-level run. Only cells that pass both are merged into the written library, `build/lib/tt/muvec.lib`.

## Running it

On a fresh machine with the tools below, one command sets up the Python environment and builds the library at tt:

    make

and one command runs the tests, the whole flow and `signoff`:

    make test

`.ci/run` installs the Python packages into `.venv` and runs `make test` with an empty HOME, then prints `signoff/pending`.

The machine must provide ngspice 45, Magic 8.3, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and `signoff`. The Python packages are numpy, scipy, matplotlib, spicelib (raw files) and liberty-parser (the shipped Liberty), installed from `pyproject.toml`. No package was substituted.

## Sign-off

The project needs the `signoff` command that is installed on the machine. `make signoff` runs `signoff run signoff/muvec.toml` on the written library, and `make test` fails when it fails. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the one list of unmet figures, and nothing is released while it holds a row. The planted faults are the three `[[fault]]` entries of `signoff/muvec.toml`, with their patches in `tests/faults`.

## Data flow

Every step is a make target that reads and writes files under `build/`, and `python -m muvec STEP` runs it. make runs as many jobs as the machine has cores (`JOBS` overrides it), and each ngspice process runs single-threaded in its own folder.

| Target | Writes |
|---|---|
| `kit` | `build/kit/tt.json`: the shipped header, pins, functions, shipped states and LEF areas |
| `extract` | `build/netlist/extracted/CELL.spice`, from Magic through `templates/extract.tcl` |
| `plain` | `build/netlist/plain/CELL.spice`, the kit's SPICE subcircuit |
| `netcheck` | the device-by-device comparison with `signoff extract`'s netlist |
| `states`, `decks` | every input vector with its `when` string, and one deck per cell and view from `templates/leakage.sp` |
| `simulate`, `measure` | ngspice logs and raw files in `build/runs`, then `build/measure/tt/CELL.VIEW.json` |
| `liberty` | `build/cells/tt/CELL.lib` |
| `direct` | `build/check/tt/CELL.direct.csv`, the independent run of every state |
| `compare` | `build/check/tt/CELL.kit.csv` and `.kit.json`, the errors against the shipped table |
| `library` | `build/lib/tt/muvec.lib` and `build/report/tt/kit.md` |
| `pending` | fails when the cells left out differ from the cells listed, or a listed figure has moved |
| `read` | OpenSTA and Yosys read every written Liberty file |

## Measurement

Each cell and view has one deck and one ngspice process, so the models load once. The deck includes the files of the combined models' tt section directly, which loads in well under a second. One instance of the cell with its own VPWR, VPB, VGND, VNB and input sources is solved state after state: the input sources are set with `alter`, and each state is solved at gmin 1e-16, 5e-17, 2e-17, 1e-17, 5e-18, 2e-18 and 1e-18, each point written to its own binary raw file. A deck that held every state as an instance of its own did not converge at any gmin for a2111oi_2, while each state alone did, which is why the states take turns.

The transient operating-point fallback is off (`optran 1 1 1 0 0 0`), and convergence is read from each point's section of ngspice's own log. A state's value is the zero-gmin intercept of its converged points. A state fails when the log shows the fallback, when fewer than three points converge, when its power is negative, when a point lies off the line by more than 1% or 1 fW, or when a point misses the ground-side check by more than 1% or 10 fW. A point right after one that did not converge is not used. A cell with a failed state gets no Liberty file.

P_state is VDD × (I(VPWR) + I(VPB)). `cell_leakage_power` is the plain mean of the states. Each `leakage_power` group is related to VPWR, because OpenSTA counts only groups of the primary power pin.

## Checks and limits

| Check | Limit |
|---|---|
| every state against the direct run on `signoff extract`'s netlist | 5% or 1 pW, whichever is larger |
| median per-state error against the shipped tt table | 10%, or the one 20% figure for the leakage class when the extraction-versus-plain spread is measured above 10% |
| our Magic netlist against `signoff extract`'s | same devices and nets, W, L, AD, AS, PD and PS within 1% |
| OpenSTA and Yosys read every written file | no warning or error |

A cell that misses the kit median is left out of the written library and stands in `signoff/pending` with its measured error. A cell that misses the direct run fails CI whether it is listed or not.

## Results at tt

These figures come from `make` on this tree (ngspice 45, sky130A combined models, tt, 25 C, 1.8 V).

| Cell | States | Kit median error | Extraction-versus-plain spread (median) | Worst direct-run error | Written library |
|---|---|---|---|---|---|
| nand4_1 | 16 | 57.3% | 79.6% | 0.16 fW against a 1 pW limit | left out |
| inv_1 | 2 | 39.4% | 4.1% | 0.01 fW against a 1 pW limit | left out |

The spread over all 18 states is 77.6%, so the 20% class figure applies, and both cells still miss it. The largest differences are in the single-pfet states: inv_1 A measures 2.708 pW against the shipped 10.46 pW, and nand4_1 A&B&C&D measures 10.83 pW against the shipped 6.72 pW. The written library is therefore header-only for now.

## CI time

`.ci/run` on a clean clone took 2 min 43 s on this machine's 8 cores (104 s of it in `make test`) and 3 min 18 s on two cores under `taskset -c 0,1` (136 s in `make test`). Most of the rest is the venv and pip install, and most of `make test` is pytest and signoff's three fault builds.
