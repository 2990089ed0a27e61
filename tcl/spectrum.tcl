# ------------------------------------------------------------------------------
# spectrum.tcl  FFT, largest spur and SFDR of a coherent sine
# ------------------------------------------------------------------------------

namespace eval spectrum {
    namespace export fft amplitudes analyse sfdr
}

# ------------------------------------------------------------------------------
# Transform
# ------------------------------------------------------------------------------

# Iterative radix-2 transform of real and imaginary lists of a power-of-two
# length. Returns both lists.
proc spectrum::fft {re im} {
    set count [llength $re]

    # Bit-reversed order
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $swap
            set swap [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # Twiddle factors
    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend cosines [expr {cos(2.0 * $pi * $k / $count)}]
        lappend sines [expr {-sin(2.0 * $pi * $k / $count)}]
    }

    # Butterflies
    for {set size 2} {$size <= $count} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        set step [expr {$count / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set k 0} {$k < $half} {incr k} {
                set wr [lindex $cosines [expr {$k * $step}]]
                set wi [lindex $sines [expr {$k * $step}]]
                set top [expr {$start + $k}]
                set bottom [expr {$top + $half}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
    }
    return [list $re $im]
}

# Peak amplitude of every bin from DC to Nyquist, in the units of the samples.
# The record must hold 2^n samples, 64 at least.
proc spectrum::amplitudes {samples} {
    set count [llength $samples]
    if {$count == 0} {
        error "spectrum: no samples"
    }
    if {$count < 64} {
        error "spectrum: $count samples, 64 at least"
    }
    if {$count & ($count - 1)} {
        error "spectrum: $count samples, not a power of two"
    }
    set index 0
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "spectrum: sample $index, '$value', is not a number"
        }
        if {$value != $value || abs($value) > 1e300} {
            error "spectrum: sample $index, '$value', is not finite"
        }
        incr index
    }

    lassign [fft $samples [lrepeat $count 0.0]] re im
    set half [expr {$count / 2}]
    set levels {}
    for {set k 0} {$k <= $half} {incr k} {
        set magnitude [expr {hypot([lindex $re $k], [lindex $im $k])}]
        if {$k == 0 || $k == $half} {
            lappend levels [expr {$magnitude / $count}]
        } else {
            lappend levels [expr {2.0 * $magnitude / $count}]
        }
    }
    return $levels
}

# ------------------------------------------------------------------------------
# Spur and SFDR
# ------------------------------------------------------------------------------

# Coherent record, so no window. Every bin up to Nyquist but DC and the
# fundamental counts as a spur, which takes in the folded harmonics.
# Returns bin, amplitude (peak), spur_bin, spur_dbc and sfdr_db.
proc spectrum::analyse {samples bin} {
    set levels [amplitudes $samples]
    set half [expr {[llength $levels] - 1}]
    if {![string is integer -strict $bin] || $bin < 1 || $bin >= $half} {
        error "spectrum: fundamental bin '$bin' is outside 1 to [expr {$half - 1}]"
    }
    set fundamental [lindex $levels $bin]
    if {$fundamental <= 0.0} {
        error "spectrum: no signal in bin $bin"
    }

    set spur -1.0
    set spurBin {}
    for {set k 1} {$k <= $half} {incr k} {
        if {$k != $bin && [lindex $levels $k] > $spur} {
            set spur [lindex $levels $k]
            set spurBin $k
        }
    }
    if {$spur <= 0.0} {
        error "spectrum: every spur is zero, so SFDR has no bound"
    }
    set dbc [expr {20.0 * log10($spur / $fundamental)}]
    return [dict create bin $bin amplitude $fundamental \
                spur_bin $spurBin spur_dbc $dbc sfdr_db [expr {-$dbc}]]
}

# SFDR of the model's sine table. The fundamental is the input's own
# largest bin.
proc spectrum::sfdr {path} {
    set columns {index in_na out_na}
    set rows [table::read $path model_sine $columns]

    set expected 0
    foreach index [table::column $rows $columns index] {
        if {$index != $expected} {
            error "$path: row $expected has index $index"
        }
        incr expected
    }

    set levels [amplitudes [table::column $rows $columns in_na]]
    set bin 1
    for {set k 2} {$k < [llength $levels] - 1} {incr k} {
        if {[lindex $levels $k] > [lindex $levels $bin]} {
            set bin $k
        }
    }
    return [dict get [analyse [table::column $rows $columns out_na] $bin] sfdr_db]
}
