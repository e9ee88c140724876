# tools/setup.sh: every tool's minimum version holds, and one step below it
# fails naming the tool (Debian's iverilog 12 and ngspice 44 among them).
# Each case puts one fake tool, printing a version the way the real one
# does, first on PATH; the other tools are the machine's.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::common

namespace eval ::setup_test {
    variable script [::chargesheet::common::root tools setup.sh]
    variable tmp [::chargesheet::common::build tmp setup_test-[pid]]
    file delete -force $tmp
    # tool -> {version line at the minimum} {one step below}
    variable cases {
        ngspice  {"** ngspice-45 : Circuit level simulation program" "** ngspice-44 : Circuit level simulation program"}
        magic    {"8.3.629" "8.3.628"}
        netgen   {"Netgen 1.5.321 compiled on" "Netgen 1.5.320 compiled on"}
        klayout  {"KLayout 0.30.0" "KLayout 0.29.12"}
        sta      {"3.1.0" "3.0.9"}
        yosys    {"Yosys 0.69+post (git sha1 v0.69)" "Yosys 0.68 (git sha1 v0.68)"}
        iverilog {"Icarus Verilog version 13.0 (stable)" "Icarus Verilog version 12.0 (stable)"}
        vvp      {"Icarus Verilog runtime version 13.0 (stable)" "Icarus Verilog runtime version 12.0 (stable)"}
        setpriv  {"setpriv from util-linux 2.33" "setpriv from util-linux 2.32.1"}
        patch    {"GNU patch 2.7" "GNU patch 2.6.1"}
    }
}

# setup_with tool line -- tools/setup.sh with a fake `tool` printing line
# first on PATH: dict {rc N out TEXT}.
proc ::setup_test::setup_with {tool line} {
    variable script
    variable tmp
    set bin [file join $tmp [clock microseconds]]
    file mkdir $bin
    set f [::chargesheet::common::write_file [file join $bin $tool] "#!/bin/sh\necho '$line'\n"]
    file attributes $f -permissions 0755
    set rc [catch {exec env PATH=$bin:$::env(PATH) bash $script 2>@1} out]
    return [dict create rc $rc out $out]
}

namespace eval ::setup_test {

test setup-1 {the machine's own tools pass} -body {
    set rc [catch {exec bash $script 2>@1} out]
    list $rc [string match "*setup: all tools present*" $out]
} -result {0 1}

test setup-2 {each tool at its minimum passes; one step below fails, naming the tool and both versions} -body {
    set out {}
    dict for {tool lines} $cases {
        lassign $lines at below
        set a [setup_with $tool $at]
        set b [setup_with $tool $below]
        lappend out [list $tool [dict get $a rc] [dict get $b rc] \
            [regexp "setup: $tool \[0-9.\]+ is older than" [dict get $b out]]]
    }
    set out
} -result {{ngspice 0 1 1} {magic 0 1 1} {netgen 0 1 1} {klayout 0 1 1} {sta 0 1 1} {yosys 0 1 1} {iverilog 0 1 1} {vvp 0 1 1} {setpriv 0 1 1} {patch 0 1 1}}

}

file delete -force $::setup_test::tmp
cleanupTests
