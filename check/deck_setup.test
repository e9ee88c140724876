# The deck setup gate (check/deck_setup.tcl) on small deck sets rendered by
# the project's own builders for cs_inv_1 into a folder of their own, held
# to the committed merged library at tt (its header and char_config): no
# main job. A sound set passes; planted faults in the characterisation
# decks alone fail on value: 27 C with 25 C written, the corner table
# pointing tt at the ff FET section (and the check decks, from the written
# header, then disagree with the tables: one point simulated each side), a
# wrong threshold, window or divisor; each number just past 1e-9 relative
# fails, just within passes. A deck the gate cannot read is an error
# naming it. The CI sample's run: tests/deck_setup.test.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::measure
package require chargesheet::check
package require chargesheet::write

namespace eval ::ds {
    variable build [::chargesheet::common::build tmp deck_setup_test-[pid]]
    file delete -force $build
    variable library [::chargesheet::common::root samples chargesheet_sky130a__tt_025C_1v80.lib]
    variable written [::chargesheet::write::read_liberty [::chargesheet::common::read_file $library]]
    variable cell [::chargesheet::cells::describe cs_inv_1]
    variable net [::chargesheet::common::root samples cs_inv_1.pex.spice]
    variable arc [lindex [::chargesheet::cells::arcs $cell] 0]
    variable kit [::chargesheet::kit::load -corner tt]
    variable ckit [::chargesheet::check::kit_of_written [dict get $written header]]
    variable seq 0
}

# ::ds::char_decks kit -- characterisation decks (measure's builders) on
# kit: NLDM both edges at two points, the held sweep both edges; dict
# name -> text.
proc ::ds::char_decks {kit} {
    variable cell; variable net; variable arc
    set state [lindex [dict get $arc switching] 0]
    set slews [dict get $kit slews]
    set pts [list [list [lindex $slews 0] 2e-15] [list [lindex $slews 5] 20e-15]]
    set out [dict create]
    foreach e {rise fall} {
        set j [::chargesheet::measure::points_job $kit $cell $net $arc $state $e $pts t]
        dict set out [dict get $j name] [dict get $j deck]
        set cond [lindex [::chargesheet::measure::held_conditions $cell $arc $e] 0]
        set j [::chargesheet::measure::held_job $kit $cell $net $arc $e $cond [lrange $slews 0 2] t]
        dict set out [dict get $j name] [dict get $j deck]
    }
    return $out
}

# ::ds::check_decks kit -- check decks (check's builders) on kit: the
# midpoint deck with the written windows and without (max_capacitance's),
# the held point deck, a replay deck; dict name -> text.
proc ::ds::check_decks {kit} {
    variable cell; variable net; variable arc; variable written
    set state [lindex [dict get $arc switching] 0]
    set slews [dict get $kit slews]
    set pts [list [list [lindex $slews 1] 3e-15] [list [lindex $slews 4] 30e-15]]
    set config [dict get $written char_config]
    set out [dict create]
    foreach e {rise fall} {
        foreach {name cfg} [list point.$e $config maxcap.$e {}] {
            set j [::chargesheet::check::arc_point_job $kit $cell $net $arc $state $e $pts $name 1e5 $cfg]
            dict set out $name [dict get $j deck]
        }
        set hold [lindex [::chargesheet::check::hold_conditions $arc $e] 0]
        set j [::chargesheet::check::held_point_job $kit $cell $net $arc $hold $e [lindex $slews 3] $config held.$e]
        dict set out held.$e [dict get $j deck]
        set j [::chargesheet::check::replay_job $kit $cell $net $arc $e weak [dict get $state side] 5e-15 replay.$e]
        dict set out replay.$e [dict get $j deck]
    }
    return $out
}

# ::ds::setup decks -- the gate's reading (check::deck_setup) of decks (dict
# name -> text) written into a fresh folder, against the committed library.
proc ::ds::setup {decks} {
    variable build; variable seq; variable library
    set dir [file join $build set[incr seq]]
    dict for {name text} $decks { ::chargesheet::common::write_file [file join $dir $name.sp] $text }
    return [::chargesheet::check::deck_setup $dir $library]
}

