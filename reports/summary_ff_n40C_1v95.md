# chargesheet at ff (sky130_fd_sc_hd__ff_n40C_1v95): summary

VDD 1.95 V, -40.0 C, RC nominal; cells written: cs_inv_1, cs_nand3_1, cs_aoi22_1, cs_mux2g_1, cs_einvp_1; left out of the library: cs_inv_8, cs_mux2_1. Written by `tclsh bin/chargesheet run -publish` from the project's own runs. **737 gates on what was written: 0 failed. 6 model(s) left out of the library** (below, and [UNMET.md](../UNMET.md)). Made by run ff-20261219T212100-18839.

Left out of the library (each model whose accuracy gate missed; the gates below check what was written):

| item | unit | gates missed | worst gate | figure | error | bound |
|---|---|---|---|---|---|---|
| cs_inv_1 A receiver_capacitance | receiver | 2 | ff: cs_inv_1 A rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs) | 50.274 ps (ref 53.134 ps) | -5.38 % | ±2.657 ps |
| cs_inv_8 | cell | 10 | ff: cs_inv_8 A rise replay weak: written rise_capacitance vs delay-equivalent cap | 15.9509 fF (ref 19.4599 fF) | -18.03 % | ±0.9730 fF |
| cs_nand3_1 B receiver_capacitance | receiver | 1 | ff: cs_nand3_1 B fall held C2 (A=0 C=0): pincap at the slowest transition vs AC | 2.8007 fF (ref 2.5213 fF) | +11.08 % | ±0.2521 fF |
| cs_aoi22_1 B1 receiver_capacitance | receiver | 1 | ff: cs_aoi22_1 B1 rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | 58.168 ps (ref 63.346 ps) | -8.17 % | ±3.167 ps |
| cs_mux2_1 | cell | 19 | ff: cs_mux2_1 A1 rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 56 runs) | 81.319 ps (ref 103.109 ps) | -21.13 % | ±5.155 ps |
| cs_mux2g_1 S receiver_capacitance | receiver | 2 | ff: cs_mux2g_1 S rise held C2 (A0=1 A1=1): pincap at the slowest transition vs AC | 2.1464 fF (ref 1.9392 fF) | +10.68 % | ±0.1939 fF |

Per cell, arc kind (Liberty timing_type; "cell": the whole cell) and check: the worst gate (largest error relative to its bound), its figure beside the reference, and the result (pass or FAIL). The full tables (every receiver table, replay and range condition, every path) are in the build folder: `build/flow/ff/report.md`, written by every run. Per cell and pin, the Miller part (switching - held) as a share of the switching C1 and C2: the largest over the transition x load table, and the lowest.

## cs_inv_1

1.84 x 2.72 um; arcs: 1 combinational.

Left out of the library at this corner (above): cs_inv_1 A receiver_capacitance.

max_capacitance, with the input at the kit's max transition: Y 143.5 fF (the kit's sky130_fd_sc_hd__inv_1: 237.1 fF, ratio 0.61).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | max_capacitance | 1 | Y max_capacitance | 1500.032 ps (ref 1500.000 ps) | +0.00 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 4 | A->Y cell_fall | 29.053 ps (ref 30.287 ps) | -4.07 % | ±2.000 ps | 0.62 | pass |
| combinational | replay | 10 | A rise replay weak | 2.2749 fF (ref 2.3338 fF) | -2.52 % | ±0.1167 fF | 0.50 | pass |
| combinational | range | 6 | A rise_capacitance_range max | 3.1556 fF (ref 3.1447 fF) | +0.35 % | ±0.1572 fF | 0.07 | pass |
| combinational | timing_sense | 1 | A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (as above), map [miller_cs_inv_1__ff_n40C_1v95.svg](miller_cs_inv_1__ff_n40C_1v95.svg):

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +12.6 % (+0.350 fF) at 1500 ps, 0.5 fF; lowest -9.6 % | +32.1 % (+1.052 fF) at 81 ps, 0.801 fF; lowest +0.2 % |
| A | fall | +2.5 % (+0.061 fF) at 1500 ps, 0.5 fF; lowest -3.8 % | +29.2 % (+0.942 fF) at 1500 ps, 8.47 fF; lowest +0.1 % |

## cs_inv_8

4.60 x 2.72 um; arcs: 1 combinational.

**Left out of the library at this corner** (above): no model of it is written; its sign-off and measurement are shown.

