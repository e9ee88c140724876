# chargesheet::write SVG histograms -- relative errors against a bound, one
# small histogram per table kind, stacked on one x range (svg.tcl's style).

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::write {}

# histogram_steps x w -- ceil(x / w), a quotient within 1e-9 of a whole
# number taken as that number (0.06 / 0.02 is 3, not 3.0000000000000004).
proc ::chargesheet::write::histogram_steps {x w} {
    set q [expr {double($x) / $w}]
    if {abs($q - round($q)) < 1e-9} { return [expr {int(round($q))}] }
    return [expr {int(ceil($q))}]
}

# histogram_bin e w -- floor(e / w) with the same snapping: a value on an
# edge belongs to the bin above it.
proc ::chargesheet::write::histogram_bin {e w} {
    set q [expr {double($e) / $w}]
    if {abs($q - round($q)) < 1e-9} { return [expr {int(round($q))}] }
    return [expr {int(floor($q))}]
}

# histogram_bins errors width ?reach? -- fixed-width bins over the range
# symmetric around 0 that covers every error and +-reach (default 0), with
# 0 on an edge and at least one bin a side. Each bin holds its lower edge;
# the last also its upper edge. Result: dict {edges {e0 .. eN} counts
# {c1 .. cN}}, the edges printed to 12 digits.
proc ::chargesheet::write::histogram_bins {errors width {reach 0}} {
    foreach v [list $width $reach] {
        if {![string is double -strict $v] || $v != $v || abs($v) == Inf} {
            return -code error "histogram_bins: width and reach must be finite numbers, got \"$v\""
        }
    }
    if {!($width > 0)} { return -code error "histogram_bins: width must be positive, got \"$width\"" }
    set top [expr {abs(double($reach))}]
    foreach e $errors {
        if {![string is double -strict $e] || $e != $e || abs($e) == Inf} {
            return -code error "histogram_bins: \"$e\" is not a finite number"
        }
        set top [expr {max($top, abs(double($e)))}]
    }
    set k [expr {max(1, [histogram_steps $top $width])}]
    set n [expr {2 * $k}]
    set edges {}
    for {set i -$k} {$i <= $k} {incr i} { lappend edges [format %.12g [expr {$i * double($width)}]] }
    set counts [lrepeat $n 0]
    foreach e $errors {
        set i [expr {min([histogram_bin $e $width] + $k, $n - 1)}]
        if {$i < 0} { return -code error "histogram_bins: $e below the range (bug)" }
        lset counts $i [expr {[lindex $counts $i] + 1}]
    }
    return [dict create edges $edges counts $counts]
}

# histogram_width bound reach -- the bin width for errors reaching +-reach:
# bound / 5 while that makes at most 60 bins, else the bound (both keep the
# bound on an edge); past 30 bounds a side, the smallest whole multiple of
# the bound that makes at most 60 bins (the bound then inside a bin).
proc ::chargesheet::write::histogram_width {bound reach} {
    set w [expr {$bound / 5.0}]
    if {[histogram_steps $reach $w] <= 30} { return $w }
    set n [histogram_steps $reach $bound]
    return [expr {$bound * max(1, int(ceil($n / 30.0)))}]
}

# histogram_pct v fmt -- v (a fraction) as a percentage printed with fmt,
# a zero without its sign.
proc ::chargesheet::write::histogram_pct {v fmt} {
    set t [format $fmt [expr {$v * 100.0}]]
    if {[regexp {^[-+][0.]+$} $t]} { set t [string range $t 1 end] }
    return $t
}

