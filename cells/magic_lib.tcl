# magic_lib.tcl -- drawing helpers for cells/<name>/layout.tcl, run inside
# Magic (sky130A tech, batch: magic -dnull -noconsole -rcfile sky130A.magicrc).
#
# Coordinates in the API are um with the origin at the cell's lower-left
# corner; the cell is hd-like: height 2.72 um, 0.46 um sites, met1 rails
# VGND (bottom) and VPWR (top), one nwell over the upper half, taps inside.
# Devices come from the PDK generators (magic::gencell_makecell), are placed
# by their diffusion edge and flattened, and their geometry is returned so
# that the cell script can route li1 to it.
#
# The procs live in ::chargesheet::layout; names avoid Magic's own commands
# (box, paint, label, port, select ...), which are called from here.

namespace eval ::chargesheet::layout {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # hd row: height, site, rail half-height (met1), li rail half-height,
    # nwell bottom and its overhang past the cell edge.
    variable row {height 2.72 site 0.46 m1rail 0.24 lirail 0.085
                  nwell_y 1.305 nwell_over 0.19}
    # Generator defaults: bare devices (no guard ring, no gate contacts, no
    # vias); the cell script draws gate contacts and li1 routing itself.
    variable gendefaults {nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0
                          viagate 0 full_metal 0 diffcov 80}
    variable state {}
}
lappend auto_path $::chargesheet::layout::root
package require chargesheet::cells

# description name -- the cell description: the override dict set by the
# signoff driver (::chargesheet::layout::override, key cell) or describe.
proc ::chargesheet::layout::description {name} {
    variable override
    if {[info exists override] && [dict exists $override cell]} {
        return [dict get $override cell]
    }
    return [::chargesheet::cells::describe $name]
}

# outdir name -- where .mag/.gds go: override dir or the build folder.
proc ::chargesheet::layout::outdir {name} {
    variable override
    if {[info exists override] && [dict exists $override dir]} {
        return [dict get $override dir]
    }
    return [::chargesheet::common::build cells $name]
}

# um value -- a Magic distance argument in microns.
proc ::chargesheet::layout::um {v} {
    return [format %.4fum $v]
}

# setbox {x0 y0 x1 y1} -- set Magic's box to a rectangle in um.
proc ::chargesheet::layout::setbox {r} {
    lassign $r x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

# rect layer x0 y0 x1 y1 -- paint one rectangle (um).
proc ::chargesheet::layout::rect {layer x0 y0 x1 y1} {
    setbox [list $x0 $y0 $x1 $y1]
    paint $layer
}

# begin name sites -- create cell `name` (description from `description`),
# `sites` hd sites wide, with li1+met1 rails, an mcon per site and the
# FIXED_BBOX. Result: the description dict.
proc ::chargesheet::layout::begin {name sites} {
    variable state
    variable row
    set cell [description $name]
    set dir [outdir $name]
    file mkdir $dir [file join $dir gen]
    units internal
    snap internal
    cellname create $name
    load $name
    # Internal units per um, read back from Magic rather than assumed.
    box values 0 0 1um 1um
    set perum [lindex [box values] 2]
    set w [expr {$sites * [dict get $row site]}]
    set h [dict get $row height]
    set state [dict create name $name cell $cell dir $dir perum $perum \
        width $w height $h]
    # Rails: li1 and met1 along both edges, joined by one mcon per site.
    foreach y [list 0 $h] {
        set r [dict get $row m1rail]
        set l [dict get $row lirail]
        rect metal1 0 [expr {$y - $r}] $w [expr {$y + $r}]
        rect locali 0 [expr {$y - $l}] $w [expr {$y + $l}]
        for {set i 0} {$i < $sites} {incr i} {
            set xc [expr {($i + 0.5) * [dict get $row site]}]
            rect viali [expr {$xc - 0.085}] [expr {$y - 0.085}] \
                [expr {$xc + 0.085}] [expr {$y + 0.085}]
        }
    }
    setbox [list 0 0 $w $h]
    property FIXED_BBOX [box values]
    return $cell
}

# mag_rects path -- rectangles of a .mag file: dict layer -> list of
# {x0 y0 x1 y1} in the file's units.
proc ::chargesheet::layout::mag_rects {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set out [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            dict lappend out $layer [list $a $b $c $d]
        }
    }
    return $out
}

