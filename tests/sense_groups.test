# An arc written as one Liberty timing group per sense (a MUX2's select
# S->X: one positive_unate and one negative_unate default group, each the
# worst of its own sense's states, each with a `when` group per state), and
# the procs that read, merge, check and report that form: flow::
# written_groups and one_default_group, check::group_states, write::
# fold_when_groups (and a Liberty round trip), the Verilog model's one
# ifnone path, consume::one_plain_iopath and larger_value, check::
# path_other_form, check::calibration_pairs and flow::select_form_lines.
# Unit tests of the project's own code on tables and results written for
# this test (no ngspice, no tool run): not validations of any model. The
# tables' entries all differ and a state's table is the larger at some
# points and the smaller at others, and each case runs in both orders, so
# that min taken for max, one sense's state put in the other's group, or
# the first group taken for the one meant, fails.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow
package require chargesheet::check
package require chargesheet::write
package require chargesheet::consume
package require chargesheet::kit
package require chargesheet::cells

namespace eval ::sg {
    variable slews {1e-11 1e-10}
    variable loads {1e-15 1e-14}
    # Each table kind: its offset (added to a state's base pattern, so no
    # two kinds alike) and its unit (s, or F for the receiver table).
    variable kinds {
        cell_rise                  0 1e-12
        cell_fall                100 1e-12
        rise_transition          200 1e-12
        fall_transition          300 1e-12
        receiver_capacitance1_rise 400 1e-17
    }
    # Base patterns (2x2): P and N cross (P larger at [0][0] and [1][1],
    # smaller at [0][1] and [1][0]); P2 crosses P the same way.
    variable P  {{50 21} {33 74}}
    variable N  {{40 31} {43 64}}
    variable P2 {{45 28} {39 70}}
    # The select's sensitising side states (cs_mux2g_1: X = S ? A1 : A0).
    variable sideP {A0 0 A1 1}
    variable sideN {A0 1 A1 0}
}

# ::sg::tables base -- a state's tables: each kind its offset plus base, in
# its unit.
proc ::sg::tables {base} {
    variable kinds
    set out [dict create]
    foreach {k off unit} $kinds {
        dict set out $k [lmap r $base { lmap v $r { expr {($v + $off) * $unit} } }]
    }
    return $out
}

# ::sg::state side sense base -- one entry of measure::nldm's `states`.
proc ::sg::state {side sense base} {
    dict merge [dict create side $side sense $sense] [tables $base]
}

# ::sg::measured states -- measure::nldm's result of an arc: axes, each
# table the entry-wise largest over the states (computed here, not by the
# code under test), and `states` (a list LABEL STATE ...).
proc ::sg::measured {states} {
    variable slews
    variable loads
    variable kinds
    set t [dict create slews $slews loads $loads]
    foreach {k off unit} $kinds {
        set m ""
        foreach {l st} $states {
            set x [dict get $st $k]
            set m [expr {$m eq "" ? $x : [lmap a $m b $x { lmap p $a q $b { expr {max($p, $q)} } }]}]
        }
        dict set t $k $m
    }
    dict set t states [dict create {*}$states]
    return $t
}

# ::sg::labelled side sense base -- LABEL STATE, the label as nldm's.
proc ::sg::labelled {side sense base} {
    list [::chargesheet::cells::state_label $side] [state $side $sense $base]
}

# ::sg::flat rows unit -- a table's entries in unit, row by row, one list.
proc ::sg::flat {rows unit} {
    lmap v [concat {*}$rows] { format %.6g [expr {$v / $unit}] }
}

# ::sg::show g -- a written group, compactly: pins, sense, type, each kind's
# entries (offset included), its when groups ({when sdf_cond sense
# cell_rise receiver_capacitance1_rise} each, or -), whether it holds the
# axes, and whether a `states` key leaked into it.
proc ::sg::show {g} {
    variable kinds
    variable slews
    variable loads
    set out [list "[dict get $g from]->[dict get $g to]" [dict get $g timing_sense] [dict get $g timing_type]]
    foreach {k off unit} $kinds {
        lappend out [expr {[dict exists $g $k] ? [flat [dict get $g $k] $unit] : "-"}]
    }
    if {[dict exists $g when_groups]} {
        lappend out [lmap w [dict get $g when_groups] {
            list [dict get $w when] [dict get $w sdf_cond] [dict get $w timing_sense] \
                [flat [dict get $w cell_rise] 1e-12] [flat [dict get $w receiver_capacitance1_rise] 1e-17]
        }]
    } else {
        lappend out -
    }
    lappend out [expr {[dict get $g slews] eq $slews && [dict get $g loads] eq $loads}] [dict exists $g states]
    return $out
}

# The derived arcs (cells::arcs' form) used below.
namespace eval ::sg {
    variable select [dict create from S to X timing_sense non_unate timing_type combinational \
        switching [list [dict create side $sideP sense positive] [dict create side $sideN sense negative]]]
    variable a0 [dict create from A0 to X timing_sense positive_unate timing_type combinational \
        switching {{side {A1 0 S 0} sense positive} {side {A1 1 S 0} sense positive}}]
}

