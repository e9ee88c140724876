* tmiller -- a linear test cell with a known answer: 2 fF from A to ground,
* 0.5 fF from A to Y, and Y an ideal inverter of A (behind 1 ohm so that it
* can be held). Switching: C = 2 + 2 * 0.5 = 3 fF; held: 2.5 fF; Miller 0.5 fF.
.subckt tmiller A Y VPWR VGND
C1 A VGND 2f
C2 A Y 0.5f
E1 yint VGND VALUE={V(VPWR) - V(A)}
R1 yint Y 1
.ends tmiller
