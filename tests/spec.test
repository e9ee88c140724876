# The settings in use against the brief (spec/brief.tcl): SDC, derates,
# thresholds, gate limits, corner-RC pairs and the pool. Each value in use
# is read from where it is used, never from the spec.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::kit
package require chargesheet::check
package require chargesheet::pool
package require chargesheet::write
package require chargesheet::flow

set spec [source [::chargesheet::common::root spec brief.tcl]]

# sdc_values path -- the numbers the SDC file sets, in SI.
# A setting the file does not make is an error naming the file and it
# (never a value of zero).
proc sdc_values {path} {
    set t [::chargesheet::common::read_file $path]
    foreach {var what re} {
        period create_clock {create_clock\s.*-period\s+([0-9.eE+-]+)}
        tr set_input_transition {set_input_transition\s+([0-9.eE+-]+)}
        load set_load {set_load\s+([0-9.eE+-]+)}
        idel set_input_delay {set_input_delay\s+([0-9.eE+-]+)}
        odel set_output_delay {set_output_delay\s+([0-9.eE+-]+)}
    } {
        if {![regexp -line $re $t -> $var]} { return -code error "SDC [file tail $path]: no $what" }
    }
    # The SDC is in the kit's units (ns, pF).
    set kit [::chargesheet::kit::load -corner tt]
    set ts [dict get $kit units time]; set cs [dict get $kit units cap]
    return [dict create clock_period [expr {$period * $ts}] \
        input_transition [expr {$tr * $ts}] output_load [expr {$load * $cs}] \
        input_delay [expr {$idel * $ts}] output_delay [expr {$odel * $ts}]]
}

# sdc_mismatch spec path -- where an SDC file and the spec's `sdc` differ.
proc sdc_mismatch {spec f} {
    set out {}
    set got [sdc_values $f]
    dict for {k v} [dict get $spec sdc] {
        if {abs([dict get $got $k] - $v) > 1e-9 * abs($v)} { lappend out "[file tail $f] $k: [format %.4g [dict get $got $k]] vs $v" }
    }
    # Arrivals are measured from the input: zero input and output delays.
    foreach k {input_delay output_delay} {
        if {[dict get $got $k] != 0} { lappend out "[file tail $f] $k: [format %.4g [dict get $got $k]] vs 0" }
    }
    return $out
}

