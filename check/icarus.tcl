# chargesheet::check Icarus -- a mapped netlist with our Verilog models and
# SDF in Icarus (-gspecify -ginterconnect, $sdf_annotate) against the same
# edges summed from the SDF, to the femtosecond.
#
# Which input edge a cell's output edge follows is the rule Icarus applies
# (IEEE 1364 module paths; measured on Icarus 13 in check/icarus.test): the
# output moves when the cell's function changes, after the module-path
# delay of the input whose change made it change; inputs that change later
# without changing the function move nothing; a pulse shorter than the
# delay is swallowed; of inputs changing in the same femtosecond, the
# shortest delay wins. With several switching inputs per cell and
# reconvergent fan-out, the SDF sum of an output edge is therefore built
# back through, at each cell, the input edge after which the function last
# took the output's new value.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::write

namespace eval ::chargesheet::check {}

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
# Result: dict {paths {PATH ...} compared N mismatches N sdf_messages N
#   log TEXT testbench PATH}; PATH = {from IN from_edge rise|fall side STATE
#   to OUT to_edge rise|fall final 0|1 through {INST ...} via {INST/PIN ...}
#   icarus_fs N sdf_fs N}: through the cells from the input, via the input
#   pin of each that the edge came in by; final 0 marks an edge the output
#   later undoes (a glitch).
proc ::chargesheet::check::icarus_vs_sdf {netlist models sdf top args} {
    set a [::chargesheet::common::parse_key_args icarus_vs_sdf $args {-build -step -max_side} {}]
    set o [dict merge [dict create -step 10e-9 -max_side 8] [dict get $a opts]]
    set what "icarus_vs_sdf $top"
    if {![dict exists $o -build]} {
        dict set o -build [::chargesheet::common::build check icarus $top]
    }
    set dir [file normalize [dict get $o -build]]
    file mkdir [file join $dir tmp]
    set all [read_netlist [::chargesheet::common::read_file $netlist]]
    if {![dict exists $all $top]} { return -code error "$what: no module $top in $netlist" }
    set n [dict get $all $top]
    set mods [read_netlist [::chargesheet::common::read_file $models]]
    set sd [::chargesheet::write::read_sdf [::chargesheet::common::read_file $sdf]]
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
    append s "        \$sdf_annotate(\"[file normalize $sdf]\", dut);\n"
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
        if {![dict exists $pev $p]} continue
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
                set tr [port_arrival $ctx $y $ty $vy]
                set d [expr {$ty - $t0}]
                if {$d != [dict get $tr sum]} { incr mism }
                lappend paths [dict create from $p from_edge $edge side $side to $y \
                    to_edge [expr {$vy eq "1" ? "rise" : "fall"}] final [expr {$k == [llength $win]}] \
                    through [dict get $tr through] via [dict get $tr via] icarus_fs $d \
                    sdf_fs [dict get $tr sum]]
            }
        }
    }
    if {![llength $paths]} { return -code error "$what: no output moved" }
    return [dict create paths $paths compared [llength $paths] mismatches $mism \
        sdf_messages $msgs log $log testbench $tb]
}

# vname x -- a net name as a Verilog identifier (escaped if needed).
proc ::chargesheet::check::vname {x} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $x]} { return $x }
    return "\\$x "
}

# ns fs -- femtoseconds as a delay in the testbench's 1ns unit.
proc ::chargesheet::check::ns {fs} {
    return [format %.6f [expr {$fs / 1e6}]]
}

# drivers netlist models -- {drv {NET DRIVER} inputs {INST {{PIN NET} ...}}}
# with DRIVER {kind inst inst I pin P} | {kind assign net N} | {kind port},
# from the netlist and the models' port directions.
proc ::chargesheet::check::drivers {n mods} {
    set drv [dict create]
    set inputs [dict create]
    foreach p [dict get $n ports] {
        if {[dict get $n dirs $p] eq "input"} { dict set drv $p [dict create kind port] }
    }
    dict for {l r} [dict get $n assigns] {
        dict set drv $l [dict create kind assign net $r]
    }
    dict for {i id} [dict get $n instances] {
        set t [dict get $id type]
        if {![dict exists $mods $t]} { return -code error "no model for cell $t (instance $i)" }
        dict set inputs $i {}
        dict for {pin net} [dict get $id pins] {
            if {![dict exists $mods $t dirs $pin]} {
                return -code error "model $t has no port $pin (instance $i)"
            }
            if {[dict get $mods $t dirs $pin] eq "output"} {
                dict set drv $net [dict create kind inst inst $i pin $pin]
            } else {
                dict lappend inputs $i [list $pin $net]
            }
        }
    }
    return [dict create drv $drv inputs $inputs]
}

