# chargesheet::cells -- cell descriptions and what follows from them.
#
# A cell lives in cells/<name>/: cell.tcl (a dict: pins, function, devices),
# layout.tcl (the Magic script); the LVS reference is derived from cell.tcl
# (reference_netlist), the one source of device data.
# Arcs, senses and the side-input states that switch or hold an output are
# derived from the Liberty function, never listed in a description.

package require Tcl 8.6
package require chargesheet::common
package provide chargesheet::cells 0.1

namespace eval ::chargesheet::cells {
    # Device models the layout scripts can draw (sky130_fd_pr generators).
    variable models {
        sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt
    }
}

# folders -- the folders cells are looked up in, first to last: cells/,
# then each folder of CHARGESHEET_CELL_PATH (colon-separated: a user's own
# cells outside the repository).
proc ::chargesheet::cells::folders {} {
    set dirs [list [::chargesheet::common::root cells]]
    if {[info exists ::env(CHARGESHEET_CELL_PATH)]} {
        lappend dirs {*}[lsearch -all -inline -not [split $::env(CHARGESHEET_CELL_PATH) :] ""]
    }
    return $dirs
}

# known -- the names of every cell described in folders (a folder <name>
# holding cell.tcl), sorted, each once.
proc ::chargesheet::cells::known {} {
    set out {}
    foreach d [folders] {
        foreach f [glob -nocomplain -directory $d -types f */cell.tcl] {
            lappend out [file tail [file dirname $f]]
        }
    }
    return [lsort -unique $out]
}

# dir name -- the cell's source folder: <dir>/<name> for the first of
# folders that holds <name>/cell.tcl. An unknown cell is an input error
# (errorcode CHARGESHEET INPUT) naming it and every known cell.
proc ::chargesheet::cells::dir {name} {
    foreach d [folders] {
        set c [file join $d $name]
        if {$name ne "" && [file exists [file join $c cell.tcl]]} { return [file normalize $c] }
    }
    set where [expr {[info exists ::env(CHARGESHEET_CELL_PATH)] ? "cells/ and CHARGESHEET_CELL_PATH" : "cells/"}]
    throw {CHARGESHEET INPUT} "unknown cell \"$name\": no $name/cell.tcl in $where (known: [join [known] {, }])"
}

# describe name -- the cell's description dict (see cells/cs_inv_1/cell.tcl),
# validated (validate). Every fault of the description is an input error
# (errorcode CHARGESHEET INPUT) naming the cell: an unknown cell (dir), a
# cell.tcl that Tcl cannot run (named with the line Tcl gives), a missing
# key, another name inside, and every fault validate finds.
proc ::chargesheet::cells::describe {name} {
    set file [file join [dir $name] cell.tcl]
    try {
        set d [source $file]
    } on error {msg opts} {
        throw {CHARGESHEET INPUT} "cell $name: [source_error $file $msg $opts]"
    }
    if {[catch {dict size $d}]} {
        throw {CHARGESHEET INPUT} "cell $name: [shown_path $file] gives no dict (its last command must be\
            the description's dict create)"
    }
    foreach k {name pins devices port_order} {
        if {![dict exists $d $k]} { throw {CHARGESHEET INPUT} "cell $name: [shown_path $file] has no $k" }
    }
    if {[dict get $d name] ne $name} {
        throw {CHARGESHEET INPUT} "cell $name: description names [dict get $d name]"
    }
    return [validate $d]
}

# shown_path path -- a path as a message shows it: relative to the
# repository when inside it, else as it is.
proc ::chargesheet::cells::shown_path {path} {
    set root [::chargesheet::common::root]/
    set p [file normalize $path]
    return [expr {[string first $root $p] == 0 ? [string range $p [string length $root] end] : $p}]
}