# The expected groups of the select written per sense (P, N states).
set ::sg::posP {S->X positive_unate combinational {50 21 33 74} {150 121 133 174} {250 221 233 274} {350 321 333 374} {450 421 433 474} {{!A0&A1 {!A0 & A1} positive_unate {50 21 33 74} {450 421 433 474}}} 1 0}
set ::sg::negN {S->X negative_unate combinational {40 31 43 64} {140 131 143 164} {240 231 243 264} {340 331 343 364} {440 431 443 464} {{A0&!A1 {A0 & !A1} negative_unate {40 31 43 64} {440 431 443 464}}} 1 0}

# ---- 1. flow::written_groups

test sense-written-groups-split-pos-first {a non_unate arc with a positive state (A0=0 A1=1) and a negative one (A0=1 A1=0), positive listed first: two groups, positive_unate first, each holding its own state's tables (not the worst of both) and one when group naming its state; the axes kept, no `states` key: fails when the senses swap, a group takes the max (or min) over both states, or the when groups are shared} -body {
    set t [::sg::measured [concat [::sg::labelled $::sg::sideP positive $::sg::P] [::sg::labelled $::sg::sideN negative $::sg::N]]]
    set gs [::chargesheet::flow::written_groups $::sg::select $t]
    list [llength $gs] [expr {[::sg::show [lindex $gs 0]] eq $::sg::posP}] [expr {[::sg::show [lindex $gs 1]] eq $::sg::negN}] \
        [::sg::show [lindex $gs 0]]
} -result [list 2 1 1 $::sg::posP]

test sense-written-groups-split-neg-first {the same states with the negative one listed first: still positive_unate first, each group its own state's tables and when group: fails when the group order follows the state order or a group takes the other sense's state} -body {
    set t [::sg::measured [concat [::sg::labelled $::sg::sideN negative $::sg::N] [::sg::labelled $::sg::sideP positive $::sg::P]]]
    lmap g [::chargesheet::flow::written_groups $::sg::select $t] { ::sg::show $g }
} -result [list $::sg::posP $::sg::negN]

# Three states (a made-up side input B beside the select's A0, A1): two
# positive (P, P2, crossing each other) and one negative (N), interleaved.
foreach {order states whens} {
    pos-neg-pos {P {A0 0 A1 1 B 0} positive N {A0 1 A1 0 B 0} negative P2 {A0 0 A1 1 B 1} positive} {!A0&A1&!B !A0&A1&B}
    pos-pos-neg-reversed {P2 {A0 0 A1 1 B 1} positive P {A0 0 A1 1 B 0} positive N {A0 1 A1 0 B 0} negative} {!A0&A1&B !A0&A1&!B}
} {
    test sense-written-groups-three-states-$order "two positive states and one negative ($order): the positive group holds the entry-wise max of the two positive states (50 28 39 74, each state the larger somewhere) and a when group per positive state in the states' order; the negative group holds N alone: fails when min is taken for max, the negative state enters the positive group, or a positive state is dropped" -body {
        set sts {}
        foreach {base side sense} $states {
            lappend sts {*}[::sg::labelled $side $sense [set ::sg::$base]]
        }
        set arc [dict replace $::sg::select switching [lmap {b side sense} $states { dict create side $side sense $sense }]]
        set gs [::chargesheet::flow::written_groups $arc [::sg::measured $sts]]
        lmap g $gs {
            list [dict get $g timing_sense] [::sg::flat [dict get $g cell_rise] 1e-12] \
                [::sg::flat [dict get $g fall_transition] 1e-12] \
                [::sg::flat [dict get $g receiver_capacitance1_rise] 1e-17] \
                [lmap w [dict get $g when_groups] { list [dict get $w when] [dict get $w timing_sense] }]
        }
    } -result [list [list positive_unate {50 28 39 74} {350 328 339 374} {450 428 439 474} \
        [lmap w $whens { list $w positive_unate }]] \
        {negative_unate {40 31 43 64} {340 331 343 364} {440 431 443 464} {{A0&!A1&!B negative_unate}}}]
}

test sense-written-groups-unate-two-states {a unate arc (A0->X, two positive states): one group of its own sense holding the measured worst tables, with a when group per state in order: fails when a unate arc is split or its when groups are dropped} -body {
    set t [::sg::measured [concat [::sg::labelled {A1 0 S 0} positive $::sg::P] [::sg::labelled {A1 1 S 0} positive $::sg::P2]]]
    set gs [::chargesheet::flow::written_groups $::sg::a0 $t]
    list [llength $gs] [lrange [::sg::show [lindex $gs 0]] 0 3] \
        [lmap w [dict get [lindex $gs 0] when_groups] { list [dict get $w when] [::sg::flat [dict get $w cell_rise] 1e-12] }] \
        [lrange [::sg::show [lindex $gs 0]] end-1 end]
} -result {1 {A0->X positive_unate combinational {50 28 39 74}} {{!A1&!S {50 21 33 74}} {A1&!S {45 28 39 70}}} {1 0}}

