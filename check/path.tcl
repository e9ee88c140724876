# chargesheet::check whole paths -- OpenSTA's arrival on each path of a
# small mapped netlist against ngspice running the same netlist built from
# the cells' (extracted) SPICE netlists (gate class `path`).
#
#   verilog_to_spice  the mapped structural Verilog as a .subckt of the cells'
#                     subcircuits (port order from each cell's description;
#                     check/path_netlist.tcl)
#   path_check        one deck per input, edge and side state (check/decks/
#                     path.sp): the input's edge at the SDC's transition,
#                     with the driver waveform the written library declares
#                     for the pins it drives (Liberty's default: a linear
#                     ramp), the SDC's load on every output, the other
#                     inputs held in each state that lets an output
#                     follow; input 50 % to each switching output's 50 %
#                     against OpenSTA's arrival on the same edges
#                     (consume::sta_arrivals): max within the path class of
#                     the slowest state, min (pin capacitance ranges at
#                     their minimum) within the path class of the fastest
#                     state
#
# Which outputs switch, and on which edge, comes from the cells' Liberty
# functions evaluated over the netlist (not from STA); the simulation must
# agree with that logic, or the run is an error (a broken translation, not a
# delay). The input's waveform is rendered by check/stimulus.tcl, not with
# measure/'s code, so that a fault in the characterisation's stimulus
# cannot hide in both sides.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells
package require chargesheet::decks
package require chargesheet::pool
package require chargesheet::kit
package require chargesheet::consume

namespace eval ::chargesheet::check {
    # Whole-path settings (documented in docs/settings.md):
    #   settle: time before the input ramp starts (the DC point sets the state).
    #   step: the transient's maximum step (FIELD-NOTES: 1 ps within 0.6 %).
    #   window: simulated time after the ramp; every output must have settled
    #     (within `settled` x VDD of its rail) by then, or the run is an error.
    #   max_side_inputs: side states are searched exhaustively up to this many
    #     inputs reaching the input's fan-out cone; beyond, only all-zero.
    variable settings
    dict set settings path [dict create \
        settle 50e-12 \
        step 1e-12 \
        window 2e-9 \
        settled 0.1 \
        max_side_inputs 8]
}


# ------------------------------------------------------------------ the SDC

# sdc_values sdc kit d -- input transition and output load per port (SI),
# from an SDC file evaluated in a safe interpreter that knows only
# create_clock, set_input_delay, set_output_delay (no effect on a path's
# delay: the arrival at the input is subtracted), set_input_transition,
# set_load, all_inputs, all_outputs and get_ports, without options. Any other
# command or an option is refused: it would change STA's figure in a way the
# simulation does not follow. Values are in the kit's Liberty units.
# Result: dict {transition {PORT s ...} load {PORT F ...}}; every input needs
# a transition (a step is no ramp); an output without set_load has 0.
proc ::chargesheet::check::sdc_values {sdc kit d} {
    set what "SDC [file tail $sdc]"
    set i [interp create -safe]
    try {
        $i eval [list set ::ins [dict get $d ins]]
        $i eval [list set ::outs [dict get $d outs]]
        $i eval [list set ::ports [dict get $d module ports]]
        $i eval {
            set ::tran {}
            set ::load {}
            proc unknown {cmd args} { error "command $cmd is not supported by path_check" }
            proc noopts {cmd argv} {
                foreach a $argv {
                    if {[string match -* $a] && ![string is double -strict $a]} {
                        error "$cmd: option $a is not supported by path_check"
                    }
                }
            }
            proc all_inputs {args} { noopts all_inputs $args; return $::ins }
            proc all_outputs {args} { noopts all_outputs $args; return $::outs }
            proc get_ports {args} {
                noopts get_ports $args
                set out {}
                foreach pat [concat {*}$args] {
                    set m [lsearch -all -inline -glob $::ports $pat]
                    if {![llength $m]} { error "get_ports $pat: no such port" }
                    lappend out {*}$m
                }
                return $out
            }
            proc create_clock {args} {}
            proc set_input_delay {args} {}
            proc set_output_delay {args} {}
            proc set_input_transition {args} {
                noopts set_input_transition $args
                if {[llength $args] != 2} { error "set_input_transition $args: want VALUE PORTS" }
                foreach p [lindex $args 1] { dict set ::tran $p [lindex $args 0] }
            }
            proc set_load {args} {
                noopts set_load $args
                if {[llength $args] != 2} { error "set_load $args: want VALUE PORTS" }
                foreach p [lindex $args 1] { dict set ::load $p [lindex $args 0] }
            }
        }
        if {[catch {$i eval [::chargesheet::common::read_file $sdc]} err]} {
            return -code error "$what: $err"
        }
        set tran [$i eval {set ::tran}]
        set load [$i eval {set ::load}]
    } finally {
        interp delete $i
    }
    set tu [dict get $kit units time]
    set cu [dict get $kit units cap]
    set out [dict create transition {} load {}]
    foreach p [dict get $d ins] {
        if {![dict exists $tran $p]} { return -code error "$what: no set_input_transition on input $p" }
        dict set out transition $p [expr {[dict get $tran $p] * $tu}]
    }
    foreach p [dict get $d outs] {
        dict set out load $p [expr {[dict exists $load $p] ? [dict get $load $p] * $cu : 0.0}]
    }
    return $out
}

