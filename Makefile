# muvec data flow: each target is one step, each step reads and writes files under build/LIBRARY/.
VENV := .venv
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/installed
MUVEC := $(PYTHON) -m muvec
# corner of this make; with no CORNER given, all builds every corner of the library
CORNER ?= tt
# library under check; every built file is under build/LIBRARY
DEFAULT_LIBRARY := sky130_fd_sc_hd
LIBRARY ?= $(DEFAULT_LIBRARY)
export MUVEC_LIBRARY := $(LIBRARY)
# one thread a Python step, as a make job is one core
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
BUILD := build/$(LIBRARY)
CONFIG := $(if $(filter $(DEFAULT_LIBRARY),$(LIBRARY)),signoff/muvec.toml,signoff/$(LIBRARY).toml)
VIEWS := extracted plain
# nproc follows the task's cores, and also OMP_NUM_THREADS, which the Python
# steps get as 1 above, so that is kept out of its environment.
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
# Only the first make sets the job count: a corner's make below it shares the
# same job slots, and a count of its own would give each corner all the cores.
ifeq ($(MAKELEVEL),0)
MAKEFLAGS += --jobs=$(JOBS)
endif
.DEFAULT_GOAL := all

# Every built file stays a target of its own, so that one deleted by hand is
# made again, and none is removed as an intermediate.
ifeq ($(filter notintermediate,$(.FEATURES)),)
$(error GNU make 4.4 or later is needed, for .NOTINTERMEDIATE)
endif

# cell list
# The cells are [library] cells of the library's signoff configuration, which signoff judges too,
# so a list given to make alone is refused.
ifneq ($(filter command line environment override,$(origin CELLS)),)
$(error the cell list is [library] cells in $(CONFIG); add or remove cells there and run make, not with CELLS)
endif
KIT := $(BUILD)/kit/$(CORNER).json
KIT_CELLS := $(BUILD)/kit/$(CORNER).mk
# Netlists and states follow the tt kit files alone, so every corner shares them.
LAYOUT_KIT := $(BUILD)/kit/tt
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include $(KIT_CELLS)
endif
CELLS := $(CHARACTERISED)
TT := $(filter tt,$(CORNER))

SIGNOFF_NETLISTS := $(CELLS:%=$(BUILD)/extracted/$(FULL)%.spice)
EXTRACTED := $(CELLS:%=$(BUILD)/netlist/extracted/%.spice)
PLAIN := $(CELLS:%=$(BUILD)/netlist/plain/%.spice)
STATES := $(CELLS:%=$(BUILD)/states/%.json)
DECKS := $(foreach view,$(VIEWS),$(CELLS:%=$(BUILD)/runs/$(CORNER)/%/$(view)/deck.sp))
LOGS := $(foreach view,$(VIEWS),$(CELLS:%=$(BUILD)/runs/$(CORNER)/%/$(view)/ngspice.log))
MEASURES := $(foreach view,$(VIEWS),$(CELLS:%=$(BUILD)/measure/$(CORNER)/%.$(view).json))
CELL_FILES := $(CELLS:%=$(BUILD)/cells/$(CORNER)/%.lib)
# the netlist check compares shared netlists, so it runs once, in the tt folder
NETCHECKS := $(CELLS:%=$(BUILD)/check/tt/%.netlist.txt)
DIRECTS := $(CELLS:%=$(BUILD)/check/$(CORNER)/%.direct.csv)
COMPARES := $(CELLS:%=$(BUILD)/check/$(CORNER)/%.kit.json)
HISTOGRAM := $(BUILD)/check/$(CORNER)/kit_errors.json
WRITTEN := $(BUILD)/lib/$(CORNER)/muvec.lib
CAPACITANCES := $(CELLS:%=$(BUILD)/measure/$(CORNER)/%.capacitance.json)
ADMITTANCES := $(CELLS:%=$(BUILD)/check/$(CORNER)/%.capacitance.csv)
REPORT := $(BUILD)/report/$(CORNER)/kit.md
FINDINGS := $(BUILD)/report/findings.md
# equation 1 and the nand4_1 stack, which the default library's nand4_1 holds, at tt
PHYSICS := $(if $(TT),$(if $(filter $(DEFAULT_LIBRARY),$(LIBRARY)),$(if $(filter nand4_1,$(CELLS)),$(BUILD)/report/physics.md)))
# findings at tt, and the histogram where the kit ships the corner's table
CORNER_FINDINGS := $(if $(TT),$(FINDINGS))
CORNER_HISTOGRAM := $(if $(SHIPPED),$(HISTOGRAM))
# the ac second method of pin capacitance at tt
CORNER_ADMITTANCES := $(if $(TT),$(ADMITTANCES))

