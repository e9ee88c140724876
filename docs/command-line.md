# The command line

    tclsh bin/chargesheet --help
    tclsh bin/chargesheet run ?-cells LIST? ?-corner C? ?-waveform W? ?-publish? ?-publish_dir DIR? ?-quiet? ?-debug?
    tclsh bin/chargesheet run -all ?-corner C? ?-waveform W? ?-publish? ?-publish_dir DIR? ?-quiet? ?-debug?
    tclsh bin/chargesheet report ?-corner C? ?-waveform W? ?-debug?
    tclsh bin/chargesheet compare ?-corner C? ?-waveform W? ?-publish? ?-debug?
    tclsh bin/chargesheet calibrate ?-cells LIST? ?-corner C? ?-publish? ?-publish_dir DIR? ?-quiet? ?-debug?
    tclsh bin/chargesheet leftout ?-write? ?-debug?
    tclsh tools/figures.tcl ?-check?

`--help` (also `-h`, `help`) prints the subcommands and their options with
their defaults on stdout and exits 0; `SUBCOMMAND --help` (or `help
SUBCOMMAND`) prints that subcommand's alone, exit 0. With no arguments the
command prints one usage line on stderr and exits 2.

## Defaults, cells and corners

- **`-cells`** defaults to the brief's default sample
  (`spec/brief.tcl` `default_sample`). Cells are named with `-cells`; a
  positional argument is refused.
- **`-corner`** defaults to the brief's corner, tt (`kit::default_corner`,
  which `kit::load` also takes when no corner is named). It takes either
  name of a corner: the short one (`ss`) or the kit's Liberty corner
  (`ss_100C_1v60`). `kit::corner_name` resolves it for `run`, `run -all`,
  `report` and every proc that takes a corner (`kit::load`, `flow::run`,
  `flow::load`). Results, folders (`build/flow/ss/`) and gate labels use
  the short one. An unknown corner is an input error naming every corner by
  both names (exit 2).
- The corner table is `corners` in `spec/brief.tcl`, read through
  `kit::corners` only.

## Subcommands

- **`run`** is the main job on a sample of cells at one corner: layout,
  sign-off, characterisation, Liberty, Verilog, SDF, a design, checks and a
  report, in a run folder of its own, installed into the corner's folder.
  It writes under the build folder only.
- **`run -all`** is the whole library: every cell `spec/brief.tcl` names
  that has a description, at every corner of its `corners` (tt, ss and ff;
  `-corner C` for one), one main job per corner, then the calibration job
  at the spec's calibration corners (tt). `-all` with `-cells` is a usage
  error (exit 2). Its cost is in [speed.md](speed.md).
- **`-waveform W`** drives every characterised pin with another input
  waveform than the declared one (`ramp` or a shape of `spec/brief.tcl`
  `input_waveform`; an unknown name is an input error). Its results install
  into `build/flow/<corner>.<W>/`, never merge with the declared library's
  and are never published (`-publish` with it is refused). `report
  -waveform W` shows them. The declared waveform costs more than a ramp:
  each input edge lasts 3.2 times its transition instead of 1.67
  ([measurement.md](measurement.md), "Input waveform").
- **`compare`** sets the corner's installed result with the declared input
  waveform (`build/flow/<corner>/`) beside the one run with `-waveform W`
  (default `ramp`: `build/flow/<corner>.<W>/`; `flow::installed_result
  corner ?waveform?`). Per cell, pin and edge it gives the receiver
  replay's worst driven-node delay and slew error and the conditions within
  each gate, and the whole paths and their per-stage bias, each under both
  (`flow/report_waveform.tcl`), as Markdown on stdout. `-publish` also
  writes `reports/waveforms__<LC>.md`. A result missing from either folder
  is an input error (exit 2).
- **`calibrate`** runs the kit's calibration cells through the pipeline
  ([calibration.md](calibration.md)).
