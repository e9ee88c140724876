# How the figures are made

What each written figure means and how it is measured. The checks that hold
each figure to an independent simulation are in [checks.md](checks.md);
the settings named here are listed in [settings.md](settings.md).

## Several side states: `when` groups

Arcs, their sensitising side states (the output follows the pin) and
holding states (the side inputs hold the output) come from the Liberty
function. Every arc is characterised in every sensitising state
(`cs_aoi22_1`: 3 per arc; `cs_nand3_1`: 1).

- An arc with more than one state is written as Liberty's state-dependent
  arc: **one timing group per state**. Its NLDM and receiver tables come
  from that state's own transients (no more runs). Its `when` names every
  side input (`when : "A2&!B1&!B2"`), and its `sdf_cond` is the same
  minterm in SDF/Verilog syntax (`"A2 & !B1 & !B2"`, one text for the
  group's `sdf_cond`, its SDF COND and its specify `if`).
- **Beside them, the default group** without `when` holds **the worst state
  at each point** (max delay, max transition, max receiver capacitance;
  `default_value_selection_method (all, max)`) for tools that ignore
  conditions. Arcs with one state have the default group only.
- An arc whose states show both senses (a MUX2's select) has **one default
  group per sense** instead (positive_unate, negative_unate), each the
  worst of its own sense's states, as the kit writes its mux2_1's S->X. A
  non_unate group holds one cell_rise and one cell_fall for both input
  edges, which made max analysis late by more than the 10 % path bound on
  `muxtree` ([mux2g.md](mux2g.md)); each summary page sets the two forms
  side by side on its design.
- OpenSTA takes the slowest group for max analysis (the default) and the
  fastest for min (`tests/state_dependent.test`: `report_dcalc` lists every
  group, and the min and max arrivals are the fastest group's and the
  default's table values).
- The pin-level (held) receiver table is the largest holding state.
- Every check runs every state. The default group is held to the worst
  state at each point, so a best-state table written for the worst fails
  (min for max), and each `when` group to the state its `when` names, read
  from the written text (a swapped `when` fails).

What the default group hides, and min analysis would lose without the
`when` groups:

<!-- figures:states (made by tclsh tools/figures.tcl from the committed reports; do not edit) -->

At tt, from [tt](../reports/summary_tt_025C_1v80.md)'s tables: per arc with several sensitising side states, the fastest state at the table's centre against the default group (the worst state), and the largest shortfall of any state at any point.

`cs_aoi22_1`:

| arc | table | states | fastest at centre | default | fastest | below default | largest over the table |
|---|---|---|---|---|---|---|---|
| A1->Y | cell_rise | 3 | A2&!B1&!B2 | 214.84 ps | 175.23 ps | 18.4 % | 27.7 % |
| A1->Y | cell_fall | 3 | A2&!B1&B2 | 134.48 ps | 124.28 ps | 7.6 % | 18.6 % |
| A2->Y | cell_rise | 3 | A1&!B1&!B2 | 223.86 ps | 185.77 ps | 17.0 % | 25.4 % |
| A2->Y | cell_fall | 3 | A1&!B1&B2 | 128.63 ps | 118.93 ps | 7.5 % | 17.2 % |
| B1->Y | cell_rise | 3 | !A1&!A2&B2 | 190.00 ps | 145.71 ps | 23.3 % | 38.4 % |
| B1->Y | cell_fall | 3 | !A1&!A2&B2 | 106.21 ps | 105.13 ps | 1.0 % | 4.4 % |
| B2->Y | cell_rise | 3 | !A1&!A2&B1 | 197.61 ps | 154.03 ps | 22.1 % | 35.3 % |
| B2->Y | cell_fall | 3 | !A1&!A2&B1 | 103.13 ps | 102.23 ps | 0.9 % | 3.6 % |

<!-- /figures:states -->

## Pin capacitance: the receiver model

For each input pin and edge, the charge the pin draws is integrated over two
windows of its own swing and divided by each window's voltage step
(`measure/receiver.tcl`). The windows are written in the library's
`char_config` group, with Liberty's names for them:

- **Window 1** (`receiver_capacitance1_*`, C1): from the start of the swing
  to the kit's input delay threshold (0-50 % rising, 100-50 % falling): the
  charge a driver must deliver before the pin is timed.
- **Window 2** (`receiver_capacitance2_*`, C2): from that threshold to the
  kit's slew threshold that ends the timed swing (50-80 % rising, 50-20 %
  falling). No timing quantity is measured past it; charge drawn later (the
  output still swinging after the input arrived) slows no timed edge.
  Measured in issue 5: ending window 2 at 100 % left the receiver replay's
  slew up to 5.8 % fast where 80 % gave 3.8 %.
- **Switching** (the output moves): taken from the NLDM transients
  themselves (no extra run), at every (input transition, load) point, in
  every sensitising side state. The written table is the largest state at
  each point (`default_value_selection_method (all, max)`), written in each
  timing group on the delay template. `rise`/`fall` is the input's edge.
- **Held** (the output does not move): every input transition, in each
  holding side state of the function, or, where the function has none (an
  inverter), with an ideal source holding the output. Held by a side input
  is a condition a user meets: it is written as the pin-level
  `receiver_capacitance` group (1-D over input transition). Held by an ideal
  source is a measuring device: in the report only.
- **Miller part** = switching - held, per window, edge and point: tables
  and a heat map in the report, and one sentence on where it exceeds the
  capacitance tolerance. The summary pages give its largest and lowest
  share per pin and edge, and a map per cell
  (`reports/miller_<cell>__<LC>.svg`). `tests/spine.test` checks it against
  independent decks (`check/miller.tcl`: the switching charge from
  `arc_point.sp` in every sensitising state, the held charge from
  `held_point.sp` in every holding condition, over the written windows) at
  each pin's and edge's point of largest window-2 Miller part, within 5 %
  or 0.05 fF.
- **`rise_capacitance`, `fall_capacitance`**: the written C1 table read
  bilinearly at the representative condition. That is the kit slew-axis
  point 1 (23 ps at tt, the edge a drive-matched gate gives) and a
  fan-out-of-4 load: 4 x the pin's largest held C1 there. For a pin on a
  transmission gate's diffusion, whose held value is its diffusion alone,
  the load is 4 x the largest of the cell's gate pins ([mux2.md](mux2.md)).
  `capacitance` is the larger edge, so a tool reading only it does not time
  the driver optimistically. Integrating over the whole transition instead
  makes rise equal fall by construction and overstates the delay-equivalent
  cap.

## Capacitance ranges: reported, not written

The range of a pin's delay-equivalent capacitance over the documented
drivers is measured, checked and reported per pin and edge
(`measure/range.tcl`), and not written as `rise_capacitance_range` /
`fall_capacitance_range`:

- The range is the smallest and largest *delay-equivalent* capacitance: the
  grounded cap giving the driven node the delay the pin gives it. 9 caps are
  swept, by count, and interpolated; one deck per driver and edge sweeps
  every pin's own caps, each pin reading only its own.
- The documented conditions are `spec/brief.tcl` `receiver`: 7 drivers
  (inverters of drive-1 sizes 0.65/1.0 um and drive-8 sizes 5.2/8.0 um,
  inputs at kit slew points 0 to 6, through 0, 1 k or 10 kOhm; and the
  cell's own output) x the cell's sensitising states at the smallest, a
  middle and the largest load of its axis, and x its holding states: 21
  conditions per edge on `cs_inv_1`, 98 per pin and edge on `cs_aoi22_1`.
- Per driver, edge and output one deck runs the cell under every condition
  (side state x load: `alter` on the side sources' DC levels and the load,
  an operating point solved afresh for each transient), each transient
  stopped past the largest cap's crossing.
- Why not written: OpenSTA applies a range's minimum to every net in min
  analysis and its maximum in max analysis. The range spans drivers (a
  drive-8 inverter on the fastest input to a drive-1 inverter through
  10 kOhm) that no net of a design has at once. Measured in issue 27 on the
  CI sample's `chain` at ff (OpenSTA on the same library with and without
  the ranges, the same ngspice paths): with them, max +14.89 % (a fall ->
  y3 fall) and min -12.76 %; without, every path within -3.92 .. +1.42 %;
  at ss -9.18 % and +5.61 % with, -3.04 % without; on the tt sample's
  `sample_chain` -8.30 % with, within 1.7 % without.

## Input waveform: one declared setting

Every characterised input pin (NLDM, receiver and held decks,
max_capacitance) is driven with one waveform, which the Liberty declares: a
`normalized_driver_waveform` group (`driver_waveform_name`, index_1 the
tables' transitions, index_2 the normalized voltage, values the time) and
`driver_waveform_rise` / `driver_waveform_fall` on every input pin
(`write/liberty_waveform.tcl`; OpenSTA reads it with no warning).
`spec/brief.tcl` `input_waveform` names the declared one and holds its
recipe. `measure/waveform.tcl` simulates the recipe at each corner (one deck
per edge, `decks/templates/driver_waveform.sp`, cached like any other) and
derives the shape, so no number of it is typed in.

- **The recipe** `inv1_r1k_c20f`: the drive-1 inverter of the receiver
  drivers (`inv1_fast`: its devices, its input a ramp of the kit's slew
  point 1), through 1 kOhm into 20 fF. It gives the decelerating edge an
  ordinary gate gives through a short wire: its 50-80 % time is 1.48 times
  its 20-50 % time rising, 1.32 falling, at tt in issue 17 (1.0 on a ramp).
- **Its shape**: the node's crossing times at 23 levels (1 to 99 % of the
  swing), the ends 0 and 1 extrapolated linearly from the two nearest
  levels.
- **Normalisation** (Liberty's, as the kit's own "ramp" reads): the
  normalized voltage is the fraction of the swing completed (falling: (VDD -
  V) / VDD). The time at a level for a table transition s is s x
  tau(level), tau(0) = 0, scaled so that the time between the slew
  thresholds is slew_derate_from_library x s. The whole edge lasts 3.2 s at
  tt (issue 17), where a ramp lasts 1.67 s.
- The written rows are the transitions of the tables' slew axis, so
  OpenSTA's interpolation between them is exact.
- **`ramp`** (Liberty's default, the kit's declaration) stays a choice:
  `run -waveform ramp` characterises on linear ramps and renders the decks
  of before the waveform was declared byte for byte (`measure/waveform.test`
  holds the goldens; every result comes from the cache). Its results install
  in `<build>/flow/<corner>.ramp` and are never published.

The choice is measured: `compare` sets two libraries side by side, each
checked by the same independent simulations (`reports/waveforms__<LC>.md`:
ramp against the declared shape at each corner, receiver replay per pin and
edge, whole paths per analysis and stage). Four inputs at tt, each the whole
library of then characterised and checked (issue 17's `run -waveform` runs,
on `shift`):

| input waveform | 50-80 / 20-50 % time, rise, fall | receiver replay within the slew gate (of 476 conditions) | within the delay gate | `shift` max: mean, worst, beyond 10 % | `shift` min: mean, worst, beyond 10 % |
|---|---|---|---|---|---|
| `ramp` (before issue 17) | 1.0, 1.0 | 451 | 476 | +0.83 %, -8.32 %, 0 | -10.02 %, -18.88 %, 24 |
| `inv1_c20f` (no resistor) | 0.94, 0.88 | 450 | 476 | +0.63 %, -8.71 %, 0 | -9.74 %, -18.04 %, 25 |
| `inv1_r1k_c20f` (declared) | 1.48, 1.32 | 469 | 474 | +3.69 %, +8.66 %, 0 | -6.15 %, -13.39 %, 4 |
| `inv1_r3k_c20f` | 1.66, 1.75 | 472 | 474 | +5.04 %, +10.64 %, 1 | -4.73 %, +15.43 %, 4 |

- The more the edge decelerates, the better the receiver model replays an
  RC-shaped pin, and the later max analysis runs. Per stage, `cs_inv_1`
  rising (its input driven by a `cs_aoi22_1` output, no wire) is -1.3 % on
  ramps, +7.0 % on 1 kOhm and +11.5 % on 3 kOhm; `cs_nand3_1` rising -3.3,
  +8.3 and +13.3 %. A gate driving its fan-out directly gives an edge
  between a ramp and the 3 kOhm shape.
- The declared one keeps max analysis on `shift` within the brief's 10 % at
  tt (3 kOhm: +10.6 %). At ff it adds one path beyond it (b rise -> y4 rise
  +10.3 %, where 3 kOhm added six, up to +13.2 %, beside the two the ramps
  already missed; issue 17's runs, before `cs_inv_8`, and with it `shift`,
  left the library). It takes most of the receiver slew's gain (the slew
  class is our bar beyond the brief). Min analysis goes from 24 paths beyond
  10 % to 4 at tt.
- The documented drivers of the receiver replay and the capacitance range
  are gate drivers whose own inputs stay linear ramps (conditions, not the
  library's waveform). The RC-limited conditions stay ideal ramps through a
  resistor, as their name says.

## NLDM

cell_rise, cell_fall, rise_transition, fall_transition, with the receiver
tables from the same transients, on the declared input waveform. Delay at
the kit's 50 % thresholds; transition between its 20/80 % thresholds
divided by slew_derate_from_library. Each transient runs the input's edge,
0.5 ns and 100 kOhm x the load divided by the output's drive (8 for
`cs_inv_8`), its stop on a 10 ps grid (a stop time half a step past the grid
ended ngspice runs with "timestep too small").

## Table axes

`measure::slew_axis`, `measure::load_axis`; the same rule at every corner.

- **index_1** (input transition): the kit's slew axis at the corner (read
  from inside its `inv_1` delay tables: 10 ps to 1.5 ns at tt and ff, to
  5 ns at ss), each interval split at its geometric midpoint: 13 points, a
  superset of the kit's 7, so calibration compares at the kit's own points.
