# chargesheet

Pin-capacitance datasheets and timing models for a small sky130A cell set of
its own, in Tcl 8.6.

Most characterisers measure an input's capacitance with the output parked.
That loses the Miller charge a switching drain pushes back into the gate, so
the figure is lowest on exactly the arcs where it matters. chargesheet
integrates the charge each input pin draws over its swing, once with the
output switching and once with it held, writes `capacitance`,
`rise_capacitance`, `fall_capacitance` and Liberty's receiver tables, and
reports the Miller part as the difference.

Each cell is drawn in Magic by a Tcl script, signed off (DRC, LVS),
extracted with parasitics and simulated by ngspice. chargesheet writes
Liberty, Verilog specify models and SDF that OpenSTA, Yosys and Icarus read,
and checks every written table, capacitance and arc against independent
simulations. Every number comes from the project's own runs; thresholds,
derate, units and operating conditions are read from the kit's Liberty
header.

So far: seven cells are drawn, signed off and characterised at the tt, ss
and ff corners (the kit's `tt_025C_1v80`, `ss_100C_1v60`, `ff_n40C_1v95`):
the inverters `cs_inv_1` (drive 1) and `cs_inv_8` (drive 8), `cs_nand3_1`,
`cs_aoi22_1`, the transmission-gate MUX2 `cs_mux2_1`, the MUX2 with every
pin on gates `cs_mux2g_1` and the tri-state inverter `cs_einvp_1`. A model
that misses its gate is left out of the library at that corner (the tables
below; UNMET.md says why). Of the brief's 56 deliverables (the ledger:
`ledger` in spec/brief.tcl), 44 are built: these seven cells (a cell left
out of the library at a corner counts as built there: UNMET.md lists it),
the three calibration cells extracted and plain with the median bound
against the kit's tables and the error histograms, the tt, ss and ff
corners, the merged Liberty with `three_state`, the Verilog specify models
and the SDF at tt, ss and ff, use case 1's AC and grounded-cap replay
checks, read_sdf and Icarus = SDF at each of the three corners, and all nine
faults. Not built yet (12 items, one row each in UNMET.md's table "Not built
yet"): the D latch `cs_dlxtp_1` (so no latch group); the fs and sf corners;
SPEF; the three crosstalk cases; the variation sheets.

## Two commands

On a fresh Debian machine, with the EDA tools on PATH and `PDK_ROOT` set.

**1. The main job on the default sample:**

    tools/setup.sh && tclsh bin/chargesheet run

- `tools/setup.sh` installs the Debian packages used and checks each tool's
  version (below).
- `run` with no options runs the brief's default sample (`spec/brief.tcl`
  `default_sample`): all seven cells at tt. Each cell is drawn, signed off,
  extracted and characterised. Then the Liberty, Verilog and SDF of the
  cells that pass are written, a design through them is mapped (the chain
  generated for the written cells, `sample_chain`), and every check runs:
  independent ngspice decks, whole paths, OpenSTA, Yosys and Icarus.
- It prints progress on stderr (the run id, each stage, decks done so far),
  then the gate table and the verdict line, which ends the progress too.
- It writes under `build/` only (git-ignored; `CHARGESHEET_BUILD` moves it)
  and changes no tracked file:

  | where | what |
  |---|---|
  | `build/flow/tt/` | the corner's installed results: each cell's Liberty, the merged library `chargesheet_sky130a__tt_025C_1v80.lib`, the Verilog models, the design's mapped netlist and SDF, `result.tcl`, and the full report `report.md` |
  | `build/runs/<run id>/` | the run's own folder: sign-off, every deck, failed decks with their logs and a rerun command, the written files |
  | `build/cache/` | ngspice results, signed-off cells and extracted netlists, keyed by sha256 |

- Exit status: 0 every gate passes (a model that misses is left out of the
  library, and UNMET.md lists it), 1 a gate failed, 2 a usage or input
  error, 3 a tool or simulator error.
- Cold on 2 cores it took 33 minutes, warm (nothing changed, every deck
  from the cache) about a minute ([docs/history.md](docs/history.md),
  [docs/speed.md](docs/speed.md)). `tclsh bin/chargesheet report` prints the
  corner's gates again; every option: [docs/command-line.md](docs/command-line.md).

