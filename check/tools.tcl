# chargesheet::check -- the tool gates: OpenSTA reads what we wrote, Yosys
# maps a design onto our library, Icarus with our models and SDF gives the
# path delays the SDF says. Each proc runs the tool and counts; the tests
# decide what count passes.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells
package require chargesheet::write
package provide chargesheet::check 0.1

namespace eval ::chargesheet::check {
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
}

# ---------------------------------------------------------------- OpenSTA

# sta_read liberty ?-verilog V -top T? ?-sdc S? ?-spef P? ?-sdf F? ?-build DIR?
# -- OpenSTA reads the files (sta -exit; a netlist needs -top for
# link_design; -sdf and -spef need the netlist).
# Result: dict {warnings N errors N rc N log TEXT} and, with -sdf, also
#   {annotated N unannotated N unannotated_arcs {LINE ...}
#    unannotated_checks N}
# from report_annotated_delay / report_annotated_check -report_unannotated.
# OpenSTA prints warnings and errors on stdout and exits 0 on warnings: the
# counts, not the exit code, are the gate.
proc ::chargesheet::check::sta_read {liberty args} {
    set a [::chargesheet::common::parse_key_args sta_read $args \
        {-verilog -top -sdc -spef -sdf -build} {}]
    set o [dict get $a opts]
    if {[llength [dict get $a rest]]} {
        return -code error "sta_read: unexpected arguments [dict get $a rest]"
    }
    foreach k {-sdc -spef -sdf -top} {
        if {[dict exists $o $k] && ![dict exists $o -verilog]} {
            return -code error "sta_read $liberty: $k needs -verilog"
        }
    }
    if {[dict exists $o -verilog] && ![dict exists $o -top]} {
        return -code error "sta_read $liberty: -verilog needs -top"
    }
    if {![dict exists $o -build]} {
        dict set o -build [::chargesheet::common::build check sta [file rootname [file tail $liberty]]]
    }
    set s "read_liberty [list [file normalize $liberty]]\n"
    if {[dict exists $o -verilog]} {
        append s "read_verilog [list [file normalize [dict get $o -verilog]]]\n"
        append s "link_design [list [dict get $o -top]]\n"
    }
    foreach {k cmd} {-sdc read_sdc -spef read_spef -sdf read_sdf} {
        if {[dict exists $o $k]} { append s "$cmd [list [file normalize [dict get $o $k]]]\n" }
    }
    if {[dict exists $o -sdf]} {
        append s "puts \"== annotated delay\"\nreport_annotated_delay -report_unannotated\n"
        append s "puts \"== annotated check\"\nreport_annotated_check -report_unannotated\n"
    }
    set r [::chargesheet::write::run_sta "sta_read $liberty" $s -build [dict get $o -build]]
    set out [dict create warnings [dict get $r warnings] errors [dict get $r errors] \
        rc [dict get $r rc] log [dict get $r log]]
    if {[dict exists $o -sdf]} {
        set out [dict merge $out [annotation_counts [dict get $r log]]]
    }
    return $out
}

