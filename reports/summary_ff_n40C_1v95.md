# chargesheet at ff (sky130_fd_sc_hd__ff_n40C_1v95): summary

VDD 1.95 V, -40.0 C, RC nominal; cells cs_inv_1, cs_inv_8, cs_nand3_1, cs_aoi22_1. Written by `tclsh bin/chargesheet run -publish` from the project's own runs. **631 gates: 0 failed, 44 failing on a figure [UNMET.md](../UNMET.md) lists.**

Per cell, arc kind (Liberty timing_type; "cell": the whole cell) and check: the worst gate (largest error relative to its bound), its figure beside the reference, and the result (pass; listed: failing, every one listed in UNMET.md; FAIL). The full tables (every receiver table, replay and range condition, every path) are in the build folder: `build/flow/ff/report.md`, written by every run.

## cs_inv_1

1.84 x 2.72 um; arcs: 1 combinational.

max_capacitance, with the input at the kit's max transition: Y 170.0 fF (the kit's sky130_fd_sc_hd__inv_1: 237.1 fF, ratio 0.72).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | ff: Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | ff: Liberty cs_inv_1__ff_n40C_1v95.lib equals its cell in chargesheet_sky130a__ff_n40C_1v95.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | ff: OpenSTA read_liberty cs_inv_1__ff_n40C_1v95.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 4 | ff: A->Y cell_fall | 25.540 ps (ref 26.964 ps) | -5.28 % | ±2.000 ps | 0.71 | pass |
| combinational | receiver tables | 4 | ff: A->Y receiver_capacitance2_rise | 3.0755 fF (ref 3.1284 fF) | -1.69 % | ±0.1564 fF | 0.34 | pass |
| combinational | AC | 4 | ff: A rise held C2 (Y=1 (ideal source)) | 2.1876 fF (ref 2.1859 fF) | +0.07 % | ±0.1093 fF | 0.01 | pass |
| combinational | replay | 10 | ff: A fall replay strong | 2.2542 fF (ref 2.1988 fF) | +2.52 % | ±0.1099 fF | 0.50 | pass |
| combinational | receiver replay | 4 | ff: A rise receiver replay | 48.107 ps (ref 53.134 ps) | -9.46 % | ±2.657 ps | 1.89 | listed 2 |
| combinational | range | 6 | ff: A rise_capacitance_range max | 3.1557 fF (ref 3.1447 fF) | +0.35 % | ±0.1572 fF | 0.07 | pass |
| combinational | max_capacitance | 1 | ff: A->Y max_capacitance | 1499.150 ps (ref 1500.000 ps) | -0.06 % | ±75.000 ps | 0.01 | pass |
| combinational | timing_sense | 1 | ff: A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_inv_1__ff_n40C_1v95.svg](miller_cs_inv_1__ff_n40C_1v95.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +12.9 % (+0.359 fF) at 1500 ps, 0.5 fF; lowest -9.1 % | +30.9 % (+0.986 fF) at 81 ps, 0.5 fF; lowest +0.1 % |
| A | fall | +2.6 % (+0.062 fF) at 1500 ps, 0.5 fF; lowest -3.4 % | +29.0 % (+0.932 fF) at 1500 ps, 5.67 fF; lowest -0.0 % |

## cs_inv_8

4.60 x 2.72 um; arcs: 1 combinational.

max_capacitance, with the input at the kit's max transition: Y 1327.4 fF (the kit's sky130_fd_sc_hd__inv_8: 1351.3 fF, ratio 0.98).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | ff: Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | ff: Liberty cs_inv_8__ff_n40C_1v95.lib equals its cell in chargesheet_sky130a__ff_n40C_1v95.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | ff: OpenSTA read_liberty cs_inv_8__ff_n40C_1v95.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 4 | ff: A->Y cell_fall | 22.337 ps (ref 23.727 ps) | -5.86 % | ±2.000 ps | 0.70 | pass |
| combinational | receiver tables | 4 | ff: A->Y receiver_capacitance2_rise | 24.7215 fF (ref 25.1918 fF) | -1.87 % | ±1.2596 fF | 0.37 | pass |
| combinational | AC | 4 | ff: A fall held C1 (Y=0 (ideal source)) | 18.6550 fF (ref 18.6952 fF) | -0.22 % | ±0.9348 fF | 0.04 | pass |
| combinational | replay | 10 | ff: A rise replay weak | 16.3558 fF (ref 19.4471 fF) | -15.90 % | ±0.9724 fF | 3.18 | listed 5 |
| combinational | receiver replay | 4 | ff: A rise receiver replay | 19.109 ps (ref 23.184 ps) | -17.58 % | ±2.000 ps | 2.04 | listed 3 |
| combinational | range | 6 | ff: A rise_capacitance_range max | 24.2601 fF (ref 24.2158 fF) | +0.18 % | ±1.2108 fF | 0.04 | pass |
| combinational | max_capacitance | 1 | ff: A->Y max_capacitance | 1498.816 ps (ref 1500.000 ps) | -0.08 % | ±75.000 ps | 0.02 | pass |
| combinational | timing_sense | 1 | ff: A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_inv_8__ff_n40C_1v95.svg](miller_cs_inv_8__ff_n40C_1v95.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +15.6 % (+3.550 fF) at 1500 ps, 0.5 fF; lowest -14.2 % | +36.1 % (+9.992 fF) at 53 ps, 0.5 fF; lowest -3.1 % |
| A | fall | +2.9 % (+0.558 fF) at 1500 ps, 0.5 fF; lowest -4.9 % | +32.2 % (+8.553 fF) at 282 ps, 3.59 fF; lowest -2.5 % |

## cs_nand3_1

2.30 x 2.72 um; arcs: 3 combinational.

max_capacitance, with the input at the kit's max transition: Y 168.3 fF (the kit's sky130_fd_sc_hd__nand3_1: 195.0 fF, ratio 0.86).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | ff: Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | ff: Liberty cs_nand3_1__ff_n40C_1v95.lib equals its cell in chargesheet_sky130a__ff_n40C_1v95.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | ff: OpenSTA read_liberty cs_nand3_1__ff_n40C_1v95.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 12 | ff: C->Y cell_fall | 37.828 ps (ref 38.452 ps) | -1.62 % | ±2.000 ps | 0.31 | pass |
| combinational | receiver tables | 12 | ff: A->Y receiver_capacitance2_rise | 3.1060 fF (ref 3.1866 fF) | -2.53 % | ±0.1593 fF | 0.51 | pass |
| combinational | AC | 36 | ff: B fall held C2 (A=0 C=0) | 2.7832 fF (ref 2.5213 fF) | +10.39 % | ±0.2521 fF | 1.04 | listed 1 |
| combinational | replay | 30 | ff: C fall replay strong | 2.4078 fF (ref 2.3297 fF) | +3.35 % | ±0.1165 fF | 0.67 | pass |
| combinational | receiver replay | 12 | ff: A fall receiver replay | 39.683 ps (ref 42.476 ps) | -6.57 % | ±2.124 ps | 1.31 | listed 4 |
| combinational | range | 18 | ff: C rise_capacitance_range | 1.9674 fF (ref 1.9588 fF) | +0.44 % | ±0.0979 fF | 0.09 | pass |
| combinational | max_capacitance | 3 | ff: B->Y max_capacitance | 1503.852 ps (ref 1500.000 ps) | +0.26 % | ±75.000 ps | 0.05 | pass |
| combinational | timing_sense | 3 | ff: A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_nand3_1__ff_n40C_1v95.svg](miller_cs_nand3_1__ff_n40C_1v95.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +12.1 % (+0.323 fF) at 1500 ps, 0.5 fF; lowest -0.1 % | +45.6 % (+1.491 fF) at 1500 ps, 14.9 fF; lowest -1.5 % |
| A | fall | +29.2 % (+0.734 fF) at 1500 ps, 0.5 fF; lowest +23.8 % | +28.6 % (+0.931 fF) at 651 ps, 1.32 fF; lowest +1.3 % |
| B | rise | +6.1 % (+0.172 fF) at 1500 ps, 0.5 fF; lowest -1.7 % | +23.1 % (+0.768 fF) at 282 ps, 0.5 fF; lowest -8.7 % |
| B | fall | +9.0 % (+0.204 fF) at 10 ps, 168 fF; lowest +4.0 % | +18.1 % (+0.607 fF) at 651 ps, 0.812 fF; lowest -8.8 % |
| C | rise | +6.5 % (+0.185 fF) at 1500 ps, 0.5 fF; lowest -2.4 % | +20.8 % (+0.671 fF) at 282 ps, 0.5 fF; lowest -0.1 % |
| C | fall | +6.0 % (+0.136 fF) at 10 ps, 168 fF; lowest +3.9 % | +16.6 % (+0.538 fF) at 1500 ps, 5.65 fF; lowest -9.4 % |

## cs_aoi22_1

2.76 x 2.72 um; arcs: 4 combinational.

max_capacitance, with the input at the kit's max transition: Y 86.4 fF (the kit's sky130_fd_sc_hd__a22oi_1: 119.9 fF, ratio 0.72).