# source_error file msg opts -- the error of `source file` on one line: the
# file, the line Tcl gives for it (its errorinfo's innermost `(file "F"
# line N)` of that file: the line of the command that failed) and Tcl's
# message on one line. For a missing close-brace, whose command Tcl names
# by its first line, the line of the brace left open (unclosed_brace).
proc ::chargesheet::cells::source_error {file msg opts} {
    set where [shown_path $file]
    set info [expr {[dict exists $opts -errorinfo] ? [dict get $opts -errorinfo] : ""}]
    set n [file normalize $file]
    set line ""
    foreach {- f l} [regexp -all -inline {\(file "([^"]*)" line (\d+)\)} $info] {
        if {[file normalize $f] eq $n} { set line $l; break }
    }
    set text [regsub -all {\s*\n\s*} [string trim $msg] " "]
    if {$msg eq "missing close-brace" && $line ne ""
            && ![catch {::chargesheet::common::read_file $file} src]} {
        set open [unclosed_brace $src $line]
        if {$open ne ""} {
            return "$where line $open: missing close-brace (the \{ opened there is never closed;\
                the command starts at line $line)"
        }
    }
    return [expr {$line eq "" ? "$where: $text" : "$where line $line: $text"}]
}

# unclosed_brace text from -- the line (counted from 1) of the outermost
# open brace that is never closed, scanning text from line `from` (the
# start of the command Tcl found open) as Tcl counts braces: a brace after
# a backslash does not count; a comment line outside any brace is skipped.
# "" when every brace closes.
proc ::chargesheet::cells::unclosed_brace {text from} {
    set stack {}
    set ln 0
    foreach line [split $text \n] {
        incr ln
        if {$ln < $from} continue
        if {![llength $stack] && [string match "#*" [string trimleft $line]]} continue
        set esc 0
        foreach ch [split $line ""] {
            if {$esc} { set esc 0; continue }
            switch -- $ch {
                "\\" { set esc 1 }
                "\{" { lappend stack $ln }
                "\}" { if {[llength $stack]} { set stack [lrange $stack 0 end-1] } }
            }
        }
    }
    return [expr {[llength $stack] ? [lindex $stack 0] : ""}]
}

# validate cell -- the description itself, or an input error (errorcode
# CHARGESHEET INPUT) naming the cell and the pin or device at fault: every pin has a direction (input, output,
# inout); pg pins a primary_power/primary_ground pg_type; port_order lists
# every pin once; every output has a function (and three_state, if any)
# naming input pins only;
# every device a drawable model, terminals d g s b (b on a pg pin), W and L
# > 0 and nf (if given) a positive integer; every input drives a gate or
# is one side of a transmission gate (input_kind).
proc ::chargesheet::cells::validate {cell} {
    variable models
    set name [dict get $cell name]
    set pins [dict get $cell pins]
    dict for {p a} $pins {
        if {![dict exists $a direction]} {
            throw {CHARGESHEET INPUT} "cell $name pin $p: no direction"
        }
        if {[dict get $a direction] ni {input output inout}} {
            throw {CHARGESHEET INPUT} "cell $name pin $p: direction [dict get $a direction] is not input, output or inout"
        }
        if {[dict exists $a pg_type] && [dict get $a pg_type] ni {primary_power primary_ground}} {
            throw {CHARGESHEET INPUT} "cell $name pin $p: pg_type [dict get $a pg_type] is not primary_power or primary_ground"
        }
    }
    set order [dict get $cell port_order]
    foreach p [dict keys $pins] {
        if {[llength [lsearch -all -exact $order $p]] != 1} {
            throw {CHARGESHEET INPUT} "cell $name pin $p: listed [llength [lsearch -all -exact $order $p]] times in port_order"
        }
    }
    foreach p $order {
        if {![dict exists $pins $p]} {
            throw {CHARGESHEET INPUT} "cell $name pin $p: in port_order but not described"
        }
    }
    set ins [inputs $cell]
    foreach o [outputs $cell] {
        if {![dict exists $pins $o function] || [string trim [dict get $pins $o function]] eq ""} {
            throw {CHARGESHEET INPUT} "cell $name pin $o: output with no function"
        }
        set func [dict get $pins $o function]
        foreach t [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $func] {
            if {$t ni $ins} {
                throw {CHARGESHEET INPUT} "cell $name pin $o: function \"$func\" names $t, not an input pin"
            }
        }
        if {[catch {evaluate $func [dict create {*}[concat {*}[lmap i $ins { list $i 0 }]]]} err]} {
            throw {CHARGESHEET INPUT} "cell $name pin $o: function \"$func\" does not parse ($err)"
        }
        if {![dict exists $pins $o three_state]} continue
        set ts [dict get $pins $o three_state]
        foreach t [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $ts] {
            if {$t ni $ins} {
                throw {CHARGESHEET INPUT} "cell $name pin $o: three_state \"$ts\" names $t, not an input pin"
            }
        }
        if {[catch {evaluate $ts [dict create {*}[concat {*}[lmap i $ins { list $i 0 }]]]} err]} {
            throw {CHARGESHEET INPUT} "cell $name pin $o: three_state \"$ts\" does not parse ($err)"
        }
    }
    set pg [lmap {p a} $pins { expr {[dict exists $a pg_type] ? $p : [continue]} }]
    set gates {}
    dict for {m d} [dict get $cell devices] {
        foreach k {model d g s b w l} {
            if {![dict exists $d $k]} {
                throw {CHARGESHEET INPUT} "cell $name device $m: missing $k"
            }
        }
        if {[dict get $d model] ni $models} {
            throw {CHARGESHEET INPUT} "cell $name device $m: unknown model [dict get $d model] (drawable: [join $models {, }])"
        }
        foreach k {w l} {
            set v [dict get $d $k]
            if {![string is double -strict $v] || $v <= 0} {
                throw {CHARGESHEET INPUT} "cell $name device $m: $k must be a number > 0 (um), not $v"
            }
        }
        if {[dict exists $d nf]} {
            set nf [dict get $d nf]
            if {![string is integer -strict $nf] || $nf < 1} {
                throw {CHARGESHEET INPUT} "cell $name device $m: nf must be an integer >= 1, not $nf"
            }
        }
        if {[dict get $d b] ni $pg} {
            throw {CHARGESHEET INPUT} "cell $name device $m: body [dict get $d b] is not a pg pin"
        }
        lappend gates [dict get $d g]
    }
    foreach p $ins {
        if {$p in $gates} continue
        if {[input_kind $cell $p] eq ""} {
            throw {CHARGESHEET INPUT} "cell $name pin $p: drives no device gate and is on no transmission gate's diffusion"
        }
    }
    return $cell
}

