# cs_lvsfault_1 -- cs_inv_1's description under another name with one
# planted LVS fault (tests/runs.test): the nfet described 0.75 um wide,
# where the layout draws cs_inv_1's 0.65 (Netgen: unique match, property
# errors; the W fault of cells/signoff.test's signoff-3.2).
set inv [source [file join [file dirname [file normalize [info script]]] .. .. .. .. cells cs_inv_1 cell.tcl]]
dict set inv devices MN w 0.75
dict replace $inv name cs_lvsfault_1