# ------------------------------------------------------------------ the gate

# path_gate name sta sim ?note? -- the whole-path gate: got = OpenSTA's
# figure, want = the simulated one, class path (a path through a bus
# handover too: the design's decode must not let two drivers fight,
# check/contention.tcl).
proc ::chargesheet::check::path_gate {name sta sim {note ""}} {
    return [gate $name path $sta $sim $note]
}

# path_handover d through nets -- the first of `nets` (bus nets the edge
# hands over from one driver to another: handovers) that an instance of
# OpenSTA's path (`through`) drives, or "": the gate's note names it.
proc ::chargesheet::check::path_handover {d through nets} {
    foreach inst $through {
        set id [dict get $d module instances $inst]
        foreach o [::chargesheet::cells::outputs [dict get $d cells [dict get $id type]]] {
            if {[dict exists $id pins $o] && [dict get $id pins $o] in $nets} { return [dict get $id pins $o] }
        }
    }
    return ""
}

# path_check kit liberty netlist top sdc cells_netlists ?-build DIR? --
# every input -> output path of the flat mapped netlist (module top, cells
# of `liberty`), both input edges: OpenSTA's delay (max, and min where it
# differs) against ngspice on the netlist built from cells_netlists (dict
# cell -> SPICE netlist), under the SDC's input transition and loads, in
# every side state that lets the output follow (sensitising).
#   kit: ::chargesheet::kit::load dict (thresholds, derate, vdd, models),
#     or the check kit (check::kit_of_written; with -written it also gives
#     the input waveforms, path_input_wave).
#   -build: work folder (default <build>/check/path/<top>): the subckt
#     (<top>.spice) and OpenSTA's script and log.
# With multi-input cells and reconvergent fan-out the simulated arrival
# depends on the side state; OpenSTA's does not (max: the latest over every
# arc the path may take, min: the earliest). So, per input, edge, output
# and output edge:
#   max: OpenSTA's max arrival against the slowest side state, within the
#     path class (gate `path`). This also bounds every other state: none is
#     later than OpenSTA by more than the class (the slowest is not).
#   min: OpenSTA's min arrival (pin capacitance ranges at their minimum)
#     against the fastest side state, within the path class, both sides
#     (gate `path`). An arc with several side states has a `when` group
#     per state: min analysis takes the fastest group, max the slowest (the
#     default group, the worst state, for tools that ignore conditions).
# Result: dict {gates {GATE ...} paths {PATH ...} summary {max SUM min SUM}
#   circuit PATH sta_log TEXT}
#   PATH = {from IN from_edge E to OUT to_edge E analysis max|min sta s
#           sim s err REL pass 0|1 sta_slew s sim_slew s side STATE deck P
#           states {{side STATE sim s sim_slew s err REL deck P} ...}
#           through {INST ...} stages N err_s s err_per_stage REL
#           err_s_per_stage s stage_delays {STAGE ...}}
#   sim, side and deck are the reference state's (max: the slowest, min:
#   the fastest); err is (sta - sim) / sim and err_s = sta - sim, signed (negative:
#   OpenSTA early); through and stages are OpenSTA's path (its cells);
#   per-stage figures are err / stages and err_s / stages; stage_delays
#   (stage_delays) puts OpenSTA's delay of each of its cells beside the
#   simulated one in the same state.
#   SUM (path_summary) = {paths N mean_err REL worst_err REL worst NAME
#     mean_err_per_stage REL mean_err_s_per_stage s stages {...}}.
#   A path the logic says switches but OpenSTA does not report gets sta ""
#   and a failing count gate.
proc ::chargesheet::check::path_check {kit liberty netlist top sdc cells_netlists args} {
    set a [::chargesheet::common::parse_key_args path_check $args {-build} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "path_check: unexpected arguments [dict get $a rest]"
    }
    set o [dict get $a opts]
    if {![dict exists $o -build]} { dict set o -build [::chargesheet::common::build check path $top] }
    set dir [file normalize [dict get $o -build]]
    file mkdir $dir
    set d [design_of $netlist $top $cells_netlists]
    set sdcv [sdc_values $sdc $kit $d]
    set circuit [spice_text $d $netlist]
    set cfile [::chargesheet::common::write_file [file join $dir $top.spice] $circuit]

    # Plan: per input, side state and edge, a deck and the outputs it times.
    set jobs {}
    set plan {}
    set keys {}
    # One deck per input, edge and set of held inputs, a point per side state.
    foreach in [dict get $d ins] {
        set groups [dict create]
        set k 0
        foreach sens [sensitising $d $in] {
            dict lappend groups [lsort [dict keys [dict get $sens side]]] [incr k] $sens
            foreach edge {rise fall} {
                foreach {out oe} [timed_outputs $sens $edge] {
                    set key [list $in $edge $out $oe]
                    if {$key ni $keys} { lappend keys $key }
                }
            }
        }
        foreach edge {rise fall} {
            foreach states [dict values $groups] {
                set job [path_job $kit $d $sdcv $in $edge $states $circuit]
                lappend jobs $job
                set pt 0
                foreach {k sens} $states {
                    lappend plan [list [dict get $job name] $pt $in $edge $sens]
                    incr pt
                }
            }
        }
    }
    if {![llength $jobs]} { return -code error "path_check $top: no output follows any input" }
    set queries {}
    foreach key $keys { lappend queries [concat $key max] [concat $key min] }
    set sta [::chargesheet::consume::sta_arrivals $liberty $netlist $top $sdc $queries $dir]
    set res [::chargesheet::pool::run $jobs]

    # Simulated arrivals: per path key, one entry per side state.
    set vdd [dict get $kit vdd]
    set tol [expr {[setting path settled] * $vdd}]
    set derate [dict get $kit thresholds slew_derate]
    set sims [dict create]
    foreach p $plan {
        lassign $p name pt in edge sens
        set m [lindex [dict get $res $name points] $pt]
        set deckp "[dict get $res $name deck_path] point $pt"
        # The simulation must do what the logic says, on every output.
        set j 0
        foreach out [dict get $d outs] {
            set l0 [dict get $sens before $out]
            set l1 [dict get $sens after $out]
            if {$edge eq "fall"} { lassign [list $l1 $l0] l0 l1 }
            # A floating output starts where path_job precharged it, and
            # after a disable holds its charge: only driven levels are held
            # to the logic.
            set checks {}
            if {$l0 ne "z"} { lappend checks b$j [expr {$l0 * $vdd}] }
            if {$l1 ne "z"} { lappend checks e$j [expr {$l1 * $vdd}] }
            foreach {key want} $checks {
                if {abs([dict get $m $key] - $want) > $tol} {
                    return -code error "path_check $top: $out after $in $edge is at\
                        [dict get $m $key] V ([expr {$key eq "b$j" ? "start" : "end"}]), the\
                        logic says $want V: a broken netlist or too short a window (deck $deckp)"
                }
            }
            incr j
        }
        set arr [dict create]
        set i 0
        foreach {net ne} [path_nets $d $sens $edge] {
            dict set arr $net [list [expr {[dict get $m n$i] - [dict get $m tin]}] $ne]
            incr i
        }
        foreach {out oe} [timed_outputs $sens $edge] {
            set j [lsearch -exact [dict get $d outs] $out]
            dict lappend sims [list $in $edge $out $oe] [dict create \
                side [dict get $sens side] handovers [dict get $sens handovers] sim [dict get $m d$j] \
                sim_slew [expr {abs([dict get $m hi$j] - [dict get $m lo$j]) / $derate}] deck $deckp \
                arrivals $arr]
        }
    }

    set j [path_judge $top $d $sdcv $keys $sims [dict get $sta results]]
    return [dict merge $j [dict create circuit $cfile sta_log [dict get $sta log]]]
}

