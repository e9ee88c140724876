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

test corners-session-design {today's samples: the session times the cells written at every corner (cs_einvp_1 at all three from issue 37 on, cs_mux2g_1 at tt and ff only), on tt's and ff's SDF written for the session and ss's own} -body {
    list [dict get $sf cells] [dict map {c f} [dict get $sf files] { dict get $f own }]
} -result {{cs_inv_1 cs_nand3_1 cs_aoi22_1 cs_einvp_1} {tt 0 ss 1 ff 0}}

test corners-session-no-common {corners with no cell written at all of them: an error naming them} -body {
    catch {::chargesheet::flow::session_files [dict create tt {liberty a sdf b cells {cs_inv_1}} \
        ss {liberty c sdf d cells {cs_nand3_1}}] [file join $build none]} msg
    set msg
} -result {flow: no cell is written at every corner of the session (tt, ss)}

# netlist_faults ref corners mapped -- where the session's design mapped
# onto each corner's library (mapped: corner -> {netlist PATH unmapped N})
# is not the session's netlist ref (a path): unmapped cells, another text,
# no mapping or no netlist file. Result: list of complaints naming the corner.
proc netlist_faults {ref corners mapped} {
    set want [::chargesheet::common::read_file $ref]
    set out {}
    foreach c $corners {
        if {![dict exists $mapped $c]} { lappend out "corner $c: no mapping"; continue }
        set m [dict get $mapped $c]
        if {[dict get $m unmapped]} { lappend out "corner $c: [dict get $m unmapped] unmapped cells" }
        if {![file isfile [dict get $m netlist]]} { lappend out "corner $c: no netlist [file tail [dict get $m netlist]]"; continue }
        if {[::chargesheet::common::read_file [dict get $m netlist]] ne $want} { lappend out "corner $c: netlist differs from the session's" }
    }
    return $out
}

test corners-same-netlist {the session's design maps onto every corner's library alike (the same cells, area and function): one netlist for the session} -body {
    netlist_faults [dict get $sf netlist] $corners [dict map {c -} $files { mapped $c }]
} -result {}

test corners-same-netlist-planted {mappings written for this test: the last corner's netlist with one instance on another cell, the same with an unmapped cell, the first corner's netlist removed, each fail naming that corner alone (fails when a corner's netlist is not compared)} -body {
    set all [dict map {c -} $files { mapped $c }]
    set c [lindex $corners end]
    set text [::chargesheet::common::read_file [dict get $all $c netlist]]
    if {![regsub {\mcs_nand3_1\M} $text cs_aoi22_1 other]} { error "no cs_nand3_1 instance in the session's netlist" }
    set f [::chargesheet::common::write_file [file join $build planted_netlist $c.v] $other]
    set c0 [lindex $corners 0]
    list [netlist_faults [dict get $sf netlist] $corners [dict replace $all $c [dict create netlist $f unmapped 0]]] \
        [netlist_faults [dict get $sf netlist] $corners [dict replace $all $c [dict create netlist [dict get $all $c netlist] unmapped 1]]] \
        [netlist_faults [dict get $sf netlist] $corners [dict replace $all $c0 [dict create netlist [file join $build gone.v] unmapped 0]]]
} -result [list [list "corner [lindex $corners end]: netlist differs from the session's"] \
    [list "corner [lindex $corners end]: 1 unmapped cells"] [list "corner [lindex $corners 0]: no netlist gone.v"]]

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

# apart_faults corners session alone -- where a corner's worst max and min
# paths in the session (a sta_corners result) differ from a session of that
# corner alone (alone: corner -> sta_corners result), or either lacks it.
proc apart_faults {corners session alone} {
    set out {}
    foreach c $corners {
        if {![dict exists $alone $c corners $c]} { lappend out "corner $c: no session of it alone"; continue }
        if {![dict exists $session corners $c]} { lappend out "corner $c: not in the session"; continue }
        foreach an {max min} {
            set a [dict get $alone $c corners $c $an]
            set s [dict get $session corners $c $an]
            if {$a != $s} { lappend out "corner $c $an: session $s, alone $a" }
        }
    }
    return $out
}

test corners-apart {each corner's worst paths in the session equal a session of that corner alone} -body {
    apart_faults $corners $session [dict map {c -} $files {
        ::chargesheet::consume::sta_corners [dict create $c [dict get $sfiles $c]] \
            -verilog [dict get $sf netlist] -top [dict get $design top] -sdc [dict get $design sdc] \
            -build [file join $build alone_$c]
    }]
} -result {}

test corners-apart-planted {sessions written for this test (worst paths in ps): the last corner's min off by 0.001 ps alone, the first corner's max; no session of one corner alone; each fails naming that corner alone (fails when a corner or an analysis is not compared)} -body {
    set s {corners {tt {max 100.0 min 50.0} ss {max 150.0 min 70.0} ff {max 80.0 min 40.0}}}
    set alone [dict map {c v} [dict get $s corners] { dict create corners [dict create $c $v] }]
    set a1 $alone; dict set a1 ff corners ff min 40.001
    set a2 $alone; dict set a2 tt corners tt max 99.999
    list [apart_faults {tt ss ff} $s $alone] [apart_faults {tt ss ff} $s $a1] [apart_faults {tt ss ff} $s $a2] \
        [apart_faults {tt ss ff} $s [dict remove $alone ss]]
} -result {{} {{corner ff min: session 40.0, alone 40.001}} {{corner tt max: session 100.0, alone 99.999}} {{corner ss: no session of it alone}}}

}

file delete -force $::corners_test::build
cleanupTests
