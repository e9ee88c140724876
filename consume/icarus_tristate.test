package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# Icarus against the SDF with three-state outputs (consume/icarus.tcl):
# two cs_einvp_1 on one bus (tests/cases/consume/tribus2.v, the cell's
# Liberty as chargesheet wrote it, the SDF from consume::sdf with its
# six-value TE->Z IOPATHs), copies of that SDF with planted faults, and a
# three-state mux written for this test, whose select hands the bus from one driver
# to the other (tests/cases/consume/trimux.*).

package require chargesheet::consume
package require chargesheet::kit

set kit [::chargesheet::kit::load -corner tt]
set cases [::chargesheet::common::root tests cases consume]
set lib [file join $cases cs_einvp_1__tt.lib]
set build [::chargesheet::common::build tests consume icarus_tristate]
file delete -force $build
file mkdir $build
proc file_in_build {name text} {
    ::chargesheet::common::write_file [file join $::build $name] $text
}
set sdc [file_in_build bus.sdc [join {
    "create_clock -name vclk -period 10" "set_input_delay 0 -clock vclk \[all_inputs\]"
    "set_output_delay 0 -clock vclk \[all_outputs\]" "set_input_transition 0.05 \[all_inputs\]"
    "set_load 0.004 \[all_outputs\]"} \n]]
set einv [lindex [dict get [::chargesheet::write::read_liberty [::chargesheet::common::read_file $lib]] cells] 0]
set models [file_in_build models.v [::chargesheet::write::verilog [list $einv]]]
set bus [file join $cases tribus2.v]
set stext [dict get [::chargesheet::consume::sdf $kit $bus bus $lib $sdc -build [file join $build sdf]] text]
set sdf [file_in_build bus.sdf $stext]
set ic [::chargesheet::consume::icarus_vs_sdf $bus $models $sdf bus -build [file join $build bus]]

# te_values text -- the six TE->Z values of u1 (fs), in SDF's order.
proc te_values {text} {
    foreach c [dict get [::chargesheet::consume::read_sdf $text] cells] {
        foreach e [dict get $c entries] {
            if {[dict get $c instance] eq "u1" && [dict get $e from] eq "TE"} {
                return [lmap v [dict get $e values] { expr {round([lindex $v 1] / 1e-15)} }]
            }
        }
    }
}
# planted text i j -- the SDF with the i-th and j-th values of every TE->Z
# IOPATH swapped (0-based), or with only the first two kept (j "two").
proc planted {text i j} {
    regsub -all {\(IOPATH TE Z ((?:\([^()]*\)\s*)+)\)} $text "\x01&\x02" t
    set out ""
    foreach {pre iop} [split [string map {\x01 \x00 \x02 \x00} $t] \x00] {
        append out $pre
        if {$iop eq ""} continue
        set v [regexp -all -inline {\([^()]*\)} [string range $iop 13 end]]
        set v [expr {$j eq "two" ? [lrange $v 0 1] : [lreplace [lreplace $v $i $i [lindex $v $j]] $j $j [lindex $v $i]]}]
        append out "(IOPATH TE Z [join $v { }])"
    }
    return $out
}
# by_edge r -- each compared edge as {FROM FROM_EDGE SIDE TRANSITION VIA ICARUS_FS SDF_FS}.
proc by_edge {r} {
    lmap p [dict get $r paths] {
        list [dict get $p from] [dict get $p from_edge] [dict get $p side] [dict get $p transition] \
            [dict get $p via] [dict get $p icarus_fs] [dict get $p sdf_fs]
    }
}

test icarus-tristate-states {the side states tried per input, from the models: none with both enables on where the data differ; with the other driver on and agreeing, the edge is tried too} -body {
    set n [dict get [::chargesheet::consume::read_netlist [::chargesheet::consume::ansi_ports \
        [::chargesheet::common::read_file $bus]]] bus]
    set mods [::chargesheet::consume::read_models [::chargesheet::common::read_file $models]]
    set ctx [dict create what t n $n mods $mods drv [::chargesheet::consume::drivers $n $mods]]
    set dirs [dict map {t m} $mods { dict get $m dirs }]
    lmap in {a ea} {
        lmap side [::chargesheet::consume::tb_states $ctx $dirs $in 8 z] {
            set s0 [dict merge $side [dict create $in 0]]
            expr {[::chargesheet::consume::legal_move $ctx $s0 [dict replace $s0 $in 1]] ? $side : [continue]}
        }
    }
} -result {{{b 0 ea 0 eb 0} {b 0 ea 0 eb 1} {b 0 ea 1 eb 0} {b 1 ea 0 eb 0} {b 1 ea 0 eb 1} {b 1 ea 1 eb 0}} {{a 0 b 0 eb 0} {a 0 b 0 eb 1} {a 0 b 1 eb 0} {a 1 b 0 eb 0} {a 1 b 1 eb 0} {a 1 b 1 eb 1}}}

