# The tri-state inverter `cs_einvp_1`

`cs_einvp_1` (A, TE -> Z): Z = !A while TE = 1, high impedance while TE = 0.
Liberty: `three_state : "!TE"` on Z, one combinational group A->Z, a
`three_state_enable` group and a `three_state_disable` group TE->Z. Written
into the library at tt, ss and ff (at ss and ff from issue 37 on, on the
enable's refined slew axis and last crossings: below). The figures at tt
are the committed summary page's, in the generated table below; figures
named by an issue come from that issue's runs, whose outputs are not
committed ([history.md](history.md) names the runs and keeps their
figures). `run -all` is `tclsh bin/chargesheet run -all -corner C`.

<!-- figures:gates.cs_einvp_1.tt (made by tclsh tools/figures.tcl from the committed reports; do not edit) -->

`cs_einvp_1` at tt, from [tt](../reports/summary_tt_025C_1v80.md) (run tt-20261219T212100-18840): per arc kind and check, the worst gate, its figure beside the independent reference, its error and bound.

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | AC | 3 | Z rise output capacitance | 1.5484 fF (ref 1.6094 fF) | -3.79 % | ±0.0805 fF | 0.76 | pass |
| cell | max_capacitance | 1 | Z max_capacitance | 1499.869 ps (ref 1500.000 ps) | -0.01 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 4 | A->Z cell_fall | 421.951 ps (ref 426.781 ps) | -1.13 % | ±21.339 ps | 0.23 | pass |
| combinational | receiver tables | 4 | A->Z receiver_capacitance2_rise | 2.7062 fF (ref 2.6747 fF) | +1.18 % | ±0.1337 fF | 0.24 | pass |
| combinational | AC | 4 | A rise held C1 (TE=0) | 2.5197 fF (ref 2.5080 fF) | +0.47 % | ±0.2508 fF | 0.05 | pass |
| combinational | replay | 10 | A fall replay strong | 2.2446 fF (ref 2.1600 fF) | +3.92 % | ±0.1080 fF | 0.78 | pass |
| combinational | receiver replay | 4 | A fall receiver replay | 37.330 ps (ref 38.936 ps) | -4.13 % | ±2.000 ps | 0.80 | pass |
| combinational | range | 6 | A fall_capacitance_range max | 2.4688 fF (ref 2.4674 fF) | +0.06 % | ±0.1234 fF | 0.01 | pass |
| combinational | timing_sense | 1 | A->Z timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| three_state_disable | second definition | 3 | TE->Z three_state_disable cell_fall | 42.280 ps (ref 51.973 ps) | -18.65 % | ±25.987 ps | 0.37 | pass |
| three_state_disable | NLDM midpoints | 2 | TE->Z three_state_disable cell_fall | 62.487 ps (ref 63.590 ps) | -1.74 % | ±3.180 ps | 0.35 | pass |
| three_state_disable | receiver tables | 2 | TE->Z three_state_disable receiver_capacitance2_fall | 3.8085 fF (ref 3.8272 fF) | -0.49 % | ±0.1914 fF | 0.10 | pass |
| three_state_disable | timing_sense | 1 | TE->Z three_state_disable timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| three_state_disable/three_state_enable | replay | 10 | TE rise replay weak | 3.1187 fF (ref 3.1973 fF) | -2.46 % | ±0.1599 fF | 0.49 | pass |
| three_state_enable | NLDM midpoints | 4 | TE->Z three_state_enable cell_fall | 154.024 ps (ref 158.654 ps) | -2.92 % | ±7.933 ps | 0.58 | pass |
| three_state_enable | receiver tables | 2 | TE->Z three_state_enable receiver_capacitance2_rise | 4.3583 fF (ref 4.2914 fF) | +1.56 % | ±0.2146 fF | 0.31 | pass |
| three_state_enable | timing_sense | 1 | TE->Z three_state_enable timing_sense positive_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

<!-- /figures:gates.cs_einvp_1.tt -->

## The cell

Two series stacks with the enable's devices at the output and A's at the
rails (pfet teb over pfet A, nfet TE over nfet A), and an inverter inside
making teb from TE (`cells/cs_einvp_1/cell.tcl`, layout `layout.tcl`: 6
sites, 2.76 x 2.72 um; Magic DRC, KLayout DRC and Netgen LVS clean).

- **Enable at the output** (measured in issue 19). A disabled driver is a load on its bus. With A's
  devices at the output (the hd library's order), that load reaches the
  floating stack node through A's device: 0.55 to 1.82 fF by A's level and
  the edge on the schematic at tt, 3.3x, which no pin capacitance stands
  for. With the enable's devices there, a disabled output sees their off
  drains only: 0.47 to 0.49 fF whatever A is (extracted: Z's written
  capacitance, checked against AC in the table above). The price: A->Z is slower (A's
  edge first moves the stack node): +30 % rising, +19 % falling at 4 fF.
- **Sizing.** Every stack device has `cs_inv_1`'s width (nfet 0.65 um, pfet
  1.0 um): A presents an inverter's input load, and the output drives as a
  two-high stack (about half the inverter's current, the cost of the
  enable). The internal inverter drives one pfet gate, so it takes the
  narrow sizes of the MUX2's inner stages (nfet 0.42, pfet 0.64 um).

## Definitions (the library's `char_config`, Liberty's names)

| group | stimulus | delay | transition |
|---|---|---|---|
| A->Z `combinational` | TE = 1, A takes the declared input waveform | A 50 % -> Z 50 % | Z between the slew thresholds |
| TE->Z `three_state_enable` (`positive_unate`) | TE rises; Z starts at the rail opposite the level it goes to, on its load, held there only by its charge (`.ic`, no resistor) | TE 50 % -> Z 50 %: `cell_rise` Z->1, `cell_fall` Z->0 | Z between the slew thresholds; each Z crossing its last (below) |
| TE->Z `three_state_disable` (`negative_unate`) | TE falls; Z clamped by an ideal source at VDD/2 | TE 50 % -> the clamp current falling, for the last time, to 10 % of its driven value: `cell_rise` 0->Z, `cell_fall` 1->Z | scalar 0 (Z makes no edge; OpenSTA needs the tables, FIELD-NOTES Warning 1210) |

`char_config` carries `three_state_disable_measurement_method : current`,
`three_state_disable_current_threshold_rel : 10.0`,
`three_state_disable_monitor_node : tri_output_node` and
`three_state_cap_add_to_load_index : true` (Z's own capacitance is part of
every load index of its tables, as OpenSTA adds an output pin's capacitance
to its net). Why 10 % and the last crossing: a 50 % current is crossed
before TE's 50 % on 0->Z (TE gates the pull-down directly, FIELD-NOTES),
and the enable device at the output couples TE's edge into the clamp
current, so its first 10 % crossing came 2.6x early at tt (issue 19). The clamp holds
Z, so the disable does not depend on the load: each row of its tables is
one run's value.

Pin capacitance: A switching (TE = 1) and held (TE = 0, Z floating: the
AC-confirmed held values), per edge; TE from its own groups' receiver
tables (the enable's for its rising edge, the disable's, measured with Z on
its load and no clamp, for falling); Z's own capacitance as the bus's other
drivers see it (disabled, window 1 of each edge, the largest over A's
levels). Each single value meets the brief's replay behind the weak and
the strong driver at tt (the replay rows of the table above).

## Independent checks (`check/three_state.tcl`, `check/decks/tristate_point.sp`)

- **Enable**: at every midpoint of both axes (the refined slew axis's
  included), each side state, from a charged output as defined: 5 % or
  2 ps. At tt the worst is `cell_fall` at a slow edge, the last slew
  interval's midpoint (the table above; [history.md](history.md) names
  where).
