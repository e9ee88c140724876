# The receiver report's Miller summary (flow/report_receiver.tcl
# miller_exceeds) on a receiver model written for this test (no
# simulation): the points past the capacitance tolerance, their largest and
# smallest Miller part, the largest first and then last.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

# ff rows -- a table in fF as farads.
proc ff {rows} { lmap row $rows { lmap v $row { expr {$v * 1e-15} } } }

test miller-exceeds-both-orders {per pin, edge and window: the points past the tolerance (5 % of the held value or 0.05 fF), the largest Miller part among them first (rise window 1) and then last (rise window 2), the smallest last and then first: fails when min and max change places} -body {
    # Held 2 fF at the first slew, 4 fF at the second: tolerance 0.1 fF, 0.2 fF.
    set held {2e-15 4e-15}
    set a [dict create \
        rise [dict create held_c1 $held held_c2 $held \
            miller_c1 [ff {{0.5 0.15} {0.1 -0.3}}] miller_c2 [ff {{-0.3 0.05} {0.15 0.5}}]] \
        fall [dict create held_c1 $held held_c2 $held \
            miller_c1 [ff {{0.01 0.02} {0.03 0.04}}] miller_c2 [ff {{0.04 0.3} {0.02 0.01}}]]]
    set rc [dict create A [dict create slews {1e-11 2e-11} loads {Y {1e-15 1e-14}} arcs [dict create Y $a]]]
    lmap x [::chargesheet::flow::miller_exceeds $rc] {
        list [dict get $x edge] [dict get $x window] [dict get $x n] [dict get $x total] \
            [format %.3g [expr {[dict get $x max] * 1e15}]] [format %.3g [dict get $x max_rel]] \
            [format %.3g [expr {[dict get $x min] * 1e15}]] [dict get $x slews] [dict get $x loads]
    }
} -result {{rise 1 3 4 0.5 0.25 -0.3 {1e-11 2e-11} {1e-15 1e-14}} {rise 2 2 4 0.5 0.125 -0.3 {1e-11 2e-11} {1e-15 1e-14}} {fall 1 0 4 0 0 0 {} {}} {fall 2 1 4 0.3 0.15 0 1e-11 1e-14}}

cleanupTests
