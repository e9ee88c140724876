# The timing_sense gate (check/arcs.tcl, sense_disagreements) on planted
# observations {STATE IN_EDGE OUT_EDGE}, no simulation: a unate arc seen
# both ways fails, a non_unate arc whose states show one sense only fails;
# each with its case just past the limit (one observation, one state).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check

namespace eval ::at {}

# ::at::seen state sense ?points? -- a state's observations, both input
# edges, every point showing `sense` (positive: the output follows).
proc ::at::seen {state sense {points 4}} {
    set out {}
    foreach e {rise fall} {
        set o [expr {$sense eq "positive" ? $e : ($e eq "rise" ? "fall" : "rise")}]
        for {set p 0} {$p < $points} {incr p} { lappend out [list $state $e $o] }
    }
    return $out
}

# ::at::pass sense seen -- whether the count gate arc_points records passes.
proc ::at::pass {sense seen} {
    dict get [::chargesheet::check::count_gate t [::chargesheet::check::sense_disagreements $sense $seen] 0] pass
}

test sense-non-unate-one-sense {non_unate with every state showing the same sense fails (either sense); one state each way passes} -body {
    list [::at::pass non_unate [concat [::at::seen 1 positive] [::at::seen 2 positive] [::at::seen 3 positive]]] \
        [::at::pass non_unate [concat [::at::seen 1 negative] [::at::seen 2 negative]]] \
        [::at::pass non_unate [concat [::at::seen 1 positive] [::at::seen 2 negative]]] \
        [::at::pass non_unate [concat [::at::seen 1 negative] [::at::seen 2 negative] [::at::seen 3 positive]]]
} -result {0 0 1 1}

test sense-non-unate-mixed-state {non_unate: a state whose own observations disagree shows no sense; with only such states and one-sense states the other sense is missing} -body {
    set mixed [concat [lrange [::at::seen 1 positive] 0 3] [lrange [::at::seen 1 negative] 4 end]]
    list [::at::pass non_unate [concat $mixed [::at::seen 2 positive]]] \
        [::at::pass non_unate [concat $mixed [::at::seen 2 positive] [::at::seen 3 negative]]] \
        [::chargesheet::check::sense_disagreements non_unate $mixed]
} -result {0 1 2}

test sense-positive-one-state-negative {positive_unate: one state negative fails; just past: one observation inverted fails; all following passes} -body {
    set one [::at::seen 2 positive]
    lset one 0 [list 2 rise fall]
    list [::at::pass positive_unate [concat [::at::seen 1 positive] [::at::seen 2 negative]]] \
        [::at::pass positive_unate [concat [::at::seen 1 positive] $one]] \
        [::at::pass positive_unate [concat [::at::seen 1 positive] [::at::seen 2 positive]]] \
        [::chargesheet::check::sense_disagreements positive_unate [concat [::at::seen 1 positive] [::at::seen 2 negative]]]
} -result {0 0 1 8}

test sense-negative-one-state-positive {negative_unate: one state positive fails; one observation following fails; all inverting passes} -body {
    set one [::at::seen 2 negative]
    lset one end [list 2 fall fall]
    list [::at::pass negative_unate [concat [::at::seen 1 negative] [::at::seen 2 positive]]] \
        [::at::pass negative_unate [concat [::at::seen 1 negative] $one]] \
        [::at::pass negative_unate [concat [::at::seen 1 negative] [::at::seen 2 negative]]]
} -result {0 0 1}

test worst-state-both-orders {worst_state takes per table and point the greatest over the states, whichever state holds it and in either order; min in its place fails} -body {
    set a {cell_rise {0,0 1.0 0,1 5.0} cell_fall {0,0 3.0}}
    set b {cell_rise {0,0 2.0 0,1 4.0} cell_fall {0,0 2.5}}
    list [::chargesheet::check::worst_state [dict create s1 $a s2 $b]] \
        [::chargesheet::check::worst_state [dict create s2 $b s1 $a]]
} -result {{cell_rise {0,0 2.0 0,1 5.0} cell_fall {0,0 3.0}} {cell_rise {0,0 2.0 0,1 5.0} cell_fall {0,0 3.0}}}

# The table gate (table_gates), the spot check (spot_midpoints) and the
# max_capacitance gate (max_cap_gate) on values planted for these tests, no
# simulation. Tables are products g(slew) x h(load), every corner different.
namespace eval ::at {
    variable slews {10e-12 40e-12 160e-12 640e-12}
    variable loads {1e-15 4e-15 16e-15 64e-15}
}

# ::at::table gs hs -- the table gs(i) x hs(j) x 100 ps.
proc ::at::table {gs hs} {
    lmap g $gs { lmap h $hs { expr {$g * $h * 1e-10} } }
}

