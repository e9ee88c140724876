# Tests and CI

    tools/setup.sh && tclsh tests/all.tcl
    tclsh tests/all.tcl ?pattern ...?
    tclsh tests/all.tcl -file NAME.test

`tests/all.tcl` runs every `.test` file (beside each package, and in
`tests/`) in pipeline order, each in its own tclsh. It counts a skipped test
as failed, prints each file's wall time as it ends and a table of them, with
the main job's, and ends with `N passed, N failed` (exit status 1 on any
failure). `-file NAME.test` runs the files of that name in every folder.
Test inputs the project writes itself are in `tests/cases/`; files taken
from elsewhere in `tests/fixtures/`.

**CI** is `.ci/run`: the same command, `tools/setup.sh && tclsh
tests/all.tcl`, with an empty HOME and `LC_ALL=C.UTF-8`; it prints UNMET.md
and the summary line, and its exit status is the tests'. The brief's budget
is 60 minutes on 2 cores.

## The CI sample's main job runs once per test session

`spec/brief.tcl` names the sample CI characterises from cold with every
check (`ci_sample`, corner -> cells): `cs_inv_1`, `cs_aoi22_1` and
`cs_einvp_1` at tt, `cs_inv_1`
at ss, `cs_inv_1`, `cs_aoi22_1` and `cs_mux2g_1` at ff: one cell of each arc
kind, each on its committed design (`tribus`, `chain`, `muxtree`), and each
corner the library holds.

