# contention_dynamic.tcl -- the dynamic half of the contention sign-off
# (part of chargesheet::check; contention.tcl holds the gate, the static
# half and the settings): Icarus on the mapped netlist with the design's
# SDF, every single-input change from every state in one walk
# (change_walk), each driver's enable watched inside its model; an
# interval in which two drivers of one net are enabled is a finding.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::consume

namespace eval ::chargesheet::check {}

# change_walk n -- a walk from state 0 that makes every single-input change
# from every state of n inputs exactly once (an Euler circuit of the
# n-cube's directed edges, Hierholzer's method), back to state 0. Result:
# the list of the inputs (indices, 0 first in port order) changed in turn,
# n 2^n of them.
proc ::chargesheet::check::change_walk {n} {
    set stack [list [list 0 -1]]
    set used [dict create]
    set walk {}
    while {[llength $stack]} {
        lassign [lindex $stack end] v b
        set i [expr {[dict exists $used $v] ? [dict get $used $v] : 0}]
        if {$i < $n} {
            dict set used $v [expr {$i + 1}]
            lappend stack [list [expr {$v ^ (1 << $i)}] $i]
        } else {
            set stack [lrange $stack 0 end-1]
            if {$b >= 0} { lappend walk $b }
        }
    }
    return [lreverse $walk]
}

# contention_dynamic netlist models sdf top ?-build DIR? ?-step S?
#   ?-max_inputs N? -- Icarus (-gspecify -ginterconnect) on module top of
# the mapped netlist with our models and the SDF, annotated as Icarus reads
# it (consume::icarus_sdf, bus_sdf: what icarus_vs_sdf annotates). Every
# input starts at 0; the inputs then make every single-input change from
# every state (change_walk), one each step S (default the contention
# setting). Each driver of a net with several drivers has its enable (the
# wire of the model's bufif/notif primitive) watched inside its instance;
# an interval in which two are on (or unknown) is a finding. Result: dict
# {design T buses {NET {INST/PIN ...}} changes N findings {{kind dynamic
# design T net N drivers {INST/PIN ...} start_ps PS end_ps PS input IN
# edge rise|fall state STATE} ...} testbench PATH log TEXT}: start and end
# after the change, state the inputs before it. A missing SDF, netlist or
# models file, an SDF Icarus does not read clean, a driver whose enable
# never reports, an enable still moving after 0.9 S, more inputs than
# max_inputs: errors naming the design.
proc ::chargesheet::check::contention_dynamic {netlist models sdf top args} {
    set a [::chargesheet::common::parse_key_args contention_dynamic $args {-build -step -max_inputs} {}]
    set o [dict merge [dict create -step [setting contention step] -max_inputs [setting contention max_inputs]] \
        [dict get $a opts]]
    set what "contention $top (Icarus with the SDF)"
    if {![dict exists $o -build]} { dict set o -build [::chargesheet::common::build check contention $top] }
    set dir [file normalize [dict get $o -build]]
    foreach {k f} [list SDF $sdf models $models] {
        if {$f eq "" || ![file isfile $f] || [file size $f] == 0} {
            return -code error "$what: $k file [expr {$f eq "" ? {(none given)} : $f}] is missing or empty"
        }
    }
    set n [contention_module $netlist $top $what]
    if {[catch {::chargesheet::consume::read_models [::chargesheet::common::read_file $models]} mods]} {
        return -code error "$what: models [file tail $models] do not read: $mods"
    }
    set drv [::chargesheet::consume::drivers $n $mods]
    set ins [lmap p [dict get $n ports] { expr {[dict get $n dirs $p] eq "input" ? $p : [continue]} }]
    # Each bus driver's enable: the model's primitive enable wire, and the
    # level that turns it on.
    set buses [dict create]
    set watch [dict create]
    dict for {net d} [dict get $drv drv] {
        if {[dict get $d kind] ne "bus"} continue
        foreach x [dict get $d drivers] {
            set key [dict get $x inst]/[dict get $x pin]
            set type [dict get $n instances [dict get $x inst] type]
            if {![dict exists $mods $type tristate [dict get $x pin]]} {
                return -code error "$what: net $net: $key ($type) has no three-state primitive in its model,\
                    yet shares the net"
            }
            set g [dict get $mods $type tristate [dict get $x pin]]
            dict set watch $key [dict create net $net wire [dict get $g en] \
                on [string index [dict get $g prim] end] inst [dict get $x inst]]
            dict lappend buses $net $key
        }
    }
    set out [dict create design $top buses $buses changes 0 findings {} testbench "" log ""]
    if {![dict size $buses]} { return $out }
    if {[llength $ins] > [dict get $o -max_inputs]} {
        return -code error "$what: [llength $ins] inputs, more than the [dict get $o -max_inputs] whose changes the check makes"
    }

    file mkdir [file join $dir tmp]
    set text [::chargesheet::common::read_file $sdf]
    if {[catch {
        set view [::chargesheet::consume::icarus_sdf $text]
        set bview [::chargesheet::consume::bus_sdf [dict get $view text] [dict keys $watch]]
    } err]} {
        return -code error "$what: SDF [file tail $sdf] does not read: $err"
    }
    set annotate [::chargesheet::common::write_file [file join $dir icarus.sdf] [dict get $bview text]]
    set walk [change_walk [llength $ins]]
    set step_fs [expr {round([dict get $o -step] / 1e-15)}]
    set vn ::chargesheet::consume::vname
    set s "`timescale 1ns/1fs\nmodule tb_contention;\n"
    foreach p $ins { append s "    reg [$vn $p];\n" }
    foreach p [dict get $n ports] { if {$p ni $ins} { append s "    wire [$vn $p];\n" } }
    append s "    $top dut ([join [lmap p [dict get $n ports] { string cat ".[$vn $p]([$vn $p])" }] {, }]);\n"
    append s "    initial begin\n        \$sdf_annotate(\"$annotate\", dut);\n"
    append s "        \$timeformat(-15, 0, \"\", 0);\n"
    foreach p $ins { append s "        [$vn $p] = 1'b0;\n" }
    foreach i $walk {
        set p [lindex $ins $i]
        append s "        #[::chargesheet::consume::ns $step_fs] [$vn $p] = ~[$vn $p];\n"
    }
    append s "        #[::chargesheet::consume::ns $step_fs] \$finish;\n    end\n"
    dict for {key w} $watch {
        set h "dut.[$vn [dict get $w inst]].[$vn [dict get $w wire]]"
        append s "    always @($h) \$strobe(\"EN %t [list $key] %b\", \$realtime, $h);\n"
    }
    append s "endmodule\n"
    set tb [::chargesheet::common::write_file [file join $dir tb_contention_$top.v] $s]
    set sim [file join $dir sim.vvp]
    set env [list env TMPDIR=[file join $dir tmp]]
    set log [::chargesheet::common::run_tool "$what: iverilog" {*}$env iverilog -gspecify -ginterconnect \
        -o $sim $tb [file normalize $netlist] [file normalize $models]]
    append log [::chargesheet::common::run_tool "$what: vvp" {*}$env vvp -n $sim]
    set msgs [regexp -all -inline -line {^.*SDF (?:ERROR|WARNING).*$} $log]
    if {[llength $msgs]} {
        return -code error "$what: Icarus did not read SDF [file tail $sdf] clean:\n[join [lrange $msgs 0 5] \n]"
    }
    # Events per driver: {t on}, on 1 (on or unknown) or 0.
    set ev [dict create]
    foreach line [split $log \n] {
        if {![regexp {^EN\s+(\d+)\s+(\S+)\s+(\S)$} $line -> t key v]} continue
        if {![dict exists $watch $key]} continue
        set on [expr {$v eq [dict get $watch $key on] || $v in {x z X Z}}]
        dict lappend ev $key [list $t $on]
    }
    foreach key [dict keys $watch] {
        if {![dict exists $ev $key]} {
            return -code error "$what: the enable of $key never reported in Icarus (testbench $tb)"
        }
    }
    # The change each time falls after: change k at (k + 1) step.
    set states [list [lrepeat [llength $ins] 0]]
    foreach i $walk {
        set cur [lindex $states end]
        lset cur $i [expr {![lindex $cur $i]}]
        lappend states $cur
    }
    set t_first $step_fs
    set t_end [expr {([llength $walk] + 1) * $step_fs}]
    dict for {key l} $ev {
        foreach e $l {
            set t [lindex $e 0]
            if {$t < $t_first} continue
            if {($t - $t_first) % $step_fs > 0.9 * $step_fs} {
                return -code error "$what: the enable of $key moved [::chargesheet::consume::ns [expr {($t - $t_first) % $step_fs}]] ns\
                    after a change: -step too short"
            }
        }
    }
    set findings {}
    dict for {net keys} $buses {
        foreach iv [overlaps [dict filter $ev script {k l} { expr {$k in $keys} }] $t_first $t_end] {
            lassign $iv t0 t1 who
            set k [expr {($t0 - $t_first) / $step_fs}]
            set tc [expr {$t_first + $k * $step_fs}]
            set i [lindex $walk $k]
            lappend findings [dict create kind dynamic design $top net $net drivers $who \
                start_ps [expr {($t0 - $tc) / 1000.0}] end_ps [expr {($t1 - $tc) / 1000.0}] \
                input [lindex $ins $i] edge [expr {[lindex $states $k $i] ? "fall" : "rise"}] \
                state [concat {*}[lmap p $ins v [lindex $states $k] { list $p $v }]]]
        }
    }
    return [dict merge $out [dict create changes [llength $walk] findings $findings testbench $tb log $log]]
}

