# stack.tcl -- diffusion strips (one row of gates on one diffusion) and gate
# contacts for cells/<name>/layout.tcl, sourced after magic_lib.tcl inside
# Magic (sky130A tech, batch).
#
# A strip is drawn from the description: the layout script names its
# devices left to right, strip_plan finds the net each pair of neighbours
# shares and which nodes need a diffusion contact, strip_place computes the
# geometry and stack paints it. strip_plan and strip_place are plain Tcl
# (tested without Magic in cells/stack.test). A node gets a contact when it
# is a strip end, a pin, or a net with terminals beyond its two neighbours;
# a node that only joins two series devices gets none, and its gates sit at
# the poly spacing minimum.
#
# Units are um with the origin at the cell's lower-left corner, as in
# magic_lib.tcl; boxes are {x0 y0 x1 y1}.

namespace eval ::chargesheet::layout {
    # Rules from sky130A.tech's drc section (um):
    #   gate_space    poly.2   poly to poly
    #   contact       licon.1  licon size
    #   contact_gate  licon.11 diffusion licon to gate
    #   contact_end   licon.5a diffusion enclosure of licon
    #   contact_side  licon.5c diffusion enclosure in one direction (taken
    #                          across the strip, where an end contact has
    #                          only contact_end along it)
    #   diff_overhang poly.7   diffusion past the last gate
    #   poly_endcap   poly.8   poly past the diffusion
    #   li_enclosure  li.5     li1 past a licon in one direction
    #   pad_poly      licon.8  poly around a poly licon
    #   pad_poly_long licon.8a poly past a poly licon in one direction
    variable strip_rules {
        gate_space 0.21 contact 0.17 contact_gate 0.055 contact_end 0.04
        contact_side 0.06 diff_overhang 0.25 poly_endcap 0.13
        li_enclosure 0.08 pad_poly 0.05 pad_poly_long 0.08
    }
    # Magic layers per drawable model: diffusion, its licon, the channel.
    variable strip_layers {
        sky130_fd_pr__nfet_01v8     {diff ndiff contact ndiffc gate nfet}
        sky130_fd_pr__pfet_01v8     {diff pdiff contact pdiffc gate pfet}
        sky130_fd_pr__pfet_01v8_hvt {diff pdiff contact pdiffc gate pfethvt}
    }
}

# strip_rule key -- one rule value (um) of strip_rules.
proc ::chargesheet::layout::strip_rule {key} {
    variable strip_rules
    return [dict get $strip_rules $key]
}

# on_grid v -- v on Magic's 5 nm grid (um), so computed edges print cleanly.
proc ::chargesheet::layout::on_grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# strip_opts name argv keys -- keyword options (`keys` take a value) as a
# dict; an unknown option or a stray argument is an error naming the cell.
proc ::chargesheet::layout::strip_opts {name argv keys} {
    set a [::chargesheet::common::parse_key_args "cell $name: stack" $argv $keys {}]
    if {[llength [dict get $a rest]]} {
        return -code error "cell $name: stack: unexpected arguments [dict get $a rest]"
    }
    return [dict get $a opts]
}

