* nested_cap: the capacitor of nested_net.spice
c1 out 0 1p
