# cs_drcfault_1 layout -- cs_inv_1's own script with one planted DRC fault
# (tests/runs.test): a met1 block 0.135 um above the VGND rail, under
# met1.2's 0.14 um spacing (the block of cells/signoff.test's signoff-2.2).
# The sign-off cache key sees this folder only, not cs_inv_1's script: run
# it in a fresh build folder.
set src [file join [file dirname [file normalize [info script]]] .. .. .. .. cells cs_inv_1 layout.tcl]
set f [open $src]
set text [read $f]
close $f
set planted [string map [list "begin cs_inv_1" "begin cs_drcfault_1" \
    "    finish\n" "    rect metal1 0.7 0.375 1.1 0.605\n    finish\n"] $text]
if {$planted eq $text} { error "cs_drcfault_1: the planted fault changed nothing in $src" }
info script $src
eval $planted
