package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# SDF of a mapped netlist (consume/sdf.tcl): OpenSTA's write_sdf written
# again with full triples and the kit's header; the reader; the parser's
# refusals. The library: the writer sample (writer test input).

package require chargesheet::consume
package require chargesheet::kit

set kit [::chargesheet::kit::load -corner tt]
set sample [source [::chargesheet::common::root tests cases char_writer_sample.tcl]]
set build [::chargesheet::common::build tests consume sdf]
file delete -force $build
file mkdir $build
set lib [::chargesheet::common::write_file [file join $build cs.lib] \
    [::chargesheet::write::liberty [dict create name chargesheet_sky130a kit $kit cells [list $sample]]]]
set sdc [::chargesheet::common::root flow designs chain.sdc]
set netlist [dict get [::chargesheet::consume::yosys_map \
    [::chargesheet::common::root flow designs chain.v] chain $lib -build [file join $build yosys]] netlist]
set r [::chargesheet::consume::sdf $kit $netlist chain $lib $sdc -build [file join $build sta]]
set ours [::chargesheet::consume::read_sdf [dict get $r text]]
set sta [::chargesheet::consume::read_sdf [::chargesheet::common::read_file [dict get $r sta_sdf]]]

# entries sd kind: the entries of one kind, as {INSTANCE FROM TO VALUES}.
proc entries {sd kind} {
    set out {}
    foreach c [dict get $sd cells] {
        foreach e [dict get $c entries] {
            if {[dict get $e kind] eq $kind} {
                lappend out [list [dict get $c instance] [dict get $e from] [dict get $e to] [dict get $e values]]
            }
        }
    }
    return $out
}

test sdf-header-1 {header: SDF 3.0, the design, the kit's corner, voltage and temperature, 1ns} -body {
    set h [dict get $ours header]
    lmap k {SDFVERSION DESIGN PROCESS VOLTAGE TEMPERATURE TIMESCALE DIVIDER} { dict get $h $k }
} -result {3.0 chain tt 1.8:1.8:1.8 25.0:25.0:25.0 1ns /}

test sdf-values-1 {every value is a full (v:v:v) triple: no "::", no empty value} -body {
    list [regexp -all {::} [dict get $r text]] [regexp -all {\(\)} [dict get $r text]] \
        [regexp -all {\([0-9.]+:[0-9.]+:[0-9.]+\)} [dict get $r text]]
} -result {0 0 28}

test sdf-values-2 {as many IOPATH and INTERCONNECT entries as OpenSTA wrote, in the same order} -body {
    lmap kind {IOPATH INTERCONNECT} {
        list [llength [entries $ours $kind]] \
            [expr {[lmap e [entries $ours $kind] {lrange $e 0 2}] eq [lmap e [entries $sta $kind] {lrange $e 0 2}]}]
    }
} -result {{8 1} {12 1}}

test sdf-values-3 {min and max are OpenSTA's to the fs, typ is max} -body {
    set bad {}
    foreach kind {IOPATH INTERCONNECT} {
        foreach o [entries $ours $kind] s [entries $sta $kind] {
            foreach ov [lindex $o 3] sv [lindex $s 3] {
                lassign $ov omin otyp omax
                lassign $sv smin - smax
                foreach {a b} [list $omin $smin $omax $smax $otyp $smax] {
                    if {round($a / 1e-15) != round($b / 1e-15)} { lappend bad [lrange $o 0 2] }
                }
            }
        }
    }
    set bad
} -result {}

test sdf-values-4 {OpenSTA computed the delays from our tables (not zero, rise differs from fall)} -body {
    set out {}
    foreach e [entries $ours IOPATH] {
        lassign [lindex $e 3] rise fall
        if {[lindex $rise 1] <= 0 || [lindex $rise 1] == [lindex $fall 1]} { lappend out $e }
    }
    list [llength [entries $ours IOPATH]] $out
} -result {8 {}}

test sdf-triple-1 {value rewriting: (a::b) -> (a:b:b), (a) -> (a:a:a), () kept, 1ps -> ns} -body {
    set t {(DELAYFILE (SDFVERSION "3.0") (TIMESCALE 1ps)
        (CELL (CELLTYPE "x") (INSTANCE u1)
          (DELAY (ABSOLUTE (IOPATH A Y (10::20) (5)) (IOPATH B Y () (1:2:3))))))}
    regexp -all -inline {\(IOPATH[^\n]*\)} [::chargesheet::consume::sdf_text \
        [::chargesheet::consume::parse_sdf $t] $kit x 6]
} -result {{(IOPATH A Y (0.010000:0.020000:0.020000) (0.005000:0.005000:0.005000))} {(IOPATH B Y () (0.001000:0.002000:0.003000))}}

