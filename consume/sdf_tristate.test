package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The six-value IOPATH of a three-state pin (consume/sdf_tristate.tcl): the
# report_dcalc reader on text, and the SDF of two cs_einvp_1 on one bus
# (tests/cases/consume: the cell's Liberty as chargesheet wrote it, a
# regression input) against the written disable tables read by the
# project's own Liberty reader, OpenSTA reading it back.

package require chargesheet::consume
package require chargesheet::kit
set cases [::chargesheet::common::root tests cases consume]
set lib [file join $cases cs_einvp_1__tt.lib]
set build [::chargesheet::common::build tests consume sdf_tristate]
file delete -force $build
file mkdir $build
set sdc [::chargesheet::common::write_file [file join $build bus.sdc] [join {
    "create_clock -name vclk -period 10" "set_input_delay 0 -clock vclk \[all_inputs\]"
    "set_output_delay 0 -clock vclk \[all_outputs\]" "set_input_transition 0.05 \[all_inputs\]"
    "set_load 0.004 \[all_outputs\]"} \n]]

# dcalc_log pairs -- a made-up report_dcalc log: per {INST AN} the arcs
# {TR DELAY ...}, each arc's header then its delay, as OpenSTA prints them.
proc dcalc_log {pairs} {
    set out ""
    foreach {key arcs} $pairs {
        lassign $key inst an
        append out "@@dcalc $inst TE Z $an\nLibrary: x\nArc type: tristate\n"
        foreach {tr d} $arcs {
            set e [expr {[string index $tr 0] eq "Z" ? "^" : "v"}]
            append out "TE $e -> Z $tr\nTable value = 9.9\nDelay = $d\n\nSlew = 0.00000\n"
        }
    }
    return $out
}

test sdf-tristate-read {report_dcalc's delays per instance, pair, analysis and transition, the arcs in any order} -body {
    set d [::chargesheet::consume::tristate_delays [dcalc_log {
        {u1 max} {0Z 0.015 1Z 0.083 Z1 0.130 Z0 0.065}
        {u1 min} {Z0 0.060 Z1 0.120 1Z 0.080 0Z 0.014}}]]
    list [dict get $d {u1 TE Z} max] [dict get $d {u1 TE Z} min]
} -result {{0Z 0.015 1Z 0.083 Z1 0.130 Z0 0.065} {Z0 0.060 Z1 0.120 1Z 0.080 0Z 0.014}}

test sdf-tristate-order {the six values in SDF's order 01 10 0z z1 1z z0, each min::max, from unequal delays} -body {
    set d [::chargesheet::consume::tristate_delays [dcalc_log {
        {u1 max} {0Z 3 1Z 5 Z1 4 Z0 6} {u1 min} {0Z 1 1Z 2 Z1 7 Z0 8}}]]
    set tree [::chargesheet::consume::parse_sdf "(DELAYFILE (CELL (CELLTYPE \"c\") (INSTANCE u1) (DELAY (ABSOLUTE (IOPATH TE Z (9::9) (9::9))))))"]
    string map {\n ""} [::chargesheet::consume::raw_text [::chargesheet::consume::tristate_iopaths $tree $d]]
} -result {(DELAYFILE (CELL (CELLTYPE "c") (INSTANCE u1) (DELAY (ABSOLUTE (IOPATH TE Z (7::4) (8::6) (1::3) (7::4) (2::5) (8::6))))))}

test sdf-tristate-missing {a transition report_dcalc did not give, or a pair with no IOPATH, is an error naming it} -body {
    set d [::chargesheet::consume::tristate_delays [dcalc_log {{u1 max} {0Z 3 1Z 5 Z1 4} {u1 min} {0Z 1 1Z 2 Z1 7 Z0 8}}]]
    set tree [::chargesheet::consume::parse_sdf "(DELAYFILE (CELL (CELLTYPE \"c\") (INSTANCE u1) (DELAY (ABSOLUTE (IOPATH TE Z (9::9) (9::9))))))"]
    set other [::chargesheet::consume::parse_sdf "(DELAYFILE (CELL (CELLTYPE \"c\") (INSTANCE u2) (DELAY (ABSOLUTE (IOPATH TE Z (9::9) (9::9))))))"]
    list [catch {::chargesheet::consume::tristate_iopaths $tree $d} m1] $m1 \
        [catch {::chargesheet::consume::tristate_iopaths $other $d} m2] $m2
} -result {1 {sdf: three-state pair u1 TE Z: no max Z0 delay from report_dcalc} 1 {sdf: three-state pair u1 TE Z has no IOPATH in OpenSTA's SDF}}

set kit [::chargesheet::kit::load -corner tt]
set r [::chargesheet::consume::sdf $kit [file join $cases tribus2.v] bus $lib $sdc -build [file join $build sdf]]
set sdffile [::chargesheet::common::write_file [file join $build bus.sdf] [dict get $r text]]
set entries [::chargesheet::consume::read_sdf [dict get $r text]]

test sdf-tristate-bus {every cs_einvp_1 of the bus: TE->Z with six values; 0z and 1z the written disable group's cell_rise and cell_fall at the SDC's 50 ps (the disable does not depend on the load), z1 and 01 one value, z0 and 10 another} -body {
    set l [::chargesheet::write::read_liberty [::chargesheet::common::read_file $lib]]
    foreach a [dict get [lindex [dict get $l cells] 0] arcs] {
        if {[dict get $a timing_type] eq "three_state_disable"} { set dis $a }
    }
    set want0z [::chargesheet::write::table_at $dis cell_rise 50e-12 1e-15]
    set want1z [::chargesheet::write::table_at $dis cell_fall 50e-12 1e-15]
    set out {}
    foreach c [dict get $entries cells] {
        if {[dict get $c celltype] ne "cs_einvp_1"} continue
        foreach e [dict get $c entries] {
            if {[dict get $e from] ne "TE"} continue
            set v [lmap t [dict get $e values] { lindex $t 2 }]
            lappend out [llength $v] [expr {abs([lindex $v 2] - $want0z) < 1e-15}] [expr {abs([lindex $v 4] - $want1z) < 1e-15}] \
                [expr {[lindex $v 0] == [lindex $v 3] && [lindex $v 1] == [lindex $v 5] && [lindex $v 0] != [lindex $v 1]}]
        }
    }
    set out
} -result {6 1 1 1 6 1 1 1}

test sdf-tristate-read-back {OpenSTA reads the bus's SDF back with no warning and every arc annotated (its own write_sdf leaves both TE->Z arcs unannotated)} -body {
    set rr [::chargesheet::consume::sta_read $lib -verilog [file join $cases tribus2.v] -top bus -sdc $sdc -sdf $sdffile -build [file join $build read]]
    list [dict get $rr warnings] [dict get $rr errors] [dict get $rr unannotated]
} -result {0 0 0}

cleanupTests
