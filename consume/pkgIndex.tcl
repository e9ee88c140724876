# chargesheet::consume -- the field's tools reading the written models,
# after write/ and before check/ in the pipeline: OpenSTA through one
# runner (sta.tcl: reading files, arrivals, the session over every corner),
# SDF writing and reading (sdf.tcl; three-state pins sdf_tristate.tcl), the Yosys mapping (yosys.tcl, its
# genlib in genlib.tcl), the structural Verilog reader and side states
# (netlist.tcl), the Icarus testbench (icarus.tcl, the SDF sum it is held
# to in icarus_sum.tcl). It requires no chargesheet::check: each proc runs
# its tool and returns counts and values; the gates are check/'s and flow/'s.
package ifneeded chargesheet::consume 0.1 [list apply {{dir} {
    foreach f {sta.tcl sdf.tcl sdf_tristate.tcl netlist.tcl genlib.tcl yosys.tcl icarus.tcl icarus_sum.tcl} {
        source [file join $dir $f]
    }
}} $dir]
