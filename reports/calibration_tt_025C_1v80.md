# Calibration against the kit's shipped tables, tt_025C_1v80

Run tt-20261219T212347-18840 (`tclsh bin/chargesheet calibrate -corner tt`): the kit's cells sky130_fd_sc_hd__ebufn_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__o21ai_2 through the project's pipeline, the pins driven with the kit's own driver waveform `ramp` (its Liberty's driver_waveform_rise/fall), every point of each kit table (7 x 7) compared with the written table at the same slew and load (the written tables are taken on a superset of the kit's points: each interval split as the project's own).

The error of a point is (project - kit) / max(|kit|, 2 ps): a kit entry near zero or negative (the disable delays) is judged against the brief's absolute floor instead of its own size. Bounds: median within ±10 % (extracted), ±25 % (plain), per table kind and pooled; enable and disable kept apart. A three-state output's load index holds its own capacitance, in the kit's tables and the project's (`three_state_cap_add_to_load_index`): the project simulates the kit's external loads (its index less the kit's Z capacitance) and compares the two tables point by point at the same external load.

| cell | netlist | table kind | points | median | bound | worst point | where | verdict |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__mux2i_1 | extracted | cell_fall | 196 | +11.5 % | ±10 % | +32.7 % | S->Y combinational cell_fall, slew 1.5 ns, load 0.0005 pF (kit 0.3562 ns, project 0.4728 ns) | **miss** |
| sky130_fd_sc_hd__mux2i_1 | extracted | cell_rise | 196 | +14.0 % | ±10 % | +33.6 % | S->Y combinational cell_rise, slew 0.01 ns, load 0.0005 pF (kit 0.0885 ns, project 0.1182 ns) | **miss** |
| sky130_fd_sc_hd__mux2i_1 | extracted | fall_transition | 196 | +17.5 % | ±10 % | +55.4 % | A0->Y combinational fall_transition, slew 0.05313 ns, load 0.0005 pF (kit 0.02646 ns, project 0.04111 ns) | **miss** |
| sky130_fd_sc_hd__mux2i_1 | extracted | rise_transition | 196 | +22.0 % | ±10 % | +68.6 % | A1->Y combinational rise_transition, slew 0.1225 ns, load 0.0005 pF (kit 0.0712 ns, project 0.12 ns) | **miss** |
| sky130_fd_sc_hd__mux2i_1 | extracted | pooled | 784 | +15.6 % | ±10 % | +68.6 % | A1->Y combinational rise_transition, slew 0.1225 ns, load 0.0005 pF (kit 0.0712 ns, project 0.12 ns) | **miss** |
| sky130_fd_sc_hd__mux2i_1 | plain | cell_fall | 196 | -12.5 % | ±25 % | -58.3 % | A1->Y combinational cell_fall, slew 1.5 ns, load 0.0005 pF (kit 0.115 ns, project 0.048 ns) | pass |
| sky130_fd_sc_hd__mux2i_1 | plain | cell_rise | 196 | -6.5 % | ±25 % | -54.8 % | S->Y combinational cell_rise, slew 1.5 ns, load 0.0005 pF (kit 0.2458 ns, project 0.111 ns) | pass |
| sky130_fd_sc_hd__mux2i_1 | plain | fall_transition | 196 | -9.6 % | ±25 % | -34.5 % | S->Y combinational fall_transition, slew 0.02305 ns, load 0.0005 pF (kit 0.02742 ns, project 0.01797 ns) | pass |
| sky130_fd_sc_hd__mux2i_1 | plain | rise_transition | 196 | +1.0 % | ±25 % | -25.8 % | S->Y combinational rise_transition, slew 0.01 ns, load 0.0005 pF (kit 0.06912 ns, project 0.05126 ns) | pass |
| sky130_fd_sc_hd__mux2i_1 | plain | pooled | 784 | -7.9 % | ±25 % | -58.3 % | A1->Y combinational cell_fall, slew 1.5 ns, load 0.0005 pF (kit 0.115 ns, project 0.048 ns) | pass |
| sky130_fd_sc_hd__o21ai_2 | extracted | cell_fall | 147 | +16.1 % | ±10 % | +1530.9 % | A2->Y combinational cell_fall, slew 1.5 ns, load 0.0005 pF (kit -0.003034 ns, project 0.04341 ns) | **miss** |
| sky130_fd_sc_hd__o21ai_2 | extracted | cell_rise | 147 | +10.8 % | ±10 % | +22.7 % | B1->Y combinational cell_rise, slew 0.01 ns, load 0.0005 pF (kit 0.02383 ns, project 0.02924 ns) | **miss** |
| sky130_fd_sc_hd__o21ai_2 | extracted | fall_transition | 147 | +19.0 % | ±10 % | +50.4 % | A2->Y combinational fall_transition, slew 0.01 ns, load 0.0005 pF (kit 0.01308 ns, project 0.01966 ns) | **miss** |
| sky130_fd_sc_hd__o21ai_2 | extracted | rise_transition | 147 | +15.5 % | ±10 % | +45.5 % | B1->Y combinational rise_transition, slew 0.01 ns, load 0.0005 pF (kit 0.02326 ns, project 0.03384 ns) | **miss** |
| sky130_fd_sc_hd__o21ai_2 | extracted | pooled | 588 | +14.6 % | ±10 % | +1530.9 % | A2->Y combinational cell_fall, slew 1.5 ns, load 0.0005 pF (kit -0.003034 ns, project 0.04341 ns) | **miss** |
| sky130_fd_sc_hd__o21ai_2 | plain | cell_fall | 147 | -7.7 % | ±25 % | -629.9 % | A2->Y combinational cell_fall, slew 1.5 ns, load 0.0005 pF (kit -0.003034 ns, project -0.02214 ns) | pass |
| sky130_fd_sc_hd__o21ai_2 | plain | cell_rise | 147 | -6.8 % | ±25 % | -26.9 % | A1->Y combinational cell_rise, slew 0.01 ns, load 0.0005 pF (kit 0.08723 ns, project 0.06379 ns) | pass |
| sky130_fd_sc_hd__o21ai_2 | plain | fall_transition | 147 | -6.3 % | ±25 % | -33.5 % | A2->Y combinational fall_transition, slew 0.01 ns, load 0.0005 pF (kit 0.01308 ns, project 0.008699 ns) | pass |
| sky130_fd_sc_hd__o21ai_2 | plain | rise_transition | 147 | -6.6 % | ±25 % | -28.4 % | A2->Y combinational rise_transition, slew 0.05313 ns, load 0.0005 pF (kit 0.06057 ns, project 0.04337 ns) | pass |
| sky130_fd_sc_hd__o21ai_2 | plain | pooled | 588 | -6.9 % | ±25 % | -629.9 % | A2->Y combinational cell_fall, slew 1.5 ns, load 0.0005 pF (kit -0.003034 ns, project -0.02214 ns) | pass |
| sky130_fd_sc_hd__ebufn_4 | extracted | cell_fall | 49 | +12.0 % | ±10 % | +15.4 % | A->Z combinational cell_fall, slew 0.01 ns, load 0.005704 pF (kit 0.1149 ns, project 0.1326 ns) | **miss** |
| sky130_fd_sc_hd__ebufn_4 | extracted | cell_rise | 49 | -0.3 % | ±10 % | -4.9 % | A->Z combinational cell_rise, slew 1.5 ns, load 0.005704 pF (kit 0.293 ns, project 0.2787 ns) | pass |
| sky130_fd_sc_hd__ebufn_4 | extracted | fall_transition | 49 | +13.0 % | ±10 % | +21.1 % | A->Z combinational fall_transition, slew 0.01 ns, load 0.005704 pF (kit 0.02592 ns, project 0.03138 ns) | **miss** |
| sky130_fd_sc_hd__ebufn_4 | extracted | rise_transition | 49 | +5.2 % | ±10 % | +8.2 % | A->Z combinational rise_transition, slew 0.01 ns, load 0.005704 pF (kit 0.03929 ns, project 0.04252 ns) | pass |
| sky130_fd_sc_hd__ebufn_4 | extracted | three_state_enable | 196 | +11.1 % | ±10 % | +25.5 % | TE_B->Z three_state_enable fall_transition, slew 0.02305 ns, load 0.005704 pF (kit 0.01856 ns, project 0.02329 ns) | **miss** |
| sky130_fd_sc_hd__ebufn_4 | extracted | three_state_disable | 98 | +7.7 % | ±10 % | +98.5 % | TE_B->Z three_state_disable cell_fall, slew 0.6507 ns, load 0.005704 pF (kit -0.01683 ns, project -0.00025 ns) | pass |
| sky130_fd_sc_hd__ebufn_4 | extracted | pooled | 490 | +7.8 % | ±10 % | +98.5 % | TE_B->Z three_state_disable cell_fall, slew 0.6507 ns, load 0.005704 pF (kit -0.01683 ns, project -0.00025 ns) | pass |
| sky130_fd_sc_hd__ebufn_4 | plain | cell_fall | 49 | -10.9 % | ±25 % | -17.5 % | A->Z combinational cell_fall, slew 0.01 ns, load 0.005704 pF (kit 0.1149 ns, project 0.09485 ns) | pass |
| sky130_fd_sc_hd__ebufn_4 | plain | cell_rise | 49 | -23.0 % | ±25 % | -33.2 % | A->Z combinational cell_rise, slew 0.01 ns, load 0.005704 pF (kit 0.09312 ns, project 0.0622 ns) | pass |
| sky130_fd_sc_hd__ebufn_4 | plain | fall_transition | 49 | -20.9 % | ±25 % | -29.1 % | A->Z combinational fall_transition, slew 0.05313 ns, load 0.005704 pF (kit 0.02603 ns, project 0.01846 ns) | pass |
| sky130_fd_sc_hd__ebufn_4 | plain | rise_transition | 49 | -26.7 % | ±25 % | -44.5 % | A->Z combinational rise_transition, slew 0.05313 ns, load 0.005704 pF (kit 0.03941 ns, project 0.02186 ns) | **miss** |
| sky130_fd_sc_hd__ebufn_4 | plain | three_state_enable | 196 | -21.1 % | ±25 % | -45.6 % | TE_B->Z three_state_enable rise_transition, slew 0.02305 ns, load 0.005704 pF (kit 0.04033 ns, project 0.02196 ns) | pass |
| sky130_fd_sc_hd__ebufn_4 | plain | three_state_disable | 98 | -32.6 % | ±25 % | -541.7 % | TE_B->Z three_state_disable cell_fall, slew 0.6507 ns, load 0.01569 pF (kit -0.004933 ns, project -0.03166 ns) | **miss** |
| sky130_fd_sc_hd__ebufn_4 | plain | pooled | 490 | -22.9 % | ±25 % | -541.7 % | TE_B->Z three_state_disable cell_fall, slew 0.6507 ns, load 0.01569 pF (kit -0.004933 ns, project -0.03166 ns) | pass |

