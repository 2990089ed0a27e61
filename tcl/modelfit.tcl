# ------------------------------------------------------------------------------
# modelfit.tcl  polynomial and capacitance fits for the model
# ------------------------------------------------------------------------------

package require math::linearalgebra

namespace eval modelfit {
    namespace export polyfit polyval polyslope capacitances injections
}

# ------------------------------------------------------------------------------
# Polynomials, coefficients in ascending powers
# ------------------------------------------------------------------------------

proc modelfit::polyfit {xs ys degree} {
    if {[llength $xs] != [llength $ys]} {
        error "modelfit: [llength $xs] inputs against [llength $ys] values"
    }
    if {[llength $xs] <= $degree} {
        error "modelfit: [llength $xs] points for a degree $degree fit"
    }
    set matrix {}
    foreach x $xs {
        set row {}
        for {set k 0} {$k <= $degree} {incr k} {
            lappend row [expr {double($x) ** $k}]
        }
        lappend matrix $row
    }
    return [math::linearalgebra::leastSquaresSVD $matrix $ys]
}

proc modelfit::polyval {coefficients x} {
    set sum 0.0
    foreach c [lreverse $coefficients] {
        set sum [expr {$sum * $x + $c}]
    }
    return $sum
}

proc modelfit::polyslope {coefficients x} {
    set sum 0.0
    set k 0
    foreach c $coefficients {
        if {$k > 0} {
            set sum [expr {$sum + $k * $c * double($x) ** ($k - 1)}]
        }
        incr k
    }
    return $sum
}

# ------------------------------------------------------------------------------
# Hold capacitances from AC injection
# ------------------------------------------------------------------------------

# Half-circuit phasors for a unit current injected at the gate (place 1), at
# X (2) or at Y (3): rows of {place frequency gr gi xr xi yr yi}. KCL at the
# gate and at X, with Y taken as measured, gives C1, C3, Cg, Co1 and Co2 in
# fF and the leakage conductances Gg, Gx and Gxy in nS. The gate's forcing
# resistor (Ohm) carries the rest of the gate current. Returns a dict with
# the fitted values and the share of the injected current left unexplained.
proc modelfit::capacitances {rows forcing} {
    set matrix {}
    set right {}
    set places {}
    foreach row $rows {
        if {[llength $row] != 8} {
            error "modelfit: AC row '$row' has [llength $row] fields, not 8"
        }
        lassign $row place f gr gi xr xi yr yi
        if {$place ni {1 2 3}} {
            error "modelfit: injection place $place is not 1, 2 or 3"
        }
        dict incr places $place
        set w [expr {2.0 * acos(-1.0) * $f * 1e-15}]
        set gx_r [expr {$gr - $xr}]
        set gx_i [expr {$gi - $xi}]
        set gy_r [expr {$gr - $yr}]
        set gy_i [expr {$gi - $yi}]
        set xy_r [expr {$xr - $yr}]
        set xy_i [expr {$xi - $yi}]
        set atgate [expr {$place == 1 ? 1.0 : 0.0}]
        set atx [expr {$place == 2 ? 1.0 : 0.0}]

        # gate, real and imaginary parts
        lappend matrix [list [expr {-$w * $gx_i}] [expr {-$w * $gy_i}] [expr {-$w * $gi}] 0 0 \
            [expr {1e-9 * $gr}] 0 0]
        lappend right [expr {$atgate - $gr / $forcing}]
        lappend matrix [list [expr {$w * $gx_r}] [expr {$w * $gy_r}] [expr {$w * $gr}] 0 0 \
            [expr {1e-9 * $gi}] 0 0]
        lappend right [expr {-$gi / $forcing}]

        # X, real and imaginary parts
        lappend matrix [list [expr {$w * $gx_i}] 0 0 [expr {-$w * $xi}] [expr {-$w * $xy_i}] \
            0 [expr {1e-9 * $xr}] [expr {1e-9 * $xy_r}]]
        lappend right $atx
        lappend matrix [list [expr {-$w * $gx_r}] 0 0 [expr {$w * $xr}] [expr {$w * $xy_r}] \
            0 [expr {1e-9 * $xi}] [expr {1e-9 * $xy_i}]]
        lappend right 0.0
    }
    foreach place {1 2 3} {
        if {![dict exists $places $place] || [dict get $places $place] < 2} {
            error "modelfit: fewer than two frequencies for injection place $place"
        }
    }

    set solved [math::linearalgebra::leastSquaresSVD $matrix $right]
    set residual [math::linearalgebra::sub [math::linearalgebra::matmul $matrix $solved] $right]
    set misfit [expr {[math::linearalgebra::norm $residual] / [math::linearalgebra::norm $right]}]
    set result [dict create misfit $misfit]
    foreach name {c1 c3 cg co1 co2 gg gx gxy} value $solved {
        dict set result $name $value
    }
    return $result
}

# Rows for capacitances from the tables ac_1.dat to ac_3.dat in folder, as
# a testbench writes them with wrdata (gate, X and Y, real and imaginary).
proc modelfit::injections {folder} {
    set rows {}
    foreach place {1 2 3} {
        set path [file join $folder ac_$place.dat]
        lassign [table::wave $path 6] frequencies gr gi xr xi yr yi
        foreach f $frequencies gr $gr gi $gi xr $xr xi $xi yr $yr yi $yi {
            lappend rows [list $place $f $gr $gi $xr $xi $yr $yi]
        }
    }
    return $rows
}
