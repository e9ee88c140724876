# cell.tcl -- one cell through the main job (part of chargesheet::flow,
# sourced by pkgIndex.tcl): sign-off, stopped before extraction when DRC or
# LVS fails, the extracted netlist kept by its sha256, then the
# characterisation: max_capacitance, NLDM and receiver tables, held sweep,
# receiver model and capacitance ranges, side by side on the pool's workers.

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::flow {}

# signoff name dir -- layout, DRC, LVS and R+C extraction of one cell, each
# a gate, served from the sign-off cache when nothing it reads has changed
# (cells::signoff_cached); a cell that fails DRC or LVS is stopped before
# extraction. The extracted netlist is kept by its own sha256 (netlist_store),
# so that decks name the same path in every run folder and hit the cache.
# Result: dict {layout {...} drc {...} lvs {...} netlist PATH|"" stopped
# ""|WHY signoff_hit 0|1}.
proc ::chargesheet::flow::signoff {name dir} {
    set so [::chargesheet::cells::signoff_cached $name -build $dir]
    set drc [dict get $so drc]
    ::chargesheet::check::count_gate "$name Magic DRC drc(full) errors" [dict get $drc magic] 0
    ::chargesheet::check::count_gate "$name KLayout sky130A_mr.drc items" [dict get $drc klayout] 0
    set lvs [dict get $so lvs]
    ::chargesheet::check::count_gate "$name Netgen LVS: not a unique match" [expr {![dict get $lvs match]}] 0
    ::chargesheet::check::count_gate "$name Netgen LVS: property errors" [dict get $lvs property_errors] 0
    set net [expr {[dict get $so pex] eq "" ? "" : [netlist_store [dict get $so pex]]}]
    return [dict create layout [dict get $so layout] drc $drc lvs $lvs netlist $net \
        stopped [dict get $so stopped] signoff_hit [dict get $so hit]]
}

# netlist_store path -- a copy of an extracted netlist at
# <build>/cache/netlists/<sha256>/<tail>, written once (atomically);
# result: its path.
proc ::chargesheet::flow::netlist_store {path} {
    set sum [dict get [::chargesheet::common::sha256_files [list $path]] $path]
    set dir [::chargesheet::common::build cache netlists $sum]
    set out [file join $dir [file tail $path]]
    if {![file exists $out]} {
        file mkdir $dir
        file copy -force $path $out.[pid]
        file rename -force $out.[pid] $out
    }
    return $out
}

# output_tables kit cell netlist to ?axes? -- max_capacitance of output
# `to`, then the NLDM and switching receiver tables of every combinational
# arc into it on its load axis, and the tables of its arcs of other kinds
# (enable, disable), each by its kind's measurement (cells::arc_kind),
# on the axes refined where the kind says (its `refine` role: each table's
# `refine` holds what each refinement did, measure::refine_axis).
# axes: {slews L loads L} (SI) the tables are taken on instead of the
# project's own (slew_axis, load_axis up to max_capacitance): a calibration
# cell's, a superset of the kit's points (calib/calib.tcl). Result: dict
# {maxcap {...} axis L tables {"FROM TO" {...} ...} kind_tables {"FROM TO
# KIND" {...} ...}}.
proc ::chargesheet::flow::output_tables {kit cell netlist to {axes ""}} {
    set arcs [lmap a [::chargesheet::cells::arcs $cell] {
        expr {[dict get $a to] eq $to ? $a : [continue]}
    }]
    set mc [::chargesheet::measure::max_capacitance $kit $cell $netlist $arcs]
    if {$axes eq ""} {
        set axis [::chargesheet::measure::load_axis $kit [dict get $mc max_capacitance]]
        set slews [::chargesheet::measure::slew_axis $kit]
    } else {
        set axis [dict get $axes loads]
        set slews [dict get $axes slews]
    }
    set tables [dict create]
    foreach arc $arcs {
        dict set tables [list [dict get $arc from] $to] \
            [::chargesheet::measure::nldm $kit $cell $netlist $arc $slews $axis]
    }
    set kind_tables [dict create]
    foreach arc [::chargesheet::cells::all_arcs $cell] {
        set kind [dict get $arc timing_type]
        if {[dict get $arc to] ne $to || $kind eq "combinational"} continue
        set measure [list [::chargesheet::cells::arc_kind $kind measure] $kit $cell $netlist $arc]
        set t [{*}$measure $slews $axis]
        # The axes the kind refines where its tables cannot follow the
        # curve (cells::arc_kinds `refine`; measure/refine.tcl).
        set refined {}
        foreach ax [::chargesheet::cells::arc_kind $kind refine] {
            if {$ax eq "none"} continue
            set t [::chargesheet::measure::refine_axis $t $measure $ax]
            set r [dict get $t refine]
            lappend refined $r
            ::chargesheet::common::say [format "%s %s->%s %s: %s refined, %d probe points in %d level(s), %d added (largest miss left %.2f of the bound)" \
                [dict get $cell name] [dict get $arc from] $to $kind $ax [dict get $r probes] [dict get $r levels] \
                [llength [dict get $r inserted]] [dict get $r worst miss]]
        }
        dict set t refine $refined
        dict set kind_tables [list [dict get $arc from] $to $kind] $t
    }
    return [dict create maxcap $mc axis $axis tables $tables kind_tables $kind_tables]
}