- **Disable, same definition**: at every slew midpoint, the clamp current
  in a deck of its own (the table above).
- **Disable, a second definition**: Z pulled to VDD/2 through 30 kOhm, no
  load; the delay ends where Z has come 3/4 of the way from its driven
  level to VDD/2, less the time that takes behind an ideal switch
  (R C ln 4, C Z's written capacitance). Held quasi-statically against the
  pull, the driver's current has then fallen to 1/4: a different criterion,
  so not held to 5 %. Gated in class `disable_voltage`, 50 % (half the error
  a factor of 2 makes), on the edge both definitions release later (1->Z;
  0->Z releases within a few ps and, under a pull, moves before TE's 50 %
  at slow edges, so only the clamp check holds it), and by a count of slew
  midpoints where the two definitions disagree on which edge is later (a
  swapped edge). Measured, worst at the fastest edge where the RC time is
  most of it: at tt in the table above; at ss and ff on the written cell
  before it left there ([history.md](history.md)). A table x2 fails it
  (`tests/faults_tristate.test`).
- **Z's own capacitance** (written rise, fall and single values, what the
  bus's other drivers see): against the small-signal capacitance of the
  disabled output averaged over receiver window 1, in every state that
  disables it (`check/three_state_output.tcl`), class cap: at tt in the
  table above; at ss and ff on the written cell before it left
  ([history.md](history.md)); the transient below AC each time. A
  rise value x2 and a single value below either edge's fail it.
- **timing_sense** of both groups from the observed edges: a count of the
  side states the written edge did not enable (disable).
- The enable pin's receiver tables of both groups, at every midpoint.

## Writers and tools

- **Verilog** (`write/verilog.tcl`): the function (`!A`) through a `bufif1`
  that the complement of the `three_state` condition turns on, and specify
  paths A->Z (two delays) and TE->Z (six: 01, 10, 0z, z1, 1z, z0).
- **SDF**: six-value IOPATH TE->Z written by the project from OpenSTA's own
  delay calculation (`consume/sdf_tristate.tcl`), not by OpenSTA's
  `write_sdf`, which keeps only the enable (FIELD-NOTES).
- **Yosys**: `tribuf`, then a techmap of `$_TBUF_` generated from the
  Liberty onto the cell (`consume/yosys.tcl`); `e ? ~x : 1'bz` maps onto the
  inverting cell with no inverter of its own.
- **Icarus**: the testbench drives and reads 0, 1 and z, and every edge,
  z included, equals the SDF (`consume/icarus*.tcl`).

## The bus: `flow/designs/tribus.v`

Four `cs_einvp_1` share y; their enables are the four minterms of {s1, s0},
each a `cs_aoi22_1` as a NOR2 of one literal per select; `cs_inv_1` reads
the bus. The CI sample at tt (`cs_inv_1`, `cs_aoi22_1`, `cs_einvp_1`) is
checked on it (`flow::design_for` picks it by those cells).

### Contention: the gate, and why the decode changed (issue 37)

A design with three-state outputs is signed off by two contention gates
(`check/contention.tcl`, [checks.md](checks.md)), limit 0: no state of the
inputs with two drivers of a net enabled (the Liberty's functions), and no
interval with two enabled while an input moves (Icarus with the design's
SDF, every single-input change from every state, the enable wire of each
driver's model watched).

- **The decode before** (until issue 37; kept as the planted case
  `tests/cases/contention/tribus_overlap.v`): the minterms from `cs_inv_1`
  complements and `cs_aoi22_1` NOR2s. Exclusive at rest (the static check
  passes: one driver on in each of the 64 states), but on a select's fall
  the new enable is one gate deep and the old one's disable two. With its
  SDF on the committed tt samples, Icarus shows both on 125.0 to 140.7 ps
  after s1 falls and 154.8 to 165.6 ps after s0 falls (64 findings, every
  state of the other inputs; `check/contention.test`). In ngspice the two
  fight: issue 19 measured the enable stage at 150.3 ps with the old driver
  on the bus against 129.8 ps with it removed, and the select paths missed
  the brief's 10 % in min analysis (-11.90 % s1 fall -> y fall, -10.55 % s0
  fall -> y fall), which a class of their own, the 10 % widened 1.5x, let
  through. That class is gone: paths through a handover are held to the
  10 % as any other, and a design whose drivers fight fails sign-off.
- **Why no delayed copy.** An enable that is the AND of its minterm and of
  a delayed copy of the selects breaks before it makes, but its turn-on
  waits for the later of two branches from the same select, and OpenSTA's
  min analysis takes the earlier: the whole path would be early by the
  whole delay, which a guard needs to be large. So nothing reconverges:
  each literal has one chain of its own from its select, and the break
  comes from the cells' own edges. The enable's NOR rises through two
  series pfets and falls through an nfet branch; each literal's chain holds
  a `cs_aoi22_1` as an inverter (A2 = B2 = 1, B1 = 0: one pfet branch in
  series, a slow rise), placed so that on either edge of a select that
  slow rise lies on the way to the new driver's enable and the gate's fall
  on the way to the old one's: p = s through `cs_aoi22_1`, `cs_inv_1`; n =
  ~s through `cs_inv_1`, `cs_aoi22_1`, `cs_inv_1`. Library-cell instances,
  which Yosys keeps (black boxes under `read_liberty -lib`); the drivers
  stay RTL. Eight `cs_aoi22_1` and seven `cs_inv_1` (four and three before).
- **Measured**, the CI sample's main job at tt in issue 37 (cold; its run
  is named in [history.md](history.md), its outputs are not committed):
  both contention gates 0 (64 states, 384 changes); in Icarus
  with the run's SDF the old enable is off before the new one is on by at
  least 52.0 ps (s1 falling), 56.1 ps (s0 falling), 129.1 ps (s1 rising)
  and 133.2 ps (s0 rising); exactly one driver of y on in each of the 64
  states. Icarus equals the SDF on 384 path delays, and the 64 whole paths
  are within the brief's 10 % in class `path`: max worst +3.64 % (s1 rise
  -> yn rise), min worst -6.15 % (s0 fall -> y fall); every select path
  (max and min) within -6.15 .. +3.64 %, the data paths within -2.74 ..
  +1.35 %. The guard costs delay: the select paths take 412.9 to 672.8 ps
  in OpenSTA.
