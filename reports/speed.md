# Speed (bench/speed.tcl)

Measured 2026-12-17 on 2 cores, pool of 2 workers; 3 repeat(s), each the whole default sample (cs_inv_1, cs_inv_8, cs_nand3_1, cs_aoi22_1 at tt, `chargesheet run` with no -cells) from an empty build folder (cold), then rerun in the same folder (warm). A benchmark, not a test: figures depend on the machine.

| figure | min | median | max | target |
|---|---|---|---|---|
| host reference: one process loading the kit's models, an operating point (s) | 0.288 | 0.293 | 0.295 |  |
| cold main job, default sample, wall (s) | 417.7 | 467.9 | 528.1 | <= 360: NOT MET |
| characterisation wall / transient floor | 1.33x | 1.78x | 1.81x | <= 1.2: NOT MET |
| checks stage wall / cold wall | 0.532 | 0.540 | 0.591 | <= 0.5: NOT MET |
| checks and paths ngspice CPU / all ngspice CPU | 0.543 | 0.552 | 0.605 |  |
| per table point: one .lib deck per point / batched table deck | 219.7x | 224.9x | 256.5x | >= 30: met |
| per table point: former per-point decks / batched table deck | 10.3x | 11.2x | 13.2x |  |
| pool busy fraction, cold run | 0.977 | 0.978 | 0.978 | >= 0.9: met |
| warm rerun / cold run | 0.026 | 0.030 | 0.032 | <= 0.05: met |

| repeat | cold run | exit | signoff | characterise | write | checks | total | cells phase | characterisation | transient floor | processes | decks asked | gates failing | warm run (processes) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 528.1 s | 0 | 35.9 s | 685.8 s | 1.5 s | 285.0 s | 526.8 s | 240.3 s | 231.4 s | 130.0 s (304 decks) | 856 | 856 | 17 of 492 | 13.9 s (0) |
| 2 | 467.9 s | 0 | 26.5 s | 540.2 s | 1.2 s | 276.7 s | 466.5 s | 188.6 s | 180.7 s | 135.6 s (304 decks) | 856 | 856 | 17 of 492 | 14.0 s (0) |
| 3 | 417.7 s | 0 | 30.6 s | 563.4 s | 1.5 s | 222.3 s | 416.9 s | 193.0 s | 187.1 s | 103.4 s (304 decks) | 856 | 856 | 17 of 492 | 13.4 s (0) |

## Cost (repeat 1): ngspice CPU and processes

All: 856 processes, 1012.6 s of ngspice CPU.

| group | deck kinds | processes | CPU | share |
|---|---|---|---|---|
| characterisation | nldm, held, drive | 304 | 453.8 s | 44.8 % |
| checks | ac, replay, point, maxcap, rx, rxrc | 540 | 305.5 s | 30.2 % |
| paths | path | 12 | 253.3 s | 25.0 % |

| deck kind | group | processes | CPU | CPU per process | share |
|---|---|---|---|---|---|
| nldm | characterisation | 60 | 283.2 s | 4.72 s | 28.0 % |
| path | paths | 12 | 253.3 s | 21.11 s | 25.0 % |
| rx | checks | 238 | 139.0 s | 0.58 s | 13.7 % |
| drive | characterisation | 182 | 123.6 s | 0.68 s | 12.2 % |
| point | checks | 34 | 60.6 s | 1.78 s | 6.0 % |
| held | characterisation | 62 | 47.0 s | 0.76 s | 4.6 % |
| replay | checks | 104 | 36.3 s | 0.35 s | 3.6 % |
| rxrc | checks | 68 | 30.7 s | 0.45 s | 3.0 % |
| ac | checks | 62 | 27.2 s | 0.44 s | 2.7 % |
| maxcap | checks | 34 | 11.6 s | 0.34 s | 1.1 % |

| cell | processes | characterisation CPU | checks CPU | CPU | share |
|---|---|---|---|---|---|
| cs_inv_1 | 96 | 71.8 s | 28.2 s | 100.0 s | 9.9 % |
| cs_inv_8 | 98 | 72.8 s | 37.1 s | 110.0 s | 10.9 % |
| cs_nand3_1 | 220 | 75.3 s | 67.2 s | 142.6 s | 14.1 % |
| cs_aoi22_1 | 430 | 233.9 s | 172.9 s | 406.7 s | 40.2 % |
| path.shift (per design, not a cell) | 12 | | | 253.3 s | 25.0 % |