# ::at::warc ?slews loads? -- a written timing group A->Y, cell_rise and
# cell_fall on the axes.
proc ::at::warc {{slews ""} {loads ""}} {
    if {$slews eq ""} { set slews $::at::slews; set loads $::at::loads }
    set gs [lrange {1.0 1.5 2.6 5.0 7.1 9.9 12.3} 0 [llength $slews]-1]
    set hs [lrange {1.0 1.3 2.2 4.1 6.3 8.2 11.7} 0 [llength $loads]-1]
    dict create from A to Y slews $slews loads $loads \
        cell_rise [table $gs $hs] cell_fall [table [lmap g $gs { expr {$g * 0.8 + 0.1} }] $hs]
}

# ::at::lib warc table i j -- the written table at midpoint (i, j).
proc ::at::lib {warc table i j} {
    set ms [::chargesheet::fit::midpoints [dict get $warc slews]]
    set ml [::chargesheet::fit::midpoints [dict get $warc loads]]
    ::chargesheet::fit::bilinear [dict get $warc slews] [dict get $warc loads] [dict get $warc $table] \
        [lindex $ms $i] [lindex $ml $j]
}

# ::at::sim warc k ?points? -- table -> "i,j" -> the written value x k at
# each midpoint (every midpoint, or points {{i j} ...}).
proc ::at::sim {warc k {points ""}} {
    if {$points eq ""} {
        set n [llength [dict get $warc slews]]; set m [llength [dict get $warc loads]]
        for {set i 0} {$i < $n - 1} {incr i} { for {set j 0} {$j < $m - 1} {incr j} { lappend points [list $i $j] } }
    }
    set out [dict create]
    foreach table {cell_rise cell_fall} {
        foreach p $points {
            lassign $p i j
            dict set out $table "$i,$j" [expr {[lib $warc $table $i $j] * $k}]
        }
    }
    return $out
}

# ::at::want_past got side k class -- the reference on side + (above got)
# or - (below) at k times the bound away: with k just over 1 the gate
# fails, just under it passes (the bound depends on the reference itself).
proc ::at::want_past {got side k {class delay}} {
    set l [::chargesheet::check::limit $class]
    lassign [list [dict get $l rel] [dict get $l abs]] rel abs
    if {$side eq "+"} {
        set w [expr {$got / (1 - $k * $rel)}]
        if {$rel * $w < $abs} { set w [expr {$got + $k * $abs}] }
    } else {
        set w [expr {$got / (1 + $k * $rel)}]
        if {$rel * $w < $abs} { set w [expr {$got - $k * $abs}] }
    }
    return $w
}

# ::at::got_past want side k class -- the figure k times the bound from want.
proc ::at::got_past {want side k {class delay}} {
    set l [::chargesheet::check::limit $class]
    set b [expr {max([dict get $l rel] * abs($want), [dict get $l abs])}]
    expr {$side eq "+" ? $want + $k * $b : $want - $k * $b}
}

# ::at::table_passes warc sim -- the pass of each table gate, in sim's order.
proc ::at::table_passes {warc sim} {
    set ms [::chargesheet::fit::midpoints [dict get $warc slews]]
    set ml [::chargesheet::fit::midpoints [dict get $warc loads]]
    lmap g [dict get [::chargesheet::check::table_gates tc $warc $sim $ms $ml "t %d"] gates] { dict get $g pass }
}

test table-gates-worst-point-both-orders {table_gates gates each table on its worst point (the larger error over its bound), whether that point comes first or last; fails when min and max change places} -body {
    set w [::at::warc]
    set ms [::chargesheet::fit::midpoints $::at::slews]; set ml [::chargesheet::fit::midpoints $::at::loads]
    set a [::at::lib $w cell_rise 0 0]; set b [::at::lib $w cell_rise 2 2]
    set out {}
    foreach {ka kb worse} {1.03 1.01 0 1.01 1.03 2} {
        set sim [dict create cell_rise [dict create 0,0 [expr {$a * $ka}] 2,2 [expr {$b * $kb}]]]
        set g [lindex [dict get [::chargesheet::check::table_gates tc $w $sim $ms $ml "t %d"] gates] 0]
        lappend out [format %.4f [expr {[dict get $g want] / [dict get $g got]}]] \
            [string match [format "worst at slew %.4g ns,*" [expr {[lindex $ms $worse] * 1e9}]] [dict get $g note]]
    }
    set out
} -result {1.0300 1 1.0300 1}

test table-gates-one-midpoint-one-state {the NLDM table gate over 9 midpoints and 2 states: one midpoint of one state just past the bound fails its table (+: the table too small; -: too large, in its worst state), the rest pass; just inside passes; a faster state below the table passes; fails when a midpoint is skipped or a table too small is never the worst point} -body {
    set w [::at::warc]
    set out {}
    foreach {side k ij} {+ 1.001 2,2 + 0.999 2,2 - 1.001 1,0 - 0.999 1,0 low 0 1,0} {
        set s1 [::at::sim $w 1.0]
        set s2 [::at::sim $w 0.98]
        lassign [split $ij ,] i j
        set lib [::at::lib $w cell_rise $i $j]
        switch -- $side {
            + { dict set s2 cell_rise $ij [::at::want_past $lib + $k] }
            - { dict set s1 cell_rise $ij [::at::want_past $lib - $k]
                dict set s2 cell_rise $ij [expr {[::at::want_past $lib - $k] * 0.98}] }
            low { dict set s2 cell_rise $ij [expr {$lib * 0.5}] }
        }
        lappend out [::at::table_passes $w [::chargesheet::check::worst_state [dict create 1 $s1 2 $s2]]]
    }
    set out
} -result {{0 1} {1 1} {0 1} {1 1} {1 1}}

