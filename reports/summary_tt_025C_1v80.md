# chargesheet at tt (sky130_fd_sc_hd__tt_025C_1v80): summary

VDD 1.8 V, 25.0 C, RC nominal; cells cs_inv_1, cs_inv_8, cs_nand3_1, cs_aoi22_1. Written by `tclsh bin/chargesheet run -publish` from the project's own runs. **631 gates: 0 failed, 38 failing on a figure [UNMET.md](../UNMET.md) lists.**

Per cell, arc kind (Liberty timing_type; "cell": the whole cell) and check: the worst gate (largest error relative to its bound), its figure beside the reference, and the result (pass; listed: failing, every one listed in UNMET.md; FAIL). The full tables (every receiver table, replay and range condition, every path) are in the build folder: `build/flow/tt/report.md`, written by every run.

## cs_inv_1

1.84 x 2.72 um; arcs: 1 combinational.

max_capacitance, with the input at the kit's max transition: Y 154.7 fF (the kit's sky130_fd_sc_hd__inv_1: 181.3 fF, ratio 0.85).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | tt: Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | tt: Liberty cs_inv_1__tt_025C_1v80.lib equals its cell in chargesheet_sky130a__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | tt: OpenSTA read_liberty cs_inv_1__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 4 | tt: A->Y cell_fall | 404.313 ps (ref 410.305 ps) | -1.46 % | ±20.515 ps | 0.29 | pass |
| combinational | receiver tables | 4 | tt: A->Y receiver_capacitance2_rise | 3.0859 fF (ref 3.1366 fF) | -1.62 % | ±0.1568 fF | 0.32 | pass |
| combinational | AC | 4 | tt: A rise held C2 (Y=1 (ideal source)) | 2.2120 fF (ref 2.2105 fF) | +0.07 % | ±0.1105 fF | 0.01 | pass |
| combinational | replay | 10 | tt: A fall replay strong | 2.1946 fF (ref 2.1112 fF) | +3.95 % | ±0.1056 fF | 0.79 | pass |
| combinational | receiver replay | 4 | tt: A rise receiver replay | 57.628 ps (ref 66.264 ps) | -13.03 % | ±3.313 ps | 2.61 | listed 2 |
| combinational | range | 6 | tt: A fall_capacitance_range max | 2.4394 fF (ref 2.4375 fF) | +0.08 % | ±0.1219 fF | 0.02 | pass |
| combinational | max_capacitance | 1 | tt: A->Y max_capacitance | 1498.990 ps (ref 1500.000 ps) | -0.07 % | ±75.000 ps | 0.01 | pass |
| combinational | timing_sense | 1 | tt: A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_inv_1__tt_025C_1v80.svg](miller_cs_inv_1__tt_025C_1v80.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +8.4 % (+0.221 fF) at 1500 ps, 0.5 fF; lowest -9.5 % | +30.4 % (+0.970 fF) at 122 ps, 0.5 fF; lowest +0.1 % |
| A | fall | +3.2 % (+0.077 fF) at 1500 ps, 0.5 fF; lowest -4.3 % | +30.0 % (+0.961 fF) at 1500 ps, 5.45 fF; lowest -1.0 % |

## cs_inv_8

4.60 x 2.72 um; arcs: 1 combinational.

max_capacitance, with the input at the kit's max transition: Y 1209.9 fF (the kit's sky130_fd_sc_hd__inv_8: 1035.5 fF, ratio 1.17).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | tt: Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | tt: Liberty cs_inv_8__tt_025C_1v80.lib equals its cell in chargesheet_sky130a__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | tt: OpenSTA read_liberty cs_inv_8__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 4 | tt: A->Y rise_transition | 28.050 ps (ref 28.665 ps) | -2.15 % | ±2.000 ps | 0.31 | pass |
| combinational | receiver tables | 4 | tt: A->Y receiver_capacitance2_rise | 25.8633 fF (ref 26.3180 fF) | -1.73 % | ±1.3159 fF | 0.35 | pass |
| combinational | AC | 4 | tt: A fall held C1 (Y=0 (ideal source)) | 18.1757 fF (ref 18.2134 fF) | -0.21 % | ±0.9107 fF | 0.04 | pass |
| combinational | replay | 10 | tt: A rise replay weak | 16.1759 fF (ref 18.7005 fF) | -13.50 % | ±0.9350 fF | 2.70 | listed 5 |
| combinational | receiver replay | 4 | tt: A fall receiver replay | 309.060 ps (ref 352.337 ps) | -12.28 % | ±17.617 ps | 2.46 | listed 2 |
| combinational | range | 6 | tt: A rise_capacitance_range max | 20.9330 fF (ref 20.9242 fF) | +0.04 % | ±1.0462 fF | 0.01 | pass |
| combinational | max_capacitance | 1 | tt: A->Y max_capacitance | 1499.980 ps (ref 1500.000 ps) | -0.00 % | ±75.000 ps | 0.00 | pass |
| combinational | timing_sense | 1 | tt: A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_inv_8__tt_025C_1v80.svg](miller_cs_inv_8__tt_025C_1v80.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +10.9 % (+2.324 fF) at 1500 ps, 0.5 fF; lowest -14.8 % | +35.2 % (+9.567 fF) at 122 ps, 2.15 fF; lowest -8.4 % |
| A | fall | +3.9 % (+0.731 fF) at 1500 ps, 0.5 fF; lowest -6.4 % | +33.1 % (+8.740 fF) at 282 ps, 0.5 fF; lowest -4.7 % |

## cs_nand3_1

2.30 x 2.72 um; arcs: 3 combinational.

max_capacitance, with the input at the kit's max transition: Y 128.3 fF (the kit's sky130_fd_sc_hd__nand3_1: 146.5 fF, ratio 0.88).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | tt: Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | tt: Liberty cs_nand3_1__tt_025C_1v80.lib equals its cell in chargesheet_sky130a__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | tt: OpenSTA read_liberty cs_nand3_1__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 12 | tt: A->Y cell_rise | 701.331 ps (ref 710.393 ps) | -1.28 % | ±35.520 ps | 0.26 | pass |
| combinational | receiver tables | 12 | tt: A->Y receiver_capacitance2_rise | 3.0657 fF (ref 3.1388 fF) | -2.33 % | ±0.1569 fF | 0.47 | pass |
| combinational | AC | 36 | tt: B fall held C2 (A=0 C=0) | 2.6641 fF (ref 2.4923 fF) | +6.89 % | ±0.2492 fF | 0.69 | pass |
| combinational | replay | 30 | tt: B fall replay strong | 2.3443 fF (ref 2.2354 fF) | +4.87 % | ±0.1118 fF | 0.97 | pass |
| combinational | receiver replay | 12 | tt: A fall receiver replay | 40.734 ps (ref 43.508 ps) | -6.38 % | ±2.175 ps | 1.28 | listed 2 |
| combinational | range | 18 | tt: B fall_capacitance_range min | 1.5049 fF (ref 1.5082 fF) | -0.22 % | ±0.0754 fF | 0.04 | pass |
| combinational | max_capacitance | 3 | tt: C->Y max_capacitance | 1483.505 ps (ref 1500.000 ps) | -1.10 % | ±75.000 ps | 0.22 | pass |
| combinational | timing_sense | 3 | tt: A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_nand3_1__tt_025C_1v80.svg](miller_cs_nand3_1__tt_025C_1v80.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +8.1 % (+0.207 fF) at 1500 ps, 0.5 fF; lowest -0.3 % | +44.3 % (+1.440 fF) at 1500 ps, 8.01 fF; lowest -1.5 % |
| A | fall | +27.1 % (+0.666 fF) at 1500 ps, 0.5 fF; lowest +21.2 % | +30.0 % (+0.977 fF) at 651 ps, 0.5 fF; lowest +1.5 % |
| B | rise | +5.1 % (+0.140 fF) at 1500 ps, 0.5 fF; lowest -1.8 % | +23.3 % (+0.780 fF) at 651 ps, 0.794 fF; lowest -6.7 % |
| B | fall | +7.7 % (+0.171 fF) at 10 ps, 128 fF; lowest +2.1 % | +20.7 % (+0.691 fF) at 651 ps, 0.5 fF; lowest -7.7 % |
| C | rise | +5.5 % (+0.153 fF) at 1500 ps, 0.5 fF; lowest -2.5 % | +21.1 % (+0.681 fF) at 651 ps, 0.5 fF; lowest -1.3 % |
| C | fall | +4.3 % (+0.095 fF) at 10 ps, 128 fF; lowest +1.9 % | +18.0 % (+0.580 fF) at 1500 ps, 3.18 fF; lowest -8.7 % |

## cs_aoi22_1

2.76 x 2.72 um; arcs: 4 combinational.

max_capacitance, with the input at the kit's max transition: Y 74.2 fF (the kit's sky130_fd_sc_hd__a22oi_1: 88.8 fF, ratio 0.84).

