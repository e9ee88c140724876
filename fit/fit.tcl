# chargesheet::fit -- axes, interpolation and root finding on measured data.
#
# Tables are lists of rows: row i belongs to index_1 value i (input
# transition), column j to index_2 value j (output load), as in Liberty.

package require Tcl 8.6
package provide chargesheet::fit 0.1

namespace eval ::chargesheet::fit {}

# geometric lo hi n -- n values from lo to hi, equal ratios.
proc ::chargesheet::fit::geometric {lo hi n} {
    if {$n < 2 || $lo <= 0 || $hi <= $lo} {
        return -code error "geometric axis: need n >= 2 and 0 < lo < hi (got $lo $hi $n)"
    }
    set r [expr {pow(double($hi) / $lo, 1.0 / ($n - 1))}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$i == $n - 1 ? double($hi) : $lo * pow($r, $i)}]
    }
    return $out
}

# bracket axis x -- index i with axis(i) <= x <= axis(i+1), clamped to the
# end segments (so values outside the axis are extrapolated linearly, as
# STA does).
proc ::chargesheet::fit::bracket {axis x} {
    set n [llength $axis]
    if {$n < 2} { return -code error "bracket: axis needs two values" }
    for {set i 0} {$i < $n - 2} {incr i} {
        if {$x <= [lindex $axis $i+1]} break
    }
    return $i
}

# bilinear index1 index2 table x1 x2 -- the table's bilinear value at
# (x1, x2), as a delay calculator reads an NLDM table.
proc ::chargesheet::fit::bilinear {index1 index2 table x1 x2} {
    set i [bracket $index1 $x1]
    set j [bracket $index2 $x2]
    set a0 [lindex $index1 $i]; set a1 [lindex $index1 $i+1]
    set b0 [lindex $index2 $j]; set b1 [lindex $index2 $j+1]
    set u [expr {($x1 - $a0) / double($a1 - $a0)}]
    set v [expr {($x2 - $b0) / double($b1 - $b0)}]
    set t00 [lindex $table $i $j];   set t01 [lindex $table $i $j+1]
    set t10 [lindex $table $i+1 $j]; set t11 [lindex $table $i+1 $j+1]
    return [expr {(1-$u)*(1-$v)*$t00 + (1-$u)*$v*$t01 + $u*(1-$v)*$t10 + $u*$v*$t11}]
}

# crossing xs ys level -- first x where the piecewise-linear curve (xs, ys)
# reaches level; error if it never does.
proc ::chargesheet::fit::crossing {xs ys level} {
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set y0 [lindex $ys $i]; set y1 [lindex $ys $i+1]
        if {($y0 - $level) * ($y1 - $level) <= 0 && $y0 != $y1} {
            set x0 [lindex $xs $i]; set x1 [lindex $xs $i+1]
            return [expr {$x0 + ($x1 - $x0) * ($level - $y0) / double($y1 - $y0)}]
        }
    }
    return -code error "crossing: curve never reaches $level (range [lindex $ys 0] .. [lindex $ys end])"
}

# points xs ys -- every pair {x y} of two axes, x slowest (the order of a
# table's rows): the points of a batched table deck.
proc ::chargesheet::fit::points {xs ys} {
    set out {}
    foreach x $xs {
        foreach y $ys { lappend out [list $x $y] }
    }
    return $out
}

# midpoints axis -- geometric midpoints between neighbouring axis values:
# the points an interpolation check visits (never grid points).
proc ::chargesheet::fit::midpoints {axis} {
    set out {}
    for {set i 0} {$i < [llength $axis] - 1} {incr i} {
        lappend out [expr {sqrt([lindex $axis $i] * [lindex $axis $i+1])}]
    }
    return $out
}

# median values -- the median of a list of numbers.
proc ::chargesheet::fit::median {values} {
    set n [llength $values]
    if {!$n} { return -code error "median of an empty list" }
    set s [lsort -real $values]
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n/2 - 1}]] + [lindex $s [expr {$n/2}]]) / 2.0}]
}

