* path: @TOP@ (the mapped netlist as a subcircuit of the cells' netlists),
* input @FROM@ @EDGE@, @SLEW@ s between the slew thresholds (the SDC's input
* transition), in each of the side states listed below (@STATES@): one
* transient per state, its hold sources altered before it (each tran solves
* its own operating point). Outputs loaded: @LOAD_NOTE@.
@MODELS@
@CIRCUIT@
VPWR VPWR 0 @VDD@
VGND VGND 0 0
@STIMULUS@
@LOADS@
XTOP @PORTS@ @TOP@
* KLU and saving only the measured nodes: the same values, a quarter faster
* on these netlists of many cells (reports/speed.md).
.options klu
.save @SAVES@
.control
@POINTS@
quit
.endc
.end
