# The brief's limits and settings, written once. Values in SI units
# (seconds, farads, ratios). tests/spec.test compares every limit, derate,
# SDC value and corner-RC pair in use with this file.
#
# A gate passes when |got - want| <= max(rel * |want|, abs). The `slew` class
# is our bar beyond the brief (a delay calculator hands the driven node's slew
# to the next stage), set at the brief's delay figure. The `cap_stack_ac`
# class is the brief's cap figure for the AC confirmation of a held value
# on an input of a series stack, a class of its own so that it can be
# widened alone (check/widen.tcl says why).
# The `disable_voltage` class is our bar for the agreement
# of the second, independent definition of a three-state disable with the
# written one (check/three_state.tcl): two criteria cannot be held to the
# delay figure; 50 % is half the error a factor of 2 makes.
# widen_max: a wider bound needs a measured reason, is one figure for a class
# of arcs, and is at most this many times the brief's.
#
# corners: THE corner table, read through kit::corners and nowhere else:
# chargesheet corner name -> the kit's Liberty corner (its label, `LC` in
# file names), the FET section of libs.tech/combined/sky130.lib.spice, and
# the RC corner that section includes (checked against the section by
# kit::load). -corner takes either name (kit::corner_name); results, build
# folders and gate labels use the short one. The corners a library is to
# hold: `run -all` runs each.
#
# ci_sample: the fixed sample CI characterises from cold with every check,
# corner -> cells: at least one cell of each arc kind, and each corner the
# library holds.
#
# ledger: every deliverable of the user's brief, once, as data:
# id -> {kind K what TEXT words QUOTE ?corner C? evidence {{E ...} ...}}.
# kind: cell, calibration, corner, format, acceptance or fault. An item is
# built when all its evidence holds (check/ledger.tcl; no simulation):
#   file GLOB          a file of the repository matches (root-relative)
#   test FILE PATTERN  a tcltest test whose name matches is in FILE's text
#   gate PATTERN       a gate of the main job's result (CI's sample) matches:
#                      at the item's corner, or at any corner if it has none
#   proc NAME          a proc of that name is defined in a .tcl file
#   grep GLOB REGEXP   a file matching GLOB holds REGEXP
#   written CELL__{LC} the cell's Liberty sample at that corner, or the cell
#                      left out of the library there (UNMET.md)
# {LC} stands for the corner's Liberty label (`corners` below); in an item
# with no corner, for each built corner in turn. A corner is built when its
# merged library is in samples/. tests/ledger.test holds UNMET.md's "Not
# built yet" table to the unbuilt items. The evidence of an unbuilt item
# names what its issue is to make; that issue may rename it here.
#
# receiver: the documented conditions of the pin-capacitance range and of the
# receiver replay. drivers: gate drivers ahead of the pin (inverters with the
# drive-1 and drive-8 device sizes, W/L in um; `cell`: the cell under test's
# own output), the kit slew-axis point at the driver's input, and the series
# resistor (ohm) between driver and pin. load_indices: the receiving cell's
# output loads, as indices into its arc's load axis (`mid` its middle point,
# `end` max_capacitance: cells::axis_index). rc_limited: ideal ramps
# (slew between the kit's thresholds) through R into the pin, reported only.
# The drivers' own inputs are linear ramps: they are conditions, not the
# library's input waveform.
#
# left_out: what a run leaves out of the written library when an accuracy
# gate misses (check/left_out.tcl), per gate family: the smallest unit
# Liberty and the tools allow, in this order (a gate takes the first unit
# whose pattern, a regexp on its name, matches; `fields` name the pattern's
# captures). The run then writes the library without it, runs every gate
# again on what was written, and every gate must pass; UNMET.md's table
# "Left out of the library" must list each unit left out at its corner.
# A failing gate that no pattern matches (whole paths, the declared input
# waveform, sign-off, tools, counts) is never left out: it fails the run. The pin capacitance ranges
# are not written at all (README, "Capacitance ranges").
#
# input_waveform: the waveform every characterised input pin is driven with,
# declared in the Liberty (normalized_driver_waveform, driver_waveform_rise/
# fall): `declared` names it; `ramp` is a linear ramp (Liberty's default, the
# kit's own); each entry of `shapes` is a recipe the project simulates at
# every corner (measure/waveform.tcl): a driver of `receiver drivers` (an
# inverter: its devices, its input a ramp of its kit slew point), through
# r ohm into c farads; the node's crossing times at `levels` (fractions of the swing)
# are its shape, the ends 0 and 1 extrapolated linearly from the two nearest
# levels, scaled so that its time between the slew thresholds is each table
# transition. Measured choice (README, "Input waveform"): at tt the receiver
# replay's slew meets the gate on 469 of 476 conditions through 1 kOhm (451
# on ramps, 472 through 3 kOhm), and max analysis on `shift` stays within
# 10 % at tt (3 kOhm: +10.6 %; at ff it adds six paths beyond, 1 kOhm one).

