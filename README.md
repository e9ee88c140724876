# chargesheet

Pin-capacitance datasheets and timing models for a small home-made sky130A cell
set, in Tcl 8.6. Each cell is drawn in Magic by a Tcl script, signed off (DRC,
LVS), extracted with parasitics and simulated by ngspice; chargesheet writes
Liberty, Verilog specify models and SDF that OpenSTA, Yosys and Icarus read,
and checks every written entry against an independent simulation. Every number
comes from the project's own runs; thresholds, derate, units and operating
conditions are read from the kit's Liberty header.

So far: our drive-1 inverter `cs_inv_1` at tt (`tt_025C_1v80`), every stage a
gate, with its input pin written as a receiver model: the capacitance before
and after the delay threshold, per edge, over input transition x load, its
Miller part, and the min/max range STA uses. The figures are in
[reports/spine.md](reports/spine.md) (the Miller map:
[reports/miller.svg](reports/miller.svg)); what is not yet met is in
[UNMET.md](UNMET.md).

## Two commands (fresh Debian machine, tools on PATH, `PDK_ROOT` set)

Main job on the default sample (cs_inv_1 at tt: layout, sign-off,
characterisation, Liberty, Verilog, SDF, checks, report; `-publish` copies the
samples and `reports/spine.md` into the repository):

    tools/setup.sh && tclsh bin/chargesheet run -publish

Tests (ends with `N passed, N failed`, exit status 1 on any failure):

    tools/setup.sh && tclsh tests/all.tcl

`tools/setup.sh` installs the Debian packages used (`tcl`, `tcl-dev`,
`tcllib`, `coreutils`) and checks, naming any that is missing, for
ngspice 45, magic 8.3, netgen, klayout, sta (OpenSTA), yosys, iverilog/vvp and
`$PDK_ROOT/sky130A`. Package substitutions: none. Debian's own ngspice (44),
yosys (0.52) and iverilog (12) are older than the mission's and Debian has no
magic; the machine image's tools in /usr/local/bin are used. `tcl-thread` is
not needed (the job pool runs ngspice as child processes on Tcl's event loop).

Outputs go to `build/` (git-ignored; set `CHARGESHEET_BUILD` to move it):
`build/flow/tt/` holds the Liberty files, Verilog models, mapped netlist, SDF
and `result.tcl`; `build/cache/` the ngspice results (and `build/cache/signoff/` the
signed-off cells); `build/run/decks/` every
rendered deck, and `build/run/failed/` any deck that failed, with its log and a
rerun command.

## Pipeline (one folder, one package each)

| folder | package | what |
|---|---|---|
| `kit/` | `chargesheet::kit` | the kit's Liberty header (units, thresholds, derate, operating conditions, slew axis) and model include list for a corner; the corner table in use (`kit/corners.tcl`) |
| `cells/` | `chargesheet::cells` | cell descriptions (`cells/<name>/cell.tcl`: pins, function, devices), arcs, side-input states and the documented receiver conditions derived from the function; Magic layout scripts, DRC (Magic `drc(full)` + KLayout `sky130A_mr.drc`), Netgen LVS, R+C extraction; sign-off cached by what it reads (`signoff_cache.tcl`) |
| `decks/` | `chargesheet::decks` | SPICE deck templates (`decks/templates/`) and the renderer (`@NAME@` placeholders) |
| `pool/` | `chargesheet::pool` | two-worker `ngspice -b` job pool, one thread and one run folder per worker (`pool.tcl`), sha256 cache (`cache.tcl`), log reading with batched decks' points apart (`log.tcl`), shared workers and `together`, which runs stages side by side (`workers.tcl`) |
| `measure/` | `chargesheet::measure` | NLDM and receiver tables from one set of transients (`measure.tcl`), held sweep, Miller part and single pin capacitances (`receiver.tcl`), capacitance ranges (`range.tcl`), max_capacitance |
| `fit/` | `chargesheet::fit` | axes, interpolation, crossings, bisection by count, medians |
| `write/` | `chargesheet::write` | Liberty writer and reader (`char_config`, receiver tables, ranges), Verilog specify models, SDF, SVG plots and heat maps |
| `check/` | `chargesheet::check` | gates (`gate.tcl`), tool gates (OpenSTA, Yosys, Icarus), independent simulations: AC and replay (`char.tcl`), tables at midpoints (`arcs.tcl`), receiver replay and range (`receiver.tcl`, decks built in `receiver_decks.tcl`), whole paths (`path.tcl`); decks in `check/decks/` |
| `flow/` | `chargesheet::flow` | the main job and the report (`report.tcl`, `report_receiver.tcl`) |
| `spec/brief.tcl` | | the brief's limits and settings, written once |

## How the figures are made

**Pin capacitance: the receiver model.** For each input pin and edge, the
charge the pin draws is integrated over two windows of its own swing and
divided by each window's voltage step (`measure/receiver.tcl`; the windows are
written in the library's `char_config` group, Liberty's names for them):
- window 1 (`receiver_capacitance1_*`, C1): from the start of the swing to the
  kit's input delay threshold (0-50 % rising, 100-50 % falling): the charge a
  driver must deliver before the pin is timed;
