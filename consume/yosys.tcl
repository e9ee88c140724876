# chargesheet::consume Yosys -- map a design onto a library we wrote, by the
# first method that works for the library, each generated from the Liberty
# (the genlib, its techmap and the truth-table helpers: consume/genlib.tcl;
# the techmap of Yosys's gates: below):
#
#   abc_liberty  ABC maps onto the Liberty itself (abc -liberty). Always
#                tried first; what ABC answers is kept in the result.
#   abc_genlib   ABC's classic mapper onto a genlib written from the
#                Liberty's functions and areas: one gate per function class
#                (the smallest area), and the classes a cell gives with
#                inputs tied to a rail (cs_nand3_1 with C at 1 is a NAND2),
#                which `map` needs (a two-input AND/NAND/OR/NOR, both
#                phases). A derived gate is techmapped back onto its cell
#                with the tied pin on the constant.
#   techmap      no two-input class at all (an inverter-only library, on
#                which ABC's mapper aborts): `abc -g` onto the gate types
#                the library covers, then a techmap of Yosys's internal
#                gates onto our cells.
# Tri-state logic (`en ? a : 1'bz`): `tribuf` before `synth` (whose
# `opt -full`, opt_expr -mux_undef, otherwise takes the 'z for a don't-care
# and leaves `a`), then, before ABC (which skips three-state cells), a
# techmap of $_TBUF_ onto the library's three-state cell generated from its
# three_state and function (tbuf_match); a pin the cell inverts gets a
# $_NOT_, which opt_expr or ABC merges with the logic before it. Several
# three-state outputs on one net are a bus, not a conflict: the final
# `check` is read (three_state_check) instead of asserted.
# Measured with yosys 0.69 on the four-cell set (no buffer): abc -liberty
# warns "cannot detect the buffer gate" and "cannot detect the AND2, NAND2,
# OR2, and NOR2 gate", then yosys-abc dies in &nf (SIGSEGV; Yosys: "ABC
# failed with status B"); the genlib in the default &nf script dies the
# same way; `map` without a NAND2 equivalent stops with "Could not match
# both phases of AIG node".

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells
package require chargesheet::write

namespace eval ::chargesheet::consume {
    # Yosys's internal gates as Liberty functions of their pins, for the
    # techmap generated from our library's functions.
    variable yosys_gates {
        $_BUF_   {A}       {A}
        $_NOT_   {A}       {!A}
        $_AND_   {A B}     {A&B}
        $_NAND_  {A B}     {!(A&B)}
        $_OR_    {A B}     {A|B}
        $_NOR_   {A B}     {!(A|B)}
        $_XOR_   {A B}     {A^B}
        $_XNOR_  {A B}     {!(A^B)}
        $_ANDNOT_ {A B}    {A&!B}
        $_ORNOT_ {A B}     {A|!B}
        $_MUX_   {A B S}   {(A&!S)|(B&S)}
        $_NMUX_  {A B S}   {!((A&!S)|(B&S))}
        $_AOI3_  {A B C}   {!((A&B)|C)}
        $_OAI3_  {A B C}   {!((A|B)&C)}
        $_AOI4_  {A B C D} {!((A&B)|(C&D))}
        $_OAI4_  {A B C D} {!((A|B)&(C|D))}
    }
    # ABC's script for the genlib: structural choices, then the classic
    # mapper by area (the genlib carries no delays: timing is OpenSTA's).
    variable abc_genlib_script {strash dch\ -f map\ -a topo}
}