# sdf_delays sdf -- {iopath {INST FROM TO} VALUES interconnect {FROM TO} VALUES}
# (VALUES as in read_sdf), instance paths joined with "/".
proc ::chargesheet::check::sdf_delays {sd} {
    set d [dict create iopath {} interconnect {}]
    foreach c [dict get $sd cells] {
        set inst [dict get $c instance]
        foreach e [dict get $c entries] {
            switch -- [dict get $e kind] {
                IOPATH {
                    dict set d iopath [list $inst [dict get $e from] [dict get $e to]] [dict get $e values]
                }
                INTERCONNECT {
                    set pre [expr {$inst eq "" ? "" : "$inst/"}]
                    dict set d interconnect [list $pre[dict get $e from] $pre[dict get $e to]] [dict get $e values]
                }
            }
        }
    }
    return $d
}

# edge_value what values edge -- the typ value (fs) for a rise or fall
# edge; error naming `what` if the SDF has no typ (Icarus applies typ).
proc ::chargesheet::check::edge_value {what values edge} {
    set v [lindex $values [expr {$edge eq "fall" && [llength $values] > 1 ? 1 : 0}] 1]
    if {$v eq ""} { return -code error "$what: no typ value in the SDF (Icarus applies typ)" }
    return [expr {round($v / 1e-15)}]
}

# ------------------------------------------------------------ the SDF sum

# source_of ctx net -- the SDF name of the pin that drives a net (through
# assigns): the input port's name or INST/PIN.
proc ::chargesheet::check::source_of {ctx net} {
    set seen {}
    while {1} {
        if {![dict exists $ctx drv drv $net]} {
            return -code error "[dict get $ctx what]: net $net has no driver"
        }
        set dv [dict get $ctx drv drv $net]
        switch -- [dict get $dv kind] {
            port { return $net }
            inst { return "[dict get $dv inst]/[dict get $dv pin]" }
            assign {
                if {$net in $seen} { return -code error "[dict get $ctx what]: assign loop at $net" }
                lappend seen $net
                set net [dict get $dv net]
            }
        }
    }
}

# interconnect ctx src load edge -- the INTERCONNECT value (fs) from pin src
# to load for an edge, 0 if the SDF has none.
proc ::chargesheet::check::interconnect {ctx src load edge} {
    set key [list $src $load]
    if {![dict exists $ctx iop interconnect $key]} { return 0 }
    return [edge_value "[dict get $ctx what]: INTERCONNECT $key" [dict get $ctx iop interconnect $key] $edge]
}

# port_arrival ctx out t v -- SDF sum of output port out's edge to v seen
# (outside the module) at t: the driver's edge plus the port INTERCONNECT.
# Result: dict {sum FS through {INST ...} via {INST/PIN ...}}.
proc ::chargesheet::check::port_arrival {ctx out t v} {
    set edge [expr {$v eq "1" ? "rise" : "fall"}]
    set src [source_of $ctx $out]
    set icn [interconnect $ctx $src $out $edge]
    set e [net_event $ctx $out [expr {$t - $icn}] $v]
    set r [net_arrival $ctx $out [lindex $e 0] $v]
    dict incr r sum $icn
    return $r
}

# net_event ctx net t v -- the event {t v} of a net (inside the module)
# that an edge to v at time t stands for: the last one to v at or before t
# in the window; error naming the net if there is none.
proc ::chargesheet::check::net_event {ctx net t v} {
    set hit ""
    if {[dict exists $ctx ev $net]} {
        foreach e [dict get $ctx ev $net] {
            lassign $e te ve
            if {$te >= [dict get $ctx t0] && $te <= $t && $ve eq $v} { set hit $e }
        }
    }
    if {$hit eq ""} {
        return -code error "[dict get $ctx what]: no edge of $net to $v by [ns [expr {$t - [dict get $ctx t0]}]] ns\
            after [dict get $ctx in] moved"
    }
    return $hit
}

# net_value ctx net -- a net's value just before the input moved (its last
# event before t0), or a constant's.
proc ::chargesheet::check::net_value {ctx net} {
    set c [constant_value $net]
    if {$c ne ""} { return $c }
    set v ""
    if {[dict exists $ctx ev $net]} {
        foreach e [dict get $ctx ev $net] {
            if {[lindex $e 0] < [dict get $ctx t0]} { set v [lindex $e 1] }
        }
    }
    if {$v ni {0 1}} {
        return -code error "[dict get $ctx what]: net $net is \"$v\" before [dict get $ctx in] moved"
    }
    return $v
}

