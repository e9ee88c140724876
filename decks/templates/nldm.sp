* nldm: arc @FROM@ -> @TO@ of @CELL@, input @IN_EDGE@ (output @OUT_EDGE@),
* side inputs @STATE@. One transient per table point, in a .control loop
* over the points listed below: @WAVE_NOTE@ into @FROM@, the point's
* load on @TO@. Each point prints its delay, output transition and the
* receiver capacitances: the charge the input source delivers over window 1
* (start of the swing to the input delay threshold) and window 2 (threshold
* to the slew threshold that ends the timed swing), each divided by its
* voltage step.
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VIN @FROM@ 0 PWL(@WAVE@)
@SIDE_SOURCES@
CLOAD @TO@ 0 1e-15
@OTHER_LOADS@
XDUT @PORTS@ @CELL@
.save v(@FROM@) v(@TO@) i(VIN)
.control
* The points: input transition (s), @WAVE_COLS@, load (F),
* stop time (s) and the two windows (s), one entry per point.
* Each list ends with an unused copy of its last entry: ngspice cannot
* index a vector of one entry, and a deck may have one point.
compose slew values @SLEWS@
@WAVE_LISTS@
compose load values @LOADS@
compose stop values @STOPS@
compose w1_from values @W1_FROM@
compose w1_to values @W1_TO@
compose w2_from values @W2_FROM@
compose w2_to values @W2_TO@
@WAVE_VECTOR@
let k = 0
while k < length(load) - 1
  echo "point = $&k"
@WAVE_SETS@
  alter CLOAD = load[k]
  let tstop = stop[k]
  let q1a = w1_from[k]
  let q1b = w1_to[k]
  let q2a = w2_from[k]
  let q2b = w2_to[k]
  tran @TSTEP@ $&tstop
  meas tran t_in when v(@FROM@)=@VTH_IN@ @IN_EDGE@=1
  meas tran t_out when v(@TO@)=@VTH_OUT@ @OUT_EDGE@=1
  meas tran t_lo when v(@TO@)=@VSLEW_LO@ @OUT_EDGE@=1
  meas tran t_hi when v(@TO@)=@VSLEW_HI@ @OUT_EDGE@=1
  meas tran q1 integ i(VIN) from=$&q1a to=$&q1b
  meas tran q2 integ i(VIN) from=$&q2a to=$&q2b
  let delay = t_out - t_in
  let transition = abs(t_hi - t_lo) / @SLEW_DERATE@
  let c1 = -q1 / @W1_DV@
  let c2 = -q2 / @W2_DV@
  print delay transition c1 c2
  destroy all
  let k = k + 1
end
quit
.endc
.end