- window 2 (`receiver_capacitance2_*`, C2): from that threshold to the kit's
  slew threshold that ends the timed swing (50-80 % rising, 50-20 % falling).
  No timing quantity is measured past it; charge drawn later (the output
  still swinging after the input arrived) slows no timed edge. Measured:
  ending window 2 at 100 % left the receiver replay's slew up to 5.8 % fast
  where 80 % gave 3.8 %.
- *Switching* (the output moves): taken from the NLDM transients themselves
  (no extra run), at every (input transition, load) point, in every
  sensitising side state; the written table is the largest state at each
  point (`default_value_selection_method (all, max)`), written in each
  timing group on the delay template. `rise`/`fall` is the input's edge.
- *Held* (the output does not move): every input transition, in each holding
  side state of the function, or, where the function has none (an inverter),
  with an ideal source holding the output. Held by a side input is a
  condition a user meets: written as the pin-level `receiver_capacitance`
  group (1-D over input transition). Held by an ideal source is a measuring
  device: in the report only.
- Miller part = switching - held, per window, edge and point: tables and a
  heat map in the report, and one sentence on where it exceeds the
  capacitance tolerance.
- `rise_capacitance`, `fall_capacitance`: the written C1 table read bilinearly
  at the representative condition: the kit slew-axis point 1 (23 ps at tt,
  the edge a drive-matched gate gives) and a fan-out-of-4 load (4 x the pin's
  largest held C1 there); `capacitance` = the larger edge (a tool reading only
  it does not time the driver optimistically). Integrating over the whole
  transition instead makes rise equal fall by construction and overstates the
  delay-equivalent cap.
