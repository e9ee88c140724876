# chargesheet::check contention -- sign-off of a design with three-state
# outputs: no net may have two of its drivers enabled at once.
#
#   contention_static   every primary-input state (enumerated: up to
#                       max_inputs inputs, else an error naming the design),
#                       the mapped netlist evaluated with the Liberty's
#                       function and three_state of each cell; a state in
#                       which two drivers of a net are enabled is a finding
#                       naming the design, net, drivers and state
#   contention_dynamic  Icarus (contention_dynamic.tcl) on the mapped
#                       netlist with the design's SDF (annotated as consume/icarus.tcl annotates it), every
#                       single-input change from every state (one walk,
#                       change_walk), the enable of each driver of every net
#                       with several drivers watched inside its model; an
#                       interval in which two are enabled is a finding naming
#                       the design, net, drivers, the change and the
#                       interval (start, end, ps after the change)
#
# A driver whose enable is unknown (x, or an input of its three_state that
# is) counts as enabled: what cannot be shown off is not off. The gate
# (contention_gates, recorded by the main job beside the Icarus = SDF gate)
# is zero findings of each kind. Static exclusivity is not enough: a decode
# whose enables are exclusive at rest can still turn the new driver on
# before the old one is off (tests/cases/contention/tribus_overlap.v).

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells
package require chargesheet::write
package require chargesheet::consume

namespace eval ::chargesheet::check {
    # Contention settings (docs/settings.md):
    #   max_inputs: the most primary inputs whose states are enumerated
    #     (2^N states, N 2^N changes); a design with more is refused.
    #   step: time between two input changes in the Icarus run; every
    #     enable must have settled within 0.9 of it, or the run is an error.
    variable settings
    dict set settings contention [dict create max_inputs 10 step 10e-9]
}

# contention liberty netlist models sdf top ?-build DIR? ?-buses {NET N ...}?
# -- both checks of a mapped design (module top of the structural Verilog
# netlist; liberty its cells' Liberty file, models their Verilog models, sdf
# the design's SDF). -buses: the nets Yosys found with several three-state
# drivers (consume::yosys_map's buses): the static check must find the same,
# or it is an error naming both. A design with no three-state output
# (three_state 0: no gate), or none sharing a net, is not enumerated (no
# findings). Result: dict {design T
# three_state N static RESULT dynamic RESULT} (each RESULT as its proc).
proc ::chargesheet::check::contention {liberty netlist models sdf top args} {
    set a [::chargesheet::common::parse_key_args contention $args {-build -buses} {}]
    set o [dict get $a opts]
    if {![dict exists $o -build]} { dict set o -build [::chargesheet::common::build check contention $top] }
    set st [contention_static $liberty $netlist $top]
    if {[dict exists $o -buses]} {
        set mine [lsort [dict keys [dict get $st buses]]]
        set yosys [lsort [dict keys [dict get $o -buses]]]
        if {$mine ne $yosys} {
            return -code error "contention $top: the netlist's nets with several drivers {$mine}\
                are not those Yosys reported {$yosys}"
        }
    }
    set dyn [dict create design $top buses {} changes 0 findings {}]
    if {[dict get $st three_state] && [dict size [dict get $st buses]]} {
        set dyn [contention_dynamic $netlist $models $sdf $top -build [dict get $o -build]]
    }
    return [dict create design $top three_state [dict get $st three_state] static $st dynamic $dyn]
}

# contention_gates r -- the two count gates of a contention result (r:
# contention's), when the design has three-state outputs: states with two
# drivers of a net enabled (static) and intervals with two enabled (Icarus
# with the SDF), each limit 0, the findings in the note. Result: the gates.
proc ::chargesheet::check::contention_gates {r} {
    if {![dict get $r three_state]} { return {} }
    set top [dict get $r design]
    set st [dict get $r static]
    set dy [dict get $r dynamic]
    set buses [join [dict keys [dict get $st buses]] {, }]
    set out {}
    lappend out [count_gate "contention $top: input states with two three-state drivers of a net enabled\
        (static, [dict get $st states] states)" [llength [dict get $st findings]] 0 \
        [finding_note [dict get $st findings] "nets with several drivers: [expr {$buses eq "" ? "none" : $buses}]"]]
    lappend out [count_gate "contention $top: intervals with two three-state drivers of a net enabled\
        (Icarus with the SDF, [dict get $dy changes] single-input changes)" [llength [dict get $dy findings]] 0 \
        [finding_note [dict get $dy findings] "the enables watched inside the models"]]
    return $out
}

# finding_note findings head -- a gate's note: head, then each finding
# (finding_text), the first 8.
proc ::chargesheet::check::finding_note {findings head} {
    set l [lmap f [lrange $findings 0 7] { finding_text $f }]
    if {[llength $findings] > 8} { lappend l "and [expr {[llength $findings] - 8}] more" }
    return [join [concat [list $head] $l] "; "]
}

