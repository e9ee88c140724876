## Input waveforms side by side at ss: ramp and inv1_r1k_c20f

The corner's library characterised twice, each time checked by the same independent
simulations: before with **ramp** (linear ramps),
after with **inv1_r1k_c20f** (driver inv1_fast through 1 kOhm into 20 fF, its crossings at 23 levels of the swing, scaled per table transition).
Each figure below stands under both, before on the left.

### Receiver replay: driven-node delay and slew, worst condition per pin and edge

The drivers of spec/brief.tcl drive each input pin loaded by the cell and then by the written
two-segment model (replay_summary of the full report). Errors are the model's against each condition's
worst side state, the largest in magnitude with its condition; within the gate: the conditions whose
error is within the class's limit (delay 5 % or 2 ps, slew 5 % or 2 ps, the larger applies).

**Conditions within the delay and the slew gate: ramp 475 and 462 of 476; inv1_r1k_c20f 475 and 471 of 476.**

| cell | pin | edge | conditions | node delay error, ramp | node delay error, inv1_r1k_c20f | node slew error, ramp | node slew error, inv1_r1k_c20f | within the delay gate, ramp | inv1_r1k_c20f | within the slew gate, ramp | inv1_r1k_c20f |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cs_inv_1 | A | rise | 21 | -0.63 % (rise.inv8_1k.Y.switching.-.l0) | -0.69 % (rise.inv8_1k.Y.switching.-.l0) | -7.07 % (rise.inv1_10k.Y.switching.-.l0) | -4.25 % (rise.inv1_10k.Y.switching.-.l0) | 21 | 21 | 20 | 21 |
| cs_inv_1 | A | fall | 21 | -5.25 % (fall.inv8_1k.Y.switching.-.l0) | -5.35 % (fall.inv8_1k.Y.switching.-.l0) | -5.47 % (fall.inv1_10k.Y.switching.-.l0) | -3.95 % (fall.inv1_10k.Y.switching.-.l0) | 21 | 21 | 20 | 21 |
| cs_inv_8 | A | rise | 21 | +3.39 % (rise.inv8_fast.Y.switching.-.l0) | +2.02 % (rise.inv8_fast.Y.switching.-.l0) | -14.39 % (rise.inv8_fast.Y.switching.-.l0) | -9.87 % (rise.inv8_fast.Y.switching.-.l0) | 21 | 21 | 17 | 19 |
| cs_inv_8 | A | fall | 21 | -4.06 % (fall.inv8_1k.Y.switching.-.l0) | -4.37 % (fall.inv8_1k.Y.switching.-.l0) | -15.51 % (fall.inv8_10k.Y.switching.-.l8) | -8.81 % (fall.inv8_10k.Y.switching.-.l7) | 21 | 21 | 17 | 18 |
| cs_nand3_1 | A | rise | 28 | -0.53 % (rise.inv1_fast.Y.held.B1_C0.l5) | -1.03 % (rise.inv1_fast.Y.held.B1_C0.l5) | -4.09 % (rise.inv8_fast.Y.held.B1_C0.l5) | -3.04 % (rise.inv8_fast.Y.held.B1_C0.l5) | 28 | 28 | 28 | 28 |
| cs_nand3_1 | A | fall | 28 | -5.95 % (fall.inv8_1k.Y.switching.B1_C1.l0) | -6.13 % (fall.inv8_1k.Y.switching.B1_C1.l0) | -5.71 % (fall.inv1_fast.Y.held.B0_C0.l5) | -4.19 % (fall.inv1_10k.Y.held.B0_C0.l5) | 27 | 27 | 25 | 28 |
| cs_nand3_1 | B | rise | 28 | -0.61 % (rise.inv8_1k.Y.switching.A1_C1.l11) | -0.65 % (rise.inv8_1k.Y.switching.A1_C1.l10) | -4.65 % (rise.inv8_fast.Y.held.A0_C1.l5) | -3.31 % (rise.inv8_fast.Y.held.A0_C1.l5) | 28 | 28 | 28 | 28 |
| cs_nand3_1 | B | fall | 28 | -5.41 % (fall.inv8_1k.Y.switching.A1_C1.l0) | -5.57 % (fall.inv8_1k.Y.switching.A1_C1.l0) | -5.66 % (fall.inv1_fast.Y.held.A0_C1.l5) | -4.15 % (fall.inv1_fast.Y.held.A0_C1.l5) | 28 | 28 | 28 | 28 |
| cs_nand3_1 | C | rise | 28 | -0.79 % (rise.inv8_1k.Y.switching.A1_B1.l11) | -0.84 % (rise.inv8_1k.Y.switching.A1_B1.l5) | -4.89 % (rise.inv8_fast.Y.held.A0_B1.l5) | -3.50 % (rise.inv8_fast.Y.held.A0_B1.l5) | 28 | 28 | 28 | 28 |
| cs_nand3_1 | C | fall | 28 | -4.82 % (fall.inv8_1k.Y.held.A0_B1.l5) | -4.90 % (fall.inv8_1k.Y.held.A0_B1.l5) | -4.72 % (fall.inv1_fast.Y.held.A0_B1.l5) | -3.31 % (fall.inv1_fast.Y.held.A0_B1.l5) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | A1 | rise | 28 | -0.44 % (rise.inv8_10k.Y.held.A21_B11_B21.l5) | -0.60 % (rise.inv8_10k.Y.held.A21_B11_B21.l5) | -4.58 % (rise.inv8_fast.Y.held.A21_B11_B21.l5) | -3.36 % (rise.inv8_fast.Y.held.A21_B11_B21.l5) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | A1 | fall | 28 | -4.87 % (fall.inv8_1k.Y.held.A20_B11_B21.l5) | -5.01 % (fall.inv8_1k.Y.held.A20_B11_B21.l5) | -4.24 % (fall.inv1_fast.Y.switching.A21_B11_B20.l0) | -2.97 % (fall.inv1_fast.Y.switching.A21_B11_B20.l0) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | A2 | rise | 28 | -0.84 % (rise.inv8_1k.Y.switching.A11_B10_B20.l10) | -0.89 % (rise.inv8_1k.Y.switching.A11_B10_B20.l10) | -4.58 % (rise.inv8_fast.Y.switching.A11_B10_B20.l10) | -3.19 % (rise.inv8_fast.Y.switching.A11_B10_B20.l10) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | A2 | fall | 28 | -4.63 % (fall.inv8_1k.Y.held.A10_B10_B20.l5) | -4.70 % (fall.inv8_1k.Y.held.A10_B10_B20.l5) | -4.46 % (fall.inv1_fast.Y.held.A10_B10_B20.l5) | -3.08 % (fall.inv1_fast.Y.held.A10_B10_B20.l5) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | B1 | rise | 28 | -1.19 % (rise.inv1_fast.Y.held.A10_A20_B20.l5) | -1.63 % (rise.inv1_fast.Y.held.A10_A20_B20.l5) | -4.78 % (rise.inv1_10k.Y.switching.A10_A21_B21.l0) | -3.37 % (rise.inv8_fast.Y.held.A10_A20_B20.l5) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | B1 | fall | 28 | -4.24 % (fall.inv8_1k.Y.switching.A10_A20_B21.l0) | -4.34 % (fall.inv8_1k.Y.switching.A10_A20_B21.l0) | -4.48 % (fall.inv1_10k.Y.switching.A10_A20_B21.l0) | -3.16 % (fall.inv1_10k.Y.switching.A10_A20_B21.l0) | 28 | 28 | 28 | 28 |
| cs_aoi22_1 | B2 | rise | 28 | -0.88 % (rise.inv8_1k.Y.switching.A10_A20_B11.l5) | -0.99 % (rise.inv1_fast.Y.held.A10_A20_B10.l5) | -5.48 % (rise.inv1_10k.Y.switching.A10_A21_B11.l0) | -3.63 % (rise.inv8_fast.Y.held.A10_A20_B10.l5) | 28 | 28 | 27 | 28 |
| cs_aoi22_1 | B2 | fall | 28 | -4.59 % (fall.inv8_1k.Y.held.A10_A20_B10.l5) | -4.69 % (fall.inv8_1k.Y.held.A10_A20_B10.l5) | -5.26 % (fall.inv1_fast.Y.held.A10_A20_B10.l5) | -3.80 % (fall.inv1_fast.Y.held.A10_A20_B10.l5) | 28 | 28 | 28 | 28 |

