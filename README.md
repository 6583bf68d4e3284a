# muvec

muvec measures the state-dependent leakage of standard cells from their own layout, by default the kit's sky130_fd_sc_hd. Magic extracts each cell from the kit's layout, ngspice solves every input vector of the cell at a DC operating point, and the supply currents are read from ngspice's binary raw files with NumPy. The result is one Liberty file per cell with a `leakage_power` group per state, which is then held against the kit's shipped tt table and against an independent transistor-level run. Only cells that pass both are merged into the written library, `build/sky130_fd_sc_hd/lib/tt/muvec.lib`. The same flow runs at ss and ff at 125 C, where the kit ships no table (see Corners).

## Running it

On a fresh machine with the tools below, one command sets up the Python environment in `.venv` and builds the library at every corner:

    make

and one command runs the unit tests, the whole flow, the acceptance checks and `signoff`:

    make test

`.ci/run` removes `.venv` and runs both commands in that order with an empty HOME, then prints `signoff/pending`. Its times are under CI time below.

After `make`, these are the files to read:

| File | What it holds |
|---|---|
| `build/sky130_fd_sc_hd/report/tt/kit.md` | the report: which cells the written library holds and why the others are left out, the error histogram (`kit_errors.png` beside it), pin capacitance and every state against the shipped table |
| `build/sky130_fd_sc_hd/lib/tt/muvec.lib` | the written library, only cells that pass every gate (header-only while every cell misses the kit median) |
| `build/sky130_fd_sc_hd/cells/tt/CELL.lib` | each characterised cell's own Liberty file |
| `build/sky130_fd_sc_hd/check/tt/CELL.direct.csv`, `CELL.kit.csv`, `CELL.capacitance.csv` | the direct run, the shipped-table comparison and the capacitance check of each cell |

`make report` copies the report and its histogram to `reports/tt/`, where they are committed.

Each step that runs longer than a few seconds prints one line a state, group, side state or tenth of the bias sweep as it goes, for example `sdfrtp_4 extracted: group 3 of 6`. The direct step of a cell runs two ngspice processes at once, so while make runs direct steps side by side there can be twice as many ngspice processes as jobs. Set `JOBS` to share the cores with other work.

The machine must provide GNU make 4.4 or later, ngspice 45, Magic 8.3, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and `signoff`. The Python packages are numpy, scipy, matplotlib, spicelib (raw files) and liberty-parser (the shipped Liberty), installed from `pyproject.toml`. No package was substituted.

## Sign-off

The project needs the `signoff` command that is installed on the machine. `make signoff` runs `signoff run signoff/muvec.toml` on the written library of every corner, and `make test` fails when it fails. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the one list of unmet figures, and nothing is released while it holds a row. The planted faults are the four `[[fault]]` entries of `signoff/muvec.toml`, with their patches in `tests/faults`.

## Data flow

Every step is a make target that reads and writes files under `build/LIBRARY/`, and `python -m muvec STEP` runs it. The paths below are those of the default library, sky130_fd_sc_hd. make runs as many jobs as the machine has cores (`JOBS` overrides it), and each ngspice process runs single-threaded in its own folder. Every run folder's `.spiceinit` is the kit's own ngspice start-up file, `libs.tech/ngspice/spinit`, read from the kit, with `set num_threads=1` after it. The kit's file sets `ngbehavior=hsa`, and without it ngspice puts the cells' W = 1 µm pfet_01v8_hvt, which sits on the edge between two size bins, into the narrower bin. At ff_125C_1v95 that bin leaks 28% more.

