# Wutrack block constraints

current_design wutrack_block

# The pipeline has no clock. A virtual clock gives the ports a reference.
create_clock -name handshake -period 5.0
set_input_delay 1.0 -clock handshake [all_inputs]
set_output_delay 1.0 -clock handshake [all_outputs]
set_load 0.01 [all_outputs]

# Handshake loops
if {![info exists ::env(WUTRACK_ROOT)]} {
  error "wutrack_block.sdc: WUTRACK_ROOT must name the Wutrack checkout"
}
source $::env(WUTRACK_ROOT)/sdc/wutrack_loops.tcl
wutrack_cut_wchb
wutrack_cut_c [get_cells {stage0 stage1 stage2 stage3 stage4 stage5}] B
