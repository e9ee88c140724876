# chargesheet::flow -- the main job: from each cell's Magic script to signed-
# off models at a corner, every stage a gate.
#
#   signoff   layout, DRC (Magic full + KLayout), LVS (Netgen), R+C extraction
#             (a cell failing DRC or LVS is stopped before extraction)
#   measure   max_capacitance, NLDM and receiver tables on the kit's slew
#             axis (a table per ngspice process), held sweep, Miller part,
#             single pin capacitances, capacitance ranges
#   write     Liberty (per cell and merged), Verilog specify models
#   consume   the field's tools on the written models: Yosys maps a small
#             design, OpenSTA writes its SDF and reads every file, Icarus
#             runs the models with the SDF (each counted here, as gates)
#   check     AC, replay, independent NLDM and receiver tables,
#             timing_sense, max_capacitance, receiver replay under gate
#             drivers, capacitance range, whole paths
#
# Each run works in a folder of its own, <build>/runs/<id> (runs.tcl), and
# installs its results at the end into the corner's folder,
# <build>/flow/<corner>, over the other cells' last results (install.tcl).
# Results (figures and every gate) are returned as a dict; `publish`
# copies the corner's samples and report into the repository.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::kit
package require chargesheet::cells
package require chargesheet::measure
package require chargesheet::write
package require chargesheet::consume
package require chargesheet::check
package provide chargesheet::flow 0.1

namespace eval ::chargesheet::flow {
    variable library chargesheet_sky130a
    # Passes of writing and checking at most (write_and_check): the first
    # leaves out what misses, the second checks what remains; a third only
    # if the second found a new miss.
    variable left_out_passes 3
    # The stages of each job, in order (stage): the decks line of the
    # progress names the one running, as "stage S of N: WHAT".
    variable job_stages {
        run {
            waveform "the input waveform's shape"
            function "each cell's function at DC"
            cells    "sign-off and characterisation"
            models   "writing, tool reads and checks"
            install  "install"
        }
        calibrate {
            waveform "the input waveform's shape"
            cells    "sign-off and characterisation"
            checks   "checks"
            install  "install"
        }
    }
    # The small designs every model is checked on (flow/designs, the
    # project's own), each with the cells it uses; the main job takes the
    # one whose cells are exactly the sample's, else generates a chain
    # (design_for, chain.tcl). `instances`: how many instances of a cell
    # the mapped design must hold (the RTL's muxes must become the MUX2s,
    # the bus's drivers the three-state inverters).
    variable designs {
        shift {cells {cs_inv_1 cs_inv_8 cs_nand3_1 cs_aoi22_1}}
        chain {cells {cs_inv_1}}
        muxtree {cells {cs_inv_1 cs_aoi22_1 cs_mux2g_1} instances {cs_mux2g_1 6}}
        tribus {cells {cs_inv_1 cs_aoi22_1 cs_einvp_1} instances {cs_einvp_1 4}}
    }
}

# committed_design cells -- the committed design of `designs` whose cells are
# exactly the sample's (in any order): dict {top T verilog PATH sdc PATH
# generated 0 instances {CELL N ...}}, or "" when none is.
proc ::chargesheet::flow::committed_design {cells} {
    variable designs
    dict for {top d} $designs {
        if {[lsort [dict get $d cells]] eq [lsort $cells]} {
            return [dict create top $top verilog [::chargesheet::common::root flow designs $top.v] \
                sdc [::chargesheet::common::root flow designs $top.sdc] generated 0 \
                instances [expr {[dict exists $d instances] ? [dict get $d instances] : {}}]]
        }
    }
    return ""
}

# design_for cells ?-dir DIR? ?-kit KIT? -- the design the models of a
# sample are checked on: the committed one of flow/designs that uses
# exactly the sample's cells (committed_design), else a chain through every
# cell generated into DIR (chain.tcl; default <build>/designs/<top>), with
# its SDC in KIT's units (default: the default corner's kit). Result: dict
# {top T verilog PATH sdc PATH generated 0|1}. An error naming the cell
# that cannot be chained.
proc ::chargesheet::flow::design_for {cells args} {
    variable chain_top
    set a [::chargesheet::common::parse_key_args flow::design_for $args {-dir -kit} {}]
    set o [dict get $a opts]
    if {![llength $cells]} { return -code error "flow::design_for: no cell given" }
    set d [committed_design $cells]
    if {$d ne ""} { return $d }
    set dir [expr {[dict exists $o -dir] ? [dict get $o -dir] : [::chargesheet::common::build designs $chain_top]}]
    set kit [expr {[dict exists $o -kit] ? [dict get $o -kit]
        : [::chargesheet::kit::load -corner [dict get [defaults] -corner]]}]
    set text [chain_verilog $cells]
    file mkdir $dir
    return [dict create top $chain_top \
        verilog [::chargesheet::common::write_file [file join $dir $chain_top.v] $text] \
        sdc [::chargesheet::common::write_file [file join $dir $chain_top.sdc] [chain_sdc $kit]] \
        generated 1]
}

