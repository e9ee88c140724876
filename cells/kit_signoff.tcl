# kit_signoff.tcl -- sign-off of the kit's own cells (sky130_fd_sc_hd), the
# calibration cells: the kit's .mag through this project's DRC, LVS against
# the kit's spice subcircuit and R+C extraction (part of chargesheet::cells,
# sourced by cells/pkgIndex.tcl; the steps are signoff.tcl's, the cache
# signoff_cache.tcl's).
#
# The kit's cells carry no taps: alone, Magic's drc(full) finds only the
# tap and latch-up rules (nwell.4, LU.2, LU.3) on them. The DRC gate is the
# cell abutted to the kit's tap cell in a wrapper <name>_tap, as a placer
# puts it; the lone cell's count by rule is kept, and a lone error of any
# other rule fails sign-off.

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::cells {
    # The kit library, its tap cell and the rules a cell without taps fails.
    variable kit_lib sky130_fd_sc_hd
    variable kit_tap sky130_fd_sc_hd__tapvpwrvgnd_1
    variable kit_lone_rules {nwell.4 LU.2 LU.3}
    # Where the wrapper puts a tap: left and/or right of the cell.
    variable kit_tap_sides {left}
}

# kit_spice -- the kit library's spice netlist (path).
proc ::chargesheet::cells::kit_spice {} {
    variable kit_lib
    return [pdk libs.ref $kit_lib spice $kit_lib.spice]
}

# kit_mag name -- the kit's layout of cell `name` (path; not checked).
proc ::chargesheet::cells::kit_mag {name} {
    variable kit_lib
    return [pdk libs.ref $kit_lib mag $name.mag]
}

# subckt_text text name -- the lines of `.subckt name ...` through its
# `.ends` in a spice text, unchanged, or "" when absent; an unterminated
# subcircuit is an error naming it.
proc ::chargesheet::cells::subckt_text {text name} {
    set lines [split $text \n]
    set i [lsearch -nocase -regexp $lines "^\\.subckt\\s+[string map {. \\.} $name](\\s|\$)"]
    if {$i < 0} { return "" }
    set j [lsearch -nocase -start $i -regexp $lines {^\.ends\M}]
    if {$j < 0} {
        return -code error "subckt $name: no .ends after its .subckt line"
    }
    return [join [lrange $lines $i $j] \n]\n
}

# subckt_ports text name -- the port list of `.subckt name` in a spice
# text, its `+` continuation lines included, in order. Error naming the
# cell when the text has no such subcircuit.
proc ::chargesheet::cells::subckt_ports {text name} {
    set sub [subckt_text $text $name]
    if {$sub eq ""} {
        return -code error "subckt $name: no .subckt line"
    }
    set words {}
    foreach line [split $sub \n] {
        if {[llength $words] && ![string match +* $line]} break
        lappend words {*}[regexp -all -inline {\S+} [string trimleft $line +]]
    }
    return [lrange [lsearch -all -inline -not -regexp $words {=}] 2 end]
}

# kit_netlist name -- the kit's .subckt text of cell `name` as shipped
# (from .subckt to .ends, unchanged, newline-terminated), read from
# kit_spice. Error naming the cell when the kit has none.
proc ::chargesheet::cells::kit_netlist {name} {
    set spice [kit_spice]
    if {![file isfile $spice]} {
        return -code error "kit cell $name: no kit netlist at $spice"
    }
    set sub [subckt_text [::chargesheet::common::read_file $spice] $name]
    if {$sub eq ""} {
        return -code error "kit cell $name: no .subckt $name in $spice"
    }
    return $sub
}

# kit_ports name -- the port list of the kit's subcircuit of `name`, in its
# order (A1 A2 B1 VGND VNB VPB VPWR Y for sky130_fd_sc_hd__o21ai_2).
proc ::chargesheet::cells::kit_ports {name} {
    return [subckt_ports [kit_netlist $name] $name]
}

