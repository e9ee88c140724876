* threads: print the options the worker's .spiceinit set, as name = value
V1 a 0 1
R1 a 0 1k
.control
op
echo threads = $num_threads
quit
.endc
.end
