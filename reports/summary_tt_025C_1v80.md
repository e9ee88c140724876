# chargesheet at tt (sky130_fd_sc_hd__tt_025C_1v80): summary

VDD 1.8 V, 25.0 C, RC nominal; cells written: cs_inv_1, cs_nand3_1, cs_aoi22_1, cs_mux2g_1, cs_einvp_1; left out of the library: cs_inv_8, cs_mux2_1. Written by `tclsh bin/chargesheet run -publish` from the project's own runs. **749 gates on what was written: 0 failed. 6 model(s) left out of the library** (below, and [UNMET.md](../UNMET.md)). Made by run tt-20261219T212100-18840.

Left out of the library (each model whose accuracy gate missed; the gates below check what was written):

| item | unit | gates missed | worst gate | figure | error | bound |
|---|---|---|---|---|---|---|
| cs_inv_1 A receiver_capacitance | receiver | 2 | tt: cs_inv_1 A rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs) | 60.293 ps (ref 66.264 ps) | -9.01 % | ±3.313 ps |
| cs_inv_8 | cell | 10 | tt: cs_inv_8 A rise replay weak: written rise_capacitance vs delay-equivalent cap | 15.7567 fF (ref 18.7031 fF) | -15.75 % | ±0.9352 fF |
| cs_mux2_1 | cell | 16 | tt: cs_mux2_1 A0 fall receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 56 runs) | 68.653 ps (ref 97.909 ps) | -29.88 % | ±4.895 ps |
| cs_mux2g_1 A0 receiver_capacitance | receiver | 2 | tt: cs_mux2g_1 A0 rise held C2 (A1=1 S=1): pincap at the slowest transition vs AC | 2.2924 fF (ref 2.0587 fF) | +11.35 % | ±0.2059 fF |
| cs_mux2g_1 A1 receiver_capacitance | receiver | 2 | tt: cs_mux2g_1 A1 rise held C2 (A0=1 S=0): pincap at the slowest transition vs AC | 2.0933 fF (ref 1.8595 fF) | +12.58 % | ±0.1859 fF |
| cs_mux2g_1 S receiver_capacitance | receiver | 2 | tt: cs_mux2g_1 S rise held C2 (A0=1 A1=1): pincap at the slowest transition vs AC | 2.2092 fF (ref 1.9444 fF) | +13.62 % | ±0.1944 fF |

Per cell, arc kind (Liberty timing_type; "cell": the whole cell) and check: the worst gate (largest error relative to its bound), its figure beside the reference, and the result (pass or FAIL). The full tables (every receiver table, replay and range condition, every path) are in the build folder: `build/flow/tt/report.md`, written by every run. Per cell and pin, the Miller part (switching - held) as a share of the switching C1 and C2: the largest over the transition x load table, and the lowest.

## cs_inv_1

1.84 x 2.72 um; arcs: 1 combinational.

Left out of the library at this corner (above): cs_inv_1 A receiver_capacitance.

max_capacitance, with the input at the kit's max transition: Y 130.3 fF (the kit's sky130_fd_sc_hd__inv_1: 181.3 fF, ratio 0.72).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | max_capacitance | 1 | Y max_capacitance | 1500.089 ps (ref 1500.000 ps) | +0.01 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 4 | A->Y cell_fall | 162.490 ps (ref 164.679 ps) | -1.33 % | ±8.234 ps | 0.27 | pass |
| combinational | replay | 10 | A fall replay strong | 2.1836 fF (ref 2.1113 fF) | +3.42 % | ±0.1056 fF | 0.68 | pass |
| combinational | range | 6 | A fall_capacitance_range max | 2.4395 fF (ref 2.4375 fF) | +0.08 % | ±0.1219 fF | 0.02 | pass |
| combinational | timing_sense | 1 | A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (as above), map [miller_cs_inv_1__tt_025C_1v80.svg](miller_cs_inv_1__tt_025C_1v80.svg):

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +8.0 % (+0.208 fF) at 1500 ps, 0.5 fF; lowest -9.9 % | +31.9 % (+1.045 fF) at 122 ps, 0.5 fF; lowest +0.1 % |
| A | fall | +3.1 % (+0.075 fF) at 1500 ps, 0.5 fF; lowest -4.7 % | +30.3 % (+0.973 fF) at 1500 ps, 8.07 fF; lowest +0.1 % |

## cs_inv_8