# order_ports text name ports -- the spice text with the `.subckt name`
# line (and its continuations) listing `ports` in that order: a port is a
# net name, so re-listing them changes no connection. A missing, extra or
# repeated port is an error naming it. Result: dict {text TEXT magic
# {ports as found} reordered 0|1}; only the .subckt line is rewritten.
proc ::chargesheet::cells::order_ports {text name ports} {
    set got [subckt_ports $text $name]
    set missing [lmap p $ports { if {$p in $got} continue; set p }]
    set extra [lmap p $got { if {$p in $ports} continue; set p }]
    set twice [lmap p [lsort -unique $got] {
        if {[llength [lsearch -all -exact $got $p]] < 2} continue; set p
    }]
    set bad {}
    if {[llength $missing]} { lappend bad "missing [join $missing {, }]" }
    if {[llength $extra]} { lappend bad "extra [join $extra {, }]" }
    if {[llength $twice]} { lappend bad "repeated [join $twice {, }]" }
    if {[llength $bad]} {
        return -code error "cell $name: extracted ports ($got) against the kit's ($ports): [join $bad {; }]"
    }
    if {$got eq $ports} {
        return [dict create text $text magic $got reordered 0]
    }
    set lines [split $text \n]
    set i [lsearch -nocase -regexp $lines "^\\.subckt\\s+[string map {. \\.} $name](\\s|\$)"]
    set j $i
    while {[string match +* [lindex $lines $j+1]]} { incr j }
    # Parameters (k=v) after the ports are kept.
    set params {}
    foreach line [lrange $lines $i $j] {
        lappend params {*}[lsearch -all -inline -regexp \
            [regexp -all -inline {\S+} [string trimleft $line +]] {=}]
    }
    set new [join [list .subckt $name {*}$ports {*}$params]]
    return [dict create text [join [lreplace $lines $i $j $new] \n] magic $got reordered 1]
}

# drc_rule_counts text -- a Magic DRC report (drc_magic: "WHY: x1 y1 x2
# y2" a line) as a dict rule -> error count; the rule is the last "(...)"
# of WHY, else WHY itself. A line not of that form is an error quoting it.
proc ::chargesheet::cells::drc_rule_counts {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(.*): (\S+ \S+ \S+ \S+)$} $line -> why box]
                || [llength [lmap v $box { if {[string is double -strict $v]} { set v } else continue }]] != 4} {
            return -code error "Magic DRC report: unparsed line \"$line\""
        }
        if {![regexp {\(([^()]+)\)\s*$} $why -> rule]} { set rule $why }
        dict incr out $rule
    }
    return $out
}

# kit_failures so -- the failed checks of a kit sign-off result (drc with
# its `lone` rule counts, lvs) as one phrase, or "": signoff_failures'
# (the wrapper's DRC, LVS), then the lone cell's errors of any rule but the
# tap and latch-up rules.
proc ::chargesheet::cells::kit_failures {so} {
    variable kit_lone_rules
    set out [signoff_failures $so]
    set other {}
    dict for {rule n} [dict get $so drc lone] {
        if {$rule ni $kit_lone_rules} { lappend other "$rule $n" }
    }
    if {[llength $other]} {
        set msg "lone cell Magic DRC errors besides [join $kit_lone_rules /]: [join $other {, }]"
        set out [expr {$out eq "" ? $msg : "$out, $msg"}]
    }
    return $out
}

# flat_mag name path -- error naming the cell unless `path` is a .mag that
# uses no other cell (sign-off copies it alone into the build folder).
proc ::chargesheet::cells::flat_mag {name path} {
    if {![file isfile $path]} {
        return -code error "kit cell $name: no layout at $path"
    }
    set uses [regexp -all -inline -line {^use\s+(\S+)} [::chargesheet::common::read_file $path]]
    if {[llength $uses]} {
        return -code error "kit cell $name: layout $path uses other cells ([join [lmap {- u} $uses { set u }] {, }])"
    }
    return $path
}

