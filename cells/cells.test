package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# Cell descriptions: arcs and states derived from the functions, the LVS
# reference derived from the devices, and malformed descriptions (the cases
# in tests/cases/cells/, written by the project) failing before any tool
# runs, with a message naming the cell and the pin or device.

package require chargesheet::cells
namespace eval ::cells_test {
    variable cases [file normalize [file join [file dirname [info script]] .. tests cases cells]]
    set ::env(CHARGESHEET_CELL_PATH) $cases
}

# with cell key value ... -- a copy of a description with keys (dict paths
# as lists) set.
proc ::cells_test::with {cell args} {
    foreach {path v} $args { dict set cell {*}$path $v }
    return $cell
}

test cells-1.1 {every cell of the set is described and valid} -body {
    lmap n {cs_inv_1 cs_inv_8 cs_nand3_1 cs_aoi22_1} {
        dict get [::chargesheet::cells::describe $n] name
    }
} -result {cs_inv_1 cs_inv_8 cs_nand3_1 cs_aoi22_1}

test cells-1.2 {arcs: every input to Y, negative unate; sensitising and holding states per pin} -body {
    lmap n {cs_nand3_1 cs_aoi22_1} {
        lmap a [::chargesheet::cells::arcs [::chargesheet::cells::describe $n]] {
            list [dict get $a from] [dict get $a timing_sense] \
                [lmap s [dict get $a switching] { ::chargesheet::cells::state_label [dict get $s side] }] \
                [llength [dict get $a held]]
        }
    }
} -result {{{A negative_unate {{B=1 C=1}} 3} {B negative_unate {{A=1 C=1}} 3} {C negative_unate {{A=1 B=1}} 3}} {{A1 negative_unate {{A2=1 B1=0 B2=0} {A2=1 B1=0 B2=1} {A2=1 B1=1 B2=0}} 5} {A2 negative_unate {{A1=1 B1=0 B2=0} {A1=1 B1=0 B2=1} {A1=1 B1=1 B2=0}} 5} {B1 negative_unate {{A1=0 A2=0 B2=1} {A1=0 A2=1 B2=1} {A1=1 A2=0 B2=1}} 5} {B2 negative_unate {{A1=0 A2=0 B1=1} {A1=0 A2=1 B1=1} {A1=1 A2=0 B1=1}} 5}}}

test cells-1.3 {a side state as a when and an sdf_cond: every side input named, each selecting that state alone} -body {
    set side {A2 1 B1 0 B2 1}
    set w [::chargesheet::cells::when_expr $side]
    set c [::chargesheet::cells::sdf_cond_expr $side]
    list $w $c [::chargesheet::cells::condition_states $w {A2 B1 B2} liberty] \
        [::chargesheet::cells::condition_states $c {A2 B1 B2} verilog]
} -result {A2&!B1&B2 {A2 & !B1 & B2} {{A2 1 B1 0 B2 1}} {{A2 1 B1 0 B2 1}}}

test cells-1.4 {condition_states reads the SDF/Verilog forms: ==, 1'b0/1'b1, ~, &&, ||} -body {
    list [::chargesheet::cells::condition_states "A == 1'b1 && B == 1'b0" {A B} verilog] \
        [::chargesheet::cells::condition_states "~A || B" {A B} verilog] \
        [::chargesheet::cells::condition_states "A' B + !A" {A B} liberty]
} -result {{{A 1 B 0}} {{A 0 B 0} {A 0 B 1} {A 1 B 1}} {{A 0 B 0} {A 0 B 1}}}

test cells-1.5 {condition_states: a pin outside the side inputs, a foreign token, an empty state; each an error naming it} -body {
    set out {}
    foreach {c syn} {"A & D" verilog "A # B" verilog "A&D" liberty} {
        catch {::chargesheet::cells::condition_states $c {A B} $syn} m
        lappend out $m
    }
    catch {::chargesheet::cells::when_expr {}} m
    lappend out $m
} -result {{condition "A & D": D is not one of {A B}} {condition "A # B": token "#" is not a Verilog condition} {condition "A&D": D is not one of {A B}} {when_expr: an empty side state has no condition}}

test cells-2.1 {the LVS reference is derived from the devices: ports in port_order, one line per finger} -body {
    set text [::chargesheet::cells::reference_netlist [::chargesheet::cells::describe cs_inv_8]]
    list [regexp -line -inline {^\.subckt.*$} $text] \
        [llength [regexp -all -inline -line {^XMN_\d Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15$} $text]] \
        [llength [regexp -all -inline -line {^XMP_\d Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15$} $text]]
} -result {{{.subckt cs_inv_8 A Y VPWR VGND}} 8 8}

test cells-2.2 {the derived reference of cs_inv_1 holds its two devices} -body {
    set text [::chargesheet::cells::reference_netlist [::chargesheet::cells::describe cs_inv_1]]
    regexp -all -inline -line {^X.*$} $text
} -result {{XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15}}

# --- malformed descriptions (tests/cases/cells/<name>/cell.tcl) ------------

