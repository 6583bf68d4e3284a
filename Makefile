# muvec data flow: each target is one step, each step reads and writes files under build/.
VENV := .venv
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/installed
MUVEC := $(PYTHON) -m muvec
CORNER ?= tt
FULL := sky130_fd_sc_hd__
VIEWS := extracted plain
JOBS ?= $(shell nproc)
MAKEFLAGS += --jobs=$(JOBS)
.DEFAULT_GOAL := all

# Every built file stays a target of its own, so that one deleted by hand is
# made again, and none is removed as an intermediate.
ifeq ($(filter notintermediate,$(.FEATURES)),)
$(error GNU make 4.4 or later is needed, for .NOTINTERMEDIATE)
endif

# cell list
# The cells are [library] cells of signoff/muvec.toml, which signoff judges too,
# so a list given to make alone is refused.
ifneq ($(filter command line environment override,$(origin CELLS)),)
$(error the cell list is [library] cells in signoff/muvec.toml; add or remove cells there and run make, not with CELLS)
endif
KIT := build/kit/$(CORNER).json
KIT_CELLS := build/kit/$(CORNER).mk
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include $(KIT_CELLS)
endif
CELLS := $(CHARACTERISED)

SIGNOFF_NETLISTS := $(CELLS:%=build/extracted/$(FULL)%.spice)
EXTRACTED := $(CELLS:%=build/netlist/extracted/%.spice)
PLAIN := $(CELLS:%=build/netlist/plain/%.spice)
STATES := $(CELLS:%=build/states/%.json)
DECKS := $(foreach view,$(VIEWS),$(CELLS:%=build/runs/$(CORNER)/%/$(view)/deck.sp))
LOGS := $(foreach view,$(VIEWS),$(CELLS:%=build/runs/$(CORNER)/%/$(view)/ngspice.log))
MEASURES := $(foreach view,$(VIEWS),$(CELLS:%=build/measure/$(CORNER)/%.$(view).json))
CELL_FILES := $(CELLS:%=build/cells/$(CORNER)/%.lib)
NETCHECKS := $(CELLS:%=build/check/$(CORNER)/%.netlist.txt)
DIRECTS := $(CELLS:%=build/check/$(CORNER)/%.direct.csv)
COMPARES := $(CELLS:%=build/check/$(CORNER)/%.kit.json)
HISTOGRAM := build/check/$(CORNER)/kit_errors.json
LIBRARY := build/lib/$(CORNER)/muvec.lib
CAPACITANCES := $(CELLS:%=build/measure/$(CORNER)/%.capacitance.json)
ADMITTANCES := $(CELLS:%=build/check/$(CORNER)/%.capacitance.csv)
REPORT := build/report/$(CORNER)/kit.md
FINDINGS := build/report/findings.md

# a step that leaves its file unwritten fails
written = test -f $(1) || { echo "make: $(1) was not written" >&2; exit 1; }

.DELETE_ON_ERROR:
.NOTINTERMEDIATE:
FORCE:

.PHONY: FORCE all kit extract plain states decks simulate measure capacitance liberty netcheck direct compare \
	histogram library findings pending read check-power check-map signoff signoff-cells report check-report test clean

all: $(LIBRARY) $(HISTOGRAM) $(REPORT) $(FINDINGS)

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
library: $(LIBRARY)

# The kit step runs on every make, while make reads its makefiles, because the
# kit's files carry no useful dates. It writes the kit file, the cell files and
# the cell lists only when their content changes, so make sees them as sources
# and a run that changes nothing rebuilds nothing. A changed list makes make
# read its makefiles again, and that second pass does not run the step again.
$(KIT_CELLS): $(if $(MAKE_RESTARTS),,FORCE) | $(SETUP)
	$(MUVEC) kit --corner $(CORNER)
	@$(call written,$(KIT))
	@$(call written,$(KIT_CELLS))

build/extracted/$(FULL)%.spice: signoff/muvec.toml build/kit/$(CORNER)/%.json
	signoff extract signoff/muvec.toml $(FULL)$*
	@$(call written,$@)

