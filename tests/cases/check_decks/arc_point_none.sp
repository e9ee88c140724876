* arc_point: A -> Y of cs_inv_1, side inputs -, rise input.
* A PULSE input, one transient per (transition, load) point in a .control
* loop over the points listed below. The output edge is observed, not
* assumed: out_after, the output's level at the run's last point, against
* out_before (a run stops once the output has passed every threshold the
* way the cell's function moves it, or at its stop time). The input
* source's charge over the two receiver windows that the written
* char_config states (none).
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
VIN A 0 PULSE(0 1.8 20e-12 1e-9 1e-9 1e-6 2e-6)

CL Y 0 1e-15
XDUT A Y VPWR VGND cs_inv_1
* stop clock: v(stopclk) is the time in seconds (decks/stop.tcl)
VSTOPCLK stopclk 0 PWL(0 0 1 1)
.control
* The points: ramp time (s), pulse width and period (s), load (F), stop
* time (s), maximum step (s) and the window edges (s).
* Each list ends with an unused copy of its last entry: ngspice cannot
* index a vector of one entry, and a deck may have one point.
compose tramp values 2.5e-9 2.5e-9
compose width values 1.004e-8 1.004e-8
compose period values 2.008e-8 2.008e-8
compose cl values 2e-14 2e-14
compose tstop values 5.02e-9 5.02e-9
compose tstep values 7.5e-12 7.5e-12
compose q1_a values 2e-11 2e-11
compose q1_b values 2.52e-9 2.52e-9
compose q2_a values 2e-11 2e-11
compose q2_b values 2.52e-9 2.52e-9
compose pulse values 0 1.8 20e-12 1e-9 1e-9 1e-6 2e-6
let n = 0
while n < length(cl) - 1
  echo "point = $&n"
  let pulse[3] = tramp[n]
  let pulse[4] = tramp[n]
  let pulse[5] = width[n]
  let pulse[6] = period[n]
  alter @VIN[pulse] = pulse
  alter CL = cl[n]
  let stop_at = tstop[n]
  let step_at = tstep[n]
  let win1_from = q1_a[n]
  let win1_to = q1_b[n]
  let win2_from = q2_a[n]
  let win2_to = q2_b[n]
  stop when v(stopclk) gt 20e-12 when v(A) gt 0.9 when v(Y) lt 0.9 when v(Y) lt 0.36000000000000004 when v(Y) lt 1.4400000000000002 when v(stopclk) gt $&win1_to when v(stopclk) gt $&win2_to
  tran $&step_at $&stop_at
  delete all
  meas tran out_before find v(Y) at=20e-12
  let out_after = v(Y)[length(v(Y)) - 1]
  print out_after
  meas tran arc_delay trig v(A) val=0.9 cross=1 targ v(Y) val=0.9 cross=1
  meas tran t_rise_lo when v(Y)=0.36000000000000004 cross=1
  meas tran t_rise_hi when v(Y)=1.4400000000000002 cross=1
  meas tran t_fall_hi when v(Y)=1.4400000000000002 cross=1
  meas tran t_fall_lo when v(Y)=0.36000000000000004 cross=1
  meas tran charge_1 integ i(VIN) from=$&win1_from to=$&win1_to
  meas tran charge_2 integ i(VIN) from=$&win2_from to=$&win2_to
  destroy all
  let n = n + 1
end
quit
.endc
.end
