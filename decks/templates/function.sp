* function: @CELL@ at DC, every input state in turn (an operating point
* each, in a .control list below), each driven output's voltage; the
* function of the description says what each must be (@FUNCTIONS@).
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
@INPUT_SOURCES@
XDUT @PORTS@ @CELL@
.control
@STATES@
quit
.endc
.end
