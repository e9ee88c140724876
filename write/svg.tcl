# chargesheet::write SVG -- a line plot written from Tcl, for reports; heat
# maps side by side; line plots side by side (small multiples) on axes
# ticked at round values.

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
            lappend pts "[format %.1f [{*}$sx $x]],[format %.1f [{*}$sy $y]]"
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

# svg_diverging v limit -- fill colour of v on the diverging scale symmetric
# around 0: blue (#2166ac) at -limit, white at 0, red (#b2182b) at +limit,
# linear in RGB; values beyond the limit take the end colour. limit > 0.
# Result: "#rrggbb".
proc ::chargesheet::write::svg_diverging {v limit} {
    set t [expr {max(-1.0, min(1.0, double($v) / $limit))}]
    set end [expr {$t < 0 ? {33 102 172} : {178 24 43}}]
    set rgb {}
    foreach c $end {
        lappend rgb [expr {round(255 + ($c - 255) * abs($t))}]
    }
    return [format #%02x%02x%02x {*}$rgb]
}

# svg_ink fill -- a text colour readable on fill "#rrggbb": black on light
# fills, white on dark ones (by luma). Result: "#000000" or "#ffffff".
proc ::chargesheet::write::svg_ink {fill} {
    scan $fill #%2x%2x%2x r g b
    return [expr {0.299 * $r + 0.587 * $g + 0.114 * $b < 140 ? "#ffffff" : "#000000"}]
}

# svg_levels -- the number of colour levels on each side of 0 in a heat
# map: a cell takes the colour of its value rounded to the nearest level.
proc ::chargesheet::write::svg_levels {} { return 24 }

# svg_level v limit -- the colour level of v: an integer in
# -svg_levels..+svg_levels, 0 for 0, the ends at and beyond +-limit.
proc ::chargesheet::write::svg_level {v limit} {
    set n [svg_levels]
    return [expr {int(round($n * max(-1.0, min(1.0, double($v) / $limit))))}]
}

# svg_level_colour level -- the fill of a colour level (svg_diverging at
# level / svg_levels of the limit).
proc ::chargesheet::write::svg_level_colour {level} {
    return [svg_diverging [expr {double($level) / [svg_levels]}] 1.0]
}

# svg_number fmt v -- v printed with fmt, a negative that prints as zero
# ("-0.000") without its sign.
proc ::chargesheet::write::svg_number {fmt v} {
    set t [format $fmt $v]
    if {[regexp {^-[0.]+$} $t]} { set t [string range $t 1 end] }
    return $t
}

# svg_heatmaps panels ?-title T? ?-columns N? ?-limit V? ?-format F? -- small
# heat maps side by side in one SVG, on one diverging colour scale shared by
# all panels. panels: list of dicts {title TEXT xlabel TEXT ylabel TEXT
# xs {labels} ys {labels} values {{row for ys[0]} ...} unit TEXT}; values i j
# belongs to ys i and xs j; xlabel, ylabel and unit may be left out, and all
# panels given a unit must give the same one (one scale, one unit). The scale
# limit is max |value| over all panels unless -limit forces it; each cell
# takes the colour of its value's level (svg_level, one of 49) and prints
# the value with -format (default %.2f). Panels fill a grid of
# -columns (default 2); a colour bar on the right shows -limit, 0, +limit and
# the unit. Result: the SVG text (SVG 1.1, no scripts, generic font).
proc ::chargesheet::write::svg_heatmaps {panels args} {
    set a [::chargesheet::common::parse_key_args svg_heatmaps $args \
        {-title -columns -limit -format} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "svg_heatmaps: unexpected argument(s) [dict get $a rest]"
    }
    set o [dict merge {-title "" -columns 2 -limit "" -format %.2f} [dict get $a opts]]
    set cols [dict get $o -columns]
    if {![string is integer -strict $cols] || $cols < 1} {
        return -code error "svg_heatmaps: -columns must be a positive integer, got \"$cols\""
    }
    set fmt [dict get $o -format]
    if {![llength $panels]} { return -code error "svg_heatmaps: no panels" }

    # Validate every panel; collect the scale limit, the unit and text widths.
    set unit ""; set unit_from ""
    set vmax 0.0; set chars 1; set ychars {}
    set k 0; set norm {}
    foreach p $panels {
        incr k
        if {[catch {dict size $p}] || ![dict exists $p title]} {
            return -code error "svg_heatmaps: panel #$k is not a dict with a title"
        }
        set p [dict merge {xlabel "" ylabel "" unit ""} $p]
        lappend norm $p
        set what "svg_heatmaps: panel \"[dict get $p title]\""
        ::chargesheet::common::require_keys $what $p {xs ys values}
        set xs [dict get $p xs]; set ys [dict get $p ys]; set vals [dict get $p values]
        if {![llength $xs] || ![llength $ys]} {
            return -code error "$what: xs and ys must not be empty"
        }
        if {[llength $vals] != [llength $ys]} {
            return -code error "$what: [llength $vals] value rows for [llength $ys] ys"
        }
        set i 0
        foreach row $vals {
            if {[llength $row] != [llength $xs]} {
                return -code error "$what: row $i ([lindex $ys $i]) has [llength $row] values for [llength $xs] xs"
            }
            foreach v $row {
                if {![string is double -strict $v] || $v != $v || abs($v) == Inf} {
                    return -code error "$what: \"$v\" in row $i ([lindex $ys $i]) is not a finite number"
                }
                if {[catch {format $fmt $v} txt]} {
                    return -code error "$what: -format \"$fmt\" cannot print $v: $txt"
                }
                set vmax [expr {max($vmax, abs(double($v)))}]
                set chars [expr {max($chars, [string length $txt])}]
            }
            incr i
        }
        foreach x $xs { set chars [expr {max($chars, [string length $x])}] }
        set yc 1
        foreach y $ys { set yc [expr {max($yc, [string length $y])}] }
        lappend ychars $yc
        if {[dict get $p unit] ne ""} {
            if {$unit_from eq ""} {
                set unit [dict get $p unit]; set unit_from [dict get $p title]
            } elseif {[dict get $p unit] ne $unit} {
                return -code error "$what: unit \"[dict get $p unit]\" differs from \"$unit\" of panel \"$unit_from\" (the colour scale is shared)"
            }
        }
    }
    set panels $norm
    set limit [dict get $o -limit]
    if {$limit eq ""} {
        set limit [expr {$vmax > 0 ? $vmax : 1.0}]
    } elseif {![string is double -strict $limit] || !($limit > 0) || $limit == Inf} {
        return -code error "svg_heatmaps: -limit must be a positive number, got \"$limit\""
    }

    # Geometry: every cell has the same size (panels compare at a glance);
    # every grid slot has the size of the largest panel.
    set cw [expr {max(48, int(ceil($chars * 6.6)) + 12)}]; set ch 24
    set slot_w 0; set slot_h 0
    foreach p $panels yc $ychars {
        set nx [llength [dict get $p xs]]; set ny [llength [dict get $p ys]]
        set left [expr {22 + int(ceil($yc * 6.6)) + 8}]
        set tw [expr {[string length [dict get $p title]] * 7.5}]
        set xw [expr {$left + [string length [dict get $p xlabel]] * 7}]
        set slot_w [expr {max($slot_w, max($left + $nx * $cw, int(ceil($tw)), $xw) + 24)}]
        set slot_h [expr {max($slot_h, 26 + $ny * $ch + 40 + 14)}]
    }
    set n [llength $panels]
    set ncol [expr {min($cols, $n)}]; set nrow [expr {($n + $cols - 1) / $cols}]
    set mx 16; set top [expr {[dict get $o -title] eq "" ? 12 : 40}]
    # Legend labels: -format where it can print the limit (%d cannot print
    # 2.0 unless made an integer), else %.4g.
    set labels {}
    foreach x [list $limit 0 [expr {-$limit}]] {
        if {[catch {format $fmt $x} t] && ($x != round($x) || [catch {format $fmt [expr {round($x)}]} t])} {
            set t [format %.4g $x]
        }
        lappend labels $t
    }
    set lbl [expr {max([string length [lindex $labels 0]] + 1, [string length $unit]) * 7}]
    set legend_w [expr {16 + 8 + $lbl + 20}]
    set W [expr {$mx + $ncol * $slot_w + $legend_w + $mx}]
    set H [expr {$top + $nrow * $slot_h + 8}]

    # Compact output (a map of 16 panels of 7 x 7 stays a few tens of kB):
    # shared attributes sit on groups, integer coordinates, each panel's
    # cells drawn in a unit grid (scale) with one path per colour level,
    # the values in a group translated to the first cell's centre.
    set out {}
    lappend out "<svg xmlns=\"http://www.w3.org/2000/svg\" version=\"1.1\" width=\"$W\" height=\"$H\" viewBox=\"0 0 $W $H\" font-family=\"sans-serif\" font-size=\"11\">"
    lappend out "<rect width=\"$W\" height=\"$H\" fill=\"white\"/>"
    if {[dict get $o -title] ne ""} {
        lappend out "<text x=\"[expr {$W / 2}]\" y=\"24\" text-anchor=\"middle\" font-size=\"15\" font-weight=\"bold\">[xml [dict get $o -title]]</text>"
    }
    set k 0
    foreach p $panels yc $ychars {
        set ox [expr {$mx + ($k % $cols) * $slot_w}]
        set oy [expr {$top + ($k / $cols) * $slot_h}]
        incr k
        set xs [dict get $p xs]; set ys [dict get $p ys]
        # Panel coordinates: relative to the slot's corner.
        set gx [expr {22 + int(ceil($yc * 6.6)) + 8}]; set gy 26
        set gw [expr {[llength $xs] * $cw}]; set gh [expr {[llength $ys] * $ch}]
        lappend out "<g class=\"panel\" transform=\"translate($ox $oy)\">"
        lappend out "<text x=\"[expr {$gx + $gw / 2}]\" y=\"16\" text-anchor=\"middle\" font-size=\"13\" font-weight=\"bold\">[xml [dict get $p title]]</text>"
        # Cells: one path per colour level, a unit-high run per row of
        # neighbours on that level. Values: one text per row, a tspan each.
        set paths [dict create]
        set texts {}
        set i 0
        foreach row [dict get $p values] {
            set levels [lmap v $row { svg_level $v $limit }]
            set j 0
            while {$j < [llength $levels]} {
                set lv [lindex $levels $j]
                set n 1
                while {[lindex $levels $j+$n] eq $lv} { incr n }
                dict append paths $lv "M$j ${i}h${n}v1h-${n}z"
                incr j $n
            }
            set t "<text[expr {$i ? " y=\"[expr {$i * $ch}]\"" : ""}]>"
            set j 0
            foreach v $row lv $levels {
                set ink [expr {[svg_ink [svg_level_colour $lv]] eq "#ffffff" ? " fill=\"#ffffff\"" : ""}]
                append t "<tspan[expr {$j ? " x=\"[expr {$j * $cw}]\"" : ""}]$ink>[xml [svg_number $fmt $v]]</tspan>"
                incr j
            }
            lappend texts "$t</text>"
            incr i
        }
        lappend out "<g class=\"cells\" transform=\"translate($gx $gy) scale($cw $ch)\">"
        foreach lv [lsort -integer [dict keys $paths]] {
            lappend out "<path fill=\"[svg_level_colour $lv]\" d=\"[dict get $paths $lv]\"/>"
        }
        lappend out "</g>"
        set grid {}
        for {set j 1} {$j < [llength $xs]} {incr j} { append grid "M[expr {$gx + $j * $cw}] ${gy}v$gh" }
        for {set i 1} {$i < [llength $ys]} {incr i} { append grid "M$gx [expr {$gy + $i * $ch}]h$gw" }
        if {$grid ne ""} { lappend out "<path d=\"$grid\" stroke=\"#d0d0d0\" stroke-width=\"0.5\"/>" }
        lappend out "<rect x=\"$gx\" y=\"$gy\" width=\"$gw\" height=\"$gh\" fill=\"none\" stroke=\"#606060\"/>"
        lappend out "<g class=\"values\" text-anchor=\"middle\" transform=\"translate([expr {$gx + $cw / 2}] [expr {$gy + $ch / 2 + 4}])\">"
        lappend out {*}$texts "</g>"
        lappend out "<g text-anchor=\"end\">"
        set i 0
        foreach y $ys {
            lappend out "<text x=\"[expr {$gx - 6}]\" y=\"[expr {$gy + $i * $ch + $ch / 2 + 4}]\">[xml $y]</text>"
            incr i
        }
        lappend out "</g>" "<g text-anchor=\"middle\">"
        set j 0
        foreach x $xs {
            lappend out "<text x=\"[expr {$gx + $j * $cw + $cw / 2}]\" y=\"[expr {$gy + $gh + 14}]\">[xml $x]</text>"
            incr j
        }
        lappend out "<text x=\"[expr {$gx + $gw / 2}]\" y=\"[expr {$gy + $gh + 32}]\" font-style=\"italic\">[xml [dict get $p xlabel]]</text>"
        lappend out "<text font-style=\"italic\" transform=\"translate(12 [expr {$gy + $gh / 2}]) rotate(-90)\">[xml [dict get $p ylabel]]</text>"
        lappend out "</g>" "</g>"
    }
    # Colour bar: +limit on top, 0 in the middle, -limit at the bottom; one
    # band per colour level (the cells' colours are the bar's). Bands
    # rather than a gradient: every renderer shows the same.
    set bx [expr {$mx + $ncol * $slot_w + 8}]; set by [expr {$top + 42}]
    set bh [expr {max(100, min(220, $nrow * $slot_h - 70))}]
    set nl [expr {2 * [svg_levels] + 1}]
    lappend out "<g class=\"legend\">"
    if {$unit ne ""} {
        lappend out "<text x=\"$bx\" y=\"[expr {$by - 12}]\">[xml $unit]</text>"
    }
    lappend out "<g transform=\"translate($bx $by) scale(16 [format %.4g [expr {$bh / double($nl)}]])\">"
    for {set b 0} {$b < $nl} {incr b} {
        # Each band overlaps the next a little: no seam between them.
        lappend out "<path fill=\"[svg_level_colour [expr {[svg_levels] - $b}]]\" d=\"M0 ${b}h1v[expr {$b < $nl - 1 ? 1.1 : 1}]h-1z\"/>"
    }
    lappend out "</g>"
    lappend out "<rect x=\"$bx\" y=\"$by\" width=\"16\" height=\"$bh\" fill=\"none\" stroke=\"#606060\"/>"
    foreach f {0 0.5 1} v $labels {
        set ty [expr {$by + $f * $bh}]
        if {$f == 0} { set v +$v }
        lappend out "<path d=\"M[expr {$bx + 16}] ${ty}h4\" stroke=\"#606060\"/>"
        lappend out "<text x=\"[expr {$bx + 23}]\" y=\"[expr {$ty + 4}]\">[xml $v]</text>"
    }
    lappend out "</g>"
    lappend out "</svg>"
    return [join $out \n]\n
}

