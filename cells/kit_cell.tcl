# kit_cell.tcl -- the kit's calibration cells as cells of this pipeline
# (part of chargesheet::cells, sourced by pkgIndex.tcl).
#
# A calibration cell is one of the kit's cells (spec/brief.tcl
# `calibration`) under one netlist kind: `extracted` (the kit's .mag through
# this project's sign-off and R+C extraction, kit_signoff.tcl) or `plain`
# (the kit's subcircuit as shipped). The decks see it through a wrapper
# subcircuit <kitcell>__<kind> whose ports are the kit's without the body
# pins, which it ties as the kit's cells expect (VPB to the primary power,
# VNB to the primary ground, by their pg_type). Its pins and function are
# read from the kit's Liberty, its devices from the kit's netlist (never
# retyped); no number of the kit's tables enters it.

package require Tcl 8.6

namespace eval ::chargesheet::cells {
    # The netlist kinds of a calibration cell.
    variable calibration_kinds {extracted plain}
    # The rail a body pin is tied to, by its kit pg_type.
    variable body_rails {nwell primary_power pwell primary_ground}
}

# calibration_name kitcell kind -- the wrapper's name: <kitcell>__<kind>;
# an unknown kind is an error naming it.
proc ::chargesheet::cells::calibration_name {kitcell kind} {
    variable calibration_kinds
    if {$kind ni $calibration_kinds} {
        return -code error "calibration cell $kitcell: netlist kind $kind is not one of [join $calibration_kinds {, }]"
    }
    return ${kitcell}__$kind
}

# calibration_split name -- {kitcell kind} of a wrapper's name, or "" when
# the name is not <kitcell>__<kind> with a known kind.
proc ::chargesheet::cells::calibration_split {name} {
    variable calibration_kinds
    if {![regexp {^(.+)__([a-z]+)$} $name -> kitcell kind] || $kind ni $calibration_kinds} { return "" }
    return [list $kitcell $kind]
}

# kit_devices subckt rails -- the devices of a kit subcircuit's text as a
# description's devices (dict M<id> -> {model d g s b w l}, W and L in um:
# the kit writes w=1e+06u, read under the models' scale=1u as 1.0), each
# body pin replaced by its rail (rails: dict body pin -> rail pin). A
# device line that does not read is an error quoting it.
proc ::chargesheet::cells::kit_devices {subckt rails} {
    set out [dict create]
    foreach line [split $subckt \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] ne "X" && [string index $line 0] ne "x"} continue
        if {![regexp -nocase {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)\s*$} $line \
                -> id d g s b model w l]} {
            return -code error "kit netlist: cannot read device line \"$line\""
        }
        if {[dict exists $rails $b]} { set b [dict get $rails $b] }
        dict set out M$id [dict create model $model d $d g $g s $s b $b \
            w [kit_length $w $line] l [kit_length $l $line]]
    }
    if {![dict size $out]} { return -code error "kit netlist: no device" }
    return $out
}

# kit_length text line -- a kit W or L (1e+06u, 150000u, 0.65) as the
# number of um the decks write (u and the models' scale=1u cancel).
proc ::chargesheet::cells::kit_length {text line} {
    if {[regexp {^([0-9.eE+-]+)u$} $text -> v] && [string is double -strict $v]} {
        return [expr {$v * 1e-6}]
    }
    return -code error "kit netlist: W or L \"$text\" is not a number with suffix u in \"$line\""
}

# calibration_cell kit kitcell kind -- the description of a calibration cell
# (validate's form) named <kitcell>__<kind>: the kit's signal pins (from its
# Liberty at the kit dict's corner: direction, function, three_state) and
# its primary power and ground, port_order the kit subcircuit's without the
# body pins, devices from the kit netlist with the bodies on their rails.
# Extra keys: kit_cell, netlist_kind, body {PIN RAIL ...}.
proc ::chargesheet::cells::calibration_cell {kit kitcell kind} {
    variable body_rails
    set name [calibration_name $kitcell $kind]
    set kpins [::chargesheet::kit::cell_pins $kit $kitcell]
    set ports [kit_ports $kitcell]
    set pins [dict create]
    set rails [dict create]
    set body [dict create]
    dict for {p a} $kpins {
        if {$p ni $ports} { return -code error "calibration cell $kitcell: Liberty pin $p is not a port of its netlist" }
        if {[dict exists $a pg_type] && [dict get $a pg_type] in {primary_power primary_ground}} {
            dict set rails [dict get $a pg_type] $p
        }
    }
    foreach t {primary_power primary_ground} {
        if {![dict exists $rails $t]} { return -code error "calibration cell $kitcell: no $t pin" }
    }
    dict for {p a} $kpins {
        if {[dict exists $a pg_type]} {
            set t [dict get $a pg_type]
            if {[dict exists $body_rails $t]} {
                dict set body $p [dict get $rails [dict get $body_rails $t]]
                continue
            }
            dict set pins $p [dict create direction inout pg_type $t]
            continue
        }
        dict set pins $p [dict filter $a key direction function three_state]
    }
    foreach p $ports {
        if {![dict exists $kpins $p]} { return -code error "calibration cell $kitcell: netlist port $p is not a pin of its Liberty" }
    }
    set order [lmap p $ports { expr {[dict exists $body $p] ? [continue] : $p} }]
    set cell [dict create name $name pins $pins port_order $order \
        devices [kit_devices [kit_netlist $kitcell] $body] \
        kit_cell $kitcell netlist_kind $kind body $body]
    return [validate $cell]
}

# calibration_netlist cell subckt -- the text of a calibration cell's
# netlist file: the kit cell's subcircuit (subckt: the kit's as shipped, or
# its extraction, with the kit's ports in the kit's order) and the wrapper
# <kitcell>__<kind> with the description's ports, the bodies tied.
proc ::chargesheet::cells::calibration_netlist {cell subckt} {
    set kitcell [dict get $cell kit_cell]
    set ports [kit_ports $kitcell]
    if {![regexp -nocase -line "^\\.subckt\\s+$kitcell\\s+(.*)\$" $subckt -> have]
            || [regexp -all -inline {\S+} $have] ne $ports} {
        return -code error "calibration cell $kitcell: the netlist's .subckt $kitcell does not list the kit's ports {$ports}"
    }
    set inst [lmap p $ports { expr {[dict exists $cell body $p] ? [dict get $cell body $p] : $p} }]
    return [join [list \
        "* [dict get $cell name] -- calibration cell: the kit's $kitcell ([dict get $cell netlist_kind]),\
            body pins tied ([join [lmap {p r} [dict get $cell body] { string cat $p = $r }] {, }]) (cells::calibration_netlist)" \
        [string trim $subckt] \
        ".subckt [dict get $cell name] [join [dict get $cell port_order]]" \
        "XKIT [join $inst] $kitcell" \
        ".ends [dict get $cell name]" ""] \n]
}