# net_arrival ctx net t v -- SDF sum, from the input's edge, of the edge of
# a net to v at time t at its driver's pin. An input port: the toggled
# input at the toggle (0). An assign: its source's edge. A cell: the input
# edges reach its pins (+ INTERCONNECT) in time order; the function is
# evaluated after each; the output's edge follows the last change of the
# function to v at or before t, through the input that changed then (of
# several in the same fs, the one with the shortest IOPATH), + that IOPATH.
proc ::chargesheet::check::net_arrival {ctx net t v} {
    set what [dict get $ctx what]
    set edge [expr {$v eq "1" ? "rise" : "fall"}]
    set dv [dict get $ctx drv drv $net]
    switch -- [dict get $dv kind] {
        port {
            if {$net ne [dict get $ctx in] || $t != [dict get $ctx t0]} {
                return -code error "$what: an edge of input $net at [ns $t] ns, not the toggled\
                    [dict get $ctx in] at [ns [dict get $ctx t0]] ns"
            }
            return [dict create sum 0 through {} via {}]
        }
        assign {
            set src [dict get $dv net]
            set e [net_event $ctx $src $t $v]
            return [net_arrival $ctx $src [lindex $e 0] $v]
        }
    }
    set inst [dict get $dv inst]
    set opin [dict get $dv pin]
    set type [dict get $ctx n instances $inst type]
    if {![dict exists $ctx mods $type assigns $opin]} {
        return -code error "$what: model $type has no assign to $opin"
    }
    set func [dict get $ctx mods $type assigns $opin]
    # The cell's pins: values before, and edges in the window (at the pin).
    set vals [dict create]
    set pev {}
    foreach pn [dict get $ctx drv inputs $inst] {
        lassign $pn pin m
        dict set vals $pin [net_value $ctx $m]
        if {[constant_value $m] ne "" || ![dict exists $ctx ev $m]} continue
        set src [source_of $ctx $m]
        foreach e [dict get $ctx ev $m] {
            lassign $e te ve
            if {$te < [dict get $ctx t0] || $te >= [dict get $ctx t1]} continue
            set pe [expr {$ve eq "1" ? "rise" : "fall"}]
            lappend pev [list [expr {$te + [interconnect $ctx $src $inst/$pin $pe]}] $pin $m $te $ve]
        }
    }
    set pev [lsort -integer -index 0 $pev]
    set f [verilog_value $func $vals]
    set cause ""
    for {set i 0} {$i < [llength $pev]} {} {
        set tp [lindex $pev $i 0]
        set group {}
        while {$i < [llength $pev] && [lindex $pev $i 0] == $tp} {
            lappend group [lindex $pev $i]
            dict set vals [lindex $pev $i 1] [lindex $pev $i 4]
            incr i
        }
        set f2 [verilog_value $func $vals]
        if {$f2 != $f && $f2 eq $v && $tp <= $t} { set cause $group }
        set f $f2
    }
    if {$cause eq ""} {
        return -code error "$what: $inst/$opin went to $v at [ns [expr {$t - [dict get $ctx t0]}]] ns\
            with no input change that makes its function $v"
    }
    set best ""
    foreach c $cause {
        lassign $c tp pin m te ve
        set key [list $inst $pin $opin]
        if {![dict exists $ctx iop iopath $key]} { return -code error "$what: SDF has no IOPATH $key" }
        set d [edge_value "$what: IOPATH $key" [dict get $ctx iop iopath $key] $edge]
        if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $pin $m $te $ve $tp] }
    }
    lassign $best d pin m te ve tp
    set r [net_arrival $ctx $m $te $ve]
    dict incr r sum [expr {$tp - $te + $d}]
    # tp - te is the INTERCONNECT the pin edge was placed with.
    dict lappend r through $inst
    dict lappend r via $inst/$pin
    return $r
}

# verilog_value expr values -- 0/1 of a model's continuous-assignment
# expression (identifiers, 1'b0/1'b1, ~ ! & | ^ and parentheses) for a
# dict of pin values.
proc ::chargesheet::check::verilog_value {e values} {
    set out {}
    foreach t [regexp -all -inline {[0-9]+'[bh][01]|[A-Za-z_][A-Za-z0-9_$]*|[~!&|^()]} $e] {
        switch -regexp -- $t {
            {^[0-9]+'} { lappend out [string index $t end] }
            {^[A-Za-z_]} {
                if {![dict exists $values $t]} { return -code error "verilog_value: $t has no value in \"$e\"" }
                lappend out [dict get $values $t]
            }
            {^[~!]$} { lappend out ! }
            {^&$} { lappend out && }
            {^\|$} { lappend out || }
            default { lappend out $t }
        }
    }
    return [expr "([join $out { }]) ? 1 : 0"]
}