# svg_ticks lo hi ?count? -- "nice" axis ticks over lo..hi: the step is 1, 2
# or 5 times a power of ten, the one nearest (hi - lo) / count (default 5)
# on a log scale; the ticks are the step's multiples inside lo..hi (ends
# included). Each tick is printed to 12 digits, so 3 x 0.1 is 0.3. Result:
# {step {tick ...}}; an error unless lo < hi, both finite, count >= 1.
proc ::chargesheet::write::svg_ticks {lo hi {count 5}} {
    foreach v [list $lo $hi] {
        if {![string is double -strict $v] || $v != $v || abs($v) == Inf} {
            return -code error "svg_ticks: \"$v\" is not a finite number"
        }
    }
    if {!($lo < $hi)} { return -code error "svg_ticks: empty range $lo..$hi" }
    if {![string is integer -strict $count] || $count < 1} {
        return -code error "svg_ticks: count must be a positive integer, got \"$count\""
    }
    set raw [expr {(double($hi) - $lo) / $count}]
    set mag [expr {10.0 ** floor(log10($raw))}]
    set f [expr {$raw / $mag}]
    # Nearest on a log scale: the boundaries are the geometric means.
    set m [expr {$f < sqrt(2.0) ? 1 : ($f < sqrt(10.0) ? 2 : ($f < sqrt(50.0) ? 5 : 10))}]
    set step [expr {$m * $mag}]
    # A bound within 1e-9 steps of a multiple counts as that multiple.
    set k0 [expr {int(ceil($lo / $step - 1e-9))}]
    set k1 [expr {int(floor($hi / $step + 1e-9))}]
    set ticks {}
    for {set k $k0} {$k <= $k1} {incr k} {
        set t [format %.12g [expr {$k * $step}]]
        # No "-0".
        if {$t == 0} { set t 0 }
        lappend ticks $t
    }
    return [list [format %.12g $step] $ticks]
}

