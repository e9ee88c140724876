# chargesheet::consume the SDF sum -- what Icarus should give for an output
# edge, summed from the SDF along the edges that caused it (the rule
# consume/icarus.tcl describes): the netlist's drivers, the SDF's delays by
# instance and pin, and the sum back through each cell to the input edge.
# Values are 0, 1, z (a three-state output off, a floating bus) and x (a
# cell reading a floating bus); an edge is named by its transition (01 10
# 0z z1 1z z0: SDF's order of six values; 0x x1 1x x0 xz zx). Also the
# inputs as Icarus takes them: our models with their gate primitives, a
# netlist's ANSI port list, the SDF without what Icarus cannot insert.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells

namespace eval ::chargesheet::consume {}

# read_models text -- our Verilog models as read_netlist reads them, each
# module with `tristate {OUT {prim P data D en E}}` for the gate primitives
# (bufif0/1, notif0/1) that drive a three-state output; read_netlist reads
# structural statements only, so they are taken out first.
proc ::chargesheet::consume::read_models {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set id {\\\S+|[A-Za-z_][A-Za-z0-9_$]*}
    set prims [dict create]
    set kept ""
    foreach chunk [regexp -all -inline {\mmodule\M.*?\mendmodule\M} $text] {
        regexp "^module\\s+($id)" $chunk -> name
        set tri [dict create]
        set re "\\m(bufif\[01\]|notif\[01\])\\s*(?:(?:$id)\\s*)?\\(\\s*($id)\\s*,\\s*($id)\\s*,\\s*($id)\\s*\\)\\s*;"
        foreach {all prim out data en} [regexp -all -inline $re $chunk] {
            dict set tri [ident $out] [dict create prim $prim data [ident $data] en [ident $en]]
        }
        regsub -all $re $chunk " " chunk
        dict set prims [ident $name] $tri
        append kept $chunk \n
    }
    set mods [read_netlist $kept]
    dict for {name tri} $prims { dict set mods $name tristate $tri }
    return $mods
}

# model_value mods type name values -- 0, 1, z or x of a model's port or
# internal wire for a dict of its input pins' values: an assign evaluated,
# a gate primitive off (z) or passing its data; an x or z into an
# expression gives x.
proc ::chargesheet::consume::model_value {mods type name values} {
    if {[dict exists $values $name]} { return [dict get $values $name] }
    set c [constant_value $name]
    if {$c ne ""} { return $c }
    if {[dict exists $mods $type tristate $name]} {
        set g [dict get $mods $type tristate $name]
        set en [model_value $mods $type [dict get $g en] $values]
        set d [model_value $mods $type [dict get $g data] $values]
        if {$en ni {0 1}} { return x }
        if {$en != [string index [dict get $g prim] end]} { return z }
        if {$d ni {0 1}} { return x }
        return [expr {[string match not* [dict get $g prim]] ? !$d : $d}]
    }
    if {![dict exists $mods $type assigns $name]} {
        return -code error "model $type: nothing drives $name (an assign or bufif/notif)"
    }
    set e [dict get $mods $type assigns $name]
    set x [::chargesheet::cells::verilog_condition $e]
    set vals [dict create]
    foreach {- n} [regexp -all -inline {\$v\(([^)]+)\)} $x] {
        set v [model_value $mods $type $n $values]
        if {$v ni {0 1}} { return x }
        dict set vals $n $v
    }
    return [verilog_value $e $vals]
}

# bus_sdf text pins -- the SDF without its INTERCONNECT entries from a
# driver of a bus (pins: INST/PIN): Icarus 13 cannot insert them ("Could
# not find intermodpath", an SDF ERROR) and applies none. The sums keep
# their values: a non-zero one shows as a mismatch. Result: {text SDF
# dropped N}.
proc ::chargesheet::consume::bus_sdf {text pins} {
    if {![llength $pins]} { return [dict create text $text dropped 0] }
    set n 0
    set kids {}
    foreach c [children [parse_sdf $text]] {
        if {[head $c] eq "CELL"} {
            set inst ""
            foreach k [children $c] {
                if {[head $k] eq "INSTANCE"} { set inst [lindex [children $k] 1 1] }
            }
            set c [drop_interconnects $c [expr {$inst eq "" ? "" : "$inst/"}] $pins n]
        }
        lappend kids $c
    }
    return [dict create text "[raw_text [list L $kids]]\n" dropped $n]
}