**2. The tests:**

    tools/setup.sh && tclsh tests/all.tcl

- This is the command CI runs on every landing (`.ci/run`: with an empty
  HOME, then it prints UNMET.md). The brief's budget is 60 minutes on 2
  cores.
- It runs the CI sample's main job once, at each of its corners, with every
  check (`spec/brief.tcl` `ci_sample`: `cs_inv_1`, `cs_aoi22_1` and
  `cs_einvp_1` at tt, `cs_inv_1` at ss, `cs_inv_1`, `cs_aoi22_1` and
  `cs_mux2g_1` at ff; cold on a fresh clone), then every `.test` file, each
  in its own tclsh ([docs/tests.md](docs/tests.md)).
- It ends with `N passed, N failed` and exit status 1 on any failure. Its
  runs and scratch files go under `build/` too.

### Tools

`tools/setup.sh` installs the Debian packages `tcl`, `tcl-dev`, `tcllib`,
`coreutils`, `util-linux` (for `setpriv`) and `patch` (for the planted code
bugs). A tool missing from PATH is installed from Debian where Debian serves
it at least as new as its minimum; otherwise setup fails naming the tool, the
version needed and Debian's (`tests/setup.test`):

| tool | minimum | tool | minimum |
|---|---|---|---|
| ngspice | 45 | sta (OpenSTA) | 3.1.0 |
| magic | 8.3.629 | yosys | 0.69 |
| netgen | 1.5.321 | iverilog, vvp | 13.0 |
| klayout | 0.30 | tclsh | 8.6 |
| setpriv (util-linux) | 2.33 | `$PDK_ROOT/sky130A` | present |
| patch | 2.7 | | |

On Debian 13 (`apt-cache policy`, 2026-12-19) only KLayout 0.30.0 is served
new enough; ngspice, yosys, iverilog, netgen-lvs and OpenSTA are older, Magic
and the sky130A kit are not served: build those and put them on PATH.
Package substitutions: none ([docs/tests.md](docs/tests.md) has the versions).

## The library today

From the last `run -all -publish`, one main job per corner; the tables are
made from the committed reports by `tclsh tools/figures.tcl`.

<!-- figures:corners (made by tclsh tools/figures.tcl from the committed reports; do not edit) -->

Per corner, from the committed summary pages of the last publish: the kit's corner, the cells written and left out, the gates on what was written, the worst whole path against ngspice in max and min analysis, and the run.

| corner | kit corner | written | left out | gates on what was written | whole paths, worst | run |
|---|---|---|---|---|---|---|
| [tt](reports/summary_tt_025C_1v80.md) | tt_025C_1v80 | cs_inv_1, cs_nand3_1, cs_aoi22_1, cs_mux2g_1, cs_einvp_1 | cs_inv_8, cs_mux2_1 | 749, 0 failed | max +2.92 % (20 paths), min -3.03 % (20 paths) on `sample_chain` | tt-20261219T212100-18840 |
| [ss](reports/summary_ss_100C_1v60.md) | ss_100C_1v60 | cs_inv_1, cs_nand3_1, cs_aoi22_1, cs_einvp_1 | cs_inv_8, cs_mux2_1, cs_mux2g_1 | 614, 0 failed | max +2.27 % (14 paths), min -5.06 % (14 paths) on `sample_chain` | ss-20261219T212100-18837 |
| [ff](reports/summary_ff_n40C_1v95.md) | ff_n40C_1v95 | cs_inv_1, cs_nand3_1, cs_aoi22_1, cs_mux2g_1, cs_einvp_1 | cs_inv_8, cs_mux2_1 | 737, 0 failed | max +3.37 % (20 paths), min -2.68 % (20 paths) on `sample_chain` | ff-20261219T212100-18839 |

<!-- /figures:corners -->

<!-- figures:library (made by tclsh tools/figures.tcl from the committed reports; do not edit) -->

