# ------------------------------------------------------------------------------
# loopgain.test  double-injection loop gain and phase margin
# ------------------------------------------------------------------------------

# Loop gain A0 / ((1 + s/p1)(1 + s/p2)) on a log grid, as {re im} pairs.
proc twoPoleLoop {gain pole1 pole2 {points 40}} {
    set frequencies {}
    set gains {}
    for {set k 0} {$k <= 9 * $points} {incr k} {
        set frequency [expr {10.0 ** (1.0 + double($k) / $points)}]
        set a [expr {$frequency / $pole1}]
        set b [expr {$frequency / $pole2}]
        set re [expr {1.0 - $a * $b}]
        set im [expr {$a + $b}]
        set norm [expr {$re * $re + $im * $im}]
        lappend frequencies $frequency
        lappend gains [list [expr {$gain * $re / $norm}] [expr {-$gain * $im / $norm}]]
    }
    return [list $frequencies $gains]
}

# Unity-gain frequency and margin of the same loop, by bisection on the
# magnitude and the sum of the two pole phases.
proc twoPoleMargin {gain pole1 pole2} {
    set low 1.0
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($middle / $pole1) ** 2) * (1 + ($middle / $pole2) ** 2))}]
        if {$magnitude > 1.0} { set low $middle } else { set high $middle }
    }
    set degrees [expr {180.0 / acos(-1.0)}]
    set margin [expr {180.0 - $degrees * (atan($low / $pole1) + atan($low / $pole2))}]
    return [list $low $margin]
}

# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

test loopgain-margin-known {margin of a two-pole loop} -body {
    lassign [twoPoleLoop 1000.0 1e3 1e6] frequencies gains
    lassign [loopgain::margin $frequencies $gains] unity margin
    lassign [twoPoleMargin 1000.0 1e3 1e6] expectedUnity expectedMargin
    list [expr {abs($margin - $expectedMargin) < 0.2}] \
        [expr {abs($unity / $expectedUnity - 1.0) < 0.01}] [format %.0f $expectedMargin]
} -result {1 1 52}

test loopgain-margin-second-pole {a second pole at twice the frequency gives a larger margin} -body {
    lassign [twoPoleLoop 1000.0 1e3 2e6] frequencies gains
    lassign [loopgain::margin $frequencies $gains] unity margin
    lassign [twoPoleMargin 1000.0 1e3 2e6] expectedUnity expectedMargin
    list [expr {abs($margin - $expectedMargin) < 0.2}] [format %.0f $expectedMargin]
} -result {1 66}

test loopgain-sign {a loop that is positive at low frequency fails} -body {
    lassign [twoPoleLoop -1000.0 1e3 1e6] frequencies gains
    loopgain::margin $frequencies $gains
} -returnCodes error -match glob -result {*not negative*}

test loopgain-no-crossing {a loop whose gain stays above one fails} -body {
    loopgain::margin {1 10 100} {{100 0} {50 -10} {20 -5}}
} -returnCodes error -match glob -result {*never falls to one}

test loopgain-below-one {a loop below one at the lowest frequency fails} -body {
    loopgain::margin {1 10 100} {{0.5 0} {0.2 -0.1} {0.1 -0.1}}
} -returnCodes error -match glob -result {*below one*}

test loopgain-lengths {unequal lists fail} -body {
    loopgain::margin {1 10 100} {{100 0} {50 -10}}
} -returnCodes error -match glob -result {*3 frequencies and 2 gains}

test loopgain-lowest {the lowest margin in either order} -body {
    list [loopgain::lowest {72.5 48.0 61.0}] [loopgain::lowest {61.0 48.0 72.5}]
} -result {48.0 48.0}

# ------------------------------------------------------------------------------
# Double injection
# ------------------------------------------------------------------------------

# With r = Zsource / Zload at the break, Tv = T(1 + r) + r and
# Ti = T(1 + 1/r) + 1/r. Their combination must return T itself.
test loopgain-combine {combination removes the loading} -body {
    set loop {-40.0 25.0}
    set ratio {0.3 0.2}
    lassign $loop t_re t_im
    lassign $ratio r_re r_im
    set onePlus [list [expr {1.0 + $r_re}] $r_im]
    set tv [loopgain::mul $loop $onePlus]
    set tv [list [expr {[lindex $tv 0] + $r_re}] [expr {[lindex $tv 1] + $r_im}]]
    set inverse [loopgain::div {1.0 0.0} $ratio]
    set onePlusInverse [list [expr {1.0 + [lindex $inverse 0]}] [lindex $inverse 1]]
    set ti [loopgain::mul $loop $onePlusInverse]
    set ti [list [expr {[lindex $ti 0] + [lindex $inverse 0]}] [expr {[lindex $ti 1] + [lindex $inverse 1]}]]
    lassign [lindex [loopgain::combine [list $tv] [list $ti]] 0] re im
    list [format %.6f $re] [format %.6f $im] [expr {abs([lindex $tv 0] - $t_re) > 5.0}]
} -result {-40.000000 25.000000 1}
