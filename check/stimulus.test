# The checks' input waveform (check/stimulus.tcl): every check deck whose
# ideal source drives a characterised pin drives it with the waveform the
# WRITTEN Liberty declares (normalized_driver_waveform, the pins'
# driver_waveform_rise/fall), read back into the check kit
# (check::kit_of_written -written). A made-up shaped waveform renders as
# PWL points (times, levels, the falling edge mirrored), rows interpolate
# at a slew between them, an undeclared name and a slew off the axis are
# refused naming the pin, windows invert the PWL exactly, and the deck
# setup judge passes on shaped decks and fails when a window is off. A
# ramp library (or none declared) renders today's decks byte for byte:
# the goldens under tests/cases/check_decks were rendered before the
# waveform existed (regression; the path decks' end level since taken one
# step before the stop: check/path_decks.tcl says why), on cs_inv_1 and
# path_mux and the committed tt library (a
# change of that library's header or char_config, of the kit's slew axis
# or model files renders them anew). One small ngspice run (shaped decks
# of two points each edge).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check
package require chargesheet::write

namespace eval ::st {
    variable build [::chargesheet::common::build tmp stimulus_test-[pid]]
    file delete -force $build
    variable library [::chargesheet::common::root samples chargesheet_sky130a__tt_025C_1v80.lib]
    # Read back without its own declaration (the tests plant theirs): no
    # driver_waveforms, no pin naming one.
    variable written [::chargesheet::write::read_liberty [::chargesheet::common::read_file $library]]
    dict set written driver_waveforms {}
    dict set written cells [lmap c [dict get $written cells] {
        dict set c pins [dict map {p a} [dict get $c pins] { dict remove $a driver_waveform_rise driver_waveform_fall }]
    }]
    variable header [dict get $written header]
    variable cases [::chargesheet::common::root tests cases]
    variable cell [::chargesheet::cells::describe cs_inv_1]
    variable net [::chargesheet::common::root samples cs_inv_1.pex.spice]
    variable arc [lindex [::chargesheet::cells::arcs $cell] 0]
    variable config [dict get $written char_config]
    # A made-up shape: its thresholds 20 / 80 % one library transition
    # apart (tau(0.8) - tau(0.2) = 1, the derate), a 50 % breakpoint.
    variable levels {0 0.2 0.5 0.8 0.95 1}
    variable tau {0 0.4 0.9 1.4 2.2 3.2}
    variable slews {1e-11 5e-11 2e-10 1.5e-9}
    variable seq 0
}

# ::st::scaled levels tau -- a waveform entry as read back: a row per slew
# of slews, s x tau.
proc ::st::scaled {levels tau} {
    variable slews
    dict create slews $slews levels $levels times [lmap s $slews { lmap t $tau { expr {$s * $t} } }]
}

# ::st::with_waves waves names -- the committed library read back, with
# driver_waveforms `waves` and pin attributes `names` ({CELL PIN ATTR NAME
# ...}; PIN "": the cell's attribute).
proc ::st::with_waves {waves names} {
    variable written
    set cells [lmap c [dict get $written cells] {
        foreach {cn pin k v} $names {
            if {[dict get $c name] ne $cn} continue
            if {$pin eq ""} { dict set c $k $v } else { dict set c pins $pin $k $v }
        }
        set c
    }]
    return [dict replace $written driver_waveforms $waves cells $cells]
}

# ::st::kit waves names -- the check kit of with_waves.
proc ::st::kit {waves names} {
    variable header
    ::chargesheet::check::kit_of_written $header -written [with_waves $waves $names]
}

# ::st::shaped -- the check kit with cs_inv_1 A driven by the made-up
# shape "shp" on both edges.
proc ::st::shaped {} {
    variable levels; variable tau
    kit [dict create shp [scaled $levels $tau]] \
        {cs_inv_1 A driver_waveform_rise shp cs_inv_1 A driver_waveform_fall shp}
}

