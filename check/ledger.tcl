# chargesheet::check ledger -- which of the brief's deliverables are built.
#
# The ledger (spec/brief.tcl `ledger`) names every deliverable of the brief
# with the evidence that shows it built: files, tcltest test names, gates of
# the main job's result, procs, a pattern in a file. ledger_status judges it
# on a dict of facts (pure, so that tests can plant facts); ledger_facts
# gathers the facts from the repository without running anything;
# unmet_not_built reads UNMET.md's "Not built yet" table, which
# tests/ledger.test holds to the unbuilt items.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::kit

namespace eval ::chargesheet::check {
    # Evidence kinds and their number of arguments; item kinds.
    variable ledger_evidence {file 1 test 2 gate 1 proc 1 grep 2 written 1}
    variable ledger_kinds {cell calibration corner format acceptance fault}
}

# ledger_validate ledger -- an error naming the item if an item lacks kind,
# what, words or evidence, has an unknown kind or evidence, or a corner
# item no corner. Result: "".
proc ::chargesheet::check::ledger_validate {ledger} {
    variable ledger_evidence
    variable ledger_kinds
    dict for {id item} $ledger {
        if {![regexp {^[a-z0-9_.]+$} $id]} {
            return -code error "ledger item \"$id\": an id is lower-case letters, digits, _ and ."
        }
        if {[catch {dict size $item}]} { return -code error "ledger item $id: not a dict" }
        foreach k {kind what words evidence} {
            if {![dict exists $item $k] || [string trim [dict get $item $k]] eq ""} {
                return -code error "ledger item $id: no $k"
            }
        }
        if {[dict get $item kind] ni $ledger_kinds} {
            return -code error "ledger item $id: kind [dict get $item kind] (known: $ledger_kinds)"
        }
        if {[dict get $item kind] eq "corner" && ![dict exists $item corner]} {
            return -code error "ledger item $id: a corner item names its corner"
        }
        foreach e [dict get $item evidence] {
            set k [lindex $e 0]
            if {![dict exists $ledger_evidence $k] || [llength $e] != 1 + [dict get $ledger_evidence $k]} {
                return -code error "ledger item $id: evidence \"$e\" (known: $ledger_evidence, kind and its arguments)"
            }
        }
    }
    return
}

# ledger_status ledger project -- dict id -> {built 0|1 why TEXT}: built
# when every evidence of the item holds. why lists what was found, or what
# is missing. project, the facts (ledger_facts):
#   files    root-relative paths of the repository's files
#   tests    dict test file (root-relative) -> tcltest test names in it
#   gates    dict corner -> gate names of the main job's result there
#   procs    fully qualified proc names defined in .tcl files
#   corners  dict corner -> Liberty label (the corner table, kit::corners)
#   grep     dict {GLOB REGEXP} -> 0|1 (for the ledger's grep evidence)
#   left_out (optional) CELL__LC of each whole cell UNMET.md's "Left out of
#            the library" lists at the corner labelled LC (written evidence:
#            a cell is built at a corner when its Liberty sample is there or
#            it is left out there)
# Corner items are judged first: {LC} in an item without a corner stands
# for each built corner's label in turn.
proc ::chargesheet::check::ledger_status {ledger project} {
    ledger_validate $ledger
    ::chargesheet::common::require_keys "ledger facts" $project {files tests gates procs corners grep}
    set out {}
    set built_corners {}
    foreach pass {corner other} {
        dict for {id item} $ledger {
            if {($pass eq "corner") != ([dict get $item kind] eq "corner")} continue
            set r [ledger_item $item $project $built_corners]
            dict set out $id $r
            if {$pass eq "corner" && [dict get $r built]} { lappend built_corners [dict get $item corner] }
        }
    }
    # In the ledger's order.
    return [dict map {id item} $ledger { dict get $out $id }]
}

