# The deck setup gate on the CI sample's main job (flow::sample_result):
# every deck the run rendered, characterisation and checks, agrees with the
# Liberty it wrote, and the run records the gate. Planted faults on small
# deck sets: check/deck_setup.test.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

set rc [catch {::chargesheet::flow::sample_result} result]

test deck-setup-sample-runs {the CI sample's main job ran} -body {
    expr {$rc ? $result : "ok"}
} -result ok

if {!$rc} {
    test deck-setup-sample {the gate read again on the run's decks: 0 disagree; every kind a main job renders was read (held_point is the tests' Miller deck); the run recorded the gate, passed} -body {
        set dir [file join [dict get $result run dir] decks]
        set t [clock milliseconds]
        set r [::chargesheet::check::deck_setup $dir [dict get $result files library]]
        puts [format "deck setup on the CI sample: %d decks read in %.2f s (%s); in the run %.2f s" \
            [dict get $r decks] [expr {([clock milliseconds] - $t) / 1000.0}] [dict get $r kinds] \
            [dict get $result seconds deck_setup]]
        set g [lsearch -inline -glob -index 1 [lmap g [dict get $result gates] { list $g [dict get $g name] }] "deck setup: *"]
        list [dict get $r disagree] \
            [lsort [dict keys [dict get $r kinds]]] \
            [expr {[lindex $g 1] eq "deck setup: rendered decks that disagree with the written Liberty ([dict get $r decks] decks read)"}] \
            [dict get [lindex $g 0] pass]
    } -result {{} {ac_cap arc_point drive drive_cell driver_shape driver_waveform function nldm path pincap receiver replay replay_bisect three_state tristate_point} 1 1}
}

cleanupTests
