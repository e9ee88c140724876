# chargesheet::consume Icarus -- a mapped netlist with our Verilog models and
# SDF in Icarus (-gspecify -ginterconnect, $sdf_annotate) against the same
# edges summed from the SDF, to the femtosecond.
#
# Which input edge a cell's output edge follows is the rule Icarus applies
# (IEEE 1364 module paths; measured on Icarus 13 in consume/icarus.test): the
# output moves when the cell's function changes, after the module-path
# delay of the input whose change made it change; inputs that change later
# without changing the function move nothing; a pulse shorter than the
# delay is swallowed; of inputs changing in the same femtosecond, the
# shortest delay wins. With several switching inputs per cell and
# reconvergent fan-out, the SDF sum of an output edge is therefore built
# back through, at each cell, the input edge after which the function last
# took the output's new value (consume/icarus_sum.tcl). The testbench
# returns counts; the gate on them is the main job's (flow/flow.tcl).
#
# Three-state outputs (a bufif/notif primitive in the model) take z: an
# enable's edge moves the output to or from z after the six-value path's
# value for that transition (measured: Icarus 13 applies each position
# exactly). Several of them on one net make a bus. Contention gives x, not
# a delay, so the testbench only uses input states, and moves between
# them, that the models say cannot put two drivers of a bus on at once
# with different values, in whatever order the edges arrive (legal_move);
# a bus may float (z), for good where it reaches only ports, for a while
# in a handover (a cell reading it then gives x, timed like any edge).

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::consume {}