# strip_plan cell devices ?-left NET? -- the topology of one strip.
#   cell:    a description dict (cells/<name>/cell.tcl)
#   devices: device names, left to right
#   -left:   the net of the left end, when both orientations are possible
# Each device is turned (s left or d left) so that neighbours meet on one
# net; of several such orientations the first in a fixed order is taken
# (every source on the left first): -left chooses among them.
# Errors name the cell and the devices: unknown or repeated device, mixed
# model or W, neighbours that share no net, no orientation that chains.
# Result: dict {cell NAME model M w W devices {D ...} l {L ...}
#   nodes {{net N contact 0|1} ...}} with one node more than devices.
proc ::chargesheet::layout::strip_plan {cell devices args} {
    set name [dict get $cell name]
    set o [strip_opts $name $args {-left}]
    set all [dict get $cell devices]
    if {![llength $devices]} {
        return -code error "cell $name: stack: no devices"
    }
    foreach d $devices {
        if {![dict exists $all $d]} {
            return -code error "cell $name: stack: no device $d in the description"
        }
        if {[llength [lsearch -all -exact $devices $d]] > 1} {
            return -code error "cell $name: stack: device $d listed twice"
        }
    }
    set first [lindex $devices 0]
    set model [dict get $all $first model]
    set w [dict get $all $first w]
    foreach d $devices {
        if {[dict get $all $d model] ne $model} {
            return -code error "cell $name: stack: device $d is [dict get $all $d model], $first is $model: one strip, one model"
        }
        if {[dict get $all $d w] != $w} {
            return -code error "cell $name: stack: device $d has w [dict get $all $d w], $first has $w: one strip, one W"
        }
    }
    foreach a [lrange $devices 0 end-1] b [lrange $devices 1 end] {
        set ta [list [dict get $all $a s] [dict get $all $a d]]
        set tb [list [dict get $all $b s] [dict get $all $b d]]
        if {[lindex $ta 0] ni $tb && [lindex $ta 1] ni $tb} {
            return -code error "cell $name: stack: devices $a ([join $ta /]) and $b ([join $tb /]) share no net"
        }
    }
    set nets [strip_chain $all $devices [expr {[dict exists $o -left] ? [dict get $o -left] : ""}]]
    if {$nets eq ""} {
        set want [expr {[dict exists $o -left] ? " with [dict get $o -left] on the left" : ""}]
        return -code error "cell $name: stack: no orientation of [join $devices { }] joins every neighbour on one net$want"
    }
    # Terminals per net over the whole cell (s, d, g): a node whose net has
    # exactly its two neighbours' terminals joins them and nothing else.
    set uses [dict create]
    dict for {d dev} $all {
        foreach t {s d g} { dict incr uses [dict get $dev $t] }
    }
    set pins [dict keys [dict get $cell pins]]
    set last [llength $devices]
    set nodes {}
    for {set i 0} {$i <= $last} {incr i} {
        set net [lindex $nets $i]
        set inner [expr {$i > 0 && $i < $last}]
        set alone [expr {[llength [lsearch -all -exact $nets $net]] == 1}]
        set contact [expr {!($inner && $alone && $net ni $pins && [dict get $uses $net] == 2)}]
        lappend nodes [dict create net $net contact $contact]
    }
    return [dict create cell $name model $model w $w devices $devices \
        l [lmap d $devices { dict get $all $d l }] nodes $nodes]
}

# strip_chain all devices left -- the node nets left to right (one more than
# devices) of the first orientation in which neighbours meet and the left
# end is `left` (any when ""); "" when there is none. Orientation k of
# device i: bit i of k set puts d on the left.
proc ::chargesheet::layout::strip_chain {all devices left} {
    set n [llength $devices]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set nets {}
        set ok 1
        for {set i 0} {$i < $n} {incr i} {
            set d [lindex $devices $i]
            set pair [list [dict get $all $d s] [dict get $all $d d]]
            if {$k & (1 << $i)} { set pair [lreverse $pair] }
            if {$i > 0 && [lindex $nets end] ne [lindex $pair 0]} { set ok 0; break }
            if {$i == 0} { lappend nets [lindex $pair 0] }
            lappend nets [lindex $pair 1]
        }
        if {$ok && ($left eq "" || [lindex $nets 0] eq $left)} { return $nets }
    }
    return ""
}

# strip_key nodes i opts -- the value of option dict `opts` for node i:
# keyed by the node index or, failing that, by its net; "" if neither.
proc ::chargesheet::layout::strip_key {nodes i opts} {
    if {[dict exists $opts $i]} { return [dict get $opts $i] }
    set net [dict get [lindex $nodes $i] net]
    if {[dict exists $opts $net]} { return [dict get $opts $net] }
    return ""
}

