* pool.test: one .meas cannot be met (no third rising edge): ngspice prints
* "failed!" and still exits 0.
r1 in out 1k
c1 out 0 1p
vin in 0 pwl(0 0 1n 0 1.001n 1)
.tran 10p 5n
.meas tran good trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.meas tran bad trig v(in) val=0.5 rise=3 targ v(out) val=0.5 rise=1
.control
run
quit
.endc
.end