Per point (first repeat, cs_inv_1): batched table deck 0.0298 s, the former per-point decks with direct includes 0.335 s, one deck per point with the kit's `.lib` section 6.553 s.

Definitions. Stage seconds are result.tcl's `seconds`; `signoff` and `characterise` are summed over the cells, which run side by side, so they overlap; the cells phase is total - write - checks (wall). Characterisation wall is the span from the first characterisation job's start to the last one's end; its transient floor is ngspice's own `Transient analysis time` of every characterisation deck the cold run ran, rerun as many at a time as the pool has workers, summed and divided by the workers. The checks figure with a target is the checks stage's wall (independent checks and whole paths, run side by side) over the cold main job's wall; the CPU share beside it is for information. CPU is the sum over the pool's jobs (ngspice processes started; cache hits are not processes) of end - start, grouped by the job name's first field (deck kind) and, per cell, its second field. Groups: characterisation = the kinds measure/ makes (nldm: NLDM, receiver and max_capacitance sweeps; held; drive: range); checks = the kinds check/ makes (ac, point, maxcap: the max_capacitance check of check/arcs.tcl, replay, rx, rxrc); paths = path (per design).

Busy is the jobs' time over workers x the span from the first job's start to the last one's end; warm and cold are the whole main job's wall time, measured around the child tclsh. A warm run starts no process unless the tree changed between the two runs (a deck, template or the log parser: the cache keys move); its processes are given beside it.
## Each cut: its saving and the largest value it moves (bench/cuts.tcl)

Every deck a cut touches, from a cold run's folder, run with the cut and with it undone (a text transform of the deck: the stop removed, the per-point step back to 1 ps, KLU and the saves removed), two at a time; every printed measure of every point compared (out_after, the output's level at the run's last point, by the edge it shows).

| cut | deck kind | decks | measures | with the cut | without | saving | largest change | where |
|---|---|---|---|---|---|---|---|---|
| stop | drive | 182 | 6762 | 114.7 s | 161.7 s | 29.0 % | 0 | every value the same |
| stop | maxcap | 34 | 272 | 12.3 s | 14.8 s | 16.9 % | 0 | every value the same |
| stop | nldm | 60 | 18540 | 143.5 s | 546.7 s | 73.7 % | 0 | every value the same |
| stop | point | 34 | 9792 | 66.9 s | 222.2 s | 69.9 % | 3.46e-07 | point.cs_aoi22_1.A1.Y.s3.fall: t_rise_lo 2.886422e-10 vs 2.886423e-10 |
| stop | replay | 86 | 1124 | 19.1 s | 48.8 s | 60.9 % | 0 | every value the same |
| stop | rx | 238 | 7504 | 91.3 s | 786.5 s | 88.4 % | 0 | every value the same |
| stop | rxrc | 68 | 544 | 17.8 s | 66.8 s | 73.3 % | 0 | every value the same |
| stop | all | 702 | 44538 | 465.6 s | 1847.5 s | 74.8 % | 3.46e-07 | point.cs_aoi22_1.A1.Y.s3.fall: t_rise_lo 2.886422e-10 vs 2.886423e-10 |
| klu_save | path | 12 | 3982 | 202.8 s | 264.5 s | 23.3 % | 2.2e-07 | path.shift.c.fall.1: e0 4.540425e-07 vs 4.540424e-07 |
| klu_save | all | 12 | 3982 | 202.8 s | 264.5 s | 23.3 % | 2.2e-07 | path.shift.c.fall.1: e0 4.540425e-07 vs 4.540424e-07 |
| step | maxcap | 34 | 272 | 12.1 s | 22.4 s | 45.9 % | 0.000198 | maxcap.cs_nand3_1.A.Y.s1.rise: charge_1 -4.09772e-15 vs -4.09853e-15 |
| step | point | 34 | 9792 | 62.0 s | 85.2 s | 27.2 % | 0.000841 | point.cs_aoi22_1.A1.Y.s1.rise: charge_2 -1.25975e-15 vs -1.26081e-15 |
| step | all | 68 | 10064 | 74.1 s | 107.6 s | 31.1 % | 0.000841 | point.cs_aoi22_1.A1.Y.s1.rise: charge_2 -1.25975e-15 vs -1.26081e-15 |

