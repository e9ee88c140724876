# chargesheet::check UNMET.md -- the one list of figures not yet met, and
# the judge that lets a failing gate through only where a row lists it AND
# the figure is still where the row pins it (a listed gate that gets worse,
# or moves at all beyond the margin, fails; one that passes fails its row).
#
# A row of a table whose first column holds a gate-label pattern in
# backquotes lists the failing gates it matches (the first row that matches
# a gate lists it). A gate's label is its corner, ": " and its name
# (check::gate_label: "tt: cs_inv_1 A rise receiver replay: ..."), so a row
# lists gates of one corner: every pattern starts with a corner of the
# corner table and ": " (`tt: path shift e rise -> * (min)`), or the file is
# refused naming the row. Its column `pinned` holds the measured figure of the
# worst of them (the largest |figure|) with a margin:
#   -9.25 % ± 0.5     the gate's rel_err, in percent of the reference
#   -2.19 ps ± 0.2    its err (got - want) in ps
#   0.031 fF ± 0.005  its err in fF
#   3 ± 0             a count gate's err
# The margin is at most a tenth of the gate's limit in that unit (0.5 points
# for a 5 % class, 1 point for `path`, 0.2 ps for the 2 ps floor, 0.005 fF
# for the 0.05 fF floor, 0 for a count): a wider one is refused.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::kit

namespace eval ::chargesheet::check {}

