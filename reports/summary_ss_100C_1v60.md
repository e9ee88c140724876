# chargesheet at ss (sky130_fd_sc_hd__ss_100C_1v60): summary

VDD 1.6 V, 100.0 C, RC nominal; cells cs_inv_1, cs_inv_8, cs_nand3_1, cs_aoi22_1. Written by `tclsh bin/chargesheet run -publish` from the project's own runs. **631 gates: 0 failed, 36 failing on a figure [UNMET.md](../UNMET.md) lists.**

Per cell, arc kind (Liberty timing_type; "cell": the whole cell) and check: the worst gate (largest error relative to its bound), its figure beside the reference, and the result (pass; listed: failing, every one listed in UNMET.md; FAIL). The full tables (every receiver table, replay and range condition, every path) are in the build folder: `build/flow/ss/report.md`, written by every run.

## cs_inv_1

1.84 x 2.72 um; arcs: 1 combinational.

max_capacitance, with the input at the kit's max transition: Y 124.3 fF (the kit's sky130_fd_sc_hd__inv_1: 115.4 fF, ratio 1.08).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | ss: Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | ss: Liberty cs_inv_1__ss_100C_1v60.lib equals its cell in chargesheet_sky130a__ss_100C_1v60.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | ss: OpenSTA read_liberty cs_inv_1__ss_100C_1v60.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 4 | ss: A->Y cell_rise | 1689.512 ps (ref 1721.107 ps) | -1.84 % | ±86.055 ps | 0.37 | pass |
| combinational | receiver tables | 4 | ss: A->Y receiver_capacitance2_fall | 3.0308 fF (ref 3.1016 fF) | -2.28 % | ±0.1551 fF | 0.46 | pass |
| combinational | AC | 4 | ss: A rise held C2 (Y=1 (ideal source)) | 2.2185 fF (ref 2.2181 fF) | +0.02 % | ±0.1109 fF | 0.00 | pass |
| combinational | replay | 10 | ss: A fall replay strong | 2.1586 fF (ref 2.1013 fF) | +2.73 % | ±0.1051 fF | 0.55 | pass |
| combinational | receiver replay | 4 | ss: A rise receiver replay | 63.165 ps (ref 67.970 ps) | -7.07 % | ±3.399 ps | 1.41 | listed 2 |
| combinational | range | 6 | ss: A fall_capacitance_range max | 2.4191 fF (ref 2.4150 fF) | +0.17 % | ±0.1207 fF | 0.03 | pass |
| combinational | max_capacitance | 1 | ss: A->Y max_capacitance | 1499.392 ps (ref 1500.000 ps) | -0.04 % | ±75.000 ps | 0.01 | pass |
| combinational | timing_sense | 1 | ss: A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_inv_1__ss_100C_1v60.svg](miller_cs_inv_1__ss_100C_1v60.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +6.0 % (+0.150 fF) at 5000 ps, 0.5 fF; lowest -9.7 % | +29.9 % (+0.947 fF) at 375 ps, 0.792 fF; lowest -4.1 % |
| A | fall | +7.0 % (+0.170 fF) at 5000 ps, 0.5 fF; lowest -5.2 % | +30.5 % (+0.963 fF) at 5000 ps, 19.8 fF; lowest -1.9 % |

## cs_inv_8

4.60 x 2.72 um; arcs: 1 combinational.

max_capacitance, with the input at the kit's max transition: Y 975.1 fF (the kit's sky130_fd_sc_hd__inv_8: 661.0 fF, ratio 1.48).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | ss: Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | ss: Liberty cs_inv_8__ss_100C_1v60.lib equals its cell in chargesheet_sky130a__ss_100C_1v60.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | ss: OpenSTA read_liberty cs_inv_8__ss_100C_1v60.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 4 | ss: A->Y rise_transition | 42.842 ps (ref 43.667 ps) | -1.89 % | ±2.183 ps | 0.38 | pass |
| combinational | receiver tables | 4 | ss: A->Y receiver_capacitance2_fall | 24.8798 fF (ref 25.4715 fF) | -2.32 % | ±1.2736 fF | 0.46 | pass |
| combinational | AC | 4 | ss: A rise held C1 (Y=1 (ideal source)) | 18.6355 fF (ref 18.6463 fF) | -0.06 % | ±0.9323 fF | 0.01 | pass |
| combinational | replay | 10 | ss: A rise replay weak | 16.3532 fF (ref 18.2392 fF) | -10.34 % | ±0.9120 fF | 2.07 | listed 5 |
| combinational | receiver replay | 4 | ss: A fall receiver replay | 298.103 ps (ref 352.830 ps) | -15.51 % | ±17.642 ps | 3.10 | listed 2 |
| combinational | range | 6 | ss: A fall_capacitance_range max | 18.9773 fF (ref 18.9569 fF) | +0.11 % | ±0.9478 fF | 0.02 | pass |
| combinational | max_capacitance | 1 | ss: A->Y max_capacitance | 1499.389 ps (ref 1500.000 ps) | -0.04 % | ±75.000 ps | 0.01 | pass |
| combinational | timing_sense | 1 | ss: A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_inv_8__ss_100C_1v60.svg](miller_cs_inv_8__ss_100C_1v60.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +7.2 % (+1.436 fF) at 5000 ps, 0.5 fF; lowest -15.6 % | +34.1 % (+9.125 fF) at 224 ps, 0.803 fF; lowest -14.1 % |
| A | fall | +9.1 % (+1.769 fF) at 5000 ps, 0.5 fF; lowest -8.3 % | +33.4 % (+8.677 fF) at 2979 ps, 91.4 fF; lowest -7.2 % |

## cs_nand3_1

2.30 x 2.72 um; arcs: 3 combinational.

max_capacitance, with the input at the kit's max transition: Y 76.9 fF (the kit's sky130_fd_sc_hd__nand3_1: 63.2 fF, ratio 1.22).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | ss: Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | ss: Liberty cs_nand3_1__ss_100C_1v60.lib equals its cell in chargesheet_sky130a__ss_100C_1v60.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | ss: OpenSTA read_liberty cs_nand3_1__ss_100C_1v60.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 12 | ss: A->Y cell_rise | 1683.060 ps (ref 1714.642 ps) | -1.84 % | ±85.732 ps | 0.37 | pass |
| combinational | receiver tables | 12 | ss: A->Y receiver_capacitance2_rise | 3.0963 fF (ref 3.1906 fF) | -2.96 % | ±0.1595 fF | 0.59 | pass |
| combinational | AC | 36 | ss: B fall held C2 (A=0 C=0) | 2.6023 fF (ref 2.4483 fF) | +6.29 % | ±0.2448 fF | 0.63 | pass |
| combinational | replay | 30 | ss: B fall replay strong | 2.3077 fF (ref 2.2275 fF) | +3.60 % | ±0.1114 fF | 0.72 | pass |
| combinational | receiver replay | 12 | ss: A fall receiver replay | 42.044 ps (ref 44.454 ps) | -5.42 % | ±2.223 ps | 1.08 | listed 2 |
| combinational | range | 18 | ss: A fall_capacitance_range | 1.4272 fF (ref 1.4205 fF) | +0.47 % | ±0.0710 fF | 0.09 | pass |
| combinational | max_capacitance | 3 | ss: B->Y max_capacitance | 1492.436 ps (ref 1500.000 ps) | -0.50 % | ±75.000 ps | 0.10 | pass |
| combinational | timing_sense | 3 | ss: A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_nand3_1__ss_100C_1v60.svg](miller_cs_nand3_1__ss_100C_1v60.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +7.3 % (+0.182 fF) at 5000 ps, 0.5 fF; lowest -0.3 % | +43.3 % (+1.400 fF) at 5000 ps, 12.3 fF; lowest -1.1 % |
| A | fall | +27.3 % (+0.680 fF) at 5000 ps, 0.5 fF; lowest +18.6 % | +30.7 % (+0.992 fF) at 5000 ps, 19.5 fF; lowest +1.8 % |
| B | rise | +5.0 % (+0.136 fF) at 5000 ps, 0.5 fF; lowest -1.6 % | +24.0 % (+0.809 fF) at 1057 ps, 0.5 fF; lowest -3.1 % |
| B | fall | +6.3 % (+0.136 fF) at 10 ps, 76.9 fF; lowest +0.3 % | +21.6 % (+0.713 fF) at 1057 ps, 0.79 fF; lowest -6.6 % |
| C | rise | +5.4 % (+0.147 fF) at 5000 ps, 0.5 fF; lowest -2.4 % | +20.9 % (+0.668 fF) at 1775 ps, 0.5 fF; lowest -2.3 % |
| C | fall | +4.5 % (+0.113 fF) at 5000 ps, 0.5 fF; lowest +0.2 % | +19.1 % (+0.611 fF) at 5000 ps, 19.5 fF; lowest -7.6 % |

## cs_aoi22_1

2.76 x 2.72 um; arcs: 4 combinational.

max_capacitance, with the input at the kit's max transition: Y 57.3 fF (the kit's sky130_fd_sc_hd__a22oi_1: 55.9 fF, ratio 1.03).

