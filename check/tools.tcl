# chargesheet::check -- the tool gates: OpenSTA reads what we wrote (here),
# Yosys maps a design onto our library (yosys.tcl), Icarus with our models
# and SDF gives the path delays the SDF says (icarus.tcl). Each proc runs the
# tool and counts; the tests decide what count passes. Here too: the
# structural Verilog reader and the side inputs of a path (shared by the
# Icarus and whole-path checks).

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells
package require chargesheet::write
package provide chargesheet::check 0.1

namespace eval ::chargesheet::check {}

# ---------------------------------------------------------------- OpenSTA

# sta_read liberty ?-more {LIB ...}? ?-verilog V -top T? ?-sdc S? ?-spef P?
# ?-sdf F? ?-build DIR? -- OpenSTA reads the files (sta -exit; -more: more
# Liberty files read after the first, in one session; a netlist needs -top
# for link_design; -sdf and -spef need the netlist).
# Result: dict {warnings N errors N rc N log TEXT} and, with -sdf, also
#   {annotated N unannotated N unannotated_arcs {LINE ...}
#    unannotated_checks N}
# from report_annotated_delay / report_annotated_check -report_unannotated.
# OpenSTA prints warnings and errors on stdout and exits 0 on warnings: the
# counts, not the exit code, are the gate.
proc ::chargesheet::check::sta_read {liberty args} {
    set a [::chargesheet::common::parse_key_args sta_read $args \
        {-more -verilog -top -sdc -spef -sdf -build} {}]
    set o [dict get $a opts]
    if {[llength [dict get $a rest]]} {
        return -code error "sta_read: unexpected arguments [dict get $a rest]"
    }
    foreach k {-sdc -spef -sdf -top} {
        if {[dict exists $o $k] && ![dict exists $o -verilog]} {
            return -code error "sta_read $liberty: $k needs -verilog"
        }
    }
    if {[dict exists $o -verilog] && ![dict exists $o -top]} {
        return -code error "sta_read $liberty: -verilog needs -top"
    }
    if {![dict exists $o -build]} {
        dict set o -build [::chargesheet::common::build check sta [file rootname [file tail $liberty]]]
    }
    set s "read_liberty [list [file normalize $liberty]]\n"
    if {[dict exists $o -more]} {
        foreach f [dict get $o -more] { append s "read_liberty [list [file normalize $f]]\n" }
    }
    if {[dict exists $o -verilog]} {
        append s "read_verilog [list [file normalize [dict get $o -verilog]]]\n"
        append s "link_design [list [dict get $o -top]]\n"
    }
    foreach {k cmd} {-sdc read_sdc -spef read_spef -sdf read_sdf} {
        if {[dict exists $o $k]} { append s "$cmd [list [file normalize [dict get $o $k]]]\n" }
    }
    if {[dict exists $o -sdf]} {
        append s "puts \"== annotated delay\"\nreport_annotated_delay -report_unannotated\n"
        append s "puts \"== annotated check\"\nreport_annotated_check -report_unannotated\n"
    }
    set r [::chargesheet::write::run_sta "sta_read $liberty" $s -build [dict get $o -build]]
    set out [dict create warnings [dict get $r warnings] errors [dict get $r errors] \
        rc [dict get $r rc] log [dict get $r log]]
    if {[dict exists $o -sdf]} {
        set out [dict merge $out [annotation_counts [dict get $r log]]]
    }
    return $out
}

