# Wutrack build

SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("signoff/wutrack.toml", "rb"))["library"]["cells"])')
KIT_CELLS := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("signoff/kitref.toml", "rb"))["library"]["cells"])')
MARGIN_CELLS := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("benches/margins.toml", "rb")))')
KIT_BUILDS := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("kitbuild/datasheets.toml", "rb"))["build"])')
# Each step depends on the rooms of wutrack/ that it runs: layout, timing views, benches
LAYOUT_SOURCES := $(filter-out wutrack/layout/picture.py,$(wildcard wutrack/*.py wutrack/layout/*.py))
TIMING_SOURCES := $(wildcard wutrack/*.py wutrack/timing/*.py)
BENCH_SOURCES := $(wildcard wutrack/*.py wutrack/timing/*.py wutrack/benches/*.py)
CORNERS := typ_1p20V_25C:tt slow_1p08V_125C:ss fast_1p32V_m40C:ff
LIBRARIES := $(foreach corner,$(CORNERS),build/lib/wutrack_$(word 1,$(subst :, ,$(corner))).lib)
KIT_LIBRARIES := $(foreach corner,$(CORNERS),build/kitref/kitref_$(word 1,$(subst :, ,$(corner))).lib)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
VERILOG := $(CELLS:%=build/verilog/%.v)
DATASHEETS := $(CELLS:%=build/datasheets/%.md) $(CELLS:%=build/datasheets/%.png)
BLOCK_RESULTS := build/block/results/ihp-sg13g2/wutrack_block/base
UNITS := $(patsubst tests/%.py,unit-%,$(wildcard tests/test_*.py))

# Write no bytecode, so that no cache keyed by time stamp stands in for an edited source
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all views models kitref datasheets block margins stfb-sizing study test unit $(UNITS) signoff update keeper clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views models kitref datasheets block margins

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# Layout and abstract
build/gds/%.gds: cells/%/layout.py cells/$$*/$$*.cdl $(LAYOUT_SOURCES) $(VENV)/installed
	$(PYTHON) -m wutrack.layout.draw $*

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl $(LAYOUT_SOURCES) $(VENV)/installed
	$(PYTHON) -m wutrack.layout.lef $*

views: $(GDS) $(LEF)

# Extraction by signoff, the netlists that every simulation uses
build/extracted/sg13g2_%.spice: signoff/kitref.toml
	signoff extract signoff/kitref.toml sg13g2_$*

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl signoff/wutrack.toml
	signoff extract signoff/wutrack.toml $*

# Characterisation of the library, the kit reference cells and the kit builds, in one pool of workers
build/kitref/kitbuild_%.spice: kitbuild/kitbuild_%.cdl kitbuild/datasheets.toml $(KIT_EXTRACTED) $(TIMING_SOURCES)
	$(PYTHON) -m wutrack.timing.datasheet kitbuild_$* --netlist $@

build/char/done: $(EXTRACTED) $(LEF) $(CELLS:%=cells/%/function.toml) $(KIT_EXTRACTED) \
  $(KIT_BUILDS:%=build/kitref/%.spice) $(wildcard kitbuild/*.toml) signoff/wutrack.toml signoff/kitref.toml \
  signoff/wutrack.limits.toml signoff/kitref.limits.toml $(TIMING_SOURCES)
	$(PYTHON) -m wutrack.timing.characterise --project
	touch $@

# Liberty and Verilog
build/lib/wutrack_%.lib: build/char/done
	corner=$$(for pair in $(CORNERS); do [ "$${pair%%:*}" = "$*" ] && echo "$${pair#*:}"; done); \
	  $(PYTHON) -m wutrack.timing.liberty wutrack_$* $@ $(CELLS:%=build/char/$$corner/%.json)

build/verilog/%.v: build/lib/wutrack_typ_1p20V_25C.lib $(TIMING_SOURCES)
	$(PYTHON) -m wutrack.timing.verilog $< $* --out build/verilog

models: $(LIBRARIES) $(VERILOG)

# Kit cells by the same code, for the reference check and the datasheets
build/kitref/kitref_%.lib: build/char/done
	corner=$$(for pair in $(CORNERS); do [ "$${pair%%:*}" = "$*" ] && echo "$${pair#*:}"; done); \
	  $(PYTHON) -m wutrack.timing.liberty kitref_$* $@ $(KIT_CELLS:%=build/kitref/char/$$corner/%.json)

kitref: $(KIT_LIBRARIES)

# Datasheets
build/datasheets/%.md: build/char/done cells/$$*/datasheet.md \
  cells/$$*/$$*.cdl kitbuild/datasheets.toml $(TIMING_SOURCES)
	$(PYTHON) -m wutrack.timing.datasheet $* --out build/datasheets

build/datasheets/%.png: build/gds/%.gds wutrack/layout/picture.py $(LAYOUT_SOURCES)
	$(PYTHON) -m wutrack.layout.picture $< $@

datasheets: $(DATASHEETS)

# Routed block, from the views just built. The flow's own dependencies do not cover every
# input (the GDS enters only at the last step), so it starts afresh. The flow's steps run one
# after another (-j1), since its Makefile races under a parallel make; OpenROAD takes the cores.
$(BLOCK_RESULTS)/6_final.gds: block/config.mk block/wutrack_block.v block/wutrack_block.sdc sdc/wutrack_loops.tcl $(GDS) $(LEF) \
  $(LIBRARIES)
	rm -rf build/block
	$(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block \
	  NUM_CORES=$(shell nproc)

block: $(BLOCK_RESULTS)/6_final.gds

# Keeper margins of the extracted C-elements at the skewed corners
build/margins/margins.md: $(MARGIN_CELLS:%=build/extracted/%.spice) benches/margins.toml $(MARGIN_CELLS:%=cells/%/function.toml) \
  $(foreach cell,$(MARGIN_CELLS),cells/$(cell)/$(cell).cdl) signoff/pending $(BENCH_SOURCES)
	$(PYTHON) -m wutrack.benches.margins $(MARGIN_CELLS) --pending signoff/pending --runs build/runs/margins --out build/margins

margins: build/margins/margins.md

# STFB sizing on the schematics: hand-over at every corner and pairing of loads, and the ring's limits
STFB_SCHEMATICS := cells/wu_stfb_buf/wu_stfb_buf.cdl cells/wu_stfb_init/wu_stfb_init.cdl

build/stfb/handover.md: $(STFB_SCHEMATICS) $(BENCH_SOURCES) $(VENV)/installed
	$(PYTHON) -m wutrack.benches.handover --runs build/runs/stfb/handover --out build/stfb

build/stfb/ring.md: $(STFB_SCHEMATICS) $(BENCH_SOURCES) $(VENV)/installed
	$(PYTHON) -m wutrack.benches.ring --part limits --runs build/runs/stfb/ring --out build/stfb

stfb-sizing: build/stfb/handover.md build/stfb/ring.md

# The ring's throughput curve and longest wire gate nothing, so `make test` leaves them to `make study`
build/stfb/ring_study.md: $(STFB_SCHEMATICS) $(BENCH_SOURCES) $(VENV)/installed
	$(PYTHON) -m wutrack.benches.ring --part study --runs build/runs/stfb/ring --out build/stfb

study: build/stfb/ring_study.md

# Copy the views just built over the committed ones
update: all stfb-sizing
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/datasheets/* doc/datasheets/
	cp build/margins/margins.md doc/margins.md
	mkdir -p doc/stfb && cp build/stfb/handover.md build/stfb/ring.md doc/stfb/

# The unit tests, a pytest run for each file, side by side over the cores
unit: all
	$(MAKE) --no-print-directory --output-sync=target -j$(shell nproc) $(UNITS)

$(UNITS): unit-%:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/$*.py

signoff: all
	signoff run signoff/wutrack.toml
	signoff run signoff/kitref.toml

# Sign-off fails the target only on SIGNOFF FAIL; the open items are printed either way. The two
# configurations run side by side, each into its own build/signoff folder, and print in turn.
test: all
	$(MAKE) unit
	$(MAKE) stfb-sizing
	@mkdir -p build/test; status=0; \
	  signoff run signoff/wutrack.toml >build/test/wutrack.txt 2>&1 & library=$$!; \
	  signoff run signoff/kitref.toml >build/test/kitref.txt 2>&1 & reference=$$!; \
	  wait $$library || status=$$?; wait $$reference || status=$$?; \
	  cat build/test/wutrack.txt build/test/kitref.txt; \
	  echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Keeper fights of wu_c2_1 and of one rail of wu_wchb_buf at the skewed corners
keeper: $(VENV)/installed
	@for condition in "tt 1.2 25" "fs 1.08 125" "fs 1.32 -40" "sf 1.08 125" "sf 1.32 -40"; do \
	  set -- $$condition; \
	  $(PYTHON) -m wutrack.spice benches/c2_keeper_ratio.sp --corner $$1 --vdd $$2 --temp $$3 \
	    --want fall_ratio rise_ratio || exit 1; \
	  $(PYTHON) -m wutrack.spice benches/wchb_keeper_ratio.sp --corner $$1 --vdd $$2 --temp $$3 \
	    --want fall_ratio rise_ratio clear_ratio || exit 1; \
	done

clean:
	rm -rf build
	find . -name __pycache__ -not -path './.venv/*' -prune -exec rm -rf {} +
