# chargesheet::check waveform -- the written normalized_driver_waveform
# groups against an independent simulation of the recipe they name
# (spec/brief.tcl input_waveform shapes; its own deck, check/decks/
# driver_shape.sp, and its own normalisation), or, for Liberty's `ramp`,
# against the linear ramp itself. Per waveform and edge one gate (class
# delay): the written times of the axis's slowest row at every level inside
# 0..1 against the independent ones, the worst level. A time axis x2, a
# rising shape written as the falling one or a recipe other than the name's
# fail on value.

package require Tcl 8.6

namespace eval ::chargesheet::check {}

# waveform_recipe name -- {recipe R edges {E ...}} of a written waveform
# name: "NAME_rise"/"NAME_fall" one edge of shape NAME, "NAME" both; R is
# "" for ramp. An error names a waveform no recipe of the spec makes.
proc ::chargesheet::check::waveform_recipe {name} {
    set shapes [dict get [spec] input_waveform shapes]
    if {$name eq "ramp"} { return [dict create recipe "" edges {rise fall}] }
    if {[regexp {^(.*)_(rise|fall)$} $name -> base edge] && [dict exists $shapes $base]} {
        return [dict create recipe [dict get $shapes $base] edges [list $edge]]
    }
    if {[dict exists $shapes $name]} { return [dict create recipe [dict get $shapes $name] edges {rise fall}] }
    return -code error "written waveform $name: no recipe of spec/brief.tcl input_waveform makes it"
}

# shape_levels kit edge -- {lo hi}: the kit's slew thresholds as fractions
# of an edge's swing, in the order the edge passes them.
proc ::chargesheet::check::shape_levels {kit edge} {
    set th [dict get $kit thresholds]
    set a [dict get $th slew_lower_$edge]; set b [dict get $th slew_upper_$edge]
    if {$edge eq "fall"} { set a [expr {1.0 - $a}]; set b [expr {1.0 - $b}] }
    return [lsort -real [list $a $b]]
}

# near_index list x -- the index of the entry within 1e-9 of x (1 - 0.8 is
# not 0.2 in floating point), or an error.
proc ::chargesheet::check::near_index {list x} {
    set i 0
    foreach v $list {
        if {abs($v - $x) < 1e-9} { return $i }
        incr i
    }
    return -code error "written waveform: no level $x among {$list}"
}

# shape_job kit name recipe edge levels -- the independent deck of a
# recipe for the node's edge, timing each level from the inverter's input
# crossing (a pool job).
proc ::chargesheet::check::shape_job {kit name recipe edge levels} {
    set d [dict get [spec] receiver drivers [dict get $recipe driver]]
    set de [expr {$edge eq "rise" ? "fall" : "rise"}]
    set t0 [setting char settle]
    lassign [ramp_points $kit [lindex [dict get $kit slews] [dict get $d slew_index]] $de $t0] dv0 dv1 dt1
    set vdd [dict get $kit vdd]
    set meas {}
    set k 0
    foreach l $levels {
        set v [expr {$edge eq "rise" ? $l * $vdd : (1.0 - $l) * $vdd}]
        lappend meas "meas tran at$k trig v(gin) val=[vth $kit input $de] $de=1 targ v(far) val=[format %.10g $v] $edge=1"
        incr k
    }
    set stop [::chargesheet::decks::stop_time [expr {$dt1 + 2e-9 + 30 * ([dict get $recipe r] + 2e4) * [dict get $recipe c]}]]
    return [dict create name "shape.$name.$edge" models [dict get $kit models files] \
        deck [::chargesheet::decks::render [deck_path driver_shape.sp] [dict create \
            NAME $name EDGE $edge DRIVE_EDGE $de MODELS [::chargesheet::kit::model_lines $kit] VDD $vdd \
            WN [dict get $d wn] WP [dict get $d wp] L [dict get $d l] R [dict get $recipe r] C [dict get $recipe c] \
            DV0 $dv0 DV1 $dv1 TD $t0 DRAMP [format %.10g [expr {$dt1 - $t0}]] \
            STEP [setting char step] STOP $stop MEASURES [join $meas \n]]]]
}

# waveform_shape kit written -- one gate per written waveform and edge.
# Result: the gates.
proc ::chargesheet::check::waveform_shape {kit written} {
    set derate [dict get $kit thresholds slew_derate]
    set plan {}
    set jobs {}
    dict for {name w} [dict get $written driver_waveforms] {
        set r [waveform_recipe $name]
        # The levels a shape's deck times (its ends are extrapolated); a
        # ramp's every level past 0.
        set inner [lmap l [dict get $w levels] {
            expr {$l > 0 && ($l < 1 || [dict get $r recipe] eq "") ? $l : [continue]}
        }]
        foreach e [dict get $r edges] {
            lappend plan [list $name $e $inner]
            if {[dict get $r recipe] ne ""} { lappend jobs [shape_job $kit $name [dict get $r recipe] $e $inner] }
        }
    }
    set res [expr {[llength $jobs] ? [::chargesheet::pool::run $jobs] : {}}]
    set gates {}
    foreach p $plan {
        lassign $p name e inner
        set w [dict get $written driver_waveforms $name]
        set s [lindex [dict get $w slews] end]
        set row [lindex [dict get $w times] end]
        lassign [shape_levels $kit $e] lo hi
        if {[dict exists $res shape.$name.$e]} {
            set m [dict get $res shape.$name.$e measures]
            set ts [lmap k [lsearch -all $inner *] { dict get $m at$k }]
            # Level 0 from the two lowest levels, the time between the slew
            # thresholds scaled to slew_derate x s.
            lassign $inner la lb; lassign $ts ta tb
            set tz [expr {$ta - $la * ($tb - $ta) / ($lb - $la)}]
            set span [expr {[lindex $ts [near_index $inner $hi]] - [lindex $ts [near_index $inner $lo]]}]
            set want [lmap t $ts { expr {($t - $tz) * $derate * $s / $span} }]
        } else {
            set want [lmap l $inner { expr {$l * $derate * $s / ($hi - $lo)} }]
        }
        set worst ""
        foreach l $inner t $want {
            set got [lindex $row [near_index [dict get $w levels] $l]]
            set c [compare $got $t [limit delay]]
            set q [expr {abs([dict get $c err]) / [dict get $c bound]}]
            if {$worst eq "" || $q > [lindex $worst 0]} { set worst [list $q $l $got $t] }
        }
        lassign $worst - l got t
        lappend gates [gate "waveform $name $e: written normalized_driver_waveform vs independent deck (worst of [llength $inner] levels)" \
            delay $got $t [format "at %g of the swing, input transition %.4g ns" $l [expr {$s * 1e9}]]]
    }
    return $gates
}