## Whole runs before and after (bench/compare.tcl)

The cuts no transform undoes (more runs per process: path states, both AC windows, the model runs and grounded-cap sweeps of every pin in one deck per driver and edge): two cold runs of the default sample, before this work and after it, by deck kind; the gates' errors and the written Liberty compared.

| deck kind | processes before | after | CPU before | after |
|---|---|---|---|---|
| ac | 124 | 62 | 32.4 s | 19.8 s |
| drive | 252 | 182 | 160.0 s | 82.2 s |
| held | 62 | 62 | 29.4 s | 32.3 s |
| maxcap | 34 | 34 | 37.3 s | 10.1 s |
| nldm | 60 | 60 | 471.7 s | 202.6 s |
| path | 236 | 12 | 302.4 s | 232.8 s |
| point | 34 | 34 | 252.9 s | 54.4 s |
| replay | 104 | 104 | 47.0 s | 31.7 s |
| rx | 378 | 238 | 821.0 s | 125.8 s |
| rxrc | 68 | 68 | 53.3 s | 25.7 s |

| gate family | largest change of its error (points) | where |
|---|---|---|
| cell_fall | 0.0355 | cs_inv_8 A->Y cell_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each): -4.836 % -> -4.800 % |
| fall_transition | 0.0048 | cs_aoi22_1 A2->Y fall_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each): 1.795 % -> 1.791 % |
| receiver_capacitance2_rise | 0.0274 | cs_aoi22_1 A2->Y receiver_capacitance2_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each): -3.095 % -> -3.067 % |
| cell_rise | 0.0095 | cs_aoi22_1 B2->Y cell_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each): -3.007 % -> -2.997 % |
| rise_transition | 0.0533 | cs_aoi22_1 A1->Y rise_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each): -2.064 % -> -2.118 % |
| receiver_capacitance2_fall | 0.0342 | cs_inv_8 A->Y receiver_capacitance2_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each): -3.332 % -> -3.298 % |
| rise_capacitance_range | 0.0014 | cs_nand3_1 C rise_capacitance_range: written range vs delay-equivalent cap (worst of 42 conditions): 0.043 % -> 0.044 % |
| rise_capacitance_range min vs smallest delay-equivalent cap | 0.0057 | cs_aoi22_1 A1 rise_capacitance_range min vs smallest delay-equivalent cap: -0.004 % -> -0.010 % |
| rise_capacitance_range max vs largest delay-equivalent cap | 0.0063 | cs_aoi22_1 B1 rise_capacitance_range max vs largest delay-equivalent cap: 0.008 % -> 0.014 % |
| fall_capacitance_range | 0.0009 | cs_aoi22_1 B2 fall_capacitance_range: written range vs delay-equivalent cap (worst of 98 conditions): 0.130 % -> 0.131 % |
| fall_capacitance_range min vs smallest delay-equivalent cap | 0.0099 | cs_aoi22_1 B1 fall_capacitance_range min vs smallest delay-equivalent cap: -0.139 % -> -0.130 % |
| fall_capacitance_range max vs largest delay-equivalent cap | 0.0065 | cs_nand3_1 C fall_capacitance_range max vs largest delay-equivalent cap: 0.055 % -> 0.062 % |

| Liberty | numbers | differing | largest change |
|---|---|---|---|
| chargesheet_sky130a__tt_025C_1v80.lib | 5683 | 0 | 0 |
| cs_aoi22_1__tt_025C_1v80.lib | 2619 | 0 | 0 |
| cs_inv_1__tt_025C_1v80.lib | 642 | 0 | 0 |
| cs_inv_8__tt_025C_1v80.lib | 642 | 0 | 0 |
| cs_nand3_1__tt_025C_1v80.lib | 1980 | 0 | 0 |