proc ::chargesheet::consume::drop_interconnects {node pre pins countVar} {
    upvar 1 $countVar n
    if {[lindex $node 0] ne "L"} { return $node }
    set kids {}
    foreach c [children $node] {
        if {[head $c] eq "INTERCONNECT" && "$pre[lindex [children $c] 1 1]" in $pins} { incr n; continue }
        set c [drop_interconnects $c $pre $pins n]
        # SDF wants at least one entry in each of these.
        if {[head $c] in {DELAY ABSOLUTE INCREMENT} && [llength [children $c]] < 2} continue
        lappend kids $c
    }
    return [list L $kids]
}

# ansi_ports text -- structural Verilog with each ANSI port list
# (`module m (input a, output y);`, which OpenSTA reads and a test
# case uses) rewritten as read_netlist reads it: names, then declarations.
proc ::chargesheet::consume::ansi_ports {text} {
    set id {\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*}
    set out ""
    while {[regexp -indices "\\mmodule\\s+(?:$id)\\s*\\((\[^)\]*)\\)\\s*;" $text all pl]} {
        set list [string range $text {*}$pl]
        if {![regexp {^\s*(input|output|inout)\M} $list]} {
            append out [string range $text 0 [lindex $all 1]]
            set text [string range $text [lindex $all 1]+1 end]
            continue
        }
        set names {}
        set decl ""
        set dir ""
        foreach item [split $list ,] {
            regexp {^\s*(?:(input|output|inout)\s+)?(?:wire\s+)?(.*?)\s*$} $item -> d name
            if {$d ne ""} { set dir $d }
            lappend names $name
            append decl "  $dir $name;\n"
        }
        append out [string range $text 0 [lindex $pl 0]-1] [join $names {, }] ");\n" $decl
        set text [string range $text [lindex $all 1]+1 end]
    }
    return $out$text
}

# drivers netlist models -- {drv {NET DRIVER} inputs {INST {{PIN NET} ...}}}
# with DRIVER {kind inst inst I pin P} | {kind assign net N} | {kind port} |
# {kind bus drivers {{inst I pin P} ...}} (a net several cell outputs
# drive: three-state outputs on a bus), from the netlist and the models'
# port directions.
proc ::chargesheet::consume::drivers {n mods} {
    set drv [dict create]
    set inputs [dict create]
    foreach p [dict get $n ports] {
        if {[dict get $n dirs $p] eq "input"} { dict set drv $p [dict create kind port] }
    }
    dict for {l r} [dict get $n assigns] {
        if {[dict exists $drv $l]} { return -code error "net $l: an assign and another driver" }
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
            if {[dict get $mods $t dirs $pin] ne "output"} {
                dict lappend inputs $i [list $pin $net]
                continue
            }
            set d [dict create inst $i pin $pin]
            if {![dict exists $drv $net]} {
                dict set drv $net [dict merge {kind inst} $d]
            } elseif {[dict get $drv $net kind] eq "inst"} {
                dict set drv $net [dict create kind bus drivers [list [dict remove [dict get $drv $net] kind] $d]]
            } elseif {[dict get $drv $net kind] eq "bus"} {
                dict with drv $net { lappend drivers $d }
            } else {
                return -code error "net $net: instance $i and a port or an assign drive it"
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

# transition_value what values tr ?six? -- the typ value (fs) an SDF value
# list gives an edge tr (01 10 0z z1 1z z0, or to and from x): with six
# values its position; with fewer SDF's expansion (two: 01 0z z1 take the
# first, 10 1z z0 the second; three: 0z 1z the third); an x edge from the
# six as IEEE 1364 gives it (0x min(01,0z), x1 max(01,z1), 1x min(10,1z),
# x0 max(10,z0), xz max(0z,1z), zx min(z1,z0); twelve values: given;
# Icarus 13 agreed on two-value paths, consume/icarus_tristate.test). six 1 (an IOPATH): a z edge needs the six values
# of a three-state path, fewer is an error naming `what` (OpenSTA's
# write_sdf gives two, and Icarus would apply them without a word). Error
# naming `what` if the SDF has no typ (Icarus applies typ).
proc ::chargesheet::consume::transition_value {what values tr {six 0}} {
    set n [llength $values]
    set k [lsearch -exact {01 10 0z z1 1z z0 0x x1 1x x0 xz zx} $tr]
    if {$k < 0} { return -code error "$what: no SDF value for a $tr edge" }
    if {$six && [string match *z* $tr] && $n < 6} {
        return -code error "$what: $n value(s) for a $tr edge; a three-state path needs six (01 10 0z z1 1z z0)"
    }
    if {$k < 2 || $n == 12} {
        set pos [list [expr {$k < 2 && $n == 1 ? 0 : $k}]]
    } else {
        set six_of [dict create 1 {0 0 0 0 0 0} 2 {0 1 0 0 1 1} 3 {0 1 2 0 2 1} 6 {0 1 2 3 4 5}]
        if {![dict exists $six_of $n]} { return -code error "$what: $n values (SDF gives 1, 2, 3, 6 or 12)" }
        set six_of [dict get $six_of $n]
        set pos [lindex {{0} {1} {2} {3} {4} {5} {0 2} {0 3} {1 4} {1 5} {2 4} {3 5}} $k]
        set pos [lmap i $pos { lindex $six_of $i }]
    }
    set d [lmap i $pos {
        set v [lindex $values $i 1]
        if {$v eq ""} { return -code error "$what: no typ value in the SDF (Icarus applies typ)" }
        expr {round($v / 1e-15)}
    }]
    if {$tr in {0x 1x zx}} { return [tcl::mathfunc::min {*}$d] }
    return [tcl::mathfunc::max {*}$d]
}

# source_of ctx net -- the SDF name of the pin that drives a net (through
# assigns): the input port's name or INST/PIN. A bus has none (bus_cause).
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
            bus { return -code error "[dict get $ctx what]: net $net has several drivers" }
            assign {
                if {$net in $seen} { return -code error "[dict get $ctx what]: assign loop at $net" }
                lappend seen $net
                set net [dict get $dv net]
            }
        }
    }
}

