# Unmet

The one list CI prints; no release is cut while it holds a row. No row lets a
failing gate through: every accuracy gate (points the fit never saw, whole
timed paths, and the kit medians when they come) fails the run and CI when
missed. A model that misses is left out of the written library instead, and
stands in the first table below, by name and corner, with its measured
error, until it passes.

## Left out of the library

Every model a run left out of the written library ([docs/checks.md](docs/checks.md), "Left out of the
library"; the unit per gate family is spec/brief.tcl `left_out`): the
corner, the item (a whole cell, a pin's `receiver_capacitance` groups, or one
arc's `when` group), the family of gates it missed, the worst gate's figure
at its condition, and what leaves. The table is derived from the runs:
`tclsh bin/chargesheet leftout -write` writes it from each corner's installed
result (after `run -all`). Every run fails (two count gates, "left out of the
library: ...") when it leaves out a model this table does not list, or
writes one it lists; `tests/left_out.test` holds the table to the CI
sample's runs at every corner. The gates of a run are those on what was
written; each must pass.

| corner | item | gates missed | measured at its worst condition | what leaves the library |
|---|---|---|---|---|
| tt | cs_inv_1 A receiver_capacitance | receiver replay (2 gates) | cs_inv_1 A rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs): 60.293 ps, reference 66.264 ps (-9.01 %, bound ±3.313 ps); worst: rise.inv1_10k.Y.switching.-.l0 | the pin's receiver_capacitance groups: the pin-level group and the receiver tables of every timing group from the pin |
| tt | cs_inv_8 | receiver replay, replay (10 gates) | cs_inv_8 A rise replay weak: written rise_capacitance vs delay-equivalent cap: 15.7567 fF, reference 18.7031 fF (-15.75 %, bound ±0.9352 fF); driver weak (wn 0.65 wp 1.0 um, 1000 ohm), worst of 1 states, 12 bisection steps | the whole cell at the corner (its pins' single capacitances, its arcs' default groups, max_capacitance) |
| tt | cs_mux2_1 | receiver replay, replay (16 gates) | cs_mux2_1 A0 fall receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 56 runs): 68.653 ps, reference 97.909 ps (-29.88 %, bound ±4.895 ps); worst: fall.inv8_10k.X.switching.A10_S0.l0 | the whole cell at the corner (its pins' single capacitances, its arcs' default groups, max_capacitance) |
| tt | cs_mux2g_1 A0 receiver_capacitance | AC (2 gates) | cs_mux2g_1 A0 rise held C2 (A1=1 S=1): pincap at the slowest transition vs AC: 2.2924 fF, reference 2.0587 fF (+11.35 %, bound ±0.2059 fF); input transition 1.5 ns; AC at 1e+06 Hz, 19 bias points 0.9..1.44 V | the pin's receiver_capacitance groups: the pin-level group and the receiver tables of every timing group from the pin |
| tt | cs_mux2g_1 A1 receiver_capacitance | AC (2 gates) | cs_mux2g_1 A1 rise held C2 (A0=1 S=0): pincap at the slowest transition vs AC: 2.0933 fF, reference 1.8595 fF (+12.58 %, bound ±0.1859 fF); input transition 1.5 ns; AC at 1e+06 Hz, 19 bias points 0.9..1.44 V | the pin's receiver_capacitance groups: the pin-level group and the receiver tables of every timing group from the pin |
| tt | cs_mux2g_1 S receiver_capacitance | AC (2 gates) | cs_mux2g_1 S rise held C2 (A0=1 A1=1): pincap at the slowest transition vs AC: 2.2092 fF, reference 1.9444 fF (+13.62 %, bound ±0.1944 fF); input transition 1.5 ns; AC at 1e+06 Hz, 19 bias points 0.9..1.44 V | the pin's receiver_capacitance groups: the pin-level group and the receiver tables of every timing group from the pin |
| tt | sky130_fd_sc_hd__mux2i_1__extracted | kit medians (5 gates) | sky130_fd_sc_hd__mux2i_1__extracted median rise_transition: project vs the kit's shipped tables: 22.04 %, reference 0.00 % (+22.04 %, bound ±10.00 %); median of 196 errors. worst point +68.6 % | the calibration cell under that netlist kind, from the calibration library (its Liberty is neither installed nor published: flow/calibrate.tcl) |
| tt | sky130_fd_sc_hd__o21ai_2__extracted | kit medians (5 gates) | sky130_fd_sc_hd__o21ai_2__extracted median fall_transition: project vs the kit's shipped tables: 18.96 %, reference 0.00 % (+18.96 %, bound ±10.00 %); median of 147 errors. worst point +50.4 % | the calibration cell under that netlist kind, from the calibration library (its Liberty is neither installed nor published: flow/calibrate.tcl) |
| tt | sky130_fd_sc_hd__ebufn_4__extracted | AC, NLDM midpoints, kit medians, second definition (9 gates) | sky130_fd_sc_hd__ebufn_4__extracted Z fall output capacitance: written vs AC while disabled (window 1, worst of 2 states): 7.3026 fF, reference 14.2715 fF (-48.83 %, bound ±0.7136 fF); AC at 1e+06 Hz, 18 bias points over window 1 | the calibration cell under that netlist kind, from the calibration library (its Liberty is neither installed nor published: flow/calibrate.tcl) |
| tt | sky130_fd_sc_hd__ebufn_4__plain | AC, kit medians, second definition (7 gates) | sky130_fd_sc_hd__ebufn_4__plain Z fall output capacitance: written vs AC while disabled (window 1, worst of 2 states): 6.5054 fF, reference 9.2768 fF (-29.87 %, bound ±0.4638 fF); AC at 1e+06 Hz, 18 bias points over window 1 | the calibration cell under that netlist kind, from the calibration library (its Liberty is neither installed nor published: flow/calibrate.tcl) |
| ss | cs_inv_8 | receiver replay, replay (7 gates) | cs_inv_8 A rise replay weak: written rise_capacitance vs delay-equivalent cap: 16.0515 fF, reference 18.2391 fF (-11.99 %, bound ±0.9120 fF); driver weak (wn 0.65 wp 1.0 um, 1000 ohm), worst of 1 states, 12 bisection steps | the whole cell at the corner (its pins' single capacitances, its arcs' default groups, max_capacitance) |
| ss | cs_nand3_1 A receiver_capacitance | receiver replay (1 gates) | cs_nand3_1 A fall receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 42 runs): -40.235 ps, reference -38.195 ps (-5.34 %, bound ±2.000 ps); worst: fall.inv8_1k.Y.held.B0_C0.l5 | the pin's receiver_capacitance groups: the pin-level group and the receiver tables of every timing group from the pin |
| ss | cs_mux2_1 | NLDM midpoints, receiver replay, replay (26 gates) | cs_mux2_1 A0 fall receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 56 runs): 73.179 ps, reference 122.874 ps (-40.44 %, bound ±6.144 ps); worst: fall.inv1_10k.X.switching.A10_S0.l0 | the whole cell at the corner (its pins' single capacitances, its arcs' default groups, max_capacitance) |
| ss | cs_mux2g_1 | AC, NLDM midpoints (12 gates) | cs_mux2g_1 S->X positive_unate rise_transition: bilinear table vs independent deck (worst of 144 midpoints, worst of 1 states each): 49.564 ps, reference 53.073 ps (-6.61 %, bound ±2.654 ps); worst at slew 3.859 ns, load 1.002 fF | the whole cell at the corner (its pins' single capacitances, its arcs' default groups, max_capacitance) |
| ff | cs_inv_1 A receiver_capacitance | receiver replay (2 gates) | cs_inv_1 A rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs): 50.274 ps, reference 53.134 ps (-5.38 %, bound ±2.657 ps); worst: rise.inv8_10k.Y.switching.-.l0 | the pin's receiver_capacitance groups: the pin-level group and the receiver tables of every timing group from the pin |
| ff | cs_inv_8 | receiver replay, replay (10 gates) | cs_inv_8 A rise replay weak: written rise_capacitance vs delay-equivalent cap: 15.9509 fF, reference 19.4599 fF (-18.03 %, bound ±0.9730 fF); driver weak (wn 0.65 wp 1.0 um, 1000 ohm), worst of 1 states, 12 bisection steps | the whole cell at the corner (its pins' single capacitances, its arcs' default groups, max_capacitance) |
| ff | cs_nand3_1 B receiver_capacitance | AC (1 gates) | cs_nand3_1 B fall held C2 (A=0 C=0): pincap at the slowest transition vs AC: 2.8007 fF, reference 2.5213 fF (+11.08 %, bound ±0.2521 fF); input transition 1.5 ns; AC at 1e+06 Hz, 19 bias points 0.975..0.39 V | the pin's receiver_capacitance groups: the pin-level group and the receiver tables of every timing group from the pin |
| ff | cs_aoi22_1 B1 receiver_capacitance | receiver replay (1 gates) | cs_aoi22_1 B1 rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs): 58.168 ps, reference 63.346 ps (-8.17 %, bound ±3.167 ps); worst: rise.inv1_10k.Y.switching.A10_A21_B21.l0 | the pin's receiver_capacitance groups: the pin-level group and the receiver tables of every timing group from the pin |
| ff | cs_mux2_1 | receiver replay, replay (19 gates) | cs_mux2_1 A1 rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 56 runs): 81.319 ps, reference 103.109 ps (-21.13 %, bound ±5.155 ps); worst: rise.inv1_10k.X.switching.A01_S1.l12 | the whole cell at the corner (its pins' single capacitances, its arcs' default groups, max_capacitance) |
| ff | cs_mux2g_1 S receiver_capacitance | AC (2 gates) | cs_mux2g_1 S rise held C2 (A0=1 A1=1): pincap at the slowest transition vs AC: 2.1464 fF, reference 1.9392 fF (+10.68 %, bound ±0.1939 fF); input transition 1.5 ns; AC at 1e+06 Hz, 19 bias points 0.975..1.56 V | the pin's receiver_capacitance groups: the pin-level group and the receiver tables of every timing group from the pin |

