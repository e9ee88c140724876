# chargesheet::consume SDF -- SDF of a mapped netlist at a corner, and an
# SDF reader for the checks.
#
# OpenSTA does the delay calculation (read_liberty, read_verilog,
# link_design, read_sdc, optional read_spef, write_sdf; through sta_run,
# consume/sta.tcl). Its SDF carries (min::max) with no typ, which Icarus
# does not apply, so the file is parsed and written again: every value a
# full (min:typ:max) triple, INTERCONNECT entries kept, the header naming
# the kit's corner. A state-dependent arc's COND entries (one per Liberty
# `sdf_cond`, written by OpenSTA) follow the IOPATH without COND (cond_last).

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::kit
package require chargesheet::write

namespace eval ::chargesheet::consume {}

# sdf kit netlist top liberty sdc ?-spef P? ?-build DIR? ?-digits N? --
# SDF 3.0 text of a mapped netlist (structural Verilog, module top, cells of
# the Liberty file liberty) under the constraints sdc, at the kit's corner.
#   kit: dict of ::chargesheet::kit::load (corner, vdd, temperature, units).
#   -build: work folder (default <build>/sdf/<top>_<corner>).
#   -digits: decimals of the values in the kit's time unit (default 6, 1 fs).
# Every value is written (min:typ:max); typ is max (the corner's max-delay
# analysis; OpenSTA gives min = max unless it merges slews at a multi-input
# gate). Result: dict {text SDF sta_sdf PATH sta_log TEXT}. Any OpenSTA
# warning or error is an error naming the design.
proc ::chargesheet::consume::sdf {kit netlist top liberty sdc args} {
    set a [::chargesheet::common::parse_key_args sdf $args {-spef -build -digits} {}]
    set opts [dict merge {-digits 6} [dict get $a opts]]
    set what "sdf $top"
    ::chargesheet::common::require_keys "$what: kit" $kit {corner units vdd temperature}
    set corner [dict get $kit corner]
    if {![dict exists $opts -build]} {
        dict set opts -build [::chargesheet::common::build sdf ${top}_$corner]
    }
    set dir [dict get $opts -build]
    set staout [file join $dir sta.sdf]
    set script "read_liberty [list [file normalize $liberty]]\n"
    append script "read_verilog [list [file normalize $netlist]]\n"
    append script "link_design [list $top]\n"
    append script "read_sdc [list [file normalize $sdc]]\n"
    if {[dict exists $opts -spef]} {
        append script "read_spef [list [file normalize [dict get $opts -spef]]]\n"
    }
    append script "write_sdf -digits [dict get $opts -digits] -no_timestamp [list $staout]\n"
    # Three-state pins: their six values from OpenSTA's delay calculation
    # (sdf_tristate.tcl: its write_sdf keeps the enable arc only).
    set tri [tristate_queries $netlist $top [tristate_pairs $liberty] [dict get $opts -digits]]
    append script [dict get $tri script]
    set r [sta_run $what $script -build $dir]
    if {[dict get $r rc] || [dict get $r warnings] || [dict get $r errors]} {
        return -code error "$what: OpenSTA reported [dict get $r warnings] warnings,\
            [dict get $r errors] errors (exit [dict get $r rc]):\n[dict get $r log]"
    }
    set tree [parse_sdf [::chargesheet::common::read_file $staout]]
    if {[llength [dict get $tri items]]} {
        set ts [sdf_timescale $tree]
        if {abs($ts - [dict get $kit units time]) > 1e-6 * $ts} {
            return -code error "$what: OpenSTA's SDF time unit $ts s is not the library's, in which report_dcalc answers"
        }
        set tree [tristate_iopaths $tree [tristate_delays [dict get $r log]]]
    }
    set text [sdf_text $tree $kit $top [dict get $opts -digits]]
    return [dict create text $text sta_sdf $staout sta_log [dict get $r log]]
}

# parse_sdf text -- SDF as a tree. A node is {L {node ...}} for a
# parenthesised list, {A word} for an atom, {Q text} for a quoted string.
# Result: the DELAYFILE node.
proc ::chargesheet::consume::parse_sdf {text} {
    regsub -all {//[^\n]*} $text " " text
    regsub -all {/\*.*?\*/} $text " " text
    set toks [regexp -all -inline {"(?:[^"\\]|\\.)*"|[()]|[^\s()"]+} $text]
    set stack [list {}]
    foreach t $toks {
        switch -- $t {
            "(" { lappend stack {} }
            ")" {
                if {[llength $stack] < 2} {
                    return -code error "parse_sdf: unbalanced \")\""
                }
                set node [list L [lindex $stack end]]
                set stack [lrange $stack 0 end-1]
                set top [lindex $stack end]
                lset stack end [lappend top $node]
            }
            default {
                set node [expr {[string index $t 0] eq "\""
                    ? [list Q [string range $t 1 end-1]] : [list A $t]}]
                set top [lindex $stack end]
                lset stack end [lappend top $node]
            }
        }
    }
    if {[llength $stack] != 1 || [llength [lindex $stack 0]] != 1} {
        return -code error "parse_sdf: unbalanced parentheses or several top-level lists"
    }
    set root [lindex $stack 0 0]
    if {[head $root] ne "DELAYFILE"} {
        return -code error "parse_sdf: no DELAYFILE"
    }
    return $root
}

