# ------------------------------------------------------------------------------
# loopgain.tcl  loop gain from double injection, and its margin
# ------------------------------------------------------------------------------

namespace eval loopgain {
    namespace export combine margin lowest
}

# ------------------------------------------------------------------------------
# Complex helpers, numbers as {re im}
# ------------------------------------------------------------------------------

proc loopgain::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc loopgain::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "loopgain: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] \
                 [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# ------------------------------------------------------------------------------
# Middlebrook's combination
# ------------------------------------------------------------------------------

# Tv is minus the return over the forward voltage with a series voltage
# injection, Ti the same ratio of currents with a shunt current injection,
# both at one break point. The loop gain is (Tv Ti - 1) / (Tv + Ti + 2).
proc loopgain::combine {voltageRatio currentRatio} {
    set gains {}
    foreach tv $voltageRatio ti $currentRatio {
        lassign $tv vr vi
        lassign $ti ir ii
        set numerator [list [expr {[lindex [mul $tv $ti] 0] - 1.0}] [lindex [mul $tv $ti] 1]]
        set denominator [list [expr {$vr + $ir + 2.0}] [expr {$vi + $ii}]]
        lappend gains [div $numerator $denominator]
    }
    return $gains
}

# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

# Unity-gain frequency and phase margin of a loop gain given from low to
# high frequency. The phase is unwrapped from the first point, which must
# have a gain above one. Where the gain passes one more than once, the
# lowest margin is returned with its frequency.
proc loopgain::margin {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $gains] < 2} {
        error "loopgain: [llength $frequencies] frequencies and [llength $gains] gains"
    }
    set pi [expr {acos(-1.0)}]
    set previousPhase {}
    set points {}
    foreach frequency $frequencies gain $gains {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            error "loopgain: zero gain at $frequency Hz"
        }
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previousPhase ne {}} {
            while {$phase - $previousPhase > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previousPhase < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        set previousPhase $phase
        lappend points [list $frequency [expr {20.0 * log10($magnitude)}] $phase]
    }
    if {[lindex $points 0 1] <= 0.0} {
        error "loopgain: gain is below one at the lowest frequency"
    }
    if {abs([lindex $points 0 2]) > 90.0} {
        error "loopgain: phase [lindex $points 0 2] deg at the lowest frequency, so the loop is not negative there"
    }

    set worst {}
    set previous {}
    foreach point $points {
        if {$previous ne {}} {
            lassign $previous f0 g0 p0
            lassign $point f1 g1 p1
            if {($g0 > 0.0 && $g1 <= 0.0) || ($g0 <= 0.0 && $g1 > 0.0)} {
                set share [expr {$g0 / ($g0 - $g1)}]
                set frequency [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
                set phase [expr {$p0 + $share * ($p1 - $p0)}]
                set margin [expr {180.0 + $phase}]
                if {$worst eq {} || $margin < [lindex $worst 1]} {
                    set worst [list $frequency $margin]
                }
            }
        }
        set previous $point
    }
    if {$worst eq {}} {
        error "loopgain: gain never falls to one"
    }
    return $worst
}

# The lowest of several margins.
proc loopgain::lowest {margins} {
    if {[llength $margins] == 0} {
        error "loopgain: no margin"
    }
    set lowest [lindex $margins 0]
    foreach margin $margins {
        if {$margin < $lowest} {
            set lowest $margin
        }
    }
    return $lowest
}