# columns rects -- merge rectangles that overlap or touch in x into columns;
# sorted by x.
proc ::chargesheet::layout::columns {rects} {
    set out {}
    foreach r [lsort -real -index 0 $rects] {
        lassign $r x0 y0 x1 y1
        if {[llength $out]} {
            lassign [lindex $out end] a b c d
            if {$x0 <= $c} {
                lset out end [list $a [expr {min($b,$y0)}] \
                    [expr {max($c,$x1)}] [expr {max($d,$y1)}]]
                continue
            }
        }
        lappend out $r
    }
    return $out
}

# fet dev xg y align ?param value ...? -- place a generator device.
#   dev:   a device dict of the description (model, w, l; W/L in um)
#   xg:    x of the centre of the first gate (um)
#   y:     y of the diffusion's bottom (align bottom) or top (align top)
#   extra: generator parameters overriding gendefaults (nf, diffcov, ...)
# The device is flattened into the cell. Result (um, cell coordinates):
#   dict {diff {x0 y0 x1 y1} gates {{x0 y0 x1 y1}...} sd {{x0 y0 x1 y1}...}
#         poly {{x0 y0 x1 y1}...}} with gates (channels), sd (diffusion
#   contact columns, alternating source/drain) and poly (one column per
#   finger unless the generator joins them) sorted by x.
proc ::chargesheet::layout::fet {dev xg y align args} {
    variable state
    variable gendefaults
    if {$align ni {bottom top}} {
        error "cell [dict get $state name]: fet align must be bottom or top, not $align"
    }
    set model [dict get $dev model]
    set kind [expr {[string match *nfet* $model] ? "n" : "p"}]
    set params [dict merge $gendefaults \
        [dict create w [dict get $dev w] l [dict get $dev l]] $args]
    set g [magic::gencell_makecell sky130::$model {*}$params]
    if {$g eq "" || [cellname list exists $g] in {"" 0}} {
        error "cell [dict get $state name]: generator for $model gave no cell"
    }
    # Read the generated geometry from a saved copy of the child cell.
    set parent [dict get $state name]
    load $g
    # `save PATH` would rename the cell to PATH: set its folder instead.
    cellname filepath $g [file join [dict get $state dir] gen]
    save
    set gpath [file join [dict get $state dir] gen $g]
    load $parent
    set r [mag_rects $gpath.mag]
    set diff [lindex [columns [dict get $r ${kind}diff]] 0]
    # Channels: nmos/pmos and their variants (pmoshvt ...).
    set ch {}
    dict for {layer rects} $r {
        if {[string match ${kind}mos* $layer]} { lappend ch {*}$rects }
    }
    set gates [columns $ch]
    set sd [columns [dict get $r ${kind}diffc]]
    set poly [columns [dict get $r poly]]
    if {![llength $gates] || [llength $sd] < 2} {
        error "cell $parent: generator $g has no gate or S/D contacts"
    }
    # Offset (internal units) that puts the first gate centre at xg and the
    # diffusion edge at y.
    set perum [dict get $state perum]
    lassign [lindex $gates 0] gx0 - gx1 -
    lassign $diff - dy0 - dy1
    set ox [expr {round($xg * $perum - ($gx0 + $gx1) / 2.0)}]
    set edge [expr {$align eq "bottom" ? $dy0 : $dy1}]
    set oy [expr {round($y * $perum - $edge)}]
    box values 0 0 0 0
    set inst [getcell $g child 0 0 parent $ox $oy]
    flatten -doinplace $inst
    select clear
    set shift [list apply {{ox oy perum r} {
        lassign $r a b c d
        list [expr {($a + $ox) / double($perum)}] [expr {($b + $oy) / double($perum)}] \
             [expr {($c + $ox) / double($perum)}] [expr {($d + $oy) / double($perum)}]
    }} $ox $oy $perum]
    return [dict create \
        diff [{*}$shift $diff] \
        gates [lmap q $gates {{*}$shift $q}] \
        sd [lmap q $sd {{*}$shift $q}] \
        poly [lmap q $poly {{*}$shift $q}]]
}