# side_extremes states -- the slowest and the fastest of a path's side
# states ({sim s ...} each, in any order): dict {slow STATE fast STATE}.
# Max analysis is judged against the slowest, min against the fastest.
proc ::chargesheet::check::side_extremes {states} {
    set slow ""
    set fast ""
    foreach st $states {
        if {$slow eq "" || [dict get $st sim] > [dict get $slow sim]} { set slow $st }
        if {$fast eq "" || [dict get $st sim] < [dict get $fast sim]} { set fast $st }
    }
    return [dict create slow $slow fast $fast]
}

# path_judge top d sdcv keys sims results -- path_check's paths, gates and
# summary from what the tools gave, no tool run: per path key {IN EDGE OUT
# OUT_EDGE} (keys, in order) its simulated side states (sims: KEY -> {{side
# STATE handovers {NET ...} sim s sim_slew s deck P arrivals {...}} ...})
# and OpenSTA's answers (results: consume::sta_arrivals's, per KEY + max|min).
# Result: dict {gates {GATE ...} paths {PATH ...} summary {max SUM min SUM}}
# (path_check says what PATH and SUM hold).
proc ::chargesheet::check::path_judge {top d sdcv keys sims results} {
    set paths {}
    set gates {}
    foreach key $keys {
        lassign $key in edge out oe
        set states [dict get $sims $key]
        set ext [side_extremes $states]
        set slow [dict get $ext slow]
        set fast [dict get $ext fast]
        set smax [dict get $results [concat $key max]]
        set smin [dict get $results [concat $key min]]
        # Max against the slowest side state, min against the fastest: the
        # brief's 10 % holds for both analyses over whole timed paths.
        set analyses [list max $smax $slow min $smin $fast]
        foreach {an s ref} $analyses {
            set gname "path $top $in $edge -> $out $oe ($an)"
            set base [dict merge [dict create from $in from_edge $edge to $out to_edge $oe analysis $an] \
                [dict filter $ref key sim sim_slew side deck]]
            set states [lmap st $states { dict remove $st arrivals handovers }]
            if {$s eq ""} {
                lappend gates [count_gate "$gname: OpenSTA reports the path" 0 1 \
                    "the logic and ngspice see $out $oe after $in $edge"]
                lappend paths [dict merge $base [dict create sta "" err "" pass 0 sta_slew "" \
                    states $states through {} stages 0 err_s "" err_per_stage "" err_s_per_stage "" \
                    stage_delays {}]]
                continue
            }
            set sd [dict get $s delay]
            set note "ngspice: [llength $states] side states,\
                [expr {$an eq "max" ? "slowest" : "fastest"}] [dict get $ref side]; input transition\
                [dict get $sdcv transition $in] s, loads from the SDC; STA slew [dict get $s slew] s,\
                ngspice slew [dict get $ref sim_slew] s"
            set bus [path_handover $d [dict get $s through] [dict get $ref handovers]]
            if {$bus ne ""} { append note "; through a handover of bus $bus" }
            set g [path_gate $gname $sd [dict get $ref sim] $note]
            lappend gates $g
            set n [llength [dict get $s through]]
            set err [dict get $g rel_err]
            set err_s [expr {$sd - [dict get $ref sim]}]
            lappend paths [dict merge $base [dict create sta $sd err $err pass [dict get $g pass] \
                sta_slew [dict get $s slew] \
                states [lmap st $states { dict set st err [expr {($sd - [dict get $st sim]) / [dict get $st sim]}] }] \
                through [dict get $s through] stages $n err_s $err_s \
                err_per_stage [expr {$n ? $err / $n : ""}] err_s_per_stage [expr {$n ? $err_s / $n : ""}] \
                stage_delays [stage_delays $d $in [dict get $s points] [dict get $ref arrivals]]]]
        }
    }
    set summary [dict create max [path_summary $paths max] min [path_summary $paths min]]
    return [dict create gates $gates paths $paths summary $summary]
}