# overlaps ev from to -- the intervals within [from, to) in which two or
# more of the drivers are on (ev: KEY -> {{t on} ...} in time order, each
# driver's last value before `from` holding at it). Result: list of
# {t0 t1 {KEY ...}} (fs), the drivers on at some time in the interval.
proc ::chargesheet::check::overlaps {ev from to} {
    set on [dict create]
    set times [dict create]
    dict for {k l} $ev {
        dict set on $k 0
        foreach e $l {
            lassign $e t v
            if {$t <= $from} { dict set on $k $v; continue }
            if {$t < $to} { dict lappend times $t [list $k $v] }
        }
    }
    set out {}
    set open ""
    set who {}
    set count [llength [lsearch -all [dict values $on] 1]]
    if {$count > 1} {
        set open $from
        set who [lsort [dict keys [dict filter $on value 1]]]
    }
    foreach t [lsort -integer [dict keys $times]] {
        foreach kv [dict get $times $t] { dict set on {*}$kv }
        set now [lsort [dict keys [dict filter $on value 1]]]
        if {[llength $now] > 1} {
            if {$open eq ""} { set open $t; set who {} }
            set who [lsort -unique [concat $who $now]]
        } elseif {$open ne ""} {
            lappend out [list $open $t $who]
            set open ""
        }
    }
    if {$open ne ""} { lappend out [list $open $to $who] }
    return $out
}
