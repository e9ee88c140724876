# chargesheet::write SVG -- a line plot written from Tcl, for reports.

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::write {}

# svg_plot series ?-title T? ?-xlabel X? ?-ylabel Y? ?-width W? ?-height H?
# -- an SVG line plot. series: list of {label TEXT colour C points {x y ...}
# ?dash D?}. Axes span the data; five ticks per axis. Result: the SVG text.
proc ::chargesheet::write::svg_plot {series args} {
    set a [::chargesheet::common::parse_key_args svg_plot $args \
        {-title -xlabel -ylabel -width -height} {}]
    set o [dict merge {-title "" -xlabel "" -ylabel "" -width 640 -height 400} [dict get $a opts]]
    set W [dict get $o -width]; set H [dict get $o -height]
    set ml 70; set mr 20; set mt 40; set mb 50
    set xs {}; set ys {}
    foreach s $series {
        foreach {x y} [dict get $s points] { lappend xs $x; lappend ys $y }
    }
    if {![llength $xs]} { return -code error "svg_plot: no points" }
    set x0 [tcl::mathfunc::min {*}$xs]; set x1 [tcl::mathfunc::max {*}$xs]
    set y0 [tcl::mathfunc::min {*}$ys]; set y1 [tcl::mathfunc::max {*}$ys]
    if {$x1 == $x0} { set x1 [expr {$x0 + 1}] }
    if {$y1 == $y0} { set y1 [expr {$y0 + 1}] }
    set pw [expr {$W - $ml - $mr}]; set ph [expr {$H - $mt - $mb}]
    set sx [list apply {{x0 x1 ml pw x} {expr {$ml + ($x - $x0) / ($x1 - $x0) * $pw}}} $x0 $x1 $ml $pw]
    set sy [list apply {{y0 y1 mt ph y} {expr {$mt + $ph - ($y - $y0) / ($y1 - $y0) * $ph}}} $y0 $y1 $mt $ph]
    set out {}
    lappend out "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" font-family=\"sans-serif\" font-size=\"12\">"
    lappend out "<rect x=\"0\" y=\"0\" width=\"$W\" height=\"$H\" fill=\"white\"/>"
    lappend out "<text x=\"[expr {$W / 2}]\" y=\"20\" text-anchor=\"middle\" font-size=\"14\">[xml [dict get $o -title]]</text>"
    lappend out "<rect x=\"$ml\" y=\"$mt\" width=\"$pw\" height=\"$ph\" fill=\"none\" stroke=\"black\"/>"
    for {set k 0} {$k <= 4} {incr k} {
        set xv [expr {$x0 + ($x1 - $x0) * $k / 4.0}]
        set yv [expr {$y0 + ($y1 - $y0) * $k / 4.0}]
        set px [format %.1f [{*}$sx $xv]]; set py [format %.1f [{*}$sy $yv]]
        lappend out "<line x1=\"$px\" y1=\"[expr {$mt + $ph}]\" x2=\"$px\" y2=\"[expr {$mt + $ph + 5}]\" stroke=\"black\"/>"
        lappend out "<text x=\"$px\" y=\"[expr {$mt + $ph + 18}]\" text-anchor=\"middle\">[format %.4g $xv]</text>"
        lappend out "<line x1=\"[expr {$ml - 5}]\" y1=\"$py\" x2=\"$ml\" y2=\"$py\" stroke=\"black\"/>"
        lappend out "<text x=\"[expr {$ml - 8}]\" y=\"[expr {$py + 4}]\" text-anchor=\"end\">[format %.4g $yv]</text>"
    }
    lappend out "<text x=\"[expr {$ml + $pw / 2}]\" y=\"[expr {$H - 10}]\" text-anchor=\"middle\">[xml [dict get $o -xlabel]]</text>"
    lappend out "<text x=\"15\" y=\"[expr {$mt + $ph / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 15 [expr {$mt + $ph / 2}])\">[xml [dict get $o -ylabel]]</text>"
    set ly [expr {$mt + 15}]
    foreach s $series {
        set pts {}
        foreach {x y} [dict get $s points] {
            lappend pts "[format %.2f [{*}$sx $x]],[format %.2f [{*}$sy $y]]"
        }
        set dash [expr {[dict exists $s dash] ? " stroke-dasharray=\"[dict get $s dash]\"" : ""}]
        lappend out "<polyline fill=\"none\" stroke=\"[dict get $s colour]\" stroke-width=\"1.5\"$dash points=\"[join $pts { }]\"/>"
        lappend out "<line x1=\"[expr {$ml + 10}]\" y1=\"$ly\" x2=\"[expr {$ml + 35}]\" y2=\"$ly\" stroke=\"[dict get $s colour]\" stroke-width=\"1.5\"$dash/>"
        lappend out "<text x=\"[expr {$ml + 40}]\" y=\"[expr {$ly + 4}]\">[xml [dict get $s label]]</text>"
        incr ly 16
    }
    lappend out "</svg>"
    return [join $out \n]\n
}

proc ::chargesheet::write::xml {s} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $s]
}
