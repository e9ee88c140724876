# Settings

The brief's limits and settings are written once, in `spec/brief.tcl`, and
read once per process (`common::spec`): the gate classes, the corner table,
the kit header's thresholds and derate, the left-out rules, the calibration
cells, the pool, the SDC, the default sample, the CI sample, the ledger, the
receiver conditions and the input waveform. The settings kept beside the
code that uses them:

| where | setting | value |
|---|---|---|
| `spec/brief.tcl` | pool workers / threads per ngspice run | 2 / 1 |
| `measure/measure.tcl` | representative pin-cap condition: input transition, output fan-out; settle, step | kit slew index 1, 4; 20 ps, 1 ps |
| `measure/range.tcl` | caps swept per range condition, span | 9, 0.5x..2x of the pin's capacitance |
| `measure/measure.tcl` | max_capacitance sweep; settling resistance | 10 loads 1 fF..1 pF, then 4 to 10 pF; 100 kOhm / drive |
| `spec/brief.tcl` | receiver conditions: drivers, load indices, RC-limited ramps and R | 7 drivers ([measurement.md](measurement.md)), {0 mid end}; 100 ps and 1 ns, 1 and 10 kOhm |
| `spec/brief.tcl` | input waveform: declared; recipes (driver, R, C, levels) | `inv1_r1k_c20f`; `inv1_fast` through 1 kOhm, 3 kOhm or none into 20 fF, 23 levels 1-99 % |
| `measure/measure.tcl` | table axes: slew split, load neighbour ratio | kit's slews split in 2 (13 points); 0.5 fF to max_capacitance, at most 1.65x |
| `check/char.tcl` | replay drivers, driver slew, bisection steps/span, AC frequency/intervals | [checks.md](checks.md); index 2; 12, 2x; 1 MHz, 18 |
| `check/receiver.tcl` | range check: grounded caps per pin (one sweep per edge and driver for every pin), span | 25 (more over several pins, no coarser), smallest end / 2 .. largest end x 2 |
| `check/char.tcl` | a midpoint or max_capacitance check run's maximum step | max(1 ps, input transition / 200) |
| `check/arcs.tcl` | settling resistance of a check run | 10 x the kit's max transition / the written max_capacitance |
| `check/deck_setup.tcl` | deck setup tolerance (temperature, models, supply, thresholds, windows) | relative 1e-9 |
| `check/widen.tcl` | widened classes | `cap_stack_ac` 2x (AC check on inputs of a series stack) |
| `consume/yosys.tcl` | ABC script of the genlib mapping | `strash; dch -f; map -a; topo` |
| `check/path.tcl` | settle, step, window, settled, max side inputs (those reaching the cone); one deck per input and edge (a point per side state), KLU, only measured nodes saved | 50 ps, 1 ps, 2 ns, 0.1 VDD, 8 |
| `check/contention.tcl` | most inputs enumerated (static states, dynamic changes), time between changes in Icarus | 10, 10 ns |
| `flow/runs.tcl` | ended run folders kept per corner; tries at the install lock | 3; 3000, 100 ms apart |

Progress lines: one per stage, and the decks done of those asked so far with
the stage, a line every 25 decks off a terminal (`progress_every` in
`common/common.tcl`; [command-line.md](command-line.md), "What a run
shows").

**Seeds**: none used yet (no Monte Carlo). The pool refuses a deck that
draws random numbers (`agauss`, `gauss`, `aunif`, `unif`, or the kit's
`MC_*_SWITCH=1`) unless its text carries the seed (`.option seed=N` or
`setseed N`), so that the seed is part of the cache key. Every limit is a
count, never a time.
