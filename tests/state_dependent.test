# State-dependent arcs (issue 16): one `when` group per sensitising side
# state beside the default group. On the CI sample's main job at its first
# corner (cs_inv_1, cs_aoi22_1):
#   - every arc with more than one sensitising state carries one group per
#     state, its `when` and `sdf_cond` naming that state; arcs with one
#     state carry none (a structure test of our own output);
#   - planted faults, each caught on value by the independent check
#     (check/when.tcl when_group_gates): two states' `when` swapped, the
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
set libtext [::chargesheet::common::read_file [dict get $result files library]]
set written [::chargesheet::write::read_liberty $libtext]
# The checks' kit, as the main job's: the written header and input waveform.
set kit [::chargesheet::check::kit_of_written [dict get $written header] -written $written]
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

test when-fault-group-tables {in one when group (the fastest A1->Y rise): cell_rise and cell_fall swapped, a table doubled, timing_sense flipped; each caught on value against that group's own state} -body {
    set arc [arc_of $good A1]
    lassign [fastest_slowest $arc cell_rise] f s
    set g [lindex [dict get $arc when_groups] $f]
    set w [dict get $g when]
    set out {}
    foreach change {
        {set g [dict replace $g cell_rise [dict get $g cell_fall] cell_fall [dict get $g cell_rise]]}
        {dict set g cell_rise [lmap r [dict get $g cell_rise] { lmap v $r { expr {2 * $v} } }]}
        {dict set g timing_sense positive_unate}
    } pattern [list "* when $w cell_rise:*" "* when $w cell_rise:*" "* when $w timing_sense*"] {
        set bad [apply [list {g} "$change; return \$g"] $g]
        set a $arc
        set gs [dict get $a when_groups]
        lset gs $f $bad
        dict set a when_groups $gs
        lappend out [caught [check_arc [with_arc $good $a]] $pattern]
    }
    set out
} -result {value value value}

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

# ---- SDF COND entries, OpenSTA read_sdf, Icarus per state

set sdftext [::chargesheet::common::read_file [dict get $result files sdf]]
set sd [::chargesheet::consume::read_sdf $sdftext]

test when-sdf-cond {the design's SDF: per instance of a cell with when groups, a COND entry per group (its sdf_cond, written by OpenSTA's write_sdf) beside the IOPATH without COND} -body {
    set out {}
    foreach c [dict get $sd cells] {
        if {[dict get $c celltype] ni [lmap x [dict get $written cells] { dict get $x name }]} continue
        set w [::chargesheet::flow::written_cell $written [dict get $c celltype]]
        foreach arc [dict get $w arcs] {
            if {![dict exists $arc when_groups]} continue
            set es [lmap e [dict get $c entries] {
                expr {[dict get $e kind] eq "IOPATH" && [dict get $e from] eq [dict get $arc from] ? $e : [continue]}
            }]
            set conds [lsort [lmap e $es { expr {[dict exists $e cond] ? [dict get $e cond] : [continue]} }]]
            set plain [llength [lmap e $es { expr {[dict exists $e cond] ? [continue] : 1} }]]
            lappend out [expr {$conds eq [lsort [lmap g [dict get $arc when_groups] { dict get $g sdf_cond }]] && $plain == 1}]
        }
    }
    # Four arcs with when groups per cs_aoi22_1 instance of the design.
    set n [llength [lmap c [dict get $sd cells] { expr {[dict get $c celltype] eq "cs_aoi22_1" ? 1 : [continue]} }]]
    list [expr {$n > 0 && [llength $out] == 4 * $n}] [lsort -unique $out]
} -result {1 1}

# annotated_a1 sdf dir -- OpenSTA reads the sample design with an SDF;
# result: {unannotated N warnings N rise {PS ...} fall {PS ...}}, the
# values report_dcalc shows annotated on every A1 -> Y timing group of the
# design's cs_aoi22_1, per edge of Y.
proc annotated_a1 {sdf dir} {
    global result sd
    set inst [lindex [lmap c [dict get $sd cells] { expr {[dict get $c celltype] eq "cs_aoi22_1" ? [dict get $c instance] : [continue]} }] 0]
    set top [dict get $result design]
    set s "read_liberty [list [dict get $result files library]]\nread_verilog [list [dict get $result files mapped]]\n"
    append s "link_design $top\nread_sdf [list $sdf]\nreport_dcalc -from $inst/A1 -to $inst/Y -max -digits 6\n"
    append s "puts \"== annotated delay\"\nreport_annotated_delay -report_unannotated\n"
    append s "puts \"== annotated check\"\nreport_annotated_check -report_unannotated\n"
    set r [::chargesheet::consume::sta_run "when sdf" $s -build $dir]
    set out [dict create warnings [dict get $r warnings] unannotated [dict get [::chargesheet::consume::annotation_counts [dict get $r log]] unannotated] rise {} fall {}]
    set edge ""
    foreach line [split [dict get $r log] \n] {
        if {[regexp {^A1 \S -> Y (\S)} $line -> o]} { set edge [expr {$o eq "^" ? "rise" : "fall"}] }
        if {[regexp {^Annotated value = (\S+)} $line -> v]} { dict lappend out $edge [format %.3f [expr {$v * 1000}]] }
    }
    return $out
}