# input_kind cell pin -- how an input pin meets the cell: `gate` when it
# drives a device gate, `diffusion` when it drives none and is one side of
# a transmission gate (an nfet and a pfet between the pin and the same
# node, on different gate nets), "" otherwise. A pin on diffusion carries
# the node beyond the gate while it conducts (docs/mux2.md).
proc ::chargesheet::cells::input_kind {cell pin} {
    set sides {n {} p {}}
    dict for {m d} [dict get $cell devices] {
        if {[dict get $d g] eq $pin} { return gate }
        set kind [expr {[string match *nfet* [dict get $d model]] ? "n" : "p"}]
        foreach {a b} [list [dict get $d d] [dict get $d s] [dict get $d s] [dict get $d d]] {
            if {$a eq $pin && $b ne $pin} { dict lappend sides $kind [list $b [dict get $d g]] }
        }
    }
    foreach n [dict get $sides n] {
        foreach p [dict get $sides p] {
            if {[lindex $n 0] eq [lindex $p 0] && [lindex $n 1] ne [lindex $p 1]} {
                return diffusion
            }
        }
    }
    return ""
}

# reference_netlist cell -- the LVS reference (schematic view) derived from
# the description: one subcircuit in port_order, one X line per device (a
# device with nf fingers as nf parallel devices of w/nf each, as drawn).
proc ::chargesheet::cells::reference_netlist {cell} {
    set name [dict get $cell name]
    set out "* $name -- LVS reference derived from its description by cells::reference_netlist. Sizes in um.\n"
    append out ".subckt $name [join [dict get $cell port_order]]\n"
    dict for {m d} [dict get $cell devices] {
        set nf [expr {[dict exists $d nf] ? [dict get $d nf] : 1}]
        set w [format %.6g [expr {double([dict get $d w]) / $nf}]]
        for {set i 1} {$i <= $nf} {incr i} {
            set id [expr {$nf == 1 ? "X$m" : "X${m}_$i"}]
            append out "$id [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d b]\
                [dict get $d model] w=$w l=[dict get $d l]\n"
        }
    }
    append out ".ends $name\n"
    return $out
}

