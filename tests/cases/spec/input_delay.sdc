# An SDC written for tests/spec.test: flow/designs/chain.sdc with an input delay of 0.1 ns (must fail).
create_clock -name vclk -period 10
set_input_delay 0.1 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.004 [all_outputs]