# ::ds::bad decks -- the decks that disagree: {FILE {PROBLEM ...}} each.
proc ::ds::bad {decks} { dict get [setup $decks] disagree }

# ::ds::edit text old new -- text with exactly one occurrence of old
# replaced (an error if it is not there once).
proc ::ds::edit {text old new} {
    set parts [split [string map [list $old \x01] $text] \x01]
    if {[llength $parts] != 2} { return -code error "edit: \"$old\" occurs [expr {[llength $parts] - 1}] times" }
    return [string map [list $old $new] $text]
}

# ::ds::off x f -- x moved by the relative amount f, all digits written.
proc ::ds::off {x f} { format %.17g [expr {$x * (1.0 + $f)}] }

namespace eval ::ds {

test deck-setup-kinds {every template (decks/templates, check/decks) names a kind the gate reads, and every kind the gate reads is a template's} -body {
    set titles {}
    foreach f [concat [glob [::chargesheet::common::root decks templates *.sp]] \
            [glob [::chargesheet::common::root check decks *.sp]]] {
        regexp {^\*\s*(\w+):} [::chargesheet::common::read_file $f] -> k
        lappend titles $k
    }
    list [lsort $titles] [lsort [dict keys $::chargesheet::check::deck_kinds]]
} -match glob -result {{ac_cap arc_point drive drive_cell driver_shape driver_waveform function held_point nldm path pincap receiver replay replay_bisect three_state tristate_point} {ac_cap arc_point drive drive_cell driver_shape driver_waveform function held_point nldm path pincap receiver replay replay_bisect three_state tristate_point}}

test deck-setup-sound {decks rendered by the project's builders at tt (characterisation on kit::load's kit, checks on the check kit of the written header) agree with the written library, windows and divisors included} -body {
    set r [setup [dict merge [char_decks $kit] [check_decks $ckit]]]
    list [dict get $r decks] [dict get $r kinds] [dict get $r disagree]
} -result {12 {pincap 2 held_point 2 arc_point 4 nldm 2 replay 2} {}}

test deck-setup-reads {what the gate reads of an NLDM deck: temperature, section, supply, each level with its edge, both windows per point in volts, the divisors} -body {
    set d [dict get [char_decks $kit] nldm.cs_inv_1.A.Y.rise.t]
    set s [::chargesheet::check::deck_setup_read $d nldm]
    set w [lindex [dict get $s windows] 1]
    list [dict get $s kind] [dict get $s temps] [dict get $s section] [dict get $s supplies] \
        [lsort -unique [lmap l [dict get $s levels] { format "%s %.6g %s" [lindex $l 2] [lindex $l 0] [lindex $l 1] }]] \
        [llength [dict get $s windows]] [dict get $w edge] \
        [format "%.9f %.9f %.9f %.9f" [dict get $w 1 from] [dict get $w 1 to] [dict get $w 2 from] [dict get $w 2 to]] \
        [lmap v [dict get $s divisors] { format %.9f $v }] \
        [llength [lmap p [dict get $s includes] { expr {[string match */parameters_fet_tt.spice $p] ? 1 : [continue]} }]]
} -result {nldm 25.0 tt 1.8 {{t_hi 1.44 fall} {t_in 0.9 rise} {t_lo 0.36 fall} {t_out 0.9 fall}} 2 rise {0.000000000 0.900000000 0.900000000 1.440000000} {0.900000000 0.540000000} 1}

