# chargesheet::check when -- the state-dependent timing groups (`when`,
# `sdf_cond`) against what they claim:
#   when_group_gates  each group's tables against the state its written
#                     `when` names, from arc_points' transients (arcs.tcl);
#                     the `when` names one sensitising state; its `sdf_cond`
#                     is true in the same states; its timing_sense
#   specify_states    the Verilog models' state-dependent paths in Icarus:
#                     one instance of each cell with when groups, every input
#                     moved up and down in every state of the others, no SDF
#                     (Icarus 13 does not apply SDF COND entries:
#                     consume/sdf.tcl icarus_sdf), so each edge's delay is
#                     the model's own specify path. Each must be, to the
#                     femtosecond, the written group's cell_rise/cell_fall at
#                     the models' nominal point (each arc's first slew and
#                     load, table entry [0][0]) of the group whose `when`
#                     holds in that side state, or the default group where
#                     none does (of an arc written as one group per sense,
#                     the larger, as the model's one ifnone path holds it). A condition that selects another state, or
#                     a delay of another group, shows as a mismatch.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells
package require chargesheet::consume

namespace eval ::chargesheet::check {}

# specify_states written models dir -- per cell of the written library dict
# (read_liberty) with when groups: Icarus's delay of every output edge
# against the group the side state selects.
# Result: dict {compared N mismatches N edges {{cell C from P from_edge E
#   side STATE to Y to_edge E icarus_fs N want_fs N when W|""} ...}}.
proc ::chargesheet::check::specify_states {written models dir} {
    set edges {}
    set mism 0
    foreach c [dict get $written cells] {
        set name [dict get $c name]
        set arcs [lmap a [dict get $c arcs] { expr {[dict exists $a when_groups] ? $a : [continue]} }]
        if {![llength $arcs]} continue
        set ports [lmap p [dict get $c port_order] {
            expr {[dict exists $c pins $p pg_type] ? [continue] : $p}
        }]
        set v "module one_$name ([join $ports {, }]);\n"
        foreach p $ports { append v "    [dict get $c pins $p direction] $p;\n" }
        append v "    $name u ([join [lmap p $ports { string cat ".$p\($p\)" }] {, }]);\nendmodule\n"
        set cdir [file join $dir $name]
        file mkdir $cdir
        set net [::chargesheet::common::write_file [file join $cdir one_$name.v] $v]
        set r [::chargesheet::consume::icarus_vs_sdf $net $models "" one_$name -build $cdir]
        foreach p [dict get $r paths] {
            set from [dict get $p from]
            # The arc's default groups (one, or one per sense) and their when groups.
            set mine [lmap a $arcs { expr {[dict get $a from] eq $from ? $a : [continue]} }]
            if {![llength $mine]} continue
            set side [dict get $p side]
            set pins [dict keys $side]
            set kind cell_[dict get $p to_edge]
            set group ""
            set when ""
            foreach g [concat {*}[lmap a $mine { dict get $a when_groups }]] {
                if {$side in [::chargesheet::cells::condition_states [dict get $g when] $pins liberty]} {
                    set group $g
                    set when [dict get $g when]
                    break
                }
            }
            # No when holds: the model's ifnone path, the largest default group's.
            set d [expr {$group ne "" ? [lindex [dict get $group $kind] 0 0]
                : [tcl::mathfunc::max {*}[lmap a $mine { lindex [dict get $a $kind] 0 0 }]]}]
            set want [expr {round([format %.6f [expr {$d / 1e-9}]] * 1e6)}]
            if {$want != [dict get $p icarus_fs]} { incr mism }
            lappend edges [dict create cell $name from $from from_edge [dict get $p from_edge] \
                side $side to [dict get $p to] to_edge [dict get $p to_edge] \
                icarus_fs [dict get $p icarus_fs] want_fs $want when $when]
        }
    }
    return [dict create compared [llength $edges] mismatches $mism edges $edges]
}

# when_group_gates cname arc warc sim seen slews loads -- the written when
# groups of an arc, each against the simulation of the state its `when`
# names (read from the written text, not from the group's order): the
# `when` must name exactly one state of the side inputs and that state must
# sensitise the arc (count gate); the group's `sdf_cond` must be true in
# exactly the states its `when` is (count gate: states where they differ);
# its tables against that state's values at every midpoint (table_gates);
# its timing_sense against that state's observed edges. sim and seen are
# arc_points' per state index (the arc's switching order).
proc ::chargesheet::check::when_group_gates {cname arc warc sim seen slews loads} {
    set from [dict get $arc from]; set to [dict get $arc to]
    set sides [lmap st [dict get $arc switching] { dict get $st side }]
    set pins [dict keys [lindex $sides 0]]
    set gates {}
    set points {}
    foreach g [dict get $warc when_groups] {
        set w [dict get $g when]
        set what "$cname $from->$to when $w"
        set named [::chargesheet::cells::condition_states $w $pins liberty]
        set k [expr {[llength $named] == 1 ? [lsearch -exact $sides [lindex $named 0]] + 1 : 0}]
        lappend gates [count_gate "$what: names one sensitising state of {$pins}" [expr {$k > 0}] 1 \
            "the when is true in [llength $named] states[expr {$k ? "" : ", none a sensitising one alone"}]"]
        set sc [::chargesheet::cells::condition_states [dict get $g sdf_cond] $pins verilog]
        set differ [llength [lmap s [::chargesheet::cells::states $pins] {
            expr {(($s in $named) != ($s in $sc)) ? $s : [continue]}
        }]]
        lappend gates [count_gate "$what: states where sdf_cond \"[dict get $g sdf_cond]\" and when differ" $differ 0]
        if {!$k} continue
        set gd [dict merge [dict filter $warc key from to slews loads] $g]
        set r [table_gates $cname $gd [dict get $sim $k] $slews $loads \
            "bilinear table vs independent deck of the state the when names (worst of %d midpoints)"]
        lappend gates {*}[dict get $r gates]
        lappend points {*}[lmap pt [dict get $r points] { dict set pt arc "$from->$to"; dict set pt when $w }]
        set ws [dict get $g timing_sense]
        lappend gates [count_gate "$what timing_sense $ws: observed edges that disagree" \
            [sense_disagreements $ws [dict get $seen $k]] 0]
    }
    return [dict create gates $gates points $points]
}
