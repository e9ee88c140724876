# chargesheet::check deck setup -- every deck a run rendered (the pool
# keeps each under <run>/decks, characterisation and checks alike) against
# the run's WRITTEN Liberty, at zero tolerance: what reaches ngspice must be
# the corner the file says it was made at. A deck made at 27 C for a file
# that says 25 C, or on the ff FET section for one that says tt, moves
# values by a few percent that no tolerance gate is sure to see.
#
#   temperature  every .temp (and `.options temp=`) = nom_temperature
#   models       the .include lines of the kit's model files (a .lib line
#                read as its section's) = the section of the header's
#                process corner (check::process_corner), in order, with its
#                .param values; a `* models: ... section S` line names it
#   supply       the one VPWR source = nom_voltage
#   thresholds   every level a meas line compares against (`when v(N)=V`,
#                `val=V`) is an input, output or slew threshold of the
#                header times the supply, for the crossing's edge (cross=:
#                either edge); in a deck that simulates the input
#                waveform's shape (kind driver_waveform), a level of the
#                written normalized_driver_waveform's index_2 (a fraction
#                of the swing) times the supply, so that the shape written
#                is the one simulated
#   windows      where a deck integrates its input source's current: each
#                window's bounds, mapped to volts through the source's own
#                ramp (its PWL or PULSE, as the deck alters it per point),
#                = char_config's receiver_capacitance{1,2} thresholds times
#                the supply; each divisor = its window's voltage step
#
# Numbers compare as written up to float formatting: relative 1e-9
# (deck_setup_rel). A deck kind not in deck_kinds, or a setup line the
# reader (deck_read.tcl) cannot read, is an error naming the deck: nothing
# is skipped.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::kit
package require chargesheet::write

namespace eval ::chargesheet::check {
    # The deck kinds (a deck's title line is "* KIND: ..."): integrates 1
    # if it integrates its input's current over the receiver windows
    # (exactly two `meas ... integ` lines, window 1 first), divides 1 if it
    # divides each integral by its window's step itself (`let c = -q / DV`).
    # An arc_point deck rendered without the written char_config (the
    # max_capacitance runs, whose charges no check reads) says "(none)" and
    # integrates over the whole swing, which is what it is held to.
    # levels waveform: its meas levels are the written waveform's.
    variable deck_kinds {
        driver_waveform {integrates 0 divides 0 levels waveform}
        driver_shape    {integrates 0 divides 0 levels waveform}
        nldm          {integrates 1 divides 1}
        three_state   {integrates 1 divides 1}
        tristate_point {integrates 1 divides 0}
        pincap        {integrates 1 divides 1}
        drive         {integrates 0 divides 0}
        drive_cell    {integrates 0 divides 0}
        arc_point     {integrates 1 divides 0}
        held_point    {integrates 1 divides 0}
        ac_cap        {integrates 0 divides 0}
        replay        {integrates 0 divides 0}
        replay_bisect {integrates 0 divides 0}
        receiver      {integrates 0 divides 0}
        path          {integrates 0 divides 0}
        function      {integrates 0 divides 0}
    }
    # Zero tolerance, up to float formatting.
    variable deck_setup_rel 1e-9
}

# deck_same got want ?scale? -- 1 if two numbers are equal within
# deck_setup_rel of want (of scale where want is 0).
proc ::chargesheet::check::deck_same {got want {scale ""}} {
    variable deck_setup_rel
    set s [expr {$want != 0 || $scale eq "" ? abs($want) : abs($scale)}]
    return [expr {abs($got - $want) <= $deck_setup_rel * $s}]
}

# spice_number text -- the value of a SPICE number (suffixes f p n u m k
# meg g t; unit letters after them ignored; a negative entry of a compose
# list may stand in parentheses), or "" when text is none.
proc ::chargesheet::check::spice_number {text} {
    set t [string trim $text "() "]
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([A-Za-z]*)$} $t -> n s]} {
        return ""
    }
    set s [string tolower $s]
    foreach {p f} {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {[string match $p* $s]} { return [expr {double($n) * $f}] }
    }
    return [expr {double($n)}]
}

