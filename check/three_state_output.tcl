# chargesheet::check three-state output capacitance -- a disabled output's
# own capacitance as written (what its bus's other drivers see) against an
# independent AC run (part of chargesheet::check, sourced by pkgIndex.tcl;
# called from three_state_points, the three-state kind's check).

package require Tcl 8.6

namespace eval ::chargesheet::check {}

# three_state_output_caps kit cell netlist written config -- each three-state
# output's written rise_capacitance and fall_capacitance (what its bus's
# other drivers see, measure::output_cap: a transient's charge over window
# 1) against an independent AC run (check/decks/ac_cap.sp): the output
# disabled, in every input state that disables it, its small-signal
# capacitance averaged over the edge's receiver window 1 of the written
# char_config, the largest over those states; and its written capacitance
# against the larger of the two. Class cap; a written value missing is
# counted, not an error. Result: list of gates.
proc ::chargesheet::check::three_state_output_caps {kit cell netlist written config} {
    set cname [dict get $cell name]
    set gates {}
    foreach out [::chargesheet::cells::outputs $cell] {
        if {![dict exists $cell pins $out three_state]} continue
        set jobs {}
        set meta {}
        set k 0
        foreach s [::chargesheet::cells::states [::chargesheet::cells::inputs $cell]] {
            if {![::chargesheet::cells::disabled $cell $out $s]} continue
            incr k
            foreach edge {rise fall} {
                set biases [ac_biases [dict get [config_windows $kit $config $edge] 1]]
                set name "ac.$cname.$out.$edge.z$k"
                lappend jobs [job $kit $cell $netlist $name ac_cap.sp [dict create PIN $out \
                    HOLD_NOTE "[::chargesheet::cells::state_label $s], $out disabled" \
                    HOLD_SOURCES [sources $kit $s] BIASES $biases FREQ [setting char ac_freq]]]
                lappend meta [list $name $edge $biases z$k]
            }
        }
        if {!$k} { return -code error "cell $cname output $out: three-state, and no input state disables it" }
        set res [::chargesheet::pool::run $jobs]
        set bystate [dict create]
        foreach m $meta {
            lassign $m name edge biases state
            set cs [lmap {key v} [dict get $res $name sequence] { expr {$key eq "cac" ? $v : [continue]} }]
            if {[llength $cs] != [llength $biases]} {
                return -code error "ac check $name: [llength $cs] values for [llength $biases] bias points (deck [dict get $res $name deck_path])"
            }
            dict set bystate $state ${edge}_capacitance 0,0 [ac_mean $cs $biases]
        }
        set worst [worst_state $bystate]
        # The pin's single value, what a tool takes for either edge: the
        # larger (measure::output_cap).
        set larger [expr {max([dict get $worst rise_capacitance 0,0], [dict get $worst fall_capacitance 0,0])}]
        dict set worst capacitance 0,0 $larger
        foreach edge {rise fall ""} {
            set key [expr {$edge eq "" ? "capacitance" : "${edge}_capacitance"}]
            set what [expr {$edge eq "" ? "$cname $out output capacitance: written capacitance vs the larger edge's AC while disabled (window 1, worst of $k states)"
                : "$cname $out $edge output capacitance: written vs AC while disabled (window 1, worst of $k states)"}]
            if {![dict exists $written pins $out $key]} {
                lappend gates [count_gate "$what: no $key written" 1 0]
                continue
            }
            lappend gates [gate $what cap [dict get $written pins $out $key] [dict get $worst $key 0,0] \
                [format "AC at %g Hz, %d bias points over window 1" [setting char ac_freq] [setting char ac_points]]]
        }
    }
    return $gates
}