## Per arc

Median (worst point) of each table of each compared group:

| cell | netlist | arc | group | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__mux2i_1 | extracted | A0->Y combinational negative_unate | default | +19.0 % (+24.7 %) | +10.4 % (+16.9 %) | +26.5 % (+50.2 %) | +27.7 % (+55.4 %) |
| sky130_fd_sc_hd__mux2i_1 | extracted | A1->Y combinational negative_unate | default | +9.6 % (+17.3 %) | +10.5 % (+13.9 %) | +32.4 % (+68.6 %) | +20.7 % (+46.7 %) |
| sky130_fd_sc_hd__mux2i_1 | extracted | S->Y combinational negative_unate | default | +21.6 % (+33.6 %) | +10.7 % (+17.9 %) | +21.8 % (+39.7 %) | +13.7 % (+37.4 %) |
| sky130_fd_sc_hd__mux2i_1 | extracted | S->Y combinational positive_unate | default | +7.3 % (-14.9 %) | +16.2 % (+32.7 %) | +15.1 % (+23.8 %) | +16.6 % (+26.6 %) |
| sky130_fd_sc_hd__mux2i_1 | plain | A0->Y combinational negative_unate | default | -1.3 % (-18.1 %) | -10.5 % (-52.5 %) | +4.9 % (+15.3 %) | -5.8 % (-25.0 %) |
| sky130_fd_sc_hd__mux2i_1 | plain | A1->Y combinational negative_unate | default | -6.9 % (-23.3 %) | -14.6 % (-58.3 %) | +2.3 % (+12.7 %) | -8.4 % (-34.2 %) |
| sky130_fd_sc_hd__mux2i_1 | plain | S->Y combinational negative_unate | default | -2.2 % (-22.0 %) | -16.9 % (-51.6 %) | -4.6 % (-22.1 %) | -10.9 % (-34.5 %) |
| sky130_fd_sc_hd__mux2i_1 | plain | S->Y combinational positive_unate | default | -21.0 % (-54.8 %) | -8.8 % (-25.0 %) | -7.7 % (-25.8 %) | -14.5 % (-28.5 %) |
| sky130_fd_sc_hd__o21ai_2 | extracted | A1->Y combinational negative_unate | default | +10.5 % (+14.8 %) | +15.6 % (+40.7 %) | +15.3 % (+33.2 %) | +19.0 % (+39.6 %) |
| sky130_fd_sc_hd__o21ai_2 | extracted | A2->Y combinational negative_unate | default | +10.4 % (+14.7 %) | +17.0 % (+1530.9 %) | +14.5 % (+33.2 %) | +17.9 % (+50.4 %) |
| sky130_fd_sc_hd__o21ai_2 | extracted | B1->Y combinational negative_unate | default | +13.5 % (+22.7 %) | +16.1 % (+61.3 %) | +16.5 % (+45.5 %) | +19.9 % (+34.3 %) |
| sky130_fd_sc_hd__o21ai_2 | plain | A1->Y combinational negative_unate | default | -8.8 % (-26.9 %) | -9.6 % (-38.5 %) | -9.0 % (-28.3 %) | -5.7 % (-31.0 %) |
| sky130_fd_sc_hd__o21ai_2 | plain | A2->Y combinational negative_unate | default | -7.9 % (-24.1 %) | -8.9 % (-629.9 %) | -9.0 % (-28.4 %) | -6.4 % (-33.5 %) |
| sky130_fd_sc_hd__o21ai_2 | plain | B1->Y combinational negative_unate | default | -4.4 % (-25.1 %) | -5.2 % (-43.1 %) | -5.9 % (-18.7 %) | -6.0 % (-30.6 %) |
| sky130_fd_sc_hd__ebufn_4 | extracted | A->Z combinational positive_unate | default | -0.3 % (-4.9 %) | +12.0 % (+15.4 %) | +5.2 % (+8.2 %) | +13.0 % (+21.1 %) |
| sky130_fd_sc_hd__ebufn_4 | extracted | TE_B->Z three_state_enable negative_unate | default | +2.7 % (+6.6 %) | +14.0 % (+19.3 %) | +5.4 % (+17.4 %) | +13.5 % (+25.5 %) |
| sky130_fd_sc_hd__ebufn_4 | extracted | TE_B->Z three_state_disable positive_unate | default | +4.2 % (-15.1 %) | +24.5 % (+98.5 %) | - | - |
| sky130_fd_sc_hd__ebufn_4 | extracted | sky130_fd_sc_hd__ebufn_4__extracted TE_B->Z three_state_disable fall_transition: the kit's is a scalar 0.0, not compared | | | | | |
| sky130_fd_sc_hd__ebufn_4 | extracted | sky130_fd_sc_hd__ebufn_4__extracted TE_B->Z three_state_disable rise_transition: the kit's is a scalar 0.0, not compared | | | | | |
| sky130_fd_sc_hd__ebufn_4 | plain | A->Z combinational positive_unate | default | -23.0 % (-33.2 %) | -10.9 % (-17.5 %) | -26.7 % (-44.5 %) | -20.9 % (-29.1 %) |
| sky130_fd_sc_hd__ebufn_4 | plain | TE_B->Z three_state_enable negative_unate | default | -24.3 % (-44.9 %) | -15.4 % (-29.8 %) | -21.5 % (-45.6 %) | -22.8 % (-39.7 %) |
| sky130_fd_sc_hd__ebufn_4 | plain | TE_B->Z three_state_disable positive_unate | default | -30.6 % (-54.4 %) | -46.9 % (-541.7 %) | - | - |
| sky130_fd_sc_hd__ebufn_4 | plain | sky130_fd_sc_hd__ebufn_4__plain TE_B->Z three_state_disable fall_transition: the kit's is a scalar 0.0, not compared | | | | | |
| sky130_fd_sc_hd__ebufn_4 | plain | sky130_fd_sc_hd__ebufn_4__plain TE_B->Z three_state_disable rise_transition: the kit's is a scalar 0.0, not compared | | | | | |

