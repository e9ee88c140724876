# Unmet figures

The one list of figures not yet met. CI prints it; no release is cut while it
holds a row. Each row: the figure (its first column names the gate, in
backquotes), its limit, what was measured, the figure pinned, and why.
A row names gates by their label, the corner and the gate's name
(`tt: cs_inv_1 A rise receiver replay: ...`, as the reports show them), so
it lists the gates of one corner only: every pattern starts with a corner
of the corner table (`corners` in spec/brief.tcl) and ": " (check/unmet.tcl
refuses a row that does not), and a figure unmet at two corners is two rows.

A failing gate a row names does not fail the tests while the figure stays
where the row pins it; a row whose gates pass fails. **Pinned**: the
measured figure of the row's worst failing gate (the largest |figure|, where
the pattern matches several) with a margin: the gate's relative error in
percent of its reference (`-9.25 % ± 0.5`) where its bound is relative, its
absolute error (`-2.19 ps ± 0.2`, `0.031 fF ± 0.005`) where the absolute
floor is the bound. **The margin is a tenth of the gate's limit in that
unit**: 0.5 points for the 5 % classes, 1 point for `path` (10 %), 0.2 ps
for the 2 ps floor, 0.005 fF for the 0.05 fF floor (check/unmet.tcl refuses
a wider one). A listed figure that gets worse, or moves beyond the margin
either way, fails; a change that moves one updates its row, with the reason.
A row of a corner, cell or design that a run does not hold (CI runs the
`ci_sample` of spec/brief.tcl) is reported "not in this run".

