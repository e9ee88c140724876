# Widened gate classes: class -> {factor F reason "measured reason"}.
# One figure per class of arcs, at most spec widen_max (2x) the brief's.

dict create \
    cap_stack_ac {factor 2 reason "The AC check of a held capacitance on an input of a series stack\
 (cs_nand3_1, cs_aoi22_1) linearises each bias point about a DC state in which the stack's internal node\
 sits where leakage puts it; during a held edge the node is cut off (its neighbour is off) or follows\
 through a partly-on device, and keeps its charge. Measured on the extracted cs_nand3_1: window 2 held\
 -5.2 to -6.4 % (A rising, B or C low) and +6.9 % (B falling, A=C=0) against AC at 1 MHz; on tnand2\
 (tests/cases/measure) 5.0 % at 1 MHz, and at 1 kHz, where the node follows, the falling windows miss by\
 6.5 % instead. Inputs with no internal node on their devices (the inverters) keep class cap (worst 1.x %)."} \
    path_bus_handover {factor 1.5 reason "A whole path through a bus handover (one three-state driver\
 turning on while another turns off: check/path_netlist.tcl handovers) is timed by OpenSTA through the\
 new driver's enable arc, which was measured from an output held only by its charge; where the decode\
 turns the new driver on before the old one is off, the two fight, and no timing arc holds that. Measured\
 on flow/designs/tribus.v at tt (extracted cells): s1 falling -> y falling (driver c on, d off), the\
 enable stage took 150.3 ps in ngspice with the old driver on the bus and 129.8 ps with it removed and the\
 bus precharged (+15.8 %, 20.5 ps of a 290 ps path); OpenSTA's stage, 122.3 ps (min) to 138.7 ps (max),\
 is within 6 to 7 % of the second. Worst paths: min -11.90 % (s1 fall -> y fall) and -10.55 % (s0 fall ->\
 y fall); the paths through no handover (a, b, c, d) within 3 %."}
