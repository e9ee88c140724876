* driver_shape: the independent simulation of input waveform @NAME@ as the
* written library declares it, @EDGE@ edge: an inverter (wn @WN@ wp @WP@ l
* @L@ um) whose input ramps @DRIVE_EDGE@ over @DRAMP@ s drives @R@ ohm into
* @C@ F. Independent of the characterisation's template: each level the
* written normalized_driver_waveform lists inside 0..1 is timed by TRIG/TARG
* from the inverter's own input crossing.
@MODELS@
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VDRIVE gin 0 PULSE(@DV0@ @DV1@ @TD@ @DRAMP@ @DRAMP@ 1 2)
XMN gout gin VGND VGND sky130_fd_pr__nfet_01v8 w=@WN@ l=@L@
XMP gout gin VPWR VPWR sky130_fd_pr__pfet_01v8 w=@WP@ l=@L@
RWIRE gout far @R@
CFAR far 0 @C@
.control
tran @STEP@ @STOP@
@MEASURES@
quit
.endc
.end
