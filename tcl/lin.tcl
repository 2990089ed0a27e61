# ------------------------------------------------------------------------------
# lin.tcl  gain and signal-dependent error from the lin table
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {table bestfit} {
    source [file join $root tcl $library.tcl]
}

set columns {level in_na out_na t_ns gate_v vdd_v}
set rows [table::read [file join $env(SIGNOFF_DIR) lin.dat] lin $columns]
if {[llength $rows] != 17} {
    error "lin: [llength $rows] levels, not 17"
}
lassign [bestfit::check $rows $columns] deviation where slope intercept signed

puts [format "sig_err_na = %.4f" $deviation]
puts [format "gain = %.6f" $slope]
puts [format "offset_na = %.3f" $intercept]
puts [format "worst_at_na = %.0f" $where]
puts [format "worst_signed_na = %.4f" $signed]
