* arc_point: @FROM@ -> @TO@ of @CELL@, side inputs @STATE@, @IN_EDGE@ input.
* A @INPUT@ input, one transient per (transition, load) point in a .control
* loop over the points listed below. The output edge is observed, not
* assumed: out_after, the output's level at the run's last point, against
* out_before (a run stops once the output has passed every threshold the
* way the cell's function moves it, or at its stop time). The input
* source's charge over the two receiver windows that the written
* char_config states (@WINDOWS@).
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
@SOURCE@
@SIDE_SOURCES@
CL @TO@ 0 1e-15
XDUT @PORTS@ @CELL@
.control
* The points: @SOURCE_NOTE@, load (F), stop
* time (s), maximum step (s) and the window edges (s).
* Each list ends with an unused copy of its last entry: ngspice cannot
* index a vector of one entry, and a deck may have one point.
@SOURCE_LISTS@
compose cl values @LOADS@
compose tstop values @STOPS@
compose tstep values @STEPS@
compose q1_a values @Q1_A@
compose q1_b values @Q1_B@
compose q2_a values @Q2_A@
compose q2_b values @Q2_B@
@SOURCE_VECTOR@
let n = 0
while n < length(cl) - 1
  echo "point = $&n"
@SOURCE_ALTER@
  alter CL = cl[n]
  let stop_at = tstop[n]
  let step_at = tstep[n]
  let win1_from = q1_a[n]
  let win1_to = q1_b[n]
  let win2_from = q2_a[n]
  let win2_to = q2_b[n]
  tran $&step_at $&stop_at
  meas tran out_before find v(@TO@) at=@TD@
  let out_after = v(@TO@)[length(v(@TO@)) - 1]
  print out_after
  meas tran arc_delay trig v(@FROM@) val=@VIN_TH@ cross=1 targ v(@TO@) val=@VOUT_TH@ cross=1
  meas tran t_rise_lo when v(@TO@)=@VR_LO@ cross=1
  meas tran t_rise_hi when v(@TO@)=@VR_HI@ cross=1
  meas tran t_fall_hi when v(@TO@)=@VF_HI@ cross=1
  meas tran t_fall_lo when v(@TO@)=@VF_LO@ cross=1
  meas tran charge_1 integ i(VIN) from=$&win1_from to=$&win1_to
  meas tran charge_2 integ i(VIN) from=$&win2_from to=$&win2_to
  destroy all
  let n = n + 1
end
quit
.endc
.end
