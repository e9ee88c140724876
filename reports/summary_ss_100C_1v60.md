# chargesheet at ss (sky130_fd_sc_hd__ss_100C_1v60): summary

VDD 1.6 V, 100.0 C, RC nominal; cells written: cs_inv_1, cs_nand3_1, cs_aoi22_1, cs_einvp_1; left out of the library: cs_inv_8, cs_mux2_1, cs_mux2g_1. Written by `tclsh bin/chargesheet run -publish` from the project's own runs. **614 gates on what was written: 0 failed. 4 model(s) left out of the library** (below, and [UNMET.md](../UNMET.md)). Made by run ss-20261219T212100-18837.

Left out of the library (each model whose accuracy gate missed; the gates below check what was written):

| item | unit | gates missed | worst gate | figure | error | bound |
|---|---|---|---|---|---|---|
| cs_inv_8 | cell | 7 | ss: cs_inv_8 A rise replay weak: written rise_capacitance vs delay-equivalent cap | 16.0515 fF (ref 18.2391 fF) | -11.99 % | ±0.9120 fF |
| cs_nand3_1 A receiver_capacitance | receiver | 1 | ss: cs_nand3_1 A fall receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 42 runs) | -40.235 ps (ref -38.195 ps) | -5.34 % | ±2.000 ps |
| cs_mux2_1 | cell | 26 | ss: cs_mux2_1 A0 fall receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 56 runs) | 73.179 ps (ref 122.874 ps) | -40.44 % | ±6.144 ps |
| cs_mux2g_1 | cell | 12 | ss: cs_mux2g_1 S->X positive_unate rise_transition: bilinear table vs independent deck (worst of 144 midpoints, worst of 1 states each) | 49.564 ps (ref 53.073 ps) | -6.61 % | ±2.654 ps |

Per cell, arc kind (Liberty timing_type; "cell": the whole cell) and check: the worst gate (largest error relative to its bound), its figure beside the reference, and the result (pass or FAIL). The full tables (every receiver table, replay and range condition, every path) are in the build folder: `build/flow/ss/report.md`, written by every run. Per cell and pin, the Miller part (switching - held) as a share of the switching C1 and C2: the largest over the transition x load table, and the lowest.

## cs_inv_1

1.84 x 2.72 um; arcs: 1 combinational.

max_capacitance, with the input at the kit's max transition: Y 104.4 fF (the kit's sky130_fd_sc_hd__inv_1: 115.4 fF, ratio 0.90).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | max_capacitance | 1 | Y max_capacitance | 1500.161 ps (ref 1500.000 ps) | +0.01 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 4 | A->Y cell_rise | 1127.479 ps (ref 1147.294 ps) | -1.73 % | ±57.365 ps | 0.35 | pass |
| combinational | receiver tables | 4 | A->Y receiver_capacitance2_fall | 3.0341 fF (ref 3.1061 fF) | -2.32 % | ±0.1553 fF | 0.46 | pass |
| combinational | AC | 4 | A rise held C2 (Y=1 (ideal source)) | 2.2187 fF (ref 2.2181 fF) | +0.03 % | ±0.1109 fF | 0.01 | pass |
| combinational | replay | 10 | A fall replay strong | 2.1516 fF (ref 2.1009 fF) | +2.41 % | ±0.1050 fF | 0.48 | pass |
| combinational | receiver replay | 4 | A fall receiver replay | -33.528 ps (ref -31.825 ps) | -5.35 % | ±2.000 ps | 0.85 | pass |
| combinational | range | 6 | A fall_capacitance_range max | 2.4191 fF (ref 2.4150 fF) | +0.17 % | ±0.1207 fF | 0.03 | pass |
| combinational | timing_sense | 1 | A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (as above), map [miller_cs_inv_1__ss_100C_1v60.svg](miller_cs_inv_1__ss_100C_1v60.svg):

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +5.8 % (+0.146 fF) at 5000 ps, 0.5 fF; lowest -9.9 % | +31.0 % (+1.003 fF) at 224 ps, 0.5 fF; lowest -2.1 % |
| A | fall | +6.8 % (+0.164 fF) at 5000 ps, 0.5 fF; lowest -5.5 % | +30.8 % (+0.976 fF) at 5000 ps, 24.3 fF; lowest -0.9 % |

## cs_inv_8

4.60 x 2.72 um; arcs: 1 combinational.

**Left out of the library at this corner** (above): no model of it is written; its sign-off and measurement are shown.

max_capacitance, with the input at the kit's max transition: Y 820.3 fF (the kit's sky130_fd_sc_hd__inv_8: 661.0 fF, ratio 1.24).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part: map [miller_cs_inv_8__ss_100C_1v60.svg](miller_cs_inv_8__ss_100C_1v60.svg); the measurements of a cell left out whole are in the full report (`build/flow/ss/report.md`).

