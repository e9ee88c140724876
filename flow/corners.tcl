# chargesheet::flow corners -- the design and files of one OpenSTA session
# over several corners (part of chargesheet::flow, sourced by pkgIndex.tcl).
#
# A library whose corners hold different cells (a cell left out at some
# corners only: docs/checks.md, "Left out of the library") can be timed at every
# corner only on the cells written at all of them: a design with a cell
# that a corner's library lacks does not link there. The session's design
# is the one of those cells (design_for); each corner's SDF is its own
# (published or installed) where its library holds exactly those cells, so
# that its SDF is of that design, and is otherwise written for the session
# from the corner's library (consume::sdf), as the main job writes it.

namespace eval ::chargesheet::flow {}

# session_files files dir -- files: dict corner -> {liberty F sdf F cells
# {CELL ...}} (the cells written there, in the library's order), in the
# session's corner order; dir: a work folder. Result: dict {cells {CELL
# ...} design D netlist F files {C {liberty F sdf F own 0|1} ...}}: the
# cells written at every corner (in the first corner's order), their
# design (design_for's dict), it mapped onto the first corner's library,
# and per corner the library and the SDF of that design (own 1: the
# corner's own SDF; 0: written here). An error naming the corners when no
# cell is written at all of them.
proc ::chargesheet::flow::session_files {files dir} {
    set corners [dict keys $files]
    if {![llength $corners]} { return -code error "flow::session_files: no corner given" }
    set first [lindex $corners 0]
    set common {}
    foreach cell [dict get $files $first cells] {
        set everywhere 1
        foreach c $corners {
            if {$cell ni [dict get $files $c cells]} { set everywhere 0 }
        }
        if {$everywhere} { lappend common $cell }
    }
    if {![llength $common]} {
        return -code error "flow: no cell is written at every corner of the session ([join $corners {, }])"
    }
    file mkdir $dir
    set d [design_for $common -kit [::chargesheet::kit::load -corner $first] -dir [file join $dir design]]
    set m [::chargesheet::consume::yosys_map [dict get $d verilog] [dict get $d top] \
        [dict get $files $first liberty] -build [file join $dir yosys]]
    set out [dict create]
    foreach c $corners {
        set f [dict get $files $c]
        set own [expr {[lsort [dict get $f cells]] eq [lsort $common]}]
        if {$own} {
            set sdf [dict get $f sdf]
        } else {
            set s [::chargesheet::consume::sdf [::chargesheet::kit::load -corner $c] [dict get $m netlist] \
                [dict get $d top] [dict get $f liberty] [dict get $d sdc] -build [file join $dir sdf_$c]]
            set sdf [::chargesheet::common::write_file [file join $dir [dict get $d top]__$c.sdf] [dict get $s text]]
        }
        dict set out $c [dict create liberty [dict get $f liberty] sdf $sdf own $own]
    }
    return [dict create cells $common design $d netlist [dict get $m netlist] files $out]
}
