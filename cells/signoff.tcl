# signoff.tcl -- layout, DRC, LVS and extraction of a cell (part of
# chargesheet::cells, sourced by cells/pkgIndex.tcl).
#
# Every step runs a tool in batch on the cell's build folder (default
# [::chargesheet::common::build cells NAME]) and leaves its script, log and
# report there. Magic, KLayout and Netgen exit 0 whatever they find, so
# results are counted from their reports, never from exit codes. Errors name
# the cell, the step and the log.

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::cells {
    # Read once, on first use (see pdk).
    variable pdk ""
    variable tech sky130A
}

# pdk ?part ...? -- path inside $PDK_ROOT/<tech>; PDK_ROOT is read once.
proc ::chargesheet::cells::pdk {args} {
    variable pdk
    variable tech
    if {$pdk eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            return -code error "signoff: PDK_ROOT is not set"
        }
        set pdk [file normalize $::env(PDK_ROOT)]
    }
    return [file join $pdk $tech {*}$args]
}

# build_dir name opts -- the cell's build folder: -build from the parsed
# option dict, else the default; created.
proc ::chargesheet::cells::build_dir {name opts} {
    if {[dict exists $opts -build]} {
        set d [file normalize [dict get $opts -build]]
    } else {
        set d [::chargesheet::common::build cells $name]
    }
    file mkdir $d
    return $d
}

# step_opts name step argv keys -- keyword options of a step as a dict;
# anything else is an error naming the cell and the step.
proc ::chargesheet::cells::step_opts {name step argv keys} {
    set a [::chargesheet::common::parse_key_args "cell $name: $step" $argv $keys {}]
    if {[llength [dict get $a rest]]} {
        return -code error "cell $name: $step: unexpected arguments [dict get $a rest]"
    }
    return [dict get $a opts]
}

# fail name step log msg -- raise the error every step uses.
proc ::chargesheet::cells::fail {name step log msg} {
    return -code error -errorcode [list CHARGESHEET SIGNOFF $name $step] \
        "cell $name: $step failed: $msg (log: $log)"
}

# need_mag name dir step -- DIR/<name>.mag, or an error: Magic's `load` of
# a missing cell makes an empty one, which would pass DRC and extract empty.
proc ::chargesheet::cells::need_mag {name dir step} {
    set mag [file join $dir $name.mag]
    if {![file exists $mag]} {
        return -code error "cell $name: $step: no layout at $mag (run layout first)"
    }
    return $mag
}

# magic_run name step body ?-build DIR? -- run Tcl `body` in batch Magic
# (sky130A magicrc) with the working folder DIR. The script and its log are
# DIR/<step>.tcl and DIR/<step>.log. A Tcl error inside Magic or a non-zero
# exit is an error naming the cell and the step (no time limit: the script
# ends with quit and Magic reads no terminal). Result: the log path.
proc ::chargesheet::cells::magic_run {name step body args} {
    variable tech
    set o [step_opts $name magic_run $args {-build}]
    set dir [build_dir $name $o]
    set script [file join $dir $step.tcl]
    set log [file join $dir $step.log]
    ::chargesheet::common::write_file $script [string map \
        [list @DIR@ [list $dir] @BODY@ $body] {
if {[catch {
    cd @DIR@
    @BODY@
} err]} {
    puts "chargesheet-error: $err"
}
quit -noprompt
}]
    set cmd [list {*}[::chargesheet::common::child] magic -dnull -noconsole \
        -rcfile [pdk libs.tech magic $tech.magicrc] $script]
    if {[catch {exec {*}$cmd < /dev/null >& $log} err]} {
        fail $name $step $log "magic: $err"
    }
    set text [::chargesheet::common::read_file $log]
    if {[regexp {chargesheet-error: ([^\n]*)} $text -> msg]} {
        fail $name $step $log $msg
    }
    return $log
}

