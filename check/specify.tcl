# chargesheet::check specify -- the Verilog models' state-dependent paths in
# Icarus against the written `when` groups: one instance of each cell with
# when groups, every input moved up and down in every state of the others,
# no SDF (Icarus 13 does not apply SDF COND entries: consume/sdf.tcl
# icarus_sdf), so each edge's delay is the model's own specify path. Each
# must be, to the femtosecond, the written group's cell_rise/cell_fall at the
# models' nominal point (each arc's first slew and load, table entry [0][0])
# of the group whose `when` holds in that side state, or the default group
# where none does. A condition that selects another state, or a delay of
# another group, shows as a mismatch.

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
            set arc [lsearch -inline -index 1 [lmap a $arcs { list from [dict get $a from] $a }] $from]
            if {$arc eq ""} continue
            set arc [lindex $arc 2]
            set side [dict get $p side]
            set pins [dict keys $side]
            set group $arc
            set when ""
            foreach g [dict get $arc when_groups] {
                if {$side in [::chargesheet::cells::condition_states [dict get $g when] $pins liberty]} {
                    set group $g
                    set when [dict get $g when]
                    break
                }
            }
            set d [lindex [dict get $group cell_[dict get $p to_edge]] 0 0]
            set want [expr {round([format %.6f [expr {$d / 1e-9}]] * 1e6)}]
            if {$want != [dict get $p icarus_fs]} { incr mism }
            lappend edges [dict create cell $name from $from from_edge [dict get $p from_edge] \
                side $side to [dict get $p to] to_edge [dict get $p to_edge] \
                icarus_fs [dict get $p icarus_fs] want_fs $want when $when]
        }
    }
    return [dict create compared [llength $edges] mismatches $mism edges $edges]
}
