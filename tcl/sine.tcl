# ------------------------------------------------------------------------------
# sine.tcl  sine fit and spectrum of held samples
# ------------------------------------------------------------------------------

namespace eval sine {
    namespace export fit folded harmonics measure

    variable count      64
    variable bin        31
    variable interval   1000.0
    variable frequency  [expr {1e9 * $bin / ($count * $interval)}]
    variable fullScale  4000.0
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
# Spectrum of a coherent record
# ------------------------------------------------------------------------------

# Bin of a harmonic after folding about Nyquist.
proc sine::folded {harmonic bin count} {
    set folded [expr {($harmonic * $bin) % $count}]
    if {$folded > $count / 2} {
        set folded [expr {$count - $folded}]
    }
    if {$folded == 0 || $folded == $bin} {
        error "sine: harmonic $harmonic of bin $bin folds onto bin $folded of $count"
    }
    return $folded
}

# Fundamental, second and third harmonics, largest spur and SFDR of the held
# samples, levels in dBc against the fundamental's bin.
proc sine::harmonics {samples bin} {
    set count [llength $samples]
    set levels [::spectrum::amplitudes $samples]
    set result [::spectrum::analyse $samples $bin]
    set fundamental [dict get $result amplitude]
    foreach harmonic {2 3} {
        set at [folded $harmonic $bin $count]
        set level [lindex $levels $at]
        if {$level <= 0.0} {
            error "sine: harmonic $harmonic in bin $at is exactly zero"
        }
        dict set result h${harmonic}_bin $at
        dict set result h${harmonic}_dbc [expr {20.0 * log10($level / $fundamental)}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Held samples against the input
# ------------------------------------------------------------------------------

# The input column is the source sampled at S1's opening. Fitted at the known
# frequency, it checks that the deck and this file agree, and its residual
# bounds the leakage of a record that is not exactly coherent. The held
# samples are fitted at the clock edges, and the phase between both fits is
# the aperture delay.
proc sine::measure {rows} {
    variable frequency
    variable count
    variable bin
    variable interval
    variable fullScale
    variable resolution
    variable columns

    if {[llength $rows] != $count} {
        error "sine: [llength $rows] samples, not $count"
    }

    # one sample a clock period, read in hold
    set first [lindex $rows 0 1]
    set edges {}
    set opens {}
    set index 0
    foreach row $rows {
        lassign $row k period edge open input output when gate vdd
        set expected [expr {$first + $index * $interval}]
        if {$k != $index || abs($period - $expected) > 0.5} {
            error [format "sine: row %d is sample %.0f of period %.0f ns, not sample %d of\
                %.0f ns (slipped sample)" $index $k $period $index $expected]
        }
        if {$vdd < 1.5 || $vdd > 2.1} {
            error "sine: sample $index read at a supply of $vdd V"
        }
        if {$gate > $vdd / 3.0} {
            error "sine: sample $index read with the output switch open"
        }
        lappend edges [expr {$period + $edge}]
        lappend opens [expr {$period + $open}]
        incr index
    }
    set inputs  [table::column $rows $columns in_na]
    set outputs [table::column $rows $columns out_na]

    # input: known frequency, full scale, coherent
    lassign [fit $opens $inputs $frequency] inAmplitude inPhase inOffset inResidual inError
    set kilohertz [expr {$frequency / 1e3}]
    if {$inResidual > 1e-2 * $inAmplitude} {
        error [format "sine: the input is not a sine at %.3f kHz (residual %.3g nA)" \
            $kilohertz $inResidual]
    }
    if {abs($inAmplitude / $fullScale - 1.0) > 0.01} {
        error [format "sine: input amplitude %.1f nA is not full scale, %.0f nA" \
            $inAmplitude $fullScale]
    }

    # A residual of 1e-5 keeps the leakage of an off-bin input below about
    # -100 dBc in every bin. An input 1 Hz off gives 8e-5.
    if {$inResidual > 1e-5 * $inAmplitude} {
        error [format "sine: the input is not coherent at %.3f kHz (residual %.3g nA)" \
            $kilohertz $inResidual]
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

    set result [dict create amplitude_na $amplitude input_na $inAmplitude ratio $ratio \
        offset_na $offset residual_na $residual aperture_ns $aperture \
        aperture_sigma_ns $apertureError resolved [expr {$apertureError <= $resolution}]]
    return [dict merge $result [harmonics $outputs $bin]]
}

# ------------------------------------------------------------------------------
# Post script of the sine bench
# ------------------------------------------------------------------------------

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root tcl table.tcl]
    source [file join $root tcl spectrum.tcl]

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

    puts [format "fundamental_bin = %d" [dict get $result bin]]
    puts [format "fundamental_na = %.3f" [dict get $result amplitude]]
    puts [format "h2_bin = %d" [dict get $result h2_bin]]
    puts [format "h2_dbc = %.2f" [dict get $result h2_dbc]]
    puts [format "h3_bin = %d" [dict get $result h3_bin]]
    puts [format "h3_dbc = %.2f" [dict get $result h3_dbc]]
    puts [format "spur_bin = %d" [dict get $result spur_bin]]
    puts [format "spur_dbc = %.2f" [dict get $result spur_dbc]]
    puts [format "sfdr_db = %.2f" [dict get $result sfdr_db]]
    puts [format "note: %d samples at %.3f kHz and 1 MS/s, %d periods of the sine,\
        levels in dBc at the folded bins" $sine::count [expr {$sine::frequency / 1e3}] \
        $sine::bin]
}