# unmet ?path? -- the rows of UNMET.md that name a gate pattern. Result:
# list of {pattern row pin}: pin a dict {value V unit %|ps|fF|"" margin M
# text T} from the row's `pinned` column, or "" when the row has none (its
# gates then fail: a listed figure must be pinned). A pinned cell that does
# not parse, or a pattern that does not start with a corner (unmet_corner),
# is an error naming the row.
proc ::chargesheet::check::unmet {{path ""}} {
    if {$path eq ""} { set path [::chargesheet::common::root UNMET.md] }
    # UTF-8 whatever the locale: the margin's sign is U+00B1.
    set f [open $path r]
    chan configure $f -encoding utf-8
    try { set text [read $f] } finally { close $f }
    set lines [split $text \n]
    set out {}
    set header {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [string trim [lindex $lines $i]]
        if {![string match "|*" $line]} { set header {}; continue }
        set cols [lmap c [lrange [split $line |] 1 end-1] { string trim $c }]
        if {[regexp {^\|[-| :]+\|$} [string trim [lindex $lines $i+1]]]} {
            set header $cols
            incr i
            continue
        }
        if {![regexp {`([^`]+)`} [lindex $cols 0] -> pattern]} continue
        unmet_corner $pattern
        set pin ""
        set k [lsearch -exact $header pinned]
        if {$k >= 0 && [string trim [lindex $cols $k]] ne ""} {
            set pin [parse_pin [lindex $cols $k] "UNMET.md row `$pattern`"]
        }
        lappend out [list $pattern $line $pin]
    }
    return $out
}

# parse_pin text what -- {value V unit U margin M text T} of a pinned cell
# ("-9.25 % ± 0.5"), or an error naming `what`.
proc ::chargesheet::check::parse_pin {text what} {
    set num {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    if {![regexp "^($num)\\s*(%|ps|fF)?\\s*(?:\u00b1|\\+/-)\\s*($num)\$" [string trim $text] -> v u m]} {
        return -code error "$what: pinned figure \"$text\" does not read as\
            \"FIGURE UNIT ± MARGIN\" (UNIT %, ps, fF or none)"
    }
    if {$m < 0} { return -code error "$what: pinned margin $m is negative" }
    return [dict create value [expr {double($v)}] unit $u margin [expr {double($m)}] text [string trim $text]]
}

# unmet_row g unmet -- the UNMET.md row that lists gate g, or "".
proc ::chargesheet::check::unmet_row {g unmet} {
    set u [unmet_entry $g $unmet]
    return [expr {$u eq "" ? "" : [lindex $u 1]}]
}

# unmet_entry g unmet -- the first {pattern row pin} of unmet whose pattern
# matches gate g's label (gate_label: its corner and name), or "".
proc ::chargesheet::check::unmet_entry {g unmet} {
    set label [gate_label $g]
    foreach u $unmet {
        if {[string match [lindex $u 0] $label]} { return $u }
    }
    return ""
}

# unmet_corner pattern -- {CORNER REST}: the corner a row's pattern starts
# with (a short name of kit::corners, then ": ") and the gate-name pattern
# after it. A pattern that does not start so is an error naming the row.
proc ::chargesheet::check::unmet_corner {pattern} {
    set corners [dict keys [::chargesheet::kit::corners]]
    if {![regexp {^([^:*?\[\]\s]+): (.+)$} $pattern -> corner rest] || $corner ni $corners} {
        return -code error "UNMET.md row `$pattern`: the pattern does not start with a corner\
            and \": \" (a row lists the gates of one corner: `[lindex $corners 0]: ...`; known: [join $corners {, }])"
    }
    return [list $corner $rest]
}

# pin_figure g unit -- gate g's figure in a pin's unit: % the rel_err in
# percent, ps / fF the err, "" the err as it is (a count).
proc ::chargesheet::check::pin_figure {g unit} {
    switch -- $unit {
        %  { return [expr {100.0 * [dict get $g rel_err]}] }
        ps { return [expr {1e12 * [dict get $g err]}] }
        fF { return [expr {1e15 * [dict get $g err]}] }
        "" { return [expr {double([dict get $g err])}] }
        default { return -code error "pin unit $unit: not %, ps, fF or none" }
    }
}

# pin_margin_max g unit -- the widest margin the rule allows gate g in a
# pin's unit: a tenth of its class's limit (0 for a count). A unit the
# gate's limit has no term for is an error naming the gate.
proc ::chargesheet::check::pin_margin_max {g unit} {
    set what "gate [gate_label $g]"
    set class [dict get $g class]
    if {$class eq "count"} {
        if {$unit ne ""} { return -code error "$what: a count is pinned without a unit, not $unit" }
        return 0.0
    }
    set l [limit $class]
    switch -- $unit {
        %  { set m [expr {100.0 * [dict get $l rel] / 10}] }
        ps { set m [expr {1e12 * [dict get $l abs] / 10}] }
        fF { set m [expr {1e15 * [dict get $l abs] / 10}] }
        default { return -code error "$what: class $class is pinned in %, ps or fF, not \"$unit\"" }
    }
    if {$m <= 0} { return -code error "$what: class $class has no $unit term to pin" }
    return $m
}

# pin_check g pin -- is gate g's figure within the pin? Result: dict {ok
# 0|1 figure F why TEXT}; ok when |figure - value| <= margin (a thousandth
# of the margin's rounding allowed) and the margin keeps to the rule.
proc ::chargesheet::check::pin_check {g pin} {
    set unit [dict get $pin unit]
    if {[catch {pin_figure $g $unit} f] || [catch {pin_margin_max $g $unit} max]} {
        return [dict create ok 0 figure "" why "pinned [dict get $pin text]: [expr {[info exists max] ? $max : $f}]"]
    }
    set m [dict get $pin margin]
    set shown [format "%.4g%s" $f [expr {$unit eq "" ? "" : " $unit"}]]
    if {$m > $max * (1 + 1e-9)} {
        return [dict create ok 0 figure $f why "pinned [dict get $pin text]: margin wider than\
            the rule allows ([format %.4g $max]: a tenth of the limit)"]
    }
    if {abs($f - [dict get $pin value]) > $m + 1e-9 * max(1.0, abs($f))} {
        return [dict create ok 0 figure $f why "measured $shown, pinned [dict get $pin text]: the\
            figure moved beyond its margin (update UNMET.md only with a reason)"]
    }
    return [dict create ok 1 figure $f why "measured $shown, pinned [dict get $pin text]"]
}

# unmet_judge gates unmet -- the verdict on each gate, in order: dict
# {verdict pass|listed|failed row ROW why TEXT}. A failing gate is listed
# when a row matches it and the worst failing gate of that row (largest
# |figure| in the pin's unit) is within the pin; it fails when no row
# matches, when its row has no pin, or when it is its row's worst and
# outside the pin.
proc ::chargesheet::check::unmet_judge {gates unmet} {
    set verdicts {}
    set byrow [dict create]
    set i 0
    foreach g $gates {
        if {[dict get $g pass]} {
            lappend verdicts [dict create verdict pass row "" why ""]
        } elseif {[set u [unmet_entry $g $unmet]] eq ""} {
            lappend verdicts [dict create verdict failed row "" why "not listed in UNMET.md"]
        } else {
            lappend verdicts [dict create verdict listed row [lindex $u 1] why ""]
            dict lappend byrow [lindex $u 0] $i
        }
        incr i
    }
    dict for {pattern idx} $byrow {
        set pin [lindex [lsearch -inline -exact -index 0 $unmet $pattern] 2]
        if {$pin eq ""} {
            foreach k $idx {
                lset verdicts $k [dict replace [lindex $verdicts $k] verdict failed \
                    why "UNMET.md row `$pattern` pins no figure"]
            }
            continue
        }
        set worst ""
        foreach k $idx {
            set f [expr {abs([pin_figure [lindex $gates $k] [dict get $pin unit]])}]
            if {$worst eq "" || $f > [lindex $worst 1]} { set worst [list $k $f] }
        }
        set k [lindex $worst 0]
        set c [pin_check [lindex $gates $k] $pin]
        set v [lindex $verdicts $k]
        dict set v why [dict get $c why]
        if {![dict get $c ok]} { dict set v verdict failed }
        lset verdicts $k $v
    }
    return $verdicts
}

# unmet_failed gates ?unmet? -- the gates that fail the judge (unmet_judge
# verdict failed), each with its reason as `why`.
proc ::chargesheet::check::unmet_failed {gates {unmet ""}} {
    if {$unmet eq ""} { set unmet [unmet] }
    return [lmap g $gates v [unmet_judge $gates $unmet] {
        expr {[dict get $v verdict] eq "failed" ? [dict set g why [dict get $v why]] : [continue]}
    }]
}

# unmet_subject pattern -- what a row's gates belong to, as a dict: always
# {corner C} (the corner the pattern starts with, unmet_corner), and, after
# it, {cell NAME} when the gate-name pattern starts with a cell of cells/,
# {design TOP} for a whole path ("path TOP ..."), nothing more for a gate
# of every run at that corner. A run that does not hold the corner, cell or
# design has none of the row's gates: "not in this run".
proc ::chargesheet::check::unmet_subject {pattern} {
    lassign [unmet_corner $pattern] corner rest
    set out [dict create corner $corner]
    set first [lindex [split $rest " "] 0]
    if {[file exists [::chargesheet::common::root cells $first cell.tcl]]} { return [dict set out cell $first] }
    if {$first eq "path" && [regexp {^path (\S+) } $rest -> top] && ![string match {*[*?[]*} $top]} {
        return [dict set out design $top]
    }
    return $out
}

# unmet_absent pattern corner cells design -- what of a row's subject
# (unmet_subject) a run at corner, of these cells and this design (its top),
# does not hold: a dict {corner C ?cell N? ?design D?} of the parts it
# lacks, empty when the run holds the row's gates. A row with a non-empty
# result is "not in this run" (its gates cannot be there).
proc ::chargesheet::check::unmet_absent {pattern corner cells design} {
    set s [unmet_subject $pattern]
    set out [dict create]
    if {[dict get $s corner] ne $corner} { dict set out corner [dict get $s corner] }
    if {[dict exists $s cell] && [dict get $s cell] ni $cells} { dict set out cell [dict get $s cell] }
    if {[dict exists $s design] && [dict get $s design] ne $design} { dict set out design [dict get $s design] }
    return $out
}