# head node -- keyword of a list node ("" if none).
proc ::chargesheet::consume::head {node} {
    lassign $node k kids
    if {$k ne "L" || ![llength $kids]} { return "" }
    lassign [lindex $kids 0] kk w
    return [expr {$kk eq "A" ? $w : ""}]
}

# children node -- a list node's children.
proc ::chargesheet::consume::children {node} {
    return [lindex $node 1]
}

# sdf_timescale root -- seconds per SDF time unit (TIMESCALE, default 1ns).
proc ::chargesheet::consume::sdf_timescale {root} {
    foreach n [children $root] {
        if {[head $n] eq "TIMESCALE"} {
            set w [join [lmap k [lrange [children $n] 1 end] { lindex $k 1 }] ""]
            return [::chargesheet::kit::unit_value $w s]
        }
    }
    return 1e-9
}

# triple_parts atom -- {min typ max} of "a", "a:b:c" or "a::c" (empty for
# missing); "" if the atom is not a value.
proc ::chargesheet::consume::triple_parts {w} {
    set num {-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {[regexp "^($num)\$" $w -> v]} { return [list $v $v $v] }
    if {[regexp "^($num)?:($num)?:($num)?\$" $w -> a b c] && "$a$b$c" ne ""} {
        return [list $a $b $c]
    }
    return ""
}

# sdf_text root kit top digits -- our SDF: kit header, cells of root with
# every value rewritten as a full triple in the kit's time unit.
proc ::chargesheet::consume::sdf_text {root kit top digits} {
    set scale [expr {[sdf_timescale $root] / [dict get $kit units time]}]
    set tu [dict get $kit units time]
    set tsu ""
    foreach {f name} {1e-15 1fs 1e-12 1ps 1e-9 1ns 1e-6 1us 1e-3 1ms 1.0 1s} {
        if {abs($tu - $f) <= 1e-9 * $f} { set tsu $name }
    }
    if {$tsu eq ""} { return -code error "sdf $top: kit time unit $tu has no SDF TIMESCALE" }
    set v [dict get $kit vdd]
    set t [dict get $kit temperature]
    set out "(DELAYFILE\n"
    append out " (SDFVERSION \"3.0\")\n"
    append out " (DESIGN \"$top\")\n"
    append out " (VENDOR \"chargesheet\")\n"
    append out " (PROGRAM \"chargesheet consume/sdf.tcl, delays by OpenSTA\")\n"
    append out " (VERSION \"0.1\")\n"
    append out " (DIVIDER /)\n"
    append out " (VOLTAGE $v:$v:$v)\n"
    append out " (PROCESS \"[dict get $kit corner]\")\n"
    append out " (TEMPERATURE $t:$t:$t)\n"
    append out " (TIMESCALE $tsu)\n"
    foreach n [children $root] {
        if {[head $n] ne "CELL"} continue
        append out [node_text [cond_last [one_plain_iopath $n]] " " $scale $digits] "\n"
    }
    append out ")\n"
    return $out
}

# cond_last node -- node with, in every ABSOLUTE or INCREMENT list, the
# COND entries after the entries without COND. OpenSTA's write_sdf (3.1.0)
# writes a state-dependent arc's COND entries first and its IOPATH without
# COND last, and its read_sdf applies an IOPATH without COND to every
# timing group of those pins: read back in that order, the last entry
# overwrites each COND value, and min analysis loses the fastest state
# (measured, tests/state_dependent.test). Written first, the IOPATH
# without COND sets the default group and the COND entries then their own
# groups.
proc ::chargesheet::consume::cond_last {node} {
    if {[lindex $node 0] ne "L"} { return $node }
    set kids [lmap c [children $node] { cond_last $c }]
    if {[head $node] in {ABSOLUTE INCREMENT}} {
        set plain [lmap c $kids { expr {[head $c] eq "COND" ? [continue] : $c} }]
        set conds [lmap c $kids { expr {[head $c] eq "COND" ? $c : [continue]} }]
        set kids [concat $plain $conds]
    }
    return [list L $kids]
}

# one_plain_iopath node -- node with, in every ABSOLUTE or INCREMENT list,
# the IOPATHs without COND of one port pair made one, each value the larger
# of theirs. OpenSTA's write_sdf writes an arc written as one Liberty group
# per sense (the MUX2's select) as two IOPATHs of the same ports, and an
# IOPATH names no input edge that Icarus can match to a module path: read
# back, the last would stand for both (measured on the kit's own mux2_1:
# S falling -> X rising 0.148 ns read back as 0.086). One entry of the
# larger values is what a tool that ignores conditions must assume; the
# COND entries keep each state's own.
proc ::chargesheet::consume::one_plain_iopath {node} {
    if {[lindex $node 0] ne "L"} { return $node }
    set kids [lmap c [children $node] { one_plain_iopath $c }]
    if {[head $node] in {ABSOLUTE INCREMENT}} {
        set first [dict create]
        set out {}
        foreach c $kids {
            if {[head $c] ne "IOPATH"} { lappend out $c; continue }
            set parts [children $c]
            set ports [lrange $parts 1 2]
            if {![dict exists $first $ports]} {
                dict set first $ports [llength $out]
                lappend out $c
                continue
            }
            set k [dict get $first $ports]
            set kept [children [lindex $out $k]]
            if {[llength $kept] != [llength $parts]} {
                return -code error "sdf: IOPATH [join [lmap p $ports { lindex $p 1 }] { }]:\
                    entries of [expr {[llength $kept] - 3}] and [expr {[llength $parts] - 3}] values"
            }
            set merged [lrange $kept 0 2]
            foreach a [lrange $kept 3 end] b [lrange $parts 3 end] {
                lappend merged [larger_value $a $b]
            }
            lset out $k [list L $merged]
        }
        set kids $out
    }
    return [list L $kids]
}

# larger_value a b -- the value list whose min, typ and max are each the
# larger of a's and b's, each first completed as node_text writes it (a
# missing max from typ or min, a missing min from typ or max, a missing
# typ from max).
proc ::chargesheet::consume::larger_value {a b} {
    set full {}
    foreach n [list $a $b] {
        set p [value_parts $n]
        if {$p in {"" empty}} { return -code error "sdf: an IOPATH value that is not a value list" }
        lassign $p mn ty mx
        if {$mx eq ""} { set mx [expr {$ty ne "" ? $ty : $mn}] }
        if {$mn eq ""} { set mn [expr {$ty ne "" ? $ty : $mx}] }
        if {$ty eq ""} { set ty $mx }
        lappend full [list $mn $ty $mx]
    }
    set v [lmap x [lindex $full 0] y [lindex $full 1] { expr {max($x, $y)} }]
    return [list L [list [list A [join $v :]]]]
}

# node_text node indent scale digits -- one node as SDF text; value lists
# become full triples scaled by `scale`. Lists up to two deep go on one line.
proc ::chargesheet::consume::node_text {node indent scale digits} {
    lassign $node k x
    switch -- $k {
        A { return $x }
        Q { return "\"$x\"" }
    }
    set p [value_parts $node]
    if {$p ne ""} {
        if {$p eq "empty"} { return "()" }
        lassign $p mn ty mx
        if {$mx eq ""} { set mx [expr {$ty ne "" ? $ty : $mn}] }
        if {$mn eq ""} { set mn [expr {$ty ne "" ? $ty : $mx}] }
        if {$ty eq ""} { set ty $mx }
        set f [lmap q [list $mn $ty $mx] { format %.*f $digits [expr {$q * $scale}] }]
        return "([join $f :])"
    }
    if {[depth $node] <= 2} {
        return "${indent}([join [lmap c $x { node_text $c {} $scale $digits }] { }])"
    }
    set s "${indent}("
    set sep ""
    foreach c $x {
        if {[lindex $c 0] eq "L"} {
            append s "\n[node_text $c "$indent " $scale $digits]"
        } else {
            append s $sep [node_text $c {} $scale $digits]
            set sep " "
        }
    }
    return "$s\n$indent)"
}

# value_parts node -- {min typ max} of an SDF value list such as (1.0),
# (1:2:3) or (1::3) (missing parts empty), "empty" for (), "" if the node is
# not a value list.
proc ::chargesheet::consume::value_parts {node} {
    lassign $node k x
    if {$k ne "L"} { return "" }
    if {![llength $x]} { return empty }
    if {[llength $x] == 1 && [lindex $x 0 0] eq "A"} {
        return [triple_parts [lindex $x 0 1]]
    }
    return ""
}

# depth node -- nesting depth of lists (a value list or a flat list is 1).
proc ::chargesheet::consume::depth {node} {
    if {[lindex $node 0] ne "L"} { return 0 }
    set d 0
    foreach c [lindex $node 1] { set d [expr {max($d, [depth $c])}] }
    return [expr {$d + 1}]
}

# read_sdf text -- the entries of an SDF text, for checks:
#   {timescale S header {KEY value ...}
#    cells {{celltype C instance I entries {ENTRY ...}} ...}}
# ENTRY: {kind IOPATH|INTERCONNECT from P to P values {{min typ max} ...}
# ?cond TEXT?} with values in seconds ("" where missing), one triple per SDF
# value list; cond is the condition of a COND entry (a state-dependent
# IOPATH: OpenSTA's write_sdf writes one per Liberty `sdf_cond`).
proc ::chargesheet::consume::read_sdf {text} {
    set root [parse_sdf $text]
    set ts [sdf_timescale $root]
    set header [dict create]
    set cells {}
    foreach n [children $root] {
        set h [head $n]
        if {$h ne "CELL"} {
            if {$h ne ""} {
                dict set header $h [lmap c [lrange [children $n] 1 end] { lindex $c 1 }]
            }
            continue
        }
        set cell [dict create celltype "" instance "" entries {}]
        foreach c [children $n] {
            switch -- [head $c] {
                CELLTYPE { dict set cell celltype [lindex [children $c] 1 1] }
                INSTANCE { dict set cell instance [lindex [children $c] 1 1] }
                DELAY {
                    foreach d [lrange [children $c] 1 end] {
                        foreach e [lrange [children $d] 1 end] {
                            dict lappend cell entries [sdf_entry $e $ts]
                        }
                    }
                }
            }
        }
        lappend cells $cell
    }
    return [dict create timescale $ts header $header cells $cells]
}

# sdf_entry node ts -- one delay entry as a dict (see read_sdf). A COND
# entry is its IOPATH with the condition's text as `cond`.
proc ::chargesheet::consume::sdf_entry {node ts} {
    set kids [children $node]
    set kind [head $node]
    if {$kind eq "COND"} {
        set inner [lsearch -inline -index 0 [lrange $kids 1 end] L]
        set cond [join [lmap c [lrange $kids 1 end] { expr {[lindex $c 0] eq "A" ? [lindex $c 1] : [continue]} }] " "]
        if {$inner eq "" || $cond eq ""} {
            return -code error "read_sdf: a COND entry without a condition or an IOPATH"
        }
        set e [sdf_entry $inner $ts]
        dict set e cond $cond
        return $e
    }
    set e [dict create kind $kind]
    set rest [lrange $kids 1 end]
    set ports {}
    set values {}
    foreach c $rest {
        if {[lindex $c 0] eq "A"} {
            lappend ports [lindex $c 1]
        } elseif {[set p [value_parts $c]] ne ""} {
            if {$p eq "empty"} { set p {{} {} {}} }
            lappend values [lmap q $p { expr {$q eq "" ? "" : $q * $ts} }]
        } else {
            # Edge-qualified port, e.g. (posedge A): kept as text.
            lappend ports [join [lmap q [children $c] { lindex $q 1 }] " "]
        }
    }
    dict set e from [lindex $ports 0]
    dict set e to [lindex $ports 1]
    dict set e values $values
    return $e
}

# icarus_sdf text -- the SDF as Icarus 13 reads it: every COND entry taken
# out. Its SDF parser rejects a COND whose condition is an expression
# ("Invalid/malformed COND", the whole annotation abandoned) and ignores a
# COND it can parse ("COND not supported"); an IOPATH without COND
# annotates every module path between its ports, the state-dependent ones
# too (measured on Icarus 13). The rest is kept verbatim.
# Result: dict {text SDF dropped N}.
proc ::chargesheet::consume::icarus_sdf {text} {
    set root [parse_sdf $text]
    set n 0
    set root [drop_cond $root n]
    return [dict create text "[raw_text $root]\n" dropped $n]
}

# drop_cond node countVar -- node without its COND lists (counted).
proc ::chargesheet::consume::drop_cond {node countVar} {
    upvar 1 $countVar n
    if {[lindex $node 0] ne "L"} { return $node }
    set kids {}
    foreach c [children $node] {
        if {[head $c] eq "COND"} { incr n; continue }
        lappend kids [drop_cond $c n]
    }
    return [list L $kids]
}

# raw_text node -- a parse_sdf node as text, atoms verbatim, one line per
# CELL.
proc ::chargesheet::consume::raw_text {node} {
    lassign $node k x
    switch -- $k {
        A { return $x }
        Q { return "\"$x\"" }
    }
    set s "([join [lmap c $x { raw_text $c }] { }])"
    return [expr {[head $node] in {CELL SDFVERSION DESIGN} ? "\n$s" : $s}]
}