# design_left made kit dir -- the design for the cells that came through
# sign-off (design_for, a generated one written into dir), or "" when none
# did; when the design cannot be made for them, or its Verilog or SDC is
# missing or empty, "" and a failing gate naming them (the design stages do
# not run).
proc ::chargesheet::flow::design_left {made kit dir} {
    if {![llength $made]} { return "" }
    if {[catch {design_for $made -kit $kit -dir $dir} design]} {
        ::chargesheet::check::count_gate "design: a design for the cells left after sign-off" 0 1 $design
        return ""
    }
    # A design whose Verilog or SDC is not there (a committed one removed)
    # cannot be checked: the gate fails naming the file.
    foreach k {verilog sdc} {
        set f [dict get $design $k]
        if {![file isfile $f] || [file size $f] == 0} {
            ::chargesheet::check::count_gate "design: a design for the cells left after sign-off" 0 1 \
                "design [dict get $design top] for [join $made {, }]: its $k [file tail $f] is missing or empty"
            return ""
        }
    }
    return $design
}

# defaults -- the main job's default options: dict {-cells LIST -corner C
# -waveform W} (the brief's default sample, spec/brief.tcl; its corner
# kit::default_corner; the input waveform the spec declares).
proc ::chargesheet::flow::defaults {} {
    set sample [dict get [::chargesheet::check::spec] default_sample]
    return [dict create -cells [dict get $sample cells] -corner [::chargesheet::kit::default_corner] \
        -waveform [::chargesheet::measure::declared_waveform]]
}

# prepare args -- the main job's options, checked before any tool runs:
# dict {cells LIST corner C kit KIT waveform W}. Every description is read
# and validated (cells::describe), the kit's corner loaded (-corner either
# name: C is the short one, kit::corner_name), the design's cells checked
# and the input waveform named (-waveform, default the one spec/brief.tcl
# declares). Every fault of the input is an input error (errorcode
# CHARGESHEET INPUT: the command line exits 2) naming the object and what is
# known: an empty -cells, an unknown cell, corner or waveform, a malformed
# description, a missing kit, a sample that cannot be chained. Any other
# error is the code's, and passes through as it is.
proc ::chargesheet::flow::prepare {args} {
    set a [::chargesheet::common::parse_key_args flow::run $args {-cells -corner -waveform} {}]
    if {[llength [dict get $a rest]]} {
        throw {CHARGESHEET INPUT} "unexpected argument [lindex [dict get $a rest] 0] (name cells with -cells)"
    }
    set o [dict merge [defaults] [dict get $a opts]]
    set cells [dict get $o -cells]
    if {![llength $cells]} {
        throw {CHARGESHEET INPUT} "-cells names no cell (known: [join [::chargesheet::cells::known] {, }])"
    }
    foreach name $cells { ::chargesheet::cells::describe $name }
    set kit [::chargesheet::kit::load -corner [dict get $o -corner]]
    set waveform [dict get $o -waveform]
    if {$waveform ni [::chargesheet::measure::waveform_names]} {
        throw {CHARGESHEET INPUT} "unknown input waveform $waveform: not ramp and not a shape of spec/brief.tcl\
            input_waveform (known: [join [::chargesheet::measure::waveform_names] {, }])"
    }
    # The design is made after sign-off (design_left); a sample that
    # cannot be chained is refused here.
    if {[committed_design $cells] eq "" && [catch {chain_verilog $cells} msg]} {
        throw {CHARGESHEET INPUT} $msg
    }
    return [dict create cells $cells corner [dict get $kit corner] kit $kit waveform $waveform]
}

# run ?-cells LIST? ?-corner C? ?-waveform W? -- the main job (C either
# name of the corner, W the input waveform: prepare), in a run folder of its own
# (runs.tcl), installed into the corner's folder at the end (install.tcl).
# Result: dict {corner kit cells {NAME {...}} files {...} gates {...}
# run {id dir} installed {dir result}}, also saved to the run folder's
# result.tcl; the corner's merged result is in installed's.
proc ::chargesheet::flow::run {args} {
    set p [prepare {*}$args]
    set run [run_open [dict get $p corner]]
    if {[llength [dict get $run cleaned]]} {
        ::chargesheet::common::say "removed [llength [dict get $run cleaned]] old run folder(s): [join [dict get $run cleaned] {, }]"
    }
    ::chargesheet::common::say "run [dict get $run id]: [join [dict get $p cells] {, }] at [dict get $p corner],\
        pins driven with input waveform [dict get $p waveform]"
    return [in_run $run [list ::chargesheet::flow::run_in $run $p]]
}

