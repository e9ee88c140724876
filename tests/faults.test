# Planted faults, each on a copy, each caught by a value outside its
# tolerance on that arc, never by a simulator error: every check below runs
# to completion (no error) and a named gate fails with |err| > bound.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

# The test session's main job on the CI sample (cs_inv_1, cs_aoi22_1).
set result [::chargesheet::flow::sample_result]
set cell [::chargesheet::cells::describe cs_inv_1]
set net [dict get $result cells cs_inv_1 netlist]
# The faults are planted in the models as measured, every entry written
# (flow::char_liberty, the writer the main job uses): the written library
# leaves out what missed its gates (cs_inv_1 A's receiver groups at tt), and
# a fault in a table must be caught wherever that table is written.
set mkit [::chargesheet::flow::with_waveform [::chargesheet::kit::load -corner [dict get $result corner]] \
    [dict get $result waveform]]
set libtext [::chargesheet::flow::char_liberty $mkit [lmap {n c} [dict get $result cells] { dict get $c char }] faults_full]
set library [::chargesheet::write::read_liberty $libtext]
set config [dict get $library char_config]
# The checks' kit, as the main job's: the written header and input waveform.
set kit [::chargesheet::check::kit_of_written [dict get $library header] -written $library]
set receiver [dict get $result cells cs_inv_1 receiver]
set loads [dict map {p d} $receiver { dict get $d rep load }]
set fdir [::chargesheet::common::build faults]
file mkdir $fdir

# written text -- the cs_inv_1 dict of a Liberty text.
proc written {text} {
    ::chargesheet::flow::written_cell [::chargesheet::write::read_liberty $text] cs_inv_1
}

# caught gates pattern -- "value" if some gate whose name matches fails by
# value (|err| > bound), else a description of what happened.
proc caught {gates pattern} {
    set hits [lsearch -all -inline -glob [lmap g $gates { dict get $g name }] $pattern]
    if {![llength $hits]} { return "no gate matches $pattern" }
    foreach g $gates {
        if {![string match $pattern [dict get $g name]]} continue
        if {![dict get $g pass] && abs([dict get $g err]) > [dict get $g bound]} { return value }
    }
    return "all [llength $hits] gates matching $pattern pass"
}

# run_check script -- the gates a check returns; an error (a simulator
# failure) is reported as such, so a fault caught that way fails the test.
proc run_check {script} {
    if {[catch {uplevel 1 $script} r]} { return [list error $r] }
    if {[dict exists $r gates]} { return [dict get $r gates] }
    return $r
}

# swap_tables w a b -- the written cell with tables a and b swapped.
proc swap_tables {w a b} {
    set arcs {}
    foreach arc [dict get $w arcs] {
        set ta [dict get $arc $a]
        dict set arc $a [dict get $arc $b]
        dict set arc $b $ta
        lappend arcs $arc
    }
    dict set w arcs $arcs
    return $w
}

set good [written $libtext]
# The ranges are reported, not written: the range check reads them from the
# dict it is given (flow::checks gives it the measured ones).
set reported $good
dict for {pin rg} [dict get $result cells cs_inv_1 range] {
    foreach e {rise fall} { dict set reported pins $pin ${e}_capacitance_range [dict get $rg $e] }
}

test fault-precondition {cell_rise and cell_fall differ beyond the delay tolerance on this arc} -body {
    set arc [lindex [dict get $good arcs] 0]
    set n 0
    foreach rr [dict get $arc cell_rise] rf [dict get $arc cell_fall] {
        foreach r $rr f $rf {
            set c [::chargesheet::check::compare $r $f [::chargesheet::check::limit delay]]
            if {![dict get $c pass]} { incr n }
        }
    }
    expr {$n > 0}
} -result 1

