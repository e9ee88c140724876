# chargesheet::consume genlib -- the genlib ABC maps onto, written from a
# Liberty's functions and areas (one gate per function class, and the
# classes a cell gives with inputs tied to a rail), the techmap of its
# derived gates back onto their cells, and the truth-table helpers (function
# classes, sums of products, phases) the Yosys mapping (consume/yosys.tcl)
# and the generated chain (flow/chain.tcl) use.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells

namespace eval ::chargesheet::consume {}

# ----------------------------------------------------------------- genlib

# lib_gates lib -- the single-output combinational cells of a read_liberty
# dict: list of {cell C area A ins {P ...} out Y func F caps {P F ...}
# delays {P S ...}}; delays: the mean of the pin's cell_rise and cell_fall
# tables into Y (0 without an arc).
proc ::chargesheet::consume::lib_gates {lib} {
    set out {}
    foreach c [dict get $lib cells] {
        set ins {}
        set outs {}
        set caps [dict create]
        set delays [dict create]
        dict for {p pa} [dict get $c pins] {
            if {[dict exists $pa pg_type]} continue
            if {[dict get $pa direction] eq "input"} {
                lappend ins $p
                dict set caps $p [expr {[dict exists $pa capacitance] ? [dict get $pa capacitance] : 0.0}]
            }
            if {[dict get $pa direction] eq "output"} { lappend outs $p }
        }
        if {[llength $outs] != 1} continue
        set y [lindex $outs 0]
        set pa [dict get $c pins $y]
        if {![dict exists $pa function] || [dict exists $pa three_state]} continue
        if {[truth [dict get $pa function] $ins] eq ""} continue
        foreach p $ins { dict set delays $p 0.0 }
        foreach arc [dict get $c arcs] {
            if {[dict get $arc to] ne $y || ![dict exists $delays [dict get $arc from]]} continue
            set v [concat {*}[dict get $arc cell_rise] {*}[dict get $arc cell_fall]]
            dict set delays [dict get $arc from] [expr {[tcl::mathop::+ 0.0 {*}$v] / [llength $v]}]
        }
        lappend out [dict create cell [dict get $c name] area [dict get $c area] ins $ins out $y \
            func [dict get $pa function] caps $caps delays $delays]
    }
    return $out
}

# genlib_gates lib -- the gates the genlib offers ABC: per function class
# (truth table up to input order) one gate, from the cells as they are and
# with inputs tied to 0 or 1 (every tie of every cell whose function still
# depends on each remaining input). Of one cell's ties giving one class,
# the fewest tied pins, then the fastest free pins (their mean table delay:
# of cs_nand3_1's ties, C, at the foot of the stack, leaves the fastest
# NAND2), then the smaller input capacitance, then the name; of the cells
# giving one class, the smallest area, then the fewest tied pins, then the
# smaller input capacitance, then the name.
# Result: dict {gates {{name G cell C area A out Y pins {P ...} ties {P V ...}
#   tt {...} func F} ...} left_out {CELL WHY ...} two_input 0|1}
# two_input: some class is a two-input AND, NAND, OR or NOR (ABC's `map`
# needs one).
proc ::chargesheet::consume::genlib_gates {lib} {
    set cands {}
    foreach c [lib_gates $lib] {
        set ins [dict get $c ins]
        foreach ties [tie_sets $ins] {
            set rest [lmap p $ins { if {[dict exists $ties $p]} continue; set p }]
            if {![llength $rest]} continue
            set tt {}
            foreach st [::chargesheet::cells::states $rest] {
                lappend tt [::chargesheet::cells::evaluate [dict get $c func] [dict merge $st $ties]]
            }
            if {![depends_on_all $tt [llength $rest]]} continue
            set cap 0.0
            set delay 0.0
            foreach p $rest {
                set cap [expr {$cap + [dict get $c caps $p]}]
                set delay [expr {$delay + [dict get $c delays $p] / [llength $rest]}]
            }
            set name [dict get $c cell]
            dict for {p v} $ties { append name __${p}_$v }
            lappend cands [dict create name $name cell [dict get $c cell] area [dict get $c area] \
                out [dict get $c out] pins $rest ties $ties tt $tt cap $cap delay $delay \
                func [dict get $c func] class [class_key $tt [llength $rest]]]
        }
    }
    # Per cell and class its best tie, then per class the best cell.
    set best [dict create]
    foreach g [lsort -command [list ::chargesheet::consume::gate_order {nties delay cap}] $cands] {
        set k [list [dict get $g cell] [dict get $g class]]
        if {![dict exists $best $k]} { dict set best $k $g }
    }
    set cands [lsort -command [list ::chargesheet::consume::gate_order {area nties cap}] [dict values $best]]
    set won [dict create]
    set gates {}
    foreach g $cands {
        set k [dict get $g class]
        if {[dict exists $won $k]} continue
        dict set won $k [dict get $g name]
        lappend gates $g
    }
    set left [dict create]
    foreach g $cands {
        if {[dict size [dict get $g ties]] || [dict get $won [dict get $g class]] eq [dict get $g name]} continue
        dict set left [dict get $g cell] "same function as [dict get $won [dict get $g class]],\
            which has the smaller area (or, at equal area, the smaller input capacitance)"
    }
    set two 0
    foreach f {{!(A&B)} {A&B} {A|B} {!(A|B)}} {
        if {[dict exists $won [class_key [truth $f {A B}] 2]]} { set two 1 }
    }
    return [dict create gates $gates left_out $left two_input $two]
}

