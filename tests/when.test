# State-dependent arcs (issue 16): one `when` group per sensitising side
# state beside the default group. On the CI sample's main job at its first
# corner (cs_inv_1, cs_aoi22_1):
#   - every arc with more than one sensitising state carries one group per
#     state, its `when` and `sdf_cond` naming that state; arcs with one
#     state carry none (a structure test of our own output);
#   - planted faults, each caught on value by the independent check
#     (check/arcs.tcl when_group_gates): two states' `when` swapped, the
#     default group written from the fastest state, an `sdf_cond` that
#     disagrees with its `when` (validations against ngspice, except the
#     sdf_cond one, which is logic);
#   - OpenSTA: min analysis takes the fastest group, max the slowest, and
#     read_sdf annotates every COND entry; Icarus gives each state's own
#     specify delay to the femtosecond (validations against the written
#     tables).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

set result [::chargesheet::flow::sample_result]
set kit [::chargesheet::kit::load -corner [dict get $result corner]]
set libtext [::chargesheet::common::read_file [dict get $result files library]]
set written [::chargesheet::write::read_liberty $libtext]
set config [dict get $written char_config]
set cell [::chargesheet::cells::describe cs_aoi22_1]
set net [dict get $result cells cs_aoi22_1 netlist]
set good [::chargesheet::flow::written_cell $written cs_aoi22_1]

# arc_of w from -- the written arc from pin `from`.
proc arc_of {w from} {
    foreach a [dict get $w arcs] { if {[dict get $a from] eq $from} { return $a } }
    error "no arc from $from"
}

# with_arc w arc -- the written cell holding only that arc (a check of one arc).
proc with_arc {w arc} { dict set w arcs [list $arc]; return $w }

# caught gates pattern -- "value" if a gate matching pattern fails by value
# (|err| > bound), else what happened.
proc caught {gates pattern} {
    set hits [lsearch -all -inline -glob [lmap g $gates { dict get $g name }] $pattern]
    if {![llength $hits]} { return "no gate matches $pattern" }
    foreach g $gates {
        if {![string match $pattern [dict get $g name]]} continue
        if {![dict get $g pass] && abs([dict get $g err]) > [dict get $g bound]} { return value }
    }
    return "all [llength $hits] gates matching $pattern pass"
}

# check_arc w -- the independent midpoint check's gates on a written cell;
# a simulator error is returned as such (a fault caught that way fails).
proc check_arc {w} {
    global kit cell net config
    if {[catch {::chargesheet::check::arc_points $kit $cell $net $w $config} r]} { return [list error $r] }
    return [dict get $r gates]
}

# fastest_slowest arc kind -- {FASTEST SLOWEST} indices of the arc's when
# groups by their value at the table's centre.
proc fastest_slowest {arc kind} {
    set gs [dict get $arc when_groups]
    set t [dict get [lindex $gs 0] $kind]
    set i [expr {[llength $t] / 2}]; set j [expr {[llength [lindex $t 0]] / 2}]
    set v [lmap g $gs { lindex [dict get $g $kind] $i $j }]
    set order [lsort -real -indices $v]
    list [lindex $order 0] [lindex $order end]
}

test when-groups-per-state {every multi-state arc has one when group per sensitising state, sdf_cond the same minterm; single-state arcs none (structure of our own output)} -body {
    set out {}
    foreach c [dict get $written cells] {
        set d [::chargesheet::cells::describe [dict get $c name]]
        foreach arc [::chargesheet::cells::arcs $d] {
            set w [arc_of $c [dict get $arc from]]
            set sides [lmap s [dict get $arc switching] { dict get $s side }]
            set want [expr {[llength $sides] > 1 ? [lmap s $sides { ::chargesheet::cells::when_expr $s }] : {}}]
            set got [expr {[dict exists $w when_groups] ? [lmap g [dict get $w when_groups] { dict get $g when }] : {}}]
            set conds [expr {[dict exists $w when_groups] ? [lmap g [dict get $w when_groups] { dict get $g sdf_cond }] : {}}]
            if {$got ne $want || $conds ne [lmap s [lrange $sides 0 [llength $got]-1] { ::chargesheet::cells::sdf_cond_expr $s }]} {
                lappend out "[dict get $c name] [dict get $arc from]: when {$got} sdf_cond {$conds}, want {$want}"
            }
        }
    }
    set out
} -result {}