# stage_delays d in points arrivals -- OpenSTA's path, stage by stage, next
# to the simulation: per cell on the path (points: {{PIN s} ...} as
# consume::sta_arrivals gives them) OpenSTA's delay from its input pin to its output
# pin and the simulated delay between the same nets' 50 % crossings
# (arrivals: NET -> {s EDGE}, s from the input's 50 %; the input itself at
# 0), with the simulated output edge; sim and edge "" where the simulated
# state does not move a net of OpenSTA's path.
# Result: list of {inst I cell T from PIN to PIN edge E sta s sim s}.
proc ::chargesheet::check::stage_delays {d in points arrivals} {
    set at [dict map {net te} $arrivals { lindex $te 0 }]
    dict set at $in 0.0
    set out {}
    foreach p0 [lrange $points 0 end-1] p1 [lrange $points 1 end] {
        lassign $p0 pin0 t0
        lassign $p1 pin1 t1
        set i0 [string range $pin0 0 [string last / $pin0]-1]
        set i1 [string range $pin1 0 [string last / $pin1]-1]
        if {$i0 eq "" || $i0 ne $i1} continue
        set pins [dict get $d module instances $i0 pins]
        set f [string range $pin0 [string length $i0]+1 end]
        set t [string range $pin1 [string length $i1]+1 end]
        set n0 [dict get $pins $f]
        set n1 [dict get $pins $t]
        set sim [expr {[dict exists $at $n0] && [dict exists $at $n1]
            ? [dict get $at $n1] - [dict get $at $n0] : ""}]
        lappend out [dict create inst $i0 cell [dict get $d module instances $i0 type] \
            from $f to $t edge [expr {$sim eq "" ? "" : [lindex [dict get $arrivals $n1] 1]}] \
            sta [expr {$t1 - $t0}] sim $sim]
    }
    return $out
}