# annotation_counts log -- totals of the two annotation reports in a log.
proc ::chargesheet::check::annotation_counts {log} {
    set d [dict create annotated -1 unannotated -1 unannotated_arcs {} unannotated_checks -1]
    set section ""
    set listing 0
    foreach line [split $log \n] {
        if {[regexp {^== annotated (delay|check)} $line -> section]} { set listing 0; continue }
        if {[regexp {^\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $line -> tot ann not]} {
            if {$section eq "delay"} {
                dict set d annotated $ann
                dict set d unannotated $not
            } elseif {$section eq "check"} {
                dict set d unannotated_checks $not
            }
            continue
        }
        if {[string match "Unannotated Arcs*" $line]} { set listing 1; continue }
        if {$listing && $section eq "delay" && [string trim $line] ne ""} {
            dict lappend d unannotated_arcs [string trim $line]
        }
    }
    if {[dict get $d unannotated] < 0 || [dict get $d unannotated_checks] < 0} {
        return -code error "sta_read: no annotation totals in the OpenSTA log"
    }
    return $d
}

# ------------------------------------------------------------------ Yosys

# yosys_map design top liberty ?-build DIR? -- map a Verilog design onto a
# library we wrote, flattened, into a structural netlist.
#   Library with >= 3 combinational cell classes and a buffer: abc -liberty.
#   Otherwise (yosys-abc refuses fewer than 3 classes and crashes without a
#   buffer): a techmap generated from the Liberty functions maps Yosys's
#   internal gates onto our cells, after `abc -g` onto the gate types the
#   library covers when there are two-input ones.
# keep_hierarchy modules are mapped first and flattened after, so double
# inversions survive. Instances get plain names (inst<N>) for Icarus.
# Result: dict {netlist PATH cells {CELL N ...} unmapped 0 method
#   abc_liberty|techmap map PATH log TEXT warnings N}.
# Any instance that is not a library cell is an error naming its types.
proc ::chargesheet::check::yosys_map {design top liberty args} {
    set a [::chargesheet::common::parse_key_args yosys_map $args {-build} {}]
    set o [dict get $a opts]
    set what "yosys_map $top onto [file tail $liberty]"
    if {![dict exists $o -build]} {
        dict set o -build [::chargesheet::common::build check yosys $top]
    }
    set dir [file normalize [dict get $o -build]]
    file mkdir [file join $dir tmp]
    set liberty [file normalize $liberty]
    set lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file $liberty]]
    set libcells [lmap c [dict get $lib cells] { dict get $c name }]
    set m [gate_matches $lib]
    set netlist [file join $dir ${top}_mapped.v]
    set mapfile [file join $dir techmap.v]

    set s "read_liberty -lib [list $liberty]\n"
    append s "read_verilog [list [file normalize $design]]\n"
    append s "synth -top [list $top]\n"
    if {[dict get $m classes] >= 3 && [dict exists $m gates {$_BUF_}]} {
        set method abc_liberty
        append s "abc -liberty [list $liberty]\n"
    } else {
        set method techmap
        set types [lmap g [dict keys [dict get $m gates]] {
            if {$g in {$_NOT_ $_BUF_}} continue
            string range $g 2 end-1
        }]
        if {[llength $types]} { append s "abc -g [join $types ,]\n" }
        ::chargesheet::common::write_file $mapfile [techmap_text $m $liberty]
        append s "techmap -map [list $mapfile]\n"
    }
    append s "opt_clean\n"
    append s "setattr -mod -unset keep_hierarchy\n"
    append s "flatten\n"
    append s "opt_clean -purge\n"
    append s "rename -enumerate -pattern inst% c:*\n"
    append s "check -assert\n"
    append s "write_verilog -noattr -noexpr [list $netlist]\n"
    set script [::chargesheet::common::write_file [file join $dir map.ys] $s]
    # -q keeps stdout to warnings; the full log goes to yosys.log.
    ::chargesheet::common::run_tool $what \
        env TMPDIR=[file join $dir tmp] yosys -q -l [file join $dir yosys.log] -s $script
    set log [::chargesheet::common::read_file [file join $dir yosys.log]]
    set warnings [llength [regexp -all -inline -line {^.*Warning.*$} $log]]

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
    return [dict create netlist $netlist cells $cells unmapped 0 method $method \
        map [expr {$method eq "techmap" ? $mapfile : ""}] log $log warnings $warnings]
}

# truth func pins -- output column of a Liberty function over pins (first
# pin slowest), or "" if the function names anything else.
proc ::chargesheet::check::truth {func pins} {
    set out {}
    foreach st [::chargesheet::cells::states $pins] {
        if {[catch {::chargesheet::cells::evaluate $func $st} v]} { return "" }
        lappend out $v
    }
    return $out
}

# permutations list -- every ordering of a list.
proc ::chargesheet::check::permutations {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    for {set i 0} {$i < [llength $l]} {incr i} {
        foreach p [permutations [lreplace $l $i $i]] {
            lappend out [linsert $p 0 [lindex $l $i]]
        }
    }
    return $out
}

