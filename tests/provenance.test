# Provenance of the committed samples (flow/provenance.tcl, flow/samples.tcl):
# every sample in samples/ carries one line `chargesheet inputs sha256 <hex>`
# equal to the sha256 of its inputs now, and each corner holds its full set.
# A check of the committed files against the repository, not a validation
# of any value: no ngspice, no other tool but the version commands, seconds.
# On a copy of the repository: freshly stamped samples pass; a comment
# appended to a measure/ file makes every sample measure/ makes stale, and
# the check names them and the command that republishes; a sample without
# its line fails.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

namespace eval ::prov_test {
    variable root [::chargesheet::common::root]
    variable build [::chargesheet::common::build tmp provenance_test-[pid]]
    file delete -force $build
    file mkdir $build
    variable command [::chargesheet::flow::republish_command]
}

# tracked root -- the repository's files, relative: git's (tracked, and new
# files not ignored) where the checkout has its .git, else a walk that
# leaves out build/ (a clone in CI has .git; an export may not).
proc ::prov_test::tracked {root} {
    if {[file exists [file join $root .git]] && [auto_execok git] ne ""
            && ![catch {exec git -C $root ls-files -z --cached --others --exclude-standard} out]} {
        return [lsearch -all -inline -not [lsort -unique [split $out \0]] ""]
    }
    set out {}
    set todo [list ""]
    while {[llength $todo]} {
        set todo [lassign $todo rel]
        foreach f [glob -nocomplain -directory [file join $root $rel] -tails * .*] {
            if {$f in {. .. .git build}} continue
            set r [expr {$rel eq "" ? $f : "$rel/$f"}]
            if {[file isdirectory [file join $root $r]]} { lappend todo $r } else { lappend out $r }
        }
    }
    return [lsort $out]
}

# copy_repo to -- the repository's files copied under `to`.
proc ::prov_test::copy_repo {to} {
    variable root
    foreach f [tracked $root] {
        if {![file isfile [file join $root $f]]} continue
        file mkdir [file dirname [file join $to $f]]
        file copy -force [file join $root $f] [file join $to $f]
    }
    return $to
}

# in_copy dir script -- run a Tcl script in a child tclsh whose packages
# are the copy's (its own root); result: the script's stdout, trimmed.
proc ::prov_test::in_copy {dir script} {
    variable build
    set f [::chargesheet::common::write_file [file join $build script.tcl] \
        "lappend auto_path [list $dir]\npackage require chargesheet::flow\n$script\n"]
    return [string trim [exec env CHARGESHEET_BUILD=[file join $build child] [info nameofexecutable] $f 2>@1]]
}

# The script that stamps every sample of the copy with its inputs now
# (what publish writes; here on the committed files, so the copy is fresh).
# These tests show the mechanism whatever the repository's state (that is
# provenance-samples' job): a sample the repository does not hold yet is
# a stand-in of its name in the copy (Verilog: a module per cell of the
# merged library).
set ::prov_test::restamp {
    set dir [::chargesheet::common::root samples]
    foreach p [dict get [::chargesheet::flow::samples_check] problems] {
        lassign $p tail what
        if {$what ne "missing"} continue
        set text ""
        if {[regexp {^(.*)__(.*)\.v$} $tail -> lib lc]} {
            foreach c [dict get [::chargesheet::flow::sample_of [file join $dir ${lib}__$lc.lib]] cells] {
                append text "module $c ();\nendmodule\n"
            }
        }
        ::chargesheet::common::write_file [file join $dir $tail] $text
    }
    foreach f [lsort [glob -directory $dir *]] {
        set s [::chargesheet::flow::sample_in $dir [file tail $f]]
        set kind [dict get $s kind]
        ::chargesheet::common::write_file $f [::chargesheet::flow::stamp $kind \
            [::chargesheet::common::read_file $f] [dict get [::chargesheet::flow::inputs $s] sha256]]
    }
}
set ::prov_test::check {
    puts [::chargesheet::flow::samples_report [::chargesheet::flow::samples_check]]
}

