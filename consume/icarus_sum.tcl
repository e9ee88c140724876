# chargesheet::consume the SDF sum -- what Icarus should give for an output
# edge, summed from the SDF along the edges that caused it (the rule
# consume/icarus.tcl describes): the netlist's drivers, the SDF's delays by
# instance and pin, and the sum back through each cell to the input edge.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells

namespace eval ::chargesheet::consume {}

# drivers netlist models -- {drv {NET DRIVER} inputs {INST {{PIN NET} ...}}}
# with DRIVER {kind inst inst I pin P} | {kind assign net N} | {kind port},
# from the netlist and the models' port directions.
proc ::chargesheet::consume::drivers {n mods} {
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
# (VALUES as in read_sdf), instance paths joined with "/". COND entries are
# left out: Icarus reads the SDF without them (icarus_sdf), so every state
# takes the IOPATH without COND.
proc ::chargesheet::consume::sdf_delays {sd} {
    set d [dict create iopath {} interconnect {}]
    foreach c [dict get $sd cells] {
        set inst [dict get $c instance]
        foreach e [dict get $c entries] {
            switch -- [dict get $e kind] {
                IOPATH {
                    if {[dict exists $e cond]} continue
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
proc ::chargesheet::consume::edge_value {what values edge} {
    set v [lindex $values [expr {$edge eq "fall" && [llength $values] > 1 ? 1 : 0}] 1]
    if {$v eq ""} { return -code error "$what: no typ value in the SDF (Icarus applies typ)" }
    return [expr {round($v / 1e-15)}]
}


# source_of ctx net -- the SDF name of the pin that drives a net (through
# assigns): the input port's name or INST/PIN.
proc ::chargesheet::consume::source_of {ctx net} {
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
proc ::chargesheet::consume::interconnect {ctx src load edge} {
    set key [list $src $load]
    if {![dict exists $ctx iop interconnect $key]} { return 0 }
    return [edge_value "[dict get $ctx what]: INTERCONNECT $key" [dict get $ctx iop interconnect $key] $edge]
}

# port_arrival ctx out t v -- SDF sum of output port out's edge to v seen
# (outside the module) at t: the driver's edge plus the port INTERCONNECT.
# Result: dict {sum FS through {INST ...} via {INST/PIN ...}}.
proc ::chargesheet::consume::port_arrival {ctx out t v} {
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
proc ::chargesheet::consume::net_event {ctx net t v} {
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
proc ::chargesheet::consume::net_value {ctx net} {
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
proc ::chargesheet::consume::net_arrival {ctx net t v} {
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
proc ::chargesheet::consume::verilog_value {e values} {
    set x [::chargesheet::cells::verilog_condition $e]
    foreach name [regexp -all -inline {\$v\(([^)]+)\)} $x] {
        if {[string match {$v(*} $name]} continue
        if {![dict exists $values $name]} { return -code error "verilog_value: $name has no value in \"$e\"" }
    }
    array set v $values
    return [expr "($x) ? 1 : 0"]
}
