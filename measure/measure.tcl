# chargesheet::measure -- characterisation measurements of a cell: NLDM
# tables of each arc with, from the same transients, the receiver
# capacitances of its input (receiver.tcl adds the held sweep, the Miller
# part and the single values; range.tcl the capacitance range), and the
# max_capacitance that keeps the output within the kit's transition limit.
#
# Decks are rendered from decks/templates and run through the pool; every
# number comes from those runs. Thresholds, derate, supply and temperature
# come from the kit dict (chargesheet::kit::load), never retyped.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells
package require chargesheet::decks
package require chargesheet::pool
package require chargesheet::kit
package require chargesheet::fit
package provide chargesheet::measure 0.1

namespace eval ::chargesheet::measure {
    # Settings of the measurement conditions (documented in README):
    #   pincap_slew_index: the kit slew-axis point of the representative
    #     condition of the single pin capacitances; index 1 (23 ps at tt) is
    #     the edge a drive-matched gate gives.
    #   pincap_fanout: at that condition the output drives this many times
    #     the pin's own held capacitance (fan-out of 4, the field's load).
    #   settle: time before a ramp starts, so the DC state is established.
    #   step: the transient's maximum step (1 ps: FIELD-NOTES, 0.6 % at worst).
    #   slew_split: each interval of the kit's slew axis is split into this
    #     many by geometric points (2: its geometric midpoint added).
    #   load_ratio: the largest ratio between neighbouring points of a load
    #     axis (the axis runs from the kit's first load to max_capacitance).
    # Both measured on cs_inv_1 against a 25 x 25 grid at tt, ss and ff: on
    # the kit's 7 slews and 7 loads from 0.5 fF the worst midpoint misses a
    # 5 % / 2 ps bound by up to 2.3x (cell_fall at ff, slow input, small
    # load); with the slews split in two and loads 1.61x apart it is at
    # most 0.72 of the bound (README, "Table axes").
    variable settings [dict create \
        pincap_slew_index 1 \
        pincap_fanout 4 \
        settle 20e-12 \
        step 1e-12 \
        slew_split 2 \
        load_ratio 1.65]
}

# setting name -- one measurement setting.
proc ::chargesheet::measure::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# ramp kit slew edge -- a linear input ramp for the library transition
# `slew`: Liberty's value times slew_derate_from_library is the time between
# the kit's slew thresholds. Result: dict {v0 v1 t0 t1} (volts, seconds).
proc ::chargesheet::measure::ramp {kit slew edge} {
    set th [dict get $kit thresholds]
    set lo [dict get $th slew_lower_$edge]
    set hi [dict get $th slew_upper_$edge]
    set full [expr {$slew * [dict get $th slew_derate] / ($hi - $lo)}]
    set vdd [dict get $kit vdd]
    set t0 [setting settle]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
    return [dict create v0 $v0 v1 $v1 t0 $t0 t1 [expr {$t0 + $full}]]
}

# level kit edge kind -- a threshold voltage: kind is input, output,
# slew_lower or slew_upper, edge rise or fall.
proc ::chargesheet::measure::level {kit edge kind} {
    return [expr {[dict get $kit thresholds ${kind}_$edge] * [dict get $kit vdd]}]
}

# windows kit edge -- the two receiver-capacitance windows of an input edge,
# as voltages: dict {1 {from V to V} 2 {from V to V}}. Window 1 runs from
# the start of the swing to the input delay threshold: the charge a driver
# must deliver before the pin is timed. Window 2 runs from that threshold to
# the slew threshold that ends the timed swing (80 % rising, 20 % falling
# here): no timing quantity is measured past it, and charge drawn later (the
# output still swinging after the input has arrived) slowed no timed edge.
proc ::chargesheet::measure::windows {kit edge} {
    set vdd [dict get $kit vdd]
    set v0 [expr {$edge eq "rise" ? 0.0 : double($vdd)}]
    set vth [level $kit $edge input]
    set vend [level $kit $edge [expr {$edge eq "rise" ? "slew_upper" : "slew_lower"}]]
    return [dict create 1 [dict create from $v0 to $vth] 2 [dict create from $vth to $vend]]
}