# kit_layout name dir mag -- copy the cell's .mag (`mag`) and the kit's tap
# cell into dir; in Magic write DIR/<name>.gds and the wrapper
# DIR/<name>_tap.mag/.gds: the cell at the origin, a tap abutted on each
# side of kit_tap_sides on the same row. The GDS is drawn from the .mag
# (the kit's GDS_FILE/START/END properties are dropped in Magic, not in
# the copy, which stays as shipped). Result: dict {mag gds width height
# area wrapper NAME wrapper_mag PATH wrapper_gds PATH tap_mag PATH}, sizes
# in um from the cell's FIXED_BBOX.
proc ::chargesheet::cells::kit_layout {name dir mag} {
    variable kit_tap
    variable kit_tap_sides
    set wrap ${name}_tap
    set tapsrc [flat_mag $kit_tap [kit_mag $kit_tap]]
    flat_mag $name $mag
    foreach f [list $name.mag $name.gds $name.info $wrap.mag $wrap.gds $kit_tap.mag] {
        file delete -force [file join $dir $f]
    }
    file copy $mag [file join $dir $name.mag]
    file copy $tapsrc [file join $dir $kit_tap.mag]
    set log [magic_run $name kit_layout [string map [list @NAME@ $name @TAP@ $kit_tap \
        @WRAP@ $wrap @SIDES@ [list $kit_tap_sides]] {
    set bb {}
    foreach c {@NAME@ @TAP@} {
        load $c
        box values 0 0 1um 1um
        set perum [lindex [box values] 2]
        set fb [property FIXED_BBOX]
        if {[llength $fb] != 4} { error "cell $c: no FIXED_BBOX" }
        dict set bb $c [lmap v $fb {expr {double($v) / $perum}}]
        foreach p {GDS_FILE GDS_START GDS_END} { property $p {} }
    }
    lassign [dict get $bb @NAME@] x0 y0 x1 y1
    lassign [dict get $bb @TAP@] t0 - t1 -
    load @NAME@
    gds write @NAME@.gds
    load @WRAP@
    getcell @NAME@ child 0 0 parent 0 0
    foreach side @SIDES@ {
        set x [expr {$side eq "left" ? $x0 - ($t1 - $t0) : $x1}]
        getcell @TAP@ child ${t0}um ${y0}um parent ${x}um ${y0}um
    }
    select top cell
    save @WRAP@
    gds write @WRAP@.gds
    set f [open @NAME@.info w]
    puts $f [list width [expr {$x1 - $x0}] height [expr {$y1 - $y0}]]
    close $f
}] -build $dir]
    foreach f [list $name.gds $name.info $wrap.mag $wrap.gds] {
        if {![file exists [file join $dir $f]]} {
            fail $name kit_layout $log "no $f written"
        }
    }
    set info [::chargesheet::common::read_file [file join $dir $name.info]]
    set w [dict get $info width]
    set h [dict get $info height]
    return [dict create mag [file join $dir $name.mag] gds [file join $dir $name.gds] \
        width $w height $h area [expr {$w * $h}] wrapper $wrap \
        wrapper_mag [file join $dir $wrap.mag] wrapper_gds [file join $dir $wrap.gds] \
        tap_mag [file join $dir $kit_tap.mag]]
}

# kit_drc name dir -- Magic drc(full) on the lone cell, counted by rule,
# then drc (Magic and KLayout) on the wrapper <name>_tap. Result: drc's
# dict for the wrapper plus {cell WRAPPER lone {RULE N ...} lone_report
# PATH}.
proc ::chargesheet::cells::kit_drc {name dir} {
    file mkdir [file join $dir drc]
    set rep [drc_magic $name $dir [file join $dir drc lone_magic.rpt] drc_lone]
    set lone [drc_rule_counts [::chargesheet::common::read_file $rep]]
    set d [drc ${name}_tap -build $dir]
    return [dict merge $d [dict create cell ${name}_tap lone $lone lone_report $rep]]
}

