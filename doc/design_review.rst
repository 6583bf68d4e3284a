Design review
=============

The plan went to reviewers who had only the specification and the plan, before any design work, and every fault they could show changed it. Later work that changes the architecture gets the same review. This table keeps each failing case with its severity, the fix or the reason for none, and the test or run that covers it. Rows marked open belong to parts that are not built yet and stand in ``signoff/pending``.

Review of the first plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Doubling L of the nand4_1 A-input nfet moves !A&B&C&D from 0.2051 to 0.2109 pW, inside 5% or 1 pW and inside signoff's 1.35, so a length fault on an nfet can never be caught.
     - high
     - The length fault targets the inv_1 pfet_01v8_hvt, the one device that sets state A. The sensitivity run recorded in the patch header moved state A from 2.708 to 0.0932 pW.
     - ``[[fault]]`` pfet_length, caught by ``make check-direct-inv_1`` in signoff's faults check
   * - R2
     - The measured cells miss the kit median, so a library that holds only passing cells loses its inverter, and a library merged before the checks ships failing cells.
     - high
     - Cell files go to ``build/cells``, the checks run on them, and the library step merges only cells that pass both. It writes a header-only library when none pass, and each cell left out needs its ``present`` row with its measured kit median error.
     - ``test_every_cell_misses_gives_a_header_only_library``; ``make pending`` in ``make test``
   * - R3
     - signoff simulates its own netlist at its own gmin, and reads the lowest state 7.6 times ours on the plain netlist and 1.48 times at its default gmin.
     - high
     - ``parasitics = "c"`` and gmin and abstol at 1e-18 in ``signoff/muvec.toml``. Our Magic netlist must equal ``signoff extract``'s device by device.
     - ``make netcheck`` (nand4_1 and inv_1 match to 0.000%); ``make signoff-cells`` put every compared leakage state within 1.35 (nand4_1 !A&!B&!C&!D 0.00777 pW in our file against 0.007767 pW in signoff's run)
   * - R4
     - At gmin 1e-18 some a2111oi_2 and ebufn_8 states do not converge, and ngspice falls back to a transient operating point, prints success and reports values of either sign.
     - high
     - ``optran 1 1 1 0 0 0`` switches the fallback off. The deck is solved over a gmin ladder in one process, and a state fails when the log shows the fallback, when fewer than three points converge, when its power is negative or when its ladder is not linear.
     - ``tests/test_measure.py`` (fallback, failed stepping, two points, negative power, line and ground-side edges); the direct run's own ladder tests
   * - R5
     - An equation 1 fit over one wide box misses 84% of unseen points, and the nand4_1 stack bias points lie outside it.
     - high
     - The channel current I_S(VDS) - I_S(0) is fitted in three boxes declared from the measured stack points, VDS 2 to 20 mV, 20 to 100 mV and 1.5 V to VDD, each with its own parameters, and the stack's bias points are unseen points. All nine device boxes lie within 5%.
     - ``test_fit_recovers_parameters``, ``test_unseen_point_at_the_limit``, ``test_two_stack_by_hand``, ``test_every_box_holds_its_unseen_points_or_stands_listed``; ``make physics`` and ``reports/physics.md``
   * - R6
     - The 1 pW floor hides the nand4_1 diffusion finding (7.8 against 55.4 fW) and every minimum-vector finding below 1 pW.
     - medium
     - Findings use 5% of the larger value with a 10 fW floor. The measured nand4_1 !A&!B&!C&!D is 7.77 fW extracted against 55.5 fW plain, and it is a finding.
     - ``test_tolerance_in_both_orders``, ``test_diffusion_at_the_floor``; ``reports/findings.md``
   * - R7
     - sdfrtp_4 set state by state costs 48 model loads per view and runs over the CI budget on two cores.
     - medium
     - Built. A combinational cell's states take turns on one instance in one deck (row D1), so a view costs one model load. A flip-flop's stored states are one instance each, loaded in circuits of eight (row S7), and a view costs two ngspice processes, the write transient and the operating points. The direct run is one target per cell, and each fault build remakes one cell.
     - ``test_groups_hold_every_state_once``; the CI times in the README
   * - R8
     - hdll ships no SPICE and no .mag, and tables only at three corners.
     - medium
     - Open, next release.
     - open, ``next_release:hdll``

Cases from the second review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A cell already listed for its kit median fails the direct run after a writer change, and CI stays green because the set of missing cells has not changed.
     - high
     - ``muvec pending`` fails when any characterised cell misses the direct run, listed or not, and when a listed cell's row gives a kit median error other than the measured one to 0.1%.
     - ``test_listed_cell_that_misses_direct_still_fails``, ``test_figure_that_moved_fails``
   * - C2
     - One unsolved state drops out of a cell, the direct run checks only the states in the file, and the cell ships with a state missing.
     - high
     - One unsolved state fails its cell. The liberty step writes no file for it, only ``CELL.unsolved``, and the library step leaves it out. The writer refuses a state set that is not every input vector, and the direct run builds the full list from the pins and fails on a missing, extra or repeated minterm.
     - ``tests/test_liberty.py`` (unsolved state, state sets), ``tests/test_direct.py`` (when strings)
   * - C3
     - A missed equation 1 fit box is listed and left out, so CI stays green and the stack prediction is silently absent.
     - high
     - The unseen-point limit is an accuracy gate. A box that misses fails the physics step and ``make``, naming the box, its worst point and its error, and the stack is reported as not predicted. A ``use_case_3:physics:`` row in ``signoff/pending`` fails the step as well.
     - ``test_box_that_misses_fails``, ``test_listed_box_fails_whether_it_misses_or_not``, ``test_no_box_stands_on_the_list``
   * - C4
     - signoff's own runs at gmin 1e-18 meet the states that do not converge there, and a correct value is judged against a meaningless one.
     - high
     - ``make signoff-cells``, signoff on the cell files, judged every compared state. In the run on 0b324d3 its ngspice runs at gmin 1e-18 matched a2111oi_2's A1&A2&B1&!C1&!D1 (0.1934 pW against 0.1935 pW) and ebufn_8's A&!TE_B and !A&!TE_B (7.255 against 7.247 pW, 22.27 against 22.26 pW) within 0.2%, so gmin 1e-18 serves these cells too.
     - ``make signoff-cells``

Found while building the first path
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - On the extracted nand4_1, ladder points of states below about 20 fW lie up to 1.5% (0.16 fW) off their line, and the scatter was the same at reltol 1e-3, 1e-4 and 1e-5, so a bare 1% line test fails every such state.
     - medium
     - The line test takes 1% of the point or 1 fW, whichever is larger. The largest residual measured over nand4_1, inv_1 and a2111oi_2 in both views was 0.52 of that limit (0.52 fW on nand4_1 plain). A first choice of 10 fW, the ground-side floor, left no margin to reject a loosely converged point (row D2).
     - ``test_linearity_edge``, ``test_linearity_floor_edge``
   * - B2
     - With ngspice's stdout redirected, its stderr messages land ahead of the buffered point markers, so a failed gmin step was read as belonging to the point before it.
     - medium
     - ngspice writes its own log (``-o ngspice.log``), which keeps both streams in order.
     - ``test_failed_stepping_drops_the_point_and_the_next``
   * - B3
     - A failed operating point still wrote a raw file in a trial, so the existence of a raw file says nothing about convergence.
     - medium
     - Convergence is read from each point's log section only, and a raw file is read only for a converged point.
     - ``test_failed_stepping_drops_the_point_and_the_next``, ``test_two_points_are_too_few``
   * - B4
     - make deleted ``build/extracted`` as intermediate files, so the direct run in a fault copy found no netlist.
     - medium
     - ``.SECONDARY`` keeps every built file.
     - signoff's faults check
   * - B5
     - Extracted from the kit GDS, Magic wrote the nand4_1 ports in another order than the kit's SPICE.
     - low
     - Magic extracts the kit's .mag, which carries the port labels in SPICE order, and the extract step fails on any other port set.
     - ``tests/test_extract.py`` (real inv_1 extraction, port order cases)

Review of the changes to the measurement
----------------------------------------

The changes above went to one more reviewer with only the specification and the plan, who ran each case below on this machine.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - With all 32 a2111oi_2 states as instances of one deck, every gmin point printed 'DC solution failed', also with itl1=1000 and gminsteps=100, while each state in a deck of its own converged at every point.
     - high
     - The product deck holds one instance and sets the input sources with ``alter`` state after state, so a state is solved alone and the models still load once. On a2111oi_2 this solved all 32 states in both views in 2.2 s. The direct run puts each state in a deck and process of its own, which keeps it independent of the product's method. This departs from the plan's one instance per state, which stored states will need again for their nodesets.
     - a2111oi_2 run in a scratch build; ``test_failure_in_one_state_leaves_the_other``; the direct run's tests
   * - D2
     - A point that converged right after a failed one read 262.1 fW as 277.3 fW (5.8% high), and a 10 fW line floor would not have caught it.
     - medium
     - A point right after one that did not converge is not used, and the line floor is 1 fW (row B1).
     - ``test_failed_stepping_drops_the_point_and_the_next``, ``test_linearity_floor_edge``
   * - D3
     - While no cell passes, the header-only library fails signoff's ``liberty`` item tt/opensta because OpenSTA reads no cell.
     - medium
     - The item stands in ``signoff/pending`` with that reason, and our own read of the header-only library must show no warning. The plan keeps a header-only library rather than dropping the corner's ``lib``, so that the written library always exists and is read.
     - ``test_every_cell_misses_gives_a_header_only_library``; ``make read``
   * - D4
     - For a cell with unsolved states, the direct run has no Liberty file to read and there is no kit median to put in its row.
     - medium
     - A cell with an unsolved state is not characterised. It needs its ``present`` row, which then carries no kit figure, and the direct run is not required of it. Every cell with a Liberty file must pass the direct run.
     - ``muvec pending`` (``check_pending``); ``tests/test_gates.py``
   * - D5
     - The spread that chooses between the 10% and the 20% figure is pooled over the characterised cells, so one cell moves every cell's bound (inv_1 alone 4.1%, nand4_1 alone 79.7%, pooled 77.6%).
     - low
     - The figure is now measured on the default library alone and read by every other library (row N4). It is still pooled over the default library's cells, 1.6% over 196 states of 15 cells in the build of 0df15b8, so a cell added to that list moves it. The pooled figure, each cell's figure and the reason are written in the report.
     - ``build/report/tt/kit.md``
   * - D6
     - Magic and ``signoff extract`` name four internal nets of a2111oi_2 differently, so a comparison by net name fails although devices and sizes agree.
     - low
     - The netlist comparison matches ports by name and internal nets by structure.
     - ``tests/test_extract.py`` (renamed internal nets)
   * - D7
     - A least-squares fit with gmin in siemens through ``numpy.linalg.lstsq`` at its default rcond treats the matrix as rank-deficient and returns the mean of the points as the intercept.
     - low
     - Both fits use ``numpy.polyfit``, which scales its columns. A test fits a line of known slope and intercept to 1e-9.
     - ``test_linear_ladder_gives_intercept``

Review of the cell route and refused cells
------------------------------------------

The plan for one cell list, refused cells and step outputs went to one fresh reviewer with only the specification and the plan. The reviewer ran each case on small makefiles written from the plan's rules, and the rows below say what the built flow does with it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - sdfrtp_4 has an ``ff`` and a ``test_cell`` group, so the kit step refuses it, and the ``test_cell`` rule would still refuse every scan flop of the kit once stored states are built.
     - high
     - Built. The kit step carries ``test_cell`` as scan-mode data and the writer copies it, and every single-bit flop of the kit with one of clear and preset is carried, sdfrtp_4 and five scan flops among them.
     - ``test_flop_and_three_state_are_carried``, ``test_every_single_bit_flop_of_the_kit_is_carried``
   * - E2
     - Write-if-changed targets that a recipe removes first are always rewritten, and targets it does not rewrite stay older than their prerequisites and run again on every make.
     - medium
     - Only the kit step writes if changed, and it runs while make reads its makefiles, so its files are sources to the rest of the flow. A first version with a stamp and an empty-recipe rule made GNU make 4.4.1 remake the second consumer of a cell file for unknown reasons, so it was dropped. Every other step rewrites its file.
     - ``test_added_cell_builds_beside_a_refused_latch`` (no measurement runs again after a list change); ``test_list_change_rewrites_only_what_changed``
   * - E3
     - A kit step that crashes while it writes ``tt.mk`` leaves a cut list that later runs keep.
     - medium
     - Every kit file is written to a staged name and renamed, and ``.DELETE_ON_ERROR`` removes the list when the step fails.
     - none; no test crashes the kit step during a write
   * - E4
     - A cell that was unsolved and is solved later could keep its old ``CELL.unsolved`` beside the new file, and an unsolved cell's missing ``CELL.lib`` makes every make run the liberty step again.
     - medium
     - The liberty step removes the ``.unsolved`` note when it writes the cell file and the cell file when it writes the note. The rerun of the liberty step for an unsolved cell stays, because it costs well under a second.
     - ``test_unsolved_state``, ``test_solved_removes_stale_note``
   * - E5
     - Every file under ``$PDK_ROOT`` is dated 1970, so a changed kit Liberty, layout or SPICE never rebuilds anything.
     - medium
     - The kit step runs on every make and keeps digests of each cell's ``.mag`` and SPICE subcircuit in its cell file, on which the extraction, the plain netlist and signoff's extraction depend.
     - ``test_sources_follow_the_kit_content``
   * - E6
     - A report committed with a code change names the commit before it.
     - low
     - The report names its commit and says "with uncommitted changes" where the tree had them, and ``make check-report`` in ``make test`` fails when the committed figures differ from the build.
     - ``tests/test_report.py``; ``make check-report``
   * - E7
     - ``python -m muvec extract`` runs on a refused latch, because only a cell missing from the kit file was stopped.
     - low
     - extract, plain, states, liberty and compare stop on a refused cell with its reason.
     - ``test_added_cell_builds_beside_a_refused_latch``
   * - E8
     - Read literally, the port rule compares the SPICE ports with the pin groups alone and refuses every cell.
     - low
     - The ports are compared with the pins and pg_pins together.
     - ``test_spice_ports_unlike_liberty_refuse_the_cell``
   * - E9
     - A misspelt cell name makes ``make clean`` fail, because make first remakes the included list.
     - low
     - The list is not included for ``make clean``.
     - ``test_clean_with_a_misspelt_cell``
   * - E10
     - In the route test nand2_1 may miss its kit median, and pending then fails for nand2_1 rather than for the latch.
     - low
     - The test checks the message that names dlrtp_1 and its reason, then lists both cells with their figures and requires pending to pass.
     - ``test_added_cell_builds_beside_a_refused_latch``
   * - E11
     - Yosys 0.69 keeps a merged-library cache under ``/tmp`` keyed by path, so a mapping test that rewrites one Liberty path within a second can map onto the old cells.
     - low
     - Built. Every mapping copies its library into a folder made for that run alone. No test rewrites one path within a second to show the cache.
     - ``make check-map``

Repairs after trying the project as a new user
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - ``make CELLS=...`` did nothing on a built tree, the kit file did not follow the list, and on a fresh clone the library step read another list and advised the wrong step.
     - high
     - One cell list, ``[library] cells`` of ``signoff/muvec.toml``. make refuses ``CELLS`` from its command line or the environment, the kit step reads the list itself, and the library and pending steps fail on a kit file or decision made for another list.
     - ``tests/test_route.py``; ``test_kit_file_of_another_list_fails``; ``test_pending_of_another_list_fails``
   * - F2
     - A latch in the list stopped the kit step, and nothing was built for any cell.
     - high
     - The kit step refuses the cell with its reason in ``CELL.refused``, the other cells build, and pending fails until the cell stands on the list with that reason.
     - ``test_added_cell_builds_beside_a_refused_latch``; ``test_refusal``; ``test_refused_cell_must_be_listed_with_its_reason``
   * - F3
     - Two trees extracting one cell at once collided on Magic's lock of the kit's ``.mag``. Magic printed "is already locked by pid", opened the layout read-only and exited 0.
     - high
     - Magic extracts a copy of the ``.mag`` in the cell's work folder, so the kit's file is never locked. A lock message fails the extraction and no netlist is written. Two extractions of one cell in one tree still share a work folder.
     - ``test_locked_layout_fails``, ``test_extract_of_locked_layout_fails``, ``test_extract_loads_work_copy``
   * - F4
     - A change of the ground-side sum made two nand4_1 states unsolved, and pending passed because nand4_1 was listed for its kit median.
     - high
     - A row must give the figure of the actual miss, so a cell listed for its kit median that is now unsolved fails pending. The ground side of one point is also held to a hand sum of the raw currents.
     - ``test_unsolved_cell_listed_for_another_miss_fails``; ``test_ground_side_from_raw_currents``
   * - F5
     - A library step that returned without writing let ``make all`` pass.
     - high
     - A step that ends with no exit status fails, and each make recipe fails when its target was not written. A target left from an earlier run is removed first for the steps that do not write if changed.
     - ``test_step_without_an_exit_status_fails``; ``test_main_writes_the_library``
   * - F6
     - A repeated gmin point moved nand4_1 by 0.19% unnoticed.
     - medium
     - A ladder must be positive and strictly falling, in the decks, in the measurement's read-back and in the direct run.
     - ``tests/test_decks.py``; ``test_ladder_that_does_not_fall_fails``
   * - F7
     - ``itl1=200`` was never shown to matter. ngspice 45 raises any ``itl1`` below 100 to 100, and over 1008 ladder points of seven cells in both views 200 changed one a2111oi_2 state by 2.3 ppm.
     - low
     - The option was removed, and the decks use ngspice's default.
     - scratch run recorded in the README
   * - F8
     - The fallbacks for a pin without ``related_power_pin`` and an output without ``function`` were never run, and no hd cell needs them.
     - low
     - The kit step refuses such a cell, and the writer requires both attributes.
     - ``test_kit_pin_without_attribute_fails``; ``test_pin_without_related_power_refuses_the_cell``
   * - F9
     - The README's results table gave nand4_1's spread as 79.6% where make printed 79.7%.
     - low
     - ``make report`` writes ``reports/tt/kit.md`` from the build, the README points at it, and ``make check-report`` fails on drift.
     - ``tests/test_report.py``; ``make check-report``

Review of the combinational cells, capacitance and acceptance plan
------------------------------------------------------------------

The plan for the combinational cells, pin capacitance, the kit histogram and the OpenSTA and Yosys acceptance went to one fresh reviewer with only the specification and the plan. The reviewer read the two documents and ran nothing. Rows G13 and G14 were found while the capacitance step was built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - report_power is held to a hand figure from the same cell file, so a swapped ``when`` written by the writer agrees with itself, and a single forced state per cell never reads the other ``when`` strings.
     - high
     - A vectors case places one instance for every input vector of every cell, so OpenSTA reads every ``when`` string and each must give exactly one state. A swap made by the writer is the direct run's to catch, because it re-simulates each parsed ``when`` on ``signoff extract``'s netlist.
     - ``test_cases_pass``, ``test_swapped_when_fails``; ``[[fault]]`` swapped_when
   * - G2
     - The acceptance runs on ``build/cells``, while the written library that signoff judges holds no cell, so a library that cannot be mapped passes.
     - high
     - The acceptance stays on the cell files, as the architecture decides, because every cell misses the kit median and the written library is header-only. The written library's OpenSTA read and mapping stand in ``signoff/pending`` (``muvec:liberty:tt/opensta``, ``first_release:yosys_map``).
     - ``make check-power``, ``make check-map``, ``make pending``
   * - G3
     - The three faults are not planned as patches, and a direct run that shared the product's reader or netlist would move with them.
     - high
     - None needed. The three faults are ``[[fault]]`` patches in ``tests/faults`` from the first path, and the direct run parses the written Liberty and simulates ``signoff extract``'s netlist.
     - signoff's faults check, 3 of 3
   * - G4
     - nand4_1 misses by 57% and inv_1 by 39%, which suggests a shared method error that the new cells inherit.
     - high
     - Measured. The plain kit netlist misses by the same amount (spread 1.2% to 4.3% for five of the seven cells), the ground side agrees with the supply side within 1% or 10 fW in every state, the decks run at the header's 25 C, and the direct run reads the written unit. The shipped states do not scale with device width: a2111oi_2's A1&A2&B1&C1&D1 is 0.086 pW shipped against 5.40 pW measured, while its plain netlist gives 5.45 pW.
     - ``reports/tt/kit.md``; direct run of every cell
   * - G5
     - States matched to the shipped table as text drop a state written in another order.
     - medium
     - None needed. The comparison matches minterms, and a ``when`` that is not a full minterm over the inputs fails.
     - ``test_minterm_order_does_not_matter``, ``test_garbled_minterm_fails``
   * - G6
     - The 20% class figure is taken whole when the spread is just above 10%.
     - medium
     - No change. The class figure is one figure over every state of every cell, and it is 20% when the median spread is above 10%, as the issue for this work sets it. Over the 72 states of the seven cells the median spread is 7.5%, so the 10% figure applies.
     - ``tests/test_gates.py`` class figure cases
   * - G7
     - The ac check compares quasi-static values in farads, so a unit error of the writer or swapped rise and fall attributes pass it.
     - medium
     - The writer's conversion to the header's unit is held to hand figures for 1 pF, 1 fF and 10 fF units, and each edge's charge is tested against its own window with unequal rise and fall. signoff's arcs check simulates the charge over a swing for every pin of the cell files, and ``make signoff-cells`` put all 19 pins of the seven cells inside its range. Rise and fall differ by at most 3.5% for any pin, so a swap is below what the ac check can see.
     - ``test_capacitance_units_by_hand``, ``test_rise_and_fall_take_their_own_windows``; ``make signoff-cells``
   * - G8
     - ebufn_8's Z gets no capacitance, and A's side states include TE_B low, with the driver on.
     - medium
     - Z is measured as a driven pin with the driver off, over the input vectors at which the kit's ``three_state`` function is true, and the cell file carries ``three_state``. A and TE_B are input pins and keep every side state, as the specification asks for inputs.
     - ``tests/test_capacitance.py`` three-state cases; ``make`` (``ebufn_8.capacitance.csv``)
   * - G9
     - A histogram with a fixed range drops states outside it, and a check of the committed report against its own commit line can never pass.
     - medium
     - The 1-2-5 bins are drawn to cover every state, and the bin counts must add up to the state count. ``check-report`` leaves out the generator line, holds bin counts exactly and compares the PNG's pixels, with matplotlib pinned to the version that drew it.
     - ``tests/test_histogram.py``; ``make check-report``
   * - G10
     - report_power prints three digits, and a warning printed on stdout would pass unseen.
     - medium
     - report_power runs with ``-digits 6``, every line of sta's output must parse, and any line with a warning or error fails the check.
     - ``tests/test_power.py`` parser cases
   * - G11
     - A design that optimises down to wires passes "library cells only", and abc drops multi-output cells silently.
     - medium
     - A netlist with no cell fails, the netlist is proven equivalent to the design with the cells' Liberty functions, and the check prints the cells abc leaves out (fa_1).
     - ``tests/test_mapping.py``; ``make check-map``
   * - G12
     - A built check that fails could leave the pending list, and a cell that crashes could be neither merged nor listed.
     - medium
     - A row leaves the list only when its check passes in ``make test``. ``make pending`` fails unless every listed cell is merged or stands in its row with its measured miss.
     - ``make pending``; ``tests/test_gates.py``
   * - G13
     - The settle limit of a capacitance window was first set at 0.1%, and nand4_1, a2111oi_2, mux2i_1 and fa_1 failed it at every hold from 2 ns to 100 ns.
     - medium
     - The limit was raised to 1% after those results were seen, and this row records that. Floating stack nodes charge in subthreshold after the ramp, so the pin current falls off as 1/t and the closing current times the window length stays near 0.6% however long the hold. A window cut short still fails (a 200 ps hold gives 2% to 46%).
     - ``test_settle_limit``, ``test_settle_limit_on_each_edge``
   * - G14
     - A 10 mV bias step left the ac integral of fa_1 A 8.3% short, because its C(V) has peaks about 10 mV wide.
     - medium
     - The sweep takes 1 mV steps. Halving them again moved no pin by more than 0.2%, and the 5% limit was not changed.
     - ``make`` (every cell's ``CELL.capacitance.csv``)

Review of the three-state and stored-state plan
-----------------------------------------------

The plan for ebufn_8 and sdfrtp_4 went to one fresh reviewer with only the specification and the plan. S1 to S6 are its findings. S7 to S9 were found while building.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - In the grouped operating-point run, an ``option gmin`` given before ``source`` is lost with the old circuit, so every group after the first can run at the default 1e-12 S and still give three converged points and a clean intercept (ebufn_8 !A&TE_B read 18.4 pA instead of 2.24 pA in the reviewer's run).
     - high
     - Every option follows the ``source`` of its own circuit, with ``optran`` and each ladder point's ``option gmin``. A group run alone and the same group run second in the driver gave I(VPWR) and I(VPB) equal to every printed digit.
     - ``test_every_option_follows_its_source``, ``test_second_group_runs_at_the_ladder_gmin`` (a real ngspice run)
   * - S2
     - Gmin and source stepping start from their own guesses and drop the nodesets, so a group point solved by stepping can flip the healthy instances of that group, and the read-back then fails states that were right without naming the instance that failed.
     - high
     - A stored-state point whose log section shows gmin or source stepping is not used, the transient operating point stays off, and a negative power fails the state. Re-solving a failed group one instance at a time was not built, because no group point failed or stepped in either view.
     - ``test_stepping_drops_the_point``; ``make`` (no stepping line in any sdfrtp_4 log)
   * - S3
     - Both new cells miss the 10% kit median (the reviewer measured sdfrtp_4 at 1.89 times the shipped values, 97% of the current entering at VPB, and ebufn_8 at 18%), and the plan did not say what follows.
     - medium
     - They are left out of the written library and stand in ``signoff/pending`` with their measured errors (ebufn_8 17.8%, sdfrtp_4 87.5%, every stored state above the shipped value). The extraction-versus-plain spread is 1.6% for sdfrtp_4, so it does not widen the class figure.
     - ``make pending``
   * - S4
     - An unset flip-flop settles at either stored value, and RESET_B's charge moves by up to 5.3% with it. In the first full build RESET_B missed its ac check by -6.6% and -7.3%, because the transient ran cleared and the ac sweep's operating points settled with IQ at 1.
     - medium
     - Both methods start every sdfrtp_4 instance at IQ = 0 by nodesets on its latch nodes, the state RESET_B's own low level forces. RESET_B then agreed within +0.24% and -0.50%. The stored value is not a side state of the mean.
     - ``test_flip_flop_capacitance_runs_start_cleared``; ``make`` (``sdfrtp_4.capacitance.csv``)
   * - S5
     - With the driver off, ebufn_8's Z floats and settles at 0.48 or 0.61 V, and !A&TE_B leaks 3.47 pW open but 24.7 pW with Z held at 0 V, so a bus held low by another driver leaks 7 times the figure written.
     - medium
     - Not mended. Z stays open, which is how the kit's own figure (3.79 pW) was taken. The held values belong with the findings against the shipped library.
     - not covered
   * - S6
     - The plan expected the gmin ladder to solve ebufn_8 !A&TE_B, which had failed at every fixed gmin in a trial, although a ladder of fixed points cannot do better than its points.
     - low
     - In the build every ladder point of !A&TE_B converged directly in both views, with no stepping line in the log. The trial's failure was not reproduced, and the state stays in every run.
     - ``make`` (``ebufn_8`` logs and ``ebufn_8.direct.csv``)
   * - S7
     - One circuit holding all 48 sdfrtp_4 instances took 88 s and 1.6 GB in ngspice's subcircuit expansion, while 12 instances took 3.9 s.
     - medium
     - The states are loaded in groups of eight, each its own circuit, one after another in one process for each phase.
     - ``test_groups_hold_every_state_once``; ``make``
   * - S8
     - spicelib reads a trace from the file on first use and finds it by a linear search, so an operating point of 1300 vectors took 7 s to read and the first sdfrtp_4 measure step ran for minutes.
     - medium
     - Every trace of a plot is read in one pass before use. The sdfrtp_4 measure step then took 3.7 s.
     - ``tests/test_measure.py`` raw-file cases
   * - S9
     - ebufn_8's Z fails the 1% settle limit with the driver off (1.48% on the A&TE_B fall), because the inner node of the output stack follows Z in subthreshold and the tail falls off as 1/t. Holds of 2, 5 and 20 ns gave 1.76%, 1.48% and 1.16%.
     - medium
     - Neither the limit nor the hold was changed. A window that has not settled no longer stops the build: the figures are written, the library step leaves the cell out, and its row must say not settled.
     - ``test_unsettled_capacitance_leaves_the_cell_out``, ``test_unsettled_row_must_say_so``; ``make pending``

Repairs after trying a53ad7a as a new user
------------------------------------------

These were found by running a53ad7a as a new user would, by killing and corrupting builds, and by a second mutation draw (seed 20261221). Each test named below fails on a53ad7a.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - Plain ``make``, the README's first command, built nothing, because ``FORCE:`` was the first target and so make's default goal. CI ran only ``make test`` and did not see it.
     - high
     - ``.DEFAULT_GOAL := all``, and ``all`` builds the written library, the histogram and the report. ``.ci/run`` removes ``.venv`` and runs ``make`` and then ``make test``, so either command failing fails CI.
     - ``test_default_goal_is_the_library`` (read from ``make -p -q``); ``test_deleted_build_files_are_made_again`` (plain ``make`` in a built copy); ``.ci/run``
   * - H2
     - A deleted cell file or measurement was not made again, because ``.SECONDARY:`` with no prerequisites makes every target intermediate, and make leaves a missing intermediate alone while the files after it are up to date.
     - high
     - ``.NOTINTERMEDIATE:`` with no prerequisites, so no target is intermediate and none is deleted as one (row B4 still holds). make stops with a message when it lacks the feature.
     - ``test_deleted_build_files_are_made_again`` (cell file, measurement and log deleted from a built copy)
   * - H3
     - A killed ``simulate sdfrtp_4`` left a partial ``ngspice.log`` newer than its deck, so later runs failed on a missing raw file, and a log cut at a group boundary gave "40 of 48 states unsolved" with exit 0.
     - high
     - ngspice writes ``ngspice.partial.log``, which is renamed ``ngspice.log`` only when ngspice exits 0 and the log ends with ngspice's closing note. Every step that reads a log refuses one without the note, names it and gives ``rm LOG && make``.
     - ``test_killed_run_leaves_no_log``, ``test_run_that_quits_early_leaves_no_log``, ``test_cut_stored_log_fails_rather_than_unsolved`` (cut mid-group and at a group boundary), ``test_cut_capacitance_log_fails``
   * - H4
     - The capacitance transients and ac sweeps ran at ngspice's default gmin of 1e-12, which moves floating stack nodes.
     - medium
     - A scratch run of both decks on the nine cells at 1e-12, 1e-14, 1e-15 and 1e-18 moved pin means by up to 1.1% (ebufn_8 Z rise) and one side state by 2.0% between 1e-12 and 1e-15, and no pin mean by more than 0.04% between 1e-15 and 1e-18. Both decks now run at 1e-18, the gmin of signoff's own runs. The settle limit and the 5% ac limit were not changed, and the figures they then gave are in the report and ``signoff/pending``.
     - ``test_decks_carry_their_gmin``; ``make`` (``build/report/tt/kit.md``)
   * - H5
     - ``admittance sdfrtp_4`` ran 168 s and ``simulate sdfrtp_4`` 120 s with no line.
     - low
     - Each deck echoes a progress line a state, group, side state or tenth of the bias sweep, and the simulate step prints it as ngspice writes it. The direct step prints a line as each state's run ends.
     - ``test_finished_run_takes_the_log_name``, ``test_every_side_state_is_written``, ``test_admittance_deck_biases_every_pin``, ``test_write_groups_run_at_the_corner_temperature``, ``test_every_option_follows_its_source``, ``test_two_states_in_two_folders``
   * - H6
     - A cell listed twice was not named, an empty list was "not a list of cell names", ``make pending`` named neither the file nor the row key, "run make" did nothing while H1 stood, and the kit step's lines printed twice after a list change.
     - low
     - Each message names the file, the cell and the row key, and says "run make" or the make target to run. After a list change make reads its makefiles a second time, and that pass no longer runs the kit step.
     - ``test_garbled_cell_list_fails``, ``test_missing_row_fails``, ``test_row_problems_name_the_file_and_key``, ``test_missing_deck_names_the_make_target``, ``test_added_cell_builds_beside_a_refused_latch`` (one kit line after the list change)
   * - H7
     - The report opened with its generator line above the title, did not define the plain view or the direct run or give the direct run's limit, so "0.0049% of its limit" read as agreement to 0.005%, and did not say that the written library is header-only. The README gave no run time and no place to look after ``make``.
     - low
     - The title comes first and the generator line under it. The report says what the written library holds, defines both views and the direct run with its limit of 5% or 1 pW, and gives each cell's worst direct-run error against its limit in fW and pW. ``make`` writes the histogram and the report into ``build/report/tt``, and ``make report`` copies them to ``reports/tt``. The README gives the run time, the files to read and the two ngspice processes of a direct step.
     - ``test_written_report``, ``test_report_defines_its_terms_and_limits``, ``test_report_names_the_merged_cells``, ``test_publish_without_a_built_report_fails``
   * - H8
     - ``muvec/report.py`` and ``muvec/histogram.py`` imported each other, and row R7 still called stored states open.
     - low
     - The commit is named by ``project.commit``, which both use, and R7 is brought up to date.
     - ``test_histogram_and_report_do_not_import_each_other``
   * - H9
     - Seven mutants of the second draw survived every test: a stored-state deck's ``.temp`` plus one, the capacitance table's folder creation deleted, the last side state's ``write`` dropped, the ``cell`` field of each ``library.json`` record, the power check's pass line printing 0.01%, the latch branch of the mapping's Liberty reader and ``storage.ROLES``.
     - low
     - The first three and the pass line have unit tests. The ``cell`` field, the latch branch (the kit step refuses every latch) and ``ROLES`` were read by nothing and are removed.
     - ``test_stored_decks_run_at_the_corner_temperature``, ``test_write_groups_run_at_the_corner_temperature``, ``test_table_makes_its_folder``, ``test_every_side_state_is_written``, ``test_step_names_cells_not_checked``

Review of the findings plan
---------------------------

The plan for the findings against the shipped library went to one fresh reviewer with only the specification, the plan and the built data. The reviewer reran the extracted decks with every device's channel, junction and GIDL currents printed, whose sum matched each state's power within 0.1%, and showed nine faults. The plan was changed for each but P8.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The device rule took VGS, VDS and VSB from the netlist's terminal order, and Magic writes nand4_1's X1 and X2 with VPWR as drain. In A&B&C&D they then looked on, only two of the four pfets counted, and the example finding of inv_1 A against nand4_1 A&B&C&D was lost.
     - high
     - A device's bias is its gate and both diffusions against the bulk, the higher diffusion first, so the terminal order does not matter.
     - ``test_dominant_devices_of_real_states`` (nand4_1 A&B&C&D as extracted, four pfets)
   * - P2
     - The voltage rule for leaking devices (off, 90% of VDD across) missed the devices that carry the leakage: 23 of 76 combinational states had none, nand2_1 A&!B left out X2 with 0.130 of 0.157 pW, and sdfrtp_4 left out X36, which carries 8.1 of 24.76 pW through GIDL with both diffusions at 0 V.
     - medium
     - The extracted decks save each device's channel, junction, GIDL and impact-ionisation currents, and the measure step turns them into device powers with the voltages across them. The dominant devices are the fewest that take 95% of the sum. A state whose device powers miss its power by more than 1% or 10 fW is named and left out.
     - ``test_device_power_by_hand``, ``test_device_powers_add_up_to_the_supply_side``, ``test_dominant_share_edge_in_both_orders``, ``test_equal_devices_are_all_dominant``, ``test_state_whose_devices_do_not_add_up_is_left_out``
   * - P3
     - Power per micron does not carry across widths: one off pfet_01v8_hvt gives 2.71 pW/um at W = 1, 3.33 at 0.79 (buf_1) and 9.64 at 0.42 (sdfrtp_4).
     - medium
     - W is part of the class, and states are compared per dominant device.
     - ``test_dominant_devices_of_real_states``
   * - P4
     - The kit's extreme was taken by exact equality, so a 1% gap in the kit decided it: sdfrtp_4's shipped maximum is 16.13 pW, and the kit gives our maximum state 15.97 pW.
     - medium
     - On each side the states within the tolerance of its extreme form a group. Groups that share no state are a finding, and groups that share one while the extremes differ are a tie.
     - ``test_near_tie_in_the_kit_takes_both_states``, ``test_tie_within_and_just_outside_the_tolerance``, ``test_equal_values_on_the_kit_side``
   * - P5
     - The cell_leakage_power check could never fire: the shipped value equals the shipped mean within 6 ppm, and ours is the mean by construction, while the shipped value is 0.37 to 3.66 times our measured mean.
     - medium
     - The shipped cell_leakage_power is also held against the mean of our extracted states, with both values.
     - ``test_average_against_a_hand_figure``
   * - P6
     - One fact filled the table: 96 of 110 device pairs paired a2111oi_2's 16 D1 states with six states of other cells.
     - medium
     - ``findings.md`` lists each class once, with one row a state and its power per device on both sides. ``findings.csv`` keeps every pair, as the issue asks that both cells and states be named. Pairs inside one cell are not findings.
     - ``reports/findings.md``
   * - P7
     - Our extreme was named by noise: three a2111oi_2 states lie within 0.03 fW of its maximum, and a rerun could swap the name and fail ``check-report``.
     - low
     - The whole group within the tolerance is named, and its shipped value is the group's extreme. ``check-report`` holds the committed findings to the report's drift limits.
     - ``test_tie_within_and_just_outside_the_tolerance``, ``test_committed_findings_that_drifted_fail``
   * - P8
     - A cell whose shipped ``when`` strings name Q_N (dfrbp_1) or GCLK (dlclkp_1) would fail as a garbled ``when``, because the state pins are the inputs and Q.
     - low
     - The state pins of a flip-flop are its inputs and every output that shows its variable, Q_N included, as the kit's ``when`` strings name them. GCLK stays refused with its latch.
     - ``test_both_outputs_are_in_every_state``; dfrbp_2's 12 states in ``reports/findings.md``
   * - P9
     - Bias steps of 0.18 V span two decades of subthreshold current, so inv_1 !A and the top nfet of nand2_1's !A&!B stack fell in one class.
     - low
     - The bias is taken in 20 mV steps.
     - ``test_dominant_devices_of_real_states``

Review of the flip-flop plan
----------------------------

The plan for the flip-flops and the corners went to one fresh reviewer with the specification, the plan and the two work orders, who showed five faults with ngspice runs on the kit's SPICE and by reading signoff's checks. K1 to K3 touch the flip-flop work and are below with the tests that now cover them. K4 and K5 belong to the corner work and stay with it. K6 and K7 were found while building.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - The node search finds two master nodes of opposite sense. Taking IQ's sense picks a_652_21# in dfstp_2, which the preset drives: in ``!CLK&!D&!SET_B&Q`` it sits at 1.8 V while next_state is 0, so a correct state fails read-back and dfstp_2 gets no file.
     - high
     - The master is a storing node that sits at next_state in every transparent-clock state, the clear or preset asserted included. IQ's sense only breaks a tie. dfstp_2 takes a_476_47#, of IQ_N's sense.
     - ``test_master_driven_by_the_preset_is_not_taken``, ``test_preset_state_reads_back_without_the_preset_node`` (ngspice on the kit cell)
   * - K2
     - Two write runs at one vector cannot tell master from slave. At CLK=1 both hold IQ, and at CLK=0 a floating node of sdfrtp_4 separates by 0.66 VDD.
     - medium
     - Every pair of write runs is used. A storing node separates by at least 90% of VDD, with one sign, in every clock-holding pair with clear and preset released, and the slave separates in every pair.
     - ``test_storing_node_swings_by_nine_tenths`` (0.60, 0.899 and 0.901 of VDD), ``test_node_of_both_signs_is_not_taken``, ``test_search_on_sdfrtp_4_finds_the_former_table``
   * - K3
     - Enable flops have next_state naming IQ. The write vector failed with "function names IQ, which has no level here", and at CLK=0, DE=0 the master separates, so it could be taken for the slave.
     - medium-high
     - IQ is bound to the stored level wherever next_state is evaluated. A write vector must give the stored level whatever IQ is, so edfxtp_1 writes with DE at 1, and the master is tested only where next_state does not follow IQ.
     - ``test_enable_flop_writes_with_the_enable_high``, ``test_enable_low_master_is_not_a_slave``, ``test_enable_flop_writes_with_de_high`` (direct run)
   * - K6
     - dfrbp_2 has two slave nodes of IQ's sense, a_1108_47# in the slave latch and a_1659_47#, which drives Q_N's inverter. The write runs cannot tell them apart, and a search that wants one node refused the cell.
     - medium
     - Both follow IQ, so every node of the chosen sense is read back. sdfrtp_4 still finds exactly the two nodes of the former table.
     - ``test_every_node_of_one_sense_is_read_back``, ``test_flop_solves_and_reads_back[dfrbp_2]``
   * - K7
     - The capacitance and admittance runs started every flop at IQ = 0. dfstp_2's side states hold SET_B low, and its ac sweep fell into dynamic gmin stepping, which drops the nodesets, so the check failed.
     - medium
     - Each flop starts at the level that its own clear or preset forces, 0 with neither.
     - ``test_flip_flop_capacitance_runs_start_at_the_forced_level``; dfstp_2's capacitance check in ``make``

Review of the library plan
--------------------------

The plan for checking a library team's own cells went to one fresh reviewer with the specification, the plan and the work order, who showed five faults with runs of Magic, signoff and ngspice. N1 to N5 are those faults, with the tests that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - A kit .mag copied under a new name keeps GDS_FILE, GDS_START and GDS_END, so Magic writes the kit's structure. signoff refused the renamed nand2_1 ("Structure name not found at GDS file position 1831120"), and for a copy under the kit's name with one pfet narrowed to W = 0.5 it checked the kit's W = 1 cell.
     - high
     - The kit step refuses a library layout whose GDS_FILE points into the kit, naming the file. Each library's signoff configuration gives signoff its layout, schematic and LEF, and a cell signoff cannot extract is left out and listed, never moved to a 'tool:' row.
     - ``test_layout_pointing_into_the_kit_is_refused``, ``test_library_layouts_carry_no_kit_gds``; ``make LIBRARY=muvec_demo signoff`` in ``make test``
   * - N2
     - A draft with no leakage values made the comparison raise "no state has a shipped value", and make stopped.
     - high
     - Such a cell is held to the direct run alone, with "no shipped value" for each state in the report and findings. Values that exist gate the cell as the kit's do, and an unreadable value fails with its file and line.
     - ``test_draft_values_are_read``, ``test_unreadable_value_names_file_and_line``, ``test_cell_without_shipped_values_is_held_to_the_direct_run``
   * - N3
     - A one-cell library has no inverter or buffer, so the mapping stops with "lacks cells abc needs".
     - medium-high
     - The test library carries renamed inv_1 and buf_1. A library without an inverter, a buffer or a two-input gate is mapped together with the default library's support cells, and ``check-map`` says which.
     - ``test_library_without_support_cells_takes_the_default_ones``, ``test_unbuilt_default_support_cells_fail``
   * - N4
     - The class figure was taken per library: hd's median spread is 7.5% (10% applies), a nand2_1-only library's is 16.1% (20% applies), so identical devices pass in one and miss in the other.
     - medium
     - One class figure per kit and corner, measured on the default library and read from its ``library.json`` by every other library, with the reason in its report.
     - ``test_class_figure_comes_from_the_default_library``
   * - N5
     - A library described by CDL stops the plain view: ngspice prints "can't find model 'pfet_01v8_hvt'" on the kit's own CDL.
     - medium
     - SPICE only until the hdll work brings the translation. The library description refuses a CDL schematic by name.
     - ``test_cdl_is_refused_by_name``

Review of the corner plan
-------------------------

The plan for the ss and ff corners at -40 C and 125 C went to one fresh reviewer with the specification and the plan, who showed seven faults with ngspice runs on the kit's SPICE at every corner. K4 and K5 come from the review of the flip-flop plan and belong here, and T8 was found while building. Rows marked open belong to the -40 C corners, which are not built yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K4
     - At 125 C the writer copies voltage_map (1.8 V) and default_operating_conditions (tt_025C_1v80) from tt. signoff's liberty check reports "VPWR is at 1.95 V here and 1.8 V in voltage_map", the kit header check refuses it, and OpenSTA warns 1144 on the default name.
     - high
     - Every corner-dependent field is written from the corner: nom_voltage, nom_temperature, nom_process, the operating_conditions group, default_operating_conditions and voltage_map. Loading a kit file whose header is off its corner fails.
     - ``test_corner_without_table`` (kit and liberty), ``test_voltage_map_off_supply_and_ground_fails``, ``test_kit_header_off_its_corner_fails``; ``make read`` on both 125 C libraries in ``make test``
   * - K5
     - The netlists and states depend on the corner's kit file, so a second corner re-extracts every cell and leaves the first corner stale.
     - medium
     - The netlists, signoff's extraction, the netlist check and the state list follow the tt kit files alone and are built once before the corners.
     - ``make check-shared`` in ``make test`` (a corner rebuilt, then ``make -q`` at tt)
   * - T1
     - The plan sums no budget. From its own probe figures four added corners bring two-core CI to between 53 and 91 minutes.
     - high
     - Timed per recipe on ff_125C_1v95: 903 CPU s, of which the direct run took 240 s and each Python step up to 2 s of imports. The Liberty parser and scipy now load where they are used, each Python step runs one BLAS thread, the netlist check runs once, and the -40 C corners wait for their solver. The measured CI times are in the README.
     - CI times in the README
   * - T2
     - Against the shipped -40 C tables most cells miss by far more than 20% (the reviewer's plain-view medians: 18% to 938% at ss_n40C_1v60, 50% to 7934% at ff_n40C_1v95), and the kit's buf_1 at ff_n40C_1v95 is 0.105 pW in both states while its inv_1 draws 6.27 pW with A high.
     - high
     - open: each cell that misses is left out and listed with its measured error, as at tt, and the buf_1 table becomes a finding on the kit, once the -40 C corners are built.
     - ``make pending`` at every built corner
   * - T3
     - With the tt section in place of ss at -40 C, leakage moved by up to 38%, yet 75 of 76 states stayed inside the direct run's 5% or 1 pW, because almost every state there lies under 1 pW.
     - high
     - open: the -40 C corners need a direct-run floor near the 10 fW resolution of the ground-side check, and the same planted fault at ss_n40C_1v60.
     - none yet
   * - T4
     - The direct run shares the corner's model loading with the product's decks, so a wrong section or temperature in that shared code passes at 125 C.
     - medium
     - One state at each corner is held within 1% to a hand deck that loads the kit's own ``.lib`` section, and signoff holds three leakage states of each written 125 C library within 1.35 with its own models and temperature.
     - ``test_state_against_hand_deck``, ``test_deck_carries_its_corner``; signoff's arcs check at both 125 C corners
   * - T5
     - report_power and the mapping on the written library run only where it holds cells, so at a corner where every cell misses they quietly do nothing.
     - medium
     - Both steps print that the written library was not checked and why, and every cell left out stands in ``signoff/pending`` with its miss. The written tt library holds no cell and its rows say so.
     - ``test_step_names_cells_not_checked``, ``test_step_checks_the_written_library``
   * - T6
     - A change of one corner's configuration reruns the kit step, which writes every corner, so tt's files would go out of date.
     - medium
     - The kit step writes a file only when its content changes, and a corner list that changes touches only the corner makefiles, which no built file depends on.
     - ``test_main_writes_every_corner`` (a second run rewrites nothing); ``make check-shared``
   * - T7
     - ebufn_8's disabled Z floats, at 0.26 V and 1.59 V at ss -40 C and near 43% of VDD at ff_125C_1v95, so its off-state leakage is that of a floating output.
     - low
     - None. The Liberty leakage of a disabled three-state output is the cell's with the output floating, and the product's decks, the direct run and signoff all leave Z unloaded.
     - ebufn_8's direct run at every built corner
   * - T8
     - Found while building: with OMP_NUM_THREADS=1 exported for the Python steps, nproc returned 1, so every make ran one job at a time and two two-core CI runs took 58 minutes.
     - high
     - The job count is taken from nproc with OMP_NUM_THREADS and OMP_THREAD_LIMIT removed from its environment, so it follows the cores the task is given.
     - ``test_jobs_follow_the_cores_given``; CI times in the README
   * - T9
     - Without the kit's start-up (``ngbehavior=hsa``) the W = 1 pfet_01v8_hvt took the narrower size bin, so ff_125C_1v95 states read up to 28% high in the product and the direct run alike.
     - high
     - Every ``.spiceinit`` starts with the kit's ``spinit``.
     - ``test_off_pfet_state_with_kit_startup``, ``test_state_against_hand_deck``

Review of the three-box fit
---------------------------

The equation 1 fit was split into three VDS boxes after unseen points close to the faces showed the low-VDS box missing 5% (F1). One fresh reviewer got the specification and the plan of the split, reproduced its figures with ngspice runs of its own, scanned every box on a finer grid than the plan's, and showed four faults. The plan was changed for S1 and S3.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Unseen points only at interval midpoints never came within 25 mV of a face. Close inside the faces the 2 to 100 mV box missed 5% (nfet_01v8 -6.28%, pfet_01v8_hvt -5.94%, nfet_01v8_lvt 7.57%).
     - high
     - Three VDS boxes, the low range split at 20 mV.
     - ``test_every_box_holds_its_unseen_points``
   * - S1
     - The unseen grid held no point on a face. The nfet_01v8_lvt middle box read -4.59% on that grid and -4.95% at VGS -150 mV, VDS 43 mV, VSB 0.
     - medium
     - Every grid point of a box that is not a fit point is unseen, the faces included, and VDS 40, 43 and 60 mV join the middle box. The build that made the committed physics report gives -4.95% there.
     - ``test_unseen_rows_hold_the_faces_and_no_fit_point``; ``make physics``
   * - S2
     - With A itself as the parameter, least squares stopped early and followed its start, up to 117% worst unseen error from a far start.
     - medium
     - None needed. The fit's parameter is ln A, started where the starting shape meets the data, and starts at both ends of the bounds give the same parameters within 1e-6.
     - ``test_fit_does_not_follow_its_start``
   * - S3
     - A box that missed was listed and left out of the stack, while the unseen-point limit is an accuracy gate that must fail CI.
     - medium
     - As row C3.
     - ``test_box_that_misses_fails``, ``test_listed_box_fails_whether_it_misses_or_not``
   * - S4
     - The specification names .dc sweeps, and the fit reads operating points, one source a grid value.
     - low
     - None. A .dc sweep adds its step and misses the grid values, which the sweep matches exactly. The reviewer's nested .dc gave the same currents within 6e-15, so the results do not depend on the choice.
     - ``test_ngspice_reads_every_grid_value_back_exactly``