# char_config kit -- Liberty's char_config attributes that state the
# windows (percent of the supply, lower and upper voltage of each window)
# and how several side states reduce to one table (the largest), and the
# three-state disable's definition (three_state_config).
proc ::chargesheet::measure::char_config {kit} {
    set h [dict get $kit header]
    set out [dict create]
    foreach edge [edges] {
        set th [dict get $h input_threshold_pct_$edge]
        if {$edge eq "rise"} {
            set w1 [list 0 $th]
            set w2 [list $th [dict get $h slew_upper_threshold_pct_rise]]
        } else {
            set w1 [list $th 100]
            set w2 [list [dict get $h slew_lower_threshold_pct_fall] $th]
        }
        foreach {n w} [list 1 $w1 2 $w2] {
            dict set out receiver_capacitance${n}_voltage_lower_threshold_pct_$edge [lindex $w 0]
            dict set out receiver_capacitance${n}_voltage_upper_threshold_pct_$edge [lindex $w 1]
        }
        # The single pin capacitances are window 1 at the representative condition.
        dict set out capacitance_voltage_lower_threshold_pct_$edge [lindex $w1 0]
        dict set out capacitance_voltage_upper_threshold_pct_$edge [lindex $w1 1]
    }
    dict set out default_value_selection_method {all max}
    # The three-state disable's definition (three_state.tcl), library-wide:
    # the per-cell files merge only with one char_config.
    return [dict merge $out [three_state_config $kit]]
}

# window_values kit wave edge -- the deck values of both windows on an
# input source (input_wave, or a linear ramp dict {v0 v1 t0 t1}): W1_FROM
# W1_TO W1_DV W2_FROM W2_TO W2_DV, the times it passes each window's ends.
proc ::chargesheet::measure::window_values {kit wave edge} {
    if {![dict exists $wave points]} {
        dict set wave points [list 0 [dict get $wave v0] [dict get $wave t0] [dict get $wave v0] \
            [dict get $wave t1] [dict get $wave v1]]
    }
    set out [dict create]
    dict for {n w} [windows $kit $edge] {
        foreach k {from to} {
            dict set out W${n}_[string toupper $k] [wave_time $wave [dict get $w $k]]
        }
        dict set out W${n}_DV [expr {[dict get $w to] - [dict get $w from]}]
    }
    return $out
}

# dut_values kit cell netlist -- template values every deck shares.
proc ::chargesheet::measure::dut_values {kit cell netlist} {
    return [dict create \
        MODELS [::chargesheet::kit::model_lines $kit] \
        NETLIST [file normalize $netlist] \
        VDD [dict get $kit vdd] \
        CELL [dict get $cell name] \
        PORTS [dict get $cell port_order]]
}

# side_sources kit state -- DC sources holding side inputs at a state dict.
proc ::chargesheet::measure::side_sources {kit state} {
    set lines {}
    dict for {pin v} $state {
        lappend lines "VSIDE_$pin $pin 0 [expr {$v ? [dict get $kit vdd] : 0}]"
    }
    return [join $lines \n]
}

# output_loads cell loads -- a capacitor on each output: loads is a dict
# pin -> farads; outputs not named get none.
proc ::chargesheet::measure::output_loads {cell loads} {
    set lines {}
    foreach o [::chargesheet::cells::outputs $cell] {
        if {[dict exists $loads $o]} {
            lappend lines "CLOAD_$o $o 0 [dict get $loads $o]"
        }
    }
    return [join $lines \n]
}

# edges -- the two input edges.
proc ::chargesheet::measure::edges {} { return {rise fall} }

# out_edge sense in_edge -- the output edge an input edge gives on an arc.
proc ::chargesheet::measure::out_edge {sense in_edge} {
    if {$sense eq "positive"} { return $in_edge }
    return [expr {$in_edge eq "rise" ? "fall" : "rise"}]
}