# yosys_map design top liberty ?-build DIR? -- map a Verilog design onto a
# library we wrote, flattened, into a structural netlist (methods above).
# Library cells instantiated in the design's RTL (shift's drive-8) are
# black boxes under read_liberty -lib and stay as they are.
# keep_hierarchy modules are mapped first and flattened after, so double
# inversions survive. Instances get plain names (inst<N>) for Icarus.
# Result: dict {netlist PATH cells {CELL N ...} unmapped 0 method
#   abc_liberty|abc_genlib|techmap abc_liberty ANSWER map PATH genlib PATH
#   derived {GATE {cell C ties {PIN 0|1 ...}} ...} left_out {CELL WHY ...}
#   tristate MATCH tristate_map PATH buses {NET N ...} log TEXT warnings N}
# ANSWER (abc_answer): what ABC said to -liberty. map/genlib are "" where
# the method has none. MATCH (tbuf_match) and tristate_map are "" for a
# library without a three-state cell, where tri-state logic in the design
# is an error naming it; buses: each net driven by N > 1 three-state
# outputs. Any instance that is not a library cell is an error
# naming its types; Yosys's `check` is part of every script, asserted, or
# with a three-state cell read by three_state_check.
proc ::chargesheet::consume::yosys_map {design top liberty args} {
    variable abc_genlib_script
    set a [::chargesheet::common::parse_key_args yosys_map $args {-build} {}]
    set o [dict get $a opts]
    set what "yosys_map $top onto [file tail $liberty]"
    if {![dict exists $o -build]} {
        dict set o -build [::chargesheet::common::build consume yosys $top]
    }
    set dir [file normalize [dict get $o -build]]
    file mkdir $dir
    set liberty [file normalize $liberty]
    set lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file $liberty]]
    set libcells [lmap c [dict get $lib cells] { dict get $c name }]
    set netlist [file join $dir ${top}_mapped.v]
    set head "read_liberty -lib [list $liberty]\n"
    append head "read_verilog [list [file normalize $design]]\n"
    append head "proc\ntribuf\nsynth -top [list $top]\n"
    # A library with a 2:1 MUX cell: the design's muxes become it (Yosys's
    # $_MUX_, which synth keeps for a mux of the design, techmapped after it
    # as a $_TBUF_ below); else ABC's area mapper may build a mux of
    # smaller cells (three of muxtree's six onto AOI22s and inverters, on a
    # 13-site MUX2). A design without a $_MUX_ maps as on any library.
    set mux [mux_match $lib]
    if {$mux ne ""} {
        set muxmap [::chargesheet::common::write_file [file join $dir mux_techmap.v] \
            [mux_techmap $mux $liberty]]
        append head "techmap -map [list $muxmap]\n"
    }
    set tri [tbuf_match $lib]
    set trimap ""
    if {$tri eq ""} {
        # Stops before ABC: a $_TBUF_ left would be a conflict or unmapped.
        append head "select -assert-none t:\$_TBUF_\n"
    } else {
        set trimap [::chargesheet::common::write_file [file join $dir tbuf_techmap.v] \
            [tbuf_techmap $tri $liberty]]
        # opt_expr folds the $_NOT_ of an inverted pin into an inversion
        # before it (else the techmap method keeps both, and ABC -liberty a
        # buffer for the pair); after synth it changes nothing else.
        append head "techmap -map [list $trimap]\nopt_expr\n"
    }
    set tail "opt_clean\n"
    append tail "setattr -mod -unset keep_hierarchy\n"
    append tail "flatten\n"
    append tail "opt_clean -purge\n"
    append tail "rename -enumerate -pattern inst% c:*\n"
    append tail [expr {$tri eq "" ? "check -assert\n" : "check\n"}]
    append tail "write_verilog -noattr -noexpr [list $netlist]\n"

    # abc -liberty, kept temp files: ABC's own answer is read from them.
    set pdir [file join $dir abc_liberty]
    file delete -force $pdir
    set r [yosys_run $what $pdir "${head}abc -nocleanup -showtmp -liberty [list $liberty]\n$tail"]
    if {$tri eq "" && [regexp {Assertion failed: selection is not empty: t:\$_TBUF_\nSelection contains:\n((?:\S+/\S+\n?)+)} \
            [dict get $r log] -> sel]} {
        return -code error "$what: the design has tri-state logic ([llength [split [string trim $sel] \n]]\
            \$_TBUF_ after tribuf) and the library has no three-state cell (an output with\
            three_state whose function is one input, as it is or inverted, and whose three_state\
            is one other input)"
    }
    set answer [abc_answer $pdir $r]
    set mapfile ""
    set genfile ""
    set g [genlib_gates $lib]
    if {[dict get $answer status] eq "ok"} {
        set method abc_liberty
        set log [dict get $r log]
    } else {
        if {[dict get $g two_input]} {
            set method abc_genlib
            set genfile [::chargesheet::common::write_file [file join $dir cells.genlib] \
                [genlib_text $g $liberty]]
            set scr [::chargesheet::common::write_file [file join $dir map.abc] \
                "[join $abc_genlib_script \n]\n"]
            set mid "abc -genlib [list $genfile] -script [list $scr]\n"
            set mapfile [::chargesheet::common::write_file [file join $dir genlib_techmap.v] \
                [genlib_techmap $g $liberty]]
            append mid "techmap -map [list $mapfile]\n"
        } else {
            set method techmap
            set m [gate_matches $lib]
            set types [lmap x [dict keys [dict get $m gates]] {
                if {$x in {$_NOT_ $_BUF_}} continue
                string range $x 2 end-1
            }]
            set mid [expr {[llength $types] ? "abc -g [join $types ,]\n" : ""}]
            set mapfile [::chargesheet::common::write_file [file join $dir techmap.v] \
                [techmap_text $m $liberty]]
            append mid "techmap -map [list $mapfile]\n"
        }
        file delete -force $netlist
        set r [yosys_run $what [file join $dir $method] "$head$mid$tail"]
        if {[dict get $r rc]} {
            return -code error "$what: yosys failed (method $method, exit [dict get $r rc]):\
                [join [lrange [split [dict get $r log] \n] end-12 end] \n]"
        }
        set log [dict get $r log]
    }
    set warnings [llength [regexp -all -inline -line {^.*Warning.*$} $log]]
    set buses [dict create]
    if {$tri ne ""} {
        set ck [three_state_check $log [list [dict get $tri cell] [dict get $tri out]]]
        if {[llength [dict get $ck other]]} {
            return -code error "$what: Yosys's check found [llength [dict get $ck other]] problem(s)\
                besides three-state buses (method $method):\n[join [dict get $ck other] \n]"
        }
        set buses [dict get $ck buses]
    }

    set n [dict get [read_netlist [::chargesheet::common::read_file $netlist]] $top]
    set cells [dict create]
    set bad [dict create]
    dict for {inst d} [dict get $n instances] {
        set t [dict get $d type]
        if {$t in $libcells} { dict incr cells $t } else { dict incr bad $t }
    }
    if {[dict size $bad]} {
        set list [join [lmap {t c} $bad { string cat "$t x$c" }] ", "]
        return -code error "$what: unmapped cells $list (method $method; netlist $netlist)"
    }
    if {![dict size $cells]} {
        return -code error "$what: the netlist has no cell (netlist $netlist)"
    }
    set derived [dict create]
    foreach gate [dict get $g gates] {
        if {[dict size [dict get $gate ties]]} {
            dict set derived [dict get $gate name] [dict filter $gate key cell ties]
        }
    }
    return [dict create netlist $netlist cells $cells unmapped 0 method $method \
        abc_liberty $answer map $mapfile genlib $genfile derived $derived \
        left_out [dict get $g left_out] tristate $tri tristate_map $trimap buses $buses \
        log $log warnings $warnings]
}