test deck-setup-temp-27 {fault: characterisation decks at 27 C (the measurement's kit dict alone), 25 C written: every one of them disagrees, naming .temp; the gate fails on that count; the check decks, from the written header, stay at 25 C and agree} -body {
    set k27 [dict replace $kit temperature 27.0]
    set r [setup [dict merge [char_decks $k27] [check_decks $ckit]]]
    set g [::chargesheet::check::count_gate t [llength [dict get $r disagree]] 0]
    list [dict get $g pass] [lmap d [dict get $r disagree] { lindex $d 0 }] \
        [lsort -unique [lmap d [dict get $r disagree] { lindex $d 1 }]]
} -result {0 {held.cs_inv_1.A.Y.fall.t.sp held.cs_inv_1.A.Y.rise.t.sp nldm.cs_inv_1.A.Y.fall.t.sp nldm.cs_inv_1.A.Y.rise.t.sp} {{{.temp 27.0, written nom_temperature 25.0}}}}

# The corner table pointing tt at the ff FET section, planted in the spec
# as read (common::spec, the one table kit::corners serves), and taken back
# after.
proc ::ds::with_tt_on_ff {script} {
    array set saved [array get ::chargesheet::kit::memo]
    set spec [::chargesheet::common::spec]
    try {
        dict set ::chargesheet::common::spec corners tt fet ff
        array unset ::chargesheet::kit::memo load,*
        uplevel 1 $script
    } finally {
        set ::chargesheet::common::spec $spec
        array unset ::chargesheet::kit::memo
        array set ::chargesheet::kit::memo [array get saved]
    }
}

test deck-setup-tt-on-ff {fault: the corner table points tt at the ff FET section: every characterisation deck disagrees, naming the ff files and the section line; the check kit still takes tt from the written header, and its decks agree} -body {
    with_tt_on_ff {
        set kff [::chargesheet::kit::load -corner tt]
        set r [setup [dict merge [char_decks $kff] [check_decks $ckit]]]
    }
    set p [lindex [dict get $r disagree] 0 1]
    list [dict get $kff models section] [dict get $ckit models section] \
        [llength [dict get $r disagree]] [lsort -unique [lmap d [dict get $r disagree] { string range [lindex $d 0] 0 3 }]] $p
} -result {ff tt 4 {held nldm} {{model files not section tt's (loads continuous/parameters_fet_ff.spice, corners/ff.spice, corners/ff/specialized_cells.spice, not continuous/parameters_fet_tt.spice, corners/tt.spice, corners/tt/specialized_cells.spice)} {says section ff, written corner tt_025C_1v80}}}

test deck-setup-tt-on-ff-values {fault on value: with tt pointed at ff, the table's delay (ff characterisation deck) and the check's (tt, from the written header) at one point differ by far more than the 5 % bound} -body {
    set state [lindex [dict get $arc switching] 0]
    set pt [list [list [lindex [dict get $kit slews] 5] 2e-15]]
    with_tt_on_ff {
        set kff [::chargesheet::kit::load -corner tt]
        set jm [::chargesheet::measure::points_job $kff $cell $net $arc $state rise $pt ff1]
    }
    set jc [::chargesheet::check::arc_point_job $ckit $cell $net $arc $state rise $pt tt1 1e5 [dict get $written char_config]]
    set res [::chargesheet::pool::run [list [dict remove $jm out_edge] $jc]]
    set table [::chargesheet::pool::point_value [dict get $res [dict get $jm name]] 0 delay]
    set check [dict get [::chargesheet::check::point_measures $res tt1 0] arc_delay]
    set c [::chargesheet::check::compare $table $check [::chargesheet::check::limit delay]]
    puts [format "tt on ff: cell_fall at %.4g ns, 2 fF: table (ff) %.3f ps, check (tt) %.3f ps, %+.1f %%" \
        [expr {[lindex $pt 0 0] * 1e9}] [expr {$table * 1e12}] [expr {$check * 1e12}] [expr {100 * [dict get $c rel_err]}]]
    list [dict get $c pass] [expr {[dict get $c rel_err] < -0.2}]
} -result {0 1}

test deck-setup-threshold {fault: the measurement's input threshold at 45 % (its kit dict alone): the NLDM decks' input crossing, window edges and divisor disagree, and the held decks' windows} -body {
    set k [dict replace $kit thresholds [dict replace [dict get $kit thresholds] input_rise 0.45]]
    set r [setup [char_decks $k]]
    set by [dict create]
    foreach d [dict get $r disagree] { dict set by [lindex $d 0] [lindex $d 1] }
    set p [dict get $by nldm.cs_inv_1.A.Y.rise.t.sp]
    list [lsort [dict keys $by]] \
        [lsearch -inline -glob $p "meas t_in at *"] [lsearch -inline -glob $p "point 0 window 1 to *"] \
        [lsearch -inline -glob $p "window 1 divisor *"] [lsearch -inline -glob $p "point 1 window 2 from *"]
} -result {{held.cs_inv_1.A.Y.rise.t.sp nldm.cs_inv_1.A.Y.rise.t.sp} {meas t_in at 0.81 V (rise): no written threshold x 1.8 V} {point 0 window 1 to 0.81 V, written 0.9 V (rise)} {window 1 divisor 0.81 V, its step 0.9 V (rise)} {point 1 window 2 from 0.81 V, written 0.9 V (rise)}}

test deck-setup-window-divisor {fault: one NLDM deck's window 2 run to the full swing (its times), or its C2 divided by the full swing: that deck disagrees, naming the window or the divisor} -body {
    set decks [char_decks $kit]
    set d [dict get $decks nldm.cs_inv_1.A.Y.rise.t]
    regexp {compose ramp_end values (\S+) (\S+)} $d -> e0 e1
    regexp {compose w2_to values (\S+) (\S+)} $d -> w0 w1
    regexp {let c2 = -q2 / (\S+)} $d -> dv
    set a [edit $d "compose w2_to values $w0 $w1" "compose w2_to values $e0 $w1"]
    set c [edit $d "let c2 = -q2 / $dv" "let c2 = -q2 / 1.8"]
    list [bad [dict replace $decks nldm.cs_inv_1.A.Y.rise.t $a]] \
        [bad [dict replace $decks nldm.cs_inv_1.A.Y.rise.t $c]]
} -result {{{nldm.cs_inv_1.A.Y.rise.t.sp {{point 0 window 2 to 1.8 V, written 1.44 V (rise)}}}} {{nldm.cs_inv_1.A.Y.rise.t.sp {{window 2 divisor 1.8 V, its step 0.54 V (rise)}}}}}

# ::ds::past name old fmt want -- the count of disagreeing decks with one
# number of deck `name` moved by 1.01e-9, 0.99e-9 and 0 relative. fmt
# builds the edited text from the moved value.
proc ::ds::past {name old value fmt} {
    variable kit
    set decks [char_decks $kit]
    lmap f {1.01e-9 0.99e-9 0} {
        set d [edit [dict get $decks $name] $old [format $fmt [off $value $f]]]
        llength [bad [dict replace $decks $name $d]]
    }
}

test deck-setup-just-past {each number just past 1e-9 relative fails, just within and exact pass: temperature, supply, a threshold, a window edge, a divisor} -body {
    set n nldm.cs_inv_1.A.Y.rise.t
    set d [dict get [char_decks $kit] $n]
    # Window 2's end at point 0, moved by f of its level through the ramp.
    regexp {compose ramp_end values (\S+)} $d -> e0
    regexp {compose w2_to values (\S+)} $d -> w0
    set t0 [dict get [::chargesheet::measure::ramp $kit 1e-11 rise] t0]
    set win [lmap f {1.01e-9 0.99e-9 0} {
        set t [format %.17g [expr {$w0 + $f * 1.44 * ($e0 - $t0) / 1.8}]]
        set decks [char_decks $kit]
        llength [bad [dict replace $decks $n [edit $d "compose w2_to values $w0 " "compose w2_to values $t "]]]
    }]
    list [past $n ".temp 25.0" 25.0 ".temp %s"] [past $n "VPWR VPWR 0 1.8" 1.8 "VPWR VPWR 0 %s"] \
        [past $n "v(A)=0.9 rise=1" 0.9 "v(A)=%s rise=1"] $win [past $n "-q1 / 0.9" 0.9 "-q1 / %s"]
} -result {{1 0 0} {1 0 0} {1 0 0} {1 0 0} {1 0 0}}

test deck-setup-waveform-levels {the decks that simulate the input waveform's shape (kind driver_waveform, both edges): every level they measure is a level of the written normalized_driver_waveform (a fraction of the swing) times the supply; the half-swing level moved just past 1e-9 relative fails, just within passes} -body {
    set name [::chargesheet::measure::declared_waveform]
    set recipe [dict get [::chargesheet::measure::waveform_spec] shapes $name]
    set decks [dict create]
    foreach e {rise fall} {
        set j [::chargesheet::measure::waveform_job $kit $name $recipe $e]
        dict set decks [dict get $j name] [dict get $j deck]
    }
    set n waveform.$name.rise
    set d [dict get $decks $n]
    set moved [lmap f {1.1e-9 0.9e-9} {
        llength [bad [dict replace $decks $n [edit $d "v(node)=0.9 rise=1" "v(node)=[off 0.9 $f] rise=1"]]]
    }]
    list [dict get [setup $decks] kinds] [bad $decks] $moved
} -result {{driver_waveform 2} {} {1 0}}

test deck-setup-other-forms {what ngspice reads the same way: the models as a .lib line of the section (tt passes, ff fails, a section the file lacks is an error naming the deck), the temperature as .options temp=; no .temp at all is ngspice's 27 C and fails} -body {
    set decks [char_decks $kit]
    set n nldm.cs_inv_1.A.Y.rise.t
    set d [dict get $decks $n]
    set model_lib [dict get [::chargesheet::kit::where] model_lib]
    set keep {}
    foreach l [split $d \n] {
        if {[regexp {^\.(param|include) } $l] && ![string match *cs_inv_1.pex.spice* $l]} continue
        lappend keep $l
    }
    set lib [join $keep \n]
    set tt [string map [list ".temp 25.0" ".lib \"$model_lib\" tt\n.options temp=25"] $lib]
    set ff [string map [list ".temp 25.0" ".lib \"$model_lib\" ff\n.temp 25.0"] $lib]
    set nosec [string map [list ".temp 25.0" ".lib \"$model_lib\" xx\n.temp 25.0"] $lib]
    set none [string map [list ".temp 25.0" ""] $d]
    catch {bad [dict create $n $nosec]} msg
    list [bad [dict create $n $tt]] [llength [lindex [bad [dict create $n $ff]] 0 1]] \
        [lindex [bad [dict create $n $none]] 0 1] [string match "deck $n.sp: */sky130.lib.spice: no section xx" $msg]
} -result {{} 1 {{no .temp (ngspice takes 27 C)}} 1}

test deck-setup-unreadable {a deck of a kind the gate does not read, a level it cannot read, or an NLDM deck without its integrals is an error naming the deck, never skipped} -body {
    set decks [char_decks $kit]
    set n nldm.cs_inv_1.A.Y.rise.t
    set d [dict get $decks $n]
    set rc [::chargesheet::decks::render [::chargesheet::common::root tests cases decks test_rc.sp] {R 1k C 1p STEP 1p TSTOP 5n}]
    set out {}
    foreach extra [list [dict create rc $rc] \
            [dict create $n [edit $d "when v(A)=0.9 rise=1" "when v(A)=v(Y) rise=1"]] \
            [dict create $n [edit $d "  meas tran q2 integ i(VIN) from=\$&q2a to=\$&q2b\n" ""]]] {
        catch {setup [dict merge $decks $extra]} msg
        lappend out $msg
    }
    set out
} -match glob -result {{deck rc.sp: kind test_rc, whose setup the deck setup gate cannot read*} {deck nldm.cs_inv_1.A.Y.rise.t.sp: cannot read the level "v(Y)" of meas t_in*} {deck nldm.cs_inv_1.A.Y.rise.t.sp: kind nldm integrates 1 time(s), where the deck setup gate reads two windows}}

test deck-setup-computed-level {a level the deck computes (`when v(N)=$&var`, the second disable definition's) is read as computed, not as a threshold, when a `let var` of the deck sets it; set by none, it is an error naming the deck} -body {
    set d [dict get [char_decks $kit] nldm.cs_inv_1.A.Y.rise.t]
    set with [edit $d "when v(A)=0.9 rise=1" "when v(A)=\$&lv rise=1"]
    set with [edit $with "  meas tran q2 integ" "  let lv = 0.9\n  meas tran q2 integ"]
    set r [::chargesheet::check::deck_setup_read $with nldm.t]
    set without [edit $d "when v(A)=0.9 rise=1" "when v(A)=\$&lv rise=1"]
    list [dict get $r computed] [expr {[lsearch -index 2 [dict get $r levels] t_in] < 0}] \
        [catch {::chargesheet::check::deck_setup_read $without nldm.t} msg] $msg
} -match glob -result {{{lv t_in}} 1 1 {deck nldm.t: level $&lv of meas t_in is set by no `let lv = ...` line*}}

test deck-setup-gate {the count gate: its name, 0 on a sound set with the kinds read in the note; a disagreement counts one deck and the note names it and what disagrees} -body {
    set dir [file join $build gate]
    dict for {name text} [char_decks $kit] { ::chargesheet::common::write_file [file join $dir $name.sp] $text }
    set g1 [dict get [::chargesheet::check::deck_setup_gate $dir $library] gate]
    set d [::chargesheet::common::read_file [file join $dir nldm.cs_inv_1.A.Y.fall.t.sp]]
    ::chargesheet::common::write_file [file join $dir nldm.cs_inv_1.A.Y.fall.t.sp] [edit $d ".temp 25.0" ".temp 27"]
    set g2 [dict get [::chargesheet::check::deck_setup_gate $dir $library] gate]
    list [dict get $g1 name] [dict get $g1 pass] [dict get $g1 note] [dict get $g2 got] [dict get $g2 note]
} -result {{deck setup: rendered decks that disagree with the written Liberty (4 decks read)} 1 {read: pincap 2, nldm 2} 1 {nldm.cs_inv_1.A.Y.fall.t.sp: .temp 27.0, written nom_temperature 25.0}}

# wave_at on waveforms written for this test whose segments all differ in
# slope: a PWL of 0.2, 0.4 and 0.8 V/ns, and a PULSE rising in 0.4 ns and
# falling (its last interval) in 0.8 ns; each read off its breakpoints in
# the first, a middle and the last interval, and past the end.
test deck-setup-wave-at-off-grid {wave_at between breakpoints, last interval included, on segments of different slopes: fails when the last interval is dropped or the fall takes the rise time} -body {
    set pwl {0 0.0 1e-9 0.2 3e-9 1.0 4e-9 1.8}
    set pulse {0.1 1.7 1e-9 0.4e-9 0.8e-9 2e-9}
    list [lmap t {0.25e-9 2.5e-9 3.75e-9 5e-9} { format %.6g [::chargesheet::check::wave_at pwl $pwl $t] }] \
        [lmap t {0.5e-9 1.3e-9 2e-9 3.9e-9 5e-9} { format %.6g [::chargesheet::check::wave_at pulse $pulse $t] }]
} -result {{0.05 0.8 1.6 1.8} {0.1 1.3 1.7 0.7 0.1}}

test deck-setup-empty {a folder without decks is an error naming it} -body {
    file mkdir [file join $build empty]
    catch {::chargesheet::check::deck_setup [file join $build empty] $library} msg
    set msg
} -match glob -result {deck setup: no rendered deck in */empty}

}

file delete -force $::ds::build
cleanupTests