Reasons, as measured ([docs/known-limits.md](docs/known-limits.md)):

- `cs_inv_8` (every corner): its single capacitance (C1 at the
  representative 23 ps edge) is below the delay-equivalent cap behind a
  drive-1 inverter through 1 kOhm (tt 15.76 against 18.70 fF), whose 205 ps
  edge lets the 8x output move during the swing and draw Miller charge,
  and 5.8 % below it behind a drive-8 inverter (16.73 fF): the two drivers'
  caps differ by 11.8 %, so no one number is within 5 % of both. Its
  receiver tables cover both, but a cell cannot be written without its pin
  capacitance.
- `cs_mux2_1` (every corner; docs/mux2.md): its data pins A0 and A1 are a
  transmission gate's diffusion, and their delay-equivalent cap depends on
  the driver: falling at tt 2.204 fF behind the replay's weak driver and
  1.763 fF behind the strong one, 25 % apart (ss and ff 25 %), so no single
  value meets both (written 2.060 fF: -6.53 % and +16.87 %; rising -18.72 %
  weak). The two-segment receiver model holds through 1 kOhm and misses
  behind 10 kOhm (A0 slew -30 %, falling delay +17 % at tt). Measured on the
  library as characterised, before it left: S->X's default `non_unate`
  group (the worst of both states, as issue 18 asks) makes max analysis
  +32 % (tt), +27 % (ss), +38 % (ff) pessimistic on S rising -> X falling;
  the select arc, characterised with the data pins on ideal sources, is 12
  to 16 % fast when a drive-1 cell holds the data pin (`muxtree` at tt);
  paths through a cell into a data pin are -10 to -13 % early in min
  analysis (`sample_chain` at tt and ss, `muxtree` e -> y1 -10.6 %: the
  single value under-loads the cell driving the pin); and
  at ss the S->X transition tables miss their midpoints by -8 to -14 % at
  the slowest input. It stays, characterised and listed, as the case of a
  pin on diffusion; the library's MUX2 is `cs_mux2g_1` (every pin on gates,
  S->X one group per sense as the kit writes it; docs/mux2g.md).
