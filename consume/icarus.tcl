# chargesheet::consume Icarus -- a mapped netlist with our Verilog models and
# SDF in Icarus (-gspecify -ginterconnect, $sdf_annotate) against the same
# edges summed from the SDF, to the femtosecond.
#
# Which input edge a cell's output edge follows is the rule Icarus applies
# (IEEE 1364 module paths; measured on Icarus 13 in consume/icarus.test): the
# output moves when the cell's function changes, after the module-path
# delay of the input whose change made it change; inputs that change later
# without changing the function move nothing; a pulse shorter than the
# delay is swallowed; of inputs changing in the same femtosecond, the
# shortest delay wins. With several switching inputs per cell and
# reconvergent fan-out, the SDF sum of an output edge is therefore built
# back through, at each cell, the input edge after which the function last
# took the output's new value (consume/icarus_sum.tcl). The testbench
# returns counts; the gate on them is the main job's (flow/flow.tcl).

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::consume {}

# icarus_vs_sdf netlist models sdf top ?-build DIR? ?-step S? ?-max_side N?
# -- every output edge of a mapped netlist in Icarus next to its SDF sum. A
# generated testbench (`timescale 1ns/1fs) starts every input at 0; per
# input, per side state of the other inputs (side_states: every state of
# those that reach the input's fan-out cone, up to N of them, default 8),
# it sets the state, then moves the input up and down, one step S apart
# (default 10 ns), and timestamps every net of top (inside the module) and
# every port (outside, after any port INTERCONNECT: an output port's edge
# at its driver is that less the INTERCONNECT). Every edge of an
# output after an input edge (a glitch too) is compared: Icarus's time from
# the input edge against the SDF sum along the edges that caused it (see
# above): per cell the IOPATH value (typ) for the output's edge, per net the
# INTERCONNECT value (typ) from its driver to the load pin for that edge.
# The SDF is annotated as Icarus reads it: its COND entries taken out
# (icarus_sdf; every state takes the IOPATH without COND). sdf "": no SDF,
# the models' own specify delays (state-dependent paths included); PATH's
# sdf_fs, through and via are then empty and nothing is compared.
# Result: dict {paths {PATH ...} compared N mismatches N sdf_messages N
#   cond_dropped N log TEXT testbench PATH}; PATH = {from IN from_edge rise|fall side STATE
#   to OUT to_edge rise|fall final 0|1 through {INST ...} via {INST/PIN ...}
#   icarus_fs N sdf_fs N}: through the cells from the input, via the input
#   pin of each that the edge came in by; final 0 marks an edge the output
#   later undoes (a glitch).
proc ::chargesheet::consume::icarus_vs_sdf {netlist models sdf top args} {
    set a [::chargesheet::common::parse_key_args icarus_vs_sdf $args {-build -step -max_side} {}]
    set o [dict merge [dict create -step 10e-9 -max_side 8] [dict get $a opts]]
    set what "icarus_vs_sdf $top"
    if {![dict exists $o -build]} {
        dict set o -build [::chargesheet::common::build consume icarus $top]
    }
    set dir [file normalize [dict get $o -build]]
    file mkdir [file join $dir tmp]
    set all [read_netlist [::chargesheet::common::read_file $netlist]]
    if {![dict exists $all $top]} { return -code error "$what: no module $top in $netlist" }
    set n [dict get $all $top]
    set mods [read_netlist [::chargesheet::common::read_file $models]]
    set sd [dict create cells {}]
    set dropped 0
    set annotate ""
    if {$sdf ne ""} {
        set stext [::chargesheet::common::read_file $sdf]
        set sd [read_sdf $stext]
        set view [icarus_sdf $stext]
        set dropped [dict get $view dropped]
        set annotate [::chargesheet::common::write_file [file join $dir icarus.sdf] [dict get $view text]]
    }
    set step_fs [expr {round([dict get $o -step] / 1e-15)}]

    set ins {}
    set outs {}
    foreach p [dict get $n ports] {
        switch -- [dict get $n dirs $p] {
            input { lappend ins $p }
            output { lappend outs $p }
            default { return -code error "$what: port $p is [dict get $n dirs $p]" }
        }
    }
    set nets [lsort -unique [concat [dict get $n ports] \
        [concat {*}[lmap {i d} [dict get $n instances] { dict values [dict get $d pins] }]] \
        [dict keys [dict get $n assigns]] [dict values [dict get $n assigns]]]]
    set nets [lmap x $nets { if {[regexp {^[0-9]+'} $x]} continue; set x }]
    foreach i [dict keys [dict get $n instances]] {
        if {$i in $nets} { return -code error "$what: instance $i has a net's name" }
    }
    set dirs [dict map {t m} $mods { dict get $m dirs }]

    # Testbench: per input and side state, a step to set the state, then
    # the input's rise and fall.
    set tb [file join $dir tb_$top.v]
    set s "`timescale 1ns/1fs\nmodule tb_$top;\n"
    foreach p $ins { append s "    reg [vname $p];\n" }
    foreach p $outs { append s "    wire [vname $p];\n" }
    append s "    $top dut ([join [lmap p [dict get $n ports] { string cat ".[vname $p]([vname $p])" }] {, }]);\n"
    append s "    initial begin\n"
    if {$annotate ne ""} { append s "        \$sdf_annotate(\"[file normalize $annotate]\", dut);\n" }
    append s "        \$timeformat(-15, 0, \"\", 0);\n"
    foreach p $ins { append s "        [vname $p] = 1'b0;\n" }
    set t 0
    set toggles {}
    foreach p $ins {
        foreach side [side_states $n $dirs $p [dict get $o -max_side]] {
            incr t $step_fs
            append s "        #[ns $step_fs]"
            dict for {q v} [dict merge $side [dict create $p 0]] { append s " [vname $q] = 1'b$v;" }
            append s "\n"
            foreach {v edge} {1 rise 0 fall} {
                incr t $step_fs
                lappend toggles [list $p $edge $t $side]
                append s "        #[ns $step_fs] [vname $p] = 1'b$v;\n"
            }
        }
    }
    append s "        #[ns $step_fs] \$finish;\n    end\n"
    # Every net inside dut but the ports, every port outside (after a port
    # INTERCONNECT: inside, Icarus 13 wakes an output port's watcher at the
    # driver's edge but reads the value after the INTERCONNECT); $strobe
    # prints the settled value of the time step.
    foreach x $nets {
        if {$x in [dict get $n ports]} continue
        append s "    always @(dut.[vname $x]) \$strobe(\"EV %t [list $x] %b\", \$realtime, dut.[vname $x]);\n"
    }
    foreach x [dict get $n ports] {
        append s "    always @([vname $x]) \$strobe(\"PV %t [list $x] %b\", \$realtime, [vname $x]);\n"
    }
    append s "endmodule\n"
    ::chargesheet::common::write_file $tb $s

    set sim [file join $dir sim.vvp]
    set env [list env TMPDIR=[file join $dir tmp]]
    set log [::chargesheet::common::run_tool "$what: iverilog" {*}$env iverilog -gspecify -ginterconnect \
        -o $sim $tb [file normalize $netlist] [file normalize $models]]
    append log [::chargesheet::common::run_tool "$what: vvp" {*}$env vvp -n $sim]
    set msgs [llength [regexp -all -inline -line {^.*SDF (?:ERROR|WARNING).*$} $log]]

    # Events per net (inside) and per port (outside): {t value} in time order.
    set ev [dict create]
    set pev [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(EV|PV)\s+(\d+)\s+(\S+)\s+(\S)$} $line -> k tt net v]} {
            if {$k eq "EV"} { dict lappend ev $net [list $tt $v] } else { dict lappend pev $net [list $tt $v] }
        }
    }
    set ctx [dict create what $what n $n mods $mods drv [drivers $n $mods] iop [sdf_delays $sd]]
    # A port's edges at its driver's pin: an input's as set, an output's
    # less its port INTERCONNECT.
    foreach p [dict get $n ports] {
        if {![dict exists $pev $p] || $annotate eq ""} continue
        set src [source_of $ctx $p]
        dict set ev $p [lmap e [dict get $pev $p] {
            lassign $e te ve
            if {$p in $outs && $ve in {0 1}} {
                set te [expr {$te - [interconnect $ctx $src $p [expr {$ve eq "1" ? "rise" : "fall"}]]}]
            }
            list $te $ve
        }]
    }
    dict set ctx ev $ev
    set paths {}
    set mism 0
    foreach tg $toggles {
        lassign $tg p edge t0 side
        dict set ctx in $p
        dict set ctx t0 $t0
        dict set ctx t1 [expr {$t0 + $step_fs}]
        foreach y $outs {
            if {![dict exists $pev $y]} continue
            set win [lmap e [dict get $pev $y] {
                expr {[lindex $e 0] >= $t0 && [lindex $e 0] < $t0 + $step_fs ? $e : [continue]}
            }]
            set k 0
            foreach e $win {
                incr k
                lassign $e ty vy
                if {$ty - $t0 > 0.9 * $step_fs} {
                    return -code error "$what: $y moved [ns [expr {$ty - $t0}]] ns after $p; -step too short"
                }
                set d [expr {$ty - $t0}]
                if {$annotate eq ""} {
                    set tr [dict create through {} via {} sum ""]
                } else {
                    set tr [port_arrival $ctx $y $ty $vy]
                    if {$d != [dict get $tr sum]} { incr mism }
                }
                lappend paths [dict create from $p from_edge $edge side $side to $y \
                    to_edge [expr {$vy eq "1" ? "rise" : "fall"}] final [expr {$k == [llength $win]}] \
                    through [dict get $tr through] via [dict get $tr via] icarus_fs $d \
                    sdf_fs [dict get $tr sum]]
            }
        }
    }
    if {![llength $paths]} { return -code error "$what: no output moved" }
    return [dict create paths $paths compared [expr {$annotate eq "" ? 0 : [llength $paths]}] \
        mismatches $mism sdf_messages $msgs cond_dropped $dropped log $log testbench $tb]
}

# vname x -- a net name as a Verilog identifier (escaped if needed).
proc ::chargesheet::consume::vname {x} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $x]} { return $x }
    return "\\$x "
}

# ns fs -- femtoseconds as a delay in the testbench's 1ns unit.
proc ::chargesheet::consume::ns {fs} {
    return [format %.6f [expr {$fs / 1e6}]]
}
