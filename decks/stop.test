package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

package require chargesheet::common
package require chargesheet::decks
package require chargesheet::pool

# A .control section around the given lines.
proc control {args} {
    return [join [concat [list "* t" .control] $args [list quit .endc .end]] \n]
}

test stop-rise-fall {rise and fall crossings give gt and lt; the stop wraps the analysis} -body {
    ::chargesheet::decks::with_stops [control \
        "  tran 1p 5n" \
        "  meas tran a when v(in)=0.9 rise=1" \
        "  meas tran b trig v(in) val=0.9 rise=1 targ v(out) val=0.36 fall=1"] {}
} -result [control \
    "  stop when v(in) gt 0.9 when v(out) lt 0.36" \
    "  tran 1p 5n" \
    "  delete all" \
    "  meas tran a when v(in)=0.9 rise=1" \
    "  meas tran b trig v(in) val=0.9 rise=1 targ v(out) val=0.36 fall=1"]

test stop-times {an integral's end and a find's time become conditions on the clock node, which the deck gets} -body {
    ::chargesheet::decks::with_stops [control \
        "  tran \$&tstep \$&tstop" \
        "  meas tran t when v(y)=0.9 fall=1" \
        "  meas tran q integ i(VIN) from=\$&q2a to=\$&q2b" \
        "  meas tran v0 find v(y) at=2e-11"] {}
} -result [join [list "* t" \
    "* stop clock: v(stopclk) is the time in seconds (decks/stop.tcl)" \
    "VSTOPCLK stopclk 0 PWL(0 0 1 1)" \
    .control \
    "  stop when v(y) lt 0.9 when v(stopclk) gt \$&q2b when v(stopclk) gt 2e-11" \
    "  tran \$&tstep \$&tstop" \
    "  delete all" \
    "  meas tran t when v(y)=0.9 fall=1" \
    "  meas tran q integ i(VIN) from=\$&q2a to=\$&q2b" \
    "  meas tran v0 find v(y) at=2e-11" quit .endc .end] \n]

test stop-times-only {measures over fixed windows only: no stop (the stop time follows them already)} -body {
    set t [control "tran 1p 1n" "meas tran q integ i(VIN) from=1e-11 to=3e-11"]
    expr {[::chargesheet::decks::with_stops $t {}] eq $t}
} -result 1

test stop-times-save {a deck that saves only some nodes saves the clock too} -body {
    set deck ".save v(y)\n[control "tran 1p 1n" "meas tran t when v(y)=1 rise=1" "meas tran v0 find v(y) at=2e-11"]"
    set t [::chargesheet::decks::with_stops $deck {}]
    list [regexp -line {^\.save v\(stopclk\)$} $t] [expr {[::chargesheet::decks::without_stops $t] eq $deck}]
} -result {1 1}

test stop-cross {cross=1 takes the node's edge from the directions} -body {
    ::chargesheet::decks::with_stops [control "tran 1p 1n" "meas tran t when v(Y)=0.9 cross=1"] {Y fall}
} -result [control "stop when v(Y) lt 0.9" "tran 1p 1n" "delete all" "meas tran t when v(Y)=0.9 cross=1"]

test stop-cross-err {cross=1 with no edge given is an error naming the node} -body {
    ::chargesheet::decks::with_stops [control "tran 1p 1n" "meas tran t when v(Y)=0.9 cross=1"] {A rise}
} -returnCodes error -match glob -result {*v(Y) is measured with cross=1 and no edge is given for it}

test stop-none {LAST, a second crossing, a whole-run measure or a waveform dump: no stop} -body {
    lmap m {
        "meas tran t when v(y)=0.9 rise=LAST"
        "meas tran t when v(y)=0.9 fall=2"
        "meas tran m max v(y)"
        "wrdata w.txt v(y)"
    } {
        set t [control "run" "meas tran a when v(in)=0.9 rise=1" $m]
        expr {[::chargesheet::decks::with_stops $t {}] eq $t}
    }
} -result {1 1 1 1}