max_capacitance, with the input at the kit's max transition: Y 1122.2 fF (the kit's sky130_fd_sc_hd__inv_8: 1351.3 fF, ratio 0.83).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part: map [miller_cs_inv_8__ff_n40C_1v95.svg](miller_cs_inv_8__ff_n40C_1v95.svg); the measurements of a cell left out whole are in the full report (`build/flow/ff/report.md`).

## cs_nand3_1

2.30 x 2.72 um; arcs: 3 combinational.

Left out of the library at this corner (above): cs_nand3_1 B receiver_capacitance.

max_capacitance, with the input at the kit's max transition: Y 141.1 fF (the kit's sky130_fd_sc_hd__nand3_1: 195.0 fF, ratio 0.72).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | max_capacitance | 1 | Y max_capacitance | 1500.035 ps (ref 1500.000 ps) | +0.00 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 12 | C->Y cell_fall | 44.378 ps (ref 44.974 ps) | -1.33 % | ±2.249 ps | 0.27 | pass |
| combinational | receiver tables | 8 | A->Y receiver_capacitance2_rise | 3.0707 fF (ref 3.1418 fF) | -2.26 % | ±0.1571 fF | 0.45 | pass |
| combinational | AC | 24 | A rise held C2 (B=1 C=0) | 1.7667 fF (ref 1.9121 fF) | -7.60 % | ±0.1912 fF | 0.76 | pass |
| combinational | replay | 30 | C rise replay weak | 2.4034 fF (ref 2.4984 fF) | -3.80 % | ±0.1249 fF | 0.76 | pass |
| combinational | receiver replay | 8 | A fall receiver replay | 40.544 ps (ref 42.476 ps) | -4.55 % | ±2.124 ps | 0.91 | pass |
| combinational | range | 18 | C rise_capacitance_range | 1.9672 fF (ref 1.9588 fF) | +0.43 % | ±0.0979 fF | 0.09 | pass |
| combinational | timing_sense | 3 | A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (as above), map [miller_cs_nand3_1__ff_n40C_1v95.svg](miller_cs_nand3_1__ff_n40C_1v95.svg):

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +11.6 % (+0.308 fF) at 1500 ps, 0.5 fF; lowest -0.1 % | +46.4 % (+1.529 fF) at 1500 ps, 21.5 fF; lowest -2.3 % |
| A | fall | +29.1 % (+0.732 fF) at 1500 ps, 0.5 fF; lowest +23.4 % | +28.9 % (+0.950 fF) at 429 ps, 0.5 fF; lowest +1.0 % |
| B | rise | +5.8 % (+0.164 fF) at 1500 ps, 0.5 fF; lowest -1.7 % | +24.1 % (+0.817 fF) at 282 ps, 0.5 fF; lowest -8.6 % |
| B | fall | +9.2 % (+0.207 fF) at 10 ps, 141 fF; lowest +4.1 % | +18.4 % (+0.620 fF) at 429 ps, 0.5 fF; lowest -8.8 % |
| C | rise | +6.3 % (+0.179 fF) at 1500 ps, 0.5 fF; lowest -2.4 % | +21.5 % (+0.703 fF) at 282 ps, 0.5 fF; lowest -0.0 % |
| C | fall | +6.0 % (+0.139 fF) at 15 ps, 141 fF; lowest +4.0 % | +16.8 % (+0.550 fF) at 1500 ps, 8.4 fF; lowest -9.6 % |

## cs_aoi22_1

2.76 x 2.72 um; arcs: 4 combinational.

Left out of the library at this corner (above): cs_aoi22_1 B1 receiver_capacitance.

max_capacitance, with the input at the kit's max transition: Y 72.9 fF (the kit's sky130_fd_sc_hd__a22oi_1: 119.9 fF, ratio 0.61).

