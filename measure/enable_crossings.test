# The enable's crossing definition (measure/three_state.tcl
# enable_crossings) on a synthetic output whose waveform is known: a PWL
# source stands for the output, so each crossing has an exact answer. The
# enable and disable tables of a characterised cell are checked by the main
# job (check/three_state.tcl) and tests/faults_tristate.test.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::measure

# xrun name pwl lines -- the lines run on v(Z) = PWL(pwl) (s, V), then every
# crossing printed: dict of the measures ngspice printed.
proc xrun {name pwl lines} {
    set deck [join [concat [list "* enable_crossings on a synthetic output" \
        "VZ Z 0 PWL($pwl)" "RZ Z 0 1meg" ".control" "tran 1e-12 200e-12"] $lines \
        [list "  print t_out t_lo t_hi" "quit" ".endc" ".end"]] \n]
    set r [::chargesheet::pool::run [list [dict create name xcross.$name deck $deck]]]
    return [dict get $r xcross.$name measures]
}

# ps dict names -- the named crossings in ps, 3 decimals.
proc ps {d names} { lmap n $names { format %.3f [expr {[dict get $d $n] * 1e12}] } }

set levels_rise {t_out 0.9 t_lo 0.39 t_hi 1.56}
# A bump of 0.45 V before the driven edge (over the lower threshold and
# back under it to 0.30 V at 45 ps), then 0.30 -> 1.8 V by 100 ps.
set bump {0 0 20e-12 0 30e-12 0.45 45e-12 0.30 100e-12 1.8 200e-12 1.8}

test enable-crossings-bump {a bump over the lower threshold and back: each crossing the last (48.3 ps), not the bump's (28.667 ps); the far ones as the edge gives them} -body {
    set m [xrun bump $bump [::chargesheet::measure::enable_crossings Z rise $levels_rise]]
    list [ps $m {t_out t_lo t_hi}] [ps $m t_lo_first]
} -result {{67.000 48.300 91.200} 28.667}

test enable-crossings-monotonic {a monotonic edge: each crossing is its only one} -body {
    set m [xrun mono {0 0 20e-12 0 100e-12 1.8 200e-12 1.8} [::chargesheet::measure::enable_crossings Z rise $levels_rise]]
    list [ps $m {t_out t_lo t_hi}] [ps $m {t_out_first t_lo_first t_hi_first}]
} -result {{60.000 37.333 89.333} {60.000 37.333 89.333}}

test enable-crossings-fall {falling, the bump below the upper threshold and back: its last crossing} -body {
    set pwl [lmap {t v} $bump { list $t [expr {1.8 - $v}] }]
    set m [xrun fall [concat {*}$pwl] [::chargesheet::measure::enable_crossings Z fall {t_out 0.9 t_lo 0.24 t_hi 1.41}]]
    ps $m {t_out t_hi t_lo}
} -result {67.000 48.300 91.200}

test enable-crossings-never {an output that never crosses fails its deck, naming it} -body {
    list [catch {xrun never {0 0 200e-12 0.2} [::chargesheet::measure::enable_crossings Z rise $levels_rise]} e] \
        [string match *xcross.never* $e]
} -result {1 1}

cleanupTests