# ledger_item item project built_corners -- {built 0|1 why TEXT} of one item.
proc ::chargesheet::check::ledger_item {item project built_corners} {
    set corners [dict get $project corners]
    if {[dict exists $item corner]} {
        set c [dict get $item corner]
        if {![dict exists $corners $c]} {
            return [dict create built 0 why "corner $c is not in the corner table (spec/brief.tcl `corners`)"]
        }
        set at [list $c]
    } else {
        set at $built_corners
    }
    set found {}
    set missing {}
    foreach e [dict get $item evidence] {
        if {[string first "{LC}" $e] < 0 || [dict exists $item corner]} {
            set where [expr {[dict exists $item corner] ? $at : [list ""]}]
        } elseif {![llength $at]} {
            lappend missing "no corner built (for [lindex $e 0] [lrange $e 1 end])"
            continue
        } else {
            set where $at
        }
        foreach c $where {
            set ex [expr {$c eq "" ? $e : [string map [list "{LC}" [dict get $corners $c]] $e]}]
            set scope [expr {[dict exists $item corner] ? $c : ""}]
            set hit [ledger_evidence_holds $ex $project $scope]
            if {$hit} { lappend found [join $ex " "] } else { lappend missing [ledger_missing $ex $scope] }
        }
    }
    if {[llength $missing]} { return [dict create built 0 why [join $missing "; "]] }
    return [dict create built 1 why [join $found "; "]]
}

# ledger_evidence_holds e project scope -- 1 if evidence e (its {LC}
# replaced) holds in the facts; gates at corner scope, or at any if "".
proc ::chargesheet::check::ledger_evidence_holds {e project scope} {
    lassign $e kind a b
    switch -- $kind {
        file {
            foreach f [dict get $project files] { if {[string match $a $f]} { return 1 } }
            return 0
        }
        test {
            set tests [dict get $project tests]
            if {![dict exists $tests $a]} { return 0 }
            foreach t [dict get $tests $a] { if {[string match $b $t]} { return 1 } }
            return 0
        }
        gate {
            set gates [dict get $project gates]
            set cs [expr {$scope eq "" ? [dict keys $gates] : [list $scope]}]
            foreach c $cs {
                if {![dict exists $gates $c]} continue
                foreach g [dict get $gates $c] { if {[string match $a $g]} { return 1 } }
            }
            return 0
        }
        proc { return [expr {$a in [dict get $project procs]}] }
        written {
            # CELL__LC: the cell's Liberty sample at that corner, or the cell
            # left out of the library there (UNMET.md's "Left out of the
            # library": built, its model missed).
            if {"samples/$a.lib" in [dict get $project files]} { return 1 }
            return [expr {[dict exists $project left_out] && $a in [dict get $project left_out]}]
        }
        grep {
            set key [list $a $b]
            if {![dict exists $project grep $key]} {
                return -code error "ledger facts: no grep for \"$a\" \"$b\" (gather them with this ledger)"
            }
            return [dict get $project grep $key]
        }
    }
}

# ledger_missing e scope -- what a failed evidence lacks, in words.
proc ::chargesheet::check::ledger_missing {e scope} {
    lassign $e kind a b
    set at [expr {$scope eq "" ? "" : " at $scope"}]
    switch -- $kind {
        file { return "no file $a" }
        test { return "no test $b in $a" }
        gate { return "no gate $a in the main job's result$at" }
        proc { return "no proc $a" }
        written { return "no file samples/$a.lib, and UNMET.md does not list [regsub {__.*$} $a {}] as left out there" }
        grep { return "no file $a holds /$b/" }
    }
}

# ledger_facts ?-root DIR? ?-gates DICT? ?-ledger L? -- the facts
# ledger_status reads, gathered from the repository's files (no tool runs):
# every file under DIR (default the repository) but build/ and dot folders;
# the test names of every .test file; the procs of every .tcl file; the
# corner table (kit::corners); the grep evidence of the ledger (default the spec's).
# -gates: dict corner -> gate names of the main job's result (from
# ::chargesheet::flow::sample_result or flow::load); default none.
proc ::chargesheet::check::ledger_facts {args} {
    set a [::chargesheet::common::parse_key_args check::ledger_facts $args {-root -gates -ledger} {}]
    set o [dict merge [dict create -root [::chargesheet::common::root] -gates {} -ledger ""] [dict get $a opts]]
    set root [file normalize [dict get $o -root]]
    set ledger [dict get $o -ledger]
    if {$ledger eq ""} { set ledger [dict get [spec] ledger] }
    set files [ledger_files $root ""]
    set tests {}
    set procs {}
    foreach f $files {
        if {[string match *.test $f]} {
            set text [::chargesheet::common::read_file [file join $root $f]]
            set names {}
            foreach {m n} [regexp -all -inline -line -- {^\s*(?:::tcltest::)?test\s+(\S+)} $text] { lappend names $n }
            dict set tests $f $names
        }
        if {[string match *.tcl $f] || [string match *.test $f]} {
            set text [::chargesheet::common::read_file [file join $root $f]]
            foreach {m n} [regexp -all -inline -line -- {^\s*proc\s+(\S+)} $text] { lappend procs $n }
        }
    }
    set corners [dict map {c d} [::chargesheet::kit::corners] { dict get $d liberty }]
    # The whole cells UNMET.md lists as left out, as CELL__LC (written evidence).
    set left_out {}
    if {"UNMET.md" in $files} {
        foreach r [left_out_listed [file join $root UNMET.md]] {
            if {[llength [dict get $r item]] == 1 && [dict exists $corners [dict get $r corner]]} {
                lappend left_out "[dict get $r item]__[dict get $corners [dict get $r corner]]"
            }
        }
    }
    set grep {}
    dict for {id item} $ledger {
        foreach e [dict get $item evidence] {
            if {[lindex $e 0] ne "grep"} continue
            lassign $e - glob re
            set hit 0
            foreach f $files {
                if {[string match $glob $f]
                        && [regexp -- $re [::chargesheet::common::read_file [file join $root $f]]]} {
                    set hit 1
                    break
                }
            }
            dict set grep [list $glob $re] $hit
        }
    }
    return [dict create files $files tests $tests gates [dict get $o -gates] \
        procs [lsort -unique $procs] corners $corners grep $grep left_out $left_out]
}

