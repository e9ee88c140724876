* held_point: pin @FROM@ of @CELL@, @IN_EDGE@ input, output @TO@ held
* (@HOLD_NOTE@). One @INPUT@; the input source's charge over the two
* receiver windows that the written char_config states (@WINDOWS@).
* Independent of the characterisation's held template.
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
@SOURCE@
@HOLD_SOURCES@
XDUT @PORTS@ @CELL@
.control
tran @STEP@ @STOP@
meas tran charge_1 integ i(VIN) from=@Q1_A@ to=@Q1_B@
meas tran charge_2 integ i(VIN) from=@Q2_A@ to=@Q2_B@
quit
.endc
.end