# a step that leaves its file unwritten fails
written = test -f $(1) || { echo "make: $(1) was not written" >&2; exit 1; }

.DELETE_ON_ERROR:
.NOTINTERMEDIATE:
FORCE:

.PHONY: FORCE all kit extract plain states decks simulate measure capacitance liberty netcheck direct compare \
	histogram library findings physics pending read check-power check-map signoff signoff-cells report check-report twins test clean \
	corner shared checks check-shared report-corner

# one corner's library, histogram, report, and at tt the findings and physics
corner: $(WRITTEN) $(CORNER_HISTOGRAM) $(REPORT) $(CORNER_FINDINGS) $(PHYSICS)

# The shared files are made once, before any corner's make starts.
shared: $(SIGNOFF_NETLISTS) $(EXTRACTED) $(PLAIN) $(STATES) $(NETCHECKS)

# the corners a make names: the one given, or every corner of the library
BUILT_CORNERS := $(if $(filter command line,$(origin CORNER)),$(CORNER),$(CORNERS))

# The corners are built one after another, each corner's make on every job slot.
ifeq ($(origin CORNER),command line)
all: corner
else
all: shared
	+for corner in $(CORNERS); do $(MAKE) CORNER=$$corner KIT_FRESH=1 corner || exit 1; done
endif

