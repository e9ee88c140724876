# bench/lanes.tcl -- running decks outside the pool, as many at a time as
# it has workers (sourced by the bench scripts): a benchmark reruns decks
# with changes the pool's cache must not see.

package require chargesheet::common
package require chargesheet::pool

namespace eval ::bench {}

# run_all pairs workers work -- run every deck {name text} `workers` at a
# time with the pool's .spiceinit; dict name -> {seconds log}.
proc ::bench::run_all {pairs workers work} {
    file delete -force $work
    set lanes [lrepeat $workers {}]
    set i 0
    foreach {name text} $pairs {
        set d [file join $work [incr i]]
        file mkdir $d
        ::chargesheet::common::write_file [file join $d .spiceinit] [::chargesheet::pool::spiceinit]
        ::chargesheet::common::write_file [file join $d deck.sp] $text
        set k [expr {$i % $workers}]
        lset lanes $k [concat [lindex $lanes $k] [list [list $d $name]]]
    }
    # Each lane: one shell running its decks in turn, timing each.
    set chans [lmap lane $lanes {
        if {![llength $lane]} continue
        set cmd [join [lmap e $lane {
            lassign $e d
            string cat "cd '$d' && s=\$(date +%s.%N) && ngspice -b deck.sp > deck.log 2>&1; " \
                "echo \$(date +%s.%N) \$s > time"
        }] "; "]
        open |[list sh -c $cmd] r
    }]
    foreach c $chans { read $c; close $c }
    set out [dict create]
    foreach lane $lanes {
        foreach e $lane {
            lassign $e d name
            lassign [::chargesheet::common::read_file [file join $d time]] t1 t0
            dict set out $name [dict create seconds [expr {$t1 - $t0}] \
                log [::chargesheet::common::read_file [file join $d deck.log]]]
        }
    }
    return $out
}