# finding_text f -- one finding in words: design, net, drivers, and the
# state (static) or the change and interval (dynamic).
proc ::chargesheet::check::finding_text {f} {
    set st [join [lmap {k v} [dict get $f state] { string cat $k = $v }] " "]
    set head "[dict get $f design] net [dict get $f net]: [join [dict get $f drivers] { and }] enabled"
    if {[dict get $f kind] eq "static"} { return "$head in state $st" }
    return [format "%s from %.1f to %.1f ps after %s %s (from %s)" $head [dict get $f start_ps] \
        [dict get $f end_ps] [dict get $f input] [dict get $f edge] $st]
}

# ------------------------------------------------------------------ static

# liberty_functions liberty -- each cell of a Liberty file as the static
# check needs it: dict CELL -> {inputs {P ...} outputs {P {function F
# ?three_state T?} ...}} (pg pins left out).
proc ::chargesheet::check::liberty_functions {liberty} {
    if {![file isfile $liberty]} { return -code error "contention: Liberty $liberty not found" }
    set lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file $liberty]]
    set out [dict create]
    foreach c [dict get $lib cells] {
        set ins {}
        set outs [dict create]
        dict for {p pa} [dict get $c pins] {
            if {[dict exists $pa pg_type]} continue
            switch -- [dict get $pa direction] {
                input { lappend ins $p }
                output {
                    if {![dict exists $pa function]} {
                        return -code error "contention: cell [dict get $c name] output $p has no function ($liberty)"
                    }
                    dict set outs $p [dict filter $pa key function three_state]
                }
                default { return -code error "contention: cell [dict get $c name] pin $p is [dict get $pa direction]" }
            }
        }
        dict set out [dict get $c name] [dict create inputs $ins outputs $outs]
    }
    return $out
}

# design_drivers n cells what -- the module's nets as the static check
# evaluates them: dict {ins {P ...} drivers {NET {{inst I pin P} ...}}
# three_state N} (three_state: instances' three-state outputs). An
# instance of a cell the Liberty lacks, or a pin the cell lacks, is an
# error naming it.
proc ::chargesheet::check::design_drivers {n cells what} {
    set ins {}
    foreach p [dict get $n ports] {
        if {![dict exists $n dirs $p]} { return -code error "$what: port $p has no direction" }
        if {[dict get $n dirs $p] eq "input"} { lappend ins $p }
    }
    set drivers [dict create]
    set tri 0
    dict for {inst id} [dict get $n instances] {
        set t [dict get $id type]
        if {![dict exists $cells $t]} { return -code error "$what: instance $inst is of $t, not a cell of the Liberty" }
        set c [dict get $cells $t]
        dict for {pin net} [dict get $id pins] {
            if {[dict exists $c outputs $pin]} {
                dict lappend drivers $net [dict create inst $inst pin $pin]
                if {[dict exists $c outputs $pin three_state]} { incr tri }
            } elseif {$pin ni [dict get $c inputs]} {
                return -code error "$what: instance $inst connects $pin, not a signal pin of $t"
            }
        }
    }
    return [dict create ins $ins drivers $drivers three_state $tri]
}

# contention_static liberty netlist top ?-max_inputs N? -- every input
# state of module top (a structural Verilog file; ANSI port lists read
# too) evaluated with the Liberty's functions: per net with two or more
# drivers, the drivers enabled in each state (three_state false or
# unknown; an output without three_state always). Result: dict {design T
# inputs {P ...} states N three_state N buses {NET {INST/PIN ...}}
# findings {{kind static design T net N drivers {INST/PIN ...} state
# STATE} ...} enabled {NET {min N max N}} floating {NET {STATE ...}}}:
# enabled the fewest and most drivers on over the states, floating the
# states with none on. A design with no three-state output, or with no
# net of several drivers, is not enumerated (states 0). More inputs than
# max_inputs (default the contention setting) where there is a net to
# check, a loop, a netlist that does not read: errors naming the design.
proc ::chargesheet::check::contention_static {liberty netlist top args} {
    set a [::chargesheet::common::parse_key_args contention_static $args {-max_inputs} {}]
    set max [expr {[dict exists $a opts -max_inputs] ? [dict get $a opts -max_inputs] : [setting contention max_inputs]}]
    set what "contention $top (static)"
    set n [contention_module $netlist $top $what]
    set cells [liberty_functions $liberty]
    set dd [design_drivers $n $cells $what]
    set buses [dict filter [dict get $dd drivers] script {net l} { expr {[llength $l] > 1} }]
    set out [dict create design $top inputs [dict get $dd ins] states 0 three_state [dict get $dd three_state] \
        buses [dict map {net l} $buses { lmap d $l { string cat [dict get $d inst] / [dict get $d pin] } }] \
        findings {} enabled {} floating {}]
    # Nothing to enumerate without a three-state output, or without a net
    # of several drivers (a generated chain's lone cs_einvp_1).
    if {![dict get $dd three_state] || ![dict size $buses]} { return $out }
    if {[llength [dict get $dd ins]] > $max} {
        return -code error "$what: [llength [dict get $dd ins]] inputs, more than the $max whose states the check enumerates"
    }
    set ctx [dict create what $what n $n cells $cells drivers [dict get $dd drivers]]
    set findings {}
    set enabled [dict create]
    set floating [dict create]
    set count 0
    foreach state [::chargesheet::cells::states [dict get $dd ins]] {
        incr count
        set vals $state
        dict for {net l} $buses {
            set on {}
            foreach d $l {
                if {[driver_enabled $ctx $d vals] ne "0"} { lappend on [dict get $d inst]/[dict get $d pin] }
            }
            set k [llength $on]
            if {![dict exists $enabled $net]} { dict set enabled $net [dict create min $k max $k] }
            if {$k < [dict get $enabled $net min]} { dict set enabled $net min $k }
            if {$k > [dict get $enabled $net max]} { dict set enabled $net max $k }
            if {$k == 0} { dict lappend floating $net $state }
            if {$k > 1} {
                lappend findings [dict create kind static design $top net $net drivers $on state $state]
            }
        }
    }
    return [dict merge $out [dict create states $count findings $findings enabled $enabled floating $floating]]
}

