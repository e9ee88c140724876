# The library at every corner of spec/brief.tcl `corners`, from the
# committed samples (no characterisation): each corner's committed SDF,
# read with its own library and design, annotates every arc with no
# warning; one OpenSTA session reads each corner's merged library and an
# SDF of the design of the cells written at every corner into a corner of
# its own (define_corners; flow::session_files: a corner's own SDF where it
# holds exactly those cells, else one written for the session) with no
# warning and reports each; that design maps onto every corner's library
# alike; and each corner's worst paths in the session equal a session of
# that corner alone (the corners do not leak into each other). A validation of the files'
# consistency, not of their values (those are the main job's gates).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

namespace eval ::corners_test {
    variable build [::chargesheet::common::build tmp corners_test-[pid]]
    file delete -force $build
    file mkdir $build
    variable dir [::chargesheet::common::root samples]
    variable corners [dict keys [::chargesheet::kit::corners]]
    # corner -> {liberty F sdf F top T}: each corner's merged library and
    # the one SDF beside it.
    variable files [dict create]
    foreach c $corners {
        set lc [dict get [::chargesheet::kit::corners] $c liberty]
        set sdfs [glob -nocomplain -directory $dir *__$lc.sdf]
        dict set files $c [dict create liberty [file join $dir chargesheet_sky130a__$lc.lib] \
            sdf [lindex $sdfs 0] top [expr {[llength $sdfs] ? [dict get [::chargesheet::flow::sample_of [lindex $sdfs 0]] top] : ""}]]
    }
}

