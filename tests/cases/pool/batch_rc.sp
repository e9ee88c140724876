* batch_rc: RC step responses, one transient per point in a .control loop
* over R (tau = R * 1 pF). @FAIL_NOTE@
r1 in out 1k
c1 out 0 1p
vin in 0 pwl(0 0 1n 0 1.001n 1)
.control
compose rval values @RS@
let k = 0
while k < length(rval) - 1
  echo "point = $&k"
  alter r1 = rval[k]
  tran 10p 20n
  meas tran tau trig v(in) val=0.5 rise=1 targ v(out) val=@LEVEL@ rise=1
  destroy all
  let k = k + 1
end
quit
.endc
.end
