# ------------------------------------------------------------------------------
# model.test  real-number model through its Verilator testbench
# ------------------------------------------------------------------------------

set cases [file join [file dirname [info script]] cases]
set modelBinary [file join $root build model kh_model_tb]
set modelRuns [file join $root build model runs]
set modelColumns {index in_na out_na}
set injectColumns {index in_na cm_na dm_na}
set chainBinaries [file join $root build model]

# A missing binary is an error, so every test that needs it fails.
proc modelBinary {} {
    if {![file executable $::modelBinary]} {
        error "$::modelBinary is not built (make model)"
    }
    return $::modelBinary
}

# Extra plusargs such as +points=64 name the table too.
proc modelTable {params men mode extra} {
    set name [file rootname $params]_men${men}_$mode[string map {+ _ = ""} [join $extra ""]]
    return [file join $::modelRuns $name.dat]
}

# The run's log is kept in modelLog for its summary line.
proc modelRun {params men mode args} {
    set binary [modelBinary]
    file mkdir $::modelRuns
    set out [modelTable $params $men $mode $args]
    file delete $out
    set ::modelLog [exec $binary +params=[file join $::cases $params] +men=$men +mode=$mode \
        +out=$out {*}$args 2>@1]
    if {$mode eq "inject"} {
        return [table::read $out model_inject $::injectColumns]
    }
    return [table::read $out model_$mode $::modelColumns]
}

