# An SDC written for tests/spec.test: flow/designs/chain.sdc with a load of 5 fF for 4 (must fail).
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
