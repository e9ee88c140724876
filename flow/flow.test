package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The main job's choice of design (no tool runs): the design of flow/designs
# whose cells are exactly the sample's, else a generated chain (chain.tcl;
# its mapping is tested in flow/chain.test).

package require chargesheet::flow

set gen [::chargesheet::common::build tests flow designs]
file delete -force $gen

test flow-design-1 {the four cells, in any order, get shift, the design using every one of them} -body {
    list [dict get [::chargesheet::flow::design_for {cs_inv_1 cs_inv_8 cs_nand3_1 cs_aoi22_1}] top] \
        [dict get [::chargesheet::flow::design_for {cs_aoi22_1 cs_inv_1 cs_nand3_1 cs_inv_8}] top]
} -result {shift shift}

test flow-design-2 {cs_inv_1 alone gets the inverter chain; both designs of flow/designs are there} -body {
    set d [::chargesheet::flow::design_for {cs_inv_1}]
    list [dict get $d top] [dict get $d generated] [file exists [dict get $d verilog]] [file exists [dict get $d sdc]] \
        [file exists [dict get [::chargesheet::flow::design_for {cs_aoi22_1 cs_inv_1 cs_nand3_1 cs_inv_8}] verilog]]
} -result {chain 0 1 1 1}

test flow-design-2b {the CI sample's MUX2 corner (cs_inv_1, cs_aoi22_1, cs_mux2g_1), in any order, gets muxtree, which must map its six muxes onto cs_mux2g_1} -body {
    set d [::chargesheet::flow::design_for {cs_mux2g_1 cs_inv_1 cs_aoi22_1}]
    list [dict get $d top] [dict get $d generated] [dict get $d instances] \
        [dict get [::chargesheet::flow::design_for {cs_inv_1 cs_aoi22_1 cs_mux2g_1}] top]
} -result {muxtree 0 {cs_mux2g_1 6} muxtree}

test flow-design-2t {the CI sample's tri-state corner (cs_inv_1, cs_aoi22_1, cs_einvp_1), in any order, gets tribus, which must map its four drivers onto cs_einvp_1} -body {
    set d [::chargesheet::flow::design_for {cs_einvp_1 cs_inv_1 cs_aoi22_1}]
    list [dict get $d top] [dict get $d generated] [dict get $d instances] \
        [dict get [::chargesheet::flow::design_for [::chargesheet::flow::ci_cells [::chargesheet::flow::sample_corner cs_einvp_1]]] top] \
        [dict get [::chargesheet::flow::design_for [::chargesheet::flow::ci_cells [::chargesheet::flow::sample_corner cs_mux2g_1]]] top]
} -result {tribus 0 {cs_einvp_1 4} tribus muxtree}

test flow-sample-corner {the CI sample's first corner holding a cell; a cell it holds nowhere is an error naming it; -corner with -holding is refused} -body {
    list [::chargesheet::flow::sample_corner cs_inv_1] [::chargesheet::flow::sample_corner cs_einvp_1] \
        [::chargesheet::flow::sample_corner cs_mux2g_1] \
        [catch {::chargesheet::flow::sample_corner cs_inv_8} m1] $m1 \
        [catch {::chargesheet::flow::sample_result -corner tt -holding cs_inv_1} m2] $m2
} -result {tt tt ff 1 {flow: the CI sample holds cs_inv_8 at no corner (spec/brief.tcl ci_sample)} 1 {flow::sample_result: -corner or -holding, not both}}

test flow-fmt-classes {every gate class of spec/brief.tcl limits is reported in a unit (ps, fF or %), none as a bare number} -body {
    package require chargesheet::check
    set out {}
    foreach class [dict keys [dict get [::chargesheet::check::spec] limits]] {
        if {![regexp { (ps|fF|%)$} [::chargesheet::flow::fmt $class 1e-12]]} { lappend out $class }
    }
    set out
} -result {}

test flow-design-2c {the muxtree instance gate: six cs_mux2g_1 pass; five or seven (one mux mapped onto other cells, or one added) and none fail by the count} -body {
    lmap mapped {{cs_mux2g_1 6 cs_inv_1 4} {cs_mux2g_1 5 cs_inv_1 6} {cs_mux2g_1 7} {cs_inv_1 4}} {
        ::chargesheet::check::gates -clear
        ::chargesheet::flow::instances_gates muxtree {cs_mux2g_1 6} $mapped
        set g [lindex [::chargesheet::check::gates] 0]
        list [dict get $g got] [dict get $g pass]
    }
} -result {{0 1} {1 0} {1 0} {6 0}}

