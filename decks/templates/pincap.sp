* pincap: pin @PIN@ of @CELL@, @EDGE@ edge, output held (@HOLD_NOTE@).
* One transient per input transition, in a .control loop over the points
* listed below. Each point prints the charge the input source delivers over
* window 1 (start of the swing to the input delay threshold) and window 2
* (threshold to the slew threshold that ends the timed swing), each divided
* by its voltage step.
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VIN @PIN@ 0 PWL(@WAVE@)
@SIDE_SOURCES@
@OUTPUT_HOLD@
XDUT @PORTS@ @CELL@
.save v(@PIN@) i(VIN)
.control
* The points: input transition (s), @WAVE_COLS@, stop time
* (s) and the two windows (s), one entry per point.
* Each list ends with an unused copy of its last entry: ngspice cannot
* index a vector of one entry, and a deck may have one point.
compose slew values @SLEWS@
@WAVE_LISTS@
compose stop values @STOPS@
compose w1_from values @W1_FROM@
compose w1_to values @W1_TO@
compose w2_from values @W2_FROM@
compose w2_to values @W2_TO@
@WAVE_VECTOR@
let k = 0
while k < length(stop) - 1
  echo "point = $&k"
@WAVE_SETS@
  let tstop = stop[k]
  let q1a = w1_from[k]
  let q1b = w1_to[k]
  let q2a = w2_from[k]
  let q2b = w2_to[k]
  tran @TSTEP@ $&tstop
  meas tran q1 integ i(VIN) from=$&q1a to=$&q1b
  meas tran q2 integ i(VIN) from=$&q2a to=$&q2b
  let c1 = -q1 / @W1_DV@
  let c2 = -q2 / @W2_DV@
  print c1 c2
  destroy all
  let k = k + 1
end
quit
.endc
.end
