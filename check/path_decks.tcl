# chargesheet::check path decks -- the whole-path check's simulation (part
# of chargesheet::check, beside path.tcl): one deck per input and edge, a
# point per side state, its measures, and the nets the logic moves.

package require Tcl 8.6
package require chargesheet::consume

namespace eval ::chargesheet::check {}

# path_job kit d sdc in edge states circuit -- the deck of input `in`
# moving on `edge` in each side state of `states` ({k sens} pairs of
# sensitising, all holding the same side inputs), one point each: the hold
# sources altered, a transient, the state's measures. Measures: d<j> (input
# 50 % to output j's last 50 % crossing), lo<j>/hi<j> (its slew thresholds),
# for switching outputs; b<j>/e<j> (levels at the ramp's start and at the
# end) for every output; tin (the input's 50 % crossing) and n<i> (the last
# 50 % crossing of the i-th net of path_nets) for the per-stage figures.
# Result: a pool job, a point per state labelled s<k>.
proc ::chargesheet::check::path_job {kit d sdc in edge states circuit} {
    set top [dict get $d top]
    set vdd [dict get $kit vdd]
    set nodes [dict get $d nodes]
    set t0 [setting path settle]
    set slew [dict get $sdc transition $in]
    set iw [path_input_wave $kit $d $in $edge $slew $t0]
    set node [dict get $nodes $in]
    if {[dict get $iw kind] eq "ramp"} {
        lassign [list [dict get $iw v0] [dict get $iw v1] [g6 [dict get $iw t1]]] v0 v1 t1
        set stim [list "VIN_$node $node 0 PWL(0 $v0 $t0 $v0 $t1 $v1)"]
    } else {
        set t1 [lindex [dict get $iw points] end-1]
        set stim [list "* input $in: the written driver waveform [wave_label [dict get $iw name]]" \
            "VIN_$node $node 0 PWL([dict get $iw points])"]
    }
    set tstop [g6 [::chargesheet::decks::stop_time [expr {$t1 + [setting path window]}]]]
    set sides [lsort [dict keys [dict get [lindex $states 1] side]]]
    foreach p $sides { lappend stim "VHOLD_[dict get $nodes $p] [dict get $nodes $p] 0 0" }
    set loads {}
    foreach o [dict get $d outs] {
        set c [dict get $sdc load $o]
        if {$c > 0} { lappend loads "CLOAD_[dict get $nodes $o] [dict get $nodes $o] 0 $c" }
    }
    # An output that floats before the edge in some state (every driver of
    # it disabled) is precharged through a switch that opens before the input
    # moves: to the rail opposite its level after the edge (an enable then
    # moves it the whole swing, as the enable arc was measured), else to
    # its own driven level (no effect on a driven net).
    set before [expr {$edge eq "rise" ? "before" : "after"}]
    set after [expr {$edge eq "rise" ? "after" : "before"}]
    # Only outputs: a floating internal net makes its fan-out unknown, and
    # such a state is not timed (sensitising).
    set floating {}
    foreach {k sens} $states {
        foreach net [dict get $d outs] {
            if {[dict get $sens $before $net] eq "z" && $net ni $floating} { lappend floating $net }
        }
    }
    if {[llength $floating]} {
        lappend stim "* precharge of the nets that float before the edge; the switch opens at [g6 [expr {$t0 / 2}]] s" \
            ".model SWPRE sw vt=0.5 vh=0 ron=1 roff=1e12" \
            "VSWPRE swpre 0 PWL(0 1 [g6 [expr {$t0 / 2}]] 1 [g6 [expr {$t0 / 2 + 1e-12}]] 0)"
        foreach net $floating {
            set nd [dict get $nodes $net]
            lappend stim "VPRE_$nd pre_$nd 0 0" "SPRE_$nd $nd pre_$nd swpre 0 SWPRE"
        }
    }
    set points {}
    set labels {}
    set saves {}
    set n 0
    foreach {k sens} $states {
        if {[lsort [dict keys [dict get $sens side]]] ne $sides} {
            return -code error "path_check $top: the side states of one deck must hold the same inputs                ({$sides}, state $k holds {[lsort [dict keys [dict get $sens side]]]})"
        }
        set meas [path_measures $kit $d $in $edge $sens $tstop]
        lappend saves {*}[regexp -all -inline {v\([^)\s]+\)} [join $meas \n]]
        lappend points "echo \"point = $n\""
        dict for {p lvl} [dict get $sens side] {
            lappend points "alter VHOLD_[dict get $nodes $p] dc = [expr {$lvl ? $vdd : 0}]"
        }
        foreach net $floating {
            set b [dict get $sens $before $net]
            set a [dict get $sens $after $net]
            set lvl [expr {$b in {0 1} ? $b : ($a eq "1" ? 0 : 1)}]
            lappend points "alter VPRE_[dict get $nodes $net] dc = [expr {$lvl ? $vdd : 0}]"
        }
        lappend points "tran [setting path step] $tstop" {*}$meas "destroy all"
        lappend labels "s$k: [expr {[dict size [dict get $sens side]] ? [dict get $sens side] : "no side input"}]"
        incr n
    }
    set ports [lmap p [dict get $d module ports] { dict get $nodes $p }]
    set values [dict create \
        TOP $top FROM $in EDGE $edge SLEW $slew STATES [join $labels "; "] \
        LOAD_NOTE [join [lmap o [dict get $d outs] { string cat "$o [dict get $sdc load $o] F" }] ", "] \
        MODELS [::chargesheet::kit::model_lines $kit] CIRCUIT $circuit VDD $vdd \
        STIMULUS [join $stim \n] LOADS [join $loads \n] \
        PORTS [join [concat $ports VPWR VGND] " "] \
        POINTS [join $points \n] SAVES [join [lsort -unique $saves] " "]]
    return [dict create name "path.$top.$in.$edge.[lindex $states 0]" points $labels \
        deck [::chargesheet::decks::render [deck_path path.sp] $values] \
        models [concat [dict get $kit models files] [lsort -unique [dict values [dict get $d netlists]]]]]
}

