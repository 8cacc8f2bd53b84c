PYTHON ?= python3
# A Python with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SHELL := /bin/bash
SOURCES := $(wildcard ebb/*.py ebb/retarget/*.py ebb/recipes/*.toml ebb/recipes/parts/*.toml ebb/recipes/study/*.toml templates/*.toml cells/*.spice cells/*.v cells/study/*.spice cells/study/*.v) rules/sky130A.csv

TIMED = TIMEFORMAT='--- %R s' && time

.PHONY: all deps rules views block rows side test clean

all: build/.lib

build/.deps: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

deps: build/.deps

build/.cells: build/.deps $(SOURCES)
	$(PYTHON) -m ebb.build
	touch $@

# Extraction and characterisation
build/.extracted: build/.cells
	signoff extract signoff/ebb12.toml $$($(PYTHON) -m ebb.characterise --list)
	touch $@

build/.lib: build/.extracted cells/characterise.toml signoff/ebb12.toml signoff/ebb12.limits.toml $(wildcard ebb/characterise/*.py)
	$(PYTHON) -m ebb.characterise
	touch $@

# CLK to Q of DFF_X1 beside the kit's dfxtp_1 in one deck, against both Liberty files
side: build/.lib
	signoff extract signoff/ebb12.toml sky130_fd_sc_hd__dfxtp_1
	$(PYTHON) -m ebb.characterise.side

# Routed counter block
block: build/block/ripple8.gds

build/block/ripple8.gds: build/.cells block/ripple8.v block/flow.tcl block/merge.py templates/t12.toml
	mkdir -p build/block
	$(TIMED) openroad -exit -no_init block/flow.tcl > build/block/flow.log 2>&1 || { tail -n 20 build/block/flow.log; false; }
	$(TIMED) $(KLAYOUT_PYTHON) block/merge.py

# hd272 island cells in rows beside kit cells, for signoff/ebbhd_rows.toml
rows: build/hd272/rows/ISLAND_ROWS.gds

build/hd272/rows/ISLAND_ROWS.gds: build/.cells
	$(PYTHON) -m ebb.rows

# Regenerate the rule table from the kit's tech files
rules: build/.deps
	$(PYTHON) -m ebb.rules

# Copy rebuilt views to their committed places
views: build/.lib side
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/compaction.md doc/compaction.md
	$(PYTHON) -m ebb.characterise.results --signoff build/signoff/ebb12 --out doc/results.md

test: build/.lib build/block/ripple8.gds build/hd272/rows/ISLAND_ROWS.gds side
	$(TIMED) $(PYTHON) -m pytest -q
	$(TIMED) signoff run signoff/study.toml --only drc,lvs,lef
	$(TIMED) signoff run signoff/ebbhd.toml --only drc,abutment,lvs,lef
	$(TIMED) signoff run signoff/ebbhd_rows.toml --only drc
	$(TIMED) signoff run signoff/ebb12.toml

clean:
	rm -rf build
