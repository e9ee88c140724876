* drive_point: one point per deck, as decks/templates/drive.sp ran before it was
* batched; measure/batch.test holds the batched deck to it.
* pin @PIN@ of @CELL@ takes a @EDGE@ edge from @DRIVER_NOTE@;
* the pin is loaded by @LOAD_NOTE@. Node delay: the driver's source input
* at its input threshold to the pin at its input threshold.
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VSRC src 0 PWL(0 @V0@ @T0@ @V0@ @T1@ @V1@)
@DRIVER@
@LOAD@
.tran @TSTEP@ @TSTOP@
.control
run
meas tran t_src when v(src)=@VTH_SRC@ cross=1
meas tran t_pin when v(@PIN@)=@VTH_PIN@ cross=1
let node_delay = t_pin - t_src
print node_delay
quit
.endc
.end
