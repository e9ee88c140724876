# chargesheet spine: cs_inv_1 at tt

Written by `tclsh bin/chargesheet run` from the project's own runs (ngspice, Magic, Netgen,
KLayout, OpenSTA, Yosys, Icarus). Kit corner sky130_fd_sc_hd__tt_025C_1v80: VDD 1.8 V,
25.0 C, RC nominal. Every gate: figure beside reference and limit.

**36 gates, 0 failed.**

## cs_inv_1

Layout 1.84 x 2.72 um (5.0048 um2); Magic DRC 0, KLayout 0; LVS unique match, no property errors.

### Pin capacitance and its Miller part

Charge drawn over the input swing from its start to the input delay threshold, divided by that
swing; switching: the output drives a fan-out-of-4 load of the pin's held value; held: the output
is held (by side inputs, or by an ideal source where none holds it). Miller part = switching - held.
The held value is confirmed by AC, the switching (written) value by the replay below.

| pin | edge | input transition | load | switching (written) | held | Miller part |
|---|---|---|---|---|---|---|
| A | rise | 23.1 ps | 9.203 fF | 2.2554 fF | 2.3006 fF | -0.0452 fF |
| A | fall | 23.1 ps | 9.203 fF | 2.1948 fF | 2.2157 fF | -0.0209 fF |

A negative Miller part means the output had barely moved when the input reached its threshold:
the drain's first move, coupled through the gate-drain capacitance, goes with the input, so the
switching pin draws less charge up to the threshold than the held one.

### Replay (grounded cap of the written value vs the cell)

| pin | edge | driver | written | delay-equivalent cap | node delay, cell | node delay, cap | node slew, cell | node slew, cap |
|---|---|---|---|---|---|---|---|---|
| A | rise | weak | 2.2554 fF | 2.2889 fF | 41.065 ps | 40.834 ps | 31.336 ps | 30.117 ps |
| A | rise | strong | 2.2554 fF | 2.2330 fF | 22.771 ps | 22.808 ps | 15.472 ps | 15.160 ps |
| A | fall | weak | 2.1948 fF | 2.1863 fF | 29.843 ps | 29.888 ps | 20.443 ps | 19.477 ps |
| A | fall | strong | 2.1948 fF | 2.1114 fF | 12.458 ps | 12.563 ps | 9.761 ps | 9.549 ps |

![replay waveforms](replay.svg)

max_capacitance of Y: 154.70 fF, where the worse output transition reaches the kit's 1.500 ns at a 1.500 ns input.

## Whole paths: OpenSTA vs ngspice on the extracted cells

| path | STA | ngspice | error |
|---|---|---|---|
| a rise -> y1 rise | 108.492 ps | 114.539 ps | -5.28 % |
| a rise -> y2 fall | 135.682 ps | 146.419 ps | -7.33 % |
| a rise -> y3 rise | 176.935 ps | 190.480 ps | -7.11 % |
| a fall -> y1 fall | 127.013 ps | 136.373 ps | -6.86 % |
| a fall -> y2 rise | 169.153 ps | 179.981 ps | -6.02 % |
| a fall -> y3 fall | 195.826 ps | 212.221 ps | -7.73 % |
| b rise -> y4 fall | 43.038 ps | 43.357 ps | -0.74 % |
| b fall -> y4 rise | 59.265 ps | 59.239 ps | +0.04 % |

## Gates

