# provenance.tcl -- what every committed sample was made from, as one
# sha256 (part of chargesheet::flow, sourced by pkgIndex.tcl).
#
# Each sample in samples/ carries one comment line
#     chargesheet inputs sha256 <64 hex>
# over its inputs: the cell's sources, the code and templates that make and
# write it (a fixed list per kind, below), spec/brief.tcl, the kit files and
# the tool versions it read: the closure the caches are keyed on. Every
# file counts by its content under a name relative to its root (the
# repository, or $PDK_ROOT for the kit), never by where it lies, so a clone
# elsewhere computes the same line. No simulation runs: file sums and the
# tools' version commands only.
#
#   netlist  <cell>.pex.spice        the sign-off cache's closure (cells::signoff_inputs:
#                                    the cell's folder, the sign-off code, the kit's
#                                    Magic/KLayout/Netgen files) and magic, netgen, klayout
#   liberty  <cell>__<LC>.lib        its netlist's line, the measuring and writing code,
#                                    spec/brief.tcl, the kit's Liberty of the corner, the
#                                    model include closure kit::load names, ngspice -v
#   library  <lib>__<LC>.lib         its cells' liberty lines and the merging code
#   verilog  <lib>__<LC>.v           its cells' liberty lines and the Verilog writer
#   sdf      <design>__<LC>.sdf      the library's line, the design (Verilog and SDC),
#                                    the mapping, OpenSTA and SDF code (consume/),
#                                    yosys -V, sta -version

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::flow {
    # Bumped when the manifest's form changes (every line changes with it).
    variable provenance_form 1
    # The repository files each kind is made by (globs, repository-relative;
    # a folder's every file where the folder is one stage).
    variable provenance_code {
        liberty {
            common/*.tcl kit/*.tcl decks/*.tcl decks/templates/* pool/*.tcl
            measure/*.tcl fit/*.tcl flow/cell.tcl flow/flow.tcl
            write/pkgIndex.tcl write/liberty.tcl write/liberty_tables.tcl write/liberty_waveform.tcl
        }
        calibration {
            common/*.tcl kit/*.tcl decks/*.tcl decks/templates/* pool/*.tcl
            measure/*.tcl fit/*.tcl flow/cell.tcl flow/flow.tcl flow/calibrate.tcl cells/kit_cell.tcl
            write/pkgIndex.tcl write/liberty.tcl write/liberty_tables.tcl write/liberty_waveform.tcl
        }
        library { write/liberty.tcl write/liberty_tables.tcl write/liberty_waveform.tcl write/liberty_read.tcl flow/install.tcl flow/flow.tcl }
        verilog { write/verilog.tcl flow/install.tcl flow/flow.tcl }
        sdf     {
            consume/yosys.tcl consume/genlib.tcl consume/netlist.tcl consume/sta.tcl consume/sdf.tcl
            write/liberty_read.tcl flow/install.tcl flow/flow.tcl
        }
    }
    # The command that republishes every sample (contract: one command).
    variable republish "tclsh bin/chargesheet run -all -publish"
    variable prov_memo
    array set prov_memo {}
}

# republish_command -- the command that writes every sample afresh.
proc ::chargesheet::flow::republish_command {} {
    variable republish
    return $republish
}

# prov_sums paths -- dict path -> sha256, each file summed once per process
# while its size and modification time stand.
proc ::chargesheet::flow::prov_sums {paths} {
    variable prov_memo
    set out [dict create]
    set todo {}
    foreach p $paths {
        file stat $p st
        set k [list sum $p $st(size) $st(mtime)]
        if {[info exists prov_memo($k)]} {
            dict set out $p $prov_memo($k)
        } else {
            lappend todo $p $k
        }
    }
    if {[llength $todo]} {
        set h [::chargesheet::common::sha256_files [dict keys $todo]]
        dict for {p k} $todo {
            if {![dict exists $h $p]} { return -code error "provenance: could not hash $p" }
            set prov_memo($k) [dict get $h $p]
            dict set out $p [dict get $h $p]
        }
    }
    return $out
}

# prov_tool name -- the version line of a tool the samples depend on
# (memoised): ngspice as the pool keys its cache, magic/netgen/klayout as
# sign-off does, yosys and sta by their version commands.
proc ::chargesheet::flow::prov_tool {name} {
    variable prov_memo
    if {[info exists prov_memo(tool,$name)]} { return $prov_memo(tool,$name) }
    switch -- $name {
        ngspice { set v [::chargesheet::pool::version] }
        magic - netgen - klayout { set v [dict get [::chargesheet::cells::tool_versions] $name] }
        yosys { set v [string trim [::chargesheet::common::run_tool "yosys -V" yosys -V]] }
        sta   { set v [string trim [::chargesheet::common::run_tool "sta -version" sta -version]] }
        default { return -code error "provenance: no version rule for tool $name" }
    }
    set prov_memo(tool,$name) $v
    return $v
}

# prov_name path -- the name a file counts under: repository-relative, or
# $PDK_ROOT-relative for the kit; an error naming it otherwise (a name must
# not depend on this machine).
proc ::chargesheet::flow::prov_name {path} {
    set p [file normalize $path]
    set roots [list [::chargesheet::common::root]]
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        lappend roots [file normalize $::env(PDK_ROOT)]
    }
    foreach r $roots {
        if {[string first $r/ $p] == 0} { return [string range $p [string length $r/] end] }
    }
    return -code error "provenance: $path is neither in the repository nor under PDK_ROOT"
}

# prov_code kind -- the repository files of a kind's code list, sorted.
proc ::chargesheet::flow::prov_code {kind} {
    variable provenance_code
    set out {}
    foreach g [dict get $provenance_code $kind] {
        set hit [glob -nocomplain -types f [::chargesheet::common::root {*}[split $g /]]]
        if {![llength $hit]} { return -code error "provenance: $kind code $g matches no file" }
        lappend out {*}$hit
    }
    return [lsort -unique $out]
}

# prov_files named -- manifest lines "file SUM NAME" for a list {NAME PATH ...}.
proc ::chargesheet::flow::prov_files {named} {
    set sums [prov_sums [dict values $named]]
    return [lmap {n p} $named { string cat "file " [dict get $sums $p] " " $n }]
}

# prov_hash lines -- the sha256 of a manifest (its lines joined by newlines).
proc ::chargesheet::flow::prov_hash {lines} {
    set out [exec sha256sum << [join $lines \n]]
    if {![regexp {^([0-9a-f]{64})} $out -> h]} { return -code error "provenance: sha256sum said $out" }
    return $h
}

# inputs sample -- the inputs of one sample and their sha256.
#   sample: dict {kind netlist|liberty|library|verilog|sdf ?cell C? ?corner C?
#           ?cells LIST? ?design {top T verilog PATH sdc PATH}?}
#     netlist: cell; liberty: cell corner; library, verilog: corner cells;
#     sdf: corner cells (the library it was mapped onto) design.
# Result: dict {sha256 HEX manifest {LINE ...}}; the manifest names every
# input (relative) with its sum, the tools with their version lines, and a
# composite sample's parts with their own sha256.
proc ::chargesheet::flow::inputs {sample} {
    variable provenance_form
    set kind [dict get $sample kind]
    set head "chargesheet provenance $provenance_form $kind"
    switch -- $kind {
        netlist {
            set cell [dict get $sample cell]
            set named {}
            foreach f [::chargesheet::cells::signoff_inputs $cell] {
                # The cell's own folder may lie outside the repository
                # (CHARGESHEET_CELL_PATH): it counts as cells/<name>/<file>.
                if {[file dirname [file normalize $f]] eq [::chargesheet::cells::dir $cell]} {
                    lappend named cells/$cell/[file tail $f] $f
                } else {
                    lappend named [prov_name $f] $f
                }
            }
            set lines [list "$head $cell" {*}[prov_files $named]]
            foreach t {magic netgen klayout} { lappend lines "tool $t [prov_tool $t]" }
        }
        liberty {
            set cell [dict get $sample cell]
            set corner [dict get $sample corner]
            set kit [::chargesheet::kit::load -corner $corner]
            set net [dict get [inputs [dict create kind netlist cell $cell]] sha256]
            set named {}
            foreach f [prov_code liberty] { lappend named [prov_name $f] $f }
            lappend named spec/brief.tcl [::chargesheet::common::root spec brief.tcl]
            lappend named [prov_name [dict get $kit liberty]] [dict get $kit liberty]
            foreach f [dict get $kit models files] { lappend named [prov_name $f] $f }
            set lines [list "$head $cell [dict get $kit kit] $corner" "sample netlist $cell $net" \
                {*}[prov_files $named] "tool ngspice [prov_tool ngspice]"]
        }
        kit_netlist {
            # A calibration cell's extraction: the kit's .mag and subcircuit
            # through the sign-off (cells::kit_signoff).
            set cell [dict get $sample cell]
            set ref [::chargesheet::common::write_file [::chargesheet::common::build tmp prov-ref.[pid].[clock microseconds].spice] \
                [::chargesheet::cells::kit_netlist $cell]]
            try {
                set named {}
                foreach f [::chargesheet::cells::kit_signoff_inputs $cell [::chargesheet::cells::kit_mag $cell] $ref] {
                    lappend named [expr {$f eq $ref ? "kit-subckt/$cell.spice" : [prov_name $f]}] $f
                }
                set lines [list "$head $cell" {*}[prov_files $named]]
            } finally {
                file delete $ref
            }
            foreach t {magic netgen klayout} { lappend lines "tool $t [prov_tool $t]" }
        }
        calibration {
            # A calibration cell's Liberty under one netlist kind: its netlist
            # (the extraction's line, or the kit's subcircuit as shipped), the
            # measuring and writing code, the spec, the kit's Liberty and models.
            set cell [dict get $sample cell]
            set corner [dict get $sample corner]
            lassign [::chargesheet::cells::calibration_split $cell] kitcell kind
            if {$kitcell eq ""} { return -code error "provenance: $cell is not a calibration cell (<kit cell>__<netlist kind>)" }
            set kit [::chargesheet::kit::load -corner $corner]
            if {$kind eq "extracted"} {
                set net "sample netlist $kitcell [dict get [inputs [dict create kind kit_netlist cell $kitcell]] sha256]"
            } else {
                set ref [::chargesheet::common::write_file [::chargesheet::common::build tmp prov-ref.[pid].[clock microseconds].spice] \
                    [::chargesheet::cells::kit_netlist $kitcell]]
                set net "kit subckt $kitcell [dict get [::chargesheet::common::sha256_files [list $ref]] $ref]"
                file delete $ref
            }
            set named {}
            foreach f [prov_code calibration] { lappend named [prov_name $f] $f }
            lappend named spec/brief.tcl [::chargesheet::common::root spec brief.tcl]
            lappend named [prov_name [dict get $kit liberty]] [dict get $kit liberty]
            foreach f [dict get $kit models files] { lappend named [prov_name $f] $f }
            set lines [list "$head $cell [dict get $kit kit] $corner" $net \
                {*}[prov_files $named] "tool ngspice [prov_tool ngspice]"]
        }
        library - verilog {
            set corner [dict get $sample corner]
            set lines [list "$head $corner" {*}[prov_parts $sample]]
            lappend lines {*}[prov_files [concat {*}[lmap f [prov_code $kind] { list [prov_name $f] $f }]]]
        }
        sdf {
            set corner [dict get $sample corner]
            set d [dict get $sample design]
            set lib [dict get [inputs [dict replace $sample kind library]] sha256]
            set named {}
            foreach k {verilog sdc} {
                set f [dict get $d $k]
                # A generated design lies in a build or run folder: its content
                # counts, under one name wherever it was generated.
                if {([dict exists $d generated] && [dict get $d generated]) || [catch {prov_name $f} n]} {
                    set n design/[file tail $f]
                }
                lappend named $n $f
            }
            foreach f [prov_code sdf] { lappend named [prov_name $f] $f }
            set lines [list "$head [dict get $d top] $corner" "sample library $corner $lib" {*}[prov_files $named]]
            foreach t {yosys sta} { lappend lines "tool $t [prov_tool $t]" }
        }
        default { return -code error "provenance: unknown sample kind $kind (netlist, liberty, library, verilog, sdf, kit_netlist, calibration)" }
    }
    return [dict create sha256 [prov_hash $lines] manifest $lines]
}

# prov_parts sample -- "sample liberty CELL CORNER SUM" per cell of a
# composite sample, cells in name order (their order changes no value).
proc ::chargesheet::flow::prov_parts {sample} {
    set cells [lsort -unique [dict get $sample cells]]
    if {![llength $cells]} { return -code error "provenance: [dict get $sample kind] sample names no cell" }
    return [lmap c $cells {
        string cat "sample liberty $c [dict get $sample corner] " \
            [dict get [inputs [dict create kind liberty cell $c corner [dict get $sample corner]]] sha256]
    }]
}

# --- the line in each format ---------------------------------------------

# prov_syntax kind -- {prefix suffix} of a comment line in the kind's format.
proc ::chargesheet::flow::prov_syntax {kind} {
    switch -- $kind {
        liberty - library - calibration { return {"/* " " */"} }
        netlist - kit_netlist { return {"* " ""} }
        verilog - sdf     { return {"// " ""} }
        default { return -code error "provenance: unknown sample kind $kind" }
    }
}

# provenance_line kind hex -- the comment line, in the kind's syntax.
proc ::chargesheet::flow::provenance_line {kind hex} {
    lassign [prov_syntax $kind] pre post
    return "${pre}chargesheet inputs sha256 $hex$post"
}

# stamped text -- the sha256s of every provenance line in a text (any
# syntax), in order: one is a stamped sample, none an unstamped one.
proc ::chargesheet::flow::stamped {text} {
    return [lmap {- h} [regexp -all -inline -line {^(?:/\* |\* |// )chargesheet inputs sha256 ([0-9a-f]{64})(?: \*/)?\s*$} $text] { set h }]
}

# unstamped text -- text without its provenance line(s): the file as the
# run wrote it.
proc ::chargesheet::flow::unstamped {text} {
    regsub -all -line {^(?:/\* |\* |// )chargesheet inputs sha256 [0-9a-f]{64}(?: \*/)?[ \t]*\n} $text "" text
    return $text
}

# stamp kind text hex -- text with its provenance line on top (any old one
# taken out first).
proc ::chargesheet::flow::stamp {kind text hex} {
    return "[provenance_line $kind $hex]\n[unstamped $text]"
}

# --- runs and publish ----------------------------------------------------

# run_inputs corner cells design -- the sha256 of every sample a run of
# these cells at corner makes, with the design it maps: dict {cells {NAME
# {netlist H liberty H}} sdf H}. The run keeps it in its result (each
# cell's `provenance`, and `provenance_sdf`), so that publish can tell a
# corner's cell made by older inputs from one made by these.
proc ::chargesheet::flow::run_inputs {corner cells design} {
    set out [dict create cells {}]
    foreach c $cells {
        dict set out cells $c [dict create \
            netlist [dict get [inputs [dict create kind netlist cell $c]] sha256] \
            liberty [dict get [inputs [dict create kind liberty cell $c corner $corner]] sha256]]
    }
    dict set out sdf [expr {$design eq "" ? ""
        : [dict get [inputs [dict create kind sdf corner $corner cells $cells design $design]] sha256]}]
    return $out
}

# run_design cells kit dir -- the design a run's SDF provenance is taken
# of (design_for the run's cells, written into dir). When it cannot be
# made: "" and a failing gate naming the cells and why (the run's SDF then
# has no provenance and publish refuses it), never a silent "".
proc ::chargesheet::flow::run_design {cells kit dir} {
    if {[catch {design_for $cells -kit $kit -dir $dir} d]} {
        ::chargesheet::check::count_gate "provenance: a design for the run's cells [join $cells {, }]" 0 1 $d
        return ""
    }
    return $d
}

# publish_lines result -- the provenance line of every sample publish
# copies from a corner's merged result: dict {cells {NAME {netlist H
# liberty H}} library H verilog H sdf H stale {WHAT ...}}. stale names each
# sample whose run recorded other inputs than the repository holds now
# (a cell run before a code change, an SDF mapped onto other cells): such a
# sample is not published.
proc ::chargesheet::flow::publish_lines {result} {
    set corner [dict get $result corner]
    set made [lmap {n c} [dict get $result cells] { expr {[dict exists $c char] ? $n : [continue]} }]
    # The library, its models and the design hold the cells written (a cell
    # left out of the library has none: flow::write_and_check).
    set written [written_cells $result]
    set now [run_inputs $corner $made ""]
    dict set now sdf [dict get [run_inputs $corner $written [design_for $written]] sdf]
    set stale {}
    foreach name $made {
        set c [dict get $result cells $name]
        foreach k {netlist liberty} {
            if {![dict exists $c provenance $k] || [dict get $c provenance $k] ne [dict get $now cells $name $k]} {
                lappend stale "$name's [expr {$k eq "netlist" ? "extracted netlist" : "Liberty at $corner"}] (run [dict get $c run])"
            }
        }
    }
    if {![dict exists $result files sdf]} {
        lappend stale "the design's SDF at $corner (none installed)"
    } elseif {![dict exists $result provenance_sdf] || [dict get $result provenance_sdf] ne [dict get $now sdf]} {
        lappend stale "[file tail [dict get $result files sdf]] (run [dict get $result run id]: mapped onto other cells or inputs than the library's [join $written {, }] now)"
    }
    foreach k {library verilog} {
        dict set now $k [dict get [inputs [dict create kind $k corner $corner cells $written]] sha256]
    }
    dict set now stale $stale
    return $now
}