State-dependent arcs: one `when` group per sensitising side state beside the default group
(the worst state, for tools that ignore conditions). At the table's centre, the fastest state against the
default, and the largest shortfall of any state at any point (of 40 ps where the default is smaller: the
delay class's floor over its bound): what min analysis would lose without them.

| arc | table | states | fastest at centre | default | fastest | below default | largest over the table |
|---|---|---|---|---|---|---|---|
| A1->Y | cell_rise | 3 | A2&!B1&!B2 | 207.28 ps | 167.35 ps | 19.3 % | 28.6 % |
| A1->Y | cell_fall | 3 | A2&!B1&B2 | 100.74 ps | 94.98 ps | 5.7 % | 41.8 % |
| A2->Y | cell_rise | 3 | A1&!B1&!B2 | 212.11 ps | 174.51 ps | 17.7 % | 25.7 % |
| A2->Y | cell_fall | 3 | A1&!B1&B2 | 99.62 ps | 93.59 ps | 6.1 % | 39.5 % |
| B1->Y | cell_rise | 3 | !A1&!A2&B2 | 181.24 ps | 140.38 ps | 22.5 % | 39.5 % |
| B1->Y | cell_fall | 3 | !A1&!A2&B2 | 85.06 ps | 84.19 ps | 1.0 % | 27.4 % |
| B2->Y | cell_rise | 3 | !A1&!A2&B1 | 184.91 ps | 145.04 ps | 21.6 % | 35.5 % |
| B2->Y | cell_fall | 3 | !A1&!A2&B1 | 84.13 ps | 83.37 ps | 0.9 % | 23.4 % |

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | ff: Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | ff: Liberty cs_aoi22_1__ff_n40C_1v95.lib equals its cell in chargesheet_sky130a__ff_n40C_1v95.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | ff: OpenSTA read_liberty cs_aoi22_1__ff_n40C_1v95.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 64 | ff: B1->Y when !A1&A2&B2 cell_fall | 35.720 ps (ref 36.989 ps) | -3.43 % | ±2.000 ps | 0.63 | pass |
| combinational | receiver tables | 64 | ff: A1->Y when A2&!B1&!B2 receiver_capacitance2_rise | 2.9882 fF (ref 3.0768 fF) | -2.88 % | ±0.1538 fF | 0.58 | pass |
| combinational | AC | 80 | ff: A1 rise held C2 (A2=0 B1=0 B2=0) | 1.7726 fF (ref 1.8713 fF) | -5.27 % | ±0.1871 fF | 0.53 | pass |
| combinational | replay | 40 | ff: B1 fall replay strong | 2.2795 fF (ref 2.1973 fF) | +3.74 % | ±0.1099 fF | 0.75 | pass |
| combinational | receiver replay | 16 | ff: B1 rise receiver replay | 55.695 ps (ref 63.346 ps) | -12.08 % | ±3.167 ps | 2.42 | listed 3 |
| combinational | range | 24 | ff: B2 rise_capacitance_range min | 1.4718 fF (ref 1.4804 fF) | -0.58 % | ±0.0740 fF | 0.12 | pass |
| combinational | max_capacitance | 4 | ff: B1->Y max_capacitance | 1526.880 ps (ref 1500.000 ps) | +1.79 % | ±75.000 ps | 0.36 | pass |
| combinational | timing_sense | 16 | ff: A1->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | when groups | 24 | ff: A1->Y when A2&!B1&!B2 | 1 (want 1) | 0 | = 1 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_aoi22_1__ff_n40C_1v95.svg](miller_cs_aoi22_1__ff_n40C_1v95.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A1 | rise | +5.4 % (+0.145 fF) at 1500 ps, 0.5 fF; lowest -2.1 % | +23.7 % (+0.743 fF) at 1500 ps, 21.2 fF; lowest -15.9 % |
| A1 | fall | +6.8 % (+0.145 fF) at 10 ps, 86.4 fF; lowest +2.8 % | +20.1 % (+0.664 fF) at 1500 ps, 0.799 fF; lowest -12.1 % |
| A2 | rise | +5.4 % (+0.148 fF) at 1500 ps, 0.5 fF; lowest -0.7 % | +16.7 % (+0.501 fF) at 282 ps, 0.5 fF; lowest -2.3 % |
| A2 | fall | +4.8 % (+0.111 fF) at 15 ps, 86.4 fF; lowest +2.6 % | +14.6 % (+0.465 fF) at 1500 ps, 0.5 fF; lowest -11.8 % |
| B1 | rise | +17.9 % (+0.518 fF) at 1500 ps, 0.5 fF; lowest +3.8 % | +36.1 % (+1.212 fF) at 651 ps, 8.31 fF; lowest +0.5 % |
| B1 | fall | +9.4 % (+0.233 fF) at 1500 ps, 0.5 fF; lowest +3.5 % | +33.3 % (+1.171 fF) at 1500 ps, 2.04 fF; lowest -3.4 % |
| B2 | rise | +9.2 % (+0.262 fF) at 1500 ps, 0.5 fF; lowest -0.7 % | +20.9 % (+0.677 fF) at 186 ps, 0.5 fF; lowest -4.7 % |
| B2 | fall | +6.2 % (+0.137 fF) at 10 ps, 86.4 fF; lowest +3.2 % | +20.9 % (+0.697 fF) at 1500 ps, 0.799 fF; lowest -13.6 % |

## Library and design (shift)

- Whole paths, max analysis: 36 paths, mean signed error +4.20 %, worst +13.04 % (d fall -> y4 fall).
- Whole paths, min analysis: 36 paths, mean signed error -8.91 %, worst -16.32 % (a rise -> y4 rise).

| check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|
| deck setup | 1 | ff: deck setup | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| tools | 8 | ff: OpenSTA read_liberty chargesheet_sky130a__ff_n40C_1v95.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| whole paths max | 36 | ff: path shift d fall -> y4 fall (max) | 240.947 ps (ref 213.161 ps) | +13.04 % | ±21.316 ps | 1.30 | listed 2 |
| whole paths min | 36 | ff: path shift a rise -> y4 rise (min) | 115.103 ps (ref 137.548 ps) | -16.32 % | ±13.755 ps | 1.63 | listed 24 |

Speed: [speed.md](speed.md). Not yet met or not yet built: [UNMET.md](../UNMET.md).
