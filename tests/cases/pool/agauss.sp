* agauss: a resistor drawn from a normal distribution, seed @SEED@
@SEED_LINE@
.param rv = agauss(1000, 100, 1)
r1 a 0 {rv}
v1 a 0 1
.control
op
let r = 1 / abs(i(v1))
print r
quit
.endc
.end
