# chargesheet::check per-cell files -- every per-cell Liberty file holds
# its cell exactly as the merged library does, value for value (the value
# checks read the merged library; a fault in writing the per-cell file would
# otherwise go unseen).

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::write

namespace eval ::chargesheet::check {}

# same_cells_gate cell_file merged_file -- a count gate: the differences
# (write::diff_cells)
# between each cell of a per-cell Liberty file and the cell of that name in
# the merged library, and what either lacks; a cell missing from the merged
# library counts one.
# The note names the first three. Result: the gate dict.
proc ::chargesheet::check::same_cells_gate {cell_file merged_file} {
    set one [::chargesheet::write::read_liberty [::chargesheet::common::read_file $cell_file]]
    set all [::chargesheet::write::read_liberty [::chargesheet::common::read_file $merged_file]]
    set diffs {}
    foreach c [dict get $one cells] {
        set name [dict get $c name]
        set m [lsearch -inline -exact -index 1 [lmap x [dict get $all cells] { list $x [dict get $x name] }] $name]
        if {$m eq ""} {
            lappend diffs "cell $name: not in [file tail $merged_file]"
            continue
        }
        set m [lindex $m 0]
        lappend diffs {*}[::chargesheet::write::diff_cells $c $m]
        # The other way, what the per-cell file lacks (a value both hold
        # is counted once, above).
        lappend diffs {*}[lsearch -all -inline -glob [::chargesheet::write::diff_cells $m $c] {*: missing}]
    }
    set note [join [lrange $diffs 0 2] "; "]
    if {[llength $diffs] > 3} { append note "; ..." }
    return [count_gate "Liberty [file tail $cell_file] equals its cell in [file tail $merged_file]: values that differ" \
        [llength $diffs] 0 $note]
}
