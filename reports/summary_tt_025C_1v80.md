# chargesheet at tt (sky130_fd_sc_hd__tt_025C_1v80): summary

VDD 1.8 V, 25.0 C, RC nominal; cells cs_inv_1, cs_inv_8, cs_nand3_1, cs_aoi22_1. Written by `tclsh bin/chargesheet run -publish` from the project's own runs. **497 gates: 0 failed, 34 failing on a figure [UNMET.md](../UNMET.md) lists.**

Per cell, arc kind (Liberty timing_type; "cell": the whole cell) and check: the worst gate (largest error relative to its bound), its figure beside the reference, and the result (pass; listed: failing, every one listed in UNMET.md; FAIL). The full tables (every receiver table, replay and range condition, every path) are in the build folder: `build/flow/tt/report.md`, written by every run.

## cs_inv_1

1.84 x 2.72 um; arcs: 1 combinational.

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | Liberty cs_inv_1__tt_025C_1v80.lib equals its cell in chargesheet_sky130a__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | OpenSTA read_liberty cs_inv_1__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 4 | A->Y cell_fall | 295.570 ps (ref 310.411 ps) | -4.78 % | ±15.521 ps | 0.96 | pass |
| combinational | receiver tables | 4 | A->Y receiver_capacitance2_rise | 3.0255 fF (ref 3.1499 fF) | -3.95 % | ±0.1575 fF | 0.79 | pass |
| combinational | AC | 4 | A rise held C2 (Y=1 (ideal source)) | 2.2120 fF (ref 2.2105 fF) | +0.07 % | ±0.1105 fF | 0.01 | pass |
| combinational | replay | 10 | A fall replay strong | 2.1934 fF (ref 2.1114 fF) | +3.88 % | ±0.1056 fF | 0.78 | pass |
| combinational | receiver replay | 4 | A rise receiver replay | 55.475 ps (ref 61.132 ps) | -9.25 % | ±3.057 ps | 1.85 | listed 2 |
| combinational | range | 6 | A fall_capacitance_range max | 2.4304 fF (ref 2.4282 fF) | +0.09 % | ±0.1214 fF | 0.02 | pass |
| combinational | max_capacitance | 1 | A->Y max_capacitance | 1498.990 ps (ref 1500.000 ps) | -0.07 % | ±75.000 ps | 0.01 | pass |
| combinational | timing_sense | 1 | A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_inv_1__tt_025C_1v80.svg](miller_cs_inv_1__tt_025C_1v80.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +7.5 % (+0.195 fF) at 1500 ps, 1.21 fF; lowest -7.4 % | +29.8 % (+0.942 fF) at 282 ps, 2.71 fF; lowest +0.1 % |
| A | fall | +3.0 % (+0.072 fF) at 1500 ps, 1.21 fF; lowest -3.6 % | +30.0 % (+0.962 fF) at 1500 ps, 6.09 fF; lowest -0.8 % |

## cs_inv_8

4.60 x 2.72 um; arcs: 1 combinational.

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | Liberty cs_inv_8__tt_025C_1v80.lib equals its cell in chargesheet_sky130a__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | OpenSTA read_liberty cs_inv_8__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 4 | A->Y cell_fall | 114.018 ps (ref 119.767 ps) | -4.80 % | ±5.988 ps | 0.96 | pass |
| combinational | receiver tables | 4 | A->Y receiver_capacitance2_rise | 25.3816 fF (ref 26.4869 fF) | -4.17 % | ±1.3243 fF | 0.83 | pass |
| combinational | AC | 4 | A fall held C1 (Y=0 (ideal source)) | 18.1757 fF (ref 18.2134 fF) | -0.21 % | ±0.9107 fF | 0.04 | pass |
| combinational | replay | 10 | A rise replay weak | 16.1391 fF (ref 18.7022 fF) | -13.70 % | ±0.9351 fF | 2.74 | listed 5 |
| combinational | receiver replay | 4 | A rise receiver replay | 303.475 ps (ref 355.984 ps) | -14.75 % | ±17.799 ps | 2.95 | listed 3 |
| combinational | range | 6 | A fall_capacitance_range min | 12.5949 fF (ref 12.6032 fF) | -0.07 % | ±0.6302 fF | 0.01 | pass |
| combinational | max_capacitance | 1 | A->Y max_capacitance | 1499.980 ps (ref 1500.000 ps) | -0.00 % | ±75.000 ps | 0.00 | pass |
| combinational | timing_sense | 1 | A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_inv_8__tt_025C_1v80.svg](miller_cs_inv_8__tt_025C_1v80.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +8.8 % (+1.834 fF) at 1500 ps, 9.45 fF; lowest -9.0 % | +33.2 % (+8.723 fF) at 282 ps, 21.2 fF; lowest -7.2 % |
| A | fall | +3.4 % (+0.644 fF) at 1500 ps, 9.45 fF; lowest -4.6 % | +33.0 % (+8.715 fF) at 1500 ps, 47.6 fF; lowest -3.7 % |

## cs_nand3_1

2.30 x 2.72 um; arcs: 3 combinational.

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | Liberty cs_nand3_1__tt_025C_1v80.lib equals its cell in chargesheet_sky130a__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | OpenSTA read_liberty cs_nand3_1__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 12 | A->Y cell_rise | 406.439 ps (ref 423.674 ps) | -4.07 % | ±21.184 ps | 0.81 | pass |
| combinational | receiver tables | 12 | A->Y receiver_capacitance2_rise | 2.9596 fF (ref 3.1327 fF) | -5.52 % | ±0.1566 fF | 1.10 | listed 1 |
| combinational | AC | 36 | B fall held C2 (A=0 C=0) | 2.6641 fF (ref 2.4923 fF) | +6.89 % | ±0.2492 fF | 0.69 | pass |
| combinational | replay | 30 | B fall replay strong | 2.3437 fF (ref 2.2356 fF) | +4.83 % | ±0.1118 fF | 0.97 | pass |
| combinational | receiver replay | 12 | A fall receiver replay | 40.487 ps (ref 43.104 ps) | -6.07 % | ±2.155 ps | 1.21 | listed 2 |
| combinational | range | 18 | B fall_capacitance_range min | 1.5077 fF (ref 1.5110 fF) | -0.22 % | ±0.0755 fF | 0.04 | pass |
| combinational | max_capacitance | 3 | C->Y max_capacitance | 1483.505 ps (ref 1500.000 ps) | -1.10 % | ±75.000 ps | 0.22 | pass |
| combinational | timing_sense | 3 | A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_nand3_1__tt_025C_1v80.svg](miller_cs_nand3_1__tt_025C_1v80.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +7.9 % (+0.201 fF) at 1500 ps, 1 fF; lowest +0.1 % | +44.1 % (+1.431 fF) at 1500 ps, 5.05 fF; lowest -1.5 % |
| A | fall | +27.0 % (+0.662 fF) at 1500 ps, 1 fF; lowest +21.8 % | +30.0 % (+0.976 fF) at 1500 ps, 5.05 fF; lowest +1.6 % |
| B | rise | +4.9 % (+0.136 fF) at 1500 ps, 1 fF; lowest -1.5 % | +23.3 % (+0.780 fF) at 651 ps, 1 fF; lowest -6.1 % |
| B | fall | +7.7 % (+0.171 fF) at 10 ps, 128 fF; lowest +2.1 % | +20.5 % (+0.686 fF) at 1500 ps, 5.05 fF; lowest -7.7 % |
| C | rise | +5.4 % (+0.150 fF) at 1500 ps, 1 fF; lowest -2.2 % | +21.0 % (+0.679 fF) at 651 ps, 1 fF; lowest -1.0 % |
| C | fall | +4.3 % (+0.095 fF) at 10 ps, 128 fF; lowest +1.9 % | +17.9 % (+0.580 fF) at 1500 ps, 5.05 fF; lowest -8.7 % |

## cs_aoi22_1

2.76 x 2.72 um; arcs: 4 combinational.

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | Liberty cs_aoi22_1__tt_025C_1v80.lib equals its cell in chargesheet_sky130a__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | OpenSTA read_liberty cs_aoi22_1__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 16 | B1->Y cell_fall | 399.891 ps (ref 418.306 ps) | -4.40 % | ±20.915 ps | 0.88 | pass |
| combinational | receiver tables | 16 | A1->Y receiver_capacitance2_rise | 2.9252 fF (ref 3.1096 fF) | -5.93 % | ±0.1555 fF | 1.19 | listed 1 |
| combinational | AC | 80 | A1 rise held C2 (A2=0 B1=0 B2=0) | 1.8073 fF (ref 1.8984 fF) | -4.79 % | ±0.1898 fF | 0.48 | pass |
| combinational | replay | 40 | B1 fall replay strong | 2.2183 fF (ref 2.1138 fF) | +4.94 % | ±0.1057 fF | 0.99 | pass |
| combinational | receiver replay | 16 | B1 rise receiver replay | 54.473 ps (ref 58.642 ps) | -7.11 % | ±2.932 ps | 1.42 | listed 3 |
| combinational | range | 24 | B2 rise_capacitance_range min | 1.4867 fF (ref 1.4928 fF) | -0.41 % | ±0.0746 fF | 0.08 | pass |
| combinational | max_capacitance | 4 | B2->Y max_capacitance | 1519.887 ps (ref 1500.000 ps) | +1.33 % | ±75.000 ps | 0.27 | pass |
| combinational | timing_sense | 4 | A1->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_aoi22_1__tt_025C_1v80.svg](miller_cs_aoi22_1__tt_025C_1v80.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A1 | rise | +2.8 % (+0.072 fF) at 1500 ps, 0.58 fF; lowest -1.6 % | +23.2 % (+0.730 fF) at 651 ps, 1.3 fF; lowest -14.8 % |
| A1 | fall | +5.9 % (+0.124 fF) at 10 ps, 74.2 fF; lowest +1.2 % | +21.3 % (+0.698 fF) at 1500 ps, 0.58 fF; lowest -11.0 % |
| A2 | rise | +5.0 % (+0.134 fF) at 1500 ps, 0.58 fF; lowest -1.1 % | +16.6 % (+0.494 fF) at 651 ps, 1.3 fF; lowest -0.1 % |
| A2 | fall | +3.7 % (+0.079 fF) at 10 ps, 74.2 fF; lowest +1.1 % | +15.6 % (+0.488 fF) at 1500 ps, 0.58 fF; lowest -10.7 % |
| B1 | rise | +11.9 % (+0.319 fF) at 1500 ps, 0.58 fF; lowest +3.4 % | +37.7 % (+1.267 fF) at 651 ps, 2.92 fF; lowest +4.0 % |
| B1 | fall | +9.5 % (+0.232 fF) at 1500 ps, 0.58 fF; lowest +3.7 % | +33.6 % (+1.170 fF) at 1500 ps, 0.58 fF; lowest -3.9 % |
| B2 | rise | +6.7 % (+0.184 fF) at 1500 ps, 0.58 fF; lowest -0.8 % | +21.3 % (+0.693 fF) at 282 ps, 0.58 fF; lowest -0.8 % |
| B2 | fall | +5.3 % (+0.114 fF) at 10 ps, 74.2 fF; lowest +1.3 % | +21.7 % (+0.716 fF) at 1500 ps, 0.58 fF; lowest -13.2 % |

## Library and design (shift)

- Whole paths, max analysis: 36 paths, mean signed error +0.05 %, worst -8.87 % (f fall -> y4 fall).
- Whole paths, min analysis: 36 paths, mean signed error +4.75 %, worst +20.95 % (f fall -> y1 fall).

| check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|
| tools | 7 | OpenSTA read_liberty chargesheet_sky130a__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| whole paths max | 36 | path shift f fall -> y4 fall (max) | 307.690 ps (ref 337.638 ps) | -8.87 % | ±33.764 ps | 0.89 | pass |
| whole paths min | 36 | path shift f fall -> y1 fall (min) | 192.636 ps (ref 159.275 ps) | +20.95 % | ±15.927 ps | 2.09 | listed 17 |

Speed: [speed.md](speed.md). Not yet met or not yet built: [UNMET.md](../UNMET.md).