# svg_histogram panels ?-title T? ?-xlabel X? ?-width W? ?-height H? -- one
# histogram of relative errors per panel, stacked, on one x range. panels:
# list of dicts {label TEXT errors {e ..} median M bound B ?note TEXT?}, the
# errors, median and bound as signed fractions (0.05 is 5 %). Dashed lines
# at -+bound, a solid one at the median (where its value is); each bar's
# count above it; the label, point count and "K of N within +-B %" (|e| <=
# B) on top. Bins: histogram_width of the smallest bound and the largest
# |error|, |median| or bound of all panels. An empty errors list, a value
# that is not a finite number or a bound <= 0 is an error naming the panel.
# Result: the SVG text (SVG 1.1, ASCII, no scripts, generic font).
proc ::chargesheet::write::svg_histogram {panels args} {
    set a [::chargesheet::common::parse_key_args svg_histogram $args \
        {-title -xlabel -width -height} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "svg_histogram: unexpected argument(s) [dict get $a rest]"
    }
    set o [dict merge {-title "" -xlabel "relative error (%)" -width 640 -height ""} [dict get $a opts]]
    foreach {opt least} {-width 240 -height 0} {
        set v [dict get $o $opt]
        if {$opt eq "-height" && $v eq ""} continue
        if {![string is integer -strict $v] || $v <= $least} {
            return -code error "svg_histogram: $opt must be an integer above $least, got \"$v\""
        }
    }
    if {![llength $panels]} { return -code error "svg_histogram: no panels" }
    set fin {apply {{v} {expr {[string is double -strict $v] && $v == $v && abs($v) != Inf}}}}
    set reach 0.0; set bmin Inf; set k 0
    foreach p $panels {
        incr k
        if {[catch {dict size $p}] || ![dict exists $p label]} {
            return -code error "svg_histogram: panel #$k is not a dict with a label"
        }
        set what "svg_histogram: panel \"[dict get $p label]\""
        ::chargesheet::common::require_keys $what $p {errors median bound}
        set b [dict get $p bound]
        if {![{*}$fin $b] || $b <= 0} {
            return -code error "$what: bound must be a positive fraction, got \"$b\""
        }
        if {![llength [dict get $p errors]]} {
            return -code error "$what: no errors (nothing compared is no histogram)"
        }
        foreach e [dict get $p errors] {
            if {![{*}$fin $e]} { return -code error "$what: error value \"$e\" is not a finite number" }
            set reach [expr {max($reach, abs(double($e)))}]
        }
        set m [dict get $p median]
        if {![{*}$fin $m]} { return -code error "$what: median \"$m\" is not a finite number" }
        set reach [expr {max($reach, abs(double($m)), double($b))}]
        set bmin [expr {min($bmin, double($b))}]
    }
    set w [histogram_width $bmin $reach]

    # Geometry: one slot per panel (head, plot, axis); the x range is shared.
    set W [dict get $o -width]; set n [llength $panels]
    set ml 56; set mr 24; set pw [expr {$W - $ml - $mr}]
    set top [expr {[dict get $o -title] eq "" ? 12 : 40}]
    set head 30; set axis 30; set foot 28
    if {[dict get $o -height] eq ""} {
        set ph 110
    } else {
        set ph [expr {max(40, ([dict get $o -height] - $top - $foot) / $n - $head - $axis)}]
    }
    set slot [expr {$head + $ph + $axis}]
    set H [expr {[dict get $o -height] eq "" ? $top + $n * $slot + $foot : [dict get $o -height]}]
    set R [expr {[histogram_steps $reach $w] * $w}]
    set sx [list apply {{R ml pw v} {format %.1f [expr {$ml + ($v + $R) / (2.0 * $R) * $pw}]}} $R $ml $pw]
    # Ticks: the first step of bound/5, bound/2, bound, 2, 5, 10 x bound ...
    # that gives at most 12 intervals (the bound is always a tick).
    set steps [list [expr {$bmin / 5.0}] [expr {$bmin / 2.0}]]
    for {set f 1} {$f < 1e12} {set f [expr {$f * 10}]} {
        foreach g {1 2 5} { lappend steps [expr {$bmin * $f * $g}] }
    }
    foreach ts $steps { if {[histogram_steps [expr {2 * $R}] $ts] <= 12} break }

    set out {}
    lappend out "<svg xmlns=\"http://www.w3.org/2000/svg\" version=\"1.1\" width=\"$W\" height=\"$H\" viewBox=\"0 0 $W $H\" font-family=\"sans-serif\" font-size=\"11\">"
    lappend out "<rect width=\"$W\" height=\"$H\" fill=\"white\"/>"
    if {[dict get $o -title] ne ""} {
        lappend out "<text x=\"[expr {$W / 2}]\" y=\"24\" text-anchor=\"middle\" font-size=\"15\" font-weight=\"bold\">[xml [dict get $o -title]]</text>"
    }
    set k 0
    foreach p $panels {
        set oy [expr {$top + $k * $slot}]
        incr k
        set errors [dict get $p errors]; set b [dict get $p bound]; set m [dict get $p median]
        set bins [histogram_bins $errors $w $R]
        set within 0
        foreach e $errors { if {abs($e) <= $b} { incr within } }
        set bt [histogram_pct $b %.4g]
        set y0 $head; set y1 [expr {$head + $ph}]
        lappend out "<g class=\"panel\" transform=\"translate(0 $oy)\">"
        set note [expr {[dict exists $p note] && [dict get $p note] ne ""
            ? "<tspan fill=\"#606060\"> ([xml [dict get $p note]])</tspan>" : ""}]
        lappend out "<text x=\"$ml\" y=\"18\"><tspan font-weight=\"bold\">[xml [dict get $p label]]</tspan>: [llength $errors] points$note</text>"
        lappend out "<text class=\"within\" x=\"[expr {$ml + $pw}]\" y=\"18\" text-anchor=\"end\">$within of [llength $errors] within &#177;$bt %</text>"
        # Bars: the tallest reaches 18 px below the frame's top (its count above it).
        set cmax [tcl::mathfunc::max {*}[dict get $bins counts]]
        set bars {}; set texts {}
        foreach c [dict get $bins counts] lo [lrange [dict get $bins edges] 0 end-1] hi [lrange [dict get $bins edges] 1 end] {
            if {$c == 0} continue
            set xa [{*}$sx $lo]; set xb [{*}$sx $hi]
            set h [format %.1f [expr {double($c) / $cmax * ($ph - 18)}]]
            lappend bars "<rect x=\"$xa\" y=\"[format %.1f [expr {$y1 - $h}]]\" width=\"[format %.1f [expr {max(0.5, $xb - $xa - 1)}]]\" height=\"$h\"/>"
            lappend texts "<text x=\"[format %.1f [expr {($xa + $xb) / 2.0}]]\" y=\"[format %.1f [expr {$y1 - $h - 3}]]\">$c</text>"
        }
        lappend out "<g class=\"bars\" fill=\"#8fa8d0\">" {*}$bars "</g>"
        lappend out "<g class=\"counts\" text-anchor=\"middle\" font-size=\"10\">" {*}$texts "</g>"
        lappend out "<rect class=\"plot\" x=\"$ml\" y=\"$y0\" width=\"$pw\" height=\"$ph\" fill=\"none\" stroke=\"#606060\"/>"
        # Bound lines, dashed, labelled once beside +bound; the median solid.
        foreach v [list [expr {-$b}] $b] {
            lappend out "<line class=\"bound\" x1=\"[{*}$sx $v]\" y1=\"$y0\" x2=\"[{*}$sx $v]\" y2=\"$y1\" stroke=\"#b2182b\" stroke-dasharray=\"5,3\"/>"
        }
        set xb [{*}$sx $b]
        set side [expr {$xb + 90 > $ml + $pw ? "x=\"[expr {$xb - 3}]\" text-anchor=\"end\"" : "x=\"[expr {$xb + 3}]\""}]
        lappend out "<text $side y=\"[expr {$y0 + 12}]\" fill=\"#b2182b\">bound &#177;$bt %</text>"
        set xm [{*}$sx $m]
        lappend out "<line class=\"median\" x1=\"$xm\" y1=\"$y0\" x2=\"$xm\" y2=\"$y1\" stroke=\"#1a1a1a\" stroke-width=\"1.5\"/>"
        set side [expr {$m < 0 ? "x=\"[expr {$xm - 3}]\" text-anchor=\"end\"" : "x=\"[expr {$xm + 3}]\""}]
        lappend out "<text class=\"median\" $side y=\"[expr {$y0 + 26}]\">median [histogram_pct $m %+.1f] %</text>"
        # The x axis: ticks in percent.
        set ticks {}
        set nt [expr {int(floor($R / $ts + 1e-9))}]
        for {set j -$nt} {$j <= $nt} {incr j} {
            set xt [{*}$sx [expr {$j * $ts}]]
            lappend ticks "<path d=\"M$xt ${y1}v4\" stroke=\"#606060\"/>" \
                "<text x=\"$xt\" y=\"[expr {$y1 + 16}]\">[histogram_pct [expr {$j * $ts}] %.4g]</text>"
        }
        lappend out "<g class=\"ticks\" text-anchor=\"middle\">" {*}$ticks "</g>" "</g>"
    }
    lappend out "<text x=\"[expr {$ml + $pw / 2}]\" y=\"[expr {$H - 10}]\" text-anchor=\"middle\" font-style=\"italic\">[xml [dict get $o -xlabel]]</text>"
    lappend out "</svg>"
    return [join $out \n]\n
}