# path_summary paths analysis -- over the paths of one analysis that
# OpenSTA reports: their count, the mean signed error and the worst (the
# largest |err|, with its sign and path), the mean per-stage errors, and
# per cell and output edge the stages of those paths (each stage once per
# path it is on) with OpenSTA's delay against the simulated one.
# Result: dict {paths N mean_err REL worst_err REL worst NAME
# mean_err_per_stage REL mean_err_s_per_stage s stages {"CELL EDGE" {n N
# mean_err REL min_err REL max_err REL mean_err_s s mean_sta s mean_sim s}}}
# (mean_sta, mean_sim: OpenSTA's stage delay and the simulated one in the
# analysis's reference state, max the slowest, min the fastest); empty figures ("")
# when there is no path.
proc ::chargesheet::check::path_summary {paths analysis} {
    set errs {}
    set eps {}
    set epss {}
    set worst ""
    set wname ""
    foreach p $paths {
        if {[dict get $p analysis] ne $analysis || [dict get $p sta] eq ""} continue
        set e [dict get $p err]
        lappend errs $e
        if {[dict get $p stages]} {
            lappend eps [dict get $p err_per_stage]
            lappend epss [dict get $p err_s_per_stage]
        }
        if {$worst eq "" || abs($e) > abs($worst)} {
            set worst $e
            set wname "[dict get $p from] [dict get $p from_edge] -> [dict get $p to] [dict get $p to_edge]"
        }
    }
    set mean {apply {{l} { expr {[llength $l] ? [tcl::mathop::+ 0.0 {*}$l] / [llength $l] : ""} }}}
    set by [dict create]
    foreach p $paths {
        if {[dict get $p analysis] ne $analysis || [dict get $p sta] eq ""} continue
        foreach st [dict get $p stage_delays] {
            if {[dict get $st sim] eq "" || [dict get $st sim] <= 0} continue
            dict lappend by "[dict get $st cell] [dict get $st edge]" \
                [list [expr {([dict get $st sta] - [dict get $st sim]) / [dict get $st sim]}] \
                    [expr {[dict get $st sta] - [dict get $st sim]}] [dict get $st sta] [dict get $st sim]]
        }
    }
    set stages [dict create]
    foreach k [lsort [dict keys $by]] {
        set rel [lmap x [dict get $by $k] { lindex $x 0 }]
        dict set stages $k [dict create n [llength $rel] mean_err [{*}$mean $rel] \
            min_err [tcl::mathfunc::min {*}$rel] max_err [tcl::mathfunc::max {*}$rel] \
            mean_err_s [{*}$mean [lmap x [dict get $by $k] { lindex $x 1 }]] \
            mean_sta [{*}$mean [lmap x [dict get $by $k] { lindex $x 2 }]] \
            mean_sim [{*}$mean [lmap x [dict get $by $k] { lindex $x 3 }]]]
    }
    return [dict create paths [llength $errs] mean_err [{*}$mean $errs] worst_err $worst worst $wname \
        mean_err_per_stage [{*}$mean $eps] mean_err_s_per_stage [{*}$mean $epss] stages $stages]
}