# yosys_run what dir script -- run yosys on a script text in folder dir
# (its working folder: ABC's kept temp files land there; TMPDIR inside).
# Result: dict {rc N log TEXT out TEXT}; a non-zero exit is not an error.
proc ::chargesheet::consume::yosys_run {what dir script} {
    file mkdir [file join $dir tmp]
    set ys [::chargesheet::common::write_file [file join $dir map.ys] $script]
    set logf [file join $dir yosys.log]
    set rc 0
    # -q keeps stdout to warnings and errors; the full log goes to yosys.log.
    if {[catch {exec {*}[::chargesheet::common::child] env -C $dir TMPDIR=[file join $dir tmp] yosys -q -l $logf -s $ys 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { return -code error "$what: cannot run yosys: $out" }
        set rc [lindex $ec 2]
    }
    set log [expr {[file exists $logf] ? [::chargesheet::common::read_file $logf] : ""}]
    return [dict create rc $rc log $log out $out]
}

# abc_answer dir r -- what ABC answered to `abc -liberty` in the yosys run r
# (yosys_run's dict) made in dir with -nocleanup -showtmp: status ok when
# yosys succeeded; otherwise yosys-abc is run again on the script Yosys
# left (the last module it extracted) to read ABC's own messages and exit.
# Result: dict {status ok|error|crashed yosys LINE exit N signal NAME
#   last_command CMD messages {LINE ...}}.
proc ::chargesheet::consume::abc_answer {dir r} {
    set out [dict create status ok yosys "" exit 0 signal "" last_command "" messages {}]
    if {![dict get $r rc]} { return $out }
    set log "[dict get $r log]\n[dict get $r out]"
    set err [lindex [regexp -all -inline -line {^ERROR: .*$} $log] end]
    dict set out yosys $err
    dict set out status error
    set tmps [regexp -all -inline {to `(_tmp_yosys-abc-[A-Za-z0-9]+)/input\.blif'} $log]
    if {![llength $tmps]} {
        dict set out messages [list "no ABC run (Yosys stopped before ABC)"]
        return $out
    }
    set tmp [lindex $tmps end]
    set rc 0
    if {[catch {exec {*}[::chargesheet::common::child] env -C $dir TMPDIR=[file join $dir tmp] yosys-abc -f $tmp/abc.script 2>@1} text opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set rc [lindex $ec 2] }
            CHILDKILLED {
                dict set out signal [lindex $ec 2]
                set rc [expr {128 + [signal_number [lindex $ec 2]]}]
            }
            default { dict set out messages [list "cannot rerun yosys-abc: $text"]; return $out }
        }
    }
    dict set out exit $rc
    if {[dict get $out signal] ne ""} { dict set out status crashed }
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\+ (.*)$} $line -> cmd]} { dict set out last_command [string trim $cmd]; continue }
        if {$line eq "" || [string match "========*" $line] || [string match "abc *>*" $line]} continue
        # Tcl's own note on a killed child is not ABC's.
        if {[string match "*YOSYS_ABC_DONE*" $line] || [string match "child *" $line]} continue
        dict lappend out messages $line
    }
    return $out
}

# signal_number name -- POSIX number of a fatal signal name (for the exit
# status a shell would show), 0 if unknown.
proc ::chargesheet::consume::signal_number {name} {
    set n [dict create SIGHUP 1 SIGINT 2 SIGQUIT 3 SIGILL 4 SIGTRAP 5 SIGABRT 6 SIGBUS 7 \
        SIGFPE 8 SIGKILL 9 SIGSEGV 11 SIGPIPE 13 SIGALRM 14 SIGTERM 15]
    return [expr {[dict exists $n $name] ? [dict get $n $name] : 0}]
}

# ---------------------------------------------------------------- techmap

# gate_matches lib -- which library cell implements which Yosys gate, from
# the Liberty functions (lib from ::chargesheet::write::read_liberty).
# Result: {classes N gates {GATE {cell C pins {GATEPIN CELLPIN ...} out Y}}}
# classes counts distinct single-output combinational functions (what
# yosys-abc calls cell classes); the smallest-area cell wins a gate.
proc ::chargesheet::consume::gate_matches {lib} {
    variable yosys_gates
    set classes [dict create]
    set gates [dict create]
    foreach c [lsort -command [list apply {{a b} {
            expr {[dict get $a area] < [dict get $b area] ? -1 :
                  [dict get $a area] > [dict get $b area] ? 1 : 0}}}] [dict get $lib cells]] {
        lassign [lib_signal_pins $c] ins outs
        if {[llength $outs] != 1} continue
        set y [lindex $outs 0]
        set pa [dict get $c pins $y]
        if {![dict exists $pa function] || [dict exists $pa three_state]} continue
        set func [dict get $pa function]
        set perms [permutations $ins]
        set tts [lmap p $perms { truth $func $p }]
        if {[lindex $tts 0] eq ""} continue
        dict set classes [lindex [lsort $tts] 0] 1
        foreach {g gpins gfunc} $yosys_gates {
            if {[dict exists $gates $g] || [llength $gpins] != [llength $ins]} continue
            set want [truth $gfunc $gpins]
            foreach p $perms tt $tts {
                if {$tt eq $want} {
                    set map {}
                    foreach gp $gpins cp $p { lappend map $gp $cp }
                    dict set gates $g [dict create cell [dict get $c name] pins $map out $y]
                    break
                }
            }
        }
    }
    return [dict create classes [dict size $classes] gates $gates]
}

# techmap_text matches liberty -- Yosys techmap modules, one per matched gate.
proc ::chargesheet::consume::techmap_text {m liberty} {
    set out "// Generated by consume/yosys.tcl from the functions in $liberty.\n"
    dict for {g d} [dict get $m gates] {
        set gp [dict keys [dict get $d pins]]
        set conns [lmap {gpin cpin} [dict get $d pins] { string cat ".$cpin\($gpin\)" }]
        lappend conns ".[dict get $d out](Y)"
        append out "module \\$g ([join [concat $gp Y] {, }]);\n"
        append out "    input [join $gp {, }];\n    output Y;\n"
        append out "    [dict get $d cell] _TECHMAP_REPLACE_ ([join $conns {, }]);\n"
        append out "endmodule\n"
    }
    return $out
}

# ------------------------------------------------------------ three-state

# lib_signal_pins c -- a Liberty cell's (read_liberty) signal pins, pg pins
# left out: {INPUTS OUTPUTS}, each a list in the cell's pin order.
proc ::chargesheet::consume::lib_signal_pins {c} {
    set ins {}
    set outs {}
    dict for {p pa} [dict get $c pins] {
        if {[dict exists $pa pg_type]} continue
        if {[dict get $pa direction] eq "input"} { lappend ins $p }
        if {[dict get $pa direction] eq "output"} { lappend outs $p }
    }
    return [list $ins $outs]
}

# one_output_cells lib n -- the library's cells with n signal inputs and one
# output that has a function: a flat list {CELL OUT PIN_ATTRS INPUTS ...}.
proc ::chargesheet::consume::one_output_cells {lib n} {
    set out {}
    foreach c [dict get $lib cells] {
        lassign [lib_signal_pins $c] ins outs
        if {[llength $outs] != 1 || [llength $ins] != $n} continue
        set pa [dict get $c pins [lindex $outs 0]]
        if {![dict exists $pa function]} continue
        lappend out $c [lindex $outs 0] $pa $ins
    }
    return $out
}

# smallest_cell found -- of the matches found (dicts with cell and area),
# the smallest area, then the first name; without its area. "" for none.
proc ::chargesheet::consume::smallest_cell {found} {
    set found [lsort -command [list apply {{a b} {
        set x [dict get $a area]; set y [dict get $b area]
        expr {$x < $y ? -1 : $x > $y ? 1 : [string compare [dict get $a cell] [dict get $b cell]]}}}] $found]
    if {![llength $found]} { return "" }
    return [dict remove [lindex $found 0] area]
}

# tbuf_match lib -- the library's cell for Yosys's $_TBUF_ (Y = E ? A : 'z),
# from the Liberty (lib from ::chargesheet::write::read_liberty): two
# inputs and one output whose three_state is one input (high impedance
# while "!EN" or "EN" holds) and whose function is the other, as it is or
# inverted. The smallest area wins, then the name.
# Result: "" or dict {cell C out Z data P data_inv 0|1 enable P enable_inv 0|1}
# (*_inv: the pin takes the complement of $_TBUF_'s A or E).
proc ::chargesheet::consume::tbuf_match {lib} {
    set found {}
    foreach {c z pa ins} [one_output_cells $lib 2] {
        if {![dict exists $pa three_state]} continue
        foreach {d e} [list {*}$ins [lindex $ins 1] [lindex $ins 0]] {
            # Tables over {data enable}: the function must not read the
            # enable, the three_state must not read the data.
            set f [truth [dict get $pa function] [list $d $e]]
            set t [truth [dict get $pa three_state] [list $d $e]]
            set dinv [lsearch -exact {{0 0 1 1} {1 1 0 0}} $f]
            set eoff [lsearch -exact {{1 0 1 0} {0 1 0 1}} $t]
            if {$dinv < 0 || $eoff < 0} continue
            # eoff 0: high impedance while the enable is 0 (drives on 1).
            lappend found [dict create cell [dict get $c name] area [dict get $c area] out $z \
                data $d data_inv $dinv enable $e enable_inv $eoff]
        }
    }
    return [smallest_cell $found]
}

# mux_match lib -- the library's cell for Yosys's $_MUX_ (Y = S ? B : A),
# from the Liberty (lib from ::chargesheet::write::read_liberty): three
# inputs and one output, not three-state, whose function is a 2:1 mux of
# them in some order of the pins. The smallest area wins, then the name.
# Result: "" or dict {cell C out Y a P b P s P} (the cell's pins that take
# $_MUX_'s A, B and S).
proc ::chargesheet::consume::mux_match {lib} {
    set found {}
    foreach {c y pa ins} [one_output_cells $lib 3] {
        if {[dict exists $pa three_state]} continue
        set f [truth [dict get $pa function] $ins]
        if {$f eq ""} continue
        foreach order [permutations $ins] {
            lassign $order a b sel
            set want [lmap st [::chargesheet::cells::states $ins] {
                expr {[dict get $st $sel] ? [dict get $st $b] : [dict get $st $a]}
            }]
            if {$want ne $f} continue
            lappend found [dict create cell [dict get $c name] area [dict get $c area] out $y a $a b $b s $sel]
            break
        }
    }
    return [smallest_cell $found]
}

# mux_techmap m liberty -- the Yosys techmap of $_MUX_ onto mux_match's cell.
proc ::chargesheet::consume::mux_techmap {m liberty} {
    set out "// Generated by consume/yosys.tcl from the function of [dict get $m cell]\n"
    append out "// in $liberty: Yosys's \$_MUX_ (Y = S ? B : A) onto it.\n"
    append out "module \\\$_MUX_ (A, B, S, Y);\n    input A, B, S;\n    output Y;\n"
    append out "    [dict get $m cell] _TECHMAP_REPLACE_ (.[dict get $m a](A), .[dict get $m b](B),\
        .[dict get $m s](S), .[dict get $m out](Y));\nendmodule\n"
    return $out
}

# tbuf_techmap m liberty -- the Yosys techmap of $_TBUF_ onto tbuf_match's
# cell; an inverted pin through a $_NOT_ (folded into an inversion before
# it by opt_expr or ABC: `en ? ~a : 1'bz` costs no gate).
proc ::chargesheet::consume::tbuf_techmap {m liberty} {
    set out "// Generated by consume/yosys.tcl from the three_state and function of\n"
    append out "// [dict get $m cell] in $liberty: Yosys's \$_TBUF_ onto it.\n"
    append out "module \\\$_TBUF_ (A, E, Y);\n    input A, E;\n    output Y;\n"
    set conns {}
    foreach {pin gp k} [list [dict get $m data] A data_inv [dict get $m enable] E enable_inv] {
        if {[dict get $m $k]} {
            set w [string tolower $gp]_n
            append out "    wire $w;\n    \\\$_NOT_ not_$gp (.A($gp), .Y($w));\n"
            lappend conns ".$pin\($w\)"
        } else {
            lappend conns ".$pin\($gp\)"
        }
    }
    lappend conns ".[dict get $m out](Y)"
    append out "    [dict get $m cell] _TECHMAP_REPLACE_ ([join $conns {, }]);\nendmodule\n"
    return $out
}

# three_state_check log tri -- the last CHECK pass of a Yosys log, where a
# net whose every driver is a three-state output (tri: {CELL PIN ...}) is a
# bus, not a conflict. Result: dict {buses {NET N ...} other {WARNING ...}}:
# the buses with their driver counts, and every other problem as Yosys
# wrote it.
proc ::chargesheet::consume::three_state_check {log tri} {
    set at [string last "Executing CHECK pass" $log]
    if {$at < 0} { return -code error "three_state_check: the log has no CHECK pass" }
    set text [string range $log $at end]
    set text [string range $text 0 [string first "Found and reported" $text]-1]
    set buses [dict create]
    set other {}
    # One warning per "Warning:" line, with the indented lines after it.
    foreach w [lrange [split [string map [list "\nWarning: " \x01] "\n$text"] \x01] 1 end] {
        set lines [lmap l [split [string trimright $w] \n] { expr {[string trim $l] eq "" ? [continue] : $l} }]
        set ok [regexp {^multiple conflicting drivers for [^.]+\.(.*):$} [lindex $lines 0] -> net]
        foreach l [lrange $lines 1 end] {
            if {![regexp {^\s+port (\S+)\[0\] of cell \S+ \((\S+)\)$} $l -> pin type]
                    || ![dict exists $tri $type] || [dict get $tri $type] ne $pin} { set ok 0 }
        }
        if {$ok} {
            dict set buses [string trimleft $net \\] [expr {[llength $lines] - 1}]
        } else {
            lappend other [join $lines \n]
        }
    }
    return [dict create buses $buses other $other]
}
