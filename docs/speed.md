# Speed

The pool runs the brief's two workers (`spec/brief.tcl` `pool`), one
thread per ngspice run, so more cores run the main job no faster. Every
limit is a count, never a time.

## The benchmark

`bench/speed.tcl` is a benchmark, not a test: no gate runs it.
[reports/speed.md](../reports/speed.md) has the cost by deck kind and by
cell, and each cut's saving and the largest value it moves. Its figures:

<!-- figures:speed (made by tclsh tools/figures.tcl from the committed reports; do not edit) -->

From [reports/speed.md](../reports/speed.md) (`bench/speed.tcl`): Measured 2026-12-17 on 2 cores, pool of 2 workers; 3 repeat(s), each the whole default sample (cs_inv_1, cs_inv_8, cs_nand3_1, cs_aoi22_1 at tt, `chargesheet run` with no -cells) from an empty build folder (cold), then rerun in the same folder (warm). A benchmark, not a test: figures depend on the machine.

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

<!-- /figures:speed -->

That report is the one committed measurement of a cold run. It was made
before issue 15's denser table axes and issue 17's declared input waveform,
on the default sample of then (four cells). The later cold runs (`run -all`
per corner, on 13 x 13 tables, on ramps and on the declared waveform) are
not committed; their times are in [history.md](history.md), each with the
issue that measured it. The targets not met are in UNMET.md, "Speed targets
not met".

    taskset -c 0,1 tclsh bench/cuts.tcl build/runs/<a cold run> -report build/cuts.md
    tclsh bench/compare.tcl <corner folder before> <corner folder after> -report build/compare.md
    taskset -c 0,1 tclsh bench/speed.tcl -report reports/speed.md -cuts build/cuts.md -compare build/compare.md

## What makes it fast

**Each transient stops at its last measured crossing** (issue 13;
`decks/stop.tcl`, applied by `decks::render` to every deck the project
renders, characterisation and checks alike). Stop times are sized so that a
capacitance written 1000x too large still crosses every threshold; on a
sound run three quarters of that time came after the last value a deck
measures.

- The stop is derived, in one place, from the `meas tran` lines that follow
  each analysis command (`tran` or `run`) up to the next one. A crossing
  `when v(N)=V rise=1` or `trig/targ v(N) val=V rise=1` gives `v(N) gt V`
  (`fall`: `lt`; `cross=1` takes the node's edge from the caller, the edge
  the cell's function gives). An integral's `to=T` or a `find`'s `at=T`
  gives `v(stopclk) gt T` on a clock node whose voltage is the time (a
  condition on `time` itself makes ngspice place a breakpoint at T, which
  moved a held window charge by 4e-5).
- `stop when C1 when C2 ...` goes just before the analysis command (ngspice
  stops at the first time point where every one holds), `delete all` just
  after. The time steps up to that point are the unstopped run's (tstop,
  hence the largest step, is unchanged), so a measure gives the value it
  gave: `bench/cuts.tcl` on a cold run found 702 decks, 74.8 % of their
  time saved, 44,538 values the same but one, by 3.5e-7, a round-off of the
  clock node's extra matrix row ([reports/speed.md](../reports/speed.md)).
- A run that never meets its condition runs to tstop as before, so a
  capacitance 1000x too large still fails on value (`check/receiver.test`
  rx-1000x, `tests/faults.test` fault-pf-as-ff).
- No stop where a measure needs the whole run: a LAST or later crossing, a
  measure over the run (max, min), a waveform dump (`wrdata`). The
  whole-path decks (LAST crossings, end levels) run their 2 ns window. Nor
  where a deck measures over fixed windows only: the held sweep's stop time
  follows its windows already (20 ps after the ramp), and a stop there cost
  15 % more than it saved.
- The log reader takes "simulation interrupted" right after "condition met:
  stop" as a run that stopped on its condition (any other interruption
  fails; parser version 3, in every cache key). `tests/stop.test` runs every
  template's deck, built by the project's own builders for `cs_nand3_1`,
  stopped and unstopped: every printed measure the same.

**More runs per process.** Every table is one ngspice process per side
state and edge: a `.control` loop (`alter` on the input's PWL or PULSE
vector and the load, `tran`, `meas`, `destroy all`) runs all 169 points
after loading the models once. Each point echoes `point = K`, and its
measures come back apart (a failed point is an error naming the deck and
the point). The same holds for:

- the held sweep, max_capacitance's sweeps, the range's runs (per driver and
  edge one deck sweeps every pin's grounded caps; per pin, driver, edge and
  output one deck runs the cell under every condition, side state x load);
- the independent checks (`check/decks/`, sharing no template with
  `decks/templates/`): the receiver replay's cell runs batch every side
  state; its model runs and the range check's grounded-cap sweep are one
  deck per driver and edge for every pin of the cell; the AC check runs both
  windows' bias points in one deck; the whole-path check is one deck per
  input and edge with a point per side state (the hold sources altered); the
  replay's bisection runs inside ngspice (`while`, `if`).

The path decks also use KLU and save only the nodes they measure. A cold
run of the four cells of then and `shift` started 856 processes where it
had started 1,352 (issue 13; [reports/speed.md](../reports/speed.md)).

**A per-point step where it moves nothing written** (issue 13). The checks'
midpoint and max_capacitance decks step at max(1 ps, input transition /
200). The table decks keep 1 ps: there the same rule saved 55 % of the NLDM
decks' time but moved the written Liberty by up to 0.145 % (`cs_aoi22_1`
A1->Y cell_fall at the 1.5 ns input and the lightest load, 0.10710 to
0.10725 ns; the held C1 and C2 by up to 0.066 %), more than the 1e-4 the
samples hold to.

**Caches.** Sign-off (layout, DRC, LVS, extraction) is cached by the sha256
of the cell's own files, the sign-off code, the kit files the tools read
(magicrc, tech file, device generators, KLayout's DRC deck, Netgen's setup)
and the tool versions; a cached copy whose file sums do not match is redone,
never trusted. The ngspice cache key covers the deck, every file it includes
(nested includes of a netlist too), the `.spiceinit`, the ngspice version
and the log parser's version. No deck names the run's folder (the path
check's netlist names its source by file name), so a warm run starts no
process (`check/path.test` path-warm).

**Stages side by side.** `pool::together` runs independent stages side by
side (Tcl coroutines on the shared workers), so that no stage waits idle for
another's last job.

## The host

This host's speed moves by 20 to 40 % within hours (the benchmark's host
reference, one process loading the kit's models and solving an operating
point, is the yardstick). Compare two runs only when measured side by side,
or set each beside its host reference.
