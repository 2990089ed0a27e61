# ------------------------------------------------------------------------------
# sine.test  sine fit and spectrum of the held samples
# ------------------------------------------------------------------------------

set cases [file join [file dirname [info script]] cases]

proc sineFigures {name} {
    set rows [table::read [file join $::cases $name] sine $sine::columns]
    return [sine::measure $rows]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# The known case holds a 4000 nA input and a held sine of 3992 nA with a
# 2.5 nA offset, taken 30 ns before each clock edge, with H2 at -80 dBc and
# H3 at -70 dBc.
test sine-known-amplitude {a known sine gives its amplitude within 0.1 %} -body {
    set result [sineFigures sine_known.dat]
    list [within [dict get $result amplitude_na] 3992.0 4.0] \
        [within [dict get $result input_na] 4000.0 4.0] \
        [format %.4f [dict get $result ratio]] [format %.2f [dict get $result offset_na]]
} -result {1 1 0.9980 2.50}

test sine-known-aperture {a known sine gives its aperture delay} -body {
    set result [sineFigures sine_known.dat]
    list [dict get $result resolved] [format %.1f [dict get $result aperture_ns]]
} -result {1 -30.0}

test sine-known-harmonics {H2 and H3 read within 0.1 dB in their folded bins} -body {
    set result [sineFigures sine_known.dat]
    list [dict get $result bin] [dict get $result h2_bin] [dict get $result h3_bin] \
        [within [dict get $result amplitude] 3992.0 4.0] \
        [within [dict get $result h2_dbc] -80.0 0.1] \
        [within [dict get $result h3_dbc] -70.0 0.1]
} -result {31 2 29 1 1 1}

test sine-fit-phase {the fitted phase follows the sine's own} -body {
    set times {0 130 260 390 520 650 780 910}
    set values [lmap time $times {expr {5.0 + 2.0 * sin(2 * acos(-1) * 1e6 * $time * 1e-9 + 0.7)}}]
    lassign [sine::fit $times $values 1e6] amplitude phase offset residual
    list [format %.6f $amplitude] [format %.6f $phase] [format %.6f $offset] \
        [expr {$residual < 1e-9}]
} -result {2.000000 0.700000 5.000000 1}

test sine-folded {harmonics of bin 31 of 64 fold to bins 2, 29 and 4} -body {
    list [sine::folded 2 31 64] [sine::folded 3 31 64] [sine::folded 4 31 64] \
        [sine::folded 3 5 64]
} -result {2 29 4 15}

test sine-folded-dc {a harmonic that folds onto DC fails} -body {
    sine::folded 4 16 64
} -returnCodes error -match glob -result {*folds onto bin 0 of 64}

test sine-scatter {scatter of 100 nA leaves the aperture delay unresolved} -body {
    set result [sineFigures sine_scatter.dat]
    list [dict get $result resolved] [expr {[dict get $result aperture_sigma_ns] > 0.5}]
} -result {0 1}

# ------------------------------------------------------------------------------
# Largest spur in either order
# ------------------------------------------------------------------------------

test sine-spur-h3 {H3 above H2 is the largest spur} -body {
    set result [sineFigures sine_known.dat]
    list [dict get $result spur_bin] [within [dict get $result spur_dbc] -70.0 0.1] \
        [within [dict get $result sfdr_db] 70.0 0.1]
} -result {29 1 1}

test sine-spur-h2 {H2 above H3 is the largest spur} -body {
    set result [sineFigures sine_h2_larger.dat]
    list [dict get $result spur_bin] [within [dict get $result spur_dbc] -66.0 0.1] \
        [within [dict get $result h2_dbc] -66.0 0.1] [within [dict get $result h3_dbc] -74.0 0.1]
} -result {2 1 1 1}

test sine-spur-other {a spur above both harmonics is the largest} -body {
    set result [sineFigures sine_other_spur.dat]
    list [dict get $result spur_bin] [within [dict get $result sfdr_db] 68.0 0.1] \
        [within [dict get $result h3_dbc] -74.0 0.1]
} -result {17 1 1}

# ------------------------------------------------------------------------------
# Slips that must fail
# ------------------------------------------------------------------------------

test sine-doubled {a doubled output fails on its ratio} -body {
    sineFigures sine_doubled.dat
} -returnCodes error -match glob -result {*ratio 1.99* is outside 0.9 to 1.1}

test sine-swapped {an inverted output fails} -body {
    sineFigures sine_swapped.dat
} -returnCodes error -match glob -result {*more than a quarter period*}

test sine-frequency {an input at 468.75 kHz fails} -body {
    sineFigures sine_frequency.dat
} -returnCodes error -match glob -result {*input is not a sine at 484.375 kHz*}

test sine-coherent {an input 1 Hz off is not coherent} -body {
    sineFigures sine_coherent.dat
} -returnCodes error -match glob -result {*input is not coherent at 484.375 kHz*}

test sine-scale {an input of half scale fails} -body {
    sineFigures sine_scale.dat
} -returnCodes error -match glob -result {*input amplitude 2000.0 nA is not full scale*}

test sine-open {a reading with the output switch open fails} -body {
    sineFigures sine_open.dat
} -returnCodes error -result {sine: sample 37 read with the output switch open}

test sine-supply {a reading at no supply fails} -body {
    sineFigures sine_supply.dat
} -returnCodes error -match glob -result {sine: sample 12 read at a supply of 0*}

test sine-slipped {a skipped period fails} -body {
    sineFigures sine_slipped.dat
} -returnCodes error -match glob -result {*row 30 is sample 30 of period 37000 ns*}

# ------------------------------------------------------------------------------
# Broken tables
# ------------------------------------------------------------------------------

test sine-truncated {a table with no end line fails} -body {
    sineFigures sine_truncated.dat
} -returnCodes error -match glob -result {*truncated*}

test sine-short {63 samples are not enough} -body {
    sineFigures sine_short.dat
} -returnCodes error -match glob -result {*63 samples, not 64}

test sine-garbled {a garbled number fails} -body {
    sineFigures sine_garbled.dat
} -returnCodes error -match glob -result {*out_na: '-17o4.21' is not a number}

test sine-missing {a missing table fails} -body {
    sineFigures sine_absent.dat
} -returnCodes error -match glob -result {*missing}

test sine-same-phase {samples at one phase do not resolve a sine} -body {
    sine::fit {0 1000 2000 3000} {1 1 1 1} 1e6
} -returnCodes error -match glob -result {*do not resolve a sine*}
