# Known limits (measured)

Where a model misses its gate, it is left out of the library
([checks.md](checks.md), "Left out of the library"). What is left out in the
committed samples:

<!-- figures:left_out (made by tclsh tools/figures.tcl from the committed reports; do not edit) -->

Each model left out of the library, from the committed summary pages (the gates on what was written all pass; [UNMET.md](../UNMET.md) lists the same models with their conditions).

| corner | model | what leaves | gates missed | worst gate | error | bound |
|---|---|---|---|---|---|---|
| tt | cs_inv_1 A receiver_capacitance | receiver | 2 | cs_inv_1 A rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs) | -9.01 % | ±3.313 ps |
| tt | cs_inv_8 | cell | 10 | cs_inv_8 A rise replay weak: written rise_capacitance vs delay-equivalent cap | -15.75 % | ±0.9352 fF |
| tt | cs_mux2_1 | cell | 16 | cs_mux2_1 A0 fall receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 56 runs) | -29.88 % | ±4.895 ps |
| tt | cs_mux2g_1 A0 receiver_capacitance | receiver | 2 | cs_mux2g_1 A0 rise held C2 (A1=1 S=1): pincap at the slowest transition vs AC | +11.35 % | ±0.2059 fF |
| tt | cs_mux2g_1 A1 receiver_capacitance | receiver | 2 | cs_mux2g_1 A1 rise held C2 (A0=1 S=0): pincap at the slowest transition vs AC | +12.58 % | ±0.1859 fF |
| tt | cs_mux2g_1 S receiver_capacitance | receiver | 2 | cs_mux2g_1 S rise held C2 (A0=1 A1=1): pincap at the slowest transition vs AC | +13.62 % | ±0.1944 fF |
| ss | cs_inv_8 | cell | 7 | cs_inv_8 A rise replay weak: written rise_capacitance vs delay-equivalent cap | -11.99 % | ±0.9120 fF |
| ss | cs_nand3_1 A receiver_capacitance | receiver | 1 | cs_nand3_1 A fall receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 42 runs) | -5.34 % | ±2.000 ps |
| ss | cs_mux2_1 | cell | 26 | cs_mux2_1 A0 fall receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 56 runs) | -40.44 % | ±6.144 ps |
| ss | cs_mux2g_1 | cell | 12 | cs_mux2g_1 S->X positive_unate rise_transition: bilinear table vs independent deck (worst of 144 midpoints, worst of 1 states each) | -6.61 % | ±2.654 ps |
| ff | cs_inv_1 A receiver_capacitance | receiver | 2 | cs_inv_1 A rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs) | -5.38 % | ±2.657 ps |
| ff | cs_inv_8 | cell | 10 | cs_inv_8 A rise replay weak: written rise_capacitance vs delay-equivalent cap | -18.03 % | ±0.9730 fF |
| ff | cs_nand3_1 B receiver_capacitance | receiver | 1 | cs_nand3_1 B fall held C2 (A=0 C=0): pincap at the slowest transition vs AC | +11.08 % | ±0.2521 fF |
| ff | cs_aoi22_1 B1 receiver_capacitance | receiver | 1 | cs_aoi22_1 B1 rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | -8.17 % | ±3.167 ps |
| ff | cs_mux2_1 | cell | 19 | cs_mux2_1 A1 rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 56 runs) | -21.13 % | ±5.155 ps |
| ff | cs_mux2g_1 S receiver_capacitance | receiver | 2 | cs_mux2g_1 S rise held C2 (A0=1 A1=1): pincap at the slowest transition vs AC | +10.68 % | ±0.1939 fF |

<!-- /figures:left_out -->

Why, and the limits that no gate shows. Figures named by an issue come from
that issue's runs; the runs whose outputs are not committed, and the earlier
passes, are in [history.md](history.md).

- **The receiver model behind a slow, resistive driver.** The two-window
  model, characterised on the declared input waveform, misses the driven
  node's slew behind a drive-1 or drive-8 inverter through 10 kOhm into a
  lightly loaded cell, where the pin's edge decelerates far more than the
  declared shape (`cs_inv_1` A at tt and ff, `cs_aoi22_1` B1 at ff: the
  table above). The Miller charge of the switching output comes late in the
  swing. A window 2 to 100 % was worse than to 80 % at every condition
  tried (issue 17). Those pins' receiver groups are left out at those
  corners; the others meet delay and slew within 5 % or 2 ps under every
  documented driver. Ideal ramps through 1 to 10 kOhm are reported, not
  gated.
- **Whole paths.** The generated chain of the written cells
  (`sample_chain`) meets the 10 % bound at every corner in both analyses
  (README, "The library today", the whole-path column). `shift` places
  `cs_inv_8`, so it is not checked while that cell is left out. On the
  library as measured before, it missed 10 % on its `y4` paths at every
  corner: two or three `cs_nand3_1` inputs switch together on reconvergent
  paths, which no single-input arc models ([history.md](history.md)).
