package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# Sign-off of cs_inv_8 (8 fingers per device, cells/cs_inv_8/layout.tcl):
# layout on 10 hd sites, Magic drc(full) and KLayout clean, a unique LVS
# match with no property errors against the derived reference, and an R+C
# netlist with the described total W per device type.

package require chargesheet::cells
package require chargesheet::kit
namespace eval ::inv8_test {
    variable name cs_inv_8
    variable cell [::chargesheet::cells::describe $name]
    variable build [::chargesheet::common::build cells $name]
    variable scratch [::chargesheet::common::build tmp inv8_test-[pid]]
    file delete -force $scratch
    file mkdir $scratch
}

# devices path -- the X lines of a SPICE netlist: list of {model w l}.
proc ::inv8_test::devices {path} {
    set out {}
    foreach line [split [::chargesheet::common::read_file $path] \n] {
        set f [regexp -all -inline {\S+} $line]
        if {![string match X* [lindex $f 0]]} continue
        set p [dict create]
        foreach kv [lrange $f 6 end] {
            lassign [split $kv =] k v
            dict set p $k $v
        }
        lappend out [list [lindex $f 5] [dict get $p w] [dict get $p l]]
    }
    return $out
}

# ports path -- the port list of the netlist's .subckt line.
proc ::inv8_test::ports {path} {
    regexp -line {^\.subckt\s+\S+\s+(.*)$} [::chargesheet::common::read_file $path] -> p
    return [string trim $p]
}

# tt_op netlist vin -- v(Y) of the netlist's cs_inv_8 at A=vin, tt models.
proc ::inv8_test::tt_op {netlist vin} {
    variable scratch
    set deck "* cs_inv_8 op check\n"
    append deck [::chargesheet::kit::model_lines [::chargesheet::kit::load -corner tt]]
    append deck ".include $netlist\n" \
        "XI a y vp 0 cs_inv_8\nVP vp 0 1.8\nVA a 0 $vin\n" \
        ".control\nset num_threads=1\nop\nprint v(y)\nquit\n.endc\n.end\n"
    set cir [::chargesheet::common::write_file [file join $scratch op_$vin.cir] $deck]
    if {[catch {exec ngspice -b $cir 2>@1} log] || ![regexp {v\(y\)\s*=\s*(\S+)} $log -> vy]} {
        error "cell cs_inv_8: ngspice op at A=$vin failed: $log"
    }
    return $vy
}

namespace eval ::inv8_test {

test inv8-1.1 {sign-off: 10 sites x 2.72 um, Magic and KLayout clean, unique LVS match, no property errors} -body {
    variable R [::chargesheet::cells::signoff_cached $name -build $build]
    list [format %.2f [dict get $R layout width]] [format %.2f [dict get $R layout height]] \
        [dict get $R drc magic] [dict get $R drc klayout] \
        [dict get $R lvs match] [dict get $R lvs property_errors] [dict get $R lvs pass]
} -result {4.60 2.72 0 0 1 0 1}

test inv8-1.2 {R+C netlist: ports in port order, 8 fingers per type of 0.65 / 1.0 at L 0.15, total W 5.2 / 8.0} -body {
    set sum [dict create sky130_fd_pr__nfet_01v8 0.0 sky130_fd_pr__pfet_01v8 0.0]
    set ws [dict create]
    set ls {}
    foreach d [devices [dict get $R pex]] {
        lassign $d m w l
        dict set sum $m [expr {[dict get $sum $m] + $w}]
        dict lappend ws $m [format %.4f $w]
        lappend ls [format %.4f $l]
    }
    set out [list [ports [dict get $R pex]]]
    foreach m {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {
        lappend out [llength [dict get $ws $m]] [lsort -unique [dict get $ws $m]] \
            [format %.4f [dict get $sum $m]]
    }
    lappend out [lsort -unique $ls]
} -result {{A Y VPWR VGND} 8 0.6500 5.2000 8 1.0000 8.0000 0.1500}

# Netgen merges the parallel fingers (W added) on both sides: a reference
# whose fingers are 0.6 um (total 4.8) must still fail on properties.
test inv8-1.3 {merged fingers still check W: a reference with nfet fingers of 0.6 fails} -body {
    set text [::chargesheet::cells::reference_netlist $cell]
    set bad [string map {"w=0.65 " "w=0.6 "} $text]
    if {$bad eq $text} { error "cell cs_inv_8: reference has no w=0.65 finger" }
    set ref [::chargesheet::common::write_file [file join $scratch ref_w0.6.spice] $bad]
    # A copy of the signed-off layout: the build folder's LVS report stays.
    file mkdir [file join $scratch lvsw]
    file copy -force [dict get $R layout mag] [file join $scratch lvsw]
    set r [::chargesheet::cells::lvs $name -build [file join $scratch lvsw] -reference $ref]
    list [dict get $r match] [dict get $r property_errors] [dict get $r pass]
} -result {1 1 0}

test inv8-1.4 {the combined tt models accept the R+C netlist: it inverts} -body {
    set pex [dict get $R pex]
    list [expr {[tt_op $pex 0] > 1.79}] [expr {[tt_op $pex 1.8] < 0.01}]
} -result {1 1}

test inv8-1.5 {a description whose nfet and pfet finger counts differ is a layout error naming them} -body {
    set odd $cell
    dict set odd devices MN nf 7
    dict set odd devices MN w 4.55
    ::chargesheet::cells::layout $name -build [file join $scratch nf7] -cell $odd
} -returnCodes error -match glob \
  -result {cell cs_inv_8: layout failed: cell cs_inv_8: MN has 8 S/D columns, MP 9 (log: *)}

}

file delete -force $::inv8_test::scratch
cleanupTests
