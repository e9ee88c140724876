# The Miller check's largest values (check/miller.tcl) on tables and charges
# written for this test (no simulation): the point it runs and the
# independent Miller part, the largest first and then last.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check

test miller-largest-point-both-orders {the check runs at the table's largest window-2 Miller part, whether it is the first entry, the last or a middle one: fails when min and max change places or one point is read for all} -body {
    lmap rows {
        {{0.9 0.2 0.1} {0.3 0.4 0.5}}
        {{0.1 0.2 0.3} {0.4 0.5 0.9}}
        {{0.1 0.2 0.3} {0.9 0.5 0.4}}
        {{-0.3 -0.1} {-0.2 -0.4}}
    } { ::chargesheet::check::largest_point $rows }
} -result {{0 0} {1 2} {1 0} {0 1}}

test miller-part-both-orders {the independent Miller part is the largest switching capacitance less the largest held one (charges negative while the input charges the pin), the largest state and condition first and then last: fails when min and max change places in either} -body {
    # dv 0.9 V: -0.9 fC -> 1 fF.
    set out {}
    foreach qs {{-2.7e-15 -1.8e-15} {-1.8e-15 -2.7e-15}} qh {{-1.8e-15 -0.9e-15} {-0.9e-15 -1.8e-15}} {
        set m [::chargesheet::check::miller_part $qs $qh 0.9]
        lappend out [lmap k {switching held independent} { format %.3g [expr {[dict get $m $k] * 1e15}] }]
    }
    set out
} -result {{3 2 1} {3 2 1}}

cleanupTests
