* pool.test: runs cleanly but prints no measure.
r1 in out 1k
c1 out 0 1p
vin in 0 1
.tran 10p 1n
.control
run
quit
.endc
.end
