package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# OpenSTA through the one runner (consume/sta.tcl): sta_run counts a
# script's warnings and errors; sta_read reads a Liberty, a netlist, an SDC
# and an SDF, with the annotation totals. The library: the writer sample
# (writer test input, not a characterisation); the design flow/designs/chain.v
# mapped onto it, its SDF written by consume::sdf. (sta_arrivals runs in
# check/path.test, sta_corners in tests/corners.test.)

package require chargesheet::consume
package require chargesheet::kit

set kit [::chargesheet::kit::load -corner tt]
set sample [source [::chargesheet::common::root tests cases char_writer_sample.tcl]]
set build [::chargesheet::common::build tests consume sta]
file delete -force $build
file mkdir $build
set chain [::chargesheet::common::root flow designs chain.v]
set sdc [::chargesheet::common::root flow designs chain.sdc]

proc file_in_build {name text} {
    ::chargesheet::common::write_file [file join $::build $name] $text
}

set lib [file_in_build one.lib [::chargesheet::write::liberty \
    [dict create name chargesheet_one kit $kit cells [list $sample]]]]
set map [::chargesheet::consume::yosys_map $chain chain $lib -build [file join $build yosys]]
set netlist [dict get $map netlist]
set sdf_r [::chargesheet::consume::sdf $kit $netlist chain $lib $sdc -build [file join $build sdf]]
set sdf [file_in_build chain.sdf [dict get $sdf_r text]]

# ---- the runner

test sta-run-1 {a script: its warnings and errors counted from the log, the script and the log in the -build folder} -body {
    set dir [file join $build run1]
    set r [::chargesheet::consume::sta_run test "read_liberty [list $lib]\nread_verilog [list [file join $build nosuch.v]]\n" -build $dir]
    list [dict get $r warnings] [expr {[dict get $r errors] >= 1}] [dict get $r rc] \
        [expr {[dict get $r script] eq [file join $dir sta_script.tcl]}] [file exists [file join $dir sta.log]]
} -result {0 1 1 1 1}

test sta-run-2 {a script read clean: no warning, no error, exit 0} -body {
    set r [::chargesheet::consume::sta_run test "read_liberty [list $lib]\nputs done\n" -build [file join $build run2]]
    list [dict get $r warnings] [dict get $r errors] [dict get $r rc] [string match *done* [dict get $r log]]
} -result {0 0 0 1}

# ---- reading files

test sta-read-1 {OpenSTA reads the Liberty: no warning, no error} -body {
    set r [::chargesheet::consume::sta_read $lib -build [file join $build sta1]]
    lmap k {warnings errors rc} { dict get $r $k }
} -result {0 0 0}

test sta-read-2 {an unknown cell in a netlist is counted as a warning (OpenSTA exits 0)} -body {
    set v [file_in_build bad.v "module chain (a, y1);\n  input a;\n  output y1;\n  cs_nosuch u (.A(a), .Y(y1));\nendmodule\n"]
    set r [::chargesheet::consume::sta_read $lib -verilog $v -top chain -build [file join $build sta2]]
    lmap k {warnings errors rc} { dict get $r $k }
} -result {1 0 0}

test sta-read-3 {a file OpenSTA cannot read is counted as an error, exit 1} -body {
    set r [::chargesheet::consume::sta_read [file join $build nosuch.lib] -build [file join $build sta3]]
    list [expr {[dict get $r errors] >= 1}] [dict get $r rc]
} -result {1 1}

test sta-read-4 {our SDF: no warning, every delay arc annotated} -body {
    set r [::chargesheet::consume::sta_read $lib -verilog $netlist -top chain -sdc $sdc -sdf $sdf \
        -build [file join $build sta4]]
    lmap k {warnings errors rc annotated unannotated unannotated_arcs unannotated_checks} { dict get $r $k }
} -result {0 0 0 20 0 {} 0}

test sta-read-5 {an SDF missing one IOPATH and one INTERCONNECT: both counted and listed} -body {
    set t [dict get $sdf_r text]
    regsub {\(IOPATH A Y [^\n]*\)\n} [string range $t [string first "(INSTANCE inst3)" $t] end] "" tail
    set t "[string range $t 0 [string first {(INSTANCE inst3)} $t]-1]$tail"
    regsub {\(INTERCONNECT inst7/Y inst6/A [^\n]*\)\n} $t "" t
    set f [file_in_build missing.sdf $t]
    set r [::chargesheet::consume::sta_read $lib -verilog $netlist -top chain -sdc $sdc -sdf $f \
        -build [file join $build sta5]]
    lmap k {warnings annotated unannotated unannotated_arcs} { dict get $r $k }
} -result {0 18 2 {{delay              inst3/A -> inst3/Y} {internal net       inst7/Y -> inst6/A}}}

