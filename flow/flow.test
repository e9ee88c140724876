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

test flow-design-2 {cs_inv_1 alone gets the inverter chain; both hand-written designs are in flow/designs} -body {
    set d [::chargesheet::flow::design_for {cs_inv_1}]
    list [dict get $d top] [dict get $d generated] [file exists [dict get $d verilog]] [file exists [dict get $d sdc]] \
        [file exists [dict get [::chargesheet::flow::design_for {cs_aoi22_1 cs_inv_1 cs_nand3_1 cs_inv_8}] verilog]]
} -result {chain 0 1 1 1}

test flow-design-3 {a sample that is not exactly a hand-written design's cells (a single cell, the CI sample, three of the four) gets a generated chain, written where asked} -body {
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

test flow-design-5 {an empty sample is an error} -body {
    ::chargesheet::flow::design_for {}
} -returnCodes error -result {flow::design_for: no cell given}

# ---- run -all: the jobs it makes (argument handling; no run)

proc jobs {args} {
    ::chargesheet::flow::run_jobs [::chargesheet::flow::cli_options run $args]
}

test flow-all-1 {run -all: one main job per corner of spec/brief.tcl, every cell of the spec that has a description} -body {
    list [jobs -all] [llength [jobs -all]] [::chargesheet::flow::spec_corners] \
        [expr {[llength [jobs -all]] == [llength [::chargesheet::flow::spec_corners]]}]
} -result {{{-cells {cs_inv_1 cs_inv_8 cs_nand3_1 cs_aoi22_1} -corner tt}} 1 tt 1}

test flow-all-2 {-all -corner C: every cell at C only; without -all, the options as given} -body {
    list [jobs -all -corner ss] [jobs -cells cs_inv_8] [jobs -cells {cs_inv_1 cs_aoi22_1} -corner tt] [jobs]
} -result {{{-cells {cs_inv_1 cs_inv_8 cs_nand3_1 cs_aoi22_1} -corner ss}} {{-cells cs_inv_8}} {{-cells {cs_inv_1 cs_aoi22_1} -corner tt}} {{}}}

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
    set saved $::chargesheet::check::spec
    dict set spec ledger [dict create cell.cs_inv_1 {kind cell} format.spef {kind format} \
        cell.cs_mux2_1 {kind cell} calib.o21ai_2.plain {kind calibration} cell.cs_aoi22_1 {kind cell}]
    set ::chargesheet::check::spec $spec
    set r [list [::chargesheet::flow::spec_cells] [::chargesheet::flow::all_cells]]
    set ::chargesheet::check::spec $saved
    set r
} -result {{cs_inv_1 cs_mux2_1 cs_aoi22_1} {cs_inv_1 cs_aoi22_1}}

test flow-all-5 {--help names -all} -body {
    regexp -line {^\s+-all\s+the whole library: every cell spec/brief.tcl names} [::chargesheet::flow::help_text]
} -result 1

cleanupTests