# is_bus ctx net -- 1 if several cell outputs drive the net.
proc ::chargesheet::consume::is_bus {ctx net} {
    expr {[dict exists $ctx drv drv $net] && [dict get $ctx drv drv $net kind] eq "bus"}
}

# bus_cause ctx net t v -- {INST PIN} of the driver of a bus whose own
# output (watched as event INST/PIN) went to v at t, when the bus did:
# Icarus 13 inserts no INTERCONNECT on a net of several drivers ("Could not
# find intermodpath", measured), so the bus moves in its driver's fs. With
# the testbench's legal states one driver moves the bus; of two moving in
# the same fs to the same value (the same edge) the first is taken.
proc ::chargesheet::consume::bus_cause {ctx net t v} {
    foreach d [dict get $ctx drv drv $net drivers] {
        set key [dict get $d inst]/[dict get $d pin]
        if {![dict exists $ctx ev $key]} continue
        foreach e [dict get $ctx ev $key] {
            if {[lindex $e 0] == $t && [lindex $e 1] eq $v} { return [list [dict get $d inst] [dict get $d pin]] }
        }
    }
    return -code error "[dict get $ctx what]: bus $net went to $v at [ns [expr {$t - [dict get $ctx t0]}]] ns\
        with none of its drivers"
}

# edge_name prev v -- the transition from prev to v (01 10 0z z1 1z z0);
# with no value before (prev ""), a 0/1 edge.
proc ::chargesheet::consume::edge_name {prev v} {
    if {$prev ne ""} { return $prev$v }
    if {$v in {0 1}} { return [dict get {1 01 0 10} $v] }
    return ?$v
}

# interconnect ctx src load tr -- the INTERCONNECT value (fs) from pin src
# to load for an edge tr, 0 if the SDF has none.
proc ::chargesheet::consume::interconnect {ctx src load tr} {
    set key [list $src $load]
    if {![dict exists $ctx iop interconnect $key]} { return 0 }
    return [transition_value "[dict get $ctx what]: INTERCONNECT $key" [dict get $ctx iop interconnect $key] $tr]
}

