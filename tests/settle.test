# ------------------------------------------------------------------------------
# settle.test  crossing and settling times
# ------------------------------------------------------------------------------

set cases [file join [file dirname [info script]] cases]

# Step response 4000 - 8000 exp(-t/tau) nA from t = 100 ns, sampled every 0.5 ns.
proc exponentialStep {tau} {
    set times {}
    set trace {}
    for {set k 0} {$k <= 4000} {incr k} {
        set time [expr {0.5 * $k}]
        lappend times $time
        if {$time < 100.0} {
            lappend trace -4000.0
        } else {
            lappend trace [expr {4000.0 - 8000.0 * exp(-($time - 100.0) / $tau)}]
        }
    }
    return [list $times $trace]
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# Within 8 nA after tau ln(1000) = 241.8 ns at tau = 35 ns.
test settle-exponential {settling of a known exponential} -body {
    lassign [exponentialStep 35.0] times trace
    format %.1f [settle::band $times $trace 4000.0 8.0 100.0]
} -result 241.8

test settle-exponential-slower {a doubled time constant doubles the time} -body {
    lassign [exponentialStep 70.0] times trace
    format %.1f [settle::band $times $trace 4000.0 8.0 100.0]
} -result 483.5

# The last excursion ends where it falls back through 2, interpolated
# between 30 and 40: a third of the way from 3, 96 % of the way from 50.
test settle-last-exit {the last excursion counts, small or large} -body {
    set times {0 10 20 30 40 50 60}
    set small [settle::band $times {50 0 0 3 0 0 0} 0.0 2.0 0.0]
    set large [settle::band $times {3 0 0 50 0 0 0} 0.0 2.0 0.0]
    list [format %.2f $small] [format %.2f $large]
} -result {33.33 39.60}

test settle-never {a trace that ends outside the band fails} -body {
    settle::band {0 1 2 3} {10 5 4 3} 0.0 1.0 0.0
} -returnCodes error -match glob -result {*still outside*}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

test settle-cross-rise {rising crossing of a ramp} -body {
    settle::cross {0 10 20 30 40} {0 0 1 1 0} 0.25 rise
} -result 12.5

test settle-cross-fall {the falling edge is another time} -body {
    settle::cross {0 10 20 30 40} {0 0 1 1 0} 0.25 fall
} -result 37.5

test settle-cross-none {no crossing fails} -body {
    settle::cross {0 10 20} {0 0.1 0.2} 0.5 rise
} -returnCodes error -match glob -result {*no rise crossing*}

# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

test settle-wave-garbled {a garbled number fails} -body {
    table::wave [file join $cases wave_garbled.dat] 1
} -returnCodes error -match glob -result {*not a number*}

test settle-wave-cut {a cut line fails} -body {
    table::wave [file join $cases wave_cut.dat] 2
} -returnCodes error -match glob -result {*line 2 has 3 fields*}

test settle-wave-order {a scale that goes back fails} -body {
    table::wave [file join $cases wave_unordered.dat] 1
} -returnCodes error -match glob -result {*does not rise}

test settle-wave-missing {a missing file fails} -body {
    table::wave [file join $cases wave_absent.dat] 1
} -returnCodes error -match glob -result {*missing}

# ------------------------------------------------------------------------------
# Time constant
# ------------------------------------------------------------------------------

test settle-constant {time constant of a known exponential} -body {
    lassign [exponentialStep 35.0] times trace
    format %.2f [settle::constant $times $trace 4000.0 8.0 800.0 100.0]
} -result 35.00

test settle-constant-doubled {a doubled time constant reads doubled} -body {
    lassign [exponentialStep 70.0] times trace
    format %.2f [settle::constant $times $trace 4000.0 8.0 800.0 100.0]
} -result 70.00

test settle-constant-away {a trace moving away fails} -body {
    settle::constant {0 1 2 3} {1 2 4 8} 0.0 0.5 100.0 0.0
} -returnCodes error -match glob -result {*does not approach*}

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

# The step of exponentialStep in volts, 0.2 mV per nA: the scale comes back
# from the whole step and the settling time is the one in nA.
test settle-step-scaled {a step in another unit settles as in nA} -body {
    lassign [exponentialStep 35.0] times trace
    set volts [lmap value $trace {expr {2e-4 * $value}}]
    lassign [settle::step $times $volts 100.0 2000.0 8000.0 8.0] - - final scale settled
    list [format %.4f $final] [format %.2e $scale] [format %.1f $settled]
} -result {0.8000 2.00e-04 241.8}

test settle-step-short {a trace that ends before the sampling phase fails} -body {
    lassign [exponentialStep 35.0] times trace
    settle::step $times $trace 100.0 2500.0 8000.0 8.0
} -returnCodes error -match glob -result {*ends before the sampling phase*}

test settle-step-inverted {a trace against the step fails} -body {
    lassign [exponentialStep 35.0] times trace
    settle::step $times [lmap value $trace {expr {-$value}}] 100.0 2000.0 8000.0 8.0
} -returnCodes error -match glob -result {*did not follow the step}
