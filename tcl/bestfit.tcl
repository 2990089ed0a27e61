# ------------------------------------------------------------------------------
# bestfit.tcl  least-squares line and worst deviation
# ------------------------------------------------------------------------------

namespace eval bestfit {
    namespace export line worst check agreement
}

# Slope and intercept of y against x.
proc bestfit::line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "bestfit: [llength $xs] inputs against [llength $ys] outputs"
    }
    if {$count < 3} {
        error "bestfit: $count points, three at least"
    }
    set sumx 0.0
    set sumy 0.0
    foreach x $xs y $ys {
        set sumx [expr {$sumx + $x}]
        set sumy [expr {$sumy + $y}]
    }
    set meanx [expr {$sumx / $count}]
    set meany [expr {$sumy / $count}]

    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanx) ** 2}]
        set sxy [expr {$sxy + ($x - $meanx) * ($y - $meany)}]
    }
    if {$sxx == 0.0} {
        error "bestfit: every input is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$meany - $slope * $meanx}]]
}

# Worst absolute deviation from the line, the input where it lies, the
# line, and the deviation with its sign.
proc bestfit::worst {xs ys} {
    lassign [line $xs $ys] slope intercept
    set worst -1.0
    set where {}
    set signed {}
    foreach x $xs y $ys {
        set deviation [expr {$y - $intercept - $slope * $x}]
        if {abs($deviation) > $worst} {
            set worst [expr {abs($deviation)}]
            set where $x
            set signed $deviation
        }
    }
    return [list $worst $where $slope $intercept $signed]
}

# ------------------------------------------------------------------------------
# Held-current sweep
# ------------------------------------------------------------------------------

# Rows carry the input, the output read, and the output switch's gate and
# the supply at the reading. A reading is held only while that PMOS gate is
# low, below a third of the supply.
proc bestfit::check {rows columns} {
    set inputs  [table::column $rows $columns in_na]
    set outputs [table::column $rows $columns out_na]
    set gates   [table::column $rows $columns gate_v]
    set supply  [table::column $rows $columns vdd_v]

    foreach input $inputs gate $gates vdd $supply {
        if {$gate > $vdd / 3.0} {
            error "bestfit: reading at $input nA taken with the output switch open"
        }
    }

    lassign [worst $inputs $outputs] deviation where slope intercept signed
    if {$slope < 0.9 || $slope > 1.1} {
        error "bestfit: slope $slope is outside 0.9 to 1.1"
    }
    return [list $deviation $where $slope $intercept $signed]
}

# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

# Worst point-by-point difference of the two sets of deviations, each from
# its own line, and what a straight line with no deviation scores at the
# same inputs. Their ratio is 1 for a model that adds nothing and more for
# one whose deviations have the wrong sign.
proc bestfit::agreement {xs transistor model} {
    if {[llength $model] != [llength $xs]} {
        error "bestfit: [llength $model] model points against [llength $xs] inputs"
    }
    lassign [line $xs $transistor] tslope tintercept
    lassign [line $xs $model] mslope mintercept
    set agree 0.0
    set ideal 0.0
    foreach x $xs y $transistor modelled $model {
        set deviation [expr {$y - $tintercept - $tslope * $x}]
        set modelDeviation [expr {$modelled - $mintercept - $mslope * $x}]
        set agree [expr {max($agree, abs($modelDeviation - $deviation))}]
        set ideal [expr {max($ideal, abs($deviation))}]
    }
    if {$ideal == 0.0} {
        error "bestfit: the transistors' deviations are all zero, so no ratio can be formed"
    }
    return [list $agree $ideal [expr {$agree / $ideal}] [expr {$mslope - $tslope}]]
}