# annotation_counts log -- totals of the two annotation reports in a log.
proc ::chargesheet::check::annotation_counts {log} {
    set d [dict create annotated -1 unannotated -1 unannotated_arcs {} unannotated_checks -1]
    set section ""
    set listing 0
    foreach line [split $log \n] {
        if {[regexp {^== annotated (delay|check)} $line -> section]} { set listing 0; continue }
        if {[regexp {^\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $line -> tot ann not]} {
            if {$section eq "delay"} {
                dict set d annotated $ann
                dict set d unannotated $not
            } elseif {$section eq "check"} {
                dict set d unannotated_checks $not
            }
            continue
        }
        if {[string match "Unannotated Arcs*" $line]} { set listing 1; continue }
        if {$listing && $section eq "delay" && [string trim $line] ne ""} {
            dict lappend d unannotated_arcs [string trim $line]
        }
    }
    if {[dict get $d unannotated] < 0 || [dict get $d unannotated_checks] < 0} {
        return -code error "sta_read: no annotation totals in the OpenSTA log"
    }
    return $d
}

# read_netlist text -- structural Verilog (as Yosys writes it, and our
# models' port lists) as a dict: module -> {ports {P ...} dirs {P input|output}
# instances {NAME {type T pins {PIN NET ...}}} assigns {LHS RHS ...}}.
# Escaped identifiers lose the backslash. Vectors are an error.
proc ::chargesheet::check::read_netlist {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    regsub -all {\mspecify\M.*?\mendspecify\M} $text " " text
    regsub -all -line {^\s*`.*$} $text " " text
    set id {\\\S+|[A-Za-z_][A-Za-z0-9_$]*}
    set out [dict create]
    # A Tcl RE takes its greediness from its first quantifier: split the
    # modules with a non-greedy one first, then read each.
    foreach chunk [regexp -all -inline {\mmodule\M.*?\mendmodule\M} $text] {
        if {![regexp "^module\\s+($id)\\s*(.*)endmodule\$" $chunk -> name body]} {
            return -code error "read_netlist: module not understood: [string range $chunk 0 60]"
        }
        set name [string trimleft $name \\]
        set m [dict create ports {} dirs {} instances {} assigns {}]
        foreach st [split $body ";"] {
            set st [string trim $st]
            if {$st eq ""} continue
            if {[regexp {^\(([^)]*)\)$} $st -> pl]} {
                dict set m ports [lmap p [split $pl ,] { ident [string trim $p] }]
            } elseif {[regexp {^(input|output|inout|wire|reg)\s+(.*)$} $st -> kind rest]} {
                if {[string match {*\[*} $rest] && ![string match "\\\\*" $rest]} {
                    return -code error "read_netlist $name: vectors not supported ($st)"
                }
                if {$kind in {input output inout}} {
                    foreach p [split $rest ,] { dict set m dirs [ident [string trim $p]] $kind }
                }
            } elseif {[regexp {^assign\s+(.*?)\s*=\s*(.*)$} $st -> l r]} {
                dict set m assigns [ident $l] [ident $r]
            } elseif {[regexp "^($id)\\s+($id)\\s*\\((.*)\\)\$" $st -> t i conns]} {
                set pins [dict create]
                foreach {- p n} [regexp -all -inline "\\.($id)\\s*\\(\\s*(\[^)\]*?)\\s*\\)" $conns] {
                    dict set pins [ident $p] [ident $n]
                }
                dict set m instances [ident $i] [dict create type [ident $t] pins $pins]
            } else {
                return -code error "read_netlist $name: statement not understood: $st"
            }
        }
        dict set out $name $m
    }
    return $out
}

# ident s -- a Verilog identifier without the escape backslash.
proc ::chargesheet::check::ident {s} {
    set s [string trim $s]
    if {[string index $s 0] eq "\\"} { return [string range $s 1 end] }
    return $s
}


# ------------------------------------------------------ side inputs of a path

# cone_side_inputs n dirs in -- the other inputs of module n (read_netlist)
# whose value can reach a pin of a cell in the fan-out cone of input `in`
# (dirs: dict TYPE -> {PIN input|output ...}; assigns count as wires).
# Only these can change what an edge of `in` meets on its way: every other
# cell keeps its nets and its state whatever they do. Result: the inputs
# in port order.
proc ::chargesheet::check::cone_side_inputs {n dirs in} {
    set loads [dict create]
    set drv [dict create]
    set ins [dict create]
    set outs [dict create]
    dict for {inst id} [dict get $n instances] {
        set t [dict get $id type]
        if {![dict exists $dirs $t]} { return -code error "cone_side_inputs: no pin directions for cell $t (instance $inst)" }
        dict set ins $inst {}
        dict set outs $inst {}
        dict for {pin net} [dict get $id pins] {
            if {![dict exists $dirs $t $pin]} { return -code error "cone_side_inputs: cell $t has no pin $pin (instance $inst)" }
            if {[dict get $dirs $t $pin] eq "output"} {
                dict lappend outs $inst $net
                dict set drv $net [list inst $inst]
            } else {
                dict lappend ins $inst $net
                dict lappend loads $net [list inst $inst]
            }
        }
    }
    dict for {l r} [dict get $n assigns] {
        dict lappend loads $r [list net $l]
        dict set drv $l [list net $r]
    }
    # Forward: the cone's cells.
    set cone [dict create]
    set seen [dict create $in 1]
    set todo [list $in]
    while {[llength $todo]} {
        set todo [lassign $todo net]
        if {![dict exists $loads $net]} continue
        foreach ld [dict get $loads $net] {
            lassign $ld kind x
            set next [expr {$kind eq "net" ? [list $x] : [dict get $outs $x]}]
            if {$kind eq "inst"} { dict set cone $x 1 }
            foreach m $next {
                if {![dict exists $seen $m]} { dict set seen $m 1; lappend todo $m }
            }
        }
    }
    # Backward: what reaches the cone cells' pins.
    set found [dict create]
    set seen [dict create]
    set todo [concat {*}[lmap i [dict keys $cone] { dict get $ins $i }]]
    while {[llength $todo]} {
        set todo [lassign $todo net]
        if {[dict exists $seen $net]} continue
        dict set seen $net 1
        if {[dict exists $n dirs $net] && [dict get $n dirs $net] eq "input"} { dict set found $net 1 }
        if {![dict exists $drv $net]} continue
        lassign [dict get $drv $net] kind x
        lappend todo {*}[expr {$kind eq "net" ? [list $x] : [dict get $ins $x]}]
    }
    return [lmap p [dict get $n ports] {
        expr {$p ne $in && [dict exists $found $p] ? $p : [continue]}
    }]
}

# side_states n dirs in limit -- the side states an edge of `in` is tried
# in: every 0/1 assignment of cone_side_inputs (all at 0 when there are
# more than `limit`), every other input at 0. Result: list of dicts over
# every input but `in`, in port order, the all-zero state first.
proc ::chargesheet::check::side_states {n dirs in limit} {
    set rel [cone_side_inputs $n $dirs $in]
    set others [lmap p [dict get $n ports] {
        expr {$p ne $in && [dict get $n dirs $p] eq "input" ? $p : [continue]}
    }]
    set zero [dict create]
    foreach p $others { dict set zero $p 0 }
    if {[llength $rel] > $limit} { return [list $zero] }
    return [lmap s [::chargesheet::cells::states $rel] { dict merge $zero $s }]
}
