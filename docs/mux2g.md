# The MUX2 with gate pins (`cs_mux2g_1`) and its select written per sense

Figures from two sets of runs of issue 36, 2026-12-19, read from each
run's installed result: `run -cells "cs_inv_1 cs_aoi22_1 cs_mux2g_1"` (the
CI sample's cells, on `muxtree`) at tt, ss and ff, whose outputs are not
committed, and `run -all -publish` (every cell, on the generated
`sample_chain`) at tt, ss and ff, whose summary pages
`reports/summary_<LC>.md` carry the same figures (the generated tables
below). [history.md](history.md) names the runs.

## The cell

X = S ? A1 : A0, drive 1, non-inverting, 13 hd sites (5.98 x 2.72 um;
`cells/cs_mux2g_1/cell.tcl` says why each size, `layout.tcl` how it is
drawn). Every input pin drives one inverter and nothing else: A0 -> a0b,
A1 -> a1b, S -> sb, and a second select inverter sb -> sbb. Two transmission
gates (nfet 0.42, pfet 0.64) pass a0b or a1b into m (TG0 on sb/sbb, TG1 on
sbb/sb); one inverter at `cs_inv_1`'s sizes (0.65 / 1.0) drives X = !m. The
kit's `sky130_fd_sc_hd__mux2_1` keeps the same rule (its SPICE netlist: A0,
A1 and S on gates only). Sign-off as every cell: Magic `drc(full)` 0,
KLayout 0 items, Netgen unique match (14 devices, 11 nets), R+C extraction.

Against `cs_mux2_1` (docs/mux2.md), whose data pins are a transmission
gate's diffusion, the data pins now present one inverter's gates, so their
capacitance no longer depends on the driver, and the select's transition
no longer draws m's charge through the cell that holds a data pin.

The first drawing (12 sites) put S on the transmission gates as well as on
the select inverter, as `cs_mux2_1` does. Its S rising capacitance then
moved between the replay's drivers, and the written single value missed the
weak driver's replay at ff: the whole cell left the library there
([history.md](history.md) has the figures). With a second select inverter S
presents one inverter's input, as A0 and A1 do.

Pin capacitance as written (rise / fall, fF; at ss measured, the cell is
left out there), beside the kit's mux2_1:

| corner | A0 | A1 | S | the kit's mux2_1: A0, A1, S (rise / fall) |
|---|---|---|---|---|
| tt | 1.836 / 1.795 | 1.640 / 1.599 | 1.737 / 1.689 | 1.611 / 1.505, 1.964 / 1.805, 3.520 / 3.285 |
| ss | 1.819 / 1.777 | 1.621 / 1.580 | 1.716 / 1.670 | 1.549 / 1.460, 1.892 / 1.763, 3.356 / 3.175 |
| ff | 1.868 / 1.832 | 1.674 / 1.637 | 1.767 / 1.726 | 1.695 / 1.577, 2.069 / 1.896, 3.686 / 3.440 |

Each pin is one inverter's input (the kit's S drives four devices); the
grounded-cap replay holds every pin behind both replay drivers at tt and ff
(worst: A1 falling behind the strong driver +3.32 % at tt, A1 rising behind
the weak one -2.59 % at ff). max_capacitance of X: 163.9 fF (tt), 130.4 fF
(ss), 181.5 fF (ff); the kit's 173.0 fF at tt.

## The select arc: one group per sense

S->X is non_unate: with A0=0, A1=1 X follows S (positive), with A0=1, A1=0
X follows !S (negative). A Liberty `non_unate` group has one `cell_rise`
and one `cell_fall` table for both input edges; written as the default
group holding the worst state at each point (issue 18's form), OpenSTA's max
analysis gives S rising -> X rising the delay of S falling -> X rising
(the slower of the two at each point), and so on. The kit's
`sky130_fd_sc_hd__mux2_1` writes S->X as two groups without `when`, one
`positive_unate` and one `negative_unate`, each with its own tables. That
is the form written here (`flow::written_groups`): one default group per
sense, each the worst of its own sense's states (one state each for a
MUX2), and each with its state's `when` / `sdf_cond` group (the SDF COND
that carries the state's own delay). Both forms are timed on the same
simulation of every whole path (`flow::other_form_paths`: the same
library with the two groups made one `non_unate` group, OpenSTA run again;
reported, not gated):