State-dependent arcs: one `when` group per sensitising side state beside the default group
(the worst state, for tools that ignore conditions). At the table's centre, the fastest state against the
default, and the largest shortfall of any state at any point (of 40 ps where the default is smaller: the
delay class's floor over its bound): what min analysis would lose without them.

| arc | table | states | fastest at centre | default | fastest | below default | largest over the table |
|---|---|---|---|---|---|---|---|
| A1->Y | cell_rise | 3 | A2&!B1&!B2 | 189.68 ps | 156.55 ps | 17.5 % | 28.0 % |
| A1->Y | cell_fall | 3 | A2&!B1&B2 | 96.57 ps | 89.24 ps | 7.6 % | 36.1 % |
| A2->Y | cell_rise | 3 | A1&!B1&!B2 | 197.50 ps | 166.11 ps | 15.9 % | 25.2 % |
| A2->Y | cell_fall | 3 | A1&!B1&B2 | 93.42 ps | 86.56 ps | 7.3 % | 34.1 % |
| B1->Y | cell_rise | 3 | !A1&!A2&B2 | 170.76 ps | 132.10 ps | 22.6 % | 38.2 % |
| B1->Y | cell_fall | 3 | !A1&!A2&B2 | 76.69 ps | 75.64 ps | 1.4 % | 23.1 % |
| B2->Y | cell_rise | 3 | !A1&!A2&B1 | 176.34 ps | 138.95 ps | 21.2 % | 34.5 % |
| B2->Y | cell_fall | 3 | !A1&!A2&B1 | 75.75 ps | 74.91 ps | 1.1 % | 19.6 % |

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | max_capacitance | 1 | Y max_capacitance | 1499.987 ps (ref 1500.000 ps) | -0.00 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 64 | B1->Y when !A1&A2&B2 cell_fall | 48.759 ps (ref 50.059 ps) | -2.60 % | ±2.503 ps | 0.52 | pass |
| combinational | receiver tables | 48 | A1->Y when A2&!B1&!B2 receiver_capacitance2_rise | 3.0520 fF (ref 3.1356 fF) | -2.67 % | ±0.1568 fF | 0.53 | pass |
| combinational | AC | 60 | A1 rise held C2 (A2=0 B1=1 B2=0) | 1.7641 fF (ref 1.8713 fF) | -5.73 % | ±0.1871 fF | 0.57 | pass |
| combinational | replay | 40 | B2 rise replay weak | 2.3304 fF (ref 2.4373 fF) | -4.39 % | ±0.1219 fF | 0.88 | pass |
| combinational | receiver replay | 12 | B2 rise receiver replay | 58.868 ps (ref 61.393 ps) | -4.11 % | ±3.070 ps | 0.82 | pass |
| combinational | range | 24 | B2 rise_capacitance_range min | 1.4720 fF (ref 1.4811 fF) | -0.61 % | ±0.0741 fF | 0.12 | pass |
| combinational | counts: timing_sense, when groups | 40 | every one at its want | - | 0 | = want | 0.00 | pass |

Miller part (as above), map [miller_cs_aoi22_1__ff_n40C_1v95.svg](miller_cs_aoi22_1__ff_n40C_1v95.svg):

| pin | edge | C1 | C2 |
|---|---|---|---|
| A1 | rise | +5.0 % (+0.132 fF) at 1500 ps, 0.5 fF; lowest -2.0 % | +24.3 % (+0.770 fF) at 1500 ps, 26.9 fF; lowest -16.9 % |
| A1 | fall | +6.9 % (+0.144 fF) at 10 ps, 72.9 fF; lowest +2.7 % | +20.1 % (+0.665 fF) at 1500 ps, 2.23 fF; lowest -12.3 % |
| A2 | rise | +5.3 % (+0.145 fF) at 1500 ps, 0.5 fF; lowest -0.7 % | +17.4 % (+0.526 fF) at 282 ps, 1.35 fF; lowest -1.9 % |
| A2 | fall | +4.8 % (+0.110 fF) at 15 ps, 72.9 fF; lowest +2.6 % | +14.7 % (+0.468 fF) at 1500 ps, 2.23 fF; lowest -11.9 % |
| B1 | rise | +17.2 % (+0.495 fF) at 1500 ps, 0.5 fF; lowest +3.8 % | +36.7 % (+1.276 fF) at 186 ps, 1.35 fF; lowest -0.1 % |
| B1 | fall | +9.2 % (+0.229 fF) at 1500 ps, 0.5 fF; lowest +3.4 % | +33.3 % (+1.177 fF) at 1500 ps, 3.67 fF; lowest -3.9 % |
| B2 | rise | +8.6 % (+0.245 fF) at 1500 ps, 0.5 fF; lowest -0.7 % | +21.6 % (+0.711 fF) at 186 ps, 0.5 fF; lowest -4.6 % |
| B2 | fall | +6.2 % (+0.140 fF) at 15 ps, 72.9 fF; lowest +3.3 % | +21.0 % (+0.704 fF) at 1500 ps, 2.23 fF; lowest -14.0 % |

## cs_mux2_1

5.06 x 2.72 um; arcs: 4 combinational.

**Left out of the library at this corner** (above): no model of it is written; its sign-off and measurement are shown.

max_capacitance, with the input at the kit's max transition: X 181.4 fF (the kit's sky130_fd_sc_hd__mux2_1: 230.7 fF, ratio 0.79).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part: map [miller_cs_mux2_1__ff_n40C_1v95.svg](miller_cs_mux2_1__ff_n40C_1v95.svg); the measurements of a cell left out whole are in the full report (`build/flow/ff/report.md`).

