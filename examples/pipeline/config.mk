# Pipeline on the ihp-sg13g2 platform of OpenROAD-flow-scripts

export DESIGN_NAME = pipeline
export PLATFORM = ihp-sg13g2

# Wutrack checkout, for the views and the loop recipe that the SDC sources
WUTRACK_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
export WUTRACK_ROOT := $(WUTRACK_ROOT)
HERE := $(WUTRACK_ROOT)/examples/pipeline

export VERILOG_FILES = $(HERE)/pipeline.v
export SDC_FILE = $(HERE)/pipeline.sdc

# Committed LEF and Liberty, GDS from make views
WUTRACK_USED = wu_wchb_buf wu_c2_1 wu_ac2_1
export ADDITIONAL_LEFS = $(WUTRACK_USED:%=$(WUTRACK_ROOT)/lef/%.lef)
export ADDITIONAL_GDS = $(WUTRACK_USED:%=$(WUTRACK_ROOT)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS = $(WUTRACK_ROOT)/lib/wutrack_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(WUTRACK_ROOT)/lib/wutrack_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(WUTRACK_ROOT)/lib/wutrack_fast_1p32V_m40C.lib

# Fixed floorplan: the platform's power straps on TopMetal1 need a core at least this wide,
# which CORE_UTILIZATION does not give a block this small
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.35

# Fill cells only: the decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
