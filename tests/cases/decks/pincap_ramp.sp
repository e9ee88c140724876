* pincap: pin A of cs_inv_1, rise edge, output held (Y=1 (ideal source)).
* One transient per input transition, in a .control loop over the points
* listed below. Each point prints the charge the input source delivers over
* window 1 (start of the swing to the input delay threshold) and window 2
* (threshold to the slew threshold that ends the timed swing), each divided
* by its voltage step.
* MODELS

.include "NETLIST.spice"
VPWR VPWR 0 1.8
VGND VGND 0 0
VIN A 0 PWL(0 0 20e-12 0 1 1.8)

VHOLD_Y Y 0 1.8
XDUT A Y VPWR VGND cs_inv_1
.save v(A) i(VIN)
.control
* The points: input transition (s), end of the input ramp (s), stop time
* (s) and the two windows (s), one entry per point.
* Each list ends with an unused copy of its last entry: ngspice cannot
* index a vector of one entry, and a deck may have one point.
compose slew values 1e-11 1e-10 1e-10
compose ramp_end values 3.66666666667e-11 1.86666666667e-10 1.86666666667e-10
compose stop values 6e-11 2.1e-10 2.1e-10
compose w1_from values 2e-11 2e-11 2e-11
compose w1_to values 2.83333333333e-11 1.03333333333e-10 1.03333333333e-10
compose w2_from values 2.83333333333e-11 1.03333333333e-10 1.03333333333e-10
compose w2_to values 3.33333333333e-11 1.53333333333e-10 1.53333333333e-10
compose ramp values 0 0 20e-12 0 1 1.8
let k = 0
while k < length(stop) - 1
  echo "point = $&k"
  let ramp[4] = ramp_end[k]
  alter @VIN[pwl] = ramp
  let tstop = stop[k]
  let q1a = w1_from[k]
  let q1b = w1_to[k]
  let q2a = w2_from[k]
  let q2b = w2_to[k]
  tran 1e-12 $&tstop
  meas tran q1 integ i(VIN) from=$&q1a to=$&q1b
  meas tran q2 integ i(VIN) from=$&q2a to=$&q2b
  let c1 = -q1 / 0.9
  let c2 = -q2 / 0.5400000000000001
  print c1 c2
  destroy all
  let k = k + 1
end
quit
.endc
.end