| Target | Writes |
|---|---|
| `kit` | `build/sky130_fd_sc_hd/kit/tt.json` and one `build/sky130_fd_sc_hd/kit/tt/CELL.json` a cell: the shipped header, pins, functions, shipped states, LEF areas and digests of the kit's layout and SPICE; `build/sky130_fd_sc_hd/kit/tt.mk`, the cells characterised and refused; `build/sky130_fd_sc_hd/cells/tt/CELL.refused` for a refused cell |
| `extract` | `build/sky130_fd_sc_hd/netlist/extracted/CELL.spice`, from Magic through `templates/extract.tcl` on a copy of the kit's `.mag`, with the parasitic capacitors in one order, because Magic's order changes from run to run and moves a transient by up to 1e-4 |
| `plain` | `build/sky130_fd_sc_hd/netlist/plain/CELL.spice`, the kit's SPICE subcircuit |
| `netcheck` | the device-by-device comparison with `signoff extract`'s netlist |
| `states`, `decks` | every input vector with its `when` string (and for a flip-flop every stored state, with the levels its latch nodes must hold), and one deck per cell and view from `templates/leakage.sp`, or for a flip-flop the write run and the operating-point circuits from `templates/write.sp`, `templates/stored.sp` and `templates/driver.sp` |
| `simulate`, `measure` | ngspice logs and raw files in `build/sky130_fd_sc_hd/runs`, then `build/sky130_fd_sc_hd/measure/tt/CELL.VIEW.json` |
| `capacitance` | `build/sky130_fd_sc_hd/measure/tt/CELL.capacitance.json` from `templates/capacitance.sp`, and its check against the ac admittance, `build/sky130_fd_sc_hd/check/tt/CELL.capacitance.csv`, from `templates/admittance.sp`; for a three-state output also `CELL.three_state.csv`, its values with the driver off and on |
| `liberty` | `build/sky130_fd_sc_hd/cells/tt/CELL.lib`, or `CELL.unsolved` when a state has no solution |
| `direct` | `build/sky130_fd_sc_hd/check/tt/CELL.direct.csv`, the independent run of every state |
| `compare` | `build/sky130_fd_sc_hd/check/tt/CELL.kit.csv` and `.kit.json`, the errors against the shipped table |
| `histogram` | `build/sky130_fd_sc_hd/check/tt/kit.csv`, every cell's states in one table, and `kit_errors.png`, the histogram of per-state error with the 10% line |
| `library` | `build/sky130_fd_sc_hd/lib/tt/muvec.lib` and `build/sky130_fd_sc_hd/check/tt/library.json`, the decision on each cell |
| `pending` | fails when the cells left out differ from the cells listed, or a row does not give the measured miss |
| `read` | OpenSTA and Yosys read every written Liberty file |
| `check-power` | OpenSTA's report_power on every cell file against the hand figures, in `build/sky130_fd_sc_hd/check/tt/power/` |
| `check-map` | a small design mapped with Yosys `abc -liberty` onto the cell files and proven equivalent, in `build/sky130_fd_sc_hd/map/tt/` |
| `findings` | `build/sky130_fd_sc_hd/report/findings.md` and `findings.csv`, the findings against the shipped library |
| `report` | `reports/tt/kit.md`, `reports/tt/kit_errors.png` and `reports/findings.md`, copies of what `make` writes in `build/sky130_fd_sc_hd/report`; `check-report` fails when a committed copy differs from the build |

`make` with no target builds `all`: at every corner the written library and the report, with the histogram where the kit ships the corner's table, and at tt the findings and the equation 1 fits. The kit step runs on every make, while make reads its makefiles, because the kit's files carry no useful dates. It rewrites its files only when their content changes, so a run that changes nothing rebuilds nothing, and a changed layout or SPICE subcircuit in the kit rebuilds that cell. Every built file is a target of its own (`.NOTINTERMEDIATE`), so a file deleted from `build/sky130_fd_sc_hd/` is made again by the next make. A step that leaves its target unwritten fails, and so does a step that ends with no exit status.

ngspice writes its log as `ngspice.partial.log`, and the log takes its name `ngspice.log` only when ngspice exits 0 and the log ends with ngspice's closing note, `Note: Simulation executed from .control section`. A run that is killed therefore leaves no `ngspice.log`, and the next make runs it again. Every step that reads a log refuses one without the closing note, names it, and gives the command that runs it again (`rm LOG && make`), so a state is called unsolved only from a run that finished.

## Adding a cell

