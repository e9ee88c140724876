# Writer unit-test input, written for the tests (NOT a characterisation result):
# a three-input cell (Y = !(A & (B | C))) whose arc A->Y has three
# sensitising side states, each a `when` group beside the default group (the
# largest of the three); B->Y and C->Y have one state each (no groups). SI units.
set t0 {{20e-12 80e-12} {40e-12 100e-12}}
set t1 {{15e-12 60e-12} {30e-12 80e-12}}
set tr {{25e-12 150e-12} {40e-12 160e-12}}
set scale {apply {{t f} { lmap r $t { lmap v $r { expr {$v * $f} } } }}}
set arc_tables {apply {{t0 t1 tr} {
    dict create cell_rise $t0 cell_fall $t1 rise_transition $tr fall_transition $tr
}}}
set groups {}
foreach {when cond f} {
    "!B&C" "!B & C" 0.80
    "B&!C" "B & !C" 0.90
    "B&C"  "B & C"  0.70
} {
    lappend groups [dict merge [dict create when $when sdf_cond $cond timing_sense negative_unate] \
        [{*}$arc_tables [{*}$scale $t0 $f] [{*}$scale $t1 $f] $tr]]
}
dict create \
    name tcell_when \
    pins {
        A    {direction input capacitance 2.1e-15}
        B    {direction input capacitance 2.1e-15}
        C    {direction input capacitance 2.1e-15}
        Y    {direction output function "!(A&(B|C))" max_capacitance 60e-15}
        VPWR {direction inout pg_type primary_power}
        VGND {direction inout pg_type primary_ground}
    } \
    port_order {A B C Y VPWR VGND} \
    arcs [list \
        [dict merge [dict create from A to Y timing_sense negative_unate timing_type combinational \
            slews {10e-12 100e-12} loads {1e-15 10e-15} when_groups $groups] [{*}$arc_tables $t0 $t1 $tr]] \
        [dict merge [dict create from B to Y timing_sense negative_unate timing_type combinational \
            slews {10e-12 100e-12} loads {1e-15 10e-15}] [{*}$arc_tables $t0 $t1 $tr]] \
        [dict merge [dict create from C to Y timing_sense negative_unate timing_type combinational \
            slews {10e-12 100e-12} loads {1e-15 10e-15}] [{*}$arc_tables $t0 $t1 $tr]]]