# deck_setup_want library ?-kit K? ?-pdk_root D? -- what every deck must
# say, from a written library read back (write::read_liberty: header,
# units, char_config, driver_waveforms): dict {label process temperature
# vdd levels {rise {V ...} fall {V ...}} waveform_levels {rise {V ...} fall
# {V ...}} windows {rise {1 {from V to V} 2 {...}} fall {...}} model_dir DIR
# includes {PATH ...} params {P V ...}}.
proc ::chargesheet::check::deck_setup_want {library args} {
    set what "written Liberty [dict get $library name]"
    set h [dict get $library header]
    foreach k {default_operating_conditions nom_voltage nom_temperature} {
        if {![dict exists $h $k]} { return -code error "$what: header has no $k" }
    }
    set label [dict get $h default_operating_conditions]
    set process [process_corner $label]
    set where [::chargesheet::kit::where {*}$args]
    set section [::chargesheet::kit::model_section [dict get $where model_lib] $process]
    set vdd [expr {double([dict get $h nom_voltage]) * [dict get $library units voltage]}]
    set th [::chargesheet::kit::thresholds $h $what]
    set levels [dict create]
    foreach e {rise fall} {
        dict set levels $e [lmap k {input output slew_lower slew_upper} {
            expr {[dict get $th ${k}_$e] * $vdd}
        }]
    }
    set cfg [dict get $library char_config]
    set windows [dict create]
    foreach e {rise fall} {
        foreach n {1 2} {
            set v {}
            foreach side {lower upper} {
                set k receiver_capacitance${n}_voltage_${side}_threshold_pct_$e
                if {![dict exists $cfg $k] || ![string is double -strict [dict get $cfg $k]]} {
                    return -code error "$what: char_config has no numeric $k"
                }
                lappend v [expr {[dict get $cfg $k] / 100.0 * $vdd}]
            }
            # A window runs the way its edge moves.
            if {$e eq "fall"} { set v [lreverse $v] }
            dict set windows $e $n [dict create from [lindex $v 0] to [lindex $v 1]]
        }
    }
    # The written input waveforms' levels, as volts of either edge.
    set wlevels [dict create rise {} fall {}]
    if {[dict exists $library driver_waveforms]} {
        dict for {name w} [dict get $library driver_waveforms] {
            foreach l [dict get $w levels] {
                dict lappend wlevels rise [expr {$l * $vdd}]
                dict lappend wlevels fall [expr {(1.0 - $l) * $vdd}]
            }
        }
    }
    return [dict create label $label process $process vdd $vdd \
        temperature [expr {double([dict get $h nom_temperature])}] \
        levels $levels waveform_levels $wlevels windows $windows \
        model_dir [file dirname [dict get $where model_lib]] \
        includes [dict get $section includes] params [dict get $section params]]
}

