# chargesheet::consume netlist -- the structural Verilog reader (as Yosys
# writes a mapped netlist, and our models' port lists), Verilog constants,
# and the side inputs and side states of a path (shared by the Icarus
# testbench, consume/icarus.tcl, and the whole-path check, check/path.tcl).

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells

namespace eval ::chargesheet::consume {}

# read_netlist text -- structural Verilog (as Yosys writes it, and our
# models' port lists) as a dict: module -> {ports {P ...} dirs {P input|output}
# instances {NAME {type T pins {PIN NET ...}}} assigns {LHS RHS ...}}.
# Escaped identifiers lose the backslash. Vectors are an error.
proc ::chargesheet::consume::read_netlist {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    regsub -all {\mspecify\M.*?\mendspecify\M} $text " " text
    regsub -all -line {^\s*`.*$} $text " " text
    set id {\\\S+|[A-Za-z_][A-Za-z0-9_$]*}
    set out [dict create]
    # A Tcl RE takes its greediness from its first quantifier: split the
    # modules with a non-greedy one first, then read each.
    set chunks [regexp -all -inline {\mmodule\M.*?\mendmodule\M} $text]
    # Nothing but modules: a file cut short leaves a module without its
    # endmodule, which would otherwise vanish.
    regsub -all {\mmodule\M.*?\mendmodule\M} $text " " rest
    if {[string trim $rest] ne ""} {
        return -code error "read_netlist: text outside module ... endmodule (cut short?): [string range [string trim $rest] 0 60]"
    }
    foreach chunk $chunks {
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
                set conn "\\.($id)\\s*\\(\\s*(\[^)\]*?)\\s*\\)"
                foreach {- p n} [regexp -all -inline $conn $conns] {
                    dict set pins [ident $p] [ident $n]
                }
                # Every connection read: a garbled one is not dropped.
                regsub -all $conn $conns "" left
                if {[string trim $left " \t\n,"] ne ""} {
                    return -code error "read_netlist $name: instance [ident $i]: connections not understood: [string trim $conns]"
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
proc ::chargesheet::consume::ident {s} {
    set s [string trim $s]
    if {[string index $s 0] eq "\\"} { return [string range $s 1 end] }
    return $s
}

# constant_value net -- 0 or 1 for a Verilog constant (1'h0, 1'b1), "" for
# a net; an x or z constant is an error.
proc ::chargesheet::consume::constant_value {net} {
    if {![regexp {^[0-9]*'[sS]?([bBhHdDoO])([0-9a-zA-Z_]+)$} $net -> base digits]} { return "" }
    if {![regexp {^[01]$} $digits]} {
        return -code error "constant $net: only 1'b0/1'b1 (or 1'h0/1'h1) can be tied to a rail"
    }
    return $digits
}

# ------------------------------------------------------ side inputs of a path

# cone_side_inputs n dirs in -- the other inputs of module n (read_netlist)
# whose value can reach a pin of a cell in the fan-out cone of input `in`
# (dirs: dict TYPE -> {PIN input|output ...}; assigns count as wires).
# Only these can change what an edge of `in` meets on its way: every other
# cell keeps its nets and its state whatever they do. Result: the inputs
# in port order.
proc ::chargesheet::consume::cone_side_inputs {n dirs in} {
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
proc ::chargesheet::consume::side_states {n dirs in limit} {
    set rel [cone_side_inputs $n $dirs $in]
    set others [lmap p [dict get $n ports] {
        expr {$p ne $in && [dict get $n dirs $p] eq "input" ? $p : [continue]}
    }]
    set zero [dict create]
    foreach p $others { dict set zero $p 0 }
    if {[llength $rel] > $limit} { return [list $zero] }
    return [lmap s [::chargesheet::cells::states $rel] { dict merge $zero $s }]
}