# svg_tick_label v step -- a tick printed with as many decimals as its step
# needs (step 0.5: "1.5"; step 50: "150"; step 0.02: "0.06").
proc ::chargesheet::write::svg_tick_label {v step} {
    set d [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    return [svg_number %.${d}f $v]
}

# svg_simplify pts tol -- the polyline pts ({x y ...}) less every point that
# lies within tol of the line its kept neighbours draw (Ramer-Douglas-
# Peucker): the ends are kept, and so is any point that changes the drawing
# by more than tol. Result: {x y ...}.
proc ::chargesheet::write::svg_simplify {pts tol} {
    set n [expr {[llength $pts] / 2}]
    if {$n < 3} { return $pts }
    set keep [lrepeat $n 0]
    lset keep 0 1; lset keep end 1
    set todo [list [list 0 [expr {$n - 1}]]]
    while {[llength $todo]} {
        lassign [lindex $todo end] a b
        set todo [lrange $todo 0 end-1]
        lassign [lrange $pts [expr {2 * $a}] [expr {2 * $a + 1}]] xa ya
        lassign [lrange $pts [expr {2 * $b}] [expr {2 * $b + 1}]] xb yb
        set dx [expr {$xb - $xa}]; set dy [expr {$yb - $ya}]
        set len [expr {hypot($dx, $dy)}]
        set far -1.0; set at -1
        for {set i [expr {$a + 1}]} {$i < $b} {incr i} {
            lassign [lrange $pts [expr {2 * $i}] [expr {2 * $i + 1}]] x y
            set d [expr {$len > 0 ? abs($dy * ($x - $xa) - $dx * ($y - $ya)) / $len : hypot($x - $xa, $y - $ya)}]
            if {$d > $far} { set far $d; set at $i }
        }
        if {$at >= 0 && $far > $tol} {
            lset keep $at 1
            lappend todo [list $a $at] [list $at $b]
        }
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $keep $i]} { lappend out {*}[lrange $pts [expr {2 * $i}] [expr {2 * $i + 1}]] }
    }
    return $out
}