# disabled cell out state -- 1 when output `out` is high impedance in the
# input state (its Liberty three_state condition is true), 0 otherwise (an
# output without one never is).
proc ::chargesheet::cells::disabled {cell out state} {
    if {![dict exists $cell pins $out three_state]} { return 0 }
    return [evaluate [dict get $cell pins $out three_state] $state]
}

# inputs cell / outputs cell -- signal pin names by direction (pg pins left out).
proc ::chargesheet::cells::inputs {cell} {
    return [pins_where $cell input]
}
proc ::chargesheet::cells::outputs {cell} {
    return [pins_where $cell output]
}
proc ::chargesheet::cells::pins_where {cell direction} {
    set out {}
    dict for {p a} [dict get $cell pins] {
        if {[dict exists $a pg_type]} continue
        if {[dict get $a direction] eq $direction} { lappend out $p }
    }
    return $out
}

# function_expr func -- translate a Liberty boolean function ("!A", "A&B",
# "(A B)+C'", "A^B") into a Tcl expr with pin names as $v(NAME).
proc ::chargesheet::cells::function_expr {func} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!'&*|+^()01]} $func]
    set out {}
    set prev ""  ;# kind of the previous token: operand, op, open
    foreach t $toks {
        switch -regexp -- $t {
            {^[A-Za-z_]} { set kind operand; set txt "\$v($t)" }
            {^[01]$}     { set kind operand; set txt $t }
            {^\($}       { set kind open;    set txt "(" }
            {^\)$}       { set kind close;   set txt ")" }
            {^!$}        { set kind not;     set txt "!" }
            {^'$}        { set kind post;    set txt "" }
            {^[&*]$}     { set kind op;      set txt "&&" }
            {^[|+]$}     { set kind op;      set txt "||" }
            {^\^$}       { set kind op;      set txt "^" }
        }
        # Juxtaposition is AND in Liberty.
        if {$kind in {operand open not} && $prev in {operand close post}} {
            lappend out "&&"
        }
        if {$kind eq "post"} {
            # Postfix complement applies to the previous operand or group.
            set out [postfix_not $out]
        } else {
            lappend out $txt
        }
        set prev $kind
    }
    return [join $out " "]
}

proc ::chargesheet::cells::postfix_not {out} {
    if {[lindex $out end] ne ")"} {
        return [lreplace $out end end "(![lindex $out end])"]
    }
    set depth 0
    for {set i [expr {[llength $out] - 1}]} {$i >= 0} {incr i -1} {
        set t [lindex $out $i]
        if {$t eq ")"} { incr depth }
        if {$t eq "("} { incr depth -1 }
        if {$depth == 0} break
    }
    return [concat [lrange $out 0 $i-1] [list "!(" ] [lrange $out $i end] [list ")"]]
}

# evaluate func values -- value (0/1) of a Liberty function for a dict of
# pin values.
proc ::chargesheet::cells::evaluate {func values} {
    set e [function_expr $func]
    array set v $values
    return [expr "($e) ? 1 : 0"]
}

# states pins -- every assignment of 0/1 to pins, as a list of dicts.
proc ::chargesheet::cells::states {pins} {
    set out [list [dict create]]
    foreach p $pins {
        set next {}
        foreach s $out {
            lappend next [dict set s $p 0] [dict set s $p 1]
        }
        set out $next
    }
    return $out
}