# ::st::unpath text -- a rendered deck with this machine's paths as
# placeholders: @PDK_ROOT@ for the kit's root, @ROOT@ for the project's.
proc ::st::unpath {text} {
    string map [list [dict get [::chargesheet::kit::where] pdk_root] @PDK_ROOT@ \
        [::chargesheet::common::root] @ROOT@] $text
}

# ::st::point_decks ckit -- cs_inv_1 A -> Y's arc_point decks both edges
# at two midpoints with the written windows, one without (max_capacitance's,
# at the kit's max transition), and held_point both edges; dict name -> text.
proc ::st::point_decks {ckit} {
    variable cell; variable net; variable arc; variable config
    set state [lindex [dict get $arc switching] 0]
    set slews [dict get $ckit slews]
    set pts [list [list [lindex $slews 1] 3e-15] [list [lindex $slews 4] 30e-15]]
    set out [dict create]
    foreach e {rise fall} {
        set j [::chargesheet::check::arc_point_job $ckit $cell $net $arc $state $e $pts arc_point_$e 1e5 $config]
        dict set out arc_point_$e [dict get $j deck]
        set hold [lindex [::chargesheet::check::hold_conditions $arc $e] 0]
        set j [::chargesheet::check::held_point_job $ckit $cell $net $arc $hold $e [lindex $slews 3] $config held_point_$e]
        dict set out held_point_$e [dict get $j deck]
    }
    set maxtr [expr {[dict get $ckit header default_max_transition] * [dict get $ckit units time]}]
    set j [::chargesheet::check::arc_point_job $ckit $cell $net $arc $state rise [list [list $maxtr 20e-15]] arc_point_none 1e5]
    dict set out arc_point_none [dict get $j deck]
    return $out
}

# ::st::mux -- path_mux (tests/cases/path_mux.v) as design_of gives it,
# with its SDC values (flow/designs/chain.sdc) and circuit: dict {d sdcv
# circuit}.
proc ::st::mux {ckit} {
    variable cases; variable net
    set nets [dict create cs_inv_1 $net cs_aoi22_1 [::chargesheet::common::root samples cs_aoi22_1.pex.spice]]
    set v [file join $cases path_mux.v]
    set d [::chargesheet::check::design_of $v path_mux $nets]
    dict create d $d circuit [::chargesheet::check::spice_text $d $v] \
        sdcv [::chargesheet::check::sdc_values [::chargesheet::common::root flow designs chain.sdc] $ckit $d]
}

# ::st::path_deck ckit in edge -- path_mux's path deck of input `in`: the
# side states of the first set of held inputs, as path_check groups them.
proc ::st::path_deck {ckit in edge} {
    set m [mux $ckit]
    set states {}
    set k 0
    foreach sens [::chargesheet::check::sensitising [dict get $m d] $in] { lappend states [incr k] $sens }
    set keys [lsort [dict keys [dict get [lindex $states 1] side]]]
    set same {}
    foreach {k sens} $states {
        if {[lsort [dict keys [dict get $sens side]]] eq $keys} { lappend same $k $sens }
    }
    dict get [::chargesheet::check::path_job $ckit [dict get $m d] [dict get $m sdcv] $in $edge $same \
        [dict get $m circuit]] deck
}

# ::st::ramp_decks ckit -- every golden case rendered on ckit (point_decks,
# path_mux's decks of inputs a and b, both edges); dict name -> text.
proc ::st::ramp_decks {ckit} {
    set out [point_decks $ckit]
    foreach in {a b} {
        foreach e {rise fall} { dict set out path_${in}_$e [path_deck $ckit $in $e] }
    }
    return $out
}

# ::st::golden_diff ckit -- the golden cases whose rendering on ckit differs
# from tests/cases/check_decks/NAME.sp.
proc ::st::golden_diff {ckit} {
    variable cases
    set out {}
    dict for {name text} [ramp_decks $ckit] {
        set g [::chargesheet::common::read_file [file join $cases check_decks $name.sp]]
        if {[unpath $text] ne $g} { lappend out $name }
    }
    return $out
}

