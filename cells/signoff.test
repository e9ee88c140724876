package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# Signoff of cs_inv_1: layout, DRC (Magic drc(full) and KLayout), LVS,
# extraction, and planted faults that must fail their gates. The main build
# goes to the usual build folder; planted-fault copies to a scratch folder.

package require chargesheet::cells
package require chargesheet::kit
namespace eval ::signoff_test {
    variable name cs_inv_1
    variable scratch [::chargesheet::common::build tmp signoff_test-[pid]]
    file delete -force $scratch
    file mkdir $scratch
    variable cell [::chargesheet::cells::describe $name]
}

# pex netlist path -- what the checks read from a SPICE netlist: dict
# {ports {...} devices {{model w l}...} caps {{n1 n2 farads}...} res N}.
proc ::signoff_test::netlist {path} {
    set out [dict create ports {} devices {} caps {} res 0]
    foreach line [split [::chargesheet::common::read_file $path] \n] {
        set f [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $f 0] {
            .subckt { dict set out ports [lrange $f 2 end] }
            X* {
                set p [dict create]
                foreach kv [lrange $f 6 end] {
                    lassign [split $kv =] k v
                    dict set p $k $v
                }
                dict lappend out devices [list [lindex $f 5] [dict get $p w] [dict get $p l]]
            }
            C* {
                set v [string map {f e-15} [lindex $f 3]]
                dict lappend out caps [list [lindex $f 1] [lindex $f 2] $v]
            }
            R* { dict incr out res }
        }
    }
    return $out
}

# cap_on caps net -- total C from the net's nodes (net, net.*) to anything
# outside the net, in farads.
proc ::signoff_test::cap_on {caps net} {
    set sum 0.0
    foreach c $caps {
        lassign $c a b v
        set ina [expr {$a eq $net || [string match $net.* $a]}]
        set inb [expr {$b eq $net || [string match $net.* $b]}]
        if {$ina != $inb} { set sum [expr {$sum + $v}] }
    }
    return $sum
}

# fault_layout dir body -- a fresh layout in dir, then Magic `body` run on
# it (the planted fault), saving the .mag and writing planted.gds.
proc ::signoff_test::fault_layout {dir body} {
    variable name
    ::chargesheet::cells::layout $name -build $dir
    ::chargesheet::cells::magic_run $name plant [string map [list @B@ $body] {
        load cs_inv_1
        @B@
        select top cell
        save
        gds write planted.gds
    }] -build $dir
    return [file join $dir planted.gds]
}

# ref_with subst -- a copy of the reference netlist with `subst` (a string
# map list) applied, in the scratch folder.
proc ::signoff_test::ref_with {tag subst} {
    variable name
    variable scratch
    set text [::chargesheet::cells::reference_netlist [::chargesheet::cells::describe $name]]
    set new [string map $subst $text]
    if {$new eq $text} { error "ref_with $tag: $subst changed nothing" }
    return [::chargesheet::common::write_file [file join $scratch ref_$tag.spice] $new]
}

# tt_op netlist vin -- ngspice .op of the netlist's cs_inv_1 with the
# kit's tt models (kit::model_lines: the section's files included directly)
# at A=vin. Result: dict {rc exit log text vy volts}.
proc ::signoff_test::tt_op {netlist vin} {
    variable scratch
    set deck "* cs_inv_1 op check\n"
    append deck [::chargesheet::kit::model_lines [::chargesheet::kit::load -corner tt]]
    append deck ".include $netlist\n" \
        "XI a y vp 0 cs_inv_1\nVP vp 0 1.8\nVA a 0 $vin\n" \
        ".control\nset num_threads=1\nop\nprint v(y)\nquit\n.endc\n.end\n"
    set cir [::chargesheet::common::write_file [file join $scratch op_$vin.cir] $deck]
    set rc [catch {exec ngspice -b $cir 2>@1} log]
    set vy ""
    regexp {v\(y\)\s*=\s*(\S+)} $log -> vy
    return [dict create rc $rc log $log vy $vy]
}