| design, corner | paths the form changes | one group per sense: worst (max) | one non_unate group: worst (max) |
|---|---|---|---|
| muxtree, tt | 8 | +1.34 % | +15.71 % (s1 rise -> y fall) |
| muxtree, ss (pass 1, before the cell left) | 8 | +1.04 % | +12.77 % (s1 rise -> y1 fall) |
| muxtree, ff | 8 | +1.64 % | +19.44 % (s1 rise -> y fall) |
| sample_chain, tt | 2 | +1.06 % | +11.14 % (s4_s rise -> y rise) |
| sample_chain, ff | 2 | -0.15 % | +19.42 % (s4_s rise -> y fall) |

Min analysis is the same in both forms (the `when` groups and the
fastest state decide it). The non_unate group misses the 10 % path bound
at every corner on muxtree; the two groups per sense stay within 1.7 %.
The first drawing (S on the transmission gates too) was later still with one
non_unate group at tt on muxtree ([history.md](history.md)): its S rising
and falling reached the gates through different numbers of stages.
`cs_mux2_1`'s non_unate default gave +27 to +38 % (docs/mux2.md).

- Every independent check holds each group to its own states: the default
  group of a sense against the worst state of that sense at every
  midpoint, its timing_sense against that state's observed edges, and a
  count of the arc's states held by no default group, or by two
  (`check::arc_points`, `group_states`, `held_states_gate`). The count's
  unit tests (tests/sense_groups.test) hold it at 0 and just past it (1)
  on each term, one arc of three planted to miss, and a garbled group (a
  state index outside the arc's, a timing_sense Liberty does not name)
  an error naming the arc, never a count.
- **SDF.** OpenSTA 3.1's `write_sdf` writes two IOPATHs `S X` (no COND),
  one per group, and an IOPATH names no input edge: read back (OpenSTA's
  `read_sdf`, Icarus) the last stands for both. Measured on the kit's own
  mux2_1 at tt: S falling -> X rising 0.148 ns before `read_sdf`, 0.086 ns
  after (the positive group's rise). The SDF the project writes
  (`consume::sdf`) makes the two one IOPATH of the larger values, what a
  tool that ignores conditions must assume, and keeps the COND entries with
  each state's own (OpenSTA applies them after it).
- **Verilog.** One `if (...)` path per `when` group and one `ifnone` path
  whose rise and fall are the larger of the two groups' (a module path has
  one of each); Icarus applies the `if` path of the state it is in.

## The data pins held by a cell

The select's tables are characterised with the data pins on ideal sources.
On a whole path the data pins are held by the design's cells; the table
below puts each select stage of every path (OpenSTA's stage delay from the
tables) beside the simulated stage with the data pins held by `cs_inv_1`,
`cs_aoi22_1` or another `cs_mux2g_1`:

| corner, design | select stages | OpenSTA against the simulated stage |
|---|---|---|
| tt, muxtree | 32 (8 paths each way, max and min) | -0.36 to -0.08 % |
| ff, muxtree | 32 | -0.42 to -0.08 % |
| tt, sample_chain | 8 | -0.59 to -0.27 % |
| ff, sample_chain | 8 | -0.15 to -0.06 % |

The data inverters isolate the pins from m: the ideal-source tables hold
(for `cs_mux2_1` the same comparison gave -12 to -16 %).

## Accuracy gates per corner

The worst gate of each check on the written cell, from the summary pages
(at ss the cell is left out: below):

<!-- figures:gates.cs_mux2g_1.tt (made by tclsh tools/figures.tcl from the committed reports; do not edit) -->

`cs_mux2g_1` at tt, from [tt](../reports/summary_tt_025C_1v80.md) (run tt-20261219T212100-18840): per arc kind and check, the worst gate, its figure beside the independent reference, its error and bound.

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | max_capacitance | 1 | X max_capacitance | 1500.004 ps (ref 1500.000 ps) | +0.00 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 40 | S->X positive_unate rise_transition | 30.895 ps (ref 31.443 ps) | -1.74 % | ±2.000 ps | 0.27 | pass |
| combinational | replay | 30 | A1 fall replay strong | 1.5994 fF (ref 1.5480 fF) | +3.32 % | ±0.0774 fF | 0.66 | pass |
| combinational | range | 18 | S rise_capacitance_range min | 1.5738 fF (ref 1.5815 fF) | -0.49 % | ±0.0791 fF | 0.10 | pass |
| combinational | counts: timing_sense, when groups | 23 | every one at its want | - | 0 | = want | 0.00 | pass |

<!-- /figures:gates.cs_mux2g_1.tt -->

<!-- figures:gates.cs_mux2g_1.ff (made by tclsh tools/figures.tcl from the committed reports; do not edit) -->

`cs_mux2g_1` at ff, from [ff](../reports/summary_ff_n40C_1v95.md) (run ff-20261219T212100-18839): per arc kind and check, the worst gate, its figure beside the independent reference, its error and bound.

| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
|---|---|---|---|---|---|---|---|---|
| cell | counts: sign-off, per-cell = merged, tools, presence | 7 | every one at its want | - | 0 | = want | 0.00 | pass |
| cell | max_capacitance | 1 | X max_capacitance | 1500.003 ps (ref 1500.000 ps) | +0.00 % | ±75.000 ps | 0.00 | pass |
| combinational | NLDM midpoints | 40 | A1->X when !A0&S rise_transition | 42.984 ps (ref 43.581 ps) | -1.37 % | ±2.179 ps | 0.27 | pass |
| combinational | receiver tables | 24 | A1->X when !A0&S receiver_capacitance2_rise | 2.1292 fF (ref 2.1497 fF) | -0.95 % | ±0.1075 fF | 0.19 | pass |
| combinational | AC | 16 | A1 rise held C2 (A0=1 S=0) | 1.9882 fF (ref 1.8543 fF) | +7.22 % | ±0.1854 fF | 0.72 | pass |
| combinational | replay | 30 | A1 rise replay weak | 1.6736 fF (ref 1.7180 fF) | -2.59 % | ±0.0859 fF | 0.52 | pass |
| combinational | receiver replay | 8 | A0 rise receiver replay | 46.090 ps (ref 47.692 ps) | -3.36 % | ±2.385 ps | 0.67 | pass |
| combinational | range | 18 | A1 rise_capacitance_range min | 1.4317 fF (ref 1.4361 fF) | -0.31 % | ±0.0718 fF | 0.06 | pass |
| combinational | counts: timing_sense, when groups | 23 | every one at its want | - | 0 | = want | 0.00 | pass |

<!-- /figures:gates.cs_mux2g_1.ff -->

Whole paths (every state of every input): muxtree max -2.16 to +3.14 %
at tt, +2.52 to +3.77 % at ff (worst of max and min; the CI sample's
runs); `sample_chain` in README's table of corners; Icarus = SDF on every
path; Yosys maps muxtree's six muxes onto `cs_mux2g_1` (below).

## What misses

- **ss: the cell is left out** (UNMET.md). The select's output transition
  tables miss their midpoints at the slowest input interval (3.86 ns,
  between the axis' 2.98 and 5 ns) at the lightest loads, -5.7 to -6.6 %:
  the tables stay flat from 2.98 to 5 ns (43.9 to 47.4 ps) where the
  independent deck at 3.86 ns gives 48.4 to 53.1 ps. In the same pass A1's
  and S's held C2 missed AC by +11.0 and +12.3 % (falling), as below.
- **Receiver groups of A0, A1 and S at tt, S at ff** leave by the AC check
  of held values: held C2 (the other data pin or both data pins selected,
  so the pin's inverter output swings with nothing holding it) against AC
  at 1 MHz, +10.5 to +13.6 %. In the 1.5 ns transient the inverter's
  output lags its DC curve where the gain is high (at the 50 % point, where
  window 2 starts), so the Miller charge comes later in the swing than the
  AC linearisation puts it; held C1 and every switching table pass. The
  check's premise (the slowest transition is quasi-static) fails on such a
  node; issue 38 takes up the AC setup. The single capacitances and the
  NLDM tables of those pins are written.
- **Yosys** mapped three of muxtree's six muxes onto AOI22s and inverters
  once the cell grew to 13 sites (ABC's area mapper: 16.27 um² against the
  AOI22's 7.51). `consume::yosys_map` now maps the design's muxes onto the
  library's 2:1 MUX cell (`mux_match`, `mux_techmap`: the `$_MUX_` that
  `synth` keeps for a mux of the design, techmapped after it as a
  `$_TBUF_` is onto the three-state cell), the rest by the project's ABC
  pass; a design without a mux maps as on a library without one (a first
  try without synth's own ABC mapped the multi-corner session's design
  differently at ss, whose library has no MUX2: tests/corners.test).

## Faults (tests/faults_mux2.test)

Planted on the cell as measured (every entry written, as
tests/faults.test does: at ff S's receiver groups are left out of the
written library by the AC check above, so the swap is planted on the
model as measured) at the CI sample's corner, each caught on value on its
own arc by the independent midpoint decks: S's rising and falling receiver tables swapped in every S->X group
(S's single rise and fall capacitances differ by less than the 5 %
tolerance at the CI sample's corner, ff: 1.767 against 1.726 fF,
+2.4 %; the test prints both); S->X's positive group's `when` group written
with the other state's `when`; S->X's two groups written with each other's
timing_sense; A0->X written negative_unate. S->X's negative group dropped,
or both groups written positive_unate, fail the count of states held by
exactly one group (1 and 2 against 0).
