# Wutrack build

SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("signoff/wutrack.toml", "rb"))["library"]["cells"])')
SOURCES := $(wildcard wutrack/*.py)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all views test unit signoff keeper clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

build/gds/%.gds: cells/%/layout.py cells/$$*/$$*.cdl $(SOURCES) $(VENV)/installed
	$(PYTHON) -m wutrack.draw $*

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl wutrack/lef.py $(VENV)/installed
	$(PYTHON) -m wutrack.lef $*

views: $(GDS) $(LEF)

unit: views
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/wutrack.toml

# Sign-off fails the target only on SIGNOFF FAIL; the open items are printed either way
test: views
	$(MAKE) unit
	@status=0; signoff run signoff/wutrack.toml || status=$$?; \
	  echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Keeper fights of wu_c2_1 at the skewed corners
keeper: $(VENV)/installed
	@for condition in "tt 1.2 25" "fs 1.08 125" "fs 1.32 -40" "sf 1.08 125" "sf 1.32 -40"; do \
	  set -- $$condition; \
	  $(PYTHON) -m wutrack.spice benches/c2_keeper_ratio.sp --corner $$1 --vdd $$2 --temp $$3 \
	    --want fall_ratio rise_ratio || exit 1; \
	done

clean:
	rm -rf build
