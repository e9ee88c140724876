# Calibration against the kit's shipped tables

The one comparison in the project against numbers nobody here made. Three of
the kit's cells, `sky130_fd_sc_hd__mux2i_1`, `__o21ai_2` and `__ebufn_4`
(spec/brief.tcl `calibration`), go through the same pipeline as the
project's own cells, each under two netlists, and every point of the kit's
7 x 7 tables is compared with the project's table at the same slew and load.
The figures of the last run are in
[reports/calibration_tt_025C_1v80.md](../reports/calibration_tt_025C_1v80.md),
with a histogram per netlist kind
([extracted](../reports/calibration_extracted__tt_025C_1v80.svg),
[plain](../reports/calibration_plain__tt_025C_1v80.svg)); the histogram of
the project's own checks at each corner is `reports/histograms_<LC>.svg`.

    tclsh bin/chargesheet calibrate ?-cells LIST? ?-corner tt? ?-publish?

`run -all` runs it at the spec's calibration corners (tt) after the main
jobs, and `run -all -publish` publishes it with them.

## Figures

From the committed report of the last publish; `tclsh tools/figures.tcl`
makes this block afresh from it. The extraction adds to every table kind,
while the extracted pin capacitances lie closer to the kit's than the plain
ones: the kit's capacitances read like an extracted netlist's, its delays
like a lighter one. The cells and netlists left out stand in UNMET.md with
their worst gate.

<!-- figures:calibration (made by tclsh tools/figures.tcl from the committed reports; do not edit) -->

Run tt-20261219T212347-18840, at tt ([reports/calibration_tt_025C_1v80.md](../reports/calibration_tt_025C_1v80.md)): the pooled median error of every point of the kit's tables, the table kinds whose median is past the bound, and whether the cell and netlist is in the calibration library (a miss of any gate leaves it out).

| kit cell | netlist | pooled median | bound | table kinds past the bound | in the calibration library |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__mux2i_1 | extracted | +15.6 % | ±10 % | cell_fall +11.5 %, cell_rise +14.0 %, fall_transition +17.5 %, rise_transition +22.0 % | no: kit medians (5 gates) |
| sky130_fd_sc_hd__mux2i_1 | plain | -7.9 % | ±25 % | none | yes |
| sky130_fd_sc_hd__o21ai_2 | extracted | +14.6 % | ±10 % | cell_fall +16.1 %, cell_rise +10.8 %, fall_transition +19.0 %, rise_transition +15.5 % | no: kit medians (5 gates) |
| sky130_fd_sc_hd__o21ai_2 | plain | -6.9 % | ±25 % | none | yes |
| sky130_fd_sc_hd__ebufn_4 | extracted | +7.8 % | ±10 % | cell_fall +12.0 %, fall_transition +13.0 %, three_state_enable +11.1 % | no: AC, NLDM midpoints, kit medians, second definition (9 gates) |
| sky130_fd_sc_hd__ebufn_4 | plain | -22.9 % | ±25 % | rise_transition -26.7 %, three_state_disable -32.6 % | no: AC, kit medians, second definition (7 gates) |

Extracted against plain, the medians per table kind: sky130_fd_sc_hd__mux2i_1 +22.0 % to +29.3 %; sky130_fd_sc_hd__o21ai_2 +18.9 % to +26.2 %; sky130_fd_sc_hd__ebufn_4 +25.0 % to +58.0 %.
Pin capacitance against the kit's, over every pin and edge: extracted -23.0 % to +1.5 %; plain -35.4 % to -14.5 %.

<!-- /figures:calibration -->

## The two netlists

