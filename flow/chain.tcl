# chain.tcl -- the design of a sample that no committed design of
# flow/designs fits (part of chargesheet::flow, sourced by pkgIndex.tcl): a
# chain through every cell of the sample, in the sample's order. Each cell's
# first input (of its first arc) is driven by the stage before it (the first
# by the primary input `a`), its side inputs are primary inputs of their own
# (s<stage>_<pin>), so the whole-path check finds every sensitising state;
# the last stage drives the output `y`. Each stage is RTL from the cell's
# Liberty function in a keep_hierarchy module of its own, so that Yosys maps
# it alone onto the library (it cannot merge two stages, e.g. remove a
# double inversion), unless another cell of the sample gives the same
# function (as it is, or with inputs tied, as the genlib offers it to ABC):
# ABC maps by area and would take that cell (measured with yosys 0.69: the
# cs_inv_8 stage became cs_inv_1 beside it, and cs_nand3_1 with B, C tied to
# 1 beside that), so such a stage is an instance of its library cell (a black
# box under read_liberty -lib, as flow/designs/shift.v places cs_inv_8).
# chain_mapping reads back which cell each stage became (a gate of the main
# job). The SDC sets spec/brief.tcl's `sdc` values in the kit's units, as
# flow/designs/*.sdc do.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells
package require chargesheet::consume

namespace eval ::chargesheet::flow {
    # The generated design's top module (not a cell name: gate_cell must
    # not take the design's gates for a cell's).
    variable chain_top sample_chain
}

# chain_stages cells -- the stages of the chain: list of dicts {stage K
# cell NAME module M place rtl|instance in PIN out PIN side {PIN NET ...}
# a NET y NET}, K from 1; module is the stage's keep_hierarchy module (rtl)
# or the cell (instance). An error naming the cell when it has no
# combinational arc.
proc ::chargesheet::flow::chain_stages {cells} {
    variable chain_top
    if {[llength [lsort -unique $cells]] != [llength $cells]} {
        return -code error "flow: the cells [join $cells {, }] name a cell twice (design_for)"
    }
    set stages {}
    set prev a
    set k 0
    foreach name $cells {
        incr k
        set cell [::chargesheet::cells::describe $name]
        set arcs [::chargesheet::cells::arcs $cell]
        if {![llength $arcs]} {
            return -code error "flow: cell $name has no combinational arc to chain (design_for)"
        }
        set arc [lindex $arcs 0]
        set in [dict get $arc from]
        set out [dict get $arc to]
        set side [dict create]
        foreach p [::chargesheet::cells::inputs $cell] {
            if {$p ne $in} { dict set side $p [string tolower "s${k}_$p"] }
        }
        set y [expr {$k == [llength $cells] ? "y" : "n$k"}]
        set shared [shared_function $name [lsearch -all -inline -not -exact $cells $name]]
        set place [expr {$shared eq "" ? "rtl" : "instance"}]
        lappend stages [dict create stage $k cell $name place $place \
            module [expr {$place eq "rtl" ? "${chain_top}_$name" : $name}] in $in out $out \
            side $side a $prev y $y]
        set prev $y
    }
    return $stages
}

# shared_function name others -- the first cell of `others` that gives the
# function of cell `name`'s first output (up to input order), as it is or
# with some inputs tied to 0 or 1; "" when none does.
proc ::chargesheet::flow::shared_function {name others} {
    set key [function_class $name {}]
    foreach o $others {
        foreach ties [::chargesheet::consume::tie_sets [::chargesheet::cells::inputs [::chargesheet::cells::describe $o]]] {
            if {[function_class $o $ties] eq $key} { return $o }
        }
    }
    return ""
}

# function_class name ties -- the function class (consume::class_key) of cell
# name's first output with the pins of `ties` tied, or "" when it does not
# depend on every free input.
proc ::chargesheet::flow::function_class {name ties} {
    set cell [::chargesheet::cells::describe $name]
    set func [dict get $cell pins [lindex [::chargesheet::cells::outputs $cell] 0] function]
    set free [lmap p [::chargesheet::cells::inputs $cell] { expr {[dict exists $ties $p] ? [continue] : $p} }]
    if {![llength $free]} { return "" }
    set tt [lmap st [::chargesheet::cells::states $free] {
        ::chargesheet::cells::evaluate $func [dict merge $st $ties]
    }]
    if {![::chargesheet::consume::depends_on_all $tt [llength $free]]} { return "" }
    return [::chargesheet::consume::class_key $tt [llength $free]]
}

