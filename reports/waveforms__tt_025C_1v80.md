## Input waveforms side by side at tt: ramp and inv1_r1k_c20f

The corner's library characterised twice, each time checked by the same independent
simulations: before with **ramp** (linear ramps),
after with **inv1_r1k_c20f** (driver inv1_fast through 1 kOhm into 20 fF, its crossings at 23 levels of the swing, scaled per table transition).
Each figure below stands under both, before on the left.

### Receiver replay: driven-node delay and slew, worst condition per pin and edge

The drivers of spec/brief.tcl drive each input pin loaded by the cell and then by the written
two-segment model (replay_summary of the full report). Errors are the model's against each condition's
worst side state, the largest in magnitude with its condition; within the gate: the conditions whose
error is within the class's limit (delay 5 % or 2 ps, slew 5 % or 2 ps, the larger applies).

**Conditions within the delay and the slew gate: ramp 476 and 451 of 476; inv1_r1k_c20f 474 and 469 of 476.**

| cell | pin | edge | conditions | node delay error, ramp | node delay error, inv1_r1k_c20f | node slew error, ramp | node slew error, inv1_r1k_c20f | within the delay gate, ramp | inv1_r1k_c20f | within the slew gate, ramp | inv1_r1k_c20f |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cs_inv_1 | A | rise | 21 | -0.79 % (rise.inv8_1k.Y.switching.-.l0) | -0.86 % (rise.inv8_1k.Y.switching.-.l0) | -13.03 % (rise.inv1_10k.Y.switching.-.l0) | -9.01 % (rise.inv1_10k.Y.switching.-.l0) | 21 | 21 | 19 | 19 |
| cs_inv_1 | A | fall | 21 | +1.17 % (fall.inv8_fast.Y.switching.-.l0) | -1.29 % (fall.inv8_10k.Y.switching.-.l6) | -7.03 % (fall.inv1_10k.Y.switching.-.l0) | -5.09 % (fall.inv1_10k.Y.switching.-.l0) | 21 | 21 | 19 | 20 |
| cs_inv_8 | A | rise | 21 | +3.82 % (rise.inv8_fast.Y.switching.-.l0) | -3.65 % (rise.inv8_10k.Y.switching.-.l0) | -16.08 % (rise.inv8_fast.Y.switching.-.l0) | -11.10 % (rise.inv8_fast.Y.switching.-.l0) | 21 | 21 | 17 | 20 |
| cs_inv_8 | A | fall | 21 | -47.89 % (fall.inv8_1k.Y.switching.-.l16) | -52.04 % (fall.inv8_1k.Y.switching.-.l16) | -12.28 % (fall.inv8_10k.Y.switching.-.l8) | -8.17 % (fall.inv8_10k.Y.switching.-.l8) | 21 | 19 | 16 | 18 |
| cs_nand3_1 | A | rise | 28 | -0.93 % (rise.inv1_fast.Y.held.B1_C0.l6) | -1.33 % (rise.inv1_fast.Y.held.B1_C0.l5) | -4.58 % (rise.inv8_fast.Y.held.B1_C0.l6) | -3.15 % (rise.inv8_fast.Y.held.B1_C0.l5) | 28 | 28 | 28 | 28 |
| cs_nand3_1 | A | fall | 28 | -1.41 % (fall.inv8_1k.Y.held.B0_C0.l6) | -1.46 % (fall.inv8_10k.Y.held.B0_C0.l5) | -6.38 % (fall.inv1_10k.Y.switching.B1_C1.l0) | -4.70 % (fall.inv8_10k.Y.held.B0_C0.l5) | 28 | 28 | 24 | 28 |
| cs_nand3_1 | B | rise | 28 | -0.67 % (rise.inv8_1k.Y.switching.A1_C1.l6) | -0.77 % (rise.inv1_fast.Y.held.A0_C1.l5) | -5.19 % (rise.inv8_fast.Y.held.A0_C1.l6) | -3.64 % (rise.inv8_fast.Y.held.A0_C1.l5) | 28 | 28 | 28 | 28 |
| cs_nand3_1 | B | fall | 28 | -1.49 % (fall.inv8_10k.Y.held.A0_C1.l6) | -1.77 % (fall.inv8_10k.Y.held.A0_C1.l5) | -6.15 % (fall.inv1_fast.Y.held.A0_C1.l6) | -4.02 % (fall.inv8_10k.Y.switching.A1_C1.l0) | 28 | 28 | 26 | 28 |
| cs_nand3_1 | C | rise | 28 | -0.87 % (rise.inv8_1k.Y.switching.A1_B1.l6) | -0.92 % (rise.inv8_1k.Y.switching.A1_B1.l5) | -5.86 % (rise.inv8_fast.Y.held.A0_B1.l6) | -4.04 % (rise.inv8_fast.Y.held.A0_B1.l5) | 28 | 28 | 28 | 28 |
| cs_nand3_1 | C | fall | 28 | -1.29 % (fall.inv8_10k.Y.held.A0_B1.l6) | -1.48 % (fall.inv8_10k.Y.held.A0_B1.l5) | -5.30 % (fall.inv1_fast.Y.held.A0_B1.l6) | -3.39 % (fall.inv8_10k.Y.switching.A1_B1.l0) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | A1 | rise | 28 | -0.70 % (rise.inv8_10k.Y.held.A21_B11_B21.l5) | -0.96 % (rise.inv8_10k.Y.held.A21_B11_B21.l5) | -4.77 % (rise.inv8_fast.Y.held.A21_B11_B21.l5) | -3.32 % (rise.inv8_fast.Y.held.A21_B11_B21.l5) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | A1 | fall | 28 | -1.25 % (fall.inv8_1k.Y.held.A20_B11_B21.l5) | -1.52 % (fall.inv8_10k.Y.switching.A21_B11_B20.l0) | -4.84 % (fall.inv1_fast.Y.switching.A21_B11_B20.l0) | -3.14 % (fall.inv1_fast.Y.switching.A21_B11_B20.l0) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | A2 | rise | 28 | -0.92 % (rise.inv8_1k.Y.switching.A11_B10_B20.l10) | -0.97 % (rise.inv8_1k.Y.switching.A11_B10_B20.l10) | -5.15 % (rise.inv8_fast.Y.held.A10_B10_B20.l5) | -3.56 % (rise.inv8_fast.Y.held.A10_B10_B20.l5) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | A2 | fall | 28 | -1.18 % (fall.inv8_1k.Y.held.A10_B10_B20.l5) | -1.36 % (fall.inv8_10k.Y.held.A10_B10_B20.l5) | -4.78 % (fall.inv8_10k.Y.held.A11_B11_B21.l5) | -3.34 % (fall.inv8_10k.Y.held.A11_B11_B21.l5) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | B1 | rise | 28 | -1.52 % (rise.inv1_fast.Y.held.A10_A20_B20.l5) | -2.05 % (rise.inv1_fast.Y.held.A10_A20_B20.l5) | -7.29 % (rise.inv1_10k.Y.switching.A10_A21_B21.l0) | -4.25 % (rise.inv1_10k.Y.switching.A10_A21_B21.l0) | 28 | 28 | 26 | 28 |
| cs_aoi22_1 | B1 | fall | 28 | +1.18 % (fall.inv8_fast.Y.switching.A11_A20_B21.l0) | -1.42 % (fall.inv8_10k.Y.held.A11_A21_B21.l5) | -5.38 % (fall.inv1_10k.Y.switching.A10_A20_B21.l0) | -3.76 % (fall.inv1_10k.Y.switching.A10_A20_B21.l0) | 28 | 28 | 26 | 28 |
| cs_aoi22_1 | B2 | rise | 28 | -0.98 % (rise.inv8_1k.Y.switching.A10_A20_B11.l5) | -1.29 % (rise.inv8_10k.Y.held.A10_A20_B10.l5) | -5.85 % (rise.inv1_fast.Y.switching.A10_A21_B11.l0) | -3.80 % (rise.inv8_fast.Y.held.A10_A20_B10.l5) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | B2 | fall | 28 | -1.46 % (fall.inv8_10k.Y.held.A10_A20_B10.l5) | -1.72 % (fall.inv8_10k.Y.held.A10_A20_B10.l5) | -5.54 % (fall.inv1_fast.Y.held.A10_A20_B10.l5) | -3.70 % (fall.inv8_10k.Y.held.A10_A20_B10.l5) | 28 | 28 | 26 | 28 |

