# chargesheet::write -- Verilog cell models with specify blocks.
#
# One module per cell: the Liberty function as a continuous assignment and a
# specify block with one module path per arc, so that an SDF IOPATH
# annotates it; an arc with when groups has a state-dependent path per
# group (`if (SDF_COND)`) and an `ifnone` path with the default group (an
# arc written as one group per sense: one ifnone path, the larger). The
# specify values are the tables read at a nominal point
# (see ::chargesheet::write::verilog); SDF replaces them.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells
package provide chargesheet::write 0.1

namespace eval ::chargesheet::write {}

# verilog cells ?-slew S? ?-load L? -- Verilog text of the models of a list
# of characterisation dicts (SI units).
#   Nominal point of the specify delays: input slew S (s) and load L (F),
#   bilinear in the cell_rise/cell_fall tables (linear beyond the axes, as
#   OpenSTA does). Default: each arc's smallest slew and smallest load, i.e.
#   entry [0][0] of its tables.
# Result: the text, `timescale 1ns/1fs, delays in ns with 6 decimals (1 fs).
# Power pins are left out: the netlists Yosys writes carry none.
proc ::chargesheet::write::verilog {cells args} {
    set a [::chargesheet::common::parse_key_args verilog $args {-slew -load} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "verilog: unexpected arguments [dict get $a rest]"
    }
    set opts [dict get $a opts]
    set out "// chargesheet cell models (write/verilog.tcl). Specify delays: cell_rise/cell_fall at\n"
    if {[dict exists $opts -slew] || [dict exists $opts -load]} {
        append out "// input slew [expr {[dict exists $opts -slew] ? "[dict get $opts -slew] s" : "axis start"}],\
            load [expr {[dict exists $opts -load] ? "[dict get $opts -load] F" : "axis start"}];"
    } else {
        append out "// each arc's smallest slew and load (table entry \[0\]\[0\]);"
    }
    append out " SDF replaces them.\n`timescale 1ns/1fs\n"
    foreach c $cells {
        append out "\n" [model_text $c $opts]
    }
    return $out
}

# model_text cell opts -- one module.
proc ::chargesheet::write::model_text {cell opts} {
    set name [dict get $cell name]
    set pins [dict get $cell pins]
    set ports {}
    set decl ""
    set body ""
    foreach p [dict get $cell port_order] {
        set pa [dict get $pins $p]
        if {[dict exists $pa pg_type]} continue
        set dir [dict get $pa direction]
        if {$dir ni {input output}} {
            return -code error "verilog: cell $name pin $p: direction $dir not supported"
        }
        lappend ports $p
        append decl "    $dir $p;\n"
        if {$dir eq "output"} {
            if {![dict exists $pa function]} {
                return -code error "verilog: cell $name pin $p: output without function"
            }
            if {[dict exists $pa three_state]} {
                # A three-state output: its function through a bufif1 that
                # the three_state condition turns off (FIELD-NOTES: Icarus
                # applies the specify paths, z edges too, to a primitive).
                append body "    wire ${p}_d, ${p}_on;\n"
                append body "    assign ${p}_d = [verilog_expr [dict get $pa function]];\n"
                append body "    assign ${p}_on = ~([verilog_expr [dict get $pa three_state]]);\n"
                append body "    bufif1 (${p}, ${p}_d, ${p}_on);\n"
            } else {
                append body "    assign $p = [verilog_expr [dict get $pa function]];\n"
            }
        }
    }
    set spec ""
    # The enable and disable groups of one pin pair make one six-value path
    # (01 10 0z z1 1z z0: SDF's order, FIELD-NOTES).
    set tri [dict create]
    foreach arc [dict get $cell arcs] {
        set kind [dict get $arc timing_type]
        if {$kind in {three_state_enable three_state_disable}} {
            dict set tri [list [dict get $arc from] [dict get $arc to]] $kind $arc
        }
    }
    dict for {key groups} $tri {
        lassign $key from to
        foreach k {three_state_enable three_state_disable} {
            if {![dict exists $groups $k]} {
                return -code error "verilog: cell $name arc $from->$to: $k group missing (a six-value path needs both)"
            }
        }
        append spec "        ($from => $to) = ([specify_three_state [dict get $groups three_state_enable] \
            [dict get $groups three_state_disable] $opts]);\n"
    }
    # The combinational groups per pin pair: one default group, or one per
    # sense (an arc written as Liberty's two unate groups).
    set pairs [dict create]
    foreach arc [dict get $cell arcs] {
        set from [dict get $arc from]
        set to [dict get $arc to]
        if {[dict get $arc timing_type] in {three_state_enable three_state_disable}} continue
        if {[dict get $arc timing_type] ne "combinational"} {
            return -code error "verilog: cell $name arc $from->$to:\
                timing_type [dict get $arc timing_type] not supported yet"
        }
        dict lappend pairs [list $from $to] $arc
    }
    dict for {key groups} $pairs {
        lassign $key from to
        # A state-dependent path per when group, its condition the group's
        # sdf_cond (the text an SDF COND names); ifnone keeps the default
        # group for any other state (of two, the larger delay per edge: a
        # module path has one rise and one fall).
        set head ""
        set dflt {}
        foreach arc $groups {
            set slew [expr {[dict exists $opts -slew] ? [dict get $opts -slew] : [lindex [dict get $arc slews] 0]}]
            set load [expr {[dict exists $opts -load] ? [dict get $opts -load] : [lindex [dict get $arc loads] 0]}]
            if {[dict exists $arc when_groups]} {
                foreach g [dict get $arc when_groups] {
                    set ga [dict merge [dict filter $arc key slews loads] $g]
                    append spec "        if ([dict get $g sdf_cond]) ($from => $to) = ([specify_delays $ga $slew $load]);\n"
                }
                set head "ifnone "
            }
            lappend dflt [split [string map {" " ""} [specify_delays $arc $slew $load]] ,]
        }
        set rf [lmap e {0 1} { tcl::mathfunc::max {*}[lmap d $dflt { lindex $d $e }] }]
        if {[llength $dflt] > 1} { set rf [lmap v $rf { format %.6f $v }] }
        append spec "        ${head}($from => $to) = ([join $rf {, }]);\n"
    }
    set out "`celldefine\nmodule $name ([join $ports {, }]);\n$decl$body"
    if {$spec ne ""} { append out "    specify\n$spec    endspecify\n" }
    append out "endmodule\n`endcelldefine\n"
    return $out
}

