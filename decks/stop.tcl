# stop.tcl -- each transient stops at its last measured crossing (part of
# chargesheet::decks, sourced by deck.tcl).
#
# A deck's stop time is sized so that a capacitance written 1000x too large
# still crosses every threshold; on a sound run most of that time comes
# after the last value the deck measures. The stop condition is derived
# here, once, from the `meas tran` lines that follow each analysis command
# (`tran ...` or `run`) of the .control section, up to the next one:
#
#   when v(N)=V rise=1, trig/targ v(N) val=V rise=1   ->  v(N) gt V
#   ... fall=1                                        ->  v(N) lt V
#   ... cross=1                                       ->  by the node's edge,
#                                                         given by the caller
#   integ/avg/... to=T, find ... at=T                 ->  v(stopclk) gt T
#
# and `stop when C1 when C2 ...` (ngspice stops at the first time point at
# which every condition holds) goes just before the analysis command,
# `delete all` just after it. stopclk is a node whose voltage is the time in
# seconds (a source added with the stop): a condition on `time` itself
# makes ngspice place a breakpoint at T, which moves the time steps and the
# values (4e-5 of a held window charge at 10 ps), while the clock node
# leaves them as they were.
#
# The time steps up to the stop are those of the unstopped run (tstop,
# hence the largest step, is unchanged), so every measure that succeeds
# gives the value it gave before; one whose crossing has not come yet
# fails loudly. A run that never meets the condition runs to tstop as
# before. No stop is set for an analysis whose measures need the whole run:
# a LAST or second crossing (only the end tells it was the last), a measure
# with no crossing or end time (max, min over the run), or a waveform dump
# (wrdata); nor for one that measures over fixed windows only (its stop time
# follows them already).

namespace eval ::chargesheet::decks {
    # The clock node of time conditions: its voltage is the time (s).
    variable clock_lines [list \
        "* stop clock: v(stopclk) is the time in seconds (decks/stop.tcl)" \
        "VSTOPCLK stopclk 0 PWL(0 0 1 1)" \
        ".save v(stopclk)"]
}

# measure_conditions line directions -- the stop conditions of one `meas
# tran` line: {ok CONDITIONS} or {none WHY} when the measure needs the whole
# run. directions: dict node -> rise|fall for nodes measured with cross=1.
proc ::chargesheet::decks::measure_conditions {line directions} {
    set conds {}
    set crossing {(?:when\s+v\(([^)\s]+)\)\s*=\s*|(?:trig|targ)\s+v\(([^)\s]+)\)\s+val\s*=\s*)(\S+)\s+(rise|fall|cross)\s*=\s*(\S+)}
    foreach {- n1 n2 v dir k} [regexp -all -inline -nocase $crossing $line] {
        set node [expr {$n1 ne "" ? $n1 : $n2}]
        if {$k ne "1"} { return [list none "$dir=$k of v($node) is known only at the end"] }
        if {[string equal -nocase $dir cross]} {
            if {![dict exists $directions $node]} {
                return -code error "measure \"[string trim $line]\": v($node) is measured\
                    with cross=1 and no edge is given for it"
            }
            set dir [dict get $directions $node]
        }
        switch -- [string tolower $dir] {
            rise { lappend conds "v($node) gt $v" }
            fall { lappend conds "v($node) lt $v" }
            default { return -code error "measure \"[string trim $line]\": edge $dir of v($node) is not rise or fall" }
        }
    }
    foreach {- t} [regexp -all -inline -nocase {\m(?:to|at)\s*=\s*(\S+)} $line] {
        lappend conds "v(stopclk) gt $t"
    }
    if {![llength $conds]} { return [list none "no crossing or end time"] }
    return [list ok $conds]
}

# with_stops text directions -- the deck text with a stop at the last
# measured crossing around each analysis command of its .control section
# (see the header); text without one is returned as it is.
proc ::chargesheet::decks::with_stops {text directions} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines {(?i)^\s*\.control\M}]
    if {$start < 0} { return $text }
    set runs [lsearch -all -regexp $lines {(?i)^\s*(tran\s|run\s*$)}]
    set runs [lmap i $runs { if {$i > $start} { set i } else continue }]
    set out $lines
    set clock 0
    foreach i [lreverse $runs] {
        set next [lsearch -start [expr {$i + 1}] -regexp $lines {(?i)^\s*(tran\s|run\s*$|\.endc)}]
        if {$next < 0} { set next [llength $lines] }
        set conds {}
        set ok 1
        foreach l [lrange $lines [expr {$i + 1}] [expr {$next - 1}]] {
            if {[regexp -nocase {^\s*wrdata\M} $l]} { set ok 0; break }
            if {![regexp -nocase {^\s*meas\s+tran\s} $l]} continue
            lassign [measure_conditions $l $directions] status c
            if {$status ne "ok"} { set ok 0; break }
            foreach x $c { if {$x ni $conds} { lappend conds $x } }
        }
        # Measures over fixed windows only: the stop time already follows
        # them (the held sweep: 20 ps after the ramp), and the clock node
        # would cost more than it saves (15 %, bench/cuts.tcl).
        if {!$ok || ![llength [lsearch -all -inline -not -glob $conds v(stopclk)*]]} continue
        if {[string match *stopclk* $conds]} { set clock 1 }
        regexp {^\s*} [lindex $lines $i] indent
        set stop "${indent}stop [join [lmap c $conds { string cat "when " $c }] " "]"
        set out [lreplace $out $i $i $stop [lindex $lines $i] "${indent}delete all"]
    }
    if {$clock} {
        variable clock_lines
        set add [lrange $clock_lines 0 1]
        if {[llength [lsearch -all -regexp $lines {(?i)^\s*\.save\s}]]} {
            lappend add [lindex $clock_lines 2]
        }
        set out [linsert $out $start {*}$add]
    }
    return [join $out \n]
}

# without_stops text -- a deck of with_stops as it was before: its stop
# commands and the `delete all` after each analysis removed (the unstopped
# run that tests and reports compare with).
proc ::chargesheet::decks::without_stops {text} {
    variable clock_lines
    set lines [lmap l [split $text \n] { if {$l in $clock_lines} continue; set l }]
    set out {}
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^\s*stop when } $l] && $i + 2 < $n
                && [regexp {(?i)^\s*(tran\s|run\s*$)} [lindex $lines $i+1]]
                && [regexp {^\s*delete all\s*$} [lindex $lines $i+2]]} {
            lappend out [lindex $lines $i+1]
            incr i 2
            continue
        }
        lappend out $l
    }
    return [join $out \n]
}