## cs_mux2g_1

5.98 x 2.72 um; arcs: 4 combinational.

Left out of the library at this corner (above): cs_mux2g_1 S receiver_capacitance.

max_capacitance, with the input at the kit's max transition: X 181.5 fF (the kit's sky130_fd_sc_hd__mux2_1: 230.7 fF, ratio 0.79).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | max_capacitance | 1 | X max_capacitance | 1500.003 ps (ref 1500.000 ps) | +0.00 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 40 | A1->X when !A0&S rise_transition | 42.984 ps (ref 43.581 ps) | -1.37 % | ±2.179 ps | 0.27 | pass |
| combinational | receiver tables | 24 | A1->X when !A0&S receiver_capacitance2_rise | 2.1292 fF (ref 2.1497 fF) | -0.95 % | ±0.1075 fF | 0.19 | pass |
| combinational | AC | 16 | A1 rise held C2 (A0=1 S=0) | 1.9882 fF (ref 1.8543 fF) | +7.22 % | ±0.1854 fF | 0.72 | pass |
| combinational | replay | 30 | A1 rise replay weak | 1.6736 fF (ref 1.7180 fF) | -2.59 % | ±0.0859 fF | 0.52 | pass |
| combinational | receiver replay | 8 | A0 rise receiver replay | 46.090 ps (ref 47.692 ps) | -3.36 % | ±2.385 ps | 0.67 | pass |
| combinational | range | 18 | A1 rise_capacitance_range min | 1.4317 fF (ref 1.4361 fF) | -0.31 % | ±0.0718 fF | 0.06 | pass |
| combinational | counts: timing_sense, when groups | 23 | every one at its want | - | 0 | = want | 0.00 | pass |

Miller part (as above), map [miller_cs_mux2g_1__ff_n40C_1v95.svg](miller_cs_mux2g_1__ff_n40C_1v95.svg):

| pin | edge | C1 | C2 |
|---|---|---|---|
| A0 | rise | +1.0 % (+0.019 fF) at 23 ps, 182 fF; lowest -3.0 % | +4.6 % (+0.104 fF) at 1500 ps, 5.83 fF; lowest -12.3 % |
| A0 | fall | +0.6 % (+0.010 fF) at 10 ps, 182 fF; lowest -0.3 % | +0.4 % (+0.008 fF) at 10 ps, 182 fF; lowest -14.0 % |
| A1 | rise | +1.1 % (+0.018 fF) at 23 ps, 182 fF; lowest -3.1 % | +4.7 % (+0.099 fF) at 1500 ps, 5.83 fF; lowest -12.6 % |
| A1 | fall | +0.6 % (+0.010 fF) at 10 ps, 182 fF; lowest -0.3 % | +0.3 % (+0.007 fF) at 1500 ps, 3.57 fF; lowest -15.4 % |
| S | rise | +0.0 % (+0.000 fF) at 10 ps, 182 fF; lowest -0.0 % | +0.7 % (+0.017 fF) at 186 ps, 0.817 fF; lowest -0.3 % |
| S | fall | +0.0 % (+0.000 fF) at 81 ps, 0.817 fF; lowest -0.0 % | +0.7 % (+0.016 fF) at 429 ps, 182 fF; lowest -0.2 % |

## cs_einvp_1

2.76 x 2.72 um; arcs: 1 combinational, 1 three_state_disable, 1 three_state_enable.

