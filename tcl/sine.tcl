# ------------------------------------------------------------------------------
# sine.tcl  sine fit of held samples, amplitude and aperture
# ------------------------------------------------------------------------------

namespace eval sine {
    namespace export fit measure

    variable frequency  468.75e3
    variable count      16
    variable resolution 0.5
    variable columns    {k period_ns edge_ns open_ns in_na out_na t_ns gate_v vdd_v}
}

# ------------------------------------------------------------------------------
# Fit at a known frequency
# ------------------------------------------------------------------------------

# Least-squares fit of c + a cos(wt) + b sin(wt), times in ns. Returns the
# amplitude, the phase of amplitude * sin(wt + phase), the offset, the rms
# residual and the phase's standard error in radians.
proc sine::fit {times values frequency} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "sine: [llength $times] times against [llength $values] values"
    }
    if {$count < 4} {
        error "sine: $count points, four at least"
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency * 1e-9}]

    # normal equations
    set matrix [lrepeat 3 [lrepeat 3 0.0]]
    set vector [lrepeat 3 0.0]
    foreach time $times value $values {
        set basis [list 1.0 [expr {cos($omega * $time)}] [expr {sin($omega * $time)}]]
        for {set i 0} {$i < 3} {incr i} {
            set bi [lindex $basis $i]
            lset vector $i [expr {[lindex $vector $i] + $bi * $value}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $bi * [lindex $basis $j]}]
            }
        }
    }
    set inverse [invert $matrix $count]
    set solution {}
    for {set i 0} {$i < 3} {incr i} {
        set sum 0.0
        for {set j 0} {$j < 3} {incr j} {
            set sum [expr {$sum + [lindex $inverse $i $j] * [lindex $vector $j]}]
        }
        lappend solution $sum
    }
    lassign $solution offset a b

    set squares 0.0
    foreach time $times value $values {
        set model [expr {$offset + $a * cos($omega * $time) + $b * sin($omega * $time)}]
        set squares [expr {$squares + ($value - $model) ** 2}]
    }
    set amplitude [expr {hypot($a, $b)}]
    if {$amplitude == 0.0} {
        error "sine: no sine at $frequency Hz in the samples"
    }

    # Phase error from the covariance of a and b, by the delta method.
    set variance [expr {$squares / ($count - 3)}]
    set varA  [expr {$variance * [lindex $inverse 1 1]}]
    set varB  [expr {$variance * [lindex $inverse 2 2]}]
    set covAB [expr {$variance * [lindex $inverse 1 2]}]
    set phaseVariance [expr {($b * $b * $varA - 2.0 * $a * $b * $covAB + $a * $a * $varB) \
        / $amplitude ** 4}]

    return [list $amplitude [expr {atan2($a, $b)}] $offset \
        [expr {sqrt($squares / $count)}] [expr {sqrt(max(0.0, $phaseVariance))}]]
}

# Inverse of a symmetric 3 x 3 matrix by cofactors.
proc sine::invert {matrix count} {
    lassign [lindex $matrix 0] m00 m01 m02
    lassign [lindex $matrix 1] m10 m11 m12
    lassign [lindex $matrix 2] m20 m21 m22
    set c00 [expr {$m11 * $m22 - $m12 * $m21}]
    set c01 [expr {$m02 * $m21 - $m01 * $m22}]
    set c02 [expr {$m01 * $m12 - $m02 * $m11}]
    set c11 [expr {$m00 * $m22 - $m02 * $m20}]
    set c12 [expr {$m02 * $m10 - $m00 * $m12}]
    set c22 [expr {$m00 * $m11 - $m01 * $m10}]
    set determinant [expr {$m00 * $c00 + $m01 * $c01 + $m02 * $c02}]

    # The basis functions are at most 1, so a determinant this small
    # against count cubed means the samples sit at too few phases.
    if {abs($determinant) < 1e-9 * $count ** 3} {
        error "sine: the sample times do not resolve a sine at this frequency"
    }
    set inverse {}
    foreach row [list [list $c00 $c01 $c02] [list $c01 $c11 $c12] [list $c02 $c12 $c22]] {
        lappend inverse [lmap value $row {expr {$value / $determinant}}]
    }
    return $inverse
}