test fault-unfaulted {the unfaulted tables pass the same checks} -body {
    set gates [run_check {::chargesheet::check::arc_points $kit $cell $net $good $config}]
    list [caught $gates "*cell_rise*"] [caught $gates "*cell_fall*"] [caught $gates "*timing_sense*"] \
        [caught $gates "*receiver_capacitance*"]
} -result {{all 1 gates matching *cell_rise* pass} {all 1 gates matching *cell_fall* pass} {all 1 gates matching *timing_sense* pass} {all 4 gates matching *receiver_capacitance* pass}}

test fault-swap-rise-fall {cell_rise and cell_fall swapped: caught on value} -body {
    set gates [run_check {::chargesheet::check::arc_points $kit $cell $net [swap_tables $good cell_rise cell_fall] $config}]
    list [caught $gates "*cell_rise:*"] [caught $gates "*cell_fall:*"]
} -result {value value}

test fault-swap-transitions {rise_transition and fall_transition swapped: caught on value} -body {
    set gates [run_check {::chargesheet::check::arc_points $kit $cell $net [swap_tables $good rise_transition fall_transition] $config}]
    list [caught $gates "*rise_transition:*"] [caught $gates "*fall_transition:*"]
} -result {value value}

test fault-table-factor-2 {a table doubled: caught on value} -body {
    set w $good
    set arc [lindex [dict get $w arcs] 0]
    dict set arc cell_rise [lmap row [dict get $arc cell_rise] { lmap v $row { expr {2 * $v} } }]
    dict set w arcs [list $arc]
    caught [run_check {::chargesheet::check::arc_points $kit $cell $net $w $config}] "*cell_rise:*"
} -result value

test fault-wrong-sense {timing_sense positive_unate on the inverter: caught on value} -body {
    set text [string map {negative_unate positive_unate} $libtext]
    set w [written $text]
    list [dict get [lindex [dict get $w arcs] 0] timing_sense] \
        [caught [run_check {::chargesheet::check::arc_points $kit $cell $net $w $config}] "*timing_sense*"]
} -result {positive_unate value}

test fault-pf-as-ff {pin capacitance written in fF numbers under a pF unit (x1000): caught on value} -body {
    # Rewrite the numbers of pin A's capacitance attributes as fF.
    set text [join [lmap line [split $libtext \n] {
        if {[regexp {^(\s*(?:rise_|fall_)?capacitance\s*:\s*)([0-9.eE+-]+)(\s*;.*)$} $line -> a v b]} {
            set line "$a[expr {1000 * $v}]$b"
        }
        set line
    }] \n]
    set w [written $text]
    set gates [run_check {::chargesheet::check::replay $kit $cell $net $w $loads}]
    list [format %.6g [expr {[dict get $w pins A capacitance] / [dict get $good pins A capacitance]}]] \
        [caught $gates "*rise_capacitance vs*"] [caught $gates "*fall_capacitance vs*"] \
        [caught $gates "*: capacitance vs*"]
} -result {1000 value value value}

test fault-cap-factor-2 {rise_capacitance doubled: caught on value} -body {
    set w $good
    dict set w pins A rise_capacitance [expr {2 * [dict get $w pins A rise_capacitance]}]
    caught [run_check {::chargesheet::check::replay $kit $cell $net $w $loads}] "*rise_capacitance vs*"
} -result value

test fault-maxcap-min-for-max {max_capacitance written as the load axis minimum: caught on value} -body {
    set w $good
    dict set w pins Y max_capacitance [lindex [dict get [lindex [dict get $w arcs] 0] loads] 0]
    caught [run_check {::chargesheet::check::max_cap $kit $cell $net $w}] "*max_capacitance*"
} -result value

test fault-maxcap-factor-2 {max_capacitance doubled: caught on value} -body {
    set w $good
    dict set w pins Y max_capacitance [expr {2 * [dict get $w pins Y max_capacitance]}]
    caught [run_check {::chargesheet::check::max_cap $kit $cell $net $w}] "*max_capacitance*"
} -result value

