# Provenance

Every committed sample carries one comment line, `chargesheet inputs sha256
<64 hex>` (Liberty `/* ... */`, SPICE `* ...`, Verilog and SDF `// ...`):
the sha256 of what it was made from (`flow/provenance.tcl`), the closure the
caches are keyed on. Each file counts by its content under a name relative
to the repository or to `$PDK_ROOT`, never a path of this machine, so a
clone anywhere computes the same line. Per sample (`LC` the kit's corner
label, `tt_025C_1v80`):

| sample | inputs |
|---|---|
| `<cell>.pex.spice` | the sign-off cache's: `cells/<cell>/*`, `cells/{cells,signoff,magic_lib,stack,signoff_cache}.tcl`, the kit's magicrc, tech file, device generators, KLayout DRC deck and Netgen setup; the version lines of magic, netgen and klayout |
| `<cell>__LC.lib` | its netlist's line; `common/`, `kit/`, `decks/` and `decks/templates/`, `pool/`, `measure/`, `fit/`, `flow/cell.tcl`, `flow/flow.tcl`, `write/liberty.tcl`, `write/liberty_tables.tcl`, `write/liberty_waveform.tcl`; `spec/brief.tcl` (whole: an edit to any line makes every Liberty, Verilog and SDF sample stale); the kit's Liberty of the corner and the model include closure `kit::load` names; `ngspice -v` |
| `chargesheet_sky130a__LC.lib` | its cells' Liberty lines; `write/liberty.tcl`, `write/liberty_tables.tcl`, `write/liberty_waveform.tcl`, `write/liberty_read.tcl`, `flow/install.tcl`, `flow/flow.tcl` |
| `chargesheet_sky130a__LC.v` | its cells' Liberty lines; `write/verilog.tcl`, `flow/install.tcl`, `flow/flow.tcl` |
| `<design>__LC.sdf` | the merged library's line; the design (`flow/designs/<design>.v` and `.sdc`); `consume/yosys.tcl`, `consume/genlib.tcl`, `consume/netlist.tcl`, `consume/sta.tcl`, `consume/sdf.tcl`, `write/liberty_read.tcl`, `flow/install.tcl`, `flow/flow.tcl`; `yosys -V`, `sta -version` |

A calibration sample (`samples/<kitcell>__plain__LC.lib`) counts
`flow/calibrate.tcl` and `cells/kit_cell.tcl` beside a Liberty sample's code.

- A run records the sums of its cells' samples and its design's SDF as it
  starts. `-publish` writes each sample with its line, and refuses, copying
  nothing, when a sample of the corner's folder was made from other sums
  than the repository gives now (a cell kept from a run before a code
  change). The one command that republishes every sample:

      tclsh bin/chargesheet run -all -publish

- `tests/provenance.test` recomputes every line, for every committed
  sample, cell and corner, and checks each corner's set is whole (about 1 s
  in issue 14, no simulation: file sums and the tools' version commands).
  It fails naming each stale, unstamped or missing sample and that command.
  On a copy of the repository's files it stamps the samples afresh
  (passes), takes one line out (fails, naming that file), and appends a
  comment to `measure/measure.tcl`: every Liberty, the Verilog models and
  the SDF are then stale, the netlists not.
- The line is a comment to every reader (`tests/samples.test`: our Liberty
  reader, OpenSTA on Liberty and SDF, Yosys, Icarus, ngspice). Decks on a
  committed netlist take `flow::sample_netlist` (the file without its line,
  where the main job keeps a fresh extraction), so they share the main
  job's cache keys.
- The reports name their run: the calibration report its run id; the
  summary pages, from the next publish on, the run of each cell
  (`flow::summary_runs`). README's and `docs/`'s generated blocks carry
  them, and `tests/docs_figures.test` holds every figure that names a run
  to the committed report that names it ([tests.md](tests.md)).

## Samples outside the CI sample

Every committed cell and corner not in `spec/brief.tcl`'s `ci_sample` gets
in CI what needs no characterisation (`tests/samples.test`):

- OpenSTA reads the sample with no warning;
- its header is the kit's (thresholds, derate, units, operating conditions:
  the comparison `merge_liberty` makes) and the spec's;
- Yosys maps a small design with it;
- a spot check against the independent deck (`check::arc_points
  -midpoints 2`: two midpoints per arc and edge, on the grid's diagonal,
  every sensitising state, on `samples/<cell>.pex.spice`) holds the written
  tables' bilinear values to the worst state there (5 % or 2 ps, 5 % or
  0.05 fF).

Today these are `cs_nand3_1` at every corner, `cs_aoi22_1` at ss and
`cs_mux2g_1` at tt: the committed samples of cells the CI sample does not
run at that corner. A cell left out of the library at a corner has no
sample there.
