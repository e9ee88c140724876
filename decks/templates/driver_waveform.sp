* driver_waveform: the shape of input waveform @NAME@, @EDGE@ edge:
* @DRIVER_NOTE@ through @R@ ohm into @C@ F; its input a linear ramp of
* library transition @DSLEW@ s (kit slew point @SLEW_INDEX@). One transient;
* the node's first crossing of every level of the swing (lvl_K: the K-th
* level of the recipe, as a fraction of the swing, listed below).
* Levels: @LEVEL_NOTE@
@MODELS@
VPWR VPWR 0 @VDD@
VGND VGND 0 0
VDRV drvin 0 PWL(0 @DV0@ @DT0@ @DV0@ @DT1@ @DV1@)
XDRVN drv drvin VGND VGND sky130_fd_pr__nfet_01v8 w=@WN@ l=@L@
XDRVP drv drvin VPWR VPWR sky130_fd_pr__pfet_01v8 w=@WP@ l=@L@
RSER drv node @R@
CNODE node 0 @C@
.save v(drvin) v(node)
.control
tran @TSTEP@ @TSTOP@
@MEASURES@
quit
.endc
.end
