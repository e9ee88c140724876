# chargesheet::check UNMET.md -- the one list CI prints. No row lets a
# failing gate through: every gate that does not pass fails the run. What a
# run may do instead is leave a model that misses out of the written library
# (left_out.tcl); UNMET.md's table "Left out of the library" must then name
# that model at that corner, and name nothing the run wrote:
#
#   | corner | item | gate that failed | measured at its worst condition | reason |
#
# one row per item (its text as left_out_item makes it: `cs_inv_8`,
# `cs_inv_1 A receiver_capacitance`, `cs_aoi22_1 A1->Y when A2&!B1&!B2`) and
# corner. `tclsh bin/chargesheet leftout -write` writes the table from the
# corners' installed results (flow/left_out.tcl), so that its figures are
# the runs'.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::kit

namespace eval ::chargesheet::check {
    # The heading of UNMET.md's table of left-out models.
    variable left_out_heading "Left out of the library"
}

# unmet_text ?path? -- UNMET.md's text (UTF-8 whatever the locale).
proc ::chargesheet::check::unmet_text {{path ""}} {
    if {$path eq ""} { set path [::chargesheet::common::root UNMET.md] }
    set f [open $path r]
    chan configure $f -encoding utf-8
    try { return [read $f] } finally { close $f }
}

# unmet_section text heading -- the lines of the "## heading" section of a
# Markdown text (up to the next "## "), or an error naming the heading when
# the text has none: a check that cannot read its list fails.
proc ::chargesheet::check::unmet_section {text heading} {
    set lines [split $text \n]
    set i [lsearch -exact $lines "## $heading"]
    if {$i < 0} { return -code error "UNMET.md: no section \"## $heading\"" }
    set out {}
    foreach l [lrange $lines $i+1 end] {
        if {[string match "## *" $l]} break
        lappend out $l
    }
    return $out
}

# left_out_listed ?path? -- the rows of UNMET.md's "Left out of the
# library" table: a list of dicts {corner C item TEXT row LINE}, in the
# file's order. A row whose corner is not of the corner table, an item
# given twice at one corner, or a table without its header, is an error
# naming the row.
proc ::chargesheet::check::left_out_listed {{path ""}} {
    variable left_out_heading
    set corners [dict keys [::chargesheet::kit::corners]]
    set lines [unmet_section [unmet_text $path] $left_out_heading]
    set out {}
    set seen {}
    set header 0
    foreach line $lines {
        set line [string trim $line]
        if {![string match "|*|" $line]} continue
        set cols [lmap c [lrange [split $line |] 1 end-1] { string trim $c }]
        if {[regexp {^[-: ]+$} [join $cols ""]]} continue
        if {[lindex $cols 0] eq "corner"} {
            if {[lrange $cols 0 1] ne {corner item}} {
                return -code error "UNMET.md \"$left_out_heading\": the header starts \"[lrange $cols 0 1]\", not \"corner item\""
            }
            set header 1
            continue
        }
        if {!$header} {
            return -code error "UNMET.md \"$left_out_heading\": a row before the table's header: $line"
        }
        lassign $cols corner item
        set item [string trim $item `]
        if {$corner ni $corners} {
            return -code error "UNMET.md \"$left_out_heading\" row \"$line\": corner \"$corner\" is not of the corner table ([join $corners {, }])"
        }
        if {$item eq ""} { return -code error "UNMET.md \"$left_out_heading\" row \"$line\": no item" }
        if {[list $corner $item] in $seen} {
            return -code error "UNMET.md \"$left_out_heading\": $item at $corner listed twice"
        }
        lappend seen [list $corner $item]
        lappend out [dict create corner $corner item $item row $line]
    }
    if {!$header} { return -code error "UNMET.md \"$left_out_heading\": no table (its header starts \"| corner | item |\")" }
    return $out
}

# left_out_disagree items listed corner cells -- where a run's left-out
# models (items: dicts {corner C item TEXT cell NAME ...}, as flow keeps
# them) and UNMET.md's listed rows (left_out_listed) disagree, for the
# run's corner and cells only (a row of another corner or cell is not in
# this run). Result: dict {unlisted {ITEM ...} written {ITEM ...}}:
# unlisted, left out by the run and not listed; written, listed and not
# left out by the run (the run wrote it).
proc ::chargesheet::check::left_out_disagree {items listed corner cells} {
    set mine [lmap i $items { expr {[dict get $i corner] eq $corner ? [dict get $i item] : [continue]} }]
    set rows {}
    foreach r $listed {
        if {[dict get $r corner] ne $corner} continue
        if {[lindex [split [dict get $r item] " "] 0] ni $cells} continue
        lappend rows [dict get $r item]
    }
    return [dict create \
        unlisted [lmap i $mine { expr {$i in $rows ? [continue] : $i} }] \
        written [lmap i $rows { expr {$i in $mine ? [continue] : $i} }]]
}