# characterise kit cell netlist area ?axes? -- the characterisation dict of
# a cell (SI) plus the figures behind it: {char {...} receiver {...} range
# {...} maxcap {...} tables {...}}. Side by side on the pool's workers: per
# output, max_capacitance then the NLDM and switching receiver tables of
# its arcs (one set of transients); per arc, the held sweep. Then per input
# pin: the receiver model (single values, Miller part) and the capacitance
# range over the documented conditions. axes: dict output -> {slews loads}
# of the tables (output_tables), "" for the project's own.
proc ::chargesheet::flow::characterise {kit cell netlist area {axes ""}} {
    set name [dict get $cell name]
    set pins [dict get $cell pins]
    set cellarcs [::chargesheet::cells::arcs $cell]
    set outs [lsort -unique [lmap a $cellarcs { dict get $a to }]]
    set scripts [lmap to $outs {
        list ::chargesheet::flow::output_tables $kit $cell $netlist $to \
            [expr {$axes ne "" && [dict exists $axes $to] ? [dict get $axes $to] : ""}]
    }]
    foreach arc $cellarcs {
        lappend scripts [list ::chargesheet::measure::held $kit $cell $netlist $arc [::chargesheet::measure::slew_axis $kit]]
    }
    set got [::chargesheet::pool::together $scripts]
    set maxcap [dict create]
    set tables [dict create]
    set kind_tables [dict create]
    set loads [dict create]
    foreach to $outs r [lrange $got 0 [llength $outs]-1] {
        dict set maxcap $to [dict get $r maxcap]
        dict set pins $to max_capacitance [dict get $r maxcap max_capacitance]
        dict set loads $to [dict get $r axis]
        set tables [dict merge $tables [dict get $r tables]]
        set kind_tables [dict merge $kind_tables [dict get $r kind_tables]]
    }
    set held [dict create]
    foreach arc $cellarcs h [lrange $got [llength $outs] end] {
        dict set held [list [dict get $arc from] [dict get $arc to]] $h
    }
    set arcs {}
    foreach arc $cellarcs {
        set from [dict get $arc from]
        set to [dict get $arc to]
        lappend arcs {*}[written_groups $arc [dict get $tables [list $from $to]]]
    }
    # The arcs of other kinds (enable, disable): each a timing group of its
    # own timing_type, its tables the worst over its states.
    set senses [dict create]
    foreach a [::chargesheet::cells::all_arcs $cell] {
        dict set senses [list [dict get $a from] [dict get $a to] [dict get $a timing_type]] [dict get $a timing_sense]
    }
    dict for {key t} $kind_tables {
        lassign $key from to kind
        lappend arcs [dict merge [dict create from $from to $to \
            timing_sense [dict get $senses $key] timing_type $kind] [dict remove $t states refine]]
    }
    set receiver [::chargesheet::measure::receiver $kit $cell $tables $held]
    set rpins [dict keys $receiver]
    set got [::chargesheet::measure::capacitance_ranges $kit $cell $netlist \
        [dict map {p r} $receiver { ::chargesheet::measure::range_estimate $cell $p $r }] $loads]
    set ranges [dict create]
    foreach p $rpins {
        set rg [dict get $got $p]
        set r [dict get $receiver $p]
        foreach k {capacitance rise_capacitance fall_capacitance receiver_capacitance} {
            if {[dict exists $r $k]} { dict set pins $p $k [dict get $r $k] }
        }
        # The range over the documented conditions is reported, not written
        # (README, "Capacitance ranges": as a Liberty range it made whole
        # paths miss).
        dict set ranges $p $rg
    }
    # A pin with no combinational arc (an enable) takes its single values
    # from its own arcs' receiver tables (measure::enable_pin_caps).
    dict for {pin c} [::chargesheet::measure::enable_pin_caps $kit $cell $kind_tables $receiver] {
        dict for {k v} $c { dict set pins $pin $k $v }
    }
    # A three-state output: its own capacitance (the bus's other drivers
    # see it, and OpenSTA adds it to its own net too), and its tables
    # indexed by the external load plus it (measure::output_cap).
    foreach to $outs {
        if {![dict exists $pins $to three_state]} continue
        set oc [::chargesheet::measure::output_cap $kit $cell $netlist $to]
        set cz [dict get $oc capacitance]
        foreach k {capacitance rise_capacitance fall_capacitance} { dict set pins $to $k [dict get $oc $k] }
        dict set pins $to max_capacitance [expr {[dict get $pins $to max_capacitance] + $cz}]
        set arcs [lmap a $arcs {
            if {[dict get $a to] eq $to} { dict set a loads [lmap l [dict get $a loads] { expr {$l + $cz} }] }
            set a
        }]
    }
    set char [dict create name $name area $area pins $pins \
        port_order [dict get $cell port_order] arcs $arcs]
    return [dict create char $char receiver $receiver range $ranges maxcap $maxcap tables $tables \
        kind_tables $kind_tables]
}