$(SETUP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

kit: $(KIT_CELLS)
extract: $(EXTRACTED)
plain: $(PLAIN)
states: $(STATES)
decks: $(DECKS)
simulate: $(LOGS)
measure: $(MEASURES)
liberty: $(CELL_FILES)
netcheck: $(NETCHECKS)
direct: $(DIRECTS)
compare: $(COMPARES)
histogram: $(HISTOGRAM)
library: $(WRITTEN)

# The kit step runs on every make, while make reads its makefiles, because the
# kit's files carry no useful dates. It writes the kit file, the cell files and
# the cell lists only when their content changes, so make sees them as sources
# and a run that changes nothing rebuilds nothing. A changed list makes make
# read its makefiles again, and that second pass does not run the step again.
# The kit step writes every corner at once; a corner's make below the first
# takes the files as they are.
$(KIT_CELLS): $(if $(MAKE_RESTARTS)$(KIT_FRESH),,FORCE) | $(SETUP)
	$(MUVEC) kit
	@$(call written,$(KIT))
	@$(call written,$(KIT_CELLS))

$(BUILD)/extracted/$(FULL)%.spice: $(CONFIG) $(LAYOUT_KIT)/%.json
	signoff extract $(CONFIG) $(FULL)$* --to $(BUILD)/extracted
	@$(call written,$@)

$(BUILD)/netlist/extracted/%.spice: $(LAYOUT_KIT)/%.json templates/extract.tcl muvec/extract.py | $(SETUP)
	$(MUVEC) extract $*
	@$(call written,$@)

$(BUILD)/netlist/plain/%.spice: $(LAYOUT_KIT)/%.json muvec/extract.py | $(SETUP)
	$(MUVEC) plain $*
	@$(call written,$@)

$(BUILD)/states/%.json: $(LAYOUT_KIT)/%.json muvec/states.py muvec/storage.py | $(SETUP)
	$(MUVEC) states $*
	@$(call written,$@)

define view_rules
$(BUILD)/runs/$(CORNER)/%/$(1)/deck.sp: $(BUILD)/states/%.json $(BUILD)/netlist/$(1)/%.spice templates/leakage.sp muvec/decks.py muvec/storage.py | $(SETUP)
	rm -f $$@
	$(MUVEC) decks $$* --view $(1) --corner $(CORNER)
	@$$(call written,$$@)

$(BUILD)/runs/$(CORNER)/%/$(1)/ngspice.log: $(BUILD)/runs/$(CORNER)/%/$(1)/deck.sp | $(SETUP)
	$(MUVEC) simulate $$* --view $(1) --corner $(CORNER)
	@$$(call written,$$@)

$(BUILD)/measure/$(CORNER)/%.$(1).json: $(BUILD)/runs/$(CORNER)/%/$(1)/ngspice.log muvec/measure.py muvec/rawfile.py | $(SETUP)
	rm -f $$@
	$(MUVEC) measure $$* --view $(1) --corner $(CORNER)
	@$$(call written,$$@)
endef
$(foreach view,$(VIEWS),$(eval $(call view_rules,$(view))))

# pin capacitance, and its check against the ac admittance, which stops the library on a miss
capacitance: $(CAPACITANCES) $(CORNER_ADMITTANCES)

# Every driven pin has a run folder and an ngspice process of its own, so that
# a cell's pins spread over the job slots. Each cell's pins are listed from its
# kit entry in a makefile that make includes. Make writes a missing or older
# list, then reads its makefiles again before it plans the runs.
PIN_LISTS := $(CELLS:%=$(BUILD)/runs/$(CORNER)/%/capacitance/pins.mk)
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include $(PIN_LISTS)
endif

# The kit step may rewrite the entry while make reads its makefiles, so the list waits for it.
$(PIN_LISTS): $(BUILD)/runs/$(CORNER)/%/capacitance/pins.mk: $(BUILD)/kit/$(CORNER)/%.json muvec/capacitance.py | $(SETUP) $(KIT_CELLS)
	$(MUVEC) capacitance-deck $* --corner $(CORNER) --pin-list
	@$(call written,$@)

pin_files = $(foreach pin,$(2),$(BUILD)/runs/$(CORNER)/$(1)/$(3)/$(pin)/$(4))

# one deck and one run of each pin: the cell, its pins, the run, and the files the deck reads
define pin_rules
$(call pin_files,$(1),$(2),$(3),deck.sp): $(BUILD)/runs/$(CORNER)/$(1)/$(3)/%/deck.sp: $(4) muvec/capacitance.py | $(SETUP)
	rm -f $$@
	$(MUVEC) capacitance-deck $(1) --corner $(CORNER) --run $(3) --pin $$*
	@$$(call written,$$@)

$(call pin_files,$(1),$(2),$(3),ngspice.log): $(BUILD)/runs/$(CORNER)/$(1)/$(3)/%/ngspice.log: $(BUILD)/runs/$(CORNER)/$(1)/$(3)/%/deck.sp | $(SETUP)
	$(MUVEC) capacitance-run $(1) --corner $(CORNER) --run $(3) --pin $$*
	@$$(call written,$$@)
endef

# transients of every pin
define capacitance_rules
$(call pin_rules,$(1),$(2),capacitance,$(BUILD)/states/$(1).json $(BUILD)/netlist/extracted/$(1).spice $(BUILD)/runs/$(CORNER)/$(1)/extracted/deck.sp templates/capacitance.sp)
$(BUILD)/measure/$(CORNER)/$(1).capacitance.json: $(call pin_files,$(1),$(2),capacitance,ngspice.log)
endef

# ac sweep of every pin, and the driver-on run of every three-state pin
define admittance_rules
$(call pin_rules,$(1),$(2),admittance,$(BUILD)/measure/$(CORNER)/$(1).capacitance.json $(BUILD)/netlist/extracted/$(1).spice templates/admittance.sp)
$(if $(3),$(call pin_rules,$(1),$(3),driver_on,$(BUILD)/states/$(1).json $(BUILD)/netlist/extracted/$(1).spice templates/admittance.sp))
$(BUILD)/check/$(CORNER)/$(1).capacitance.csv: $(call pin_files,$(1),$(2),admittance,ngspice.log) $(call pin_files,$(1),$(3),driver_on,ngspice.log)
endef

$(foreach cell,$(CELLS),$(eval $(call capacitance_rules,$(cell),$(CAPACITANCE_PINS.$(cell)))))
$(foreach cell,$(if $(CORNER_ADMITTANCES),$(CELLS)),$(eval $(call admittance_rules,$(cell),$(CAPACITANCE_PINS.$(cell)),$(THREE_STATE_PINS.$(cell)))))

$(BUILD)/measure/$(CORNER)/%.capacitance.json: $(BUILD)/runs/$(CORNER)/%/capacitance/pins.mk muvec/capacitance.py muvec/rawfile.py | $(SETUP)
	rm -f $@
	$(MUVEC) capacitance $* --corner $(CORNER)
	@$(call written,$@)

$(BUILD)/check/$(CORNER)/%.capacitance.csv: $(BUILD)/measure/$(CORNER)/%.capacitance.json muvec/capacitance.py muvec/rawfile.py | $(SETUP)
	rm -f $@
	$(MUVEC) admittance $* --corner $(CORNER)
	@$(call written,$@)

$(CELL_FILES): $(BUILD)/cells/$(CORNER)/%.lib: $(BUILD)/measure/$(CORNER)/%.capacitance.json
$(WRITTEN): $(CORNER_ADMITTANCES)

# A cell with an unsolved state gets no file, only CELL.unsolved, and the
# library step leaves it out.
$(BUILD)/cells/$(CORNER)/%.lib: $(BUILD)/measure/$(CORNER)/%.extracted.json $(BUILD)/kit/$(CORNER)/%.json muvec/liberty.py | $(SETUP)
	$(MUVEC) liberty $* --corner $(CORNER)
	@test -f $@ -o -f $(BUILD)/cells/$(CORNER)/$*.unsolved || { echo "make: the liberty step wrote neither $@ nor $*.unsolved" >&2; exit 1; }

$(BUILD)/check/tt/%.netlist.txt: $(BUILD)/netlist/extracted/%.spice $(BUILD)/extracted/$(FULL)%.spice | $(SETUP)
	$(MUVEC) netcheck $* --corner tt
	@$(call written,$@)

$(BUILD)/check/$(CORNER)/%.direct.csv: $(BUILD)/cells/$(CORNER)/%.lib $(BUILD)/extracted/$(FULL)%.spice muvec/direct.py | $(SETUP)
	if [ -f $(BUILD)/cells/$(CORNER)/$*.unsolved ]; then rm -f $@; else \
		$(MUVEC) direct $* --corner $(CORNER) || exit 1; $(call written,$@); fi

$(BUILD)/check/$(CORNER)/%.kit.json: $(BUILD)/measure/$(CORNER)/%.extracted.json $(BUILD)/measure/$(CORNER)/%.plain.json $(BUILD)/kit/$(CORNER)/%.json muvec/compare.py | $(SETUP)
	rm -f $@
	$(MUVEC) compare $* --corner $(CORNER)
	@$(call written,$@)

# Another library takes the class figure of the default library's decision.
CLASS_FIGURE := $(if $(filter $(DEFAULT_LIBRARY),$(LIBRARY)),,build/$(DEFAULT_LIBRARY)/check/$(CORNER)/library.json)

$(WRITTEN): $(NETCHECKS) $(DIRECTS) $(COMPARES) $(KIT) $(CLASS_FIGURE) muvec/gates.py | $(SETUP)
	rm -f $@
	$(MUVEC) library --corner $(CORNER)
	@$(call written,$@)

# every cell's kit comparison in one table and one histogram; the summary is written last
$(HISTOGRAM): $(COMPARES) $(KIT) $(CLASS_FIGURE) muvec/histogram.py muvec/gates.py | $(SETUP)
	rm -f $@
	$(MUVEC) histogram --corner $(CORNER)
	@$(call written,$(BUILD)/check/$(CORNER)/kit.csv)
	@$(call written,$(BUILD)/check/$(CORNER)/kit_errors.png)
	@$(call written,$@)

# direct run of one cell on what is built, with no remake
check-direct-%: | $(SETUP)
	$(MUVEC) direct $* --corner $(CORNER)

# OpenSTA and Yosys read every written file, one file a run
read: $(WRITTEN) | $(SETUP)
	for file in $(wildcard $(CELL_FILES)) $(WRITTEN); do \
		MUVEC_LIBERTY=$$file sta -no_init -no_splash -exit scripts/read_liberty.tcl || exit 1; \
		yosys -q -p "read_liberty -lib $$file" || exit 1; \
	done

# OpenSTA's report_power on the cell files against the hand figures
check-power: $(CELL_FILES) $(WRITTEN) | $(SETUP)
	$(MUVEC) power --corner $(CORNER)

pending: $(WRITTEN) | $(SETUP)
	$(MUVEC) pending --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

# the report in the build, its committed copy, and the check of that copy against the build
$(REPORT): $(WRITTEN) $(CORNER_HISTOGRAM) muvec/report.py | $(SETUP)
	rm -f $@
	$(MUVEC) report --corner $(CORNER)
	@$(call written,$@)

report: all
	+for corner in $(BUILT_CORNERS); do $(MAKE) CORNER=$$corner KIT_FRESH=1 report-corner || exit 1; done

report-corner: $(REPORT) $(CORNER_FINDINGS) $(PHYSICS) | $(SETUP)
	$(MUVEC) report --corner $(CORNER) --publish
	$(if $(CORNER_FINDINGS),$(MUVEC) findings --corner $(CORNER) --publish)
	$(if $(PHYSICS),$(MUVEC) physics --corner $(CORNER) --publish)

check-report: $(REPORT) $(CORNER_FINDINGS) $(PHYSICS) | $(SETUP)
	$(MUVEC) report --corner $(CORNER) --check
	$(if $(CORNER_FINDINGS),$(MUVEC) findings --corner $(CORNER) --check)
	$(if $(PHYSICS),$(MUVEC) physics --corner $(CORNER) --check)

# equation 1 fitted to single-device sweeps, and the nand4_1 stack predicted from it
physics: $(PHYSICS)

$(BUILD)/report/physics.md: $(BUILD)/measure/$(CORNER)/nand4_1.extracted.json $(BUILD)/netlist/extracted/nand4_1.spice \
		muvec/physics.py muvec/sweep.py templates/sweep.sp templates/junction.sp signoff/pending | $(SETUP)
	rm -f $@
	$(MUVEC) physics --corner $(CORNER)
	@$(call written,$@)

# findings against the shipped library, which are reported and gate nothing
findings: $(FINDINGS)

$(FINDINGS): $(WRITTEN) $(MEASURES) $(KIT) muvec/findings.py | $(SETUP)
	rm -f $@
	$(MUVEC) findings --corner $(CORNER)
	@$(call written,$@)

# abc maps a small design onto every cell file, and Yosys proves the netlist
check-map: $(CELL_FILES) $(WRITTEN) | $(SETUP)
	$(MUVEC) map --corner $(CORNER)

# signoff's model checks on every cell file, the written library's rows aside;
# its verdict names those rows as having nothing under them
signoff-cells: $(CELL_FILES)
	signoff run $(CONFIG) -D files=cells --only logic,liberty,arcs

# acceptance checks of every corner, one corner's make each
CHECKS := read check-map check-power pending $(if $(filter $(DEFAULT_LIBRARY),$(LIBRARY)),check-report)

checks: all
	+for corner in $(BUILT_CORNERS); do $(MAKE) CORNER=$$corner KIT_FRESH=1 $(CHECKS) || exit 1; done

# A corner built again leaves tt up to date, because the shared files follow tt alone.
LAST_CORNER = $(lastword $(CORNERS))

check-shared: all
	rm -f $(BUILD)/lib/$(LAST_CORNER)/muvec.lib
	$(MAKE) CORNER=$(LAST_CORNER) corner
	$(MAKE) -q CORNER=tt KIT_FRESH=1 corner || { echo "make: tt is out of date after a build at $(LAST_CORNER)" >&2; exit 1; }

# The test library runs after the default one, whose class figure, support
# cells and twin measurements it needs.
TEST_LIBRARY := muvec_demo

test: | $(SETUP)
	$(PYTHON) -m pytest -q tests
	$(MAKE) all
	$(MAKE) checks
	$(MAKE) check-shared
	$(MAKE) signoff
	$(MAKE) LIBRARY=$(TEST_LIBRARY) all
	$(MAKE) LIBRARY=$(TEST_LIBRARY) checks
	$(MAKE) LIBRARY=$(TEST_LIBRARY) twins
	$(MAKE) LIBRARY=$(TEST_LIBRARY) signoff

# states of a library's cells against the default library's cells of the same name
twins: $(MEASURES) | $(SETUP)
	$(MUVEC) twins --corner $(CORNER)

clean:
	rm -rf build
