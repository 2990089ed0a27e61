# ------------------------------------------------------------------------------
# noisesum.tcl  integrated noise and the held-current estimate
# ------------------------------------------------------------------------------

namespace eval noisesum {
    namespace export integrate total
}

# Integral of a spectral density (unit^2/Hz) over the points given,
# trapezoidal on each interval. Returns the rms value.
proc noisesum::integrate {frequencies density} {
    if {[llength $frequencies] != [llength $density] || [llength $density] < 2} {
        error "noisesum: [llength $frequencies] frequencies and [llength $density] densities"
    }
    set sum 0.0
    set previous {}
    foreach frequency $frequencies value $density {
        if {$value < 0.0} {
            error "noisesum: negative density $value at $frequency Hz"
        }
        if {$previous ne {}} {
            lassign $previous f0 d0
            if {$frequency <= $f0} {
                error "noisesum: frequencies do not rise at $frequency Hz"
            }
            set sum [expr {$sum + 0.5 * ($d0 + $value) * ($frequency - $f0)}]
        }
        set previous [list $frequency $value]
    }
    return [expr {sqrt($sum)}]
}

# Root sum of squares of uncorrelated parts.
proc noisesum::total {parts} {
    if {[llength $parts] == 0} {
        error "noisesum: no part"
    }
    set sum 0.0
    foreach part $parts {
        if {![string is double -strict $part] || $part < 0.0} {
            error "noisesum: part '$part'"
        }
        set sum [expr {$sum + $part * $part}]
    }
    return [expr {sqrt($sum)}]
}