The cell list is `[library] cells` in `signoff/muvec.toml` (or the library's own configuration), the list that signoff judges too. To add a cell, add its full name at the end of that list and run `make`. For example, nor2_1 is added as

    cells = ["sky130_fd_sc_hd__nand4_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a2111oi_2", "sky130_fd_sc_hd__mux2i_1",
             "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1"]

Only the new cell is extracted and simulated. The other cells' measurements are kept, while signoff's extraction, the netlist comparison and the direct run follow the configuration file and run again. make refuses a `CELLS` given on its command line or in the environment, and a step run by hand for a cell that is not listed names the list to add it to. A name that is not in the kit stops the kit step.

A cell that misses the kit median or the direct run keeps its cell file `build/sky130_fd_sc_hd/cells/tt/CELL.lib` and its kit table `build/sky130_fd_sc_hd/check/tt/CELL.kit.csv`, and is left out of the written library. Every cell left out must stand in `signoff/pending` as `muvec:liberty:sky130_fd_sc_hd__CELL/tt/present` with the figure of its miss, or `make pending` fails:

| Miss | The row must give |
|---|---|
| kit median | `kit median error N%`, the measured figure to 0.1% |
| a capacitance window that has not settled | the words not settled |
| a state with no solution | the word unsolved and the `when` string of every such state, as in `CELL.unsolved` |
| refused by the kit step | the reason in `CELL.refused` |

The kit step refuses the cells that muvec cannot characterise today, and the other cells build as usual. These are the cells with a `latch`, `statetable`, `bus` or `bundle` group, a flip-flop that has both a clear and a preset, a clock that is not one pin, or an output that is neither its variable nor the inverse, a pg_pin other than VPWR, VGND, VPB and VNB, no input pin, a pin that is neither an input nor an output, an output without `function`, a pin without `related_power_pin` or `related_ground_pin`, SPICE ports other than the Liberty pins, or no `.mag` layout. `tests/test_route.py` runs this route on a copy of the project with `sky130_fd_sc_hd__nor2_1`, a cell outside the release list, and the latch `sky130_fd_sc_hd__dlrtp_1` in the list.

## Checking your own library

The library under check is described once, in its own signoff configuration, which gives signoff and muvec the same views. The default library is the kit's sky130_fd_sc_hd, described by `signoff/muvec.toml` (its name is fixed by the locked limits), and any other library NAME by `signoff/NAME.toml`. `make LIBRARY=NAME` builds it under `build/NAME/`, and every target and step works on it as on the default library. A team checks its release candidate this way, and `signoff/muvec_demo.toml` is a working example.

| Key | What it gives |
|---|---|
| `[vars] library` | the library's name, which names its build folder |
| `[vars] prefix` | the cell-name prefix, NAME__ if not given |
| `[vars] liberty_tt` | the library's own Liberty at tt, the shipped side of every comparison and finding |
| `[library] cells` | the cells to characterise, by full name |
| `[library] layout` | the cells' `.mag` layouts, a path with `{cell}` for the full name |
| `[library] schematic` | the SPICE subcircuits, the plain view and the port order |
| `[library] lef` | the LEF, for the cells' areas |
| `[library] parasitics = "c"`, `[spice] options` | as in `signoff/muvec.toml`, so that signoff extracts the same layout and solves at the same gmin |

A configuration that gives none of `layout`, `schematic` and `lef` names a kit library, whose views are read from `$PDK_ROOT/sky130A/libs.ref/NAME`. A missing view stops muvec with the configuration's name and the missing path. A CDL schematic is refused by name, because ngspice stops on the kit's own CDL with "can't find model 'pfet_01v8_hvt'".

A `.mag` copied from the kit keeps the properties `GDS_FILE`, `GDS_START` and `GDS_END`, and Magic then writes the kit's GDS structure in place of the layout in the file. signoff refused a renamed copy of nand2_1 ("Structure name not found at GDS file position 1831120"), and for a copy under the kit's name with one pfet narrowed to W = 0.5 it checked the kit's W = 1 cell instead. So the kit step refuses a library layout whose `GDS_FILE` points into the kit, and names the file. Delete those three lines from every copied layout.

A draft Liberty may carry pins, functions and `when` states with no leakage values yet. A cell with no value is held to the direct run alone, and the report and findings say "no shipped value" for each such state. Where the draft gives values they are the shipped table and gate the cell as the kit's table does, and a value that is there but is no number stops the kit step with its file and line. The class figure (10%, or 20% where the extraction-versus-plain spread is above 10%) is measured once per kit and corner on the default library and read from its `library.json`, so identical devices are held to one figure in every library. The default library must therefore be built first. `check-map` needs an inverter, a buffer and a two-input gate, and maps a library that lacks one together with the default library's inv_1, buf_1 or nand2_1 cell files, and says so.

The test library muvec_demo holds the kit's nand2_1, inv_1 and buf_1 renamed to `muvec_demo__`, with the three GDS lines removed (`tests/fixtures/library`, written by its `make_library.py`), and a draft Liberty written by us (`tests/cases/library/muvec_demo__tt.lib`). The draft gives nand2_1 values near our own tt figures with A&!B three times too high, and gives inv_1 and buf_1 none. `make test` builds it after the default library and runs `all`, `read`, `check-map`, `check-power`, `pending`, `twins` (every state of both views within 0.01% of the default library's cell of the same devices) and `signoff run signoff/muvec_demo.toml`.

## Measurement

Each cell and view has one deck and one ngspice process, so the models load once. The deck includes the files of the combined models' tt section directly, which loads in well under a second. One instance of the cell with its own VPWR, VPB, VGND, VNB and input sources is solved state after state: the input sources are set with `alter`, and each state is solved at gmin 1e-16, 5e-17, 2e-17, 1e-17, 5e-18, 2e-18 and 1e-18, each point written to its own binary raw file. A deck that held every state as an instance of its own did not converge at any gmin for a2111oi_2, while each state alone did, which is why the states take turns. A ladder whose points are not positive and strictly falling is refused.

The transient operating-point fallback is off (`optran 1 1 1 0 0 0`), and convergence is read from each point's section of ngspice's own log. The Newton iteration limit is ngspice's default. ngspice 45 raises any `itl1` below 100 to 100, and in a scratch run over nand4_1, inv_1, a2111oi_2, mux2i_1, fa_1, ebufn_8 and buf_1 a limit of 200 changed one a2111oi_2 state by 2.3 ppm. A state's value is the zero-gmin intercept of its converged points. A state fails when the log shows the fallback, when fewer than three points converge, when its power is negative, when a point lies off the line by more than 1% or 1 fW, or when a point misses the ground-side check by more than 1% or 10 fW. A point right after one that did not converge is not used. A cell with a failed state gets no Liberty file.

