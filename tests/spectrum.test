# ------------------------------------------------------------------------------
# spectrum.test  FFT, largest spur and SFDR
# ------------------------------------------------------------------------------

set cases [file join [file dirname [info script]] cases]

# Sum of sines, each {bin peak}, over a record of the given length.
proc sines {count tones {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach tone $tones {
            lassign $tone bin peak
            set value [expr {$value + $peak * sin(2.0 * $pi * $bin * $n / $count + 0.3 * $bin)}]
        }
        lappend samples $value
    }
    return $samples
}

proc dbc {level} {
    return [expr {10.0 ** ($level / 20.0)}]
}

# ------------------------------------------------------------------------------
# Known spectra
# ------------------------------------------------------------------------------

# The model's sine is bin 2007 of 4096. Its third harmonic, bin 6021,
# aliases to 6021 - 4096 = 1925.
test spectrum-third-harmonic {a third harmonic at -70 dBc reads -70 dBc in its folded bin} -body {
    set result [spectrum::analyse [sines 4096 [list {2007 4000.0} [list 6021 [expr {4000.0 * [dbc -70.0]}]]]] 2007]
    list [dict get $result spur_bin] \
        [expr {abs([dict get $result spur_dbc] + 70.0) < 0.5}] \
        [expr {abs([dict get $result sfdr_db] - 70.0) < 0.5}] \
        [format %.3f [dict get $result amplitude]]
} -result {1925 1 1 4000.000}

test spectrum-nyquist {a spur in the Nyquist bin counts at its full level} -body {
    set samples {}
    set index 0
    foreach value [sines 64 {{5 1.0}}] {
        lappend samples [expr {$value + ($index % 2 ? -0.01 : 0.01)}]
        incr index
    }
    set result [spectrum::analyse $samples 5]
    list [dict get $result spur_bin] [format %.3f [dict get $result sfdr_db]]
} -result {32 40.000}

test spectrum-dc-excluded {a large offset is not a spur} -body {
    set result [spectrum::analyse [sines 64 {{5 1.0} {11 1e-3}} 3.0] 5]
    list [dict get $result spur_bin] [format %.3f [dict get $result sfdr_db]]
} -result {11 60.000}

# ------------------------------------------------------------------------------
# Largest spur in either order
# ------------------------------------------------------------------------------

test spectrum-spur-low {the larger spur in the lower bin wins} -body {
    set result [spectrum::analyse [sines 64 [list {5 1.0} [list 9 [dbc -50.0]] [list 20 [dbc -60.0]]]] 5]
    list [dict get $result spur_bin] [format %.3f [dict get $result sfdr_db]]
} -result {9 50.000}

test spectrum-spur-high {the larger spur in the higher bin wins} -body {
    set result [spectrum::analyse [sines 64 [list {5 1.0} [list 9 [dbc -60.0]] [list 20 [dbc -50.0]]]] 5]
    list [dict get $result spur_bin] [format %.3f [dict get $result sfdr_db]]
} -result {20 50.000}

# ------------------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------------------

test spectrum-empty {no samples fail} -body {
    spectrum::analyse {} 5
} -returnCodes error -result {spectrum: no samples}

test spectrum-short {32 samples are too few} -body {
    spectrum::analyse [sines 32 {{5 1.0}}] 5
} -returnCodes error -result {spectrum: 32 samples, 64 at least}

test spectrum-not-power {100 samples are not a power of two} -body {
    spectrum::analyse [sines 100 {{5 1.0}}] 5
} -returnCodes error -result {spectrum: 100 samples, not a power of two}

test spectrum-not-number {a word among the samples fails} -body {
    spectrum::analyse [lreplace [sines 64 {{5 1.0}}] 7 7 high] 5
} -returnCodes error -result {spectrum: sample 7, 'high', is not a number}

test spectrum-bin-dc {the DC bin is no fundamental} -body {
    spectrum::analyse [sines 64 {{5 1.0}}] 0
} -returnCodes error -match glob -result {*bin '0' is outside 1 to 31}

test spectrum-bin-nyquist {the Nyquist bin is no fundamental} -body {
    spectrum::analyse [sines 64 {{5 1.0}}] 32
} -returnCodes error -match glob -result {*bin '32' is outside 1 to 31}

# ------------------------------------------------------------------------------
# Sine tables
# ------------------------------------------------------------------------------

# 4000 nA in bin 5 of 64 and 4 nA in bin 15, so 60 dB.
test spectrum-table {SFDR of a sine table with one spur} -body {
    format %.3f [spectrum::sfdr [file join $cases model_sine_spur.dat]]
} -result 60.000

test spectrum-table-missing {a missing table fails} -body {
    spectrum::sfdr [file join $cases model_sine_absent.dat]
} -returnCodes error -match glob -result {*missing}

test spectrum-table-short {a table of 32 rows fails} -body {
    spectrum::sfdr [file join $cases model_sine_short.dat]
} -returnCodes error -result {spectrum: 32 samples, 64 at least}

test spectrum-table-garbled {a garbled row fails} -body {
    spectrum::sfdr [file join $cases model_sine_garbled.dat]
} -returnCodes error -match glob -result {*not a number}

test spectrum-table-truncated {a table with no end line fails} -body {
    spectrum::sfdr [file join $cases model_sine_truncated.dat]
} -returnCodes error -match glob -result {*truncated*}