## What explains the gaps (measured)

### Extraction: extracted against plain

Median of (extracted - plain) / plain over the kit's points, per table kind:

| cell | table kind | extracted vs plain |
|---|---|---|
| sky130_fd_sc_hd__mux2i_1 | cell_fall | +28.0 % |
| sky130_fd_sc_hd__mux2i_1 | cell_rise | +22.5 % |
| sky130_fd_sc_hd__mux2i_1 | fall_transition | +29.3 % |
| sky130_fd_sc_hd__mux2i_1 | rise_transition | +22.0 % |
| sky130_fd_sc_hd__o21ai_2 | cell_fall | +26.2 % |
| sky130_fd_sc_hd__o21ai_2 | cell_rise | +18.9 % |
| sky130_fd_sc_hd__o21ai_2 | fall_transition | +24.6 % |
| sky130_fd_sc_hd__o21ai_2 | rise_transition | +21.6 % |
| sky130_fd_sc_hd__ebufn_4 | cell_fall | +25.0 % |
| sky130_fd_sc_hd__ebufn_4 | cell_rise | +29.2 % |
| sky130_fd_sc_hd__ebufn_4 | fall_transition | +41.8 % |
| sky130_fd_sc_hd__ebufn_4 | rise_transition | +44.4 % |
| sky130_fd_sc_hd__ebufn_4 | three_state_enable | +36.1 % |
| sky130_fd_sc_hd__ebufn_4 | three_state_disable | +58.0 % |