test flow-design-3 {a sample that is not exactly the cells of a design in flow/designs (a single cell, two of the CI sample's cells at tt, three of the four) gets a generated chain, written where asked} -body {
    lmap cells {cs_inv_8 cs_nand3_1 cs_aoi22_1 {cs_inv_1 cs_aoi22_1} {cs_inv_1 cs_inv_8 cs_nand3_1}} {
        set d [::chargesheet::flow::design_for $cells -dir [file join $gen [join $cells -]]]
        list [dict get $d top] [dict get $d generated] \
            [expr {[file dirname [dict get $d verilog]] eq [file join $gen [join $cells -]]}] \
            [file exists [dict get $d sdc]]
    }
} -result [lrepeat 5 {sample_chain 1 1 1}]

test flow-design-4 {after sign-off: the design of the cells left; none left, none and no gate; a cell that cannot be chained, none and a failing gate naming it} -body {
    set kit [::chargesheet::kit::load -corner tt]
    set cases [::chargesheet::common::root tests cases cells]
    ::chargesheet::check::gates -clear
    set a [dict get [::chargesheet::flow::design_left {cs_inv_1} $kit [file join $gen left]] top]
    set a2 [dict get [::chargesheet::flow::design_left {cs_nand3_1} $kit [file join $gen left]] top]
    set b [::chargesheet::flow::design_left {} $kit [file join $gen left]]
    set n [llength [::chargesheet::check::gates]]
    set c [::chargesheet::flow::design_left {cs_inv_1 cs_inv_1} $kit [file join $gen left2]]
    set g [lindex [::chargesheet::check::gates] end]
    list $a $a2 $b $n $c [dict get $g pass] [string match "*cs_inv_1, cs_inv_1 name a cell twice*" [dict get $g note]]
} -result {chain sample_chain {} 0 {} 0 1}

set state_note "one instance per cell with when groups, every side state, no SDF"

# states written st -- the gates states_gates records for a written
# library of cells a and b (an arc with when groups each) and c (none),
# with Icarus's compared edges of the cells named in `cells`.
proc states {cells {mismatches 0}} {
    set g {{when B sdf_cond B cell_rise {{1e-11}}}}
    set written [dict create cells [list \
        [dict create name a arcs [list [dict create from A to Y when_groups $g]]] \
        [dict create name b arcs [list [dict create from A to Y] [dict create from B to Y when_groups $g]]] \
        [dict create name c arcs [list [dict create from A to Y]]]]]
    set edges [lmap n $cells { dict create cell $n from A to Y }]
    ::chargesheet::check::gates -clear
    ::chargesheet::flow::states_gates $written [dict create compared [llength $edges] mismatches $mismatches edges $edges]
    lmap g [::chargesheet::check::gates] { list [dict get $g got] [dict get $g pass] [dict get $g note] }
}

test flow-states-gate {the Icarus state-dependent gate: every cell with when groups compared passes; nothing compared, or one cell (b) with no edge while the other has, fails naming the cells (fails when nothing compared passes quietly); a mismatch fails; no when group written, no gate} -body {
    set none [dict create cells [list [dict create name c arcs [list [dict create from A to Y]]]]]
    ::chargesheet::check::gates -clear
    ::chargesheet::flow::states_gates $none {compared 0 mismatches 0 edges {}}
    set n [llength [::chargesheet::check::gates]]
    list [states {a b a}] [states {}] [states {a}] [lrange [lindex [states {a b} 1] 1] 0 1] $n
} -result [list [list {0 1 {}} [list 0 1 $::state_note]] \
    [list {2 0 {no edge of a, b in Icarus's output}} [list 0 1 $::state_note]] \
    [list {1 0 {no edge of b in Icarus's output}} [list 0 1 $::state_note]] {1 0} 0]

test flow-design-5 {an empty sample is an error} -body {
    ::chargesheet::flow::design_for {}
} -returnCodes error -result {flow::design_for: no cell given}

# ---- run -all: the jobs it makes (argument handling; no run)

proc jobs {args} {
    ::chargesheet::flow::run_jobs [::chargesheet::flow::cli_options run $args]
}

test flow-all-1 {run -all: one main job per corner of the corner table (spec/brief.tcl corners), every cell of the spec that has a description} -body {
    list [jobs -all] [dict keys [::chargesheet::kit::corners]]
} -result {{{-cells {cs_inv_1 cs_inv_8 cs_nand3_1 cs_aoi22_1 cs_mux2_1 cs_mux2g_1 cs_einvp_1} -corner tt} {-cells {cs_inv_1 cs_inv_8 cs_nand3_1 cs_aoi22_1 cs_mux2_1 cs_mux2g_1 cs_einvp_1} -corner ss} {-cells {cs_inv_1 cs_inv_8 cs_nand3_1 cs_aoi22_1 cs_mux2_1 cs_mux2g_1 cs_einvp_1} -corner ff}} {tt ss ff}}

test flow-all-2 {-all -corner C: every cell at C only (C either name, the job gets the short one); without -all, the options as given} -body {
    list [jobs -all -corner ss] [jobs -all -corner ff_n40C_1v95] [jobs -cells cs_inv_8] \
        [jobs -cells {cs_inv_1 cs_aoi22_1} -corner tt] [jobs]
} -result {{{-cells {cs_inv_1 cs_inv_8 cs_nand3_1 cs_aoi22_1 cs_mux2_1 cs_mux2g_1 cs_einvp_1} -corner ss}} {{-cells {cs_inv_1 cs_inv_8 cs_nand3_1 cs_aoi22_1 cs_mux2_1 cs_mux2g_1 cs_einvp_1} -corner ff}} {{-cells cs_inv_8}} {{-cells {cs_inv_1 cs_aoi22_1} -corner tt}} {{}}}

test flow-all-3 {-all with -cells is a usage error: exit 2, one line naming both} -body {
    set bin [::chargesheet::common::root bin chargesheet]
    set rc 0
    if {[catch {exec [info nameofexecutable] $bin run -all -cells cs_inv_1 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc [string map {"\nchild process exited abnormally" ""} $out]
} -result {2 {chargesheet run: -all and -cells exclude each other (-all runs every cell of the spec)}}

test flow-all-4 {all_cells: the ledger's own cells that have a description, in its order, a cell without one left out} -body {
    set spec [::chargesheet::check::spec]
    set saved $::chargesheet::common::spec
    dict set spec ledger [dict create cell.cs_inv_1 {kind cell} format.spef {kind format} \
        cell.cs_einv_1 {kind cell} calib.o21ai_2.plain {kind calibration} cell.cs_aoi22_1 {kind cell}]
    set ::chargesheet::common::spec $spec
    set r [list [::chargesheet::flow::spec_cells] [::chargesheet::flow::all_cells]]
    set ::chargesheet::common::spec $saved
    set r
} -result {{cs_inv_1 cs_einv_1 cs_aoi22_1} {cs_inv_1 cs_aoi22_1}}

test flow-all-5 {--help names -all} -body {
    regexp -line {^\s+-all\s+the whole library: every cell spec/brief.tcl names} [::chargesheet::flow::help_text]
} -result 1

# ---- -corner: either name of the corner (kit::corner_name); the short one
# in results, folders and jobs. No job runs.

test flow-corner-1 {the main job's options take the kit's Liberty corner for its short name: prepare (what run does before any tool) gives ss and the ss kit} -body {
    set p [::chargesheet::flow::prepare -cells cs_inv_1 -corner ss_100C_1v60]
    list [dict get $p corner] [dict get $p kit corner] [dict get $p kit library_name] \
        [dict get [::chargesheet::flow::prepare -cells cs_inv_1 -corner ss] corner]
} -result {ss ss sky130_fd_sc_hd__ss_100C_1v60 ss}

test flow-corner-2 {an unknown corner is an input error (the command line's exit 2) naming it and every corner by both names} -body {
    list [catch {::chargesheet::flow::prepare -cells cs_inv_1 -corner xx} msg opts] $msg [dict get $opts -errorcode] \
        [catch {jobs -all -corner xx} msg2 opts2] [dict get $opts2 -errorcode] [expr {$msg2 eq $msg}] \
        [catch {::chargesheet::flow::load -corner xx} msg3 opts3] [dict get $opts3 -errorcode] [expr {$msg3 eq $msg}]
} -result {1 {unknown corner xx (known: tt (tt_025C_1v80), ss (ss_100C_1v60), ff (ff_n40C_1v95))} {CHARGESHEET INPUT} 1 {CHARGESHEET INPUT} 1 1 {CHARGESHEET INPUT} 1}

test flow-corner-3 {the command line: run -corner ss_100C_1v60 resolves to ss before any tool runs (prepare stubbed: no job); an unknown corner exits 2 with the message on one line} -setup {
    set saved [expr {[info exists ::env(CHARGESHEET_BUILD)] ? [list $::env(CHARGESHEET_BUILD)] : {}}]
    set ::env(CHARGESHEET_BUILD) [::chargesheet::common::build tests flow cli]
    rename ::chargesheet::flow::run_in ::chargesheet::flow::run_in_unstubbed
    proc ::chargesheet::flow::run_in {run p} { throw {CHARGESHEET INPUT} "stub: [dict get $p corner] in [file tail [file dirname [dict get $run dir]]]/[lindex [split [file tail [dict get $run dir]] -] 0]" }
} -body {
    set r [::chargesheet::flow::main [list run -cells cs_inv_1 -corner ss_100C_1v60 -quiet]]
    set bin [::chargesheet::common::root bin chargesheet]
    set rc 0
    if {[catch {exec [info nameofexecutable] $bin run -corner xx 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $r $rc [string map {"\nchild process exited abnormally" ""} $out]
} -cleanup {
    rename ::chargesheet::flow::run_in {}
    rename ::chargesheet::flow::run_in_unstubbed ::chargesheet::flow::run_in
    if {[llength $saved]} { set ::env(CHARGESHEET_BUILD) [lindex $saved 0] } else { unset ::env(CHARGESHEET_BUILD) }
} -output "" -errorOutput "chargesheet run: stub: ss in runs/ss\n" -result {2 2 {chargesheet run: unknown corner xx (known: tt (tt_025C_1v80), ss (ss_100C_1v60), ff (ff_n40C_1v95))}}

test flow-corner-4 {-corner in --help: either name, the known corners by both} -body {
    regexp -line {^\s+-corner CORNER\s+corner of the kit \(default: tt\) \(either name; known: tt \(tt_025C_1v80\), ss \(ss_100C_1v60\), ff \(ff_n40C_1v95\)\)$} [::chargesheet::flow::help_text]
} -result 1

cleanupTests