# run_in run prepared -- the main job's stages in the run's folder.
proc ::chargesheet::flow::run_in {run p} {
    variable library
    set corner [dict get $p corner]
    ::chargesheet::check::gates -clear
    ::chargesheet::pool::stats -reset
    set t0 [clock milliseconds]
    # The input waveform at this corner (its shape simulated once, cached):
    # every characterisation deck reads it from the kit dict.
    stage run waveform
    set kit [with_waveform [dict get $p kit] [dict get $p waveform]]
    # Each cell's function against its own devices, at DC: a description
    # that contradicts itself stops here, an input error, before any
    # sign-off or characterisation deck.
    stage run function
    ::chargesheet::common::say "function of [join [dict get $p cells] {, }] at DC: every input state"
    function_check $kit [dict get $p cells] [file join [dict get $run dir] function]
    set seconds [dict create signoff 0 characterise 0 write 0 checks 0]
    set lc [dict get $kit header default_operating_conditions]
    set out [file join [dict get $run dir] flow]
    file mkdir $out
    # What this run's samples are made from (provenance.tcl), taken as it
    # starts: publish stamps a sample only if the repository holds it still.
    # (The design as the whole sample gives it; a design for fewer cells,
    # after a sign-off failure, is no sample to publish.)
    set prov [run_inputs $corner [dict get $p cells] [run_design [dict get $p cells] $kit [file join $out design]]]

    # Cells side by side: one cell's sign-off overlaps the characterisation
    # of those before it (their decks keep the workers busy meanwhile).
    set cells [dict create]
    set chars {}
    set from [llength [::chargesheet::check::gates]]
    stage run cells
    set got [::chargesheet::pool::together [lmap name [dict get $p cells] {
        list ::chargesheet::flow::cell_run $kit $name [file join [dict get $run dir] cells $name]
    }]]
    ::chargesheet::check::order_gates $from
    foreach name [dict get $p cells] r $got {
        lassign $r so ch ms
        dict for {k v} $ms { dict incr seconds $k $v }
        dict set cells $name [dict merge $so [dict create run [dict get $run id] \
            provenance [dict get $prov cells $name]]]
        if {$ch ne ""} {
            lappend chars [dict get $ch char]
            dict set cells $name [dict merge [dict get $cells $name] $ch]
        }
    }
    set result [dict create corner $corner waveform [dict get $p waveform] \
        kit [dict remove $kit header models] library $library \
        run [dict remove $run cleaned] cells $cells files {} paths {} path_summary {} design "" mapping {} \
        provenance_sdf [dict get $prov sdf] left_out {}]
    set result [write_and_check $result $kit $chars $out [dict get $run dir]]
    dict for {k v} [dict get $result seconds_ms] { dict incr seconds $k $v }
    set result [dict remove $result seconds_ms]
    dict set seconds total [expr {[clock milliseconds] - $t0}]
    # Milliseconds above; seconds in the result.
    dict set result seconds [dict map {k v} $seconds { expr {$v / 1000.0} }]
    dict set result pool [::chargesheet::pool::stats]
    # Every gate carries its corner (check::gate_label: "tt: NAME").
    dict set result gates [::chargesheet::check::tag_gates [::chargesheet::check::gates] $corner]
    stage run install
    ::chargesheet::common::say "installing into [corner_dir $corner [dict get $p waveform]]"
    set result [install $result $kit]
    ::chargesheet::common::write_file [file join $out result.tcl] [list $result]
    ::chargesheet::common::write_file [file join $out report.md] [report $result -detail]
    ::chargesheet::common::say [run_end $result [dict get $seconds total]]
    return $result
}

# stage job key ?note? -- from now on the progress's decks line names the
# stage `key` of job (run or calibrate: job_stages), with note after it
# (", pass 2").
proc ::chargesheet::flow::stage {job key {note ""}} {
    variable job_stages
    set st [dict get $job_stages $job]
    set i [lsearch -exact [dict keys $st] $key]
    if {$i < 0} { return -code error "flow::stage: $job has no stage $key (known: [dict keys $st])" }
    ::chargesheet::common::progress_stage "stage [expr {$i + 1}] of [dict size $st]: [dict get $st $key]$note"
}

# with_waveform kit waveform -- the measurement's kit dict with the input
# waveform at its corner (its shape simulated once, cached), which every
# characterisation deck and the writer read.
proc ::chargesheet::flow::with_waveform {kit waveform} {
    dict set kit waveform [::chargesheet::measure::driver_waveform $kit $waveform \
        [::chargesheet::measure::slew_axis $kit]]
    return $kit
}