# arcs cell -- combinational arcs derived from each output's function:
# a list of dicts {from to timing_sense timing_type switching held}, where
# switching is a list of side-input states that make the output follow
# `from` (each {side <dict> sense positive|negative}) and held a list of
# side-input states that hold it ({side <dict> level 0|1}, or level z where
# a three-state output floats). The arcs of every kind: arc_kinds.tcl.
proc ::chargesheet::cells::arcs {cell} {
    set ins [inputs $cell]
    set arcs {}
    foreach o [outputs $cell] {
        set func [dict get $cell pins $o function]
        foreach p $ins {
            set side [lsearch -all -inline -not -exact $ins $p]
            set switching {}
            set held {}
            foreach s [states $side] {
                # A three-state output: where the pin's both values disable
                # it, it floats (held, level z); where only one does, the
                # pin is an enable (three_state arcs, arc_kinds.tcl).
                set z0 [disabled $cell $o [dict merge $s [list $p 0]]]
                set z1 [disabled $cell $o [dict merge $s [list $p 1]]]
                if {$z0 && $z1} {
                    lappend held [dict create side $s level z]
                    continue
                }
                if {$z0 || $z1} continue
                set f0 [evaluate $func [dict merge $s [list $p 0]]]
                set f1 [evaluate $func [dict merge $s [list $p 1]]]
                if {$f0 == $f1} {
                    lappend held [dict create side $s level $f0]
                } else {
                    lappend switching [dict create side $s \
                        sense [expr {$f1 ? "positive" : "negative"}]]
                }
            }
            if {![llength $switching]} continue
            set senses [lsort -unique [lmap s $switching {dict get $s sense}]]
            set sense [expr {[llength $senses] == 1
                ? "[lindex $senses 0]_unate" : "non_unate"}]
            lappend arcs [dict create from $p to $o timing_sense $sense \
                timing_type combinational switching $switching held $held]
        }
    }
    return $arcs
}


# state_label side -- a side-input state as text: "B=1 C=0", or "-" when
# the pin has no side input.
proc ::chargesheet::cells::state_label {side} {
    if {![dict size $side]} { return "-" }
    return [join [lmap {p v} $side { string cat $p = $v }] " "]
}

# when_expr side -- a side state as Liberty's `when`: the minterm of every
# side input, in the state's order ("A2&!B1&!B2"). Every side input is named,
# so a group's `when` selects exactly the state whose tables it holds.
proc ::chargesheet::cells::when_expr {side} {
    if {![dict size $side]} { return -code error "when_expr: an empty side state has no condition" }
    return [join [lmap {p v} $side { expr {$v ? $p : "!$p"} }] "&"]
}

# sdf_cond_expr side -- the same minterm as an SDF COND / Verilog specify
# condition ("A2 & !B1 & !B2"): the `sdf_cond` of the group, the COND of
# its SDF entry and the `if` of its specify path are this one text, so a
# simulator that matches COND to the module path by text finds it.
proc ::chargesheet::cells::sdf_cond_expr {side} {
    if {![dict size $side]} { return -code error "sdf_cond_expr: an empty side state has no condition" }
    return [join [lmap {p v} $side { expr {$v ? $p : "!$p"} }] " & "]
}

