# ------------------------------------------------------------------------------
# acq.tcl  acquisition time and dominant time constant
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {table bestfit settle} {
    source [file join $root tcl $library.tcl]
}

set columns {step_mid_ns phase_end_ns step_na}
lassign [lindex [table::read [file join $env(SIGNOFF_DIR) acq.dat] acq $columns] 0] \
    middle end step
lassign [table::wave [file join $env(SIGNOFF_DIR) acq_wave.dat] 1] times source
set times [lmap time $times {expr {$time * 1e9}}]

# only the sampling phase, up to the clock edge that ends it
set last [lsearch -real -sorted -bisect $times $end]
set times [lrange $times 0 $last]
set source [lrange $source 0 $last]

# Volts of source difference per nA, from the whole step.
set before [lindex $source [expr {[lsearch -real -sorted -bisect $times [expr {$middle - 5.0}]]}]]
set final  [lindex $source end]
set scale  [expr {($final - $before) / $step}]
if {$scale <= 0.0} {
    error "acq: the source difference did not follow the step"
}

set acquisition [settle::band $times $source $final [expr {8.0 * $scale}] $middle]
set constant [settle::constant $times $source $final [expr {16.0 * $scale}] \
    [expr {800.0 * $scale}] $middle]

puts [format "t_acq_ns = %.2f" $acquisition]
puts [format "tau_ns = %.2f" $constant]