# ledger_files root rel -- root-relative paths of the files under root/rel,
# skipping dot folders and the build folder(s).
proc ::chargesheet::check::ledger_files {root rel} {
    set dir [file join $root $rel]
    set skip [list [file normalize [::chargesheet::common::build]] [file join $root build]]
    set out {}
    foreach p [lsort [glob -nocomplain -directory $dir *]] {
        set r [expr {$rel eq "" ? [file tail $p] : "$rel/[file tail $p]"}]
        if {[file isdirectory $p]} {
            if {[file normalize $p] in $skip} continue
            lappend out {*}[ledger_files $root $r]
        } elseif {[file isfile $p]} {
            lappend out $r
        }
    }
    return $out
}

# unmet_not_built ?path? -- UNMET.md's "Not built yet" table: dict id ->
# row (the cells of the row, trimmed). A row's first column is the ledger
# id in plain text, never in backquotes (UNMET.md names items in plain
# text; a backquoted id reads as a pattern, which no table holds). An error
# names a malformed row, a repeated id, or a missing section.
proc ::chargesheet::check::unmet_not_built {{path ""}} {
    if {$path eq ""} { set path [::chargesheet::common::root UNMET.md] }
    set in 0
    set seen 0
    set out {}
    set n 0
    foreach line [split [::chargesheet::common::read_file $path] \n] {
        incr n
        if {[regexp {^##\s} $line]} {
            set in [regexp {^##\s+Not built yet\s*$} $line]
            if {$in} { set seen 1 ; set header 1 }
            continue
        }
        if {!$in || ![string match "|*" $line]} continue
        set cells [lmap c [lrange [split [string trim $line] |] 1 end-1] { string trim $c }]
        # The header row and the separator row.
        if {$header} { set header 0 ; continue }
        if {[regexp {^[-: ]+$} [lindex $cells 0]]} continue
        set id [lindex $cells 0]
        if {![regexp {^[a-z0-9_.]+$} $id]} {
            return -code error "$path line $n: the first column of \"Not built yet\" is a ledger id in plain text, not \"$id\""
        }
        if {[dict exists $out $id]} { return -code error "$path line $n: $id listed twice in \"Not built yet\"" }
        dict set out $id $cells
    }
    if {!$seen} { return -code error "$path: no \"## Not built yet\" section" }
    return $out
}

# ledger_disagree status listed -- where UNMET.md's "Not built yet" table
# (listed: unmet_not_built) and the ledger's status (ledger_status)
# disagree: dict id -> what is wrong. Empty when they agree.
proc ::chargesheet::check::ledger_disagree {status listed} {
    set out {}
    dict for {id s} $status {
        set in [dict exists $listed $id]
        if {[dict get $s built] && $in} {
            dict set out $id "$id is built ([dict get $s why]) but still listed in UNMET.md's \"Not built yet\""
        } elseif {![dict get $s built] && !$in} {
            dict set out $id "$id is not built ([dict get $s why]) and missing from UNMET.md's \"Not built yet\""
        }
    }
    foreach id [dict keys $listed] {
        if {![dict exists $status $id]} {
            dict set out $id "$id is listed in UNMET.md's \"Not built yet\" but is no item of the ledger"
        }
    }
    return $out
}