# point_columns kit cell to in_edge points settle -- the per-point columns
# of a batched deck whose input takes `in_edge` at every point {slew load}:
# cols (SLEWS LOADS STOPS and the receiver windows' bounds W1_FROM .. W2_TO,
# each a list), waves (input_wave per point) and labels ("slew S load L").
# Each run lasts the input's waveform and 0.5 ns, and where settle is 1
# generous RC settling of the output on its load (settle_resistance).
proc ::chargesheet::measure::point_columns {kit cell to in_edge points settle} {
    set cols [dict create SLEWS {} LOADS {} STOPS {} \
        W1_FROM {} W1_TO {} W2_FROM {} W2_TO {}]
    set waves {}
    set labels {}
    set rsettle [expr {$settle ? [settle_resistance $cell $to] : 0.0}]
    foreach pt $points {
        lassign $pt slew load
        set r [input_wave $kit $slew $in_edge]
        lappend waves $r
        set w [window_values $kit $r $in_edge]
        set tstop [::chargesheet::decks::stop_time [expr {[dict get $r t1] + 0.5e-9 + $rsettle * $load}]]
        foreach {col v} [list SLEWS $slew LOADS $load STOPS $tstop \
                W1_FROM [dict get $w W1_FROM] W1_TO [dict get $w W1_TO] \
                W2_FROM [dict get $w W2_FROM] W2_TO [dict get $w W2_TO]] {
            dict lappend cols $col [num $v]
        }
        lappend labels "slew [num $slew] load [num $load]"
    }
    return [dict create cols $cols waves $waves labels $labels]
}

# points_job kit cell netlist arc state in_edge points tag -- one batched
# NLDM deck (decks/templates/nldm.sp): the arc's input takes `in_edge` at
# every point {slew load} in turn, one transient each in a .control loop,
# side inputs at the sensitising `state`. Other outputs are left unloaded.
# Each point also integrates the input's charge over both receiver windows.
# Result: a pool job (points labelled "slew S load L") plus out_edge.
proc ::chargesheet::measure::points_job {kit cell netlist arc state in_edge points tag} {
    set from [dict get $arc from]; set to [dict get $arc to]
    set oe [out_edge [dict get $state sense] $in_edge]
    set pc [point_columns $kit $cell $to $in_edge $points 1]
    foreach k {cols waves labels} { set $k [dict get $pc $k] }
    set w [window_values $kit [lindex $waves 0] $in_edge]
    set values [dict merge [dut_values $kit $cell $netlist] [dict map {c v} $cols { ::chargesheet::decks::vector $v }] \
        [wave_render $kit $waves VIN] [dict create \
        FROM $from TO $to IN_EDGE $in_edge OUT_EDGE $oe \
        STATE [::chargesheet::cells::state_label [dict get $state side]] \
        W1_DV [dict get $w W1_DV] W2_DV [dict get $w W2_DV] \
        SIDE_SOURCES [side_sources $kit [dict get $state side]] \
        OTHER_LOADS "" \
        VTH_IN [level $kit $in_edge input] VTH_OUT [level $kit $oe output] \
        VSLEW_LO [level $kit $oe slew_lower] VSLEW_HI [level $kit $oe slew_upper] \
        SLEW_DERATE [dict get $kit thresholds slew_derate] \
        TSTEP [setting step]]]
    set name "nldm.[dict get $cell name].$from.$to.$in_edge.$tag"
    return [dict create name $name out_edge $oe points $labels \
        deck [::chargesheet::decks::render nldm.sp $values] \
        models [concat [dict get $kit models files] [list [file normalize $netlist]]]]
}

# settle_resistance cell out -- the resistance (ohm) that sizes a deck's
# settling time: 100 kOhm (over 10x a drive-1 inverter's pull-up) divided
# by the drive of the output's weaker network, the width of its nfets over
# 0.65 um or of its pfets over 1.0 um (a drive-8 output settles 8x faster);
# 100 kOhm for a test cell without described devices.
proc ::chargesheet::measure::settle_resistance {cell out} {
    set w [dict create n 0.0 p 0.0]
    dict for {m d} [dict get $cell devices] {
        if {$out ni [list [dict get $d d] [dict get $d s]]} continue
        set kind [expr {[string match *nfet* [dict get $d model]] ? "n" : "p"}]
        dict set w $kind [expr {[dict get $w $kind] + [dict get $d w]}]
    }
    # A test cell given as a netlist with no devices described settles as
    # a drive-1 cell does.
    if {![dict size [dict get $cell devices]]} { return 1e5 }
    set drive [expr {min([dict get $w n] / 0.65, [dict get $w p] / 1.0)}]
    if {$drive <= 0} {
        return -code error "cell [dict get $cell name]: no device drives output $out"
    }
    return [expr {1e5 / max(1.0, $drive)}]
}

# num x -- a number as written into a deck: 12 significant digits, so the
# same point always renders the same text.
proc ::chargesheet::measure::num {x} {
    return [format %.12g $x]
}

