* tristate_point: @FROM@ -> @TO@ of @CELL@ (@KIND@ as written, timing_sense
* @SENSE@), side inputs @STATE@, @IN_EDGE@ input: the edge the written sense
* says @ACTION@ the output. A @INPUT@ input, one transient per (transition,
* load) point in a .control loop over the points listed below. @OUTPUT_NOTE@
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
@SOURCE@
@SIDE_SOURCES@
@OUTPUT@
XDUT @PORTS@ @CELL@
.control
* The points: @SOURCE_NOTE@, load (F), stop time (s)
* and maximum step (s). Each list ends with an unused copy of its last entry:
* ngspice cannot index a vector of one entry, and a deck may have one point.
@SOURCE_LISTS@
compose cl values @LOADS@
compose tstop values @STOPS@
compose tstep values @STEPS@
@SOURCE_VECTOR@
let n = 0
while n < length(cl) - 1
  echo "point = $&n"
@SOURCE_ALTER@
@LOAD_ALTER@
  let stop_at = tstop[n]
  let step_at = tstep[n]
  tran $&step_at $&stop_at
  meas tran t_in when v(@FROM@)=@VIN_TH@ cross=1
@MEASURES@
  destroy all
  let n = n + 1
end
quit
.endc
.end