# gate_order keys a b -- lsort order of genlib candidates by the keys
# (area, nties: the number of tied pins, delay, cap), then by name.
proc ::chargesheet::consume::gate_order {keys a b} {
    foreach k $keys {
        set x [expr {$k eq "nties" ? [dict size [dict get $a ties]] : [dict get $a $k]}]
        set y [expr {$k eq "nties" ? [dict size [dict get $b ties]] : [dict get $b $k]}]
        if {$x < $y} { return -1 }
        if {$x > $y} { return 1 }
    }
    return [string compare [dict get $a name] [dict get $b name]]
}

# tie_sets pins -- every assignment of 0, 1 or "free" to the pins, as the
# dicts of the tied ones (the empty dict first).
proc ::chargesheet::consume::tie_sets {pins} {
    set out [list [dict create]]
    foreach p $pins {
        set next {}
        foreach s $out { lappend next $s [dict merge $s [dict create $p 0]] [dict merge $s [dict create $p 1]] }
        set out $next
    }
    return $out
}

# depends_on_all tt n -- the truth table (first input slowest) changes with
# each of its n inputs somewhere.
proc ::chargesheet::consume::depends_on_all {tt n} {
    for {set i 0} {$i < $n} {incr i} {
        set bit [expr {1 << ($n - 1 - $i)}]
        set dep 0
        for {set s 0} {$s < (1 << $n)} {incr s} {
            if {!($s & $bit) && [lindex $tt $s] != [lindex $tt [expr {$s | $bit}]]} { set dep 1; break }
        }
        if {!$dep} { return 0 }
    }
    return 1
}

# class_key tt n -- the function class of a truth table: the smallest of its
# tables over every input order.
proc ::chargesheet::consume::class_key {tt n} {
    set best ""
    foreach perm [permutations [lrange {0 1 2 3 4 5 6 7} 0 $n-1]] {
        set t {}
        for {set s 0} {$s < (1 << $n)} {incr s} {
            # Row s of the permuted table reads the original at the input
            # values moved back to their places.
            set o 0
            foreach src $perm j [lrange {0 1 2 3 4 5 6 7} 0 $n-1] {
                if {$s & (1 << ($n - 1 - $j))} { set o [expr {$o | (1 << ($n - 1 - $src))}] }
            }
            lappend t [lindex $tt $o]
        }
        set t [join $t ""]
        if {$best eq "" || $t < $best} { set best $t }
    }
    return "$n:$best"
}

# genlib_text g liberty -- the genlib of genlib_gates' result: ZERO and ONE,
# then each gate with its area, its function (the Liberty text for a cell as
# it is, a sum of products over the free pins for a derived gate) and its
# pins' phases; unit loads and delays (ABC maps by area).
proc ::chargesheet::consume::genlib_text {g liberty} {
    set out "# Generated by consume/genlib.tcl from the functions and areas in\n# $liberty.\n"
    append out "# One gate per function class; a name with __PIN_V is the cell with PIN tied to V.\n"
    append out "GATE ZERO 0 Y=CONST0;\nGATE ONE 0 Y=CONST1;\n"
    foreach gate [dict get $g gates] {
        set pins [dict get $gate pins]
        if {![dict size [dict get $gate ties]] && ![string match {*^*} [dict get $gate func]]} {
            set f [genlib_expr [dict get $gate func]]
        } else {
            set f [sop [dict get $gate tt] $pins]
        }
        append out "GATE [dict get $gate name] [dict get $gate area] [dict get $gate out]=$f;\n"
        foreach p $pins ph [phases [dict get $gate tt] [llength $pins]] {
            append out "    PIN $p $ph 1 999 1 0 1 0\n"
        }
    }
    return $out
}

