# Writer unit-test input with the CCS receiver keys, WRITTEN FOR THE TESTS (NOT a
# characterisation result, not from any simulation): char_writer_sample.tcl's
# cell plus the capacitance ranges and receiver tables, in SI units (s, F).
#   pins A rise_/fall_capacitance_range  {lo hi}
#   pins A receiver_capacitance          1-D tables over its own slews
#   arcs receiver_capacitance1/2_rise/fall  2-D, rows by slew, columns by
#       load, on the arc's axes; rise/fall is the edge of A.
# (In a proc body: sourcing this file sets no variable of the caller.)
apply {{dir} {
    set cell [source [file join $dir char_writer_sample.tcl]]
    dict set cell pins A rise_capacitance_range {2.01e-15 2.45e-15}
    dict set cell pins A fall_capacitance_range {1.95e-15 2.30e-15}
    dict set cell pins A receiver_capacitance {
        slews {10e-12 40e-12 200e-12 1500e-12}
        receiver_capacitance1_rise {2.10e-15 2.12e-15 2.18e-15 2.25e-15}
        receiver_capacitance2_rise {2.30e-15 2.33e-15 2.38e-15 2.45e-15}
        receiver_capacitance1_fall {1.95e-15 1.98e-15 2.02e-15 2.08e-15}
        receiver_capacitance2_fall {2.15e-15 2.18e-15 2.24e-15 2.30e-15}
    }
    set arc [lindex [dict get $cell arcs] 0]
    dict set arc receiver_capacitance1_rise {{2.05e-15 2.06e-15 2.08e-15} {2.10e-15 2.11e-15 2.13e-15} {2.20e-15 2.21e-15 2.22e-15}}
    dict set arc receiver_capacitance2_rise {{2.25e-15 2.28e-15 2.31e-15} {2.30e-15 2.34e-15 2.37e-15} {2.40e-15 2.43e-15 2.45e-15}}
    dict set arc receiver_capacitance1_fall {{1.96e-15 1.97e-15 1.99e-15} {2.00e-15 2.01e-15 2.03e-15} {2.06e-15 2.07e-15 2.09e-15}}
    dict set arc receiver_capacitance2_fall {{2.12e-15 2.15e-15 2.18e-15} {2.17e-15 2.20e-15 2.23e-15} {2.24e-15 2.27e-15 2.30e-15}}
    dict set cell arcs [list $arc]
    return $cell
}} [file dirname [info script]]
