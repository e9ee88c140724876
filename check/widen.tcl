# Widened gate classes: class -> {factor F reason "measured reason"}.
# One figure per class of arcs, at most spec widen_max (2x) the brief's.

dict create \
    cap_stack_ac {factor 2 reason "The AC check of a held capacitance on an input of a series stack\
 (cs_nand3_1, cs_aoi22_1) linearises each bias point about a DC state in which the stack's internal node\
 sits where leakage puts it; during a held edge the node is cut off (its neighbour is off) or follows\
 through a partly-on device, and keeps its charge. Measured on the extracted cs_nand3_1: window 2 held\
 -5.2 to -6.4 % (A rising, B or C low) and +6.9 % (B falling, A=C=0) against AC at 1 MHz; on tnand2\
 (tests/cases/measure) 5.0 % at 1 MHz, and at 1 kHz, where the node follows, the falling windows miss by\
 6.5 % instead. Inputs with no internal node on their devices (the inverters) keep class cap (worst 1.x %)."}
