# Wutrack block on the ihp-sg13g2 platform of OpenROAD-flow-scripts

export DESIGN_NAME = wutrack_block
export PLATFORM = ihp-sg13g2

# The SDC finds the loop recipe through WUTRACK_ROOT
export WUTRACK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
WUTRACK_CELLS := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("$(WUTRACK_ROOT)/signoff/wutrack.toml", "rb"))["library"]["cells"])')

export VERILOG_FILES = $(WUTRACK_ROOT)/block/wutrack_block.v
export SDC_FILE = $(WUTRACK_ROOT)/block/wutrack_block.sdc

# Library views as just built; the committed lef/ and lib/ must equal them
export ADDITIONAL_LEFS = $(WUTRACK_CELLS:%=$(WUTRACK_ROOT)/build/lef/%.lef)
export ADDITIONAL_GDS = $(WUTRACK_CELLS:%=$(WUTRACK_ROOT)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS = $(WUTRACK_ROOT)/build/lib/wutrack_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(WUTRACK_ROOT)/build/lib/wutrack_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(WUTRACK_ROOT)/build/lib/wutrack_fast_1p32V_m40C.lib

# The platform's power ring sits 4.5 um outside the core and is 12 um wide, so the core is
# 110 um square, 20 um inside a 150 um die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35

# Fill cells only: the decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
