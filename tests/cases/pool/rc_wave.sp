* pool.test: RC step response that also writes its waveform (an output file)
* and measures in a .control loop (the same name printed twice).
r1 in out 1k
c1 out 0 1p
vin in 0 pwl(0 0 1n 0 1.001n 1)
.tran 10p 5n
.control
run
wrdata wave.dat v(out)
meas tran t50 when v(out)=0.5 rise=1
meas tran t50 when v(out)=0.25 rise=1
echo "last = $&t50"
quit
.endc
.end
