# ------------------------------------------------------------------------------
# pattern.tcl  worst error of held currents against their inputs
# ------------------------------------------------------------------------------

namespace eval pattern {
    namespace export worst
}

# Rows carry the input, the output read and the output switch's gate and
# supply at the reading. A reading counts only with that PMOS gate below a
# third of the supply, so a reading taken in the wrong phase fails.
proc pattern::worst {rows columns} {
    if {[llength $rows] == 0} {
        error "pattern: no reading"
    }
    set worst -1.0
    set where {}
    foreach row $rows {
        set input  [lindex $row [lsearch -exact $columns in_na]]
        set output [lindex $row [lsearch -exact $columns out_na]]
        set gate   [lindex $row [lsearch -exact $columns gate_v]]
        set vdd    [lindex $row [lsearch -exact $columns vdd_v]]
        if {$gate > $vdd / 3.0} {
            error "pattern: reading at $input nA taken with the output switch open"
        }
        set miss [expr {abs($output - $input)}]
        if {$miss > $worst} {
            set worst $miss
            set where $row
        }
    }
    return [list $worst $where]
}