# nldm kit cell netlist arc slews loads -- the arc's tables on the given
# axes, from one batched deck per side state and input edge (every point of
# the table in one ngspice process):
#   {slews loads cell_rise cell_fall rise_transition fall_transition
#    receiver_capacitance1_rise receiver_capacitance2_rise
#    receiver_capacitance1_fall receiver_capacitance2_fall
#    states {LABEL {side STATE sense S TABLE ROWS ...} ...}}
# (SI; rows by slew, columns by load; receiver tables keyed by the input's
# edge). Each written entry is the largest over the sensitising side states
# (max delay, max transition, max capacitance); `states` keeps each state's
# own tables.
proc ::chargesheet::measure::nldm {kit cell netlist arc slews loads} {
    set points [::chargesheet::fit::points $slews $loads]
    set jobs {}
    set meta {}
    set k 0
    foreach state [dict get $arc switching] {
        set label [::chargesheet::cells::state_label [dict get $state side]]
        incr k
        foreach e [edges] {
            set job [points_job $kit $cell $netlist $arc $state $e $points s$k]
            lappend jobs [dict remove $job out_edge]
            lappend meta [dict get $job name] [list $label $e [dict get $job out_edge]]
        }
    }
    set res [::chargesheet::pool::run $jobs]
    set per [dict create]
    set nl [llength $loads]
    dict for {name m} $meta {
        lassign $m label e oe
        set r [dict get $res $name]
        for {set p 0} {$p < [llength $points]} {incr p} {
            set i [expr {$p / $nl}]; set j [expr {$p % $nl}]
            foreach {key q} [list cell_$oe delay ${oe}_transition transition \
                    receiver_capacitance1_$e c1 receiver_capacitance2_$e c2] {
                dict set per $label $key $i $j [::chargesheet::pool::point_value $r $p $q]
            }
        }
    }
    set out [dict create slews $slews loads $loads]
    set states [dict create]
    foreach state [dict get $arc switching] {
        set label [::chargesheet::cells::state_label [dict get $state side]]
        set st [dict create side [dict get $state side] sense [dict get $state sense]]
        dict for {key cells} [dict get $per $label] {
            dict set st $key [grid $cells [llength $slews] [llength $loads]]
        }
        dict set states $label $st
    }
    set out [dict merge $out [worst_tables $states]]
    dict set out states $states
    return $out
}

# worst_tables states -- per table (the NLDM and receiver tables, in the
# order the writer takes them) the pointwise largest over the side states
# that have it (states: label -> {TABLE ROWS ...}): what an arc's default
# group holds. Result: dict TABLE -> ROWS.
proc ::chargesheet::measure::worst_tables {states} {
    set out [dict create]
    foreach key {cell_rise cell_fall rise_transition fall_transition
            receiver_capacitance1_rise receiver_capacitance2_rise
            receiver_capacitance1_fall receiver_capacitance2_fall} {
        set tables {}
        dict for {label st} $states {
            if {[dict exists $st $key]} { lappend tables [dict get $st $key] }
        }
        if {[llength $tables]} { dict set out $key [table_max $tables] }
    }
    return $out
}

# grid cells ni nj -- rows of a table from a dict i -> j -> value.
proc ::chargesheet::measure::grid {cells ni nj} {
    set rows {}
    for {set i 0} {$i < $ni} {incr i} {
        set row {}
        for {set j 0} {$j < $nj} {incr j} { lappend row [dict get $cells $i $j] }
        lappend rows $row
    }
    return $rows
}

# row_max rows -- the entry-wise largest of rows (lists) of one length.
proc ::chargesheet::measure::row_max {rows} {
    return [lindex [table_max [lmap r $rows { list $r }]] 0]
}

# table_max tables -- the entry-wise largest of tables of one shape.
proc ::chargesheet::measure::table_max {tables} {
    set out [lindex $tables 0]
    foreach t [lrange $tables 1 end] {
        set out [lmap ro $out rt $t { lmap a $ro b $rt { expr {max($a, $b)} } }]
    }
    return $out
}

