package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# Sign-off of the kit's calibration cells (kit_signoff.tcl): the kit's
# subcircuit read as shipped, the port order of the extracted netlist, the
# lone cell's DRC rules, and sky130_fd_sc_hd__o21ai_2 through DRC (abutted
# to the kit's tap), LVS and R+C extraction, with garbled inputs that must
# fail. Everything is written to a scratch build folder and cache.

package require chargesheet::cells
namespace eval ::kit_signoff_test {
    variable name sky130_fd_sc_hd__o21ai_2
    variable scratch [::chargesheet::common::build tmp kit_signoff_test-[pid]]
    file delete -force $scratch
    file mkdir $scratch
    variable clean ""
}

# o21 -- the clean sign-off of o21ai_2 (first call runs it, into the
# scratch cache; later calls return the same dict).
proc ::kit_signoff_test::o21 {} {
    variable clean
    variable name
    variable scratch
    if {$clean eq ""} {
        set clean [::chargesheet::cells::kit_signoff $name -build $scratch/o21 -cache $scratch/cache]
    }
    return $clean
}

# mag_copy tag edit -- the kit's o21ai_2 .mag with `edit` (a command
# prefix taking and returning the text) applied, written to the scratch
# folder; an edit that changes nothing is an error.
proc ::kit_signoff_test::mag_copy {tag edit} {
    variable name
    variable scratch
    set text [::chargesheet::common::read_file [::chargesheet::cells::kit_mag $name]]
    set new [{*}$edit $text]
    if {$new eq $text} { error "mag_copy $tag: the edit changed nothing" }
    return [::chargesheet::common::write_file [file join $scratch mag_$tag $name.mag] $new]
}

# drop_rect layer rect text -- the .mag text without the line `rect RECT`
# of section << layer >>.
proc ::kit_signoff_test::drop_rect {layer rect text} {
    set out {}
    set sec ""
    foreach line [split $text \n] {
        regexp {^<< (\S+) >>} $line -> sec
        if {$sec eq $layer && $line eq "rect $rect"} continue
        lappend out $line
    }
    return [join $out \n]
}

# pex_facts path -- dict {subckt LINE res N caps N} of a netlist; subckt
# "none" when there is no file (a stopped sign-off).
proc ::kit_signoff_test::pex_facts {path} {
    if {$path eq "" || ![file isfile $path]} { return {subckt none res 0 caps 0} }
    set text [::chargesheet::common::read_file $path]
    regexp -line {^\.subckt .*$} $text line
    return [dict create subckt $line res [regexp -all -line {^R\S*\s} $text] \
        caps [regexp -all -line {^C\S*\s} $text]]
}

