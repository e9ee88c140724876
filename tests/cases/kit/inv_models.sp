* kit.test: a drive-1 inverter (nfet 0.65/0.15, pfet_hvt 1.0/0.15), 2 fF load,
* 20 ps input edges. The MODELS placeholder is replaced by kit::model_lines or
* by a .lib line, to compare the two ways of loading the same section.
@MODELS@
XMN y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
vdd vdd 0 1.8
va a 0 pwl(0 0 100p 0 120p 1.8 600p 1.8 620p 0)
cl y 0 2f
.tran 1p 1n
.meas tran tphl trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran tplh trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.control
run
quit
.endc
.end