# transitions kit cell netlist arcs slew loads tag -- at each load, the
# largest output transition over the arcs (all into one output), both
# edges and every sensitising side state (for max_capacitance): one
# batched deck per arc, state and edge. The arcs' inputs differ here: on
# the declared (decelerating) waveform at the slowest input the output
# transition of cs_nand3_1 differs by up to 9 % between its inputs (ss).
proc ::chargesheet::measure::transitions {kit cell netlist arcs slew loads tag} {
    set points [lmap l $loads { list $slew $l }]
    set jobs {}
    foreach arc $arcs {
        set k 0
        foreach state [dict get $arc switching] {
            incr k
            foreach e [edges] {
                lappend jobs [dict remove [points_job $kit $cell $netlist $arc $state $e $points $tag.s$k] out_edge]
            }
        }
    }
    set res [::chargesheet::pool::run $jobs]
    set rows {}
    foreach job $jobs {
        set r [dict get $res [dict get $job name]]
        set row {}
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend row [::chargesheet::pool::point_value $r $j transition]
        }
        lappend rows $row
    }
    return [row_max $rows]
}

# max_capacitance kit cell netlist arcs -- the load at which the worst output
# transition (every arc into the output, both edges, every sensitising
# state) reaches the kit's default_max_transition when the input's own
# transition is that limit: the largest load a legal net may hang on the
# output, driven by the slowest input a legal net delivers. The same
# meaning at every corner (the last point of the slew axis is not: 1.5 ns
# at tt and ff, 5 ns at ss). A geometric sweep of 10 loads over three
# decades from 1 fF brackets it; if the transition stays below the limit,
# 4 more loads at the same ratio up to 10 pF (a drive-8 output reaches past
# 1 pF). A finer sweep inside the bracket is interpolated (counts, never
# time). Result: dict {max_capacitance F max_transition s slew s}.
proc ::chargesheet::measure::max_capacitance {kit cell netlist arcs} {
    set limit [expr {[dict get $kit header default_max_transition] * [dict get $kit units time]}]
    set slew $limit
    set round 0
    foreach {lo hi n} {1e-15 1e-12 10 1e-12 1e-11 4} {
        incr round
        set loads [::chargesheet::fit::geometric $lo $hi $n]
        set tr [transitions $kit $cell $netlist $arcs $slew $loads [expr {$round == 1 ? "mc1" : "mc1.$round"}]]
        set i [lsearch -exact -real -sorted -increasing -bisect $tr $limit]
        if {$i < 0} {
            return -code error "cell [dict get $cell name]: output transition [lindex $tr 0] s at $lo F is above the kit's max transition $limit s already"
        }
        if {$i < [llength $loads] - 1} break
    }
    if {$i >= [llength $loads] - 1} {
        return -code error "cell [dict get $cell name]: output transition [lindex $tr end] s stays below the kit's max transition $limit s up to 10 pF"
    }
    set fine [::chargesheet::fit::geometric [lindex $loads $i] [lindex $loads $i+1] 5]
    set tr2 [transitions $kit $cell $netlist $arcs $slew $fine mc2]
    set cmax [::chargesheet::fit::crossing $fine $tr2 $limit]
    return [dict create max_capacitance $cmax max_transition $limit slew $slew]
}

# slew_axis kit -- index_1 of every table: the kit's slew axis at the
# corner with each interval split into slew_split geometric steps (a
# superset of the kit's points, so that calibration compares at them, and
# the same rule at every corner).
proc ::chargesheet::measure::slew_axis {kit} {
    set ks [dict get $kit slews]
    set n [setting slew_split]
    set out {}
    foreach a [lrange $ks 0 end-1] b [lrange $ks 1 end] {
        for {set k 0} {$k < $n} {incr k} {
            lappend out [expr {$k == 0 ? $a : $a * pow($b / $a, double($k) / $n)}]
        }
    }
    return [lappend out [lindex $ks end]]
}

# load_axis kit cmax -- index_2 of an output's tables: geometric from the
# kit's first load (0.5 fF in sky130A at every corner and drive: less than
# any one gate input, so a lightly loaded output is read on the table, not
# extrapolated) to the output's max_capacitance, neighbours at most
# load_ratio apart.
proc ::chargesheet::measure::load_axis {kit cmax} {
    set lo [lindex [dict get $kit loads] 0]
    if {$cmax <= $lo} {
        return -code error "max_capacitance [num $cmax] F is not above the kit's first load [num $lo] F"
    }
    set n [expr {int(ceil(log($cmax / $lo) / log([setting load_ratio]) - 1e-9)) + 1}]
    return [::chargesheet::fit::geometric $lo $cmax $n]
}