build/netlist/extracted/%.spice: build/kit/$(CORNER)/%.json templates/extract.tcl muvec/extract.py | $(SETUP)
	$(MUVEC) extract $*
	@$(call written,$@)

build/netlist/plain/%.spice: build/kit/$(CORNER)/%.json muvec/extract.py | $(SETUP)
	$(MUVEC) plain $*
	@$(call written,$@)

build/states/%.json: build/kit/$(CORNER)/%.json muvec/states.py muvec/storage.py | $(SETUP)
	$(MUVEC) states $* --corner $(CORNER)
	@$(call written,$@)

define view_rules
build/runs/$(CORNER)/%/$(1)/deck.sp: build/states/%.json build/netlist/$(1)/%.spice templates/leakage.sp muvec/decks.py muvec/storage.py | $(SETUP)
	rm -f $$@
	$(MUVEC) decks $$* --view $(1) --corner $(CORNER)
	@$$(call written,$$@)

build/runs/$(CORNER)/%/$(1)/ngspice.log: build/runs/$(CORNER)/%/$(1)/deck.sp | $(SETUP)
	$(MUVEC) simulate $$* --view $(1) --corner $(CORNER)
	@$$(call written,$$@)

build/measure/$(CORNER)/%.$(1).json: build/runs/$(CORNER)/%/$(1)/ngspice.log muvec/measure.py muvec/rawfile.py | $(SETUP)
	rm -f $$@
	$(MUVEC) measure $$* --view $(1) --corner $(CORNER)
	@$$(call written,$$@)
endef
$(foreach view,$(VIEWS),$(eval $(call view_rules,$(view))))

# pin capacitance, and its check against the ac admittance, which stops the library on a miss
capacitance: $(CAPACITANCES) $(ADMITTANCES)

build/runs/$(CORNER)/%/capacitance/deck.sp: build/states/%.json build/netlist/extracted/%.spice build/runs/$(CORNER)/%/extracted/deck.sp templates/capacitance.sp muvec/capacitance.py | $(SETUP)
	rm -f $@
	$(MUVEC) capacitance-deck $* --corner $(CORNER)
	@$(call written,$@)

build/runs/$(CORNER)/%/capacitance/ngspice.log: build/runs/$(CORNER)/%/capacitance/deck.sp | $(SETUP)
	$(MUVEC) capacitance-run $* --corner $(CORNER)
	@$(call written,$@)

build/measure/$(CORNER)/%.capacitance.json: build/runs/$(CORNER)/%/capacitance/ngspice.log muvec/capacitance.py muvec/rawfile.py | $(SETUP)
	rm -f $@
	$(MUVEC) capacitance $* --corner $(CORNER)
	@$(call written,$@)

build/check/$(CORNER)/%.capacitance.csv: build/measure/$(CORNER)/%.capacitance.json build/netlist/extracted/%.spice templates/admittance.sp muvec/capacitance.py muvec/rawfile.py | $(SETUP)
	rm -f $@
	$(MUVEC) admittance $* --corner $(CORNER)
	@$(call written,$@)

$(CELL_FILES): build/cells/$(CORNER)/%.lib: build/measure/$(CORNER)/%.capacitance.json
$(LIBRARY): $(ADMITTANCES)

# A cell with an unsolved state gets no file, only CELL.unsolved, and the
# library step leaves it out.
build/cells/$(CORNER)/%.lib: build/measure/$(CORNER)/%.extracted.json build/kit/$(CORNER)/%.json muvec/liberty.py | $(SETUP)
	$(MUVEC) liberty $* --corner $(CORNER)
	@test -f $@ -o -f build/cells/$(CORNER)/$*.unsolved || { echo "make: the liberty step wrote neither $@ nor $*.unsolved" >&2; exit 1; }

build/check/$(CORNER)/%.netlist.txt: build/netlist/extracted/%.spice build/extracted/$(FULL)%.spice | $(SETUP)
	$(MUVEC) netcheck $* --corner $(CORNER)
	@$(call written,$@)