# ::st::setup decks -- the deck setup judge's disagreements (check::
# deck_setup) on decks (dict name -> text) in a fresh folder.
proc ::st::setup {decks} {
    variable build; variable seq; variable library
    set dir [file join $build set[incr seq]]
    dict for {name text} $decks { ::chargesheet::common::write_file [file join $dir $name.sp] $text }
    dict get [::chargesheet::check::deck_setup $dir $library] disagree
}

# ::st::edit text old new -- text with old (there exactly once) replaced.
proc ::st::edit {text old new} {
    if {[llength [split [string map [list $old \x01] $text] \x01]] != 2} {
        return -code error "edit: \"$old\" is not there once"
    }
    string map [list $old $new] $text
}

namespace eval ::st {

test stimulus-pwl-rise {a shaped waveform at a slew of its axis: (0, 0), (td, 0), then td + s tau(l) at l x VDD, times to 12 digits, volts to 10} -body {
    ::chargesheet::check::input_wave [shaped] cs_inv_1 A rise 5e-11 20e-12
} -result {kind pwl name shp v0 0 v1 1.8 points {0 0 20e-12 0 4e-11 0.36 6.5e-11 0.9 9e-11 1.44 1.3e-10 1.71 1.8e-10 1.8}}

test stimulus-pwl-fall {the falling edge mirrored: the same times, each level the fraction of the swing completed from VDD} -body {
    ::chargesheet::check::input_wave [shaped] cs_inv_1 A fall 5e-11 20e-12
} -result {kind pwl name shp v0 1.8 v1 0 points {0 1.8 20e-12 1.8 4e-11 1.44 6.5e-11 0.9 9e-11 0.36 1.3e-10 0.09 1.8e-10 0}}

test stimulus-row-midpoint {a slew between two rows: linear interpolation between them (rows that are no scaled copy of each other); a scaled shape stays exact} -body {
    set odd [dict create slews {1e-11 3e-11} levels {0 0.5 1} times {{0 1e-11 4e-11} {0 5e-11 6e-11}}]
    set k [kit [dict create odd $odd shp [scaled $levels $tau]] {cs_inv_1 A driver_waveform_rise odd}]
    list [lmap t [::chargesheet::check::wave_row [dict replace $odd name odd] 2e-11 pin] { format %.6g $t }] \
        [lrange [dict get [::chargesheet::check::input_wave $k cs_inv_1 A rise 2e-11 0] points] 2 end] \
        [lmap t [::chargesheet::check::wave_row [dict replace [scaled $levels $tau] name shp] 1.25e-10 pin] { format %.6g $t }]
} -result {{0 3e-11 5e-11} {0 0 3e-11 0.9 5e-11 1.8} {0 5e-11 1.125e-10 1.75e-10 2.75e-10 4e-10}}

test stimulus-undeclared {a pin naming a waveform the library does not declare is refused, naming the pin and the name} -body {
    set k [kit [dict create shp [scaled $levels $tau]] {cs_inv_1 A driver_waveform_fall nope}]
    catch {::chargesheet::check::input_wave $k cs_inv_1 A fall 5e-11 20e-12} msg
    set msg
} -result {cell cs_inv_1 pin A: driver_waveform_fall "nope" is not declared by the written library (its normalized_driver_waveforms: shp)}

test stimulus-outside-axis {a slew below or above the waveform's slew axis is refused, naming the pin; an axis end within 1e-9 is its row} -body {
    set k [shaped]
    set out {}
    foreach s {5e-12 1.6e-9} {
        catch {::chargesheet::check::input_wave $k cs_inv_1 A rise $s 20e-12} msg
        lappend out $msg
    }
    lappend out [lindex [dict get [::chargesheet::check::input_wave $k cs_inv_1 A rise 1.5000000000000002e-9 0] points] end-1]
} -result {{cell cs_inv_1 pin A: transition 5e-12 s is outside the slew axis (1e-11 .. 1.5e-09 s) of driver waveform "shp"} {cell cs_inv_1 pin A: transition 1.6e-09 s is outside the slew axis (1e-11 .. 1.5e-09 s) of driver waveform "shp"} 4.8e-09}

test stimulus-resolution {no waveform named and none unnamed: Liberty's default ramp (ramp_points); an unnamed waveform is the default of pins without a name; a pin's driver_waveform or its cell's stands for both edges; a cell the written library lacks is refused} -body {
    set ramp [::chargesheet::check::input_wave [kit {} {}] cs_inv_1 A rise 5e-11 20e-12]
    set plain [::chargesheet::check::input_wave [::chargesheet::check::kit_of_written $header] cs_inv_1 A fall 5e-11 20e-12]
    set k [kit [dict create "" [scaled $levels $tau] x [scaled {0 1} {0 3}] y [scaled {0 1} {0 4}]] \
        {cs_inv_1 A driver_waveform x cs_nand3_1 "" driver_waveform_fall y}]
    set names [dict get $k waveform_names]
    catch {::chargesheet::check::input_wave $k cs_nope A rise 5e-11 0} msg
    list $ramp [lindex [::chargesheet::check::ramp_points $k 5e-11 rise 20e-12] 2] $plain \
        [dict get $names cs_inv_1] [dict get $names cs_aoi22_1] [dict get $names cs_nand3_1] \
        [dict filter [::chargesheet::check::input_wave $k cs_aoi22_1 A1 rise 5e-11 0] key kind name] $msg
} -result {{kind ramp name {} v0 0 v1 1.8 t1 1.0333333333333333e-10} 1.0333333333333333e-10 {kind ramp name {} v0 1.8 v1 0 t1 1.0333333333333333e-10} {A {rise x fall x}} {} {A {fall y} B {fall y} C {fall y}} {kind pwl name {}} {cell cs_nope pin A: cell cs_nope is not in the written Liberty of the check kit}}

test stimulus-ramp-kinds {what renders as the kit's ramp: levels {0 1}, or collinear levels, whose full swing takes the ramp's time (derate / 0.6 per transition, within 1e-5); collinear at another slope, or a shape, is a PWL} -body {
    set r [expr {1.0 / 0.6}]
    set waves [dict create two [scaled {0 1} [list 0 $r]] three [scaled {0 0.5 1} [list 0 [expr {$r / 2}] $r]] \
        six [scaled {0 1} {0 1.666667}] steep [scaled {0 0.5 1} {0 0.75 1.5}] shp [scaled $levels $tau]]
    lmap n [dict keys $waves] {
        set k [kit $waves [list cs_inv_1 A driver_waveform_rise $n]]
        list $n [dict get [::chargesheet::check::input_wave $k cs_inv_1 A rise 5e-11 0] kind]
    }
} -result {{two ramp} {three ramp} {six ramp} {steep pwl} {shp pwl}}

test stimulus-malformed {a waveform the checks cannot render is refused, naming the pin and the waveform} -body {
    set bad [list levels [dict create slews $slews levels {0.1 1} times [lmap s $slews { list 0 $s }]] \
        order [scaled {0 0.6 0.5 1} {0 1 2 3}] rows [dict create slews $slews levels {0 1} times {{0 1e-11}}] \
        time [scaled {0 0.5 1} {0 2 1}]]
    lmap {n w} $bad {
        catch {::chargesheet::check::input_wave [kit [dict create $n $w] [list cs_inv_1 A driver_waveform_rise $n]] \
            cs_inv_1 A rise 5e-11 0} msg
        set msg
    }
} -result {{cell cs_inv_1 pin A: driver waveform "levels": levels {0.1 1} do not run from 0 to 1} {cell cs_inv_1 pin A: driver waveform "order": levels {0 0.6 0.5 1} do not increase} {cell cs_inv_1 pin A: driver waveform "rows": 1 rows for 4 slews} {cell cs_inv_1 pin A: driver waveform "time": row {0.0 2e-11 1e-11} at slew 1e-11 does not increase}}

test stimulus-window-inversion {a window bound is the time the PWL crosses it, inverted exactly: a breakpoint's level gives its time as written, a level inside a segment the segment's time at it (deck_read's wave_at gives the level back), the starting rail the time the edge leaves it, the final rail its end; outside the swing an error} -body {
    set out {}
    foreach e {rise fall} {
        set p [dict get [::chargesheet::check::input_wave [shaped] cs_inv_1 A $e 5e-11 20e-12] points]
        set t [::chargesheet::check::pwl_time $p 0.63]
        lappend out [lmap v {0.9 0 1.8} { ::chargesheet::check::pwl_time $p $v }] [format %.6g $t] \
            [expr {abs([::chargesheet::check::wave_at pwl $p $t] - 0.63) < 1e-15}]
    }
    lappend out [catch {::chargesheet::check::pwl_time $p 1.9}]
} -result {{6.5e-11 2e-11 1.8e-10} 5.25e-11 1 {6.5e-11 1.8e-10 2e-11} 7.75e-11 1 1}

test stimulus-ramp-golden {a ramp library renders today's decks byte for byte (tests/cases/check_decks): no waveform declared, and the kit's ramp declared on every pin (levels {0 1}, and collinear levels, times to the writer's 6 digits)} -body {
    set r [expr {1.0 / 0.6}]
    set six [lmap s [dict get [shaped] slews] { format %.6g $s }]
    set two [dict create slews $six levels {0 1} times [lmap s $six { list 0 [format %.6g [expr {$s * $r}]] }]]
    set three [dict create slews $six levels {0 0.5 1} \
        times [lmap s $six { list 0 [format %.6g [expr {$s * $r / 2}]] [format %.6g [expr {$s * $r}]] }]]
    set names {}
    foreach c [dict get $written cells] {
        dict for {p pa} [dict get $c pins] {
            if {![dict exists $pa pg_type]} {
                lappend names [dict get $c name] $p driver_waveform_rise ramp [dict get $c name] $p driver_waveform_fall ramp3
            }
        }
    }
    list [golden_diff [::chargesheet::check::kit_of_written $header]] \
        [golden_diff [kit [dict create ramp $two ramp3 $three] $names]] \
        [llength [glob -directory [file join $cases check_decks] *.sp]]
} -result {{} {} 9}

test stimulus-shaped-decks {shaped arc_point and held_point decks: a PWL source whose breakpoint times the loop sets per point (one let per moving breakpoint, then alter), window times at the PWL's crossings; the deck setup judge passes on them} -body {
    set decks [point_decks [shaped]]
    set d [dict get $decks arc_point_rise]
    list [regexp -inline {VIN A 0 PWL\([^)]*\)} $d] [regexp -all -inline {let wave\[\d+\] = wt\d\[n\]} $d] \
        [regexp -inline {alter @VIN\[pwl\] = wave} $d] [regexp -inline {compose q2_b values [^\n]*} $d] \
        [regexp -inline {VIN A 0 PWL\([^)]*\)} [dict get $decks held_point_fall]] [setup $decks]
} -result {{{VIN A 0 PWL(0 0 20e-12 0 1 0.36 2 0.9 3 1.44 4 1.71 5 1.8)}} {{let wave[4] = wt1[n]} {let wave[6] = wt2[n]} {let wave[8] = wt3[n]} {let wave[10] = wt4[n]} {let wave[12] = wt5[n]}} {{alter @VIN[pwl] = wave}} {{compose q2_b values 5.227084e-11 4.152354e-10 4.152354e-10}} {{VIN A 0 PWL(0 1.8 20e-12 1.8 6.89896e-11 1.44 1.302266e-10 0.9 1.914636e-10 0.36 2.894428e-10 0.09 4.119168e-10 0)}} {}}

test stimulus-shaped-judge-fails {the judge maps each window bound through the deck's own PWL: a window time moved by 1e-6, or the breakpoint a window bound sits on moved, or a max_capacitance deck's whole-swing window cut short, each disagrees, naming the point and window} -body {
    set decks [point_decks [shaped]]
    set d [dict get $decks arc_point_rise]
    regexp {compose q2_b values (\S+)} $d -> q
    regexp {compose wt3 values (\S+)} $d -> w3
    set n [dict get $decks arc_point_none]
    regexp {compose q1_b values (\S+)} $n -> qn
    regexp {compose wt4 values (\S+)} $n -> w4
    list [setup [dict create arc_point_rise [edit $d "q2_b values $q " "q2_b values [format %.12g [expr {$q * (1 + 1e-6)}]] "]]] \
        [setup [dict create arc_point_rise [edit $d "wt3 values $w3 " "wt3 values [format %.12g [expr {$w3 * 0.99}]] "]]] \
        [setup [dict create arc_point_none [edit $n "q1_b values $qn " "q1_b values $w4 "]]]
} -match glob -result {{{arc_point_rise.sp {{point 0 window 2 to 1.44000* V, written 1.44 V (rise)}}}} {{arc_point_rise.sp {{point 0 window 2 to 1.4* V, written 1.44 V (rise)}}}} {{arc_point_none.sp {{point 0 window 1 to 1.71 V, written 1.8 V (rise)}}}}}

test stimulus-path {a path input takes the waveform of the pins its net drives: pins that disagree are refused naming the net; pins that agree give a PWL; an input whose pins name none keeps today's ramp deck} -body {
    set w [dict create shp [scaled $levels $tau]]
    set one [kit $w {cs_inv_1 A driver_waveform_rise shp}]
    catch {path_deck $one a rise} msg
    set both [kit $w {cs_inv_1 A driver_waveform_rise shp cs_aoi22_1 A1 driver_waveform_rise shp}]
    set d [path_deck $both a rise]
    list $msg [regexp -all -inline {[^\n]*VIN_a[^\n]*} $d] [regexp -inline {\* input a:[^\n]*} $d] \
        [expr {[unpath [path_deck $both b rise]] eq [::chargesheet::common::read_file [file join $cases check_decks path_b_rise.sp]]}]
} -result {{path_check path_mux: input net a drives pins whose written driver waveforms differ on rise: inst0.A (cs_inv_1): shp; inst1.A1 (cs_aoi22_1): (default linear ramp)} {{VIN_a a 0 PWL(0 0 50e-12 0 7e-11 0.36 9.5e-11 0.9 1.2e-10 1.44 1.6e-10 1.71 2.1e-10 1.8)}} {{* input a: the written driver waveform shp}} 1}

test stimulus-ngspice {the shaped decks in ngspice (a measure of the input's 50 % crossing added): each point's input crosses 50 % at its own 50 % breakpoint, the loop altering the PWL per point, both edges} -body {
    variable cell; variable net; variable arc; variable config
    set k [shaped]
    set state [lindex [dict get $arc switching] 0]
    set pts [list [list 5e-11 3e-15] [list 2e-10 30e-15]]
    set jobs [lmap e {rise fall} {
        set j [::chargesheet::check::arc_point_job $k $cell $net $arc $state $e $pts st.$e 1e5 $config]
        dict set j deck [edit [dict get $j deck] "  meas tran arc_delay" "  meas tran tin when v(A)=0.9 cross=1\n  meas tran arc_delay"]
    }]
    set res [::chargesheet::pool::run $jobs]
    set out {}
    foreach e {rise fall} {
        foreach p {0 1} s {5e-11 2e-10} {
            set tin [dict get [lindex [dict get $res st.$e points] $p] tin]
            lappend out [format "%s %.4g %d" $e $s [expr {abs($tin - (20e-12 + 0.9 * $s)) < 1e-18}]]
        }
    }
    set out
} -result {{rise 5e-11 1} {rise 2e-10 1} {fall 5e-11 1} {fall 2e-10 1}}

}

file delete -force $::st::build
cleanupTests