namespace eval ::kit_signoff_test {

# --- the kit's netlist ------------------------------------------------------

test kit-netlist-as-shipped {kit_netlist is the kit's subcircuit verbatim, .subckt to .ends (fails when the .ends line or a device line is dropped); kit_ports in the kit's order} -body {
    set sub [::chargesheet::cells::kit_netlist $name]
    set lines [split [string trimright $sub \n] \n]
    set kit [::chargesheet::common::read_file [::chargesheet::cells::kit_spice]]
    list [lindex $lines 0] [lindex $lines end] [llength [lsearch -all $lines X*]] \
        [expr {[string first $sub $kit] >= 0}] \
        [catch {::chargesheet::cells::kit_ports $name} ports] $ports
} -result {{.subckt sky130_fd_sc_hd__o21ai_2 A1 A2 B1 VGND VNB VPB VPWR Y} .ends 12 1 0 {A1 A2 B1 VGND VNB VPB VPWR Y}}

test kit-netlist-unknown-cell {a cell the kit lacks is an error naming it (fails when an absent subcircuit reads as empty)} -body {
    list [catch {::chargesheet::cells::kit_netlist sky130_fd_sc_hd__nosuch_1} e] $e
} -match glob -result {1 {kit cell sky130_fd_sc_hd__nosuch_1: no .subckt sky130_fd_sc_hd__nosuch_1 in *sky130_fd_sc_hd.spice}}

# --- port order (pure) --------------------------------------------------------

# An extracted netlist written for this test: ports out of the kit's order,
# one on a continuation line.
variable pexText ".subckt c1 Y B1\n+ VGND A1 VPWR\nX0 Y A1 VGND VGND nfet w=1 l=0.15\nC0 A1 Y 1f\n.ends\n"

test kit-order-ports-rewritten {order_ports re-lists the .subckt line in the kit's order and changes no other line; an ordered one stays as it was (fails when the order is not rewritten)} -body {
    set r [::chargesheet::cells::order_ports $pexText c1 {A1 B1 VGND VPWR Y}]
    set same [::chargesheet::cells::order_ports [dict get $r text] c1 {A1 B1 VGND VPWR Y}]
    list [dict get $r text] [dict get $r magic] [dict get $r reordered] \
        [dict get $same reordered] [expr {[dict get $same text] eq [dict get $r text]}]
} -result [list ".subckt c1 A1 B1 VGND VPWR Y\nX0 Y A1 VGND VGND nfet w=1 l=0.15\nC0 A1 Y 1f\n.ends\n" \
    {Y B1 VGND A1 VPWR} 1 0 1]

test kit-order-ports-missing-extra {a port missing from, or extra in, the extracted .subckt is an error naming it, the other ports matching (fails when a missing or an extra port passes)} -body {
    lmap want {{A1 B1 VGND VPWR Y B2} {A1 VGND VPWR Y} {B2 A1 B1 VGND VPWR Y}} {
        list [catch {::chargesheet::cells::order_ports $pexText c1 $want} e] $e
    }
} -match glob -result {{1 {cell c1: extracted ports * missing B2}} {1 {cell c1: extracted ports * extra B1}} {1 {cell c1: extracted ports * missing B2}}}

# --- lone-cell DRC rules (pure) -----------------------------------------------

test kit-drc-rule-counts {drc_rule_counts counts Magic report lines by the rule at the end of the reason (fails when the first parenthesis is read as the rule); an unparsed line is an error} -body {
    set rep [join {
        {N-diff distance to P-tap must be < 15.0um (LU.2): 0.1 0.2 0.3 0.4}
        {Poly (any) overlap of diffusion < 0.13um (poly.8): 0.1 0.2 0.3 0.4}
        {N-diff distance to P-tap must be < 15.0um (LU.2): 0.5 0.2 0.6 0.4}
        {All nwells must contain metal-connected N+ taps (nwell.4): -0.19 1.3 3.41 2.9}
    } \n]
    list [::chargesheet::cells::drc_rule_counts $rep] \
        [catch {::chargesheet::cells::drc_rule_counts "$rep\nnot a report line"} e] $e
} -result {{LU.2 2 poly.8 1 nwell.4 1} 1 {Magic DRC report: unparsed line "not a report line"}}

# A passing wrapper and LVS; the lone cell's rules vary. One other rule
# among the tap and latch-up rules, first then last, must stop sign-off.
test kit-lone-other-rule-stops {a lone-cell DRC error of a rule besides nwell.4/LU.2/LU.3 fails sign-off, wherever it stands among the allowed ones (fails when such errors are ignored)} -body {
    set so {drc {magic 0 klayout 0} lvs {match 1 property_errors 0}}
    lmap lone {{nwell.4 1 LU.2 7 LU.3 7} {poly.8 2 nwell.4 1 LU.2 7 LU.3 7} {nwell.4 1 LU.2 7 LU.3 7 licon.1 1}} {
        dict set so drc lone $lone
        ::chargesheet::cells::kit_failures $so
    }
} -result {{} {lone cell Magic DRC errors besides nwell.4/LU.2/LU.3: poly.8 2} {lone cell Magic DRC errors besides nwell.4/LU.2/LU.3: licon.1 1}}

# --- inputs and the cache key ---------------------------------------------------

test kit-signoff-inputs {the key reads the cell's .mag, the tap's .mag, the reference subcircuit, the sign-off code with kit_signoff.tcl and the kit's tech files (fails when one is left out)} -body {
    set ref [::chargesheet::common::write_file $scratch/inputs/ref.spice [::chargesheet::cells::kit_netlist $name]]
    set files [::chargesheet::cells::kit_signoff_inputs $name [::chargesheet::cells::kit_mag $name] $ref]
    lmap f [list $name.mag sky130_fd_sc_hd__tapvpwrvgnd_1.mag ref.spice signoff.tcl signoff_cache.tcl \
            kit_signoff.tcl sky130A.magicrc sky130A.tech sky130A_mr.drc sky130A_setup.tcl] {
        expr {[lsearch -glob $files */$f] >= 0}
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test kit-signoff-missing-mag {a missing layout, or one using another cell, is an error naming it (fails when it is not checked)} -body {
    set uses [::chargesheet::common::write_file $scratch/uses/$name.mag \
        "magic\ntech sky130A\nuse sky130_fd_sc_hd__inv_1 inv_0\n<< end >>\n"]
    list [catch {::chargesheet::cells::kit_signoff sky130_fd_sc_hd__nosuch_1 -build $scratch/nosuch -cache $scratch/cache} e1] $e1 \
        [catch {::chargesheet::cells::kit_signoff $name -mag $scratch/none.mag -build $scratch/none -cache $scratch/cache} e2] $e2 \
        [catch {::chargesheet::cells::kit_signoff $name -mag $uses -build $scratch/uses_b -cache $scratch/cache} e3] $e3
} -match glob -result {1 {kit cell sky130_fd_sc_hd__nosuch_1: no layout at */sky130_fd_sc_hd__nosuch_1.mag} 1 {kit cell sky130_fd_sc_hd__o21ai_2: no layout at */none.mag} 1 {kit cell sky130_fd_sc_hd__o21ai_2: layout */uses/sky130_fd_sc_hd__o21ai_2.mag uses other cells (sky130_fd_sc_hd__inv_1)}}

# --- o21ai_2 through sign-off -----------------------------------------------------

test kit-signoff-o21ai {o21ai_2 signs off: abutted to the tap both DRC counts are 0, LVS passes, the R+C netlist lists the kit's ports in order with R and C (fails when the wrapper has no tap)} -body {
    set r [o21]
    set p [pex_facts [dict get $r pex]]
    list [dict get $r layout width] [dict get $r layout height] \
        [dict get $r drc magic] [dict get $r drc klayout] [dict get $r drc cell] \
        [dict get $r lvs match] [dict get $r lvs property_errors] [dict get $r lvs pass] \
        [dict get $r stopped] [dict get $p subckt] [expr {[dict get $p res] > 0}] \
        [expr {[dict get $p caps] > 0}] \
        [expr {[dict get $r ports] eq "" ? "none" : [dict get $r ports kit]}] [dict get $r hit]
} -result {3.22 2.72 0 0 sky130_fd_sc_hd__o21ai_2_tap 1 0 1 {} {.subckt sky130_fd_sc_hd__o21ai_2 A1 A2 B1 VGND VNB VPB VPWR Y} 1 1 {A1 A2 B1 VGND VNB VPB VPWR Y} 0}

test kit-signoff-lone-rules {the lone o21ai_2 fails only nwell.4, LU.2 and LU.3 in drc(full): 1, 7 and 7 errors (fails when the lone count is taken on the wrapper)} -body {
    set lone [dict get [o21] drc lone]
    list [lsort [dict keys $lone]] {*}[lmap rule {nwell.4 LU.2 LU.3} {
        expr {[dict exists $lone $rule] ? [dict get $lone $rule] : 0}
    }]
} -result {{LU.2 LU.3 nwell.4} 1 7 7}

test kit-signoff-cached {a second sign-off is a hit with the same netlist and counts (fails when a hit restores other files)} -body {
    set a [o21]
    set pex [::chargesheet::common::read_file [dict get $a pex]]
    file delete -force $scratch/o21_again
    set h [::chargesheet::cells::kit_signoff $name -build $scratch/o21_again -cache $scratch/cache]
    list [dict get $h hit] [expr {[file isfile [dict get $h pex]]
        && [::chargesheet::common::read_file [dict get $h pex]] eq $pex}] \
        [expr {[dict get $h key] eq [dict get $a key]}] [dict get $h drc magic] [dict get $h lvs pass] \
        [expr {[dict get $h drc lone] eq [dict get $a drc lone]}]
} -result {1 1 1 0 1 1}

# Netgen's W tolerance is 1 %: one nfet (X1) at 0.75 um instead of 0.65.
test kit-signoff-lvs-w-changed {a reference with one nfet W changed fails LVS on property errors and stops before extraction (fails when LVS property errors are ignored)} -body {
    set text [::chargesheet::cells::kit_netlist $name]
    set bad [string map {"X1 VGND A2 a_29_47# VNB sky130_fd_pr__nfet_01v8 w=650000u" "X1 VGND A2 a_29_47# VNB sky130_fd_pr__nfet_01v8 w=750000u"} $text]
    if {$bad eq $text} { error "the W edit changed nothing" }
    set ref [::chargesheet::common::write_file $scratch/ref_w.spice $bad]
    set r [::chargesheet::cells::kit_signoff $name -reference $ref -build $scratch/lvs_w -cache $scratch/cache]
    list [dict get $r lvs match] [dict get $r lvs property_errors] [dict get $r lvs pass] \
        [dict get $r stopped] [dict get $r pex] [file exists $scratch/lvs_w/rc]
} -result {1 1 0 {LVS property errors} {} 0}

# A1's pfet gate cut off its contact: the poly between them erased.
test kit-signoff-gate-cut {a .mag copy with one gate cut from its input fails LVS (no unique match) and stops; the lone cell's poly errors are named (fails when an LVS mismatch is ignored)} -body {
    set mag [mag_copy cut [list drop_rect poly {82 261 112 297}]]
    set r [::chargesheet::cells::kit_signoff $name -mag $mag -build $scratch/cut -cache $scratch/cache]
    list [dict get $r lvs match] [dict get $r lvs pass] [dict get $r pex] \
        [string match "*LVS no unique match*" [dict get $r stopped]] \
        [string match "*lone cell Magic DRC errors besides*poly.8*" [dict get $r stopped]]
} -result {0 0 {} 1 1}

# The .mag copy numbers A1 as port 8 and Y as port 1: Magic lists Y first.
test kit-signoff-port-order {Magic's port order differing from the kit's is reported and the .subckt line rewritten in the kit's order (fails when the order is not rewritten)} -body {
    set mag [mag_copy swap [list string map {"0 A1\nport 1 " "0 A1\nport 8 " "0 Y\nport 8 " "0 Y\nport 1 "}]]
    set r [::chargesheet::cells::kit_signoff $name -mag $mag -build $scratch/swap -cache $scratch/cache]
    list [dict get $r lvs pass] [dict get $r ports] [dict get [pex_facts [dict get $r pex]] subckt]
} -result {1 {kit {A1 A2 B1 VGND VNB VPB VPWR Y} magic {Y A2 B1 VGND VNB VPB VPWR A1} reordered 1} {.subckt sky130_fd_sc_hd__o21ai_2 A1 A2 B1 VGND VNB VPB VPWR Y}}

}

file delete -force $::kit_signoff_test::scratch
cleanupTests