# cond_first node -- an SDF tree in OpenSTA's write_sdf order: in each
# ABSOLUTE list the COND entries before the others.
proc cond_first {node} {
    if {[lindex $node 0] ne "L"} { return $node }
    set kids [lmap c [lindex $node 1] { cond_first $c }]
    if {[::chargesheet::consume::head $node] eq "ABSOLUTE"} {
        set head [lrange $kids 0 0]
        set conds [lmap c [lrange $kids 1 end] { expr {[::chargesheet::consume::head $c] eq "COND" ? $c : [continue]} }]
        set plain [lmap c [lrange $kids 1 end] { expr {[::chargesheet::consume::head $c] eq "COND" ? [continue] : $c} }]
        set kids [concat $head $conds $plain]
    }
    return [list L $kids]
}

test when-sdf-annotated {OpenSTA read_sdf annotates every arc (none unannotated) and each COND value reaches its own timing group; without the COND entries, or in OpenSTA's own write order (COND first), every group takes the IOPATH's value} -body {
    set dir [::chargesheet::common::build tests when sdf]
    set r [annotated_a1 [dict get $result files sdf] [file join $dir full]]
    set v [::chargesheet::consume::icarus_sdf $sdftext]
    set f [::chargesheet::common::write_file [file join $dir nocond.sdf] [dict get $v text]]
    set r2 [annotated_a1 $f [file join $dir nocond]]
    # The SDF's own A1 -> Y values of that instance, in ps.
    set c [lindex [lmap c [dict get $sd cells] { expr {[dict get $c celltype] eq "cs_aoi22_1" ? $c : [continue]} }] 0]
    set want [dict create rise {} fall {}]
    foreach e [dict get $c entries] {
        if {[dict get $e kind] ne "IOPATH" || [dict get $e from] ne "A1"} continue
        foreach edge {rise fall} k {0 1} {
            dict lappend want $edge [format %.3f [expr {[lindex [dict get $e values] $k 2] * 1e12}]]
        }
    }
    # OpenSTA's own order (write_sdf: COND entries before the IOPATH without
    # COND): read back, the last entry overwrites every group.
    set f3 [::chargesheet::common::write_file [file join $dir opensta_order.sdf] \
        [::chargesheet::consume::raw_text [cond_first [::chargesheet::consume::parse_sdf $sdftext]]]]
    set r3 [annotated_a1 $f3 [file join $dir opensta_order]]
    list [dict get $r warnings] [dict get $r unannotated] \
        [expr {[lsort [dict get $r rise]] eq [lsort [dict get $want rise]]}] \
        [expr {[lsort [dict get $r fall]] eq [lsort [dict get $want fall]]}] \
        [llength [lsort -unique [dict get $r rise]]] [llength [lsort -unique [dict get $r2 rise]]] [dict get $r2 unannotated] \
        [llength [lsort -unique [dict get $r3 rise]]]
} -result {0 0 1 1 3 1 0 1}

test when-icarus-states {Icarus -gspecify on the written models: every side state's edge takes its own group's delay, to the fs; two states' conditions swapped in the models, or one state's delay 1 fs off: caught on value} -body {
    set dir [::chargesheet::common::build tests when icarus]
    set models [dict get $result files verilog]
    set r [::chargesheet::check::specify_states $written $models [file join $dir good]]
    # Swap the conditions of the first two state-dependent A1 -> Y paths.
    set text [::chargesheet::common::read_file $models]
    set conds [regexp -all -inline {if \(([^)]*)\) \(A1 => Y\)} $text]
    lassign $conds - c1 - c2
    set bad [string map [list "if ($c1) (A1" "if (@@) (A1" "if ($c2) (A1" "if ($c1) (A1"] $text]
    set bad [string map [list "if (@@) (A1" "if ($c2) (A1"] $bad]
    set f [::chargesheet::common::write_file [file join $dir swapped.v] $bad]
    set r2 [::chargesheet::check::specify_states $written $f [file join $dir bad]]
    # Just past: one state's rise 1 fs off in the models.
    lassign [regexp -inline {if \(([^)]*)\) \(A1 => Y\) = \(([0-9.]+),} $text] line c v
    set v1 [format %.6f [expr {$v + 1e-6}]]
    set f3 [::chargesheet::common::write_file [file join $dir one_fs.v] \
        [string map [list "if ($c) (A1 => Y) = ($v," "if ($c) (A1 => Y) = ($v1,"] $text]]
    set r3 [::chargesheet::check::specify_states $written $f3 [file join $dir one_fs]]
    list [dict get $r compared] [dict get $r mismatches] [expr {[dict get $r2 mismatches] > 0}] [dict get $r3 mismatches]
} -result {24 0 1 1}

cleanupTests
