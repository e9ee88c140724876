* test_rc: RC step response (deck.test, pool.test). tau = R*C.
r1 in out @R@
c1 out 0 @C@
vin in 0 pwl(0 0 1n 0 1.001n 1)
.tran @STEP@ @TSTOP@
.meas tran tau trig v(in) val=0.5 rise=1 targ v(out) val=0.632120558 rise=1
.control
run
quit
.endc
.end
