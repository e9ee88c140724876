## Input waveforms side by side at ff: ramp and inv1_r1k_c20f

The corner's library characterised twice, each time checked by the same independent
simulations: before with **ramp** (linear ramps),
after with **inv1_r1k_c20f** (driver inv1_fast through 1 kOhm into 20 fF, its crossings at 23 levels of the swing, scaled per table transition).
Each figure below stands under both, before on the left.

### Receiver replay: driven-node delay and slew, worst condition per pin and edge

The drivers of spec/brief.tcl drive each input pin loaded by the cell and then by the written
two-segment model (replay_summary of the full report). Errors are the model's against each condition's
worst side state, the largest in magnitude with its condition; within the gate: the conditions whose
error is within the class's limit (delay 5 % or 2 ps, slew 5 % or 2 ps, the larger applies).

**Conditions within the delay and the slew gate: ramp 474 and 449 of 476; inv1_r1k_c20f 474 and 470 of 476.**

| cell | pin | edge | conditions | node delay error, ramp | node delay error, inv1_r1k_c20f | node slew error, ramp | node slew error, inv1_r1k_c20f | within the delay gate, ramp | inv1_r1k_c20f | within the slew gate, ramp | inv1_r1k_c20f |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cs_inv_1 | A | rise | 21 | -1.22 % (rise.inv1_1k.Y.switching.-.l0) | -1.63 % (rise.inv1_1k.Y.switching.-.l0) | -9.46 % (rise.inv8_10k.Y.switching.-.l0) | -5.38 % (rise.inv8_10k.Y.switching.-.l0) | 21 | 21 | 19 | 20 |
| cs_inv_1 | A | fall | 21 | -2.61 % (fall.inv8_10k.Y.switching.-.l12) | -3.06 % (fall.inv8_10k.Y.switching.-.l6) | -7.43 % (fall.inv1_10k.Y.switching.-.l0) | -5.20 % (fall.inv1_10k.Y.switching.-.l0) | 21 | 21 | 19 | 20 |
| cs_inv_8 | A | rise | 21 | +5.48 % (rise.inv8_fast.Y.switching.-.l0) | -6.04 % (rise.inv8_10k.Y.switching.-.l0) | -17.58 % (rise.inv8_fast.Y.switching.-.l0) | -12.38 % (rise.inv8_fast.Y.switching.-.l0) | 19 | 19 | 19 | 20 |
| cs_inv_8 | A | fall | 21 | +2.75 % (fall.inv8_fast.Y.switching.-.l0) | -2.90 % (fall.inv8_1k.Y.switching.-.l0) | -10.33 % (fall.inv8_fast.Y.switching.-.l0) | -5.50 % (fall.inv8_10k.Y.switching.-.l8) | 21 | 21 | 16 | 20 |
| cs_nand3_1 | A | rise | 28 | -1.18 % (rise.inv1_fast.Y.held.B1_C0.l6) | -1.69 % (rise.inv1_fast.Y.held.B1_C0.l6) | -6.06 % (rise.inv1_10k.Y.switching.B1_C1.l0) | -3.45 % (rise.inv8_fast.Y.switching.B1_C1.l12) | 28 | 28 | 27 | 28 |
| cs_nand3_1 | A | fall | 28 | -3.88 % (fall.inv8_10k.Y.held.B0_C0.l6) | -4.58 % (fall.inv8_10k.Y.held.B0_C0.l6) | -6.57 % (fall.inv1_10k.Y.switching.B1_C1.l0) | -4.55 % (fall.inv1_10k.Y.switching.B1_C1.l0) | 28 | 28 | 24 | 28 |
| cs_nand3_1 | B | rise | 28 | +1.07 % (rise.inv8_fast.Y.switching.A1_C1.l12) | -1.37 % (rise.inv1_1k.Y.switching.A1_C1.l0) | -5.23 % (rise.inv8_fast.Y.held.A0_C1.l6) | -3.08 % (rise.inv8_fast.Y.held.A0_C1.l6) | 28 | 28 | 28 | 28 |
| cs_nand3_1 | B | fall | 28 | -3.09 % (fall.inv8_10k.Y.held.A0_C1.l6) | -3.76 % (fall.inv8_10k.Y.held.A0_C1.l6) | -5.71 % (fall.inv1_10k.Y.switching.A1_C1.l0) | -3.97 % (fall.inv1_10k.Y.switching.A1_C1.l0) | 28 | 28 | 26 | 28 |
| cs_nand3_1 | C | rise | 28 | -1.28 % (rise.inv1_1k.Y.switching.A1_B1.l6) | -1.61 % (rise.inv1_1k.Y.switching.A1_B1.l0) | -5.68 % (rise.inv8_fast.Y.held.A0_B1.l6) | -3.34 % (rise.inv8_fast.Y.held.A0_B1.l6) | 28 | 28 | 26 | 28 |
| cs_nand3_1 | C | fall | 28 | -2.57 % (fall.inv8_10k.Y.held.A0_B1.l6) | -3.09 % (fall.inv8_10k.Y.held.A0_B1.l6) | -4.70 % (fall.inv1_10k.Y.switching.A1_B1.l0) | -3.22 % (fall.inv1_10k.Y.switching.A1_B1.l0) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | A1 | rise | 28 | +0.92 % (rise.inv8_fast.Y.switching.A21_B10_B20.l11) | -1.05 % (rise.inv8_10k.Y.held.A21_B11_B21.l5) | -5.28 % (rise.inv8_fast.Y.held.A21_B11_B21.l5) | -3.37 % (rise.inv8_fast.Y.held.A21_B11_B21.l5) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | A1 | fall | 28 | -2.95 % (fall.inv8_10k.Y.switching.A21_B11_B20.l0) | -3.63 % (fall.inv8_10k.Y.switching.A21_B11_B20.l0) | -4.19 % (fall.inv1_fast.Y.switching.A21_B11_B20.l0) | -2.56 % (fall.inv1_10k.Y.switching.A21_B11_B20.l0) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | A2 | rise | 28 | -1.43 % (rise.inv1_1k.Y.switching.A11_B10_B20.l11) | -1.73 % (rise.inv1_1k.Y.switching.A11_B10_B20.l10) | -5.17 % (rise.inv8_fast.Y.held.A10_B10_B20.l5) | -3.03 % (rise.inv8_fast.Y.held.A10_B10_B20.l5) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | A2 | fall | 28 | -2.63 % (fall.inv8_10k.Y.switching.A11_B10_B20.l11) | -3.20 % (fall.inv8_10k.Y.held.A10_B10_B20.l5) | -4.57 % (fall.inv1_10k.Y.held.A11_B11_B21.l5) | -3.03 % (fall.inv1_10k.Y.held.A11_B11_B21.l5) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | B1 | rise | 28 | -1.60 % (rise.inv1_fast.Y.held.A10_A20_B20.l5) | -2.38 % (rise.inv1_fast.Y.held.A10_A20_B20.l5) | -12.08 % (rise.inv1_10k.Y.switching.A10_A21_B21.l0) | -8.17 % (rise.inv1_10k.Y.switching.A10_A21_B21.l0) | 28 | 28 | 25 | 26 |
| cs_aoi22_1 | B1 | fall | 28 | -2.41 % (fall.inv8_10k.Y.held.A11_A21_B21.l5) | -3.29 % (fall.inv8_10k.Y.switching.A10_A20_B21.l0) | -5.70 % (fall.inv1_10k.Y.switching.A10_A20_B21.l0) | -3.84 % (fall.inv1_10k.Y.switching.A10_A20_B21.l0) | 28 | 28 | 26 | 28 |
| cs_aoi22_1 | B2 | rise | 28 | -1.54 % (rise.inv1_1k.Y.switching.A10_A20_B11.l5) | -1.88 % (rise.inv1_1k.Y.switching.A10_A20_B11.l0) | -7.01 % (rise.inv1_10k.Y.switching.A10_A21_B11.l0) | -4.11 % (rise.inv1_10k.Y.switching.A10_A21_B11.l0) | 28 | 28 | 26 | 28 |
| cs_aoi22_1 | B2 | fall | 28 | -3.13 % (fall.inv8_10k.Y.held.A10_A20_B10.l5) | -3.84 % (fall.inv8_10k.Y.held.A10_A20_B10.l5) | -4.59 % (fall.inv1_10k.Y.held.A10_A20_B10.l5) | -3.03 % (fall.inv1_10k.Y.held.A10_A20_B10.l5) | 28 | 28 | 28 | 28 |

