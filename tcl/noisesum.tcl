# ------------------------------------------------------------------------------
# noisesum.tcl  integrated noise and the held-current estimate
# ------------------------------------------------------------------------------

namespace eval noisesum {
    namespace export integrate total response parts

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
# in folder, from the lowest frequency kept up. frozen and xterm are gate
# voltages while sampling, times gm_eff. hold is the gate voltage in hold and
# output A's output current in hold, both through the next cell's sampling
# response (hold times gm_eff too). Returns a dict of gm, frequencies and
# one list for each part.
proc noisesum::parts {folder} {
    variable lowest
    lassign [response [file join $folder response.dat]] gm response
    set result [dict create gm $gm]
    foreach name {frozen xterm hold output} file {frozen xterm hold direct} {
        set path [file join $folder $file.dat]
        lassign [table::wave $path 1] axis density
        set kept {}
        set power {}
        foreach frequency $axis value $density {
            if {$frequency < $lowest} {
                continue
            }
            if {![dict exists $response $frequency]} {
                error "$path: no response at $frequency Hz"
            }
            switch $name {
                frozen - xterm {set weight [expr {$gm * $gm}]}
                hold           {set weight [expr {$gm * $gm * [dict get $response $frequency]}]}
                output         {set weight [dict get $response $frequency]}
            }
            lappend kept $frequency
            lappend power [expr {$value * $value * $weight}]
        }
        if {![dict exists $result frequencies]} {
            dict set result frequencies $kept
        } elseif {$kept ne [dict get $result frequencies]} {
            error "$path: frequencies differ from those of frozen.dat"
        }
        dict set result $name $power
    }
    return $result
}