# layout name ?-build DIR? ?-cell DICT? -- draw the cell by running
# cells/<name>/layout.tcl in Magic. -cell replaces the description (e.g. a
# copy with one device changed). Result: dict {mag PATH gds PATH width um
# height um area um^2}.
proc ::chargesheet::cells::layout {name args} {
    set o [step_opts $name layout $args {-build -cell}]
    set dir [build_dir $name $o]
    set cell [expr {[dict exists $o -cell] ? [dict get $o -cell] : [describe $name]}]
    set src [file join [dir $name] layout.tcl]
    if {![file exists $src]} {
        return -code error "cell $name: layout: no script at $src"
    }
    # Stale outputs must not pass for fresh ones.
    foreach f [list $name.mag $name.gds $name.info gen] {
        file delete -force [file join $dir $f]
    }
    set override [dict create cell $cell dir $dir]
    set log [magic_run $name layout [string map \
        [list @O@ [list $override] @SRC@ [list $src]] {
    namespace eval ::chargesheet::layout { variable override @O@ }
    source @SRC@
}] -build $dir]
    foreach ext {mag gds info} {
        if {![file exists [file join $dir $name.$ext]]} {
            fail $name layout $log "no $name.$ext written"
        }
    }
    set info [::chargesheet::common::read_file [file join $dir $name.info]]
    set w [dict get $info width]
    set h [dict get $info height]
    return [dict create mag [file join $dir $name.mag] gds [file join $dir $name.gds] \
        width $w height $h area [expr {$w * $h}]]
}

# drc name ?-build DIR? ?-gds PATH? -- Magic DRC (style drc(full), which
# holds the tap and latch-up rules) on DIR/<name>.mag and KLayout's
# sky130A_mr.drc (feol, beol) on the GDS (default DIR/<name>.gds). Counts
# are error boxes from `drc listall why` (one line each in the Magic report)
# and <item>s in the KLayout report. Result: dict {magic N klayout N
# magic_report PATH klayout_report PATH}.
proc ::chargesheet::cells::drc {name args} {
    variable tech
    set o [step_opts $name drc $args {-build -gds}]
    set dir [build_dir $name $o]
    set gds [expr {[dict exists $o -gds] ? [file normalize [dict get $o -gds]]
        : [file join $dir $name.gds]}]
    file mkdir [file join $dir drc]
    set mrep [file join $dir drc magic.rpt]
    set krep [file join $dir drc klayout.lyrdb]
    need_mag $name $dir drc
    file delete -force $mrep $krep
    drc_magic $name $dir $mrep drc_magic
    set mtext [string trim [::chargesheet::common::read_file $mrep]]
    set nmagic [expr {$mtext eq "" ? 0 : [llength [split $mtext \n]]}]

    # KLayout: exits 0 on violations, non-zero only when it could not run.
    set klog [file join $dir drc_klayout.log]
    if {![file exists $gds]} {
        fail $name drc $klog "no GDS at $gds"
    }
    set cmd [list {*}[::chargesheet::common::child] klayout -b -rd input=$gds -rd top_cell=$name -rd report=$krep \
        -rd feol=1 -rd beol=1 -rd thr=1 -r [pdk libs.tech klayout drc ${tech}_mr.drc]]
    if {[catch {exec {*}$cmd < /dev/null >& $klog} err]} {
        fail $name drc $klog "klayout: $err"
    }
    if {![file exists $krep]} {
        fail $name drc $klog "no KLayout report"
    }
    set nk [regexp -all {<item>} [::chargesheet::common::read_file $krep]]
    return [dict create magic $nmagic klayout $nk magic_report $mrep klayout_report $krep]
}