build/check/$(CORNER)/%.direct.csv: build/cells/$(CORNER)/%.lib build/extracted/$(FULL)%.spice muvec/direct.py | $(SETUP)
	if [ -f build/cells/$(CORNER)/$*.unsolved ]; then rm -f $@; else \
		$(MUVEC) direct $* --corner $(CORNER) || exit 1; $(call written,$@); fi

build/check/$(CORNER)/%.kit.json: build/measure/$(CORNER)/%.extracted.json build/measure/$(CORNER)/%.plain.json build/kit/$(CORNER)/%.json muvec/compare.py | $(SETUP)
	rm -f $@
	$(MUVEC) compare $* --corner $(CORNER)
	@$(call written,$@)

$(LIBRARY): $(NETCHECKS) $(DIRECTS) $(COMPARES) $(KIT) muvec/gates.py | $(SETUP)
	rm -f $@
	$(MUVEC) library --corner $(CORNER)
	@$(call written,$@)

# every cell's kit comparison in one table and one histogram; the summary is written last
$(HISTOGRAM): $(COMPARES) $(KIT) muvec/histogram.py muvec/gates.py | $(SETUP)
	rm -f $@
	$(MUVEC) histogram --corner $(CORNER)
	@$(call written,build/check/$(CORNER)/kit.csv)
	@$(call written,build/check/$(CORNER)/kit_errors.png)
	@$(call written,$@)

# direct run of one cell on what is built, with no remake
check-direct-%: | $(SETUP)
	$(MUVEC) direct $* --corner $(CORNER)

# OpenSTA and Yosys read every written file, one file a run
read: $(LIBRARY) | $(SETUP)
	for file in $(wildcard $(CELL_FILES)) $(LIBRARY); do \
		MUVEC_LIBERTY=$$file sta -no_init -no_splash -exit scripts/read_liberty.tcl || exit 1; \
		yosys -q -p "read_liberty -lib $$file" || exit 1; \
	done

# OpenSTA's report_power on the cell files against the hand figures
check-power: $(CELL_FILES) | $(SETUP)
	$(MUVEC) power --corner $(CORNER)

pending: $(LIBRARY) | $(SETUP)
	$(MUVEC) pending --corner $(CORNER)

signoff: $(LIBRARY)
	signoff run signoff/muvec.toml

# the report in the build, its committed copy, and the check of that copy against the build
$(REPORT): $(LIBRARY) $(HISTOGRAM) muvec/report.py | $(SETUP)
	rm -f $@
	$(MUVEC) report --corner $(CORNER)
	@$(call written,$@)

report: $(REPORT) $(FINDINGS) | $(SETUP)
	$(MUVEC) report --corner $(CORNER) --publish
	$(MUVEC) findings --corner $(CORNER) --publish

check-report: $(LIBRARY) $(HISTOGRAM) $(FINDINGS) | $(SETUP)
	$(MUVEC) report --corner $(CORNER) --check
	$(MUVEC) findings --corner $(CORNER) --check

# findings against the shipped library, which are reported and gate nothing
findings: $(FINDINGS)

$(FINDINGS): $(LIBRARY) $(MEASURES) $(KIT) muvec/findings.py | $(SETUP)
	rm -f $@
	$(MUVEC) findings --corner $(CORNER)
	@$(call written,$@)

# abc maps a small design onto every cell file, and Yosys proves the netlist
check-map: $(CELL_FILES) | $(SETUP)
	$(MUVEC) map --corner $(CORNER)

# signoff's model checks on every cell file, the written library's rows aside;
# its verdict names those rows as having nothing under them
signoff-cells: $(CELL_FILES)
	signoff run signoff/muvec.toml -D files=cells --only logic,liberty,arcs

test: | $(SETUP)
	$(PYTHON) -m pytest -q tests
	$(MAKE) all
	$(MAKE) read
	$(MAKE) check-map
	$(MAKE) check-power
	$(MAKE) pending
	$(MAKE) check-report
	$(MAKE) signoff

clean:
	rm -rf build