test sense-written-groups-unate-one-state {a unate arc with one state: one group, no when_groups key: fails when a lone state gets a when group} -body {
    set t [::sg::measured [::sg::labelled {A1 0 S 0} positive $::sg::P]]
    set gs [::chargesheet::flow::written_groups $::sg::a0 $t]
    list [llength $gs] [dict exists [lindex $gs 0] when_groups] [::sg::flat [dict get [lindex $gs 0] cell_fall] 1e-12]
} -result {1 0 {150 121 133 174}}

# ---- 2. flow::one_default_group

# ::sg::char arcs -- a made-up written cell (cs_mux2g_1's pins) with arcs.
proc ::sg::char {arcs} {
    dict create name tmux_sense area 10.0 \
        pins [dict create A0 {direction input capacitance 2.1e-15} A1 {direction input capacitance 2.2e-15} \
            S {direction input capacitance 3.1e-15} \
            X {direction output function "(A0&!S)|(A1&S)" max_capacitance 60e-15} \
            VPWR {direction inout pg_type primary_power} VGND {direction inout pg_type primary_ground}] \
        port_order {A0 A1 S X VPWR VGND} arcs $arcs
}
# ::sg::unate from base -- a written unate group from->X without when groups.
proc ::sg::unate {from base} {
    variable slews
    variable loads
    dict merge [dict create from $from to X timing_sense positive_unate timing_type combinational \
        slews $slews loads $loads] [tables $base]
}
# ::sg::pair order -- the select's two groups (written_groups on P and N),
# positive first (pn) or negative first (np).
proc ::sg::pair {order} {
    variable sideP
    variable sideN
    variable P
    variable N
    variable select
    set gs [::chargesheet::flow::written_groups $select \
        [measured [concat [labelled $sideP positive $P] [labelled $sideN negative $N]]]]
    expr {$order eq "pn" ? $gs : [lreverse $gs]}
}

foreach {order whens} {pn {!A0&A1 A0&!A1} np {A0&!A1 !A0&A1}} {
    test sense-one-default-group-$order "the select's two groups ($order) made one non_unate group where the first stood: each table the entry-wise max of both (50 31 43 74), when groups of both in the groups' order, the other arcs kept: fails when min is taken, one group's tables are kept, or a when group is lost" -body {
        set c [::sg::char [list [::sg::unate A0 {{11 12} {13 14}}] {*}[::sg::pair $order] [::sg::unate A1 {{15 16} {17 18}}]]]
        set o [::chargesheet::flow::one_default_group $c]
        set s [lindex [dict get $o arcs] 1]
        list [lmap a [dict get $o arcs] { list [dict get $a from] [dict get $a timing_sense] }] \
            [lrange [::sg::show $s] 0 7] [lmap w [dict get $s when_groups] { list [dict get $w when] [dict get $w timing_sense] }] \
            [expr {[lindex [dict get $o arcs] 0] eq [lindex [dict get $c arcs] 0] && [lindex [dict get $o arcs] 2] eq [lindex [dict get $c arcs] 3]}]
    } -result [list {{A0 positive_unate} {S non_unate} {A1 positive_unate}} \
        {S->X non_unate combinational {50 31 43 74} {150 131 143 174} {250 231 243 274} {350 331 343 374} {450 431 443 474}} \
        [lmap w $whens { list $w [expr {[string index $w 0] eq "!" ? "positive_unate" : "negative_unate"}] }] 1]
}

test sense-one-default-group-inverse {one_default_group of the split groups gives back the one non_unate group's tables (the measured worst over both states, as written_groups' tables t): fails when the two forms disagree on any table} -body {
    set t [::sg::measured [concat [::sg::labelled $::sg::sideP positive $::sg::P] [::sg::labelled $::sg::sideN negative $::sg::N]]]
    set s [lindex [dict get [::chargesheet::flow::one_default_group [::sg::char [::sg::pair np]]] arcs] 0]
    lmap {k off unit} $::sg::kinds { expr {[dict get $s $k] eq [dict get $t $k]} }
} -result {1 1 1 1 1}

test sense-one-default-group-apart {two groups of one arc with another arc between them: merged where the first stood, the arc between kept after it: fails when the groups must be adjacent or the merged arc moves} -body {
    set gs [::sg::pair pn]
    set o [::chargesheet::flow::one_default_group [::sg::char [list [lindex $gs 0] [::sg::unate A0 {{11 12} {13 14}}] [lindex $gs 1]]]]
    list [lmap a [dict get $o arcs] { list [dict get $a from] [dict get $a timing_sense] }] \
        [::sg::flat [dict get [lindex [dict get $o arcs] 0] cell_rise] 1e-12]
} -result {{{S non_unate} {A0 positive_unate}} {50 31 43 74}}