4.60 x 2.72 um; arcs: 1 combinational.

**Left out of the library at this corner** (above): no model of it is written; its sign-off and measurement are shown.

max_capacitance, with the input at the kit's max transition: Y 1019.4 fF (the kit's sky130_fd_sc_hd__inv_8: 1035.5 fF, ratio 0.98).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part: map [miller_cs_inv_8__tt_025C_1v80.svg](miller_cs_inv_8__tt_025C_1v80.svg); the measurements of a cell left out whole are in the full report (`build/flow/tt/report.md`).

## cs_nand3_1

2.30 x 2.72 um; arcs: 3 combinational.

max_capacitance, with the input at the kit's max transition: Y 111.7 fF (the kit's sky130_fd_sc_hd__nand3_1: 146.5 fF, ratio 0.76).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | max_capacitance | 1 | Y max_capacitance | 1500.003 ps (ref 1500.000 ps) | +0.00 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 12 | A->Y cell_rise | 642.607 ps (ref 649.767 ps) | -1.10 % | ±32.488 ps | 0.22 | pass |
| combinational | receiver tables | 12 | A->Y receiver_capacitance2_rise | 3.1464 fF (ref 3.2248 fF) | -2.43 % | ±0.1612 fF | 0.49 | pass |
| combinational | AC | 36 | A rise held C2 (B=1 C=0) | 1.7913 fF (ref 1.9343 fF) | -7.39 % | ±0.1934 fF | 0.74 | pass |
| combinational | replay | 30 | B fall replay strong | 2.3293 fF (ref 2.2354 fF) | +4.20 % | ±0.1118 fF | 0.84 | pass |
| combinational | receiver replay | 12 | A fall receiver replay | 41.500 ps (ref 43.508 ps) | -4.61 % | ±2.175 ps | 0.92 | pass |
| combinational | range | 18 | B fall_capacitance_range min | 1.5021 fF (ref 1.5053 fF) | -0.21 % | ±0.0753 fF | 0.04 | pass |
| combinational | timing_sense | 3 | A->Y timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (as above), map [miller_cs_nand3_1__tt_025C_1v80.svg](miller_cs_nand3_1__tt_025C_1v80.svg):

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +7.7 % (+0.197 fF) at 1500 ps, 0.5 fF; lowest -0.3 % | +45.2 % (+1.484 fF) at 1500 ps, 9.56 fF; lowest -2.4 % |
| A | fall | +27.0 % (+0.663 fF) at 1500 ps, 0.5 fF; lowest +21.0 % | +30.3 % (+0.996 fF) at 651 ps, 1.34 fF; lowest +1.2 % |
| B | rise | +4.8 % (+0.134 fF) at 1500 ps, 0.5 fF; lowest -1.8 % | +24.3 % (+0.832 fF) at 429 ps, 0.5 fF; lowest -6.1 % |
| B | fall | +8.0 % (+0.174 fF) at 10 ps, 112 fF; lowest +2.1 % | +21.1 % (+0.710 fF) at 651 ps, 0.818 fF; lowest -8.1 % |
| C | rise | +5.2 % (+0.143 fF) at 1500 ps, 0.5 fF; lowest -2.5 % | +21.2 % (+0.688 fF) at 651 ps, 0.5 fF; lowest -1.0 % |
| C | fall | +4.3 % (+0.093 fF) at 10 ps, 112 fF; lowest +1.9 % | +18.3 % (+0.595 fF) at 1500 ps, 5.84 fF; lowest -9.0 % |

## cs_aoi22_1

2.76 x 2.72 um; arcs: 4 combinational.

max_capacitance, with the input at the kit's max transition: Y 62.9 fF (the kit's sky130_fd_sc_hd__a22oi_1: 88.8 fF, ratio 0.71).