# gate_matches lib -- which library cell implements which Yosys gate, from
# the Liberty functions (lib from ::chargesheet::write::read_liberty).
# Result: {classes N gates {GATE {cell C pins {GATEPIN CELLPIN ...} out Y}}}
# classes counts distinct single-output combinational functions (what
# yosys-abc calls cell classes); the smallest-area cell wins a gate.
proc ::chargesheet::check::gate_matches {lib} {
    variable yosys_gates
    set classes [dict create]
    set gates [dict create]
    foreach c [lsort -command [list apply {{a b} {
            expr {[dict get $a area] < [dict get $b area] ? -1 :
                  [dict get $a area] > [dict get $b area] ? 1 : 0}}}] [dict get $lib cells]] {
        set ins {}
        set outs {}
        dict for {p pa} [dict get $c pins] {
            if {[dict exists $pa pg_type]} continue
            if {[dict get $pa direction] eq "input"} { lappend ins $p }
            if {[dict get $pa direction] eq "output"} { lappend outs $p }
        }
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
proc ::chargesheet::check::techmap_text {m liberty} {
    set out "// Generated by check/tools.tcl from the functions in $liberty.\n"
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

# read_netlist text -- structural Verilog (as Yosys writes it, and our
# models' port lists) as a dict: module -> {ports {P ...} dirs {P input|output}
# instances {NAME {type T pins {PIN NET ...}}} assigns {LHS RHS ...}}.
# Escaped identifiers lose the backslash. Vectors are an error.
proc ::chargesheet::check::read_netlist {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    regsub -all {\mspecify\M.*?\mendspecify\M} $text " " text
    regsub -all -line {^\s*`.*$} $text " " text
    set id {\\\S+|[A-Za-z_][A-Za-z0-9_$]*}
    set out [dict create]
    # A Tcl RE takes its greediness from its first quantifier: split the
    # modules with a non-greedy one first, then read each.
    foreach chunk [regexp -all -inline {\mmodule\M.*?\mendmodule\M} $text] {
        if {![regexp "^module\\s+($id)\\s*(.*)endmodule\$" $chunk -> name body]} {
            return -code error "read_netlist: module not understood: [string range $chunk 0 60]"
        }
        set name [string trimleft $name \\]
        set m [dict create ports {} dirs {} instances {} assigns {}]
        foreach st [split $body ";"] {
            set st [string trim $st]
            if {$st eq ""} continue
            if {[regexp {^\(([^)]*)\)$} $st -> pl]} {
                dict set m ports [lmap p [split $pl ,] { ident [string trim $p] }]
            } elseif {[regexp {^(input|output|inout|wire|reg)\s+(.*)$} $st -> kind rest]} {
                if {[string match {*\[*} $rest] && ![string match "\\\\*" $rest]} {
                    return -code error "read_netlist $name: vectors not supported ($st)"
                }
                if {$kind in {input output inout}} {
                    foreach p [split $rest ,] { dict set m dirs [ident [string trim $p]] $kind }
                }
            } elseif {[regexp {^assign\s+(.*?)\s*=\s*(.*)$} $st -> l r]} {
                dict set m assigns [ident $l] [ident $r]
            } elseif {[regexp "^($id)\\s+($id)\\s*\\((.*)\\)\$" $st -> t i conns]} {
                set pins [dict create]
                foreach {- p n} [regexp -all -inline "\\.($id)\\s*\\(\\s*(\[^)\]*?)\\s*\\)" $conns] {
                    dict set pins [ident $p] [ident $n]
                }
                dict set m instances [ident $i] [dict create type [ident $t] pins $pins]
            } else {
                return -code error "read_netlist $name: statement not understood: $st"
            }
        }
        dict set out $name $m
    }
    return $out
}

# ident s -- a Verilog identifier without the escape backslash.
proc ::chargesheet::check::ident {s} {
    set s [string trim $s]
    if {[string index $s 0] eq "\\"} { return [string range $s 1 end] }
    return $s
}

# ----------------------------------------------------------------- Icarus

# icarus_vs_sdf netlist models sdf top ?-build DIR? ?-step S? -- path
# delays of a mapped netlist in Icarus (iverilog -gspecify -ginterconnect,
# $sdf_annotate, `timescale 1ns/1fs) next to the same paths summed from the
# SDF. A generated testbench starts every input at 0 and toggles each input
# up and down in turn, one every S seconds (default 10 ns), and timestamps
# every net of top. A path runs from the toggled input to each output that
# moved, back through the driver of each net that moved (one switching input
# per cell; reconvergent paths are an error for now). The SDF sum adds, per
# cell, the IOPATH value (typ) for the output's edge and, per net, the
# INTERCONNECT value for that net's edge.
# Result: dict {paths {PATH ...} compared N mismatches N sdf_messages N
#   log TEXT testbench PATH}; PATH = {from IN from_edge rise|fall to OUT
#   to_edge rise|fall through {INST ...} icarus_fs N sdf_fs N}.
proc ::chargesheet::check::icarus_vs_sdf {netlist models sdf top args} {
    set a [::chargesheet::common::parse_key_args icarus_vs_sdf $args {-build -step} {}]
    set o [dict merge [dict create -step 10e-9] [dict get $a opts]]
    set what "icarus_vs_sdf $top"
    if {![dict exists $o -build]} {
        dict set o -build [::chargesheet::common::build check icarus $top]
    }
    set dir [file normalize [dict get $o -build]]
    file mkdir [file join $dir tmp]
    set all [read_netlist [::chargesheet::common::read_file $netlist]]
    if {![dict exists $all $top]} { return -code error "$what: no module $top in $netlist" }
    set n [dict get $all $top]
    set mods [read_netlist [::chargesheet::common::read_file $models]]
    set sd [::chargesheet::write::read_sdf [::chargesheet::common::read_file $sdf]]
    set step_fs [expr {round([dict get $o -step] / 1e-15)}]

    set ins {}
    set outs {}
    foreach p [dict get $n ports] {
        switch -- [dict get $n dirs $p] {
            input { lappend ins $p }
            output { lappend outs $p }
            default { return -code error "$what: port $p is [dict get $n dirs $p]" }
        }
    }
    set nets [lsort -unique [concat [dict get $n ports] \
        [concat {*}[lmap {i d} [dict get $n instances] { dict values [dict get $d pins] }]] \
        [dict keys [dict get $n assigns]] [dict values [dict get $n assigns]]]]
    set nets [lmap x $nets { if {[regexp {^[0-9]+'} $x]} continue; set x }]
    foreach i [dict keys [dict get $n instances]] {
        if {$i in $nets} { return -code error "$what: instance $i has a net's name" }
    }

    # Testbench.
    set tb [file join $dir tb_$top.v]
    set s "`timescale 1ns/1fs\nmodule tb_$top;\n"
    foreach p $ins { append s "    reg [vname $p];\n" }
    foreach p $outs { append s "    wire [vname $p];\n" }
    append s "    $top dut ([join [lmap p [dict get $n ports] { string cat ".[vname $p]([vname $p])" }] {, }]);\n"
    append s "    initial begin\n"
    append s "        \$sdf_annotate(\"[file normalize $sdf]\", dut);\n"
    append s "        \$timeformat(-15, 0, \"\", 0);\n"
    foreach p $ins { append s "        [vname $p] = 1'b0;\n" }
    set t 0
    set toggles {}
    foreach p $ins {
        foreach {v edge} {1 rise 0 fall} {
            incr t $step_fs
            lappend toggles [list $p $edge $t]
            append s "        #[ns $step_fs] [vname $p] = 1'b$v;\n"
        }
    }
    append s "        #[ns $step_fs] \$finish;\n    end\n"
    # Ports are watched outside dut (after any port INTERCONNECT), the rest
    # inside; $strobe prints the settled value of the time step.
    foreach x $nets {
        set ref [expr {$x in [dict get $n ports] ? [vname $x] : "dut.[vname $x]"}]
        append s "    always @($ref) \$strobe(\"EV %t [list $x] %b\", \$realtime, $ref);\n"
    }
    append s "endmodule\n"
    ::chargesheet::common::write_file $tb $s

    set sim [file join $dir sim.vvp]
    set env [list env TMPDIR=[file join $dir tmp]]
    set log [::chargesheet::common::run_tool "$what: iverilog" {*}$env iverilog -gspecify -ginterconnect \
        -o $sim $tb [file normalize $netlist] [file normalize $models]]
    append log [::chargesheet::common::run_tool "$what: vvp" {*}$env vvp -n $sim]
    set msgs [llength [regexp -all -inline -line {^.*SDF (?:ERROR|WARNING).*$} $log]]

    # Events per net: {t value} in time order.
    set ev [dict create]
    foreach line [split $log \n] {
        if {[regexp {^EV\s+(\d+)\s+(\S+)\s+(\S)$} $line -> tt net v]} {
            dict lappend ev $net [list $tt $v]
        }
    }
    set drv [drivers $n $mods]
    set iop [sdf_delays $sd]
    set paths {}
    set mism 0
    foreach tg $toggles {
        lassign $tg p edge t0
        set win [dict create]
        dict for {net l} $ev {
            foreach e $l {
                lassign $e tt v
                if {$tt >= $t0 && $tt < $t0 + $step_fs} { dict lappend win $net $e }
            }
        }
        foreach y $outs {
            if {![dict exists $win $y]} continue
            if {[llength [dict get $win $y]] != 1} {
                return -code error "$what: $y moves [llength [dict get $win $y]] times after $p $edge"
            }
            lassign [lindex [dict get $win $y] 0] ty vy
            if {$ty - $t0 > 0.9 * $step_fs} {
                return -code error "$what: $y moved [ns [expr {$ty - $t0}]] ns after $p; -step too short"
            }
            set tr [trace_path $what $y $p $win $drv $iop $n]
            set d [expr {$ty - $t0}]
            if {$d != [dict get $tr sum]} { incr mism }
            lappend paths [dict create from $p from_edge $edge to $y \
                to_edge [expr {$vy eq "1" ? "rise" : "fall"}] through [dict get $tr through] \
                icarus_fs $d sdf_fs [dict get $tr sum]]
        }
    }
    if {![llength $paths]} { return -code error "$what: no output moved" }
    return [dict create paths $paths compared [llength $paths] mismatches $mism \
        sdf_messages $msgs log $log testbench $tb]
}

# vname x -- a net name as a Verilog identifier (escaped if needed).
proc ::chargesheet::check::vname {x} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $x]} { return $x }
    return "\\$x "
}

# ns fs -- femtoseconds as a delay in the testbench's 1ns unit.
proc ::chargesheet::check::ns {fs} {
    return [format %.6f [expr {$fs / 1e6}]]
}

# drivers netlist models -- {drv {NET DRIVER} inputs {INST {{PIN NET} ...}}}
# with DRIVER {kind inst inst I pin P} | {kind assign net N} | {kind port},
# from the netlist and the models' port directions.
proc ::chargesheet::check::drivers {n mods} {
    set drv [dict create]
    set inputs [dict create]
    foreach p [dict get $n ports] {
        if {[dict get $n dirs $p] eq "input"} { dict set drv $p [dict create kind port] }
    }
    dict for {l r} [dict get $n assigns] {
        dict set drv $l [dict create kind assign net $r]
    }
    dict for {i id} [dict get $n instances] {
        set t [dict get $id type]
        if {![dict exists $mods $t]} { return -code error "no model for cell $t (instance $i)" }
        dict set inputs $i {}
        dict for {pin net} [dict get $id pins] {
            if {![dict exists $mods $t dirs $pin]} {
                return -code error "model $t has no port $pin (instance $i)"
            }
            if {[dict get $mods $t dirs $pin] eq "output"} {
                dict set drv $net [dict create kind inst inst $i pin $pin]
            } else {
                dict lappend inputs $i [list $pin $net]
            }
        }
    }
    return [dict create drv $drv inputs $inputs]
}

# sdf_delays sdf -- {iopath {INST FROM TO} VALUES interconnect {FROM TO} VALUES}
# (VALUES as in read_sdf), instance paths joined with "/".
proc ::chargesheet::check::sdf_delays {sd} {
    set d [dict create iopath {} interconnect {}]
    foreach c [dict get $sd cells] {
        set inst [dict get $c instance]
        foreach e [dict get $c entries] {
            switch -- [dict get $e kind] {
                IOPATH {
                    dict set d iopath [list $inst [dict get $e from] [dict get $e to]] [dict get $e values]
                }
                INTERCONNECT {
                    set pre [expr {$inst eq "" ? "" : "$inst/"}]
                    dict set d interconnect [list $pre[dict get $e from] $pre[dict get $e to]] [dict get $e values]
                }
            }
        }
    }
    return $d
}

# edge_value what values edge -- the typ value (fs) for a rise or fall
# edge; error naming `what` if the SDF has no typ (Icarus applies typ).
proc ::chargesheet::check::edge_value {what values edge} {
    set v [lindex $values [expr {$edge eq "fall" && [llength $values] > 1 ? 1 : 0}] 1]
    if {$v eq ""} { return -code error "$what: no typ value in the SDF (Icarus applies typ)" }
    return [expr {round($v / 1e-15)}]
}

# trace_path what out in win drv iop n -- walk back from output net `out`
# to input `in` through the nets that moved in window win; sum the SDF.
proc ::chargesheet::check::trace_path {what out in win drv iop n} {
    set net $out
    set sum 0
    set through {}
    lassign [lindex [dict get $win $net] 0] t v
    # The output port's own INTERCONNECT (driver pin -> port).
    set load $out
    while {1} {
        set edge [expr {$v eq "1" ? "rise" : "fall"}]
        if {![dict exists $drv drv $net]} { return -code error "$what: net $net has no driver" }
        set dv [dict get $drv drv $net]
        switch -- [dict get $dv kind] {
            assign {
                set net [dict get $dv net]
                if {![dict exists $win $net]} { return -code error "$what: $net did not move" }
                lassign [lindex [dict get $win $net] end] t v
                continue
            }
            port { set src $net }
            inst { set src "[dict get $dv inst]/[dict get $dv pin]" }
        }
        if {$load ne "" && [dict exists $iop interconnect [list $src $load]]} {
            incr sum [edge_value "$what: INTERCONNECT $src $load" \
                [dict get $iop interconnect [list $src $load]] $edge]
        }
        if {[dict get $dv kind] eq "port"} {
            if {$net ne $in} { return -code error "$what: path to $out starts at $net, not $in" }
            break
        }
        set inst [dict get $dv inst]
        lappend through $inst
        set cands {}
        foreach pn [dict get $drv inputs $inst] {
            lassign $pn pin m
            if {![dict exists $win $m]} continue
            foreach e [dict get $win $m] {
                if {[lindex $e 0] <= $t} { lappend cands [list $pin $m $e] }
            }
        }
        if {![llength $cands]} {
            return -code error "$what: $inst output moved with no input event before it"
        }
        if {[llength $cands] > 1} {
            return -code error "$what: [llength $cands] input events of $inst before its output\
                moved (reconvergent paths are not supported)"
        }
        lassign [lindex $cands 0] pin m e
        set key [list $inst $pin [dict get $dv pin]]
        if {![dict exists $iop iopath $key]} { return -code error "$what: SDF has no IOPATH $key" }
        incr sum [edge_value "$what: IOPATH $key" [dict get $iop iopath $key] $edge]
        set load "$inst/$pin"
        set net $m
        lassign $e t v
    }
    return [dict create sum $sum through [lreverse $through]]
}
