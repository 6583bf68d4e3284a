# muvec data flow: each target is one step, each step reads and writes files under build/.
VENV := .venv
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/installed
MUVEC := $(PYTHON) -m muvec
CORNER ?= tt
CELLS ?= $(shell python3 -m muvec cells)
FULL := sky130_fd_sc_hd__
VIEWS := extracted plain
JOBS ?= $(shell nproc)
MAKEFLAGS += --jobs=$(JOBS)

KIT := build/kit/$(CORNER).json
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
LIBRARY := build/lib/$(CORNER)/muvec.lib

.DELETE_ON_ERROR:
.SECONDARY:
.PHONY: all kit extract plain states decks simulate measure liberty netcheck direct compare library \
	pending read signoff signoff-cells test clean

all: library

$(SETUP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

kit: $(KIT)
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
library: $(LIBRARY)

$(KIT): muvec/kit.py signoff/muvec.toml | $(SETUP)
	$(MUVEC) kit --corner $(CORNER) $(CELLS)

build/extracted/$(FULL)%.spice: signoff/muvec.toml
	signoff extract signoff/muvec.toml $(FULL)$*

build/netlist/extracted/%.spice: templates/extract.tcl muvec/extract.py | $(SETUP)
	$(MUVEC) extract $*

build/netlist/plain/%.spice: muvec/extract.py | $(SETUP)
	$(MUVEC) plain $*

build/states/%.json: $(KIT) muvec/states.py | $(SETUP)
	$(MUVEC) states $* --corner $(CORNER)

define view_rules
build/runs/$(CORNER)/%/$(1)/deck.sp: build/states/%.json build/netlist/$(1)/%.spice templates/leakage.sp muvec/decks.py | $(SETUP)
	$(MUVEC) decks $$* --view $(1) --corner $(CORNER)

build/runs/$(CORNER)/%/$(1)/ngspice.log: build/runs/$(CORNER)/%/$(1)/deck.sp | $(SETUP)
	$(MUVEC) simulate $$* --view $(1) --corner $(CORNER)

build/measure/$(CORNER)/%.$(1).json: build/runs/$(CORNER)/%/$(1)/ngspice.log muvec/measure.py muvec/rawfile.py | $(SETUP)
	$(MUVEC) measure $$* --view $(1) --corner $(CORNER)
endef
$(foreach view,$(VIEWS),$(eval $(call view_rules,$(view))))

# A cell with an unsolved state gets no file, only CELL.unsolved, and the
# library step leaves it out.
build/cells/$(CORNER)/%.lib: build/measure/$(CORNER)/%.extracted.json $(KIT) muvec/liberty.py | $(SETUP)
	$(MUVEC) liberty $* --corner $(CORNER)

build/check/$(CORNER)/%.netlist.txt: build/netlist/extracted/%.spice build/extracted/$(FULL)%.spice | $(SETUP)
	$(MUVEC) netcheck $* --corner $(CORNER)

build/check/$(CORNER)/%.direct.csv: build/cells/$(CORNER)/%.lib build/extracted/$(FULL)%.spice muvec/direct.py | $(SETUP)
	if [ -f build/cells/$(CORNER)/$*.unsolved ]; then rm -f $@; else $(MUVEC) direct $* --corner $(CORNER); fi

build/check/$(CORNER)/%.kit.json: build/measure/$(CORNER)/%.extracted.json build/measure/$(CORNER)/%.plain.json $(KIT) muvec/compare.py | $(SETUP)
	$(MUVEC) compare $* --corner $(CORNER)

$(LIBRARY): $(NETCHECKS) $(DIRECTS) $(COMPARES) muvec/gates.py | $(SETUP)
	$(MUVEC) library --corner $(CORNER)

# direct run of one cell on what is built, with no remake
check-direct-%: | $(SETUP)
	$(MUVEC) direct $* --corner $(CORNER)

# OpenSTA and Yosys read every written file, one file a run
read: $(LIBRARY) | $(SETUP)
	for file in $(wildcard build/cells/$(CORNER)/*.lib) $(LIBRARY); do \
		MUVEC_LIBERTY=$$file sta -no_init -no_splash -exit scripts/read_liberty.tcl || exit 1; \
		yosys -q -p "read_liberty -lib $$file" || exit 1; \
	done

pending: $(LIBRARY) | $(SETUP)
	$(MUVEC) pending --corner $(CORNER)

signoff: $(LIBRARY)
	signoff run signoff/muvec.toml

# signoff's model checks on every cell file, the written library's rows aside;
# its verdict names those rows as having nothing under them
signoff-cells: $(CELL_FILES)
	signoff run signoff/muvec.toml -D files=cells --only logic,liberty,arcs

test: | $(SETUP)
	$(PYTHON) -m pytest -q tests
	$(MAKE) all
	$(MAKE) read
	$(MAKE) pending
	$(MAKE) signoff

clean:
	rm -rf build