foreach {n name msg} {
    1 cs_bad_nodir   {cell cs_bad_nodir pin B: no direction}
    2 cs_bad_func    {cell cs_bad_func pin Y: function "!(A&Q)" names Q, not an input pin}
    3 cs_bad_nofunc  {cell cs_bad_nofunc pin Y: output with no function}
    4 cs_bad_model   {cell cs_bad_model device MN: unknown model sky130_fd_pr__nfet_g5v0d10v5 (drawable: sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, sky130_fd_pr__pfet_01v8_hvt)}
    5 cs_bad_w       {cell cs_bad_w device MP: w must be a number > 0 (um), not 0}
} {
    test cells-3.$n "malformed description $name: an error naming the cell and the pin or device" -body {
        ::chargesheet::cells::describe $name
    } -returnCodes error -result $msg
}

test cells-3.6 {a negative W, an unknown direction, a body off the rails, an undriven input} -body {
    set c [::chargesheet::cells::describe cs_inv_1]
    lmap bad [list \
        [::cells_test::with $c {devices MN w} -0.65] \
        [::cells_test::with $c {pins A direction} sideways] \
        [::cells_test::with $c {devices MP b} Y] \
        [::cells_test::with $c {devices MN g} VGND {devices MP g} VGND]] {
        catch {::chargesheet::cells::validate $bad} msg
        set msg
    }
} -result {{cell cs_inv_1 device MN: w must be a number > 0 (um), not -0.65} {cell cs_inv_1 pin A: direction sideways is not input, output or inout} {cell cs_inv_1 device MP: body Y is not a pg pin} {cell cs_inv_1 pin A: drives no device gate and is on no transmission gate's diffusion}}

test cells-3.6b {a pin on diffusion: the MUX2's data pins are on transmission gates; a lone pass nfet, or an nfet and pfet on one gate net, is no transmission gate} -body {
    set m [::chargesheet::cells::describe cs_mux2_1]
    set kinds [lmap p {A0 A1 S} { ::chargesheet::cells::input_kind $m $p }]
    # A0 on the nfet of TG0 alone (its pfet moved to node A1's side).
    set lone [::cells_test::with $m {devices MP0 s} A1]
    # TG0's pfet gated by sb as its nfet is: one gate net, not complementary.
    set same [::cells_test::with $m {devices MP0 g} sb]
    list $kinds [::chargesheet::cells::input_kind $lone A0] [::chargesheet::cells::input_kind $same A0] \
        [catch {::chargesheet::cells::validate $lone} msg] $msg
} -result {{diffusion diffusion gate} {} {} 1 {cell cs_mux2_1 pin A0: drives no device gate and is on no transmission gate's diffusion}}

test cells-3.7 {the main job refuses a malformed description before any tool runs} -setup {
    package require chargesheet::flow
    set build [::chargesheet::common::build tmp cells_test-[pid]]
    set ::env(CHARGESHEET_BUILD) $build
} -body {
    set rc [catch {::chargesheet::flow::run -cells {cs_inv_1 cs_bad_nofunc}} msg]
    list $rc $msg [file exists $build] [dict get [::chargesheet::pool::stats] decks]
} -cleanup {
    unset ::env(CHARGESHEET_BUILD)
    file delete -force $build
} -result {1 {cell cs_bad_nofunc pin Y: output with no function} 0 0}

test cells-3.8 {an unknown cell is an input error naming it, where it was looked for and every known cell (those of cells/ and of CHARGESHEET_CELL_PATH, each once, sorted)} -body {
    set known [lsort -unique [lmap f [concat [glob [::chargesheet::common::root cells * cell.tcl]] \
        [glob [file join $::cells_test::cases * cell.tcl]]] { file tail [file dirname $f] }]]
    list [catch {::chargesheet::cells::describe cs_nocell} e o] \
        [expr {$e eq "unknown cell \"cs_nocell\": no cs_nocell/cell.tcl in cells/ and CHARGESHEET_CELL_PATH (known: [join $known {, }])"}] \
        [dict get $o -errorcode]
} -result {1 1 {CHARGESHEET INPUT}}

test cells-3.9 {a cell.tcl Tcl cannot run is an input error naming the cell, the file and the line: for a missing close-brace the brace left open; for another error the line of the command} -setup {
    set dir [file join [::tcltest::temporaryDirectory] cells_syntax_[pid]]
    file mkdir [file join $dir cs_syn_1] [file join $dir cs_syn_2]
    ::chargesheet::common::write_file [file join $dir cs_syn_1 cell.tcl] \
        "# a comment with a \{ brace\ndict create \\\n    name cs_syn_1 \\\n    pins \{\n        A \{direction input\n    \}\n"
    ::chargesheet::common::write_file [file join $dir cs_syn_2 cell.tcl] "set a 1\nset b \[expr \{1 +\}\]\n"
    set saved $::env(CHARGESHEET_CELL_PATH)
    set ::env(CHARGESHEET_CELL_PATH) $dir
} -body {
    lmap n {cs_syn_1 cs_syn_2} {
        list [catch {::chargesheet::cells::describe $n} e o] [string map [list [::chargesheet::cells::shown_path $dir] DIR] $e] [dict get $o -errorcode]
    }
} -cleanup {
    set ::env(CHARGESHEET_CELL_PATH) $saved
    file delete -force $dir
} -result [list \
    [list 1 "cell cs_syn_1: DIR/cs_syn_1/cell.tcl line 4: missing close-brace (the \{ opened there is never closed; the command starts at line 2)" {CHARGESHEET INPUT}] \
    [list 1 {cell cs_syn_2: DIR/cs_syn_2/cell.tcl line 2: missing operand at _@_ in expression "1 +_@_"} {CHARGESHEET INPUT}]]

cleanupTests