- `tests/all.tcl` runs its main job before the first test file that reads
  it, and hands the result to the test files (`CHARGESHEET_SAMPLE_RESULT`,
  the run's `result.tcl` per corner).
- Every test that needs a main-job result (`tests/spine.test`,
  `tests/faults.test`, `check/path.test`, `tests/ledger.test`, ...) takes it
  from `flow::sample_result`, which runs the job itself when a file runs
  alone.
- Cache keys are content-addressed, so a test that renders one of its decks
  again reuses the entry.

## What the test files hold

- `tests/spine.test`: every gate of the CI sample's main job at each of its
  corners is a test and must pass, and every stage's gates are present for
  every cell written (a pin's receiver gates only where its receiver model
  is written), three-state groups included; and every table the merged
  library writes (each timing group, `when` groups and three-state groups
  included; a scalar is not looked for) has its midpoint gate
  (`check/presence.tcl`, unit-tested in `check/presence.test`, also on the
  three-state check's own output with its decks stood in for).
- `tests/faults.test`: the planted faults ([checks.md](checks.md), "Planted
  faults").
- `tests/faults_mux2.test`: the MUX2's (`cs_mux2g_1`) faults on its model
  as measured: S's rising and falling receiver tables swapped (its single
  values differ by less than the tolerance: the test says so with the
  figures), S->X's group of one state under the other's `when`, S->X's two
  groups under each other's timing_sense, A0->X written negative_unate,
  each caught on value on its own arc; one S->X group dropped, or both of
  one sense, caught by the count of states no group (or two) holds.
- `tests/faults_tristate.test`: the tri-state inverter's faults
  ([tristate.md](tristate.md)).
- `tests/state_dependent.test`: the state-dependent arcs on the CI sample:
  a `when` group per sensitising state (structure), the planted faults
  (swapped `when`, the default from the fastest state, an `sdf_cond`
  against its `when`), OpenSTA's min and max against the written groups,
  the SDF's COND entries annotated group by group (and lost in OpenSTA's own
  write order), Icarus per side state on the models.
- `tests/left_out.test`: UNMET.md's "Left out of the library" against the
  CI sample's run at each corner (every model left out listed, every listed
  model of its cells left out, none of them in the written library, each
  row naming the run's worst gate and figure); planted: a listed model the
  run wrote, each left-out model unlisted in turn, and `cs_inv_1`'s
  cell_fall written x1.06 at tt and at ff (its midpoint gate misses, the
  cell leaves, the run's left-out gate fails), beside the same at x1.
- `tests/samples.test`: the samples outside the CI sample
  ([provenance.md](provenance.md)): OpenSTA reads, header, Yosys maps, spot
  check of two midpoints per arc and edge; every reader ignores the
  provenance line.
- `tests/provenance.test`: every committed sample's provenance line against
  its inputs now, each corner's set whole; on a copy, a stale and an
  unstamped sample fail naming the republish command (no simulation).
- `tests/corners.test`: the one OpenSTA session over the three corners on
  the committed samples ([command-line.md](command-line.md)).
- `tests/ledger.test`: UNMET.md's "Not built yet" table and README's "So
  far" paragraph held to the ledger (`ledger` in spec/brief.tcl): one test
  per deliverable, named by its id, built or not as the project's files,
  tests and the main job's gates show.
- `tests/docs_figures.test`: README's and `docs/`'s generated figure blocks
  equal what `flow/docs_figures.tcl` makes from the committed reports; every
  figure in a sentence or table row that names a run id appears in the
  committed report that names that run, and a run id no committed report
  names fails (`docs/history.md` alone is not checked). Planted on copies: a
  changed figure in a block and in a sentence, an unknown run id.
- `tests/committed.test`: every committed file holds no path of this machine
  and no words saying a person made it; the committed reports keep their
  size (summary pages under 20 kB, SVGs under 60 kB).
- `tests/mutants.test`: the planted code bugs, `tests/cases/mutants/*.patch`
  (each a unified diff whose first line says it is a deliberate test bug and
  whose `guarded by:` lines name the tests that must catch it).
  `tests/mutant.tcl` applies each to a copy of the tree and runs the tests
  it names there, which must fail on value (a test that fails by an error,
  a patch that no longer applies or a guard that does not run fails this
  file). `tclsh tests/mutant.tcl PATCH` runs one.
- `tests/spec.test`: SDC, thresholds, derate, limits, the corner table and
  the corner-RC pairs in use against the spec.
- `tests/setup.test`: `tools/setup.sh` plants each tool one step below its
  minimum (fails naming both versions); a tool missing from PATH whose
  Debian package is new enough is installed, once; one whose package is
  older, or that Debian does not serve (Magic, the kit), fails naming the
  tool and the version needed; with every tool on PATH nothing is asked of
  Debian. What Debian 13 served, read with `apt-cache policy` on
  2026-12-19 (the header of `tools/setup.sh`):

  | tool | Debian 13 package | minimum | taken |
  |---|---|---|---|
  | ngspice | ngspice 44.2 | 45 | no, older |
  | magic | none | 8.3.629 | no: build Magic |
  | netgen | netgen-lvs 1.5.133 (Debian's `netgen` is a mesher) | 1.5.321 | no, older |
  | klayout | klayout 0.30.0 | 0.30 | yes |
  | sta (OpenSTA) | opensta, a 2019 snapshot | 3.1.0 | no, older |
  | yosys | yosys 0.52 | 0.69 | no, older |
  | iverilog, vvp | iverilog 12.0 | 13.0 | no, older |
  | `$PDK_ROOT/sky130A` | none | present | no: open_pdks |
- `tests/runs.test`: run folders, the install lock, two runs side by side,
  a killed run ([command-line.md](command-line.md), "Run folders").

## The CI budget

60 minutes on 2 cores, from a fresh clone with an empty build folder and
HOME. The host's speed moves by 20 to 40 % within hours, so each measured
figure is a range; every `.ci/run` measured so far, with the issue that
measured it, is in [history.md](history.md), "CI".

- **What costs.** The CI sample's main job is most of it: each sampled cell
  is characterised from cold with every check, and its design's whole paths
  are simulated. A committed cell outside the sample costs seconds
  (`tests/samples.test`: a spot check, no characterisation; 20 s in issue
  15 for the seven cell samples it then checked, about 3 s per cell and
  corner). The other test files cost minutes in all (`tests/runs.test` and
  `cells/signoff.test` the longest).
- **Per sampled cell and corner**, cold, in issue 15: `cs_inv_1` about 30 s;
  `cs_aoi22_1` about 400 s at tt (13 slews x 11 loads in each of its table
  decks, then 144 midpoints per table and state in the independent check,
  about half of it), where it was about 125 s on 7 x 7 tables. The table
  axes (issue 15) cost 3.4x the NLDM points and 4x the midpoints. The MUX2
  (`cs_mux2_1`, issue 18) cost about 720 s at tt: three arcs in two states
  each, a transient about 4x an inverter's, `muxtree`'s 16 path decks.
- **What is left for the latch.** The last measured `.ci/run` (issue 28) is
  within the 60 minutes with little to spare, in an hour when the host was
  slow ([history.md](history.md), "CI"). A sequential cell has more arcs,
  so its cost is to be measured when it is built and the sum redone. The
  first lever is the midpoint check's share (a midpoint per table interval
  and state).
