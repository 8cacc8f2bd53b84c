PYTHON ?= python3
SOURCES := $(wildcard ebb/*.py ebb/*/*.py ebb/recipes/*.toml templates/*.toml cells/*.spice cells/*.v) rules/sky130A.csv

.PHONY: all deps rules views test clean

all: build/.cells

build/.deps: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

deps: build/.deps

build/.cells: build/.deps $(SOURCES)
	$(PYTHON) -m ebb.build
	touch $@

# Regenerate the rule table from the kit's tech files
rules: build/.deps
	$(PYTHON) -m ebb.rules

# Copy rebuilt views to their committed places
views: build/.cells
	cp build/lef/*.lef lef/
	cp build/compaction.md doc/compaction.md

test: build/.cells
	$(PYTHON) -m pytest -q
	signoff run signoff/ebbhd.toml --only drc,abutment,lvs,lef
	signoff run signoff/ebb12.toml

clean:
	rm -rf build
