* receiver: pin @PIN@ @EDGE@ of @CELL@, @DRIVE_NOTE@, @LOAD_NOTE@
* ports of @CELL@: @PORTS@. The driver's source ramps @DRIVE_EDGE@ on drvin.
* One transient per point, in a .control loop over the points listed below:
* the ramp's end, the stop time and step, and @SWEEP_NOTE@.
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VDRV drvin 0 PWL(0 @DV0@ @DT0@ @DV0@ 1 @DV1@)
@DRIVER@
@LOAD@
.control
* Each list ends with an unused copy of its last entry: ngspice cannot
* index a vector of one entry, and a deck may have one point.
@POINTS@
compose ramp values 0 @DV0@ @DT0@ @DV0@ 1 @DV1@
let k = 0
while k < length(stop) - 1
  echo "point = $&k"
  let ramp[4] = ramp_end[k]
  alter @VDRV[pwl] = ramp
@ALTERS@
  let tstop = stop[k]
  let tstep = step[k]
  tran $&tstep $&tstop
  meas tran node_delay trig v(drvin) val=@VTH_DRV@ @DRIVE_EDGE@=1 targ v(@PIN@) val=@VTH@ @EDGE@=1
  meas tran node_slew trig v(@PIN@) val=@VS1@ @EDGE@=1 targ v(@PIN@) val=@VS2@ @EDGE@=1
  destroy all
  let k = k + 1
end
quit
.endc
.end
