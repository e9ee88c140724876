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
    slew  200e-12 10e-12
    cap   10e-15  0.2e-15
    cap_stack_ac 10e-15 0.2e-15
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

test gate-cap-stack-ac-widened {cap_stack_ac is the cap figure widened 2x with a reason (check/widen.tcl), no further} -body {
    set w [::chargesheet::check::limit cap_stack_ac]
    set c [::chargesheet::check::limit cap]
    list [dict get $w factor] [expr {[dict get $w rel] == 2 * [dict get $c rel]}] \
        [expr {[dict get $w abs] == 2 * [dict get $c abs]}]
} -result {2 1 1}

test gate-path-relative {path gate (relative only), both sides} -body {
    ::gt::run path 500e-12
} -result {}

test gate-path-not-widened {whole paths have one class, the brief's 10 % unwidened: a path through a bus handover too (issue 37: the decode is guarded instead); the only widened class is cap_stack_ac} -body {
    set p [::chargesheet::check::limit path]
    list [dict get $p factor] [dict get $p rel] [dict keys $::chargesheet::check::widened]
} -result {1.0 0.1 cap_stack_ac}

test gate-disable-voltage {disable_voltage (our bar for two disable definitions): just past on each side and of each kind fails, just inside passes; a table x2 fails} -body {
    set out [concat [::gt::run disable_voltage 100e-12] [::gt::run disable_voltage 2e-12]]
    set l [::chargesheet::check::limit disable_voltage]
    if {[dict get [::chargesheet::check::compare 200e-12 100e-12 $l] pass]} { lappend out "x2 passes" }
    lappend out [expr {[dict get $l rel] * 100e-12 > [dict get $l abs]}] [expr {[dict get $l rel] * 2e-12 < [dict get $l abs]}]
} -result {1 1}

# The range gate: got = the written range's nearest point, want = the
# delay-equivalent cap. Just past the bound outside either end fails, just
# inside passes, for a large cap (relative kind) and a small one (absolute).
test range-gate {a cap just past the cap bound outside the written range fails, on both ends and both kinds} -body {
    set out {}
    set l [::chargesheet::check::limit cap]
    foreach {lo hi} {10e-15 12e-15 0.2e-15 0.3e-15} {
        foreach {end sign} {hi 1 lo -1} {
            set ref [set $end]
            # Solve |x - ref| = bound(x): the bound is the class's at want = x.
            foreach {kind expect} {out 0 in 1} {
                set x $ref
                for {set k 0} {$k < 60} {incr k} {
                    set b [expr {max([dict get $l rel] * $x, [dict get $l abs])}]
                    set x [expr {$ref + $sign * $b * ($kind eq "out" ? 1.001 : 0.999)}]
                }
                set c [::chargesheet::check::compare [::chargesheet::check::range_nearest $lo $hi $x] $x $l]
                if {[dict get $c pass] != $expect} { lappend out "$lo..$hi $end $kind: pass [dict get $c pass]" }
            }
        }
        # Inside: scores zero.
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[dict get [::chargesheet::check::compare [::chargesheet::check::range_nearest $lo $hi $mid] $mid $l] err] != 0} {
            lappend out "$lo..$hi inside"
        }
    }
    set out
} -result {}

test range-gate-kinds {the two ranges exercise the relative and the absolute kind} -body {
    set l [::chargesheet::check::limit cap]
    list [expr {[dict get $l rel] * 12e-15 > [dict get $l abs]}] [expr {[dict get $l rel] * 0.3e-15 < [dict get $l abs]}]
} -result {1 1}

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

test order-gates {gates recorded by scripts run side by side come back in the order of the scripts, each script's own order kept} -body {
    package require chargesheet::pool
    ::chargesheet::check::gates -clear
    ::chargesheet::check::count_gate before 0 0
    set from [llength [::chargesheet::check::gates]]
    # Script 0 records after a wait, script 1 at once: recorded 1a 1b 0a 0b.
    proc ::gt::late {tag} {
        after 50 [list [info coroutine]]
        yield
        ::chargesheet::check::count_gate ${tag}a 0 0
        ::chargesheet::check::count_gate ${tag}b 0 0
    }
    proc ::gt::now {tag} {
        ::chargesheet::check::count_gate ${tag}a 0 0
        ::chargesheet::check::count_gate ${tag}b 0 0
    }
    ::chargesheet::pool::together [list {::gt::late s0} {::gt::now s1}]
    set recorded [lmap g [::chargesheet::check::gates] { dict get $g name }]
    ::chargesheet::check::order_gates $from
    list $recorded [lmap g [::chargesheet::check::gates -clear] { dict get $g name }]
} -result {{before s1a s1b s0a s0b} {before s0a s0b s1a s1b}}

