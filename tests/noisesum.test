# ------------------------------------------------------------------------------
# noisesum.test  integrated noise
# ------------------------------------------------------------------------------

set cases [file join [file dirname [info script]] cases]

# Thermal noise of R into C on a log grid from 1 Hz to 1 THz, 100 points a
# decade. Its integral is kT/C.
proc resistorIntoCapacitor {resistance capacitance kelvin} {
    set boltzmann 1.380649e-23
    set corner [expr {1.0 / (2.0 * acos(-1.0) * $resistance * $capacitance)}]
    set frequencies {}
    set density {}
    for {set k 0} {$k <= 1200} {incr k} {
        set frequency [expr {10.0 ** ($k / 100.0)}]
        lappend frequencies $frequency
        lappend density [expr {4.0 * $boltzmann * $kelvin * $resistance / (1.0 + ($frequency / $corner) ** 2)}]
    }
    return [list $frequencies $density]
}

test noisesum-ktc {R into C integrates to kT/C} -body {
    lassign [resistorIntoCapacitor 10e3 1e-12 300.15] frequencies density
    set rms [noisesum::integrate $frequencies $density]
    set expected [expr {sqrt(1.380649e-23 * 300.15 / 1e-12)}]
    list [expr {abs($rms / $expected - 1.0) < 0.002}] [format %.1f [expr {$rms * 1e6}]]
} -result {1 64.4}

test noisesum-ktc-capacitance {four times the capacitance halves the noise} -body {
    lassign [resistorIntoCapacitor 10e3 4e-12 300.15] frequencies density
    format %.1f [expr {[noisesum::integrate $frequencies $density] * 1e6}]
} -result 32.2

test noisesum-white {white density over a band, in nV} -body {
    format %.1f [expr {1e9 * [noisesum::integrate {0 1e6} {4e-18 4e-18}]}]
} -result 2000.0

test noisesum-total {parts add as squares, in any order} -body {
    list [noisesum::total {3.0 4.0 12.0}] [noisesum::total {12.0 3.0 4.0}]
} -result {13.0 13.0}

test noisesum-negative {a negative density fails} -body {
    noisesum::integrate {1 2 3} {1e-18 -1e-18 1e-18}
} -returnCodes error -match glob -result {*negative density*}

test noisesum-order {frequencies that go back fail} -body {
    noisesum::integrate {1 3 2} {1e-18 1e-18 1e-18}
} -returnCodes error -match glob -result {*do not rise*}

test noisesum-garbled {a garbled part fails} -body {
    noisesum::total {3.0 n/a}
} -returnCodes error -match glob -result {*part 'n/a'}

test noisesum-empty {no part fails} -body {
    noisesum::total {}
} -returnCodes error -match glob -result {*no part}

# ------------------------------------------------------------------------------
# Gate response of the sampling network
# ------------------------------------------------------------------------------

# 20 kOhm at DC, 20 kOhm in magnitude at 1 MHz and 2 kOhm at 10 MHz: gm is
# 50 uS and the response powers are 1, 1 and 0.01.
test noisesum-response-known {gm and the response of a known table} -body {
    lassign [noisesum::response [file join $cases noise_response.dat]] gm power
    list [format %.3e $gm] {*}[lmap value [dict values $power] {format %.4f $value}]
} -result {5.000e-05 1.0000 1.0000 0.0100}

test noisesum-response-zero {a table with no response at DC fails} -body {
    noisesum::response [file join $cases noise_response_zero.dat]
} -returnCodes error -match glob -result {*no gate response}

test noisesum-response-missing {a missing table fails} -body {
    noisesum::response [file join $cases noise_response_none.dat]
} -returnCodes error -match glob -result {*missing}

# ------------------------------------------------------------------------------
# Parts of the estimate
# ------------------------------------------------------------------------------

# gm is 50 uS and the response powers are 1 and 0.01 at 1 and 10 MHz. The
# 100 kHz point lies below the lowest frequency kept. V_G and V_X are fully
# correlated, 2 and 1 uV/rtHz at 1 MHz and twice that at 10 MHz, so with a
# factor of 1.5 the frozen density is (2 - 1.5)^2 = 0.25 pV^2/Hz, not the
# 6.25 of uncorrelated parts or the 12.25 of a swapped sign. Gate densities
# of 1 and 2 uV/rtHz in hold and output densities of 1 and 3 pA/rtHz give
# the other powers.
test noisesum-parts-known {each part is weighted as it is integrated} -body {
    set parts [noisesum::parts [file join $cases noise_parts] 1.5]
    list [dict get $parts frequencies] \
        {*}[lmap name {frozen xterm hold output} {
            lmap value [dict get $parts $name] {format %.3e $value}
        }]
} -result {{1000000.0 10000000.0} {6.250e-22 2.500e-21} {5.625e-21 2.250e-20} {2.500e-21 1.000e-22} {1.000e-24 9.000e-26}}

test noisesum-parts-gap {a part at a frequency with no response fails} -body {
    noisesum::parts [file join $cases noise_parts_gap] 1.5
} -returnCodes error -match glob -result {*hold.dat: no response at 2000000.0 Hz}

test noisesum-parts-impossible {a correlation above its bound fails} -body {
    noisesum::parts [file join $cases noise_parts_impossible] 1.5
} -returnCodes error -match glob -result {*frozen density * is negative}

test noisesum-parts-factor {a frozen factor below 1 fails} -body {
    noisesum::parts [file join $cases noise_parts] 0.5
} -returnCodes error -match glob -result {*frozen factor '0.5' is not between 1 and 10}

test noisesum-parts-missing {a missing spectrum fails} -body {
    noisesum::parts [file join $cases noise_parts_none] 1.5
} -returnCodes error -match glob -result {*missing}