| figure | limit | measured | pinned | note |
|---|---|---|---|---|
| `tt: cs_inv_1 A rise receiver replay: driven-node slew*` (receiver model, rising pin, worst of 21 driver conditions) | 5 % or 2 ps (class `slew`, our bar beyond the brief) | -9.01 % (cell 66.26 ps, model 60.29 ps: drive-1 inverter through 10 kOhm, output on the smallest load, 0.5 fF); delay is met (worst -0.86 %) | -9.01 % ± 0.5 | Since issue 17 the model is characterised on the declared input waveform (`inv1_r1k_c20f`: a drive-1 inverter through 1 kOhm into 20 fF, scaled per table transition), no longer on linear ramps, which left -13.03 % here. Through 10 kOhm the pin's edge decelerates more than the declared shape: the lightly loaded output switches while the pin still crawls into window 2, so the Miller charge comes at a higher pin voltage, where the resistor delivers less current. The 3 kOhm shape leaves -8.13 % (README, "Input waveform": it costs whole paths more than it gains here). Other windows do not cure it (window 2 to 100 % was worse than to 80 % at every condition tried). |
| `tt: cs_inv_1 A fall receiver replay: driven-node slew*` (falling pin) | 5 % or 2 ps | -5.09 % (cell 43.10 ps, model 40.90 ps: drive-1 inverter through 10 kOhm, 0.5 fF); -7.03 % on ramps | -5.09 % ± 0.5 | As above. |
| `tt: cs_inv_8 A*replay weak*` (rise_capacitance, fall_capacitance and capacitance of the drive-8 inverter's pin, replayed behind the *weak* driver: a drive-1 inverter through 1 kOhm; 5 gates) | 5 % or 2 ps (node delay), 5 % or 0.05 fF (written value vs delay-equivalent cap) | rise: written 15.76 fF, delay-equivalent 18.70 fF (-15.75 %), node delay -12.46 %; fall: 15.36 vs 17.58 fF (-12.62 %), -8.77 %; `capacitance` -15.75 % | -15.75 % ± 0.5 | The single value is the C1 table at the representative condition (a 23 ps edge, what a drive-matched gate gives). A drive-1 gate through 1 kOhm gives this 16 fF pin a 205 ps edge, during which the 8x output moves and draws Miller charge: no one number meets both drivers within 5 %. On the declared waveform the single value is 2.6 % below the ramps' (16.18 fF, -13.5 % here): window 1 (0-50 %) of a decelerating edge with the same 20-80 % time is shorter, and the output moves less within it. The pin's receiver tables and range cover the weak driver (the written rise range holds 18.70 fF). Next: a representative condition per drive, or the single value's driver in the datasheet. |
| `tt: cs_inv_8 A*replay strong*` (rise_capacitance and capacitance of the drive-8 inverter's pin behind the *strong* driver: a drive-8 inverter on the fastest input, no resistor; 2 gates) | 5 % or 0.05 fF | -5.83 % (written 15.76 fF, delay-equivalent 16.73 fF); +3.6 % on ramps (16.18 fF written) | -5.83 % ± 0.5 | New with issue 17: the single value, window 1 at the representative condition on the declared (decelerating) edge, is lower than on a ramp (above), while the drive-8 gate gives this pin an edge close to a ramp (its own output unresisted: the no-resistor recipe's 50-80 / 20-50 % ratio is 0.9). Between the weak driver's 18.70 fF and the strong one's 16.73 fF no single value meets both; the receiver tables meet both drivers. Next: as the row above. |
| `tt: cs_inv_8 A rise receiver replay: driven-node slew*` (receiver model, worst of 21 driver conditions) | 5 % or 2 ps (class `slew`) | -3.00 ps, -11.10 % (cell 27.00 ps, model 24.01 ps: drive-8 inverter on the fastest input, no resistor, output on 0.5 fF; 5 % of 27 ps is under the 2 ps floor, so the pin is in ps); -4.34 ps on ramps | -3.00 ps ± 0.2 | As the `cs_inv_1` rows, the other way round: the drive-8 gate's unresisted edge is close to a ramp, the tables' shape decelerates, and the Miller charge of the lightly loaded output comes late in the pin's swing. |
| `tt: cs_inv_8 A fall receiver replay: driven-node slew*` | 5 % or 2 ps (class `slew`) | -8.17 % (cell 351.3 ps, model 322.6 ps: drive-8 inverter through 10 kOhm, output on the axis's middle load, 24.6 fF); -12.28 % on ramps | -8.17 % ± 0.5 | As the `cs_inv_1` rows: through 10 kOhm the pin's edge decelerates more than the declared shape. |
| `tt: cs_inv_8 A fall receiver replay: driven-node delay*` | 5 % or 2 ps | -2.14 ps, -48.4 % (cell 4.42 ps, model 2.28 ps: drive-8 inverter through 1 kOhm, output on max_capacitance; 5 % of 4.4 ps is under the 2 ps floor, so the pin is in ps); on ramps -47.9 %, within the floor | -2.14 ps ± 0.2 | New with issue 17, 0.14 ps past the floor: a node delay of 4.4 ps (the driver's source crossing to the pin's), where the model's C1 on the declared waveform (window 1 shorter, less Miller charge in it) is a few percent lower than on ramps. |
| `tt: path shift * (min)` (min analysis, whole paths of `shift`: every failing one) | 10 % (class `path`), both sides, of the fastest side state | 4 of 36 paths beyond, all into y4: a rise -> y4 rise -13.39 % (OpenSTA 166.2 ps, fastest state 191.8 ps), f rise -> y4 rise +12.73 %, b rise -> y4 rise +10.99 %, d rise -> y4 rise -10.82 %; mean -6.15 % | -13.39 % ± 1 | Issue 17's declared waveform took this from 24 of 36 paths beyond (mean -10.0 %, worst -18.88 % on ramps). What remains are the paths into y4 through the `cs_nand3_1` stage, where two of its inputs fall together on reconvergent paths (late) or min analysis reads the pins' capacitance ranges at their lower ends, the delay-equivalent cap under a drive-8 driver on the fastest input, on nets a drive-1 gate drives (early). Next: a range whose lower end is the pin under a driver of the net's own strength. |
| `tt: path chain a fall -> * (min)` (min analysis, whole path) | 10 % (class `path`), both sides, of the fastest side state | a fall -> y1 fall -10.79 % (OpenSTA 129.5 ps, ngspice 145.2 ps); the a rise paths within (worst -8.03 %); max analysis +3.4 to +6.4 % | -10.79 % ± 1 | Early, with one side state: min analysis reads each pin's capacitance range at its minimum (a drive-8 inverter on the fastest input), where a drive-1 inverter drives three such pins (net n1). On ramps -15.52 % (and a rise -> * -14.60 %); the declared waveform's tables took most of it. |
| `ss: cs_inv_8 A*replay weak*` (the drive-8 pin's single values behind the weak driver; 5 gates) | 5 % or 2 ps, 5 % or 0.05 fF | rise: written 16.05 fF, delay-equivalent 18.24 fF (-11.99 %), node delay -9.07 %; fall -10.31 % and -6.94 % | -11.99 % ± 0.5 | As the tt row: a drive-1 gate through 1 kOhm gives this pin a slow edge during which the 8x output draws Miller charge; on ramps -10.34 %. |
| `ss: cs_inv_8 A rise receiver replay: driven-node slew*` (receiver model) | 5 % or 2 ps (class `slew`) | -3.25 ps, -9.87 % (cell 32.92 ps, model 29.67 ps: drive-8 inverter on the fastest input, 0.5 fF); -4.74 ps on ramps | -3.25 ps ± 0.2 | As the tt row of the same pin. |
| `ss: cs_inv_8 A fall receiver replay: driven-node slew*` (receiver model) | 5 % or 2 ps (class `slew`) | -8.81 % (cell 351.0 ps, model 320.1 ps: drive-8 inverter through 10 kOhm, the axis's middle loads); -15.51 % on ramps | -8.81 % ± 0.5 | As the tt row of the same pin. |
| `ss: cs_nand3_1 A fall receiver replay: driven-node delay*` (receiver model) | 5 % or 2 ps | -2.04 ps (cell -38.20 ps, model -40.24 ps: the node crosses before the driver's source, a slow input) | -2.04 ps ± 0.2 | 0.04 ps past the 2 ps floor on a negative node delay; on ramps -2.02 ps. |
| `ss: path shift * (min)` (min analysis, whole paths of `shift`) | 10 % (class `path`), both sides, of the fastest side state | 3 of 36 paths beyond, all into y4: a rise -> y4 rise -14.24 % (OpenSTA 241.1 ps, fastest state 281.1 ps), d rise -> y4 rise -10.90 %, b rise -> y4 rise +10.26 %; mean -5.95 % | -14.24 % ± 1 | As at tt; on ramps 24 of 36 beyond, worst -19.68 %. |
| `ff: cs_inv_1 A rise receiver replay: driven-node slew*` (receiver model, rising pin, worst of 21 driver conditions) | 5 % or 2 ps (class `slew`) | -5.38 % (cell 53.13 ps, model 50.27 ps: drive-8 inverter through 10 kOhm, 0.5 fF); -9.46 % on ramps | -5.38 % ± 0.5 | As the tt row of the same pin: through 10 kOhm the pin's edge decelerates more than the declared shape. |
| `ff: cs_inv_1 A fall receiver replay: driven-node slew*` (falling pin) | 5 % or 2 ps (class `slew`) | -5.20 % (cell 42.37 ps, model 40.17 ps: drive-1 inverter through 10 kOhm, 0.5 fF); -7.43 % on ramps | -5.20 % ± 0.5 | As above. |
| `ff: cs_inv_8 A*replay weak*` (the drive-8 pin's single values behind the weak driver; 5 gates) | 5 % or 2 ps, 5 % or 0.05 fF | rise: written 15.95 fF, delay-equivalent 19.46 fF (-18.03 %), node delay -14.42 %; fall -12.20 % and -8.15 % | -18.03 % ± 0.5 | As the tt row; at ff the output moves sooner within the slow edge, so more Miller charge (on ramps -15.90 %). |
| `ff: cs_inv_8 A*replay strong*` (the drive-8 pin's rise_capacitance and capacitance behind the strong driver; 2 gates) | 5 % or 0.05 fF | -6.18 % (written 15.95 fF, delay-equivalent 17.00 fF) | -6.18 % ± 0.5 | As the tt row (at ss the strong driver is met). |
| `ff: cs_inv_8 A rise receiver replay: driven-node delay*` (receiver model) | 5 % or 2 ps | -6.04 % (cell 190.5 ps, model 179.0 ps: drive-8 inverter through 10 kOhm, 0.5 fF); -5.42 % on ramps | -6.04 % ± 0.5 | The slowest edge of the set into the lightest load: the pin's edge decelerates far more than the declared shape, and the Miller charge of the drive-8 output comes late. |
| `ff: cs_inv_8 A rise receiver replay: driven-node slew*` (receiver model) | 5 % or 2 ps (class `slew`) | -2.87 ps, -12.38 % (cell 23.18 ps, model 20.31 ps: drive-8 inverter on the fastest input, 0.5 fF); -4.08 ps on ramps | -2.87 ps ± 0.2 | As the tt row of the same pin. |
| `ff: cs_inv_8 A fall receiver replay: driven-node slew*` (receiver model) | 5 % or 2 ps (class `slew`) | -5.50 % (cell 349.4 ps, model 330.2 ps: drive-8 inverter through 10 kOhm, the axis's middle load); -9.64 % on ramps | -5.50 % ± 0.5 | As the tt row of the same pin. |
| `ff: cs_nand3_1 B fall held C2 (A=0 C=0)*` (AC confirmation of a held value on an input of the series stack) | 10 % (class `cap_stack_ac`, widened 2x: check/widen.tcl) | +11.08 % (transient 2.801 fF, AC 2.521 fF); +10.39 % on ramps | +11.08 % ± 1 | The widening's reason, colder: with A and C at 0 both stack nodes are cut off; at 1 MHz AC holds them at their leakage-biased DC points, which at -40 C (ff) leak less than at 25 C, while the transient charges them through B. The declared waveform's slow tail at the slowest transition charges them a little more. No wider bound is allowed (widen_max 2). |
| `ff: cs_aoi22_1 * receiver replay: driven-node slew*` (receiver model, the worst of its pins) | 5 % or 2 ps (class `slew`) | B1 rise -8.17 % (cell 63.35 ps, model 58.17 ps: drive-1 inverter through 10 kOhm, A1=0 A2=1 B2=1, 0.5 fF); -12.08 % on ramps | -8.17 % ± 0.5 | As the tt `cs_inv_1` rows: through 10 kOhm into a lightly loaded cell. |
| `ff: path shift c fall -> * (max)` (max analysis, whole path) | 10 % (class `path`), both sides, of the slowest side state | c fall -> y4 fall +12.51 % (OpenSTA 251.8 ps, slowest state 223.8 ps); +12.64 % on ramps | +12.51 % ± 1 | Late (pessimistic), from the capacitance ranges: max analysis loads each net with its pins' range upper ends. On the ramp library the same OpenSTA run with the ranges taken out gave +2.9 %. At ff a pin's delay-equivalent cap spreads widest over the documented conditions, its upper end on the lightest load of the axis (0.5 fF), where the receiving output switches inside window 2. Next: ranges per driver and load class (a net's own conditions). |
| `ff: path shift d fall -> * (max)` (max analysis) | 10 % (class `path`), both sides, of the slowest side state | d fall -> y4 fall +13.84 % (248.8 ps, slowest 218.5 ps); +13.04 % on ramps | +13.84 % ± 1 | As above. |
| `ff: path shift b rise -> * (max)` (max analysis) | 10 % (class `path`), both sides, of the slowest side state | b rise -> y4 rise +10.29 % (145.8 ps, slowest 132.2 ps) | +10.29 % ± 1 | New with issue 17: the `cs_nand3_1` rising stage is late on the declared waveform (per stage +8.3 % at tt, -3.3 % on ramps: its inputs are driven straight by `cs_inv_1` outputs, whose edges decelerate less than the declared shape), on top of the ranges' upper ends above. The 3 kOhm shape put six more paths here, up to +13.2 % (README, "Input waveform"). |
| `ff: path shift * (min)` (min analysis, whole paths of `shift`) | 10 % (class `path`), both sides, of the fastest side state | 6 of 36 paths beyond: f rise -> y4 rise +19.09 % (OpenSTA 116.9 ps, fastest state 98.2 ps), b rise -> y4 rise +14.88 %, e fall -> y4 rise +11.13 %, a rise -> y4 rise -11.81 %, b fall -> y2 fall -10.13 %, d rise -> y4 rise -10.10 %; mean -5.81 % | +19.09 % ± 1 | As at tt; on ramps 24 of 36 beyond (mean -8.9 %, worst -16.32 %). The late ones are the `cs_nand3_1` stage on reconvergent paths (two of its inputs falling together). |
| `ff: path chain a rise -> * (max)` (max analysis, CI sample) | 10 % (class `path`), both sides, of the slowest side state | a rise -> y2 fall +11.61 % (OpenSTA 130.9 ps, ngspice 117.3 ps), y3 rise +11.47 % | +11.61 % ± 1 | New with issue 17 (on ramps within 10 %): the capacitance ranges' upper ends on net n1 (three `cs_inv_1` pins, 3.2 fF rising at ff on the 0.5 fF load), as the row below, and the inverters' late stage bias on the declared waveform (+1.9 to +7.0 % a stage at tt). |
| `ff: path chain a fall -> * (max)` (max analysis, CI sample) | 10 % (class `path`), both sides, of the slowest side state | a fall -> y3 fall +14.89 % (OpenSTA 205.2 ps, ngspice 178.6 ps), y2 rise +12.82 %, y1 fall +11.48 % | +14.89 % ± 1 | Late (pessimistic), from the capacitance ranges: net n1 carries three `cs_inv_1` pins read at their range's upper end. On ramps +11.04 %, where the same OpenSTA run with the ranges taken out gave -4.9 %; the declared waveform adds the inverters' stage bias (row above). At tt and ss max is within 10 %. |
| `ff: path chain a fall -> * (min)` (min analysis, CI sample) | 10 % (class `path`), both sides, of the fastest side state | a fall -> y1 fall -12.76 % (OpenSTA 104.5 ps, ngspice 119.8 ps), y3 fall -11.60 %; the a rise paths within | -12.76 % ± 1 | As the tt `chain` row: min analysis reads each pin's range at its minimum, where a drive-1 inverter drives three such pins; on ramps -15.83 % (and a rise -13.64 %). |

## Speed targets not met

Issue 13's targets for a cold run of the default sample on 2 cores, measured by
`bench/speed.tcl` (a benchmark: no gate runs it; the first column holds no
backquoted pattern). [reports/speed.md](reports/speed.md) has the figures.

| figure | limit | measured | note |
|---|---|---|---|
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
| cell.cs_mux2_1 | cell | `cs_mux2_1`, "a transmission-gate MUX2" | not drawn, not characterised (issue 18) |
| cell.cs_einv_1 | cell | `cs_einv_1`, "a tri-state inverter"; three_state, enable and disable arcs | not drawn, not characterised (issue 19) |
| cell.cs_dlxtp_1 | cell | `cs_dlxtp_1`, "a transparent-high D latch"; the latch group, setup/hold, min_pulse_width | not drawn, not characterised |
| calib.mux2i_1.extracted | calibration | sky130_fd_sc_hd__mux2i_1, extracted: "median error at most 10% (extracted netlists)" | not run; no median gate against the kit's tables |
| calib.mux2i_1.plain | calibration | sky130_fd_sc_hd__mux2i_1, plain netlist: "or 25% (plain)" | not run |
| calib.o21ai_2.extracted | calibration | sky130_fd_sc_hd__o21ai_2, extracted | not run |
| calib.o21ai_2.plain | calibration | sky130_fd_sc_hd__o21ai_2, plain netlist | not run |
| calib.ebufn_4.extracted | calibration | sky130_fd_sc_hd__ebufn_4, extracted | not run |
| calib.ebufn_4.plain | calibration | sky130_fd_sc_hd__ebufn_4, plain netlist | not run |
| corner.fs | corner | "plus the fs and sf corners" (variation sheets) | not in the corner table (spec/brief.tcl `corners`) |
| corner.sf | corner | "plus the fs and sf corners" (variation sheets) | not in the corner table (spec/brief.tcl `corners`) |
| format.three_state | format | "three_state" in the merged Liberty | no tri-state cell |
| format.latch | format | "the latch group" in the merged Liberty | no latch |
| format.spef | format | "OpenSTA reads every Liberty, SPEF and SDF file written" | no SPEF written |
| uc1.median | acceptance | "The calibration cells meet the median bound against shipped tables" | no check against the kit's tables, no just-past-limit cases |
| uc1.histograms | acceptance | "Report error histograms" | not reported |
| uc3.quiet | acceptance | "the aggressor quiet", its grounded-cap factor, "5% or 2 ps" | crosstalk replay not built |
| uc3.opposite | acceptance | "switching the opposite way", its factor | not built |
| uc3.same | acceptance | "switching the same way", its factor | not built |
| uc4.monte_carlo | acceptance | "100-sample Monte Carlo with a fixed seed, one deck per sample" | not built (seeded decks are keyed: pool.test pool-seed-*) |
| uc4.statistics | acceptance | "the mean, % standard deviation, % worst-case deviation, and the % deviation covering 98, 96 and 95% of points" | not built |
| uc4.pandas | acceptance | "an independent pandas script recomputes every statistic" | not built |
| uc4.correlation | acceptance | "the N-to-P drive correlation", skewed corners "realistic or fictitious" | not built |
| fault.mux2_select_swapped | fault | "rise and fall capacitance swapped on the MUX2 select" | not planted (no MUX2) |