# svg_line_panels panels -yrange {y0 y1} ?-guides {y ...}? ?-title T? ?-notes
# {LINE ...}? ?-legend {{label colour ?dash?} ...}? ?-columns N? -- small
# line plots side by side in one SVG, one per panel, on one y axis (-yrange,
# drawn once and used by every panel: the panels compare at a glance) and
# each on its own x axis. panels: list of dicts {title TEXT ?notes {LINE
# ...}? ?alert 0|1? xrange {x0 x1} series {{colour C ?dash D? points {x y
# ...}} ...} ?guides {y ...}? ?marks {{xa xb y TEXT ?below 0|1?} ...}?
# ?empty TEXT?}: title (bold) and notes above the plot, both red when
# alert; the axes are ticked at svg_ticks's round values (4 intervals);
# points outside the ranges are drawn on the frame; guides are dotted
# horizontal lines (-guides: in every panel); a mark is a thick short line
# from xa to xb at height y (a gap between two curves) with its text right
# of it, above the line or below it; empty is written in place of a plot
# with no series. -notes are lines under the title, -legend one line of
# line styles. Panels fill a grid of -columns (default 4). Result: the SVG
# text (SVG 1.1, no scripts, generic font).
proc ::chargesheet::write::svg_line_panels {panels args} {
    set a [::chargesheet::common::parse_key_args svg_line_panels $args {-yrange -guides -title -notes -legend -columns} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "svg_line_panels: unexpected argument(s) [dict get $a rest]"
    }
    set o [dict merge {-yrange "" -guides {} -title "" -notes {} -legend {} -columns 4} [dict get $a opts]]
    set cols [dict get $o -columns]
    if {![string is integer -strict $cols] || $cols < 1} {
        return -code error "svg_line_panels: -columns must be a positive integer, got \"$cols\""
    }
    if {![llength $panels]} { return -code error "svg_line_panels: no panels" }
    if {[llength [dict get $o -yrange]] != 2} { return -code error "svg_line_panels: -yrange {y0 y1} is required" }
    lassign [dict get $o -yrange] y0 y1
    # Slot and plot geometry (px): title and note lines above the frame
    # (as many as the panel with the most), tick labels left of it and under it.
    set lines 0
    foreach p $panels {
        if {![catch {dict size $p}] && [dict exists $p notes]} { set lines [expr {max($lines, [llength [dict get $p notes]])}] }
    }
    set gx 40; set gy [expr {24 + 13 * $lines}]; set gw 246; set gh 128
    set sw 300; set sh [expr {$gy + $gh + 32}]
    set n [llength $panels]
    set ncol [expr {min($cols, $n)}]; set nrow [expr {($n + $cols - 1) / $cols}]
    set mx 12
    set top [expr {12 + ([dict get $o -title] ne "" ? 22 : 0) + 15 * [llength [dict get $o -notes]] \
        + ([llength [dict get $o -legend]] ? 20 : 0)}]
    set W [expr {2 * $mx + $ncol * $sw}]
    set H [expr {$top + $nrow * $sh + 8}]
    set py [list apply {{y0 y1 gy gh y} {format %.1f [expr {$gy + $gh - ($y - $y0) / ($y1 - $y0) * $gh}]}} $y0 $y1 $gy $gh]
    set out {}
    lappend out "<svg xmlns=\"http://www.w3.org/2000/svg\" xmlns:xlink=\"http://www.w3.org/1999/xlink\" version=\"1.1\" width=\"$W\" height=\"$H\" viewBox=\"0 0 $W $H\" font-family=\"sans-serif\" font-size=\"10\">"
    # The shared y axis: frame, ticks, labels and guides, once.
    lappend out "<defs>" "<g id=\"yaxis\">"
    lappend out "<rect x=\"$gx\" y=\"$gy\" width=\"$gw\" height=\"$gh\" fill=\"none\" stroke=\"#606060\"/>"
    lassign [svg_ticks $y0 $y1 4] step ticks
    set marks ""; set yl {}
    foreach t $ticks {
        set y [{*}$py $t]
        append marks "M$gx ${y}h-4"
        lappend yl "<text x=\"[expr {$gx - 6}]\" y=\"[expr {$y + 3.5}]\">[svg_tick_label $t $step]</text>"
    }
    lappend out "<path d=\"$marks\" stroke=\"#606060\"/>" "<g text-anchor=\"end\">" {*}$yl "</g>"
    set guides ""
    foreach g [dict get $o -guides] { append guides "M$gx [{*}$py $g]h$gw" }
    if {$guides ne ""} {
        lappend out "<path d=\"$guides\" stroke=\"#909090\" stroke-width=\"0.7\" stroke-dasharray=\"1,2\"/>"
    }
    lappend out "</g>" "</defs>"
    lappend out "<rect width=\"$W\" height=\"$H\" fill=\"white\"/>"
    set y 12
    if {[dict get $o -title] ne ""} {
        incr y 14
        lappend out "<text x=\"$mx\" y=\"$y\" font-size=\"15\" font-weight=\"bold\">[xml [dict get $o -title]]</text>"
        incr y 8
    }
    foreach line [dict get $o -notes] {
        incr y 13
        lappend out "<text x=\"$mx\" y=\"$y\" font-size=\"11\">[xml $line]</text>"
        incr y 2
    }
    if {[llength [dict get $o -legend]]} {
        incr y 14
        set x $mx
        lappend out "<g font-size=\"11\">"
        foreach l [dict get $o -legend] {
            lassign $l label colour dash
            set d [expr {$dash ne "" ? " stroke-dasharray=\"$dash\"" : ""}]
            lappend out "<path d=\"M$x [expr {$y - 4}]h24\" stroke=\"$colour\" stroke-width=\"2\"$d/>"
            lappend out "<text x=\"[expr {$x + 30}]\" y=\"$y\">[xml $label]</text>"
            incr x [expr {30 + int(ceil([string length $label] * 6.2)) + 24}]
        }
        lappend out "</g>"
    }
    set k 0
    foreach p $panels {
        if {[catch {dict size $p}] || ![dict exists $p title]} {
            return -code error "svg_line_panels: panel #[expr {$k + 1}] is not a dict with a title"
        }
        set p [dict merge {notes {} alert 0 series {} guides {} marks {} empty "" xrange {0 1}} $p]
        set ox [expr {$mx + ($k % $cols) * $sw}]
        set oy [expr {$top + ($k / $cols) * $sh}]
        incr k
        lappend out "<g class=\"panel\" transform=\"translate($ox $oy)\">"
        set ink [expr {[dict get $p alert] ? " fill=\"#b2182b\"" : ""}]
        lappend out "<text x=\"4\" y=\"13\" font-size=\"11\" font-weight=\"bold\"$ink>[xml [dict get $p title]]</text>"
        set y 13
        foreach line [dict get $p notes] {
            incr y 13
            lappend out "<text x=\"4\" y=\"$y\"$ink>[xml $line]</text>"
        }
        lappend out "<use xlink:href=\"#yaxis\"/>"
        if {![llength [dict get $p series]]} {
            lappend out "<text x=\"[expr {$gx + $gw / 2}]\" y=\"[expr {$gy + $gh / 2}]\" text-anchor=\"middle\">[xml [dict get $p empty]]</text>" "</g>"
            continue
        }
        lassign [dict get $p xrange] x0 x1
        # Panel coordinates, one decimal.
        set px [list apply {{x0 x1 gx gw x} {format %.1f [expr {$gx + ($x - $x0) / ($x1 - $x0) * $gw}]}} $x0 $x1 $gx $gw]
        # The x axis: one path of tick marks, the labels in a group.
        set marks ""
        set xl {}
        lassign [svg_ticks $x0 $x1 4] step ticks
        foreach t $ticks {
            set x [{*}$px $t]
            append marks "M$x [expr {$gy + $gh}]v4"
            lappend xl "<text x=\"$x\">[svg_tick_label $t $step]</text>"
        }
        lappend out "<path d=\"$marks\" stroke=\"#606060\"/>"
        lappend out "<g text-anchor=\"middle\" transform=\"translate(0 [expr {$gy + $gh + 14}])\">" {*}$xl "</g>"
        set guides ""
        foreach g [dict get $p guides] { append guides "M$gx [{*}$py $g]h$gw" }
        if {$guides ne ""} {
            lappend out "<path d=\"$guides\" stroke=\"#909090\" stroke-width=\"0.7\" stroke-dasharray=\"1,2\"/>"
        }
        # The curves, clipped by the frame (no clipPath: the caller's
        # points lie in the ranges, less a point at either end).
        # A curve keeps the points that change its drawing by more than
        # 0.3 px (svg_simplify): a few dozen per edge, the report stays small.
        lappend out "<g fill=\"none\" stroke-width=\"1.5\">"
        foreach s [dict get $p series] {
            set pts {}
            foreach {x y} [dict get $s points] {
                set x [expr {min(max($x, $x0), $x1)}]; set y [expr {min(max($y, $y0), $y1)}]
                lappend pts [{*}$px $x] [{*}$py $y]
            }
            set pts [lmap {x y} [svg_simplify $pts 0.3] { string cat $x , $y }]
            set d [expr {[dict exists $s dash] ? " stroke-dasharray=\"[dict get $s dash]\"" : ""}]
            lappend out "<polyline stroke=\"[dict get $s colour]\"$d points=\"[join $pts { }]\"/>"
        }
        lappend out "</g>"
        if {[llength [dict get $p marks]]} {
            set lines ""; set texts {}
            foreach m [dict get $p marks] {
                lassign $m xa xb y text below
                set xa [{*}$px $xa]; set xb [{*}$px $xb]; set yy [{*}$py $y]
                append lines "M$xa ${yy}H$xb"
                lappend texts "<text x=\"[format %.1f [expr {max($xa, $xb) + 5}]]\" y=\"[format %.1f [expr {$yy + ($below eq "1" ? 11 : -3)}]]\">[xml $text]</text>"
            }
            lappend out "<path class=\"marks\" d=\"$lines\" stroke=\"#000000\" stroke-width=\"3\" stroke-linecap=\"round\"/>" {*}$texts
        }
        lappend out "</g>"
    }
    lappend out "</svg>"
    return [join $out \n]\n
}
