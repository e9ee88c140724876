# chargesheet::check whole paths, the netlist side -- the mapped structural
# Verilog as a SPICE subcircuit of the cells' netlists, its logic values
# from the cells' functions, and the side states a path is simulated in
# (used by check/path.tcl).

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells
package require chargesheet::consume

namespace eval ::chargesheet::check {}

# ------------------------------------------------------------- the netlist

# spice_node name -- a Verilog net name as a SPICE node name: characters
# other than letters, digits and _ become _, a leading digit gets n_.
proc ::chargesheet::check::spice_node {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ n
    if {[regexp {^[0-9]} $n]} { set n n_$n }
    return $n
}

# subckt_ports path cell -- the port list of `.subckt cell ...` in a SPICE
# file (continuation lines joined); error naming the cell and file if absent.
proc ::chargesheet::check::subckt_ports {path cell} {
    if {![file isfile $path]} {
        return -code error "cell $cell: netlist $path not found"
    }
    regsub -all {\n\+} [::chargesheet::common::read_file $path] " " text
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $w 0] .subckt]
                && [string equal -nocase [lindex $w 1] $cell]} {
            # Parameters (name=value) are not ports.
            return [lmap p [lrange $w 2 end] { if {[string match *=* $p]} break; set p }]
        }
    }
    return -code error "cell $cell: no .subckt $cell in $path"
}

# design_of netlist top cells_netlists -- the flat module `top` of a mapped
# structural Verilog file with everything the SPICE side needs:
#   dict {top T module {consume::read_netlist dict} ins {P ...} outs {P ...}
#         cells {TYPE description} netlists {TYPE PATH} nodes {NET NODE}}
# Each instance type must be in cells_netlists (dict cell -> SPICE netlist)
# with a .subckt whose ports are the description's port_order. Refused with
# a message naming the object: hierarchy (instances of modules), vectors,
# inout ports, x/z constants, unknown pins, unconnected inputs, a node name
# shared by two nets once made SPICE-safe (ngspice ignores case).
proc ::chargesheet::check::design_of {netlist top cells_netlists} {
    set what "netlist $top ([file tail $netlist])"
    set all [::chargesheet::consume::read_netlist [::chargesheet::common::read_file $netlist]]
    if {![dict exists $all $top]} {
        return -code error "$what: no module $top (modules: [dict keys $all])"
    }
    set n [dict get $all $top]
    set ins {}
    set outs {}
    foreach p [dict get $n ports] {
        if {![dict exists $n dirs $p]} { return -code error "$what: port $p has no direction" }
        switch -- [dict get $n dirs $p] {
            input { lappend ins $p }
            output { lappend outs $p }
            default { return -code error "$what: port $p is [dict get $n dirs $p] (inputs and outputs only)" }
        }
    }
    set cells [dict create]
    set netlists [dict create]
    set nets [dict get $n ports]
    dict for {inst id} [dict get $n instances] {
        set t [dict get $id type]
        if {[dict exists $all $t]} {
            return -code error "$what: instance $inst is of module $t: flatten the netlist first"
        }
        if {![dict exists $cells_netlists $t]} {
            return -code error "$what: instance $inst: no SPICE netlist given for cell $t\
                (given: [dict keys $cells_netlists])"
        }
        if {![dict exists $cells $t]} {
            set c [::chargesheet::cells::describe $t]
            set path [file normalize [dict get $cells_netlists $t]]
            set sp [subckt_ports $path $t]
            if {[string tolower $sp] ne [string tolower [dict get $c port_order]]} {
                return -code error "cell $t: .subckt ports in $path are {$sp},\
                    the description's port_order is {[dict get $c port_order]}"
            }
            foreach o [::chargesheet::cells::outputs $c] {
                if {![dict exists $c pins $o function]} {
                    return -code error "cell $t: output $o has no function\
                        (path_check times combinational and three-state outputs)"
                }
            }
            dict set cells $t $c
            dict set netlists $t $path
        }
        set c [dict get $cells $t]
        dict for {pin net} [dict get $id pins] {
            if {![dict exists $c pins $pin] || [dict exists $c pins $pin pg_type]} {
                return -code error "$what: instance $inst connects $pin, not a signal pin of $t"
            }
            if {[::chargesheet::consume::constant_value $net] eq ""} { lappend nets $net }
        }
        foreach pin [::chargesheet::cells::inputs $c] {
            if {![dict exists $id pins $pin]} {
                return -code error "$what: instance $inst ($t): input $pin is not connected"
            }
        }
    }
    dict for {l r} [dict get $n assigns] {
        lappend nets $l
        if {[::chargesheet::consume::constant_value $r] eq ""} { lappend nets $r }
    }
    # Nodes: unique once case is ignored, and apart from the rails.
    set nodes [dict create]
    set taken [dict create vpwr VPWR vgnd VGND 0 ground]
    foreach net [lsort -unique $nets] {
        set node [spice_node $net]
        set k [string tolower $node]
        if {[dict exists $taken $k]} {
            return -code error "$what: net $net and [dict get $taken $k] both become SPICE node $node"
        }
        dict set taken $k $net
        dict set nodes $net $node
    }
    if {[dict exists $cells $top] || [dict exists $taken [string tolower $top]]} {
        return -code error "$what: the module's name is also a cell's or a net's"
    }
    return [dict create top $top module $n ins $ins outs $outs cells $cells \
        netlists $netlists nodes $nodes]
}