# char_liberty kit chars name -- the Liberty text of library `name` holding
# the characterisation dicts chars (kit: with_waveform's), as write_models
# writes each cell's file.
proc ::chargesheet::flow::char_liberty {kit chars name} {
    return [::chargesheet::write::liberty [dict create name $name kit $kit cells $chars \
        char_config [::chargesheet::measure::char_config $kit] \
        driver_waveform [::chargesheet::measure::kit_waveform $kit]]]
}

# write_and_check result kit chars out rundir -- write the models of the
# characterised cells, read them with the tools, check them against
# independent simulations; where an accuracy gate misses, leave its model
# out (check::left_out_units, spec/brief.tcl `left_out`) and write and check
# again, on what remains (at most left_out_passes passes, by count: a pass
# that leaves nothing new out ends it). Only the last pass's gates stand;
# the gates of each unit left out are kept with it, and a dropped pass's
# other failing gates (whole paths, counts: no unit) in superseded. The
# design is made for the cells written (design_left). Result: result with
# files, written design, paths, each cell's check runs, left_out {UNIT ...},
# superseded {{pass N design TOP gates {...}} ...}, select_forms (as last
# measured, flow::other_form_paths) with select_forms_pass {PASS LAST}
# where the result holds them, and seconds_ms {write MS
# checks MS deck_setup MS}. A cell left out whole keeps the check runs of
# the pass that left it (checked_pass N), for the report.
proc ::chargesheet::flow::write_and_check {result kit chars out rundir} {
    variable left_out_passes
    set ms [dict create write 0 checks 0 deck_setup 0]
    set base $result
    set units {}
    set superseded {}
    set checked [dict create]
    set from [llength [::chargesheet::check::gates]]
    for {set pass 1} {$pass <= $left_out_passes} {incr pass} {
        set result $base
        stage run models ", pass $pass"
        set kept {}
        foreach ch $chars {
            set w [::chargesheet::check::left_out_apply $ch $units]
            if {$w ne ""} { lappend kept $w }
        }
        set names [lmap c $kept { dict get $c name }]
        set design [design_left $names $kit [file join $out design]]
        if {$design ne ""} {
            ::chargesheet::common::say "writing Liberty, Verilog and SDF; Yosys, OpenSTA and Icarus read them"
            set t [clock milliseconds]
            set result [dict merge $result [write_models $kit $kept $design $out]]
            dict incr ms write [expr {[clock milliseconds] - $t}]
            ::chargesheet::common::say "independent checks of [join $names {, }] and whole paths of [dict get $design top]"
            set t [clock milliseconds]
            set result [checks $result $kit $design $out $units]
            dict incr ms checks [expr {[clock milliseconds] - $t}]
            # The select arc's two forms as last measured: a pass that left
            # the cell out has none, and the report says which pass it was.
            if {[dict exists $result select_forms]} {
                set forms [dict create pass $pass rows [dict get $result select_forms]]
            }
            # Each cell's check runs as last checked: a cell left out whole
            # keeps those of the pass that left it, for the report.
            dict for {name c} [dict get $result cells] {
                if {[dict exists $c replay]} {
                    dict set checked $name [dict merge [dict filter $c key replay points receiver_replay \
                        range_check rc_limited] [dict create checked_pass $pass]]
                }
            }
            # Every deck the run rendered, characterisation and checks, against
            # the Liberty it wrote (check/deck_setup.tcl).
            set t [clock milliseconds]
            ::chargesheet::check::deck_setup_gate [file join $rundir decks] \
                [dict get $result files library] -kit [dict get $kit kit]
            dict incr ms deck_setup [expr {[clock milliseconds] - $t}]
        }
        set had [lmap u $units { dict get $u item }]
        set new [lmap u [::chargesheet::check::left_out_units \
            [lrange [::chargesheet::check::gates] $from end] [dict get $kit corner]] {
            expr {[dict get $u item] in $had ? [continue] : $u}
        }]
        if {![llength $new] || $pass == $left_out_passes} break
        foreach u $new {
            set w [lindex [worst_gates [dict get $u gates]] 0]
            ::chargesheet::common::say [format "left out of the library: %s (%d gate(s) missed; worst %s, %+.2f %%)" \
                [dict get $u item] [llength [dict get $u gates]] [dict get $w name] [expr {100 * [dict get $w rel_err]}]]
        }
        lappend units {*}$new
        # The pass's other misses (no unit: whole paths, counts) are kept, so
        # that the report can say what the library with its misses did.
        set other [lmap g [::chargesheet::check::gates_drop $from] {
            expr {[dict get $g pass] || [::chargesheet::check::left_out_unit $g] ne "" ? [continue] : $g}
        }]
        lappend superseded [dict create pass $pass design [expr {$design eq "" ? "" : [dict get $design top]}] \
            gates [::chargesheet::check::tag_gates $other [dict get $kit corner]]]
    }
    dict set result superseded $superseded
    if {[info exists forms]} {
        dict set result select_forms [dict get $forms rows]
        dict set result select_forms_pass [list [dict get $forms pass] $pass]
    }
    foreach name [::chargesheet::check::left_out_cells $units] {
        if {[dict exists $checked $name] && [dict exists $result cells $name]} {
            dict set result cells $name [dict merge [dict get $result cells $name] [dict get $checked $name]]
        }
    }
    foreach u $units {
        dict set u gates [::chargesheet::check::tag_gates [dict get $u gates] [dict get $kit corner]]
        dict lappend result left_out $u
    }
    # The SDF's inputs are the design's and the cells' written (provenance.tcl).
    if {$design ne ""} {
        dict set result provenance_sdf [dict get [run_inputs [dict get $kit corner] $names $design] sdf]
    }
    left_out_gates $result $kit
    dict set result seconds_ms $ms
    return $result
}

