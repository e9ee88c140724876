* drive: pin @PIN@ of @CELL@ takes a @EDGE@ edge from @DRIVER_NOTE@;
* the pin is loaded by @LOAD_NOTE@. One transient per point, in a .control
* loop over the values of CSWEEP listed below (@SWEEP_NOTE@). Node delay:
* the driver's source input at its input threshold to the pin at its input
* threshold.
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VSRC src 0 PWL(0 @V0@ @T0@ @V0@ @T1@ @V1@)
@DRIVER@
@LOAD@
.save v(src) v(@PIN@)
.control
* The points: the value of CSWEEP (F) and the stop time (s), one per point.
* Each list ends with an unused copy of its last entry: ngspice cannot
* index a vector of one entry, and a deck may have one point.
compose csweep values @SWEEP@
compose stop values @STOPS@
let k = 0
while k < length(csweep) - 1
  echo "point = $&k"
  alter CSWEEP = csweep[k]
  let tstop = stop[k]
  tran @TSTEP@ $&tstop
  meas tran t_src when v(src)=@VTH_SRC@ @SRC_EDGE@=1
  meas tran t_pin when v(@PIN@)=@VTH_PIN@ @EDGE@=1
  let node_delay = t_pin - t_src
  print node_delay
  destroy all
  let k = k + 1
end
quit
.endc
.end
