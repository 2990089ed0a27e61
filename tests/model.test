# ------------------------------------------------------------------------------
# model.test  real-number model through its Verilator testbench
# ------------------------------------------------------------------------------

set cases [file join [file dirname [info script]] cases]
set modelBinary [file join $root build model kh_model_tb]
set modelRuns [file join $root build model runs]
set modelColumns {index in_na out_na}

# A missing binary is an error, so every test that needs it fails.
proc modelBinary {} {
    if {![file executable $::modelBinary]} {
        error "$::modelBinary is not built (make model)"
    }
    return $::modelBinary
}

proc modelRun {params men mode} {
    set binary [modelBinary]
    file mkdir $::modelRuns
    set out [file join $::modelRuns [file rootname $params]_men${men}_$mode.dat]
    file delete $out
    exec $binary +params=[file join $::cases $params] +men=$men +mode=$mode +out=$out 2>@1
    return [table::read $out model_$mode $::modelColumns]
}

# Exit code and fatal message of a run that must fail.
proc modelFailure {params men} {
    set binary [modelBinary]
    file mkdir $::modelRuns
    set out [file join $::modelRuns failure.dat]
    set status [catch {
        exec $binary +params=[file join $::cases $params] +men=$men +mode=sweep +out=$out 2>@1
    } message options]
    if {!$status} {
        return "exit 0"
    }
    lassign [dict get $options -errorcode] kind process code
    if {$kind ne "CHILDSTATUS"} {
        return "$kind: $message"
    }
    regexp {%Fatal: [^:]*:\d+: Assertion failed in [^:]*: ([^\n]*)} $message -> message
    return "exit $code: $message"
}

# Held-current error, output less input, at every row.
proc modelErrors {rows} {
    set errors {}
    foreach row $rows {
        lassign $row index input output
        lappend errors [expr {$output - $input}]
    }
    return $errors
}

proc spread {values} {
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test model-identity {no injection, unit gain and a tiny tau give output equal to input} -body {
    set result {}
    foreach men {0 1} {
        set rows [modelRun model_identity.params $men sweep]
        set worst 0.0
        set level -4000.0
        set ordered 1
        foreach row $rows {
            lassign $row index input output
            if {abs($input - $level) > 1e-6} {
                set ordered 0
            }
            set level [expr {$level + 8000.0 / 1024}]
            set worst [expr {max($worst, abs($output - $input))}]
        }
        lappend result [llength $rows] $ordered [expr {$worst <= 1e-6}]
    }
    set result
} -result {1025 1 1 1025 1 1}

# 100 uS and 10 fC on C_off = 80 + 600 + 150 = 830 fF give 602.409639 nA.
# With Miller on, C_M = 830 + (490 * 150 - 600) / (30 + 600 + 491 * 1.03) * 600
# = 830 + 72900 / 1135.73 * 600 = 39342.6747 fF, so the ratio is 0.0210967.
test model-miller-ratio {e_dm with Miller on over off is C_off / C_M} -body {
    set off [modelErrors [modelRun model_injection.params 0 sweep]]
    set on [modelErrors [modelRun model_injection.params 1 sweep]]
    set ratio [expr {[lindex $on 0] / [lindex $off 0]}]
    list [format %.5f [lindex $off 0]] [expr {abs($ratio / 0.02109668463 - 1.0) < 1e-6}] \
        [expr {[spread $off] < 1e-5 && [spread $on] < 1e-5}]
} -result {602.40964 1 1}

# gm_p - gm_n = 20 uS, with 500 uV on and 2000 uV off.
test model-common-mode {e_cm takes dvcm_on or dvcm_off with men} -body {
    set off [modelErrors [modelRun model_common.params 0 sweep]]
    set on [modelErrors [modelRun model_common.params 1 sweep]]
    list [format %.5f [lindex $off 0]] [format %.5f [lindex $on 0]] \
        [expr {[spread $off] < 1e-5 && [spread $on] < 1e-5}]
} -result {40.00000 10.00000 1}

# gain = 1 + 1e-4 x^2 with x in uA is 1.0016 at full scale.
test model-polynomial-unit {polynomials take the held current in uA} -body {
    set rows [modelRun model_cubic.params 1 sweep]
    list [format %.5f [lindex $rows 0 2]] [format %.5f [lindex $rows end 2]]
} -result {-4006.40000 4006.40000}

# exp(-480 / 692.4936196) is one half, from 0 to -4000 and on to -3992.1875.
test model-settling {the held current settles by exp(-sample_ns / tau_ns)} -body {
    set rows [modelRun model_settling.params 1 sweep]
    list [format %.4f [lindex $rows 0 2]] [format %.4f [lindex $rows 1 2]]
} -result {-2000.0000 -2996.0938}

test model-sine {the sine is 4096 points of bin 2007 and comes through clean} -body {
    set rows [modelRun model_identity.params 1 sine]
    set expected [expr {4000.0 * sin(2.0 * acos(-1.0) * 2007 / 4096)}]
    list [llength $rows] [expr {abs([lindex $rows 1 1] - $expected) < 1e-6}] \
        [expr {[spectrum::sfdr [file join $modelRuns model_identity_men1_sine.dat]] > 150.0}]
} -result {4096 1 1}

# x (1 + k x^2) with k = 1e-4 and 4 uA peak: the third harmonic is
# k 4^3 / 4 = 1.6 nA against 4000 + 3 k 4^3 / 4 * 1000 = 4004.8 nA, so
# 20 log10(4004.8 / 1.6) = 67.97 dB.
test model-sine-sfdr {a cubic gain gives its known SFDR} -body {
    modelRun model_cubic.params 1 sine
    format %.2f [spectrum::sfdr [file join $modelRuns model_cubic_men1_sine.dat]]
} -result 67.97

# ------------------------------------------------------------------------------
# Broken parameters
# ------------------------------------------------------------------------------

test model-garbled {a garbled number stops the model} -body {
    modelFailure model_garbled.params 1
} -match glob -result {exit 1: *line 7: '15O.0' is not a number}

test model-missing-key {a missing key stops the model} -body {
    modelFailure model_missing_key.params 1
} -match glob -result {exit 1: *co2_ff is missing}

test model-twice {a key given twice stops the model} -body {
    modelFailure model_twice.params 1
} -match glob -result {exit 1: *c1_ff given twice}

test model-no-end {a file with no end line stops the model} -body {
    modelFailure model_no_end.params 0
} -match glob -result {exit 1: *truncated, no end line}

test model-long-poly {nine coefficients stop the model} -body {
    modelFailure model_long_poly.params 1
} -match glob -result {exit 1: *poly gain needs 1 to 8 coefficients, not 9}

test model-unreadable {a missing file stops the model} -body {
    modelFailure model_absent.params 1
} -match glob -result {exit 1: *missing or unreadable}

test model-men {men other than 0 or 1 stops the model} -body {
    modelFailure model_identity.params high
} -match glob -result {exit 1: *+men=high is not 0 or 1}