dict create \
    limits {
        delay      {rel 0.05 abs 2e-12}
        slew       {rel 0.05 abs 2e-12}
        cap        {rel 0.05 abs 0.05e-15}
        cap_stack_ac {rel 0.05 abs 0.05e-15}
        path       {rel 0.10 abs 0}
        disable_voltage {rel 0.50 abs 2e-12}
        median_extracted {rel 0.10 abs 0}
        median_plain     {rel 0.25 abs 0}
    } \
    widen_max 2 \
    corners {
        tt {liberty tt_025C_1v80 fet tt rc nominal}
        ss {liberty ss_100C_1v60 fet ss rc nominal}
        ff {liberty ff_n40C_1v95 fet ff rc nominal}
    } \
    kit_header {
        slew_derate_from_library 1.0
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80
    } \
    left_out {
        when {what "one arc's when group (its timing_sense, sdf_cond and tables)"
            fields {cell from to when}
            patterns {{^(\S+) (\S+)->(\S+) when (\S+) (?:cell_rise|cell_fall|rise_transition|fall_transition): bilinear}}}
        receiver {what "the pin's receiver_capacitance groups: the pin-level group and the receiver tables of every timing group from the pin"
            fields {cell pin}
            patterns {{^(\S+) (\S+)->\S+(?: (?:positive|negative)_unate)?(?: when \S+)? receiver_capacitance[12]_(?:rise|fall): bilinear}
                      {^(\S+) (\S+) (?:rise|fall) receiver replay: driven-node}
                      {^(\S+) (\S+) (?:rise|fall) held C[12] \(.*\): pincap at the slowest transition vs AC$}}}
        cell {what "the whole cell at the corner (its pins' single capacitances, its arcs' default groups, max_capacitance)"
            fields {cell}
            patterns {{^(\S+) \S+->\S+(?: three_state_(?:enable|disable)| (?:positive|negative)_unate)? (?:cell_rise|cell_fall|rise_transition|fall_transition): bilinear}
                      {^(\S+) \S+ (?:(?:rise|fall) )?replay (?:weak|strong): }
                      {^(\S+) \S+ max_capacitance: }
                      {^(\S+) \S+ (?:(?:rise|fall) )?output capacitance: }}}
        calibration {what "the calibration cell under that netlist kind, from the calibration library (its Liberty is neither installed nor published: flow/calibrate.tcl)"
            fields {cell} patterns {}}
    } \
    calibration {
        cells {sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__o21ai_2 sky130_fd_sc_hd__ebufn_4}
        netlists {extracted plain}
        corners {tt}
        floor 2e-12
        classes {extracted median_extracted plain median_plain}
    } \
    pool {workers 2 threads_per_run 1} \
    sdc {input_transition 50e-12 output_load 4e-15 clock_period 10e-9} \
    default_sample {cells {cs_inv_1 cs_inv_8 cs_nand3_1 cs_aoi22_1 cs_mux2_1 cs_mux2g_1 cs_einvp_1} corners {tt}} \
    ci_sample {tt {cs_inv_1 cs_aoi22_1 cs_einvp_1} ss {cs_inv_1} ff {cs_inv_1 cs_aoi22_1 cs_mux2g_1}} \
    ci_calibration {tt {sky130_fd_sc_hd__o21ai_2}} \
    ledger {
        cell.cs_inv_1 {kind cell what "cs_inv_1: the inverter at drive 1"
            words "an inverter at drive 1"
            evidence {{file cells/cs_inv_1/cell.tcl} {written cs_inv_1__{LC}}}}
        cell.cs_inv_8 {kind cell what "cs_inv_8: the inverter at drive 8"
            words "an inverter at drive 1 and drive 8"
            evidence {{file cells/cs_inv_8/cell.tcl} {written cs_inv_8__{LC}}}}
        cell.cs_nand3_1 {kind cell what "cs_nand3_1: NAND3 at drive 1"
            words "NAND3"
            evidence {{file cells/cs_nand3_1/cell.tcl} {written cs_nand3_1__{LC}}}}
        cell.cs_aoi22_1 {kind cell what "cs_aoi22_1: AOI22 at drive 1"
            words "AOI22"
            evidence {{file cells/cs_aoi22_1/cell.tcl} {written cs_aoi22_1__{LC}}}}
        cell.cs_mux2_1 {kind cell what "cs_mux2_1: the transmission-gate MUX2 (drive 1)"
            words "a transmission-gate MUX2"
            evidence {{file cells/cs_mux2_1/cell.tcl} {written cs_mux2_1__{LC}}}}
        cell.cs_mux2g_1 {kind cell what "cs_mux2g_1: the MUX2 with every pin on gates (drive 1), transmission gates inside, its select as two unate groups"
            words "a transmission-gate MUX2"
            evidence {{file cells/cs_mux2g_1/cell.tcl} {written cs_mux2g_1__{LC}}}}
        cell.cs_einvp_1 {kind cell what "cs_einvp_1: the tri-state inverter (drive 1), with three_state, enable and disable arcs"
            words "a tri-state inverter"
            evidence {{file cells/cs_einvp_1/cell.tcl} {written cs_einvp_1__{LC}}}}
        cell.cs_dlxtp_1 {kind cell what "cs_dlxtp_1: the transparent-high D latch (drive 1), with the latch group, setup/hold and min_pulse_width"
            words "a transparent-high D latch"
            evidence {{file cells/cs_dlxtp_1/cell.tcl} {written cs_dlxtp_1__{LC}}}}
        calib.mux2i_1.extracted {kind calibration corner tt what "sky130_fd_sc_hd__mux2i_1, extracted from the kit's layout, its tables against the kit's (median gates)"
            words "Three shipped cells run through the same pipeline for calibration"
            evidence {{written sky130_fd_sc_hd__mux2i_1__extracted__{LC}} {file reports/calibration_{LC}.md}}}
        calib.mux2i_1.plain {kind calibration corner tt what "sky130_fd_sc_hd__mux2i_1, the kit's plain netlist, its tables against the kit's (median gates)"
            words "median error at most ... 25% (plain)"
            evidence {{written sky130_fd_sc_hd__mux2i_1__plain__{LC}} {file reports/calibration_{LC}.md}}}
        calib.o21ai_2.extracted {kind calibration corner tt what "sky130_fd_sc_hd__o21ai_2, extracted from the kit's layout, its tables against the kit's (median gates)"
            words "Three shipped cells run through the same pipeline for calibration"
            evidence {{written sky130_fd_sc_hd__o21ai_2__extracted__{LC}} {file reports/calibration_{LC}.md}}}
        calib.o21ai_2.plain {kind calibration corner tt what "sky130_fd_sc_hd__o21ai_2, the kit's plain netlist, its tables against the kit's (median gates)"
            words "median error at most ... 25% (plain)"
            evidence {{written sky130_fd_sc_hd__o21ai_2__plain__{LC}} {file reports/calibration_{LC}.md}}}
        calib.ebufn_4.extracted {kind calibration corner tt what "sky130_fd_sc_hd__ebufn_4, extracted from the kit's layout, its tables against the kit's (median gates)"
            words "Three shipped cells run through the same pipeline for calibration"
            evidence {{written sky130_fd_sc_hd__ebufn_4__extracted__{LC}} {file reports/calibration_{LC}.md}}}
        calib.ebufn_4.plain {kind calibration corner tt what "sky130_fd_sc_hd__ebufn_4, the kit's plain netlist, its tables against the kit's (median gates)"
            words "median error at most ... 25% (plain)"
            evidence {{written sky130_fd_sc_hd__ebufn_4__plain__{LC}} {file reports/calibration_{LC}.md}}}
        corner.tt {kind corner corner tt what "tt: the merged library at tt"
            words "SDF for the tt, ss and ff corners"
            evidence {{file samples/chargesheet_sky130a__{LC}.lib}}}
        corner.ss {kind corner corner ss what "ss: the merged library at ss"
            words "SDF for the tt, ss and ff corners"
            evidence {{file samples/chargesheet_sky130a__{LC}.lib}}}
        corner.ff {kind corner corner ff what "ff: the merged library at ff"
            words "SDF for the tt, ss and ff corners"
            evidence {{file samples/chargesheet_sky130a__{LC}.lib}}}
        corner.fs {kind corner corner fs what "fs: the skewed corner of the variation sheets (in the corner table `corners`, its merged library)"
            words "plus the fs and sf corners"
            evidence {{file samples/chargesheet_sky130a__{LC}.lib}}}
        corner.sf {kind corner corner sf what "sf: the skewed corner of the variation sheets (in the corner table `corners`, its merged library)"
            words "plus the fs and sf corners"
            evidence {{file samples/chargesheet_sky130a__{LC}.lib}}}
        format.liberty {kind format what "the merged Liberty with related_pin, timing_sense and timing_type, read by OpenSTA"
            words "Merge the per-cell Liberty files, with related_pin, timing_sense, timing_type"
            evidence {{file samples/chargesheet_sky130a__{LC}.lib} {gate {OpenSTA read_liberty chargesheet_sky130a__*}}
                {grep samples/chargesheet_sky130a__*.lib {related_pin\s*:}} {grep samples/chargesheet_sky130a__*.lib {timing_type\s*:}}}}
        format.three_state {kind format what "three_state in the merged Liberty (the tri-state inverter's output)"
            words "three_state"
            evidence {{grep samples/chargesheet_sky130a__*.lib {three_state\s*:}}}}
        format.latch {kind format what "the latch group in the merged Liberty (the D latch)"
            words "the latch group"
            evidence {{grep samples/chargesheet_sky130a__*.lib {\mlatch\s*\(}}}}
        format.specify.tt {kind format corner tt what "Verilog models with specify blocks at tt (committed sample)"
            words "Write specify blocks and SDF for the tt, ss and ff corners"
            evidence {{file samples/chargesheet_sky130a__{LC}.v}}}
        format.specify.ss {kind format corner ss what "Verilog models with specify blocks at ss (committed sample)"
            words "Write specify blocks and SDF for the tt, ss and ff corners"
            evidence {{file samples/chargesheet_sky130a__{LC}.v}}}
        format.specify.ff {kind format corner ff what "Verilog models with specify blocks at ff (committed sample)"
            words "Write specify blocks and SDF for the tt, ss and ff corners"
            evidence {{file samples/chargesheet_sky130a__{LC}.v}}}
        format.sdf.tt {kind format corner tt what "SDF of the main job's design at tt (committed sample)"
            words "Write specify blocks and SDF for the tt, ss and ff corners"
            evidence {{file samples/*__{LC}.sdf}}}
        format.sdf.ss {kind format corner ss what "SDF of the main job's design at ss (committed sample)"
            words "Write specify blocks and SDF for the tt, ss and ff corners"
            evidence {{file samples/*__{LC}.sdf}}}
        format.sdf.ff {kind format corner ff what "SDF of the main job's design at ff (committed sample)"
            words "Write specify blocks and SDF for the tt, ss and ff corners"
            evidence {{file samples/*__{LC}.sdf}}}
        format.spef {kind format what "SPEF of the main job's design at each built corner, read by OpenSTA"
            words "OpenSTA reads every Liberty, SPEF and SDF file written"
            evidence {{file samples/*__{LC}.spef} {gate {OpenSTA read_spef *}}}}
        uc1.ac_held {kind acceptance what "use case 1: an AC small-signal run confirms each held capacitance"
            words "an AC small-signal run confirms the held value"
            evidence {{proc ::chargesheet::check::ac_held} {gate {* held C1 *vs AC}}}}
        uc1.replay_delay {kind acceptance what "use case 1: grounded cap of the written value, driven node's delay vs the cell (5 % or 2 ps)"
            words "The driven node's delay must match the transistor-load run within 5% or 2 ps"
            evidence {{proc ::chargesheet::check::replay} {gate {* replay *: driven-node delay, cap vs cell}}}}
        uc1.replay_cap {kind acceptance what "use case 1: the written capacitance vs the delay-equivalent cap (5 % or 0.05 fF)"
            words "and capacitance within 5% or 0.05 fF"
            evidence {{gate {* replay *: written *capacitance vs delay-equivalent cap}}}}
        uc1.median {kind acceptance what "use case 1: the median bound against the kit's shipped tables (10 % extracted, 25 % plain), with its just-past-limit cases"
            words "The calibration cells meet the median bound against shipped tables"
            evidence {{proc ::chargesheet::check::kit_median} {test tests/calibration.test calibration-median-past-limit*}
                {test tests/calibration_run.test calibration-run-gates*}}}
        uc1.histograms {kind acceptance what "use case 1: error histograms per corner (reports/)"
            words "Report error histograms"
            evidence {{file reports/histograms_{LC}.svg} {file reports/calibration_extracted__tt_025C_1v80.svg}
                {file reports/calibration_plain__tt_025C_1v80.svg}}}
        uc2.read_sdf.tt {kind acceptance corner tt what "use case 2: OpenSTA reads the SDF at tt with no warning"
            words "OpenSTA reads each file with read_sdf"
            evidence {{gate {OpenSTA read_sdf *__{LC}.sdf: warnings + errors}}}}
        uc2.read_sdf.ss {kind acceptance corner ss what "use case 2: OpenSTA reads the SDF at ss with no warning"
            words "OpenSTA reads each file with read_sdf"
            evidence {{gate {OpenSTA read_sdf *__{LC}.sdf: warnings + errors}}}}
        uc2.read_sdf.ff {kind acceptance corner ff what "use case 2: OpenSTA reads the SDF at ff with no warning"
            words "OpenSTA reads each file with read_sdf"
            evidence {{gate {OpenSTA read_sdf *__{LC}.sdf: warnings + errors}}}}
        uc2.icarus.tt {kind acceptance corner tt what "use case 2: Icarus -gspecify path delays equal the SDF at tt"
            words "Icarus run with -gspecify gives path delays equal to the SDF"
            evidence {{gate {Icarus -gspecify path delays that differ from the SDF*}}}}
        uc2.icarus.ss {kind acceptance corner ss what "use case 2: Icarus -gspecify path delays equal the SDF at ss"
            words "Icarus run with -gspecify gives path delays equal to the SDF"
            evidence {{gate {Icarus -gspecify path delays that differ from the SDF*}}}}
        uc2.icarus.ff {kind acceptance corner ff what "use case 2: Icarus -gspecify path delays equal the SDF at ff"
            words "Icarus run with -gspecify gives path delays equal to the SDF"
            evidence {{gate {Icarus -gspecify path delays that differ from the SDF*}}}}
        uc3.quiet {kind acceptance what "use case 3: victim rising delay, aggressor quiet; its grounded-cap factor replayed within 5 % or 2 ps"
            words "the aggressor quiet"
            evidence {{test tests/crosstalk.test crosstalk-quiet*}}}
        uc3.opposite {kind acceptance what "use case 3: aggressor switching the opposite way; its grounded-cap factor replayed"
            words "switching the opposite way"
            evidence {{test tests/crosstalk.test crosstalk-opposite*}}}
        uc3.same {kind acceptance what "use case 3: aggressor switching the same way; its grounded-cap factor replayed"
            words "switching the same way"
            evidence {{test tests/crosstalk.test crosstalk-same*}}}
        uc4.monte_carlo {kind acceptance what "use case 4: 100-sample Monte Carlo, fixed seed, one deck per sample"
            words "Run 100-sample Monte Carlo with a fixed seed, one deck per sample"
            evidence {{test tests/variation.test variation-monte-carlo*}}}
        uc4.statistics {kind acceptance what "use case 4: per figure mean, % std deviation, % worst-case deviation, % deviation covering 98, 96, 95 %"
            words "report the mean, % standard deviation, % worst-case deviation"
            evidence {{test tests/variation.test variation-statistics*}}}
        uc4.pandas {kind acceptance what "use case 4: an independent pandas script recomputes every statistic"
            words "an independent pandas script recomputes every statistic"
            evidence {{test tests/variation.test variation-pandas*}}}
        uc4.correlation {kind acceptance what "use case 4: the N-to-P drive correlation; skewed corners realistic or fictitious"
            words "Report the N-to-P drive correlation"
            evidence {{test tests/variation.test variation-np-correlation*}}}
        fault.miller_dropped {kind fault what "the Miller part dropped on the pin where the report shows it largest"
            words "a Miller part dropped on the pin where the report shows it beyond tolerance"
            evidence {{test tests/faults.test fault-miller-dropped-largest}}}
        fault.mux2_select_swapped {kind fault what "rise and fall capacitance swapped on cs_mux2g_1's select"
            words "rise and fall capacitance swapped on the MUX2 select"
            evidence {{test tests/faults_mux2.test fault-mux2-select-rise-fall-swapped*}}}
        fault.pf_as_ff {kind fault what "pin capacitance in fF numbers under a pF unit"
            words "pF written as fF"
            evidence {{test tests/faults.test fault-pf-as-ff}}}
        fault.aoi22_l_doubled {kind fault what "one input-stage nfet's L doubled in cs_aoi22_1's extracted netlist"
            words "one input-stage transistor length doubled in the AOI22"
            evidence {{test tests/faults.test fault-aoi22-doubled-length}}}
        fault.model_edit_cache {kind fault what "a model file edited: the cache misses and the value changes"
            words "edit a model file and prove that the cache misses"
            evidence {{test pool/pool.test pool-model-edit}}}
        fault.ci.rise_fall_swapped {kind fault what "CI: cell_rise and cell_fall swapped where they differ beyond tolerance"
            words "rise and fall swapped on an arc where they differ by more than the tolerance"
            evidence {{test tests/faults.test fault-precondition} {test tests/faults.test fault-swap-rise-fall}}}
        fault.ci.unit_1000 {kind fault what "CI: a unit off by 1000 (capacitance and receiver tables)"
            words "a unit off by 1000"
            evidence {{test tests/faults.test fault-pf-as-ff} {test tests/faults.test fault-receiver-pf-as-ff}}}
        fault.ci.wrong_sense {kind fault what "CI: a wrong timing sense"
            words "a wrong timing sense"
            evidence {{test tests/faults.test fault-wrong-sense}}}
        fault.ci.l_doubled {kind fault what "CI: one transistor's length doubled (cs_inv_1's extracted netlist)"
            words "one transistor's length doubled"
            evidence {{test tests/faults.test fault-doubled-length}}}
    } \
    receiver {
        drivers {
            inv1_fast {kind inverter wn 0.65 wp 1.0 l 0.15 slew_index 1 r 0}
            inv1_1k   {kind inverter wn 0.65 wp 1.0 l 0.15 slew_index 4 r 1000}
            inv1_10k  {kind inverter wn 0.65 wp 1.0 l 0.15 slew_index 2 r 10000}
            inv8_fast {kind inverter wn 5.2  wp 8.0 l 0.15 slew_index 0 r 0}
            inv8_1k   {kind inverter wn 5.2  wp 8.0 l 0.15 slew_index 6 r 1000}
            inv8_10k  {kind inverter wn 5.2  wp 8.0 l 0.15 slew_index 3 r 10000}
            self      {kind cell slew_index 3 r 0}
        }
        load_indices {0 mid end}
        rc_limited {slews {100e-12 1e-9} r {1000 10000} load_index mid}
    } \
    input_waveform {
        declared inv1_r1k_c20f
        shapes {
            inv1_r3k_c20f {driver inv1_fast r 3000 c 20e-15
                levels {0.01 0.02 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
                        0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 0.98 0.99}}
            inv1_r1k_c20f {driver inv1_fast r 1000 c 20e-15
                levels {0.01 0.02 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
                        0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 0.98 0.99}}
            inv1_c20f {driver inv1_fast r 0 c 20e-15
                levels {0.01 0.02 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
                        0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 0.98 0.99}}
        }
    }