# specify_three_state enable disable opts -- "01, 10, 0z, z1, 1z, z0" of a
# three-state path at the nominal point (verilog's -slew/-load, else each
# table's entry [0][0]): 01 and z1 the enable's cell_rise, 10 and z0 its
# cell_fall (an output can leave 0 for 1 only through its drive), 0z the
# disable's cell_rise, 1z its cell_fall.
proc ::chargesheet::write::specify_three_state {enable disable opts} {
    set v [dict create]
    foreach {name arc kind} [list en $enable cell_rise en $enable cell_fall \
            dis $disable cell_rise dis $disable cell_fall] {
        set slew [expr {[dict exists $opts -slew] ? [dict get $opts -slew] : [lindex [dict get $arc slews] 0]}]
        set load [expr {[dict exists $opts -load] ? [dict get $opts -load] : [lindex [dict get $arc loads] 0]}]
        dict set v $name.$kind [format %.6f [expr {[table_at $arc $kind $slew $load] / 1e-9}]]
    }
    return [join [lmap k {en.cell_rise en.cell_fall dis.cell_rise en.cell_rise dis.cell_fall en.cell_fall} {
        dict get $v $k
    }] {, }]
}

# specify_delays arc slew load -- "RISE, FALL": cell_rise and cell_fall of
# a timing group at (slew, load), in ns to the femtosecond.
proc ::chargesheet::write::specify_delays {arc slew load} {
    return [join [lmap kind {cell_rise cell_fall} {
        format %.6f [expr {[table_at $arc $kind $slew $load] / 1e-9}]
    }] {, }]
}

# verilog_expr func -- a Liberty function as a Verilog expression, through
# the one Liberty function parser (::chargesheet::cells::function_expr).
proc ::chargesheet::write::verilog_expr {func} {
    set out {}
    foreach t [split [::chargesheet::cells::function_expr $func] " "] {
        switch -- $t {
            0 { lappend out "1'b0" }
            1 { lappend out "1'b1" }
            "&&" { lappend out "&" }
            "||" { lappend out "|" }
            default {
                regsub -all {\$v\(([^)]+)\)} [string map {! ~} $t] {\1} t
                lappend out $t
            }
        }
    }
    return [join $out " "]
}

# table_at arc kind slew load -- bilinear value of a table (SI), linear
# beyond the axes. A scalar table is returned as is.
proc ::chargesheet::write::table_at {arc kind slew load} {
    set t [dict get $arc $kind]
    if {[string is double -strict $t]} { return $t }
    lassign [axis_span [dict get $arc slews] $slew] i fx
    lassign [axis_span [dict get $arc loads] $load] j fy
    set r0 [lindex $t $i]
    set r1 [lindex $t [expr {min($i + 1, [llength $t] - 1)}]]
    set j1 [expr {min($j + 1, [llength $r0] - 1)}]
    set a [expr {[lindex $r0 $j] + $fy * ([lindex $r0 $j1] - [lindex $r0 $j])}]
    set b [expr {[lindex $r1 $j] + $fy * ([lindex $r1 $j1] - [lindex $r1 $j])}]
    return [expr {$a + $fx * ($b - $a)}]
}

# axis_span axis x -- {i f}: x lies at fraction f from axis(i) to axis(i+1).
proc ::chargesheet::write::axis_span {axis x} {
    set n [llength $axis]
    if {$n == 1} { return {0 0.0} }
    set i 0
    while {$i < $n - 2 && $x > [lindex $axis [expr {$i + 1}]]} { incr i }
    set x0 [lindex $axis $i]
    set x1 [lindex $axis [expr {$i + 1}]]
    return [list $i [expr {($x - $x0) / double($x1 - $x0)}]]
}