### Stored states

A flip-flop has one state for every input vector with the stored variable IQ at 0 and at 1, except where its clear or preset decides IQ, so sdfrtp_4 has 48, dfxtp_4 8 and edfxtp_1 16. Its `when` strings name the outputs that show IQ, for example `CLK&D&RESET_B&!SCD&!SCE&Q`, or `RESET_B&CLK&D&!Q&Q_N` for dfrbp_2. ngspice cannot change a nodeset without loading the circuit again, so each view takes two ngspice processes. The write run places one instance per state, each with its own supplies and PWL inputs. For 1 ns the inputs sit at a vector that writes the intended IQ (clock away from its capturing level, clear and preset released, next_state at IQ whatever IQ was, otherwise as close to the target as can be), the clock makes its capturing edge at 1 ns (the falling edge for `clocked_on : "!CLK_N"`), the other inputs move to the target at 2 ns while the master latch holds, and the clock moves to its target level at 3 ns. An enable flop such as edfxtp_1, whose next_state is `(D&DE) | (IQ&!DE)`, therefore writes with DE at 1. The final voltage of every node inside each instance becomes a `.nodeset` line of the operating-point circuit, which then runs the same gmin ladder. After every ladder point the outputs and the latch nodes are read back, and each must lie within 10% of VDD of its intended rail, or the state fails. The slave holds IQ, and the master holds IQ while the clock holds and follows next_state while it is open.

The latch nodes are found from the write runs of each view, not by name, so a new flop needs no code edit. The states come in pairs that end at one input vector with IQ at 0 and at 1. A node stores state when it separates by at least 90% of VDD, with one sign, in every pair where the clock holds and the clear and preset are released. A storing node that also separates in every pair with the clock open is a slave node. A storing node that sits at next_state in every open-clock state where next_state does not follow IQ, the clear or preset asserted included, is a master node. Where nodes of both senses qualify, those that follow IQ are taken, and every node left is read back. The search writes its nodes into the deck's `states.json`:

| Cell | Kind | Slave | Master |
|---|---|---|---|
| sdfrtp_4 | clear, scan | a_1592_47# | a_1245_303# |
| dfrtp_4 | clear | a_1108_47# | a_761_289# |
| dfstp_2 | preset | a_1028_413# | a_476_47# (IQ_N) |
| dfxtp_4 | neither | a_891_413# | a_634_183# |
| dfrtn_1 | clear, falling clock | a_1108_47# | a_761_289# |
| dfrbp_2 | clear, Q and Q_N | a_1108_47#, a_1659_47# | a_761_289# |
| edfxtp_1 | enable | a_791_264# | a_1150_159# |

Both views found the same nodes in the run of this commit. In dfstp_2 the master of IQ's sense, a_652_21#, is driven high by the preset while next_state is 0, so the node of IQ_N's sense is the master. A cell whose write runs end at the same levels stores nothing, and its deck step fails naming the cell. A flop with both a clear and a preset is refused.

ngspice's subcircuit expansion of the sky130 models took about 0.3 s an instance of sdfrtp_4 up to 12 instances, and 88 s and 1.6 GB for all 48, so the states are loaded in groups of eight. Each group is its own circuit file, and one process loads the groups in turn with `source` and `remcirc`. An option set before a `source` is lost with the old circuit, so each group's options follow its own `source`, and a point solved by gmin or source stepping, which drops the nodesets, is not used.

P_state is VDD × (I(VPWR) + I(VPB)). `cell_leakage_power` is the plain mean of the states. Each `leakage_power` group is related to VPWR, because OpenSTA counts only groups of the primary power pin.

## Pin capacitance

A pin's capacitance is the charge its source delivers over a full-swing ramp, divided by VDD. Each cell has one deck in the extracted view, with one instance per input pin, and one transient per side state of the other inputs, which are set with `alter` between runs in one ngspice process. The pin holds 0 V for 5 ns, ramps to VDD in 100 ps, holds 5 ns, ramps back and holds 5 ns, and the outputs are unloaded. The rise charge is integrated over the rise and its hold and the fall charge over the fall and its hold, on ngspice's own time points, with Gear integration because the trapezoidal method rings after each ramp. `rise_capacitance` and `fall_capacitance` are the means over the side states, and `capacitance` is their mean, written in the header's `capacitive_load_unit`. The least and greatest side-state values are in `reports/tt/kit.md`.

Both decks run at a gmin of 1e-18 S, the gmin of signoff's own runs. At ngspice's default of 1e-12 S the gmin currents move the floating stack nodes. In a scratch run of both decks on the nine cells then built at 1e-12, 1e-14, 1e-15 and 1e-18 S, pin means moved by up to 1.1% (ebufn_8 Z rise) and one side state by 2.0% between 1e-12 and 1e-15, and no pin mean moved by more than 0.04% between 1e-15 and 1e-18.