# path_input_wave kit d in edge slew t0 -- the source of input `in` of
# design d (design_of) at transition slew from t0 (input_wave): the
# waveform the written library declares for the cell pins its net drives
# (through assigns too); a net that drives none takes the library's
# default. Pins whose sources differ are an error naming the net and them.
proc ::chargesheet::check::path_input_wave {kit d in edge slew t0} {
    set nets [list $in]
    set more 1
    while {$more} {
        set more 0
        dict for {l r} [dict get $d module assigns] {
            if {$r in $nets && $l ni $nets} { lappend nets $l; set more 1 }
        }
    }
    set by [dict create]
    dict for {inst id} [dict get $d module instances] {
        set t [dict get $id type]
        foreach pin [::chargesheet::cells::inputs [dict get $d cells $t]] {
            if {[dict get $id pins $pin] in $nets} {
                dict lappend by [input_wave $kit $t $pin $edge $slew $t0] "$inst.$pin ($t)"
            }
        }
    }
    if {[dict size $by] > 1} {
        return -code error "path_check [dict get $d top]: input net $in drives pins whose written\
            driver waveforms differ on $edge: [join [lmap {w p} $by {
                string cat [join $p ", "] ": " [wave_label [dict get $w name] [dict get $w kind]] }] "; "]"
    }
    if {![dict size $by]} { return [input_wave $kit "" "" $edge $slew $t0] }
    return [lindex [dict keys $by] 0]
}

# path_measures kit d in edge sens tstop -- the measure lines of one side
# state of a path deck (path_job).
proc ::chargesheet::check::path_measures {kit d in edge sens tstop} {
    set vdd [dict get $kit vdd]
    set th [dict get $kit thresholds]
    set nodes [dict get $d nodes]
    set t0 [setting path settle]
    # The end level one step before the stop: the last time point may fall
    # a rounding short of tstop (-8e-25 s on a shaped input's breakpoints),
    # and `find at=` past the last point fails.
    set tend [g6 [expr {$tstop - [setting path step]}]]
    set meas {}
    set j 0
    set timed [timed_outputs $sens $edge]
    foreach o [dict get $d outs] {
        set on [dict get $nodes $o]
        lappend meas "meas tran b$j find v($on) at=$t0" "meas tran e$j find v($on) at=$tend"
        if {[dict exists $timed $o]} {
            set oe [dict get $timed $o]
            set lo [g6 [expr {[dict get $th slew_lower_$oe] * $vdd}]]
            set hi [g6 [expr {[dict get $th slew_upper_$oe] * $vdd}]]
            lappend meas \
                "meas tran d$j trig v([dict get $nodes $in]) val=[g6 [expr {[dict get $th input_$edge] * $vdd}]] $edge=1\
                    targ v($on) val=[g6 [expr {[dict get $th output_$oe] * $vdd}]] $oe=LAST" \
                "meas tran lo$j when v($on)=$lo $oe=LAST" \
                "meas tran hi$j when v($on)=$hi $oe=LAST"
        }
        incr j
    }
    lappend meas "meas tran tin when v([dict get $nodes $in])=[g6 [expr {[dict get $th input_$edge] * $vdd}]] $edge=1"
    set i 0
    foreach {net ne} [path_nets $d $sens $edge] {
        set node [expr {$net in [dict get $d module ports] ? "" : "xtop."}][dict get $nodes $net]
        lappend meas "meas tran n$i when v($node)=[g6 [expr {[dict get $th output_$ne] * $vdd}]] $ne=LAST"
        incr i
    }
    return $meas
}

# path_nets d sens edge -- the nets other than the inputs that the logic
# moves when the input moves on `edge` in state sens, with their edge, in
# name order: {NET rise|fall ...}.
proc ::chargesheet::check::path_nets {d sens edge} {
    set out {}
    foreach net [lsort [dict keys [dict get $sens after]]] {
        if {$net in [dict get $d ins] || [::chargesheet::consume::constant_value $net] ne ""} continue
        set b [dict get $sens before $net]
        set a [dict get $sens after $net]
        # A net that floats or is unknown on either side makes no timed edge.
        if {$a eq $b || $a ni {0 1} || $b ni {0 1}} continue
        lappend out $net [path_out_edge $a $edge]
    }
    return $out
}

# g6 x -- a number as written in a deck (6 significant digits).
proc ::chargesheet::check::g6 {x} {
    return [format %.6g $x]
}

# path_out_edge level_after_rise in_edge -- the output's edge for an input
# edge, from the output's level after the input rose.
proc ::chargesheet::check::path_out_edge {after_rise in_edge} {
    set rises [expr {$in_edge eq "rise" ? $after_rise : !$after_rise}]
    return [expr {$rises ? "rise" : "fall"}]
}