# drc_magic name dir rep step -- Magic drc(full) on DIR/<name>.mag: one
# line "WHY: x1 y1 x2 y2" (um) per error box, written to rep; step names
# the script and log (DIR/<step>.tcl, .log). Result: rep.
proc ::chargesheet::cells::drc_magic {name dir rep step} {
    need_mag $name $dir drc
    file delete -force $rep
    magic_run $name $step [string map [list @NAME@ $name @REP@ [list $rep]] {
    load @NAME@
    box values 0 0 1um 1um
    set perum [lindex [box values] 2]
    select top cell
    box grow c 1um
    drc style drc(full)
    drc check
    drc catchup
    set f [open @REP@ w]
    foreach {why boxes} [drc listall why] {
        foreach b $boxes {
            puts $f "$why: [lmap v $b {expr {double($v) / $perum}}]"
        }
    }
    close $f
}] -build $dir
    if {![file exists $rep]} {
        fail $name drc [file join $dir $step.log] "no Magic report"
    }
    return $rep
}

# extract_lvs name dir -- Magic's LVS netlist (no parasitics) of
# DIR/<name>.mag, written to DIR/lvs/<name>.spice. Result: its path.
proc ::chargesheet::cells::extract_lvs {name dir} {
    need_mag $name $dir extract_lvs
    file delete -force [file join $dir lvs]
    file mkdir [file join $dir lvs]
    set out [file join $dir lvs $name.spice]
    set log [magic_run $name extract_lvs [string map [list @NAME@ $name] {
    cd lvs
    load [file join .. @NAME@]
    select top cell
    extract path .
    extract all
    ext2spice lvs
    ext2spice -o @NAME@.spice
}] -build $dir]
    if {![file exists $out]} {
        fail $name extract_lvs $log "no netlist written"
    }
    return $out
}

# lvs name ?-build DIR? ?-reference PATH? -- extract DIR/<name>.mag and
# compare it with the reference netlist (default: derived from the
# description by reference_netlist, written to DIR/<name>.ref.spice) in
# Netgen with the kit's sky130A_setup.tcl. A pass is "Circuits match
# uniquely." with no "Property errors were found." (a wrong W or L still
# matches uniquely, then lists property errors). Result: dict {match 0|1
# property_errors 0|1 pass 0|1 report PATH netlist PATH reference PATH}.
proc ::chargesheet::cells::lvs {name args} {
    variable tech
    set o [step_opts $name lvs $args {-build -reference}]
    set dir [build_dir $name $o]
    if {[dict exists $o -reference]} {
        set ref [file normalize [dict get $o -reference]]
    } else {
        set ref [::chargesheet::common::write_file [file join $dir $name.ref.spice] \
            [reference_netlist [describe $name]]]
    }
    set log [file join $dir lvs netgen.log]
    if {![file exists $ref]} {
        fail $name lvs $log "no reference netlist at $ref"
    }
    set lay [extract_lvs $name $dir]
    set rep [file join $dir lvs comp.out]
    set cmd [list {*}[::chargesheet::common::child] netgen -batch lvs [list $lay $name] [list $ref $name] \
        [pdk libs.tech netgen ${tech}_setup.tcl] $rep -json]
    if {[catch {exec {*}$cmd < /dev/null >& $log} err]} {
        fail $name lvs $log "netgen: $err"
    }
    if {![file exists $rep]} {
        fail $name lvs $log "netgen wrote no report"
    }
    set text [::chargesheet::common::read_file $rep]
    set match [regexp {Final result:\s*Circuits match uniquely\.} $text]
    set perr [regexp {Property errors were found\.} $text]
    return [dict create match $match property_errors $perr \
        pass [expr {$match && !$perr}] report $rep netlist $lay reference $ref]
}