- **`leftout`** prints UNMET.md's table "Left out of the library" from every
  corner's installed result: each model a run left out, the family of gates
  it missed and its worst gate's figure. `-write` puts it into UNMET.md.
  After a change that moves what is left out: `run -all` (it fails on the
  two left-out gates), `leftout -write`, then `run -all -publish` (warm).
- **`report`** prints the corner's gates, the run that wrote each cell and
  where the files are (Liberty, merged library, Verilog, SDF, mapped
  netlist, result, report, the last run's folder).
- **`tools/figures.tcl`** makes the generated figure blocks of README.md and
  `docs/` afresh from the committed reports; `-check` writes nothing and
  exits 1 when a block is out of date.

## Exit status

- **0**: every gate passes. A model that misses is left out of the library,
  and UNMET.md must list it.
- **1**: a gate failed (also when a publish of the same run is refused: the
  failed gates decide).
- **2**: a usage or input error, one line on stderr naming the object and
  what is known, no stack trace (`-debug` shows it): an unknown subcommand
  or option; an unknown cell (the line lists the known cells), corner (both
  names of every corner) or waveform (the declared one and the shapes of
  `spec/brief.tcl`); an empty `-cells`; `PDK_ROOT` unset or without
  `sky130A`; a `cell.tcl` that Tcl cannot read (its file and line); a
  description whose devices contradict its function (below); a publish that
  cannot succeed (below).
- **3**: the run stopped on a tool or simulator error. The message names
  the deck or log.

**A function that contradicts the devices.** Before sign-off, `run`
simulates each cell's LVS reference netlist (the description's devices,
which LVS holds the layout to) at DC in every input state
(`decks/templates/function.sp`, one deck per cell, deck kind `function`) and
holds each output's level to the cell's `function` (and, for a three-state
output, only in the states that drive it): a level above 90 % of the supply
reads 1, below 10 % reads 0, anything between is neither. A state that
disagrees is an input error naming the cell, the output, the state and both
levels (`flow/cli.test` plants `function "A"` on a copy of `cs_inv_1`).

## Publishing

`-publish` copies the corner's samples into `samples/`, each with its
provenance line ([provenance.md](provenance.md)), and the reports into
`reports/`: the summary page `reports/summary_<LC>.md`, the replay plot
`reports/replay__<LC>.svg` (below), the Miller maps
`reports/miller_<cell>__<LC>.svg` and the checks' histogram
`reports/histograms_<LC>.svg`. Every report file is named by its corner, so
the corners' reports stand side by side. The samples hold the declared
input waveform's library only.

A publish writes the merged library of the corner's whole cell set or
nothing (`flow/publish.tcl`):

