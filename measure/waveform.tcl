# chargesheet::measure waveform -- the library's input waveform: the one
# shape every characterised input pin is driven with (NLDM, receiver and
# held decks, max_capacitance), declared in the Liberty as a
# normalized_driver_waveform (write/liberty_waveform.tcl).
#
# Normalisation (Liberty's, as the kit's "ramp" reads): the normalized
# voltage is the fraction of the swing completed (0 at the starting rail, 1
# at the final one; falling: (VDD - V) / VDD); the time at level l for a
# library transition s is s * tau(l), tau(0) = 0, tau scaled so that its
# time between the kit's slew thresholds is slew_derate (Liberty: library
# value x derate = measured time).
#
# `ramp` is a linear ramp, levels {0 1}. A shaped waveform comes from a
# recipe of spec/brief.tcl `input_waveform shapes`, simulated here at the
# kit's corner (one deck per edge, through the pool and its cache).

package require Tcl 8.6

namespace eval ::chargesheet::measure {}

# waveform_spec -- the spec's input_waveform block, read once.
proc ::chargesheet::measure::waveform_spec {} {
    variable waveform_spec
    if {![info exists waveform_spec]} {
        set waveform_spec [dict get [::chargesheet::common::spec] input_waveform]
    }
    return $waveform_spec
}

# declared_waveform -- the name of the waveform the spec declares.
proc ::chargesheet::measure::declared_waveform {} {
    return [dict get [waveform_spec] declared]
}

# waveform_names -- every waveform a library may declare: ramp and the
# spec's shapes.
proc ::chargesheet::measure::waveform_names {} {
    return [concat ramp [dict keys [dict get [waveform_spec] shapes]]]
}

# swing_fraction kit edge kind -- a threshold of the kit (slew_lower,
# slew_upper, input) as a fraction of an edge's swing.
proc ::chargesheet::measure::swing_fraction {kit edge kind} {
    set f [dict get $kit thresholds ${kind}_$edge]
    return [expr {$edge eq "rise" ? $f : 1.0 - $f}]
}

# slew_levels kit edge -- {lo hi}: the slew thresholds of an edge as
# fractions of its swing, in the order the edge passes them.
proc ::chargesheet::measure::slew_levels {kit edge} {
    return [lsort -real [list [swing_fraction $kit $edge slew_lower] [swing_fraction $kit $edge slew_upper]]]
}

# driver_waveform kit name slews -- the waveform `name` (ramp or a shape of
# the spec) at the kit's corner, tabulated on the library transitions
# `slews`: dict {name N kind ramp|shaped recipe {...} slews L
# names {rise WNAME fall WNAME} rise {levels L tau L} fall {...}}.
# A shape's crossing that is missing is an error naming the deck (the pool).
proc ::chargesheet::measure::driver_waveform {kit name slews} {
    set derate [dict get $kit thresholds slew_derate]
    if {$name eq "ramp"} {
        set w [dict create name ramp kind ramp recipe {} slews $slews names {rise ramp fall ramp}]
        foreach e [edges] {
            lassign [slew_levels $kit $e] lo hi
            dict set w $e [dict create levels {0 1} tau [list 0 [expr {$derate / ($hi - $lo)}]]]
        }
        return $w
    }
    set shapes [dict get [waveform_spec] shapes]
    if {![dict exists $shapes $name]} {
        return -code error "input waveform $name: not ramp and not a shape of spec/brief.tcl input_waveform (known: [join [waveform_names] {, }])"
    }
    set recipe [dict get $shapes $name]
    set jobs [lmap e [edges] { waveform_job $kit $name $recipe $e }]
    set res [::chargesheet::pool::run $jobs]
    set w [dict create name $name kind shaped recipe $recipe slews $slews]
    foreach e [edges] j $jobs {
        set m [dict get $res [dict get $j name] measures]
        set levels [dict get $recipe levels]
        set ts {}
        set k 0
        foreach l $levels {
            if {![dict exists $m lvl_$k]} {
                return -code error "deck [dict get $j name]: no crossing of level $l"
            }
            lappend ts [dict get $m lvl_$k]
            incr k
        }
        dict set w $e [shape_from_crossings $kit $e $levels $ts $name]
    }
    set same [expr {[dict get $w rise] eq [dict get $w fall]}]
    dict set w names [expr {$same ? [list rise $name fall $name]
        : [list rise ${name}_rise fall ${name}_fall]}]
    return $w
}