### Whole paths: OpenSTA vs ngspice

Error = (STA - ngspice) / ngspice, max analysis against the path's slowest state, min against its
fastest (the full report's design section); beyond: outside the path limit (10 %).

| analysis | paths | mean signed error, ramp | inv1_r1k_c20f | worst, ramp | inv1_r1k_c20f | beyond the limit, ramp | inv1_r1k_c20f |
|---|---|---|---|---|---|---|---|
| max | 36 | +4.20 % | +7.25 % | +13.03 % (d fall -> y4 fall) | +13.84 % (d fall -> y4 fall) | 2 | 3 |
| min | 36 | -8.91 % | -5.81 % | -16.32 % (a rise -> y4 rise) | +19.09 % (f rise -> y4 rise) | 24 | 6 |

Per-stage bias per cell and output edge (each stage once per path it is on): the mean stage error
with its range, and the change of the mean in points.

| cell, output edge | analysis | stages | ramp | inv1_r1k_c20f | change of the mean |
|---|---|---|---|---|---|
| cs_aoi22_1 fall | max | 17 / 18 | +4.58 % (+3.31 to +6.32 %) | +5.38 % (+3.44 to +10.19 %) | +0.80 |
| cs_aoi22_1 fall | min | 18 | -9.54 % (-15.02 to -5.41 %) | -9.49 % (-13.65 to -5.66 %) | +0.05 |
| cs_aoi22_1 rise | max | 18 | +11.75 % (+7.54 to +22.17 %) | +11.74 % (+7.30 to +21.36 %) | -0.01 |
| cs_aoi22_1 rise | min | 18 | -10.94 % (-13.56 to -7.78 %) | -10.10 % (-12.89 to -7.26 %) | +0.84 |
| cs_inv_1 fall | max | 12 | +1.65 % (+1.22 to +2.68 %) | +2.80 % (+2.42 to +3.79 %) | +1.15 |
| cs_inv_1 fall | min | 12 | -8.61 % (-10.98 to -6.02 %) | -5.24 % (-7.67 to -2.64 %) | +3.37 |
| cs_inv_1 rise | max | 12 | -1.39 % (-2.62 to -0.48 %) | +8.56 % (+6.18 to +10.18 %) | +9.95 |
| cs_inv_1 rise | min | 12 | -15.24 % (-17.92 to -12.11 %) | -6.48 % (-9.71 to -3.33 %) | +8.76 |
| cs_inv_8 fall | max | 4 | +3.35 % (+2.93 to +3.61 %) | +3.53 % (+3.11 to +3.80 %) | +0.18 |
| cs_inv_8 fall | min | 4 | -5.47 % (-5.76 to -5.17 %) | -5.44 % (-5.74 to -5.13 %) | +0.03 |
| cs_inv_8 rise | max | 4 | +7.07 % (+7.04 to +7.10 %) | +8.00 % (+7.97 to +8.03 %) | +0.93 |
| cs_inv_8 rise | min | 4 | -6.08 % (-7.01 to -5.11 %) | -6.80 % (-7.86 to -5.70 %) | -0.72 |
| cs_nand3_1 fall | max | 6 | -9.53 % (-23.71 to +0.67 %) | -7.67 % (-22.74 to +3.61 %) | +1.86 |
| cs_nand3_1 fall | min | 6 | -12.37 % (-16.05 to -8.83 %) | -6.45 % (-8.87 to -4.85 %) | +5.92 |
| cs_nand3_1 rise | max | 5 / 6 | -2.73 % (-3.11 to -1.98 %) | +10.08 % (+9.25 to +12.93 %) | +12.82 |
| cs_nand3_1 rise | min | 6 | +16.08 % (-19.35 to +40.78 %) | +26.82 % (-11.17 to +55.05 %) | +10.74 |