namespace eval ::signoff_test {

# --- layout ---------------------------------------------------------------

test signoff-1.1 {layout builds on 4 hd sites, 2.72 um high} -body {
    variable L [::chargesheet::cells::layout $name]
    list [dict get $L width] [dict get $L height] \
        [format %.4f [dict get $L area]] \
        [file exists [dict get $L mag]] [file exists [dict get $L gds]]
} -result {1.84 2.72 5.0048 1 1}

test signoff-1.2 {an unknown cell is an error naming it and the known cells} -body {
    ::chargesheet::cells::layout nosuch_cell -build $scratch/nosuch
} -returnCodes error -match glob -result {unknown cell "nosuch_cell": * (known: *cs_inv_1*)}

test signoff-1.3 {a Magic failure names the cell, the step and the log} -body {
    set bad $cell
    dict set bad devices MN model sky130_fd_pr__nfet_bogus
    ::chargesheet::cells::layout $name -build $scratch/bad -cell $bad
} -returnCodes error -match glob \
  -result {cell cs_inv_1: layout failed: *nfet_bogus* (log: */bad/layout.log)}

# --- DRC ------------------------------------------------------------------

test signoff-2.1 {DRC clean: Magic drc(full) and KLayout both zero} -body {
    variable D [::chargesheet::cells::drc $name]
    list [dict get $D magic] [dict get $D klayout] \
        [file exists [dict get $D magic_report]] [file exists [dict get $D klayout_report]]
} -result {0 0 1 1}

# met1 spacing (m1.2) is 0.14 um: a met1 block 0.135 um above the VGND rail
# (top at 0.24) must fail both tools; the same block at 0.14 must pass both.
test signoff-2.2 {planted met1 spacing fault 0.135 um: both tools count it} -body {
    set gds [fault_layout $scratch/drc_fail {
        box values 0.7um 0.375um 1.1um 0.605um
        paint metal1
    }]
    set r [::chargesheet::cells::drc $name -build $scratch/drc_fail -gds $gds]
    list [expr {[dict get $r magic] > 0}] [expr {[dict get $r klayout] > 0}] \
        [regexp {met1\.2} [::chargesheet::common::read_file [dict get $r magic_report]]]
} -result {1 1 1}

test signoff-2.3 {the same met1 block at 0.14 um (the limit) passes both} -body {
    set gds [fault_layout $scratch/drc_edge {
        box values 0.7um 0.38um 1.1um 0.61um
        paint metal1
    }]
    set r [::chargesheet::cells::drc $name -build $scratch/drc_edge -gds $gds]
    list [dict get $r magic] [dict get $r klayout]
} -result {0 0}

# A layer besides met1, checked by KLayout's front-end rules (feol): poly
# spacing (poly.2) is 0.21 um. A poly block 0.205 um right of the gate
# (its right edge at 1.21), between the diffusions, must fail both tools
# with poly.2 alone (every other layer passes); the same block at 0.21
# must pass both.
# drc_rules report -- the rule names of a DRC run's reports: {magic
# {RULE ...} klayout {RULE ...}}, each sorted, unique.
proc drc_rules {r} {
    set m [regexp -all -inline {\(([a-z0-9]+\.[0-9a-z.]+)\):} [::chargesheet::common::read_file [dict get $r magic_report]]]
    set k [regexp -all -inline {<category>'([^']+)'</category>} [::chargesheet::common::read_file [dict get $r klayout_report]]]
    return [list magic [lsort -unique [lmap {- x} $m { set x }]] klayout [lsort -unique [lmap {- x} $k { set x }]]]
}

test signoff-2.4 {planted poly spacing fault 0.205 um (a layer besides met1, a front-end rule): both tools count it, poly.2 the only rule failing (fails when KLayout's front-end rules are off)} -body {
    set gds [fault_layout $scratch/drc_poly {
        box values 1.415um 1.0um 1.715um 1.3um
        paint poly
    }]
    set r [::chargesheet::cells::drc $name -build $scratch/drc_poly -gds $gds]
    list [expr {[dict get $r magic] > 0}] [expr {[dict get $r klayout] > 0}] [drc_rules $r]
} -result {1 1 {magic poly.2 klayout poly.2}}

test signoff-2.5 {the same poly block at 0.21 um (the limit) passes both} -body {
    set gds [fault_layout $scratch/drc_poly_edge {
        box values 1.42um 1.0um 1.72um 1.3um
        paint poly
    }]
    set r [::chargesheet::cells::drc $name -build $scratch/drc_poly_edge -gds $gds]
    list [dict get $r magic] [dict get $r klayout]
} -result {0 0}

# --- LVS ------------------------------------------------------------------

test signoff-3.1 {LVS passes against the reference derived from the description (cells::reference_netlist)} -body {
    set r [::chargesheet::cells::lvs $name]
    list [dict get $r match] [dict get $r property_errors] [dict get $r pass]
} -result {1 0 1}

# Netgen's property tolerance is 1 % of the mean of the two values: nfet W
# 0.6565 (+0.995 %) and 0.644 (-0.93 %) pass, 0.657 (+1.07 %) and 0.643
# (-1.08 %) fail; 0.75 is the planted fault of the brief.
test signoff-3.2 {LVS fails on a reference with nfet W and property limits} -setup {
    ::chargesheet::cells::layout $name -build $scratch/lvsw
} -body {
    lmap w {0.75 0.657 0.6565 0.644 0.643} {
        set ref [ref_with w$w [list "w=0.65 " "w=$w "]]
        set r [::chargesheet::cells::lvs $name -build $scratch/lvsw -reference $ref]
        list $w [dict get $r match] [dict get $r property_errors] [dict get $r pass]
    }
} -result {{0.75 1 1 0} {0.657 1 1 0} {0.6565 1 0 1} {0.644 1 0 1} {0.643 1 1 0}}

test signoff-3.3 {a build with the nfet L doubled fails LVS on the reference} -body {
    set long $cell
    dict set long devices MN l [expr {2 * [dict get $cell devices MN l]}]
    ::chargesheet::cells::layout $name -build $scratch/long -cell $long
    set r [::chargesheet::cells::lvs $name -build $scratch/long]
    set n [netlist [dict get $r netlist]]
    list [dict get $r property_errors] [dict get $r pass] \
        [lsort [lmap d [dict get $n devices] {lindex $d 2}]]
} -result {1 0 {0.15 0.3}}

# --- extraction -----------------------------------------------------------

test signoff-4.1 {R+C extraction: ports, devices with the described W/L} -body {
    variable pex [::chargesheet::cells::extract $name]
    variable N [netlist $pex]
    set want {}
    dict for {id d} [dict get $cell devices] {
        lappend want [list [dict get $d model] [dict get $d w] [dict get $d l]]
    }
    set got [lmap d [dict get $N devices] {
        lassign $d m w l
        list $m [expr {double($w)}] [expr {double($l)}]
    }]
    set want [lmap d $want {
        lassign $d m w l
        list $m [expr {double($w)}] [expr {double($l)}]
    }]
    list [dict get $N ports] [expr {[lsort $got] eq [lsort $want]}] [llength $got]
} -result {{A Y VPWR VGND} 1 2}

test signoff-4.2 {parasitics: C on A and on Y, some R} -body {
    set caps [dict get $N caps]
    list [expr {[cap_on $caps A] > 0.1e-15}] [expr {[cap_on $caps Y] > 0.1e-15}] \
        [expr {[dict get $N res] > 0}]
} -result {1 1 1}

test signoff-4.3 {a fresh extraction equals samples/cs_inv_1.pex.spice (but for its provenance line)} -body {
    set sample [::chargesheet::common::root samples $name.pex.spice]
    regsub -all -line {^\* chargesheet inputs sha256 [0-9a-f]{64}\n} [::chargesheet::common::read_file $sample] "" kept
    expr {[::chargesheet::common::read_file $pex] eq $kept}
} -result 1

test signoff-4.4 {C-only extraction has the caps and no R} -body {
    set n [netlist [::chargesheet::cells::extract $name -mode c]]
    list [dict get $n ports] [expr {[llength [dict get $n caps]] > 0}] [dict get $n res]
} -result {{A Y VPWR VGND} 1 0}

test signoff-4.5 {an unknown extraction mode is an error naming the cell} -body {
    ::chargesheet::cells::extract $name -mode rcc
} -returnCodes error -match glob -result {cell cs_inv_1: extract: unknown mode rcc*}

test signoff-4.6 {the combined tt models accept the pex netlist: it inverts} -body {
    set lo [tt_op $pex 0]
    set hi [tt_op $pex 1.8]
    list [dict get $lo rc] [expr {[dict get $lo vy] > 1.79}] \
        [dict get $hi rc] [expr {[dict get $hi vy] < 0.01}]
} -result {0 1 0 1}

test signoff-4.7 {steps on a folder without a layout are errors, not zeros} -body {
    file mkdir $scratch/empty
    lmap step {drc lvs extract} {
        list $step [catch {::chargesheet::cells::$step $name -build $scratch/empty} e] \
            [string match "cell cs_inv_1: *no layout at*" $e]
    }
} -result {{drc 1 1} {lvs 1 1} {extract 1 1}}

test signoff-4.8 {sort_caps: hash order and node order do not matter} -body {
    set a "X0 a b c\nC0 VPWR A 1f\nC1 Y A 2f\nR0 A A.t0 5\nC2 A VGND 3f\n.ends\n"
    set b "X0 a b c\nC0 A VGND 3f\nC1 A Y 2f\nR0 A A.t0 5\nC2 A VPWR 1f\n.ends\n"
    list [expr {[::chargesheet::cells::sort_caps $a] eq [::chargesheet::cells::sort_caps $b]}] \
        [::chargesheet::cells::sort_caps $a]
} -result [list 1 "X0 a b c\nC0 A VGND 3f\nC1 A VPWR 1f\nC2 A Y 2f\nR0 A A.t0 5\n.ends\n"]

# --- all steps ------------------------------------------------------------

test signoff-6.1 {sign-off reads the cell's sources, the package code (with the strip helper), the kit's magicrc, tech, DRC deck and netgen setup} -body {
    set files [::chargesheet::cells::signoff_inputs $::signoff_test::name]
    lmap f {layout.tcl cell.tcl signoff.tcl magic_lib.tcl stack.tcl sky130A.magicrc sky130A.tech
            sky130A_mr.drc sky130A_setup.tcl} {
        expr {[lsearch -glob $files */$f] >= 0}
    }
} -result {1 1 1 1 1 1 1 1 1}

test signoff-6.2 {the key follows the files' contents: a changed layout script or tech file misses} -body {
    set files [::chargesheet::cells::signoff_inputs $::signoff_test::name]
    set d [file join $::signoff_test::scratch keycopy]
    file delete -force $d
    set copies {}
    set i 0
    foreach f $files {
        set c [file join $d [incr i] [file tail $f]]
        file mkdir [file dirname $c]
        file copy $f $c
        lappend copies $c
    }
    set k0 [::chargesheet::cells::signoff_key $files]
    set k1 [::chargesheet::cells::signoff_key $copies]
    set out [list [string length $k0] [expr {$k0 eq $k1}]]
    foreach tail {layout.tcl sky130A.tech} {
        set c [lindex $copies [lsearch -glob $copies */$tail]]
        set text [::chargesheet::common::read_file $c]
        ::chargesheet::common::write_file $c "$text\n# edited\n"
        lappend out [expr {[::chargesheet::cells::signoff_key $copies] ne $k0}]
        ::chargesheet::common::write_file $c $text
    }
    lappend out [expr {[::chargesheet::cells::signoff_key $copies] eq $k0}]
} -result {64 1 1 1 1}

test signoff-6.3 {cached sign-off: a miss runs it, a hit restores the same files; a corrupt entry is redone} -body {
    set b [file join $::signoff_test::scratch cached]
    set cache [file join $::signoff_test::scratch signoff-cache]
    file delete -force $b $cache
    set a [::chargesheet::cells::signoff_cached $::signoff_test::name -build $b -cache $cache]
    set pex [::chargesheet::common::read_file [dict get $a pex]]
    file delete -force $b
    set h [::chargesheet::cells::signoff_cached $::signoff_test::name -build $b -cache $cache]
    set same [expr {[::chargesheet::common::read_file [dict get $h pex]] eq $pex}]
    # Flip the cached copy of the extracted netlist: never trusted.
    set entry [file join $cache [dict get $a key]]
    set cached [lindex [glob -directory $entry/files -tails */*.pex.spice] 0]
    ::chargesheet::common::write_file $entry/files/$cached [string map {f f } $pex]x
    set c [::chargesheet::cells::signoff_cached $::signoff_test::name -build $b -cache $cache]
    list [dict get $a hit] [dict get $h hit] $same [dict get $h drc magic] [dict get $h lvs match] \
        [dict get $c hit] [expr {[::chargesheet::common::read_file [dict get $c pex]] eq $pex}] \
        [expr {[dict get $c key] eq [dict get $a key]}]
} -result {0 1 1 0 1 0 1 1}

test signoff-5.1 {signoff runs the four steps and times them} -body {
    set r [::chargesheet::cells::signoff $name -build $scratch/all]
    list [dict get $r drc magic] [dict get $r drc klayout] [dict get $r lvs pass] \
        [file exists [dict get $r pex]] [dict keys [dict get $r seconds]]
} -result {0 0 1 1 {layout drc lvs extract}}

# The planted faults of tests/cases/cells (cs_inv_1's script with a met1
# spacing fault; its description with the nfet 0.75 um wide).
test signoff-5.2 {a layout failing DRC or LVS is stopped before extraction, naming what failed} -setup {
    set ::env(CHARGESHEET_CELL_PATH) [::chargesheet::common::root tests cases cells]
} -body {
    lmap c {cs_drcfault_1 cs_lvsfault_1} {
        set r [::chargesheet::cells::signoff $c -build $scratch/stop_$c]
        list [dict get $r stopped] [dict get $r pex] [dict keys [dict get $r seconds]] \
            [file exists $scratch/stop_$c/extract_rc.log]
    }
} -cleanup {
    unset ::env(CHARGESHEET_CELL_PATH)
} -match glob -result {{{Magic DRC * errors, KLayout DRC * items} {} {layout drc lvs} 0} {{LVS property errors} {} {layout drc lvs} 0}}

}

file delete -force $::signoff_test::scratch
cleanupTests