State-dependent arcs: one `when` group per sensitising side state beside the default group
(the worst state, for tools that ignore conditions). At the table's centre, the fastest state against the
default, and the largest shortfall of any state at any point (of 40 ps where the default is smaller: the
delay class's floor over its bound): what min analysis would lose without them.

| arc | table | states | fastest at centre | default | fastest | below default | largest over the table |
|---|---|---|---|---|---|---|---|
| A1->Y | cell_rise | 3 | A2&!B1&!B2 | 285.18 ps | 235.10 ps | 17.6 % | 27.8 % |
| A1->Y | cell_fall | 3 | A2&!B1&B2 | 214.78 ps | 200.61 ps | 6.6 % | 18.5 % |
| A2->Y | cell_rise | 3 | A1&!B1&!B2 | 298.23 ps | 248.29 ps | 16.7 % | 26.0 % |
| A2->Y | cell_fall | 3 | A1&!B1&B2 | 214.12 ps | 199.64 ps | 6.8 % | 16.9 % |
| B1->Y | cell_rise | 3 | !A1&!A2&B2 | 244.36 ps | 193.97 ps | 20.6 % | 39.1 % |
| B1->Y | cell_fall | 3 | !A1&!A2&B2 | 175.12 ps | 173.81 ps | 0.7 % | 5.1 % |
| B2->Y | cell_rise | 3 | !A1&!A2&B1 | 256.24 ps | 204.32 ps | 20.3 % | 36.5 % |
| B2->Y | cell_fall | 3 | !A1&!A2&B1 | 173.88 ps | 172.69 ps | 0.7 % | 4.4 % |

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | ss: Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | ss: Liberty cs_aoi22_1__ss_100C_1v60.lib equals its cell in chargesheet_sky130a__ss_100C_1v60.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | ss: OpenSTA read_liberty cs_aoi22_1__ss_100C_1v60.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 64 | ss: B1->Y when !A1&!A2&B2 cell_rise | 1722.315 ps (ref 1753.244 ps) | -1.76 % | ±87.662 ps | 0.35 | pass |
| combinational | receiver tables | 64 | ss: A1->Y when A2&!B1&!B2 receiver_capacitance2_rise | 2.8980 fF (ref 3.0157 fF) | -3.90 % | ±0.1508 fF | 0.78 | pass |
| combinational | AC | 80 | ss: A1 rise held C2 (A2=0 B1=0 B2=0) | 1.8283 fF (ref 1.9184 fF) | -4.70 % | ±0.1918 fF | 0.47 | pass |
| combinational | replay | 40 | ss: B1 fall replay strong | 2.1879 fF (ref 2.1119 fF) | +3.60 % | ±0.1056 fF | 0.72 | pass |
| combinational | receiver replay | 16 | ss: B2 rise receiver replay | 66.055 ps (ref 69.881 ps) | -5.48 % | ±3.494 ps | 1.10 | listed 1 |
| combinational | range | 24 | ss: B1 fall_capacitance_range | 1.4432 fF (ref 1.4376 fF) | +0.39 % | ±0.0719 fF | 0.08 | pass |
| combinational | max_capacitance | 4 | ss: B2->Y max_capacitance | 1516.078 ps (ref 1500.000 ps) | +1.07 % | ±75.000 ps | 0.21 | pass |
| combinational | timing_sense | 16 | ss: A1->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | when groups | 24 | ss: A1->Y when A2&!B1&!B2 | 1 (want 1) | 0 | = 1 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_aoi22_1__ss_100C_1v60.svg](miller_cs_aoi22_1__ss_100C_1v60.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A1 | rise | +2.7 % (+0.066 fF) at 5000 ps, 0.5 fF; lowest -1.2 % | +23.4 % (+0.730 fF) at 2979 ps, 8.6 fF; lowest -13.1 % |
| A1 | fall | +5.1 % (+0.104 fF) at 10 ps, 57.3 fF; lowest -0.3 % | +22.7 % (+0.728 fF) at 1775 ps, 0.5 fF; lowest -9.4 % |
| A2 | rise | +5.0 % (+0.132 fF) at 5000 ps, 0.5 fF; lowest -1.4 % | +16.8 % (+0.503 fF) at 1057 ps, 0.5 fF; lowest -0.5 % |
| A2 | fall | +2.6 % (+0.055 fF) at 10 ps, 57.3 fF; lowest -0.4 % | +16.9 % (+0.516 fF) at 5000 ps, 13.8 fF; lowest -9.1 % |
| B1 | rise | +10.8 % (+0.230 fF) at 10 ps, 57.3 fF; lowest +2.8 % | +39.8 % (+1.335 fF) at 1775 ps, 5.35 fF; lowest +4.2 % |
| B1 | fall | +14.0 % (+0.346 fF) at 5000 ps, 0.5 fF; lowest +3.0 % | +33.8 % (+1.160 fF) at 5000 ps, 8.6 fF; lowest -3.7 % |
| B2 | rise | +6.6 % (+0.177 fF) at 5000 ps, 0.5 fF; lowest -0.9 % | +22.3 % (+0.728 fF) at 630 ps, 0.5 fF; lowest -0.0 % |
| B2 | fall | +4.3 % (+0.091 fF) at 10 ps, 57.3 fF; lowest -0.4 % | +22.5 % (+0.731 fF) at 5000 ps, 8.6 fF; lowest -12.1 % |

## Library and design (shift)

- Whole paths, max analysis: 36 paths, mean signed error +0.61 %, worst -8.87 % (f fall -> y4 fall).
- Whole paths, min analysis: 36 paths, mean signed error -10.30 %, worst -19.68 % (a rise -> y4 rise).

| check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|
| deck setup | 1 | ss: deck setup | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| tools | 8 | ss: OpenSTA read_liberty chargesheet_sky130a__ss_100C_1v60.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| whole paths max | 36 | ss: path shift f fall -> y4 fall (max) | 441.464 ps (ref 484.456 ps) | -8.87 % | ±48.446 ps | 0.89 | pass |
| whole paths min | 36 | ss: path shift a rise -> y4 rise (min) | 217.985 ps (ref 271.384 ps) | -19.68 % | ±27.138 ps | 1.97 | listed 24 |

Speed: [speed.md](speed.md). Not yet met or not yet built: [UNMET.md](../UNMET.md).
