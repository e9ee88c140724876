* drive_cell: pin @PIN@ of @CELL@ takes a @EDGE@ edge from @DRIVER_NOTE@;
* the pin is loaded by the cell under each condition listed below in turn
* (its side inputs at a state, its output @OUT@ at a load): one transient per
* condition in a .control loop, the side sources' DC levels and CLOAD
* altered before it (each tran solves its own operating point). Node delay:
* the driver's source input at its input threshold to the pin at its input
* threshold. Each transient stops at @TSTOP@ s, past both crossings under
* the sweep's largest grounded cap (measure::cell_stop).
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VSRC src 0 PWL(0 @V0@ @T0@ @V0@ @T1@ @V1@)
@DRIVER@
@SIDE_SOURCES@
CLOAD @OUT@ 0 @LOAD0@
XDUT @PORTS@ @CELL@
.save v(src) v(@PIN@)
.control
* The conditions: each side input's level (V) and the load on @OUT@ (F),
* one entry per condition.
* Each list ends with an unused copy of its last entry: ngspice cannot
* index a vector of one entry, and a deck may have one condition.
@SIDE_LEVELS@
compose load values @LOADS@
let k = 0
while k < length(load) - 1
  echo "point = $&k"
@SIDE_ALTERS@
  alter CLOAD = load[k]
  tran @TSTEP@ @TSTOP@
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