# port_arrival ctx out t v prev -- SDF sum of output port out's edge from
# prev to v seen (outside the module) at t: the driver's edge plus the port
# INTERCONNECT (a bus: the driver's edge at t, Icarus having applied none).
# Result: dict {sum FS through {INST ...} via {INST/PIN ...}}.
proc ::chargesheet::consume::port_arrival {ctx out t v prev} {
    if {[is_bus $ctx $out]} {
        lassign [bus_cause $ctx $out $t $v] inst pin
        set r [pin_arrival $ctx $inst $pin $t $v]
        dict incr r sum [interconnect $ctx $inst/$pin $out [edge_name $prev $v]]
        return $r
    }
    set src [source_of $ctx $out]
    set icn [interconnect $ctx $src $out [edge_name $prev $v]]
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

# net_value ctx net -- a net's value (0, 1, z) just before the input moved
# (its last event before t0), or a constant's.
proc ::chargesheet::consume::net_value {ctx net} {
    set c [constant_value $net]
    if {$c ne ""} { return $c }
    set v ""
    if {[dict exists $ctx ev $net]} {
        foreach e [dict get $ctx ev $net] {
            if {[lindex $e 0] < [dict get $ctx t0]} { set v [lindex $e 1] }
        }
    }
    if {$v ni {0 1 z}} {
        return -code error "[dict get $ctx what]: net $net is \"$v\" before [dict get $ctx in] moved"
    }
    return $v
}

# net_arrival ctx net t v -- SDF sum, from the input's edge, of the edge of
# a net to v at time t at its driver's pin. An input port: the toggled
# input at the toggle (0). An assign: its source's edge. A cell, or the
# driver of a bus that moved it: pin_arrival.
proc ::chargesheet::consume::net_arrival {ctx net t v} {
    set what [dict get $ctx what]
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
        bus {
            lassign [bus_cause $ctx $net $t $v] inst pin
            return [pin_arrival $ctx $inst $pin $t $v]
        }
    }
    return [pin_arrival $ctx [dict get $dv inst] [dict get $dv pin] $t $v]
}

# pin_arrival ctx inst opin t v -- SDF sum of a cell output's edge to v at
# t: the input edges reach its pins (+ INTERCONNECT) in time order; the
# model is evaluated after each; the output's edge follows the last change
# of its value to v at or before t, through the input that changed then (of
# several in the same fs, the one with the shortest IOPATH), + that
# IOPATH's value for the edge (from the value before that change to v).
proc ::chargesheet::consume::pin_arrival {ctx inst opin t v} {
    set what [dict get $ctx what]
    set type [dict get $ctx n instances $inst type]
    # The cell's pins: values before, and edges in the window (at the pin).
    set vals [dict create]
    set pev {}
    foreach pn [dict get $ctx drv inputs $inst] {
        lassign $pn pin m
        dict set vals $pin [net_value $ctx $m]
        if {[constant_value $m] ne "" || ![dict exists $ctx ev $m]} continue
        set prev ""
        foreach e [dict get $ctx ev $m] {
            lassign $e te ve
            set tr [edge_name $prev $ve]
            set prev $ve
            if {$te < [dict get $ctx t0] || $te >= [dict get $ctx t1]} continue
            if {[is_bus $ctx $m]} {
                set icn [interconnect $ctx [join [bus_cause $ctx $m $te $ve] /] $inst/$pin $tr]
                set tp $te
            } else {
                set icn [interconnect $ctx [source_of $ctx $m] $inst/$pin $tr]
                set tp [expr {$te + $icn}]
            }
            lappend pev [list $tp $pin $m $te $ve $icn]
        }
    }
    set pev [lsort -integer -index 0 $pev]
    set f [model_value [dict get $ctx mods] $type $opin $vals]
    set cause ""
    for {set i 0} {$i < [llength $pev]} {} {
        set tp [lindex $pev $i 0]
        set group {}
        while {$i < [llength $pev] && [lindex $pev $i 0] == $tp} {
            lappend group [lindex $pev $i]
            dict set vals [lindex $pev $i 1] [lindex $pev $i 4]
            incr i
        }
        set f2 [model_value [dict get $ctx mods] $type $opin $vals]
        if {$f2 ne $f && $f2 eq $v && $tp <= $t} { set cause $group; set from $f }
        set f $f2
    }
    if {$cause eq ""} {
        return -code error "$what: $inst/$opin went to $v at [ns [expr {$t - [dict get $ctx t0]}]] ns\
            with no input change that makes its function $v"
    }
    set best ""
    foreach c $cause {
        lassign $c tp pin m te ve icn
        set key [list $inst $pin $opin]
        if {![dict exists $ctx iop iopath $key]} { return -code error "$what: SDF has no IOPATH $key" }
        set d [transition_value "$what: IOPATH $key" [dict get $ctx iop iopath $key] $from$v 1]
        if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $m $te $ve $icn $pin] }
    }
    lassign $best d m te ve icn pin
    set r [net_arrival $ctx $m $te $ve]
    dict incr r sum [expr {$icn + $d}]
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