- **What overlap is left in ngspice** (a one-off with `check::path_check`
  on the committed tt samples' Liberty and extracted netlists, the design
  of commit cca1fb1, not a main-job run): with yn's inverter
  removed (so that a floating y can be timed), s0 fall -> y fall takes
  455.7 ps with the old driver on the bus and 451.9 ps with it tied off and
  the bus precharged: the handover costs 3.8 ps (+0.8 %). The decode before
  cost 10.8 ps on the same path the same way (275.1 against 264.3 ps,
  +4.1 %).
- Paths whose disable is the last event are not timed (no output edge);
  the disable arcs are checked at the cell. OpenSTA's min took an old
  driver's release as the bus's new value, so the path check disables the
  "tristate disable" edges when it asks for arrivals.

## At ss and ff: the enable's refined slew axis and last crossings (issue 37)

What missed (issue 19's `run -all`): at ss (100 C, 1.6 V) the enable pulls
Z through a device nothing opposes, so a slow TE edge moves Z once TE
passes that device's threshold, well before its 50 %: Z->0 falls from
142 ps at a 1.37 ns edge to 30 ps at 3.86 ns (2.3 fF) and -70 ps at 5 ns,
and the chord between the last two slew points lies 7.5 ps under the curve
(-19.74 %). At ff the rise transition at the fastest edge and smallest load
(+6.13 %) and the Z->0 delay at a 1.2 ns edge (-5.69 %) missed. By the rule
of the other cells the whole cell left the library there (UNMET.md). Issue
37 measured two causes apart, each mended the same way at every corner, no
bound touched ([history.md](history.md) names the runs and keeps every
figure of this section):

- **The slow end of the slew axis** (ss's and ff's Z->0 delay): the curve
  bends where Z moves before TE's threshold, between the axis's points. The
  `three_state_enable` kind refines its slew axis (its `refine` role in
  `cells/arc_kinds.tcl`; the rule and its constants in `measure/refine.tcl`,
  `measure::refine_axis`): after the table on the standard axis, each slew
  interval is simulated at its two geometric third points, every load, in
  the kind's own decks; where the bilinear table misses either probe by
  more than half the gate's bound (`refine_fraction` 0.5; the bound is the
  gate's, 5 % or 2 ps, cap class for receiver tables), both become axis
  points and the next level probes the three new intervals, at most 3
  levels (`refine_levels`, a count). Thirds, not midpoints: a probe is an
  axis point or a third of an interval left whole, so no midpoint the
  independent check visits is a point the fit ran (`measure/refine.test`
  holds it). Added: at ss 4 points (2.109 and 2.507 ns in 1.775-2.979 ns,
  3.540 and 4.207 ns in 2.979-5 ns: 17 slews), at ff and tt 2 (1.136 and
  1.305 ns in 0.988-1.5 ns: 15). The enable's worst `cell_fall`: ss
  -19.74 % to -5.21 % (31.58 against 33.31 ps at 4.59 ns and 2.7 fF, inside
  the 2 ps floor: 0.87 of the bound), ff -5.69 % to -4.06 % (0.81), tt
  -4.48 % to -2.92 % (0.58).
- **A step in ff's rise transition** (not an axis's fault): TE's edge
  couples into the floating Z through the enable device at the output. At
  ff, 10 ps and 0.5 fF the bump peaks at 0.396 V against the 0.39 V lower
  slew threshold, falls back to 0.378 V, and the driven edge passes it at
  46.5 ps: the first crossing (36.0 ps) made the transition 59.9 ps where
  the driven edge gives 49.4 ps, and the table's smallest-load entry at
  10 ps 59.9 ps against 52.8 ps at the next load. A step no axis follows:
  the refinement alone split the fastest interval three levels deep (6
  points) and the gate went from +6.13 % to +10.81 %. So each Z crossing
  (50 % and both slew thresholds) is its last: between Z's last sample on
  the starting side of the level and the next, interpolated as a `meas`
  is (`measure::enable_crossings` in the fit's deck, `check::last_crossings`
  in the check's own; a first crossing is measured too, so a Z that never
  crosses fails its deck by name). On a monotonic edge it is the same
  value. With it and no refinement, ff's rise transition is -0.69 % (0.14
  of the bound).