# worst_gates gates -- the gates, the largest error relative to its bound first.
proc ::chargesheet::flow::worst_gates {gates} {
    return [lsort -decreasing -command {apply {{a b} {
        expr {[gate_use $a] < [gate_use $b] ? -1 : [gate_use $a] > [gate_use $b]}
    } ::chargesheet::flow}} $gates]
}

# left_out_gates result kit -- the run's left-out models against UNMET.md's
# table "Left out of the library" at the run's corner, for its cells: two
# count gates, models left out that the table does not list, and listed
# models the run wrote (check::left_out_disagree).
proc ::chargesheet::flow::left_out_gates {result kit} {
    set corner [dict get $kit corner]
    set d [::chargesheet::check::left_out_disagree [dict get $result left_out] \
        [::chargesheet::check::left_out_listed] $corner [dict keys [dict get $result cells]]]
    ::chargesheet::check::count_gate "left out of the library: models UNMET.md does not list" \
        [llength [dict get $d unlisted]] 0 [join [dict get $d unlisted] "; "]
    ::chargesheet::check::count_gate "left out of the library: models UNMET.md lists that this run wrote" \
        [llength [dict get $d written]] 0 [join [dict get $d written] "; "]
}

# write_models kit chars design out -- per-cell and merged Liberty (read
# back for the checks; each per-cell file equal to its cell in the merged
# one, a gate), Verilog models, the design mapped by Yosys and its SDF, each
# read by its tools (gates). Result: dict {files {...} written LIB design
# TOP design_from TEXT mapping {...}} (design_from: where the design came
# from, flow/designs or the generator).
proc ::chargesheet::flow::write_models {kit chars design out} {
    variable library
    set lc [dict get $kit header default_operating_conditions]
    set files [dict create]
    set texts {}
    # Each per-cell file is a library of its own name, so that a tool reads
    # several side by side (OpenSTA warns 1140 on a library name read twice).
    foreach ch $chars {
        set text [char_liberty $kit [list $ch] [library_name $lc [dict get $ch name]]]
        set f [::chargesheet::common::write_file [file join $out "[dict get $ch name]__$lc.lib"] $text]
        dict set files liberty [dict get $ch name] $f
        lappend texts $text
    }
    set libtext [::chargesheet::write::merge_liberty [dict create name [library_name $lc] kit $kit] $texts]
    set lib [::chargesheet::common::write_file [file join $out "${library}__$lc.lib"] $libtext]
    dict set files library $lib
    set written [::chargesheet::write::read_liberty $libtext]
    # Each per-cell file holds its cell as the merged library does (the
    # value checks read the merged library only).
    dict for {name f} [dict get $files liberty] {
        ::chargesheet::check::same_cells_gate $f $lib
    }
    foreach f [concat [dict values [dict get $files liberty]] [list $lib]] {
        set r [::chargesheet::consume::sta_read $f -build [file join $out sta_lib]]
        ::chargesheet::check::count_gate "OpenSTA read_liberty [file tail $f]: warnings + errors" \
            [expr {[dict get $r warnings] + [dict get $r errors]}] 0
    }
    set percell [dict values [dict get $files liberty]]
    if {[llength $percell] > 1} {
        set r [::chargesheet::consume::sta_read [lindex $percell 0] -more [lrange $percell 1 end] \
            -build [file join $out sta_cells]]
        ::chargesheet::check::count_gate "OpenSTA read_liberty of the [llength $percell] per-cell files together: warnings + errors" \
            [expr {[dict get $r warnings] + [dict get $r errors]}] 0
    }

    # Verilog models (from the Liberty as written, so that a specify value
    # is the written table's, not a second rounding of the measured one),
    # Yosys mapping, SDF; OpenSTA and Icarus read them.
    set top [dict get $design top]
    set models [::chargesheet::common::write_file [file join $out "${library}.v"] \
        [::chargesheet::write::verilog [dict get $written cells]]]
    dict set files verilog $models
    set map [::chargesheet::consume::yosys_map [dict get $design verilog] $top $lib \
        -build [file join $out yosys]]
    ::chargesheet::check::count_gate "Yosys maps $top onto $library: unmapped cells" \
        [dict get $map unmapped] 0
    if {[dict get $design generated]} {
        set stages [chain_mapping [dict get $map netlist] [lmap c $chars { dict get $c name }]]
        set wrong [lmap s $stages { expr {[dict get $s got] eq [dict get $s want] ? [continue] : $s} }]
        ::chargesheet::check::count_gate "Yosys maps $top: stages not on their own cell" [llength $wrong] 0 \
            [join [lmap s $wrong { string cat "stage " [dict get $s stage] " ([dict get $s want]) became " [dict get $s got] }] "; "]
    }
    instances_gates $top [expr {[dict exists $design instances] ? [dict get $design instances] : {}}] \
        [dict get $map cells]
    dict set files mapped [dict get $map netlist]
    set sdf [::chargesheet::consume::sdf $kit [dict get $map netlist] $top $lib \
        [dict get $design sdc] -build [file join $out sdf_sta]]
    set sdffile [::chargesheet::common::write_file [file join $out "${top}__$lc.sdf"] [dict get $sdf text]]
    dict set files sdf $sdffile
    set r [::chargesheet::consume::sta_read $lib -verilog [dict get $map netlist] -top $top \
        -sdc [dict get $design sdc] -sdf $sdffile -build [file join $out sta_sdf]]
    ::chargesheet::check::count_gate "OpenSTA read_sdf [file tail $sdffile]: warnings + errors" \
        [expr {[dict get $r warnings] + [dict get $r errors]}] 0
    ::chargesheet::check::count_gate "OpenSTA read_sdf [file tail $sdffile]: unannotated arcs" \
        [dict get $r unannotated] 0
    set ic [::chargesheet::consume::icarus_vs_sdf [dict get $map netlist] $models $sdffile $top \
        -build [file join $out icarus]]
    ::chargesheet::check::count_gate "Icarus -gspecify path delays that differ from the SDF ([dict get $ic compared] paths)" \
        [dict get $ic mismatches] 0 "the SDF without its [dict get $ic cond_dropped] COND entries, as Icarus 13 reads it"
    # Contention (a design with three-state outputs): no two drivers of a
    # net enabled at once, in any input state nor while an input moves
    # (Icarus with the same SDF): two gates, limit 0 (check/contention.tcl).
    set ct [::chargesheet::check::contention $lib [dict get $map netlist] $models $sdffile $top \
        -buses [dict get $map buses] -build [file join $out contention]]
    ::chargesheet::check::contention_gates $ct
    # Each side state's own delay from the models' state-dependent paths.
    states_gates $written [::chargesheet::check::specify_states $written $models [file join $out icarus_states]]
    set from [expr {[dict get $design generated] ? "generated by flow/chain.tcl" : "flow/designs/$top.v"}]
    return [dict create files $files written $written design $top design_from $from \
        mapping [dict remove $map log netlist]]
}