test independent-decks {the checks' decks share no template with the characterisation's: no file name in common, no reference to decks/templates} -body {
    set mine [lmap f [glob -directory [::chargesheet::common::root check decks] *.sp] { file tail $f }]
    set theirs [lmap f [glob -directory [::chargesheet::common::root decks templates] *.sp] { file tail $f }]
    set refs 0
    foreach f [glob -directory [::chargesheet::common::root check] *.tcl] {
        set code [lsearch -all -inline -not -regexp [split [::chargesheet::common::read_file $f] \n] {^\s*#}]
        if {[regexp {decks::render [a-z_]+\.sp|decks templates|measure::} [join $code \n]]} { incr refs }
    }
    list [lmap f $mine { expr {$f in $theirs ? $f : [continue]} }] $refs
} -result {{} 0}

# ---- UNMET.md (check/unmet.tcl): no row lets a gate through; the table
# "Left out of the library" is read and compared with a run's left-out
# models.

# ::gt::fake class got want -- a failing gate of a class, written for this test.
proc ::gt::fake {name class got want} {
    set r [::chargesheet::check::compare $got $want [::chargesheet::check::limit $class]]
    return [dict replace $r name $name class $class note "" pass 0]
}

# Written as UTF-8, as UNMET.md is, whatever the locale.
proc ::gt::write_utf8 {path lines} {
    file mkdir [file dirname $path]
    set c [open $path w]
    chan configure $c -encoding utf-8
    puts -nonewline $c [join $lines \n]
    close $c
    return $path
}

set ::gt::head [list "# Unmet" "" "## Left out of the library" "" "Text." "" \
    "| corner | item | gates missed | measured | what |" "|---|---|---|---|---|"]
set ::gt::tail [list "" "## Not built yet" "" "| id | kind |" "|---|---|" "| ss | cs_x |"]

test left-out-listed {the rows of "Left out of the library": corner and item, in order; the next section's table is not read} -body {
    set f [::gt::write_utf8 [file join [::chargesheet::common::build tmp gate_test] UNMET.md] [concat $::gt::head \
        [list "| tt | cs_inv_8 | replay | -15 % | cell |" "| ff | cs_inv_1 A receiver_capacitance | r | -5 % | pin |"] $::gt::tail]]
    lmap r [::chargesheet::check::left_out_listed $f] { list [dict get $r corner] [dict get $r item] }
} -result {{tt cs_inv_8} {ff {cs_inv_1 A receiver_capacitance}}}

test left-out-listed-garbled {the table unreadable: no section, no header, a row of an unknown corner, an item listed twice, no item: each an error naming it} -body {
    set f [file join [::chargesheet::common::build tmp gate_test] UNMET.md]
    set out {}
    foreach {label lines} [list \
        nosection [list "# Unmet" "" "| corner | item |" "|---|---|" "| tt | cs_inv_8 |"] \
        noheader [list "# Unmet" "" "## Left out of the library" "" "| tt | cs_inv_8 |"] \
        notable [list "# Unmet" "" "## Left out of the library" "" "Nothing."] \
        corner [concat $::gt::head [list "| nokit | cs_inv_8 | a | b | c |"]] \
        twice [concat $::gt::head [list "| tt | cs_inv_8 | a | b | c |" "| tt | cs_inv_8 | a | b | c |"]] \
        noitem [concat $::gt::head [list "| tt |  | a | b | c |"]]] {
        set rc [catch {::chargesheet::check::left_out_listed [::gt::write_utf8 $f $lines]} msg]
        lappend out $label $rc [string match "UNMET.md*" $msg]
    }
    set out
} -result {nosection 1 1 noheader 1 1 notable 1 1 corner 1 1 twice 1 1 noitem 1 1}

test left-out-disagree {a run's left-out models against the table, for its corner and cells: unlisted and written both found; another corner's or cell's row is not in this run} -body {
    set listed [list [dict create corner tt item cs_inv_8] [dict create corner tt item {cs_inv_1 A receiver_capacitance}] \
        [dict create corner ff item {cs_inv_1 A receiver_capacitance}] [dict create corner tt item {cs_nand3_1 B receiver_capacitance}]]
    set items [list [dict create corner tt item {cs_inv_1 A receiver_capacitance} cell cs_inv_1] \
        [dict create corner tt item {cs_aoi22_1 B1 receiver_capacitance} cell cs_aoi22_1]]
    list [::chargesheet::check::left_out_disagree $items $listed tt {cs_inv_1 cs_aoi22_1}] \
        [::chargesheet::check::left_out_disagree $items $listed tt {cs_inv_1 cs_aoi22_1 cs_inv_8}] \
        [::chargesheet::check::left_out_disagree [lrange $items 0 0] $listed tt {cs_inv_1}] \
        [::chargesheet::check::left_out_disagree {} $listed ss {cs_inv_1 cs_inv_8}]
} -result {{unlisted {{cs_aoi22_1 B1 receiver_capacitance}} written {}} {unlisted {{cs_aoi22_1 B1 receiver_capacitance}} written cs_inv_8} {unlisted {} written {}} {unlisted {} written {}}}

test gate-label {a gate's label: its corner and name when it carries a corner (tag_gates), its name alone when not} -body {
    set g [::gt::fake "cs_inv_1 A->Y cell_rise: x" delay 1e-12 2e-12]
    set t [::chargesheet::check::tag_gates [list $g $g] ss]
    list [::chargesheet::check::gate_label $g] [lmap x $t { ::chargesheet::check::gate_label $x }]
} -result {{cs_inv_1 A->Y cell_rise: x} {{ss: cs_inv_1 A->Y cell_rise: x} {ss: cs_inv_1 A->Y cell_rise: x}}}

test unmet-real {the real UNMET.md's table reads, every row at a corner of the table, and it holds no gate pattern in backquotes: no row lets a gate through} -body {
    set rows [::chargesheet::check::left_out_listed]
    list [expr {[llength [lmap r $rows { expr {[dict get $r corner] in [dict keys [::chargesheet::kit::corners]] ? 1 : [continue]} }]] == [llength $rows]}] \
        [regexp -line {^\| `[a-z]+: } [::chargesheet::check::unmet_text]]
} -result {1 0}

test gates-drop {gates_drop forgets the gates from an index on and returns them} -body {
    ::chargesheet::check::gates -clear
    ::chargesheet::check::count_gate a 0 0
    ::chargesheet::check::count_gate b 0 0
    ::chargesheet::check::count_gate c 1 0
    set dropped [::chargesheet::check::gates_drop 1]
    list [lmap g $dropped { dict get $g name }] [lmap g [::chargesheet::check::gates -clear] { dict get $g name }]
} -result {{b c} a}

cleanupTests