# strip_place plan xg y align ?-gap {KEY um ...}? ?-span {KEY {y0 y1} ...}?
#   ?-enclose {KEY x|y ...}? -- the geometry of a planned strip.
#   xg:       x of the first gate's centre
#   y, align: the diffusion's bottom (align bottom) or top (align top)
#   -gap:     diffusion length between two gates, for wider than the rule
#             (uncontacted 0.21, poly.2; contacted 0.28, 2 x licon.11 + licon)
#   -span:    a contact's y extent (default: the strip width less 0.06 each
#             side)
#   -enclose: the direction li1 extends 0.08 past a contact (default y)
# KEY is a node index (0 = left end) or a net (all its nodes). Errors name
# the cell and the node. Result: dict {diff BOX gates {DEV BOX ...}
#   poly {DEV BOX ...} nodes {{net N contact 0|1 x {X0 X1} cut BOX li BOX}
#   ...} contacts {NET {BOX ...}} li {NET {BOX ...}}}: gates are the
#   channels, poly the gate columns with their end caps, x a node's
#   diffusion between its gates; cut and li only on contacted nodes.
proc ::chargesheet::layout::strip_place {plan xg y align args} {
    set name [dict get $plan cell]
    set o [strip_opts $name $args {-gap -span -enclose}]
    foreach k {-gap -span -enclose} {
        if {![dict exists $o $k]} { dict set o $k {} }
    }
    if {$align ni {bottom top}} {
        return -code error "cell $name: stack: align must be bottom or top, not $align"
    }
    set w [dict get $plan w]
    set y0 [on_grid [expr {$align eq "bottom" ? $y : $y - $w}]]
    set y1 [on_grid [expr {$y0 + $w}]]
    set c [strip_rule contact]
    set cg [strip_rule contact_gate]
    set side [strip_rule contact_side]
    set end [expr {max([strip_rule diff_overhang], [strip_rule contact_end] + $c + $cg)}]
    set nodes [dict get $plan nodes]
    set last [expr {[llength $nodes] - 1}]

    # Gate edges left to right: each inner node's gap is the rule's minimum
    # or what -gap asks for.
    set gx0 [expr {$xg - [lindex [dict get $plan l] 0] / 2.0}]
    set edges {}
    set i 0
    foreach l [dict get $plan l] {
        if {$i > 0} {
            set node [lindex $nodes $i]
            set min [expr {[dict get $node contact] ? max([strip_rule gate_space], 2 * $cg + $c)
                : [strip_rule gate_space]}]
            set gap [strip_key $nodes $i [dict get $o -gap]]
            if {$gap eq ""} {
                set gap $min
            } elseif {$gap < $min - 1e-9} {
                return -code error "cell $name: stack: gap $gap um at node $i ([dict get $node net]) is below the minimum $min um"
            }
            set gx0 [expr {[lindex $edges end 1] + $gap}]
        }
        lappend edges [list [on_grid $gx0] [on_grid [expr {$gx0 + $l}]]]
        incr i
    }
    set dx0 [on_grid [expr {[lindex $edges 0 0] - $end}]]
    set dx1 [on_grid [expr {[lindex $edges end 1] + $end}]]
    set cap [strip_rule poly_endcap]
    set gates [dict create]
    set poly [dict create]
    foreach dev [dict get $plan devices] e $edges {
        lassign $e a b
        dict set gates $dev [list $a $y0 $b $y1]
        dict set poly $dev [list $a [on_grid [expr {$y0 - $cap}]] $b [on_grid [expr {$y1 + $cap}]]]
    }

    # Nodes: contacts centred between gates, at licon.11 from the gate at
    # the ends.
    set out {}
    set contacts [dict create]
    set li [dict create]
    set enc [strip_rule li_enclosure]
    for {set i 0} {$i <= $last} {incr i} {
        set node [lindex $nodes $i]
        set net [dict get $node net]
        set nx0 [expr {$i == 0 ? $dx0 : [lindex $edges $i-1 1]}]
        set nx1 [expr {$i == $last ? $dx1 : [lindex $edges $i 0]}]
        dict set node x [list $nx0 $nx1]
        if {[dict get $node contact]} {
            if {$i == 0} {
                set cx0 [expr {$nx1 - $cg - $c}]
            } elseif {$i == $last} {
                set cx0 [expr {$nx0 + $cg}]
            } else {
                set cx0 [expr {($nx0 + $nx1 - $c) / 2.0}]
            }
            set cx0 [on_grid $cx0]
            set cx1 [on_grid [expr {$cx0 + $c}]]
            set span [strip_key $nodes $i [dict get $o -span]]
            if {$span eq ""} { set span [list [expr {$y0 + $side}] [expr {$y1 - $side}]] }
            lassign [lmap v $span { on_grid $v }] sy0 sy1
            if {$sy0 < $y0 + $side - 1e-9 || $sy1 > $y1 - $side + 1e-9 || $sy1 - $sy0 < $c - 1e-9} {
                return -code error "cell $name: stack: contact span $span at node $i ($net) must lie within [on_grid [expr {$y0 + $side}]]..[on_grid [expr {$y1 - $side}]] and be $c um or more"
            }
            set dir [strip_key $nodes $i [dict get $o -enclose]]
            switch -- $dir {
                "" - y { set lbox [list $cx0 [on_grid [expr {$sy0 - $enc}]] $cx1 [on_grid [expr {$sy1 + $enc}]]] }
                x { set lbox [list [on_grid [expr {$cx0 - $enc}]] $sy0 [on_grid [expr {$cx1 + $enc}]] $sy1] }
                default {
                    return -code error "cell $name: stack: -enclose at node $i ($net) must be x or y, not $dir"
                }
            }
            dict set node cut [list $cx0 $sy0 $cx1 $sy1]
            dict set node li $lbox
            dict lappend contacts $net [dict get $node cut]
            dict lappend li $net $lbox
        }
        lappend out $node
    }
    return [dict create diff [list $dx0 $y0 $dx1 $y1] gates $gates poly $poly \
        nodes $out contacts $contacts li $li]
}

