* nldm: arc A -> Y of cs_inv_1, input fall (output rise),
* side inputs -. One transient per table point, in a .control loop
* over the points listed below: a linear input ramp (transition between the
* slew thresholds = the point's input transition) into A, the point's
* load on Y. Each point prints its delay, output transition and the
* receiver capacitances: the charge the input source delivers over window 1
* (start of the swing to the input delay threshold) and window 2 (threshold
* to the slew threshold that ends the timed swing), each divided by its
* voltage step.
* MODELS

.include "NETLIST.spice"
VPWR VPWR 0 1.8
VGND VGND 0 0
VIN A 0 PWL(0 1.8 20e-12 1.8 1 0)

CLOAD Y 0 1e-15

XDUT A Y VPWR VGND cs_inv_1
.save v(A) v(Y) i(VIN)
* stop clock: v(stopclk) is the time in seconds (decks/stop.tcl)
VSTOPCLK stopclk 0 PWL(0 0 1 1)
.save v(stopclk)
.control
* The points: input transition (s), end of the input ramp (s), load (F),
* stop time (s) and the two windows (s), one entry per point.
* Each list ends with an unused copy of its last entry: ngspice cannot
* index a vector of one entry, and a deck may have one point.
compose slew values 1e-11 1e-10 1e-10
compose ramp_end values 3.66666666667e-11 1.86666666667e-10 1.86666666667e-10
compose load values 1e-15 5e-15 5e-15
compose stop values 6.4e-10 1.19e-9 1.19e-9
compose w1_from values 2e-11 2e-11 2e-11
compose w1_to values 2.83333333333e-11 1.03333333333e-10 1.03333333333e-10
compose w2_from values 2.83333333333e-11 1.03333333333e-10 1.03333333333e-10
compose w2_to values 3.33333333333e-11 1.53333333333e-10 1.53333333333e-10
compose ramp values 0 1.8 20e-12 1.8 1 0
let k = 0
while k < length(load) - 1
  echo "point = $&k"
  let ramp[4] = ramp_end[k]
  alter @VIN[pwl] = ramp
  alter CLOAD = load[k]
  let tstop = stop[k]
  let q1a = w1_from[k]
  let q1b = w1_to[k]
  let q2a = w2_from[k]
  let q2b = w2_to[k]
  stop when v(A) lt 0.9 when v(Y) gt 0.9 when v(Y) gt 0.36000000000000004 when v(Y) gt 1.4400000000000002 when v(stopclk) gt $&q1b when v(stopclk) gt $&q2b
  tran 1e-12 $&tstop
  delete all
  meas tran t_in when v(A)=0.9 fall=1
  meas tran t_out when v(Y)=0.9 rise=1
  meas tran t_lo when v(Y)=0.36000000000000004 rise=1
  meas tran t_hi when v(Y)=1.4400000000000002 rise=1
  meas tran q1 integ i(VIN) from=$&q1a to=$&q1b
  meas tran q2 integ i(VIN) from=$&q2a to=$&q2b
  let delay = t_out - t_in
  let transition = abs(t_hi - t_lo) / 1.0
  let c1 = -q1 / -0.9
  let c2 = -q2 / -0.54
  print delay transition c1 c2
  destroy all
  let k = k + 1
end
quit
.endc
.end
