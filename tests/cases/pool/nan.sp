* pool.test: a measure printed as nan is an error, not a value.
r1 in 0 1k
vin in 0 1
.op
.control
run
echo "ratio = nan"
echo "fine = 1.0"
quit
.endc
.end
