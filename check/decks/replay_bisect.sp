* replay_bisect: an inverting driver (@DRIVER@: wn @WN@ wp @WP@ um) through
* @R@ ohm drives pin @PIN@ of @CELL@ (ports @PORTS@) @EDGE@, with a grounded
* cap CPIN in place of the cell. Point 0: CPIN at the written value @CW@ F
* (driven-node delay and slew). Then, for each target delay listed below
* (points 1, 2, ...), @STEPS@ bisection steps on CPIN, geometric midpoints
* from lo @LO@ F to hi @HI@ F: a cap whose delay is below the target becomes
* lo, else hi; each prints its final lo and hi.
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VDRV drv_in 0 PWL(0 @DV0@ @DT0@ @DV0@ @DT1@ @DV1@)
XDN drv drv_in VGND VGND sky130_fd_pr__nfet_01v8 w=@WN@ l=@L@
XDP drv drv_in VPWR VPWR sky130_fd_pr__pfet_01v8 w=@WP@ l=@L@
RDRV drv @PIN@ @R@
CPIN @PIN@ 0 @CW@
.control
echo "point = 0"
let cap = @CW@
* every run lasts @TBASE@ s plus @TAU@ s per farad on the pin, rounded up to
* 10 ps (half a step past the grid can end a run with "timestep too
* small"); its step is
* at least @TSTEP_MIN@ s and tstop / @STEPS_PER_RUN@
let tstop = ceil((@TBASE@ + @TAU@ * cap) / 1e-11) * 1e-11
let tstep = tstop / @STEPS_PER_RUN@
if tstep < @TSTEP_MIN@
  let tstep = @TSTEP_MIN@
end
tran $&tstep $&tstop
meas tran node_delay trig v(drv_in) val=@VTH_DRV@ @DRIVE_EDGE@=1 targ v(@PIN@) val=@VTH@ @EDGE@=1
meas tran node_slew trig v(@PIN@) val=@VS1@ @EDGE@=1 targ v(@PIN@) val=@VS2@ @EDGE@=1
@WAVES@
destroy all
* Each list ends with an unused copy of its last entry: ngspice cannot
* index a vector of one entry, and a deck may have one point.
compose target values @TARGETS@
let k = 0
while k < length(target) - 1
  let pt = k + 1
  echo "point = $&pt"
  let lo = @LO@
  let hi = @HI@
  let n = 0
  while n < @STEPS@
    let cap = sqrt(lo * hi)
    alter CPIN = cap
    let tstop = ceil((@TBASE@ + @TAU@ * cap) / 1e-11) * 1e-11
    let tstep = tstop / @STEPS_PER_RUN@
    if tstep < @TSTEP_MIN@
      let tstep = @TSTEP_MIN@
    end
    tran $&tstep $&tstop
    meas tran node_delay trig v(drv_in) val=@VTH_DRV@ @DRIVE_EDGE@=1 targ v(@PIN@) val=@VTH@ @EDGE@=1
    if node_delay < target[k]
      set below = 1
    else
      set below = 0
    end
    destroy all
    if $below
      let lo = cap
    else
      let hi = cap
    end
    let n = n + 1
  end
  print lo hi
  let k = k + 1
end
quit
.endc
.end