- **index_2** (output load): geometric from the kit's first load (0.5 fF at
  every corner and drive, less than one gate input, so a lightly loaded
  output is read on the table, not extrapolated) to the output's
  max_capacitance, with neighbours at most 1.65x apart: 13 points for
  `cs_inv_1`, more for a larger drive.
- **Why** (measured in issue 15): on the kit's 7 slews and 7 loads from
  0.5 fF, bilinear interpolation misses the independent deck at a midpoint
  by up to 2.3x the 5 % / 2 ps bound (`cs_inv_1` cell_fall at ff, slow input
  and small load, where the delay bends through zero), 1.4x at ss
  (cell_rise at 3 ns input) and 1.1x at tt. Measured on a 25 x 25 grid of
  `cs_inv_1` at each corner: split slews and loads 1.61x apart leave at most
  0.72 of the bound at ff, 0.45 at ss and 0.32 at tt; either alone does not
  (slews alone 1.8x at ff, loads alone 1.75x). The cost: 169 points per
  table deck instead of 49.
- **A refined slew axis** (issue 37), for an arc kind whose `refine` role
  names it (`cells/arc_kinds.tcl`: the `three_state_enable` kind alone):
  each interval probed at its two geometric third points in the kind's own
  decks, both made axis points where the table misses either by more than
  half the gate's bound, up to 3 levels (`measure/refine.tcl`). The
  enable's axis and figures per corner: [tristate.md](tristate.md).