# genlib_expr func -- a Liberty function (no XOR) in genlib syntax.
proc ::chargesheet::consume::genlib_expr {func} {
    set e [::chargesheet::cells::function_expr $func]
    regsub -all {\$v\(([^)]+)\)} $e {\1} e
    return [string map {" && " * " || " + " " ""} $e]
}

# sop tt pins -- a sum of products of the truth table (first pin slowest):
# of its ones, or the complement of its zeros when there are fewer.
proc ::chargesheet::consume::sop {tt pins} {
    set n [llength $pins]
    set ones [lsearch -all -exact $tt 1]
    set zeros [lsearch -all -exact $tt 0]
    set rows [expr {[llength $ones] <= [llength $zeros] ? $ones : $zeros}]
    set terms [lmap s $rows {
        set lits {}
        foreach p $pins j [lrange {0 1 2 3 4 5 6 7} 0 $n-1] {
            lappend lits [expr {$s & (1 << ($n - 1 - $j)) ? $p : "!$p"}]
        }
        join $lits *
    }]
    set e [join $terms +]
    return [expr {$rows eq $ones ? "($e)" : "!($e)"}]
}

# phases tt n -- genlib phase per input: NONINV (positive unate), INV
# (negative unate) or UNKNOWN.
proc ::chargesheet::consume::phases {tt n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set bit [expr {1 << ($n - 1 - $i)}]
        set up 0
        set down 0
        for {set s 0} {$s < (1 << $n)} {incr s} {
            if {$s & $bit} continue
            set d [expr {[lindex $tt [expr {$s | $bit}]] - [lindex $tt $s]}]
            if {$d > 0} { set up 1 }
            if {$d < 0} { set down 1 }
        }
        lappend out [expr {$up && $down ? "UNKNOWN" : ($down ? "INV" : "NONINV")}]
    }
    return $out
}

# genlib_techmap g liberty -- Yosys techmap of the genlib's derived gates
# (onto their cell, tied pins on 1'b0/1'b1) and of ZERO/ONE (constants).
proc ::chargesheet::consume::genlib_techmap {g liberty} {
    set out "// Generated by consume/genlib.tcl from the functions in $liberty:\n"
    append out "// the genlib's derived gates back onto their cells.\n"
    append out "module ZERO (Y);\n    output Y;\n    assign Y = 1'b0;\nendmodule\n"
    append out "module ONE (Y);\n    output Y;\n    assign Y = 1'b1;\nendmodule\n"
    foreach gate [dict get $g gates] {
        if {![dict size [dict get $gate ties]]} continue
        set pins [dict get $gate pins]
        set y [dict get $gate out]
        set conns [lmap p $pins { string cat ".$p\($p\)" }]
        dict for {p v} [dict get $gate ties] { lappend conns ".$p\(1'b$v\)" }
        lappend conns ".$y\($y\)"
        append out "module [dict get $gate name] ([join [concat $pins $y] {, }]);\n"
        append out "    input [join $pins {, }];\n    output $y;\n"
        append out "    [dict get $gate cell] _TECHMAP_REPLACE_ ([join $conns {, }]);\n"
        append out "endmodule\n"
    }
    return $out
}

# --------------------------------------------------------- truth tables

# truth func pins -- output column of a Liberty function over pins (first
# pin slowest), or "" if the function names anything else.
proc ::chargesheet::consume::truth {func pins} {
    set out {}
    foreach st [::chargesheet::cells::states $pins] {
        if {[catch {::chargesheet::cells::evaluate $func $st} v]} { return "" }
        lappend out $v
    }
    return $out
}

# permutations list -- every ordering of a list.
proc ::chargesheet::consume::permutations {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    for {set i 0} {$i < [llength $l]} {incr i} {
        foreach p [permutations [lreplace $l $i $i]] {
            lappend out [linsert $p 0 [lindex $l $i]]
        }
    }
    return $out
}