test icarus-tristate-1 {tribus2 with its SDF: every output edge compared, each of the four z transitions among them, 0 mismatches, no x, no SDF message} -body {
    set tr [dict create]
    foreach p [dict get $ic paths] { dict incr tr [dict get $p transition] }
    list [dict get $ic compared] [dict get $ic mismatches] [dict get $ic contention] [dict get $ic sdf_messages] \
        [dict get $ic bus_interconnects] [lsort -stride 2 $tr] \
        [lsort -unique [lmap p [dict get $ic paths] { dict get $p from }]]
} -result {24 0 0 0 2 {01 4 0z 4 10 4 1z 4 z0 4 z1 4} {a b ea eb}}

test icarus-tristate-2 {each z edge takes its own position of the six-value IOPATH (0z 3rd, z1 4th, 1z 5th, z0 6th), each data edge the A->Z rise or fall} -body {
    set six [te_values $stext]
    set want [dict create 0z [lindex $six 2] z1 [lindex $six 3] 1z [lindex $six 4] z0 [lindex $six 5]]
    set out {}
    foreach e [by_edge $ic] {
        lassign $e from - - tr via ifs sfs
        set ok [expr {$ifs == $sfs && (![dict exists $want $tr] || $ifs == [dict get $want $tr])}]
        lappend out [list $tr [lindex [split $via /] 1] $ok]
    }
    list [llength [lsort -unique [lmap k {2 3 4 5} { lindex $six $k }]]] [lsort -unique $out]
} -result {4 {{01 A 1} {0z TE 1} {10 A 1} {1z TE 1} {z0 TE 1} {z1 TE 1}}}

test icarus-tristate-3 {never two drivers on at once with different values: u1/Z and u2/Z as the simulation saw them} -body {
    # Each driver's own output from the log (the testbench watches them).
    set st {u1/Z x u2/Z x}
    set bad 0
    set seen 0
    foreach line [split [dict get $ic log] \n] {
        if {![regexp {^EV (\d+) (u[12]/Z) (\S)$} $line -> t d v]} continue
        incr seen
        dict set st $d $v
        set on [lsort -unique [lsearch -all -inline -not -regexp [dict values $st] {^[zx]$}]]
        if {[llength $on] > 1} { incr bad }
    }
    list [expr {$seen > 24}] $bad
} -result {1 0}

test icarus-tristate-swap-1 {0z and 1z swapped in the SDF: Icarus applies the swapped positions and the sums follow (0 mismatches); held to the written SDF, exactly the 0z and 1z edges differ} -body {
    set f [file_in_build swapped.sdf [planted $stext 2 4]]
    set own [::chargesheet::consume::icarus_vs_sdf $bus $models $f bus -build [file join $build swap_own]]
    set held [::chargesheet::consume::icarus_vs_sdf $bus $models $f bus -reference $sdf -build [file join $build swap_held]]
    set moved [lmap a [by_edge $ic] b [by_edge $held] {
        expr {[lindex $a 5] != [lindex $b 5] ? [lindex $a 3] : [continue]}
    }]
    set wrong [lmap e [by_edge $held] { expr {[lindex $e 5] != [lindex $e 6] ? [lindex $e 3] : [continue]} }]
    list [te_values [::chargesheet::common::read_file $f]] [dict get $own mismatches] \
        [dict get $held compared] [dict get $held mismatches] [lsort -unique $moved] [lsort -unique $wrong] [llength $wrong]
} -result [list [lmap k {0 1 4 3 2 5} { lindex [te_values $stext] $k }] 0 24 8 {0z 1z} {0z 1z} 8]