# path_other_form paths results -- the whole paths timed on another form of
# the same library (the other form of an arc written as one group per
# sense: one non_unate default group), against the same simulation: per
# path of path_check's `paths` (each with its reference state's sim) the
# other form's OpenSTA arrival (results: consume::sta_arrivals's on that
# Liberty) and its error. Reported, not gated: the written form is gated.
# Result: list of {from E from_edge E to O to_edge E analysis A sim s
#   sta s err REL other s other_err REL}, err and other_err "" where that
#   form's OpenSTA reports no path.
proc ::chargesheet::check::path_other_form {paths results} {
    set out {}
    foreach p $paths {
        set key [list [dict get $p from] [dict get $p from_edge] [dict get $p to] \
            [dict get $p to_edge] [dict get $p analysis]]
        if {![dict exists $results $key]} {
            return -code error "path_other_form: no answer for [join $key { }]"
        }
        set s [dict get $results $key]
        set sim [dict get $p sim]
        set other [expr {$s eq "" ? "" : [dict get $s delay]}]
        lappend out [dict create from [dict get $p from] from_edge [dict get $p from_edge] \
            to [dict get $p to] to_edge [dict get $p to_edge] analysis [dict get $p analysis] \
            sim $sim sta [dict get $p sta] err [dict get $p err] other $other \
            other_err [expr {$other eq "" ? "" : ($other - $sim) / $sim}]]
    }
    return $out
}
