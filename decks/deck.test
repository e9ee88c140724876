package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

package require chargesheet::common
package require chargesheet::decks

set cases [::chargesheet::common::root tests cases decks]

test decks-render-1 {a template by its path (tests/cases/decks/test_rc.sp)} -body {
    ::chargesheet::decks::render $cases/test_rc.sp {R 1k C 1p STEP 1p TSTOP 10n}
} -result {* test_rc: RC step response (deck.test, pool.test). tau = R*C.
r1 in out 1k
c1 out 0 1p
vin in 0 pwl(0 0 1n 0 1.001n 1)
.tran 1p 10n
.meas tran tau trig v(in) val=0.5 rise=1 targ v(out) val=0.632120558 rise=1
.control
run
quit
.endc
.end
}

test decks-template-by-name {a template named without a folder is read from decks/templates/} -body {
    list [::chargesheet::decks::template_path nldm.sp] [file isfile [::chargesheet::decks::template_path nldm.sp]]
} -result [list [::chargesheet::common::root decks templates nldm.sp] 1]

test decks-render-2 {absolute path; repeated placeholders; lower-case @..@ untouched} -body {
    ::chargesheet::decks::render $cases/repeat.sp {A x B_2 y}
} -result "* repeat: x twice x, y; lower-case @a@ and @m.x1.mn\[id\] stay as they are\n"

test decks-render-3 {values are inserted once, not expanded again} -body {
    ::chargesheet::decks::render $cases/repeat.sp {A @B_2@ B_2 {[exec rm]} }
} -result "* repeat: @B_2@ twice @B_2@, \[exec rm\]; lower-case @a@ and @m.x1.mn\[id\] stay as they are\n"

test decks-placeholders {placeholders: sorted, unique, upper-case only} -body {
    ::chargesheet::decks::placeholders [::chargesheet::common::read_file $cases/repeat.sp]
} -result {A B_2}

test decks-err-missing {a placeholder without a value names the template and key} -body {
    ::chargesheet::decks::render $cases/test_rc.sp {R 1k C 1p STEP 1p}
} -returnCodes error -result "deck template $cases/test_rc.sp: no value for @TSTOP@"

test decks-err-missing-2 {every missing key is listed} -body {
    ::chargesheet::decks::render $cases/test_rc.sp {R 1k}
} -returnCodes error -result "deck template $cases/test_rc.sp: no value for @C@, @STEP@, @TSTOP@"

test decks-err-unused {a value the template does not use is an error} -body {
    ::chargesheet::decks::render $cases/test_rc.sp {R 1k C 1p STEP 1p TSTOP 10n VDD 1.8}
} -returnCodes error -result "deck template $cases/test_rc.sp: value VDD not used by the template (placeholders: C, R, STEP, TSTOP)"

test decks-err-case {a lower-case key is not a placeholder: unused} -body {
    ::chargesheet::decks::render $cases/repeat.sp {A x B_2 y a z}
} -returnCodes error -match glob -result "deck template $cases/repeat.sp: value a not used by the template*"

test decks-err-file {a missing template names the path looked at} -body {
    ::chargesheet::decks::render nosuch.sp {}
} -returnCodes error -result "deck template nosuch.sp: no file [::chargesheet::common::root decks templates nosuch.sp]"

test decks-err-dict {values must be a dict} -body {
    ::chargesheet::decks::render $cases/test_rc.sp {R 1k C}
} -returnCodes error -result "deck template $cases/test_rc.sp: values is not a dict"

test deck-vector {a per-point list for compose: negatives in parentheses, the last entry repeated} -body {
    list [::chargesheet::decks::vector {1e-15 -2e-11 3}] [::chargesheet::decks::vector {-5}]
} -result {{1e-15 (-2e-11) 3 3} {(-5) (-5)}}

cleanupTests