# contention_module netlist top what -- module top of a structural Verilog
# file (consume::read_netlist, ANSI port lists too); a missing file or
# module, or text that does not read, is an error naming the design.
proc ::chargesheet::check::contention_module {netlist top what} {
    if {![file isfile $netlist]} { return -code error "$what: netlist $netlist not found" }
    if {[catch {::chargesheet::consume::read_netlist [::chargesheet::consume::ansi_ports \
            [::chargesheet::common::read_file $netlist]]} all]} {
        return -code error "$what: netlist [file tail $netlist] does not read: $all"
    }
    if {![dict exists $all $top]} {
        return -code error "$what: no module $top in [file tail $netlist] (modules: [dict keys $all])"
    }
    return [dict get $all $top]
}

# driver_enabled ctx d valsVar -- 1, 0 or x: whether output {inst pin} of
# ctx's module is enabled with the net values so far (valsVar: net ->
# 0|1|z|x, inputs set; filled on the way). No three_state: 1.
proc ::chargesheet::check::driver_enabled {ctx d valsVar} {
    upvar 1 $valsVar vals
    set id [dict get $ctx n instances [dict get $d inst]]
    set c [dict get $ctx cells [dict get $id type]]
    set o [dict get $c outputs [dict get $d pin]]
    if {![dict exists $o three_state]} { return 1 }
    set off [eval_unknown [dict get $o three_state] [pin_values $ctx $id $c vals]]
    return [expr {$off eq "x" ? "x" : !$off}]
}

# pin_values ctx id c valsVar -- the input pins' values of instance id (cell c).
proc ::chargesheet::check::pin_values {ctx id c valsVar} {
    upvar 1 $valsVar vals
    set pv [dict create]
    foreach p [dict get $c inputs] {
        if {![dict exists $id pins $p]} {
            return -code error "[dict get $ctx what]: an instance of [dict get $id type] leaves input $p unconnected"
        }
        dict set pv $p [static_net $ctx [dict get $id pins $p] vals]
    }
    return $pv
}

# static_net ctx net valsVar -- a net's value (0, 1, z, x): a constant, an
# input, an assign's source, or its drivers' (resolve: z where none is on,
# x where two disagree or one is unknown); z with no driver.
proc ::chargesheet::check::static_net {ctx net valsVar} {
    upvar 1 $valsVar vals
    if {[dict exists $vals $net]} {
        if {[dict get $vals $net] eq "?"} { return -code error "[dict get $ctx what]: a loop through net $net" }
        return [dict get $vals $net]
    }
    set c [::chargesheet::consume::constant_value $net]
    if {$c ne ""} { return $c }
    dict set vals $net ?
    set n [dict get $ctx n]
    if {[dict exists $n assigns $net]} {
        set v [static_net $ctx [dict get $n assigns $net] vals]
    } elseif {[dict exists $ctx drivers $net]} {
        set vs {}
        foreach d [dict get $ctx drivers $net] {
            set en [driver_enabled $ctx $d vals]
            set id [dict get $n instances [dict get $d inst]]
            set cell [dict get $ctx cells [dict get $id type]]
            set f [eval_unknown [dict get $cell outputs [dict get $d pin] function] [pin_values $ctx $id $cell vals]]
            lappend vs [expr {$en eq "0" ? "z" : ($en eq "x" ? "x" : $f)}]
        }
        set v [resolve $vs]
    } else {
        set v z
    }
    dict set vals $net $v
    return $v
}

# eval_unknown func values -- a Liberty function over pin values 0, 1, z,
# x: 0 or 1 when every completion of the unknown pins (z and x) gives it,
# else x.
proc ::chargesheet::check::eval_unknown {func values} {
    set unknown [lmap {p v} $values { expr {$v in {0 1} ? [continue] : $p} }]
    set got {}
    foreach st [::chargesheet::cells::states $unknown] {
        lappend got [::chargesheet::cells::evaluate $func [dict merge $values $st]]
    }
    set got [lsort -unique $got]
    return [expr {[llength $got] == 1 ? [lindex $got 0] : "x"}]
}