# written_groups arc t -- the default timing groups an arc is written as,
# from its measured tables t (measure::nldm: the worst state's tables and
# `states`): one group of the arc's sense holding the worst state at each
# point, with a when group per state where it has more than one. A
# non_unate arc whose states each show one sense (the MUX2's select) is
# written as one group per sense, as the kit writes its mux2_1's S->X: each
# the worst of its own sense's states, with a when group per state (its
# SDF COND). A non_unate group holds one cell_rise and one cell_fall for
# both input edges, so max analysis gave each edge the slower one's delay
# (+27 to +38 % on cs_mux2_1's S rise -> X fall, docs/mux2.md).
proc ::chargesheet::flow::written_groups {arc t} {
    set base [dict create from [dict get $arc from] to [dict get $arc to] \
        timing_sense [dict get $arc timing_sense] timing_type [dict get $arc timing_type]]
    set states [dict get $t states]
    set senses [lsort -unique [lmap {l st} $states { dict get $st sense }]]
    if {[dict get $arc timing_sense] ne "non_unate" || [llength $senses] < 2
            || [llength [lsearch -all -inline -not -regexp $senses {^(positive|negative)$}]]} {
        set g [dict merge $base [dict remove $t states]]
        if {[dict size $states] > 1} { dict set g when_groups [when_groups $states] }
        return [list $g]
    }
    set out {}
    foreach sense {positive negative} {
        set mine [dict filter $states script {l st} { expr {[dict get $st sense] eq $sense} }]
        lappend out [dict merge $base [dict filter $t key slews loads] \
            [::chargesheet::measure::worst_tables $mine] \
            [dict create timing_sense ${sense}_unate when_groups [when_groups $mine]]]
    }
    return $out
}

