# ------------------------------------------------------------------------------
# pm.tcl  loop margins from the pm testbench's injections
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {table loopgain} {
    source [file join $root tcl $library.tcl]
}

proc pairs {realParts imaginaryParts} {
    set values {}
    foreach re $realParts im $imaginaryParts {
        lappend values [list $re $im]
    }
    return $values
}

# Loop gain of one break: the voltage run holds Tv (and may hold the
# amplifier gain), the current run Ti, on the same frequencies.
proc loop {name voltageVectors} {
    set voltageRun [table::wave [file join $::env(SIGNOFF_DIR) ${name}_v.dat] $voltageVectors]
    set currentRun [table::wave [file join $::env(SIGNOFF_DIR) ${name}_i.dat] 2]
    lassign $voltageRun frequencies tvr tvi
    lassign $currentRun currentFrequencies tir tii
    if {$frequencies ne $currentFrequencies} {
        error "pm: $name runs have different frequencies"
    }
    set gains [loopgain::combine [pairs $tvr $tvi] [pairs $tir $tii]]
    return [list $frequencies $gains]
}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

foreach {name voltageVectors} {hold_diff 4 hold_cmfb 2 sample_diff 4 sample_cmfb 2} {
    lassign [loop $name $voltageVectors] frequencies gains
    set result($name) [loopgain::margin $frequencies $gains]
}

puts [format "pm_hold_deg = %.2f" [lindex $result(hold_diff) 1]]
puts [format "pm_cmfb_deg = %.2f" [lindex $result(hold_cmfb) 1]]
puts [format "pm_sample_deg = %.2f" \
    [loopgain::lowest [list [lindex $result(sample_diff) 1] [lindex $result(sample_cmfb) 1]]]]
puts [format "hold_ugf_mhz = %.3f" [expr {[lindex $result(hold_diff) 0] / 1e6}]]
puts [format "cmfb_ugf_mhz = %.3f" [expr {[lindex $result(hold_cmfb) 0] / 1e6}]]
puts [format "sample_ugf_mhz = %.3f" [expr {[lindex $result(sample_diff) 0] / 1e6}]]

# ------------------------------------------------------------------------------
# Amplifier gain, from the hold run's voltage injection
# ------------------------------------------------------------------------------

set amplifier [table::wave [file join $env(SIGNOFF_DIR) hold_diff_v.dat] 4]
lassign $amplifier frequencies - - gainRe gainIm
set gains [pairs $gainRe $gainIm]
lassign [lindex $gains 0] re im
puts [format "ota_gain_db = %.2f" [expr {20.0 * log10(hypot($re, $im))}]]
lassign [loopgain::margin $frequencies $gains] unity
puts [format "ota_ugf_mhz = %.3f" [expr {$unity / 1e6}]]