## cs_nand3_1

2.30 x 2.72 um; arcs: 3 combinational.

Left out of the library at this corner (above): cs_nand3_1 A receiver_capacitance.

max_capacitance, with the input at the kit's max transition: Y 66.3 fF (the kit's sky130_fd_sc_hd__nand3_1: 63.2 fF, ratio 1.05).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | max_capacitance | 1 | Y max_capacitance | 1500.061 ps (ref 1500.000 ps) | +0.00 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 12 | A->Y cell_rise | 1163.097 ps (ref 1183.793 ps) | -1.75 % | ±59.190 ps | 0.35 | pass |
| combinational | receiver tables | 8 | B->Y receiver_capacitance2_rise | 3.2150 fF (ref 3.2825 fF) | -2.06 % | ±0.1641 fF | 0.41 | pass |
| combinational | AC | 24 | B fall held C2 (A=0 C=0) | 2.6083 fF (ref 2.4483 fF) | +6.54 % | ±0.2448 fF | 0.65 | pass |
| combinational | replay | 30 | B fall replay strong | 2.2964 fF (ref 2.2271 fF) | +3.11 % | ±0.1114 fF | 0.62 | pass |
| combinational | receiver replay | 8 | B fall receiver replay | -31.352 ps (ref -29.697 ps) | -5.57 % | ±2.000 ps | 0.83 | pass |
| combinational | range | 18 | A fall_capacitance_range | 1.4300 fF (ref 1.4234 fF) | +0.46 % | ±0.0712 fF | 0.09 | pass |
| combinational | timing_sense | 3 | A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (as above), map [miller_cs_nand3_1__ss_100C_1v60.svg](miller_cs_nand3_1__ss_100C_1v60.svg):

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +7.1 % (+0.175 fF) at 5000 ps, 0.5 fF; lowest -0.3 % | +44.1 % (+1.433 fF) at 5000 ps, 15.3 fF; lowest -2.3 % |
| A | fall | +27.1 % (+0.672 fF) at 5000 ps, 0.5 fF; lowest +18.5 % | +31.1 % (+1.009 fF) at 5000 ps, 25 fF; lowest +1.5 % |
| B | rise | +4.9 % (+0.133 fF) at 5000 ps, 0.5 fF; lowest -1.6 % | +24.6 % (+0.841 fF) at 1057 ps, 0.5 fF; lowest -2.7 % |
| B | fall | +6.5 % (+0.138 fF) at 10 ps, 66.3 fF; lowest +0.4 % | +22.1 % (+0.734 fF) at 1057 ps, 2.17 fF; lowest -7.1 % |
| C | rise | +5.2 % (+0.140 fF) at 5000 ps, 0.5 fF; lowest -2.4 % | +21.1 % (+0.683 fF) at 1057 ps, 0.5 fF; lowest -2.2 % |
| C | fall | +4.3 % (+0.108 fF) at 5000 ps, 0.5 fF; lowest +0.2 % | +19.6 % (+0.628 fF) at 5000 ps, 25 fF; lowest -7.9 % |

## cs_aoi22_1

2.76 x 2.72 um; arcs: 4 combinational.

max_capacitance, with the input at the kit's max transition: Y 48.8 fF (the kit's sky130_fd_sc_hd__a22oi_1: 55.9 fF, ratio 0.87).

