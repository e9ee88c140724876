* nested_top: an RC whose capacitor lives in a file the included netlist
* includes (nested_net.spice -> nested_cap.spice).
.include "@NET@"
xrc in out rc
vin in 0 pwl(0 0 1n 0 1.001n 1)
.tran 10p 10n
.control
run
meas tran tau trig v(in) val=0.5 rise=1 targ v(out) val=0.632120558 rise=1
quit
.endc
.end