- **Near-zero and negative delays** (issue 15's ff run): at ff with a slow
  input and a light load the output crosses its 50 % point before the input
  does (cell_fall of `cs_inv_1` at 1.5 ns input and 0.5 fF: -65 ps). Such
  entries are written as measured. At a midpoint whose delay is within
  40 ps of zero, 5 % of it is under the 2 ps floor, so the floor is the
  bound: the check is then absolute, and a sign that differs passes only
  within 2 ps (at ff in issue 15 the worst such midpoint was -1.42 ps,
  25.54 against 26.96 ps).

## max_capacitance

The load at which the worst output transition (every arc into the output,
both edges, every sensitising state) reaches the kit's
`default_max_transition` when the input's own transition is that same
limit: the largest load a legal net may hang on the output, driven by the
slowest input a legal net delivers. It means the same at every corner; the
last point of the slew axis does not (1.5 ns at tt and ff, 5 ns at ss, where
the old rule gave `cs_inv_1` 43 fF in issue 15).

A geometric sweep of 10 loads from 1 fF to 1 pF brackets it, 4 more loads at
the same ratio up to 10 pF for a drive-8 output; a finer sweep is
interpolated. The summary page shows it per corner beside the kit's
equivalent cell's value, as a sanity ratio (not a gate).

## The tri-state inverter's definitions

Written into the library's `char_config` with Liberty's names
(`three_state_disable_measurement_method : current`,
`three_state_disable_current_threshold_rel : 10.0`,
`three_state_disable_monitor_node : tri_output_node`,
`three_state_cap_add_to_load_index : true`); the figures and why in
[tristate.md](tristate.md).

- **three_state_enable** (TE rising): Z starts at the rail opposite to
  where it goes, on its load, held there by its charge alone. Delay TE 50 %
  -> Z 50 %, transition on Z, each Z crossing its last (TE's edge couples
  a bump into the floating Z); `cell_rise` for Z->1, `cell_fall` for Z->0.
  Its slew axis is refined where the table cannot follow Z's curve (Table
  axes, above).
- **three_state_disable** (TE falling): Z clamped at VDD/2 by an ideal
  source. Delay from TE's 50 % to the clamp current falling, for the last
  time, to 10 % of its driven value (a 50 % current is crossed before TE's
  50 % on 0->Z; the enable device at the output couples TE's edge into the
  current); `cell_rise` for 0->Z, `cell_fall` for 1->Z; transitions scalar
  0. A second, independent definition (Z pulled to VDD/2 through 30 kOhm,
  the time it has come 3/4 of the way, less that step's RC time) checks it
  within 50 %: enough to catch a factor of 2 and a swapped edge, not to hold
  one criterion to the other's 5 %.
- **Pin capacitance**: A switching (TE = 1) and held (TE = 0, Z floating),
  per edge; TE per edge from its own groups' receiver tables; Z's own
  capacitance (what the bus's other drivers see), added to its tables' load
  index.
- **Whole paths through a bus handover** (one driver on while another turns
  off) are judged in class `path`, the brief's 10 %, as every other path:
  no timing arc holds two drivers fighting, so a design whose drivers can
  be on at once fails sign-off instead (the contention gates,
  `check/contention.tcl`; [tristate.md](tristate.md)).
