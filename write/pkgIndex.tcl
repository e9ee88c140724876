# chargesheet::write -- the models as files: the Liberty writer and reader
# (liberty.tcl, liberty_tables.tcl, liberty_waveform.tcl, liberty_read.tcl), the Verilog specify
# models (verilog.tcl), SVG plots and heat maps (svg.tcl), error histograms (svg_histogram.tcl).
# The SDF, made by OpenSTA from a mapped netlist, is a consumer's product: consume/sdf.tcl.
package ifneeded chargesheet::write 0.1 [list apply {{dir} {
    foreach f {liberty.tcl liberty_tables.tcl liberty_waveform.tcl liberty_read.tcl verilog.tcl svg.tcl svg_histogram.tcl} {
        if {[file exists [file join $dir $f]]} { source [file join $dir $f] }
    }
}} $dir]