# one_default_group char -- char with each arc written as one group per
# sense made one non_unate default group (each table the entry-wise
# largest of the groups', their when groups together): the other form of
# written_groups, timed beside the written one (select_forms). Arcs written
# once are kept as they are.
proc ::chargesheet::flow::one_default_group {char} {
    set arcs {}
    set at [dict create]
    foreach a [dict get $char arcs] {
        set key [list [dict get $a from] [dict get $a to] [dict get $a timing_type]]
        if {![dict exists $at $key]} {
            dict set at $key [llength $arcs]
            lappend arcs $a
            continue
        }
        set k [dict get $at $key]
        set first [lindex $arcs $k]
        set merged [dict merge $first \
            [::chargesheet::measure::worst_tables [dict create 1 $first 2 $a]] \
            [dict create timing_sense non_unate \
                when_groups [concat [dict get $first when_groups] [dict get $a when_groups]]]]
        lset arcs $k $merged
    }
    return [dict replace $char arcs $arcs]
}

# when_groups states -- the state-dependent timing groups of an arc with
# more than one sensitising side state, in the arc's state order: per
# state {when sdf_cond timing_sense TABLE ROWS ...}, its tables (NLDM and
# receiver) from that state's own transients (measure::nldm's `states`).
# The arc's own (default) group keeps the largest over the states.
proc ::chargesheet::flow::when_groups {states} {
    set out {}
    dict for {label st} $states {
        set side [dict get $st side]
        lappend out [dict merge [dict create \
            when [::chargesheet::cells::when_expr $side] \
            sdf_cond [::chargesheet::cells::sdf_cond_expr $side] \
            timing_sense [dict get $st sense]_unate] \
            [dict remove $st side sense]]
    }
    return $out
}

# cell_run kit name dir -- sign-off of one cell in dir, then, unless it was
# stopped there, its characterisation: {signoff characterisation|""
# {signoff MS characterise MS}}.
proc ::chargesheet::flow::cell_run {kit name dir} {
    set cell [::chargesheet::cells::describe $name]
    set t [clock milliseconds]
    set so [signoff $name $dir]
    set ms [dict create signoff [expr {[clock milliseconds] - $t}] characterise 0]
    if {[dict get $so stopped] ne ""} {
        ::chargesheet::common::say "sign-off $name FAILED ([dict get $so stopped]): stopped before extraction"
        foreach g [::chargesheet::check::gates] {
            if {[gate_cell [dict get $g name] [list $name]] ne "" && ![dict get $g pass]} {
                ::chargesheet::common::say "  [gate_row [dict replace $g corner [dict get $kit corner]]]"
            }
        }
        return [list $so "" $ms]
    }
    ::chargesheet::common::say "sign-off $name passed[expr {[dict get $so signoff_hit] ? " (cached)" : ""}]; characterising"
    set t [clock milliseconds]
    set ch [characterise $kit $cell [dict get $so netlist] [dict get $so layout area]]
    dict set ms characterise [expr {[clock milliseconds] - $t}]
    ::chargesheet::common::say "characterised $name"
    return [list $so $ch $ms]
}


# function_job kit cell dir -- the DC deck of function_check for one cell:
# its LVS reference (cells::reference_netlist: the devices of the
# description, which LVS holds the layout to) written into dir, every
# input state an operating point, the voltage of each output the state
# drives (not one its three_state condition floats). Result: dict {job
# POOLJOB states {{state DICT outs {PIN ...}} ...}}: the states in the
# deck's order (point k), each with the outputs printed as out0, out1 ...
proc ::chargesheet::flow::function_job {kit cell dir} {
    set name [dict get $cell name]
    set ins [::chargesheet::cells::inputs $cell]
    set outs [::chargesheet::cells::outputs $cell]
    set vdd [dict get $kit vdd]
    file mkdir $dir
    set net [::chargesheet::common::write_file [file join $dir $name.reference.spice] \
        [::chargesheet::cells::reference_netlist $cell]]
    set sources [join [lmap p $ins { string cat "VIN_$p $p 0 0" }] \n]
    set lines {}
    set states {}
    foreach st [::chargesheet::cells::states $ins] {
        set driven [lmap o $outs { expr {[::chargesheet::cells::disabled $cell $o $st] ? [continue] : $o} }]
        if {![llength $driven]} continue
        lappend lines "echo \"point = [llength $states]\""
        dict for {p v} $st { lappend lines "alter VIN_$p dc = [expr {$v ? $vdd : 0}]" }
        lappend lines op
        set k 0
        foreach o $driven {
            lappend lines "let out$k = v($o)" "print out$k"
            incr k
        }
        lappend states [dict create state $st outs $driven]
    }
    set funcs [join [lmap o $outs { string cat "$o = " [dict get $cell pins $o function] }] ", "]
    set values [dict merge [::chargesheet::measure::dut_values $kit $cell $net] [dict create \
        FUNCTIONS $funcs INPUT_SOURCES $sources STATES [join $lines \n]]]
    set job [dict create name "function.$name" deck [::chargesheet::decks::render function.sp $values -stop 0] \
        models [concat [dict get $kit models files] [list [file normalize $net]]] outputs {} \
        points [lmap s $states { ::chargesheet::cells::state_label [dict get $s state] }]]
    return [dict create job $job states $states]
}

