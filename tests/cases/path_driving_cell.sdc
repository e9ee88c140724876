# path_driving_cell.sdc -- input of check/path.test: chain.sdc plus a driving
# cell, which path_check does not simulate and must refuse.
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.004 [all_outputs]
set_driving_cell -lib_cell cs_inv_1 [all_inputs]
