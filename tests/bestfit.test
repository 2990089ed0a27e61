# ------------------------------------------------------------------------------
# bestfit.test  best-fit line of the held-current sweep
# ------------------------------------------------------------------------------

set cases [file join [file dirname [info script]] cases]
set linColumns {level in_na out_na t_ns gate_v vdd_v}

proc linFigures {name} {
    set rows [table::read [file join $::cases $name] lin $::linColumns]
    return [bestfit::check $rows $::linColumns]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test bestfit-line-exact {a known line gives zero error and unit slope} -body {
    lassign [linFigures lin_line.dat] deviation where slope intercept
    list [expr {abs($deviation) < 1e-9}] [expr {abs($slope - 1.0) < 1e-12}] \
        [expr {abs($intercept) < 1e-9}]
} -result {1 1 1}

test bestfit-line-offset {slope and intercept of an offset line} -body {
    lassign [bestfit::line {-2 0 1 3} {-2.5 1.5 3.5 7.5}] slope intercept
    list [format %.6f $slope] [format %.6f $intercept]
} -result {2.000000 1.500000}

test bestfit-doubled-slope-measured {a doubled slope reads as 2, not 1} -body {
    set rows [table::read [file join $cases lin_doubled.dat] lin $linColumns]
    lassign [bestfit::line [table::column $rows $linColumns in_na] \
                 [table::column $rows $linColumns out_na]] slope
    format %.9f $slope
} -result 2.000000000

test bestfit-doubled-slope-caught {a doubled slope fails the sweep} -body {
    linFigures lin_doubled.dat
} -returnCodes error -match glob -result {*slope 2.0* is outside 0.9 to 1.1}

test bestfit-swapped-phase {a reading with the output switch open fails} -body {
    linFigures lin_swapped.dat
} -returnCodes error -match glob -result {*output switch open*}

test bestfit-mid-rail {a reading with the output switch's gate at mid-rail fails} -body {
    linFigures lin_midrail.dat
} -returnCodes error -match glob -result {*at -3500.0 nA taken with the output switch open}

test bestfit-inverted {an inverted sweep fails on its slope} -body {
    linFigures lin_inverted.dat
} -returnCodes error -match glob -result {*slope -1.0* is outside 0.9 to 1.1}

# ------------------------------------------------------------------------------
# Worst deviation in either order
# ------------------------------------------------------------------------------

# Deviations of +2, -9, +12 and -5 nA sum to zero with no slope, so the
# fitted line is the identity and the worst is 12 nA at +1000 nA.
test bestfit-worst-first {worst deviation listed first} -body {
    lassign [linFigures lin_order_a.dat] deviation where
    list [format %.3f $deviation] [format %.0f $where]
} -result {12.000 1000}

test bestfit-worst-last {worst deviation listed last} -body {
    lassign [linFigures lin_order_b.dat] deviation where
    list [format %.3f $deviation] [format %.0f $where]
} -result {12.000 1000}

# Deviations of -12, -2, +5 and +9 nA, the worst negative and in mid-list.
test bestfit-worst-negative {a negative worst deviation keeps its sign and place} -body {
    lassign [linFigures lin_negative.dat] deviation where slope intercept signed
    list [format %.3f $deviation] [format %.0f $where] [format %.3f $signed]
} -result {12.000 1000 -12.000}

test bestfit-worst-positive {a positive worst deviation keeps its sign} -body {
    lassign [linFigures lin_order_b.dat] deviation where slope intercept signed
    format %.3f $signed
} -result 12.000

# ------------------------------------------------------------------------------
# Model agreement
# ------------------------------------------------------------------------------

# The transistors of lin_negative.dat deviate by -2, +5, +9 and -12 nA from
# the identity, their own line, with no mean and no slope. A model with nine
# tenths of each deviation keeps that line and misses by 1.2 nA at the
# worst, against the ideal line's 12 nA.
proc agreeCase {transform} {
    set rows [table::read [file join $::cases lin_negative.dat] lin $::linColumns]
    set xs [table::column $rows $::linColumns in_na]
    set ys [table::column $rows $::linColumns out_na]
    set model {}
    foreach x $xs y $ys {
        lappend model [apply $transform $x [expr {$y - $x}]]
    }
    return [bestfit::agreement $xs $ys $model]
}

test bestfit-agree-close {a model with nine tenths of the deviations scores 0.1} -body {
    lassign [agreeCase {{x deviation} {expr {$x + 0.9 * $deviation}}}] agree ideal ratio
    list [format %.3f $agree] [format %.3f $ideal] [format %.4f $ratio]
} -result {1.200 12.000 0.1000}

# A straight line adds nothing and scores exactly the ideal line's 12 nA,
# so its ratio of 1 fails a bound of 0.8.
test bestfit-agree-line {an ideal straight line as the model scores a ratio of 1} -body {
    lassign [agreeCase {{x deviation} {expr {0.999 * $x + 3.0}}}] agree ideal ratio
    list [format %.3f $agree] [format %.4f $ratio] [expr {$ratio <= 0.8}]
} -result {12.000 1.0000 0}

# Deviations of the wrong sign double the worst difference.
test bestfit-agree-negated {a model with its deviations negated scores a ratio of 2} -body {
    lassign [agreeCase {{x deviation} {expr {$x - $deviation}}}] agree ideal ratio
    list [format %.3f $agree] [format %.4f $ratio] [expr {$ratio <= 0.8}]
} -result {24.000 2.0000 0}

# The worst difference is found wherever it lies in the list.
test bestfit-agree-order {the worst difference is found in either order} -body {
    set xs {-1000 0 1000 2000 -2000}
    set ys {-1000 3 1000 2000 -2000}
    set model {-1000 0 1000 2000 -2000}
    set forward [bestfit::agreement $xs $ys $model]
    set backward [bestfit::agreement [lreverse $xs] [lreverse $ys] [lreverse $model]]
    list [format %.4f [lindex $forward 0]] [format %.4f [lindex $backward 0]]
} -result {2.4000 2.4000}

test bestfit-agree-short {a model shorter than the sweep fails} -body {
    bestfit::agreement {-1 0 1 2} {-1 0.5 1 2} {-1 0 1}
} -returnCodes error -match glob -result {*3 model points against 4 inputs}

test bestfit-agree-flat {transistors with no deviation give no ratio} -body {
    bestfit::agreement {-1 0 1 2} {-1 0 1 2} {-1 0 1 2}
} -returnCodes error -match glob -result {*deviations are all zero*}

# ------------------------------------------------------------------------------
# Broken tables
# ------------------------------------------------------------------------------

test bestfit-truncated {a table with no end line fails} -body {
    linFigures lin_truncated.dat
} -returnCodes error -match glob -result {*truncated*}

test bestfit-short {a table shorter than its end line fails} -body {
    linFigures lin_short.dat
} -returnCodes error -match glob -result {*truncated, 16 rows*17*}

test bestfit-garbled {a garbled number fails} -body {
    linFigures lin_garbled.dat
} -returnCodes error -match glob -result {*not a number*}

test bestfit-missing {a missing table fails} -body {
    linFigures lin_absent.dat
} -returnCodes error -match glob -result {*missing}

test bestfit-too-few {two points are not a sweep} -body {
    bestfit::line {0 1} {0 1}
} -returnCodes error -match glob -result {*three at least}