- **Refused before anything runs** (exit 2, one line;
  `flow::publish_refusal`): a waveform other than the declared one; a run
  that leaves out a cell of the corner's set (every cell `spec/brief.tcl`
  names that has a description: `flow::corner_set`) or names them in
  another order (a generated design chains the run's cells in its order);
  a corner folder holding a cell outside the set. A cell unchanged since
  its last run costs little to name: its decks come from the cache.
- **Refused after the run** when a gate failed (exit 1) or a sample was made
  from older inputs (a cell kept from a run before a code change); nothing
  is copied.
- **Deletes nothing.** It prints each file it replaced and each new one; a
  file of the corner that no longer belongs to its library (a cell left
  out, another design's SDF) is left in place and named, for `git rm`.
- `calibrate -publish` likewise: a calibration cell the run does not name
  must be installed from the repository's current inputs
  (`flow::calibration_refusal`).

`tests/publish.test` publishes one cell into a copy of the samples (refused,
every sample and report byte for byte as it was) and the committed whole
set into a copy holding another design's SDF (kept and named).

The one command that republishes every sample and report, then the one that
makes README's and `docs/`'s figure blocks from them:

    tclsh bin/chargesheet run -all -publish
    tclsh tools/figures.tcl

`run -all -publish` is refused while a gate fails at any corner.

## What a run shows

- **Progress** on stderr (`-quiet` for none): one line per stage (each
  cell's sign-off and characterisation, writing, checks, install) and,
  while decks run, `decks D/T so far (H from the cache), R running; stage S
  of N: WHAT`: D of the T ngspice decks the job's stages have asked for so
  far (a stage adds its decks when it plans them, so T grows until the last
  stage) and the stage the job is in, of its N. On a terminal the count is
  one line rewritten in place (a carriage return); anywhere else a line
  every 25 decks and when all asked have ended. The last line is `done (N
  s): VERDICT`.
- **One verdict** (`flow::verdict`), in the same words under the gate table
  on stdout, at the end of the progress and in `report.md`: `N gates, F
  failed (K of them on models UNMET.md lists); L model(s) left out of the
  library`. The summary page of a publish still words its own line.
- **Sign-off failures stop and show.** A cell whose layout fails DRC or LVS
  is stopped before extraction (whose tools would only crash on it and hide
  the cause). Its failed gates are printed at once and in the gate table,
  and the run goes on with the other cells (the design is made for the
  remaining cells: `flow::design_for`, below).
- **Marked models.** A run in which a gate fails writes every model file
  with a header comment naming its failed gates (`/* FAILED GATES: ... */`
  in Liberty, `// FAILED GATES: ...` in Verilog and SDF, which OpenSTA and
  Icarus read as comments); `-publish` refuses such a library and copies
  nothing.
- **Gates carry their corner.** Every gate of a main job's result, and of a
  corner's folder (the kept cells' too), carries the corner it was measured
  at. It is shown and matched by its label, the corner, ": " and its name
  (`tt: cs_inv_1 A->Y cell_rise: ...`, `check::gate_label`): in the printed
  gate table, `report.md`, the summary page and the `FAILED GATES` mark.

## Cells and designs

- **Every cell can run alone** (`run -cells cs_inv_8`, any list). The
  design the models are checked on is the committed one of `flow/designs/`
  that uses exactly the sample's cells (`flow::design_for`):
  - `shift` for the four gate-input cells `cs_inv_1`, `cs_inv_8`,
    `cs_nand3_1` and `cs_aoi22_1`;
  - `muxtree` for the CI sample at ff, `cs_inv_1`, `cs_aoi22_1` and
    `cs_mux2g_1`: two 4:1 mux trees on shared selects, every mux data pin
    driven by another cell, and a gate that its six muxes map onto
    `cs_mux2g_1`;
  - `tribus` for the CI sample at tt, `cs_inv_1`, `cs_aoi22_1` and
    `cs_einvp_1`: four tri-state inverters on one bus, their enables
    decoded from two selects break before make (library-cell chains: the
    contention gates), a gate that its four drivers map onto
    `cs_einvp_1`;
  - `chain` (eight inverters) for `cs_inv_1`.
- **Any other sample gets a generated chain** (`flow/chain.tcl`, top
  `sample_chain`, with its SDC of the spec's `sdc` values), in the run
  folder: a chain through every cell in the sample's order, each cell's
  first input driven by the stage before, its side inputs primary inputs,
  so that the whole-path check finds every sensitising state. Each stage is
  RTL from the cell's Liberty function in a `keep_hierarchy` module that
  Yosys maps alone (ABC on the genlib, as for `shift`). Where another cell
  of the sample gives the same function, as it is or with inputs tied, ABC
  maps by area and takes the other cell (yosys 0.69: `cs_inv_8` beside
  `cs_nand3_1` became `cs_nand3_1` with B and C at 1; beside `cs_inv_1`,
  `cs_inv_1`), so that stage is an instance of its library cell, as
  `shift.v` places `cs_inv_8`. A gate of the main job reads back the cell of
  every stage (`flow/chain.test` maps each single cell and the CI sample
  with Yosys).
- **Library names carry the corner**, as the kit's do
  (`sky130_fd_sc_hd__tt_025C_1v80`). The merged library is
  `chargesheet_sky130a__<LC>`; each per-cell file is a library of its own
  name, `chargesheet_sky130a_<cell>__<LC>`. So OpenSTA reads the per-cell
  files together (a gate of the main job), and the three corners in one
  session (`define_corners`), with no warning 1140 (a library name read
  twice).
- **`run -all` ends with that session** (`consume::sta_corners`: each
  corner's merged library with `read_liberty -corner`, its SDF with
  `read_sdf -scene`, as OpenSTA 3.1.0 names it: a corner of
  `define_corners` is a scene; `read_sdf` has no `-corner`). It prints each
  corner's worst max and min path; a warning or an unannotated arc fails
  the run. The session times the design of the cells written at every
  corner (`flow/corners.tcl`): a corner whose library holds more (tt and ff
  with `cs_mux2g_1`) gets an SDF of that design written for the session.
  `tests/corners.test` runs the same session on the committed samples: no
  warning, every arc annotated at every corner, one mapped netlist for all
  three, ss slower than tt slower than ff, and each corner's paths equal to
  a session of that corner alone.
- **`-cells X` keeps the other cells.** Each run installs its results into
  the corner's folder `build/flow/<corner>/`, which holds the last result
  of every cell run at that corner. X's Liberty is replaced; the merged
  library and Verilog models are rebuilt from every cell's latest (OpenSTA
  must read the merged library with no warning: a gate); `result.tcl`
  keeps each cell's gates and the run that wrote them. A kept cell's failed
  gates keep marking the merged library until that cell is run again.

## Run folders

**Runs are isolated.** Each run works in a folder of its own,
`build/runs/<corner>-<stamp>-<pid>/`: the cells' sign-off, every deck,
failed decks with their logs and a rerun command, the written files. The
folder's name is the run id, which the run's first progress line prints and
the summary page names. Two runs on one
build folder, or the tests beside the main job, do not meet: they share
only the caches, whose entries are written whole and renamed into place,
and the corner's folder, which a run updates under a lock
(`build/flow/<corner>/.lock`). An extracted netlist is kept by its own
sha256 (`build/cache/netlists/<sha256>/`), so that every run's decks name
the same path and hit the ngspice cache. `tests/runs.test` starts two runs
0.3 s apart on one build folder; both pass.

**A killed run leaves nothing running.** Tcl cannot trap SIGINT or
SIGTERM, so every tool (ngspice, Magic, KLayout, Netgen, OpenSTA, Yosys,
Icarus) is started under util-linux `setpriv --pdeathsig KILL`: the kernel
kills it when the main job ends, however it ends (the signal survives the
exec of the tools' wrapper scripts). A killed run's folder has no `ended`
mark and its owner (pid and start time, from /proc) no longer runs: the
next run deletes it. Of the ended runs, the newest 3 per corner are kept.
`tests/runs.test` kills a run with SIGTERM while its ngspice runs and checks
that no child survives and that the next run removes the folder.

## The build folder

Outputs go to `build/` (git-ignored; set `CHARGESHEET_BUILD` to move it):

| folder | what |
|---|---|
| `build/flow/<corner>/` | the installed results: each cell's Liberty, the merged library, Verilog models, the design's mapped netlist and SDF, `result.tcl`, the full report `report.md` |
| `build/flow/<corner>.<W>/` | the same for a run with `-waveform W` |
| `build/runs/<id>/` | each run's own folder (above) |
| `build/cache/` | the ngspice results; `signoff/` the signed-off cells, `netlists/` the extracted netlists |

Environment: `PDK_ROOT` (the kit), `CHARGESHEET_BUILD` (the build folder,
default `<repository>/build`), `CHARGESHEET_CELL_PATH` (colon-separated
folders of more cells, `<name>/cell.tcl`).