test fault-held-factor-2 {a held capacitance doubled: the AC check catches it} -body {
    set rc $receiver
    set conds [dict get $rc A arcs Y rise held_conditions]
    set label [lindex [dict keys $conds] 0]
    dict set conds $label c1 [lmap v [dict get $conds $label c1] { expr {2 * $v} }]
    dict set rc A arcs Y rise held_conditions $conds
    caught [run_check {::chargesheet::check::ac_held $kit $cell $net $rc $config}] "*rise held C1*"
} -result value

# waveform_times_scaled text k -- a Liberty text whose
# normalized_driver_waveform values (the waveform's time axis) are k times
# the written ones: a writer fault in the declared input waveform.
proc waveform_times_scaled {text k} {
    set out {}
    set in 0
    foreach line [split $text \n] {
        if {[regexp {^\s*normalized_driver_waveform\s*\(} $line]} { set in 1 }
        if {$in && [regexp {^\s*\}} $line]} { set in 0 }
        if {$in && ([regexp {^\s*values\s*\(} $line] || [regexp {^\s*"[^"]*"[,)]} $line])} {
            regexp {^([^"]*")([^"]*)(".*)$} $line -> pre nums post
            set line "$pre[join [lmap v [split $nums ,] { format %.10g [expr {$k * [string trim $v]}] }] {, }]$post"
        }
        lappend out $line
    }
    return [join $out \n]
}

# declared_as_ramp lib -- the read-back library rewritten to declare Liberty's
# linear ramp as its input waveform, its tables unchanged (from the shaped
# waveform): a library that says ramp while its tables come from the shape.
proc declared_as_ramp {lib kit} {
    set w [lindex [dict values [dict get $lib driver_waveforms]] 0]
    set ramp [::chargesheet::measure::driver_waveform $kit ramp [dict get $w slews]]
    set cells [lmap c [dict get $lib cells] {
        dict set c pins [dict map {p a} [dict get $c pins] {
            foreach e {rise fall} {
                if {[dict exists $a driver_waveform_$e]} { dict set a driver_waveform_$e ramp }
            }
            set a
        }]
    }]
    return [::chargesheet::write::read_liberty [::chargesheet::write::liberty [dict create \
        name [dict get $lib name] kit [::chargesheet::kit::load -corner [dict get $::result corner]] \
        cells $cells char_config [dict get $lib char_config] driver_waveform $ramp]]]
}

test fault-waveform-time-x2 {the declared input waveform's time axis written x2 (the checks read it back and drive every pin with it): caught on value by the independent midpoint tables} -body {
    set lib [::chargesheet::write::read_liberty [waveform_times_scaled $libtext 2]]
    set k2 [::chargesheet::check::kit_of_written [dict get $lib header] -written $lib]
    set gates [run_check {::chargesheet::check::arc_points $k2 $cell $net [written $libtext] $config}]
    list [caught $gates "*cell_rise:*"] [caught $gates "*cell_fall:*"] [caught $gates "*_transition:*"]
} -result {value value value}

test fault-waveform-declared-ramp {a library that declares ramp while its tables come from the shaped waveform: the checks drive ramps; caught on value by the midpoint tables (tt, cs_inv_1: cell_rise +10.8 %, cell_fall +11.5 %, transitions +17 to +19 %, receiver C2 rising +8.3 %, falling +5.7 %)} -body {
    set lib [declared_as_ramp $library $kit]
    set kr [::chargesheet::check::kit_of_written [dict get $lib header] -written $lib]
    set gates [run_check {::chargesheet::check::arc_points $kr $cell $net [written $libtext] $config}]
    foreach g $gates {
        if {![dict get $g pass]} { puts [format "declared ramp: %s %+.2f %%" [dict get $g name] [expr {100 * [dict get $g rel_err]}]] }
    }
    list [caught $gates "*cell_rise:*"] [caught $gates "*cell_fall:*"] [caught $gates "*receiver_capacitance2_rise*"]
} -result {value value value}

test fault-doubled-length {one input-stage transistor's L doubled in the extracted netlist: the value checks catch it} -body {
    set text [::chargesheet::common::read_file $net]
    # The nfet: its one device line carries l=0.15.
    set n 0
    set lines {}
    foreach line [split $text \n] {
        if {!$n && [regexp -nocase {nfet_01v8} $line] && [regsub -nocase {\ml=0\.15\M} $line {l=0.3} line]} { incr n }
        lappend lines $line
    }
    set bad [::chargesheet::common::write_file [file join $fdir cs_inv_1.l2.pex.spice] [join $lines \n]]
    set gates [run_check {::chargesheet::check::arc_points $kit $cell $bad $good $config}]
    list $n [caught $gates "*cell_fall:*"]
} -result {1 value}

# ---- the receiver model and the capacitance range

set arc0 [lindex [dict get $good arcs] 0]

test fault-receiver-precondition {the faults below change tables beyond the cap tolerance: Miller part of C2, rise vs fall, C1 vs C2, range width} -body {
    set lim [::chargesheet::check::limit cap]
    set beyond {apply {{a b lim} {
        set n 0
        foreach ra $a rb $b { foreach x $ra y $rb {
            if {![dict get [::chargesheet::check::compare $x $y $lim] pass]} { incr n }
        } }
        expr {$n > 0}
    }}}
    set held [dict get $receiver A arcs Y rise held_c2]
    list [{*}$beyond [dict get $arc0 receiver_capacitance2_rise] [lmap h $held { lrepeat [llength [dict get $arc0 loads]] $h }] $lim] \
        [{*}$beyond [dict get $arc0 receiver_capacitance2_rise] [dict get $arc0 receiver_capacitance2_fall] $lim] \
        [{*}$beyond [dict get $arc0 receiver_capacitance1_rise] [dict get $arc0 receiver_capacitance2_rise] $lim] \
        [expr {![dict get [::chargesheet::check::compare {*}[dict get $reported pins A rise_capacitance_range] $lim] pass]}]
} -result {1 1 1 1}

test fault-miller-dropped {the Miller part dropped (switching C2 written as the held C2): caught on value by the independent tables} -body {
    set arc $arc0
    foreach e {rise fall} {
        set held [dict get $receiver A arcs Y $e held_c2]
        dict set arc receiver_capacitance2_$e [lmap h $held { lrepeat [llength [dict get $arc loads]] $h }]
    }
    set w $good
    dict set w arcs [list $arc]
    set gates [run_check {::chargesheet::check::arc_points $kit $cell $net $w $config}]
    list [caught $gates "*receiver_capacitance2_rise:*"] [caught $gates "*receiver_capacitance2_fall:*"]
} -result {value value}

test fault-receiver-rise-fall-swapped {receiver rise and fall tables swapped: caught on value} -body {
    set w [swap_tables [swap_tables $good receiver_capacitance1_rise receiver_capacitance1_fall] \
        receiver_capacitance2_rise receiver_capacitance2_fall]
    set gates [run_check {::chargesheet::check::arc_points $kit $cell $net $w $config}]
    list [caught $gates "*receiver_capacitance2_rise:*"] [caught $gates "*receiver_capacitance2_fall:*"]
} -result {value value}

test fault-receiver-c1-c2-swapped {C1 and C2 swapped: caught on value} -body {
    set w [swap_tables [swap_tables $good receiver_capacitance1_rise receiver_capacitance2_rise] \
        receiver_capacitance1_fall receiver_capacitance2_fall]
    set gates [run_check {::chargesheet::check::arc_points $kit $cell $net $w $config}]
    list [caught $gates "*receiver_capacitance1_rise:*"] [caught $gates "*receiver_capacitance2_rise:*"]
} -result {value value}

test fault-receiver-pf-as-ff {a receiver table written in fF numbers under a pF unit (x1000): caught on value} -body {
    # Multiply the values of every receiver table in the text by 1000.
    set out {}
    set in 0
    foreach line [split $libtext \n] {
        if {[regexp {^\s*receiver_capacitance[12]_(rise|fall) \(} $line]} { set in 1 }
        if {$in && [regexp {^(\s*(?:values \()?)(".*")(.*)$} $line -> a v b]} {
            set nums [lmap x [split [string trim $v \"] ,] { expr {1000 * [string trim $x]} }]
            set line "$a\"[join $nums {, }]\"$b"
        }
        if {$in && [string match *\}* $line]} { set in 0 }
        lappend out $line
    }
    set w [written [join $out \n]]
    set ratio [expr {[lindex [dict get [lindex [dict get $w arcs] 0] receiver_capacitance1_rise] 0 0] \
        / [lindex [dict get $arc0 receiver_capacitance1_rise] 0 0]}]
    set gates [run_check {::chargesheet::check::arc_points $kit $cell $net $w $config}]
    list [format %.0f $ratio] [caught $gates "*receiver_capacitance1_rise:*"] [caught $gates "*receiver_capacitance2_fall:*"]
} -result {1000 value value}

test fault-range-swapped {the reported rise range given as (max, min): caught on value} -body {
    lassign [dict get $reported pins A rise_capacitance_range] lo hi
    set w $reported
    dict set w pins A rise_capacitance_range [list $hi $lo]
    list [expr {$hi > $lo}] \
        [caught [run_check {::chargesheet::check::capacitance_range $kit $cell $net $w}] "*rise_capacitance_range min vs*"]
} -result {1 value}

# ---- the combinational cells: a stack, several side states per arc

set aoi [::chargesheet::cells::describe cs_aoi22_1]
set aoinet [dict get $result cells cs_aoi22_1 netlist]
set aoiw [::chargesheet::flow::written_cell [::chargesheet::write::read_liberty $libtext] cs_aoi22_1]

# only_arc w from -- the written cell with its one arc from `from` (the
# check then simulates that arc only).
proc only_arc {w from} {
    dict set w arcs [lmap a [dict get $w arcs] { expr {[dict get $a from] eq $from ? $a : [continue]} }]
    return $w
}

test fault-aoi22-doubled-length {one input-stage nfet's L doubled in the AOI22 extracted netlist (gate A1): the value checks catch it on A1 -> Y} -body {
    set n 0
    set lines [lmap line [split [::chargesheet::common::read_file $aoinet] \n] {
        set f [regexp -all -inline {\S+} $line]
        # R+C extraction splits nets: the gate is A1 or A1.t<k>.
        if {!$n && [string match X* [lindex $f 0]] && [regexp {^A1(\.t\d+)?$} [lindex $f 2]]
                && [string match *nfet* [lindex $f 5]]
                && [regsub {\ml=0\.15\M} $line {l=0.3} line]} { incr n }
        set line
    }]
    set bad [::chargesheet::common::write_file [file join $fdir cs_aoi22_1.l2.pex.spice] [join $lines \n]]
    set gates [run_check {::chargesheet::check::arc_points $kit $aoi $bad [only_arc $aoiw A1] $config}]
    list $n [caught $gates "*A1->Y cell_fall:*"]
} -result {1 value}

test fault-aoi22-best-state {the best side state's cell_rise written for the worst (min for max) on A1 -> Y: caught on value} -body {
    set states [dict get $result cells cs_aoi22_1 tables {A1 Y} states]
    # The best state: the smallest mean cell_rise.
    set best ""
    dict for {label st} $states {
        set m [::tcl::mathop::+ {*}[concat {*}[dict get $st cell_rise]]]
        if {$best eq "" || $m < [lindex $best 1]} { set best [list $label $m] }
    }
    set w [only_arc $aoiw A1]
    set arc [lindex [dict get $w arcs] 0]
    set worst [dict get $arc cell_rise]
    dict set arc cell_rise [dict get $states [lindex $best 0] cell_rise]
    dict set w arcs [list $arc]
    # Precondition: the best state is beyond the delay tolerance somewhere.
    set beyond 0
    foreach rw $worst rb [dict get $arc cell_rise] {
        foreach x $rw y $rb { if {![dict get [::chargesheet::check::compare $y $x [::chargesheet::check::limit delay]] pass]} { incr beyond } }
    }
    list [dict size $states] [expr {$beyond > 0}] \
        [caught [run_check {::chargesheet::check::arc_points $kit $aoi $aoinet $w $config}] "*A1->Y cell_rise:*"]
} -result {3 1 value}

test fault-aoi22-wrong-sense {timing_sense positive_unate on the AOI22 A2 -> Y arc only: caught on value on that arc} -body {
    # The timing group of pin Y related to A2.
    set text [regsub {(related_pin : "A2";\s*timing_sense : )negative_unate} $libtext {\1positive_unate}]
    set w [::chargesheet::flow::written_cell [::chargesheet::write::read_liberty $text] cs_aoi22_1]
    set senses [lmap a [dict get $w arcs] { list [dict get $a from] [dict get $a timing_sense] }]
    set gates [run_check {::chargesheet::check::arc_points $kit $aoi $aoinet [only_arc $w A2] $config}]
    list $senses [caught $gates "*A2->Y timing_sense*"]
} -result {{{A1 negative_unate} {A2 positive_unate} {B1 negative_unate} {B2 negative_unate}} value}

test fault-miller-dropped-largest {the Miller part dropped on the pin where the report shows it largest beyond tolerance (switching C2 written as the held C2): caught on value} -body {
    # The pin the report names: the largest relative Miller part among the
    # points beyond the capacitance tolerance, over every cell.
    set top ""
    foreach name [dict keys [dict get $result cells]] {
        foreach x [::chargesheet::flow::miller_exceeds [dict get $result cells $name receiver]] {
            if {[dict get $x n] && ($top eq "" || [dict get $x max_rel] > [lindex $top 2])} {
                set top [list $name [dict get $x pin] [dict get $x max_rel] [dict get $x window]]
            }
        }
    }
    lassign $top name pin rel window
    set c [::chargesheet::cells::describe $name]
    set w [only_arc [::chargesheet::flow::written_cell [::chargesheet::write::read_liberty $libtext] $name] $pin]
    set arc [lindex [dict get $w arcs] 0]
    set to [dict get $arc to]
    set rc [dict get $result cells $name receiver $pin arcs $to]
    foreach e {rise fall} {
        dict set arc receiver_capacitance2_$e [lmap h [dict get $rc $e held_c2] { lrepeat [llength [dict get $arc loads]] $h }]
    }
    dict set w arcs [list $arc]
    set gates [run_check {::chargesheet::check::arc_points $kit $c [dict get $result cells $name netlist] $w $config}]
    puts "Miller part largest on $name $pin (window $window, [format %+.1f [expr {100 * $rel}]] % of the held value)"
    list $window [expr {$rel > 0.05}] [caught $gates "*$pin->$to receiver_capacitance2_*"]
} -result {2 1 value}

# ---- a fault in the receiver model where its replay passes; a per-cell
# file that differs from the merged library

test fault-c2-full-swing {C2 divided by the full swing instead of its window's step (measure/receiver.tcl; planted as the C2 tables scaled by step / swing), at ss, where cs_inv_1 A's receiver replay passes as written: the replay catches it on value} -body {
    set rs [::chargesheet::flow::sample_result -corner ss]
    set skit [::chargesheet::flow::with_waveform [::chargesheet::kit::load -corner ss] [dict get $rs waveform]]
    set stext [::chargesheet::flow::char_liberty $skit [list [dict get $rs cells cs_inv_1 char]] faults_ss]
    set slib [::chargesheet::write::read_liberty $stext]
    set sk [::chargesheet::check::kit_of_written [dict get $slib header] -written $slib]
    set snet [dict get $rs cells cs_inv_1 netlist]
    set w [written $stext]
    set arc [lindex [dict get $w arcs] 0]
    foreach e {rise fall} {
        set w2 [dict get [::chargesheet::check::config_windows $sk [dict get $slib char_config] $e] 2]
        set k [expr {abs([dict get $w2 to] - [dict get $w2 from]) / [dict get $sk vdd]}]
        dict set arc receiver_capacitance2_$e [lmap row [dict get $arc receiver_capacitance2_$e] {
            lmap v $row { expr {$k * $v} } }]
    }
    set bad $w
    dict set bad arcs [list $arc]
    set before [run_check {::chargesheet::check::receiver_replay $sk $cell $snet $w}]
    set after [run_check {::chargesheet::check::receiver_replay $sk $cell $snet $bad}]
    foreach g $after { if {![dict get $g pass]} { puts "C2 / full swing at ss: [dict get $g name]: [format %+.2f [expr {100 * [dict get $g rel_err]}]] %" } }
    list [lsort -unique [lmap g $before { dict get $g pass }]] [caught $after "*A rise receiver replay: driven-node*"] \
        [caught $after "*A fall receiver replay: driven-node*"]
} -result {1 value value}

test per-cell-gates {the main job gates every per-cell Liberty file against its cell in the merged library, and each passes (every cell written: all but those left out whole)} -body {
    set out {}
    set whole [::chargesheet::check::left_out_cells [dict get $result left_out]]
    foreach name [dict keys [dict get $result cells]] {
        if {$name in $whole} continue
        set gs [lmap g [dict get $result gates] {
            expr {[string match "Liberty ${name}__*.lib equals its cell in *: values that differ" [dict get $g name]] ? $g : [continue]}
        }]
        lappend out [list $name [llength $gs] [lmap g $gs { dict get $g pass }]]
    }
    lsort -unique [lmap x $out { lrange $x 1 end }]
} -result {{1 1}}

test fault-per-cell-loads {the per-cell file's load axes written 10 % off (a writer fault, planted on a copy): its gate fails on value; the file as written passes} -body {
    set f [dict get $result files liberty cs_inv_1]
    set n 0
    set text [join [lmap line [split [::chargesheet::common::read_file $f] \n] {
        if {[regexp {^(\s*index_2 \(")([^"]*)("\);.*)$} $line -> a v b]} {
            set line "$a[join [lmap x [split $v ,] { format %.6g [expr {1.1 * [string trim $x]}] }] {, }]$b"
            incr n
        }
        set line
    }] \n]
    set bad [::chargesheet::common::write_file [file join $fdir [file tail $f]] $text]
    set g [::chargesheet::check::same_cells_gate $bad [dict get $result files library]]
    set ok [::chargesheet::check::same_cells_gate $f [dict get $result files library]]
    list [expr {$n > 0}] [dict get $g pass] [expr {[dict get $g got] > 0}] [string match "*loads*" [dict get $g note]] \
        [dict get $ok pass]
} -result {1 0 1 1 1}

test per-cell-limit {the per-cell gate's limit (write::diff_cells, relative 1e-6): one table value of the per-cell file moved by 0.9e-6 either way passes, by 1.1e-6 either way fails} -body {
    set f [dict get $result files liberty cs_inv_1]
    set text [::chargesheet::common::read_file $f]
    # The first table value of a timing group (the library's waveform comes
    # before the cells).
    regexp -indices -start [string first "cell_rise (" $text] {values \("([0-9.eE+-]+)} $text -> span
    set v [string range $text {*}$span]
    set out {}
    foreach k {0.9e-6 -0.9e-6 1.1e-6 -1.1e-6} {
        set moved [string replace $text {*}$span [format %.12g [expr {$v * (1 + $k)}]]]
        set copy [::chargesheet::common::write_file [file join $fdir limit [file tail $f]] $moved]
        lappend out [dict get [::chargesheet::check::same_cells_gate $copy [dict get $result files library]] pass]
    }
    set out
} -result {1 1 0 0}

cleanupTests
