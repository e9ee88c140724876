* pool.test: an unknown subcircuit makes ngspice exit 1.
x1 in out nosuchcell
r1 in out 1k
vin in 0 1
.tran 10p 1n
.meas tran v_out find v(out) at=0.5n
.control
run
quit
.endc
.end