State-dependent arcs: one `when` group per sensitising side state beside the default group
(the worst state, for tools that ignore conditions). At the table's centre, the fastest state against the
default, and the largest shortfall of any state at any point (of 40 ps where the default is smaller: the
delay class's floor over its bound): what min analysis would lose without them.

| arc | table | states | fastest at centre | default | fastest | below default | largest over the table |
|---|---|---|---|---|---|---|---|
| A1->Y | cell_rise | 3 | A2&!B1&!B2 | 211.59 ps | 169.37 ps | 20.0 % | 28.3 % |
| A1->Y | cell_fall | 3 | A2&!B1&B2 | 123.96 ps | 115.36 ps | 6.9 % | 19.5 % |
| A2->Y | cell_rise | 3 | A1&!B1&!B2 | 219.19 ps | 178.45 ps | 18.6 % | 25.9 % |
| A2->Y | cell_fall | 3 | A1&!B1&B2 | 124.35 ps | 115.49 ps | 7.1 % | 17.7 % |
| B1->Y | cell_rise | 3 | !A1&!A2&B2 | 179.48 ps | 136.88 ps | 23.7 % | 39.5 % |
| B1->Y | cell_fall | 3 | !A1&!A2&B2 | 101.59 ps | 100.73 ps | 0.8 % | 5.4 % |
| B2->Y | cell_rise | 3 | !A1&!A2&B1 | 186.45 ps | 143.84 ps | 22.9 % | 36.2 % |
| B2->Y | cell_fall | 3 | !A1&!A2&B1 | 101.62 ps | 100.81 ps | 0.8 % | 4.3 % |

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | tt: Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | per-cell = merged | 1 | tt: Liberty cs_aoi22_1__tt_025C_1v80.lib equals its cell in chargesheet_sky130a__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| cell | tools | 1 | tt: OpenSTA read_liberty cs_aoi22_1__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | NLDM midpoints | 64 | tt: B1->Y when !A1&!A2&B2 rise_transition | 71.700 ps (ref 72.872 ps) | -1.61 % | ±3.644 ps | 0.32 | pass |
| combinational | receiver tables | 64 | tt: A1->Y receiver_capacitance2_rise | 2.9536 fF (ref 3.0275 fF) | -2.44 % | ±0.1514 fF | 0.49 | pass |
| combinational | AC | 80 | tt: A1 rise held C2 (A2=0 B1=0 B2=0) | 1.8073 fF (ref 1.8984 fF) | -4.79 % | ±0.1898 fF | 0.48 | pass |
| combinational | replay | 40 | tt: B1 fall replay strong | 2.2194 fF (ref 2.1142 fF) | +4.98 % | ±0.1057 fF | 1.00 | pass |
| combinational | receiver replay | 16 | tt: B1 rise receiver replay | 54.604 ps (ref 58.897 ps) | -7.29 % | ±2.945 ps | 1.46 | listed 3 |
| combinational | range | 24 | tt: B2 rise_capacitance_range min | 1.4862 fF (ref 1.4924 fF) | -0.41 % | ±0.0746 fF | 0.08 | pass |
| combinational | max_capacitance | 4 | tt: B2->Y max_capacitance | 1519.887 ps (ref 1500.000 ps) | +1.33 % | ±75.000 ps | 0.27 | pass |
| combinational | timing_sense | 16 | tt: A1->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| combinational | when groups | 24 | tt: A1->Y when A2&!B1&!B2 | 1 (want 1) | 0 | = 1 | 0.00 | pass |

Miller part (switching - held) as a share of the switching C1 and C2: largest over the
transition x load table, and lowest. Map: [miller_cs_aoi22_1__tt_025C_1v80.svg](miller_cs_aoi22_1__tt_025C_1v80.svg).

| pin | edge | C1 | C2 |
|---|---|---|---|
| A1 | rise | +2.9 % (+0.073 fF) at 1500 ps, 0.5 fF; lowest -1.7 % | +23.2 % (+0.729 fF) at 988 ps, 3.69 fF; lowest -14.8 % |
| A1 | fall | +5.9 % (+0.124 fF) at 10 ps, 74.2 fF; lowest +1.2 % | +21.4 % (+0.698 fF) at 1500 ps, 0.5 fF; lowest -11.0 % |
| A2 | rise | +5.0 % (+0.135 fF) at 1500 ps, 0.5 fF; lowest -1.1 % | +16.6 % (+0.494 fF) at 651 ps, 1.36 fF; lowest -0.1 % |
| A2 | fall | +3.7 % (+0.079 fF) at 10 ps, 74.2 fF; lowest +1.1 % | +15.6 % (+0.488 fF) at 1500 ps, 0.5 fF; lowest -10.7 % |
| B1 | rise | +12.0 % (+0.322 fF) at 1500 ps, 0.5 fF; lowest +3.2 % | +37.7 % (+1.270 fF) at 651 ps, 3.69 fF; lowest +4.0 % |
| B1 | fall | +9.5 % (+0.233 fF) at 1500 ps, 0.5 fF; lowest +3.6 % | +33.6 % (+1.171 fF) at 1500 ps, 0.824 fF; lowest -3.9 % |
| B2 | rise | +6.8 % (+0.185 fF) at 1500 ps, 0.5 fF; lowest -0.9 % | +21.5 % (+0.691 fF) at 429 ps, 0.824 fF; lowest -0.8 % |
| B2 | fall | +5.3 % (+0.114 fF) at 10 ps, 74.2 fF; lowest +1.3 % | +21.7 % (+0.716 fF) at 1500 ps, 0.824 fF; lowest -13.2 % |

## Library and design (shift)

- Whole paths, max analysis: 36 paths, mean signed error +0.83 %, worst -8.32 % (f fall -> y4 fall).
- Whole paths, min analysis: 36 paths, mean signed error -10.02 %, worst -18.88 % (a rise -> y4 rise).

| check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|
| deck setup | 1 | tt: deck setup | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| tools | 8 | tt: OpenSTA read_liberty chargesheet_sky130a__tt_025C_1v80.lib | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| whole paths max | 36 | tt: path shift f fall -> y4 fall (max) | 309.535 ps (ref 337.638 ps) | -8.32 % | ±33.764 ps | 0.83 | pass |
| whole paths min | 36 | tt: path shift a rise -> y4 rise (min) | 148.571 ps (ref 183.155 ps) | -18.88 % | ±18.315 ps | 1.89 | listed 24 |

Speed: [speed.md](speed.md). Not yet met or not yet built: [UNMET.md](../UNMET.md).