test sta-read-6 {an SDF with a wrong CELLTYPE: counted as a warning} -body {
    set f [file_in_build celltype.sdf [string map {{(CELLTYPE "cs_inv_1")} {(CELLTYPE "cs_inv_9")}} [dict get $sdf_r text]]]
    set r [::chargesheet::consume::sta_read $lib -verilog $netlist -top chain -sdc $sdc -sdf $f \
        -build [file join $build sta6]]
    expr {[dict get $r warnings] > 0}
} -result 1

test sta-read-7 {-sdf needs a netlist} -body {
    ::chargesheet::consume::sta_read $lib -sdf $sdf
} -returnCodes error -result "sta_read $lib: -sdf needs -verilog"

# ---- OpenSTA's path answers and path reports, read back (no tool runs)

# A log as sta_arrivals's script prints it, written for this test: two
# queries answered (times in ps), one with no path.
set cs_q1 {a rise y1 rise max}
set cs_q2 {a rise y1 rise min}
set cs_q3 {b fall y4 rise max}
set cs_log [join [list "Startpoint-free line OpenSTA may print" \
    "CSPATH [list $cs_q1] a 0.0 y1 61.5 40.25 {{a 0.0} {inst7/A 0.0} {inst7/Y 30.5} {inst5/A 30.5} {inst5/Y 61.5} {y1 61.5}}" \
    "CSPATH [list $cs_q2] a 0.0 y1 55.0 38.0 {{a 0.0} {inst7/Y 27.0} {y1 55.0}}" \
    "CSPATH [list $cs_q3] none"] \n]

test sta-path-answers {sta_arrivals's answers read from its log: delay and slew in s, the instances in order, each point from the start; a query without a path gets {}} -body {
    set r [::chargesheet::consume::sta_path_answers chain $cs_log [list $cs_q1 $cs_q2 $cs_q3] "log x"]
    set a [dict get $r $cs_q1]
    list [format %.4g [dict get $a delay]] [format %.4g [dict get $a slew]] [dict get $a through] \
        [lindex [dict get $a points] 2] [dict get $r $cs_q3]
} -result {6.15e-11 4.025e-11 {inst7 inst5} {inst7/Y 3.05e-11} {}}

test sta-path-answers-garbled {OpenSTA's path answers garbled: a log cut short (the last answer missing, or cut inside a line), an arrival that is no number, a point cut short, an answer twice, an empty log: each an error naming the design, never zero paths or a pass} -body {
    set lines [split $cs_log \n]
    set qs [list $cs_q1 $cs_q2 $cs_q3]
    set out {}
    foreach {log pattern} [list \
            [join [lrange $lines 0 end-1] \n] "path_check chain: no OpenSTA answer for $cs_q3 (log x)" \
            [string range $cs_log 0 [string first "inst5/A" $cs_log]] "path_check chain: OpenSTA's line not understood: *" \
            [string map {"y1 61.5 40.25" "y1 - 40.25"} $cs_log] "path_check chain: OpenSTA's end arrival for $cs_q1 is no number: - *" \
            [string map {"{inst7/Y 27.0}" "{inst7/Y}"} $cs_log] "path_check chain: OpenSTA's point inst7/Y of $cs_q2 is no {PIN TIME} *" \
            [string cat $cs_log \n [lindex $lines end]] "path_check chain: OpenSTA answers $cs_q3 twice *" \
            "" "path_check chain: no OpenSTA answer for $cs_q1 *"] {
        set rc [catch {::chargesheet::consume::sta_path_answers chain $log $qs "log x"} msg]
        lappend out [list $rc [string match $pattern $msg]]
    }
    set out
} -result [lrepeat 6 {1 1}]

# The per-corner path reports of one sta_corners session, written for this
# test in OpenSTA's report_checks layout (times in ps).
proc cs_corner_log {c max min} {
    return "== corner $c annotation
Not
   Delays         Total  Annotated    Annotated
----------------------------------------------
cell arcs             8          8            0
                      8          8            0
== corner $c max
Startpoint: a (input port)
   $max   data arrival time
== corner $c min
Startpoint: a (input port)
   $min   data arrival time
"
}

test sta-corner-reports-garbled {the per-corner path reports garbled: one corner's min report cut off, or its arrival no number, is an error naming the corner; the sound log reads every corner's worst max and min} -body {
    set good [string cat [cs_corner_log tt 210.5 180.25] [cs_corner_log ss 330.0 290.0]]
    set cut [string range $good 0 [string last "== corner ss min" $good]-1]
    set bad [string map {"290.0   data" "29O.0   data"} $good]
    list [dict get [::chargesheet::consume::corner_reports $good {tt ss}] ss] \
        [list [catch {::chargesheet::consume::corner_reports $cut {tt ss}} m1] $m1] \
        [list [catch {::chargesheet::consume::corner_reports $bad {tt ss}} m2] $m2]
} -result {{annotated 8 unannotated 0 max 330.0 min 290.0} {1 {sta_corners: corner ss has no min report in the OpenSTA log}} {1 {sta_corners: corner ss's min data arrival time is no number: 29O.0}}}

cleanupTests