Floating stack nodes charge in subthreshold after a ramp, so the pin current falls off roughly as 1/t and a few side states gain about 1% per decade of hold. In a scratch run at gmin 1e-18 on the 15 cells of eab297a (a driver that was not committed), a hold of 2, 10 or 20 ns instead of 5 ns moved no pin mean by more than 0.29%, except ebufn_8's Z with its driver off, which moved by up to 0.95% (20 ns) and is the pin that misses the settle limit. A 1 ns ramp instead of 100 ps moved no pin mean by more than 0.36% (ebufn_8 TE_B). At the default gmin the same runs on the nine cells then built had moved none by more than 0.3%. The resting current of the pin carries at most 1e-11 of the charge over both windows.

A three-state output is measured the same way with its driver off: ebufn_8's Z is ramped by its own source over the input vectors at which its `three_state` function is true (TE_B high, A low and high). A flip-flop starts every run with IQ at the level its clear or preset forces (0 with neither), set by nodesets on the latch nodes that its extracted write runs found, because an unset flip-flop settles at either value and sdfrtp_4's RESET_B charge moved by about 7% with it. dfstp_2 started at 0 with SET_B low fell into gmin stepping in its ac sweep. A window that has not settled leaves its cell out of the written library, and the cell's row in `signoff/pending` must say so.

The second method is an ac input admittance. At each pin's side state of greatest value, the pin's dc bias is swept from 0 to VDD in 1 mV steps with a 1 MHz `ac` point at each, C(V) is Im(Y)/2πf, and its integral over V divided by VDD is the quasi-static charge per volt. The transient rise and fall must each lie within 5% of it, and a miss stops the library. For a three-state output the driver-off level is taken from the `three_state` function itself, so a transient run with the driver left on fails the check. Its ac value with the driver on, at the level the driver holds, is reported beside it with no limit.

## OpenSTA and Yosys acceptance

The acceptance runs on the cell files in `build/sky130_fd_sc_hd/cells/tt`, so that it tests what the writer produces whatever the gates decide. The cell files all name the library `muvec_tt`, and OpenSTA reads a second library of one name with warning 1140, so `check-power` and `check-map` merge them into one fresh file first.

`check-power` places the cells in a netlist with every pin on a port and runs `scripts/sta_power.tcl` four times. The forced case holds the inputs of one instance of each cell at 1 and 0 in turn with `set_case_analysis`, and the vectors case places one instance for every input vector of every cell, so that OpenSTA reads each `when` string. With constant inputs OpenSTA 3.1 takes the value of the one `when` that holds and ignores `cell_leakage_power`. The half case sets a duty of 0.5 on every input with `set_power_activity`, where OpenSTA weights each group by the probability of its `when` and lets `cell_leakage_power` fill what the groups leave uncovered, so the figure is the mean of the states. A fourth case, uneven, sets different duties on the inputs, so that the rule OpenSTA uses for a flip-flop's output is tested. OpenSTA 3.1 leaves the output of a flip-flop unknown under `set_case_analysis` on its inputs, even with the clear asserted, so the forced and vectors cases force each flop's Q, and dfrbp_2's Q_N, on the instance pin, and one more instance with its outputs unknown is held to OpenSTA's duty-weighted sum. With `set_power_activity`, OpenSTA gives Q the duty of next_state and ignores the clear. Where next_state names the flop's own variable, as in edfxtp_1, OpenSTA 3.1's duty follows the order the function is written in: at D 0.7 and DE 0.4 it gave Q 0.46 for `(D&DE) | (IQ&!DE)`, 0.28 for `(DE&D) | (!DE&IQ)` and 0 for `(IQ&!DE) | (D&DE)`. For such a cell the half and uneven cases set Q's duty on the pin to the hold-loop figure u / (u + v), where u = P(next_state at IQ = 0) and v = P(!next_state at IQ = 1), which is 0.7 there, and hold OpenSTA's weighting of the `when` groups to it. The hand figures come from the same cell files, and a copy of a cell file with two `when` strings swapped fails the check (`tests/test_power.py`).

`check-map` maps `tests/cases/mapping/compare2.v`, a two-bit comparator, with `synth`, `abc -liberty` and `opt_clean`, and proves the mapped netlist equivalent to the design with Yosys's equivalence commands, each cell read as its Liberty function. Yosys caches Liberty data by path, so every run copies the library into a new folder. The abc of Yosys 0.69 needs an inverter, a buffer and a two-input AND, NAND, OR or NOR cell. It stops with an assertion on the six cells of the first release, which have no two-input gate, so inv_1, buf_1 and nand2_1 are characterised as support cells on the same path and under the same checks. abc leaves out fa_1, which has two outputs, ebufn_8, whose output is three-state, and the seven flops, which store state, and `check-map` names each with its reason. No design with a flip-flop can be mapped onto sdfrtp_4, because dfflibmap leaves a flip-flop with an asynchronous clear unmapped, so the proof runs `async2sync` on both sides and is tested on a hand-written netlist that uses sdfrtp_4.