# extract name ?-build DIR? ?-mode rc|c? -- parasitic netlist of
# DIR/<name>.mag: rc (default) is R+C (extract do resistance, ext2sim,
# extresist all, ext2spice extresist on), c is C only; cthresh 0 both.
# W/L are in um (the magicrc sets ext2spice scale off), as the combined
# models' scale=1u wants. The file holds no date or path: two extractions of
# the same layout are byte-identical. Result: the path,
# DIR/rc/<name>.pex.spice or DIR/c/<name>.c.spice.
proc ::chargesheet::cells::extract {name args} {
    set o [step_opts $name extract $args {-build -mode}]
    set dir [build_dir $name $o]
    set mode [expr {[dict exists $o -mode] ? [dict get $o -mode] : "rc"}]
    switch -- $mode {
        rc {
            set file $name.pex.spice
            set steps {
    extract do resistance
    extract all
    ext2spice lvs
    ext2sim labels on
    ext2sim
    extresist all
    ext2spice extresist on
}
        }
        c {
            set file $name.c.spice
            set steps {
    extract all
    ext2spice lvs
}
        }
        default {
            return -code error "cell $name: extract: unknown mode $mode (rc or c)"
        }
    }
    need_mag $name $dir extract
    file delete -force [file join $dir $mode]
    file mkdir [file join $dir $mode]
    # The box must cover the cell: extresist all does nothing without it.
    set log [magic_run $name extract_$mode [string map \
        [list @NAME@ $name @MODE@ $mode @STEPS@ $steps @FILE@ $file] {
    cd @MODE@
    load [file join .. @NAME@]
    select top cell
    extract path .
    @STEPS@
    ext2spice cthresh 0
    ext2spice -o @FILE@
}] -build $dir]
    set out [file join $dir $mode $file]
    if {![file exists $out]} {
        fail $name extract_$mode $log "no netlist written"
    }
    ::chargesheet::common::write_file $out \
        [sort_caps [::chargesheet::common::read_file $out]]
    return $out
}

# sort_caps text -- a SPICE netlist with its capacitor lines in one order.
# ext2spice writes coupling caps in hash-table order, which changed between
# identical runs (2 orders in 12 runs): each cap's two nodes are sorted, the
# caps sorted by (nodes, value) and renumbered C0.. in the place of the first.
proc ::chargesheet::cells::sort_caps {text} {
    set lines [split $text \n]
    set caps {}
    set first -1
    set keep {}
    foreach line $lines {
        if {[regexp {^C\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b v]} {
            if {$first < 0} { set first [llength $keep] }
            lappend caps [list {*}[lsort [list $a $b]] $v]
            continue
        }
        lappend keep $line
    }
    if {$first < 0} { return $text }
    set clines {}
    foreach c [lsort -dictionary $caps] {
        lappend clines [format "C%d %s %s %s" [llength $clines] {*}$c]
    }
    return [join [linsert $keep $first {*}$clines] \n]
}

# signoff name ?-build DIR? -- layout, drc and lvs, then extract (rc) only
# when both pass: a layout that fails DRC or LVS is stopped before
# extraction (whose tools would fail on it in ways that hide the cause).
# Result: dict {layout DICT drc DICT lvs DICT pex PATH|"" stopped ""|WHY
# seconds {layout s drc s lvs s ?extract s?}}; WHY names the failed steps;
# wall-clock seconds are for reporting only.
proc ::chargesheet::cells::signoff {name args} {
    set o [step_opts $name signoff $args {-build}]
    set b [list -build [build_dir $name $o]]
    set out [dict create pex "" stopped ""]
    foreach {key step} {layout layout drc drc lvs lvs pex extract} {
        if {$step eq "extract"} {
            dict set out stopped [signoff_failures $out]
            if {[dict get $out stopped] ne ""} break
        }
        set t0 [clock milliseconds]
        dict set out $key [$step $name {*}$b]
        dict set out seconds $step [expr {([clock milliseconds] - $t0) / 1000.0}]
    }
    return $out
}

# signoff_failures so -- the failed sign-off checks of a result holding drc
# and lvs, as one phrase ("Magic DRC 2 errors, LVS no unique match"), or ""
# when all pass.
proc ::chargesheet::cells::signoff_failures {so} {
    set out {}
    set drc [dict get $so drc]
    set lvs [dict get $so lvs]
    if {[dict get $drc magic]} { lappend out "Magic DRC [dict get $drc magic] errors" }
    if {[dict get $drc klayout]} { lappend out "KLayout DRC [dict get $drc klayout] items" }
    if {![dict get $lvs match]} { lappend out "LVS no unique match" }
    if {[dict get $lvs property_errors]} { lappend out "LVS property errors" }
    return [join $out {, }]
}