# spice_conn d net -- the SPICE node a Verilog connection stands for.
proc ::chargesheet::check::spice_conn {d net} {
    set v [::chargesheet::consume::constant_value $net]
    if {$v ne ""} { return [expr {$v ? "VPWR" : "VGND"}] }
    return [dict get $d nodes $net]
}

# pg_rail pa -- VPWR or VGND for a pg pin, by its pg_type.
proc ::chargesheet::check::pg_rail {pa} {
    switch -- [dict get $pa pg_type] {
        primary_power - nwell - backup_power { return VPWR }
        primary_ground - pwell { return VGND }
        default { return -code error "pg_type [dict get $pa pg_type] not known" }
    }
}

# verilog_to_spice netlist top cells_netlists -- SPICE text of the flat
# module `top` of a mapped structural Verilog file (Yosys write_verilog):
# `.include` of each used cell's netlist, then `.subckt top <ports in the
# module's order> VPWR VGND` with one X line per instance (the cell's
# port_order; pg pins on VPWR/VGND by pg_type; an unconnected output on a
# node of its own) and a 0 V source per assign (a constant on a rail).
#   cells_netlists: dict cell -> SPICE netlist path holding `.subckt cell`.
# Net names become SPICE-safe nodes (spice_node); see design_of for what is
# refused.
proc ::chargesheet::check::verilog_to_spice {netlist top cells_netlists} {
    set d [design_of $netlist $top $cells_netlists]
    return [spice_text $d $netlist]
}

proc ::chargesheet::check::spice_text {d source} {
    set n [dict get $d module]
    set top [dict get $d top]
    # The source's name only: its folder is the run's, and a deck that named
    # it would miss the ngspice cache on every run.
    set lines [list "* $top: [dict size [dict get $n instances]] instances from [file tail $source]\
        (chargesheet::check::verilog_to_spice)"]
    foreach p [lsort -unique [dict values [dict get $d netlists]]] {
        lappend lines ".include \"$p\""
    }
    set ports [lmap p [dict get $n ports] { dict get $d nodes $p }]
    lappend lines ".subckt $top [join $ports { }] VPWR VGND"
    set names [dict create]
    dict for {inst id} [dict get $n instances] {
        set t [dict get $id type]
        set c [dict get $d cells $t]
        set name X[spice_node $inst]
        if {[dict exists $names [string tolower $name]]} {
            return -code error "netlist $top: instances $inst and [dict get $names [string tolower $name]]\
                both become SPICE instance $name"
        }
        dict set names [string tolower $name] $inst
        set line $name
        foreach pin [dict get $c port_order] {
            set pa [dict get $c pins $pin]
            if {[dict exists $pa pg_type]} {
                lappend line [pg_rail $pa]
            } elseif {[dict exists $id pins $pin]} {
                lappend line [spice_conn $d [dict get $id pins $pin]]
            } else {
                lappend line nc_[spice_node $inst]_[spice_node $pin]
            }
        }
        lappend lines [join [concat $line [list $t]] " "]
    }
    dict for {l r} [dict get $n assigns] {
        lappend lines "Vassign_[dict get $d nodes $l] [dict get $d nodes $l] [spice_conn $d $r] 0"
    }
    lappend lines ".ends $top"
    return "[join $lines \n]\n"
}