test spot-midpoints-corners {the spot check's 2 midpoints of a 6 x 6 midpoint grid are at indices 1 and 4 (the fast and light corner, the slow and heavy one), never a grid point; fails when a spot is dropped or moved} -body {
    set s {5e-12 10e-12 20e-12 40e-12 80e-12 160e-12 320e-12}
    set l {1e-15 2e-15 4e-15 8e-15 16e-15 32e-15 64e-15}
    set ms [::chargesheet::fit::midpoints $s]; set ml [::chargesheet::fit::midpoints $l]
    set sp [::chargesheet::check::spot_midpoints $ms $ml 2]
    list [expr {[lsort $sp] eq [lsort [list [list [lindex $ms 1] [lindex $ml 1]] [list [lindex $ms 4] [lindex $ml 4]]]]}] \
        [llength [lmap p $sp { expr {[lindex $p 0] in $s || [lindex $p 1] in $l ? $p : [continue]} }]]
} -result {1 0}

test spot-check-one-midpoint {the spot check (2 midpoints, as arc_points runs them): one spot just past the bound on either side fails its table, the other spot and tables passing; just inside passes; fails when a spot is dropped or a midpoint skipped} -body {
    set s {5e-12 10e-12 20e-12 40e-12 80e-12 160e-12 320e-12}
    set l {1e-15 2e-15 4e-15 8e-15 16e-15 32e-15 64e-15}
    set w [::at::warc $s $l]
    set ms [::chargesheet::fit::midpoints $s]; set ml [::chargesheet::fit::midpoints $l]
    set idx [lmap p [::chargesheet::check::spot_midpoints $ms $ml 2] {
        list [lsearch -exact -real $ms [lindex $p 0]] [lsearch -exact -real $ml [lindex $p 1]]
    }]
    set out {}
    foreach {side k ij} {+ 1.001 4,4 - 1.001 4,4 + 0.999 4,4 - 0.999 4,4 + 1.001 1,1 - 1.001 1,1} {
        set sim [::at::sim $w 1.0 $idx]
        lassign [split $ij ,] i j
        if {[dict exists $sim cell_fall $ij]} {
            dict set sim cell_fall $ij [::at::want_past [::at::lib $w cell_fall $i $j] $side $k]
        }
        lappend out [::at::table_passes $w $sim]
    }
    set out
} -result {{1 0} {1 0} {1 1} {1 1} {1 0} {1 0}}

# ::at::max_cap measured -- the max_capacitance gate on {ARC TRANSITION}
# pairs (one run per arc), the kit's max transition 1.5 ns.
proc ::at::max_cap {measured} {
    ::chargesheet::check::max_cap_gate tc Y 50e-15 1.5e-9 1.5e-9 [llength $measured] [llength $measured] \
        [lmap m $measured { list "maxcap.tc.[lindex $m 0].Y.s1.rise" [lindex $m 1] }]
}

test max-cap-worst-both-orders {max_capacitance is gated on the greatest transition over the arcs, first or last; fails when min and max change places} -body {
    set out {}
    foreach m {{{B 1.46e-9} {A 1.40e-9} {C 1.30e-9}} {{C 1.30e-9} {A 1.40e-9} {B 1.46e-9}}} {
        set g [::at::max_cap $m]
        lappend out [dict get $g got] [string match "*the worst from B" [dict get $g note]]
    }
    set out
} -result {1.46e-9 1 1.46e-9 1}

test max-cap-one-arc {max_capacitance over 3 arcs: the worst arc's transition just past the kit's max transition on either side fails (+: the written max_capacitance too large; -: too small), the other arcs inside; just inside passes; fails when an arc is skipped or the least transition is gated} -body {
    set out {}
    foreach {side k} {+ 1.001 + 0.999 - 1.001 - 0.999} {
        set t [::at::got_past 1.5e-9 $side $k]
        set lo [expr {$side eq "+" ? 1.45e-9 : $t * 0.95}]
        lappend out [dict get [::at::max_cap [list [list A $lo] [list B [expr {$lo * 0.98}]] [list C $t]]] pass]
    }
    set out
} -result {0 1 0 1}

test sense-unknown {a sense the gate does not know is an error naming it} -body {
    ::chargesheet::check::sense_disagreements sideways {}
} -returnCodes error -match glob -result {timing_sense sideways: not*}

cleanupTests
