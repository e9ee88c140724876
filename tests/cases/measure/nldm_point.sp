* nldm_point: one point per deck, as decks/templates/nldm.sp ran before it was
* batched; measure/batch.test holds the batched deck to it.
* arc @FROM@ -> @TO@ of @CELL@, input @IN_EDGE@ (output @OUT_EDGE@),
* input transition @SLEW@ s between the slew thresholds, load @LOAD@ F.
* The same transient gives the receiver capacitances: the charge the input
* source delivers over window 1 (start of the swing to the input delay
* threshold) and window 2 (threshold to the slew threshold that ends the
* timed swing), each divided by its voltage step.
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
meas tran q1 integ i(VIN) from=@W1_FROM@ to=@W1_TO@
meas tran q2 integ i(VIN) from=@W2_FROM@ to=@W2_TO@
let delay = t_out - t_in
let transition = abs(t_hi - t_lo) / @SLEW_DERATE@
let c1 = -q1 / @W1_DV@
let c2 = -q2 / @W2_DV@
print delay transition c1 c2
quit
.endc
.end