test stop-each-analysis {each analysis gets the conditions of the measures after it} -body {
    ::chargesheet::decks::with_stops [control \
        "tran 1p 1n" "meas tran a when v(x)=1 rise=1" "let k = 1" \
        "tran 1p 2n" "meas tran b when v(y)=1 fall=1"] {}
} -result [control \
    "stop when v(x) gt 1" "tran 1p 1n" "delete all" "meas tran a when v(x)=1 rise=1" "let k = 1" \
    "stop when v(y) lt 1" "tran 1p 2n" "delete all" "meas tran b when v(y)=1 fall=1"]

test stop-netlist-tran {a .tran card before .control is not an analysis command; its `run` is} -body {
    set t ".tran 1p 1n\n[control run {meas tran a when v(x)=1 rise=1}]"
    string map [list \n |] [::chargesheet::decks::with_stops $t {}]
} -result {.tran 1p 1n|* t|.control|stop when v(x) gt 1|run|delete all|meas tran a when v(x)=1 rise=1|quit|.endc|.end}

test stop-inverse {without_stops gives back the deck before with_stops} -body {
    set t [control "tran 1p 1n" "meas tran a when v(x)=1 rise=1" "tran 1p 2n" "meas tran b when v(x)=1 rise=1" "meas tran c find v(y) at=1n"]
    expr {[::chargesheet::decks::without_stops [::chargesheet::decks::with_stops $t {}]] eq $t}
} -result 1

test stop-render {render stops by default; -stop 0 renders as written} -body {
    set v {R 1k C 1p STEP 1p TSTOP 10n}
    set t [::chargesheet::common::root tests cases decks stop_rc.sp]
    set stopped [::chargesheet::decks::render $t $v]
    set plain [::chargesheet::decks::render $t $v -stop 0]
    list [regexp -all -line {^stop when} $stopped] [regexp -all -line {^stop when} $plain] \
        [expr {[::chargesheet::decks::without_stops $stopped] eq $plain}]
} -result {1 0 1}

# The log reader: a run stopped on its condition is not interrupted.
set stopped_log {
1 : condition met: stop  when v(in) > 0.5 when v(out) > 0.632121
doAnalyses: pause requested

tran simulation interrupted
tau                 =  9.999899e-10
}

test stop-log-ok {"simulation interrupted" right after "condition met: stop" is no problem} -body {
    set p [::chargesheet::pool::parse_log $stopped_log]
    list [dict get $p problems] [dict get $p measures]
} -result {{} {tau 9.999899e-10}}

# At ff a strong driver's run paused while a rejected step was retried.
set retried_log {
3 : condition met: stop  when v(src) < 0.975 when v(A) > 0.975
doAnalyses: Too many iterations without convergence

tran simulation interrupted
t_src               =  2.833333e-11
}

test stop-log-retried {the pause met a retried step: no problem, the measures kept} -body {
    set p [::chargesheet::pool::parse_log $retried_log]
    list [dict get $p problems] [dict get $p measures]
} -result {{} {t_src 2.833333e-11}}

test stop-log-nonconverged {no convergence without a met condition is a problem} -body {
    dict get [::chargesheet::pool::parse_log "doAnalyses: Too many iterations without convergence
t_src = 1e-9
"] reasons
} -result {{no convergence}}

test stop-log-bare {an interruption without a met condition is a problem} -body {
    dict get [::chargesheet::pool::parse_log "tran simulation interrupted\ntau = 1e-9\n"] reasons
} -result {{simulation interrupted}}

test stop-log-later {a met condition does not excuse a later interruption} -body {
    dict get [::chargesheet::pool::parse_log "1 : condition met: stop when v(a) > 1\ntau = 1e-9\ntran simulation interrupted\n"] reasons
} -result {{simulation interrupted}}

cleanupTests
