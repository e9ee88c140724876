* path: path_mux (the mapped netlist as a subcircuit of the cells' netlists),
* input a fall, 5.000000000000001e-11 s between the slew thresholds (the SDC's input
* transition), in each of the side states listed below (s1: b 0 c 1; s2: b 1 c 0): one
* transient per state, its hold sources altered before it (each tran solves
* its own operating point). Outputs loaded: y 4e-15 F.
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

* path_mux: 2 instances from path_mux.v (chargesheet::check::verilog_to_spice)
.include "@ROOT@/samples/cs_aoi22_1.pex.spice"
.include "@ROOT@/samples/cs_inv_1.pex.spice"
.subckt path_mux a b c y VPWR VGND
Xinst0 a an VPWR VGND cs_inv_1
Xinst1 a b an c y VPWR VGND cs_aoi22_1
.ends path_mux

VPWR VPWR 0 1.8
VGND VGND 0 0
VIN_a a 0 PWL(0 1.8 50e-12 1.8 1.33333e-10 0)
VHOLD_b b 0 0
VHOLD_c c 0 0
CLOAD_y y 0 4e-15
XTOP a b c y VPWR VGND path_mux
* KLU and saving only the measured nodes: the same values, a quarter faster
* on these netlists of many cells (reports/speed.md).
.options klu
.save v(a) v(xtop.an) v(y)
.control
echo "point = 0"
alter VHOLD_b dc = 0
alter VHOLD_c dc = 1.8
tran 1e-12 2.14e-09
meas tran b0 find v(y) at=50e-12
meas tran e0 find v(y) at=2.139e-09
meas tran d0 trig v(a) val=0.9 fall=1 targ v(y) val=0.9 fall=LAST
meas tran lo0 when v(y)=0.36 fall=LAST
meas tran hi0 when v(y)=1.44 fall=LAST
meas tran tin when v(a)=0.9 fall=1
meas tran n0 when v(xtop.an)=0.9 rise=LAST
meas tran n1 when v(y)=0.9 fall=LAST
destroy all
echo "point = 1"
alter VHOLD_b dc = 1.8
alter VHOLD_c dc = 0
tran 1e-12 2.14e-09
meas tran b0 find v(y) at=50e-12
meas tran e0 find v(y) at=2.139e-09
meas tran d0 trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=LAST
meas tran lo0 when v(y)=0.36 rise=LAST
meas tran hi0 when v(y)=1.44 rise=LAST
meas tran tin when v(a)=0.9 fall=1
meas tran n0 when v(xtop.an)=0.9 rise=LAST
meas tran n1 when v(y)=0.9 rise=LAST
destroy all
quit
.endc
.end
