# samples.tcl -- the committed samples (samples/): what each file is, by
# its name (contract: <cell>__<LC>.lib, <library>__<LC>.lib, <library>__<LC>.v,
# <design>__<LC>.sdf, <cell>.pex.spice; LC the kit's corner label), and the
# provenance check: every sample carries one line, equal to its inputs'
# sha256 now (provenance.tcl), and every corner holds its full set (part of
# chargesheet::flow, sourced by pkgIndex.tcl). No tool but sha256sum and the
# tools' version commands runs.

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::flow {}

# corner_of_label lc -- the corner of the corner table (kit::corners) whose
# Liberty label is lc, or an error naming it (a sample's file name carries
# the label, never the short name).
proc ::chargesheet::flow::corner_of_label {lc} {
    dict for {c d} [::chargesheet::kit::corners] {
        if {[dict get $d liberty] eq $lc} { return $c }
    }
    return -code error "no corner of the corner table (spec/brief.tcl `corners`) has the label $lc"
}

# sample_of path -- what a committed sample is, from its name and text:
# dict {kind K file TAIL ?cell C? ?corner C lc LC? ?cells LIST? ?top T?}.
# library and verilog list the cells they hold; sdf its design's top. An
# error names a file no rule knows.
proc ::chargesheet::flow::sample_of {path} {
    variable library
    set tail [file tail $path]
    if {[regexp {^(.+)\.pex\.spice$} $tail -> cell]} {
        # A calibration cell's extraction (the kit's layout) or one of ours.
        set kind [expr {$cell in [dict get [::chargesheet::check::calibration_spec] cells] ? "kit_netlist" : "netlist"}]
        return [dict create kind $kind file $tail cell $cell]
    }
    if {![regexp {^(.+)__([^_].*)\.(lib|v|sdf)$} $tail -> name lc ext]} {
        return -code error "sample $tail: not a sample name (<cell>.pex.spice or <name>__<corner label>.lib|.v|.sdf)"
    }
    set s [dict create file $tail corner [corner_of_label $lc] lc $lc]
    set text [::chargesheet::common::read_file $path]
    switch -- $ext {
        lib {
            if {[::chargesheet::cells::calibration_split $name] ne ""} {
                return [dict merge $s [dict create kind calibration cell $name]]
            }
            if {$name eq $library} {
                return [dict merge $s [dict create kind library \
                    cells [lmap {- c} [regexp -all -inline {\mcell \("([^"]+)"\)} $text] { set c }]]]
            }
            return [dict merge $s [dict create kind liberty cell $name]]
        }
        v {
            if {$name ne $library} { return -code error "sample $tail: Verilog models are named ${library}__<corner label>.v" }
            return [dict merge $s [dict create kind verilog \
                cells [lmap {- c} [regexp -all -inline -line {^\s*module\s+(\w+)} $text] { set c }]]]
        }
        sdf {
            return [dict merge $s [dict create kind sdf top $name]]
        }
    }
}

# sample_in dir tail -- sample_of a file of dir, ready for `inputs`: an
# SDF also with the cells of its corner's merged library in dir (the
# library it is mapped onto) and the design design_for gives them, which
# must be the SDF's own (an error naming both otherwise).
proc ::chargesheet::flow::sample_in {dir tail} {
    variable library
    set s [sample_of [file join $dir $tail]]
    if {[dict get $s kind] ne "sdf"} { return $s }
    set lib [file join $dir ${library}__[dict get $s lc].lib]
    if {![file isfile $lib]} {
        return -code error "sample $tail: no merged library [file tail $lib] beside it"
    }
    set cells [dict get [sample_of $lib] cells]
    set d [design_for $cells]
    if {[dict get $d top] ne [dict get $s top]} {
        return -code error "sample $tail: of design [dict get $s top], but the library's cells map [dict get $d top]"
    }
    return [dict merge $s [dict create cells $cells design $d]]
}

# samples_check ?dir? -- every sample in dir (default the repository's
# samples/) against its inputs now, and each corner's set complete.
# Result: dict {samples N problems {{FILE WHAT} ...}}, a problem per file:
# no provenance line, more than one, stale (its inputs changed since it
# was written), missing, or a file no rule knows.
proc ::chargesheet::flow::samples_check {{dir ""}} {
    variable library
    if {$dir eq ""} { set dir [::chargesheet::common::root samples] }
    set problems {}
    set found [dict create]
    foreach f [lsort [glob -nocomplain -types f -directory $dir *]] {
        if {[catch {sample_of $f} s]} {
            lappend problems [list [file tail $f] $s]
            continue
        }
        dict set found [file tail $f] $s
    }
    # Each corner's set: from its merged library, the cells it holds.
    set corners [dict create]
    dict for {tail s} $found {
        if {[dict exists $s lc]} { dict set corners [dict get $s lc] [dict get $s corner] }
    }
    set want [dict create]
    dict for {lc corner} $corners {
        set lib ${library}__$lc.lib
        if {![dict exists $found $lib]} {
            lappend problems [list $lib "missing: corner $corner has samples but no merged library"]
            continue
        }
        set cells [dict get $found $lib cells]
        dict set want $lib 1
        foreach c $cells {
            dict set want ${c}__$lc.lib 1
            dict set want $c.pex.spice 1
        }
        dict set want ${library}__$lc.v 1
        if {[catch {design_for $cells} d]} {
            lappend problems [list "*__$lc.sdf" "no design fits the library's cells: $d"]
        } else {
            dict set want [dict get $d top]__$lc.sdf 1
        }
    }
    # The calibration library: each cell and netlist kind of the spec's
    # calibration cells, an extracted one with its kit cell's extraction.
    set ccells [dict get [::chargesheet::check::calibration_spec] cells]
    dict for {tail s} $found {
        if {[dict get $s kind] ne "calibration"} continue
        lassign [::chargesheet::cells::calibration_split [dict get $s cell]] kitcell kind
        if {$kitcell ni $ccells} continue
        dict set want $tail 1
        if {$kind eq "extracted"} { dict set want $kitcell.pex.spice 1 }
    }
    foreach tail [lsort [dict keys $want]] {
        if {![dict exists $found $tail]} { lappend problems [list $tail "missing"] }
    }
    dict for {tail s} $found {
        if {![dict exists $want $tail]} {
            lappend problems [list $tail "not a sample of a committed library (no merged library of its corner holds it, or not its design)"]
            continue
        }
        if {[catch {sample_in $dir $tail} sample]} {
            lappend problems [list $tail $sample]
            continue
        }
        set have [stamped [::chargesheet::common::read_file [file join $dir $tail]]]
        if {[llength $have] == 0} {
            lappend problems [list $tail "no provenance line"]
        } elseif {[llength $have] > 1} {
            lappend problems [list $tail "[llength $have] provenance lines (one expected)"]
        } elseif {[lindex $have 0] ne [dict get [inputs $sample] sha256]} {
            lappend problems [list $tail "stale: its inputs changed since it was written"]
        }
    }
    return [dict create samples [dict size $found] problems $problems]
}

# samples_report check -- the problems of samples_check as text, naming
# the command that republishes; "" when there is none.
proc ::chargesheet::flow::samples_report {check} {
    set p [dict get $check problems]
    if {![llength $p]} { return "" }
    set lines [list "[llength $p] committed sample(s) do not match their inputs; republish with `[republish_command]`:"]
    foreach x $p { lappend lines "  samples/[lindex $x 0]: [lindex $x 1]" }
    return [join $lines \n]
}

# sample_netlist cell -- the committed extracted netlist of a cell without
# its provenance line, kept where the main job keeps a fresh extraction
# (netlist_store: <build>/cache/netlists/<sha256>/<cell>.pex.spice). Decks
# that name it share the main job's cache keys, which are content-addressed:
# the line, which changes the file's sha256, would change every key.
proc ::chargesheet::flow::sample_netlist {cell} {
    set f [::chargesheet::common::root samples $cell.pex.spice]
    if {![file isfile $f]} { return -code error "cell $cell: no committed netlist samples/$cell.pex.spice" }
    set tmp [::chargesheet::common::write_file \
        [::chargesheet::common::build tmp sample_netlist.[pid] $cell.pex.spice] \
        [unstamped [::chargesheet::common::read_file $f]]]
    try {
        return [netlist_store $tmp]
    } finally {
        file delete -force [file dirname $tmp]
    }
}
