# Every gate class has a case just past its limit, on each side (+/-) and of
# each kind (relative, absolute), that must fail; and one just inside that
# must pass.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check

namespace eval ::gt {
    namespace import ::chargesheet::check::*
}

# edge class want -- cases around the bound of a class at a reference
# value: {label got expected-pass}. The bound is computed from spec values.
proc ::gt::cases {class want} {
    set l [::chargesheet::check::limit $class]
    set b [expr {max([dict get $l rel] * abs($want), [dict get $l abs])}]
    set eps [expr {$b * 1e-3}]
    return [list \
        plus_out  [expr {$want + $b + $eps}] 0 \
        minus_out [expr {$want - $b - $eps}] 0 \
        plus_in   [expr {$want + $b - $eps}] 1 \
        minus_in  [expr {$want - $b + $eps}] 1]
}

proc ::gt::run {class want} {
    set out {}
    foreach {label got expect} [cases $class $want] {
        set r [::chargesheet::check::compare $got $want [::chargesheet::check::limit $class]]
        if {[dict get $r pass] != $expect} { lappend out "$label: got $got want $want pass [dict get $r pass]" }
    }
    return $out
}

# Relative kind: the want is large enough that rel * want > abs.
# Absolute kind: the want is small enough that abs > rel * want.
foreach {class rel_want abs_want} {
    delay 200e-12 10e-12
    cap   10e-15  0.2e-15
} {
    test gate-$class-relative "$class gate: relative bound, both sides" -body {
        ::gt::run $class $rel_want
    } -result {}
    test gate-$class-absolute "$class gate: absolute bound, both sides" -body {
        ::gt::run $class $abs_want
    } -result {}
    test gate-$class-kinds "$class: the two cases really exercise different kinds" -body {
        set l [::chargesheet::check::limit $class]
        list [expr {[dict get $l rel] * $rel_want > [dict get $l abs]}] \
             [expr {[dict get $l rel] * $abs_want < [dict get $l abs]}]
    } -result {1 1}
}

test gate-path-relative {path gate (relative only), both sides} -body {
    ::gt::run path 500e-12
} -result {}

test gate-delay-values {the delay class is the brief's 5 % or 2 ps} -body {
    set r1 [::chargesheet::check::compare 105.1e-12 100e-12 [::chargesheet::check::limit delay]]
    set r2 [::chargesheet::check::compare 12.1e-12 10e-12 [::chargesheet::check::limit delay]]
    set r3 [::chargesheet::check::compare 11.9e-12 10e-12 [::chargesheet::check::limit delay]]
    list [dict get $r1 pass] [dict get $r2 pass] [dict get $r3 pass]
} -result {0 0 1}

foreach class {median_extracted median_plain} {
    test median-$class "$class: median just past the bound fails on each side" -body {
        set b [dict get [::chargesheet::check::limit $class] rel]
        set out {}
        foreach {sign expect delta} {1 0 1e-4 -1 0 1e-4 1 1 -1e-4 -1 1 -1e-4} {
            set m [expr {$sign * ($b + $delta)}]
            set errs [list [expr {$m - 0.3}] $m [expr {$m + 0.3}]]
            set r [::chargesheet::check::median_gate t $class $errs]
            if {[dict get $r pass] != $expect} { lappend out "$sign $delta" }
        }
        set out
    } -result {}
}

test count-gate {a count gate passes only on equality} -body {
    list [dict get [::chargesheet::check::count_gate t 0 0] pass] \
         [dict get [::chargesheet::check::count_gate t 1 0] pass]
} -result {1 0}

test unknown-class {an unknown class is an error naming it} -body {
    ::chargesheet::check::limit nosuch
} -returnCodes error -match glob -result {gate class nosuch: not in spec*}

test widen-guard {a widening beyond widen_max is refused} -body {
    set saved $::chargesheet::check::widened
    set ::chargesheet::check::widened {delay {factor 2.5 reason "test"}}
    set rc [catch {::chargesheet::check::limit delay} msg]
    set ::chargesheet::check::widened $saved
    list $rc [string match "*widened by 2.5*" $msg]
} -result {1 1}

test widen-needs-reason {a widening without a reason is refused} -body {
    set saved $::chargesheet::check::widened
    set ::chargesheet::check::widened {delay {factor 1.5 reason ""}}
    set rc [catch {::chargesheet::check::limit delay} msg]
    set ::chargesheet::check::widened $saved
    set rc
} -result 1

cleanupTests