test sense-one-default-group-unchanged {a char with no arc written per sense (the select one non_unate group with its when groups, A0 and A1 unate) comes back byte-identical: fails when such a char is rebuilt differently (flow::other_form_paths compares the strings to decide whether the other form differs)} -body {
    set t [::sg::measured [concat [::sg::labelled $::sg::sideP positive $::sg::P] [::sg::labelled $::sg::sideN negative $::sg::N]]]
    set one [dict merge [dict create from S to X timing_sense non_unate timing_type combinational] [dict remove $t states] \
        [dict create when_groups [::chargesheet::flow::when_groups [dict get $t states]]]]
    set c [::sg::char [list [::sg::unate A0 {{11 12} {13 14}}] [::sg::unate A1 {{15 16} {17 18}}] $one]]
    expr {[::chargesheet::flow::one_default_group $c] eq $c}
} -result 1

# ---- 3. check::group_states

test sense-group-states {the states a written default group holds: all for the derived arc's own sense, only its sense's states for a unate group of a non_unate arc (positive 1, negative 2; of three states pos,neg,pos: 1 3 and 2), all for a unate group whose sense differs from a unate derived arc (the sense gate catches that): fails when the filter is inverted, applied to a unate arc, or the indices shift} -body {
    set three [dict replace $::sg::select switching {{side {A0 0 A1 1 B 0} sense positive} {side {A0 1 A1 0 B 0} sense negative} {side {A0 0 A1 1 B 1} sense positive}}]
    lmap {arc ws} [list $::sg::select non_unate $::sg::select positive_unate $::sg::select negative_unate \
            $three positive_unate $three negative_unate $three non_unate \
            $::sg::a0 positive_unate $::sg::a0 negative_unate $::sg::a0 non_unate] {
        ::chargesheet::check::group_states $arc [dict create timing_sense $ws]
    }
} -result {{1 2} 1 2 {1 3} 2 {1 2 3} {1 2} {1 2} {1 2}}

test sense-group-states-derived {on cs_mux2g_1's own derived S->X arc (cells::arcs): positive_unate holds its first state, negative_unate its second: fails when the cell's states change order or sense without this proc following} -body {
    set arc [lsearch -inline -index 1 [lmap a [::chargesheet::cells::arcs [::chargesheet::cells::describe cs_mux2g_1]] { list from [dict get $a from] $a }] S]
    set arc [lindex $arc 2]
    list [lmap st [dict get $arc switching] { list [dict get $st side] [dict get $st sense] }] \
        [lmap ws {positive_unate negative_unate} { ::chargesheet::check::group_states $arc [dict create timing_sense $ws] }]
} -result {{{{A0 0 A1 1} positive} {{A0 1 A1 0} negative}} {1 2}}

# ---- 3b. check::held_states_gate: every state held by exactly one group

# ::sg::held_verdict cname from to n held groups -- {got pass note} of the
# gate, or "none" where no gate is made.
proc ::sg::held_verdict {n held groups {from S}} {
    set g [::chargesheet::check::held_states_gate cs_mux2g_1 $from X $n $held $groups]
    if {![llength $g]} { return none }
    set g [lindex $g 0]
    list [dict get $g got] [dict get $g pass] [dict get $g note]
}

test sense-held-gate-limit {the count gate at its limit and just past it, on each term: two groups holding states 2 and 1 (in either order) pass at 0; one state held by none (1 of 2) and one held twice (1 1 2 in three groups) each fail at 1; a single group holding one of two states fails at 1; one group holding both makes no gate (the ordinary arc): fails when a term is dropped, the limit moves, or order matters} -body {
    list [::sg::held_verdict 2 {1 2} 2] [::sg::held_verdict 2 {2 1} 2] \
        [::sg::held_verdict 2 {1} 2] [::sg::held_verdict 2 {1 1 2} 3] \
        [::sg::held_verdict 2 {1} 1] [::sg::held_verdict 2 {1 2} 1]
} -result {{0 1 {0 of 2 held by none, 0 held twice}} {0 1 {0 of 2 held by none, 0 held twice}} {1 0 {1 of 2 held by none, 0 held twice}} {1 0 {0 of 2 held by none, 1 held twice}} {1 0 {1 of 2 held by none, 0 held twice}} none}

test sense-held-gate-one-miss {three arcs checked (S, A0, A1 as the gate sees them): a planted miss on one, the rest pass, for each term (a state held by none; one held twice): exactly the planted arc fails: fails when one arc's verdict leaks into another's} -body {
    lmap plant {none twice} {
        lmap from {S A0 A1} {
            set held [expr {$from ne "A0" ? {1 2} : ($plant eq "none" ? {2} : {1 2 2})}]
            lindex [::sg::held_verdict 2 $held [llength $held] $from] 1
        }
    }
} -result {{1 0 1} {1 0 1}}

