# Wutrack block constraints

current_design wutrack_block

# The pipeline has no clock. A virtual clock gives the ports a reference, and the loops
# through the C-elements are broken by OpenSTA where it finds them.
create_clock -name handshake -period 5.0
set_input_delay 1.0 -clock handshake [all_inputs]
set_output_delay 1.0 -clock handshake [all_outputs]
set_load 0.01 [all_outputs]