## Checks and limits

| Check | Limit |
|---|---|
| every state against the direct run on `signoff extract`'s netlist | 5% or 1 pW, whichever is larger |
| median per-state error against the shipped table of the corner, where the kit ships one | 10%, or the one 20% figure for the leakage class when the extraction-versus-plain spread is measured above 10% |
| our Magic netlist against `signoff extract`'s | same devices and nets, W, L, AD, AS, PD and PS within 1% |
| OpenSTA and Yosys read every written file | no warning or error |
| report_power on one instance of every cell at a forced vector, on one instance for every vector, and at a duty of 0.5 on every input | each instance and the total within 0.1% of the hand figure from the same cell file |
| `abc -liberty` mapping of `tests/cases/mapping/compare2.v` onto the cell files | library cells only, every port kept, equivalent to the design under the cells' Liberty functions |
| every rise draws and every fall returns charge | a charge of zero or less fails |
| the closing current of a capacitance window times its length, against the window's charge | 1%, and a miss leaves the cell out |
| Q and both latch nodes of every stored state after every ladder point | within 10% of VDD of the intended rail |
| transient rise and fall against the ac admittance at one side state a pin, at tt | 5% |
| the committed `reports/CORNER/kit.md` against the build | every figure within 0.5% or 0.01 of its printed unit, and at tt the histogram bin counts exactly and the committed PNG's pixels equal to the build's |

A cell that misses the kit median is left out of the written library and stands in `signoff/pending` with its measured error. A cell that misses the direct run fails CI whether it is listed or not.

## Findings against the shipped library

`make` writes `build/sky130_fd_sc_hd/report/findings.md` and `findings.csv`, and `make report` copies findings.md to `reports/findings.md`. Each finding names the cell, the state and the values on both sides. Two powers differ when they are further apart than 5% of the larger or 10 fW, the resolution of the ground-side check. The direct run's 1 pW floor is not used here, because it would hide most combinational states. Findings on the kit are reported and gate nothing, while a missing or garbled input, a `when` string among them, fails the step.

| Finding | Rule |
|---|---|
| missing or extra `when` state | the shipped and measured state sets differ as Boolean minterms over the inputs (and Q), so `A&!B` and `!B&A` are one state |
| minimum- or maximum-leakage vector | on each side the states within the tolerance of its extreme form a group; groups that share no state are a finding, and groups that share one while the extremes differ are a tie |
| cell_leakage_power | the shipped value against the mean of the shipped states and against the mean of our extracted states, and our cell file's value against its own states |
| extracted diffusion areas | the extracted and plain views of a state differ |
| one device at one bias | two states in two cells whose dominant devices are of one model, W and L at one bias, whose measured powers per device agree and whose shipped powers per device do not |

The extracted decks save the channel, junction, GIDL and impact-ionisation currents of every device, and the measure step multiplies each by the voltage across it at the state's last ladder point. A state's dominant devices are the fewest that take 95% of the sum, and their bias is the gate and both diffusions against the bulk in 20 mV steps. In the build of the change that added them, the device powers of every state added up to the supply-side power within 1.8% in nand4_1, whose largest miss is in its 7.8 fW state, and within 0.35% in the other eight cells. A state whose device powers miss its own power by more than 1% or 10 fW is named and left out of the device finding. For example, inv_1 A (one pfet_01v8_hvt) measures 2.708 pW and nand4_1 A&B&C&D (four such pfets at the same bias) 10.83 pW, 2.707 pW a device, while the kit ships 10.46 pW and 6.72 pW.

## Physics behind the findings

`make` also fits equation 1 of "Leakage in Nanometer Scale CMOS Circuits" (Section 2.2), the subthreshold current with DIBL and body effect, to ngspice, and predicts the nand4_1 all-off pull-down from it (Section 3.2). The result is `build/sky130_fd_sc_hd/report/physics.md` with one figure a device, which `make report` copies to `reports/physics.md`. The step runs when nand4_1 is in the default library's cell list.

nfet_01v8 and nfet_01v8_lvt at W = 0.65 µm and pfet_01v8_hvt at W = 1 µm, all at L = 0.15 µm, are each solved alone over VGS, VDS and VSB at gmin and abstol 1e-18, a pfet with every bias mirrored. A `.dc` sweep adds its step, so it reads -0.07500000000000001 V for -75 mV, and the grid is instead one instance a VGS and VDS pair with VSB stepped between operating points. The source carries a gate-edge junction current even with no diffusion area, which at VGS = 0 and VSB = 0.05 V is 22 times the channel current at VDS = 2 mV in nfet_01v8 and 340 times in pfet_01v8_hvt, so the fitted current is I_S(VDS) - I_S(0) at the same VGS and VSB. Vth0 is the VGS at which that current at VDS = 50 mV reaches 100 nA times W/L, and A, m, eta and gamma are fitted by least squares on the logarithm of the current.