| gate | figure | reference | error | limit | result |
|---|---|---|---|---|---|
| cs_inv_1 Magic DRC drc(full) errors | 0 | 0 | 0 | = 0 | pass |
| cs_inv_1 KLayout sky130A_mr.drc items | 0 | 0 | 0 | = 0 | pass |
| cs_inv_1 Netgen LVS: not a unique match | 0 | 0 | 0 | = 0 | pass |
| cs_inv_1 Netgen LVS: property errors | 0 | 0 | 0 | = 0 | pass |
| OpenSTA read_liberty cs_inv_1__tt_025C_1v80.lib: warnings + errors | 0 | 0 | 0 | = 0 | pass |
| OpenSTA read_liberty chargesheet_sky130a__tt_025C_1v80.lib: warnings + errors | 0 | 0 | 0 | = 0 | pass |
| Yosys maps chain onto chargesheet_sky130a: unmapped cells | 0 | 0 | 0 | = 0 | pass |
| OpenSTA read_sdf chain__tt_025C_1v80.sdf: warnings + errors | 0 | 0 | 0 | = 0 | pass |
| OpenSTA read_sdf chain__tt_025C_1v80.sdf: unannotated arcs | 0 | 0 | 0 | = 0 | pass |
| Icarus -gspecify path delays that differ from the SDF (8 paths) | 0 | 0 | 0 | = 0 | pass |
| cs_inv_1 A rise held: pincap vs AC | 2.3006 fF | 2.3949 fF | -3.93 % | ±0.1197 fF | pass |
| cs_inv_1 A fall held: pincap vs AC | 2.2157 fF | 2.2987 fF | -3.61 % | ±0.1149 fF | pass |
| cs_inv_1 A rise replay weak: driven-node delay, cap vs cell | 40.834 ps | 41.065 ps | -0.56 % | ±2.053 ps | pass |
| cs_inv_1 A rise replay weak: written rise_capacitance vs delay-equivalent cap | 2.2554 fF | 2.2889 fF | -1.46 % | ±0.1144 fF | pass |
| cs_inv_1 A rise replay strong: driven-node delay, cap vs cell | 22.808 ps | 22.771 ps | +0.16 % | ±2.000 ps | pass |
| cs_inv_1 A rise replay strong: written rise_capacitance vs delay-equivalent cap | 2.2554 fF | 2.2330 fF | +1.00 % | ±0.1116 fF | pass |
| cs_inv_1 A fall replay weak: driven-node delay, cap vs cell | 29.888 ps | 29.843 ps | +0.15 % | ±2.000 ps | pass |
| cs_inv_1 A fall replay weak: written fall_capacitance vs delay-equivalent cap | 2.1948 fF | 2.1863 fF | +0.39 % | ±0.1093 fF | pass |
| cs_inv_1 A fall replay strong: driven-node delay, cap vs cell | 12.563 ps | 12.458 ps | +0.84 % | ±2.000 ps | pass |
| cs_inv_1 A fall replay strong: written fall_capacitance vs delay-equivalent cap | 2.1948 fF | 2.1114 fF | +3.95 % | ±0.1056 fF | pass |
| cs_inv_1 A replay weak: capacitance vs larger delay-equivalent cap | 2.2554 fF | 2.2889 fF | -1.46 % | ±0.1144 fF | pass |
| cs_inv_1 A replay strong: capacitance vs larger delay-equivalent cap | 2.2554 fF | 2.2330 fF | +1.00 % | ±0.1116 fF | pass |
| cs_inv_1 A->Y cell_fall: bilinear table vs independent deck (worst of 36 midpoints) | 295.570 ps | 310.423 ps | -4.78 % | ±15.521 ps | pass |
| cs_inv_1 A->Y fall_transition: bilinear table vs independent deck (worst of 36 midpoints) | 56.798 ps | 54.931 ps | +3.40 % | ±2.747 ps | pass |
| cs_inv_1 A->Y cell_rise: bilinear table vs independent deck (worst of 36 midpoints) | 431.809 ps | 450.957 ps | -4.25 % | ±22.548 ps | pass |
| cs_inv_1 A->Y rise_transition: bilinear table vs independent deck (worst of 36 midpoints) | 267.378 ps | 277.153 ps | -3.53 % | ±13.858 ps | pass |
| cs_inv_1 A->Y timing_sense negative_unate: observed edges that disagree | 0 | 0 | 0 | = 0 | pass |
| cs_inv_1 Y max_capacitance: worse transition there vs kit max transition | 1498.975 ps | 1500.000 ps | -0.07 % | ±75.000 ps | pass |
| path chain a rise -> y1 rise (max) | 108.492 ps | 114.539 ps | -5.28 % | ±11.454 ps | pass |
| path chain a rise -> y2 fall (max) | 135.682 ps | 146.419 ps | -7.33 % | ±14.642 ps | pass |
| path chain a rise -> y3 rise (max) | 176.935 ps | 190.480 ps | -7.11 % | ±19.048 ps | pass |
| path chain a fall -> y1 fall (max) | 127.013 ps | 136.373 ps | -6.86 % | ±13.637 ps | pass |
| path chain a fall -> y2 rise (max) | 169.153 ps | 179.981 ps | -6.02 % | ±17.998 ps | pass |
| path chain a fall -> y3 fall (max) | 195.826 ps | 212.221 ps | -7.73 % | ±21.222 ps | pass |
| path chain b rise -> y4 fall (max) | 43.038 ps | 43.357 ps | -0.74 % | ±4.336 ps | pass |
| path chain b fall -> y4 rise (max) | 59.265 ps | 59.239 ps | +0.04 % | ±5.924 ps | pass |
