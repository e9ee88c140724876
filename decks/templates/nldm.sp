* nldm: arc @FROM@ -> @TO@ of @CELL@, input @IN_EDGE@ (output @OUT_EDGE@),
* input transition @SLEW@ s between the slew thresholds, load @LOAD@ F.
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VIN @FROM@ 0 PWL(0 @V0@ @T0@ @V0@ @T1@ @V1@)
@SIDE_SOURCES@
CLOAD @TO@ 0 @LOAD@
@OTHER_LOADS@
XDUT @PORTS@ @CELL@
.tran @TSTEP@ @TSTOP@
.control
run
meas tran t_in when v(@FROM@)=@VTH_IN@ @IN_EDGE@=1
meas tran t_out when v(@TO@)=@VTH_OUT@ @OUT_EDGE@=1
meas tran t_lo when v(@TO@)=@VSLEW_LO@ @OUT_EDGE@=1
meas tran t_hi when v(@TO@)=@VSLEW_HI@ @OUT_EDGE@=1
let delay = t_out - t_in
let transition = abs(t_hi - t_lo) / @SLEW_DERATE@
print delay transition
quit
.endc
.end
