* a .lib file with one section
.lib typ
.include "sub/c.spice"
.endl typ