- `rise_capacitance_range`, `fall_capacitance_range` (`measure/range.tcl`):
  the smallest and largest *delay-equivalent* capacitance (the grounded cap
  giving the driven node the delay the pin gives it; 9 caps swept, by count,
  interpolated) over the documented conditions of `spec/brief.tcl`
  `receiver`: 7 drivers (inverters of drive-1 sizes 0.65/1.0 um and drive-8
  sizes 5.2/8.0 um, inputs at kit slew points 0 to 6, through 0, 1 k or
  10 kOhm; and the cell's own output) x the cell's sensitising states at the
  smallest, a middle and the largest load of its axis, and x its holding
  states. 21 conditions per edge on `cs_inv_1`. OpenSTA reads the ranges and
  uses the minimum for min analysis and the maximum for max analysis.

**NLDM.** cell_rise, cell_fall, rise_transition, fall_transition on the kit's
slew axis (read from inside its delay tables) and a 7-point geometric load axis
from max_capacitance/128 to max_capacitance. Linear input ramps; delay at the
kit's 50 % thresholds, transition between its 20/80 % thresholds divided by
slew_derate_from_library. max_capacitance: the load at which the worse output
transition, at the kit's slowest input transition, reaches the kit's
`default_max_transition` (a geometric sweep brackets it, a finer sweep is
interpolated).

**Independent checks** (decks in `check/decks/`, stimulus code in
`check/stimulus.tcl`, sharing nothing with `decks/templates/` or `measure/`).
Where the measurement takes the worst over several side states, the check
runs every state (`tests/receiver_two_input.test` shows it on a hand-written
NAND, `tests/cases/measure/tnand2.spice`).
- NLDM and receiver tables: every midpoint between grid points (36 per
  table), both input edges, every sensitising state, PULSE input, TRIG/TARG
  measures, output edge observed; the input charge integrated over the
  windows the written `char_config` states. The bilinear value of each
  written table must be within 5 % or 2 ps (delay, transition) or 5 % or
  0.05 fF (C1, C2) of the worst state at that point (worst point gated: a
  best-state table written for the worst fails); the observed edges must
  agree with timing_sense in every state.
- Receiver replay (`check/receiver.tcl`): each documented condition's driver
  drives the pin, loaded by the cell, then by the two-segment model (C1 until
  the node crosses the delay threshold, C2 after; both looked up at the
  node's own transition and the cell's load, or in the pin-level group for a
  held condition); driven-node delay within 5 % or 2 ps, and driven-node slew
  within 5 % or 2 ps (class `slew`, our bar beyond the brief: a delay
  calculator hands it to the next stage), worst condition gated per edge.
- Range: every condition's delay-equivalent cap (12 bisection steps) must lie
  in the written range (outside by at most 5 % or 0.05 fF), and the range's
  ends must be within that of the smallest and largest.
- Replay of `rise/fall_capacitance` (the brief's acceptance): an inverting
  driver and series resistor drive the pin, loaded by the cell (output on the
  representative load, every sensitising state) and then by a grounded cap of
  the written value; the driven node's delay (driver input 50 % to pin 50 %)
  must match (5 % or 2 ps) and the cap that reproduces the cell's delay (12
  bisection steps over 0.5x..2x) must be within 5 % or 0.05 fF of the written
  value (worst state), per edge and per driver. Drivers: *weak* nfet/pfet
  0.65/1.0 um (drive 1) through 1 kOhm; *strong* 5.2/8.0 um (drive 8) through
  100 Ohm; the driver's input ramp is the kit slew-axis point 2 (53 ps).
- AC: the held C1 and C2 at the slowest input transition (quasi-static)
  against the AC capacitance at 19 bias points over the same window, every
  hold condition, 1 MHz, trapezoid average; class cap.
- RC-limited pins: ideal ramps of 100 ps and 1 ns through 1 and 10 kOhm,
  receiver model against the cell; reported, not gated (where the model is
  known to break).
- max_capacitance: the worst transition (every state) at the written value and
  the slowest input against the kit's max transition (5 % or 2 ps).
- Whole paths: the Yosys-mapped `tests/cases/chain.v` built from the extracted
  cells and simulated in ngspice (SDC input transition and loads) against
  OpenSTA's arrival: max analysis within 10 %; min analysis (which reads the
  ranges' minimum, the fastest documented driver) as a lower bound, gated one
  side: not later than ngspice by more than 10 % (`check::bound_gate`).
- Tool gates: OpenSTA reads every Liberty and the SDF with no warning or error
  and every arc annotated; Yosys maps the design with no unmapped cell
  (`abc -liberty` needs three cell classes and a buffer: until then the
  library's functions give a techmap); Icarus `-gspecify` with
  `$sdf_annotate` gives the SDF's path delays to the femtosecond.

The written values are read back from the Liberty file for every check, so a
writing fault (a unit, a swapped table or sense) is caught as well.
`tests/faults.test` plants faults on copies (rise/fall tables swapped, a table
doubled, a wrong timing_sense, pF written as fF, max_capacitance replaced by
the axis minimum, a held value doubled, one transistor's L doubled in the
extracted netlist; the Miller part dropped (switching C2 written as the held
C2), receiver rise and fall tables swapped, C1 and C2 swapped, a receiver
table written x1000, the range's min and max swapped) and requires each to
fail its gate on value; DRC and LVS
faults are planted in `cells/signoff.test`, a model-file edit in
`pool/pool.test`.

Gates compare `|got - want| <= max(rel * |want|, abs)` with the classes of
`spec/brief.tcl`; `check/widen.tcl` may widen a class with a measured reason,
at most 2x (none is widened). A gate that fails on a figure UNMET.md lists
(its first column names the gate) is reported and does not fail the tests;
a listed row whose gate passes does. `tests/spec.test` compares the SDC, thresholds,
derate, limits and corner-RC pairs in use with the spec.

## Settings

| where | setting | value |
|---|---|---|
| `spec/brief.tcl` | pool workers / threads per ngspice run | 2 / 1 |
| `measure/measure.tcl` | representative pin-cap condition: input transition, output fan-out; settle, step | kit slew index 1, 4; 20 ps, 1 ps |
| `measure/range.tcl` | caps swept per range condition, span | 9, 0.5x..2x of the pin's capacitance |
| `spec/brief.tcl` | receiver conditions: drivers, load indices, RC-limited ramps and R | 7 drivers (above), {0 3 end}; 100 ps and 1 ns, 1 and 10 kOhm |
| `measure/measure.tcl` | load axis points, span | 7, 128x |
| `check/char.tcl` | replay drivers, driver slew, bisection steps/span, AC frequency/intervals | above; index 2; 12, 2x; 1 MHz, 18 |
| `check/receiver.tcl` | range bisection steps, span | 12, smallest end / 2 .. largest end x 2 |
| `check/path.tcl` | settle, step, window, settled, max side inputs | 50 ps, 1 ps, 2 ns, 0.1 VDD, 8 |

Seeds: none used yet (no Monte Carlo). The pool refuses a deck that draws
random numbers (`agauss`, `gauss`, `aunif`, `unif`, or the kit's
`MC_*_SWITCH=1`) unless its text carries the seed (`.option seed=N` or
`setseed N`), so that the seed is part of the cache key. Every limit is a
count, never a time.

## Speed

Every table is one ngspice process per side state and edge: a `.control`
loop (`alter` on the input's PWL or PULSE vector and the load, `tran`,
`meas`, `destroy all`) runs all 49 points of a 7x7 table after loading the
models once; each point echoes `point = K`, and its measures come back apart
(a failed point is an error naming the deck and the point). The same for
the held sweep, max_capacitance's sweeps, the range's drive runs (per driver
and edge, one deck sweeps the grounded caps, one per side state runs the
cell at its loads) and the independent checks, whose decks (`check/decks/`)
share no template with `decks/templates/`; the replay's and the range's
bisections run inside ngspice (`while`, `if`). A cold run of `cs_inv_1`
renders 102 decks, one process each, where one deck per point took 1,304.
`pool::together` runs independent stages side by side (Tcl coroutines on
the shared workers), so that no stage waits idle for another's last job.

Sign-off (layout, DRC, LVS, extraction) is cached by the sha256 of the
cell's own files, the sign-off code, the kit files the tools read (magicrc,
tech file, device generators, KLayout's DRC deck, Netgen's setup) and the
tool versions; a cached copy whose file sums do not match is redone, never
trusted. The ngspice cache key covers the deck, every file it includes
(nested includes of a netlist too), the `.spiceinit`, the ngspice version
and the log parser's version.

`bench/speed.tcl` (a benchmark, not a test) measures the ratios side by side
and repeated, min / median / max; the latest figures are in
[reports/speed.md](reports/speed.md):

| figure | min | median | max | target |
|---|---|---|---|---|
| per table point: one .lib deck per point / batched table deck | 43.2x | 48.9x | 50.5x | >= 30: met |
| per table point: former per-point decks / batched table deck | 3.2x | 3.6x | 3.6x |  |
| characterisation wall / transient floor | 1.35x | 1.35x | 1.46x | <= 1.5: met |
| pool busy fraction, cold run | 0.956 | 0.966 | 0.967 | >= 0.9: met |
| warm rerun / cold run | 0.029 | 0.030 | 0.030 | <= 0.05: met |

    taskset -c 0,1 tclsh bench/speed.tcl -repeats 3 -report reports/speed.md

## Known limits (measured)

- The receiver model (two windows, characterised with linear ramps) gives the
  driven node's delay within 1.4 % under every documented driver, and its
  slew within 5 % or 2 ps except through 10 kOhm into a lightly loaded cell:
  there the pin's RC-shaped edge draws the Miller charge late, and the model's
  slew is up to 9.3 % fast (UNMET.md). Ideal ramps through 1 to 10 kOhm
  (reported, not gated) show node delays 4 to 15 % fast.
- With the ranges written, OpenSTA's min analysis times every pin at the
  fastest documented driver's capacitance: on the chain, min arrivals are 11
  to 16 % below ngspice (a lower bound, gated as one); max arrivals are 0 to
  3 % below.
- NLDM tables are characterised with linear ramps. On gate-driven inputs the
  table, read at the true input transition, is 4 to 10 % fast for a drive-1
  inverter (input waveform shape).
- Bilinear interpolation on the kit's slew axis is worst between 651 ps and
  1.5 ns (up to 4.8 % on cell_fall at midpoints), inside the 5 % bound.
- AC confirms a held value only where the cell's internal nodes do in AC
  what they do in a transient: on a stacked input held by its side input
  (`tnand2` A, B=0) the stack node is charged through the A device during a
  rising edge but frozen at its leakage-biased DC point in AC at 1 MHz
  (window 2: 1.34 fF transient, 1.41 fF AC, 5.0 %); at 1 kHz the node
  follows, and the falling windows then miss by 6.5 % instead.
- `cs_inv_1` A's single rise and fall capacitance differ by 2.6 %, less than
  the 5 % tolerance; the receiver tables differ by far more (window 2: up to
  0.44 fF), and the rise/fall swap fault is planted on them and on the delay
  tables.

## Tests

`tclsh tests/all.tcl ?pattern ...?` runs every `.test` file (beside each
package, and `tests/`) in pipeline order, each in its own tclsh, counts a
skipped test as failed, and ends with `N passed, N failed`. Test inputs the
project writes itself are in `tests/cases/`; files taken from elsewhere in
`tests/fixtures/`. `.ci/run` runs the same command with an empty HOME, prints
UNMET.md and the summary line.