# deck_setup_problems setup want -- how one deck's setup (deck_setup_read)
# disagrees with the written library (deck_setup_want): a list of short
# texts, empty when it agrees.
proc ::chargesheet::check::deck_setup_problems {s want} {
    set out {}
    set vdd [dict get $want vdd]
    set temps [dict get $s temps]
    if {![llength $temps]} { lappend out "no .temp (ngspice takes 27 C)" }
    foreach t $temps {
        if {![deck_same $t [dict get $want temperature] 1.0]} {
            lappend out ".temp $t, written nom_temperature [dict get $want temperature]"
        }
    }
    if {[dict get $s section] ne "" && [dict get $s section] ne [dict get $want process]} {
        lappend out "says section [dict get $s section], written corner [dict get $want label]"
    }
    set dir [dict get $want model_dir]/
    set got [lmap p [dict get $s includes] { expr {[string first $dir $p] == 0 ? $p : [continue]} }]
    if {$got ne [dict get $want includes]} {
        set extra [lmap p $got { expr {$p in [dict get $want includes] ? [continue] : [string range $p [string length $dir] end]} }]
        set lack [lmap p [dict get $want includes] { expr {$p in $got ? [continue] : [string range $p [string length $dir] end]} }]
        lappend out "model files not section [dict get $want process]'s\
            (loads [expr {[llength $extra] ? [join $extra {, }] : "them in another order"}][expr {[llength $lack] ? ", not [join $lack {, }]" : ""}])"
    }
    dict for {p v} [dict get $want params] {
        if {![dict exists $s params $p] || [lindex [dict get $s params $p] end] ne $v} {
            lappend out ".param $p [expr {[dict exists $s params $p] ? [lindex [dict get $s params $p] end] : "unset"}],\
                section [dict get $want process] sets $v"
        }
    }
    set sup [dict get $s supplies]
    if {[llength $sup] != 1} {
        lappend out "[llength $sup] VPWR sources"
    } elseif {![deck_same [lindex $sup 0] $vdd]} {
        lappend out "VPWR [lindex $sup 0] V, written nom_voltage $vdd V"
    }
    variable deck_kinds
    set lkey [expr {[dict exists $deck_kinds [dict get $s kind] levels] ? "waveform_levels" : "levels"}]
    foreach lv [dict get $s levels] {
        lassign $lv v edge name
        set allowed [expr {$edge eq "cross" ? [concat [dict get $want $lkey rise] [dict get $want $lkey fall]]
                           : [dict get $want $lkey $edge]}]
        set ok 0
        foreach a $allowed { if {[deck_same $v $a]} { set ok 1; break } }
        if {!$ok} {
            lappend out "meas $name at $v V ($edge): no written [expr {$lkey eq "levels" ? "threshold" : "input waveform level"}] x $vdd V"
        }
    }
    set p 0
    foreach pt [dict get $s windows] {
        set e [dict get $pt edge]
        foreach n {1 2} {
            if {[dict get $s none]} {
                # The whole swing: 0-100 % of the supply, the way the edge moves.
                set w [expr {$e eq "rise" ? [dict create from 0.0 to $vdd] : [dict create from $vdd to 0.0]}]
            } else {
                set w [dict get $want windows $e $n]
            }
            foreach k {from to} {
                set got [dict get $pt $n $k]
                if {![deck_same $got [dict get $w $k] $vdd]} {
                    lappend out [format "point %d window %d %s %.10g V, written %.10g V (%s)" \
                        $p $n $k $got [dict get $w $k] $e]
                }
            }
            if {[llength [dict get $s divisors]]} {
                set d [lindex [dict get $s divisors] $n-1]
                set span [expr {[dict get $w to] - [dict get $w from]}]
                if {![deck_same $d $span]} {
                    lappend out [format "window %d divisor %.10g V, its step %.10g V (%s)" $n $d $span $e]
                }
            }
        }
        incr p
    }
    return [lsort -unique $out]
}

# deck_setup dir library ?-kit K? ?-pdk_root D? -- every rendered deck
# (dir/*.sp) against a written Liberty file (library: its path, read back:
# header and char_config). Result: dict {decks N kinds {KIND N ...}
# disagree {{FILE {PROBLEM ...}} ...}}. A deck the reader cannot read is
# an error naming it (deck_setup_read).
proc ::chargesheet::check::deck_setup {dir library args} {
    set lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file $library]]
    set want [deck_setup_want $lib {*}$args]
    set files [lsort [glob -nocomplain -types f -directory $dir *.sp]]
    if {![llength $files]} { return -code error "deck setup: no rendered deck in $dir" }
    set kinds [dict create]
    set disagree {}
    foreach f $files {
        set s [deck_setup_read [::chargesheet::common::read_file $f] [file tail $f]]
        dict incr kinds [dict get $s kind]
        set p [deck_setup_problems $s $want]
        if {[llength $p]} { lappend disagree [list [file tail $f] $p] }
    }
    return [dict create decks [llength $files] kinds $kinds disagree $disagree]
}

# deck_setup_gate dir library ?-kit K? ?-pdk_root D? -- the count gate of
# a run's rendered decks (deck_setup) that disagree with its written
# Liberty; the note names the first three and what disagrees. Result: the
# deck_setup dict with the gate.
proc ::chargesheet::check::deck_setup_gate {dir library args} {
    set r [deck_setup $dir $library {*}$args]
    set bad [dict get $r disagree]
    set note [join [lmap d [lrange $bad 0 2] {
        lassign $d f p
        string cat $f ": " [join [lrange $p 0 2] "; "] [expr {[llength $p] > 3 ? "; ..." : ""}]
    }] " | "]
    set kinds [join [lmap {k n} [dict get $r kinds] { string cat "$k $n" }] ", "]
    dict set r gate [count_gate "deck setup: rendered decks that disagree with the written Liberty ([dict get $r decks] decks read)" \
        [llength $bad] 0 [expr {$note eq "" ? "read: $kinds" : $note}]]
    return $r
}
