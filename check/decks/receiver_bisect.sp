* receiver_bisect: pin @PIN@ @EDGE@ of @CELL@, @DRIVE_NOTE@, loaded by a
* grounded cap CPIN (ports of @CELL@: @PORTS@). The driver's source ramps
* @DRIVE_EDGE@ on drvin. For each target delay listed below (one point
* each), @STEPS@ bisection steps on CPIN, geometric midpoints between the
* point's lo and hi: a cap whose driven-node delay is below the target
* becomes lo, else hi. Each point prints the final lo and hi.
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VDRV drvin 0 PWL(0 @DV0@ @DT0@ @DV0@ @DT1@ @DV1@)
@DRIVER@
CPIN @PIN@ 0 1e-15
.control
* The points: target delay (s), starting lo and hi (F).
* Each list ends with an unused copy of its last entry: ngspice cannot
* index a vector of one entry, and a deck may have one point.
compose target values @TARGETS@
compose lo0 values @LOS@
compose hi0 values @HIS@
let k = 0
while k < length(target) - 1
  echo "point = $&k"
  let lo = lo0[k]
  let hi = hi0[k]
  let n = 0
  while n < @STEPS@
    let mid = sqrt(lo * hi)
    alter CPIN = mid
* the run lasts @TBASE@ s plus @TAU@ s per farad on the pin (at least
* @CAP_FLOOR@ F); the step is at least @TSTEP_MIN@ s and tstop / @STEPS_PER_RUN@
    let cm = mid
    if cm < @CAP_FLOOR@
      let cm = @CAP_FLOOR@
    end
    let tstop = @TBASE@ + @TAU@ * cm
    let tstep = tstop / @STEPS_PER_RUN@
    if tstep < @TSTEP_MIN@
      let tstep = @TSTEP_MIN@
    end
    tran $&tstep $&tstop
    meas tran node_delay trig v(drvin) val=@VTH_DRV@ cross=1 targ v(@PIN@) val=@VTH@ cross=1
    if node_delay < target[k]
      set below = 1
    else
      set below = 0
    end
    destroy all
    if $below
      let lo = mid
    else
      let hi = mid
    end
    let n = n + 1
  end
  print lo hi
  let k = k + 1
end
quit
.endc
.end