test sense-held-gate-garbled {garbled input to the gate: a state index that is not a number, one outside 1..n, no states, no groups: each an error naming the arc, never a count: fails when a garbled index is counted as held or missing} -body {
    lmap args {{2 {1 x} 2} {2 {1 3} 2} {0 {} 1} {2 {1 2} 0}} {
        list [catch { ::sg::held_verdict {*}$args } msg] [string match "*cs_mux2g_1 S->X*" $msg]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test sense-group-states-garbled {a written group whose timing_sense is garbled ("positive", "") or missing: an error naming the arc, never a group that holds no state (which the count gate would report as a miss, not as a garbled file): fails when an unknown sense is read as unate} -body {
    set out [lmap ws {positive {}} {
        list [catch { ::chargesheet::check::group_states $::sg::select [dict create timing_sense $ws] } msg] \
            [string match "*S->X*timing_sense*" $msg]
    }]
    lappend out [catch { ::chargesheet::check::group_states $::sg::select [dict create] }]
} -result {{1 1} {1 1} 1}

# ---- 4. write::fold_when_groups and a Liberty round trip

# ::sg::timing sense base ?when? -- a timing group as read_timing gives it:
# S->X, the 2x2 axes, cell_rise and cell_fall; with `when`, its sdf_cond too.
proc ::sg::timing {sense base {when ""}} {
    variable slews
    variable loads
    set t [dict create from S to X timing_sense $sense timing_type combinational]
    if {$when ne ""} { dict set t when $when; dict set t sdf_cond [string map {& " & "} $when] }
    dict merge $t [dict create slews $slews loads $loads] [dict filter [tables $base] key cell_rise cell_fall]
}
# ::sg::folded arcs -- each folded arc: from, sense, its when groups as
# {when sense cell_rise}.
proc ::sg::folded {arcs} {
    lmap a $arcs {
        list [dict get $a from] [dict get $a timing_sense] [::sg::flat [dict get $a cell_rise] 1e-12] \
            [expr {[dict exists $a when_groups] ? [lmap w [dict get $a when_groups] {
                list [dict get $w when] [dict get $w timing_sense] [::sg::flat [dict get $w cell_rise] 1e-12]
            }] : "-"}]
    }
}

test sense-fold-when-pos-first {default groups positive_unate then negative_unate (each cell_rise its own), when groups P then N: each when group joins the default group of its own sense (N joins the second), the A0 group none: fails when every when group goes to the first default group} -body {
    set a0 [dict replace [::sg::timing positive_unate {{11 12} {13 14}}] from A0]
    ::sg::folded [::chargesheet::write::fold_when_groups [list $a0 \
        [::sg::timing positive_unate {{60 61} {62 63}}] [::sg::timing negative_unate {{70 71} {72 73}}] \
        [::sg::timing positive_unate $::sg::P !A0&A1] [::sg::timing negative_unate $::sg::N A0&!A1]] "cell tmux_sense pin X"]
} -result {{A0 positive_unate {11 12 13 14} -} {S positive_unate {60 61 62 63} {{!A0&A1 positive_unate {50 21 33 74}}}} {S negative_unate {70 71 72 73} {{A0&!A1 negative_unate {40 31 43 64}}}}}

test sense-fold-when-neg-first {default groups negative_unate then positive_unate, when groups N then P: P joins the second (positive) group, N the first: fails when every when group goes to the first default group or the senses are matched crosswise} -body {
    ::sg::folded [::chargesheet::write::fold_when_groups [list \
        [::sg::timing negative_unate {{70 71} {72 73}}] [::sg::timing positive_unate {{60 61} {62 63}}] \
        [::sg::timing negative_unate $::sg::N A0&!A1] [::sg::timing positive_unate $::sg::P !A0&A1]] "cell tmux_sense pin X"]
} -result {{S negative_unate {70 71 72 73} {{A0&!A1 negative_unate {40 31 43 64}}}} {S positive_unate {60 61 62 63} {{!A0&A1 positive_unate {50 21 33 74}}}}}

test sense-fold-when-no-sense {two default groups of one arc (positive_unate, negative_unate) and a when group of a sense neither has (non_unate): an error naming the arc and the when group: fails when it joins one of them silently} -body {
    ::chargesheet::write::fold_when_groups [list \
        [::sg::timing positive_unate {{60 61} {62 63}}] [::sg::timing negative_unate {{70 71} {72 73}}] \
        [::sg::timing non_unate $::sg::N A0&!A1]] "cell tmux_sense pin X"
} -returnCodes error -result {read_liberty cell tmux_sense pin X timing from S when "A0&!A1": 2 timing groups without `when` for this arc, none non_unate}

set ::sg::kit [::chargesheet::kit::load -corner tt]
foreach order {pn np} {
    test sense-liberty-round-trip-$order "a char with the select written per sense ($order), written by write::liberty and read back by read_liberty: the two groups come back in the written order with their own when group and tables, diff_cells gives nothing; the groups' senses swapped in the expected char, diff_cells reports the tables: fails when the reader folds a when group into the wrong group or diff_cells matches groups by pins only" -body {
        set c [::sg::char [list [::sg::unate A0 {{11 12} {13 14}}] [::sg::unate A1 {{15 16} {17 18}}] {*}[::sg::pair $order]]]
        set text [::chargesheet::write::liberty [dict create name chargesheet_sky130a kit $::sg::kit cells [list $c]]]
        set got [lindex [dict get [::chargesheet::write::read_liberty $text] cells] 0]
        set sw $c
        dict set sw arcs [lmap a [dict get $c arcs] {
            dict set a timing_sense [string map {positive_unate negative_unate negative_unate positive_unate} [dict get $a timing_sense]]
        }]
        list [lmap a [dict get $got arcs] {
            list [dict get $a from] [dict get $a timing_sense] [::sg::flat [dict get $a cell_rise] 1e-12] \
                [expr {[dict exists $a when_groups] ? [lmap w [dict get $a when_groups] { dict get $w when }] : "-"}]
        }] [::chargesheet::write::diff_cells $c $got] [expr {[llength [::chargesheet::write::diff_cells $sw $got]] > 0}]
    } -result [list [concat {{A0 positive_unate {11 12 13 14} -} {A1 positive_unate {15 16 17 18} -}} \
        [expr {$order eq "pn" ? {{S positive_unate {50 21 33 74} !A0&A1} {S negative_unate {40 31 43 64} A0&!A1}}
            : {{S negative_unate {40 31 43 64} A0&!A1} {S positive_unate {50 21 33 74} !A0&A1}}}]] {} 1]
}

# ---- 5. write::verilog: one ifnone path of the larger per edge

# ::sg::vgroup sense rise fall when -- a written group of S->X whose
# cell_rise and cell_fall are rise and fall ps at [0][0] (other entries
# larger), with one when group of the same tables.
proc ::sg::vgroup {sense rise fall when} {
    variable slews
    variable loads
    set tab {apply {{v} { list [list [expr {$v * 1e-12}] [expr {($v + 7) * 1e-12}]] [list [expr {($v + 9) * 1e-12}] [expr {($v + 13) * 1e-12}]] }}}
    set g [dict create cell_rise [{*}$tab $rise] cell_fall [{*}$tab $fall]]
    dict merge [dict create from S to X timing_sense $sense timing_type combinational slews $slews loads $loads] $g \
        [dict create when_groups [list [dict merge [dict create when $when sdf_cond [string map {& " & "} $when] timing_sense $sense] $g]]]
}

foreach order {pn np} {
    test sense-verilog-one-ifnone-$order "a select written per sense ($order; positive: rise 50 ps fall 30 ps, negative: rise 40 ps fall 35 ps): one if path per when group with its own delays and exactly one ifnone (S => X) path whose rise and fall are each the larger (0.050, 0.035); the unate A0 path plain: fails when each group writes its own ifnone path, the larger of one edge decides both, or min is taken" -body {
        set gs [list [::sg::vgroup positive_unate 50 30 !A0&A1] [::sg::vgroup negative_unate 40 35 A0&!A1]]
        if {$order eq "np"} { set gs [lreverse $gs] }
        set v [::chargesheet::write::verilog [list [::sg::char [list [::sg::unate A0 {{11 12} {13 14}}] {*}$gs]]]]
        list [lsort [regexp -all -inline -line {^.*\(S => X\).*$} $v]] [regexp -all -inline -line {^.*\(A0 => X\).*$} $v]
    } -result {{{        if (!A0 & A1) (S => X) = (0.050000, 0.030000);} {        if (A0 & !A1) (S => X) = (0.040000, 0.035000);} {        ifnone (S => X) = (0.050000, 0.035000);}} {{        (A0 => X) = (0.011000, 0.111000);}}}
}

# ---- 6. consume::one_plain_iopath and larger_value

# ::sg::sdf_paths text -- the IOPATH entries of an SDF text after
# one_plain_iopath (each CELL as sdf_text takes it), written by node_text
# (values as full triples, 3 decimals), COND entries marked by their
# condition.
proc ::sg::sdf_paths {text} {
    set out {}
    foreach n [::chargesheet::consume::children [::chargesheet::consume::parse_sdf $text]] {
        if {[::chargesheet::consume::head $n] ne "CELL"} continue
        set t [::chargesheet::consume::node_text [::chargesheet::consume::one_plain_iopath $n] " " 1.0 3]
        lappend out {*}[lmap l [regexp -all -inline -line {^.*\((?:COND|IOPATH).*$} $t] { string trim $l }]
    }
    return $out
}
# ::sg::sdf sx1 sx2 -- an SDF of two instances: u1 a select with its two
# COND entries and two IOPATH S X entries without COND (sx1, sx2, in that
# order) beside an A0 IOPATH; u2 one IOPATH S X alone.
proc ::sg::sdf {sx1 sx2} {
    return "(DELAYFILE (SDFVERSION \"3.0\") (TIMESCALE 1ns)
 (CELL (CELLTYPE \"tmux_sense\") (INSTANCE u1)
  (DELAY (ABSOLUTE
    (IOPATH A0 X (0.011::0.012) (0.021::0.022))
    (COND !A0 & A1 (IOPATH S X (0.050::0.051) (0.030::0.031)))
    (COND A0 & !A1 (IOPATH S X (0.040::0.041) (0.035::0.036)))
    (IOPATH S X $sx1)
    (IOPATH S X $sx2))))
 (CELL (CELLTYPE \"tmux_sense\") (INSTANCE u2)
  (DELAY (ABSOLUTE (IOPATH S X (0.001::0.002) (0.003::0.004))))))"
}

# The two plain entries cross part by part: rise min 0.050 > 0.040 but max
# 0.049 < 0.052; fall min 0.030 < 0.035 but max 0.037 > 0.033.
foreach {order a b} {
    first  {(0.050::0.049) (0.030::0.037)} {(0.040::0.052) (0.035::0.033)}
    second {(0.040::0.052) (0.035::0.033)} {(0.050::0.049) (0.030::0.037)}
} {
    test sense-sdf-one-plain-iopath-$order "two IOPATH S X without COND (the crossing one $order) become one where the first stood, each min and max part the larger of the two (rise 0.050::0.052, fall 0.035::0.037); the COND entries, the A0 IOPATH and the other instance's S X untouched: fails when one entry wins whole, min is taken, or the COND entries or another cell are merged" -body {
        ::sg::sdf_paths [::sg::sdf $a $b]
    } -result {{(IOPATH A0 X (0.011:0.012:0.012) (0.021:0.022:0.022))} {(COND !A0 & A1} {(IOPATH S X (0.050:0.051:0.051) (0.030:0.031:0.031))} {(COND A0 & !A1} {(IOPATH S X (0.040:0.041:0.041) (0.035:0.036:0.036))} {(IOPATH S X (0.050:0.052:0.052) (0.035:0.037:0.037))} {(IOPATH S X (0.001:0.002:0.002) (0.003:0.004:0.004))}}
}

test sense-sdf-one-plain-iopath-counts {two IOPATH S X without COND of 2 and 1 values: an error naming the ports and both counts: fails when the shorter is padded or the extra value dropped} -body {
    ::sg::sdf_paths [::sg::sdf {(0.050::0.049) (0.030::0.037)} {(0.040::0.052)}]
} -returnCodes error -result {sdf: IOPATH S X: entries of 2 and 1 values}

test sense-sdf-larger-value {larger_value part by part, in both orders: min:typ:max each the larger (1:5:3 and 2:4:4 give 2:5:4), a missing typ is completed from max as node_text writes it (1::3 and 2::1 give 2:3:3, not 2:1:3), a single value is its own triple; an empty () is an error: fails when min is taken or a whole triple wins} -body {
    set L {apply {{w} { list L [list [list A $w]] }}}
    list [lmap {a b} {1:5:3 2:4:4 2:4:4 1:5:3 1::3 2::1 2::1 1::3 0.5 0.25:0.75:0.5} {
        lindex [::chargesheet::consume::larger_value [{*}$L $a] [{*}$L $b]] 1 0 1
    }] [catch {::chargesheet::consume::larger_value {L {}} [{*}$L 1:2:3]} m] $m
} -result {{2:5:4 2:5:4 2:3:3 2:3:3 0.5:0.75:0.5} 1 {sdf: an IOPATH value that is not a value list}}

# ---- 7. check::path_other_form

# ::sg::path from fe to te an sim sta -- a row of path_check's `paths`.
proc ::sg::path {from fe to te an sim sta} {
    dict create from $from from_edge $fe to $to to_edge $te analysis $an sim $sim sta $sta \
        err [expr {($sta - $sim) / $sim}]
}

test sense-path-other-form {each path with the other form's arrival and its error against the same simulation (110 ps on 100 ps: +0.1; 90 ps on 200 ps: -0.55); "" where the other form's OpenSTA reports no path (other and other_err ""); the written form's sta and err kept: fails when the error is taken against the written arrival or a path is matched on the wrong key} -body {
    set paths [list [::sg::path s rise y fall max 100e-12 104e-12] [::sg::path s fall y rise min 200e-12 190e-12] \
        [::sg::path a rise y rise max 50e-12 51e-12]]
    set res [dict create {s rise y fall max} {delay 110e-12} {s fall y rise min} {delay 90e-12} {a rise y rise max} ""]
    lmap p [::chargesheet::check::path_other_form $paths $res] {
        list [dict get $p from] [dict get $p from_edge] [dict get $p analysis] [format %.4g [dict get $p sta]] [format %.4g [dict get $p err]] \
            [expr {[dict get $p other] eq "" ? "-" : [format %.4g [dict get $p other]]}] \
            [expr {[dict get $p other_err] eq "" ? "-" : [format %.4g [dict get $p other_err]]}]
    }
} -result {{s rise max 1.04e-10 0.04 1.1e-10 0.1} {s fall min 1.9e-10 -0.05 9e-11 -0.55} {a rise max 5.1e-11 0.02 - -}}

test sense-path-other-form-missing {a path the other form's results do not answer: an error naming the path: fails when it is skipped (a path not timed is no comparison)} -body {
    ::chargesheet::check::path_other_form [list [::sg::path s rise y fall max 100e-12 104e-12]] \
        [dict create {s rise y fall min} {delay 110e-12}]
} -returnCodes error -result {path_other_form: no answer for s rise y fall max}

# ---- 8. check::calibration_pairs

foreach order {pn np} {
    test sense-calibration-pairs-$order "the kit's positive_unate and negative_unate S->X groups against a written select per sense ($order): each kit group is paired with the written group of its own sense (label default), its tables that group's: fails when the first written group is taken for both or the senses cross" -body {
        set c [::sg::char [list [::sg::unate A0 {{11 12} {13 14}}] {*}[::sg::pair $order]]]
        set k {{1e-11 2e-11} {3e-11 4e-11}}
        set kt [dict create cell_rise [dict create slews $::sg::slews loads $::sg::loads values $k] \
            cell_fall [dict create slews $::sg::slews loads $::sg::loads values $k]]
        set timings [lmap s {positive_unate negative_unate} {
            dict create from S to X timing_sense $s timing_type combinational tables $kt
        }]
        lmap p [::chargesheet::check::calibration_pairs $c $timings] {
            list [dict get $p sense] [dict get $p group] [::sg::flat [dict get $p ours cell_rise values] 1e-12] \
                [::sg::flat [dict get $p ours cell_fall values] 1e-12]
        }
    } -result {{positive_unate default {50 21 33 74} {150 121 133 174}} {negative_unate default {40 31 43 64} {140 131 143 164}}}
}

# ---- 9. flow::select_form_lines

# ::sg::form from fe an sim sta other -- a select_forms row (ps); err and
# other_err against sim, "" where that form gave no path ("").
proc ::sg::form {from fe an sim sta other} {
    set row [dict create from $from from_edge $fe to y to_edge rise analysis $an sim [expr {$sim * 1e-12}]]
    foreach {k ek v} [list sta err $sta other other_err $other] {
        dict set row $k [expr {$v eq "" ? "" : $v * 1e-12}]
        dict set row $ek [expr {$v eq "" ? "" : ($v - $sim) / double($sim)}]
    }
    return $row
}
# Rows: per analysis errors of both signs, the largest |err| not the
# largest err (max: per sense -8 % beside +5 %, non_unate -12 % beside
# +10 %; min: per sense +6 % beside -3 %, non_unate +9 % beside -8 % and -2 %);
# a row whose two arrivals are equal and whose error would be the worst
# (+50 %); a row where the non_unate form gives no path.
set ::sg::forms [list \
    [::sg::form s1 rise max 100 105 110] [::sg::form s2 rise max 100 92 97] [::sg::form s3 fall max 100 98 88] \
    [::sg::form s4 fall max 100 150 150] \
    [::sg::form s5 rise min 100 106 92] [::sg::form s6 fall min 100 97 109] [::sg::form s7 rise min 100 101 98] \
    [::sg::form s8 fall min 100 103 ""]]

foreach order {given reversed} {
    test sense-select-form-lines-$order "select_form_lines on rows in $order order: the path whose two arrivals are equal left out (its +50 % nowhere), per analysis each form's worst by magnitude (max: -8.00 % and -12.00 %; min: +6.00 % and +9.00 %), a form with no path written no path: fails when min and max swap, the signed largest is taken, or the equal path counts" -body {
        set rows [expr {$order eq "given" ? $::sg::forms : [lreverse $::sg::forms]}]
        set L [::chargesheet::flow::select_form_lines [dict create select_forms $rows] -rows]
        list [lmap l $L { expr {[string match "- *" $l] ? $l : [continue]} }] \
            [lsort [lmap l $L { expr {[regexp {^\| (s\d) } $l -> p] ? $p : [continue]} }]] \
            [lsearch -inline -glob $L "| s8 *"]
    } -result {{{- max: one group per sense worst -8.00 %; one non_unate group worst -12.00 %.} {- min: one group per sense worst +6.00 %; one non_unate group worst +9.00 %.}} {s1 s2 s3 s5 s6 s7 s8} {| s8 fall -> y rise | min | 100.00 | 103.00 (+3.00 %) | no path |}}
}

test sense-select-form-lines-none {no select_forms, or only paths whose two arrivals are equal: no lines: fails when an empty section is written} -body {
    list [::chargesheet::flow::select_form_lines [dict create paths {}]] \
        [::chargesheet::flow::select_form_lines [dict create select_forms [list [::sg::form s4 fall max 100 150 150]]]]
} -result {{} {}}

cleanupTests
