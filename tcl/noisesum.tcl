# ------------------------------------------------------------------------------
# noisesum.tcl  integrated noise and the held-current estimate
# ------------------------------------------------------------------------------

namespace eval noisesum {
    namespace export integrate total response parts factor

    # Noise below about 1 / (2 pi 0.5 us) is common to a sample and the hold
    # that follows it, so it cancels and is left out of every part.
    variable lowest [expr {1.0 / (2.0 * acos(-1.0) * 0.5e-6)}]
}

# The sampling network's gate response (V per A of differential input),
# from wrdata of its real and imaginary parts. Returns gm_eff (A/V) and the
# response's power against its DC value at each frequency.
proc noisesum::response {path} {
    lassign [table::wave $path 2] frequencies gateRe gateIm
    set dc [expr {hypot([lindex $gateRe 0], [lindex $gateIm 0])}]
    if {$dc <= 0.0} {
        error "$path: no gate response"
    }
    set power [dict create]
    foreach frequency $frequencies re $gateRe im $gateIm {
        dict set power $frequency [expr {($re * $re + $im * $im) / ($dc * $dc)}]
    }
    return [list [expr {1.0 / $dc}] $power]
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

# Held-current power densities (A^2/Hz) from the noise testbench's tables
# in folder, from the lowest frequency kept up. The frozen part is the gate
# voltage less factor times X while sampling, formed from the densities of
# V_G, V_X and V_G - V_X, whose difference carries their correlation. The X
# term is factor times V_X alone. Both are taken times gm_eff. hold is the
# gate voltage in hold and output A's output current in hold, both through
# the next cell's sampling response (hold times gm_eff too). Returns a dict
# of gm, frequencies and one list for each part.
proc noisesum::parts {folder factor} {
    variable lowest
    if {![string is double -strict $factor] || $factor < 1.0 || $factor > 10.0} {
        error "noisesum: frozen factor '$factor' is not between 1 and 10"
    }
    lassign [response [file join $folder response.dat]] gm response
    set result [dict create gm $gm]
    set frequencies {}
    set densities [dict create]
    foreach file {gate x across hold direct} {
        set path [file join $folder $file.dat]
        lassign [table::wave $path 1] axis density
        set kept {}
        set values {}
        foreach frequency $axis value $density {
            if {$frequency < $lowest} {
                continue
            }
            if {![dict exists $response $frequency]} {
                error "$path: no response at $frequency Hz"
            }
            lappend kept $frequency
            lappend values $value
        }
        if {$frequencies eq {}} {
            set frequencies $kept
        } elseif {$kept ne $frequencies} {
            error "$path: frequencies differ from those of gate.dat"
        }
        dict set densities $file $values
    }
    dict set result frequencies $frequencies

    foreach name {frozen xterm hold output} {
        dict set result $name {}
    }
    foreach frequency $frequencies gate [dict get $densities gate] x [dict get $densities x] \
        across [dict get $densities across] hold [dict get $densities hold] \
        output [dict get $densities direct] {
        set gate [expr {$gate * $gate}]
        set x [expr {$x * $x}]
        set correlation [expr {($gate + $x - $across * $across) / 2.0}]
        set frozen [expr {$gate + $factor * $factor * $x - 2.0 * $factor * $correlation}]

        # A density formed as a difference may land a rounding below zero.
        if {$frozen < -1e-9 * ($gate + $factor * $factor * $x)} {
            error "noisesum: frozen density $frozen V^2/Hz at $frequency Hz is negative"
        }
        set weight [dict get $response $frequency]
        dict lappend result frozen [expr {max(0.0, $frozen) * $gm * $gm}]
        dict lappend result xterm [expr {$factor * $factor * $x * $gm * $gm}]
        dict lappend result hold [expr {$hold * $hold * $gm * $gm * $weight}]
        dict lappend result output [expr {$output * $output * $weight}]
    }
    return $result
}

# C1 and Co1 (fF) from the capacitance runs in folder, with the gates forced
# through 1 GOhm, and the frozen factor 1 + Co1 / C1. Needs modelfit.
proc noisesum::factor {folder} {
    set fitted [modelfit::capacitances [modelfit::injections $folder] 1e9]
    if {[dict get $fitted misfit] > 0.01} {
        error "noisesum: capacitance fit leaves [format %.3g [dict get $fitted misfit]] of the injected current"
    }
    set c1 [dict get $fitted c1]
    set co1 [dict get $fitted co1]
    if {$c1 <= 0.0 || $co1 <= 0.0} {
        error "noisesum: fitted C1 $c1 fF and Co1 $co1 fF must both be positive"
    }
    return [dict create c1 $c1 co1 $co1 factor [expr {1.0 + $co1 / $c1}]]
}