State-dependent arcs: one `when` group per sensitising side state beside the default group
(the worst state, for tools that ignore conditions). At the table's centre, the fastest state against the
default, and the largest shortfall of any state at any point (of 40 ps where the default is smaller: the
delay class's floor over its bound): what min analysis would lose without them.

| arc | table | states | fastest at centre | default | fastest | below default | largest over the table |
|---|---|---|---|---|---|---|---|
| A1->Y | cell_rise | 3 | A2&!B1&!B2 | 292.13 ps | 243.30 ps | 16.7 % | 27.3 % |
| A1->Y | cell_fall | 3 | A2&!B1&B2 | 235.69 ps | 218.39 ps | 7.3 % | 18.0 % |
| A2->Y | cell_rise | 3 | A1&!B1&!B2 | 307.32 ps | 259.20 ps | 15.7 % | 25.7 % |
| A2->Y | cell_fall | 3 | A1&!B1&B2 | 224.00 ps | 207.70 ps | 7.3 % | 16.6 % |
| B1->Y | cell_rise | 3 | !A1&!A2&B2 | 260.71 ps | 202.86 ps | 22.2 % | 38.3 % |
| B1->Y | cell_fall | 3 | !A1&!A2&B2 | 184.06 ps | 182.38 ps | 0.9 % | 4.6 % |
| B2->Y | cell_rise | 3 | !A1&!A2&B1 | 274.37 ps | 216.58 ps | 21.1 % | 35.9 % |
| B2->Y | cell_fall | 3 | !A1&!A2&B1 | 177.80 ps | 176.44 ps | 0.8 % | 3.9 % |

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | max_capacitance | 1 | Y max_capacitance | 1500.067 ps (ref 1500.000 ps) | +0.00 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 64 | B1->Y when !A1&!A2&B2 cell_rise | 1214.490 ps (ref 1232.533 ps) | -1.46 % | ±61.627 ps | 0.29 | pass |
| combinational | receiver tables | 64 | A1->Y when A2&!B1&!B2 receiver_capacitance2_rise | 2.9282 fF (ref 3.0345 fF) | -3.50 % | ±0.1517 fF | 0.70 | pass |
| combinational | AC | 80 | A1 rise held C2 (A2=0 B1=0 B2=0) | 1.8155 fF (ref 1.9184 fF) | -5.37 % | ±0.1918 fF | 0.54 | pass |
| combinational | replay | 40 | B1 fall replay strong | 2.1764 fF (ref 2.1115 fF) | +3.08 % | ±0.1056 fF | 0.62 | pass |
| combinational | receiver replay | 16 | A1 fall receiver replay | -33.938 ps (ref -32.321 ps) | -5.01 % | ±2.000 ps | 0.81 | pass |
| combinational | range | 24 | B1 fall_capacitance_range | 1.4414 fF (ref 1.4357 fF) | +0.40 % | ±0.0718 fF | 0.08 | pass |
| combinational | counts: timing_sense, when groups | 40 | every one at its want | - | 0 | = want | 0.00 | pass |

Miller part (as above), map [miller_cs_aoi22_1__ss_100C_1v60.svg](miller_cs_aoi22_1__ss_100C_1v60.svg):

| pin | edge | C1 | C2 |
|---|---|---|---|
| A1 | rise | +2.5 % (+0.062 fF) at 5000 ps, 0.5 fF; lowest -1.2 % | +23.9 % (+0.751 fF) at 2979 ps, 12.4 fF; lowest -13.5 % |
| A1 | fall | +5.2 % (+0.105 fF) at 10 ps, 48.8 fF; lowest -0.3 % | +23.0 % (+0.744 fF) at 1775 ps, 0.791 fF; lowest -9.5 % |
| A2 | rise | +4.8 % (+0.128 fF) at 5000 ps, 0.5 fF; lowest -1.3 % | +17.3 % (+0.523 fF) at 1057 ps, 0.5 fF; lowest -0.0 % |
| A2 | fall | +2.5 % (+0.053 fF) at 10 ps, 48.8 fF; lowest -0.4 % | +17.3 % (+0.529 fF) at 5000 ps, 12.4 fF; lowest -9.2 % |
| B1 | rise | +10.7 % (+0.224 fF) at 10 ps, 48.8 fF; lowest +2.7 % | +40.2 % (+1.357 fF) at 5000 ps, 30.9 fF; lowest +3.3 % |
| B1 | fall | +13.6 % (+0.336 fF) at 5000 ps, 0.5 fF; lowest +3.0 % | +34.0 % (+1.176 fF) at 5000 ps, 12.4 fF; lowest -4.4 % |
| B2 | rise | +6.4 % (+0.172 fF) at 5000 ps, 0.5 fF; lowest -0.9 % | +22.9 % (+0.757 fF) at 630 ps, 0.5 fF; lowest +0.0 % |
| B2 | fall | +4.5 % (+0.094 fF) at 10 ps, 48.8 fF; lowest -0.4 % | +22.9 % (+0.746 fF) at 5000 ps, 12.4 fF; lowest -12.5 % |

## cs_mux2_1

5.06 x 2.72 um; arcs: 4 combinational.

**Left out of the library at this corner** (above): no model of it is written; its sign-off and measurement are shown.

max_capacitance, with the input at the kit's max transition: X 130.4 fF (the kit's sky130_fd_sc_hd__mux2_1: 108.0 fF, ratio 1.21).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part: map [miller_cs_mux2_1__ss_100C_1v60.svg](miller_cs_mux2_1__ss_100C_1v60.svg); the measurements of a cell left out whole are in the full report (`build/flow/ss/report.md`).

## cs_mux2g_1

5.98 x 2.72 um; arcs: 4 combinational.

**Left out of the library at this corner** (above): no model of it is written; its sign-off and measurement are shown.

max_capacitance, with the input at the kit's max transition: X 130.4 fF (the kit's sky130_fd_sc_hd__mux2_1: 108.0 fF, ratio 1.21).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part: map [miller_cs_mux2g_1__ss_100C_1v60.svg](miller_cs_mux2g_1__ss_100C_1v60.svg); the measurements of a cell left out whole are in the full report (`build/flow/ss/report.md`).

## cs_einvp_1

