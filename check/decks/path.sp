* path: @TOP@ (the mapped netlist as a subcircuit of the cells' netlists),
* input @FROM@ @EDGE@, @SLEW@ s between the slew thresholds (the SDC's input
* transition); other inputs held: @HOLD_NOTE@. Outputs loaded: @LOAD_NOTE@.
@MODELS@
@CIRCUIT@
VPWR VPWR 0 @VDD@
VGND VGND 0 0
@STIMULUS@
@LOADS@
XTOP @PORTS@ @TOP@
.tran @TSTEP@ @TSTOP@
.control
run
@MEASURES@
quit
.endc
.end
