# History: runs whose outputs are not committed

This page records runs whose outputs are not committed and are not
re-checked: first drawings, earlier passes, and figures from runs before the
last publish. Each figure names the issue, and where known the run id, that
made it. `tests/docs_figures.test` checks every other page's figures against
the committed reports and leaves this page alone. The figures of the
committed samples and reports are in README's and `docs/`'s generated
blocks.

## Cold runs of the main job (2 cores, `taskset`, an empty build folder)

- **Issue 13** (`bench/speed.tcl`, the four cells `cs_inv_1`, `cs_inv_8`,
  `cs_nand3_1`, `cs_aoi22_1` at tt on 7 x 7 tables and ramps): the report is
  committed, [reports/speed.md](../reports/speed.md), 467.9 s median of
  three (417.7 to 528.1 s). The same code ran its cold job in 338 s and in
  468 s (median) within two hours: this host's speed moved by 40 % (the host
  reference went from 0.17 to 0.29 s). Run side by side in one hour, before
  issue 13's work and after it: 1,340 s and 444 s wall, 2,644 and 853 s of
  ngspice CPU (3.0x); CI's test command went from 1,564 s to 809 s. A cold
  run of the four cells and the design started 856 processes, where it had
  started 1,352.
- **Issue 15** (`run -all`, the same four cells, on ramps, after the denser
  table axes: 13 x 13 tables and 144 midpoints per table where there were
  7 x 7 and 36): tt 782 s (856 ngspice processes; 570 s before the denser
  axes), 27 s warm; ss 1,415 s; ff 1,009 s (ss's slow corner runs the
  longest transients: its slew axis ends at 5 ns). The three corners add to
  3,206 s, 53 min; warm, after a change that leaves the decks alone, about
  3 min.
- **Issue 17** (`run -all`, the same four cells, on the declared input
  waveform: each input edge lasts 3.2 times its transition where a ramp
  lasted 1.67): tt 1,167 s, ss 1,531 s, ff 1,147 s, 3,845 s in all, 64 min.