# stack devices xg y align ?-left NET? ?-gap ..? ?-span ..? ?-enclose ..? --
# draw one strip of the current cell (see begin) from its description:
# diffusion, gate channels with poly end caps, and on each contacted node a
# licon column with its li1. Options as strip_plan and strip_place.
# Result: strip_place's geometry dict.
proc ::chargesheet::layout::stack {devices xg y align args} {
    variable state
    variable strip_layers
    set name [dict get $state name]
    set plan_opts {}
    set place_opts {}
    foreach {k v} $args {
        if {$k eq "-left"} { lappend plan_opts $k $v } else { lappend place_opts $k $v }
    }
    set plan [strip_plan [description $name] $devices {*}$plan_opts]
    set g [strip_place $plan $xg $y $align {*}$place_opts]
    set layers [dict get $strip_layers [dict get $plan model]]
    rect [dict get $layers diff] {*}[dict get $g diff]
    # Poly over the diffusion makes the channel; painting the gate type
    # over it as well sets the variant (pfethvt).
    dict for {dev box} [dict get $g poly] { rect poly {*}$box }
    dict for {dev box} [dict get $g gates] { rect [dict get $layers gate] {*}$box }
    foreach node [dict get $g nodes] {
        if {![dict get $node contact]} continue
        rect locali {*}[dict get $node li]
        rect [dict get $layers contact] {*}[dict get $node cut]
    }
    return $g
}

# gate_pad xc yc ?enclose? -- a poly licon centred at xc,yc: poly 0.05
# around it (0.08 in y), li1 0.08 past it in x (enclose x, the default) or
# in y. Result: dict {poly BOX cut BOX li BOX}.
proc ::chargesheet::layout::gate_pad {xc yc {enclose x}} {
    variable state
    set h [expr {[strip_rule contact] / 2.0}]
    set px [expr {$h + [strip_rule pad_poly]}]
    set py [expr {$h + [strip_rule pad_poly_long]}]
    set e [expr {$h + [strip_rule li_enclosure]}]
    switch -- $enclose {
        x { set li [centred_box $xc $yc $e $h] }
        y { set li [centred_box $xc $yc $h $e] }
        default {
            return -code error "cell [dict get $state name]: gate_pad at $xc $yc: enclose must be x or y, not $enclose"
        }
    }
    set pad [dict create poly [centred_box $xc $yc $px $py] \
        cut [centred_box $xc $yc $h $h] li $li]
    rect poly {*}[dict get $pad poly]
    rect polycont {*}[dict get $pad cut]
    rect locali {*}$li
    return $pad
}

# centred_box xc yc hx hy -- the box of half-width hx and half-height hy
# centred at xc,yc, on the grid.
proc ::chargesheet::layout::centred_box {xc yc hx hy} {
    return [list [on_grid [expr {$xc - $hx}]] [on_grid [expr {$yc - $hy}]] \
        [on_grid [expr {$xc + $hx}]] [on_grid [expr {$yc + $hy}]]]
}

# gate_join lower upper pad -- poly from the channel `lower` (a strip's gate
# box below the pad row) and the channel `upper` (above it) into the gate
# pad `pad` (gate_pad's dict): each gate column runs straight to the pad's
# centre line and the pad's poly is widened to take both columns. The
# caller keeps other nets' poly 0.21 um away. Result: the pad's poly box.
proc ::chargesheet::layout::gate_join {lower upper pad} {
    lassign $lower lx0 - lx1 ly1
    lassign $upper ux0 uy0 ux1 -
    lassign [dict get $pad poly] px0 py0 px1 py1
    set yc [expr {($py0 + $py1) / 2.0}]
    rect poly $lx0 $ly1 $lx1 $yc
    rect poly $ux0 $yc $ux1 $uy0
    set box [list [expr {min($lx0, $ux0, $px0)}] $py0 [expr {max($lx1, $ux1, $px1)}] $py1]
    rect poly {*}$box
    return $box
}