namespace eval ::prov_test {

test provenance-samples {every committed sample, cell and corner carries one provenance line equal to its inputs' sha256 now, and each corner's set is complete (else: the files and the command that republishes them)} -body {
    ::chargesheet::flow::samples_report [::chargesheet::flow::samples_check]
} -result {}

test provenance-names {no input counts by a path of this machine: every manifest line names files relative to the repository or PDK_ROOT} -body {
    set bad {}
    foreach s [list {kind netlist cell cs_inv_1} {kind liberty cell cs_inv_1 corner tt} \
            {kind library corner tt cells {cs_inv_1 cs_nand3_1}} {kind verilog corner tt cells cs_inv_1}] {
        foreach l [dict get [::chargesheet::flow::inputs $s] manifest] {
            if {[string match "file *" $l] && [string match /* [lindex $l 2]]} { lappend bad $l }
            foreach p [list $root $::env(PDK_ROOT)] { if {[string first $p $l] >= 0} { lappend bad $l } }
        }
    }
    set bad
} -result {}

test provenance-line {the line in each format's comment syntax; stamping twice keeps one line} -body {
    set h [string repeat ab 32]
    set out {}
    foreach kind {liberty library netlist verilog sdf} {
        lappend out [::chargesheet::flow::provenance_line $kind $h]
    }
    set t [::chargesheet::flow::stamp netlist [::chargesheet::flow::stamp netlist "* x\n.end\n" [string repeat 0 64]] $h]
    lappend out [::chargesheet::flow::stamped $t] [llength [split [string trim $t] \n]]
} -result [list "/* chargesheet inputs sha256 [string repeat ab 32] */" "/* chargesheet inputs sha256 [string repeat ab 32] */" \
    "* chargesheet inputs sha256 [string repeat ab 32]" "// chargesheet inputs sha256 [string repeat ab 32]" \
    "// chargesheet inputs sha256 [string repeat ab 32]" [string repeat ab 32] 3]

test provenance-closure {what each kind counts: a cell's Liberty its netlist, measure/, decks/templates/, spec/brief.tcl, the kit's Liberty and models, ngspice; the merged library its cells' lines; the SDF the library's, the design, yosys and sta} -body {
    set lib [dict get [::chargesheet::flow::inputs {kind liberty cell cs_nand3_1 corner tt}] manifest]
    set mrg [dict get [::chargesheet::flow::inputs {kind library corner tt cells {cs_nand3_1 cs_inv_1}}] manifest]
    set sdf [dict get [::chargesheet::flow::inputs [dict create kind sdf corner tt cells {cs_inv_1} \
        design [::chargesheet::flow::design_for cs_inv_1]]] manifest]
    set net [dict get [::chargesheet::flow::inputs {kind netlist cell cs_nand3_1}] manifest]
    list [llength [lsearch -all -glob $lib "sample netlist cs_nand3_1 *"]] \
        [llength [lsearch -all -glob $lib "file * measure/measure.tcl"]] \
        [llength [lsearch -all -glob $lib "file * decks/templates/nldm.sp"]] \
        [llength [lsearch -all -glob $lib "file * spec/brief.tcl"]] \
        [llength [lsearch -all -glob $lib "file * sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"]] \
        [llength [lsearch -all -glob $lib "file * sky130A/libs.tech/combined/continuous/models_fet.spice"]] \
        [llength [lsearch -all -glob $lib "tool ngspice *"]] \
        [llength [lsearch -all -glob $mrg "sample liberty * tt *"]] \
        [llength [lsearch -all -glob $sdf "sample library tt *"]] \
        [llength [lsearch -all -glob $sdf "file * flow/designs/chain.v"]] \
        [llength [lsearch -all -glob $sdf "tool yosys *"]] [llength [lsearch -all -glob $sdf "tool sta *"]] \
        [llength [lsearch -all -glob $net "file * cells/cs_nand3_1/layout.tcl"]] \
        [llength [lsearch -all -glob $net "file * sky130A/libs.tech/magic/sky130A.tech"]] \
        [llength [lsearch -all -glob $net "tool magic *"]] [llength [lsearch -all -glob $net "file * measure/*"]]
} -result {1 1 1 1 1 1 1 2 1 1 1 1 1 1 1 0}

test provenance-sample-netlist {sample_netlist: the committed netlist without its line, kept by the sha256 of that text (where the main job keeps a fresh extraction: the same decks, the same cache keys)} -body {
    set f [::chargesheet::flow::sample_netlist cs_inv_1]
    set text [::chargesheet::common::read_file $f]
    set sum [dict get [::chargesheet::common::sha256_files [list $f]] $f]
    list [file tail $f] [expr {[file tail [file dirname $f]] eq $sum}] [::chargesheet::flow::stamped $text] \
        [expr {$text eq [::chargesheet::flow::unstamped [::chargesheet::common::read_file [::chargesheet::common::root samples cs_inv_1.pex.spice]]]}]
} -result {cs_inv_1.pex.spice 1 {} 1}

test provenance-publish-stale {publish refuses a corner's cell whose run recorded other inputs than the repository gives now (and an SDF mapped onto other cells), naming them and the command, and copies nothing} -body {
    set now [::chargesheet::flow::run_inputs tt {cs_inv_1 cs_nand3_1} [::chargesheet::flow::design_for {cs_inv_1 cs_nand3_1}]]
    set result [dict create corner tt library chargesheet_sky130a gates {} run {id r2} \
        files [dict create library x.lib sdf [file join $build chain__tt_025C_1v80.sdf]] \
        provenance_sdf [dict get [::chargesheet::flow::run_inputs tt cs_inv_1 [::chargesheet::flow::design_for cs_inv_1]] sdf] cells [dict create \
            cs_inv_1 [dict create char {} run r1 provenance [dict get $now cells cs_inv_1]] \
            cs_nand3_1 [dict create char {} run r0 provenance [dict create netlist [dict get $now cells cs_nand3_1 netlist] \
                liberty [string repeat 0 64]]]]]
    set to [file join $build published]
    list [catch {::chargesheet::flow::publish $result -dir $to} msg opts] [dict get $opts -errorcode] $msg [file exists $to]
} -result [list 1 {CHARGESHEET FAILED} "publish refused: made from other inputs than the repository holds now:\
    cs_nand3_1's Liberty at tt (run r0); chain__tt_025C_1v80.sdf (run r2: mapped onto other cells or inputs than the\
    library's cs_inv_1, cs_nand3_1 now). Run `tclsh bin/chargesheet run -all -publish`" 0]

# --- on a copy of the repository ----------------------------------------

variable copy [file join $build copy]

test provenance-copy-fresh {a copy of the repository whose samples carry the lines of its inputs now passes the check} -setup {
    copy_repo $copy
} -body {
    in_copy $copy $restamp
    in_copy $copy $check
} -result {}

test provenance-seconds {the check of every sample (all stamped: every line recomputed) runs in seconds, in a fresh process (no simulation: file sums and version commands)} -body {
    set t [clock milliseconds]
    in_copy $copy $check
    set s [expr {([clock milliseconds] - $t) / 1000.0}]
    puts "provenance check of samples/: $s s"
    expr {$s < 20}
} -result 1

test provenance-run-design {the design a run's SDF provenance is taken of: the run's cells' design, no gate; one that cannot be made (a cell named twice), "" and a failing gate naming the cells and why (fails when the design becomes "" quietly)} -body {
    set kit [::chargesheet::kit::load -corner tt]
    ::chargesheet::check::gates -clear
    set a [dict get [::chargesheet::flow::run_design {cs_inv_1} $kit [file join $build run_design a]] top]
    set n [llength [::chargesheet::check::gates]]
    set b [::chargesheet::flow::run_design {cs_inv_1 cs_inv_1} $kit [file join $build run_design b]]
    set g [::chargesheet::check::gates]
    list $a $n $b [lmap x $g { list [dict get $x name] [dict get $x pass] [dict get $x note] }]
} -result {chain 0 {} {{{provenance: a design for the run's cells cs_inv_1, cs_inv_1} 0 {flow: the cells cs_inv_1, cs_inv_1 name a cell twice (design_for)}}}}

test provenance-copy-missing-line {a sample without its line fails, named} -body {
    set f [file join $copy samples cs_nand3_1.pex.spice]
    set keep [::chargesheet::common::read_file $f]
    regsub -line {^\* chargesheet inputs sha256 [0-9a-f]{64}\n} $keep "" cut
    ::chargesheet::common::write_file $f $cut
    set r [in_copy $copy $check]
    ::chargesheet::common::write_file $f $keep
    list [string match "*republish with `$command`*" $r] [lrange [split $r \n] 1 end]
} -result {1 {{  samples/cs_nand3_1.pex.spice: no provenance line}}}

test provenance-copy-stale {after a comment is appended to measure/measure.tcl, the check fails naming the command that republishes and every sample measure/ makes: each cell's Liberty, the merged library, the Verilog models, the SDF; not the extracted netlists} -body {
    set f [file join $copy measure measure.tcl]
    set fh [open $f a]; puts $fh "# an edit"; close $fh
    set r [in_copy $copy $check]
    set files [lmap l [lrange [split $r \n] 1 end] {
        if {![regexp {^  samples/(\S+): stale: its inputs changed} $l -> t]} { string cat "? " $l } else { set t }
    }]
    set want [lmap f [glob -tails -directory [file join $copy samples] *] {
        expr {[string match *.pex.spice $f] ? [continue] : $f}
    }]
    list [string match "*republish with `$command`*" $r] [expr {[lsort $files] eq [lsort $want]}] \
        [expr {[llength $want] >= 4}] [lsearch -all -inline $files *.pex.spice]
} -cleanup {
    file delete -force $build
} -result {1 1 1 {}}

}

cleanupTests