namespace eval ::corners_test {

test corners-samples {every corner of the spec has its merged library and one SDF of one design in samples/} -body {
    set out {}
    dict for {c f} $files {
        if {![file exists [dict get $f liberty]] || [dict get $f sdf] eq ""} { lappend out $c }
    }
    list $out [lsort -unique [lmap {c f} $files { dict get $f top }]]
} -result {{} sample_chain}

# The cells written at each corner (its merged library's), the session's
# design and files (flow::session_files: the cells written at every corner;
# a corner's own SDF where it holds exactly those, else one written for the
# session).
dict for {c f} $files {
    dict set files $c cells [lmap x [dict get [::chargesheet::write::read_liberty \
        [::chargesheet::common::read_file [dict get $f liberty]]] cells] { dict get $x name }]
}
variable sf [::chargesheet::flow::session_files [dict map {c f} $files { dict remove $f top }] [file join $build session_files]]
variable sfiles [dict map {c f} [dict get $sf files] { dict remove $f own }]
variable design [dict get $sf design]

# The session's design mapped onto each corner's merged library.
variable mapped [dict create]
proc mapped {c} {
    variable mapped
    variable files
    variable build
    variable design
    if {![dict exists $mapped $c]} {
        set m [::chargesheet::consume::yosys_map [dict get $design verilog] [dict get $design top] \
            [dict get $files $c liberty] -build [file join $build yosys_$c]]
        dict set mapped $c [dict create netlist [dict get $m netlist] unmapped [dict get $m unmapped]]
    }
    return [dict get $mapped $c]
}

test corners-own-sdf {each corner's committed SDF, of the design of the cells written there, read with its library alone: no warning, no error, every arc annotated} -body {
    lmap c $corners {
        set f [dict get $files $c]
        set d [::chargesheet::flow::design_for [dict get $f cells] -kit [::chargesheet::kit::load -corner $c] \
            -dir [file join $build own_design_$c]]
        if {[dict get $d top] ne [dict get $f top]} { error "corner $c: the SDF is of [dict get $f top], the written cells' design is [dict get $d top]" }
        set m [::chargesheet::consume::yosys_map [dict get $d verilog] [dict get $d top] [dict get $f liberty] \
            -build [file join $build own_yosys_$c]]
        set s [::chargesheet::consume::sta_corners [dict create $c [dict create liberty [dict get $f liberty] sdf [dict get $f sdf]]] \
            -verilog [dict get $m netlist] -top [dict get $d top] -sdc [dict get $d sdc] -build [file join $build own_$c]]
        list $c [dict get $s warnings] [dict get $s errors] [dict get $s corners $c unannotated]
    }
} -result [lmap c $corners { list $c 0 0 0 }]

test corners-session-design {today's samples: the session times the cells written at every corner (cs_einvp_1 is written at tt alone), on tt's SDF written for the session and ss's and ff's own} -body {
    list [dict get $sf cells] [dict map {c f} [dict get $sf files] { dict get $f own }]
} -result {{cs_inv_1 cs_nand3_1 cs_aoi22_1} {tt 0 ss 1 ff 1}}

test corners-session-no-common {corners with no cell written at all of them: an error naming them} -body {
    catch {::chargesheet::flow::session_files [dict create tt {liberty a sdf b cells {cs_inv_1}} \
        ss {liberty c sdf d cells {cs_nand3_1}}] [file join $build none]} msg
    set msg
} -result {flow: no cell is written at every corner of the session (tt, ss)}

test corners-same-netlist {the session's design maps onto every corner's library alike (the same cells, area and function): one netlist for the session} -body {
    set ref [::chargesheet::common::read_file [dict get $sf netlist]]
    lmap c $corners {
        list $c [dict get [mapped $c] unmapped] \
            [expr {[::chargesheet::common::read_file [dict get [mapped $c] netlist]] eq $ref}]
    }
} -result [lmap c $corners { list $c 0 1 }]

test corners-session {one OpenSTA session over every corner (define_corners, read_liberty -corner, read_sdf -scene): no warning, no error, every arc annotated at every corner, and the slow corner the slowest} -body {
    variable session [::chargesheet::consume::sta_corners $sfiles -verilog [dict get $sf netlist] \
        -top [dict get $design top] -sdc [dict get $design sdc] -build [file join $build session]]
    foreach c $corners {
        puts [format "corner %s: worst max path %.1f ps, worst min path %.1f ps" $c \
            [dict get $session corners $c max] [dict get $session corners $c min]]
    }
    set per [dict get $session corners]
    list [dict get $session warnings] [dict get $session errors] \
        [lmap c $corners { dict get $per $c unannotated }] \
        [expr {[dict get $per ss max] > [dict get $per tt max] && [dict get $per tt max] > [dict get $per ff max]}]
} -result [list 0 0 [lmap c $corners { string cat 0 }] 1]

test corners-session-clean {the session's faults (flow::session_faults, what fails run -all): none on the samples} -body {
    ::chargesheet::flow::session_faults $session
} -result 0

# planted c what -- a copy of corner c's files with one fault: `name`, its
# library named as the first corner's (OpenSTA warning 1140); `iopath`, one
# IOPATH of its SDF taken out (an arc left unannotated).
proc planted {c what} {
    variable sfiles
    variable build
    variable corners
    set f [dict get $sfiles $c]
    set dir [file join $build planted_$what]
    file mkdir $dir
    switch -- $what {
        name {
            set lc0 [dict get [::chargesheet::kit::corners] [lindex $corners 0] liberty]
            set lc [dict get [::chargesheet::kit::corners] $c liberty]
            set text [string map [list "library (\"chargesheet_sky130a__$lc\")" "library (\"chargesheet_sky130a__$lc0\")"] \
                [::chargesheet::common::read_file [dict get $f liberty]]]
            dict set f liberty [::chargesheet::common::write_file [file join $dir [file tail [dict get $f liberty]]] $text]
        }
        iopath {
            set lines [split [::chargesheet::common::read_file [dict get $f sdf]] \n]
            set k [lsearch -regexp $lines {^\s*\(IOPATH }]
            dict set f sdf [::chargesheet::common::write_file [file join $dir [file tail [dict get $f sdf]]] \
                [join [lreplace $lines $k $k] \n]]
        }
    }
    return $f
}

test corners-session-faults {a fault just past each limit fails the session: two corners under one library name (one warning), one arc of one corner's SDF unannotated (one arc)} -body {
    set c [lindex $corners end]
    lmap what {name iopath} {
        set s [::chargesheet::consume::sta_corners [dict replace $sfiles $c [planted $c $what]] \
            -verilog [dict get $sf netlist] -top [dict get $design top] -sdc [dict get $design sdc] \
            -build [file join $build session_$what]]
        list $what [dict get $s warnings] [dict get $s corners $c unannotated] [expr {[::chargesheet::flow::session_faults $s] > 0}]
    }
} -result {{name 1 0 1} {iopath 0 1 1}}

test corners-apart {each corner's worst paths in the session equal a session of that corner alone} -body {
    lmap c $corners {
        set alone [::chargesheet::consume::sta_corners [dict create $c [dict get $sfiles $c]] \
            -verilog [dict get $sf netlist] -top [dict get $design top] -sdc [dict get $design sdc] \
            -build [file join $build alone_$c]]
        list $c [expr {[dict get $alone corners $c max] == [dict get $session corners $c max]}] \
            [expr {[dict get $alone corners $c min] == [dict get $session corners $c min]}]
    }
} -result [lmap c $corners { list $c 1 1 }]

}

file delete -force $::corners_test::build
cleanupTests
