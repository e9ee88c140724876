# cs_drcfault_1 -- cs_inv_1's description under another name, for a layout
# with one planted DRC fault (layout.tcl; tests/runs.test).
set inv [source [file join [file dirname [file normalize [info script]]] .. .. .. .. cells cs_inv_1 cell.tcl]]
dict replace $inv name cs_drcfault_1
