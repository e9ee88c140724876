# chargesheet

Pin-capacitance datasheets and timing models for a small sky130A cell
set of its own, in Tcl 8.6. Each cell is drawn in Magic by a Tcl script, signed off (DRC,
LVS), extracted with parasitics and simulated by ngspice; chargesheet writes
Liberty, Verilog specify models and SDF that OpenSTA, Yosys and Icarus read,
and checks the written tables, capacitances and arcs against independent simulations. Every number
comes from the project's own runs; thresholds, derate, units and operating
conditions are read from the kit's Liberty header.

So far: six of the seven cells, and a second MUX2, characterised at the tt, ss and ff corners
(the kit's `tt_025C_1v80`, `ss_100C_1v60`, `ff_n40C_1v95`), every stage a
gate, and five of them written into the library: `cs_inv_1`, `cs_nand3_1`
and `cs_aoi22_1` (8 arcs; each of the AOI22's four, with three sensitising
side states, also written per state as Liberty `when` groups beside the
worst state's default group, so min analysis takes the fastest state and max
the slowest) and the MUX2 with every pin on gates `cs_mux2g_1` (transmission
gates inside, its select S->X written as the kit writes its mux2_1's: one
timing group per sense, each with its state's `when` group;
[docs/mux2g.md](docs/mux2g.md)) at every corner, and the tri-state inverter `cs_einvp_1` at tt
(`three_state`, its `three_state_enable` and `three_state_disable` groups,
each by the definition below; [docs/tristate.md](docs/tristate.md)); at ss
and ff its enable tables miss their midpoints at the slow end of the slew
axis, and it is left out there. The drive-8 inverter `cs_inv_8` is drawn,
signed off and characterised, and **left out of the library at every
corner**: no single pin capacitance meets the brief's grounded-cap replay
behind both the weak and the strong driver (below, "Left out of the
library"). The transmission-gate MUX2 `cs_mux2_1` is drawn, signed off,
characterised and **left out of the library at every corner** too: its data
pins are a transmission gate's diffusion, and their delay-equivalent
capacitance moves by 149 to 264 % over the documented drivers where its
gate-only select moves 23 to 63 % (issue 18's `run -all`; [docs/mux2.md](docs/mux2.md): the
pass-gate pin against its driver and load, where the two-segment model
stops holding, what a gate-driven data input and the select do on whole
paths). Each input pin is written as a receiver model: the capacitance
before and after the delay threshold, per edge, over input transition x
load, and its Miller part per side state is reported; where a pin's
receiver model misses its replay, its receiver groups leave the library at
that corner (UNMET.md names each). The figures at a glance are in one
summary page per corner,
[reports/summary_tt_025C_1v80.md](reports/summary_tt_025C_1v80.md),
[ss](reports/summary_ss_100C_1v60.md) and
[ff](reports/summary_ff_n40C_1v95.md) (every check's worst gate beside its
limit, what was left out and why, max_capacitance beside the kit's, the
Miller part per pin; Miller maps: `reports/miller_<cell>__<LC>.svg`), the
full tables in the build folder (`build/flow/<corner>/report.md`, written by
every run); what is left out or not yet built is in [UNMET.md](UNMET.md).
The merged library at each corner is `samples/chargesheet_sky130a__<LC>.lib`,
one file per written cell beside it; OpenSTA reads the three corners in one
session, on the design of the cells written at every corner (`run -all`,
`tests/corners.test`; `flow/corners.tcl`: a corner whose library holds more,
tt with `cs_einvp_1`, gets an SDF of that design written for the session). Of the brief's 56 deliverables
(the ledger: `ledger` in spec/brief.tcl), 44 are built: these seven cells (a
cell left out of the library at a corner counts as built there: UNMET.md
lists it), the three calibration cells extracted and plain with the median
bound against the kit's tables and the error histograms (below), the tt,
ss and ff corners, the merged Liberty with
`three_state`, the Verilog specify models and the SDF at tt, ss and ff, use
case 1's AC and grounded-cap replay checks, read_sdf and Icarus = SDF at
each of the three corners, and all nine faults. Not built yet (12 items,
one row each in UNMET.md's table "Not built yet"): the D latch
`cs_dlxtp_1` (so no latch group); the fs and sf corners; SPEF; the three
crosstalk cases; the variation sheets.

## Calibration against the kit's shipped tables

`tclsh bin/chargesheet calibrate` (and `run -all`, at tt) runs the kit's
`sky130_fd_sc_hd__mux2i_1`, `__o21ai_2` and `__ebufn_4` through the same
pipeline, each twice: extracted (the kit's .mag through this project's
sign-off, abutted to the kit's tap cell, and R+C extraction) and plain (the
kit's subcircuit as shipped), on the kit's own driver waveform `ramp`, and
compares every point of the kit's 7 x 7 tables with the project's: the
median error per table kind and pooled must lie within 10 % (extracted) or
25 % (plain). A cell and netlist kind that misses is left out of the
calibration library and stands in UNMET.md. At tt (run tt-20261218T220135-23450) the
plain netlists of mux2i_1 and o21ai_2 meet their bound (pooled medians
-7.9 % and -6.9 %) and are in the calibration library
(`samples/<cell>__plain__tt_025C_1v80.lib`); on this project's extraction
every cell lies above the kit's tables (pooled +15.6 %, +14.6 %, +7.8 %,
with table kinds up to +22 %) and misses 10 %, and ebufn_4's plain netlist
misses on rise_transition and its disable: four of six are left out
(UNMET.md says why). How it is made, the
load index of a three-state output, the 2 ps floor of near-zero kit
entries: [docs/calibration.md](docs/calibration.md); every median:
[reports/calibration_tt_025C_1v80.md](reports/calibration_tt_025C_1v80.md);
histograms: `reports/calibration_extracted__tt_025C_1v80.svg`,
`reports/calibration_plain__tt_025C_1v80.svg`, and the project's own checks
(every written table against its independent decks) at each corner,
`reports/histograms_<LC>.svg`.

## The tri-state inverter's definitions

Written into the library's `char_config` with Liberty's names
(`three_state_disable_measurement_method : current`,
`three_state_disable_current_threshold_rel : 10.0`,
`three_state_disable_monitor_node : tri_output_node`,
`three_state_cap_add_to_load_index : true`); the figures and why in
[docs/tristate.md](docs/tristate.md).

- **three_state_enable** (TE rising): Z starts at the rail opposite to where
  it goes, on its load, held there by its charge alone; delay TE 50 % -> Z
  50 %, transition on Z; `cell_rise` for Z->1, `cell_fall` for Z->0.
- **three_state_disable** (TE falling): Z clamped at VDD/2 by an ideal
  source; delay from TE's 50 % to the clamp current falling, for the last
  time, to 10 % of its driven value (a 50 % current is crossed before TE's
  50 % on 0->Z; the enable device at the output couples TE's edge into the
  current); `cell_rise` for 0->Z, `cell_fall` for 1->Z; transitions scalar 0.
  A second, independent definition (Z pulled to VDD/2 through 30 kOhm, the
  time it has come 3/4 of the way, less that step's RC time) checks it
  within 50 %: enough to catch a factor of 2 and a swapped edge, not to hold
  one criterion to the other's 5 %.
- **Pin capacitance**: A switching (TE = 1) and held (TE = 0, Z floating),
  per edge; TE per edge from its own groups' receiver tables; Z's own
  capacitance (what the bus's other drivers see), added to its tables' load
  index.
- **Whole paths through a bus handover** (one driver on while another turns
  off) are judged in class `path_bus_handover`, the brief's 10 % widened
  1.5x with a measured reason (`check/widen.tcl`: the two drivers fight,
  +15.8 % on the enable stage of `tribus` at tt in issue 19, which no timing arc holds).

## Left out of the library

Every accuracy gate (a written model against an independent transistor run
at points the fit never saw, whole timed paths, and the kit medians when
they come) fails the run and CI when missed; no list lets a miss through.
Where a model misses, the run leaves it out of the written library and
writes and checks again on what remains (`flow::write_and_check`, at most 3
passes by count): the merged and per-cell Liberty, the Verilog models, the
SDF and the mapped design are all written from what remains, and every gate
of the last pass must pass. The unit left out is the smallest that Liberty
and the tools allow, one rule per gate family, written once in
`spec/brief.tcl` `left_out` and applied alike at every corner:

| gates that missed | what leaves the library |
|---|---|
| a `when` group's NLDM table at its midpoints | that `when` group |
| a receiver table at its midpoints, the receiver replay under the documented drivers, the AC confirmation of a held value | the pin's `receiver_capacitance` groups: the pin-level group and the receiver tables of every timing group from the pin |
| a default group's NLDM table, the grounded-cap replay of `capacitance` / `rise_capacitance` / `fall_capacitance`, max_capacitance | the whole cell at that corner (a pin without its capacitance, or an arc without its default group, cannot be timed) |
| whole paths, the declared input waveform against its recipe, sign-off, tool reads, counts | nothing: the run fails (a whole path has no one model to blame; the waveform is the corner's) |

UNMET.md's table "Left out of the library" names each model left out, by
corner, with the family of gates it missed and the worst figure; `tclsh
bin/chargesheet leftout -write` writes it from the corners' installed
results after `run -all`. A run that leaves out a model the table does not
list, or writes one it lists, fails (two count gates); `tests/left_out.test`
holds the table to the CI sample's runs and plants one written table x1.06
past its bound at tt and at ff (the run fails). Measured on today's models
(issue 27's `run -all` at each corner): at tt `cs_inv_1` A's receiver groups
(driven-node slew -9.01 % behind a drive-1 inverter through 10 kOhm) and
`cs_inv_8`; at ss `cs_inv_8` and `cs_nand3_1` A's receiver groups (node
delay -2.04 ps past the 2 ps floor, -5.34 %); at ff `cs_inv_1` A (-5.38 %),
`cs_nand3_1` B (held C2 +11.08 % against AC, beyond the widened 10 %),
`cs_aoi22_1` B1 (slew -8.17 %) and `cs_inv_8`. `cs_inv_8` misses at every
corner: its single value (C1 at the representative 23 ps edge) is 15.76 fF
at tt where the delay-equivalent cap is 18.70 fF behind a drive-1 inverter
through 1 kOhm and 16.73 fF behind a drive-8 inverter; the two differ by
11.8 %, so no single number is within 5 % of both (ss 11.99 %, ff 18.03 %
below the weak driver's). With `cs_inv_8` out, the design `shift` (which
places it) cannot be mapped, so the whole paths are checked on the chain
generated for the written cells (`flow/chain.tcl`); the summary pages give
what the library as measured missed on `shift` before (its `y4` paths, where
two `cs_nand3_1` inputs switch together).

**Capacitance ranges: reported, not written.** The range of a pin's
delay-equivalent capacitance over the documented drivers (below) is
measured, checked and reported per pin and edge, and no longer written as
`rise_capacitance_range` / `fall_capacitance_range`: OpenSTA applies a
range's minimum to every net in min analysis and its maximum in max
analysis, and the range spans drivers (a drive-8 inverter on the fastest
input to a drive-1 inverter through 10 kOhm) that no net of a design has at
once. Measured in issue 27 on the CI sample's `chain` at ff (OpenSTA on the same
library with and without the ranges, the same ngspice paths): with them,
max +14.89 % (a fall -> y3 fall) and min -12.76 %; without, every path
within -3.92 .. +1.42 %; at ss -9.18 % and +5.61 % with, -3.04 % without; on
the tt sample's `sample_chain` -8.30 % with, within 1.7 % without.

## Two commands (fresh Debian machine, tools on PATH, `PDK_ROOT` set)

Main job on the default sample (the six cells at tt: layout, sign-off,
characterisation, Liberty, Verilog, SDF, a design (the chain generated for
the cells written: `flow/chain.tcl`), checks, report; `-publish` copies the samples, each with its provenance line
(see Provenance), the summary page `reports/summary_<LC>.md` and the SVGs
(`reports/replay__<LC>.svg`, `reports/miller_<cell>__<LC>.svg`: every report
file is named by its corner, so the corners' reports stand side by side) into
the repository, and refuses when a gate failed or a sample was made from older
inputs):

    tools/setup.sh && tclsh bin/chargesheet run -publish

The whole library, every cell of the spec at every corner of its corner table
(tt, ss and ff), one main job per corner, republishing `samples/` and
`reports/` (refused while a gate fails at any corner; cold on 2 cores, issue 15's runs of four cells on ramps: tt 782 s, ss 1,415 s, ff 1,009 s, about 54 min; warm,
after a change that leaves the decks alone, about 3 min; the pool's two
workers set the pace):

    tclsh bin/chargesheet run -all -publish

Tests (ends with `N passed, N failed`, exit status 1 on any failure):

    tools/setup.sh && tclsh tests/all.tcl

`tools/setup.sh` installs the Debian packages used (`tcl`, `tcl-dev`,
`tcllib`, `coreutils`, `util-linux` for `setpriv`, `patch` for the planted
code bugs) and checks each tool's
version against its minimum, naming any that is missing or older
(`tests/setup.test` plants each one step below its minimum):

| tool | minimum | tool | minimum |
|---|---|---|---|
| ngspice | 45 | sta (OpenSTA) | 3.1.0 |
| magic | 8.3.629 | yosys | 0.69 |
| netgen | 1.5.321 | iverilog, vvp | 13.0 |
| klayout | 0.30 | tclsh | 8.6 |
| setpriv (util-linux) | 2.33 | `$PDK_ROOT/sky130A` | present |
| patch | 2.7 | | |

Package substitutions: none. Debian's own ngspice (44), yosys (0.52) and
iverilog (12) are older than these and Debian has no magic; the machine
image's own builds, first on PATH, are used. `tcl-thread` is not needed (the
job pool runs ngspice as child processes on Tcl's event loop).

## The command line

    tclsh bin/chargesheet --help
    tclsh bin/chargesheet run ?-cells LIST? ?-corner C? ?-waveform W? ?-publish? ?-publish_dir DIR? ?-quiet? ?-debug?
    tclsh bin/chargesheet run -all ?-corner C? ?-waveform W? ?-publish? ?-publish_dir DIR? ?-quiet? ?-debug?
    tclsh bin/chargesheet report ?-corner C? ?-waveform W? ?-debug?
    tclsh bin/chargesheet compare ?-corner C? ?-waveform W? ?-publish? ?-debug?
    tclsh bin/chargesheet calibrate ?-cells LIST? ?-corner C? ?-publish? ?-publish_dir DIR? ?-quiet? ?-debug?
    tclsh bin/chargesheet leftout ?-write? ?-debug?

`--help` lists the subcommands and their options with their defaults
(`-cells` the brief's default sample, `-corner` its corner, tt:
`kit::default_corner`, which `kit::load` also takes when no corner is
named). **`-corner` takes either name of a corner**: the short one (`ss`) or
the kit's Liberty corner (`ss_100C_1v60`); `kit::corner_name` resolves it
for `run`, `run -all`, `report` and every proc that takes a corner
(`kit::load`, `flow::run`, `flow::load`), and results, folders
(`build/flow/ss/`) and gate labels use the short one. An unknown corner is an
input error naming every corner by both names (exit 2). The corner table is
`corners` in `spec/brief.tcl`, read through `kit::corners` only. Cells are
named with `-cells`; a positional argument is refused. **`run -all`** is the
whole library: every cell `spec/brief.tcl` names that has a description, at
every corner of its `corners` (tt, ss and ff; `-corner C` for one), one main
job per corner; `run -all -publish` republishes `samples/` and `reports/`
from every corner (refused when a gate failed at any of them). `-all` with
`-cells` is a usage error (exit 2). `run -all -corner tt` was the four cells'
main job at tt in issue 15, cold: 782 s on 2 cores (`taskset`, an empty build folder;
856 ngspice processes; 570 s before issue 15's denser table axes), 27 s
warm; at ss 1,415 s and at ff 1,009 s cold (ss's slow corner runs the
longest transients: its slew axis ends at 5 ns). The pool runs the brief's two workers
(`spec/brief.tcl` `pool`), so 8 cores run it no faster. Exit status: **0** every gate
passes (a model that misses is left out of the library, and UNMET.md must list it), **1** a gate failed, **2** a
usage or input error (an unknown cell, option, corner or kit, a malformed
description: one line on stderr, no stack trace; `-debug` shows it), **3**
the run stopped on a tool or simulator error (the message names the deck or
log).

**`-waveform W`** drives every characterised pin with another input
waveform than the declared one (`ramp` or a shape of `spec/brief.tcl`
`input_waveform`; an unknown name is an input error): its results install
into `build/flow/<corner>.<W>/`, never merge with the declared library's
and are never published (`-publish` with it is refused). `report -waveform
W` shows them. The declared waveform's cold run costs more than the ramps'
did: each input edge lasts 3.2 times its transition instead of 1.67 (issue 17's
runs of the four cells cold on 2 cores: 1,167 s at tt, 1,531 s at ss, 1,147 s
at ff, against 782, 1,415 and 1,009 s on ramps).

**`compare`** sets the corner's installed result with the declared input
waveform (`build/flow/<corner>/`) beside the one run with `-waveform W`
(default `ramp`: `build/flow/<corner>.<W>/`; `flow::installed_result corner
?waveform?`): per cell, pin and edge the receiver replay's worst driven-node
delay and slew error and the conditions within each gate, the whole paths and
their per-stage bias, each under both (`flow/report_waveform.tcl`), as
Markdown on stdout; `-publish` also writes `reports/waveforms__<LC>.md`. A
result missing from either folder is an input error (exit 2).

**`leftout`** prints UNMET.md's table "Left out of the library" from every
corner's installed result (each model a run left out, the family of gates it
missed and its worst gate's figure); `-write` puts it into UNMET.md. After a
change that moves what is left out: `run -all` (it fails on the two left-out
gates), `leftout -write`, then `run -all -publish` (warm).

- **Progress** on stderr (`-quiet` for none): one line per stage (each
  cell's sign-off and characterisation, writing, checks, install) and, while
  decks run, the count done/asked with the cache hits. On a terminal the
  count is one line rewritten in place (a carriage return); anywhere else
  every line is plain text a log keeps, a count line every 25 decks.
- **Sign-off failures stop and show.** A cell whose layout fails DRC or LVS
  is stopped before extraction (whose tools would only crash on it and hide
  the cause); its failed gates are printed at once and in the gate table, and
  the run goes on with the other cells (the design is made for the
  remaining cells: `flow::design_for`, below).
- **Every cell can run alone** (`run -cells cs_inv_8`, any list). The design
  the models are checked on is the committed one of `flow/designs/` that
  uses exactly the sample's cells (`shift` for the four gate-input cells,
  `muxtree` for the CI sample at ff, `cs_inv_1`, `cs_aoi22_1` and
  `cs_mux2g_1`: two 4:1 mux trees on shared selects, every mux data pin
  driven by another cell, and a gate that its six muxes map onto
  `cs_mux2g_1`; `tribus` for the CI sample at tt, `cs_inv_1`, `cs_aoi22_1`
  and `cs_einvp_1`: four tri-state inverters on one bus, their enables
  decoded from two selects, a gate that its four drivers map onto
  `cs_einvp_1`; `chain` for `cs_inv_1`); for any other sample the main job generates one into the run
  folder (`flow/chain.tcl`, top `sample_chain`, with its SDC of the spec's
  `sdc` values): a chain through every cell in the sample's order, each
  cell's first input driven by the stage before, its side inputs primary
  inputs, so the whole-path check finds every sensitising state. Each stage
  is RTL from the cell's Liberty function in a `keep_hierarchy` module that
  Yosys maps alone (ABC on the genlib, as for `shift`), except where another
  cell of the sample gives the same function, as it is or with inputs tied:
  ABC maps by area and took the other cell (yosys 0.69: `cs_inv_8` beside
  `cs_nand3_1` became `cs_nand3_1` with B and C at 1; beside `cs_inv_1`,
  `cs_inv_1`), so that stage is an instance of its library cell, as `shift.v`
  places `cs_inv_8`. A gate of the main job reads back the cell of every stage
  (`flow/chain.test` maps each single cell and the CI sample with Yosys).
- **Library names carry the corner**, as the kit's do
  (`sky130_fd_sc_hd__tt_025C_1v80`): the merged library is
  `chargesheet_sky130a__<LC>`, each per-cell file a library of its own name,
  `chargesheet_sky130a_<cell>__<LC>`, so that OpenSTA reads the per-cell
  files together (a gate of the main job), and the three corners in one
  session (`define_corners`), with no warning 1140 (a library name read
  twice). **`run -all`** ends with that session (`consume::sta_corners`: each
  corner's merged library with `read_liberty -corner`, its SDF with
  `read_sdf -scene`, as OpenSTA 3.1.0 names it: a corner of
  `define_corners` is a scene; `read_sdf` has no `-corner`) and prints each
  corner's worst max and min path; a warning or an unannotated arc fails the
  run. `tests/corners.test` runs the same session on the committed samples:
  no warning, every arc annotated at every corner, one mapped netlist for
  all three, ss slower than tt slower than ff, and each corner's paths equal
  to a session of that corner alone.
- **Marked models.** A run in which a gate fails writes every model file with a header comment naming its failed gates
  (`/* FAILED GATES: ... */` in Liberty, `// FAILED GATES: ...` in Verilog
  and SDF, which OpenSTA and Icarus read as comments); `-publish` refuses
  such a library and copies nothing.
- **Gates carry their corner.** Every gate of a main job's result, and of a
  corner's folder (the kept cells' too), carries the corner it was measured
  at; it is shown and matched by its label, the corner, ": " and its name
  (`tt: cs_inv_1 A->Y cell_rise: ...`, `check::gate_label`): in the printed
  gate table, `report.md`, the summary page and the `FAILED GATES` mark.
- **`-cells X` keeps the other cells.** Each run installs its results into
  the corner's folder `build/flow/<corner>/`, which holds the last result of
  every cell run at that corner: X's Liberty is replaced, the merged library
  and Verilog models are rebuilt from every cell's latest (OpenSTA must read
  the merged library with no warning: a gate), `result.tcl` keeps each
  cell's gates and the run that wrote them. A kept cell's failed gates keep
  marking the merged library until that cell is run again.
- **`report`** prints the corner's gates, the run that wrote each cell and
  where the files are (Liberty, merged library, Verilog, SDF, mapped
  netlist, result, report, the last run's folder).

**Runs are isolated.** Each run works in a folder of its own,
`build/runs/<corner>-<stamp>-<pid>/` (the cells' sign-off, every deck, failed
decks with their logs and a rerun command, the written files), so two runs on
one build folder, or the tests beside the main job, do not meet: they share
only the caches, whose entries are written whole and renamed into place, and
the corner's folder, which a run updates under a lock
(`build/flow/<corner>/.lock`). An extracted netlist is kept by its own sha256
(`build/cache/netlists/<sha256>/`), so that every run's decks name the same
path and hit the ngspice cache. `tests/runs.test` starts two runs 0.3 s apart
on one build folder; both pass.

**A killed run leaves nothing running.** Tcl cannot trap SIGINT or SIGTERM,
so every tool (ngspice, Magic, KLayout, Netgen, OpenSTA, Yosys, Icarus) is
started under util-linux `setpriv --pdeathsig KILL`: the kernel kills it
when the main job ends, however it ends (the signal survives the exec of the
tools' wrapper scripts). A killed run's folder has no `ended` mark and its
owner (pid and start time, from /proc) no longer runs: the next run deletes
it. Of the ended runs, the newest 3 per corner are kept. `tests/runs.test`
kills a run with SIGTERM while its ngspice runs and checks that no child
survives and that the next run removes the folder.

Outputs go to `build/` (git-ignored; set `CHARGESHEET_BUILD` to move it):
`build/flow/<corner>/` the installed results (each cell's Liberty, the merged
library, Verilog models, the design's mapped netlist and SDF, `result.tcl`,
`report.md`); `build/runs/<id>/` each run's own folder (above);
`build/cache/` the ngspice results, `build/cache/signoff/` the signed-off
cells, `build/cache/netlists/` the extracted netlists.

## Pipeline (one folder, one package each)

| folder | package | what |
|---|---|---|
| `kit/` | `chargesheet::kit` | the kit's Liberty header (units, thresholds, derate, operating conditions, slew axis) and model include list for a corner; the corner table (`kit::corners`, the spec's `corners`), a corner by either name (`kit::corner_name`) and the default corner; a kit cell's pins and tables (`cell_tables.tcl`, for the calibration) |
| `cells/` | `chargesheet::cells` | cell descriptions (`cells/<name>/cell.tcl`: pins, function, devices), validated before any tool runs; arcs, side-input states and the documented receiver conditions derived from the function; the LVS reference derived from the devices; Magic layout scripts and their helpers (`magic_lib.tcl`, the series-stack helper `stack.tcl`), DRC (Magic `drc(full)` + KLayout `sky130A_mr.drc`), Netgen LVS, R+C extraction; sign-off cached by what it reads (`signoff_cache.tcl`); the kit's calibration cells as cells of the pipeline (`kit_cell.tcl`) and their sign-off abutted to the kit's tap cell (`kit_signoff.tcl`) |
| `decks/` | `chargesheet::decks` | SPICE deck templates (`decks/templates/`), the renderer (`@NAME@` placeholders) and the stop at each transient's last measured crossing (`stop.tcl`), for every deck the project renders |
| `pool/` | `chargesheet::pool` | two-worker `ngspice -b` job pool, one thread and one run folder per worker (`pool.tcl`), sha256 cache (`cache.tcl`), log reading with batched decks' points apart (`log.tcl`), shared workers and `together`, which runs stages side by side (`workers.tcl`) |
| `measure/` | `chargesheet::measure` | NLDM and receiver tables from one set of transients (`measure.tcl`), held sweep, Miller part and single pin capacitances (`receiver.tcl`), capacitance ranges (`range.tcl`), max_capacitance |
| `fit/` | `chargesheet::fit` | axes, interpolation, crossings, bisection by count, medians |
| `write/` | `chargesheet::write` | Liberty writer and reader (`char_config`, receiver tables, ranges, `when` groups), Verilog specify models (state-dependent paths), SVG plots, heat maps and histograms (`svg_histogram.tcl`) |
| `consume/` | `chargesheet::consume` | the field's tools reading the written models: OpenSTA through one runner (`sta.tcl`), Yosys mapping (`yosys.tcl`, its genlib `genlib.tcl`), SDF writing and reading with COND entries, and the SDF as Icarus 13 reads it (`sdf.tcl`), Icarus against the SDF (`icarus.tcl`, the SDF sum `icarus_sum.tcl`), the structural Verilog reader and side states (`netlist.tcl`) |
| `check/` | `chargesheet::check` | gates (`gate.tcl`, widened classes in `widen.tcl`), the unit a missed gate leaves out of the library (`left_out.tcl`, by spec/brief.tcl `left_out`), UNMET.md's tables read (`unmet.tcl`, `ledger.tcl`), independent simulations: AC and replay (`char.tcl`), tables at midpoints (`arcs.tcl`), receiver replay and range (`receiver.tcl`, decks built in `receiver_decks.tcl`), whole paths (`path.tcl`, its decks in `path_decks.tcl`, netlist translation in `path_netlist.tcl`); the `when` groups against their states and the models' state-dependent paths in Icarus (`when.tcl`); decks in `check/decks/`; the corner the checks run at, from the written header (`check_kit.tcl`); every rendered deck against the written Liberty (`deck_setup.tcl`, the deck reader `deck_read.tcl`); a calibration cell's tables against the kit's, medians and their gates (`calibration.tcl`) |
| `flow/` | `chargesheet::flow` | the main job (`flow.tcl`; writing and checking again without what missed: `write_and_check`), UNMET.md's "Left out of the library" from the runs (`left_out.tcl`), one cell's sign-off and characterisation (`cell.tcl`), run folders and the install lock (`runs.tcl`), installing a run into the corner's folder with the failed-gates mark (`install.tcl`), the command line (`cli.tcl`), the design it checks the models on (`flow/designs/`, or a chain generated by `chain.tcl`), the CI sample's result for the tests and the whole library for `run -all` (`sample.tcl`) and the reports (the full one `report.tcl`, `report_receiver.tcl`, pins on diffusion `report_passgate.tcl`; the summary page `summary.tcl`); the calibration job, its install and publish (`calibrate.tcl`), its report and the error histograms (`report_calibration.tcl`) |
| `spec/brief.tcl` | | the brief's limits and settings, written once (the corner table among them), read once per process (`common::spec`) |

`consume/` sits after `write/` and before `check/`: the field's tools reading
the written models: OpenSTA (one runner, `consume::sta_run`, which writes the
script, runs `sta -exit` and counts the log's warnings and errors; reading
files with the annotation counts `sta_read`, the whole-path arrivals
`sta_arrivals`, the three-corner session `sta_corners` and SDF writing all go
through it), Yosys mapping, SDF writing, Icarus. The mapped netlist and the
SDF are products, not checks: each proc returns counts and values, and the
gates on them are made in `flow/` (the main job's tool gates) and `check/`
(whole paths against ngspice), which call `consume/`; `consume/` never
requires `chargesheet::check`.

## The cells

| cell | function | devices (W/L in um, L 0.15) | layout |
|---|---|---|---|
| `cs_inv_1` | Y = !A | nfet 0.65, pfet 1.0 | 4 sites, 1.84 x 2.72 um |
| `cs_inv_8` | Y = !A | nfet 5.2 and pfet 8.0, 8 fingers each (0.65 / 1.0) | 10 sites, 4.60 x 2.72 um |
| `cs_nand3_1` | Y = !(A&B&C) | nfets in series Y-A-B-C-VGND, 0.65 each; pfets in parallel, 1.0 each | 5 sites, 2.30 x 2.72 um |
| `cs_aoi22_1` | Y = !(A1&A2 \| B1&B2) | nfet pairs A1-A2 and B1-B2 in series, 0.65; pfets (A1 \|\| A2) then (B1 \|\| B2) in series, 1.0 | 6 sites, 2.76 x 2.72 um |
| `cs_mux2_1` | X = S ? A1 : A0 | A0, A1 on transmission gates (nfet 0.42, pfet 0.64) into m; select inverter and first buffer 0.42 / 0.64; output inverter 0.65 / 1.0 | 11 sites, 5.06 x 2.72 um |
| `cs_mux2g_1` | X = S ? A1 : A0 | every pin into one inverter (0.42 / 0.64): A0 -> a0b, A1 -> a1b, S -> sb, then sb -> sbb; transmission gates (nfet 0.42, pfet 0.64) from a0b, a1b into m on sb / sbb; output inverter 0.65 / 1.0 | 13 sites, 5.98 x 2.72 um |

Sizing, as the hd library does for drive 1 (said in each `cell.tcl`): every
input drives one nfet/pfet pair of the inverter's size, so each pin presents
the inverter's input load, and the series stacks pay in drive (the NLDM tables
say how much); drive 8 is eight times the inverter's pair, drawn as fingers so
the cell stays one row high. Every cell is 2.72 um high with its own tap
column (substrate and well taps inside: `drc(full)` passes on a lone cell),
met1 rails, pins named as the kit's cells name them.

- **One source of device data.** `cells/<name>/cell.tcl` is the only place
  devices are written; the LVS reference is derived from it
  (`cells::reference_netlist`: a device with `nf` fingers becomes nf devices
  of w/nf, as drawn), and the layout scripts read W, L, nf and terminals from
  it.
- **Series stacks** (`cells/stack.tcl`): the layout script names the devices
  of a diffusion strip in order (`stack {MNC MNB MNA}`); the helper reads them
  from the description, turns each so that neighbours meet on one net, puts a
  contact on every node that is a pin, a rail or shared beyond the two
  neighbours, and none on a node that only joins two series devices (n1, n2,
  na, nb: 0.21 um poly spacing, the minimum). Magic's generator gives every
  device its own contacts, so the strip is painted directly.
- **Fingers** (`cs_inv_8`): the PDK generator with `nf 8` (w per finger),
  `min_effl 0` (0.44 um gate pitch, which both DRC decks accept; the
  generator's own 0.48 would need 11 sites), full-height drain contacts with
  li1 beside them, Y on a met1 bar over the four drain columns.
- **Malformed descriptions fail before any tool runs** (`cells::validate`,
  called by `describe`; the main job validates every cell first): a pin
  without a direction, a function naming a pin that is not an input, an
  output without a function, a device model the layout cannot draw, W or L
  not > 0, a body off the rails, an input that drives no gate and is on no
  transmission gate's diffusion (`cells::input_kind`: an nfet and a pfet
  between the pin and one node, on different gate nets): each an error
  naming the cell and the pin or device (`cells/cells.test`, cases in
  `tests/cases/cells/`). `CHARGESHEET_CELL_PATH` (colon-separated folders of
  `<name>/cell.tcl`) adds a user's own cells.

Sign-off, every cell: Magic `drc(full)` 0, KLayout `sky130A_mr.drc` 0 items,
Netgen unique match with no property errors, R+C extraction
(`samples/<cell>.pex.spice`).

## How the figures are made

**Several side states: `when` groups.** Arcs, their sensitising side states
(the output follows the pin) and holding states (the side inputs hold the
output) come from the Liberty function. Every arc is characterised in every
sensitising state (`cs_aoi22_1`: 3 per arc; `cs_nand3_1`: 1). An arc with more
than one state is written as Liberty's state-dependent arc: **one timing group
per state**, its NLDM and receiver tables from that state's own transients
(no more runs), with a `when` naming every side input (`when :
"A2&!B1&!B2"`) and an `sdf_cond` of the same minterm in SDF/Verilog syntax
(`"A2 & !B1 & !B2"`, one text for the group's `sdf_cond`, its SDF COND and
its specify `if`), **beside the default group** without `when`, which holds
**the worst state at each point** (max delay, max transition, max receiver
capacitance; `default_value_selection_method (all, max)`) for tools that
ignore conditions. Arcs with one state have the default group only. An arc
whose states show both senses (a MUX2's select) has **one default group per
sense** instead (positive_unate, negative_unate), each the worst of its own
sense's states, as the kit writes its mux2_1's S->X: a non_unate group holds
one cell_rise and one cell_fall for both input edges, which made max
analysis +12.8 to +19.4 % on muxtree (tt, ss, ff; one group per sense within
1.7 %: [docs/mux2g.md](docs/mux2g.md)). OpenSTA
takes the slowest group for max analysis (the default) and the fastest for
min (`tests/state_dependent.test`: `report_dcalc` lists every group, and the min and max
arrivals are the fastest group's and the default's table values). What the
default hid, at the table's centre (tt, run tt-20261218T093823-6167 on the declared
waveform): on `cs_aoi22_1` the fastest state is
17.0 to 23.3 % below the default for a rising output (A1->Y 175.23 against
214.84 ps) and 0.9 to 7.6 % for a falling one; over the whole table up to 38.4 %
(B1->Y rising); issue 16's runs on ramps gave 18.6 to 23.7 %, 0.8 to 7.1 % and 39.5 %. The summary page lists it per arc. The pin-level (held)
receiver table is the largest holding state. Every check runs every state:
the default group is held to the worst state at each point, so a best-state
table written for the worst fails (min for max), and each `when` group to the
state its `when` names, read from the written text (a swapped `when` fails).

**Pin capacitance: the receiver model.** For each input pin and edge, the
charge the pin draws is integrated over two windows of its own swing and
divided by each window's voltage step (`measure/receiver.tcl`; the windows are
written in the library's `char_config` group, Liberty's names for them):
- window 1 (`receiver_capacitance1_*`, C1): from the start of the swing to the
  kit's input delay threshold (0-50 % rising, 100-50 % falling): the charge a
  driver must deliver before the pin is timed;
- window 2 (`receiver_capacitance2_*`, C2): from that threshold to the kit's
  slew threshold that ends the timed swing (50-80 % rising, 50-20 % falling).
  No timing quantity is measured past it; charge drawn later (the output
  still swinging after the input arrived) slows no timed edge. Measured in issue 5:
  ending window 2 at 100 % left the receiver replay's slew up to 5.8 % fast
  where 80 % gave 3.8 %.
- *Switching* (the output moves): taken from the NLDM transients themselves
  (no extra run), at every (input transition, load) point, in every
  sensitising side state; the written table is the largest state at each
  point (`default_value_selection_method (all, max)`), written in each
  timing group on the delay template. `rise`/`fall` is the input's edge.
- *Held* (the output does not move): every input transition, in each holding
  side state of the function, or, where the function has none (an inverter),
  with an ideal source holding the output. Held by a side input is a
  condition a user meets: written as the pin-level `receiver_capacitance`
  group (1-D over input transition). Held by an ideal source is a measuring
  device: in the report only.
- Miller part = switching - held, per window, edge and point: tables and a
  heat map in the report, and one sentence on where it exceeds the
  capacitance tolerance. `tests/spine.test` checks it against independent
  decks (`check/miller.tcl`: the switching charge from `arc_point.sp` in every
  sensitising state, the held charge from `held_point.sp` in every holding
  condition, over the written windows) at each pin's and edge's point of
  largest window-2 Miller part, within 5 % or 0.05 fF.
- `rise_capacitance`, `fall_capacitance`: the written C1 table read bilinearly
  at the representative condition: the kit slew-axis point 1 (23 ps at tt,
  the edge a drive-matched gate gives) and a fan-out-of-4 load (4 x the pin's
  largest held C1 there; for a pin on a transmission gate's diffusion, whose
  held value is its diffusion alone, 4 x the largest of the cell's gate
  pins: docs/mux2.md); `capacitance` = the larger edge (a tool reading only
  it does not time the driver optimistically). Integrating over the whole
  transition instead makes rise equal fall by construction and overstates the
  delay-equivalent cap.
- The capacitance range, reported per pin and edge and not written into the
  Liberty (above, "Capacitance ranges"; `measure/range.tcl`):
  the smallest and largest *delay-equivalent* capacitance (the grounded cap
  giving the driven node the delay the pin gives it; 9 caps swept, by count,
  interpolated; one deck per driver and edge sweeps every pin's own caps,
  each pin reading only its own) over the documented conditions of
  `spec/brief.tcl`
  `receiver`: 7 drivers (inverters of drive-1 sizes 0.65/1.0 um and drive-8
  sizes 5.2/8.0 um, inputs at kit slew points 0 to 6, through 0, 1 k or
  10 kOhm; and the cell's own output) x the cell's sensitising states at the
  smallest, a middle and the largest load of its axis, and x its holding
  states. 21 conditions per edge on `cs_inv_1`, 98 per pin and edge on
  `cs_aoi22_1`. Per driver, edge and output one deck runs the cell under
  every condition (side state x load: `alter` on the side sources' DC levels
  and the load, an operating point solved afresh for each transient), each
  transient stopped past the largest cap's crossing. (OpenSTA reads a
  written range and uses its minimum for min analysis and its maximum for
  max analysis, on every net alike: the reason it is not written.)

**Input waveform: one declared setting.** Every characterised input pin
(NLDM, receiver and held decks, max_capacitance) is driven with one
waveform, which the Liberty declares: a `normalized_driver_waveform` group
(`driver_waveform_name`, index_1 the tables' transitions, index_2 the
normalized voltage, values the time) and `driver_waveform_rise` /
`driver_waveform_fall` on every input pin (`write/liberty_waveform.tcl`;
OpenSTA reads it with no warning). `spec/brief.tcl` `input_waveform` names
the declared one and holds its recipe; `measure/waveform.tcl` simulates the
recipe at each corner (one deck per edge, `decks/templates/driver_waveform.sp`,
cached like any other) and derives the shape, so no number of it is typed in:
- the recipe `inv1_r1k_c20f`: the drive-1 inverter of the receiver drivers
  (`inv1_fast`: its devices, its input a ramp of the kit's slew point 1),
  through 1 kOhm into 20 fF: the decelerating edge an ordinary gate gives
  through a short wire (its 50-80 % time is 1.48 times its 20-50 % time
  rising, 1.32 falling, at tt in issue 17; 1.0 on a ramp);
- its shape: the node's crossing times at 23 levels (1 to 99 % of the swing),
  the ends 0 and 1 extrapolated linearly from the two nearest levels;
- normalisation (Liberty's, as the kit's own "ramp" reads): the normalized
  voltage is the fraction of the swing completed (falling: (VDD - V) / VDD);
  the time at a level for a table transition s is s x tau(level), tau(0) = 0,
  scaled so that the time between the slew thresholds is
  slew_derate_from_library x s. The whole edge lasts 3.2 s at tt (issue 17), where a
  ramp lasts 1.67 s;
- the written rows are the transitions of the tables' slew axis, so
  OpenSTA's interpolation between them is exact;
- `ramp` (Liberty's default, the kit's declaration) stays a choice:
  `run -waveform ramp` characterises on linear ramps and renders the decks
  of before the waveform was declared byte for byte (`measure/waveform.test`
  holds the goldens; every result comes from the cache). Its results install
  in `<build>/flow/<corner>.ramp` and are never published.

The choice is measured: `compare` sets two libraries side by side, each
checked by the same independent simulations (`reports/waveforms__<LC>.md`:
ramp against the declared shape at each corner, receiver replay per pin and
edge, whole paths per analysis and stage). Four inputs at tt, each the whole
library characterised and checked (issue 17's `run -waveform` runs):

| input waveform | 50-80 / 20-50 % time, rise, fall | receiver replay within the slew gate (of 476 conditions) | within the delay gate | `shift` max: mean, worst, beyond 10 % | `shift` min: mean, worst, beyond 10 % |
|---|---|---|---|---|---|
| `ramp` (before this issue) | 1.0, 1.0 | 451 | 476 | +0.83 %, -8.32 %, 0 | -10.02 %, -18.88 %, 24 |
| `inv1_c20f` (no resistor) | 0.94, 0.88 | 450 | 476 | +0.63 %, -8.71 %, 0 | -9.74 %, -18.04 %, 25 |
| `inv1_r1k_c20f` (declared) | 1.48, 1.32 | 469 | 474 | +3.69 %, +8.66 %, 0 | -6.15 %, -13.39 %, 4 |
| `inv1_r3k_c20f` | 1.66, 1.75 | 472 | 474 | +5.04 %, +10.64 %, 1 | -4.73 %, +15.43 %, 4 |

The more the edge decelerates, the better the receiver model replays an
RC-shaped pin, and the later max analysis runs: per stage, `cs_inv_1`
rising (its input driven by a `cs_aoi22_1` output, no wire) is -1.3 % on
ramps, +7.0 % on 1 kOhm and +11.5 % on 3 kOhm, `cs_nand3_1` rising -3.3,
+8.3 and +13.3 %. A gate driving its fan-out directly gives an edge between
a ramp and the 3 kOhm shape. The declared one keeps max analysis on
`shift` within the brief's 10 % at tt (3 kOhm: +10.6 %) and adds one path
beyond it at ff (b rise -> y4 rise +10.3 %, where 3 kOhm added six, up to
+13.2 %, beside the two the ramps already missed; issue 17's runs, before
`cs_inv_8`, and with it `shift`, left the library), while taking
most of the receiver slew's gain (the slew class is our bar beyond the
brief); min analysis goes from 24 paths beyond 10 % to 4 at tt. The documented drivers of the receiver
replay and the capacitance range are gate drivers whose own inputs stay
linear ramps (conditions, not the library's waveform); the RC-limited
conditions stay ideal ramps through a resistor, as their name says.

**NLDM.** cell_rise, cell_fall, rise_transition, fall_transition, with the
receiver tables from the same transients. The declared input waveform; delay at the
kit's 50 % thresholds, transition between its 20/80 % thresholds divided by
slew_derate_from_library. Each transient runs the input's edge, 0.5 ns and 100
kOhm x the load divided by the output's drive (8 for `cs_inv_8`), its stop on
a 10 ps grid (a stop time half a step past the grid ended ngspice runs with
"timestep too small").

**Table axes** (`measure::slew_axis`, `measure::load_axis`; the same rule at
every corner):
- index_1 (input transition): the kit's slew axis at the corner (read from
  inside its `inv_1` delay tables: 10 ps to 1.5 ns at tt and ff, to 5 ns at
  ss), each interval split at its geometric midpoint: 13 points, a superset
  of the kit's 7, so calibration compares at the kit's own points.
- index_2 (output load): geometric from the kit's first load (0.5 fF at every
  corner and drive, less than one gate input, so a lightly loaded output is
  read on the table, not extrapolated) to the output's max_capacitance, with
  neighbours at most 1.65x apart: 13 points for `cs_inv_1` (155 fF at tt in issue 15; 130.3 fF in run tt-20261218T093823-6167),
  more for a larger drive.
- Why (measured in issue 15): on the kit's 7 slews and 7 loads from 0.5 fF, bilinear interpolation
  misses the independent deck at a midpoint by up to 2.3x the 5 % / 2 ps
  bound (`cs_inv_1` cell_fall at ff, slow input and small load, where the
  delay bends through zero), 1.4x at ss (cell_rise at 3 ns input) and 1.1x at
  tt. Measured on a 25 x 25 grid of `cs_inv_1` at each corner: split slews and
  loads 1.61x apart leave at most 0.72 of the bound at ff, 0.45 at ss and
  0.32 at tt; either alone does not (slews alone 1.8x at ff, loads alone 1.75x).
  The cost: 169 points per table deck instead of 49.
- Near-zero and negative delays (issue 15's ff run): at ff with a slow input and a light load the
  output crosses its 50 % point before the input does (cell_fall of
  `cs_inv_1` at 1.5 ns input and 0.5 fF: -65 ps). Such entries are written as
  measured. At a midpoint whose delay is within 40 ps of zero, 5 % of it is
  under the 2 ps floor, so the floor is the bound: the check is then
  absolute, and a sign that differs passes only within 2 ps (at ff the worst
  such midpoint is -1.42 ps, 25.54 against 26.96 ps).

**max_capacitance** is the load at which the worst output transition (every
arc into the output, both edges, every sensitising state) reaches the kit's `default_max_transition`
when the input's own transition is that same limit: the largest load a
legal net may hang on the output, driven by the slowest input a legal net
delivers. It means the same at every corner; the last point of the slew
axis does not (1.5 ns at tt and ff, 5 ns at ss, where the old rule gave
`cs_inv_1` 43 fF in issue 15). A geometric sweep of 10 loads from 1 fF to 1 pF brackets
it, 4 more loads at the same ratio up to 10 pF for a drive-8 output; a finer
sweep is interpolated. The summary page shows it per corner beside the
kit's equivalent cell's value, as a sanity ratio (not a gate).

**Independent checks** (decks in `check/decks/`, stimulus code in
`check/stimulus.tcl`, sharing nothing with `decks/templates/` or `measure/`).
Where the measurement takes the worst over several side states, the check
runs every state (`tests/receiver_two_input.test` shows it on a NAND
written for the tests, `tests/cases/measure/tnand2.spice`).
The checks simulate the corner the written Liberty names, not the kit dict
the measurement was handed: `check::kit_of_written` (`check/check_kit.tcl`)
builds their kit from the written header: the FET section of the process
corner its `default_operating_conditions` label names (`tt_025C_1v80`: `tt`,
from the kit's `combined/sky130.lib.spice`), `nom_temperature`,
`nom_voltage`, the thresholds and derate; only the slew axis comes from the
kit's own Liberty for that label. At a sound corner it is `kit::load`'s,
deck for deck (`check/check_kit.test`); a corner table pointing tt at the
ff section leaves the checks on tt, and they fail on value (`cs_inv_1`
cell_fall -48 % in issue 15). The check kit also carries the input waveform the written
library declares (`kit_of_written -written`: the `normalized_driver_waveform`
groups and each pin's `driver_waveform_rise/fall`), and `check/stimulus.tcl`
renders it with its own code (a pin's name, else the cell's, else an unnamed
library waveform, else Liberty's default ramp; a row between two index_1
rows interpolated linearly; an undeclared name or a transition off the axis
an error naming the pin). Every check deck whose ideal source drives a
characterised pin uses it: the midpoint and max_capacitance decks, the held
Miller decks and the primary inputs of the whole paths. A ramp renders the
decks of before, byte for byte (`check/stimulus.test`).
- The declared input waveform: each written `normalized_driver_waveform`
  (per edge) against an independent simulation of the recipe its name
  gives (`check/waveform.tcl`, `check/decks/driver_shape.sp`: the inverter
  timed TRIG/TARG from its own input, normalised by the check's own code),
  every level inside 0..1 of the slowest row within 5 % or 2 ps; Liberty's
  `ramp` against the linear ramp itself. 0.00 % at every corner (issue 17's runs);
  `check/waveform.test` plants the time axis x2 and the two edges' shapes
  swapped (they differ by 12 % at 50 % of the swing, 34 % at 1 %), each
  failing, and the just-past cases on each side, relative and absolute.
- NLDM and receiver tables: every midpoint between grid points (144 per
  13 x 13 table), both input edges, every sensitising state, the declared input
  waveform (PULSE for a ramp, a PWL altered per point otherwise), TRIG/TARG
  measures, output edge observed; the input charge integrated over the
  windows the written `char_config` states. The bilinear value of each
  written table must be within 5 % or 2 ps (delay, transition) or 5 % or
  0.05 fF (C1, C2) of the worst state at that point (worst point gated: a
  best-state table written for the worst fails); the observed edges must
  agree with timing_sense in every state: a unate arc seen the other way
  once fails, and so does a non_unate arc whose side states show one sense
  only (`check/arcs.test` plants both, each just past its limit). **Each
  `when` group** against the state its written `when` names, from the same
  transients (no more runs): the `when` must be true in exactly one
  sensitising state (count gate), its `sdf_cond` true in exactly the same
  states (count gate: the states where they differ), every table within the
  same bounds of that state at every midpoint, its timing_sense from that
  state's observed edges. `tests/state_dependent.test` plants two states' `when`
  swapped (the fastest and slowest A1->Y rise of `cs_aoi22_1`: both groups
  fail on cell_rise), the default group written from the fastest state
  (fails against the worst) and an `sdf_cond` naming another state (2
  states differ).
- Receiver replay (`check/receiver.tcl`): each documented condition's driver
  drives the pin, loaded by the cell, then by the two-segment model (C1 until
  the node crosses the delay threshold, C2 after; both looked up at the
  node's own transition and the cell's load, or in the pin-level group for a
  held condition); driven-node delay within 5 % or 2 ps, and driven-node slew
  within 5 % or 2 ps (class `slew`, our bar beyond the brief: a delay
  calculator hands it to the next stage), worst condition gated per edge.
  Conditions that read the same table entry (same driver, load and mode,
  another side state) are held to their worst (slowest) side state, as the
  tables are; the report gives the spread over the faster states.
- Range: every condition's delay-equivalent cap must lie in the reported range
  (outside by at most 5 % or 0.05 fF), and the range's ends must be within
  that of the smallest and largest. The cap is read off a sweep of 25
  grounded caps (geometric, by count, from the written minimum / 2 to the
  maximum x 2; 7 % apart on a 5x span, where the driven node's delay is all
  but linear in the cap), one deck per edge and driver for every pin of the
  cell (from the smallest pin's end to the largest's, no coarser than any
  pin's own 25): a driver into a grounded cap depends on neither the pin,
  the side state nor the load, so one sweep serves them all (a bisection
  per condition cost 7x as many transients in issue 7; per pin, the sweep moved no
  condition's cap by more than 0.046 % in issue 13).
- Replay of `rise/fall_capacitance` (the brief's acceptance): an inverting
  driver and series resistor drive the pin, loaded by the cell (output on the
  representative load, every sensitising state) and then by a grounded cap of
  the written value; the driven node's delay (driver input 50 % to pin 50 %)
  must match (5 % or 2 ps) and the cap that reproduces the cell's delay (12
  bisection steps over 0.5x..2x) must be within 5 % or 0.05 fF of the written
  value (worst state), per edge and per driver. Drivers: *weak* nfet/pfet
  0.65/1.0 um (drive 1) through 1 kOhm; *strong* 5.2/8.0 um (drive 8) through
  100 Ohm; the driver's input ramp is the kit slew-axis point 2 (53 ps).
- AC: the held C1 and C2 at the slowest input transition (quasi-static)
  against the AC capacitance at 19 bias points over the same window, every
  hold condition, 1 MHz, trapezoid average; class cap, and class
  `cap_stack_ac` (the cap figure widened 2x, `check/widen.tcl`, with its
  measured reason) on an input whose devices touch a series stack's internal
  node: the AC solves each bias point's DC state, where leakage sets that
  node, while during an edge the node keeps its charge.
- RC-limited pins: ideal ramps of 100 ps and 1 ns through 1 and 10 kOhm,
  receiver model against the cell; reported, not gated (where the model is
  known to break).
- max_capacitance: the worst transition (every arc into the output, every
  state) at the written value, the input at the kit's max transition,
  against that max transition (5 % or 2 ps): one gate per output. On the
  declared waveform the inputs of one output differ at the slowest input
  (`cs_nand3_1` B and C 6 and 9 % below A at ss in issue 17), so the measurement and the
  check both take every arc (with ramps the first arc stood for all).
- Whole paths: the main job's design, `flow/designs/shift.v` (four bits
  passed or shifted by one place, each with its own enable, and an "any set"
  flag: three and-or stages on `cs_aoi22_1` and `cs_inv_1`, the flag on
  `cs_nand3_1`, one enable's complement from a `cs_inv_8` instantiated in the RTL; b and c
  reach y4 through two different stages, the enable through all three),
  mapped by Yosys, built from the extracted cells and simulated in ngspice
  under `flow/designs/shift.sdc`, in every state of the inputs that reach the
  moving input's cone in which an output follows. OpenSTA's arrival does not
  depend on the side state; the simulation does. Max analysis is gated within
  10 % of the slowest state of each input, edge and output (so no state is
  later than OpenSTA by more); min analysis within 10 % of the fastest
  state, on both sides (the brief's bound holds for both analyses). Min
  analysis takes each arc's fastest `when` group. With `cs_inv_8` left out,
  the main job checks the chain generated for the written cells; on the
  library as measured, `shift` missed on its `y4` paths (Known limits). The report
  gives the mean signed error beside the worst, per path the error per
  stage, and per cell and output edge OpenSTA's min and max stage delay
  beside the fastest and slowest simulated state. The enables are independent inputs, so
  every side state a table was taken over can occur in the design (a mux
  select and its complement would rule some out, and move two pins of one
  cell at once: OpenSTA was then up to 26 % late on the schematic cells in issue 7).
  The main job takes the design of `flow/designs/` whose cells are exactly
  the sample's (`flow::design_for`): `shift` for the four cells, `chain.v`
  (eight inverters) for `-cells cs_inv_1` and in the tests; any other sample
  gets a generated chain (the command line, above).
- Tool gates (the tools run by `consume/`, the gates made by the main job):
  OpenSTA reads every Liberty and the SDF with no warning or error
  and every arc annotated. Yosys maps with no unmapped cell and `check
  -assert`. `abc -liberty` is tried first and ABC's answer is kept in the
  result and the report: on the four cells (three classes, no buffer)
  yosys-abc warns that it cannot detect the buffer gate nor the AND2, NAND2,
  OR2 and NOR2 gate, then dies in `&nf` (SIGSEGV; Yosys: "ABC failed with
  status B"). The mapping then uses a genlib written from the Liberty's
  functions and areas (`consume/genlib.tcl`): one gate per function class, plus
  the classes a cell gives with inputs tied to a rail (`cs_nand3_1` with C at
  1 is the NAND2 that ABC's `map` needs; without it `map` stops with "Could
  not match both phases of AIG node"), mapped by area (`strash; dch -f; map
  -a; topo`), the derived gates mapped back onto their cells with the pin on
  1'b1. ABC maps for area, so the drive-8 is a library cell instance in the
  RTL. An inverter-only library maps by a techmap of Yosys's gates. Icarus
  `-gspecify` with `$sdf_annotate` gives the SDF's delays to the femtosecond
  on every output edge, glitches included, in every side state: at each cell
  the sum follows the input edge after which the function last took the
  output's new value; in the same femtosecond the shorter IOPATH wins (the
  rule Icarus applies, `consume/icarus.test`).
- State-dependent arcs in the tools. **SDF**: OpenSTA's `write_sdf` writes a
  COND entry per `sdf_cond` (`(COND A2 & !B1 & !B2 (IOPATH A1 Y ...))`), but
  before the IOPATH without COND, and its `read_sdf` applies an IOPATH
  without COND to every timing group of the pins: read back in that order,
  every group takes the last (worst) value and min analysis loses the
  fastest state (`tests/state_dependent.test` shows it). Our SDF (`consume/sdf.tcl`)
  puts the IOPATH without COND first; OpenSTA then annotates each group
  with its own COND value and the default group with the other, no arc
  unannotated. **Verilog**: a specify path per group, `if (A2 & !B1 & !B2)
  (A1 => Y) = (...)`, and `ifnone` with the default group; the models are
  written from the Liberty as read back, so each value is the written
  table's. **Icarus 13** rejects a COND whose condition is an expression
  ("Invalid/malformed COND", and then annotates nothing) and ignores one it
  can parse ("COND not supported"); an IOPATH without COND annotates every
  module path of its ports, the state-dependent ones too (measured). So
  Icarus reads the SDF without its COND entries (`consume::icarus_sdf`) and
  is held to the IOPATH without COND, and, separately, with no SDF, every
  side state's edge of the models' own paths must be the written group's
  delay at the models' nominal point to the femtosecond
  (`check/when.tcl`, one instance per cell with `when` groups, every
  state; `tests/state_dependent.test` swaps two `if` conditions and it fails).
- Deck setup (`check/deck_setup.tcl`), after the checks: every deck the run
  rendered (`build/runs/<id>/decks/`, characterisation and checks) against
  the merged Liberty it wrote, at zero tolerance (relative 1e-9, float
  formatting): every `.temp` is `nom_temperature`; the kit model files it
  includes (or a `.lib` section) are the section of the header's process
  corner, in order, with its `.param` values; the VPWR source is
  `nom_voltage`; every level a `meas` compares against is a written delay
  or slew threshold times the supply for that crossing's edge (in the deck
  that simulates the input waveform's shape, a level of the written
  `normalized_driver_waveform`, so the shape written is the one simulated); where a deck
  integrates its input current (`nldm.sp`, `pincap.sp`, `arc_point.sp`,
  `held_point.sp`) each window's ends, mapped to volts through the deck's
  own input waveform (its PWL or PULSE as altered per point), are `char_config`'s
  receiver window thresholds times the supply, and each divisor its
  window's step. One count gate per run, its note naming the first three
  decks and what disagrees; a deck kind it does not know (`deck_kinds`) or
  a line it cannot read is an error naming the deck. The CI sample's run in issue 15:
  534 decks in 1.4 s. A 27 C deck temperature planted in the
  characterisation alone (25 C written) fails this gate only (36 of
  `cs_inv_1`'s 100 decks). `check/deck_setup.test` plants faults on decks
  the project's builders render (27 C, tt on the ff section, a 45 % input
  threshold, a window run to the full swing, a divisor of the full swing),
  and each number just past 1e-9 (fails) and just within (passes). The
  midpoint and held-point check decks write their window edges to 12
  digits on the ramp time as written (at 10 they missed the thresholds by
  up to 2e-9).

The written values are read back from the Liberty file for every check, so a
writing fault (a unit, a swapped table or sense) is caught as well.
`tests/faults.test` plants faults on copies (rise/fall tables swapped, a table
doubled, a wrong timing_sense, pF written as fF, max_capacitance replaced by
the axis minimum, a held value doubled, one transistor's L doubled in the
extracted netlist; the Miller part dropped (switching C2 written as the held
C2), receiver rise and fall tables swapped, C1 and C2 swapped, a receiver
table written x1000, the range's min and max swapped; on the combinational
cells: one input-stage nfet's L doubled in the `cs_aoi22_1` extracted netlist
(gate A1, caught on A1->Y cell_fall), the best side state's cell_rise written
for the worst on `cs_aoi22_1` A1->Y, timing_sense positive_unate on
`cs_aoi22_1` A2->Y alone, and the Miller part dropped on the pin where the
report shows it largest beyond tolerance; C2 divided by the full swing
instead of its window's step, caught by the receiver replay at ss where
`cs_inv_1` A's replay passes as written; a per-cell file's load axes written 10 % off, caught by the gate that
holds each per-cell file equal to the merged library) and requires each to
fail its gate on value on its own arc; DRC and LVS
faults are planted in `cells/signoff.test`, a model-file edit in
`pool/pool.test`.

Gates compare `|got - want| <= max(rel * |want|, abs)` with the classes of
`spec/brief.tcl`; `check/widen.tcl` may widen a class with a measured reason,
at most 2x (`cap_stack_ac`, the AC check on a stack input, is widened 2x).
No list lets a failing gate through: a model that misses leaves the library
("Left out of the library" above), and every gate of the CI sample's main
job at each of its corners (tt, ss, ff) is a test (`tests/spine.test`).
Each per-cell Liberty file must equal its cell in the
merged library, value for value (a gate of `write_models`). `tests/spec.test` compares the SDC, thresholds,
derate, limits, the corner table and, at every corner, the corner-RC pairs in
use (`kit::load`'s rc and the parameters files its FET section includes)
with the spec.

## Settings

| where | setting | value |
|---|---|---|
| `spec/brief.tcl` | pool workers / threads per ngspice run | 2 / 1 |
| `measure/measure.tcl` | representative pin-cap condition: input transition, output fan-out; settle, step | kit slew index 1, 4; 20 ps, 1 ps |
| `measure/range.tcl` | caps swept per range condition, span | 9, 0.5x..2x of the pin's capacitance |
| `measure/measure.tcl` | max_capacitance sweep; settling resistance | 10 loads 1 fF..1 pF, then 4 to 10 pF; 100 kOhm / drive |
| `spec/brief.tcl` | receiver conditions: drivers, load indices, RC-limited ramps and R | 7 drivers (above), {0 mid end}; 100 ps and 1 ns, 1 and 10 kOhm |
| `spec/brief.tcl` | input waveform: declared; recipes (driver, R, C, levels) | `inv1_r1k_c20f`; `inv1_fast` through 1 kOhm, 3 kOhm or none into 20 fF, 23 levels 1-99 % |
| `measure/measure.tcl` | table axes: slew split, load neighbour ratio | kit's slews split in 2 (13 points); 0.5 fF to max_capacitance, at most 1.65x |
| `check/char.tcl` | replay drivers, driver slew, bisection steps/span, AC frequency/intervals | above; index 2; 12, 2x; 1 MHz, 18 |
| `check/receiver.tcl` | range check: grounded caps per pin (one sweep per edge and driver for every pin), span | 25 (more over several pins, no coarser), smallest end / 2 .. largest end x 2 |
| `check/char.tcl` | a midpoint or max_capacitance check run's maximum step | max(1 ps, input transition / 200) |
| `check/arcs.tcl` | settling resistance of a check run | 10 x the kit's max transition / the written max_capacitance |
| `check/deck_setup.tcl` | deck setup tolerance (temperature, models, supply, thresholds, windows) | relative 1e-9 |
| `check/widen.tcl` | widened classes | `cap_stack_ac` 2x (AC check on inputs of a series stack) |
| `consume/yosys.tcl` | ABC script of the genlib mapping | `strash; dch -f; map -a; topo` |
| `check/path.tcl` | settle, step, window, settled, max side inputs (those reaching the cone); one deck per input and edge (a point per side state), KLU, only measured nodes saved | 50 ps, 1 ps, 2 ns, 0.1 VDD, 8 |
| `flow/runs.tcl` | ended run folders kept per corner; tries at the install lock | 3; 3000, 100 ms apart |
| `common/common.tcl` | decks between two progress lines (not a terminal) | 25 |

Seeds: none used yet (no Monte Carlo). The pool refuses a deck that draws
random numbers (`agauss`, `gauss`, `aunif`, `unif`, or the kit's
`MC_*_SWITCH=1`) unless its text carries the seed (`.option seed=N` or
`setseed N`), so that the seed is part of the cache key. Every limit is a
count, never a time.

## Speed

**Each transient stops at its last measured crossing** (issue 13; `decks/stop.tcl`,
applied by `decks::render` to every deck the project renders,
characterisation and checks alike). Stop times are sized so that a
capacitance written 1000x too large still crosses every threshold; on a sound
run three quarters of that time came after the last value a deck measures. The
stop is derived, in one place, from the `meas tran` lines that follow each
analysis command (`tran` or `run`) up to the next one: a crossing
`when v(N)=V rise=1` or `trig/targ v(N) val=V rise=1` gives `v(N) gt V`
(`fall`: `lt`; `cross=1` takes the node's edge from the caller, the edge the
cell's function gives), an integral's `to=T` or a `find`'s `at=T` gives
`v(stopclk) gt T` on a clock node whose voltage is the time (a condition on
`time` itself makes ngspice place a breakpoint at T, which moved a held
window charge by 4e-5). `stop when C1 when C2 ...` goes just before the
analysis command (ngspice stops at the first time point where every one
holds), `delete all` just after. The time steps up to that point are the
unstopped run's (tstop, hence the largest step, is unchanged), so a measure
gives the value it gave (`bench/cuts.tcl` on a cold run: 702 decks, 74.8 %
of their time saved, 44,538 values the same but one, by 3.5e-7, a round-off
of the clock node's extra matrix row); a run that never meets its condition
runs to tstop as before, so a capacitance 1000x too large still fails on
value (`check/receiver.test` rx-1000x, `tests/faults.test` fault-pf-as-ff).
No stop where a measure needs the whole run: a LAST or later crossing, a
measure over the run (max, min), a waveform dump (`wrdata`): the whole-path
decks (LAST crossings, end levels) run their 2 ns window. Nor where a deck
measures over fixed windows only: the held sweep's stop time follows its
windows already (20 ps after the ramp), and a stop there cost 15 % more
than it saved. The log reader takes
"simulation interrupted" right after "condition met: stop" as a run that
stopped on its condition (any other interruption fails; parser version 3, in
every cache key). `tests/stop.test` runs every template's deck, built by the
project's own builders for `cs_nand3_1`, stopped and unstopped: every
printed measure the same.

**More runs per process.** Every table is one ngspice process per side
state and edge: a `.control` loop (`alter` on the input's PWL or PULSE vector
and the load, `tran`, `meas`, `destroy all`) runs all 169 points after
loading the models once; each point echoes `point = K`, and its measures
come back apart (a failed point is an error naming the deck and the point).
The same for the held sweep, max_capacitance's sweeps, the range's runs (per
driver and edge one deck sweeps every pin's grounded caps; per pin, driver,
edge and output one deck runs the cell under every condition, side state x
load) and the independent checks (`check/decks/`, sharing no template with
`decks/templates/`): the receiver replay's cell runs batch every side state,
its model runs and the range check's grounded-cap sweep are one deck per
driver and edge for every pin of the cell, the AC check runs both windows'
bias points in one deck, the whole-path check one deck per input and edge
with a point per side state (the hold sources altered), and the replay's
bisection runs inside ngspice (`while`, `if`). The path decks also use KLU
and save only the nodes they measure. A cold run of the four cells and the
design starts 856 processes, where it started 1,352 (issue 13).

**A per-point step where it moves nothing written** (issue 13). The checks' midpoint
and max_capacitance decks step at max(1 ps, input transition / 200). The
table decks keep 1 ps: there the same rule saved 55 % of the NLDM decks'
time but moved the written Liberty by up to 0.145 % (`cs_aoi22_1` A1->Y
cell_fall at the 1.5 ns input and the lightest load, 0.10710 to 0.10725 ns;
the held C1 and C2 by up to 0.066 %), more than the 1e-4 the samples hold
to.

Sign-off (layout, DRC, LVS, extraction) is cached by the sha256 of the
cell's own files, the sign-off code, the kit files the tools read (magicrc,
tech file, device generators, KLayout's DRC deck, Netgen's setup) and the
tool versions; a cached copy whose file sums do not match is redone, never
trusted. The ngspice cache key covers the deck, every file it includes
(nested includes of a netlist too), the `.spiceinit`, the ngspice version
and the log parser's version; no deck names the run's folder (the path
check's netlist names its source by file name), so a warm run starts no
process (`check/path.test` path-warm). `pool::together` runs independent
stages side by side (Tcl coroutines on the shared workers), so that no
stage waits idle for another's last job.

**The cost, whole default sample, cold, 2 cores** (`bench/speed.tcl` in issue 13, a
benchmark, not a test; [reports/speed.md](reports/speed.md) has the cost by
deck kind and by cell, and each cut's saving and the largest value it
moves):

| figure | min | median | max | target |
|---|---|---|---|---|
| host reference: one process loading the kit's models, an operating point (s) | 0.288 | 0.293 | 0.295 |  |
| cold main job, default sample, wall (s) | 417.7 | 467.9 | 528.1 | <= 360: NOT MET |
| characterisation wall / transient floor | 1.33x | 1.78x | 1.81x | <= 1.2: NOT MET |
| checks stage wall / cold wall | 0.532 | 0.540 | 0.591 | <= 0.5: NOT MET |
| checks and paths ngspice CPU / all ngspice CPU | 0.543 | 0.552 | 0.605 |  |
| per table point: one .lib deck per point / batched table deck | 219.7x | 224.9x | 256.5x | >= 30: met |
| per table point: former per-point decks / batched table deck | 10.3x | 11.2x | 13.2x |  |
| pool busy fraction, cold run | 0.977 | 0.978 | 0.978 | >= 0.9: met |
| warm rerun / cold run | 0.026 | 0.030 | 0.032 | <= 0.05: met |

The same code (issue 13) ran its cold job in 338 s and in 468 s (median) within two
hours: this host's speed moved by 40 % (the host reference went from 0.17 to
0.29 s). Run side by side in one hour, before this work and after it: 1,340
s and 444 s wall, 2,644 and 853 s of ngspice CPU (3.0x); CI's test command
went from 1,564 s to 809 s. Targets not met are in UNMET.md with their
figures.

    taskset -c 0,1 tclsh bench/cuts.tcl build/runs/<a cold run> -report build/cuts.md
    tclsh bench/compare.tcl <corner folder before> <corner folder after> -report build/compare.md
    taskset -c 0,1 tclsh bench/speed.tcl -report reports/speed.md -cuts build/cuts.md -compare build/compare.md

## Known limits (measured)

Figures from `run -all` at each corner on issue 17's models (the declared
input waveform), before and after leaving out what missed.

- The receiver model (two windows, characterised on the declared input
  waveform) misses the driven node's slew behind a drive-1 or drive-8
  inverter through 10 kOhm into a lightly loaded cell, where the pin's edge
  decelerates far more than the declared shape (`cs_inv_1` A rising -9.01 %
  at tt, -5.38 % at ff; `cs_aoi22_1` B1 -8.17 % at ff), and on `cs_inv_8` the
  drive-8 inverter's unresisted edge (-3.00 ps at tt); a window 2 to 100 %
  was worse than to 80 % at every condition tried (issue 17). Those pins'
  receiver groups are left out at those corners (UNMET.md); the others meet
  delay and slew within 5 % or 2 ps under every documented driver. Ideal
  ramps through 1 to 10 kOhm (reported, not gated) show node delays -21.8
  to +6.2 %.
- Whole paths: the generated chain of the written cells (`sample_chain`) is
  within -4.32 to +2.40 % at tt in both analyses (run tt-20261218T093823-6167). On `shift` (which places
  `cs_inv_8`, so not checked while that cell is left out) the library as
  measured missed 10 % on its `y4` paths at every corner: two or three
  `cs_nand3_1` inputs switch together on reconvergent paths, which no
  single-input arc models (min late up to +19.1 % at ff, max early -11.3 %
  without the ranges). With the ranges written, min was early on other
  paths too (-13.4 % at tt), from the ranges' minimum ends.
- The single `rise/fall_capacitance` of `cs_inv_8` (window 1 at the
  representative condition, a 23 ps edge) meets no single driver: behind a
  drive-8 inverter -5.8 % rising, behind a drive-1 inverter through 1 kOhm
  -15.8 / -12.6 % at tt. The 205 ps edge of the weak driver lets the 8x
  output move during the swing. Its receiver tables cover both, but the
  cell cannot be written without a single value: it is left out.
- A pin on a transmission gate's diffusion (`cs_mux2_1` A0, A1; issue 18's
  `run -all`) has no
  single capacitance: its delay-equivalent cap moves by 149 to 264 % over
  the documented drivers (a gate pin of the same cell 23 to 63 %), and
  behind the replay's weak and strong drivers its falling figures are 25 %
  apart at every corner; the two-segment receiver model holds through
  1 kOhm and misses behind 10 kOhm. On whole paths, as characterised (data
  pins on ideal sources, S->X's default group non_unate as issue 18 asks),
  the select arc is 12 to 16 % fast when a drive-1 cell holds the data pin,
  and max analysis +27 to +38 % slow on S rising -> X falling: the cell is
  left out at every corner (docs/mux2.md, UNMET.md).
- A stack's internal node remembers the last edge (measured in issue 27): an independent run of
  `cs_aoi22_1` A1->Y cell_rise at tt gave 94.12 ps from a steady input (the
  written 94.02 ps) and 89.97 ps right after a preceding edge (4.5 % faster,
  FIELD-NOTES). Every table, and every whole-path deck, times an edge from a
  steady input (the DC point of the side state): the slower start. On a
  whole path, measured once on edited copies of the main job's path
  decks (tt, `sample_chain`, a through `cs_inv_1`, the `cs_nand3_1` stack
  and the `cs_aoi22_1` stack, each side state): a full input pulse ending
  450 ps before the timed edge made the fastest state 1.43 % earlier on
  `a rise -> y fall` (172.52 against 175.02 ps) and 0.84 % on
  `a fall -> y rise` (245.77 against 247.84 ps); OpenSTA's min arrival
  (175.12 ps) is then 1.5 % late, within the 10 % path bound. Not a gate.
- NLDM tables are characterised on one input shape; a real input's shape
  depends on its driver and wire. On `shift` at tt, `cs_inv_1` rising (its
  input driven straight by a `cs_aoi22_1` output) reads -1.3 % a stage in
  max analysis and -17.6 % in min on ramps, +7.0 % and -8.1 % on the
  declared shape; falling +0.3 / -12.2 % on ramps, +1.9 / -7.2 % now
  (issue 17's `compare`, `reports/waveforms__<LC>.md`, every cell and edge beside ramps).
- AC confirms a held value only where the cell's internal nodes do in AC
  what they do in a transient: on a stacked input held by its side input
  (`tnand2` A, B=0) the stack node is charged through the A device during a
  rising edge but frozen at its leakage-biased DC point in AC at 1 MHz
  (window 2: 1.34 fF transient, 1.41 fF AC, 5.0 %; issue 5); at 1 kHz the node
  follows, and the falling windows then miss by 6.5 % instead. On the
  extracted `cs_nand3_1` (issue 7): -5.2 to -6.4 % (A rising) and +6.9 % (B falling,
  A=C=0, both stack nodes cut off); on today's cells (run tt-20261218T093823-6167 and
  its ss and ff runs) -7.39 % (A rising, tt), -7.60 % (ff), +6.54 % (B falling, ss),
  and `cs_aoi22_1` A1 rising -5.37 to -5.73 %: the class `cap_stack_ac` is widened 2x
  for such inputs, with this reason (`check/widen.tcl`).
- `cs_inv_1` A's single rise and fall capacitance differ by 2.5 % (2.238 / 2.184 fF,
  run tt-20261218T093823-6167; 2.6 % in issue 5), less than
  the 5 % tolerance; the receiver tables differ by far more (window 2: up to
  0.44 fF), and the rise/fall swap fault is planted on them and on the delay
  tables.

## Provenance

Every committed sample carries one comment line, `chargesheet inputs sha256
<64 hex>` (Liberty `/* ... */`, SPICE `* ...`, Verilog and SDF `// ...`): the
sha256 of what it was made from (`flow/provenance.tcl`), the closure the
caches are keyed on. Each file counts by its content under a name relative to
the repository or to `$PDK_ROOT`, never a path of this machine, so a clone
anywhere computes the same line. Per sample (`LC` the kit's corner label,
`tt_025C_1v80`):

| sample | inputs |
|---|---|
| `<cell>.pex.spice` | the sign-off cache's: `cells/<cell>/*`, `cells/{cells,signoff,magic_lib,stack,signoff_cache}.tcl`, the kit's magicrc, tech file, device generators, KLayout DRC deck and Netgen setup; the version lines of magic, netgen and klayout |
| `<cell>__LC.lib` | its netlist's line; `common/`, `kit/`, `decks/` and `decks/templates/`, `pool/`, `measure/`, `fit/`, `flow/cell.tcl`, `flow/flow.tcl`, `write/liberty.tcl`, `write/liberty_tables.tcl`, `write/liberty_waveform.tcl`; `spec/brief.tcl` (whole: an edit to any key makes every Liberty, Verilog and SDF sample stale); the kit's Liberty of the corner and the model include closure `kit::load` names; `ngspice -v` |
| `chargesheet_sky130a__LC.lib` | its cells' Liberty lines; `write/liberty.tcl`, `write/liberty_tables.tcl`, `write/liberty_waveform.tcl`, `write/liberty_read.tcl`, `flow/install.tcl`, `flow/flow.tcl` |
| `chargesheet_sky130a__LC.v` | its cells' Liberty lines; `write/verilog.tcl`, `flow/install.tcl`, `flow/flow.tcl` |
| `<design>__LC.sdf` | the merged library's line; the design (`flow/designs/<design>.v` and `.sdc`); `consume/yosys.tcl`, `consume/genlib.tcl`, `consume/netlist.tcl`, `consume/sta.tcl`, `consume/sdf.tcl`, `write/liberty_read.tcl`, `flow/install.tcl`, `flow/flow.tcl`; `yosys -V`, `sta -version` |

A run records the sums of its cells' samples and its design's SDF as it
starts; `-publish` writes each sample with its line, and refuses, copying
nothing, when a sample of the corner's folder was made from other sums than
the repository gives now (a cell kept from a run before a code change). The
one command that republishes every sample:

    tclsh bin/chargesheet run -all -publish

`tests/provenance.test` recomputes every line, for every committed sample,
cell and corner, and checks each corner's set is whole (about 1 s in issue 14, no
simulation: file sums and the tools' version commands); it fails naming each
stale, unstamped or missing sample and that command. On a copy of the
repository's files it stamps the samples afresh (passes), takes one line out
(fails, naming that file), and appends a comment to `measure/measure.tcl`:
every Liberty, the Verilog models and the SDF are then stale, the netlists
not. The line is a comment to every reader (`tests/samples.test`: our
Liberty reader, OpenSTA on Liberty and SDF, Yosys, Icarus, ngspice). Decks on
a committed netlist take `flow::sample_netlist` (the file without its line,
where the main job keeps a fresh extraction), so they share the main job's
cache keys.

**Samples outside the CI sample** (every committed cell and corner not in
`spec/brief.tcl`'s `ci_sample`; today `cs_inv_8` and `cs_nand3_1` at tt
and ff, and `cs_inv_8`, `cs_nand3_1` and `cs_aoi22_1` at ss) get
in CI what needs no characterisation (`tests/samples.test`): OpenSTA reads the
sample with no warning, its header is the kit's (thresholds, derate, units,
operating conditions: the comparison `merge_liberty` makes) and the spec's,
Yosys maps a small design with it, and a spot check against the independent
deck (`check::arc_points -midpoints 2`: two midpoints per arc and edge, on the
grid's diagonal, every sensitising state, on `samples/<cell>.pex.spice`) holds
the written tables' bilinear values to the worst state there (5 % or 2 ps,
5 % or 0.05 fF). Cold, 2 cores, at tt in issue 14: `cs_inv_8` 0.6 s (2 decks, 16 table points,
worst cell_fall -2.86 %), `cs_nand3_1` 1.3 s (6 decks, 48 points, worst
rise_transition +3.00 %).

## Tests

`tclsh tests/all.tcl ?pattern ...?` runs every `.test` file (beside each
package, and `tests/`) in pipeline order, each in its own tclsh, counts a
skipped test as failed, and ends with `N passed, N failed`. Test inputs the
project writes itself are in `tests/cases/`; files taken from elsewhere in
`tests/fixtures/`. `.ci/run` runs the same command with an empty HOME, prints
UNMET.md and the summary line.

- `tests/committed.test`: every committed file holds no path of this
  machine and no words saying a person made it; the committed reports keep
  their size (summary pages under 20 kB, SVGs under 60 kB).
- `tests/mutants.test`: the planted code bugs, `tests/cases/mutants/*.patch`
  (each a unified diff whose first line says it is a deliberate test bug and
  whose `guarded by:` lines name the tests that must catch it):
  `tests/mutant.tcl` applies each to a copy of the tree and runs the tests
  it names there, which must fail on value (a test that fails by an error,
  a patch that no longer applies or a guard that does not run fails this
  file). `tclsh tests/mutant.tcl PATCH` runs one.
- `tests/provenance.test`: every committed sample's provenance line against
  its inputs now, each corner's set whole; on a copy, a stale and an
  unstamped sample fail naming the republish command (no simulation).
- `tests/state_dependent.test`: the state-dependent arcs on the CI sample: a `when`
  group per sensitising state (structure), the planted faults (swapped
  `when`, the default from the fastest state, an `sdf_cond` against its
  `when`), OpenSTA's min and max against the written groups, the SDF's COND
  entries annotated group by group (and lost in OpenSTA's own write order),
  Icarus per side state on the models.
- `tests/samples.test`: the samples outside the CI sample: OpenSTA reads,
  header, Yosys maps, spot check of two midpoints per arc and edge; every
  reader ignores the provenance line.
- `tests/left_out.test`: UNMET.md's "Left out of the library" against the
  CI sample's run at each corner (every model left out listed, every listed
  model of its cells left out, none of them in the written library, each
  row naming the run's worst gate and figure); planted: a listed model the
  run wrote, each left-out model unlisted in turn, and `cs_inv_1`'s
  cell_fall written x1.06 at tt and at ff (its midpoint gate misses, the
  cell leaves, the run's left-out gate fails), beside the same at x1.
- `tests/faults_mux2.test`: the MUX2's (`cs_mux2g_1`) faults on its model as measured:
  S's rising and falling receiver tables swapped (its single values differ
  by less than the tolerance: the test says so with the figures), S->X's
  group of one state under the other's `when`, S->X's two groups under each
  other's timing_sense, A0->X written negative_unate, each caught on value
  on its own arc; one S->X group dropped, or both of one sense, caught by the
  count of states no group (or two) holds.
- `tests/spine.test`: every gate of the CI sample's main job at each of its
  corners is a test and must pass, and every stage's gates are present for
  every cell written (a pin's receiver gates only where its receiver model
  is written).

`tests/ledger.test` holds UNMET.md's "Not built yet" table and the "So far"
paragraph above to the ledger (`ledger` in spec/brief.tcl): one test per
deliverable, named by its id, built or not as the project's files, tests and
the main job's gates show.

**The CI sample's main job runs once per test session.** `spec/brief.tcl`
names the sample CI characterises from cold with every check (`ci_sample`,
corner -> cells: `cs_inv_1`, `cs_aoi22_1` and `cs_einvp_1` at tt (the
tri-state inverter is written at tt only), `cs_inv_1` at ss, `cs_inv_1`,
`cs_aoi22_1` and `cs_mux2g_1` at ff: one cell of each arc kind, each on its
committed design, and each corner the library holds). `tests/all.tcl` runs its main job before the first test
file that reads it, and hands the result to the test files
(`CHARGESHEET_SAMPLE_RESULT`, the run's `result.tcl` per corner); every
test that needs a main-job result (`tests/spine.test`, `tests/faults.test`,
`check/path.test`) takes it from `flow::sample_result`, which runs the job
itself when a file runs alone. Cache keys are content-addressed, so a test
that renders one of its decks again reuses the entry. The runner prints each
file's wall time as it ends and a table of them, with the main job's, before
the summary line.

**CI budget** (2 cores, measured on this host with `taskset` on 2 cores,
from a fresh clone with an empty build folder and HOME; the host's speed
moves by 20 to 40 % within hours, so each figure is a range):

- CI, within the brief's 60 min: `.ci/run` on a clean clone with an empty
  HOME took 813 s (13.6 min, 1,227 tests) on 2 cores in issue 15, of which the CI sample's
  main job 445 s: tt 385 s (`cs_inv_1` and `cs_aoi22_1`, cold, with
  sign-off), ss 32 s and ff 27 s (`cs_inv_1`, its sign-off from the tt run's
  cache: no corner changes a layout); the rest 368 s (`tests/runs.test` 88
  s, `cells/signoff.test` 57 s, every other file at most 29 s). A copy run
  in a slower half hour took 924 s (main job 496 s). In issue 14 (7 x 7
  tables, tt only) the main job took 252 to 291 s and CI 375 to 664 s.
  Issue 16 (`when` groups, `consume/`) added 144 tests and no ngspice run
  (each group is checked on the transients the worst state already needs):
  a clean clone then took 1,122 s (18.7 min, 1,373 tests; main job 581 s,
  tt 509 s) in an hour when other runs shared the host. Issue 17 (the
  declared input waveform: each input edge lasts 3.2 times its transition
  where a ramp lasted 1.67, and two fault tests simulate the midpoints of
  `cs_inv_1` again on other waveforms): 1,326 s (22.1 min, 1,380 tests;
  main job 749 s: tt 645 s, ss 58 s, ff 46 s). Issue 18 (`cs_mux2_1` joins
  the sample at tt, its design `muxtree`): 1,463 s (24.4 min, 1,626 tests)
  on a clean clone of 8129d8b; main job 1,158 s: tt 1,105 s, ss 25 s, ff
  28 s. The MUX2 costs about 720 s at tt: three arcs in two states each, a
  transient about 4x an inverter's, the muxtree's 16 path decks. Issue 19
  (`cs_einvp_1` joins the sample at tt with its design `tribus`; the MUX2's
  sample moves to ff, where `cs_aoi22_1` joins it for `muxtree`): 1,712 s
  (28.5 min, 2,269 tests) on a clean clone of cc47105; main job 1,411 s:
  tt 390 s (`cs_inv_1`, `cs_aoi22_1`, `cs_einvp_1`, `tribus`'s 64 paths),
  ss 23 s, ff 998 s (`cs_inv_1`, `cs_aoi22_1`, `cs_mux2_1`, `muxtree`). Issue 28 (tests and planted code bugs, no new
  simulation beyond a few DRC runs; `tests/mutants.test` 32 s): 3,100 s
  (51.7 min, 2,411 tests) on a clean clone of its first candidate; main job
  2,592 s: tt 720 s, ss 35 s, ff 1,837 s, in an hour when the host
  reference (`bench/speed.tcl`: one process loading the models, an
  operating point) was 0.395 s, against 0.17 to 0.29 s in issues 13 to 19:
  the main job on the same decks took 1,700 s in issue 19.
- Cost per sampled cell and corner, cold, in issue 15: `cs_inv_1` about 30 s; `cs_aoi22_1`
  about 400 s at tt (13 slews x 11 loads in each of its table decks,
  then 144 midpoints per table and state in the independent check, about
  half of it), where it was about 125 s on 7 x 7 tables. The table axes
  (issue 15) cost 3.4x the NLDM points and 4x the midpoints.
- A committed cell outside the sample is checked without characterisation
  (OpenSTA reads it, header and provenance, Yosys maps it, a spot check of
  two off-grid points per arc and edge against an independent deck):
  `tests/samples.test` took 20 s in issue 15 for the seven cell samples it then
  checked outside the CI sample: about 3 s per cell and corner. The budget
  below counts 10 s for the cells with more arcs (MUX2, tri-state, latch)
  until they are measured.
- The planned library, 10 cells x 3 corners committed: the sample holds one
  cell of each arc kind at tt and `cs_inv_1` at ss and ff (every corner,
  the cheapest cell). 430 s for the other tests + 90 s for `cs_inv_1` at
  three corners + 400 s for `cs_aoi22_1` + 25 x 10 s outside the sample =
  1,170 s, which leaves 1,530 s of the 45 min for the MUX2, the tri-state
  inverter and the latch at tt: about 500 s each, 1.25x `cs_aoi22_1`. The
  MUX2 took about 720 s (above). Redone with issue 19's sample (the MUX2
  with `cs_aoi22_1` at ff, the tri-state inverter with `cs_aoi22_1` at tt):
  1,712 s in all, which leaves about 1,000 s of the 45 min (and 1,900 s of
  the brief's 60) for the latch. A sequential cell has more arcs, so its
  cost is to be measured when it is built and this sum redone; the first
  lever is the midpoint check's share (a midpoint per table interval and
  state).
