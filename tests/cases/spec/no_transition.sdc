# An SDC written for tests/spec.test: flow/designs/chain.sdc without set_input_transition (must fail, naming it).
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_load 0.004 [all_outputs]
