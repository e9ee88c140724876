# The CI sample's calibration run (spec/brief.tcl `ci_calibration`): the
# kit's cells through the calibration job from cold (flow/calibrate.tcl),
# both netlist kinds. Its gates (sign-off, OpenSTA, the midpoint checks and
# the medians against the kit's tables), its left-out models against
# UNMET.md, the committed samples against the run's Liberty (a regression
# test of the project's own output, not a validation), the histograms, and
# every committed calibration sample read by OpenSTA.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

namespace eval ::calibration_run_test {
    variable spec [::chargesheet::check::spec]
    variable runs [dict get $spec ci_calibration]
    variable build [::chargesheet::common::build tmp calibration_run_test-[pid]]
    file delete -force $build
    file mkdir $build
}

dict for {corner cells} $::calibration_run_test::runs {
    set t [clock milliseconds]
    set rc [catch {::chargesheet::flow::calibrate -cells $cells -corner $corner} result]
    puts "CI calibration run at $corner ([join $cells {, }]): [expr {([clock milliseconds] - $t) / 1000}] s"
    set lc [dict get [::chargesheet::kit::corners] $corner liberty]

    test calibration-run-gates-$corner "every gate of the CI calibration run at $corner passes (what misses is left out of the calibration library, with its gates)" -body {
        if {$rc} { return $result }
        lmap g [::chargesheet::flow::failed_gates [dict get $result gates]] { ::chargesheet::check::gate_label $g }
    } -result {}

    test calibration-run-medians-$corner "each cell and netlist kind of the run at $corner has its median gates against the kit's tables: one per table kind and pooled, in the run's gates or with its left-out model; a kept one within its bound" -body {
        if {$rc} { return $result }
        set out {}
        set all [concat [dict get $result gates] {*}[lmap u [dict get $result left_out] { dict get $u gates }]]
        foreach c $cells {
            foreach kind [dict get $::calibration_run_test::spec calibration netlists] {
                set name [::chargesheet::cells::calibration_name $c $kind]
                set m [lmap g $all {
                    expr {[string match "$name median *: project vs the kit's shipped tables" [dict get $g name]] ? $g : [continue]}
                }]
                set kinds [lsort [lmap g $m { lindex [dict get $g name] 2 }]]
                lappend out $name $kinds
            }
        }
        set out
    } -result [concat {*}[lmap c $cells {
        concat {*}[lmap k {extracted plain} {
            list ${c}__$k {cell_fall: cell_rise: fall_transition: pooled: rise_transition:}
        }]
    }]]

    test calibration-run-left-out-$corner "UNMET.md's \"Left out of the library\" lists at $corner exactly the calibration models the CI run left out" -body {
        if {$rc} { return $result }
        ::chargesheet::check::left_out_disagree [dict get $result left_out] [::chargesheet::check::left_out_listed] \
            $corner [dict keys [dict get $result cells]]
    } -result {unlisted {} written {}}

    test calibration-run-sample-$corner "each calibration Liberty the CI run at $corner wrote equals its committed sample, the provenance line aside (regression of the project's own output)" -body {
        if {$rc} { return $result }
        set out {}
        dict for {name f} [dict get $result files liberty] {
            set s [::chargesheet::common::root samples [file tail $f]]
            if {![file exists $s]} { lappend out "$name: no sample [file tail $s]"; continue }
            if {[::chargesheet::flow::unstamped [::chargesheet::common::read_file $s]] ne [::chargesheet::common::read_file $f]} {
                lappend out "$name: differs from samples/[file tail $s]"
            }
        }
        set out
    } -result {}

    test calibration-run-histograms-$corner "the CI run at $corner installs a histogram per netlist kind, a panel per table kind with its median and its bound" -body {
        if {$rc} { return $result }
        set out {}
        foreach kind [::chargesheet::flow::calibration_kinds_of $result] {
            set f [file join [dict get $result installed dir] calibration_${kind}__$lc.svg]
            if {![file exists $f]} { lappend out "$kind: no [file tail $f]"; continue }
            set text [::chargesheet::common::read_file $f]
            foreach k {cell_rise cell_fall rise_transition fall_transition} {
                if {[string first $k $text] < 0} { lappend out "$kind: no panel $k" }
            }
            foreach w {median bound} {
                if {[string first $w $text] < 0} { lappend out "$kind: no $w line" }
            }
        }
        set out
    } -result {}
}

# Every committed calibration sample, whether the CI run made it or not.
foreach f [lsort [glob -nocomplain -directory [::chargesheet::common::root samples] *__*__*.lib]] {
    set s [::chargesheet::flow::sample_of $f]
    if {[dict get $s kind] ne "calibration"} continue
    test calibration-sample-sta-[dict get $s cell] "OpenSTA reads the committed calibration sample [file tail $f] with no warning and no error" -body {
        set r [::chargesheet::consume::sta_read $f -build [file join $::calibration_run_test::build sta_[dict get $s cell]]]
        list [dict get $r warnings] [dict get $r errors]
    } -result {0 0}
}

test calibration-samples-present "samples/ holds a calibration Liberty or UNMET.md a left-out row for each calibration cell and netlist kind at each calibration corner" -body {
    set listed [lmap r [::chargesheet::check::left_out_listed] { list [dict get $r corner] [dict get $r item] }]
    set out {}
    foreach corner [dict get $::calibration_run_test::spec calibration corners] {
        set lc [dict get [::chargesheet::kit::corners] $corner liberty]
        foreach c [dict get $::calibration_run_test::spec calibration cells] {
            foreach k [dict get $::calibration_run_test::spec calibration netlists] {
                set name [::chargesheet::cells::calibration_name $c $k]
                if {![file exists [::chargesheet::common::root samples ${name}__$lc.lib]] && [list $corner $name] ni $listed} {
                    lappend out "$name at $corner"
                }
            }
        }
    }
    set out
} -result {}

file delete -force $::calibration_run_test::build
cleanupTests
