# ------------------------------------------------------------------------------
# settle.tcl  crossing and settling times of a waveform
# ------------------------------------------------------------------------------

namespace eval settle {
    namespace export cross band constant step
}

# First time after start at which trace passes level in direction rise,
# fall or either, interpolated between points.
proc settle::cross {times trace level direction {start -Inf}} {
    if {$direction ni {rise fall either}} {
        error "settle: direction '$direction'"
    }
    set previousTime {}
    set previousValue {}
    foreach time $times value $trace {
        if {$time < $start} {
            continue
        }
        if {$previousTime ne {}} {
            set up   [expr {$previousValue < $level && $value >= $level}]
            set down [expr {$previousValue > $level && $value <= $level}]
            if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
                set share [expr {($level - $previousValue) / ($value - $previousValue)}]
                return [expr {$previousTime + $share * ($time - $previousTime)}]
            }
        }
        set previousTime $time
        set previousValue $value
    }
    error "settle: no $direction crossing of $level after $start"
}

# Time after start from which trace stays within tolerance of final, up to
# the last point. Fails if the last point is outside the band.
proc settle::band {times trace final tolerance start} {
    set entry {}
    set previousTime {}
    set previousDistance {}
    foreach time $times value $trace {
        if {$time < $start} {
            continue
        }
        set distance [expr {abs($value - $final)}]
        if {$previousTime eq {}} {
            set entry [expr {$distance <= $tolerance ? $time : {}}]
        } elseif {$distance <= $tolerance && $previousDistance > $tolerance} {
            set share [expr {($previousDistance - $tolerance) / ($previousDistance - $distance)}]
            set entry [expr {$previousTime + $share * ($time - $previousTime)}]
        } elseif {$distance > $tolerance} {
            set entry {}
        }
        set previousTime $time
        set previousDistance $distance
    }
    if {$previousTime eq {}} {
        error "settle: no point after $start"
    }
    if {$entry eq {}} {
        error "settle: still outside +-$tolerance of $final at the end"
    }
    return [expr {$entry - $start}]
}

# Time constant of the approach to final, from a straight-line fit of
# log |trace - final| over the points whose distance lies between low and
# high.
proc settle::constant {times trace final low high start} {
    set xs {}
    set ys {}
    foreach time $times value $trace {
        set distance [expr {abs($value - $final)}]
        if {$time >= $start && $distance > $low && $distance < $high} {
            lappend xs $time
            lappend ys [expr {log($distance)}]
        }
    }
    if {[llength $xs] < 3} {
        error "settle: [llength $xs] points between $low and $high from the final value"
    }
    lassign [bestfit::line $xs $ys] slope
    if {$slope >= 0.0} {
        error "settle: the trace does not approach its final value"
    }
    return [expr {-1.0 / $slope}]
}

# A step recorded as a trace in any unit that tracks the memory current
# (times in ns). The part up to the end of the sampling phase is kept, and
# its unit per nA comes from the whole step, from 5 ns before its midpoint
# to the end. Returns the kept times and trace, the final value, the scale
# and the time from the midpoint until the trace stays within tolerance
# (nA) of its final value.
proc settle::step {times trace middle end step tolerance} {
    set last [lsearch -real -sorted -bisect $times $end]
    if {$last < 0 || [lindex $times end] < $end} {
        error "settle: the trace ends before the sampling phase does"
    }
    set times [lrange $times 0 $last]
    set trace [lrange $trace 0 $last]
    set before [lindex $trace [lsearch -real -sorted -bisect $times [expr {$middle - 5.0}]]]
    set final [lindex $trace end]
    set scale [expr {($final - $before) / $step}]
    if {$scale <= 0.0} {
        error "settle: the trace did not follow the step"
    }
    set settled [band $times $trace $final [expr {$tolerance * $scale}] $middle]
    return [list $times $trace $final $scale $settled]
}