### Whole paths: OpenSTA vs ngspice

Error = (STA - ngspice) / ngspice, max analysis against the path's slowest state, min against its
fastest (the full report's design section); beyond: outside the path limit (10 %).

| analysis | paths | mean signed error, ramp | inv1_r1k_c20f | worst, ramp | inv1_r1k_c20f | beyond the limit, ramp | inv1_r1k_c20f |
|---|---|---|---|---|---|---|---|
| max | 36 | +0.61 % | +3.34 % | -8.87 % (f fall -> y4 fall) | +7.87 % (d fall -> y4 fall) | 0 | 0 |
| min | 36 | -10.30 % | -5.95 % | -19.68 % (a rise -> y4 rise) | -14.24 % (a rise -> y4 rise) | 24 | 3 |

Per-stage bias per cell and output edge (each stage once per path it is on): the mean stage error
with its range, and the change of the mean in points.

| cell, output edge | analysis | stages | ramp | inv1_r1k_c20f | change of the mean |
|---|---|---|---|---|---|
| cs_aoi22_1 fall | max | 18 / 17 | +2.32 % (+0.04 to +4.28 %) | +2.89 % (+2.04 to +4.85 %) | +0.58 |
| cs_aoi22_1 fall | min | 18 | -10.00 % (-15.32 to -5.69 %) | -8.81 % (-11.97 to -5.46 %) | +1.19 |
| cs_aoi22_1 rise | max | 18 | +4.78 % (+1.05 to +14.62 %) | +5.02 % (+1.76 to +14.12 %) | +0.23 |
| cs_aoi22_1 rise | min | 18 | -7.34 % (-10.20 to -4.66 %) | -6.53 % (-7.92 to -4.46 %) | +0.81 |
| cs_inv_1 fall | max | 12 | -0.37 % (-1.68 to +1.26 %) | +2.79 % (+1.39 to +4.57 %) | +3.16 |
| cs_inv_1 fall | min | 12 | -14.29 % (-18.15 to -9.96 %) | -7.74 % (-11.94 to -3.04 %) | +6.55 |
| cs_inv_1 rise | max | 12 | +0.28 % (-1.53 to +1.78 %) | +6.40 % (+4.52 to +8.03 %) | +6.13 |
| cs_inv_1 rise | min | 12 | -18.02 % (-21.57 to -14.37 %) | -8.74 % (-12.33 to -5.11 %) | +9.28 |
| cs_inv_8 fall | max | 4 | +1.39 % (+1.31 to +1.43 %) | +1.58 % (+1.51 to +1.62 %) | +0.19 |
| cs_inv_8 fall | min | 4 | -3.58 % (-3.63 to -3.53 %) | -4.26 % (-4.31 to -4.21 %) | -0.68 |
| cs_inv_8 rise | max | 4 | +2.04 % (+1.98 to +2.09 %) | +2.49 % (+2.43 to +2.56 %) | +0.46 |
| cs_inv_8 rise | min | 4 | -4.21 % (-4.60 to -3.09 %) | -5.26 % (-5.76 to -3.80 %) | -1.05 |
| cs_nand3_1 fall | max | 6 | -11.60 % (-19.87 to -2.42 %) | -6.65 % (-17.16 to +2.64 %) | +4.95 |
| cs_nand3_1 fall | min | 6 | -14.24 % (-19.50 to -10.17 %) | -6.50 % (-9.83 to -4.47 %) | +7.74 |
| cs_nand3_1 rise | max | 6 / 5 | -2.55 % (-4.59 to -0.39 %) | +7.75 % (+7.41 to +8.10 %) | +10.30 |
| cs_nand3_1 rise | min | 6 | +3.43 % (-26.78 to +25.53 %) | +16.13 % (-17.58 to +39.73 %) | +12.70 |
