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
| `tt: cs_inv_1 A rise receiver replay: driven-node slew*` (receiver model, rising pin, worst of 21 driver conditions) | 5 % or 2 ps (class `slew`, our bar beyond the brief) | -13.03 % (cell 66.26 ps, model 57.63 ps: drive-1 inverter through 10 kOhm, output on the smallest load, 0.5 fF); -9.25 % when that load was 1.21 fF; delay is met (worst -0.79 %) | -13.03 % ± 0.5 | The two-segment model is characterised with linear ramps. Through 10 kOhm the pin's edge is RC-shaped: it crawls into window 2 while the lightly loaded output has already switched, so the Miller charge comes at higher pin voltage, where the resistor delivers less current, than on a ramp; the lighter the output's load, the earlier it switches (The smallest condition load is the load axis's first point, the kit's 0.5 fF since issue 15's axes (was max_capacitance/128): -9.25 % became -13.03 %). Other windows do not cure it: on this driver, window 1 from 20 % gave -8.2 % but cost +2 to +3.5 % of delay elsewhere; window 2 to 100 % was worse than to 80 % at every condition tried. Next: characterise with a driver-shaped input (issue 17: Liberty's normalized_driver_waveform). |
| `tt: cs_inv_1 A fall receiver replay: driven-node slew*` (receiver model, falling pin, worst of 21 driver conditions) | 5 % or 2 ps | -7.03 % (cell 43.10 ps, model 40.07 ps: drive-1 inverter through 10 kOhm, smallest load 0.5 fF); -5.88 % at 1.21 fF | -7.03 % ± 0.5 | As above. |
| `tt: cs_inv_8 A*replay weak*` (rise_capacitance, fall_capacitance and capacitance of the drive-8 inverter's pin, replayed behind the *weak* driver: a drive-1 inverter through 1 kOhm; 5 gates) | 5 % or 2 ps (node delay), 5 % or 0.05 fF (written value vs delay-equivalent cap) | rise: written 16.18 fF, delay-equivalent 18.70 fF (-13.5 %), node delay 122.2 ps with the cap vs 136.8 ps with the cell (-10.7 %); fall: 15.66 vs 17.58 fF (-10.9 %), 78.4 vs 84.8 ps (-7.6 %); `capacitance` -13.5 %. Behind the *strong* (drive-8) driver all pass | -13.50 % ± 0.5 | The single value is the C1 table at the representative condition (a 23 ps edge, what a drive-matched gate gives). A drive-1 gate through 1 kOhm gives this 16 fF pin a 205 ps edge, during which the 8x output moves and draws Miller charge: its delay-equivalent cap is 12 % above the strong driver's, so no one number meets both within 5 %. The pin's receiver tables and range cover it (the written rise range 14.88-20.42 fF holds 18.70). Next: a representative condition per drive (the weak driver is 8x under-sized for this pin), or state the single value's driver in the datasheet. |
| `tt: cs_inv_8 A rise receiver replay: driven-node slew*` (receiver model, worst of 21 driver conditions) | 5 % or 2 ps (class `slew`, our bar beyond the brief) | -4.34 ps, -16.08 % (cell 27.00 ps, model 22.66 ps: drive-8 inverter on the fastest input, no resistor, output on 0.5 fF; 5 % of 27 ps is under the 2 ps floor, so the pin is in ps); -14.75 % before issue 15, at 107 fF through 10 kOhm | -4.34 ps ± 0.2 | As the `cs_inv_1` rows: the Miller charge of a lightly loaded output comes late in the pin's edge. The smallest condition load is the load axis's first point, the kit's 0.5 fF since issue 15's axes (was max_capacitance/128): 9.45 fF then, 0.5 fF now, where the drive-8 output switches fastest. |
| `tt: cs_inv_8 A fall receiver replay: driven-node slew*` | 5 % or 2 ps (class `slew`) | -12.28 % (cell 352.3 ps, model 309.1 ps: drive-8 inverter through 10 kOhm, output on the axis's middle load, 24.6 fF); -7.31 % before issue 15, at 107 fF | -12.28 % ± 0.5 | As above; the middle load of the 17-point axis (0.5 fF to 1.2 pF) is 24.6 fF where the 7-point axis's was 107 fF. |
| `tt: cs_nand3_1 A fall receiver replay: driven-node slew*` | 5 % or 2 ps (class `slew`) | -6.07 % (cell 43.10 ps, model 40.49 ps: drive-1 inverter through 10 kOhm, B=C=1, smallest load 1.0 fF); delay there -0.6 % | -6.07 % ± 0.5 | As the `cs_inv_1` rows (10 kOhm into a lightly loaded cell). |
| `tt: cs_nand3_1 B fall receiver replay: driven-node slew*` | 5 % or 2 ps (class `slew`) | -5.45 % (cell 40.55 ps, model 38.35 ps: drive-8 inverter through 10 kOhm, A=C=1, 1.0 fF); delay -1.4 % | -5.45 % ± 0.5 | As above. |
| `tt: cs_aoi22_1 B1 rise receiver replay: driven-node slew*` | 5 % or 2 ps (class `slew`) | -7.11 % (cell 58.64 ps, model 54.47 ps: drive-1 inverter through 10 kOhm, A1=0 A2=1 B2=1, 0.58 fF); delay +0.7 % | -7.11 % ± 0.5 | As above. |
| `tt: cs_aoi22_1 B1 fall receiver replay: driven-node slew*` | 5 % or 2 ps (class `slew`) | -5.36 % (cell 41.72 ps, model 39.49 ps: drive-1 inverter through 10 kOhm, A1=A2=0 B2=1, 0.58 fF); delay -0.7 % | -5.36 % ± 0.5 | As above. |
| `tt: cs_aoi22_1 B2 fall receiver replay: driven-node slew*` | 5 % or 2 ps (class `slew`) | -5.44 %, -2.12 ps (cell 38.94 ps, model 36.82 ps: drive-8 inverter through 10 kOhm, held A1=A2=0 B1=0, largest load; 5 % of 38.94 ps is under the 2 ps floor, so the floor is the bound and the pin is in ps); delay -1.8 % | -2.12 ps ± 0.2 | As above; a held state: the pin-level table (largest holding state) read at the node's own transition. |
| `tt: path shift * (min)` (min analysis, whole paths of `shift`: every failing one) | 10 % (class `path`), both sides, of the fastest side state | 24 of 36 paths beyond, all early but two: a rise -> y4 rise -18.88 % (OpenSTA 148.6 ps, fastest state 183.2 ps), d rise -> y4 rise -15.74 %, e fall -> y1 rise -14.45 %, the rest -10.1 to -13.7 %; mean -10.0 % | -18.88 % ± 1 | Early now, from the capacitance ranges. Issue 16's `when` groups let min analysis take each arc's fastest side state (before them every late path was a `cs_aoi22_1` stage timed on its slowest state: +10.8 to +21.0 % late at tt); what remains is early: min analysis loads each net with its pins' `rise/fall_capacitance_range` lower ends, the delay-equivalent cap under the fastest documented driver (a drive-8 inverter on the fastest input), while on `shift` the nets are driven by a drive-1 `cs_aoi22_1` under which the pins sit near their range's upper end. Per stage (the report's table): `cs_aoi22_1` -10.0 % falling, -9.1 % rising; `cs_inv_1` (on the AOI's faster slew) -12.2 / -17.6 %; max analysis within +0.5 to +5.5 %. The same OpenSTA run on the library with the ranges taken out: min mean -3.4 %, 4 of 36 paths beyond 10 % (worst -12.4 % a rise -> y4 rise, +14.9 % b rise -> y4 rise: the `cs_nand3_1` stage on reconvergent paths, where two of its inputs fall together). Next: a range whose lower end is the pin under a driver of the net's own strength (a range per driver class). |
| `tt: path chain a rise -> * (min)` (min analysis, whole path) | 10 % (class `path`), both sides, of the fastest side state | a rise -> y2 fall -14.60 % (OpenSTA 125.0 ps, ngspice 146.4 ps), y3 rise -14.01 %, y1 rise -11.25 %; max analysis on the same runs -1.99 to -2.69 % | -14.60 % ± 1 | Early, with one side state (so not the tables' state): min analysis reads each pin's capacitance range at its minimum, the delay-equivalent cap under the fastest documented driver (a drive-8 inverter on the fastest input: `cs_inv_1` A 1.88 fF rising, 1.77 fF falling, against 2.25 / 2.19 fF written as the single values and up to 2.58 / 2.43 fF). In `chain` a drive-1 inverter drives three such pins (net n1), where the pin behaves as the range's upper end. Issue 16 does not close this. Next: a range whose lower end is the pin under a driver of the net's own strength (a range per driver class), or min analysis of the single value. |
| `tt: path chain a fall -> * (min)` (min analysis, whole path) | 10 % (class `path`), both sides, of the fastest side state | a fall -> y3 fall -15.52 % (179.3 ps, ngspice 212.2 ps), y1 fall -13.89 %, y2 rise -13.08 %; max analysis -0.20 to -1.24 % | -15.52 % ± 1 | As above. |
| `tt: path sample_chain a fall -> * (min)` (min analysis, whole path, CI sample) | 10 % (class `path`), both sides, of the fastest side state | a fall -> y fall -10.05 % (OpenSTA 105.2 ps, fastest state 117.0 ps); a rise -> y rise -3.97 %; max on the same paths -0.49 / -0.26 % | -10.05 % ± 1 | The CI sample's generated chain: `a` -> `cs_inv_1` -> `cs_aoi22_1` A1. Early, from the `cs_aoi22_1` pin's capacitance range read at its minimum on the net the drive-1 inverter drives (as the `chain` rows). The paths from the primary inputs straight into the AOI22 are now within -0.3 to +0.2 % in min analysis (issue 16's `when` groups; before, +11.2 to +41.8 % late on 6 of 8 paths). |
| `ss: cs_inv_1 A rise receiver replay: driven-node slew*` (receiver model, rising pin, worst of 21 driver conditions) | 5 % or 2 ps (class `slew`) | -7.07 % (cell 67.97 ps, model 63.16 ps: drive-1 inverter through 10 kOhm, 0.5 fF) | -7.07 % ± 0.5 | As the tt row of the same pin: the receiver model, characterised with linear ramps, against an RC-shaped or lightly loaded edge (issue 17). |
| `ss: cs_inv_1 A fall receiver replay: driven-node slew*` (falling pin) | 5 % or 2 ps (class `slew`) | -5.47 % (cell 48.02 ps, model 45.39 ps: drive-1 inverter through 10 kOhm, 0.5 fF) | -5.47 % ± 0.5 | As the tt row of the same pin: the receiver model, characterised with linear ramps, against an RC-shaped or lightly loaded edge (issue 17). |
| `ss: cs_inv_8 A*replay weak*` (the drive-8 pin's single values behind the weak driver; 5 gates) | 5 % or 2 ps, 5 % or 0.05 fF | rise: written 16.35 fF, delay-equivalent 18.24 fF (-10.3 %), node delay -7.8 %; fall -9.1 % and -6.1 % | -10.34 % ± 0.5 | As the tt row: a drive-1 gate through 1 kOhm gives this pin a slow edge during which the 8x output draws Miller charge. |
| `ss: cs_inv_8 A rise receiver replay: driven-node slew*` (receiver model) | 5 % or 2 ps (class `slew`) | -4.74 ps, -14.39 % (cell 32.92 ps, model 28.18 ps: drive-8 inverter on the fastest input, 0.5 fF) | -4.74 ps ± 0.2 | As the tt row of the same pin: the receiver model, characterised with linear ramps, against an RC-shaped or lightly loaded edge (issue 17). |
| `ss: cs_inv_8 A fall receiver replay: driven-node slew*` (receiver model) | 5 % or 2 ps (class `slew`) | -15.51 % (cell 352.8 ps, model 298.1 ps: drive-8 inverter through 10 kOhm, the middle load) | -15.51 % ± 0.5 | As the tt row of the same pin: the receiver model, characterised with linear ramps, against an RC-shaped or lightly loaded edge (issue 17). |
| `ss: cs_nand3_1 A fall receiver replay: driven-node delay*` (receiver model) | 5 % or 2 ps | -2.02 ps (cell -38.20 ps, model -40.22 ps: the node crosses before the driver's source, a slow input) | -2.02 ps ± 0.2 | 0.02 ps past the 2 ps floor on a negative node delay; the slew there is the row below. |
| `ss: cs_nand3_1 * receiver replay: driven-node slew*` (receiver model, the worst of its pins) | 5 % or 2 ps (class `slew`) | A fall -5.42 % (cell 44.45 ps, model 42.04 ps: drive-1 inverter through 10 kOhm, B=C=1, 0.5 fF) | -5.42 % ± 0.5 | As the tt row of the same pin: the receiver model, characterised with linear ramps, against an RC-shaped or lightly loaded edge (issue 17). |
| `ss: cs_aoi22_1 * receiver replay: driven-node slew*` (receiver model, the worst of its pins) | 5 % or 2 ps (class `slew`) | B2 rise -5.48 % (cell 69.88 ps, model 66.05 ps: drive-1 inverter through 10 kOhm, 0.5 fF) | -5.48 % ± 0.5 | As the tt row of the same pin: the receiver model, characterised with linear ramps, against an RC-shaped or lightly loaded edge (issue 17). |
| `ss: path shift * (min)` (min analysis, whole paths of `shift`) | 10 % (class `path`), both sides, of the fastest side state | 24 of 36 paths beyond, all early: a rise -> y4 rise -19.68 % (OpenSTA 218.0 ps, fastest state 271.4 ps), d rise -> y4 rise -16.04 %, e fall -> y1 rise -14.53 %, the rest -10.1 to -13.6 % | -19.68 % ± 1 | As at tt: the ranges' lower ends (without them: min mean -4.2 %, 3 of 36 beyond 10 %, worst -12.9 % and +12.7 %, the y4 paths); before issue 16, +11.8 to +22.9 % late. |
| `ss: path chain a rise -> * (min)` (min analysis, CI sample) | 10 % (class `path`), both sides, of the fastest side state | a rise -> y2 fall -16.26 % (OpenSTA 173.3 ps, ngspice 206.9 ps), y3 rise -15.96 %, y1 rise -13.11 % | -16.26 % ± 1 | As the tt `chain` rows (the CI sample at this corner is `cs_inv_1` alone, so its design is `chain`): min analysis reads each pin's range at its minimum, where a drive-1 inverter drives three such pins. Issue 16 does not close this. |
| `ss: path chain a fall -> * (min)` (min analysis, CI sample) | 10 % (class `path`), both sides, of the fastest side state | a fall -> y3 fall -16.18 % (244.4 ps, ngspice 291.5 ps), y1 fall -14.33 %, y2 rise -13.83 % | -16.18 % ± 1 | As above. |
| `ff: cs_inv_1 A rise receiver replay: driven-node slew*` (receiver model, rising pin, worst of 21 driver conditions) | 5 % or 2 ps (class `slew`) | -9.46 % (cell 53.13 ps, model 48.11 ps: drive-8 inverter through 10 kOhm, 0.5 fF) | -9.46 % ± 0.5 | As the tt row of the same pin: the receiver model, characterised with linear ramps, against an RC-shaped or lightly loaded edge (issue 17). |
| `ff: cs_inv_1 A fall receiver replay: driven-node slew*` (falling pin) | 5 % or 2 ps (class `slew`) | -7.43 % (cell 42.37 ps, model 39.22 ps: drive-1 inverter through 10 kOhm, 0.5 fF) | -7.43 % ± 0.5 | As the tt row of the same pin: the receiver model, characterised with linear ramps, against an RC-shaped or lightly loaded edge (issue 17). |
| `ff: cs_inv_8 A*replay weak*` (the drive-8 pin's single values behind the weak driver; 5 gates) | 5 % or 2 ps, 5 % or 0.05 fF | rise: written 16.36 fF, delay-equivalent 19.45 fF (-15.9 %), node delay -12.7 %; fall -10.2 % and -6.8 % | -15.90 % ± 0.5 | As the tt row; at ff the output moves sooner within the slow edge, so more Miller charge. |
| `ff: cs_inv_8 A rise receiver replay: driven-node delay*` (receiver model) | 5 % or 2 ps | -5.42 % (cell 190.5 ps, model 180.2 ps) | -5.42 % ± 0.5 | As the tt row of the same pin: the receiver model, characterised with linear ramps, against an RC-shaped or lightly loaded edge (issue 17). |
| `ff: cs_inv_8 A rise receiver replay: driven-node slew*` (receiver model) | 5 % or 2 ps (class `slew`) | -4.08 ps, -17.58 % (cell 23.18 ps, model 19.11 ps: drive-8 inverter on the fastest input, 0.5 fF) | -4.08 ps ± 0.2 | As the tt row of the same pin: the receiver model, characterised with linear ramps, against an RC-shaped or lightly loaded edge (issue 17). |
| `ff: cs_inv_8 A fall receiver replay: driven-node slew*` (receiver model) | 5 % or 2 ps (class `slew`) | -9.64 % (cell 350.5 ps, model 316.7 ps) | -9.64 % ± 0.5 | As the tt row of the same pin: the receiver model, characterised with linear ramps, against an RC-shaped or lightly loaded edge (issue 17). |
| `ff: cs_nand3_1 B fall held C2 (A=0 C=0)*` (AC confirmation of a held value on an input of the series stack) | 10 % (class `cap_stack_ac`, widened 2x: check/widen.tcl) | +10.39 % (transient 2.783 fF, AC 2.521 fF) | +10.39 % ± 1 | The widening's reason, colder: with A and C at 0 both stack nodes are cut off; at 1 MHz AC holds them at their leakage-biased DC points, which at -40 C (ff) leak less than at 25 C, while the transient charges them through B. No wider bound is allowed (widen_max 2). |
| `ff: cs_nand3_1 * receiver replay: driven-node slew*` (receiver model, the worst of its pins) | 5 % or 2 ps (class `slew`) | A fall -6.57 % (cell 42.48 ps, model 39.68 ps: drive-1 inverter through 10 kOhm, 0.5 fF); A rise -6.06 %, B fall -5.71 %, C rise -5.52 % | -6.57 % ± 0.5 | As the tt row of the same pin: the receiver model, characterised with linear ramps, against an RC-shaped or lightly loaded edge (issue 17). |
| `ff: cs_aoi22_1 * receiver replay: driven-node slew*` (receiver model, the worst of its pins) | 5 % or 2 ps (class `slew`) | B1 rise -12.08 % (cell 63.35 ps, model 55.69 ps: drive-1 inverter through 10 kOhm, 0.5 fF); B2 rise -7.01 %, B1 fall -5.70 % | -12.08 % ± 0.5 | As the tt row of the same pin: the receiver model, characterised with linear ramps, against an RC-shaped or lightly loaded edge (issue 17). |
| `ff: path shift c fall -> * (max)` (max analysis, whole path) | 10 % (class `path`), both sides, of the slowest side state | c fall -> y4 fall +12.64 % (OpenSTA 245.0 ps, slowest state 217.5 ps) | +12.64 % ± 1 | Late (pessimistic), from the capacitance ranges: max analysis loads each net with its pins' range upper ends. The same OpenSTA run on the ff library with the ranges taken out gives 223.7 ps (+2.9 %; d fall -> y4 fall 221.4 ps, +3.8 %). At ff a pin's delay-equivalent cap spreads widest over the documented conditions (`cs_inv_1` A rising 1.80 to 3.16 fF, against 1.84 to 2.62 fF at tt), its upper end on the lightest load of the axis (0.5 fF), where the receiving output switches inside window 2. Next: ranges per driver and load class (a net's own conditions), and issue 16's per-state arcs |
| `ff: path shift d fall -> * (max)` (max analysis) | 10 % (class `path`), both sides, of the slowest side state | d fall -> y4 fall +13.04 % (240.9 ps, slowest 213.2 ps) | +13.04 % ± 1 | As above. |
| `ff: path shift * (min)` (min analysis, whole paths of `shift`) | 10 % (class `path`), both sides, of the fastest side state | 24 of 36 paths beyond: a rise -> y4 rise -16.32 % (OpenSTA 115.1 ps, fastest state 137.5 ps), d rise -> y4 rise -14.16 %, the rest early -10.3 to -13.5 % but f rise -> y4 rise +13.80 % and b rise -> y4 rise +10.65 % (late: the `cs_nand3_1` stage, two of its inputs falling together on reconvergent paths) | -16.32 % ± 1 | As at tt: the ranges' lower ends (without them: min mean -2.0 %, 5 of 36 beyond 10 %, worst -10.4 % and +22.0 % f rise -> y4 rise); before issue 16, +11.0 to +18.9 % late. |
| `ff: path chain a fall -> * (max)` (max analysis, CI sample) | 10 % (class `path`), both sides, of the slowest side state | a fall -> y1 fall +11.04 % (OpenSTA 124.1 ps, ngspice 111.8 ps), y3 fall +10.67 % | +11.04 % ± 1 | Late (pessimistic), from the capacitance ranges: net n1 carries three `cs_inv_1` pins read at their range's upper end (3.16 fF rising at ff, on the 0.5 fF load). The same OpenSTA run with the ranges taken out gives 106.3 ps (-4.9 %) and 161.1 ps (-5.6 %). At tt and ss max is within 3 % |
| `ff: path chain a rise -> * (min)` (min analysis, CI sample) | 10 % (class `path`), both sides, of the fastest side state | a rise -> y2 fall -13.64 % (97.1 ps, ngspice 112.4 ps), y3 rise -12.41 % | -13.64 % ± 1 | As the tt `chain` rows (the CI sample at this corner is `cs_inv_1` alone, so its design is `chain`): min analysis reads each pin's range at its minimum, where a drive-1 inverter drives three such pins. Issue 16 does not close this. |
| `ff: path chain a fall -> * (min)` (min analysis, CI sample) | 10 % (class `path`), both sides, of the fastest side state | a fall -> y3 fall -15.83 % (143.6 ps, ngspice 170.6 ps), y1 fall -14.24 %, y2 rise -13.05 % | -15.83 % ± 1 | As above. |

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
