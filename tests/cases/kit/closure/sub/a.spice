* included from top.spice; includes a file one level up
.include "../b.spice"