State-dependent arcs: one `when` group per sensitising side state beside the default group
(the worst state, for tools that ignore conditions). At the table's centre, the fastest state against the
default, and the largest shortfall of any state at any point (of 40 ps where the default is smaller: the
delay class's floor over its bound): what min analysis would lose without them.

| arc | table | states | fastest at centre | default | fastest | below default | largest over the table |
|---|---|---|---|---|---|---|---|
| A1->Y | cell_rise | 3 | A2&!B1&!B2 | 214.84 ps | 175.23 ps | 18.4 % | 27.7 % |
| A1->Y | cell_fall | 3 | A2&!B1&B2 | 134.48 ps | 124.28 ps | 7.6 % | 18.6 % |
| A2->Y | cell_rise | 3 | A1&!B1&!B2 | 223.86 ps | 185.77 ps | 17.0 % | 25.4 % |
| A2->Y | cell_fall | 3 | A1&!B1&B2 | 128.63 ps | 118.93 ps | 7.5 % | 17.2 % |
| B1->Y | cell_rise | 3 | !A1&!A2&B2 | 190.00 ps | 145.71 ps | 23.3 % | 38.4 % |
| B1->Y | cell_fall | 3 | !A1&!A2&B2 | 106.21 ps | 105.13 ps | 1.0 % | 4.4 % |
| B2->Y | cell_rise | 3 | !A1&!A2&B1 | 197.61 ps | 154.03 ps | 22.1 % | 35.3 % |
| B2->Y | cell_fall | 3 | !A1&!A2&B1 | 103.13 ps | 102.23 ps | 0.9 % | 3.6 % |

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | max_capacitance | 1 | Y max_capacitance | 1500.070 ps (ref 1500.000 ps) | +0.00 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 64 | B1->Y when !A1&A2&B2 cell_fall | 408.836 ps (ref 413.741 ps) | -1.19 % | ±20.687 ps | 0.24 | pass |
| combinational | receiver tables | 64 | A1->Y when A2&!B1&!B2 receiver_capacitance2_rise | 3.0116 fF (ref 3.1019 fF) | -2.91 % | ±0.1551 fF | 0.58 | pass |
| combinational | AC | 80 | A1 rise held C2 (A2=0 B1=0 B2=0) | 1.7964 fF (ref 1.8984 fF) | -5.37 % | ±0.1898 fF | 0.54 | pass |
| combinational | replay | 40 | B1 fall replay strong | 2.2042 fF (ref 2.1140 fF) | +4.27 % | ±0.1057 fF | 0.85 | pass |
| combinational | receiver replay | 16 | B1 rise receiver replay | 56.395 ps (ref 58.897 ps) | -4.25 % | ±2.945 ps | 0.85 | pass |
| combinational | range | 24 | B2 rise_capacitance_range min | 1.4863 fF (ref 1.4919 fF) | -0.38 % | ±0.0746 fF | 0.08 | pass |
| combinational | counts: timing_sense, when groups | 40 | every one at its want | - | 0 | = want | 0.00 | pass |

Miller part (as above), map [miller_cs_aoi22_1__tt_025C_1v80.svg](miller_cs_aoi22_1__tt_025C_1v80.svg):

| pin | edge | C1 | C2 |
|---|---|---|---|
| A1 | rise | +2.6 % (+0.066 fF) at 1500 ps, 0.5 fF; lowest -1.6 % | +23.8 % (+0.754 fF) at 1500 ps, 14.7 fF; lowest -15.5 % |
| A1 | fall | +6.1 % (+0.125 fF) at 10 ps, 62.9 fF; lowest +1.2 % | +21.5 % (+0.707 fF) at 1500 ps, 1.31 fF; lowest -11.1 % |
| A2 | rise | +4.8 % (+0.129 fF) at 1500 ps, 0.5 fF; lowest -1.0 % | +17.1 % (+0.518 fF) at 429 ps, 0.5 fF; lowest +0.8 % |
| A2 | fall | +3.6 % (+0.081 fF) at 15 ps, 62.9 fF; lowest +1.1 % | +15.8 % (+0.497 fF) at 1500 ps, 0.811 fF; lowest -10.8 % |
| B1 | rise | +11.5 % (+0.307 fF) at 1500 ps, 0.5 fF; lowest +3.2 % | +38.4 % (+1.305 fF) at 988 ps, 9.09 fF; lowest +3.6 % |
| B1 | fall | +9.3 % (+0.195 fF) at 10 ps, 62.9 fF; lowest +3.6 % | +33.7 % (+1.181 fF) at 1500 ps, 2.13 fF; lowest -4.4 % |
| B2 | rise | +6.5 % (+0.178 fF) at 1500 ps, 0.5 fF; lowest -0.9 % | +22.3 % (+0.741 fF) at 282 ps, 0.5 fF; lowest -0.5 % |
| B2 | fall | +5.5 % (+0.117 fF) at 10 ps, 62.9 fF; lowest +1.3 % | +21.9 % (+0.727 fF) at 1500 ps, 1.31 fF; lowest -13.6 % |

## cs_mux2_1

5.06 x 2.72 um; arcs: 4 combinational.

**Left out of the library at this corner** (above): no model of it is written; its sign-off and measurement are shown.

max_capacitance, with the input at the kit's max transition: X 163.8 fF (the kit's sky130_fd_sc_hd__mux2_1: 173.0 fF, ratio 0.95).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | sign-off | 4 | Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part: map [miller_cs_mux2_1__tt_025C_1v80.svg](miller_cs_mux2_1__tt_025C_1v80.svg); the measurements of a cell left out whole are in the full report (`build/flow/tt/report.md`).

