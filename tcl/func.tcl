# ------------------------------------------------------------------------------
# func.tcl  pattern error and power-up time of the two cells
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {table pattern} {
    source [file join $root tcl $library.tcl]
}

set columns {stage level in_na out_na t_ns gate_v vdd_v}
set rows [table::read [file join $env(SIGNOFF_DIR) func.dat] func $columns]
if {[llength $rows] != 8} {
    error "func: [llength $rows] readings, not 8"
}
lassign [pattern::worst $rows $columns] worst where

set powerColumns {level in_na out_na t_ns ramp_ns}
set powerRows [table::read [file join $env(SIGNOFF_DIR) power.dat] power $powerColumns]
if {[llength $powerRows] != 8} {
    error "func: [llength $powerRows] power-up readings, not 8"
}
set powerUp [pattern::settled $powerRows $powerColumns 8.0]

puts [format "err_max_na = %.3f" $worst]
puts [format "err_stage = %d" [expr {int([lindex $where 0])}]]
puts [format "t_power_us = %.3f" $powerUp]