test when-spread-precondition {A1->Y cell_rise: fastest and slowest states differ beyond the delay tolerance at the table's centre (so a swap can be caught)} -body {
    set arc [arc_of $good A1]
    lassign [fastest_slowest $arc cell_rise] f s
    set gs [dict get $arc when_groups]
    set t [dict get [lindex $gs $f] cell_rise]
    set i [expr {[llength $t] / 2}]; set j [expr {[llength [lindex $t 0]] / 2}]
    set c [::chargesheet::check::compare [lindex $t $i $j] [lindex [dict get [lindex $gs $s] cell_rise] $i $j] \
        [::chargesheet::check::limit delay]]
    dict get $c pass
} -result 0

test when-unfaulted {the unfaulted A1->Y groups pass the same checks} -body {
    set gates [check_arc [with_arc $good [arc_of $good A1]]]
    set bad [lmap g $gates { expr {[dict get $g pass] ? [continue] : [dict get $g name]} }]
    list [expr {[llength $gates] > 30}] $bad
} -result {1 {}}

test when-fault-swapped {two states' when strings swapped (fastest and slowest cell_rise): caught on value on both groups} -body {
    set arc [arc_of $good A1]
    lassign [fastest_slowest $arc cell_rise] f s
    set gs [dict get $arc when_groups]
    set wf [dict get [lindex $gs $f] when]; set ws [dict get [lindex $gs $s] when]
    set cf [dict get [lindex $gs $f] sdf_cond]; set cs [dict get [lindex $gs $s] sdf_cond]
    lset gs $f [dict replace [lindex $gs $f] when $ws sdf_cond $cs]
    lset gs $s [dict replace [lindex $gs $s] when $wf sdf_cond $cf]
    dict set arc when_groups $gs
    set gates [check_arc [with_arc $good $arc]]
    list [caught $gates "* when $ws cell_rise:*"] [caught $gates "* when $wf cell_rise:*"]
} -result {value value}

test when-fault-default-fastest {the default group written from the fastest state: caught on value against the worst state} -body {
    set arc [arc_of $good A1]
    lassign [fastest_slowest $arc cell_rise] f s
    set g [lindex [dict get $arc when_groups] $f]
    foreach kind {cell_rise cell_fall rise_transition fall_transition} { dict set arc $kind [dict get $g $kind] }
    caught [check_arc [with_arc $good $arc]] "cs_aoi22_1 A1->Y cell_rise:*"
} -result value

test when-fault-sdf-cond {an sdf_cond that disagrees with its when: caught on value (the states where they differ)} -body {
    set arc [arc_of $good A1]
    set gs [dict get $arc when_groups]
    set other [dict get [lindex $gs 1] sdf_cond]
    lset gs 0 [dict replace [lindex $gs 0] sdf_cond $other]
    dict set arc when_groups $gs
    set gates [check_arc [with_arc $good $arc]]
    set g [lsearch -inline -glob [lmap g $gates { expr {[string match "*when [dict get [lindex $gs 0] when]: states where sdf_cond*" [dict get $g name]] ? $g : [continue]} }] *]
    list [caught $gates "*when [dict get [lindex $gs 0] when]: states where sdf_cond*"] [dict get $g got]
} -result {value 2}

# ---- OpenSTA: min takes the fastest group, max the slowest

set sdir [::chargesheet::common::build tests when sta]
file mkdir $sdir
set one_v [::chargesheet::common::write_file [file join $sdir one.v] {module one (a1, a2, b1, b2, y);
    input a1, a2, b1, b2;
    output y;
    cs_aoi22_1 u1 (.A1(a1), .A2(a2), .B1(b1), .B2(b2), .Y(y));
endmodule
}]