- **The load axis**: the same rule on loads as well (tried, not kept) adds
  no point at ss (its probes miss at most 0.47 of the bound), and at ff 2
  points that move `cell_fall` from 0.81 to 0.72 of the bound. ss's worst
  midpoint (4.59 ns, 2.7 fF) is where both axes bend at once, which probes
  on the grid lines do not see: there the fit's own deck gives 33.41 ps,
  the table 31.58 ps and the check 33.31 ps, interpolation 0.92 of the
  bound, the two decks 0.05 apart.
- **Other kinds**: no figure asks for the rule. `cs_einvp_1`'s combinational
  A->Z is within 0.23 to 0.36 of its bound at the three corners; the rule
  would change every cell's tables, so `combinational` and
  `three_state_disable` keep the standard axes (`refine none`).
- **Cost** (cold runs of `cs_einvp_1` alone on 2 cores, sign-off from its
  cache, the host shared with other jobs): 4 more decks at each corner
  (139 to 143: two probe levels, one deck per A state each); the enable's
  transients per state from 143 to 539 at ss (396 probes), 156 to 516 at
  ff, 143 to 473 at tt; characterisation 102.5 to 151.5 s at ss, 61.2 to
  83.3 s at ff, 51.9 to 77.7 s at tt; the check's enable midpoints 120 to
  160 at ss, 132 to 154 at ff, 120 to 140 at tt. Whole runs 186 to 219 s
  at ss (sign-off left out), 141 to 161 s at ff, 128 to 145 s at tt.