# icarus_vs_sdf netlist models sdf top ?-build DIR? ?-step S? ?-max_side N?
#   ?-reference SDF?
# -- every output edge of a mapped netlist in Icarus next to its SDF sum. A
# generated testbench (`timescale 1ns/1fs) starts every input at 0; per
# input, per side state of the other inputs (side_states: every state of
# those that reach the input's fan-out cone, up to N of them, default 8;
# with a bus, those reaching its other drivers too, tb_states) in which
# its edges are legal, it sets the state (by legal moves, legal_path),
# then moves the input up and down, one step S apart (default 10 ns), and
# timestamps every net of top (inside the module), each driver of a bus
# (inside its cell) and every port (outside, after any port INTERCONNECT:
# an output port's edge at its driver is that less the INTERCONNECT). Every
# edge of an output after an input edge (a glitch too) is compared:
# Icarus's time from the input edge against the SDF sum along the edges
# that caused it (see above): per cell the IOPATH value (typ) for the
# output's transition (a z edge needs a six-value IOPATH), per net the
# INTERCONNECT value (typ) from its driver to the load pin for that edge.
# The SDF is annotated as Icarus reads it: its COND entries taken out
# (icarus_sdf; every state takes the IOPATH without COND), and the
# INTERCONNECT entries on a bus, which Icarus cannot insert (bus_sdf).
# -reference: the SDF the sums are taken from (default sdf itself). sdf "":
# no SDF, the models' own specify delays (state-dependent paths included);
# PATH's sdf_fs, through and via are then empty and nothing is compared.
# Result: dict {paths {PATH ...} compared N mismatches N sdf_messages N
#   cond_dropped N bus_interconnects N contention N log TEXT testbench
#   PATH}; PATH = {from IN from_edge rise|fall side STATE to OUT to_edge
#   rise|fall|z|x transition 01|10|0z|z1|1z|z0|0x|... final 0|1 through
#   {INST ...} via {INST/PIN ...} icarus_fs N sdf_fs N}: through the cells
#   from the input, via the input pin of each that the edge came in by;
#   final 0 marks an edge the output later undoes (a glitch). contention:
#   x values seen on a bus (an x on a bus output is an error).
proc ::chargesheet::consume::icarus_vs_sdf {netlist models sdf top args} {
    set a [::chargesheet::common::parse_key_args icarus_vs_sdf $args {-build -step -max_side -reference} {}]
    set o [dict merge [dict create -step 10e-9 -max_side 8] [dict get $a opts]]
    set what "icarus_vs_sdf $top"
    if {![dict exists $o -build]} {
        dict set o -build [::chargesheet::common::build consume icarus $top]
    }
    set dir [file normalize [dict get $o -build]]
    file mkdir [file join $dir tmp]
    set all [read_netlist [ansi_ports [::chargesheet::common::read_file $netlist]]]
    if {![dict exists $all $top]} { return -code error "$what: no module $top in $netlist" }
    set n [dict get $all $top]
    set mods [read_models [::chargesheet::common::read_file $models]]
    set step_fs [expr {round([dict get $o -step] / 1e-15)}]

    set ins {}
    set outs {}
    foreach p [dict get $n ports] {
        switch -- [dict get $n dirs $p] {
            input { lappend ins $p }
            output { lappend outs $p }
            default { return -code error "$what: port $p is [dict get $n dirs $p]" }
        }
    }
    set nets [lsort -unique [concat [dict get $n ports] \
        [concat {*}[lmap {i d} [dict get $n instances] { dict values [dict get $d pins] }]] \
        [dict keys [dict get $n assigns]] [dict values [dict get $n assigns]]]]
    set nets [lmap x $nets { if {[regexp {^[0-9]+'} $x]} continue; set x }]
    foreach i [dict keys [dict get $n instances]] {
        if {$i in $nets} { return -code error "$what: instance $i has a net's name" }
    }
    set dirs [dict map {t m} $mods { dict get $m dirs }]
    # Legal moves and model values, computed once per run.
    set cache ::chargesheet::consume::legal_cache
    array unset $cache
    set ctx [dict create what $what n $n mods $mods drv [drivers $n $mods] cache $cache]
    # Legal states matter only where some net can be z.
    set tri [expr {[llength [lmap {i d} [dict get $n instances] {
        expr {[dict size [dict get $mods [dict get $d type] tristate]] ? $i : [continue]} }]] > 0}]
    set buses [dict keys [dict filter [dict get $ctx drv drv] script {k d} { expr {[dict get $d kind] eq "bus"} }]]
    set sd [dict create cells {}]
    set dropped 0
    set busicn 0
    set annotate ""
    if {$sdf ne ""} {
        set ref [expr {[dict exists $o -reference] ? [dict get $o -reference] : $sdf}]
        set sd [read_sdf [::chargesheet::common::read_file $ref]]
        set view [icarus_sdf [::chargesheet::common::read_file $sdf]]
        set dropped [dict get $view dropped]
        set bview [bus_sdf [dict get $view text] [concat {*}[lmap b $buses {
            lmap d [dict get $ctx drv drv $b drivers] { string cat [dict get $d inst] / [dict get $d pin] } }]]]
        set busicn [dict get $bview dropped]
        set annotate [::chargesheet::common::write_file [file join $dir icarus.sdf] [dict get $bview text]]
    }

    # Testbench: per input and side state, a step to set the state, then
    # the input's rise and fall.
    set tb [file join $dir tb_$top.v]
    set s "`timescale 1ns/1fs\nmodule tb_$top;\n"
    foreach p $ins { append s "    reg [vname $p];\n" }
    foreach p $outs { append s "    wire [vname $p];\n" }
    append s "    $top dut ([join [lmap p [dict get $n ports] { string cat ".[vname $p]([vname $p])" }] {, }]);\n"
    append s "    initial begin\n"
    if {$annotate ne ""} { append s "        \$sdf_annotate(\"[file normalize $annotate]\", dut);\n" }
    append s "        \$timeformat(-15, 0, \"\", 0);\n"
    set cur [dict create]
    foreach p $ins { append s "        [vname $p] = 1'b0;\n"; dict set cur $p 0 }
    set t 0
    set toggles {}
    foreach p $ins {
        set sides [tb_states $ctx $dirs $p [dict get $o -max_side] $buses]
        set tried 0
        foreach side $sides {
            set s0 [dict merge $side [dict create $p 0]]
            if {$tri && ![legal_move $ctx $s0 [dict replace $s0 $p 1]]} continue
            incr tried
            foreach st [expr {$tri ? [legal_path $ctx $cur $s0] : [list $s0]}] {
                incr t $step_fs
                append s "        #[ns $step_fs]"
                dict for {q v} $st { append s " [vname $q] = 1'b$v;" }
                append s "\n"
            }
            set cur $s0
            foreach {v edge} {1 rise 0 fall} {
                incr t $step_fs
                lappend toggles [list $p $edge $t $side]
                append s "        #[ns $step_fs] [vname $p] = 1'b$v;\n"
            }
        }
        if {!$tried} {
            return -code error "$what: input $p has no side state without contention ([llength $sides] tried)"
        }
    }
    append s "        #[ns $step_fs] \$finish;\n    end\n"
    # Every net inside dut but the ports, every port outside (after a port
    # INTERCONNECT: inside, Icarus 13 wakes an output port's watcher at the
    # driver's edge but reads the value after the INTERCONNECT); $strobe
    # prints the settled value of the time step.
    foreach x $nets {
        if {$x in [dict get $n ports]} continue
        append s "    always @(dut.[vname $x]) \$strobe(\"EV %t [list $x] %b\", \$realtime, dut.[vname $x]);\n"
    }
    foreach x [dict get $n ports] {
        append s "    always @([vname $x]) \$strobe(\"PV %t [list $x] %b\", \$realtime, [vname $x]);\n"
    }
    # A bus's drivers inside their cells: which of them moved it.
    foreach b $buses {
        foreach d [dict get $ctx drv drv $b drivers] {
            set h "dut.[vname [dict get $d inst]].[vname [dict get $d pin]]"
            append s "    always @($h) \$strobe(\"EV %t [list [dict get $d inst]/[dict get $d pin]] %b\", \$realtime, $h);\n"
        }
    }
    append s "endmodule\n"
    ::chargesheet::common::write_file $tb $s

    set sim [file join $dir sim.vvp]
    set env [list env TMPDIR=[file join $dir tmp]]
    set log [::chargesheet::common::run_tool "$what: iverilog" {*}$env iverilog -gspecify -ginterconnect \
        -o $sim $tb [file normalize $netlist] [file normalize $models]]
    append log [::chargesheet::common::run_tool "$what: vvp" {*}$env vvp -n $sim]
    set msgs [llength [regexp -all -inline -line {^.*SDF (?:ERROR|WARNING).*$} $log]]

    # Events per net (inside) and per port (outside): {t value} in time
    # order, a repeat of the same value dropped (no edge).
    set ev [dict create]
    set pev [dict create]
    set xs 0
    foreach line [split $log \n] {
        if {![regexp {^(EV|PV)\s+(\d+)\s+(\S+)\s+(\S)$} $line -> k tt net v]} continue
        set var [expr {$k eq "EV" ? "ev" : "pev"}]
        if {[dict exists [set $var] $net] && [lindex [dict get [set $var] $net] end 1] eq $v} continue
        dict lappend $var $net [list $tt $v]
        if {$v eq "x" && $net in $buses} { incr xs }
    }
    dict set ctx iop [sdf_delays $sd]
    # A port's edges at its driver's pin: an input's as set, an output's
    # less its port INTERCONNECT (none on a bus: Icarus inserts none).
    foreach p [dict get $n ports] {
        if {![dict exists $pev $p] || $annotate eq ""} continue
        if {$p ni $outs || $p in $buses} { dict set ev $p [dict get $pev $p]; continue }
        set src [source_of $ctx $p]
        set prev ""
        dict set ev $p [lmap e [dict get $pev $p] {
            lassign $e te ve
            set tr [edge_name $prev $ve]
            set prev $ve
            if {![string match {*\?*} $tr]} {
                set te [expr {$te - [interconnect $ctx $src $p $tr]}]
            }
            list $te $ve
        }]
    }
    dict set ctx ev $ev
    set paths {}
    set mism 0
    foreach tg $toggles {
        lassign $tg p edge t0 side
        dict set ctx in $p
        dict set ctx t0 $t0
        dict set ctx t1 [expr {$t0 + $step_fs}]
        foreach y $outs {
            if {![dict exists $pev $y]} continue
            set win [lmap e [dict get $pev $y] {
                expr {[lindex $e 0] >= $t0 && [lindex $e 0] < $t0 + $step_fs ? $e : [continue]}
            }]
            set k 0
            foreach e $win {
                incr k
                lassign $e ty vy
                if {$ty - $t0 > 0.9 * $step_fs} {
                    return -code error "$what: $y moved [ns [expr {$ty - $t0}]] ns after $p; -step too short"
                }
                if {$vy ni {0 1 z x} || ($vy eq "x" && $y in $buses)} {
                    return -code error "$what: $y went to $vy [ns [expr {$ty - $t0}]] ns after $p's $edge\
                        (side $side): contention, not a delay"
                }
                # The value before: the port's previous event.
                set i [lsearch -exact [dict get $pev $y] $e]
                set prev [expr {$i > 0 ? [lindex [dict get $pev $y] $i-1 1] : ""}]
                set d [expr {$ty - $t0}]
                if {$annotate eq ""} {
                    set tr [dict create through {} via {} sum ""]
                } else {
                    set tr [port_arrival $ctx $y $ty $vy $prev]
                    if {$d != [dict get $tr sum]} { incr mism }
                }
                lappend paths [dict create from $p from_edge $edge side $side to $y \
                    to_edge [dict get {1 rise 0 fall z z x x} $vy] transition [edge_name $prev $vy] \
                    final [expr {$k == [llength $win]}] \
                    through [dict get $tr through] via [dict get $tr via] icarus_fs $d \
                    sdf_fs [dict get $tr sum]]
            }
        }
    }
    if {![llength $paths]} { return -code error "$what: no output moved" }
    return [dict create paths $paths compared [expr {$annotate eq "" ? 0 : [llength $paths]}] \
        mismatches $mism sdf_messages $msgs cond_dropped $dropped bus_interconnects $busicn contention $xs log $log testbench $tb]
}

# ------------------------------------------- legal states of a bus design

# tb_states ctx dirs in limit buses -- the side states an edge of `in` is
# tried in: side_states, but with buses the inputs reaching the cone's
# cells are found through every driver of a bus (side_states takes one),
# and those reaching the other drivers of a bus the cone drives are added:
# whether they are off decides whether the edge gets through or fights.
proc ::chargesheet::consume::tb_states {ctx dirs in limit buses} {
    set n [dict get $ctx n]
    if {![llength $buses]} { return [side_states $n $dirs $in $limit] }
    set loads [dict create]
    dict for {i ps} [dict get $ctx drv inputs] {
        foreach pn $ps { dict lappend loads [lindex $pn 1] $i }
    }
    set outs [dict create]
    dict for {net d} [dict get $ctx drv drv] {
        switch -- [dict get $d kind] {
            inst { dict lappend outs [dict get $d inst] $net }
            bus { foreach x [dict get $d drivers] { dict lappend outs [dict get $x inst] $net } }
            assign { dict lappend loads [dict get $d net] =$net }
        }
    }
    # Forward from `in`: the cone's cells, and every driver of a bus it reaches.
    set cells [dict create]
    set seen [dict create]
    set todo [list $in]
    while {[llength $todo]} {
        set todo [lassign $todo net]
        if {[dict exists $seen $net]} continue
        dict set seen $net 1
        if {$net in $buses} {
            foreach x [dict get $ctx drv drv $net drivers] { dict set cells [dict get $x inst] 1 }
        }
        foreach l [expr {[dict exists $loads $net] ? [dict get $loads $net] : {}}] {
            if {[string index $l 0] eq "="} { lappend todo [string range $l 1 end]; continue }
            dict set cells $l 1
            if {[dict exists $outs $l]} { lappend todo {*}[dict get $outs $l] }
        }
    }
    # Backward from their pins, through every driver of a bus.
    set found [dict create]
    set back [concat {*}[lmap i [dict keys $cells] { lmap pn [dict get $ctx drv inputs $i] { lindex $pn 1 } }]]
    while {[llength $back]} {
        set back [lassign $back net]
        if {[dict exists $found $net] || ![dict exists $ctx drv drv $net]} continue
        dict set found $net 1
        set d [dict get $ctx drv drv $net]
        switch -- [dict get $d kind] {
            assign { lappend back [dict get $d net] }
            inst - bus {
                foreach x [expr {[dict get $d kind] eq "bus" ? [dict get $d drivers] : [list $d]}] {
                    lappend back {*}[lmap pn [dict get $ctx drv inputs [dict get $x inst]] { lindex $pn 1 }]
                }
            }
        }
    }
    set zero [dict create]
    set rel {}
    foreach p [dict get $n ports] {
        if {$p eq $in || [dict get $n dirs $p] ne "input"} continue
        dict set zero $p 0
        if {[dict exists $found $p]} { lappend rel $p }
    }
    if {[llength $rel] > $limit} { return [list $zero] }
    return [lmap st [::chargesheet::cells::states $rel] { dict merge $zero $st }]
}

# move_values ctx s0 s1 -- every net's possible values (a list of 0 1 z x)
# while the inputs move from state s0 to s1, in whatever order the edges
# arrive (each input that moves may be at either value, and so may every
# cell pin it reaches): a bus's drivers' too, as INST/PIN.
proc ::chargesheet::consume::move_values {ctx s0 s1} {
    set vals [dict map {p v} $s0 { lsort -unique [list $v [dict get $s1 $p]] }]
    foreach net [dict keys [dict get $ctx drv drv]] { state_net $ctx $net vals }
    return $vals
}

proc ::chargesheet::consume::state_net {ctx net valsVar} {
    upvar 1 $valsVar vals
    if {[dict exists $vals $net]} {
        if {[dict get $vals $net] eq "?"} { return -code error "[dict get $ctx what]: a loop through $net" }
        return [dict get $vals $net]
    }
    set c [constant_value $net]
    if {$c ne ""} { return $c }
    if {![dict exists $ctx drv drv $net]} { return z }
    dict set vals $net ?
    set d [dict get $ctx drv drv $net]
    switch -- [dict get $d kind] {
        port { set v x }
        assign { set v [state_net $ctx [dict get $d net] vals] }
        inst { set v [state_pin $ctx [dict get $d inst] [dict get $d pin] vals] }
        bus { set v [resolve [lmap x [dict get $d drivers] { state_pin $ctx [dict get $x inst] [dict get $x pin] vals }]] }
    }
    dict set vals $net $v
    return $v
}

proc ::chargesheet::consume::state_pin {ctx inst pin valsVar} {
    upvar 1 $valsVar vals
    set combos [list {}]
    foreach pn [dict get $ctx drv inputs $inst] {
        set vs [state_net $ctx [lindex $pn 1] vals]
        set combos [concat {*}[lmap c $combos { lmap v $vs { dict replace $c [lindex $pn 0] $v } }]]
    }
    set type [dict get $ctx n instances $inst type]
    set v [lsort -unique [lmap c $combos { cached $ctx [list m $type $pin $c] {
        model_value [dict get $ctx mods] $type $pin $c } }]]
    dict set vals $inst/$pin $v
    return $v
}

# resolve sets -- a bus's possible values from its drivers' (z: off): x if
# two drivers can be on at once with different values, z if all can be
# off at once.
proc ::chargesheet::consume::resolve {sets} {
    set out {}
    set all_off 1
    foreach s $sets {
        if {"z" ni $s} { set all_off 0 }
        foreach v $s {
            if {$v eq "z"} continue
            if {$v eq "x"} { lappend out x; continue }
            lappend out $v
        }
    }
    for {set i 0} {$i < [llength $sets]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $sets]} {incr j} {
            foreach v [lindex $sets $i] {
                foreach w [lindex $sets $j] { if {$v ne "z" && $w ne "z" && $v ne $w} { lappend out x } }
            }
        }
    }
    if {$all_off} { lappend out z }
    return [lsort -unique $out]
}

# legal_move ctx s0 s1 -- 1 if no net is x in s0 or in s1 (s0 eq s1: the
# state itself) and no bus can be x while the inputs move, in any order:
# never two drivers on at once with different values. A bus may float on
# the way (a handover); a cell reading it then gives x for a while, an edge
# Icarus times like any other (transition_value).
proc ::chargesheet::consume::legal_move {ctx s0 s1} {
    set key0 [lmap k [lsort [dict keys $s0]] { dict get $s0 $k }]
    set key1 [lmap k [lsort [dict keys $s1]] { dict get $s1 $k }]
    foreach st [list $s0 $s1] key [list $key0 $key1] {
        set ok [cached $ctx [list s $key] {
            expr {![llength [lsearch -all [dict values [move_values $ctx $st $st]] *x*]]}
        }]
        if {!$ok} { return 0 }
    }
    if {$key0 eq $key1} { return 1 }
    cached $ctx [list l $key0 $key1] {
        set mv [move_values $ctx $s0 $s1]
        expr {![llength [lmap {net d} [dict get $ctx drv drv] {
            expr {[dict get $d kind] eq "bus" && "x" in [dict get $mv $net] ? $net : [continue]}
        }]]}
    }
}

# cached ctx key script -- the script's value, computed once per key in
# the run's cache (ctx's `cache`: a global array's name), if it has one.
proc ::chargesheet::consume::cached {ctx key script} {
    if {![dict exists $ctx cache]} { return [uplevel 1 $script] }
    upvar #0 [dict get $ctx cache] c
    if {![info exists c($key)]} { set c($key) [uplevel 1 $script] }
    return $c($key)
}

# legal_path ctx from to -- states that take the inputs from `from` to `to`
# by legal moves: at once if that is legal (or `from` is not: the start),
# else the fewest single-input moves (another input may have to move
# first: two drivers of different data cannot hand over the bus).
proc ::chargesheet::consume::legal_path {ctx from to} {
    if {[legal_move $ctx $from $to] || ![legal_move $ctx $from $from]} { return [list $to] }
    set queue [list [list $from {}]]
    set seen [dict create $from 1]
    while {[llength $queue] && [dict size $seen] < 4096} {
        set queue [lassign $queue item]
        lassign $item st path
        foreach k [dict keys $st] {
            set nx [dict replace $st $k [expr {![dict get $st $k]}]]
            if {[dict exists $seen $nx] || ![legal_move $ctx $st $nx]} continue
            dict set seen $nx 1
            if {![llength [lmap {q v} $to { expr {[dict get $nx $q] ne $v ? $q : [continue]} }]]} {
                return [concat $path [list $to]]
            }
            lappend queue [list $nx [concat $path [list $nx]]]
        }
    }
    return -code error "[dict get $ctx what]: no way from state {$from} to {$to} without contention"
}

# vname x -- a net name as a Verilog identifier (escaped if needed).
proc ::chargesheet::consume::vname {x} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $x]} { return $x }
    return "\\$x "
}

# ns fs -- femtoseconds as a delay in the testbench's 1ns unit.
proc ::chargesheet::consume::ns {fs} {
    return [format %.6f [expr {$fs / 1e6}]]
}