# ------------------------------------------------------------------------------
# Held samples against the input
# ------------------------------------------------------------------------------

# The input column is the source sampled at S1's opening, so it must fit a
# sine at the known frequency almost exactly, which checks that the deck and
# this file agree on the frequency. The held samples are fitted at the clock
# edges, and the phase between both fits is the aperture delay.
proc sine::measure {rows} {
    variable frequency
    variable count
    variable resolution
    variable columns

    if {[llength $rows] != $count} {
        error "sine: [llength $rows] samples, not $count"
    }
    set edges {}
    set opens {}
    foreach row $rows {
        lassign $row k period edge open input output when gate vdd
        if {$gate > $vdd / 3.0} {
            error "sine: sample [format %.0f $k] read with the output switch open"
        }
        lappend edges [expr {$period + $edge}]
        lappend opens [expr {$period + $open}]
    }
    set inputs  [table::column $rows $columns in_na]
    set outputs [table::column $rows $columns out_na]

    lassign [fit $opens $inputs $frequency] inAmplitude inPhase inOffset inResidual inError
    if {$inResidual > 1e-3 * $inAmplitude} {
        error [format "sine: the input is not a sine at %.2f kHz (residual %.3g nA)" \
            [expr {$frequency / 1e3}] $inResidual]
    }
    lassign [fit $edges $outputs $frequency] amplitude phase offset residual phaseError

    set ratio [expr {$amplitude / $inAmplitude}]
    if {$ratio < 0.9 || $ratio > 1.1} {
        error [format "sine: amplitude ratio %.4f is outside 0.9 to 1.1" $ratio]
    }

    # An inverted output or a slipped sample lands near half a sine period.
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $frequency * 1e-9}]
    set difference [expr {$phase - $inPhase}]
    set difference [expr {$difference - 2.0 * $pi * round($difference / (2.0 * $pi))}]
    set aperture [expr {$difference / $omega}]
    if {abs($aperture) > 0.25e9 / $frequency} {
        error [format "sine: held sine is %.0f ns off the input, more than a quarter\
            period (swapped sign or slipped sample)" $aperture]
    }
    set apertureError [expr {hypot($phaseError, $inError) / $omega}]

    return [dict create amplitude_na $amplitude input_na $inAmplitude ratio $ratio \
        offset_na $offset residual_na $residual aperture_ns $aperture \
        aperture_sigma_ns $apertureError resolved [expr {$apertureError <= $resolution}]]
}

# ------------------------------------------------------------------------------
# Post script of the sine bench
# ------------------------------------------------------------------------------

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root tcl table.tcl]

    set rows [table::read [file join $env(SIGNOFF_DIR) sine.dat] sine $sine::columns]
    set result [sine::measure $rows]

    puts [format "amplitude_na = %.3f" [dict get $result amplitude_na]]
    puts [format "input_na = %.3f" [dict get $result input_na]]
    puts [format "ratio = %.6f" [dict get $result ratio]]
    puts [format "offset_na = %.3f" [dict get $result offset_na]]
    puts [format "residual_na = %.3f" [dict get $result residual_na]]
    set sigma [dict get $result aperture_sigma_ns]
    if {[dict get $result resolved]} {
        puts [format "aperture_ns = %.3f" [dict get $result aperture_ns]]
        puts [format "aperture_sigma_ns = %.3f" $sigma]
        puts "note: aperture_ns is the phase of the held sine against A's clock edge, with\
            its standard error from the fit's residuals"
    } else {
        puts [format "note: aperture delay not resolved, its standard error of %.3f ns\
            from the fit's residuals is over %.1f ns" $sigma $sine::resolution]
    }
}