# kit_signoff_run name dir mag ref -- the kit cell's sign-off, uncached:
# kit_layout, kit_drc, lvs against `ref`, then (when kit_failures finds
# nothing) extract -mode rc with the .subckt line put in ref's port order.
# Result: dict {layout drc lvs pex PATH|"" ports {kit L magic L reordered
# 0|1}|"" stopped ""|WHY seconds {layout s drc s lvs s ?extract s?}}.
proc ::chargesheet::cells::kit_signoff_run {name dir mag ref} {
    set out [dict create pex "" ports "" stopped ""]
    set t0 [clock milliseconds]
    dict set out layout [kit_layout $name $dir $mag]
    set t1 [clock milliseconds]
    dict set out drc [kit_drc $name $dir]
    set t2 [clock milliseconds]
    dict set out lvs [lvs $name -build $dir -reference $ref]
    set t3 [clock milliseconds]
    dict set out seconds [dict create layout [expr {($t1 - $t0) / 1000.0}] \
        drc [expr {($t2 - $t1) / 1000.0}] lvs [expr {($t3 - $t2) / 1000.0}]]
    dict set out stopped [kit_failures $out]
    if {[dict get $out stopped] ne ""} { return $out }
    set pex [extract $name -build $dir -mode rc]
    set o [order_ports [::chargesheet::common::read_file $pex] $name \
        [subckt_ports [::chargesheet::common::read_file $ref] $name]]
    if {[dict get $o reordered]} {
        ::chargesheet::common::write_file $pex [dict get $o text]
    }
    dict set out pex $pex
    dict set out ports [dict create kit [subckt_ports [::chargesheet::common::read_file $ref] $name] \
        magic [dict get $o magic] reordered [dict get $o reordered]]
    dict set out seconds extract [expr {([clock milliseconds] - $t3) / 1000.0}]
    return $out
}

# kit_signoff_inputs name mag ref -- the files a kit sign-off reads: the
# cell's .mag, the tap's .mag, the reference subcircuit, the sign-off code
# and the kit's tech files (signoff_kit_files).
proc ::chargesheet::cells::kit_signoff_inputs {name mag ref} {
    variable signoff_kit_files
    variable kit_tap
    set code [lmap f {signoff.tcl signoff_cache.tcl kit_signoff.tcl} {
        ::chargesheet::common::root cells $f
    }]
    set kit [lmap f $signoff_kit_files { pdk {*}[file split $f] }]
    set files [concat [list $mag [kit_mag $kit_tap] $ref] $code $kit]
    foreach f $files {
        if {![file isfile $f]} {
            return -code error "kit cell $name: sign-off input $f not found"
        }
    }
    return $files
}

# kit_signoff name ?-build DIR? ?-cache DIR? ?-mag PATH? ?-reference PATH?
# -- sign-off of kit cell `name` (kit_signoff_run), cached as
# signoff_cached is (key: kit_signoff_inputs and the tool versions; an
# entry is checked file by file before use). -mag and -reference replace
# the kit's layout and subcircuit (a copy with a fault); the reference is
# written to DIR/<name>.ref.spice either way. Result: dict {layout {mag gds
# width height area ...} drc {magic N klayout N magic_report PATH
# klayout_report PATH cell WRAPPER lone {RULE N ...} lone_report PATH} lvs
# {match property_errors pass report netlist reference} pex PATH|"" ports
# {kit L magic L reordered 0|1}|"" stopped ""|WHY seconds {...} hit 0|1
# key SHA}; drc counts are the wrapper's, lone the cell's alone.
proc ::chargesheet::cells::kit_signoff {name args} {
    set o [step_opts $name kit_signoff $args {-build -cache -mag -reference}]
    set mag [expr {[dict exists $o -mag] ? [file normalize [dict get $o -mag]] : [kit_mag $name]}]
    flat_mag $name $mag
    if {[dict exists $o -reference]} {
        set src [file normalize [dict get $o -reference]]
        if {![file isfile $src]} {
            return -code error "kit cell $name: no reference netlist at $src"
        }
        set text [::chargesheet::common::read_file $src]
    } else {
        set text [kit_netlist $name]
    }
    set dir [build_dir $name $o]
    set cache [expr {[dict exists $o -cache] ? [dict get $o -cache]
        : [::chargesheet::common::build cache kit_signoff]}]
    set ref [::chargesheet::common::write_file [file join $dir $name.ref.spice] $text]
    set key [signoff_key [kit_signoff_inputs $name $mag $ref]]
    return [cache_run $cache $key $dir [list kit_signoff_run $name $dir $mag $ref]]
}
