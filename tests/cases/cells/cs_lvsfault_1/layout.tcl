# cs_lvsfault_1 layout -- cs_inv_1's own script, drawing cs_inv_1's nfet
# (0.65 um) where this cell's description says 0.75: the planted LVS fault
# (tests/runs.test).
# The sign-off cache key sees this folder only, not cs_inv_1's script: run
# it in a fresh build folder.
set src [file join [file dirname [file normalize [info script]]] .. .. .. .. cells cs_inv_1 layout.tcl]
set f [open $src]
set text [read $f]
close $f
set planted [string map [list "begin cs_inv_1" "begin cs_lvsfault_1" \
    {[dict get $devs MN]} {[dict replace [dict get $devs MN] w 0.65]}] $text]
if {$planted eq $text} { error "cs_lvsfault_1: the planted fault changed nothing in $src" }
info script $src
eval $planted
