* pincap_point: one point per deck, as decks/templates/pincap.sp ran before it was
* batched; measure/batch.test holds the batched deck to it.
* pin @PIN@ of @CELL@, @EDGE@ edge, output held (@HOLD_NOTE@).
* Charge the input source delivers over window 1 (start of the swing to the
* input delay threshold) and window 2 (threshold to the slew threshold that
* ends the timed swing), each divided by its voltage step.
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VIN @PIN@ 0 PWL(0 @V0@ @T0@ @V0@ @T1@ @V1@)
@SIDE_SOURCES@
@OUTPUT_HOLD@
XDUT @PORTS@ @CELL@
.tran @TSTEP@ @TSTOP@
.control
run
meas tran q1 integ i(VIN) from=@W1_FROM@ to=@W1_TO@
meas tran q2 integ i(VIN) from=@W2_FROM@ to=@W2_TO@
let c1 = -q1 / @W1_DV@
let c2 = -q2 / @W2_DV@
print c1 c2
quit
.endc
.end