test sdf-triple-2 {triple_parts of the SDF value forms} -body {
    lmap w {1.5 1:2:3 1::3 :2: -0.5 A 1:2 .} { ::chargesheet::consume::triple_parts $w }
} -result {{1.5 1.5 1.5} {1 2 3} {1 {} 3} {{} 2 {}} {-0.5 -0.5 -0.5} {} {} {}}

test sdf-parse-1 {unbalanced parentheses are an error} -body {
    ::chargesheet::consume::parse_sdf {(DELAYFILE (CELL (CELLTYPE "x")}
} -returnCodes error -result {parse_sdf: unbalanced parentheses or several top-level lists}

test sdf-sta-1 {an OpenSTA warning while computing the SDF is an error naming the design} -body {
    set bad [::chargesheet::common::write_file [file join $build bad.v] \
        "module chain (a, y1);\n  input a;\n  output y1;\n  cs_nosuch u (.A(a), .Y(y1));\nendmodule\n"]
    ::chargesheet::consume::sdf $kit $bad chain $lib $sdc -build [file join $build bad]
} -returnCodes error -match glob -result {sdf chain: OpenSTA reported 1 warnings, 0 errors*Warning*cs_nosuch*}

set cond_sdf {(DELAYFILE (SDFVERSION "3.0") (DESIGN "one") (DIVIDER /) (TIMESCALE 1ns)
 (CELL (CELLTYPE "cs_aoi22_1") (INSTANCE u1)
  (DELAY (ABSOLUTE
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.090000:0.090000:0.090000) (0.040000:0.040000:0.040000)))
    (IOPATH A1 Y (0.099510:0.099510:0.099510) (0.049684:0.049684:0.049684))))))
}

test sdf-cond-1 {read_sdf: a COND entry is its IOPATH with the condition's text} -body {
    set e [dict get [lindex [dict get [::chargesheet::consume::read_sdf $cond_sdf] cells] 0] entries]
    lmap x $e { list [expr {[dict exists $x cond] ? [dict get $x cond] : "-"}] [dict get $x from] [format %.4g [lindex [dict get $x values] 0 1]]}
} -result {{{A2 & !B1 & !B2} A1 9e-11} {- A1 9.951e-11}}

test sdf-cond-2 {icarus_sdf: every COND entry out, the rest verbatim; sdf_delays takes the IOPATH without COND} -body {
    set v [::chargesheet::consume::icarus_sdf $cond_sdf]
    set d [::chargesheet::consume::sdf_delays [::chargesheet::consume::read_sdf [dict get $v text]]]
    list [dict get $v dropped] [regexp {COND} [dict get $v text]] [regexp {\(IOPATH A1 Y \(0.099510:0.099510:0.099510\)} [dict get $v text]] \
        [dict map {k v} [dict get [::chargesheet::consume::sdf_delays [::chargesheet::consume::read_sdf $cond_sdf]] iopath] {
            lmap tr $v { lmap x $tr { format %.6g $x } } }] \
        [expr {[dict get $d iopath] eq [dict get [::chargesheet::consume::sdf_delays [::chargesheet::consume::read_sdf $cond_sdf]] iopath]}]
} -result {1 0 1 {{u1 A1 Y} {{9.951e-11 9.951e-11 9.951e-11} {4.9684e-11 4.9684e-11 4.9684e-11}}} 1}

test sdf-cond-3 {a COND without an IOPATH is an error} -body {
    ::chargesheet::consume::read_sdf {(DELAYFILE (CELL (CELLTYPE "x") (INSTANCE u) (DELAY (ABSOLUTE (COND A)))))}
} -returnCodes error -result {read_sdf: a COND entry without a condition or an IOPATH}

test sdf-cond-4 {our SDF puts the IOPATH without COND before the COND entries (OpenSTA reads the last entry for a pin pair over every group it matches)} -body {
    set text [::chargesheet::consume::sdf_text [::chargesheet::consume::parse_sdf $cond_sdf] $kit one 6]
    list [expr {[string first "(IOPATH A1 Y (0.099510" $text] < [string first "(COND" $text]}] \
        [llength [regexp -all -inline {\(COND } $text]]
} -result {1 1}

cleanupTests
