package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The truth-table helpers of the genlib (consume/genlib.tcl): function
# classes, sums of products, phases, dependence, tie sets. Text only, no
# tool runs. (The genlib written for a library and ABC on it:
# consume/yosys.test yosys-genlib-*.)

package require chargesheet::consume

test genlib-class-1 {function classes: input order does not matter, the phase does} -body {
    set k {apply {{f pins} { ::chargesheet::consume::class_key [::chargesheet::consume::truth $f $pins] [llength $pins] }}}
    list [expr {[{*}$k "!(A&B&C)" {A B C}] eq [{*}$k "!(C&A&B)" {A B C}]}] \
        [expr {[{*}$k "!(A1&A2 | B1&B2)" {A1 A2 B1 B2}] eq [{*}$k "!(A1&B1 | A2&B2)" {A1 A2 B1 B2}]}] \
        [expr {[{*}$k "A&!B" {A B}] eq [{*}$k "!A&B" {A B}]}] \
        [expr {[{*}$k "A&B" {A B}] eq [{*}$k "!(A&B)" {A B}]}]
} -result {1 1 1 0}

test genlib-sop-1 {sum of products of a truth table, phases and dependence} -body {
    set tt [::chargesheet::consume::truth "!(A&B)" {A B}]
    list [::chargesheet::consume::sop $tt {A B}] [::chargesheet::consume::phases $tt 2] \
        [::chargesheet::consume::phases [::chargesheet::consume::truth "A^B" {A B}] 2] \
        [::chargesheet::consume::depends_on_all [::chargesheet::consume::truth "A|(A&B)" {A B}] 2]
} -result {!(A*B) {INV INV} {UNKNOWN UNKNOWN} 0}

test genlib-ties-1 {tie_sets: every assignment of 0, 1 or free to the pins, the empty one first} -body {
    set s [::chargesheet::consume::tie_sets {A B}]
    list [llength $s] [lindex $s 0] [lsort -unique [lmap x $s { dict size $x }]]
} -result {9 {} {0 1 2}}

cleanupTests
