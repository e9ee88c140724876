* three_state: arc @FROM@ -> @TO@ of @CELL@ (@KIND@), input @IN_EDGE@, side
* inputs @STATE@, output driven to @LEVEL@ while enabled. One transient per
* table point, in a .control loop over the points listed below: @WAVE_NOTE@
* into @FROM@. @OUTPUT_NOTE@
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VIN @FROM@ 0 PWL(@WAVE@)
@SIDE_SOURCES@
@OUTPUT_LOAD@
XDUT @PORTS@ @CELL@
.save v(@FROM@) v(@TO@) i(VIN) @SAVE_CURRENT@
.control
* The points: input transition (s), @WAVE_COLS@, load (F) and stop time
* (s), one entry per point. Each list ends with an unused copy of its last
* entry: ngspice cannot index a vector of one entry, and a deck may have one
* point.
compose slew values @SLEWS@
@WAVE_LISTS@
compose load values @LOADS@
compose stop values @STOPS@
@WAVE_VECTOR@
let k = 0
while k < length(load) - 1
  echo "point = $&k"
@WAVE_SETS@
@LOAD_ALTER@
  let tstop = stop[k]
  tran @TSTEP@ $&tstop
  meas tran t_in when v(@FROM@)=@VTH_IN@ @IN_EDGE@=1
@MEASURES@
  destroy all
  let k = k + 1
end
quit
.endc
.end
