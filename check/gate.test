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

# ---- UNMET.md's pins (check/unmet.tcl): a listed gate passes the judge only
# within its row's pinned figure; just past the margin on either side fails,
# just inside passes, for each unit.

# ::gt::fake class got want -- a failing gate of a class, made by hand.
proc ::gt::fake {name class got want} {
    set r [::chargesheet::check::compare $got $want [::chargesheet::check::limit $class]]
    return [dict replace $r name $name class $class note "" pass 0]
}

foreach {unit class want value margin} {
    %  slew  61.13e-12 -9.25 0.5
    ps delay 4.77e-12  -2.19 0.2
    fF cap   0.5e-15   0.031 0.005
} {
    test pin-check-$unit "a $class gate pinned in $unit: just past the margin on each side fails, just inside passes" -body {
        set pin [dict create value $value unit $unit margin $margin text "$value $unit ± $margin"]
        set out {}
        foreach {label delta expect} [list plus_out [expr {$margin * 1.01}] 0 minus_out [expr {-$margin * 1.01}] 0 \
                plus_in [expr {$margin * 0.99}] 1 minus_in [expr {-$margin * 0.99}] 1 at 0 1] {
            # The got that puts the gate's figure at value + delta.
            set f [expr {$value + $delta}]
            set got [expr {$unit eq "%" ? $want * (1 + $f / 100.0)
                : $want + $f * ($unit eq "ps" ? 1e-12 : 1e-15)}]
            set c [::chargesheet::check::pin_check [::gt::fake g $class $got $want] $pin]
            if {[dict get $c ok] != $expect || abs([dict get $c figure] - $f) > 1e-6 * abs($margin)} {
                lappend out "$label: ok [dict get $c ok] figure [dict get $c figure] want $f"
            }
        }
        set out
    } -result {}
}

test pin-margin-rule {a margin wider than a tenth of the limit is refused, even with the figure on the pin; a count is pinned with margin 0} -body {
    set g [::gt::fake g slew 55.47e-12 61.13e-12]
    set f [::chargesheet::check::pin_figure $g %]
    list [dict get [::chargesheet::check::pin_check $g [dict create value $f unit % margin 0.5 text t]] ok] \
        [dict get [::chargesheet::check::pin_check $g [dict create value $f unit % margin 0.51 text t]] ok] \
        [dict get [::chargesheet::check::pin_check $g [dict create value [::chargesheet::check::pin_figure $g ps] unit ps margin 0.2 text t]] ok] \
        [dict get [::chargesheet::check::pin_check [::chargesheet::check::count_gate c 3 0] [dict create value 3 unit "" margin 0 text t]] ok] \
        [dict get [::chargesheet::check::pin_check [::chargesheet::check::count_gate c 3 0] [dict create value 3 unit "" margin 1 text t]] ok] \
        [dict get [::chargesheet::check::pin_check [::chargesheet::check::count_gate c 3 0] [dict create value 3 unit % margin 0 text t]] ok]
} -result {1 0 1 1 0 0}

test unmet-judge {a row's worst failing gate (largest |figure|) is judged on the pin, the others are listed; an unlisted failure, a row without a pin and a passing gate} -body {
    set unmet [list \
        [list {x *} "| x |" [dict create value -13.7 unit % margin 0.5 text "-13.7 % ± 0.5"]] \
        [list {y *} "| y |" ""]]
    set gates [list [::gt::fake "x a" cap 16.14e-15 18.70e-15] [::gt::fake "x b" delay 78.4e-12 84.8e-12] \
        [::gt::fake "y a" cap 1e-15 2e-15] [::gt::fake "z a" cap 1e-15 2e-15] \
        [dict replace [::gt::fake "x c" cap 1e-15 1e-15] pass 1]]
    set a [lmap v [::chargesheet::check::unmet_judge $gates $unmet] { dict get $v verdict }]
    # x a moves to -20 %: the row's worst is off its pin and fails alone.
    lset gates 0 [::gt::fake "x a" cap 16e-15 20e-15]
    set b [lmap v [::chargesheet::check::unmet_judge $gates $unmet] { dict get $v verdict }]
    # x a is fixed: x b is the worst now, off the pin.
    lset gates 0 [dict replace [::gt::fake "x a" cap 1e-15 1e-15] pass 1]
    set c [lmap v [::chargesheet::check::unmet_judge $gates $unmet] { dict get $v verdict }]
    list $a $b $c [lmap g [::chargesheet::check::unmet_failed $gates $unmet] { dict get $g name }]
} -result {{listed listed failed failed pass} {failed listed failed failed pass} {pass failed failed failed pass} {{x b} {y a} {z a}}}

