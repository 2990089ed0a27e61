# ------------------------------------------------------------------------------
# modelfit.test  polynomial and capacitance fits of the model
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Polynomials
# ------------------------------------------------------------------------------

proc roundList {values digits} {
    return [lmap value $values {format %.${digits}f $value}]
}

# 1 - 2x + 0.5x^2 + 0.25x^3 at unequal points, listed in two orders
test modelfit-poly-known {a known cubic is recovered} -body {
    set xs {-4 -1.5 0 0.5 2 3 4}
    set ys [lmap x $xs {expr {1 - 2 * $x + 0.5 * $x ** 2 + 0.25 * $x ** 3}}]
    roundList [modelfit::polyfit $xs $ys 3] 6
} -result {1.000000 -2.000000 0.500000 0.250000}

test modelfit-poly-order {the point order does not matter} -body {
    set xs {4 0 -4 2 -1.5 3 0.5}
    set ys [lmap x $xs {expr {1 - 2 * $x + 0.5 * $x ** 2 + 0.25 * $x ** 3}}]
    roundList [modelfit::polyfit $xs $ys 3] 6
} -result {1.000000 -2.000000 0.500000 0.250000}

test modelfit-poly-slope {slope and value of a known cubic} -body {
    set coefficients {1 -2 0.5 0.25}
    list [modelfit::polyval $coefficients 2.0] [modelfit::polyslope $coefficients 2.0]
} -result {1.0 3.0}

test modelfit-poly-short {too few points fail} -body {
    modelfit::polyfit {0 1 2} {0 1 4} 3
} -returnCodes error -match glob -result {*3 points for a degree 3 fit}

test modelfit-poly-unequal {unequal lists fail} -body {
    modelfit::polyfit {0 1 2 3} {0 1 4} 1
} -returnCodes error -match glob -result {*4 inputs against 3 values}

# ------------------------------------------------------------------------------
# Capacitances
# ------------------------------------------------------------------------------

# Complex numbers as {real imaginary}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}
proc csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}
proc cdiv {a b} {
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [cmul $a [list [expr {$br / $norm}] [expr {-$bi / $norm}]]]
}

# Phasors of a half circuit with known parts (fF, nS), the amplifier a
# single pole of gain 1400 at 20 kHz driving Y from X. Y is the amplifier's
# while the injection is at the gate or at X, and 1 V for the injection at Y.
proc synthetic {parts forcing} {
    dict with parts {}
    set rows {}
    foreach place {1 2 3} {
        foreach f {1e6 2e6 3e6} {
            set w [expr {2.0 * acos(-1.0) * $f * 1e-15}]
            set gain [cdiv {-1400.0 0.0} [list 1.0 [expr {$f / 20e3}]]]
            set jc1 [list 0.0 [expr {$w * $c1}]]
            set jc3 [list 0.0 [expr {$w * $c3}]]
            set jco2 [list [expr {1e-9 * $gxy}] [expr {$w * $co2}]]
            set ygate [list [expr {1e-9 * $gg + 1.0 / $forcing}] [expr {$w * ($c1 + $c3 + $cg)}]]
            set yx [list [expr {1e-9 * ($gx + $gxy)}] [expr {$w * ($c1 + $co1 + $co2)}]]
            set ig [list [expr {$place == 1 ? 1.0 : 0.0}] 0.0]
            set ix [list [expr {$place == 2 ? 1.0 : 0.0}] 0.0]

            # a Vg + b Vx = ig, c Vg + d Vx = ix
            set a $ygate
            set c [csub {0 0} $jc1]
            if {$place == 3} {
                set vy {1.0 0.0}
                set b [csub {0 0} $jc1]
                set d $yx
                set ig [cadd $ig [cmul $jc3 $vy]]
                set ix [cadd $ix [cmul $jco2 $vy]]
            } else {
                set b [csub [csub {0 0} $jc1] [cmul $jc3 $gain]]
                set d [csub $yx [cmul $jco2 $gain]]
            }
            set determinant [csub [cmul $a $d] [cmul $b $c]]
            set vg [cdiv [csub [cmul $ig $d] [cmul $b $ix]] $determinant]
            set vx [cdiv [csub [cmul $a $ix] [cmul $c $ig]] $determinant]
            if {$place != 3} {
                set vy [cmul $gain $vx]
            }
            lappend rows [list $place $f {*}$vg {*}$vx {*}$vy]
        }
    }
    return $rows
}

set knownParts [dict create c1 646.0 c3 161.5 cg 55.2 co1 96.3 co2 1.01 gg 3.6 gx 1.2 gxy 0.5]

proc fittedParts {rows} {
    set fitted [modelfit::capacitances $rows 1e9]
    return [list [format %.3f [dict get $fitted c1]] [format %.3f [dict get $fitted c3]] \
        [format %.3f [dict get $fitted cg]] [format %.3f [dict get $fitted co1]] \
        [format %.4f [dict get $fitted co2]] [expr {[dict get $fitted misfit] < 1e-6}]]
}

test modelfit-caps-known {known parts are recovered from their phasors} -body {
    fittedParts [synthetic $knownParts 1e9]
} -result {646.000 161.500 55.200 96.300 1.0100 1}

test modelfit-caps-order {the row order does not matter} -body {
    fittedParts [lreverse [synthetic $knownParts 1e9]]
} -result {646.000 161.500 55.200 96.300 1.0100 1}

# Co2 four times larger must show, since it sets the Miller attenuation.
test modelfit-caps-co2 {a larger X-to-Y parasitic is found} -body {
    lindex [fittedParts [synthetic [dict replace $knownParts co2 4.04] 1e9]] 4
} -result {4.0400}

# X and Y read in each other's place leave most of the current unexplained.
test modelfit-caps-swapped {X and Y swapped leave a misfit} -body {
    set rows [lmap row [synthetic $knownParts 1e9] {
        lassign $row place f gr gi xr xi yr yi
        list $place $f $gr $gi $yr $yi $xr $xi
    }]
    expr {[dict get [modelfit::capacitances $rows 1e9] misfit] > 0.01}
} -result 1

test modelfit-caps-missing {an injection place with no rows fails} -body {
    set rows [lsearch -all -inline -not -index 0 [synthetic $knownParts 1e9] 3]
    modelfit::capacitances $rows 1e9
} -returnCodes error -match glob -result {*injection place 3}

test modelfit-caps-short {a short row fails} -body {
    set rows [synthetic $knownParts 1e9]
    lset rows 4 [lrange [lindex $rows 4] 0 6]
    modelfit::capacitances $rows 1e9
} -returnCodes error -match glob -result {*has 7 fields, not 8}