# tap kind xc y0 y1 -- a substrate (kind psub, tied to VGND) or well (nsub,
# tied to VPWR) tap: a 0.17 um wide diffusion column from y0 to y1 centred
# at xc, contacts every 0.34 um (0.12 um end enclosure) and li1 from the
# contacts to the rail.
proc ::chargesheet::layout::tap {kind xc y0 y1} {
    variable state
    set diff [dict get {psub psubdiff nsub nsubdiff} $kind]
    set cont [dict get {psub psubdiffcont nsub nsubdiffcont} $kind]
    set x0 [expr {$xc - 0.085}]
    set x1 [expr {$xc + 0.085}]
    rect $diff $x0 $y0 $x1 $y1
    set n [expr {int(floor(($y1 - $y0 - 0.24 + 0.17) / 0.34 + 1e-9))}]
    if {$n < 1} {
        error "cell [dict get $state name]: $kind tap $y0..$y1 too short for a contact"
    }
    set c0 [expr {($y0 + $y1) / 2.0 - ($n * 0.34 - 0.17) / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set cy [expr {$c0 + $i * 0.34}]
        rect $cont $x0 $cy $x1 [expr {$cy + 0.17}]
    }
    set top [expr {$c0 + ($n - 1) * 0.34 + 0.17}]
    # li1: 0.06 um past the contacts in x, 0.08 in y (li.5), to the rail.
    if {$kind eq "psub"} {
        rect locali [expr {$x0 - 0.06}] 0 [expr {$x1 + 0.06}] [expr {$top + 0.08}]
    } else {
        rect locali [expr {$x0 - 0.06}] [expr {$c0 - 0.08}] [expr {$x1 + 0.06}] \
            [dict get $state height]
    }
}

# polycontact xc yc -- a poly pad with a licon (polycont) centred at xc,yc and
# its li1 pad. Result: the li1 pad {x0 y0 x1 y1} (um).
proc ::chargesheet::layout::polycontact {xc yc} {
    # Poly encloses licon by 0.05 (0.08 in y), li1 by 0.08 in x.
    rect poly [expr {$xc - 0.135}] [expr {$yc - 0.165}] \
        [expr {$xc + 0.135}] [expr {$yc + 0.165}]
    rect polycont [expr {$xc - 0.085}] [expr {$yc - 0.085}] \
        [expr {$xc + 0.085}] [expr {$yc + 0.085}]
    set pad [list [expr {$xc - 0.165}] [expr {$yc - 0.085}] \
        [expr {$xc + 0.165}] [expr {$yc + 0.085}]]
    rect locali {*}$pad
    return $pad
}

# pin name layer x0 y0 x1 y1 -- a port label on `layer`. The port index is
# the pin's position in the description's port_order (1-based), so that
# extraction writes the subcircuit ports in that order; class and use come
# from the pin's direction and pg_type.
proc ::chargesheet::layout::pin {name layer x0 y0 x1 y1} {
    variable state
    set cell [dict get $state cell]
    set idx [lsearch -exact [dict get $cell port_order] $name]
    if {$idx < 0} {
        error "cell [dict get $state name]: pin $name not in port_order"
    }
    set attrs [dict get $cell pins $name]
    setbox [list $x0 $y0 $x1 $y1]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make [expr {$idx + 1}]
    set dir [dict get {input input output output inout bidirectional} \
        [dict get $attrs direction]]
    port class $dir
    if {[dict exists $attrs pg_type]} {
        port use [expr {[string match *power [dict get $attrs pg_type]]
            ? "power" : "ground"}]
    } else {
        port use signal
    }
}

# nwell ?y0? -- replace every nwell (the generators' own, too large) by one
# nwell from y0 to past the top rail, overhanging both cell edges.
proc ::chargesheet::layout::nwell {{y0 {}}} {
    variable state
    variable row
    if {$y0 eq ""} { set y0 [dict get $row nwell_y] }
    set o [dict get $row nwell_over]
    set w [dict get $state width]
    set h [dict get $state height]
    setbox [list -1 -1 [expr {$w + 1}] [expr {$h + 1}]]
    erase nwell
    rect nwell [expr {-$o}] $y0 [expr {$w + $o}] [expr {$h + $o}]
}

# finish -- save <dir>/<name>.mag, write <dir>/<name>.gds and <dir>/<name>.info
# (a dict: width height in um). Result: the .mag path.
proc ::chargesheet::layout::finish {} {
    variable state
    set name [dict get $state name]
    set dir [dict get $state dir]
    load $name
    select top cell
    cellname filepath $name $dir
    save
    gds write [file join $dir $name.gds]
    set f [open [file join $dir $name.info] w]
    puts $f [list width [dict get $state width] height [dict get $state height]]
    close $f
    return [file join $dir $name.mag]
}

# --- fingers ----------------------------------------------------------------
# Multi-finger devices (description key nf) and the contacts a finger cell
# needs to route them. Nothing above this line depends on these procs.

# fingers id dev xg y align ?param value ...? -- device `id` of the
# description (dict `dev`, w its total width, nf its fingers, default 1)
# from the generator as nf fingers of w/nf on one diffusion, sources and
# drains alternating, each S/D contact shared by the fingers either side.
# min_allc 0: at L 0.15 the generator would otherwise put its own poly
# contacts on alternate gates, which a cell joining its gates itself does
# not want. Other params (e.g. min_effl, diffcov) override. Result: as
# fet; an error names the cell and the device if the drawn geometry is not
# nf gates of w/nf with nf+1 S/D contact columns.
proc ::chargesheet::layout::fingers {id dev xg y align args} {
    variable state
    set nf [expr {[dict exists $dev nf] ? [dict get $dev nf] : 1}]
    set wf [expr {double([dict get $dev w]) / $nf}]
    set g [fet $dev $xg $y $align nf $nf min_allc 0 {*}$args w $wf]
    set gates [dict get $g gates]
    set sd [dict get $g sd]
    set what "cell [dict get $state name] device $id"
    if {[llength $gates] != $nf || [llength $sd] != $nf + 1} {
        error "$what: generator drew [llength $gates] gates and [llength $sd]\
            S/D columns, want $nf and [expr {$nf + 1}]"
    }
    # Half an internal unit: the drawn width is W/nf on Magic's grid.
    set tol [expr {0.5 / [dict get $state perum]}]
    foreach q $gates {
        lassign $q x0 y0 x1 y1
        if {abs(($y1 - $y0) - $wf) > $tol || abs(($x1 - $x0) - [dict get $dev l]) > $tol} {
            error "$what: a finger is [format %.3f [expr {$y1 - $y0}]] x\
                [format %.3f [expr {$x1 - $x0}]] um, want W $wf L [dict get $dev l]"
        }
    }
    return $g
}

# mcon xc yc -- one li1-to-met1 contact (0.17 um square) centred at xc,yc;
# the caller draws the li1 under it and the met1 over it.
proc ::chargesheet::layout::mcon {xc yc} {
    rect viali [expr {$xc - 0.085}] [expr {$yc - 0.085}] \
        [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}

# mcons xc y0 y1 -- as many mcons as fit in a column at xc between y0 and
# y1 (0.19 um apart, the column centred, on Magic's grid). Result: {y0 y1}
# of the cut column, for the met1 that must enclose it; an error if none
# fits.
proc ::chargesheet::layout::mcons {xc y0 y1} {
    variable state
    set n [expr {int(floor(($y1 - $y0 + 0.19) / 0.36 + 1e-9))}]
    if {$n < 1} {
        error "cell [dict get $state name]: no mcon fits in $y0..$y1 at x $xc"
    }
    # Rounded down to the grid: inside y0..y1 when y0 is on it.
    set g [dict get $state perum]
    set c0 [expr {floor((($y0 + $y1) / 2.0 - ($n * 0.36 - 0.19) / 2.0 + 0.085) * $g + 1e-6) / $g}]
    for {set i 0} {$i < $n} {incr i} {
        mcon $xc [expr {$c0 + $i * 0.36}]
    }
    return [list [expr {$c0 - 0.085}] [expr {$c0 + ($n - 1) * 0.36 + 0.085}]]
}

# li_side col -- the li1 over a diffusion contact column {x0 y0 x1 y1}
# (as fet returns it) enclosing it 0.08 at the sides instead of at the ends
# (li.5 asks either): the generator's end caps are erased, so that a
# full-length contact keeps li1 spacing to the rails. Result: the li1
# rectangle.
proc ::chargesheet::layout::li_side {col} {
    lassign $col x0 y0 x1 y1
    foreach {a b} [list [expr {$y0 - 0.08}] $y0 $y1 [expr {$y1 + 0.08}]] {
        setbox [list $x0 $a $x1 $b]
        erase locali
    }
    set r [list [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1]
    rect locali {*}$r
    return $r
}