### Pin capacitance beside the kit's

The project writes each pin's capacitance at its representative condition (the kit slew axis' point 1, the output loaded with 4 x the pin's held capacitance), from the charge the input draws over its swing (docs/measurement.md, "Pin capacitance"); the kit states no condition for its values.

| cell | netlist | pin | edge | project | kit | project vs kit |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__mux2i_1 | extracted | A0 | rise | 2.1853 fF | 2.3150 fF | -5.6 % |
| sky130_fd_sc_hd__mux2i_1 | extracted | A0 | fall | 1.9353 fF | 2.0990 fF | -7.8 % |
| sky130_fd_sc_hd__mux2i_1 | extracted | A1 | rise | 2.3994 fF | 2.3640 fF | +1.5 % |
| sky130_fd_sc_hd__mux2i_1 | extracted | A1 | fall | 2.1783 fF | 2.1550 fF | +1.1 % |
| sky130_fd_sc_hd__mux2i_1 | extracted | S | rise | 4.2730 fF | 4.8290 fF | -11.5 % |
| sky130_fd_sc_hd__mux2i_1 | extracted | S | fall | 3.8878 fF | 4.4760 fF | -13.1 % |
| sky130_fd_sc_hd__mux2i_1 | plain | A0 | rise | 1.7737 fF | 2.3150 fF | -23.4 % |
| sky130_fd_sc_hd__mux2i_1 | plain | A0 | fall | 1.5510 fF | 2.0990 fF | -26.1 % |
| sky130_fd_sc_hd__mux2i_1 | plain | A1 | rise | 1.7741 fF | 2.3640 fF | -25.0 % |
| sky130_fd_sc_hd__mux2i_1 | plain | A1 | fall | 1.5506 fF | 2.1550 fF | -28.0 % |
| sky130_fd_sc_hd__mux2i_1 | plain | S | rise | 3.5810 fF | 4.8290 fF | -25.8 % |
| sky130_fd_sc_hd__mux2i_1 | plain | S | fall | 3.1920 fF | 4.4760 fF | -28.7 % |
| sky130_fd_sc_hd__o21ai_2 | extracted | A1 | rise | 5.0495 fF | 5.0700 fF | -0.4 % |
| sky130_fd_sc_hd__o21ai_2 | extracted | A1 | fall | 4.6150 fF | 4.5940 fF | +0.5 % |
| sky130_fd_sc_hd__o21ai_2 | extracted | A2 | rise | 4.3436 fF | 4.7200 fF | -8.0 % |
| sky130_fd_sc_hd__o21ai_2 | extracted | A2 | fall | 3.9594 fF | 4.1240 fF | -4.0 % |
| sky130_fd_sc_hd__o21ai_2 | extracted | B1 | rise | 4.3170 fF | 4.5220 fF | -4.5 % |
| sky130_fd_sc_hd__o21ai_2 | extracted | B1 | fall | 3.8430 fF | 4.2370 fF | -9.3 % |
| sky130_fd_sc_hd__o21ai_2 | plain | A1 | rise | 3.6521 fF | 5.0700 fF | -28.0 % |
| sky130_fd_sc_hd__o21ai_2 | plain | A1 | fall | 3.1937 fF | 4.5940 fF | -30.5 % |
| sky130_fd_sc_hd__o21ai_2 | plain | A2 | rise | 3.5734 fF | 4.7200 fF | -24.3 % |
| sky130_fd_sc_hd__o21ai_2 | plain | A2 | fall | 3.1610 fF | 4.1240 fF | -23.3 % |
| sky130_fd_sc_hd__o21ai_2 | plain | B1 | rise | 3.7023 fF | 4.5220 fF | -18.1 % |
| sky130_fd_sc_hd__o21ai_2 | plain | B1 | fall | 3.1922 fF | 4.2370 fF | -24.7 % |
| sky130_fd_sc_hd__ebufn_4 | extracted | A | rise | 2.4924 fF | 2.6010 fF | -4.2 % |
| sky130_fd_sc_hd__ebufn_4 | extracted | A | fall | 2.2516 fF | 2.3730 fF | -5.1 % |
| sky130_fd_sc_hd__ebufn_4 | extracted | TE_B | rise | 6.7361 fF | 7.4760 fF | -9.9 % |
| sky130_fd_sc_hd__ebufn_4 | extracted | TE_B | fall | 4.8221 fF | 6.2590 fF | -23.0 % |
| sky130_fd_sc_hd__ebufn_4 | plain | A | rise | 1.8565 fF | 2.6010 fF | -28.6 % |
| sky130_fd_sc_hd__ebufn_4 | plain | A | fall | 1.6112 fF | 2.3730 fF | -32.1 % |
| sky130_fd_sc_hd__ebufn_4 | plain | TE_B | rise | 6.3913 fF | 7.4760 fF | -14.5 % |
| sky130_fd_sc_hd__ebufn_4 | plain | TE_B | fall | 4.0457 fF | 6.2590 fF | -35.4 % |

