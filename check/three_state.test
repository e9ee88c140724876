# The three-state check's own logic (check/three_state.tcl): the pin edge a
# written sense names, the order of the two disable definitions' edges
# (which is later, where they disagree), and the enable deck's crossings on
# a synthetic output (a PWL source, so each has an exact answer). The checks on a
# characterised cell, with their faults, are tests/faults_tristate.test.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check

test tristate-edge {the edge a written sense enables or disables on; an unknown sense is an error naming it} -body {
    list [::chargesheet::check::three_state_edge three_state_enable positive_unate] \
        [::chargesheet::check::three_state_edge three_state_enable negative_unate] \
        [::chargesheet::check::three_state_edge three_state_disable negative_unate] \
        [::chargesheet::check::three_state_edge three_state_disable positive_unate] \
        [catch {::chargesheet::check::three_state_edge three_state_enable non_unate} m] $m
} -result {rise fall fall rise 1 {three_state_enable timing_sense non_unate: an enable or disable group is positive_unate or negative_unate}}

# Release times (ps-sized numbers) per table and point.
proc order {rel lib} { ::chargesheet::check::disable_order $rel $lib }

test tristate-order-later-both-orders {the later edge is 1->Z where cell_fall is the larger, 0->Z where cell_rise is, whichever way round the values stand; agreeing tables count no point} -body {
    set slow_fall {cell_rise {0,0 5 1,0 4} cell_fall {0,0 50 1,0 90}}
    set slow_rise {cell_rise {0,0 50 1,0 90} cell_fall {0,0 5 1,0 4}}
    list [order $slow_fall $slow_fall] [order $slow_rise $slow_rise]
} -result {{disagree 0 later cell_fall} {disagree 0 later cell_rise}}

test tristate-order-swapped {written tables with cell_rise and cell_fall swapped disagree at every point; one point swapped disagrees at that point alone; a tie in the written tables counts} -body {
    set rel {cell_rise {0,0 5 1,0 4 2,0 3} cell_fall {0,0 50 1,0 90 2,0 130}}
    set swapped {cell_rise {0,0 50 1,0 90 2,0 130} cell_fall {0,0 5 1,0 4 2,0 3}}
    set one {cell_rise {0,0 5 1,0 95 2,0 3} cell_fall {0,0 50 1,0 90 2,0 130}}
    set tie {cell_rise {0,0 5 1,0 90 2,0 3} cell_fall {0,0 50 1,0 90 2,0 130}}
    list [dict get [order $rel $swapped] disagree] [dict get [order $rel $one] disagree] [dict get [order $rel $tie] disagree]
} -result {3 1 1}

test tristate-order-missing-point {a point the second definition released on one edge only is not compared} -body {
    set rel {cell_rise {0,0 5} cell_fall {0,0 50 1,0 90}}
    order $rel {cell_rise {0,0 5 1,0 95} cell_fall {0,0 50 1,0 4}}
} -result {disagree 0 later cell_fall}

# xrun name pwl lines -- the check's crossing lines run on v(Z) = PWL(pwl)
# (s, V): dict of the measures ngspice printed.
proc xrun {name pwl lines} {
    set deck [join [concat [list "* check::last_crossings on a synthetic output" \
        "VZ Z 0 PWL($pwl)" "RZ Z 0 1meg" ".control" "tran 1e-12 200e-12"] $lines \
        [list "quit" ".endc" ".end"]] \n]
    set r [::chargesheet::pool::run [list [dict create name xcheck.$name deck $deck]]]
    return [dict get $r xcheck.$name measures]
}
proc ps {d names} { lmap n $names { format %.3f [expr {[dict get $d $n] * 1e12}] } }
set bump {0 0 20e-12 0 30e-12 0.45 45e-12 0.30 100e-12 1.8 200e-12 1.8}

test tristate-last-crossing-bump {the check's enable deck takes the output's last crossing of each level: a bump over the lower threshold and back gives the driven edge's (48.3 ps), not the bump's (28.667 ps)} -body {
    set m [xrun bump $bump [::chargesheet::check::last_crossings Z 1 {t_out 0.9 t_lo 0.39 t_hi 1.56}]]
    list [ps $m {t_out t_lo t_hi}] [ps $m t_lo_once]
} -result {{67.000 48.300 91.200} 28.667}

test tristate-last-crossing-fall {falling (level 0), the bump below the upper threshold and back: its last crossing; a monotonic edge its only one} -body {
    set pwl [concat {*}[lmap {t v} $bump { list $t [expr {1.8 - $v}] }]]
    set m [xrun fall $pwl [::chargesheet::check::last_crossings Z 0 {t_out 0.9 t_lo 0.24 t_hi 1.41}]]
    set n [xrun mono {0 1.8 20e-12 1.8 100e-12 0 200e-12 0} [::chargesheet::check::last_crossings Z 0 {t_out 0.9 t_hi 1.44}]]
    list [ps $m {t_out t_hi t_lo}] [ps $n {t_out t_hi}]
} -result {{67.000 48.300 91.200} {60.000 36.000}}

test tristate-last-crossing-never {an output that never crosses fails the check's deck, naming it} -body {
    list [catch {xrun never {0 0 200e-12 0.2} [::chargesheet::check::last_crossings Z 1 {t_lo 0.39}]} e] \
        [string match *xcheck.never* $e]
} -result {1 1}

cleanupTests