2.76 x 2.72 um; arcs: 1 combinational, 1 three_state_disable, 1 three_state_enable.

max_capacitance, with the input at the kit's max transition: Z 58.2 fF (the kit's sky130_fd_sc_hd__einvp_1: 45.8 fF, ratio 1.27).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | AC | 3 | Z rise output capacitance | 1.6451 fF (ref 1.7239 fF) | -4.57 % | ±0.0862 fF | 0.91 | pass |
| cell | max_capacitance | 1 | Z max_capacitance | 1499.988 ps (ref 1500.000 ps) | -0.00 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 4 | A->Z cell_rise | 1070.915 ps (ref 1084.881 ps) | -1.29 % | ±54.244 ps | 0.26 | pass |
| combinational | receiver tables | 4 | A->Z receiver_capacitance2_fall | 2.8579 fF (ref 2.8974 fF) | -1.36 % | ±0.1449 fF | 0.27 | pass |
| combinational | AC | 4 | A rise held C1 (TE=0) | 2.4753 fF (ref 2.4569 fF) | +0.75 % | ±0.2457 fF | 0.07 | pass |
| combinational | replay | 10 | A fall replay strong | 2.2184 fF (ref 2.1580 fF) | +2.80 % | ±0.1079 fF | 0.56 | pass |
| combinational | receiver replay | 4 | A fall receiver replay | -33.597 ps (ref -32.122 ps) | -4.59 % | ±2.000 ps | 0.74 | pass |
| combinational | range | 6 | A fall_capacitance_range max | 2.4153 fF (ref 2.4124 fF) | +0.12 % | ±0.1206 fF | 0.02 | pass |
| combinational | timing_sense | 1 | A->Z timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| three_state_disable | second definition | 3 | TE->Z three_state_disable cell_fall | 54.887 ps (ref 63.084 ps) | -12.99 % | ±31.542 ps | 0.26 | pass |
| three_state_disable | NLDM midpoints | 2 | TE->Z three_state_disable cell_fall | 76.838 ps (ref 78.585 ps) | -2.22 % | ±3.929 ps | 0.44 | pass |
| three_state_disable | receiver tables | 2 | TE->Z three_state_disable receiver_capacitance2_fall | 3.8146 fF (ref 3.8354 fF) | -0.54 % | ±0.1918 fF | 0.11 | pass |
| three_state_disable | timing_sense | 1 | TE->Z three_state_disable timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| three_state_disable/three_state_enable | replay | 10 | TE rise replay weak | 3.0947 fF (ref 3.1652 fF) | -2.23 % | ±0.1583 fF | 0.45 | pass |
| three_state_enable | NLDM midpoints | 4 | TE->Z three_state_enable cell_fall | 31.576 ps (ref 33.312 ps) | -5.21 % | ±2.000 ps | 0.87 | pass |
| three_state_enable | receiver tables | 2 | TE->Z three_state_enable receiver_capacitance2_rise | 4.5592 fF (ref 4.6384 fF) | -1.71 % | ±0.2319 fF | 0.34 | pass |
| three_state_enable | timing_sense | 1 | TE->Z three_state_enable timing_sense positive_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (as above), map [miller_cs_einvp_1__ss_100C_1v60.svg](miller_cs_einvp_1__ss_100C_1v60.svg):

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +5.1 % (+0.133 fF) at 5000 ps, 0.5 fF; lowest +0.7 % | +16.2 % (+0.481 fF) at 630 ps, 0.5 fF; lowest +3.2 % |
| A | fall | +4.5 % (+0.092 fF) at 10 ps, 56.5 fF; lowest +0.6 % | +15.7 % (+0.466 fF) at 1057 ps, 0.5 fF; lowest -6.6 % |

## Library and design (sample_chain)

- Whole paths, max analysis: 14 paths, mean signed error +0.55 %, worst +2.27 % (s3_b2 rise -> y rise).
- Whole paths, min analysis: 14 paths, mean signed error -2.04 %, worst -5.06 % (s3_b2 fall -> y fall).

| check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|
| counts: deck setup, tools, contention, left out | 15 | every one at its want | - | 0 | = want | 0.00 | pass |
| input waveform | 2 | waveform inv1_r1k_c20f_fall fall | 1408.522 ps (ref 1408.520 ps) | +0.00 % | ±70.426 ps | 0.00 | pass |
| whole paths max | 14 | path sample_chain s3_b2 rise -> y rise (max) | 322.609 ps (ref 315.455 ps) | +2.27 % | ±31.545 ps | 0.23 | pass |
| whole paths min | 14 | path sample_chain s3_b2 fall -> y fall (min) | 275.883 ps (ref 290.573 ps) | -5.06 % | ±29.057 ps | 0.51 | pass |

Speed: [speed.md](speed.md). Not yet met or not yet built: [UNMET.md](../UNMET.md).