# states_gates written st -- the gates of Icarus's state-dependent delays
# (check::specify_states result st) against the written library dict's
# when groups: every cell with when groups has an edge compared (a cell
# Icarus gave no edge of fails, naming it: nothing compared is no pass),
# and no compared edge differs. No gate where no when group is written.
proc ::chargesheet::flow::states_gates {written st} {
    set want {}
    foreach c [dict get $written cells] {
        foreach a [dict get $c arcs] {
            if {[dict exists $a when_groups]} { lappend want [dict get $c name]; break }
        }
    }
    if {![llength $want]} return
    set seen [lsort -unique [lmap e [dict get $st edges] { dict get $e cell }]]
    set none [lmap n $want { expr {$n in $seen ? [continue] : $n} }]
    ::chargesheet::check::count_gate "Icarus -gspecify state-dependent delays: cells with when groups and no edge compared" \
        [llength $none] 0 [expr {[llength $none] ? "no edge of [join $none {, }] in Icarus's output" : ""}]
    ::chargesheet::check::count_gate "Icarus -gspecify state-dependent delays that differ from the written when groups ([dict get $st compared] edges)" \
        [dict get $st mismatches] 0 "one instance per cell with when groups, every side state, no SDF"
}

# instances_gates top instances mapped -- a count gate per cell of a committed
# design's `instances` (dict cell -> how many the mapped design must hold):
# how far the mapped count (mapped: Yosys's dict cell -> count) is from it,
# either way (a mux mapped onto other cells, or a cell added).
proc ::chargesheet::flow::instances_gates {top instances mapped} {
    dict for {cell want} $instances {
        set got [expr {[dict exists $mapped $cell] ? [dict get $mapped $cell] : 0}]
        ::chargesheet::check::count_gate "Yosys maps $top: $cell instances other than the design's $want" \
            [expr {abs($got - $want)}] 0 "$got mapped"
    }
}

