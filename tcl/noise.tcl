# ------------------------------------------------------------------------------
# noise.tcl  held-current noise estimate from the noise testbench
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {table modelfit noisesum} {
    source [file join $root tcl $library.tcl]
}

# ------------------------------------------------------------------------------
# Parts, in nA rms of differential held current
# ------------------------------------------------------------------------------

set capacitances [noisesum::factor $env(SIGNOFF_DIR)]
set parts [noisesum::parts $env(SIGNOFF_DIR) [dict get $capacitances factor]]
proc rms {name} {
    return [expr {[noisesum::integrate [dict get $::parts frequencies] [dict get $::parts $name]] * 1e9}]
}
set gm [dict get $parts gm]
set frozen [rms frozen]
set hold [rms hold]
set output [rms output]

# The X term alone holds the charge that S3 freezes on X (its own noise and
# the amplifier's). It is correlated with the gate noise, so it is printed
# as a share and not added to the frozen part.
set frozenX [rms xterm]

# A's output noise in hold holds the hold part, which is taken out.
if {$output < $hold} {
    error "noise: output current noise $output nA is below its gate share $hold nA"
}
set direct [expr {sqrt($output * $output - $hold * $hold)}]

puts "note: in_rms_na is an estimate from .noise and kT/C, not a periodic noise analysis"
puts [format "in_rms_na = %.4f" [noisesum::total [list $frozen $hold $direct]]]
puts [format "frozen_na = %.4f" $frozen]
puts [format "frozen_x_na = %.4f" $frozenX]
puts [format "hold_na = %.4f" $hold]
puts [format "direct_na = %.4f" $direct]
puts [format "gm_eff_us = %.3f" [expr {$gm * 1e6}]]
puts [format "c1_ff = %.1f" [dict get $capacitances c1]]
puts [format "co1_ff = %.1f" [dict get $capacitances co1]]