### The three-state disable

The project's disable delay is TE's 50 % to the clamp current falling for the last time to 10 % (docs/tristate.md); the kit states no definition. The medians of its tables (cell_fall 1->Z, cell_rise 0->Z) and the project's over the kit's points:

| cell | netlist | table | kit median | project median |
|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_4 | extracted | cell_fall | 37.6 ps | 43.7 ps |
| sky130_fd_sc_hd__ebufn_4 | extracted | cell_rise | 83.9 ps | 87.4 ps |
| sky130_fd_sc_hd__ebufn_4 | plain | cell_fall | 37.6 ps | 18.6 ps |
| sky130_fd_sc_hd__ebufn_4 | plain | cell_rise | 83.9 ps | 61.3 ps |

## Left out of the calibration library

- | tt | sky130_fd_sc_hd__mux2i_1__extracted | kit medians (5 gates) | sky130_fd_sc_hd__mux2i_1__extracted median rise_transition: project vs the kit's shipped tables: 22.04 %, reference 0.00 % (+22.04 %, bound ±10.00 %); median of 196 errors. worst point +68.6 % | the calibration cell under that netlist kind, from the calibration library (its Liberty is neither installed nor published: flow/calibrate.tcl) |
- | tt | sky130_fd_sc_hd__o21ai_2__extracted | kit medians (5 gates) | sky130_fd_sc_hd__o21ai_2__extracted median fall_transition: project vs the kit's shipped tables: 18.96 %, reference 0.00 % (+18.96 %, bound ±10.00 %); median of 147 errors. worst point +50.4 % | the calibration cell under that netlist kind, from the calibration library (its Liberty is neither installed nor published: flow/calibrate.tcl) |
- | tt | sky130_fd_sc_hd__ebufn_4__extracted | AC, NLDM midpoints, kit medians, second definition (9 gates) | sky130_fd_sc_hd__ebufn_4__extracted Z fall output capacitance: written vs AC while disabled (window 1, worst of 2 states): 7.3026 fF, reference 14.2715 fF (-48.83 %, bound ±0.7136 fF); AC at 1e+06 Hz, 18 bias points over window 1 | the calibration cell under that netlist kind, from the calibration library (its Liberty is neither installed nor published: flow/calibrate.tcl) |
- | tt | sky130_fd_sc_hd__ebufn_4__plain | AC, kit medians, second definition (7 gates) | sky130_fd_sc_hd__ebufn_4__plain Z fall output capacitance: written vs AC while disabled (window 1, worst of 2 states): 6.5054 fF, reference 9.2768 fF (-29.87 %, bound ±0.4638 fF); AC at 1e+06 Hz, 18 bias points over window 1 | the calibration cell under that netlist kind, from the calibration library (its Liberty is neither installed nor published: flow/calibrate.tcl) |

Histograms: `reports/calibration_extracted__tt_025C_1v80.svg`, `reports/calibration_plain__tt_025C_1v80.svg`.
