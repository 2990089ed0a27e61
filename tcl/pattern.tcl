# ------------------------------------------------------------------------------
# pattern.tcl  worst error of held currents against their inputs
# ------------------------------------------------------------------------------

namespace eval pattern {
    namespace export worst settled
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

# ------------------------------------------------------------------------------
# Power-up time
# ------------------------------------------------------------------------------

# Rows carry the input, the output read, the reading time and the end of the
# supply ramp, for a pattern that repeats each level. Each level's last
# reading is its settled value. The power-up time runs from the end of the
# ramp to the first reading after which every reading stays within band of
# its level's settled value. Two readings of each level at least must lie in
# that settled tail, or the record is too short to tell.
proc pattern::settled {rows columns band} {
    if {[llength $rows] == 0} {
        error "pattern: no reading"
    }
    set inputIndex  [lsearch -exact $columns in_na]
    set outputIndex [lsearch -exact $columns out_na]
    set timeIndex   [lsearch -exact $columns t_ns]
    set rampIndex   [lsearch -exact $columns ramp_ns]
    set rows [lsort -real -index $timeIndex $rows]

    set ramp [lindex $rows 0 $rampIndex]
    set final [dict create]
    foreach row $rows {
        if {[lindex $row $rampIndex] != $ramp} {
            error "pattern: readings give different ramp ends"
        }
        dict set final [lindex $row $inputIndex] [lindex $row $outputIndex]
    }

    set start {}
    set tail [dict create]
    for {set index [expr {[llength $rows] - 1}]} {$index >= 0} {incr index -1} {
        set row [lindex $rows $index]
        set input [lindex $row $inputIndex]
        if {abs([lindex $row $outputIndex] - [dict get $final $input]) > $band} {
            break
        }
        set start [lindex $row $timeIndex]
        dict incr tail $input
    }
    dict for {input count} $final {
        if {![dict exists $tail $input] || [dict get $tail $input] < 2} {
            error "pattern: the readings of $input nA do not settle within the record"
        }
    }
    return [expr {($start - $ramp) / 1000.0}]
}