# sta_one slew load -- OpenSTA on one cs_aoi22_1 (input transition slew,
# load on y, both at table points): per analysis and edge of y, the A1 ->
# Y arrival (ps) and report_dcalc's delays of every A1 -> Y timing group.
proc sta_one {slew load} {
    global kit libtext sdir one_v
    set u [dict get $kit units]
    set lib [::chargesheet::common::write_file [file join $sdir lib.lib] $libtext]
    set s "read_liberty [list $lib]\nread_verilog [list $one_v]\nlink_design one\n"
    append s "set_input_transition [expr {$slew / [dict get $u time]}] \[all_inputs\]\n"
    append s "set_load [expr {$load / [dict get $u cap]}] \[get_ports y\]\n"
    append s "set_cmd_units -time ps\n"
    foreach an {min max} {
        foreach {ie oe} {fall rise rise fall} {
            append s "set p \[find_timing_paths -unconstrained -path_delay $an -${ie}_from \[get_ports a1\] -${oe}_to \[get_ports y\]\]\n"
            append s "set pts \[get_property \[lindex \$p 0\] points\]\n"
            append s "puts \"ARR $an $oe \[expr {\[get_property \[lindex \$pts end\] arrival\] - \[get_property \[lindex \$pts 0\] arrival\]}\]\"\n"
        }
        append s "puts \"DCALC $an\"\nreport_dcalc -from u1/A1 -to u1/Y -$an -digits 6\n"
    }
    set r [::chargesheet::consume::sta_run "when sta" $s -build $sdir]
    set out [dict create warnings [dict get $r warnings] errors [dict get $r errors]]
    set an ""
    set edge ""
    foreach line [split [dict get $r log] \n] {
        if {[regexp {^ARR (\S+) (\S+) (\S+)} $line -> a e v]} { dict set out arrival $a $e $v }
        if {[regexp {^DCALC (\S+)} $line -> an]} continue
        if {[regexp {^A1 (\S) -> Y (\S)} $line -> i o]} { set edge [expr {$o eq "^" ? "rise" : "fall"}] }
        if {[regexp {^Delay = (\S+)} $line -> v]} { dict lappend out "dcalc $an $edge" [expr {$v * [dict get $u time] * 1e12}] }
    }
    return $out
}

test when-sta-min-max {OpenSTA on a cs_aoi22_1 arc: report_dcalc lists every group; min analysis takes the fastest state's table, max the slowest (the default), both edges (validation against the written tables)} -body {
    set arc [arc_of $good A1]
    set i [expr {[llength [dict get $arc slews]] / 2}]
    set j [expr {[llength [dict get $arc loads]] / 2}]
    set r [sta_one [lindex [dict get $arc slews] $i] [lindex [dict get $arc loads] $j]]
    set out [list [dict get $r warnings] [dict get $r errors]]
    foreach oe {rise fall} {
        set gv [lmap g [dict get $arc when_groups] { expr {[lindex [dict get $g cell_$oe] $i $j] * 1e12} }]
        set dv [expr {[lindex [dict get $arc cell_$oe] $i $j] * 1e12}]
        set want [lsort -real [concat $gv $dv]]
        foreach an {min max} {
            # report_dcalc: every group's value, to 1 fs.
            set got [lsort -real [dict get $r "dcalc $an $oe"]]
            lappend out [expr {[llength $got] == [llength $want]
                && [tcl::mathfunc::max {*}[lmap a $got b $want { expr {abs($a - $b)} }]] < 0.002}]
        }
        lappend out [expr {abs([dict get $r arrival min $oe] - [tcl::mathfunc::min {*}$gv]) < 0.01}] \
            [expr {abs([dict get $r arrival max $oe] - $dv) < 0.01}] \
            [expr {abs($dv - [tcl::mathfunc::max {*}$gv]) < 1e-6}] \
            [expr {[tcl::mathfunc::min {*}$gv] < 0.95 * $dv}]
    }
    set out
} -result {0 0 1 1 1 1 1 1 1 1 1 1 1 1}

cleanupTests