# logic_values d state -- every net's value for input values `state` (dict
# port -> 0/1), from the cells' Liberty functions and three_state
# conditions: 0 or 1; z where every driver of the net is disabled (a bus
# left floating); x where two enabled drivers disagree, or where a cell's
# input is z or x (its output is then unknown). A net with several drivers
# takes its value when all of them are known. An output left without a
# value (a loop or an undriven net) is an error.
proc ::chargesheet::check::logic_values {d state} {
    set n [dict get $d module]
    set v $state
    set val {apply {{v net} {
        set c [::chargesheet::consume::constant_value $net]
        if {$c ne ""} { return $c }
        if {[dict exists $v $net]} { return [dict get $v $net] }
        return ""
    }}}
    # Each driven net's drivers, and what each has driven so far.
    set drivers [dict create]
    dict for {inst id} [dict get $n instances] {
        set c [dict get $d cells [dict get $id type]]
        foreach o [::chargesheet::cells::outputs $c] {
            if {[dict exists $id pins $o]} { dict lappend drivers [dict get $id pins $o] $inst }
        }
    }
    set driven [dict create]
    set pending [dict get $n instances]
    set assigns [dict get $n assigns]
    while {1} {
        set progress 0
        dict for {l r} $assigns {
            set x [{*}$val $v $r]
            if {$x ne ""} { dict set v $l $x; dict unset assigns $l; set progress 1 }
        }
        dict for {inst id} $pending {
            set c [dict get $d cells [dict get $id type]]
            set pv [dict create]
            set ready 1
            foreach pin [::chargesheet::cells::inputs $c] {
                set x [{*}$val $v [dict get $id pins $pin]]
                if {$x eq ""} { set ready 0; break }
                dict set pv $pin $x
            }
            if {!$ready} continue
            set unknown [expr {[llength [lsearch -all -regexp [dict values $pv] {^[zx]$}]] > 0}]
            foreach o [::chargesheet::cells::outputs $c] {
                if {![dict exists $id pins $o]} continue
                if {$unknown} {
                    set x x
                } elseif {[::chargesheet::cells::disabled $c $o $pv]} {
                    set x z
                } else {
                    set x [::chargesheet::cells::evaluate [dict get $c pins $o function] $pv]
                }
                set net [dict get $id pins $o]
                dict lappend driven $net $x
                if {[llength [dict get $driven $net]] == [llength [dict get $drivers $net]]} {
                    dict set v $net [resolve [dict get $driven $net]]
                }
            }
            dict unset pending $inst
            set progress 1
        }
        if {!$progress} break
    }
    foreach o [dict get $d outs] {
        if {![dict exists $v $o]} {
            return -code error "netlist [dict get $d top]: output $o has no logic value\
                (a loop or an undriven net)"
        }
    }
    return $v
}

# resolve values -- one net's value from its drivers' (0, 1, z, x): the
# enabled drivers' common value, z where none is enabled, x where they
# disagree or one is unknown.
proc ::chargesheet::check::resolve {values} {
    set on [lsort -unique [lsearch -all -inline -not -exact $values z]]
    if {![llength $on]} { return z }
    if {[llength $on] == 1 && [lindex $on 0] ne "x"} { return [lindex $on 0] }
    return x
}