test spec-sdc {the SDCs in use (the designs of flow/designs, a generated chain's) set the spec's transition, load and clock} -body {
    set out {}
    set gen [::chargesheet::flow::design_for {cs_inv_8} -dir [::chargesheet::common::build tests spec chain]]
    foreach f [list [::chargesheet::common::root flow designs chain.sdc] \
            [::chargesheet::common::root flow designs shift.sdc] [dict get $gen sdc]] {
        lappend out {*}[sdc_mismatch $spec $f]
    }
    set out
} -result {}

test spec-sdc-garbled {SDCs written for this test: a load of 5 fF for 4, an input delay of 0.1 ns, and one without set_input_transition fail, naming the file and the value (fails when the comparison passes a garbled or missing value)} -body {
    set d [::chargesheet::common::root tests cases spec]
    list [sdc_mismatch $spec [file join $d load_5ff.sdc]] [sdc_mismatch $spec [file join $d input_delay.sdc]] \
        [catch {sdc_mismatch $spec [file join $d no_transition.sdc]} e] $e
} -result {{{load_5ff.sdc output_load: 5e-15 vs 4e-15}} {{input_delay.sdc input_delay: 1e-10 vs 0}} 1 {SDC no_transition.sdc: no set_input_transition}}

# header_mismatch spec header what -- where a header dict and the spec's
# kit_header differ (a key it lacks too).
proc header_mismatch {spec header what} {
    set out {}
    dict for {k v} [dict get $spec kit_header] {
        if {![dict exists $header $k]} { lappend out "$k: $what has none, spec $v"; continue }
        if {[dict get $header $k] != $v} { lappend out "$k: $what [dict get $header $k], spec $v" }
    }
    return $out
}

test spec-kit-header {thresholds and derate read from the kit equal the spec's} -body {
    set kit [::chargesheet::kit::load -corner tt]
    header_mismatch $spec [dict get $kit header] kit
} -result {}

test spec-kit-header-garbled {a kit header with one threshold moved by 1 % and one without its derate fails, naming each (fails when the comparison passes a garbled or missing value)} -body {
    set h [dict get [::chargesheet::kit::load -corner tt] header]
    set k [lindex [dict keys [dict get $spec kit_header]] 0]
    set v [dict get $spec kit_header $k]
    set d [lsearch -inline [dict keys [dict get $spec kit_header]] *derate*]
    list [expr {[header_mismatch $spec [dict replace $h $k [expr {$v + 1}]] kit] eq [list "$k: kit [expr {$v + 1}], spec $v"]}] \
        [header_mismatch $spec [dict remove $h $d] kit] $d
} -result {1 {{slew_derate_from_library: kit has none, spec 1.0}} slew_derate_from_library}

test spec-derate-written {the written Liberty carries the kit's derate and thresholds} -body {
    set kit [::chargesheet::kit::load -corner tt]
    set cell [source [::chargesheet::common::root tests cases char_writer_sample.tcl]]
    set text [::chargesheet::write::liberty [dict create name t kit $kit cells [list $cell]]]
    set w [::chargesheet::write::read_liberty $text]
    header_mismatch $spec [dict get $w header] written
} -result {}

# limits_mismatch spec -- where the gate classes in use and the spec's
# limits differ, or a class is widened beyond widen_max.
proc limits_mismatch {spec} {
    set out {}
    dict for {class l} [dict get $spec limits] {
        set u [::chargesheet::check::limit $class]
        set f [dict get $u factor]
        if {$f > [dict get $spec widen_max]} { lappend out "$class widened $f" }
        foreach k {rel abs} {
            if {abs([dict get $u $k] - $f * [dict get $l $k]) > 1e-15 * max(1.0, [dict get $l $k])} {
                lappend out "$class $k: in use [dict get $u $k], spec [dict get $l $k] x $f"
            }
        }
    }
    return $out
}

test spec-limits {every gate class in use has the brief's limit (none widened beyond widen_max)} -body {
    limits_mismatch $spec
} -result {}

test spec-limits-garbled {a spec whose delay class says 6 % (the 5 % in use), or whose widen_max is below a widening in use, fails naming the class (fails when the comparison passes a garbled value)} -body {
    set g [dict replace $spec limits [dict replace [dict get $spec limits] delay {rel 0.06 abs 2e-12}]]
    set widened [lmap c [dict keys [dict get $spec limits]] {
        expr {[dict get [::chargesheet::check::limit $c] factor] > 1 ? $c : [continue]}
    }]
    set w [dict replace $spec widen_max 1]
    list [lsearch -all -inline [limits_mismatch $g] {delay *}] \
        [expr {[llength $widened] == 0 || [llength [lsearch -all [limits_mismatch $w] "* widened *"]] == [llength $widened]}]
} -result {{{delay rel: in use 0.05, spec 0.06 x 1.0}} 1}

test spec-limits-values {the brief's figures themselves} -body {
    set l [dict get $spec limits]
    list [dict get $l delay] [dict get $l cap] [dict get $l path rel] \
        [dict get $l median_extracted rel] [dict get $l median_plain rel] [dict get $spec widen_max]
} -result {{rel 0.05 abs 2e-12} {rel 0.05 abs 0.05e-15} 0.10 0.10 0.25 2}

test spec-slew-class {the slew class (our bar beyond the brief) is the brief's delay figure} -body {
    expr {[dict get $spec limits slew] eq [dict get $spec limits delay]}
} -result 1

test spec-stack-ac-class {the class of the AC check on stacked inputs is the brief's cap figure before widening} -body {
    expr {[dict get $spec limits cap_stack_ac] eq [dict get $spec limits cap]}
} -result 1

test spec-disable-voltage-class {the second disable definition's bar: half the error of a factor of 2, the delay class's absolute floor} -body {
    list [dict get $spec limits disable_voltage rel] [expr {[dict get $spec limits disable_voltage abs] == [dict get $spec limits delay abs]}]
} -result {0.50 1}

test spec-receiver-drivers {the receiver drivers are inverters of cs_inv_1's device sizes (drive 1) and 8x (drive 8), as are the replay's weak and strong drivers} -body {
    package require chargesheet::cells
    set inv [::chargesheet::cells::describe cs_inv_1]
    set wn [dict get $inv devices MN w]; set wp [dict get $inv devices MP w]; set l [dict get $inv devices MN l]
    set out {}
    set sizes {}
    dict for {name d} [dict get $spec receiver drivers] {
        if {[dict get $d kind] ne "inverter"} continue
        lappend sizes [list [dict get $d wn] [dict get $d wp] [dict get $d l]]
    }
    foreach d [dict values [::chargesheet::check::setting char drivers]] {
        lappend sizes [list [dict get $d wn] [dict get $d wp] [dict get $d l]]
    }
    foreach sz [lsort -unique $sizes] {
        lassign $sz n p ll
        set k [expr {$n / $wn}]
        if {!($k == 1 || $k == 8) || abs($p - $k * $wp) > 1e-9 || $ll != $l} { lappend out $sz }
    }
    list [llength [lsort -unique $sizes]] $out
} -result {2 {}}

test spec-receiver-conditions {the conditions in use are the spec's: every driver, the load indices, per edge} -body {
    package require chargesheet::cells
    set inv [::chargesheet::cells::describe cs_inv_1]
    set conds [::chargesheet::cells::receiver_conditions $inv A [dict get $spec receiver] {Y {1 2 3 4 5 6 7}}]
    list [llength $conds] [lsort -unique [lmap c $conds { dict get $c driver }]] \
        [lsort -unique [lmap c $conds { dict get $c load_index }]]
} -result [list [expr {2 * [dict size [dict get $spec receiver drivers]] * 3}] \
    [lsort [dict keys [dict get $spec receiver drivers]]] {0 3 6}]

test spec-corners {the corner table in use (kit::corners) is the spec's, all three corners, each with its Liberty, FET section and RC corner} -body {
    set t [::chargesheet::kit::corners]
    list [dict keys $t] [dict keys [dict get $spec corners]] [expr {$t eq [dict get $spec corners]}]
} -result {{tt ss ff} {tt ss ff} 1}

# corner_rc_mismatch spec -- {n complaints}: at every corner of the spec,
# what kit::load gives (rc, Liberty, model section) and the parameters files
# its FET section includes against the spec's pair; n files compared.
proc corner_rc_mismatch {spec} {
    set out {}
    set n 0
    dict for {c want} [dict get $spec corners] {
        set kit [::chargesheet::kit::load -corner $c]
        if {[dict get $kit rc] ne [dict get $want rc]} { lappend out "$c rc loaded [dict get $kit rc], spec [dict get $want rc]" }
        if {[dict get $kit library_name] ne "sky130_fd_sc_hd__[dict get $want liberty]"} {
            lappend out "$c liberty [dict get $kit library_name], spec [dict get $want liberty]"
        }
        if {[dict get $kit models section] ne [dict get $want fet]} {
            lappend out "$c section [dict get $kit models section], spec fet [dict get $want fet]"
        }
        # The parameters files the section includes, by kind.
        set got [dict create]
        foreach f [dict get $kit models includes] {
            if {[regexp {^parameters_(fet|res|cap)_(\w+)\.spice$} [file tail $f] -> kind v]} { dict lappend got $kind $v }
        }
        set rcfile [dict get $::chargesheet::kit::rc_files [dict get $want rc]]
        foreach {kind v} [list fet [dict get $want fet] res $rcfile cap $rcfile] {
            if {![dict exists $got $kind] || [dict get $got $kind] ne [list $v]} {
                lappend out "$c parameters_${kind}_: section includes [expr {[dict exists $got $kind] ? [dict get $got $kind] : {none}}], spec $v"
            }
            incr n
        }
    }
    return [list $n $out]
}

test spec-corner-rc {the corner-RC pairs in use equal the spec's at every corner: what kit::load gives (its rc, Liberty, model section) and the parameters files its FET section includes (parameters_fet_<fet>, and the res and cap files of its rc)} -body {
    corner_rc_mismatch $spec
} -result {9 {}}

test spec-corner-rc-garbled {a spec that pairs ss with the low RC corner (tt and ff as they are) fails at ss alone, naming the rc and the res and cap files (fails when the comparison passes a garbled pair)} -body {
    set g [dict replace $spec corners [dict replace [dict get $spec corners] ss {liberty ss_100C_1v60 fet ss rc low}]]
    corner_rc_mismatch $g
} -result {9 {{ss rc loaded nominal, spec low} {ss parameters_res_: section includes nom, spec low} {ss parameters_cap_: section includes nom, spec low}}}

test spec-rc-files {the tt models include the nominal (typical) R and C files} -body {
    set kit [::chargesheet::kit::load -corner tt]
    llength [lsearch -all [dict get $kit models includes] *res_typical__cap_typical*]
} -result 2

test spec-input-waveform {the input waveform in use is the spec's: the run's default (flow::defaults) is the declared one, and each committed merged library declares it: one normalized_driver_waveform per edge whose index_2 is the recipe's levels with 0 and 1, named on every input pin of every cell} -body {
    set iw [dict get $spec input_waveform]
    set name [dict get $iw declared]
    set levels [concat 0 [dict get $iw shapes $name levels] 1]
    set out [list [expr {[dict get [::chargesheet::flow::defaults] -waveform] eq $name}]]
    foreach f [lsort [glob [::chargesheet::common::root samples chargesheet_sky130a__*.lib]]] {
        set lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file $f]]
        set ws [dict get $lib driver_waveforms]
        set ok [expr {[lsort [dict keys $ws]] eq [list ${name}_fall ${name}_rise]}]
        dict for {n w} $ws {
            if {[lmap l [dict get $w levels] { expr {double($l)} }] ne [lmap l $levels { expr {double($l)} }]} { set ok 0 }
        }
        foreach c [dict get $lib cells] {
            dict for {p a} [dict get $c pins] {
                if {[dict exists $a direction] && [dict get $a direction] eq "input" && ![dict exists $a pg_type]} {
                    foreach e {rise fall} {
                        if {![dict exists $a driver_waveform_$e] || [dict get $a driver_waveform_$e] ne "${name}_$e"} { set ok 0 }
                    }
                }
            }
        }
        lappend out [file tail $f] $ok
    }
    set out
} -result {1 chargesheet_sky130a__ff_n40C_1v95.lib 1 chargesheet_sky130a__ss_100C_1v60.lib 1 chargesheet_sky130a__tt_025C_1v80.lib 1}

test spec-pool {the pool in use: the spec's workers, one thread per run} -body {
    list [dict get [::chargesheet::pool::settings] workers] \
        [lsearch -inline [split [::chargesheet::pool::spiceinit] \n] *num_threads*]
} -result [list [dict get $spec pool workers] "set num_threads=[dict get $spec pool threads_per_run]"]

cleanupTests
