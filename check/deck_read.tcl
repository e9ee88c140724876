# chargesheet::check deck reader -- the setup of one rendered deck as it
# reaches ngspice (part of chargesheet::check, sourced by pkgIndex.tcl):
# its temperatures, model section and includes, supply, the voltage levels
# its meas lines compare against (a current crossing, `when i(V)=X`, as the
# three-state disable's, is no voltage threshold; nor is a level the deck
# computes, `when v(N)=$&var`, as the second disable definition's: it is
# listed under computed, and must be set by a `let` of the deck), and the
# receiver windows
# and divisors it
# integrates over, mapped to volts through its own input ramp. The judge is
# deck_setup.tcl (deck_setup_problems, the gate); the deck kinds it knows
# are its deck_kinds.

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::check {}

# deck_lines text -- the deck's lines, SPICE continuations (+) joined.
proc ::chargesheet::check::deck_lines {text} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^\+(.*)$} $l -> more] && [llength $out]} {
            lset out end "[lindex $out end] $more"
        } else {
            lappend out $l
        }
    }
    return $out
}

# deck_setup_read text what -- the setup of one rendered deck, as written:
# dict {kind K temps {T ...} section S|"" includes {PATH ...} params {P V
# ...} supplies {V ...} levels {{V EDGE MEAS} ...} computed {{VAR MEAS} ...}
# none 0|1 windows {POINT
# ...} divisors {D1 D2}|{}}, each POINT a dict {edge rise|fall 1 {from V to
# V} 2 {from V to V}} (the window bounds mapped to volts through the input
# source's ramp). An error naming the deck (what) for a kind not in
# deck_kinds or a line it cannot read.
proc ::chargesheet::check::deck_setup_read {text what} {
    variable deck_kinds
    set lines [deck_lines $text]
    if {![regexp {^\*\s*([A-Za-z_][A-Za-z0-9_]*):} [lindex $lines 0] -> kind]} {
        return -code error "deck $what: no \"* KIND:\" title line, so the deck setup gate cannot read it"
    }
    if {![dict exists $deck_kinds $kind]} {
        return -code error "deck $what: kind $kind, whose setup the deck setup gate cannot read\
            (known: [dict keys $deck_kinds])"
    }
    set s [dict create kind $kind temps {} section "" includes {} params {} supplies {} \
        levels {} computed {} none [regexp {char_config states \(none\)} $text] windows {} divisors {}]
    set meas {}
    set integ {}
    foreach l $lines {
        set t [string trim $l]
        if {[regexp -nocase {^\*\s*models:\s*\S+\s+section\s+(\S+)} $t -> sec]} {
            dict set s section $sec
        } elseif {[regexp -nocase {^\.temp\s+(.*)$} $t -> rest]} {
            foreach v $rest {
                set x [spice_number $v]
                if {$x eq ""} { return -code error "deck $what: cannot read the temperature in \"$t\"" }
                dict lappend s temps $x
            }
        } elseif {[regexp -nocase {^\.options?\s+(.*)$} $t -> rest]} {
            regsub -all {\s*=\s*} $rest = rest
            foreach tok $rest {
                if {[regexp -nocase {^temp=(.*)$} $tok -> v]} {
                    set x [spice_number $v]
                    if {$x eq ""} { return -code error "deck $what: cannot read the temperature in \"$t\"" }
                    dict lappend s temps $x
                }
            }
        } elseif {[regexp -nocase {^\.inc(?:lude)?\s+(\S+)} $t -> p]} {
            dict lappend s includes [file normalize [string trim $p {"'}]]
        } elseif {[regexp -nocase {^\.lib\s+(\S+)\s+(\S+)} $t -> p sec]} {
            # What a .lib line loads: its section's own lines.
            if {[catch {::chargesheet::kit::model_section [file normalize [string trim $p {"'}]] $sec} m]} {
                return -code error "deck $what: $m"
            }
            dict set s includes [concat [dict get $s includes] [dict get $m includes]]
            dict for {k v} [dict get $m params] { dict lappend s params $k $v }
        } elseif {[regexp -nocase {^\.param\s+(.*)$} $t -> rest]} {
            foreach {- p v} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|'[^']*'|[^\s=]+)} $rest] {
                dict lappend s params $p $v
            }
        } elseif {[regexp -nocase {^vpwr\s+\S+\s+\S+\s+(.*)$} $t -> rest]} {
            regsub -nocase {^dc\s+} [string trim $rest] {} rest
            set x [spice_number [lindex $rest 0]]
            if {$x eq ""} { return -code error "deck $what: cannot read the supply in \"$t\"" }
            dict lappend s supplies $x
        } elseif {[regexp -nocase {^\.?meas(?:ure)?\s+\S+\s+(\S+)\s+(.*)$} $t -> name rest]} {
            lappend meas [list $name $rest $t]
        }
    }
    foreach m $meas {
        lassign $m name rest line
        regsub -all {\s*=\s*} $rest = rest
        set toks [split [regsub -all {\s+} [string trim $rest] " "] " "]
        set level ""
        for {set i 0} {$i < [llength $toks]} {incr i} {
            set tok [lindex $toks $i]
            if {[regexp -nocase {^(rise|fall|cross)=} $tok -> edge]} {
                if {$level ne ""} {
                    dict lappend s levels [list $level [string tolower $edge] $name]
                    set level ""
                }
                continue
            }
            set v ""
            if {[regexp -nocase {^val=(.*)$} $tok -> v]
                    || ($i > 0 && [string equal -nocase [lindex $toks $i-1] when]
                        && [regexp {^[vV]\([^)]*\)=(.*)$} $tok -> v])} {
                if {$level ne ""} { return -code error "deck $what: level $level of meas $name has no edge: \"$line\"" }
                if {[regexp {^\$&(\w+)$} $v -> var]} {
                    # A level the deck computes per run (the second disable
                    # definition's departure level): no threshold of the
                    # Liberty; it must be set in the deck.
                    if {![llength [lsearch -all -regexp $lines "^\\s*let\\s+$var\\s*="]]} {
                        return -code error "deck $what: level $v of meas $name is set by no `let $var = ...` line: \"$line\""
                    }
                    dict lappend s computed [list $var $name]
                    continue
                }
                set level [spice_number $v]
                if {$level eq ""} { return -code error "deck $what: cannot read the level \"$v\" of meas $name: \"$line\"" }
            } elseif {[string equal -nocase $tok integ]} {
                lappend integ [list $name [lrange $toks $i+1 end] $line]
            }
        }
        if {$level ne ""} { return -code error "deck $what: level $level of meas $name has no edge: \"$line\"" }
    }
    set want [dict get $deck_kinds $kind]
    if {[dict get $want integrates] != ([llength $integ] > 0)
            || ([llength $integ] && [llength $integ] != 2)} {
        return -code error "deck $what: kind $kind integrates [llength $integ] time(s), where the\
            deck setup gate reads [expr {[dict get $want integrates] ? "two windows" : "none"}]"
    }
    if {[llength $integ]} {
        dict set s windows [deck_windows $lines $integ $what]
        if {[dict get $want divides]} {
            dict set s divisors [lmap q $integ { deck_divisor $lines [lindex $q 0] $what }]
        }
    }
    return $s
}

# deck_vector lines name what -- the entries of `compose NAME values ...`
# (numbers), or an error naming the deck.
proc ::chargesheet::check::deck_vector {lines name what} {
    foreach l $lines {
        if {[regexp "^\\s*compose\\s+[list $name]\\s+values\\s+(.*)\$" $l -> rest]} {
            return [lmap v $rest {
                set x [spice_number $v]
                if {$x eq ""} { return -code error "deck $what: cannot read entry \"$v\" of vector $name" }
                set x
            }]
        }
    }
    return -code error "deck $what: no `compose $name values` line"
}

# deck_operand lines op what -- a meas operand per point: {const V} for a
# number, {list {V ...}} for `$&var` set by `let var = LIST[k]` in the loop.
proc ::chargesheet::check::deck_operand {lines op what} {
    set x [spice_number $op]
    if {$x ne ""} { return [list const $x] }
    if {![regexp {^\$&(\w+)$} $op -> var]} {
        return -code error "deck $what: cannot read the window bound \"$op\""
    }
    foreach l $lines {
        if {[regexp "^\\s*let\\s+[list $var]\\s*=\\s*(\\w+)\\\[\\w+\\\]\\s*\$" $l -> vec]} {
            return [list list [deck_vector $lines $vec $what]]
        }
    }
    return -code error "deck $what: window bound $op is set by no `let $var = LIST\[k\]` line"
}

# deck_source lines src what -- the waveform of independent source `src`
# per point: {kind pwl|pulse base {V ...} sets {INDEX {V ...} ...}}: the
# source line's values, and where the loop alters the source to a vector
# (`alter @SRC[pwl] = VEC`), that vector's entries with the entries the
# loop sets from a per-point list (`let VEC[i] = LIST[k]`).
proc ::chargesheet::check::deck_source {lines src what} {
    set kind ""
    foreach l $lines {
        if {[regexp -nocase "^\\s*[list $src]\\s+\\S+\\s+\\S+\\s+(pwl|pulse)\\s*\\((\[^)\]*)\\)" $l -> kind args]} {
            set kind [string tolower $kind]
            break
        }
    }
    if {$kind eq ""} { return -code error "deck $what: input source $src has no PWL or PULSE line" }
    set base [lmap v $args {
        set x [spice_number $v]
        if {$x eq ""} { return -code error "deck $what: cannot read \"$v\" of source $src" }
        set x
    }]
    set sets [dict create]
    foreach l $lines {
        if {[regexp -nocase "^\\s*alter\\s+@[list $src]\\\[$kind\\\]\\s*=\\s*(\\w+)\\s*\$" $l -> vec]} {
            set base [deck_vector $lines $vec $what]
            foreach l2 $lines {
                if {[regexp "^\\s*let\\s+[list $vec]\\\[(\\d+)\\\]\\s*=\\s*(\\w+)\\\[\\w+\\\]\\s*\$" $l2 -> i list]} {
                    dict set sets $i [deck_vector $lines $list $what]
                }
            }
        }
    }
    return [dict create kind $kind base $base sets $sets]
}

# wave_at w t -- the value of a waveform's vector (PWL pairs, or PULSE v1
# v2 td tr tf pw ?per?) at time t, over its first period.
proc ::chargesheet::check::wave_at {kind w t} {
    if {$kind eq "pwl"} {
        set prev {}
        foreach {tt v} $w {
            if {$t <= $tt} {
                if {$prev eq ""} { return $v }
                lassign $prev t0 v0
                return [expr {$tt == $t0 ? $v : $v0 + ($v - $v0) * ($t - $t0) / ($tt - $t0)}]
            }
            set prev [list $tt $v]
        }
        return [lindex $w end]
    }
    lassign $w v1 v2 td tr tf pw
    if {$t <= $td} { return $v1 }
    if {$t < $td + $tr} { return [expr {$v1 + ($v2 - $v1) * ($t - $td) / $tr}] }
    if {$t <= $td + $tr + $pw} { return $v2 }
    if {$t < $td + $tr + $pw + $tf} { return [expr {$v2 + ($v1 - $v2) * ($t - $td - $tr - $pw) / $tf}] }
    return $v1
}

# deck_windows lines integ what -- per point, the input edge and both
# windows in volts (deck_setup_read's POINT dicts). integ: the two integral
# meas lines, {name tokens line}, window 1 first.
proc ::chargesheet::check::deck_windows {lines integ what} {
    set ops {}
    set src ""
    set n ""
    foreach q $integ {
        lassign $q name toks line
        set s ""; set from ""; set to ""
        foreach tok $toks {
            regexp -nocase {^i\((\w+)\)$} $tok -> s
            regexp -nocase {^from=(.*)$} $tok -> from
            regexp -nocase {^to=(.*)$} $tok -> to
        }
        if {$s eq "" || $from eq "" || $to eq ""} {
            return -code error "deck $what: cannot read the source and window of \"$line\""
        }
        if {$src ne "" && $s ne $src} {
            return -code error "deck $what: its integrals run over two sources, $src and $s"
        }
        set src $s
        set pair {}
        foreach op [list $from $to] {
            set o [deck_operand $lines $op $what]
            if {[lindex $o 0] eq "list"} {
                set len [expr {[llength [lindex $o 1]] - 1}]
                if {$n ne "" && $len != $n} { return -code error "deck $what: window lists of unequal length" }
                set n $len
            }
            lappend pair $o
        }
        lappend ops $pair
    }
    set wave [deck_source $lines $src $what]
    dict for {i vals} [dict get $wave sets] {
        set len [expr {[llength $vals] - 1}]
        if {$n ne "" && $len != $n} { return -code error "deck $what: the ramp's lists and the window lists differ in length" }
        set n $len
    }
    if {$n eq ""} { set n 1 }
    set points {}
    for {set p 0} {$p < $n} {incr p} {
        set w [dict get $wave base]
        dict for {i vals} [dict get $wave sets] { lset w $i [lindex $vals $p] }
        set kind [dict get $wave kind]
        set first [wave_at $kind $w 0.0]
        set last [expr {$kind eq "pwl" ? [lindex $w end] : [lindex $w 1]}]
        set pt [dict create edge [expr {$last > $first ? "rise" : "fall"}]]
        set k 0
        foreach pair $ops {
            incr k
            set vs [lmap o $pair {
                lassign $o how v
                wave_at $kind $w [expr {$how eq "const" ? $v : [lindex $v $p]}]
            }]
            dict set pt $k [dict create from [lindex $vs 0] to [lindex $vs 1]]
        }
        lappend points $pt
    }
    return $points
}

# deck_divisor lines q what -- the constant the deck divides integral q
# by (`let c = -q / DV`), or an error naming the deck.
proc ::chargesheet::check::deck_divisor {lines q what} {
    foreach l $lines {
        if {[regexp "^\\s*let\\s+\\w+\\s*=\\s*-?\\s*[list $q]\\s*/\\s*(\\S+)\\s*\$" $l -> d]} {
            set x [spice_number $d]
            if {$x eq ""} { return -code error "deck $what: cannot read the divisor \"$d\" of $q" }
            return $x
        }
    }
    return -code error "deck $what: no `let C = -$q / DV` line divides its integral $q"
}
