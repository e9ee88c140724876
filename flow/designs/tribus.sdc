# tribus.sdc -- constraints of flow/designs/tribus.v, in the kit's units (ns, pF).
# Values are spec/brief.tcl's `sdc` dict (tests/spec.test compares them):
# 10 ns virtual clock, zero input and output delays, 50 ps input transition,
# 4 fF on every output.
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.004 [all_outputs]