# shape_from_crossings kit edge levels times name -- {levels L tau L} of
# the node's crossing times (s) at `levels` (fractions of the swing, rising
# strictly inside 0..1): the ends 0 and 1 extrapolated linearly from the
# two nearest levels, tau measured from level 0 and scaled so that the time
# between the slew thresholds (which must be levels) is slew_derate.
proc ::chargesheet::measure::shape_from_crossings {kit edge levels times name} {
    if {[llength $levels] < 3 || [llength $levels] != [llength $times]} {
        return -code error "input waveform $name: [llength $levels] levels and [llength $times] crossings"
    }
    foreach a [lrange $levels 0 end-1] b [lrange $levels 1 end] ta [lrange $times 0 end-1] tb [lrange $times 1 end] {
        if {!($a > 0 && $b < 1 && $b > $a && $tb > $ta)} {
            return -code error "input waveform $name $edge: levels and crossings must rise strictly inside 0..1 (level $a at $ta s, $b at $tb s)"
        }
    }
    set ext {}
    foreach {i j to} {0 1 0.0 end end-1 1.0} {
        set la [lindex $levels $i]; set lb [lindex $levels $j]
        set ta [lindex $times $i]; set tb [lindex $times $j]
        lappend ext [expr {$ta + ($to - $la) * ($tb - $ta) / ($lb - $la)}]
    }
    set lv [concat 0 $levels 1]
    set ts [concat [lindex $ext 0] $times [lindex $ext 1]]
    lassign [slew_levels $kit $edge] lo hi
    set ilo [level_index $lv $lo]
    set ihi [level_index $lv $hi]
    if {$ilo < 0 || $ihi < 0} {
        return -code error "input waveform $name: the slew thresholds $lo and $hi of the swing are not among its levels"
    }
    set scale [expr {[dict get $kit thresholds slew_derate] / ([lindex $ts $ihi] - [lindex $ts $ilo])}]
    set t0 [lindex $ts 0]
    return [dict create levels $lv tau [lmap t $ts { expr {($t - $t0) * $scale} }]]
}

# level_index levels l -- the index of level l in a list of levels (to
# 1e-9: 1 - 0.8 is not 0.2 in floating point), or -1.
proc ::chargesheet::measure::level_index {levels l} {
    set i 0
    foreach x $levels {
        if {abs($x - $l) < 1e-9} { return $i }
        incr i
    }
    return -1
}

# waveform_job kit name recipe edge -- the deck of a shape's recipe for the
# node's `edge` (decks/templates/driver_waveform.sp).
proc ::chargesheet::measure::waveform_job {kit name recipe edge} {
    set drivers [dict get [receiver_spec] drivers]
    set dname [dict get $recipe driver]
    if {![dict exists $drivers $dname] || [dict get $drivers $dname kind] ne "inverter"} {
        return -code error "input waveform $name: driver $dname is not an inverter of spec/brief.tcl receiver drivers"
    }
    set d [dict get $drivers $dname]
    set de [expr {$edge eq "rise" ? "fall" : "rise"}]
    set dslew [lindex [dict get $kit slews] [dict get $d slew_index]]
    set r [ramp $kit $dslew $de]
    set vdd [dict get $kit vdd]
    set measures {}
    set k 0
    foreach l [dict get $recipe levels] {
        set v [expr {$edge eq "rise" ? $l * $vdd : (1.0 - $l) * $vdd}]
        lappend measures "meas tran lvl_$k when v(node)=[num $v] $edge=1"
        incr k
    }
    # Long enough for the node to pass the last level: the ramp, 1 ns and 20
    # time constants of the resistor plus 20 kOhm (over a drive-1 device's
    # on-resistance) into the cap.
    set tstop [::chargesheet::decks::stop_time [expr {[dict get $r t1] + 1e-9 \
        + 20 * ([dict get $recipe r] + 2e4) * [dict get $recipe c]}]]
    set values [dict create NAME $name EDGE $edge \
        DRIVER_NOTE "driver $dname (an inverter, wn [dict get $d wn] wp [dict get $d wp] l [dict get $d l] um)" \
        R [dict get $recipe r] C [dict get $recipe c] DSLEW [num $dslew] SLEW_INDEX [dict get $d slew_index] \
        LEVEL_NOTE [join [dict get $recipe levels] " "] \
        MODELS [::chargesheet::kit::model_lines $kit] VDD $vdd \
        DV0 [dict get $r v0] DV1 [dict get $r v1] DT0 [num [dict get $r t0]] DT1 [num [dict get $r t1]] \
        WN [dict get $d wn] WP [dict get $d wp] L [dict get $d l] \
        TSTEP [setting step] TSTOP [num $tstop] MEASURES [join $measures \n]]
    return [dict create name "waveform.$name.$edge" \
        deck [::chargesheet::decks::render driver_waveform.sp $values] \
        models [dict get $kit models files]]
}

