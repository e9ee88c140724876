* held_point: pin A of cs_inv_1, fall input, output Y held
* (Y=0 (ideal source)). One PULSE ramp; the input source's charge over the two
* receiver windows that the written char_config states (1: 1.8-0.9 V, 2: 0.9-0.36 V).
* Independent of the characterisation's held template.
* models: sky130A section tt (corner tt)
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/tt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
.temp 25.0

.include "@ROOT@/samples/cs_inv_1.pex.spice"
VPWR VPWR 0 1.8
VGND VGND 0 0
VIN A 0 PULSE(1.8 0 20e-12 2.041233333e-10 2.041233333e-10 4.882466667e-10 9.764933333e-10)

VHOLD_Y Y 0 0
XDUT A Y VPWR VGND cs_inv_1
.control
tran 1e-12 2.441233333e-10
meas tran charge_1 integ i(VIN) from=2e-11 to=1.2206166665e-10
meas tran charge_2 integ i(VIN) from=1.2206166665e-10 to=1.8329866664e-10
quit
.endc
.end
