* pincap: charge drawn by pin @PIN@ of @CELL@ over its input swing, @EDGE@ edge,
* output @OUTPUT_MODE@. The window runs from the start of the ramp to the
* input delay threshold: the charge a driver must deliver to time the pin.
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VIN @PIN@ 0 PWL(0 @V0@ @T0@ @V0@ @T1@ @V1@)
@SIDE_SOURCES@
@OUTPUT_LOADS@
XDUT @PORTS@ @CELL@
.tran @TSTEP@ @TSTOP@
.control
run
meas tran t_th when v(@PIN@)=@VTH@ cross=1
meas tran q_th integ i(VIN) from=@T0@ to=t_th
meas tran q_swing integ i(VIN) from=@T0@ to=@T1@
let c_th = -q_th / @DV_TH@
let c_swing = -q_swing / @DV_SWING@
print c_th c_swing
quit
.endc
.end
