# Checks

Every written figure is held to an independent simulation or to a tool
reading it. The decks are in `check/decks/` and the stimulus code in
`check/stimulus.tcl`; they share nothing with `decks/templates/` or
`measure/`. What each figure means: [measurement.md](measurement.md).

## Gates

A gate compares `|got - want| <= max(rel * |want|, abs)` with the classes of
`spec/brief.tcl`: delay and slew 5 % or 2 ps, capacitance 5 % or 0.05 fF,
whole paths 10 %, the kit medians 10 % (extracted) or 25 % (plain).

- `check/widen.tcl` may widen a class with a measured reason, at most 2x.
  `cap_stack_ac` (the AC check on an input of a series stack) is widened 2x,
  and no other class (whole paths through a bus handover are held to the
  brief's 10 %: the design's decode must not let two drivers fight,
  [tristate.md](tristate.md)). UNMET.md's
  table "Brief figures met only in a widened class" lists what lies beyond
  the brief's own figure.
- No list lets a failing gate through. A model that misses leaves the
  library (below), and every gate of the CI sample's main job at each of its
  corners (tt, ss, ff) is a test (`tests/spine.test`).
- The written values are read back from the Liberty file for every check,
  so a writing fault (a unit, a swapped table or sense) is caught as well.
- Each per-cell Liberty file must equal its cell in the merged library,
  value for value (a gate of `write_models`).
- `tests/spec.test` compares the SDC, thresholds, derate, limits, the corner
  table and, at every corner, the corner-RC pairs in use (`kit::load`'s rc
  and the parameters files its FET section includes) with the spec.

## Left out of the library

Every accuracy gate (a written model against an independent transistor run
at points the fit never saw, whole timed paths, the kit medians) fails the
run and CI when missed; no list lets a miss through. Where a model misses,
the run leaves it out of the written library and writes and checks again on
what remains (`flow::write_and_check`, at most 3 passes by count). The
merged and per-cell Liberty, the Verilog models, the SDF and the mapped
design are all written from what remains, and every gate of the last pass
must pass.

The unit left out is the smallest that Liberty and the tools allow, one rule
per gate family, written once in `spec/brief.tcl` `left_out` and applied
alike at every corner:

| gates that missed | what leaves the library |
|---|---|
| a `when` group's NLDM table at its midpoints | that `when` group |
| a receiver table at its midpoints, the receiver replay under the documented drivers, the AC confirmation of a held value | the pin's `receiver_capacitance` groups: the pin-level group and the receiver tables of every timing group from the pin |
| a default group's NLDM table, the grounded-cap replay of `capacitance` / `rise_capacitance` / `fall_capacitance`, max_capacitance | the whole cell at that corner (a pin without its capacitance, or an arc without its default group, cannot be timed) |
| whole paths, the declared input waveform against its recipe, sign-off, tool reads, counts | nothing: the run fails (a whole path has no one model to blame; the waveform is the corner's) |

- UNMET.md's table "Left out of the library" names each model left out, by
  corner, with the family of gates it missed and the worst figure.
  `tclsh bin/chargesheet leftout -write` writes it from the corners'
  installed results after `run -all`.
- A run that leaves out a model the table does not list, or writes one it
  lists, fails (two count gates). `tests/left_out.test` holds the table to
  the CI sample's runs and plants one written table x1.06 past its bound at
  tt and at ff (the run fails).
- What is left out today, and why: [known-limits.md](known-limits.md) and
  UNMET.md. `cs_inv_8` misses at every corner: no single pin capacitance is
  within 5 % of the delay-equivalent cap behind both the weak and the strong
  driver.
- With `cs_inv_8` out, the design `shift` (which places it) cannot be
  mapped, so the whole paths are checked on the chain generated for the
  written cells (`flow/chain.tcl`).

## Independent checks

Where the measurement takes the worst over several side states, the check
runs every state (`tests/receiver_two_input.test` shows it on a NAND written
for the tests, `tests/cases/measure/tnand2.spice`).

**The corner the checks simulate** is the one the written Liberty names, not
the kit dict the measurement was handed. `check::kit_of_written`
(`check/check_kit.tcl`) builds their kit from the written header: the FET
section of the process corner its `default_operating_conditions` label
names (`tt_025C_1v80`: `tt`, from the kit's `combined/sky130.lib.spice`),
`nom_temperature`, `nom_voltage`, the thresholds and derate; only the slew
axis comes from the kit's own Liberty for that label. At a sound corner it
is `kit::load`'s, deck for deck (`check/check_kit.test`). A corner table
pointing tt at the ff section leaves the checks on tt, and they fail on
value (`cs_inv_1` cell_fall -48 % in issue 15).

**The input waveform the checks drive** is the one the written library
declares (`kit_of_written -written`: the `normalized_driver_waveform`
groups and each pin's `driver_waveform_rise/fall`). `check/stimulus.tcl`
renders it with its own code: a pin's name, else the cell's, else an
unnamed library waveform, else Liberty's default ramp; a row between two
index_1 rows interpolated linearly; an undeclared name or a transition off
the axis an error naming the pin. Every check deck whose ideal source drives
a characterised pin uses it: the midpoint and max_capacitance decks, the
held Miller decks and the primary inputs of the whole paths. A ramp renders
the decks of before, byte for byte (`check/stimulus.test`).

- **The declared input waveform**: each written `normalized_driver_waveform`
  (per edge) against an independent simulation of the recipe its name gives
  (`check/waveform.tcl`, `check/decks/driver_shape.sp`: the inverter timed
  TRIG/TARG from its own input, normalised by the check's own code), every
  level inside 0..1 of the slowest row within 5 % or 2 ps; Liberty's `ramp`
  against the linear ramp itself. 0.00 % at every corner in issue 17's
  runs. `check/waveform.test` plants the time axis x2 and the two edges'
  shapes swapped (they differ by 12 % at 50 % of the swing, 34 % at 1 %),
  each failing, and the just-past cases on each side, relative and
  absolute.
- **NLDM and receiver tables**: every midpoint between grid points (144 per
  13 x 13 table), both input edges, every sensitising state, the declared
  input waveform (PULSE for a ramp, a PWL altered per point otherwise),
  TRIG/TARG measures, output edge observed; the input charge integrated over
  the windows the written `char_config` states. The bilinear value of each
  written table must be within 5 % or 2 ps (delay, transition) or 5 % or
  0.05 fF (C1, C2) of the worst state at that point (worst point gated: a
  best-state table written for the worst fails). The observed edges must
  agree with timing_sense in every state: a unate arc seen the other way
  once fails, and so does a non_unate arc whose side states show one sense
  only (`check/arcs.test` plants both, each just past its limit).
- **Each `when` group** against the state its written `when` names, from
  the same transients (no more runs): the `when` must be true in exactly one
  sensitising state (count gate), its `sdf_cond` true in exactly the same
  states (count gate: the states where they differ), every table within the
  same bounds of that state at every midpoint, its timing_sense from that
  state's observed edges. `tests/state_dependent.test` plants two states'
  `when` swapped (the fastest and slowest A1->Y rise of `cs_aoi22_1`: both
  groups fail on cell_rise), the default group written from the fastest
  state (fails against the worst) and an `sdf_cond` naming another state (2
  states differ).
- **Receiver replay** (`check/receiver.tcl`): each documented condition's
  driver drives the pin, loaded by the cell, then by the two-segment model
  (C1 until the node crosses the delay threshold, C2 after; both looked up at
  the node's own transition and the cell's load, or in the pin-level group
  for a held condition). Driven-node delay within 5 % or 2 ps, and
  driven-node slew within 5 % or 2 ps (class `slew`, our bar beyond the
  brief: a delay calculator hands it to the next stage), worst condition
  gated per edge. Conditions that read the same table entry (same driver,
  load and mode, another side state) are held to their worst (slowest) side
  state, as the tables are; the report gives the spread over the faster
  states.
- **Range**: every condition's delay-equivalent cap must lie in the reported
  range (outside by at most 5 % or 0.05 fF), and the range's ends must be
  within that of the smallest and largest. The cap is read off a sweep of 25
  grounded caps (geometric, by count, from the written minimum / 2 to the
  maximum x 2; 7 % apart on a 5x span, where the driven node's delay is all
  but linear in the cap), one deck per edge and driver for every pin of the
  cell (from the smallest pin's end to the largest's, no coarser than any
  pin's own 25). A driver into a grounded cap depends on neither the pin,
  the side state nor the load, so one sweep serves them all (a bisection per
  condition cost 7x as many transients in issue 7; per pin, the sweep moved
  no condition's cap by more than 0.046 % in issue 13).
- **Replay of `rise/fall_capacitance`** (the brief's acceptance): an
  inverting driver and series resistor drive the pin, loaded by the cell
  (output on the representative load, every sensitising state) and then by a
  grounded cap of the written value. The driven node's delay (driver input
  50 % to pin 50 %) must match (5 % or 2 ps), and the cap that reproduces
  the cell's delay (12 bisection steps over 0.5x..2x) must be within 5 % or
  0.05 fF of the written value (worst state), per edge and per driver.
  Drivers: *weak* nfet/pfet 0.65/1.0 um (drive 1) through 1 kOhm; *strong*
  5.2/8.0 um (drive 8) through 100 Ohm; the driver's input ramp is the kit
  slew-axis point 2 (53 ps).
  The replay plot `reports/replay__<LC>.svg` (`flow/report_replay.tcl`)
  draws it for a reader: one panel per cell, pin and edge at the condition
  (driver, side state) whose gate is worst against its bound, the driven
  node with the cell and with the grounded cap, the gap between them marked
  at the kit's slew-lower, delay and slew-upper thresholds, round ticks,
  the delay error and its bound in the panel's title.
- **AC**: the held C1 and C2 at the slowest input transition
  (quasi-static) against the AC capacitance at 19 bias points over the same
  window, every hold condition, 1 MHz, trapezoid average; class cap, and
  class `cap_stack_ac` (the cap figure widened 2x, `check/widen.tcl`, with
  its measured reason) on an input whose devices touch a series stack's
  internal node: the AC solves each bias point's DC state, where leakage
  sets that node, while during an edge the node keeps its charge.
- **RC-limited pins**: ideal ramps of 100 ps and 1 ns through 1 and
  10 kOhm, receiver model against the cell; reported, not gated (where the
  model is known to break).
- **max_capacitance**: the worst transition (every arc into the output,
  every state) at the written value, the input at the kit's max transition,
  against that max transition (5 % or 2 ps): one gate per output. On the
  declared waveform the inputs of one output differ at the slowest input
  (`cs_nand3_1` B and C 6 and 9 % below A at ss in issue 17), so the
  measurement and the check both take every arc (with ramps the first arc
  stood for all).
- **Whole paths**: the main job's design, mapped by Yosys, built from the
  extracted cells and simulated in ngspice under its SDC, in every state of
  the inputs that reach the moving input's cone in which an output follows.
  OpenSTA's arrival does not depend on the side state; the simulation does.
  Max analysis is gated within 10 % of the slowest state of each input,
  edge and output (so no state is later than OpenSTA by more); min analysis
  within 10 % of the fastest state, on both sides (the brief's bound holds
  for both analyses). Min analysis takes each arc's fastest `when` group.
  The report gives the mean signed error beside the worst, per path the
  error per stage, and per cell and output edge OpenSTA's min and max stage
  delay beside the fastest and slowest simulated state.
  - The committed design `flow/designs/shift.v`: four bits passed or
    shifted by one place, each with its own enable, and an "any set" flag:
    three and-or stages on `cs_aoi22_1` and `cs_inv_1`, the flag on
    `cs_nand3_1`, one enable's complement from a `cs_inv_8` instantiated in
    the RTL; b and c reach y4 through two different stages, the enable
    through all three. With `cs_inv_8` left out, the main job checks the
    chain generated for the written cells instead.
  - The enables are independent inputs, so every side state a table was
    taken over can occur in the design (a mux select and its complement
    would rule some out, and move two pins of one cell at once: OpenSTA was
    then up to 26 % late on the schematic cells in issue 7).
  - The design: `flow::design_for` ([command-line.md](command-line.md),
    "Cells and designs").
- **Tool gates** (the tools run by `consume/`, the gates made by the main
  job): OpenSTA reads every Liberty and the SDF with no warning or error and
  every arc annotated. Yosys maps with no unmapped cell and `check -assert`.
  - `abc -liberty` is tried first and ABC's answer is kept in the result and
    the report: on the four gate-input cells (three classes, no buffer)
    yosys-abc warns that it cannot detect the buffer gate nor the AND2,
    NAND2, OR2 and NOR2 gate, then dies in `&nf` (SIGSEGV; Yosys: "ABC
    failed with status B").
  - The mapping then uses a genlib written from the Liberty's functions and
    areas (`consume/genlib.tcl`): one gate per function class, plus the
    classes a cell gives with inputs tied to a rail (`cs_nand3_1` with C at
    1 is the NAND2 that ABC's `map` needs; without it `map` stops with
    "Could not match both phases of AIG node"), mapped by area (`strash;
    dch -f; map -a; topo`), the derived gates mapped back onto their cells
    with the pin on 1'b1. ABC maps for area, so the drive-8 is a library
    cell instance in the RTL. An inverter-only library maps by a techmap of
    Yosys's gates.
  - Icarus `-gspecify` with `$sdf_annotate` gives the SDF's delays to the
    femtosecond on every output edge, glitches included, in every side
    state: at each cell the sum follows the input edge after which the
    function last took the output's new value; in the same femtosecond the
    shorter IOPATH wins (the rule Icarus applies, `consume/icarus.test`).
- **Contention** (`check/contention.tcl`, its Icarus half in
  `check/contention_dynamic.tcl`; a design with three-state outputs): no net
  may have two of its drivers enabled at once. Two count gates, limit 0,
  beside the Icarus gate: *static*, every primary-input state (up to 10
  inputs, else an error naming the design) evaluated with the Liberty's
  `function` and `three_state`, a state with two drivers of a net enabled a
  finding naming design, net, drivers and state; *dynamic*, Icarus on the
  mapped netlist with the design's SDF (as the Icarus gate reads it), every
  single-input change from every state (one walk, an Euler circuit of the
  input cube), the enable wire of each driver's model watched inside its
  instance, an interval with two on a finding naming design, net, drivers,
  the change and the interval (ps after it). An enable that is unknown
  counts as on; a netlist that does not read, a missing or unreadable SDF or
  Liberty is an error, never a pass. Static exclusivity is not enough: the
  decode `tribus` had until issue 37 passes the first and fails the second
  ([tristate.md](tristate.md)).
- **State-dependent arcs in the tools.**
  - **SDF**: OpenSTA's `write_sdf` writes a COND entry per `sdf_cond`
    (`(COND A2 & !B1 & !B2 (IOPATH A1 Y ...))`), but before the IOPATH
    without COND, and its `read_sdf` applies an IOPATH without COND to every
    timing group of the pins: read back in that order, every group takes the
    last (worst) value and min analysis loses the fastest state
    (`tests/state_dependent.test` shows it). Our SDF (`consume/sdf.tcl`)
    puts the IOPATH without COND first; OpenSTA then annotates each group
    with its own COND value and the default group with the other, no arc
    unannotated.
  - **Verilog**: a specify path per group, `if (A2 & !B1 & !B2) (A1 => Y)
    = (...)`, and `ifnone` with the default group; the models are written
    from the Liberty as read back, so each value is the written table's.
  - **Icarus 13** rejects a COND whose condition is an expression
    ("Invalid/malformed COND", and then annotates nothing) and ignores one it
    can parse ("COND not supported"); an IOPATH without COND annotates every
    module path of its ports, the state-dependent ones too (measured). So
    Icarus reads the SDF without its COND entries (`consume::icarus_sdf`)
    and is held to the IOPATH without COND. Separately, with no SDF, every
    side state's edge of the models' own paths must be the written group's
    delay at the models' nominal point to the femtosecond (`check/when.tcl`,
    one instance per cell with `when` groups, every state;
    `tests/state_dependent.test` swaps two `if` conditions and it fails).
- **Deck setup** (`check/deck_setup.tcl`), after the checks: every deck the
  run rendered (`build/runs/<id>/decks/`, characterisation and checks)
  against the merged Liberty it wrote, at zero tolerance (relative 1e-9,
  float formatting):
  - every `.temp` is `nom_temperature`; the kit model files it includes (or
    a `.lib` section) are the section of the header's process corner, in
    order, with its `.param` values; the VPWR source is `nom_voltage`;
  - every level a `meas` compares against is a written delay or slew
    threshold times the supply for that crossing's edge (in the deck that
    simulates the input waveform's shape, a level of the written
    `normalized_driver_waveform`, so the shape written is the one
    simulated);
  - where a deck integrates its input current (`nldm.sp`, `pincap.sp`,
    `arc_point.sp`, `held_point.sp`), each window's ends, mapped to volts
    through the deck's own input waveform (its PWL or PULSE as altered per
    point), are `char_config`'s receiver window thresholds times the supply,
    and each divisor its window's step.
  - One count gate per run, its note naming the first three decks and what
    disagrees; a deck kind it does not know (`deck_kinds`) or a line it
    cannot read is an error naming the deck. The CI sample's run in issue
    15: 534 decks in 1.4 s. A 27 C deck temperature planted in the
    characterisation alone (25 C written) fails this gate only (36 of
    `cs_inv_1`'s 100 decks).
  - `check/deck_setup.test` plants faults on decks the project's builders
    render (27 C, tt on the ff section, a 45 % input threshold, a window run
    to the full swing, a divisor of the full swing), and each number just
    past 1e-9 (fails) and just within (passes). The midpoint and held-point
    check decks write their window edges to 12 digits on the ramp time as
    written (at 10 they missed the thresholds by up to 2e-9).

## Planted faults

`tests/faults.test` plants faults on copies and requires each to fail its
gate on value on its own arc:

- rise/fall tables swapped, a table doubled, a wrong timing_sense, pF
  written as fF, max_capacitance replaced by the axis minimum, a held value
  doubled, one transistor's L doubled in the extracted netlist;
- the Miller part dropped (switching C2 written as the held C2), receiver
  rise and fall tables swapped, C1 and C2 swapped, a receiver table written
  x1000, the range's min and max swapped;
- on the combinational cells: one input-stage nfet's L doubled in the
  `cs_aoi22_1` extracted netlist (gate A1, caught on A1->Y cell_fall), the
  best side state's cell_rise written for the worst on `cs_aoi22_1` A1->Y,
  timing_sense positive_unate on `cs_aoi22_1` A2->Y alone, and the Miller
  part dropped on the pin where the report shows it largest beyond
  tolerance;
- C2 divided by the full swing instead of its window's step, caught by the
  receiver replay at ss where `cs_inv_1` A's replay passes as written;
- a per-cell file's load axes written 10 % off, caught by the gate that
  holds each per-cell file equal to the merged library.

DRC and LVS faults are planted in `cells/signoff.test`, a model-file edit in
`pool/pool.test` (the cache misses). The MUX2's faults are in
`tests/faults_mux2.test` ([tests.md](tests.md)), the tri-state inverter's in
`tests/faults_tristate.test` ([tristate.md](tristate.md)). Planted code
bugs: `tests/mutants.test` ([tests.md](tests.md)).