# handovers d v0 v1 -- the nets a bus handover moves between two states
# (net values as logic_values gives them): a three-state driver of the net
# on before and off after while another is off before and on after. The
# new driver's enable then races the old one's disable; where both are on
# at once they fight, which no timing arc holds (check/contention.tcl
# fails such a design). Result: sorted list of nets.
proc ::chargesheet::check::handovers {d v0 v1} {
    set on [dict create]
    foreach k {0 1} v [list $v0 $v1] {
        dict for {inst id} [dict get $d module instances] {
            set c [dict get $d cells [dict get $id type]]
            foreach o [::chargesheet::cells::outputs $c] {
                if {![dict exists $id pins $o] || ![dict exists $c pins $o three_state]} continue
                set pv [dict create]
                foreach pin [::chargesheet::cells::inputs $c] {
                    set net [dict get $id pins $pin]
                    set x [::chargesheet::consume::constant_value $net]
                    if {$x eq ""} { set x [dict get $v $net] }
                    dict set pv $pin $x
                }
                if {[lsearch -regexp [dict values $pv] {^[zx]$}] >= 0} continue
                if {![::chargesheet::cells::disabled $c $o $pv]} {
                    dict lappend on [dict get $id pins $o] [list $k $inst]
                }
            }
        }
    }
    set out {}
    dict for {net l} $on {
        set before [lmap e $l { expr {[lindex $e 0] == 0 ? [lindex $e 1] : [continue]} }]
        set after [lmap e $l { expr {[lindex $e 0] == 1 ? [lindex $e 1] : [continue]} }]
        set off [lmap i $before { expr {$i ni $after ? $i : [continue]} }]
        set new [lmap i $after { expr {$i ni $before ? $i : [continue]} }]
        if {[llength $off] && [llength $new]} { lappend out $net }
    }
    return [lsort $out]
}

# sensitising d in -- the side states in which outputs follow input `in`:
# every state of the inputs that reach `in`'s fan-out cone (consume::side_states;
# exhaustive up to max_side_inputs of them, else all-zero only; the other
# inputs at 0) in which at least one output follows it. Multi-input cells
# and reconvergent fan-out make the arrival depend on the state, so every
# such state is simulated. A three-state output that the input enables
# (z before the edge, 0 or 1 after) is timed on that edge alone, from the
# rail opposite its level (path_job precharges it); one it disables is not
# timed (no output edge: the cells' disable arcs are checked apart,
# check/three_state.tcl); a state where an output is unknown (x: a bus
# with two drivers on, or logic fed by a floating bus) is left out.
# Result: list of {side STATE outputs {OUT LEVEL_AFTER_RISE ...} enables
# {OUT {EDGE LEVEL} ...} before VALUES after VALUES handovers {NET ...}}
# (handovers: the bus nets whose driver the edge changes), the all-zero
# state first.
proc ::chargesheet::check::sensitising {d in} {
    set dirs [dict map {t c} [dict get $d cells] {
        dict map {p pa} [dict get $c pins] { dict get $pa direction }
    }]
    set out {}
    foreach s [::chargesheet::consume::side_states [dict get $d module] $dirs $in [setting path max_side_inputs]] {
        set v0 [logic_values $d [dict merge $s [dict create $in 0]]]
        set v1 [logic_values $d [dict merge $s [dict create $in 1]]]
        set sw {}
        set en {}
        set known 1
        foreach o [dict get $d outs] {
            set a [dict get $v0 $o]; set b [dict get $v1 $o]
            if {$a eq "x" || $b eq "x"} { set known 0; break }
            if {$a eq $b} continue
            if {$a ne "z" && $b ne "z"} {
                lappend sw $o $b
            } elseif {$a eq "z"} {
                lappend en $o [list rise $b]
            } else {
                lappend en $o [list fall $a]
            }
        }
        if {$known && ([llength $sw] || [llength $en])} {
            lappend out [dict create side $s outputs $sw enables $en before $v0 after $v1 \
                handovers [handovers $d $v0 $v1]]
        }
    }
    return $out
}

# timed_outputs sens edge -- the outputs a state times on an input edge,
# with their edge: {OUT EDGE ...} (switching outputs on either edge, an
# enabled one on its own).
proc ::chargesheet::check::timed_outputs {sens edge} {
    set out {}
    foreach {o after} [dict get $sens outputs] { lappend out $o [path_out_edge $after $edge] }
    foreach {o el} [expr {[dict exists $sens enables] ? [dict get $sens enables] : {}}] {
        lassign $el e level
        if {$e eq $edge} { lappend out $o [expr {$level ? "rise" : "fall"}] }
    }
    return $out
}