## cs_mux2g_1

5.98 x 2.72 um; arcs: 4 combinational.

Left out of the library at this corner (above): cs_mux2g_1 A0 receiver_capacitance; cs_mux2g_1 A1 receiver_capacitance; cs_mux2g_1 S receiver_capacitance.

max_capacitance, with the input at the kit's max transition: X 163.9 fF (the kit's sky130_fd_sc_hd__mux2_1: 173.0 fF, ratio 0.95).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | max_capacitance | 1 | X max_capacitance | 1500.004 ps (ref 1500.000 ps) | +0.00 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 40 | S->X positive_unate rise_transition | 30.895 ps (ref 31.443 ps) | -1.74 % | ±2.000 ps | 0.27 | pass |
| combinational | replay | 30 | A1 fall replay strong | 1.5994 fF (ref 1.5480 fF) | +3.32 % | ±0.0774 fF | 0.66 | pass |
| combinational | range | 18 | S rise_capacitance_range min | 1.5738 fF (ref 1.5815 fF) | -0.49 % | ±0.0791 fF | 0.10 | pass |
| combinational | counts: timing_sense, when groups | 23 | every one at its want | - | 0 | = want | 0.00 | pass |

Miller part (as above), map [miller_cs_mux2g_1__tt_025C_1v80.svg](miller_cs_mux2g_1__tt_025C_1v80.svg):

| pin | edge | C1 | C2 |
|---|---|---|---|
| A0 | rise | +1.0 % (+0.020 fF) at 35 ps, 164 fF; lowest -1.4 % | +2.0 % (+0.047 fF) at 1500 ps, 5.59 fF; lowest -11.0 % |
| A0 | fall | +0.6 % (+0.010 fF) at 15 ps, 164 fF; lowest -0.5 % | +0.7 % (+0.014 fF) at 10 ps, 164 fF; lowest -13.7 % |
| A1 | rise | +1.1 % (+0.019 fF) at 35 ps, 164 fF; lowest -1.5 % | +2.1 % (+0.045 fF) at 1500 ps, 5.59 fF; lowest -11.2 % |
| A1 | fall | +0.6 % (+0.010 fF) at 10 ps, 164 fF; lowest -0.5 % | +0.6 % (+0.011 fF) at 10 ps, 0.5 fF; lowest -14.0 % |
| S | rise | +0.0 % (+0.000 fF) at 10 ps, 164 fF; lowest -0.0 % | +0.6 % (+0.014 fF) at 282 ps, 0.5 fF; lowest -0.2 % |
| S | fall | +0.0 % (+0.000 fF) at 122 ps, 3.45 fF; lowest -0.0 % | +0.6 % (+0.014 fF) at 651 ps, 164 fF; lowest -0.3 % |

## cs_einvp_1

2.76 x 2.72 um; arcs: 1 combinational, 1 three_state_disable, 1 three_state_enable.

