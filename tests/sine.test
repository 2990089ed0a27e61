# ------------------------------------------------------------------------------
# sine.test  sine fit of the held samples
# ------------------------------------------------------------------------------

set cases [file join [file dirname [info script]] cases]

proc sineFigures {name} {
    set rows [table::read [file join $::cases $name] sine $sine::columns]
    return [sine::measure $rows]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# The known case holds a 4000 nA input and a held sine of 3992 nA with a
# 2.5 nA offset, taken 30 ns before each clock edge.
test sine-known-amplitude {a known sine gives its amplitude within 0.1 %} -body {
    set result [sineFigures sine_known.dat]
    list [expr {abs([dict get $result amplitude_na] / 3992.0 - 1.0) < 1e-3}] \
        [expr {abs([dict get $result input_na] / 4000.0 - 1.0) < 1e-3}] \
        [format %.4f [dict get $result ratio]] [format %.2f [dict get $result offset_na]]
} -result {1 1 0.9980 2.50}

test sine-known-aperture {a known sine gives its aperture delay} -body {
    set result [sineFigures sine_known.dat]
    list [dict get $result resolved] [format %.1f [dict get $result aperture_ns]]
} -result {1 -30.0}

test sine-fit-phase {the fitted phase follows the sine's own} -body {
    set times {0 130 260 390 520 650 780 910}
    set values [lmap time $times {expr {5.0 + 2.0 * sin(2 * acos(-1) * 1e6 * $time * 1e-9 + 0.7)}}]
    lassign [sine::fit $times $values 1e6] amplitude phase offset residual
    list [format %.6f $amplitude] [format %.6f $phase] [format %.6f $offset] \
        [expr {$residual < 1e-9}]
} -result {2.000000 0.700000 5.000000 1}

test sine-scatter {scatter of 30 nA leaves the aperture delay unresolved} -body {
    set result [sineFigures sine_scatter.dat]
    list [dict get $result resolved] [expr {[dict get $result aperture_sigma_ns] > 0.5}]
} -result {0 1}

# ------------------------------------------------------------------------------
# Slips that must fail
# ------------------------------------------------------------------------------

test sine-doubled {a doubled output fails on its ratio} -body {
    sineFigures sine_doubled.dat
} -returnCodes error -match glob -result {*ratio 1.99* is outside 0.9 to 1.1}

test sine-swapped {an inverted output fails} -body {
    sineFigures sine_swapped.dat
} -returnCodes error -match glob -result {*more than a quarter period*}

test sine-frequency {an input at another frequency fails} -body {
    sineFigures sine_frequency.dat
} -returnCodes error -match glob -result {*input is not a sine at 468.75 kHz*}

# ------------------------------------------------------------------------------
# Broken tables
# ------------------------------------------------------------------------------

test sine-truncated {a table with no end line fails} -body {
    sineFigures sine_truncated.dat
} -returnCodes error -match glob -result {*truncated*}

test sine-short {fifteen samples are not enough} -body {
    sineFigures sine_short.dat
} -returnCodes error -match glob -result {*15 samples, not 16}

test sine-garbled {a garbled number fails} -body {
    sineFigures sine_garbled.dat
} -returnCodes error -match glob -result {*not a number*}

test sine-missing {a missing table fails} -body {
    sineFigures sine_absent.dat
} -returnCodes error -match glob -result {*missing}

test sine-same-phase {samples at one phase do not resolve a sine} -body {
    sine::fit {0 1000 2000 3000} {1 1 1 1} 1e6
} -returnCodes error -match glob -result {*do not resolve a sine*}