max_capacitance, with the input at the kit's max transition: Z 88.5 fF (the kit's sky130_fd_sc_hd__einvp_1: 108.0 fF, ratio 0.82).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | AC | 3 | Z rise output capacitance | 1.4648 fF (ref 1.5104 fF) | -3.02 % | ±0.0755 fF | 0.60 | pass |
| cell | max_capacitance | 1 | Z max_capacitance | 1499.851 ps (ref 1500.000 ps) | -0.01 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 4 | A->Z cell_fall | 40.997 ps (ref 41.739 ps) | -1.78 % | ±2.087 ps | 0.36 | pass |
| combinational | receiver tables | 4 | A->Z receiver_capacitance2_rise | 2.7822 fF (ref 2.7455 fF) | +1.34 % | ±0.1373 fF | 0.27 | pass |
| combinational | AC | 4 | A rise held C1 (TE=0) | 2.5629 fF (ref 2.5516 fF) | +0.44 % | ±0.2552 fF | 0.04 | pass |
| combinational | replay | 10 | A rise replay weak | 2.3154 fF (ref 2.4232 fF) | -4.45 % | ±0.1212 fF | 0.89 | pass |
| combinational | receiver replay | 4 | A fall receiver replay | 39.900 ps (ref 41.405 ps) | -3.63 % | ±2.070 ps | 0.73 | pass |
| combinational | range | 6 | A rise_capacitance_range max | 3.1342 fF (ref 3.0801 fF) | +1.75 % | ±0.1540 fF | 0.35 | pass |
| combinational | timing_sense | 1 | A->Z timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| three_state_disable | second definition | 3 | TE->Z three_state_disable cell_fall | 34.863 ps (ref 44.175 ps) | -21.08 % | ±22.088 ps | 0.42 | pass |
| three_state_disable | NLDM midpoints | 2 | TE->Z three_state_disable cell_fall | 40.871 ps (ref 41.795 ps) | -2.21 % | ±2.090 ps | 0.44 | pass |
| three_state_disable | receiver tables | 2 | TE->Z three_state_disable receiver_capacitance2_fall | 3.9571 fF (ref 3.9739 fF) | -0.42 % | ±0.1987 fF | 0.08 | pass |
| three_state_disable | timing_sense | 1 | TE->Z three_state_disable timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| three_state_disable/three_state_enable | replay | 10 | TE rise replay weak | 3.1654 fF (ref 3.2715 fF) | -3.25 % | ±0.1636 fF | 0.65 | pass |
| three_state_enable | NLDM midpoints | 4 | TE->Z three_state_enable cell_fall | 62.255 ps (ref 64.889 ps) | -4.06 % | ±3.244 ps | 0.81 | pass |
| three_state_enable | receiver tables | 2 | TE->Z three_state_enable receiver_capacitance2_rise | 4.2054 fF (ref 4.1406 fF) | +1.56 % | ±0.2070 fF | 0.31 | pass |
| three_state_enable | timing_sense | 1 | TE->Z three_state_enable timing_sense positive_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (as above), map [miller_cs_einvp_1__ff_n40C_1v95.svg](miller_cs_einvp_1__ff_n40C_1v95.svg):

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +5.1 % (+0.138 fF) at 1500 ps, 0.5 fF; lowest +1.9 % | +15.7 % (+0.462 fF) at 186 ps, 0.5 fF; lowest -1.9 % |
| A | fall | +5.9 % (+0.126 fF) at 10 ps, 87 fF; lowest +3.1 % | +14.2 % (+0.436 fF) at 1500 ps, 3.26 fF; lowest -10.4 % |

## Library and design (sample_chain)

- Whole paths, max analysis: 20 paths, mean signed error +0.88 %, worst +3.37 % (s3_b1 rise -> y rise).
- Whole paths, min analysis: 20 paths, mean signed error -0.41 %, worst -2.68 % (s3_b2 fall -> y fall).

Arcs with both senses (a MUX2's select), OpenSTA against ngspice on the paths the form changes: written as **one group per sense** (each with its state's `when` group), and as **one non_unate group** (measured on the same simulation, not written).

- max: one group per sense worst +1.44 %; one non_unate group worst +13.11 %.

- Select stages (8): the tables (data pins on ideal sources) against the simulated stage (data pins held by the design's cells), -0.76 to -0.28 % (every path: the full report).

| check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|
| counts: deck setup, tools, contention, left out | 15 | every one at its want | - | 0 | = want | 0.00 | pass |
| input waveform | 2 | waveform inv1_r1k_c20f_fall fall | 75.781 ps (ref 75.781 ps) | +0.00 % | ±3.789 ps | 0.00 | pass |
| whole paths max | 20 | path sample_chain s3_b1 rise -> y rise (max) | 291.352 ps (ref 281.858 ps) | +3.37 % | ±28.186 ps | 0.34 | pass |
| whole paths min | 20 | path sample_chain s3_b2 fall -> y fall (min) | 246.682 ps (ref 253.472 ps) | -2.68 % | ±25.347 ps | 0.27 | pass |

Speed: [speed.md](speed.md). Not yet met or not yet built: [UNMET.md](../UNMET.md).
