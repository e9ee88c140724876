package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::fit

proc near {a b {eps 1e-12}} { expr {abs($a - $b) <= $eps * max(1.0, abs($b))} }

test geometric-1 {ends exact, equal ratios} -body {
    set a [chargesheet::fit::geometric 1.0 64.0 7]
    list [lindex $a 0] [lindex $a end] [near [lindex $a 1] 2.0]
} -result {1.0 64.0 1}

test geometric-2 {bad axis is an error naming it} -body {
    chargesheet::fit::geometric 0 1 7
} -returnCodes error -match glob -result {geometric axis*}

test bilinear-1 {exact on a bilinear surface, grid and between} -body {
    set i1 {1.0 2.0 4.0}; set i2 {10.0 20.0 40.0}
    set t {}
    foreach a $i1 { set r {}; foreach b $i2 { lappend r [expr {3*$a + 0.5*$b + 0.1*$a*$b}] }; lappend t $r }
    set ok {}
    foreach {a b} {1.0 10.0 4.0 40.0 1.5 15.0 3.0 30.0} {
        lappend ok [near [chargesheet::fit::bilinear $i1 $i2 $t $a $b] [expr {3*$a + 0.5*$b + 0.1*$a*$b}]]
    }
    set ok
} -result {1 1 1 1}

test bilinear-2 {rows are index_1, columns index_2 (a transposed table is caught)} -body {
    set t {{0 1} {10 11}}
    chargesheet::fit::bilinear {0 1} {0 1} $t 1 0
} -result 10.0

test crossing-1 {falling curve} -body {
    chargesheet::fit::crossing {0 1 2} {1.8 0.9 0.0} 0.45
} -result 1.5

test crossing-2 {never reached is an error} -body {
    chargesheet::fit::crossing {0 1} {0 1} 2
} -returnCodes error -match glob -result {crossing: curve never reaches 2*}

test median-1 {odd and even} -body {
    list [chargesheet::fit::median {3 1 2}] [chargesheet::fit::median {4 1 3 2}]
} -result {2 2.5}

test midpoints-1 {geometric midpoints} -body {
    chargesheet::fit::midpoints {1.0 4.0 16.0}
} -result {2.0 8.0}

test fit-points {every pair of two axes, rows first} -body {
    ::chargesheet::fit::points {1 2} {a b c}
} -result {{1 a} {1 b} {1 c} {2 a} {2 b} {2 c}}

cleanupTests