- **extracted**: the kit's `.mag` through this project's sign-off
  (`cells/kit_signoff.tcl`): Magic drc(full) and KLayout's sky130A_mr.drc on
  the cell abutted to the kit's tap cell `sky130_fd_sc_hd__tapvpwrvgnd_1`
  (the kit's cells carry no taps: alone, drc(full) finds nwell.4, LU.2 and
  LU.3 only, 15 on o21ai_2, 16 on mux2i_1, 26 on ebufn_4, and any other rule
  stops the sign-off), Netgen LVS against the kit's subcircuit, then the
  same R+C extraction as the project's cells, its ports in the kit's order.
- **plain**: the kit's subcircuit as shipped, no parasitics.

Both are seen by the decks through a wrapper `<kitcell>__<kind>` that ties
the body pins as the kit's cells expect (VPB to VPWR, VNB to VGND, by their
pg_type); the written Liberty cell carries that name, so the extracted and
plain libraries stand side by side. Pins, function and three_state are read
from the kit's Liberty, devices from its netlist (`cells/kit_cell.tcl`); no
number of the kit's tables enters a measurement.

## The measurement

`flow::characterise`, as for every cell (NLDM and receiver tables, held
sweep, Miller part, pin capacitances, `when` groups of every sensitising
state, the worst state in the default group, the arc kinds of issue 19 for
the enable and disable), on the kit's own driver waveform: its Liberty
declares `driver_waveform_rise/fall : "ramp"` (linear, the full swing
lasting the transition / 0.6), read from the cell and checked to be one the
project drives. The tables are taken on the kit's own axes with each
interval split as the project splits its own (slews in two, loads no more
than 1.65x apart): the 49 kit points are points of the written tables, and
the written tables pass the midpoint checks against independent decks as
every cell's must (a miss leaves the cell out, like a median miss).

**Load index of a three-state output.** The kit's ebufn_4 indexes every
table into Z by the external load plus Z's own capacitance (first index
0.0005 + 0.005204 pF), as the project's `char_config` says its own do
(`three_state_cap_add_to_load_index : true`). The project simulates the
kit's external loads (its index less the kit's Z capacitance) and indexes
its table by them plus Z's capacitance as measured here; the comparison
pairs the two tables point by point at the same external load.

## The comparison

The error of a point is (project - kit) / max(|kit|, 2 ps): where the kit's
entry is near zero or negative (its disable delays, the falling delay at a
slow edge into a tiny load) a relative error means nothing, and the brief's
absolute delay floor, 2 ps, stands in for its size (spec/brief.tcl
`calibration floor`, check/calibration.tcl). Each kit group is compared
with the written group of the same pins and timing_type; where the kit
writes a non-unate arc as two unate groups (mux2i_1's S->Y) each is
compared with the project's `when` group of its sense, elsewhere with the
default group (the worst state). Scalar kit tables (the disable's zero
transitions) are not compared and the report says so.

Gates (check/calibration.tcl `calibration_gates`), per cell and netlist
kind: the median error of each table kind (cell_rise, cell_fall,
rise_transition, fall_transition of the combinational arcs;
three_state_enable and three_state_disable apart) and of all points pooled
within ±10 % (extracted) or ±25 % (plain). No bound is widened. A median
gate is an accuracy gate: a cell and netlist kind that misses one is left
out of the calibration library (its Liberty is not installed or published)
and stands in UNMET.md's "Left out of the library" with its medians and
worst point, as every model that misses.

## Tests

- tests/calibration.test: the comparison on tables written for the tests,
  kit and project differing at every point: medians of 9.9 % and 10.1 %
  (extracted), 24.9 % and 25.1 % (plain), on each side; a table kind x2; the
  floor, the worst point in both orders, pairs by sense, the load shift.
- tests/calibration_run.test: the CI sample's calibration run
  (spec/brief.tcl `ci_calibration`: o21ai_2, extracted and plain, from
  cold): every gate, the medians, UNMET.md's rows, the committed samples
  (a regression of the project's own output), the histograms; OpenSTA reads
  every committed calibration sample.
- cells/kit_signoff.test: the kit cells' sign-off, with faults planted in
  copies of the kit's layout and netlist.
