# ------------------------------------------------------------------------------
# acq.tcl  acquisition time and dominant time constant
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {table bestfit settle} {
    source [file join $root tcl $library.tcl]
}

set columns {edge_ns s1_close_ns phase_end_ns step_na}
lassign [lindex [table::read [file join $env(SIGNOFF_DIR) acq.dat] acq $columns] 0] \
    edge closes end step
if {$closes <= $edge || $closes > $edge + 50.0} {
    error "acq: S1 closes at $closes ns, not within 50 ns after the clock edge at $edge ns"
}
lassign [table::wave [file join $env(SIGNOFF_DIR) acq_wave.dat] 1] times source
set times [lmap time $times {expr {$time * 1e9}}]

lassign [settle::step $times $source $closes $end $step 8.0] times source final scale acquisition
set constant [settle::constant $times $source $final [expr {16.0 * $scale}] \
    [expr {800.0 * $scale}] $closes]

puts [format "t_acq_ns = %.2f" $acquisition]
puts [format "t_acq_edge_ns = %.2f" [expr {$acquisition + $closes - $edge}]]
puts [format "tau_ns = %.2f" $constant]