# verilog_function func -- a Liberty function as a Verilog expression.
proc ::chargesheet::flow::verilog_function {func} {
    set e [::chargesheet::cells::function_expr $func]
    regsub -all {\$v\(([^)]+)\)} $e {\1} e
    regsub -all {\m([01])\M} $e {1'b\1} e
    return [string map {"&&" "&" "||" "|" "!" "~"} $e]
}

# chain_verilog cells -- the Verilog text of the chain (a keep_hierarchy
# module per cell, then the top).
proc ::chargesheet::flow::chain_verilog {cells} {
    variable chain_top
    set stages [chain_stages $cells]
    set out "// $chain_top -- generated by flow/chain.tcl for the cells [join $cells {, }]:\n"
    append out "// a chain through every cell, each cell's first input driven by the stage\n"
    append out "// before it, its side inputs primary inputs; each stage RTL from the\n"
    append out "// cell's Liberty function, a keep_hierarchy module of its own, or an\n"
    append out "// instance of the library cell where another cell gives its function.\n"
    foreach s $stages {
        if {[dict get $s place] ne "rtl"} continue
        set name [dict get $s cell]
        set cell [::chargesheet::cells::describe $name]
        set ins [::chargesheet::cells::inputs $cell]
        set out_pin [dict get $s out]
        set ports [concat [lmap p $ins { string cat "input " $p }] [list "output $out_pin"]]
        append out "\n(* keep_hierarchy *)\nmodule [dict get $s module] ([join $ports {, }]);\n"
        set fn [verilog_function [dict get $cell pins $out_pin function]]
        if {[dict exists $cell pins $out_pin three_state]} {
            # A three-state output: Yosys's tribuf maps it onto the cell.
            set fn "~([verilog_function [dict get $cell pins $out_pin three_state]]) ? ($fn) : 1'bz"
        }
        append out "    assign $out_pin = $fn;\n"
        append out "endmodule\n"
    }
    set ins [list a]
    foreach s $stages { lappend ins {*}[dict values [dict get $s side]] }
    set ports [concat [lmap p $ins { string cat "input " $p }] [list "output y"]]
    append out "\nmodule $chain_top ([join $ports {, }]);\n"
    set wires [lmap s [lrange $stages 0 end-1] { dict get $s y }]
    if {[llength $wires]} { append out "    wire [join $wires {, }];\n" }
    foreach s $stages {
        set conns [list ".[dict get $s in]([dict get $s a])"]
        dict for {p net} [dict get $s side] { lappend conns ".$p\($net\)" }
        lappend conns ".[dict get $s out]([dict get $s y])"
        append out "    [dict get $s module] u[dict get $s stage] ([join $conns {, }]);\n"
    }
    append out "endmodule\n"
    return $out
}

# chain_sdc kit -- the chain's SDC: spec/brief.tcl's `sdc` values in the
# kit's units (as flow/designs/*.sdc), zero input and output delays.
proc ::chargesheet::flow::chain_sdc {kit} {
    variable chain_top
    set sdc [dict get [::chargesheet::check::spec] sdc]
    set ts [dict get $kit units time]
    set cs [dict get $kit units cap]
    set num {apply {{v} { string trimright [string trimright [format %.6f $v] 0] . }}}
    set out "# $chain_top.sdc -- generated by flow/chain.tcl: spec/brief.tcl's sdc in the kit's units.\n"
    append out "create_clock -name vclk -period [{*}$num [expr {[dict get $sdc clock_period] / $ts}]]\n"
    append out "set_input_delay 0 -clock vclk \[all_inputs\]\n"
    append out "set_output_delay 0 -clock vclk \[all_outputs\]\n"
    append out "set_input_transition [{*}$num [expr {[dict get $sdc input_transition] / $ts}]] \[all_inputs\]\n"
    append out "set_load [{*}$num [expr {[dict get $sdc output_load] / $cs}]] \[all_outputs\]\n"
    return $out
}

# chain_mapping netlist cells -- each stage's cell in a mapped netlist of the
# chain (consume::read_netlist): the instance driving the stage's output net.
# Result: list of {stage K want CELL got TYPE} (got "" when no instance
# drives the net: the stage was mapped away).
proc ::chargesheet::flow::chain_mapping {netlist cells} {
    variable chain_top
    set n [dict get [::chargesheet::consume::read_netlist [::chargesheet::common::read_file $netlist]] $chain_top]
    set out {}
    foreach s [chain_stages $cells] {
        set got ""
        dict for {inst d} [dict get $n instances] {
            if {[dict exists $d pins [dict get $s out]] && [dict get $d pins [dict get $s out]] eq [dict get $s y]} {
                set got [dict get $d type]
            }
        }
        lappend out [dict create stage [dict get $s stage] want [dict get $s cell] got $got]
    }
    return $out
}
