* nested_net: a subcircuit whose capacitor is in another file
.subckt rc in out
r1 in out 1k
.include "nested_cap.spice"
.ends