- **`cs_inv_8`'s single capacitance.** The single `rise/fall_capacitance`
  (window 1 at the representative condition, a 23 ps edge) meets no single
  driver. The weak driver's edge (205 ps, a drive-1 inverter through
  1 kOhm) lets the 8x output move during the swing and draw Miller charge, so
  the delay-equivalent cap behind it lies well above the written value; behind
  a drive-8 inverter it lies closer. The two drivers' caps differ by more
  than 5 %, so no one number is within 5 % of both (UNMET.md gives the
  figures). Its receiver tables cover both, but the cell cannot be written
  without a single value: it is left out.
- **A pin on a transmission gate's diffusion** (`cs_mux2_1` A0, A1; issue
  18's `run -all`) has no single capacitance: its delay-equivalent cap moves
  by 149 to 264 % over the documented drivers (a gate pin of the same cell
  23 to 63 %), and behind the replay's weak and strong drivers its falling
  figures are 25 % apart at every corner. The two-segment receiver model
  holds through 1 kOhm and misses behind 10 kOhm. On whole paths, as
  characterised (data pins on ideal sources, S->X's default group
  non_unate as issue 18 asks), the select arc is 12 to 16 % fast when a
  drive-1 cell holds the data pin, and max analysis +27 to +38 % slow on S
  rising -> X falling. The cell is left out at every corner
  ([mux2.md](mux2.md), UNMET.md); the library's MUX2 is `cs_mux2g_1`
  ([mux2g.md](mux2g.md)).
- **A stack's internal node remembers the last edge** (measured in issue
  27): an independent run of `cs_aoi22_1` A1->Y cell_rise at tt gave
  94.12 ps from a steady input (the written 94.02 ps) and 89.97 ps right
  after a preceding edge (4.5 % faster, FIELD-NOTES). Every table, and every
  whole-path deck, times an edge from a steady input (the DC point of the
  side state): the slower start. On a whole path, measured once on edited
  copies of the main job's path decks (tt, `sample_chain`, a through
  `cs_inv_1`, the `cs_nand3_1` stack and the `cs_aoi22_1` stack, each side
  state): a full input pulse ending 450 ps before the timed edge made the
  fastest state 1.43 % earlier on `a rise -> y fall` (172.52 against
  175.02 ps) and 0.84 % on `a fall -> y rise` (245.77 against 247.84 ps);
  OpenSTA's min arrival (175.12 ps) is then 1.5 % late, within the 10 % path
  bound. Not a gate.
- **One input shape.** NLDM tables are characterised on one input shape; a
  real input's shape depends on its driver and wire. On `shift` at tt,
  `cs_inv_1` rising (its input driven straight by a `cs_aoi22_1` output)
  reads -1.3 % a stage in max analysis and -17.6 % in min on ramps, +7.0 %
  and -8.1 % on the declared shape; falling +0.3 / -12.2 % on ramps,
  +1.9 / -7.2 % on the declared shape (issue 17's `compare`;
  `reports/waveforms__<LC>.md` gives every cell and edge beside ramps).
- **AC confirms a held value only where the cell's internal nodes do in AC
  what they do in a transient.** On a stacked input held by its side input
  (`tnand2` A, B=0) the stack node is charged through the A device during a
  rising edge but frozen at its leakage-biased DC point in AC at 1 MHz
  (window 2: 1.34 fF transient, 1.41 fF AC, 5.0 %; issue 5); at 1 kHz the
  node follows, and the falling windows then miss by 6.5 % instead. On the
  extracted `cs_nand3_1` (issue 7): -5.2 to -6.4 % (A rising) and +6.9 %
  (B falling, A=C=0, both stack nodes cut off). Today's figures are the
  summary pages' AC rows and UNMET.md's "Brief figures met only in a widened
  class": the class `cap_stack_ac` is widened 2x for such inputs, with this
  reason (`check/widen.tcl`). On `cs_mux2g_1` the held window 2 of a pin
  whose inverter output swings unloaded misses AC by more than the widened
  class, and its receiver groups are left out (UNMET.md says why).
- **Rise and fall capacitance close together.** `cs_inv_1` A's single rise
  and fall capacitance differ by less than the 5 % tolerance (the committed
  samples' `rise_capacitance` and `fall_capacitance`); the receiver tables
  differ by far more (window 2: up to 0.44 fF), so the
  rise/fall swap fault is planted on them and on the delay tables.
- **The tri-state inverter's enable tables** follow their curve at ss and
  ff only on a slew axis refined for that arc kind alone (issue 37,
  [tristate.md](tristate.md)); the other arc kinds keep the standard axes,
  and a curve that bends on both axes at once between grid lines is not
  probed (at ss the enable's worst midpoint is 0.87 of its bound there).
- **The MUX2 with gate pins at ss**: its select's transition tables miss a
  bump between two slew points ([mux2g.md](mux2g.md), UNMET.md).
