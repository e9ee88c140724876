* ac_cap: small-signal capacitance of pin @PIN@ of @CELL@ at DC bias points,
* output held (@HOLD_NOTE@). Independent of the transient pincap template.
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VIN @PIN@ 0 DC 0 AC 1
@HOLD_SOURCES@
XDUT @PORTS@ @CELL@
.control
foreach vb @BIASES@
  alter VIN dc = $vb
  ac lin 1 @FREQ@ @FREQ@
  let cac = -imag(i(VIN)) / (2 * 3.141592653589793 * @FREQ@)
  print cac
  destroy all
end
quit
.endc
.end