Per cell and corner, from the same pages ([tt](reports/summary_tt_025C_1v80.md), [ss](reports/summary_ss_100C_1v60.md), [ff](reports/summary_ff_n40C_1v95.md)): whether the cell is in the library, the worst gate on what was written (its check and gate, its error, and the error's share of its bound: 1 is the limit), what was left out with its worst error, and the run that wrote the cell.

| cell | corner | in the library | worst gate on what was written | error | share of bound | left out (worst error) | run |
|---|---|---|---|---|---|---|---|
| `cs_inv_1` | tt | yes | replay: A fall replay strong | +3.42 % | 0.68 | A's receiver groups (-9.01 %) | tt-20261219T212100-18840 |
| `cs_inv_1` | ss | yes | receiver replay: A fall receiver replay | -5.35 % | 0.85 | - | ss-20261219T212100-18837 |
| `cs_inv_1` | ff | yes | NLDM midpoints: A->Y cell_fall | -4.07 % | 0.62 | A's receiver groups (-5.38 %) | ff-20261219T212100-18839 |
| `cs_inv_8` | tt | no | - | - | - | the whole cell (-15.75 %) | tt-20261219T212100-18840 |
| `cs_inv_8` | ss | no | - | - | - | the whole cell (-11.99 %) | ss-20261219T212100-18837 |
| `cs_inv_8` | ff | no | - | - | - | the whole cell (-18.03 %) | ff-20261219T212100-18839 |
| `cs_nand3_1` | tt | yes | receiver replay: A fall receiver replay | -4.61 % | 0.92 | - | tt-20261219T212100-18840 |
| `cs_nand3_1` | ss | yes | receiver replay: B fall receiver replay | -5.57 % | 0.83 | A's receiver groups (-5.34 %) | ss-20261219T212100-18837 |
| `cs_nand3_1` | ff | yes | receiver replay: A fall receiver replay | -4.55 % | 0.91 | B's receiver groups (+11.08 %) | ff-20261219T212100-18839 |
| `cs_aoi22_1` | tt | yes | replay: B1 fall replay strong | +4.27 % | 0.85 | - | tt-20261219T212100-18840 |
| `cs_aoi22_1` | ss | yes | receiver replay: A1 fall receiver replay | -5.01 % | 0.81 | - | ss-20261219T212100-18837 |
| `cs_aoi22_1` | ff | yes | replay: B2 rise replay weak | -4.39 % | 0.88 | B1's receiver groups (-8.17 %) | ff-20261219T212100-18839 |
| `cs_mux2_1` | tt | no | - | - | - | the whole cell (-29.88 %) | tt-20261219T212100-18840 |
| `cs_mux2_1` | ss | no | - | - | - | the whole cell (-40.44 %) | ss-20261219T212100-18837 |
| `cs_mux2_1` | ff | no | - | - | - | the whole cell (-21.13 %) | ff-20261219T212100-18839 |
| `cs_mux2g_1` | tt | yes | replay: A1 fall replay strong | +3.32 % | 0.66 | A0's receiver groups (+11.35 %); A1's receiver groups (+12.58 %); S's receiver groups (+13.62 %) | tt-20261219T212100-18840 |
| `cs_mux2g_1` | ss | no | - | - | - | the whole cell (-6.61 %) | ss-20261219T212100-18837 |
| `cs_mux2g_1` | ff | yes | AC: A1 rise held C2 (A0=1 S=0) | +7.22 % | 0.72 | S's receiver groups (+10.68 %) | ff-20261219T212100-18839 |
| `cs_einvp_1` | tt | yes | receiver replay: A fall receiver replay | -4.13 % | 0.80 | - | tt-20261219T212100-18840 |
| `cs_einvp_1` | ss | yes | AC: Z rise output capacitance | -4.57 % | 0.91 | - | ss-20261219T212100-18837 |
| `cs_einvp_1` | ff | yes | replay: A rise replay weak | -4.45 % | 0.89 | - | ff-20261219T212100-18839 |

<!-- /figures:library -->

Bounds: 5 % or 2 ps on delay and slew, 5 % or 0.05 fF on capacitance, 10 %
on whole paths, against independent transistor-level runs at points the fit
never saw ([docs/checks.md](docs/checks.md)). Why each model was left out:
[docs/known-limits.md](docs/known-limits.md), UNMET.md.

## Calibration against the kit's shipped tables

`tclsh bin/chargesheet calibrate` (and `run -all`, at tt) runs the kit's
`sky130_fd_sc_hd__mux2i_1`, `__o21ai_2` and `__ebufn_4` through the same
pipeline, each twice: extracted (the kit's layout through this project's
sign-off and R+C extraction) and plain (the kit's subcircuit as shipped). It
compares every point of the kit's 7 x 7 tables with the project's: the
median error per table kind and pooled must lie within 10 % (extracted) or
25 % (plain). How: [docs/calibration.md](docs/calibration.md).

<!-- figures:calibration (made by tclsh tools/figures.tcl from the committed reports; do not edit) -->

Run tt-20261219T212347-18840, at tt ([reports/calibration_tt_025C_1v80.md](reports/calibration_tt_025C_1v80.md)): the pooled median error of every point of the kit's tables, the table kinds whose median is past the bound, and whether the cell and netlist is in the calibration library (a miss of any gate leaves it out).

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

## Where things are

- **`samples/`**: the committed models, each with its provenance line
  ([docs/provenance.md](docs/provenance.md)). Per corner `<LC>`
  (`tt_025C_1v80`): the merged library `chargesheet_sky130a__<LC>.lib`, the
  Verilog models `chargesheet_sky130a__<LC>.v`, each written cell's
  `<cell>__<LC>.lib`, the design's SDF `sample_chain__<LC>.sdf`; each cell's
  `<cell>.pex.spice`; the calibration library `<kitcell>__plain__<LC>.lib`.
- **`reports/`**: one summary page per corner,
  [tt](reports/summary_tt_025C_1v80.md), [ss](reports/summary_ss_100C_1v60.md)
  and [ff](reports/summary_ff_n40C_1v95.md) (every check's worst gate beside
  its limit, what was left out and why, max_capacitance beside the kit's,
  the Miller part per pin); the Miller maps `miller_<cell>__<LC>.svg`; the
  checks' error histograms `histograms_<LC>.svg` and the replay plot
  `replay__<LC>.svg` (each pin and edge at its worst condition, the error
  marked at the thresholds); the calibration report
  [calibration_tt_025C_1v80.md](reports/calibration_tt_025C_1v80.md) and
  its histograms; the waveform comparisons `waveforms__<LC>.md`; the speed
  benchmark [speed.md](reports/speed.md).
- **`build/`**: everything a run makes (above); a corner's full tables are
  in `build/flow/<corner>/report.md`.
- **[UNMET.md](UNMET.md)**: every model left out of the library, by corner,
  with its worst gate; the brief's figures met only in a widened class; the
  speed targets not met; every deliverable not built yet.

A republish writes `samples/` and `reports/` afresh, and then the tables
above are made again from them:

    tclsh bin/chargesheet run -all -publish
    tclsh tools/figures.tcl

## Documentation

- [docs/command-line.md](docs/command-line.md): every subcommand and option,
  publishing, exit status, progress, run folders, the build folder.
- [docs/measurement.md](docs/measurement.md): how each figure is made:
  `when` groups, pin capacitance (the receiver model, the Miller part,
  rise and fall capacitance), capacitance ranges, the input waveform, NLDM,
  table axes, max_capacitance, the tri-state inverter's definitions.
- [docs/checks.md](docs/checks.md): the gates, what a missed gate leaves out
  of the library, every independent check, the planted faults.
- [docs/known-limits.md](docs/known-limits.md): what is left out and why,
  and the limits no gate shows.
- [docs/cells.md](docs/cells.md): the cells, their devices and layout,
  sign-off. One page per special cell: [docs/mux2.md](docs/mux2.md) (pins
  on a transmission gate's diffusion), [docs/mux2g.md](docs/mux2g.md) (the
  library's MUX2), [docs/tristate.md](docs/tristate.md) (the tri-state
  inverter).
- [docs/calibration.md](docs/calibration.md): the kit's cells against their
  shipped tables.
- [docs/pipeline.md](docs/pipeline.md): one folder, one package each.
- [docs/settings.md](docs/settings.md): every setting and where it lives.
- [docs/speed.md](docs/speed.md): the benchmark and what makes a run fast.
- [docs/provenance.md](docs/provenance.md): the provenance line of every
  sample, and the samples outside the CI sample.
- [docs/tests.md](docs/tests.md): the test files, the CI sample, the CI
  budget.
- [docs/history.md](docs/history.md): runs whose outputs are not committed:
  earlier passes, first drawings, the CI and cold-run times by issue.
