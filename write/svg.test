package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

package require chargesheet::write

# The SVG is read back by a small XML reader in Tcl (xml_tree: balanced
# tags, quoted attributes, only the five entities and character references,
# one root), which needs nothing installed; where tdom or Python's
# xml.etree (PYTHON_EXE or python3) is at hand, it parses the text too, and
# either rejects ill-formed XML.
set py ""
foreach c [list [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}] python3] {
    if {$c ne "" && [auto_execok $c] ne ""} { set py $c; break }
}

# xml_text s -- character data with its entities replaced; error on a bare
# & or <.
proc xml_text {s} {
    if {[regexp {<|&(?!(?:amp|lt|gt|quot|apos|#[0-9]+|#x[0-9a-fA-F]+);)} $s]} {
        error "xml: bare & or < in \"$s\""
    }
    return [string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $s]
}

# xml_tree text -- the element tree: {tag attrs kids text}, attrs a dict,
# kids the child elements in order, text the element's own character data.
proc xml_tree {text} {
    set stack [list [list "" {} {} ""]]
    foreach tok [regexp -all -inline {<[^>]*>|[^<]+} $text] {
        if {[string index $tok 0] ne "<"} {
            set top [lindex $stack end]
            lset stack end 3 "[lindex $top 3][xml_text $tok]"
            continue
        }
        if {[regexp {^</([\w:.-]+)\s*>$} $tok -> name]} {
            set node [lindex $stack end]
            if {[llength $stack] < 2 || [lindex $node 0] ne $name} { error "xml: </$name> closes [lindex $node 0]" }
            set stack [lrange $stack 0 end-1]
            lset stack end 2 [concat [lindex $stack end 2] [list $node]]
            continue
        }
        if {![regexp {^<([\w:.-]+)((?:\s+[\w:.-]+="[^"]*")*)\s*(/?)>$} $tok -> name attrs empty]} {
            error "xml: malformed tag $tok"
        }
        set a [dict create]
        foreach {- k v} [regexp -all -inline {([\w:.-]+)="([^"]*)"} $attrs] {
            if {[dict exists $a $k]} { error "xml: attribute $k twice in $tok" }
            dict set a $k [xml_text $v]
        }
        set node [list $name $a {} ""]
        if {$empty eq "/"} {
            lset stack end 2 [concat [lindex $stack end 2] [list $node]]
        } else {
            lappend stack $node
        }
    }
    if {[llength $stack] != 1} { error "xml: <[lindex $stack end 0]> not closed" }
    set roots [lindex $stack 0 2]
    if {[llength $roots] != 1 || [string trim [lindex $stack 0 3]] ne ""} { error "xml: not one root element" }
    return [lindex $roots 0]
}

# xml_check svg -- error unless tdom or Python (whichever is at hand) parses svg.
proc xml_check {svg} {
    if {![catch {package require tdom}]} {
        [dom parse $svg] delete
        return
    }
    if {$::py eq ""} return
    set ch [open |[list $::py -c {import sys, xml.etree.ElementTree as E; E.fromstring(sys.stdin.buffer.read())} 2>@1] r+]
    fconfigure $ch -encoding utf-8 -translation lf
    puts -nonewline $ch $svg
    chan close $ch write
    set text [read $ch]
    if {[catch {close $ch}]} { error "parse_svg: not well-formed XML: $text" }
}

# kids node tag ?class? -- the children of node with that tag (and class).
proc kids {node tag {class *}} {
    lmap k [lindex $node 2] {
        expr {[lindex $k 0] eq $tag && [string match $class [expr {[dict exists [lindex $k 1] class] ? [dict get [lindex $k 1] class] : ""}]] ? $k : [continue]}
    }
}

# parse_svg svg -- {root-tag {title fill ink text fill ink text ...} ...}: one
# element per panel, a triple per cell in row order: the fill of its run in
# the panel's cells paths, the ink and text of its value. Error if not XML.
proc parse_svg {svg} {
    set root [xml_tree $svg]
    xml_check $svg
    set out [list [lindex $root 0]]
    foreach g [kids $root g panel] {
        set row [list [lindex [lindex $g 2] 0 3]]
        set fill [dict create]
        foreach p [kids [lindex [kids $g g cells] 0] path] {
            foreach {- x y n} [regexp -all -inline {M(\d+) (\d+)h(\d+)v1h-\d+z} [dict get [lindex $p 1] d]] {
                for {set k 0} {$k < $n} {incr k} { dict set fill [list $y [expr {$x + $k}]] [dict get [lindex $p 1] fill] }
            }
        }
        set i 0
        foreach t [kids [lindex [kids $g g values] 0] text] {
            set j 0
            foreach s [kids $t tspan] {
                set ink [expr {[dict exists [lindex $s 1] fill] ? [dict get [lindex $s 1] fill] : "#000000"}]
                set f [expr {[dict exists $fill [list $i $j]] ? [dict get $fill [list $i $j]] : "none"}]
                lappend row $f $ink [lindex $s 3]
                incr j
            }
            incr i
        }
        if {[dict size $fill] != ([llength $row] - 1) / 3} { error "parse_svg: [dict size $fill] cells for [expr {([llength $row] - 1) / 3}] values" }
        lappend out $row
    }
    return $out
}
# cells panel -- the {fill ink text} triples of one parsed panel.
proc cells {p} {
    set out {}
    foreach {f i t} [lrange $p 1 end] { lappend out [list $f $i $t] }
    return $out
}
proc panel {title xs ys values {unit fF}} {
    return [dict create title $title xlabel "output load" ylabel "input transition" \
        xs $xs ys $ys values $values unit $unit]
}

set A [panel "A rise" {"1.2 fF" "4.5 fF" "9.2 fF"} {"10 ps" "150 ps"} {{0.41 0 -0.05} {0.09 -0.11 0.2}}]
set B [panel "A fall" {"1.2 fF" "9.2 fF"} {"10 ps" "40 ps" "150 ps"} {{0.52 0.4} {0.02 -2.0} {1.0 -0.25}}]
set C [panel {odd <&> "title"} {x} {y} {{0.5}}]
set svg [::chargesheet::write::svg_heatmaps [list $A $B $C] -title {Miller <C> & "cap"}]
set parsed [parse_svg $svg]

test svg-reader-1 {the reader rejects ill-formed XML (so the checks below have teeth)} -body {
    list [catch {parse_svg {<svg xmlns="http://www.w3.org/2000/svg"><text>a & b</text></svg>}}] \
        [catch {parse_svg {<svg xmlns="http://www.w3.org/2000/svg"><g></svg>}}]
} -result {1 1}

test svg-heatmaps-1 {well-formed XML with an svg root, one panel group per panel} -body {
    list [lindex $parsed 0] [llength [lrange $parsed 1 end]] [string match "<svg *" $svg]
} -result {svg 3 1}

test svg-heatmaps-2 {one cell rect per value per panel, in panel order} -body {
    lmap p [lrange $parsed 1 end] { llength [cells $p] }
} -result {6 6 1}

test svg-heatmaps-3 {the zero value is white} -body {
    join [lindex [cells [lindex $parsed 1]] 1]
} -result {#ffffff #000000 0.00}

test svg-heatmaps-4 {the largest |value| over all panels gets the full colour; the scale is shared and symmetric} -body {
    set b [cells [lindex $parsed 2]]
    # -2.0 is the limit: full blue; +1.0 is half way to red; 0.5 in panel C a quarter.
    join [list [lindex $b 3 0] [lindex $b 4 0] [lindex [cells [lindex $parsed 3]] 0 0] \
        [::chargesheet::write::svg_diverging 2.0 2.0] [::chargesheet::write::svg_diverging -9 2.0]]
} -result {#2166ac #d98c95 #ecc5ca #b2182b #2166ac}

test svg-heatmaps-5 {-limit forces the scale: -2.0 at limit 4 is half blue, values beyond clamp} -body {
    set p [parse_svg [::chargesheet::write::svg_heatmaps [list $B] -limit 4]]
    set q [parse_svg [::chargesheet::write::svg_heatmaps [list $B] -limit 0.5]]
    join [list [lindex [cells [lindex $p 1]] 3 0] [lindex [cells [lindex $q 1]] 3 0] [lindex [cells [lindex $q 1]] 0 0]]
} -result {#90b3d6 #2166ac #b2182b}

test svg-heatmaps-6 {every number is printed in its cell with -format (default %.2f)} -body {
    set got {}
    foreach p [lrange $parsed 1 end] { lappend got [lmap c [cells $p] { lindex $c 2 }] }
    set p3 [parse_svg [::chargesheet::write::svg_heatmaps [list $A] -format %.3g]]
    lappend got [lmap c [cells [lindex $p3 1]] { lindex $c 2 }]
} -result {{0.41 0.00 -0.05 0.09 -0.11 0.20} {0.52 0.40 0.02 -2.00 1.00 -0.25} 0.50 {0.41 0 -0.05 0.09 -0.11 0.2}}

test svg-heatmaps-6a {a small negative value that prints as zero prints without its sign} -body {
    lmap c [cells [lindex [parse_svg [::chargesheet::write::svg_heatmaps [list [panel Z {a b c} {r} {{-0.0004 -0.004 0.0}}]] -format %.3f]] 1]] { lindex $c 2 }
} -result {0.000 -0.004 0.000}

test svg-heatmaps-6b {-format %d with integer values: cells and legend both print} -body {
    set s [::chargesheet::write::svg_heatmaps [list [panel I {a b} {r} {{-3 2}}]] -format %d]
    set leg [string range $s [string first {<g class="legend">} $s] end]
    list [lmap c [cells [lindex [parse_svg $s] 1]] { lindex $c 2 }] \
        [regexp {>\+3</text>} $leg] [regexp {>0</text>} $leg] [regexp {>-3</text>} $leg]
} -result {{-3 2} 1 1 1}

test svg-heatmaps-7 {text colour is readable on its fill: white on the full colours, black on light ones} -body {
    join [lmap c [cells [lindex $parsed 2]] { lindex $c 1 }]
} -result {#000000 #000000 #000000 #ffffff #000000 #000000}

test svg-heatmaps-8 {text is XML-escaped: titles, tick labels and the unit read back as given} -body {
    set s [::chargesheet::write::svg_heatmaps [list [panel {a<b & "c"} {x<1} {y&2} {{1}} {f<F>}]] -title {T <&> "q"}]
    list [lindex [parse_svg $s] 1 0] [regexp -all {T &lt;&amp;&gt; &quot;q&quot;|>x&lt;1<|>y&amp;2<|>f&lt;F&gt;<} $s]
} -result {{a<b & "c"} 4}

test svg-heatmaps-9 {plain SVG: no script, no external reference, generic font only} -body {
    list [regexp -nocase {<script|href|@import|url\(|@font-face|onload|onclick} $svg] \
        [regexp {font-family="sans-serif"} $svg] [regexp {version="1.1"} $svg]
} -result {0 1 1}

test svg-heatmaps-10 {colour bar legend: +limit, 0, -limit and the unit; title on top} -body {
    set leg [string range $svg [string first {<g class="legend">} $svg] end]
    list [regexp {>\+2.00</text>} $leg] [regexp {>0.00</text>} $leg] [regexp {>-2.00</text>} $leg] \
        [regexp {>fF</text>} $leg] [regexp {Miller &lt;C&gt; &amp; &quot;cap&quot;} $svg]
} -result {1 1 1 1 1}

test svg-heatmaps-11 {-columns lays the panels out in a grid: one column is narrower and taller} -body {
    regexp {width="(\d+)" height="(\d+)"} [::chargesheet::write::svg_heatmaps [list $A $B $C] -columns 1] -> w1 h1
    regexp {width="(\d+)" height="(\d+)"} [::chargesheet::write::svg_heatmaps [list $A $B $C] -columns 3] -> w3 h3
    regexp {width="(\d+)" height="(\d+)"} $svg -> w2 h2
    list [expr {$w1 < $w2 && $w2 < $w3}] [expr {$h1 > $h2 && $h2 > $h3}]
} -result {1 1}

# cell_width svg -- the cell width of the first panel (its cells group's scale).
proc cell_width {svg} {
    regexp {<g class="cells" transform="translate\([0-9]+ [0-9]+\) scale\(([0-9]+) [0-9]+\)">} $svg -> cw
    return $cw
}

test svg-heatmaps-width {the value column is as wide as the widest printed value (10 characters: 78 px), whether it comes first or last among values of 5; fails when max becomes min (the width of one character, 48 px)} -body {
    lmap row {{123456.789 1 2} {1 2 123456.789}} {
        cell_width [::chargesheet::write::svg_heatmaps [list [panel W {a b c} {r} [list $row]]] -format %.3f]
    }
} -result {78 78}

test svg-heatmaps-12 {a value row count that does not match ys is an error naming the panel} -body {
    ::chargesheet::write::svg_heatmaps [list $A [panel "B short" {a b} {r s t} {{1 2} {3 4}}]]
} -returnCodes error -result {svg_heatmaps: panel "B short": 2 value rows for 3 ys}

test svg-heatmaps-13 {a row whose length does not match xs is an error naming the panel and the row} -body {
    ::chargesheet::write::svg_heatmaps [list [panel "B ragged" {a b} {r s} {{1 2} {3}}]]
} -returnCodes error -result {svg_heatmaps: panel "B ragged": row 1 (s) has 1 values for 2 xs}

test svg-heatmaps-14 {a non-number (or NaN/Inf) is an error naming the panel} -body {
    list [catch {::chargesheet::write::svg_heatmaps [list [panel "B text" {a b} {r} {{1 x}}]]} e1] $e1 \
        [catch {::chargesheet::write::svg_heatmaps [list [panel "B nan" {a} {r} {{NaN}}]]} e2] $e2
} -result {1 {svg_heatmaps: panel "B text": "x" in row 0 (r) is not a finite number} 1 {svg_heatmaps: panel "B nan": "NaN" in row 0 (r) is not a finite number}}

test svg-heatmaps-15 {other bad input: no panels, missing keys, units that differ, bad options} -body {
    set r {}
    foreach call [list {{}} \
            [list [list [dict create title P xs a ys b]]] \
            [list [list $A [panel "B pF" {a} {r} {{1}} pF]]] \
            [list [list $A] -columns 0] [list [list $A] -limit -1] [list [list $A] -format %d] \
            [list [list $A] -width 5]] {
        catch {::chargesheet::write::svg_heatmaps {*}$call} e
        lappend r $e
    }
    join $r \n
} -result {svg_heatmaps: no panels
svg_heatmaps: panel "P": missing values
svg_heatmaps: panel "B pF": unit "pF" differs from "fF" of panel "A rise" (the colour scale is shared)
svg_heatmaps: -columns must be a positive integer, got "0"
svg_heatmaps: -limit must be a positive number, got "-1"
svg_heatmaps: panel "A rise": -format "%d" cannot print 0.41: expected integer but got "0.41"
svg_heatmaps: unknown option -width (known: -title -columns -limit -format)}

test svg-heatmaps-16 {all values zero: every cell white, no division by zero} -body {
    join [lsort -unique [lmap c [cells [lindex [parse_svg [::chargesheet::write::svg_heatmaps \
        [list [panel Z {a b} {r} {{0 0.0}}]]]] 1]] { lindex $c 0 }]]
} -result {#ffffff}

test svg-plot-1 {svg_plot still writes a well-formed line plot} -body {
    set s [::chargesheet::write::svg_plot [list \
        [dict create label "cell <A>" colour "#1f5fbf" points {0 0 1 0.9 2 1.8}] \
        [dict create label written colour "#d04020" dash "6,3" points {0 0 1 1 2 1.7}]] \
        -title "replay & check" -xlabel "time (ps)" -ylabel V]
    list [lindex [parse_svg $s] 0] [regexp -all {<polyline } $s] [regexp {cell &lt;A&gt;} $s] \
        [catch {::chargesheet::write::svg_plot {}} e] $e
} -result {svg 2 1 1 {svg_plot: no points}}

# --- The largest Miller map --------------------------------------------
# cs_aoi22_1's Miller part as the main job measured it at tt (16 panels of
# 7 x 7, the largest map the library has; tests/cases/report/ says how it
# was taken), drawn by the report's own writer. Not a golden of the SVG:
# the test reads the SVG back and checks it against its input.
package require chargesheet::flow
set case [source [file join [file dirname [info script]] .. tests cases report miller_cs_aoi22_1.tcl]]
set mresult [dict create cells [dict create cs_aoi22_1 [dict create receiver [dict get $case receiver]]]]
set msvg [::chargesheet::flow::miller_svg $mresult cs_aoi22_1]
set mparsed [parse_svg $msvg]

test svg-miller-1 {the map of the largest cell is under 60 kB and well-formed, one panel per pin, edge and window} -body {
    list [expr {[string length [encoding convertto utf-8 $msvg]] < 60 * 1024}] [lindex $mparsed 0] [llength $mparsed]
} -result {1 svg 17}

test svg-miller-2 {every panel keeps its title and every value of its points (flow::map_points: every other table point, and the last), in fF to 1 aF, on its colour level} -body {
    set want {}
    set limit 0.0
    dict for {pin p} [dict get $case receiver] {
        dict for {to a} [dict get $p arcs] {
            set si [::chargesheet::flow::map_points [llength [dict get $p slews]]]
            set li [::chargesheet::flow::map_points [llength [dict get $p loads $to]]]
            foreach w {1 2} {
                foreach e {rise fall} {
                    set t [dict get $a $e miller_c$w]
                    set vals [concat {*}[lmap i $si { lmap j $li { lindex $t $i $j } }]]
                    foreach v $vals { set limit [expr {max($limit, abs($v * 1e15))}] }
                    lappend want [list "$pin $e, C$w: switching - held" $vals]
                }
            }
        }
    }
    set bad {}
    foreach w $want p [lrange $mparsed 1 end] {
        lassign $w title vals
        if {[lindex $p 0] ne $title} { lappend bad "title [lindex $p 0] for $title" }
        foreach v $vals c [cells $p] {
            set fF [expr {$v * 1e15}]
            set fill [::chargesheet::write::svg_level_colour [::chargesheet::write::svg_level $fF $limit]]
            set txt [regsub {^-([0.]+)$} [format %.3f $fF] {\1}]
            if {[lindex $c 2] ne $txt || [lindex $c 0] ne $fill} { lappend bad "$title: $c for $fF" }
        }
    }
    list [llength $want] $bad
} -result {16 {}}

test svg-miller-3 {the labels a reader needs: the colour bar's +limit, 0, -limit and unit, every axis tick} -body {
    set leg [string range $msvg [string first {<g class="legend">} $msvg] end]
    set p [dict get $case receiver A1]
    list [regexp {>\+[0-9.]+</text>} $leg] [regexp {>0.000</text>} $leg] [regexp {>-[0-9.]+</text>} $leg] \
        [regexp {>fF</text>} $leg] \
        [regexp -all {>10 ps</text>} $msvg] [regexp -all {>1500 ps</text>} $msvg] \
        [regexp -all ">[format %.3g [expr {[lindex [dict get $p loads Y] end] * 1e15}]] fF</text>" $msvg] \
        [regexp -all {>output load \(Y\)</text>} $msvg] [regexp -all {>input transition</text>} $msvg]
} -result {1 1 1 1 16 16 16 16 16}

test svg-miller-4 {no repeated styles: shared attributes sit on groups, one cells path per colour level} -body {
    list [regexp -all {<text[^>]*text-anchor} $msvg] [regexp -all {stroke-width} $msvg] \
        [expr {[regexp -all {<path fill} $msvg] <= 16 * 49 / 2}] [regexp {\sstyle=} $msvg] [regexp {\d\.\d{2,}} [regexp -all -inline {(?:x|y|width|height)="[^"]*"} $msvg]]
} -result {17 16 1 0 0}

# --- Error histograms (svg_histogram.tcl) --------------------------------
namespace eval hist { namespace path ::chargesheet::write }

# hist::bins errors width -- {code result} of histogram_bins: an error is a
# value to compare, not a crash of the test.
proc hist::bins {args} { list [catch {histogram_bins {*}$args} r] $r }

test svg-histogram-bins-order {histogram_bins counts unequal errors exactly over the range the largest |error| sets, whether it comes first or last; fails when max becomes min or the range comes from one error only} -body {
    set e {0.13 -0.05 0.01 0.03 -0.01 0.03}
    list [hist::bins $e 0.02] [hist::bins [lreverse $e] 0.02]
} -result [lrepeat 2 {0 {edges {-0.14 -0.12 -0.1 -0.08 -0.06 -0.04 -0.02 0 0.02 0.04 0.06 0.08 0.1 0.12 0.14} counts {0 0 0 0 1 0 1 1 2 0 0 0 0 1}}}]

test svg-histogram-bins-edges {a value on an edge goes to the bin above it (0.3 / 0.1 is 2.9999999999999996 in floating point), the bottom edge into the first bin and the top edge into the last, in both orders; fails when the last bin loses its upper edge or an edge value falls into the lower bin} -body {
    set e {0.7 0.3 0.3 -0.3 -0.7 0 0.2}
    list [hist::bins $e 0.1] [hist::bins [lreverse $e] 0.1]
} -result [lrepeat 2 {0 {edges {-0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7} counts {1 0 0 0 1 0 0 1 0 1 2 0 0 1}}}]

test svg-histogram-width {bins are bound/5 wide up to 60 bins (errors to 6 x bound), then the bound wide up to 30 x bound (the bound on an edge either way), then whole multiples of the bound; fails when the cap counts one side's bins only} -body {
    lmap r {0.13 0.6 0.61 3.0 3.01} { ::chargesheet::write::histogram_width 0.1 $r }
} -result {0.02 0.02 0.1 0.1 0.2}

# hist::panels svg -- the text of each panel group.
proc hist::panels {svg} {
    lrange [regexp -all -inline {<g class="panel"(?:(?!<g class="panel").)*} $svg] 0 end
}
# hist::plot_x panel v R -- where value v sits on the panel's frame
# (class plot) for the range -R..R.
proc hist::plot_x {panel v R} {
    regexp {<rect class="plot" x="([0-9.]+)" y="[0-9.]+" width="([0-9.]+)"} $panel -> px pw
    expr {$px + ($v + $R) / (2.0 * $R) * $pw}
}
proc hist::panel {label errors median {bound 0.1}} {
    dict create label $label errors $errors median $median bound $bound
}

test svg-histogram-lines {the dashed bound lines sit at -bound and +bound, the median line where its value is (+3.2 % and -4.6 %), on the frame's scale of the shared range -0.14..0.14, labelled "bound +-10 %" and "median +3.2 %"; fails when the median is drawn at its absolute value or the bound read as a percentage} -body {
    set svg [::chargesheet::write::svg_histogram [list \
        [hist::panel cell_rise {0.13 -0.05 0.01 0.03 -0.01 0.03} 0.032] \
        [hist::panel cell_fall {-0.09 -0.046 0.02} -0.046]] -title "o21ai_2 <extracted>"]
    xml_tree $svg
    xml_check $svg
    set got {}
    foreach p [hist::panels $svg] want {{-0.1 0.1 0.032} {-0.1 0.1 -0.046}} {
        set xs [lmap {- c x1 x2} [regexp -all -inline {<line class="(bound|median)" x1="([-0-9.]+)" y1="[0-9.]+" x2="([-0-9.]+)"} $p] {
            if {$x1 ne $x2} { error "slanted $c line" }
            list $c $x1
        }]
        set row {}
        foreach l $xs v $want {
            lappend row [lindex $l 0] [expr {abs([lindex $l 1] - [hist::plot_x $p $v 0.14]) <= 0.051}]
        }
        lappend row [regexp -all {>bound &#177;10 %</text>} $p] \
            [lindex [regexp -inline {<text class="median"[^>]*>([^<]*)</text>} $p] 1]
        lappend got $row
    }
    set got
} -result {{bound 1 bound 1 median 1 1 {median +3.2 %}} {bound 1 bound 1 median 1 1 {median -4.6 %}}}

test svg-histogram-within {"K of N within +-10 %" counts a point exactly at +bound and at -bound inside, one just past either outside, with the point count; fails when the bound itself is counted outside (< for <=) or the count is signed (-0.1001 inside)} -body {
    set svg [::chargesheet::write::svg_histogram [list \
        [hist::panel plus {0.1 0.1001 0.02 -0.05} 0.02] \
        [hist::panel minus {-0.1 -0.1001 0.02 0.05} 0.02]]]
    lmap p [hist::panels $svg] {
        list [lindex [regexp -inline {</tspan>: (\d+) points} $p] 1] \
            [lindex [regexp -inline {<text class="within"[^>]*>([^<]*)</text>} $p] 1]
    }
} -result {{4 {3 of 4 within &#177;10 %}} {4 {3 of 4 within &#177;10 %}}}

test svg-histogram-counts {each bar's count is written above it, a bin with none gets no bar and no count; fails when empty bins are drawn with a 0} -body {
    set e {0.13 -0.05 0.01 0.03 -0.01 0.03}
    set p [lindex [hist::panels [::chargesheet::write::svg_histogram [list [hist::panel cell_rise $e 0.02]]]] 0]
    set counts [lindex [regexp -inline {<g class="counts"[^>]*>((?:(?!</g>).)*)</g>} $p] 1]
    set bars [lindex [regexp -inline {<g class="bars"[^>]*>((?:(?!</g>).)*)</g>} $p] 1]
    list [lmap {- c} [regexp -all -inline {>(\d+)</text>} $counts] { set c }] [regexp -all {<rect } $bars]
} -result {{1 1 1 2 1} 5}

test svg-histogram-bad-input {an empty errors list, a value that is not a number and a bound of 0 each fail naming the panel (the first panel is good); fails when any of them is let through or not named} -body {
    set good [hist::panel cell_rise {0.01 -0.02} 0.01]
    set r {}
    foreach bad [list [hist::panel cell_fall {} 0.0] [hist::panel cell_fall {0.01 0.x2} 0.01] \
            [hist::panel cell_fall {0.01 0.02} 0.01 0]] {
        lappend r [catch {::chargesheet::write::svg_histogram [list $good $bad]} e] $e
    }
    join $r \n
} -result {1
svg_histogram: panel "cell_fall": no errors (nothing compared is no histogram)
1
svg_histogram: panel "cell_fall": error value "0.x2" is not a finite number
1
svg_histogram: panel "cell_fall": bound must be a positive fraction, got "0"}

# --- Round ticks and small multiples (svg_ticks, svg_line_panels) --------

test svg-ticks-ranges {round ticks on the ranges the old replay plot printed unrounded (-0.03129..1.83 V, 76.26..412.9 ps, in seconds too), on a range where 3 x 0.2 is not 0.6 in floating point, and on a negative one: steps of 1, 2 or 5 times a power of ten, every tick inside the range} -body {
    lmap r {{-0.03129 1.83} {76.26 412.9} {76.26e-12 412.9e-12} {0 0.9} {-412.9 -76.26}} {
        ::chargesheet::write::svg_ticks {*}$r
    }
} -result {{0.5 {0 0.5 1 1.5}} {50 {100 150 200 250 300 350 400}} {5e-11 {1e-10 1.5e-10 2e-10 2.5e-10 3e-10 3.5e-10 4e-10}} {0.2 {0 0.2 0.4 0.6 0.8}} {50 {-400 -350 -300 -250 -200 -150 -100}}}

test svg-ticks-count {the step nearest (hi - lo) / count on a log scale: 4 intervals of 0..1.8 take 0.5, 10 take 0.2, 2 take 1; ends on a tick are kept (0 and 1.5 of 0..1.5); 1, 2 and 5 each arise} -body {
    list [::chargesheet::write::svg_ticks 0 1.8 4] [::chargesheet::write::svg_ticks 0 1.8 10] \
        [::chargesheet::write::svg_ticks 0 1.8 2] [::chargesheet::write::svg_ticks 0 1.5 3] \
        [lindex [::chargesheet::write::svg_ticks 0 10 10] 0]
} -result {{0.5 {0 0.5 1 1.5}} {0.2 {0 0.2 0.4 0.6 0.8 1 1.2 1.4 1.6 1.8}} {1 {0 1}} {0.5 {0 0.5 1 1.5}} 1}

test svg-ticks-labels {a tick label has the decimals its step needs: 0.5 V steps "0.0 0.5 1.0 1.5", 50 ps steps "100", 0.02 steps "0.06", no "-0"} -body {
    list [lmap t {0 0.5 1 1.5} { ::chargesheet::write::svg_tick_label $t 0.5 }] \
        [::chargesheet::write::svg_tick_label 100 50] [::chargesheet::write::svg_tick_label 0.06 0.02] \
        [::chargesheet::write::svg_tick_label -1e-17 0.5]
} -result {{0.0 0.5 1.0 1.5} 100 0.06 0.0}

test svg-ticks-bad {an empty or reversed range, a non-number and a count below 1 are errors} -body {
    lmap a {{1 1} {2 1} {x 1} {0 1 0}} { list [catch {::chargesheet::write::svg_ticks {*}$a} e] $e }
} -result {{1 {svg_ticks: empty range 1..1}} {1 {svg_ticks: empty range 2..1}} {1 {svg_ticks: "x" is not a finite number}} {1 {svg_ticks: count must be a positive integer, got "0"}}}

test svg-simplify {points within the tolerance of the line their kept neighbours draw go, the ends and a corner stay; a point just past the tolerance stays} -body {
    list [::chargesheet::write::svg_simplify {0 0 1 0.1 2 0 3 1 4 2} 0.2] \
        [::chargesheet::write::svg_simplify {0 0 1 0.3 2 0} 0.2] [::chargesheet::write::svg_simplify {0 0 1 1} 0.2]
} -result {{0 0 2 0 4 2} {0 0 1 0.3 2 0} {0 0 1 1}}

test svg-line-panels {well-formed, one panel group per panel, each using the one y axis; an empty panel says so; marks and guides drawn; no -yrange is an error} -body {
    set p [dict create title "a <b>" notes {n1 n2} xrange {0 10} guides {0.9} \
        series [list [dict create colour "#1f5fbf" points {0 0 5 0.9 10 1.8}] [dict create colour "#d04020" dash 5,3 points {0 0 5 1 10 1.8}]] \
        marks {{4 5 0.9 "+1 ps" 1}}]
    set s [::chargesheet::write::svg_line_panels [list $p [dict create title e empty "nothing kept"]] -yrange {0 1.8} \
        -guides {0.36 1.44} -title T -notes {x} -legend {{cell "#1f5fbf"} {cap "#d04020" 5,3}}]
    list [lindex [xml_tree $s] 0] [regexp -all {<g class="panel"} $s] [regexp -all {<use xlink:href="#yaxis"/>} $s] \
        [regexp -all {<polyline } $s] [regexp {a &lt;b&gt;} $s] [regexp {nothing kept} $s] [regexp {class="marks"} $s] \
        [catch {::chargesheet::write::svg_line_panels [list $p]} e] $e
} -result {svg 2 2 2 1 1 1 1 {svg_line_panels: -yrange {y0 y1} is required}}

cleanupTests