max_capacitance, with the input at the kit's max transition: Z 75.7 fF (the kit's sky130_fd_sc_hd__einvp_1: 76.9 fF, ratio 0.98).

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | AC | 3 | Z rise output capacitance | 1.5484 fF (ref 1.6094 fF) | -3.79 % | ±0.0805 fF | 0.76 | pass |
| cell | max_capacitance | 1 | Z max_capacitance | 1499.869 ps (ref 1500.000 ps) | -0.01 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 4 | A->Z cell_fall | 421.951 ps (ref 426.781 ps) | -1.13 % | ±21.339 ps | 0.23 | pass |
| combinational | receiver tables | 4 | A->Z receiver_capacitance2_rise | 2.7062 fF (ref 2.6747 fF) | +1.18 % | ±0.1337 fF | 0.24 | pass |
| combinational | AC | 4 | A rise held C1 (TE=0) | 2.5197 fF (ref 2.5080 fF) | +0.47 % | ±0.2508 fF | 0.05 | pass |
| combinational | replay | 10 | A fall replay strong | 2.2446 fF (ref 2.1600 fF) | +3.92 % | ±0.1080 fF | 0.78 | pass |
| combinational | receiver replay | 4 | A fall receiver replay | 37.330 ps (ref 38.936 ps) | -4.13 % | ±2.000 ps | 0.80 | pass |
| combinational | range | 6 | A fall_capacitance_range max | 2.4688 fF (ref 2.4674 fF) | +0.06 % | ±0.1234 fF | 0.01 | pass |
| combinational | timing_sense | 1 | A->Z timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| three_state_disable | second definition | 3 | TE->Z three_state_disable cell_fall | 42.280 ps (ref 51.973 ps) | -18.65 % | ±25.987 ps | 0.37 | pass |
| three_state_disable | NLDM midpoints | 2 | TE->Z three_state_disable cell_fall | 62.487 ps (ref 63.590 ps) | -1.74 % | ±3.180 ps | 0.35 | pass |
| three_state_disable | receiver tables | 2 | TE->Z three_state_disable receiver_capacitance2_fall | 3.8085 fF (ref 3.8272 fF) | -0.49 % | ±0.1914 fF | 0.10 | pass |
| three_state_disable | timing_sense | 1 | TE->Z three_state_disable timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| three_state_disable/three_state_enable | replay | 10 | TE rise replay weak | 3.1187 fF (ref 3.1973 fF) | -2.46 % | ±0.1599 fF | 0.49 | pass |
| three_state_enable | NLDM midpoints | 4 | TE->Z three_state_enable cell_fall | 154.024 ps (ref 158.654 ps) | -2.92 % | ±7.933 ps | 0.58 | pass |
| three_state_enable | receiver tables | 2 | TE->Z three_state_enable receiver_capacitance2_rise | 4.3583 fF (ref 4.2914 fF) | +1.56 % | ±0.2146 fF | 0.31 | pass |
| three_state_enable | timing_sense | 1 | TE->Z three_state_enable timing_sense positive_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

Miller part (as above), map [miller_cs_einvp_1__tt_025C_1v80.svg](miller_cs_einvp_1__tt_025C_1v80.svg):

| pin | edge | C1 | C2 |
|---|---|---|---|
| A | rise | +5.2 % (+0.137 fF) at 1500 ps, 0.5 fF; lowest +1.3 % | +15.8 % (+0.468 fF) at 282 ps, 0.5 fF; lowest +0.9 % |
| A | fall | +5.1 % (+0.108 fF) at 10 ps, 74.1 fF; lowest +1.7 % | +15.0 % (+0.454 fF) at 1500 ps, 3.69 fF; lowest -8.8 % |

## Library and design (sample_chain)

- Whole paths, max analysis: 20 paths, mean signed error +0.88 %, worst +2.92 % (s3_b1 rise -> y rise).
- Whole paths, min analysis: 20 paths, mean signed error -0.54 %, worst -3.03 % (s3_b2 fall -> y fall).

Arcs with both senses (a MUX2's select), OpenSTA against ngspice on the paths the form changes: written as **one group per sense** (each with its state's `when` group), and as **one non_unate group** (measured on the same simulation, not written).

- max: one group per sense worst +1.06 %; one non_unate group worst +11.14 %.

- Select stages (8): the tables (data pins on ideal sources) against the simulated stage (data pins held by the design's cells), -0.59 to -0.27 % (every path: the full report).

| check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|
| counts: deck setup, tools, contention, left out | 15 | every one at its want | - | 0 | = want | 0.00 | pass |
| input waveform | 2 | waveform inv1_r1k_c20f_fall fall | 234.919 ps (ref 234.919 ps) | +0.00 % | ±11.746 ps | 0.00 | pass |
| whole paths max | 20 | path sample_chain s3_b1 rise -> y rise (max) | 395.727 ps (ref 384.486 ps) | +2.92 % | ±38.449 ps | 0.29 | pass |
| whole paths min | 20 | path sample_chain s3_b2 fall -> y fall (min) | 327.828 ps (ref 338.064 ps) | -3.03 % | ±33.806 ps | 0.30 | pass |

Speed: [speed.md](speed.md). Not yet met or not yet built: [UNMET.md](../UNMET.md).