- `cs_mux2g_1` (ss; docs/mux2g.md): the select's output transition tables
  (both groups) miss their midpoints at the slowest input interval (3.86 ns,
  between the axis' 2.98 and 5 ns) at the lightest loads, by -5.7 to -6.6 %
  (X rising 49.56 against 53.07 ps at 1.0 fF, positive_unate): the tables
  stay flat at 43.9 to 47.4 ps from 2.98 to 5 ns where the independent deck
  at 3.86 ns gives 48.4 to 53.1 ps, a bump between two grid points that a
  bilinear table cannot hold; `cs_mux2_1` misses there by -8 to -14 %. Next: a slew
  axis with a point inside that interval, or a select whose transmission
  gates switch on the second select inverter alone.
- receiver groups of `cs_mux2g_1` A0, A1 and S (tt), S (ff), A1 and S (ss,
  where the cell leaves whole): the held C2 (window 2, the other state
  selected, so the pin's inverter output swings with nothing to hold it)
  at the slowest input transition against AC at 1 MHz, +10.5 to +13.6 %,
  beyond even the widened stack class's 10 % (`check/char.tcl`
  stacked_input counts an inverter driving an internal node as a stack).
  The AC linearisation puts the inverter's output on its DC curve; in the
  1.5 ns transient it lags that curve where the gain is high (the 50 %
  point, window 2's start), so its Miller charge falls later in the swing.
  The held C1 meets AC within -3.6 % and the switching tables and replays
  pass: the written figures are the transient's, the check's premise (the
  slowest transition is quasi-static) does not hold on such a node.
  Issue 38's AC setup takes it up.
- receiver groups of `cs_inv_1` A (tt, ff) and `cs_aoi22_1` B1 (ff): the
  driven node's slew behind an inverter through 10 kOhm into a lightly
  loaded cell, whose edge decelerates far more than the declared input
  waveform; the Miller charge of the switching output comes late in the
  swing. A window 2 to 100 % was worse than to 80 % at every condition
  tried (issue 17).
- receiver groups of `cs_nand3_1` A (ss): a negative node delay (the node
  crosses before the driver's source, a slow input) 0.04 ps past the 2 ps
  floor.
- receiver groups of `cs_nand3_1` B (ff): the held value with A and C at 0
  (both stack nodes cut off) against AC at 1 MHz, +11.08 % where the
  widened stack class allows 10 %: at -40 C the nodes leak less in AC than
  the transient charges them through B (check/widen.tcl).
- calibration cells (tt; docs/calibration.md, reports/calibration_tt_025C_1v80.md):
  on this project's R+C extraction of the kit's layouts every cell's tables
  lie above the kit's, medians per table kind +11.5 to +22.0 % (mux2i_1),
  +10.8 to +19.0 % (o21ai_2), -0.3 to +13.0 % (ebufn_4), against a 10 %
  bound; on the kit's plain netlists mux2i_1 and o21ai_2 meet the 25 %
  bound (-12.5 to +1.0 %, -7.7 to -6.3 %). The extraction moves the tables
  by +19 to +44 % (medians of extracted against plain per table kind), and
  the extracted pin capacitances are within 0.4 to 13 % of the kit's (but
  ebufn_4's TE_B falling, -23 %) where the plain ones are 14 to 35 % low:
  the kit's capacitances read like an
  extracted netlist's, its delays like a lighter one. `ebufn_4` plain misses
  on rise_transition (-26.7 %) and the disable (-32.6 %: medians of the
  kit's 1->Z and 0->Z delays 37.6 and 83.9 ps against the project's 18.6
  and 61.3 ps, whose criterion is the clamp current falling to 10 %; the
  kit's 1->Z delays are negative at its slowest edge, -94 to -70 ps at
  1.5 ns, and its definition is not stated); both its netlists also miss
  the project's own checks of Z's
  output capacitance against AC (-49 %, -30 %) and of the disable's second
  definition. Next: the extraction's resistance against a C-only
  extraction on these cells, and Z's capacitance on a drive-4 output.

## Brief figures met only in a widened class

Gates judged in a class the brief's figure was widened for, with a measured
reason (`check/widen.tcl`; at most 2x, one figure per class); where a
measured value lies beyond the brief's own figure, it is not met by the
brief's words and stands here.

| figure (the brief's) | class, bound in use | measured beyond the brief's figure | reason |
|---|---|---|---|
| pin capacitance within 5 % | cap_stack_ac, 10 % | held C2 on the inputs of a series stack against AC (runs tt-20261218T093823-6167, ss-20261218T093930-6167, ff-20261218T094034-6167): `cs_nand3_1` A rising -7.39 % (tt, B = 1, C = 0), -7.60 % (ff); B falling +6.54 % (ss, A = C = 0); `cs_aoi22_1` A1 rising -5.37 % (tt, ss), -5.73 % (ff); `cs_mux2g_1` at ff (run ff-20261219T022233-30019): A1 rising +7.22 %, A0 rising +6.40 % (the other data pin selected; an inverter's input, counted as a stack by its internal output) | the AC linearisation holds the stack's internal node at its leakage level; the transient cuts it off or moves it through a partly-on device (check/widen.tcl) |

## Speed targets not met

Issue 13's targets for a cold run of the default sample on 2 cores, measured by
`bench/speed.tcl` (a benchmark: no gate runs it; the first column holds no
backquoted pattern). [reports/speed.md](reports/speed.md) has the figures.

| figure | limit | measured | note |
|---|---|---|---|
| CI on 2 cores (the .ci/run of a clean clone, empty HOME) | at most 60 min (the brief's budget) | over 60 min on 15cb53d (2026-12-19, cores 4-5, the host otherwise idle but for the first 10 min): 50 min in it was still in the CI sample's ff job; its tt job took 997 s (1,118 s in a run beside it), ss 48 s. On 8ab7f9c it was 2,043 s | Since then the tt job's design tribus has its bus guard (15 more cells on the decode, 64 whole paths) and the enable's slew refinement, and the replay plot's decks dump the driven node, so they run to their end (decks/stop.tcl sets no stop with wrdata: one cell deck per pin, edge and driver, and every bisection deck). Next: stop the dumping decks at their last crossing and measure the jobs' split |
| four cells cold, wall | at most 360 s | 782 s at tt on issue 15's table axes (one run, `run -all -corner tt`, 2 cores, 856 processes; 13 x 13 tables and 144 midpoints per table where there were 7 x 7 and 36); before them 467.9 s median of 3 (417.7 to 528.1 s; host reference 0.29 s per process), 338.5 s in a faster hour | The axes are the price of interpolating within the bound at ss and ff (UNMET.md's first table no longer lists a midpoint). Before them: The code's cost is 856 processes and about 650 s of ngspice CPU in a fast hour, 900 to 1,000 s in a slow one: this host's speed moved by 40 % within two hours (bench/speed.tcl's host reference, one process loading the models: 0.17 s, then 0.29 s). Before and after this work, run side by side in one hour on this host: 1,340 s and 444 s wall (2,644 and 853 s of CPU), 3.0x; an hour earlier, 1,116 s and 338 s, 3.3x. Next: the checks' share (below) and the per-process cost. |
| characterisation wall / its transient floor | at most 1.2x | 1.78x median of 3 (1.33 to 1.81x; characterisation 180.7 s over a 135.6 s floor of 304 decks, repeat 2) | The floor is ngspice's own transient time; the rest is, per process, loading the kit's models and the first operating point (0.13 to 0.17 s on one inverter deck in a fast hour: 0.17 s with the kit's whole `models_fet.spice`, 0.13 s with only the two devices the cells use) times 304 characterisation processes, one per driver, edge, output and pin (a circuit's topology cannot change inside one process). Next: model files trimmed to the devices a deck uses (built at run time from the kit's, never committed), and fewer range decks. |
| independent checks' share of a run (checks stage wall / cold wall) | at most 0.5 | 0.540 median of 3 (0.532 to 0.591) | The whole-path decks are a quarter of the CPU (253 of 1,013 s, repeat 1): they measure LAST crossings and end levels, so they run their 2 ns window at 1 ps with no stop. Next: a window sized from the design, or a settled condition that also proves no later crossing. |

## Not built yet

Every deliverable of the brief that is not built yet: one row per item of
the ledger (`ledger` in spec/brief.tcl: cells, calibration cells, corners,
formats, each use case's acceptance items, faults) whose evidence the
project does not hold. The first column is the item's ledger id in plain
text, never in backquotes: these rows match no gate. `tests/ledger.test`
derives from the project which items are built (a cell with its description
and samples, a corner with its merged library, a gate in the main job's
result, a test in a test file; no simulation) and fails when a built item
is still listed here or an unbuilt one is missing. This table is empty only
when the whole brief is built.

| id | kind | what (the brief's words) | state |
|---|---|---|---|
| cell.cs_dlxtp_1 | cell | `cs_dlxtp_1`, "a transparent-high D latch"; the latch group, setup/hold, min_pulse_width | not drawn, not characterised |
| corner.fs | corner | "plus the fs and sf corners" (variation sheets) | not in the corner table (spec/brief.tcl `corners`) |
| corner.sf | corner | "plus the fs and sf corners" (variation sheets) | not in the corner table (spec/brief.tcl `corners`) |
| format.latch | format | "the latch group" in the merged Liberty | no latch |
| format.spef | format | "OpenSTA reads every Liberty, SPEF and SDF file written" | no SPEF written |
| uc3.quiet | acceptance | "the aggressor quiet", its grounded-cap factor, "5% or 2 ps" | crosstalk replay not built |
| uc3.opposite | acceptance | "switching the opposite way", its factor | not built |
| uc3.same | acceptance | "switching the same way", its factor | not built |
| uc4.monte_carlo | acceptance | "100-sample Monte Carlo with a fixed seed, one deck per sample" | not built (seeded decks are keyed: pool.test pool-seed-*) |
| uc4.statistics | acceptance | "the mean, % standard deviation, % worst-case deviation, and the % deviation covering 98, 96 and 95% of points" | not built |
| uc4.pandas | acceptance | "an independent pandas script recomputes every statistic" | not built |
| uc4.correlation | acceptance | "the N-to-P drive correlation", skewed corners "realistic or fictitious" | not built |