# library_name lc ?cell? -- the name inside a Liberty file at the corner
# labelled lc: chargesheet_sky130a__<LC> for the merged library,
# chargesheet_sky130a_<cell>__<LC> for a cell's own file. Each corner's
# name is its own, as the kit's are (sky130_fd_sc_hd__tt_025C_1v80), so
# that OpenSTA reads several corners in one session (define_corners)
# without warning 1140 (a library name read twice); each cell's too, so
# that the per-cell files are read side by side.
proc ::chargesheet::flow::library_name {lc {cell ""}} {
    variable library
    return [expr {$cell eq "" ? "${library}__$lc" : "${library}_${cell}__$lc"}]
}

# checks result kit design out ?units? -- independent simulations of every
# written entry type, per cell, and the design's whole paths, side by side
# on the pool's workers (gates put back in script order after). They
# simulate the corner the written Liberty's header names
# (check::kit_of_written), not the measurement's kit dict: kit gives only
# the kit's name. units: what the run left out (check::left_out_units): a
# cell left out whole is not checked, a pin whose receiver groups left has
# no receiver checks; the reported ranges are checked for every pin.
# Result: result with each cell's check runs and the paths.
proc ::chargesheet::flow::checks {result kit design out {units {}}} {
    set written [dict get $result written]
    set ckit [::chargesheet::check::kit_of_written [dict get $written header] -kit [dict get $kit kit] -written $written]
    set netlists [dict create]
    set scripts {}
    set plan {}
    dict for {name c} [dict get $result cells] {
        if {![dict exists $c char]} continue
        set cell [::chargesheet::cells::describe $name]
        set net [dict get $c netlist]
        dict set netlists $name $net
        # A cell left out whole has no model to check; any other must be written.
        if {$name in [::chargesheet::check::left_out_cells $units]} continue
        set w [written_cell $written $name]
        set config [dict get $written char_config]
        set rc [dict get $c receiver]
        set loads [dict map {p d} $rc { dict get $d rep load }]
        # A pin with no receiver model (an enable) is replayed on the
        # largest representative load (measure::enable_pin_caps).
        set lmax [::tcl::mathfunc::max 0.0 {*}[dict values $loads]]
        foreach p [::chargesheet::cells::inputs $cell] {
            if {![dict exists $loads $p]} { dict set loads $p $lmax }
        }
        set skip [::chargesheet::check::left_out_pins $units $name receiver]
        # The range is reported, not written: its check reads the measured one.
        set reported $w
        dict for {pin rg} [dict get $c range] {
            foreach e {rise fall} { dict set reported pins $pin ${e}_capacitance_range [dict get $rg $e] }
        }
        # Each arc kind's own check of its written groups (cells::arc_kind).
        set kind_checks {}
        foreach a [dict get $w arcs] {
            set c [::chargesheet::cells::arc_kind [dict get $a timing_type] check]
            if {$c ni $kind_checks && $c ne "::chargesheet::check::arc_points"} { lappend kind_checks $c }
        }
        foreach c $kind_checks {
            lappend scripts [list $c $ckit $cell $net $w $config]
            lappend plan [list $name points]
        }
        foreach {key script} [list \
                - [list ::chargesheet::check::ac_held $ckit $cell $net $rc $config $skip] \
                replay [list ::chargesheet::check::replay $ckit $cell $net $w $loads] \
                points [list ::chargesheet::check::arc_points $ckit $cell $net $w $config] \
                - [list ::chargesheet::check::max_cap $ckit $cell $net $w] \
                receiver [list ::chargesheet::flow::receiver_checks $ckit $cell $net $w $reported $skip] \
                rc_limited [list ::chargesheet::check::rc_limited $ckit $cell $net $w -skip $skip]] {
            lappend scripts $script
            lappend plan [list $name $key]
        }
    }
    # The declared input waveform against its recipe, simulated apart.
    lappend scripts [list ::chargesheet::check::waveform_shape $ckit $written]
    lappend plan [list "" -]
    set from [llength [::chargesheet::check::gates]]
    lappend scripts [list ::chargesheet::check::path_check $ckit [dict get $result files library] \
        [dict get $result files mapped] [dict get $design top] [dict get $design sdc] $netlists \
        -build [file join $out path]]
    set got [::chargesheet::pool::together $scripts]
    ::chargesheet::check::order_gates $from
    # Every written table has its midpoint gate: a check whose loop ran no
    # point records none, and all it did record pass.
    ::chargesheet::check::presence_gates $written \
        [lmap g [lrange [::chargesheet::check::gates] $from end] { dict get $g name }]
    foreach p $plan r [lrange $got 0 end-1] {
        lassign $p name key
        switch -- $key {
            replay { dict set result cells $name replay [dict get $r runs] }
            points {
                # arc_points' and any other kind's check's, together.
                set prev [expr {[dict exists $result cells $name points] ? [dict get $result cells $name points] : {}}]
                dict set result cells $name points [concat $prev [dict get $r points]]
            }
            receiver {
                dict set result cells $name receiver_replay [dict get $r receiver_replay]
                dict set result cells $name range_check [dict get $r range_check]
            }
            rc_limited { dict set result cells $name rc_limited [dict get $r rows] }
        }
    }
    set path [lindex $got end]
    dict set result paths [dict get $path paths]
    dict set result path_summary [dict get $path summary]
    set other [other_form_paths $result $kit $design $out $units]
    if {[llength $other]} { dict set result select_forms $other }
    return [dict remove $result written]
}