### Whole paths: OpenSTA vs ngspice

Error = (STA - ngspice) / ngspice, max analysis against the path's slowest state, min against its
fastest (the full report's design section); beyond: outside the path limit (10 %).

| analysis | paths | mean signed error, ramp | inv1_r1k_c20f | worst, ramp | inv1_r1k_c20f | beyond the limit, ramp | inv1_r1k_c20f |
|---|---|---|---|---|---|---|---|
| max | 36 | +0.83 % | +3.69 % | -8.32 % (f fall -> y4 fall) | +8.66 % (d fall -> y4 fall) | 0 | 0 |
| min | 36 | -10.02 % | -6.15 % | -18.88 % (a rise -> y4 rise) | -13.39 % (a rise -> y4 rise) | 24 | 4 |

Per-stage bias per cell and output edge (each stage once per path it is on): the mean stage error
with its range, and the change of the mean in points.

| cell, output edge | analysis | stages | ramp | inv1_r1k_c20f | change of the mean |
|---|---|---|---|---|---|
| cs_aoi22_1 fall | max | 17 | +2.11 % (+0.45 to +3.63 %) | +2.68 % (+1.69 to +5.42 %) | +0.57 |
| cs_aoi22_1 fall | min | 18 | -10.03 % (-15.06 to -5.84 %) | -9.28 % (-12.75 to -5.76 %) | +0.75 |
| cs_aoi22_1 rise | max | 18 | +5.47 % (+2.03 to +15.80 %) | +5.68 % (+2.23 to +15.23 %) | +0.21 |
| cs_aoi22_1 rise | min | 18 | -9.05 % (-11.69 to -6.14 %) | -8.23 % (-10.06 to -5.85 %) | +0.82 |
| cs_inv_1 fall | max | 12 | +0.32 % (-0.80 to +1.85 %) | +1.85 % (+0.66 to +3.46 %) | +1.53 |
| cs_inv_1 fall | min | 12 | -12.20 % (-15.49 to -8.57 %) | -7.15 % (-10.70 to -3.40 %) | +5.05 |
| cs_inv_1 rise | max | 12 | -1.29 % (-3.03 to +0.02 %) | +6.96 % (+4.96 to +8.58 %) | +8.25 |
| cs_inv_1 rise | min | 12 | -17.60 % (-20.70 to -14.17 %) | -8.13 % (-11.36 to -4.57 %) | +9.47 |
| cs_inv_8 fall | max | 4 | +1.71 % (+1.51 to +1.83 %) | +1.87 % (+1.67 to +2.00 %) | +0.17 |
| cs_inv_8 fall | min | 4 | -4.36 % (-4.50 to -4.22 %) | -4.73 % (-4.87 to -4.58 %) | -0.37 |
| cs_inv_8 rise | max | 4 | +2.85 % (+2.80 to +2.91 %) | +3.51 % (+3.45 to +3.57 %) | +0.65 |
| cs_inv_8 rise | min | 4 | -5.45 % (-5.90 to -4.14 %) | -6.09 % (-6.61 to -4.58 %) | -0.64 |
| cs_nand3_1 fall | max | 6 | -11.29 % (-22.47 to -3.30 %) | -8.01 % (-20.87 to +2.21 %) | +3.28 |
| cs_nand3_1 fall | min | 6 | -14.14 % (-18.93 to -9.99 %) | -6.82 % (-9.75 to -4.86 %) | +7.32 |
| cs_nand3_1 rise | max | 5 | -3.27 % (-3.90 to -2.18 %) | +8.34 % (+8.09 to +8.59 %) | +11.61 |
| cs_nand3_1 rise | min | 6 | +7.47 % (-24.26 to +29.83 %) | +19.71 % (-14.98 to +44.45 %) | +12.24 |