# kit_waveform kit -- the waveform the kit dict carries (flow puts the
# declared one there: key `waveform`), or a linear ramp where it carries
# none (Liberty's default; the unit tests' kits).
proc ::chargesheet::measure::kit_waveform {kit} {
    if {[dict exists $kit waveform]} { return [dict get $kit waveform] }
    return [driver_waveform $kit ramp {}]
}

# input_wave kit slew edge -- the input source of a characterised pin for
# the library transition `slew`: dict {v0 v1 t0 t1 points {t v ...}}, the
# PWL from time 0 (v0 until t0, the settle time, then the waveform's levels
# at t0 + slew * tau; t1 its end).
proc ::chargesheet::measure::input_wave {kit slew edge} {
    set w [dict get [kit_waveform $kit] $edge]
    set vdd [dict get $kit vdd]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
    set t0 [setting settle]
    set pts [list 0 $v0 $t0 $v0]
    foreach l [lrange [dict get $w levels] 1 end] tau [lrange [dict get $w tau] 1 end] {
        lappend pts [expr {$t0 + $slew * $tau}] [expr {$l == 1 ? $v1 : $v0 + ($v1 - $v0) * $l}]
    }
    return [dict create v0 $v0 v1 $v1 t0 $t0 t1 [lindex $pts end-1] points $pts]
}

# wave_time wave v -- the time the input source `wave` (input_wave) passes
# the voltage v (between v0 and v1): exact on its PWL.
proc ::chargesheet::measure::wave_time {wave v} {
    set pts [lrange [dict get $wave points] 2 end]
    set v0 [dict get $wave v0]; set v1 [dict get $wave v1]
    set f [expr {($v - $v0) / double($v1 - $v0)}]
    set prev [lrange $pts 0 1]
    foreach {t x} [lrange $pts 2 end] {
        lassign $prev tp xp
        set fp [expr {($xp - $v0) / double($v1 - $v0)}]
        set fx [expr {($x - $v0) / double($v1 - $v0)}]
        if {$f <= $fx} {
            return [expr {$f <= $fp ? $tp : $tp + ($t - $tp) * ($f - $fp) / ($fx - $fp)}]
        }
        set prev [list $t $x]
    }
    return [lindex $pts end-1]
}

# wave_render waves -- the template values that put a batched deck's input
# waveform in its source (one input_wave per point, one shape): WAVE (the
# PWL's values, moving times as placeholders 1, 2, ... s, replaced before any
# transient), WAVE_LISTS (each moving time's per-point list), WAVE_VECTOR (the
# vector the loop alters the source to), WAVE_SETS (the loop's lines that set
# a point's times), WAVE_NOTE and WAVE_COLS (comment text). A ramp renders
# the decks of before the waveform was declared, byte for byte (vector
# `ramp`, list `ramp_end`), so that their results stay in the cache.
proc ::chargesheet::measure::wave_render {kit waves src} {
    set first [dict get [lindex $waves 0] points]
    set n [expr {[llength $first] / 2 - 2}]
    set ramp [expr {$n == 1}]
    set vec [expr {$ramp ? "ramp" : "wave"}]
    set pwl [lrange $first 0 3]
    set lists {}
    set sets {}
    for {set i 1} {$i <= $n} {incr i} {
        set list [expr {$ramp ? "ramp_end" : "wave_t$i"}]
        set col [lmap w $waves { num [lindex [dict get $w points] [expr {2 + 2 * $i}]] }]
        lappend lists "compose $list values [::chargesheet::decks::vector $col]"
        lappend sets "  let $vec\[[expr {2 + 2 * $i}]\] = $list\[k\]"
        lappend pwl $i [num [lindex $first [expr {3 + 2 * $i}]]]
    }
    lappend sets "  alter @$src\[pwl\] = $vec"
    set pwl [join $pwl " "]
    if {$ramp} {
        set note "a linear input ramp (transition between the\n* slew thresholds = the point's input transition)"
        set cols "end of the input ramp (s)"
    } else {
        set w [kit_waveform $kit]
        set note "the library's input waveform [dict get $w name] (its time between\n* the slew thresholds = the point's input transition)"
        set cols "the waveform's breakpoint times (s)"
    }
    return [dict create WAVE $pwl WAVE_LISTS [join $lists \n] WAVE_VECTOR "compose $vec values $pwl" \
        WAVE_SETS [join $sets \n] WAVE_NOTE $note WAVE_COLS $cols]
}