# other_form_paths result kit design out units -- where the written library
# holds an arc written as one group per sense (written_groups), the whole
# paths timed by OpenSTA on its other form (one non_unate default group,
# one_default_group) against the same simulation (check::path_other_form);
# "" where it holds none. Both forms are measured; the written one is gated.
proc ::chargesheet::flow::other_form_paths {result kit design out units} {
    set chars {}
    set differ 0
    dict for {name c} [dict get $result cells] {
        if {![dict exists $c char]} continue
        set w [::chargesheet::check::left_out_apply [dict get $c char] $units]
        if {$w eq ""} continue
        set o [one_default_group $w]
        if {[llength [dict get $o arcs]] != [llength [dict get $w arcs]]} { set differ 1 }
        lappend chars $o
    }
    if {!$differ} { return "" }
    set lc [dict get $kit header default_operating_conditions]
    set dir [file join $out path_one_default]
    file mkdir $dir
    set lib [::chargesheet::common::write_file [file join $dir "one_default__$lc.lib"] \
        [char_liberty $kit $chars [library_name $lc]]]
    set queries [lmap p [dict get $result paths] {
        list [dict get $p from] [dict get $p from_edge] [dict get $p to] [dict get $p to_edge] [dict get $p analysis]
    }]
    set sta [::chargesheet::consume::sta_arrivals $lib [dict get $result files mapped] \
        [dict get $design top] [dict get $design sdc] $queries $dir]
    return [::chargesheet::check::path_other_form [dict get $result paths] [dict get $sta results]]
}

# receiver_checks kit cell netlist written reported skip -- the receiver
# replay of the written model (but the pins in skip, left out), then the
# reported capacitance range (reported: the written cell with the measured
# ranges; in turn: the range reuses the replay's cell runs from the cache). Result: dict {receiver_replay RUNS range_check RUNS}.
proc ::chargesheet::flow::receiver_checks {kit cell netlist written reported skip} {
    set rr [::chargesheet::check::receiver_replay $kit $cell $netlist $written -skip $skip]
    set cr [::chargesheet::check::capacitance_range $kit $cell $netlist $reported]
    return [dict create receiver_replay [dict get $rr runs] range_check [dict get $cr runs]]
}

# written_cell written name -- the cell dict read back from the Liberty.
proc ::chargesheet::flow::written_cell {written name} {
    foreach c [dict get $written cells] {
        if {[dict get $c name] eq $name} { return $c }
    }
    return -code error "cell $name: not in the written Liberty"
}

# load ?-corner C? ?-waveform W? -- the corner's merged result: the last
# result of every cell run at that corner (install.tcl) with that input
# waveform (default the declared one). C either name of the corner
# (kit::corner_name; an unknown one is an input error), default the default
# corner.
proc ::chargesheet::flow::load {args} {
    set a [::chargesheet::common::parse_key_args flow::load $args {-corner -waveform} {}]
    set o [dict merge [defaults] [dict get $a opts]]
    set corner [::chargesheet::kit::corner_name [dict get $o -corner]]
    set r [installed_result $corner [dict get $o -waveform]]
    if {$r eq ""} {
        throw {CHARGESHEET INPUT} "flow: no result at corner $corner in [corner_dir $corner [dict get $o -waveform]]\
            (run `tclsh bin/chargesheet run -corner $corner` first)"
    }
    return $r
}
