# ------------------------------------------------------------------------------
# noise.tcl  held-current noise estimate from the noise testbench
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {table noisesum} {
    source [file join $root tcl $library.tcl]
}

# Noise below about 1 / (2 pi 0.5 us) is common to the sample and the hold
# that follows it, so it cancels and is left out of every part.
set lowest [expr {1.0 / (2.0 * acos(-1.0) * 0.5e-6)}]

proc spectrum {name} {
    lassign [table::wave [file join $::env(SIGNOFF_DIR) $name.dat] 1] frequencies density
    set kept {}
    set power {}
    foreach frequency $frequencies value $density {
        if {$frequency >= $::lowest} {
            lappend kept $frequency
            lappend power [expr {$value * $value}]
        }
    }
    return [list $kept $power]
}

# ------------------------------------------------------------------------------
# Sampling network: transconductance and the next cell's response
# ------------------------------------------------------------------------------

lassign [noisesum::response [file join $env(SIGNOFF_DIR) response.dat]] gm response

# Spectrum of a part seen through the next cell's sampling response.
proc sampled {frequencies power scale} {
    set weighted {}
    foreach frequency $frequencies value $power {
        if {![dict exists $::response $frequency]} {
            error "noise: no response at $frequency Hz"
        }
        lappend weighted [expr {$value * $scale * [dict get $::response $frequency]}]
    }
    return $weighted
}

# ------------------------------------------------------------------------------
# Parts, in nA rms of differential held current
# ------------------------------------------------------------------------------

lassign [spectrum frozen] frequencies power
set frozen [expr {$gm * [noisesum::integrate $frequencies $power] * 1e9}]

# The X term alone holds the charge that S3 freezes on X (its own noise and
# the amplifier's). It is correlated with the gate noise, so it is printed
# as a share and not added to the frozen part.
lassign [spectrum xterm] frequencies power
set frozenX [expr {$gm * [noisesum::integrate $frequencies $power] * 1e9}]

lassign [spectrum hold] frequencies power
set hold [expr {[noisesum::integrate $frequencies [sampled $frequencies $power [expr {$gm * $gm}]]] * 1e9}]
lassign [spectrum direct] frequencies power
set output [expr {[noisesum::integrate $frequencies [sampled $frequencies $power 1.0]] * 1e9}]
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
