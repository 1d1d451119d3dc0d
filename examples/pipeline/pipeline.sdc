# Pipeline constraints

current_design pipeline

# Ports against a virtual clock
create_clock -name handshake -period 5.0
set_input_delay 1.0 -clock handshake [all_inputs]
set_output_delay 1.0 -clock handshake [all_outputs]
set_load 0.01 [all_outputs]

# Handshake loops
source $::env(WUTRACK_ROOT)/sdc/wutrack_loops.tcl
wutrack_cut_wchb