The extracted nand4_1 in `!A&!B&!C&!D` holds its stack nodes at 102.3, 29.4 and 10.9 mV, so the top device sits at VDS near VDD and the lower three at VDS of 11 to 73 mV. Each device is therefore fitted in three boxes by VDS, 2 to 20 mV (low), 20 to 100 mV (middle) and 1.5 V to VDD (high), all over VGS -0.15 to 0 V and VSB 0 to 0.15 V, and a VDS of 20 mV belongs to the low box. The fitted DIBL coefficient falls from about 0.22 below 20 mV to about 0.10 above it (0.04 near VDD), and in a scratch run on the sweeps of the commit that split the box, one box from 2 to 100 mV left a worst error of 5.4% to 6.7% even with the fit that minimises it. The unseen points are every grid point of a box that is not a fit point, its faces included. Besides the fit values, each axis holds the midpoints of the fit intervals, values 1 mV inside the VGS and VSB faces (0.5 mV to 10 mV inside the VDS faces), VGS -10 mV and VSB 140 mV in the last intervals, and VDS 40, 43 and 60 mV in the middle box, where the worst error lies. The stack's own four bias points join the box they fall in. Every unseen point must lie within 5% of ngspice. The unseen-point limit is an accuracy gate, so a box that misses fails the physics step, and with it `make`, naming the box, its worst point and its error, and the stack is not predicted. A `use_case_3:physics:` row in `signoff/pending` fails the step too.

The stack is solved for its three internal node voltages so that the channel current entering each node equals the current leaving through the device below plus the node's junction current, which is BSIM4's ibd and ibs of the extracted devices swept with both diffusions at the node voltage. The prediction is held against I(VGND) of the extracted run with no limit. In the build that made the committed `reports/physics.md`, the nodes came out at 102.2, 29.5 and 11.0 mV against 102.3, 29.4 and 10.9 mV in the extracted run, the stack current at 2.707 fA against 2.662 fA, and the stack factor at 43.0. All nine device boxes lie within 5%. The narrowest margin is the nfet_01v8_lvt middle box, at -4.95% (VGS -150 mV, VDS 43 mV, VSB 0), and the nfet_01v8 boxes that the stack uses reach -3.88%, -4.42% and +3.15%.

## Results at tt

The results are in `reports/tt/kit.md`, which `make` writes into `build/sky130_fd_sc_hd/report/tt/` and `make report` copies, and which names the commit it was made on. `make test` fails when the committed report differs from the build it has just made, so the figures there are the figures of the tree. All 15 cells characterised so far (the six of the first release, the support cells inv_1, buf_1 and nand2_1, and the flops dfrtp_4, dfstp_2, dfxtp_4, dfrtn_1, dfrbp_2 and edfxtp_1) miss the kit median and are left out, so the written library is header-only for now. ebufn_8 also misses the capacitance settle limit on Z. Every state of every cell, the 120 stored states of the seven flops included, is solved in both views and agrees with the direct run. The flops' shipped states lie between 5.5 and 16 pW, while ours lie between 8.8 and 31.6 pW, and the states with Q high in dfrtn_1 and edfxtp_1 are the furthest above the kit.

The direct run parses each `when` string back, Q and Q_N included, and refuses a state that contradicts the flip-flop's clear or preset or puts Q and Q_N at one level. It sets each stored state by its own means, in a folder of its own: Q at 0 by pulsing the clear, Q at 1 by pulsing the preset, and any other level by one capturing clock edge with next_state at that level whatever IQ is (the falling edge for a `!CLK_N` flop), then the target vector without another capturing edge. Its own transient's final node voltages become its nodesets, and a state whose printed V(Q) or V(Q_N) is more than 10% of VDD from the intended level fails.

## Corners

The corners are the `[[corner]]` entries of the library's signoff configuration, and `make` builds every one. `make CORNER=NAME` builds one, and every target works at any corner.

| Corner | Model section | VDD | Temperature | Shipped hd table | Gates |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | sky130_fd_sc_hd__tt_025C_1v80.lib | kit median, direct run, capacitance with the ac second method |
| ss_125C_1v60 | ss | 1.60 V | 125 C | none | direct run and capacitance |
| ff_125C_1v95 | ff | 1.95 V | 125 C | none | direct run and capacitance |
| ss_n40C_1v60 | ss | 1.60 V | -40 C | sky130_fd_sc_hd__ss_n40C_1v60.lib | not built, see below |
| ff_n40C_1v95 | ff | 1.95 V | -40 C | sky130_fd_sc_hd__ff_n40C_1v95.lib | not built, see below |