test unmet-parse {UNMET.md rows: the pattern in backquotes and the pin from the column named pinned; rows without a pattern are skipped; a pin that does not read is an error naming the row} -body {
    # Written as UTF-8, as UNMET.md is, whatever the locale.
    proc ::gt::write_utf8 {path lines} {
        file mkdir [file dirname $path]
        set c [open $path w]
        chan configure $c -encoding utf-8
        puts -nonewline $c [join $lines \n]
        close $c
        return $path
    }
    set f [file join [::chargesheet::common::build tmp gate_test] UNMET.md]
    set lines [list "# t" "" \
        "| figure | limit | measured | pinned | note |" "|---|---|---|---|---|" \
        "| `tt: a *` (x) | 5 % | -9.25 % | -9.25 % \u00b1 0.5 | n |" \
        "| `ss: b *` | 5 % or 2 ps | -2.19 ps | -2.19 ps +/- 0.2 | n |" \
        "" "| what | kind |" "|---|---|" "| c | cell |" "" \
        "| figure | pinned |" "|---|---|"]
    set rc [catch {::chargesheet::check::unmet [::gt::write_utf8 $f.bad [concat $lines [list "| `tt: d *` | 1 x \u00b1 0 |"]]]} msg]
    # The same file without its bad row reads.
    set g [::gt::write_utf8 $f $lines]
    list $rc [string match "UNMET.md row `tt: d \*`: pinned figure*" $msg] \
        [lmap u [::chargesheet::check::unmet $g] { list [lindex $u 0] [dict get [lindex $u 2] value] [dict get [lindex $u 2] unit] [dict get [lindex $u 2] margin] }]
} -result {1 1 {{{tt: a *} -9.25 % 0.5} {{ss: b *} -2.19 ps 0.2}}}

# ---- gates carry their corner: UNMET.md's rows match "CORNER: NAME"

test gate-label {a gate's label: its corner and name when it carries a corner (tag_gates), its name alone when not} -body {
    set g [::gt::fake "cs_inv_1 A->Y cell_rise: x" delay 1e-12 2e-12]
    set t [::chargesheet::check::tag_gates [list $g $g] ss]
    list [::chargesheet::check::gate_label $g] [lmap x $t { ::chargesheet::check::gate_label $x }]
} -result {{cs_inv_1 A->Y cell_rise: x} {{ss: cs_inv_1 A->Y cell_rise: x} {ss: cs_inv_1 A->Y cell_rise: x}}}

test unmet-corner-1 {a row of tt lists the gate at tt only: the same gate at ss fails as not listed; so does one that carries no corner} -body {
    set unmet [list [list {tt: x a*} "| tt row |" [dict create value -13.7 unit % margin 0.5 text "-13.7 % ± 0.5"]]]
    set g [::gt::fake "x a" cap 16.14e-15 18.70e-15]
    set gates [concat [::chargesheet::check::tag_gates [list $g] tt] [::chargesheet::check::tag_gates [list $g] ss] [list $g]]
    lmap v [::chargesheet::check::unmet_judge $gates $unmet] { list [dict get $v verdict] [dict get $v row] [dict get $v why] }
} -result {{listed {| tt row |} {measured -13.69 %, pinned -13.7 % ± 0.5}} {failed {} {not listed in UNMET.md}} {failed {} {not listed in UNMET.md}}}

test unmet-corner-2 {a row whose pattern does not start with a corner of the table and ": " is refused, naming the row} -body {
    set f [file join [::chargesheet::common::build tmp gate_test] UNMET.md]
    set out {}
    foreach p {{cs_inv_1 A*} {* A*} {xx: cs_inv_1 A*} {tt_025C_1v80: cs_inv_1 A*} {tt:cs_inv_1 A*} {tt: cs_inv_1 A*}} {
        set lines [list "| figure | pinned |" "|---|---|" "| `$p` | -9.25 % \u00b1 0.5 |"]
        lappend out [catch {::chargesheet::check::unmet [::gt::write_utf8 $f $lines]} msg]
        if {[lindex $out end]} { lappend out [string match "UNMET.md row `$p`: the pattern does not start with a corner*known: tt, ss, ff)" $msg] }
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 0}

test unmet-corner-3 {a row's subject: its corner, and its cell or design; what a run lacks of it (not in this run): another corner, a cell or design outside the run} -body {
    list [::chargesheet::check::unmet_subject {tt: cs_inv_8 A*replay weak*}] \
        [::chargesheet::check::unmet_subject {ss: path shift e rise -> * (min)}] \
        [::chargesheet::check::unmet_subject {ff: OpenSTA read_sdf *}] \
        [::chargesheet::check::unmet_absent {tt: cs_inv_1 A rise*} tt {cs_inv_1 cs_aoi22_1} sample_chain] \
        [::chargesheet::check::unmet_absent {ss: cs_inv_1 A rise*} tt {cs_inv_1 cs_aoi22_1} sample_chain] \
        [::chargesheet::check::unmet_absent {tt: cs_inv_8 A*} tt {cs_inv_1 cs_aoi22_1} sample_chain] \
        [::chargesheet::check::unmet_absent {ss: path shift e rise -> * (min)} tt {cs_inv_1 cs_aoi22_1} sample_chain] \
        [::chargesheet::check::unmet_absent {tt: path sample_chain a rise -> * (min)} tt {cs_inv_1 cs_aoi22_1} sample_chain]
} -result {{corner tt cell cs_inv_8} {corner ss design shift} {corner ff} {} {corner ss} {cell cs_inv_8} {corner ss design shift} {}}

test unmet-real {every row of the real UNMET.md starts with a corner of the table, and the rows hold each corner} -body {
    lsort -unique [lmap u [::chargesheet::check::unmet] { lindex [::chargesheet::check::unmet_corner [lindex $u 0]] 0 }]
} -result [lsort [dict keys [::chargesheet::kit::corners]]]

cleanupTests
