* replay: an inverting driver (@DRIVER@: wn @WN@ wp @WP@ um) through @R@ ohm
* drives pin @PIN@ of @CELL@ (ports @PORTS@), @EDGE@, loaded by @LOAD_NOTE@.
@MODELS@
.include "@NETLIST@"
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VDRV drv_in 0 PWL(0 @DV0@ @DT0@ @DV0@ @DT1@ @DV1@)
XDN drv drv_in VGND VGND sky130_fd_pr__nfet_01v8 w=@WN@ l=@L@
XDP drv drv_in VPWR VPWR sky130_fd_pr__pfet_01v8 w=@WP@ l=@L@
RDRV drv @PIN@ @R@
@LOAD@
.tran @TSTEP@ @TSTOP@
.control
run
meas tran node_delay trig v(drv_in) val=@VTH_DRV@ @DRIVE_EDGE@=1 targ v(@PIN@) val=@VTH@ @EDGE@=1
meas tran node_slew trig v(@PIN@) val=@VS1@ @EDGE@=1 targ v(@PIN@) val=@VS2@ @EDGE@=1
@WAVES@
quit
.endc
.end
