# chargesheet::decks -- SPICE decks from templates with @NAME@ placeholders.
#
# Substitution is one pass (a value containing @X@ is not expanded again),
# and every placeholder must be used exactly as given: a placeholder without
# a value, or a value the template does not use, is an error, so a renamed
# placeholder cannot silently leave a default or a stale number in a deck.

package require Tcl 8.6
package require chargesheet::common
package provide chargesheet::decks 0.1

namespace eval ::chargesheet::decks {
    variable dir [file dirname [file normalize [info script]]]
}
source [file join $::chargesheet::decks::dir stop.tcl]

# template_path template -- absolute path of a template: an absolute path as
# given, else a file name under decks/templates/.
proc ::chargesheet::decks::template_path {template} {
    variable dir
    if {[file pathtype $template] eq "absolute"} { return $template }
    return [file join $dir templates $template]
}

# placeholders text -- the placeholder names used in text, sorted, unique.
proc ::chargesheet::decks::placeholders {text} {
    set names {}
    foreach {- n} [regexp -all -inline {@([A-Z0-9_]+)@} $text] { lappend names $n }
    return [lsort -unique $names]
}

# vector list -- the entries of a batched deck's per-point list as
# `compose NAME values` reads them: each negative number in parentheses
# (compose reads "-1 -2" as one sum) and an unused copy of the last entry at
# the end (ngspice cannot index a vector of one entry, and a deck may hold
# one point).
proc ::chargesheet::decks::vector {list} {
    set list [lmap v $list { expr {[string match -* $v] ? "($v)" : $v} }]
    return [linsert $list end [lindex $list end]]
}

# stop_time t -- a transient's stop time rounded up to a whole 10 ps, a
# whole number of any step the decks use: a stop time of n + 1/2 steps
# ended runs with "timestep too small" after their measures (ngspice 45,
# 1 ps steps: 3.0325 ns and 12.5565 ns on cs_inv_8).
proc ::chargesheet::decks::stop_time {t} {
    return [expr {ceil($t / 1e-11 - 1e-6) * 1e-11}]
}

# render template values ?-directions D? ?-stop 0|1? -- the template's text
# with each @NAME@ replaced by the value of NAME in the dict `values`, each
# transient stopped at its last measured crossing (stop.tcl; -stop 0: not
# stopped); -directions: dict node -> rise|fall of the nodes the template
# measures with cross=1. Errors name the template and key.
proc ::chargesheet::decks::render {template values args} {
    set a [::chargesheet::common::parse_key_args decks::render $args {-directions -stop} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "decks::render: unexpected arguments [dict get $a rest]"
    }
    set o [dict merge {-directions {} -stop 1} [dict get $a opts]]
    set path [template_path $template]
    if {![file isfile $path]} {
        return -code error "deck template $template: no file $path"
    }
    if {[catch {dict size $values}]} {
        return -code error "deck template $template: values is not a dict"
    }
    set text [::chargesheet::common::read_file $path]
    set used [placeholders $text]
    set missing {}
    foreach n $used {
        if {![dict exists $values $n]} { lappend missing @$n@ }
    }
    if {[llength $missing]} {
        return -code error "deck template $template: no value for [join $missing {, }]"
    }
    set unused {}
    foreach k [lsort [dict keys $values]] {
        if {$k ni $used} { lappend unused $k }
    }
    if {[llength $unused]} {
        return -code error "deck template $template: value [join $unused {, }]\
            not used by the template (placeholders: [join $used {, }])"
    }
    set map {}
    dict for {k v} $values { lappend map @$k@ $v }
    set text [string map $map $text]
    if {![dict get $o -stop]} { return $text }
    if {[catch {with_stops $text [dict get $o -directions]} text]} {
        return -code error "deck template $template: $text"
    }
    return $text
}