- **Issue 31**, today's default sample (the seven cells at tt, `tools/setup.sh
  && tclsh bin/chargesheet run`, an empty build folder, `taskset` on 2
  cores while other jobs ran on the host's other cores; run
  tt-20261219T052330-23086): 2,003 s cold, 33 min, 1,596 decks; 742 gates,
  0 failed, 6 models left out, as the committed summary page at tt. Run
  again at once, warm: 62 s, every deck from the cache.
- **Issue 31's republish** (`run -all -corner C -publish`, the three corners
  side by side on 2 cores each, an empty build folder, the host's other cores
  busy; its samples and reports are the committed ones, its times are in no
  report): tt 3,625 s (tt-20261219T183223-14093) and then the calibration
  job 2,004 s (tt-20261219T193253-14093), ss 3,733 s
  (ss-20261219T183233-14308), ff 2,655 s (ff-20261219T190521-26549). A
  cold `run -all` on one 2-core host, one corner after another, would add
  these: about 3.4 hours.

## CI (`.ci/run` on a clean clone, empty HOME, 2 cores)

The budget is the brief's 60 minutes.

| issue | what changed | `.ci/run` | tests | CI sample's main job |
|---|---|---|---|---|
| 14 | 7 x 7 tables, tt only | 375 to 664 s | | 252 to 291 s |
| 15 | table axes; the sample at tt, ss and ff | 813 s (13.6 min); a copy in a slower half hour 924 s | 1,227 | 445 s: tt 385 s (`cs_inv_1`, `cs_aoi22_1`, cold, with sign-off), ss 32 s, ff 27 s; the rest 368 s (`tests/runs.test` 88 s, `cells/signoff.test` 57 s, every other file at most 29 s); a copy 496 s |
| 16 | `when` groups, `consume/` (144 tests, no ngspice run) | 1,122 s (18.7 min), other runs sharing the host | 1,373 | 581 s: tt 509 s |
| 17 | the declared input waveform (two fault tests simulate `cs_inv_1`'s midpoints again on other waveforms) | 1,326 s (22.1 min) | 1,380 | 749 s: tt 645 s, ss 58 s, ff 46 s |
| 18 | `cs_mux2_1` joins the sample at tt, its design `muxtree` (clean clone of 8129d8b) | 1,463 s (24.4 min) | 1,626 | 1,158 s: tt 1,105 s, ss 25 s, ff 28 s |
| 19 | `cs_einvp_1` joins at tt on `tribus`; the MUX2 moves to ff with `cs_aoi22_1` (clean clone of cc47105) | 1,712 s (28.5 min) | 2,269 | 1,411 s: tt 390 s, ss 23 s, ff 998 s |
| 28 | tests and planted code bugs, a few DRC runs (`tests/mutants.test` 32 s; clean clone of its first candidate) | 3,100 s (51.7 min) | 2,411 | 2,592 s: tt 720 s, ss 35 s, ff 1,837 s |
| 36 | `cs_mux2g_1` in place of `cs_mux2_1` in the sample at ff (clean clone of 8ab7f9c) | 2,043 s (34.1 min) | 2,904 | |

Issue 28's hour was slow: the host reference (`bench/speed.tcl`: one
process loading the models, an operating point) was 0.395 s, against 0.17 to
0.29 s in issues 13 to 19; the main job on the same decks took 1,700 s in
issue 19.

The budget sums. Issue 15's plan for 10 cells x 3 corners committed, with
one cell of each arc kind at tt and `cs_inv_1` at ss and ff: 430 s for the
other tests + 90 s for `cs_inv_1` at three corners + 400 s for `cs_aoi22_1`
+ 25 x 10 s outside the sample (10 s each for the cells with more arcs,
the MUX2, the tri-state inverter and the latch, until measured; about 3 s
for the others) = 1,170 s, which leaves 2,430 s of the
60 minutes for the MUX2, the tri-state inverter and the latch at tt. (The
page of then counted against 45 minutes, 1,530 s left; the brief's budget
is 60.) The MUX2 took about 720 s (issue 18). Issue 19's 1,712 s left about
1,900 s for the latch; issue 28's 3,100 s leaves about 500 s.

## Samples outside the CI sample (issue 14)

Cold, 2 cores, at tt: `cs_inv_8` 0.6 s (2 decks, 16 table points, worst
cell_fall -2.86 %), `cs_nand3_1` 1.3 s (6 decks, 48 points, worst
rise_transition +3.00 %).

## The library as measured before the last publish

- **Issue 16** (ramps): the fastest state of `cs_aoi22_1` below the default
  at the table's centre, 18.6 to 23.7 % rising, 0.8 to 7.1 % falling, 39.5 %
  over the whole table.
- **Issue 19's republish** (runs tt-20261218T093823-6167,
  ss-20261218T093930-6167, ff-20261218T094034-6167, on the declared
  waveform):
  - the fastest state of `cs_aoi22_1` 17.0 to 23.3 % below the default for
    a rising output at the table's centre (A1->Y 175.23 against 214.84 ps)
    and 0.9 to 7.6 % for a falling one; over the whole table up to 38.4 %
    (B1->Y rising);
  - `cs_inv_1`'s max_capacitance 130.3 fF at tt (155 fF in issue 15);
  - the generated chain (`sample_chain`) within -4.32 to +2.40 % at tt in
    both analyses;
  - held C2 on a stack input against AC: `cs_nand3_1` A rising -7.39 % (tt),
    -7.60 % (ff), B falling +6.54 % (ss), `cs_aoi22_1` A1 rising -5.37 to
    -5.73 %;
  - `cs_inv_1` A's single rise and fall capacitance 2.238 / 2.184 fF,
    2.5 % apart (2.6 % in issue 5);
  - `cs_einvp_1` at tt: Z's written capacitance 1.55 fF rising, 1.59 fF
    falling; the replay A -3.38 / +3.92 %, TE -2.46 / +2.24 %; the enable's
    worst `cell_fall` -4.48 % (38.23 against 40.02 ps, at 1.217 ns and
    2.663 fF, the last slew interval's midpoint: issue 37's run
    tt-20261219T193504-10297 on the same code; earlier pages said the
    fastest edge),
    `cell_rise` -0.72 %, transitions within 1.5 %; the disable's worst
    `cell_rise` (0->Z) -4.74 % (5.21 against 5.47 ps, within the 2 ps
    floor), `cell_fall` -1.74 %; the second definition -18.65 %; Z's own
    capacitance against AC -3.79 % rising, -3.43 % falling and single;
  - `cs_einvp_1` left out at ss and ff: the enable's Z->0 delay -19.74 %
    at ss, the rise transition +6.13 % and the Z->0 delay at a 1.2 ns edge
    -5.69 % at ff.
- **Issue 19, before the tri-state inverter left ss and ff**: the second
  definition of the disable -12.99 % at ss, -21.08 % at ff (the written
  cell of runs ss-20261218T080359-13537 and ff-20261218T080359-13539); Z's
  own capacitance against AC -4.57 / -4.01 % at ss (run
  ss-20261218T093638-4932), -3.02 / -2.82 % at ff (run
  ff-20261218T081934-29056). `tribus`, the CI sample's main job at tt (run
  tt-20261218T074949-9010): 64 whole paths, data paths within -2.74 ..
  +1.35 %, select paths through a bus handover worst min -11.90 % (s1 fall
  -> y fall) and -10.55 % (s0), max +4.23 %.
- **Issue 17's models**, `run -all` at each corner, before and after leaving
  out what missed: the receiver model behind a drive-1 or drive-8 inverter
  through 10 kOhm, `cs_inv_1` A rising -9.01 % at tt, -5.38 % at ff,
  `cs_aoi22_1` B1 -8.17 % at ff, and on `cs_inv_8` the drive-8 inverter's
  unresisted edge -3.00 ps at tt; ideal ramps through 1 to 10 kOhm
  (reported, not gated) gave node delays -21.8 to +6.2 %. `cs_inv_8`'s
  single capacitance behind a drive-8 inverter -5.8 % rising, behind a
  drive-1 inverter through 1 kOhm -15.8 / -12.6 % at tt.
- **`shift` before `cs_inv_8` left the library** (the library as
  measured): it missed 10 % on its `y4` paths at every corner, where two or
  three `cs_nand3_1` inputs switch together on reconvergent paths (min late
  up to +19.1 % at ff, max early -11.3 % without the ranges). With the
  ranges written, min was early on other paths too (-13.4 % at tt).
- **Issue 27's `run -all`**, what was left out: at tt `cs_inv_1` A's
  receiver groups (driven-node slew -9.01 % behind a drive-1 inverter
  through 10 kOhm) and `cs_inv_8`; at ss `cs_inv_8` and `cs_nand3_1` A's
  receiver groups (node delay -2.04 ps past the 2 ps floor, -5.34 %); at ff
  `cs_inv_1` A (-5.38 %), `cs_nand3_1` B (held C2 +11.08 % against AC,
  beyond the widened 10 %), `cs_aoi22_1` B1 (slew -8.17 %) and `cs_inv_8`.
  `cs_inv_8`'s single value (C1 at the representative 23 ps edge) was
  15.76 fF at tt where the delay-equivalent cap was 18.70 fF behind a
  drive-1 inverter through 1 kOhm and 16.73 fF behind a drive-8 inverter:
  the two differ by 11.8 % (ss 11.99 %, ff 18.03 % below the weak
  driver's).

## The tri-state inverter at ss and ff (issue 37)

`tclsh bin/chargesheet run -cells cs_einvp_1 -corner C` on 2 cores, one
build folder (figures in [tristate.md](tristate.md), "At ss and ff").

- **Before** (the code of f28a38c; cold decks, ss's sign-off cold too):
  ss-20261219T192040-2313 (enable `cell_fall` -19.74 %, 30.66 against
  38.21 ps at 3.859 ns and 2.327 fF: left out), ff-20261219T193243-8451
  (`rise_transition` +6.13 %, 53.64 against 50.54 ps at 12.3 ps and
  2.147 fF; `cell_fall` -5.69 %, 73.01 against 77.41 ps at 1.217 ns and
  8.131 fF: left out), tt-20261219T193504-10297 (passes; enable
  `cell_fall` -4.48 %). 139 decks each; 200.4 s (sign-off 14.2,
  characterisation 102.5, checks 78.7), 140.6 s (61.2, 74.8), 128.4 s
  (51.9, 71.6).
- **The slew refinement alone** (first crossings): ss-20261219T192945-7189
  passes, `cell_fall` -5.21 % (31.58 against 33.31 ps at 4.587 ns and
  2.715 fF); ff-20261219T193759-11488 split the fastest interval three
  levels deep (6 points from 10.47 to 13.21 ps, 8 added in all) and still
  left the cell out, `rise_transition` +10.81 % at 10.23 ps and 2.147 fF,
  where the fit's own deck and the check agree (50.79 ps both) and the
  table, between 59.86 ps on the smallest load (2.003 fF) and 52.78 ps on
  the next (2.302 fF) at 10 ps, reads 56.28 ps; on the smallest load it
  steps from 58.97 ps at 10.64 ps to 49.25 ps at 10.80 ps.
- **The last crossings alone** (no refinement): ff-20261219T194340-13208,
  `rise_transition` -0.69 % (68.04 against 68.51 ps), `cell_fall` still
  -5.69 %: left out; ss-20261219T194424-13642, `cell_fall` still -19.74 %.
  At ff, 10 ps and 0.5 fF (Z rising): the bump of TE's edge on Z peaks at
  0.396 V (37.9 ps) against the 0.39 V threshold, dips to 0.378 V
  (43.5 ps); first crossing 36.03 ps, last 46.46 ps, transition 59.86 ps
  against 49.44 ps.
- **Both, the code committed** (cold decks, sign-off from its cache):
  ss-20261219T195246-16698, ff-20261219T195626-17503,
  tt-20261219T195908-17905, every gate of the cell passing but ss's and
  ff's UNMET.md gate (the cell written where UNMET.md lists it). Enable
  worst per table, against its bound: `cell_fall` 0.87 (ss), 0.81 (ff),
  0.58 (tt); `fall_transition` 0.31, 0.25, 0.28; `cell_rise` 0.16, 0.21,
  0.12; `rise_transition` 0.27, 0.12, 0.09; receiver tables at most 0.34.
  Probes: 36 in 2 levels at ss (largest miss left 0.44 of the bound), 30
  in 2 levels at ff and tt (0.50). 143 decks each; 219.3 s
  (characterisation 151.5, checks 63.0), 160.6 s (83.3, 71.3), 144.9 s
  (77.7, 62.2). Two earlier runs on the same code and a warm cache,
  ss-20261219T194531-14175, ff-20261219T194157-12820,
  tt-20261219T194721-14600, gave the same figures.
- **ss's worst midpoint split** (the fit's own deck run at every midpoint
  the check visits, a script outside the repository): at 4.587 ns and
  2.715 fF the table 31.58 ps, the fit's deck 33.41 ps, the check
  33.31 ps: interpolation 0.92 of the bound, decks 0.05. At ff's worst
  (1.399 ns, 8.131 fF) 0.83 and 0.02.
- **The load axis refined too** (tried, not kept: `refine {slews loads}`):
  ss-20261219T194854-14969 adds no load (20 probes, largest miss 0.47 of
  the bound), worst `cell_fall` 0.87 as before; ff-20261219T195002-15259
  adds 2 loads (28 probes in 2 levels), `cell_fall` 0.72 (-3.59 %, 54.03
  against 56.04 ps at 0.8018 ns and 5.659 fF).

## The bus decode with its guard (issue 37)

`flow/designs/tribus.v` with the break-before-make decode
([tristate.md](tristate.md)), the CI sample's main job at tt (`taskset` on
2 cores, an empty build folder; run tt-20261219T201724-24005): 938.6 s
cold, 512 gates, 0 failed, `cs_inv_1` A's receiver groups left out as
UNMET.md lists. Contention: 0 states of 64, 0 intervals in 384 changes; in
Icarus with the run's SDF the old enable is off before the new one is on by
52.0 ps (s1 falling), 56.1 ps (s0 falling), 129.1 ps (s1 rising) and
133.2 ps (s0 rising) at least. Icarus equals the SDF on 384 path delays.
The 64 whole paths, class `path` (10 %): max worst +3.64 % (s1 rise -> yn
rise), min worst -6.15 % (s0 fall -> y fall); select paths -6.15 ..
+3.64 %, data paths -2.74 .. +1.35 %; OpenSTA's select paths 412.9 to
672.8 ps.

## Calibration (issue 29)

Run tt-20261218T220135-23450 (`run -all -publish`): pooled medians
`mux2i_1` plain -7.9 %, `o21ai_2` plain -6.9 % (both within 25 %: in the
calibration library); extracted +15.6 % (`mux2i_1`), +14.6 % (`o21ai_2`),
+7.8 % (`ebufn_4`, whose cell_fall +12.0 %, fall_transition +13.0 % and
enable +11.1 % miss), table kinds up to +22 %; `ebufn_4` plain -22.9 %
pooled, its rise_transition -26.7 % and disable -32.6 % missing. The
extraction added +19 to +44 % to the tables (medians of extracted against
plain per table kind; +58 % on `ebufn_4`'s disable), while the extracted pin
capacitances lay within 0.4 to 13 % of the kit's (`ebufn_4`'s TE_B falling
-23 %) and the plain ones 14 to 35 % below them. Four of the six cell and
netlist kinds were left out.

## The MUX2s

- **`cs_mux2_1`, issue 18**: `run -all` at tt, ss and ff, 2026-12-18 (runs
  tt-20261218T045400, ss-20261218T045032, ff-20261218T045034: one main job
  per corner, the five cells of then), and the CI sample's main job at tt on
  `muxtree` (run tt-20261218T043541). [mux2.md](mux2.md) holds their
  figures.
- **`cs_mux2g_1`, issue 36**: the CI sample's cells on `muxtree` at tt
  (tt-20261219T011831-24049), ss (ss-20261219T014114-29664) and ff
  (ff-20261219T011831-24053), and `run -all -publish` at tt
  (tt-20261219T022233-30015), ss (ss-20261219T022233-30017) and ff
  (ff-20261219T022233-30019), whose samples were committed in issue 36
  (the summary pages of then name no run). With one non_unate select group, max analysis on
  `muxtree` was +12.8 to +19.4 % late (tt, ss, ff), with one group per sense
  within 1.7 % ([mux2g.md](mux2g.md)).
- **`cs_mux2g_1`'s first drawing** (12 sites, S on the transmission gates as
  well as on the select inverter): its S rising capacitance moved between
  the replay's drivers (tt: 3.461 fF behind the weak driver, 3.292 fF behind
  the strong one), and the written single value missed the weak driver's
  replay at ff (3.347 against 3.544 fF, -5.58 %, run
  ff-20261219T002245-6080): the whole cell left the library there. With one
  non_unate select group it gave +29.69 % at tt on `muxtree` (run
  tt-20261219T003001-9868).