# verilog_condition cond -- a one-bit Verilog expression (an `sdf_cond`,
# a specify condition, a model's continuous assignment: names, sized
# constants such as 1'b0, !, ~, &, &&, |, ||, ^, ==, !=, parentheses) as a
# Tcl expression over $v(NAME). Any other token is an error naming it.
proc ::chargesheet::cells::verilog_condition {cond} {
    set toks [regexp -all -inline {[0-9]+'[bBhH][0-9a-fA-F]+|[A-Za-z_][A-Za-z0-9_$]*|&&|\|\||==|!=|[!~&|^()]|\S} $cond]
    set e {}
    foreach t $toks {
        switch -regexp -- $t {
            {^[0-9]+'} {
                regexp {'([bBhH])(.+)$} $t -> base digits
                lappend e [expr {[scan $digits [expr {$base in {b B} ? "%b" : "%x"}]] ? 1 : 0}]
            }
            {^[A-Za-z_]} { lappend e "\$v($t)" }
            {^(&&|\|\||==|!=|[!^()])$} { lappend e $t }
            {^~$} { lappend e "!" }
            {^&$} { lappend e "&&" }
            {^\|$} { lappend e "||" }
            default { return -code error "condition \"$cond\": token \"$t\" is not a Verilog condition" }
        }
    }
    return [join $e " "]
}

# condition_states expr pins syntax -- the assignments of pins (every 0/1
# state, in cells::states order) under which a condition is true. syntax:
# liberty (a `when`, read by the one Liberty function parser) or verilog (an
# `sdf_cond` or specify condition, verilog_condition). A name outside pins
# is an error naming the condition.
proc ::chargesheet::cells::condition_states {cond pins syntax} {
    switch -- $syntax {
        liberty { set e [function_expr $cond] }
        verilog { set e [verilog_condition $cond] }
        default { return -code error "condition_states: syntax $syntax is not liberty or verilog" }
    }
    foreach name [regexp -all -inline {\$v\(([^)]+)\)} $e] {
        if {[string match {$v(*} $name]} continue
        if {$name ni $pins} { return -code error "condition \"$cond\": $name is not one of {$pins}" }
    }
    set out {}
    foreach s [states $pins] {
        array unset v
        array set v $s
        if {[catch {expr "($e) ? 1 : 0"} r]} {
            return -code error "condition \"$cond\": $r"
        }
        if {$r} { lappend out $s }
    }
    return $out
}

# self_driver cell edge -- how the cell's own output drives a pin edge: its
# first arc in its first sensitising state. Result: dict {from to side sense
# in_edge}, in_edge being the edge at the driving cell's input.
proc ::chargesheet::cells::self_driver {cell edge} {
    set arcs [arcs $cell]
    if {![llength $arcs]} {
        return -code error "cell [dict get $cell name]: no arc to drive with"
    }
    set arc [lindex $arcs 0]
    set s [lindex [dict get $arc switching] 0]
    set other [expr {$edge eq "rise" ? "fall" : "rise"}]
    return [dict create from [dict get $arc from] to [dict get $arc to] \
        side [dict get $s side] sense [dict get $s sense] \
        in_edge [expr {[dict get $s sense] eq "positive" ? $edge : $other}]]
}

# axis_index axis i -- the integer index a spec's load index names on an
# axis: an integer, `end` (the last point: max_capacitance) or `mid` (the
# middle point, rounded down); "" when off the axis.
proc ::chargesheet::cells::axis_index {axis i} {
    set n [llength $axis]
    switch -- $i {
        end { return [expr {$n - 1}] }
        mid { return [expr {($n - 1) / 2}] }
    }
    if {![string is integer -strict $i] || $i < 0 || $i >= $n} { return "" }
    return $i
}

# receiver_conditions cell pin receiver loads -- the documented conditions
# under which pin `pin` receives an edge: every driver of the spec's
# receiver block (spec/brief.tcl) times every arc from the pin, in each
# sensitising side state at each of the spec's load indices of that arc's
# load axis (loads: dict output -> axis; axis_index), and in each holding
# side state (at the middle of the load indices). An output held by an ideal source is a measuring
# device, not a condition, and is not one. Result: a list of dicts
#   {id TEXT edge rise|fall driver NAME to OUT mode switching|held
#    side STATE label TEXT load F load_index I}
proc ::chargesheet::cells::receiver_conditions {cell pin receiver loads} {
    set out {}
    set idx [dict get $receiver load_indices]
    foreach arc [arcs $cell] {
        if {[dict get $arc from] ne $pin} continue
        set to [dict get $arc to]
        if {![dict exists $loads $to]} {
            return -code error "cell [dict get $cell name] pin $pin: no load axis for output $to"
        }
        set axis [dict get $loads $to]
        set states {}
        foreach s [dict get $arc switching] {
            foreach i $idx { lappend states switching [dict get $s side] $i }
        }
        foreach h [dict get $arc held] {
            lappend states held [dict get $h side] [lindex $idx [expr {[llength $idx] / 2}]]
        }
        foreach edge {rise fall} {
            foreach drv [dict keys [dict get $receiver drivers]] {
                foreach {mode side i} $states {
                    set label [state_label $side]
                    set k [axis_index $axis $i]
                    lappend out [dict create \
                        id "$edge.$drv.$to.$mode.[string map {" " _ = ""} $label].l$k" \
                        edge $edge driver $drv to $to mode $mode side $side label $label \
                        load [expr {$k eq "" ? "" : [lindex $axis $k]}] load_index [expr {$k eq "" ? $i : $k}]]
                }
            }
        }
    }
    return $out
}
