* a .lib file for model_section: good section and one with a stray statement
.lib good
.param A=1 B = {2*A}
.param C='3'
.include "sub/c.spice"
.include b.spice
.endl good
.lib bad
.param A=1
.option scale=1u
.endl bad
.lib open
.param A=1