Each deck of a corner includes the files of the corner's section of `libs.tech/combined/sky130.lib.spice` and sets `.temp` and the supplies from the corner. The extracted and plain netlists, signoff's extraction, the netlist check and the state list are shared by every corner and follow the tt kit files alone, so a corner adds simulation and no extraction. `make` builds them first and then runs one make per corner, one corner after another, each on every job slot. After a build at one corner `make -q` at tt holds, which `make test` checks (`check-shared`). The findings and the equation 1 fits stay at tt.

The kit ships no hd table at 125 C, so no state there is compared with a shipped value. A cell is held to the direct run and to the capacitance settling checks alone, and a cell that passes both enters that corner's written library. The header takes its units and thresholds from the tt table and writes nom_voltage, nom_temperature, nom_process, the operating_conditions group, default_operating_conditions and voltage_map (VPWR and VPB at the corner's VDD) from the corner. The process number is 1.0, as the kit's own ss and ff tables write it. `reports/CORNER/kit.md` says that the corner has no shipped table and gives the direct-run table. OpenSTA reads the written 125 C libraries with no warning, `check-power` holds report_power on them to the hand figures, and `check-map` maps `compare2.v` onto them as well as onto the cell files. The ac second method of pin capacitance is the second method of that figure kind and runs at tt alone, so at the other corners the transient's settling checks stand by themselves.

In the build that made the committed `reports/ss_125C_1v60/kit.md` and `reports/ff_125C_1v95/kit.md`, every state of the 15 cells solved in both views at both 125 C corners, and every cell agreed with the direct run:

| Corner | Written library | Worst direct-run error against its limit | Extraction-versus-plain spread, median over 196 states |
|---|---|---|---|
| ss_125C_1v60 | 14 of 15 cells, ebufn_8 left out | dfrtp_4 -5.2 fW against 7.31 pW | 276.5% |
| ff_125C_1v95 | 14 of 15 cells, ebufn_8 left out | edfxtp_1 -139 fW against 180 pW | 2.7% |

ebufn_8 misses the capacitance settle limit on Z with its driver off at both corners (1.41% and 1.84% at ss, 1.05% and 1.18% at ff, against 1%), as at tt, and stands in `signoff/pending`. At ss_125C_1v60 the extracted view reads far above the plain view (nand4_1 by a median of 1308%), while at ff_125C_1v95 the two agree within a few percent for most cells. The plain view has no diffusion areas, so we take the difference to be the diffusion junction leakage, which stands out where the channel leaks least; the device currents were not split to show it. signoff's own runs at both corners held three leakage states and the pin capacitance of every cell of the written libraries within its factor of 1.35 (nand4_1 `!A&!B&!C&!D` at ss_125C_1v60: 22.17 pW in the cell file and in signoff's ngspice).

The -40 C corners are not built yet, and stand in `signoff/pending`. Their stored-state operating points do not converge at gmin below about 5e-15 S (dfrtp_4, dfstp_2, dfxtp_4 and dfrbp_2 at ss -40 C, extracted view), and ngspice 45 in batch exits 1 whenever the last analysis of its run did not converge. In scratch runs a longer write hold, one state a circuit, `itl1` 1000 and tighter or looser abstol did not solve every state. A second ladder from 1e-13 to 5e-15 S solved every stored state at ss -40 C, but on the combinational stacks it passed the linearity check while reading up to 15 times the present ladder's value (nand4_1 at ss -40 C), so it cannot stand in for the present ladder there. In the same runs the capacitance transients' starting operating point failed for 12 of the 15 cells at ss -40 C and 10 at ff -40 C, and the direct run read two a2111oi_2 states 10 to 1000 times above ours. The kit step already reads both -40 C tables and holds their headers to their corners.

The planted fault `corner_models` makes the leakage deck of a combinational cell load the tt section at ff_125C_1v95. The direct run includes the corner's own models, and in the `signoff run` on the build of the committed reports it read inv_1 at 1.794 nW in state A against the faulty cell file's 0.103 nW.

## CI time

`.ci/run` runs the default library at every corner, its acceptance at every corner, `signoff` with its four fault builds, and then the test library muvec_demo whole. On clean clones of 9e95636 it took:

| Cores | `make` | `make test` | Whole run |
|---|---|---|---|
| 2 (`taskset -c 0,1`) | 1332 s | 542 s | 31 min 14 s |
| 6 (`taskset -c 2-7`) | 563 s | 459 s | 17 min 2 s |

The two runs were started together on one eight-core machine, so for its first 17 minutes the two-core run shared the machine's memory and caches with the six-core run. make ran two and six jobs. Most of `make test` is pytest (1303 tests, 4 min 48 s on two cores) and signoff with its four fault builds. The test library adds under a minute. Earlier times are in the history of this file.