# function_level kit v -- the logic level a DC output voltage v stands
# for: 1 at or above 90 % of the supply, 0 at or below 10 %, "" between
# (a fight, or a level no gate restores).
proc ::chargesheet::flow::function_level {kit v} {
    set vdd [dict get $kit vdd]
    if {$v >= 0.9 * $vdd} { return 1 }
    if {$v <= 0.1 * $vdd} { return 0 }
    return ""
}

# function_disagree kit cell states points -- where the simulated outputs
# (points: the function deck's per-state measures, out0 ...; states: its
# function_job states) disagree with the description's functions: a list
# of dicts {out PIN state DICT want 0|1 got 0|1|"" v VOLTS}, in state order.
proc ::chargesheet::flow::function_disagree {kit cell states points} {
    set out {}
    foreach s $states pt $points {
        set k 0
        foreach o [dict get $s outs] {
            set v [dict get $pt out$k]
            incr k
            set want [::chargesheet::cells::evaluate [dict get $cell pins $o function] [dict get $s state]]
            set got [function_level $kit $v]
            if {$got ne $want} {
                lappend out [dict create out $o state [dict get $s state] want $want got $got v $v]
            }
        }
    }
    return $out
}

# function_check kit names dir -- every cell's function against its own
# devices, before any cell is signed off or characterised: one DC deck per
# cell (function_job, its netlist in dir/<cell>), an operating point per
# input state. A cell whose simulated output contradicts its function is a
# description error (errorcode CHARGESHEET INPUT: the command line exits
# 2), one line naming the cell, the output, the first state that
# disagrees and how many do: never the .meas failures its characterisation
# would stop on. Result: the number of states checked.
proc ::chargesheet::flow::function_check {kit names dir} {
    set made [lmap n $names {
        set cell [::chargesheet::cells::describe $n]
        dict merge [function_job $kit $cell [file join $dir $n]] [dict create cell $cell]
    }]
    set res [::chargesheet::pool::run [lmap m $made { dict get $m job }]]
    set n 0
    foreach m $made {
        set cell [dict get $m cell]
        set r [dict get $res [dict get $m job name]]
        set bad [function_disagree $kit $cell [dict get $m states] [dict get $r points]]
        incr n [llength [dict get $m states]]
        if {![llength $bad]} continue
        set b [lindex $bad 0]
        set nbad [llength [lsort -unique [lmap x $bad { dict get $x state }]]]
        set o [dict get $b out]
        set state [join [lmap {p v} [dict get $b state] { string cat $p = $v }] " "]
        set got [expr {[dict get $b got] eq "" ? "neither 0 nor 1" : [dict get $b got]}]
        throw {CHARGESHEET INPUT} [format "cell %s: function \"%s\" of %s: with %s the simulated %s is %s (%.3f V at DC),\
            the function says %s (%d of %d input states disagree: the devices of its description contradict\
            its function)" [dict get $cell name] [dict get $cell pins $o function] $o $state $o $got \
            [dict get $b v] [dict get $b want] $nbad [llength [dict get $m states]]]
    }
    return $n
}