# Exit code and fatal message of a run that must fail.
proc modelFailure {params men {mode sweep} args} {
    set binary [modelBinary]
    file mkdir $::modelRuns
    set out [file join $::modelRuns failure.dat]
    set status [catch {
        exec $binary +params=[file join $::cases $params] +men=$men +mode=$mode +out=$out \
            {*}$args 2>@1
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

# Exit status and log of a chain testbench.
proc chainRun {name} {
    set binary [file join $::chainBinaries $name]
    if {![file executable $binary]} {
        error "$binary is not built (make model)"
    }
    set status [catch {exec $binary 2>@1} log options]
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} {
            error "$name: $log"
        }
        return [list "exit $code" $log]
    }
    return [list "exit 0" $log]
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

# Complex bin k of a real record.
proc modelBin {values k} {
    lassign [spectrum::fft $values [lrepeat [llength $values] 0.0]] re im
    return [list [lindex $re $k] [lindex $im $k]]
}

# Third harmonic over the fundamental of a 64-point sine of 31 cycles,
# whose third harmonic folds into bin 29.
proc modelThird {rows} {
    set levels [spectrum::amplitudes [table::column $rows $::modelColumns out_na]]
    return [expr {[lindex $levels 29] / [lindex $levels 31]}]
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

# 100 uS and 10 fC on C_off = 80 + 600 + 150 = 830 fF give 10 / 1660 V =
# 6.024096 mV, through 200 uS and half of it per side 602.409639 nA. With
# Miller on the measured 20 uV takes its place, 200 uS * 20 uV = 2 nA, and
# the 10 fC no longer counts.
test model-miller-step {Miller off takes dq over C_off, Miller on the measured step} -body {
    set off [modelErrors [modelRun model_injection.params 0 sweep]]
    set on [modelErrors [modelRun model_injection.params 1 sweep]]
    list [format %.5f [lindex $off 0]] [format %.5f [lindex $on 0]] \
        [expr {[spread $off] < 1e-5 && [spread $on] < 1e-5}]
} -result {602.40964 2.00000 1}

# A step of 5 uV per uA is -20 uV at -4 uA, 0 at 0 and +20 uV at +4 uA,
# which 200 uS make -2, 0 and +2 nA. With Miller off dq is zero.
test model-miller-step-slope {the Miller-on step takes the held level in uA} -body {
    set on [modelErrors [modelRun model_step_slope.params 1 sweep]]
    set off [modelErrors [modelRun model_step_slope.params 0 sweep]]
    list [format %.5f [lindex $on 0]] [format %.5f [lindex $on 512]] \
        [format %.5f [lindex $on end]] [expr {[spread $off] < 1e-9}]
} -result {-2.00000 0.00000 2.00000 1}

# With Miller on, equation (7) gives C_M = 830 + (980 * 150 - 600) / (30 +
# 600 + 981 * 1.03) * 600 = 830 + 146400 / 1640.43 * 600 = 54376.9359 fF.
# With Miller off the summary gives C_off, 830 fF.
test model-equation-7 {the summary gives equation (7) with Miller on and C_off with it off} -body {
    set result {}
    foreach men {1 0} {
        modelRun model_injection.params $men sweep
        if {![regexp {C_M ([-+0-9.eE]+) fF} $modelLog -> capacitance]} {
            error "no C_M in the summary:\n$modelLog"
        }
        lappend result $capacitance
    }
    list [expr {abs([lindex $result 0] - 54376.9359) < 1e-3}] [lindex $result 1] \
        [regexp {K_X} $modelLog]
} -result {1 830.000 0}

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

# S1 closing 20 ns after the rising edge and S3 opening on the falling edge
# leave a window of 500 - 20 + 0 = 480 ns. tau = 69249.36196 fF / 100 uS =
# 692.4936196 ns, so that the window settles by one half, from 0 to -4000
# nA and on to -3992.1875 nA. The table carries six decimals.
test model-settling {constant gm settles by exp(-window / tau) exactly} -body {
    set rows [modelRun model_settling.params 1 sweep]
    set decay [expr {exp(-480.0 / 692.4936196)}]
    set first [expr {-4000.0 * (1.0 - $decay)}]
    set second [expr {-3992.1875 + ($first + 3992.1875) * $decay}]
    list [format %.4f [lindex $rows 0 2]] [format %.4f [lindex $rows 1 2]] \
        [expr {abs([lindex $rows 0 2] - $first) < 1e-6 && abs([lindex $rows 1 2] - $second) < 1e-6}]
} -result {-2000.0000 -2996.0938 1}

# Side p at 100 uS settles by one half and side n at 1e6 uS in full, to
# -1000 and +2000 nA, then to -1498.046875 and +1996.09375 nA. The mirrored
# file gives the same difference. Both sides slow would give -2000 nA, both
# fast -4000 nA.
test model-side-tau {each side settles with its own gm} -body {
    set result {}
    foreach params {model_slow_p.params model_slow_n.params} {
        set rows [modelRun $params 1 sweep]
        lappend result [format %.4f [lindex $rows 0 2]] [format %.4f [lindex $rows 1 2]]
    }
    set result
} -result {-3000.0000 -3494.1406 -3000.0000 -3494.1406}

# tau = 40 ns and w = 2 pi 31 / 64 rad/us give w tau = 0.1217367, so the
# output over the input is 1 / (1 + j w tau): 0.992671 at -6.9408 degrees.
# The window of 500 - 20 + 480 = 960 ns leaves exp(-24) of the previous
# sample.
test model-lag {a sine near Nyquist lags as a first-order system} -body {
    set rows [modelRun model_lag.params 1 sine +points=64 +cycles=31]
    lassign [modelBin [table::column $rows $modelColumns in_na] 31] inRe inIm
    lassign [modelBin [table::column $rows $modelColumns out_na] 31] outRe outIm
    set wt [expr {2.0 * acos(-1.0) * 31 / 64 * 40.0 / 1000.0}]
    set magnitude [expr {hypot($outRe, $outIm) / hypot($inRe, $inIm)}]
    set phase [expr {atan2($outIm, $outRe) - atan2($inIm, $inRe)}]
    set degrees [expr {$phase * 180.0 / acos(-1.0)}]
    list [llength $rows] [format %.6f $magnitude] [format %.4f $degrees] \
        [expr {abs($magnitude * sqrt(1.0 + $wt * $wt) - 1.0) < 1e-5}] \
        [expr {abs($phase + atan($wt)) < 1e-5}]
} -result {64 0.992671 -6.9408 1 1}

# tau = 40 ns / (1 - b x^2) with b = 0.01 / 100 per uA^2 adds -tau b s^2 s' to
# the lag. At A = 4 uA and w tau = 0.1217367 its third harmonic is
# b w tau A^2 / (4 (1 + (w tau)^2) sqrt(1 + 9 (w tau)^2)) = 4.5072e-5, or
# -86.92 dBc, of the fundamental. Taking x as the side's own current instead
# of the differential level would give a quarter of it.
test model-tau-even {a tau even in x gives its third harmonic} -body {
    set rows [modelRun model_tau_even.params 1 sine +points=64 +cycles=31]
    set wt [expr {2.0 * acos(-1.0) * 31 / 64 * 40.0 / 1000.0}]
    set square [expr {$wt * $wt}]
    set expected [expr {1e-4 * $wt * 16.0 / (4.0 * (1.0 + $square) * sqrt(1.0 + 9.0 * $square))}]
    set third [modelThird $rows]
    list [format %.2f [expr {20.0 * log10($third)}]] [expr {abs($third / $expected - 1.0) < 0.01}]
} -result {-86.91 1}

# gm_p = 100 + x and gm_n = 100 - x uS: each side's tau is odd in x with
# a = 0.01 per uA, and the sides' second-order lags add into the differential
# current while their first-order ones cancel. The third harmonic is
# a^2 w tau A^2 / (4 sqrt((1 + (w tau)^2)(1 + 4 (w tau)^2)(1 + 9 (w tau)^2)))
# = 4.4116e-5, or -87.11 dBc. One tau from the mean gm would leave none.
test model-tau-odd {a tau odd in x gives its third harmonic through both sides} -body {
    set rows [modelRun model_tau_odd.params 1 sine +points=64 +cycles=31]
    set wt [expr {2.0 * acos(-1.0) * 31 / 64 * 40.0 / 1000.0}]
    set square [expr {$wt * $wt}]
    set expected [expr {1e-4 * $wt * 16.0
        / (4.0 * sqrt((1.0 + $square) * (1.0 + 4.0 * $square) * (1.0 + 9.0 * $square)))}]
    set third [modelThird $rows]
    list [format %.2f [expr {20.0 * log10($third)}]] [expr {abs($third / $expected - 1.0) < 0.01}]
} -result {-87.10 1}

test model-sine {the sine is 4096 points of bin 2007 by default and comes through clean} -body {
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
# Drift in hold
# ------------------------------------------------------------------------------

# The gain of 0.5 makes the output half the input at the reading instant,
# 500 ns after S3 opens. With Miller on, 2 nA/us adds 2 nA after 1500 ns
# and -0.5 nA after 250 ns, not halved by the gain. With Miller off the
# drift is x nA/us, -4 nA at -4 uA and +4 nA at +4 uA after 1500 ns.
test model-drift {a held output read at another hold length carries the drift} -body {
    set result {}
    foreach {men hold} {1 {} 1 +hold_ns=500 1 +hold_ns=1500 1 +hold_ns=250.0 0 +hold_ns=1.5e3} {
        set rows [modelRun model_drift.params $men sweep {*}$hold]
        set drifts {}
        foreach row $rows {
            lassign $row index input output
            lappend drifts [expr {$output - 0.5 * $input}]
        }
        if {$men} {
            lappend result [format %.5f [lindex $drifts 0]] [expr {[spread $drifts] < 1e-5}]
        } else {
            lappend result [format %.5f [lindex $drifts 0]] [format %.5f [lindex $drifts 512]] \
                [format %.5f [lindex $drifts end]]
        }
    }
    set result
} -result {0.00000 1 0.00000 1 2.00000 1 -0.50000 1 -4.00000 0.00000 4.00000}

# ------------------------------------------------------------------------------
# Injection parts
# ------------------------------------------------------------------------------

# gm_p - gm_n = 20 uS against 500 uV on and 2000 uV off gives 10 and 40 nA
# of common mode, and no differential part.
test model-inject-common {the common-mode part takes the gm difference} -body {
    set result {}
    foreach men {1 0} {
        set rows [modelRun model_common.params $men inject]
        set level -4000.0
        set ordered 1
        foreach row $rows {
            if {abs([lindex $row 1] - $level) > 1e-6} {
                set ordered 0
            }
            set level [expr {$level + 8000.0 / 1024}]
        }
        set cm [table::column $rows $injectColumns cm_na]
        set dm [table::column $rows $injectColumns dm_na]
        lappend result [llength $rows] $ordered [format %.5f [lindex $cm 0]] \
            [expr {[spread $cm] < 1e-9}] [format %.5f [lindex $dm 0]] [expr {[spread $dm] < 1e-9}]
    }
    set result
} -result {1025 1 10.00000 1 0.00000 1 1025 1 40.00000 1 0.00000 1}

# The differential parts of model-miller-step, 602.409639 nA with Miller off
# and 2 nA on, and the slope case's -2 nA at -4 uA and +2 nA at +4 uA.
test model-inject-differential {the differential part takes the gm sum} -body {
    set result {}
    foreach {params men} {model_injection.params 0 model_injection.params 1 \
            model_step_slope.params 1} {
        set rows [modelRun $params $men inject]
        lappend result [format %.5f [lindex $rows 0 2]] [format %.5f [lindex $rows 0 3]] \
            [format %.5f [lindex $rows end 3]]
    }
    set result
} -result {0.00000 602.40964 602.40964 0.00000 2.00000 2.00000 0.00000 -2.00000 2.00000}

# With unit gain and a settled window, the two parts add up to the sweep's
# error at every level.
test model-inject-sum {the parts add up to the held error of the sweep} -body {
    set result {}
    foreach params {model_common.params model_injection.params model_step_slope.params} {
        foreach men {0 1} {
            set errors [modelErrors [modelRun $params $men sweep]]
            set worst 0.0
            foreach row [modelRun $params $men inject] error $errors {
                lassign $row index input cm dm
                set worst [expr {max($worst, abs($cm + $dm - $error))}]
            }
            lappend result [expr {$worst < 1e-5}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Cells with real ports
# ------------------------------------------------------------------------------

# Cell B samples A's output on the inverted clock, and each is read 500 ns
# after its S3 opens. B holds from 5 ns after the rising edge to 35 ns after
# the falling one, 530 ns or 530 outputs at 1 ns, in each of its 70 windows
# (2 idle, 4 levels and 64 sine periods), so 37100 are compared. At 4 uA the
# gain of 0.9983 loses 6.8 nA in A, and 6.79 nA in B, which takes A's
# 3993.2 nA. The Miller-on step adds at most 61.88 uS * 1.2 uV * 500 =
# 0.037 nA, the 470 ns window leaves at most 2 * 4000 nA * exp(-470 /
# 39.41) = 0.053 nA of a full-scale step, and B sees A's drift of 1 nA/us
# 1 ns early, 0.001 nA. Both worst errors thus lie within 0.1 nA of these,
# inside 0.5 % plus 6 nA.
test model-chain {B holds what the class gives for A's output, within budget of A} -body {
    lassign [chainRun kh_chain_tb] status log
    if {![regexp {(\d+) samples of B, worst (\S+) nA from the class, (\S+) nA from A} $log \
            -> samples match chain]} {
        error "no summary in the chain log:\n$log"
    }
    regexp {(\d+) held outputs of B compared} $log -> compared
    regexp {worst error of A on the levels (\S+) nA} $log -> level
    list $status $samples $compared [expr {$match < 1e-6}] [expr {abs($chain - 6.79) < 0.1}] \
        [expr {abs($level - 6.8) < 0.1}] [regexp -line {^kh_chain_tb: pass$} $log] \
        [regexp {miss} $log]
} -result {{exit 0} 70 37100 1 1 1 1 0}

# A gain of 0.99 loses 1 %, 40 nA at 4 uA, where A holds 3960 nA within the
# 0.1 nA of model-chain. The budget of 0.5 % plus 6 nA misses a 1 % loss
# above 1200 nA. A misses on the levels 4, -4 and 2.5 uA (40, 40 and 25 nA
# against 26, 26 and 18.5 nA), and so does B after it. The sine starts at
# 6250 ns and A's S3 opens at 7005 + 1000 j ns, so A holds the 1 ns
# staircase as if at 754.5 + 1000 j ns, at phases 131.57 + j 174.375
# degrees, which over 64 samples are 131.57 + k 5.625 degrees. The lag of
# atan(w tau) = 6.59 degrees at tau = 37.94 ns moves them to 1.23 + k 5.625
# degrees. |A| = 3960 * 0.9934 |sin| passes 1200 nA beyond 17.76 degrees of
# a zero crossing, and 6 phases lie closer to each crossing (-15.65 to 12.48
# degrees, the next at 18.11 degrees gives 1222 nA), so B misses on 64 - 12
# = 52 sine samples, 58 misses in all.
test model-chain-lossy {a cell out of budget fails the chain} -body {
    lassign [chainRun kh_chain_lossy_tb] status log
    set heldA [regexp -inline {A holds (\S+) nA for 4000.0000 nA} $log]
    set heldB [regexp -inline {B holds (\S+) nA for A's (\S+) nA} $log]
    list $status [expr {abs([lindex $heldA 1] - 3960.0) < 0.1}] \
        [expr {abs([lindex $heldB 1] - 0.99 * [lindex $heldB 2]) < 0.1}] \
        [expr {abs([lindex $heldB 2] - 3960.0) < 0.1}] \
        [regexp -line {^kh_chain_tb: pass$} $log] [regexp -inline {\d+ misses} $log]
} -result {{exit 1} 1 1 1 0 {{58 misses}}}

# The files copied out of the sign-off run by make model-params
test model-committed-params {each corner's committed parameter file runs the model} -body {
    set result {}
    foreach corner {tt ss_cold ss_hot ff_hot fs_lv_cold} {
        set params [file join $root model params $corner.params]
        if {![file readable $params]} {
            error "$params is missing (make model-params)"
        }
        file mkdir $modelRuns
        set out [file join $modelRuns committed_$corner.dat]
        file delete $out
        exec [modelBinary] +params=$params +men=1 +mode=sweep +out=$out 2>@1
        set rows [table::read $out model_sweep $modelColumns]
        lassign [bestfit::line [table::column $rows $modelColumns in_na] \
            [table::column $rows $modelColumns out_na]] slope
        lappend result $corner [llength $rows] [expr {$slope > 0.995 && $slope < 1.005}]
    }
    set result
} -result {tt 1025 1 ss_cold 1025 1 ss_hot 1025 1 ff_hot 1025 1 fs_lv_cold 1025 1}

# ------------------------------------------------------------------------------
# Broken parameters
# ------------------------------------------------------------------------------

test model-garbled {a garbled number stops the model} -body {
    modelFailure model_garbled.params 1
} -match glob -result {exit 1: *line 9: '15O.0' is not a number}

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

test model-old-key {the step model's tau_ns is no longer a key} -body {
    modelFailure model_old_key.params 1
} -match glob -result {exit 1: *unknown key 'tau_ns'}

test model-sample-key {sample_ns is no longer a key, the window comes from S1 and S3} -body {
    modelFailure model_sample_key.params 1
} -match glob -result {exit 1: *line 4: unknown key 'sample_ns'}

test model-input-shift-key {dvx_on_uv is no longer a polynomial} -body {
    modelFailure model_dvx_key.params 1
} -match glob -result {exit 1: *line 18: no polynomial named 'dvx_on_uv'}

test model-missing-s3 {a missing s3_open_ns stops the model} -body {
    modelFailure model_missing_s3.params 0
} -match glob -result {exit 1: *s3_open_ns is missing}

test model-hold-zero {a hold_ns of zero stops the model} -body {
    modelFailure model_hold_zero.params 1
} -match glob -result {exit 1: *hold_ns 0 is not positive}

test model-gm-zero {a gm of zero stops the model} -body {
    modelFailure model_gm_zero.params 1
} -match glob -result {exit 1: *gm_n 0 uS at 0 uA is not positive}

# 500 - 0 + 500 = 1000 ns and 500 - 500 + 0 = 0 ns
test model-long-window {a window as long as the period stops the testbench} -body {
    modelFailure model_long_window.params 1
} -match glob -result {exit 1: *sampling window of 1000 ns does not fit the 1000 ns period}

test model-no-window {a window of zero stops the model} -body {
    modelFailure model_no_window.params 1
} -match glob -result {exit 1: *sampling window of 0 ns (s1_close_ns 500, s3_open_ns 0) is not positive}

test model-points {a sine length outside the powers of two from 64 stops the testbench} -body {
    list [modelFailure model_identity.params 1 sine +points=96 +cycles=31] \
        [modelFailure model_identity.params 1 sine +points=32 +cycles=7] \
        [modelFailure model_identity.params 1 sine +points=64x +cycles=31]
} -match glob -result [list {exit 1: *+points=96 must be a power of two from 64 to 65536} \
    {exit 1: *+points=32 must be a power of two from 64 to 65536} \
    {exit 1: *+points=64x is not a count}]

test model-cycles {an even or too large cycle count stops the testbench} -body {
    list [modelFailure model_identity.params 1 sine +points=64 +cycles=30] \
        [modelFailure model_identity.params 1 sine +points=64 +cycles=33]
} -match glob -result [list {exit 1: *+cycles=30 must be odd and below 32} \
    {exit 1: *+cycles=33 must be odd and below 32}]

test model-sweep-points {a sine length given to the sweep stops the testbench} -body {
    modelFailure model_identity.params 1 sweep +points=64
} -match glob -result {exit 1: *+points and +cycles apply to the sine only}

test model-hold-plusarg {a garbled, zero or negative hold length stops the testbench} -body {
    list [modelFailure model_drift.params 1 sweep +hold_ns=15OO] \
        [modelFailure model_drift.params 1 sweep +hold_ns=0] \
        [modelFailure model_drift.params 1 sweep +hold_ns=-500]
} -match glob -result [list {exit 1: *+hold_ns: '15OO' is not a number} \
    {exit 1: *+hold_ns=0 is not positive} {exit 1: *+hold_ns=-500 is not positive}]

test model-hold-sweep-only {a hold length given to the sine or the injection parts stops the testbench} -body {
    list [modelFailure model_drift.params 1 sine +hold_ns=1500] \
        [modelFailure model_drift.params 1 inject +hold_ns=1500]
} -match glob -result [list {exit 1: *+hold_ns applies to the sweep only} \
    {exit 1: *+hold_ns applies to the sweep only}]

test model-inject-points {a sine length given to the injection parts stops the testbench} -body {
    modelFailure model_identity.params 1 inject +points=64
} -match glob -result {exit 1: *+points and +cycles apply to the sine only}

test model-mode {an unknown mode stops the testbench} -body {
    modelFailure model_identity.params 1 hold
} -match glob -result {exit 1: *+mode=hold is not sweep, sine or inject}