Every gate of the cell passes at tt, ss and ff, and the library holds it
at each. The committed pages' worst gates at ss and ff:

<!-- figures:gates.cs_einvp_1.ss (made by tclsh tools/figures.tcl from the committed reports; do not edit) -->

`cs_einvp_1` at ss, from [ss](../reports/summary_ss_100C_1v60.md) (run ss-20261219T212100-18837): per arc kind and check, the worst gate, its figure beside the independent reference, its error and bound.

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | AC | 3 | Z rise output capacitance | 1.6451 fF (ref 1.7239 fF) | -4.57 % | ±0.0862 fF | 0.91 | pass |
| cell | max_capacitance | 1 | Z max_capacitance | 1499.988 ps (ref 1500.000 ps) | -0.00 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 4 | A->Z cell_rise | 1070.915 ps (ref 1084.881 ps) | -1.29 % | ±54.244 ps | 0.26 | pass |
| combinational | receiver tables | 4 | A->Z receiver_capacitance2_fall | 2.8579 fF (ref 2.8974 fF) | -1.36 % | ±0.1449 fF | 0.27 | pass |
| combinational | AC | 4 | A rise held C1 (TE=0) | 2.4753 fF (ref 2.4569 fF) | +0.75 % | ±0.2457 fF | 0.07 | pass |
| combinational | replay | 10 | A fall replay strong | 2.2184 fF (ref 2.1580 fF) | +2.80 % | ±0.1079 fF | 0.56 | pass |
| combinational | receiver replay | 4 | A fall receiver replay | -33.597 ps (ref -32.122 ps) | -4.59 % | ±2.000 ps | 0.74 | pass |
| combinational | range | 6 | A fall_capacitance_range max | 2.4153 fF (ref 2.4124 fF) | +0.12 % | ±0.1206 fF | 0.02 | pass |
| combinational | timing_sense | 1 | A->Z timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| three_state_disable | second definition | 3 | TE->Z three_state_disable cell_fall | 54.887 ps (ref 63.084 ps) | -12.99 % | ±31.542 ps | 0.26 | pass |
| three_state_disable | NLDM midpoints | 2 | TE->Z three_state_disable cell_fall | 76.838 ps (ref 78.585 ps) | -2.22 % | ±3.929 ps | 0.44 | pass |
| three_state_disable | receiver tables | 2 | TE->Z three_state_disable receiver_capacitance2_fall | 3.8146 fF (ref 3.8354 fF) | -0.54 % | ±0.1918 fF | 0.11 | pass |
| three_state_disable | timing_sense | 1 | TE->Z three_state_disable timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| three_state_disable/three_state_enable | replay | 10 | TE rise replay weak | 3.0947 fF (ref 3.1652 fF) | -2.23 % | ±0.1583 fF | 0.45 | pass |
| three_state_enable | NLDM midpoints | 4 | TE->Z three_state_enable cell_fall | 31.576 ps (ref 33.312 ps) | -5.21 % | ±2.000 ps | 0.87 | pass |
| three_state_enable | receiver tables | 2 | TE->Z three_state_enable receiver_capacitance2_rise | 4.5592 fF (ref 4.6384 fF) | -1.71 % | ±0.2319 fF | 0.34 | pass |
| three_state_enable | timing_sense | 1 | TE->Z three_state_enable timing_sense positive_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

