# docs_figures.tcl -- the figures README.md and docs/*.md quote from the
# committed reports (part of chargesheet::flow, sourced by pkgIndex.tcl).
#
# A page holds each such set of figures between two marker comments:
#     <!-- figures:NAME (made by tclsh tools/figures.tcl from the committed reports) -->
#     ...
#     <!-- /figures:NAME -->
# docs_block NAME makes a block's text from the committed reports
# (reports/summary_<LC>.md, reports/calibration_<LC>.md, reports/speed.md);
# docs_refresh rewrites every block of README.md and docs/*.md in place
# (tools/figures.tcl; after a publish has written the reports). The
# blocks name the run each figure came from where the report names it, so
# that a republish and `tclsh tools/figures.tcl` keep them right.
#
# docs_figures_check holds every other figure to its run: each table row or
# sentence of README.md and docs/*.md that names a run id
# (tt-20261219T022233-30015) must name runs that a committed report
# (reports/, samples/) names, and each of its numbers must appear in one of
# those reports. docs/history.md alone is not checked: it records runs whose
# outputs are not committed. tests/docs_figures.test holds both.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::kit

namespace eval ::chargesheet::flow {
    # Block name -> {proc {what it shows}}: the proc takes the page's
    # folder prefix ("" or "../"), the root and the name's further fields
    # (gates.cs_einvp_1.tt: cs_einvp_1 tt), and returns Markdown lines.
    variable docs_blocks {
        library     {docs_block_library     "per cell and corner: written or left out, the worst gate, its run"}
        corners     {docs_block_corners     "per corner: cells written and left out, gates, whole paths, run"}
        calibration {docs_block_calibration "the kit cells' pooled medians against the shipped tables, per netlist"}
        left_out    {docs_block_left_out    "per corner: each model left out of the library, its worst gate"}
        states      {docs_block_states      "at tt: the fastest side state against the default group"}
        speed       {docs_block_speed       "the benchmark's figures (reports/speed.md)"}
        gates       {docs_block_gates       "gates.CELL.CORNER: one cell's worst gate per check at a corner"}
    }
    # The pages whose blocks docs_refresh rewrites and whose figures
    # docs_figures_check reads (root-relative globs), and the one page of
    # runs whose outputs are not committed (not checked).
    variable docs_pages {README.md docs/*.md}
    variable docs_history docs/history.md
    # A run id: corner, stamp, and the process id (older pages drop it).
    variable docs_run_re {\m[a-z]{2,}-\d{8}T\d{6}(?:-\d+)?\M}
}

# ---- reading and writing pages (UTF-8: the reports write "±") ----

proc ::chargesheet::flow::docs_read {path} {
    set f [open $path r]
    fconfigure $f -encoding utf-8
    try { return [read $f] } finally { close $f }
}

proc ::chargesheet::flow::docs_write {path text} {
    set f [open $path w]
    fconfigure $f -encoding utf-8 -translation lf
    try { puts -nonewline $f $text } finally { close $f }
    return $path
}

# docs_report root rel -- the text of a committed report (root-relative);
# an error naming it when it is not there (a block that cannot be made
# fails, it is never left as it was).
proc ::chargesheet::flow::docs_report {root rel} {
    set p [file join $root $rel]
    if {![file isfile $p]} { return -code error "figures: no report $rel (publish it first: tclsh bin/chargesheet run -all -publish)" }
    return [docs_read $p]
}

# docs_table lines i -- the rows of the Markdown table whose header is
# line i (the separator after it skipped): a list of rows, each a list of
# trimmed cells.
proc ::chargesheet::flow::docs_table {lines i} {
    set rows {}
    for {set j [expr {$i + 2}]} {$j < [llength $lines]} {incr j} {
        set l [string trim [lindex $lines $j]]
        if {![string match "|*" $l]} break
        lappend rows [lmap c [lrange [split $l |] 1 end-1] { string trim $c }]
    }
    return $rows
}

# docs_find lines pattern ?from? ?to? -- index of the first line from
# `from` (before `to`) matching the glob pattern, or -1.
proc ::chargesheet::flow::docs_find {lines pattern {from 0} {to end}} {
    if {$to eq "end"} { set to [llength $lines] }
    for {set i $from} {$i < $to} {incr i} {
        if {[string match $pattern [lindex $lines $i]]} { return $i }
    }
    return -1
}

# ---- the summary pages ----

# docs_summary corner ?root? -- what a corner's committed summary page
# (reports/summary_<LC>.md, flow/summary.tcl) says: dict
#   corner LC page written {CELL ...} whole {CELL ...} gates N failed N
#   models N runs {ID {CELL ...} ...} (the page's "Made by run(s)" sentence:
#   one id alone holds every cell; none when the page names no run)
#   left_out {{item unit missed gate figure error bound} ...}
#   cells {CELL {worst {kind check gates gate figure error bound use result} | {}}}
#   paths {max {paths N mean X worst X path P} min {...}} design TOP
#   states {CELL {LINE ...}} (the state-dependent table's lines, header too)
#   tables {CELL {LINE ...}} (the cell's table of checks, header too)
# An error names the page and what it lacks.
proc ::chargesheet::flow::docs_summary {corner {root ""}} {
    if {$root eq ""} { set root [::chargesheet::common::root] }
    set lc [dict get [::chargesheet::kit::corners] $corner liberty]
    set page reports/summary_$lc.md
    set lines [split [docs_report $root $page] \n]
    set head [lindex $lines [docs_find $lines "VDD *"]]
    if {![regexp {cells written: (.*?)(?:; left out of the library: (.*?))?\. Written by } $head -> w lo]} {
        return -code error "figures: $page: no \"cells written: ...\" sentence"
    }
    if {![regexp {\*\*(\d+) gates on what was written: (\d+) failed\. (\d+) model\(s\) left out of\s+the library\*\*} $head -> ng nf nm]} {
        return -code error "figures: $page: no \"N gates on what was written\" sentence"
    }
    set runs {}
    variable docs_run_re
    if {[regexp {Made by runs? (.*?)\.(?:\s|$)} $head -> made]} {
        set ids [regexp -all -inline $docs_run_re $made]
        if {[llength $ids] == 1} {
            set runs [list [lindex $ids 0] *]
        } else {
            foreach {m id cells} [regexp -all -inline "($docs_run_re) \\((\[^)\]*)\\)" $made] {
                lappend runs $id [split [string map {", " ,} $cells] ,]
            }
        }
    }
    set out [dict create corner $corner LC $lc page $page \
        written [docs_names $w] whole [docs_names $lo] gates $ng failed $nf models $nm runs $runs]
    # The left-out table.
    set lo_rows {}
    set i [docs_find $lines "| item | unit |*"]
    if {$i >= 0} {
        foreach r [docs_table $lines $i] {
            lassign $r item unit missed gate figure error bound
            lappend lo_rows [dict create item $item unit $unit missed $missed gate $gate figure $figure error $error bound $bound]
        }
    }
    dict set out left_out $lo_rows
    # Each cell's section: its worst gate (largest share of its bound).
    set cells [dict create]
    set states [dict create]
    set tables [dict create]
    set starts [lsearch -all -regexp $lines {^## }]
    lappend starts [llength $lines]
    foreach s [lrange $starts 0 end-1] e [lrange $starts 1 end] {
        set title [string range [lindex $lines $s] 3 end]
        if {[string match "Library and design*" $title]} {
            regexp {\((\S+)\)} $title -> top
            dict set out design [expr {[info exists top] ? $top : ""}]
            foreach an {max min} {
                set k [docs_find $lines "- Whole paths, $an analysis:*" $s $e]
                if {$k >= 0 && [regexp {: (\d+) paths, mean signed error (\S+) %, worst (\S+) % \((.*)\)\.$} [lindex $lines $k] -> n mean worst path]} {
                    dict set out paths $an [dict create paths $n mean $mean worst $worst path $path]
                }
            }
            continue
        }
        set worst {}
        set best -1.0
        set k [docs_find $lines "| arc kind | check |*" $s $e]
        if {$k >= 0} {
            dict set tables $title [lrange $lines $k [expr {$k + 1 + [llength [docs_table $lines $k]]}]]
            foreach r [docs_table $lines $k] {
                lassign $r kind check gates gate figure error bound use result
                set u [expr {[string is double -strict $use] ? double($use) : Inf}]
                if {$u > $best} {
                    set best $u
                    set worst [dict create kind $kind check $check gates $gates gate $gate figure $figure \
                        error $error bound $bound use $use result $result]
                }
            }
        }
        dict set cells $title $worst
        set k [docs_find $lines "| arc | table | states |*" $s $e]
        if {$k >= 0} {
            dict set states $title [lrange $lines $k [expr {$k + 1 + [llength [docs_table $lines $k]]}]]
        }
    }
    dict set out cells $cells
    dict set out states $states
    dict set out tables $tables
    if {![dict exists $out design]} { dict set out design "" }
    if {![dict exists $out paths]} { dict set out paths {} }
    return $out
}

# docs_names text -- "a, b, c" as a list ("" none).
proc ::chargesheet::flow::docs_names {text} {
    set text [string trim $text]
    if {$text eq ""} { return {} }
    return [lmap n [split [string map {", " ,} $text] ,] { string trim $n }]
}

# docs_summaries root -- docs_summary of every corner of the corner table.
proc ::chargesheet::flow::docs_summaries {root} {
    set out [dict create]
    foreach c [dict keys [::chargesheet::kit::corners]] { dict set out $c [docs_summary $c $root] }
    return $out
}

# docs_run_of s cell -- the run a summary names for a cell, or "".
proc ::chargesheet::flow::docs_run_of {s cell} {
    foreach {id cells} [dict get $s runs] {
        if {$cells eq "*" || $cell in $cells} { return $id }
    }
    return ""
}

# docs_page_links s prefix -- a Markdown link to a corner's page.
proc ::chargesheet::flow::docs_page_link {s prefix} {
    return "\[[dict get $s corner]\]($prefix[dict get $s page])"
}

# docs_part item cell -- a left-out item without its cell's name, in words.
proc ::chargesheet::flow::docs_part {item cell} {
    set rest [string trim [string range $item [string length $cell] end]]
    if {$rest eq ""} { return "the whole cell" }
    if {[regexp {^(\S+) receiver_capacitance$} $rest -> pin]} { return "$pin's receiver groups" }
    return $rest
}

# docs_no_corner gate -- a gate label without its corner ("tt: ").
proc ::chargesheet::flow::docs_no_corner {gate} {
    regsub {^[a-z]+: } $gate {} gate
    return $gate
}

# ---- the blocks ----

proc ::chargesheet::flow::docs_block_library {prefix root} {
    set sums [docs_summaries $root]
    set order {}
    dict for {c s} $sums {
        foreach n [dict keys [dict get $s cells]] { if {$n ni $order} { lappend order $n } }
    }
    set L [list "Per cell and corner, from the same pages\
        ([join [lmap {c s} $sums { docs_page_link $s $prefix }] {, }]): whether the cell is in the library,\
        the worst gate on what was written (its check and gate, its error, and the error's share of its bound:\
        1 is the limit), what was left out with its worst error, and the run that wrote the cell." "" \
        "| cell | corner | in the library | worst gate on what was written | error | share of bound | left out (worst error) | run |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach n $order {
        dict for {c s} $sums {
            if {![dict exists $s cells $n]} continue
            set w [dict get $s cells $n]
            set whole [expr {$n in [dict get $s whole]}]
            set parts [lmap u [dict get $s left_out] {
                if {[lindex [dict get $u item] 0] ne $n} continue
                string cat [docs_part [dict get $u item] $n] " (" [dict get $u error] ")"
            }]
            if {$whole || ![llength $w]} {
                set g "-" ; set e "-" ; set use "-"
            } else {
                set g "[dict get $w check]: [docs_no_corner [dict get $w gate]]"
                set e [dict get $w error]
                set use [dict get $w use]
                if {[dict get $w result] ne "pass"} { append use " ([dict get $w result])" }
            }
            set run [docs_run_of $s $n]
            lappend L "| `$n` | $c | [expr {$whole ? "no" : "yes"}] | $g | $e | $use |\
                [expr {[llength $parts] ? [join $parts {; }] : "-"}] | [expr {$run eq "" ? "not named" : $run}] |"
        }
    }
    return $L
}

proc ::chargesheet::flow::docs_block_corners {prefix root} {
    set sums [docs_summaries $root]
    set L [list "Per corner, from the committed summary pages of the last publish: the kit's corner, the cells\
        written and left out, the gates on what was written, the worst whole path against ngspice in max and\
        min analysis, and the run." "" \
        "| corner | kit corner | written | left out | gates on what was written | whole paths, worst | run |" \
        "|---|---|---|---|---|---|---|"]
    dict for {c s} $sums {
        set p {}
        foreach an {max min} {
            if {[dict exists $s paths $an]} {
                lappend p "$an [dict get $s paths $an worst] % ([dict get $s paths $an paths] paths)"
            }
        }
        set paths [expr {[llength $p] ? "[join $p {, }] on `[dict get $s design]`" : "-"}]
        set runs [lmap {id cells} [dict get $s runs] { set id }]
        lappend L "| [docs_page_link $s $prefix] | [dict get $s LC] | [join [dict get $s written] {, }] |\
            [expr {[llength [dict get $s whole]] ? [join [dict get $s whole] {, }] : "-"}] |\
            [dict get $s gates], [dict get $s failed] failed | $paths |\
            [expr {[llength $runs] ? [join $runs {, }] : "not named in the page"}] |"
    }
    return $L
}

proc ::chargesheet::flow::docs_block_left_out {prefix root} {
    set L [list "Each model left out of the library, from the committed summary pages (the gates on what was\
        written all pass; [dict get [docs_unmet_link] $prefix] lists the same models with their conditions)." "" \
        "| corner | model | what leaves | gates missed | worst gate | error | bound |" "|---|---|---|---|---|---|---|"]
    dict for {c s} [docs_summaries $root] {
        foreach u [dict get $s left_out] {
            lappend L "| $c | [dict get $u item] | [dict get $u unit] | [dict get $u missed] |\
                [docs_no_corner [dict get $u gate]] | [dict get $u error] | [dict get $u bound] |"
        }
    }
    return $L
}

# docs_unmet_link -- prefix -> the link to UNMET.md from a page there.
proc ::chargesheet::flow::docs_unmet_link {} {
    return [dict create "" {[UNMET.md](UNMET.md)} "../" {[UNMET.md](../UNMET.md)}]
}

proc ::chargesheet::flow::docs_block_states {prefix root} {
    set s [docs_summary tt $root]
    set L [list "At tt, from [docs_page_link $s $prefix]'s tables: per arc with several sensitising side states,\
        the fastest state at the table's centre against the default group (the worst state), and the largest\
        shortfall of any state at any point."]
    dict for {cell lines} [dict get $s states] {
        lappend L "" "`$cell`:" "" {*}$lines
    }
    return $L
}

proc ::chargesheet::flow::docs_block_calibration {prefix root} {
    set L {}
    foreach corner [dict get [::chargesheet::common::spec] calibration corners] {
        set lc [dict get [::chargesheet::kit::corners] $corner liberty]
        set page reports/calibration_$lc.md
        set lines [split [docs_report $root $page] \n]
        variable docs_run_re
        set i [docs_find $lines "Run *"]
        if {$i < 0 || ![regexp "^Run ($docs_run_re)" [lindex $lines $i] -> run]} {
            return -code error "figures: $page: no \"Run ID\" line"
        }
        set k [docs_find $lines "| cell | netlist | table kind |*"]
        if {$k < 0} { return -code error "figures: $page: no table of medians" }
        # Left out of the calibration library: the section's items.
        set left [dict create]
        set j [docs_find $lines "## Left out of the calibration library*"]
        if {$j >= 0} {
            foreach l [lrange $lines $j end] {
                if {[regexp {^- \| \S+ \| (\S+) \| ([^|]*) \|} $l -> item missed]} { dict set left $item [string trim $missed] }
            }
        }
        set by [dict create]
        foreach r [docs_table $lines $k] {
            lassign $r cell netlist kind points median bound worst where verdict
            dict set by [list $cell $netlist] $kind [list $median $bound [string match "*miss*" $verdict]]
        }
        lappend L "Run $run, at $corner ([string cat "\[" $page "\](" $prefix $page ")"]): the pooled median error of\
            every point of the kit's tables, the table kinds whose median is past the bound, and whether the\
            cell and netlist is in the calibration library (a miss of any gate leaves it out)." "" \
            "| kit cell | netlist | pooled median | bound | table kinds past the bound | in the calibration library |" \
            "|---|---|---|---|---|---|"
        dict for {key kinds} $by {
            lassign $key cell netlist
            if {![dict exists $kinds pooled]} { return -code error "figures: $page: no pooled median of $cell $netlist" }
            lassign [dict get $kinds pooled] median bound
            set past [lmap {kind v} $kinds { expr {$kind ne "pooled" && [lindex $v 2] ? "$kind [lindex $v 0]" : [continue]} }]
            set item ${cell}__$netlist
            set in [expr {[dict exists $left $item] ? "no: [dict get $left $item]" : "yes"}]
            lappend L "| $cell | $netlist | $median | $bound | [expr {[llength $past] ? [join $past {, }] : "none"}] | $in |"
        }
        # What explains the gaps: the extraction's effect per table kind,
        # and the pin capacitances beside the kit's, as ranges.
        set ext [dict create]
        set k [docs_find $lines "| cell | table kind | extracted vs plain |*"]
        if {$k >= 0} {
            foreach r [docs_table $lines $k] { dict lappend ext [lindex $r 0] [lindex $r 2] }
        }
        set caps [dict create]
        set k [docs_find $lines "| cell | netlist | pin | edge | project | kit | project vs kit |*"]
        if {$k >= 0} {
            foreach r [docs_table $lines $k] { dict lappend caps [lindex $r 1] [lindex $r 6] }
        }
        if {[dict size $ext] || [dict size $caps]} { lappend L "" }
        if {[dict size $ext]} {
            lappend L "Extracted against plain, the medians per table kind: [join [lmap {cell v} $ext {
                string cat $cell " " [docs_span $v]
            }] {; }]."
        }
        if {[dict size $caps]} {
            lappend L "Pin capacitance against the kit's, over every pin and edge: [join [lmap {netlist v} $caps {
                string cat $netlist " " [docs_span $v]
            }] {; }]."
        }
    }
    return $L
}

# docs_span values -- "LOW to HIGH" of percentages as written ("+1.5 %"),
# each as the report writes it.
proc ::chargesheet::flow::docs_span {values} {
    set nums [lmap v $values { expr {[regexp {^([-+]?[\d.]+) %$} $v -> n] ? [list $n $v] : [continue]} }]
    if {![llength $nums]} { return "-" }
    set sorted [lsort -real -index 0 $nums]
    return "[lindex $sorted 0 1] to [lindex $sorted end 1]"
}

proc ::chargesheet::flow::docs_block_speed {prefix root} {
    set lines [split [docs_report $root reports/speed.md] \n]
    set i [docs_find $lines "Measured *"]
    set k [docs_find $lines "| figure | min |*"]
    if {$i < 0 || $k < 0} { return -code error "figures: reports/speed.md: no \"Measured\" line or figure table" }
    return [list "From \[reports/speed.md\](${prefix}reports/speed.md) (`bench/speed.tcl`): [lindex $lines $i]" "" \
        {*}[lrange $lines $k [expr {$k + 1 + [llength [docs_table $lines $k]]}]]]
}

proc ::chargesheet::flow::docs_block_gates {prefix root cell corner} {
    if {![dict exists [::chargesheet::kit::corners] $corner]} {
        return -code error "figures: gates.$cell.$corner: no corner $corner in the corner table"
    }
    set s [docs_summary $corner $root]
    if {![dict exists $s tables $cell]} {
        return -code error "figures: gates.$cell.$corner: [dict get $s page] has no table of checks for $cell"
    }
    set run [docs_run_of $s $cell]
    return [list "`$cell` at $corner, from [docs_page_link $s $prefix]\
        ([expr {$run eq "" ? "the page names no run" : "run $run"}]): per arc kind and check, the worst gate, its\
        figure beside the independent reference, its error and bound." "" {*}[dict get $s tables $cell]]
}

# docs_block name ?-prefix P? ?-root DIR? -- the Markdown lines of a block
# (P: "../" for a page in docs/). A name's fields after the first "." are
# the block's arguments (gates.CELL.CORNER).
proc ::chargesheet::flow::docs_block {name args} {
    variable docs_blocks
    set o [dict merge [dict create -prefix "" -root [::chargesheet::common::root]] $args]
    set fields [split $name .]
    set kind [lindex $fields 0]
    if {![dict exists $docs_blocks $kind]} {
        return -code error "figures: unknown block \"$name\" (known: [join [dict keys $docs_blocks] {, }])"
    }
    set cmd [lindex [dict get $docs_blocks $kind] 0]
    set want [expr {[llength [info args ::chargesheet::flow::$cmd]] - 2}]
    if {[llength $fields] - 1 != $want} {
        return -code error "figures: block \"$name\" takes [expr {$want ? "$want fields after its name" : "no fields"}]"
    }
    return [$cmd [dict get $o -prefix] [dict get $o -root] {*}[lrange $fields 1 end]]
}

# ---- the blocks in a page ----

# docs_blocks_in text -- the blocks of a page: list of {name first last}
# (line indices of the opening and closing markers). An opening marker
# without its closing one, or a block inside a block, is an error.
proc ::chargesheet::flow::docs_blocks_in {text} {
    set out {}
    set open ""
    set n 0
    foreach l [split $text \n] {
        if {[regexp {^<!-- figures:(\S+)[^>]*-->\s*$} $l -> name]} {
            if {$open ne ""} { return -code error "figures: block [lindex $open 0] not closed before $name (line [expr {$n + 1}])" }
            set open [list $name $n]
        } elseif {[regexp {^<!-- /figures:(\S+) -->\s*$} $l -> name]} {
            if {$open eq "" || [lindex $open 0] ne $name} { return -code error "figures: closing $name with no opening (line [expr {$n + 1}])" }
            lappend out [list $name [lindex $open 1] $n]
            set open ""
        }
        incr n
    }
    if {$open ne ""} { return -code error "figures: block [lindex $open 0] not closed" }
    return $out
}

# docs_prefix rel -- the link prefix of a page at root-relative path rel.
proc ::chargesheet::flow::docs_prefix {rel} {
    set d [file dirname $rel]
    return [expr {$d eq "." ? "" : [string repeat "../" [llength [file split $d]]]}]
}

# docs_refresh text rel ?root? -- the page's text with every block made
# afresh (rel: the page's root-relative path, for its links).
proc ::chargesheet::flow::docs_refresh {text rel {root ""}} {
    if {$root eq ""} { set root [::chargesheet::common::root] }
    set lines [split $text \n]
    # From the last block back, so that earlier indices stand.
    foreach b [lreverse [docs_blocks_in $text]] {
        lassign $b name first last
        set body [list "" {*}[docs_block $name -prefix [docs_prefix $rel] -root $root] ""]
        set lines [lreplace $lines [expr {$first + 1}] [expr {$last - 1}] {*}$body]
    }
    return [join $lines \n]
}

# docs_pages ?root? -- the root-relative paths of the pages (docs_pages).
proc ::chargesheet::flow::docs_page_list {{root ""}} {
    variable docs_pages
    if {$root eq ""} { set root [::chargesheet::common::root] }
    set out {}
    foreach g $docs_pages {
        foreach p [lsort [glob -nocomplain -directory $root -tails $g]] { lappend out $p }
    }
    return $out
}

# docs_figures_write ?-root DIR? ?-check 0|1? -- make every block of every
# page afresh; write the pages that change (with -check 1, write nothing).
# Result: the root-relative paths of the pages that changed (or would).
proc ::chargesheet::flow::docs_figures_write {args} {
    set o [dict merge [dict create -root [::chargesheet::common::root] -check 0] $args]
    set root [dict get $o -root]
    set changed {}
    foreach rel [docs_page_list $root] {
        set text [docs_read [file join $root $rel]]
        set new [docs_refresh $text $rel $root]
        if {$new ne $text} {
            lappend changed $rel
            if {![dict get $o -check]} { docs_write [file join $root $rel] $new }
        }
    }
    return $changed
}

# ---- figures against the run they name ----

# docs_units text -- the units a figure is read in: each table row and
# heading, and each sentence of a paragraph or list item; code (fenced, or
# indented after a blank line) and marker comments are skipped. Result:
# list of {LINE TEXT} (LINE 1-based, where the unit starts).
proc ::chargesheet::flow::docs_units {text} {
    set out {}
    set para {}
    set fence 0
    set code 0
    set prev_blank 1
    set n 0
    foreach l [concat [split $text \n] [list ""]] {
        incr n
        set blank [expr {[string trim $l] eq ""}]
        if {[string match "```*" [string trimleft $l]]} {
            set out [concat $out [docs_sentences $para]] ; set para {}
            set fence [expr {!$fence}]
            set prev_blank 0
            continue
        }
        if {$fence} continue
        if {$blank} {
            set out [concat $out [docs_sentences $para]] ; set para {}
            set code 0
            set prev_blank 1
            continue
        }
        if {$code || ($prev_blank && [regexp {^(    |\t)} $l] && ![llength $para])} {
            set code 1
            set prev_blank 0
            continue
        }
        set prev_blank 0
        if {[regexp {^\s*<!--.*-->\s*$} $l]} continue
        if {[regexp {^\s*\|} $l] || [regexp {^#} $l]} {
            set out [concat $out [docs_sentences $para]] ; set para {}
            lappend out [list $n $l]
            continue
        }
        if {[regexp {^\s*(?:[-*]|\d+\.)\s} $l]} {
            set out [concat $out [docs_sentences $para]] ; set para {}
        }
        lappend para $n $l
    }
    return $out
}

# docs_sentences para -- a paragraph's lines {LINE TEXT ...} as sentences,
# each {LINE TEXT}: split after a full stop (or ! ?) that a space and a
# capital, a backquote, a bracket or emphasis follow.
proc ::chargesheet::flow::docs_sentences {para} {
    if {![llength $para]} { return {} }
    set joined ""
    set starts {}
    foreach {n l} $para {
        lappend starts [string length $joined] $n
        append joined [string trim $l] " "
    }
    set out {}
    set from 0
    foreach m [concat [regexp -all -indices -inline {[.!?]\s+(?=[A-Z`*\[(])} $joined] [list [list [string length $joined] 0]]] {
        set to [lindex $m 0]
        set s [string trim [string range $joined $from $to]]
        if {$s ne ""} {
            set line 0
            foreach {at n} $starts { if {$at <= $from} { set line $n } }
            lappend out [list $line $s]
        }
        set from [expr {[lindex $m 1] + 1}]
    }
    return $out
}

# docs_numbers text ?doc? -- the numbers of a text, each {SIGN DIGITS}
# (SIGN "", + or -; DIGITS without thousands commas or trailing zeros). A
# digit inside a name (cs_inv_1, tt_025C_1v80, 1e-9, 2x) is no number.
# doc 1 (a page): code spans, link targets, run ids and dates are left out
# first.
proc ::chargesheet::flow::docs_numbers {text {doc 1}} {
    variable docs_run_re
    if {$doc} {
        regsub -all {`[^`]*`} $text " " text
        regsub -all {\]\([^)]*\)} $text "] " text
        regsub -all $docs_run_re $text " " text
        regsub -all {\m\d{4}-\d{2}-\d{2}\M} $text " " text
    }
    set text [string map [list "\u2212" -] $text]
    set out {}
    foreach m [regexp -all -indices -inline {\d[\d,]*(?:\.\d+)?} $text] {
        lassign $m a b
        set before [expr {$a > 0 ? [string index $text [expr {$a - 1}]] : ""}]
        set after [string index $text [expr {$b + 1}]]
        set sign ""
        if {$before in {- +}} {
            set bb [expr {$a > 1 ? [string index $text [expr {$a - 2}]] : ""}]
            if {$bb eq "" || [string is space $bb] || $bb in {( [ | / ±}} { set sign $before } else { continue }
        } elseif {[regexp {[A-Za-z0-9_.]} $before]} {
            continue
        }
        if {[regexp {[A-Za-z0-9_]} $after]} continue
        set digits [string map {, ""} [string trimright [string range $text $a $b] ,]]
        if {[string first . $digits] >= 0} { set digits [string trimright [string trimright $digits 0] .] }
        set digits [string trimleft $digits 0]
        if {$digits eq "" || [string match .* $digits]} { set digits 0$digits }
        lappend out [list $sign $digits]
    }
    return $out
}

# docs_committed root -- the committed reports' root-relative paths
# (reports/, samples/): git's list where root is a work tree, else every
# file there.
proc ::chargesheet::flow::docs_committed {root} {
    if {[file exists [file join $root .git]] && [auto_execok git] ne ""
            && ![catch {exec git -C $root ls-files -z -- reports samples} out]} {
        return [lmap f [split [string trimright $out \0] \0] { expr {$f eq "" || ![file isfile [file join $root $f]] ? [continue] : $f} }]
    }
    set out {}
    foreach d {reports samples} {
        foreach f [lsort [glob -nocomplain -directory [file join $root $d] -tails *]] {
            if {[file isfile [file join $root $d $f]]} { lappend out $d/$f }
        }
    }
    return $out
}

# docs_figures_check ?-root DIR? ?-pages LIST? -- every unit of the pages
# (default docs_page_list, but docs/history.md) that names a run id, held
# to the committed reports that name it: the run must be named by one, and
# each number of the unit must appear in one of the reports naming the
# unit's runs (an unsigned number matches either sign). No committed
# report at all is a complaint too (a check that cannot run fails).
# Result: list of complaints "PAGE:LINE: ...".
proc ::chargesheet::flow::docs_figures_check {args} {
    variable docs_run_re
    variable docs_history
    set o [dict merge [dict create -root [::chargesheet::common::root] -pages ""] $args]
    set root [dict get $o -root]
    set pages [dict get $o -pages]
    if {$pages eq ""} { set pages [lmap p [docs_page_list $root] { expr {$p eq $docs_history ? [continue] : $p} }] }
    set reports [docs_committed $root]
    if {![llength $reports]} { return [list "no committed report under reports/ or samples/: no figure can be checked"] }
    # Run id -> the reports naming it; a report's numbers when first asked.
    set named [dict create]
    set text [dict create]
    foreach f $reports {
        set t [docs_read [file join $root $f]]
        foreach id [lsort -unique [regexp -all -inline $docs_run_re $t]] { dict lappend named $id $f }
        dict set text $f $t
    }
    set tokens [dict create]
    set out {}
    foreach rel $pages {
        foreach u [docs_units [docs_read [file join $root $rel]]] {
            lassign $u line s
            set ids [lsort -unique [regexp -all -inline $docs_run_re $s]]
            if {![llength $ids]} continue
            set files {}
            foreach id $ids {
                if {![dict exists $named $id]} {
                    lappend out "$rel:$line: run $id is named by no committed report (reports/, samples/): move the figure to $docs_history or restate it from a committed report"
                } else {
                    lappend files {*}[dict get $named $id]
                }
            }
            if {![llength $files]} continue
            set have [dict create]
            foreach f [lsort -unique $files] {
                if {![dict exists $tokens $f]} {
                    set seen [dict create]
                    foreach t [docs_numbers [dict get $text $f] 0] { dict set seen $t 1 }
                    dict set tokens $f $seen
                }
                set have [dict merge $have [dict get $tokens $f]]
            }
            foreach t [docs_numbers $s] {
                lassign $t sign digits
                set ok [switch -- $sign {
                    - { dict exists $have [list - $digits] }
                    + { expr {[dict exists $have [list + $digits]] || [dict exists $have [list "" $digits]]} }
                    default { expr {[dict exists $have [list "" $digits]] || [dict exists $have [list + $digits]] || [dict exists $have [list - $digits]]} }
                }]
                if {!$ok} {
                    lappend out "$rel:$line: $sign$digits (run [join $ids {, }]) appears in none of [join [lsort -unique $files] {, }]"
                }
            }
        }
    }
    return $out
}