test icarus-tristate-two-1 {TE->Z with two values only (as OpenSTA's write_sdf writes it): an error naming the IOPATH, not a pass} -body {
    set f [file_in_build two.sdf [planted $stext 0 two]]
    ::chargesheet::consume::icarus_vs_sdf $bus $models $f bus -build [file join $build two]
} -returnCodes error -match glob -result {icarus_vs_sdf bus: IOPATH u? TE Z: 2 value(s) for a z? edge; a three-state path needs six (01 10 0z z1 1z z0)}

test icarus-tristate-icn-1 {a non-zero INTERCONNECT on the bus, which Icarus 13 cannot insert: the edges u1 drives mismatch by it, the others do not} -body {
    set t [string map {"(INTERCONNECT u1/Z z (0.000000:0.000000:0.000000))"
        "(INTERCONNECT u1/Z z (0.005000:0.005000:0.005000))"} $stext]
    set r [::chargesheet::consume::icarus_vs_sdf $bus $models [file_in_build icn.sdf $t] bus -build [file join $build icn]]
    set d [lsort -unique [lmap e [by_edge $r] {
        list [lindex [split [lindex $e 4] /] 0] [expr {[lindex $e 6] - [lindex $e 5]}]
    }]]
    list [expr {$t ne $stext}] [dict get $r mismatches] [dict get $r sdf_messages] $d
} -result {1 12 0 {{u1 5000} {u2 0}}}

# ---- a three-state mux: s enables u1, s through the inverter i0 u2, and
# i1 reads the bus (the SDF written for this test, ns): i0 A->Y rise 0.200 fall
# 0.150, INTERCONNECT i0/Y -> u2/TE rise 0.004 fall 0.005; u1 A->Z 0.101
# 0.061, TE->Z 0.111 0.071 0.011 0.121 0.081 0.051; u2 A->Z 0.102 0.062,
# TE->Z 0.112 0.072 0.012 0.122 0.082 0.052; i1 A->Y 0.030 0.020,
# INTERCONNECT i1/Y -> zn 0.001 0.002.
#   s is only moved with a = b (else the drivers could fight while they
#   hand over). s rises: u1 turns on (0.121 or 0.051) before u2 turns off
#   (0.155 + 0.082 or 0.012): z does not move. s falls: u1 turns off first
#   (1z 0.081 / 0z 0.011), the bus floats, then u2 turns on (0.204 + z1
#   0.122 = 0.326 / z0 0.052 = 0.256). zn reads the float as x: with two
#   values 0x and x1 take the rise, 1x and x0 the fall (0.081 + 0.030 +
#   0.001 = 0.112, 0.326 + 0.020 + 0.002 = 0.348; 0.011 + 0.020 + 0.002 =
#   0.033, 0.256 + 0.030 + 0.001 = 0.287).
#   a moves z only while s = 1 (A->Z), b only while s = 0; zn follows
#   (+ 0.030 + 0.001 rising, + 0.020 + 0.002 falling).
set sample [source [::chargesheet::common::root tests cases char_writer_sample.tcl]]
set mmodels [file_in_build mux_models.v [::chargesheet::write::verilog [list $sample $einv]]]
set mux [::chargesheet::consume::icarus_vs_sdf [file join $cases trimux.v] $mmodels [file join $cases trimux.sdf] \
    trimux -build [file join $build mux]]

test icarus-tristate-mux-1 {the handover: z floats between the drivers when s falls (a glitch through z, x at the inverter reading it), does not move when s rises; a and b only through the driver that is on} -body {
    lsort [lmap p [dict get $mux paths] {
        list [dict get $p from] [dict get $p from_edge] [dict get $p side] [dict get $p to] \
            [dict get $p transition] [dict get $p final] [lindex [dict get $p via] end-1] \
            [format %.3f [expr {[dict get $p icarus_fs] / 1e6}]] [format %.3f [expr {[dict get $p sdf_fs] / 1e6}]]
    }]
} -result [lsort {
    {a rise {b 0 s 1} z 10 1 {} 0.061 0.061} {a fall {b 0 s 1} z 01 1 {} 0.101 0.101}
    {a rise {b 1 s 1} z 10 1 {} 0.061 0.061} {a fall {b 1 s 1} z 01 1 {} 0.101 0.101}
    {a rise {b 0 s 1} zn 01 1 u1/A 0.092 0.092} {a fall {b 0 s 1} zn 10 1 u1/A 0.123 0.123}
    {a rise {b 1 s 1} zn 01 1 u1/A 0.092 0.092} {a fall {b 1 s 1} zn 10 1 u1/A 0.123 0.123}
    {b rise {a 0 s 0} z 10 1 {} 0.062 0.062} {b fall {a 0 s 0} z 01 1 {} 0.102 0.102}
    {b rise {a 1 s 0} z 10 1 {} 0.062 0.062} {b fall {a 1 s 0} z 01 1 {} 0.102 0.102}
    {b rise {a 0 s 0} zn 01 1 u2/A 0.093 0.093} {b fall {a 0 s 0} zn 10 1 u2/A 0.124 0.124}
    {b rise {a 1 s 0} zn 01 1 u2/A 0.093 0.093} {b fall {a 1 s 0} zn 10 1 u2/A 0.124 0.124}
    {s fall {a 0 b 0} z 1z 0 {} 0.081 0.081} {s fall {a 0 b 0} z z1 1 i0/A 0.326 0.326}
    {s fall {a 1 b 1} z 0z 0 {} 0.011 0.011} {s fall {a 1 b 1} z z0 1 i0/A 0.256 0.256}
    {s fall {a 0 b 0} zn 0x 0 u1/TE 0.112 0.112} {s fall {a 0 b 0} zn x0 1 u2/TE 0.348 0.348}
    {s fall {a 1 b 1} zn 1x 0 u1/TE 0.033 0.033} {s fall {a 1 b 1} zn x1 1 u2/TE 0.287 0.287}}]

test icarus-tristate-mux-2 {no mismatch, no contention; the testbench reaches a state where the drivers disagree by changing the data of the one that is off first} -body {
    set n [dict get [::chargesheet::consume::read_netlist [::chargesheet::common::read_file [file join $cases trimux.v]]] trimux]
    set mods [::chargesheet::consume::read_models [::chargesheet::common::read_file $mmodels]]
    set ctx [dict create what t n $n mods $mods drv [::chargesheet::consume::drivers $n $mods]]
    list [dict get $mux compared] [dict get $mux mismatches] [dict get $mux contention] \
        [::chargesheet::consume::legal_move $ctx {a 0 b 1 s 0} {a 0 b 1 s 1}] \
        [::chargesheet::consume::legal_path $ctx {a 0 b 1 s 0} {a 0 b 1 s 1}]
} -result {24 0 0 0 {{a 1 b 1 s 0} {a 1 b 1 s 1} {a 0 b 1 s 1}}}

cleanupTests