<!-- /figures:gates.cs_einvp_1.ss -->

<!-- figures:gates.cs_einvp_1.ff (made by tclsh tools/figures.tcl from the committed reports; do not edit) -->

`cs_einvp_1` at ff, from [ff](../reports/summary_ff_n40C_1v95.md) (run ff-20261219T212100-18839): per arc kind and check, the worst gate, its figure beside the independent reference, its error and bound.

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | AC | 3 | Z rise output capacitance | 1.4648 fF (ref 1.5104 fF) | -3.02 % | ±0.0755 fF | 0.60 | pass |
| cell | max_capacitance | 1 | Z max_capacitance | 1499.851 ps (ref 1500.000 ps) | -0.01 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 4 | A->Z cell_fall | 40.997 ps (ref 41.739 ps) | -1.78 % | ±2.087 ps | 0.36 | pass |
| combinational | receiver tables | 4 | A->Z receiver_capacitance2_rise | 2.7822 fF (ref 2.7455 fF) | +1.34 % | ±0.1373 fF | 0.27 | pass |
| combinational | AC | 4 | A rise held C1 (TE=0) | 2.5629 fF (ref 2.5516 fF) | +0.44 % | ±0.2552 fF | 0.04 | pass |
| combinational | replay | 10 | A rise replay weak | 2.3154 fF (ref 2.4232 fF) | -4.45 % | ±0.1212 fF | 0.89 | pass |
| combinational | receiver replay | 4 | A fall receiver replay | 39.900 ps (ref 41.405 ps) | -3.63 % | ±2.070 ps | 0.73 | pass |
| combinational | range | 6 | A rise_capacitance_range max | 3.1342 fF (ref 3.0801 fF) | +1.75 % | ±0.1540 fF | 0.35 | pass |
| combinational | timing_sense | 1 | A->Z timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| three_state_disable | second definition | 3 | TE->Z three_state_disable cell_fall | 34.863 ps (ref 44.175 ps) | -21.08 % | ±22.088 ps | 0.42 | pass |
| three_state_disable | NLDM midpoints | 2 | TE->Z three_state_disable cell_fall | 40.871 ps (ref 41.795 ps) | -2.21 % | ±2.090 ps | 0.44 | pass |
| three_state_disable | receiver tables | 2 | TE->Z three_state_disable receiver_capacitance2_fall | 3.9571 fF (ref 3.9739 fF) | -0.42 % | ±0.1987 fF | 0.08 | pass |
| three_state_disable | timing_sense | 1 | TE->Z three_state_disable timing_sense negative_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |
| three_state_disable/three_state_enable | replay | 10 | TE rise replay weak | 3.1654 fF (ref 3.2715 fF) | -3.25 % | ±0.1636 fF | 0.65 | pass |
| three_state_enable | NLDM midpoints | 4 | TE->Z three_state_enable cell_fall | 62.255 ps (ref 64.889 ps) | -4.06 % | ±3.244 ps | 0.81 | pass |
| three_state_enable | receiver tables | 2 | TE->Z three_state_enable receiver_capacitance2_rise | 4.2054 fF (ref 4.1406 fF) | +1.56 % | ±0.2070 fF | 0.31 | pass |
| three_state_enable | timing_sense | 1 | TE->Z three_state_enable timing_sense positive_unate | 0 (want 0) | 0 | = 0 | 0.00 | pass |

<!-- /figures:gates.cs_einvp_1.ff -->

## Faults (`tests/faults_tristate.test`, on the CI sample's tt run)

Each a change to a copy of the written cell, each caught on value: the
enable and disable groups swapped; the enable's `cell_rise` and
`cell_fall` swapped; a disable table x2 (by the clamp check and by the
second definition alone); the disable's `cell_rise` and `cell_fall`
swapped (the second definition's count and both clamp tables); TE->Z's
senses flipped.
