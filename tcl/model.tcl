# ------------------------------------------------------------------------------
# model.tcl  model parameters from block runs, then the model
# ------------------------------------------------------------------------------

package require math::linearalgebra

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {table bestfit settle spectrum sine modelfit} {
    source [file join $root tcl $library.tcl]
}
namespace import modelfit::*

# SPICE_USERINIT_DIR holds the kit's start-up lines (ngbehavior=hsa), without
# which the multi-finger devices are read with other widths.
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SPICE_USERINIT_DIR} {
    if {![info exists env($name)]} {
        error "model: $name is not set"
    }
}
set folder  $env(SIGNOFF_DIR)
set corner  $env(SIGNOFF_CORNER)
set binary  [file join $root build model kh_model_tb]
if {![file executable $binary]} {
    error "model: $binary is missing, run make model"
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Project includes are copied in, because ngspice reads a relative include
# from the including file's folder. Other includes stay as written.
proc expand {path} {
    set channel [open [file join $::root $path] r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.include\s+(\S+)} $line -> name]
            && [file pathtype $name] eq "relative"
            && [file exists [file join $::root $name]]} {
            lappend lines [expand $name]
        } else {
            lappend lines $line
        }
    }
    return [join $lines "\n"]
}

proc deck {name title body} {
    set path [file join $::folder $name.sp]
    set channel [open $path w]
    puts $channel "kernelhold model: $title"
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel $body
    puts $channel ".end"
    close $channel
}

# Any error line voids the run, as it would in a testbench of its own.
proc simulate {name} {
    set log [file join $::folder $name.log]
    cd $::folder
    if {[catch {exec ngspice -b $name.sp > $log 2>@1} message]} {
        error "model: ngspice failed on $name ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{^Error} {aborted} {[Tt]imestep too small} {no such vector} {not available}} {
        if {[regexp -line -- $pattern $text line]} {
            error "model: $name: '[string trim $line]', see $log"
        }
    }
}

proc sibling {name} {
    return [file join $::folder $name]
}

# ------------------------------------------------------------------------------
# Sampling: gm of each side and the time constant
# ------------------------------------------------------------------------------

deck sample "sampling gate voltages and step" [expand benches/model_sample.spice]
simulate sample
lassign [table::wave [sibling sample.dat] 2] levels gatep gaten
if {[llength $levels] != 17} {
    error "model: [llength $levels] sampling levels, not 17"
}

# Each side takes half the differential input, so gm = 0.5 uA / dV per uA.
set fitp [polyfit $levels $gatep 4]
set fitn [polyfit $levels $gaten 4]
set gmp {}
set gmn {}
foreach x $levels {
    lappend gmp [expr {0.5 / [polyslope $fitp $x]}]
    lappend gmn [expr {-0.5 / [polyslope $fitn $x]}]
}
set gm_p_us [polyfit $levels $gmp 3]
set gm_n_us [polyfit $levels $gmn 3]
foreach value [concat $gmp $gmn] {
    if {$value <= 0.0} {
        error "model: a gate voltage does not rise with its side's current"
    }
}

# The step's midpoint is at 12.5 ns, and the run ends 600 ns on.
lassign [table::wave [sibling step.dat] 1] times source
set times [lmap time $times {expr {$time * 1e9}}]
lassign [settle::step $times $source 12.5 [lindex $times end] 8000.0 8.0] times source final scale
set tau_ns [settle::constant $times $source $final [expr {16.0 * $scale}] \
    [expr {800.0 * $scale}] 12.5]

# ------------------------------------------------------------------------------
# Hold: delivered current, capacitances and amplifier gain
# ------------------------------------------------------------------------------

set channel [open [sibling forcing.spice] w]
puts $channel "* gate voltages of the sampling run, against the input level"
foreach side {p n} trace [list $gatep $gaten] {
    set pairs {}
    foreach x $levels value $trace {
        lappend pairs $x $value
    }
    puts $channel "bforce$side force$side 0 v = pwl(v(level), [join $pairs {, }])"
}
close $channel

deck hold "held transfer, capacitances and gain" [expand benches/model_hold.spice]
simulate hold
lassign [table::wave [sibling hold.dat] 1] held delivered
if {[llength $held] != 17} {
    error "model: [llength $held] held levels, not 17"
}
set delivered [lmap value $delivered {expr {$value * 1e9}}]

# delivered = offset + 1000 x gain(x), where the offset is left out of the model
set gain [lmap c [lrange [polyfit $held $delivered 3] 1 end] {expr {$c / 1000.0}}]
if {[polyval $gain 0.0] < 0.9 || [polyval $gain 0.0] > 1.1} {
    error "model: held gain [polyval $gain 0.0] is outside 0.9 to 1.1"
}

# Capacitances from the gate, X and Y injections, with the gate forced
# through 1 GOhm
set fitted [capacitances [injections $folder] 1e9]
if {[dict get $fitted misfit] > 0.01} {
    error "model: capacitance fit leaves [format %.3g [dict get $fitted misfit]] of the injected current"
}
foreach name {c1 c3 cg co1 co2} {
    set ${name}_ff [dict get $fitted $name]
}
foreach name {c1_ff c3_ff cg_ff co1_ff co2_ff} {
    if {[set $name] <= 0.0} {
        error "model: fitted $name [set $name] is not positive"
    }
}

lassign [table::wave [sibling ac_gain.dat] 2] -> gainr -> gaini
set a_dm [expr {-[lindex $gainr 0]}]
if {$a_dm < 10.0} {
    error "model: amplifier gain $a_dm in hold"
}

# ------------------------------------------------------------------------------
# Hold phase in the rig: gate steps with Miller on and off
# ------------------------------------------------------------------------------

deck inject "gate steps of the hold phase in the two-cell rig" [expand benches/model_inject.spice]
simulate inject
set columns [concat {men level_ua gatep_v gaten_v stepp_uv stepn_uv midp_uv midn_uv} \
    {stepx_uv stepy_uv s3_open_ns s1_open_ns s1_close_ns}]
set rows [table::read [sibling inject.dat] model_inject $columns]
set on {}
set off {}
set closings {}
set openings {}
foreach row $rows {
    lassign $row men x - - stepp stepn midp midn stepx stepy s3open - s1close
    lappend closings $s1close
    if {$men} {
        lappend on [list $x $stepp $stepn $midp $midn]
        lappend openings $s3open

        # The amplifier's input less its virtual ground -Y / a_dm at the end
        # of hold, printed for the datasheet. The model does not use it.
        if {abs($x) == 4.0} {
            set shift($x) [expr {$stepx + $stepy / $a_dm}]
        }
    } else {
        lappend off [list $x $stepp $stepn $midp $midn]
    }
}
if {[llength $on] != 5 || [llength $off] != 5} {
    error "model: [llength $on] Miller-on and [llength $off] Miller-off levels, not 5 each"
}

# The window runs from S1 closing to S3 opening, where the Miller-on cell
# samples. The latest closing and the earliest opening give the shortest.
set s1_close_ns [tcl::mathfunc::max {*}$closings]
set s3_open_ns [tcl::mathfunc::min {*}$openings]
foreach name {s1_close_ns s3_open_ns} {
    if {[set $name] <= 0.0 || [set $name] >= 500.0} {
        error "model: $name [set $name] lies outside its half period"
    }
}
set sample_ns [expr {500.0 - $s1_close_ns + $s3_open_ns}]

# The rig reads the held current at the rising edge, and the drift over the
# last 100 ns of the hold.
set hold_ns [expr {500.0 - $s3_open_ns}]

# Miller off, the gate sees C1 + C3 + Cg, so the charge is 2 C_off dv.
set c_off [expr {$c1_ff + $c3_ff + $cg_ff}]
set xs [lmap row $off {lindex $row 0}]
set dq [lmap row $off {expr {2.0 * $c_off * ([lindex $row 1] - [lindex $row 2]) * 1e-6}}]
set cmoff [lmap row $off {expr {([lindex $row 1] + [lindex $row 2]) / 2.0}}]
set dq_fc [polyfit $xs $dq 3]
set dvcm_off_uv [polyfit $xs $cmoff 2]
set xs [lmap row $on {lindex $row 0}]
set cmon [lmap row $on {expr {([lindex $row 1] + [lindex $row 2]) / 2.0}}]
set dvcm_on_uv [polyfit $xs $cmon 2]
if {![info exists shift(4.0)] || ![info exists shift(-4.0)]} {
    error "model: no full-scale Miller-on level for the input shift"
}

# Differential step of each full-scale level at the end of hold
proc fullscale {rows} {
    foreach row $rows {
        lassign $row x stepp stepn
        set step($x) [expr {$stepp - $stepn}]
    }
    if {![info exists step(4.0)] || ![info exists step(-4.0)]} {
        error "model: no full-scale level in the hold table"
    }
    return [list $step(4.0) $step(-4.0)]
}

# Signal-dependent part, half of +4 uA less -4 uA. Only these two
# Miller-on levels run at the tight setting, so the model takes the
# Miller-on step as the line through them.
lassign [fullscale $off] plus minus
set step_off_uv [expr {($plus - $minus) / 2.0}]
lassign [fullscale $on] plus minus
set step_on_uv [expr {($plus - $minus) / 2.0}]
set dvdm_on_uv [list [expr {($plus + $minus) / 2.0}] [expr {($plus - $minus) / 8.0}]]

# Drift of the held current through each side's gm, in nA per us
proc drifts {rows} {
    global gm_p_us gm_n_us
    set rates {}
    foreach row $rows {
        lassign $row x stepp stepn midp midn
        set ratep [expr {($stepp - $midp) / 0.1}]
        set raten [expr {($stepn - $midn) / 0.1}]
        lappend rates [expr {([polyval $gm_p_us $x] * $ratep - [polyval $gm_n_us $x] * $raten) / 1000.0}]
    }
    return $rates
}

# The drift is carried where it moves the held current by more than 0.1 nA
# over the rig's hold at some level, and left at zero where it is smaller.
set drift_hold_na 0.0
foreach state {on off} {
    set rates [drifts [set $state]]
    set xs [lmap row [set $state] {lindex $row 0}]
    foreach x $xs rate $rates {
        set drift($state,$x) $rate
        set drift_hold_na [expr {max($drift_hold_na, abs($rate) * $hold_ns / 1000.0)}]
    }
    set drift_${state}_fit [polyfit $xs $rates 2]
    set drift_${state}_fs [expr {($drift($state,4.0) - $drift($state,-4.0)) / 2.0}]
}
set drift_carried [expr {$drift_hold_na > 0.1}]
foreach state {on off} {
    set drift_${state}_na_us [expr {$drift_carried ? [set drift_${state}_fit] : {0}}]
}

# Gate capacitance while sampling, from the step's time constant. The step
# ends at +4 uA, where side n carries 8 uA and sets the tail.
set gm_slow [expr {min([polyval $gm_p_us 4.0], [polyval $gm_n_us 4.0])}]
set c_g_ff [expr {$tau_ns * $gm_slow}]
foreach x {-4.0 -2.0 0.0 2.0 4.0} {
    foreach side {p n} {
        if {[polyval [set gm_${side}_us] $x] <= 0.0} {
            error "model: fitted gm of side $side is not positive at $x uA"
        }
    }
}

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

set params [sibling params.txt]
set channel [open $params w]
puts $channel "# kernelhold model parameters"
puts $channel [format "%-12s %s" corner $corner]
foreach name {c_g_ff s1_close_ns s3_open_ns hold_ns a_dm c1_ff c3_ff co1_ff co2_ff cg_ff} {
    puts $channel [format "%-12s %.9g" $name [set $name]]
}
foreach name {gm_p_us gm_n_us dq_fc dvdm_on_uv dvcm_on_uv dvcm_off_uv drift_on_na_us
        drift_off_na_us gain} {
    puts $channel [format "poly %-15s %s" $name [lmap value [set $name] {format %.9g $value}]]
}
puts $channel "end"
close $channel

# Runs the model, and returns its table and the hold capacitance it used.
proc model {men mode {name ""} {arguments {}}} {
    if {$name eq ""} {
        set name ${mode}_men$men
    }
    set out [sibling model_$name.dat]
    set log [sibling model_$name.log]
    if {[catch {exec $::binary +params=$::params +men=$men +mode=$mode +out=$out {*}$arguments \
            > $log 2>@1} message]} {
        error "model: the model failed on $mode with men $men ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp {C_M ([-+0-9.eE]+) fF} $text -> capacitance]} {
        error "model: $log gives no C_M"
    }
    return [list $out $capacitance]
}

set columns {index in_na out_na}
lassign [model 1 sweep] table c_m
set sweep [table::read $table model_sweep $columns]
if {[llength $sweep] != 1025} {
    error "model: [llength $sweep] sweep points, not 1025"
}
set inputs [table::column $sweep $columns in_na]
set outputs [table::column $sweep $columns out_na]
lassign [bestfit::worst $inputs $outputs] sig_err - model_gain

lassign [model 0 sweep] table c_m_off
set offsweep [table::read $table model_sweep $columns]
lassign [bestfit::worst [table::column $offsweep $columns in_na] \
    [table::column $offsweep $columns out_na]] sig_err_off

set sine [lindex [model 1 sine] 0]
file copy -force $sine [sibling model_sine.dat]
set sfdr [spectrum::sfdr $sine]

# The transistor sine's record, 64 samples of 31 cycles, for the datasheet
set record [lindex [model 1 sine sine64 {+points=64 +cycles=31}] 0]
set rows [table::read $record model_sine $columns]
if {[llength $rows] != 64} {
    error "model: [llength $rows] points in the 64-point sine"
}
set spectrum64 [sine::harmonics [table::column $rows $columns out_na] 31]

# ------------------------------------------------------------------------------
# The model's own attenuation
# ------------------------------------------------------------------------------

# Full-scale injection error of the held current, Miller off over Miller on.
# As in the atten testbench, the Miller-on error adds its common-mode and
# differential parts by magnitude, so parts that cancel cannot inflate it.
proc injection {men} {
    set columns {index in_na cm_na dm_na}
    set rows [table::read [lindex [model $men inject] 0] model_inject $columns]
    if {[llength $rows] != 1025} {
        error "model: [llength $rows] injection levels, not 1025"
    }
    lassign [lindex $rows 0] - minus cm_minus dm_minus
    lassign [lindex $rows end] - plus cm_plus dm_plus
    if {$minus != -4000.0 || $plus != 4000.0} {
        error "model: the injection table does not end at -4 and +4 uA"
    }
    set cm [expr {abs($cm_plus - $cm_minus) / 2.0}]
    set dm [expr {abs($dm_plus - $dm_minus) / 2.0}]
    set sum [expr {abs($cm_plus + $dm_plus - $cm_minus - $dm_minus) / 2.0}]
    return [list $sum [expr {$cm + $dm}] $cm $dm]
}
lassign [injection 0] e_off_na
lassign [injection 1] - e_on_na e_on_cm_na e_on_dm_na
if {$e_on_na == 0.0} {
    error "model: the model's Miller-on injection error is exactly zero"
}

# ------------------------------------------------------------------------------
# Equation (7) against the rig
# ------------------------------------------------------------------------------

# The Miller-off step scaled by C_off / C_M is what equation (7) predicts
# for the Miller-on step. The model carries the measured step, so this only
# judges the equation, and a miss beyond a factor of two is reported.
set shift_uv [expr {($shift(4.0) - $shift(-4.0)) / 2.0}]
set step_eq7_uv [expr {$step_off_uv * $c_m_off / $c_m}]
if {$step_on_uv == 0.0} {
    error "model: the Miller-on full-scale step reads exactly zero"
}
set eq7_ratio [expr {$step_eq7_uv / $step_on_uv}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "sig_err_na = %.4f" $sig_err]
puts [format "sfdr_db = %.2f" $sfdr]
puts [format "gain = %.6f" $model_gain]
puts [format "sig_err_off_na = %.4f" $sig_err_off]
puts [format "atten_ratio = %.2f" [expr {$e_off_na / $e_on_na}]]
puts [format "atten_off_na = %.4f" $e_off_na]
puts [format "atten_on_na = %.4f" $e_on_na]
puts [format "atten_on_cm_na = %.4f" $e_on_cm_na]
puts [format "atten_on_dm_na = %.4f" $e_on_dm_na]
foreach name {h2_dbc h3_dbc spur_dbc} {
    puts [format "sine64_$name = %.2f" [dict get $spectrum64 $name]]
}
puts [format "sine64_spur_bin = %d" [dict get $spectrum64 spur_bin]]
puts [format "tau_ns = %.2f" $tau_ns]
puts [format "s1_close_ns = %.2f" $s1_close_ns]
puts [format "s3_open_ns = %.2f" $s3_open_ns]
puts [format "sample_ns = %.1f" $sample_ns]
puts [format "hold_ns = %.1f" $hold_ns]
puts [format "a_dm = %.1f" $a_dm]
puts [format "c1_ff = %.1f" $c1_ff]
puts [format "c3_ff = %.1f" $c3_ff]
puts [format "cg_ff = %.1f" $cg_ff]
puts [format "co1_ff = %.1f" $co1_ff]
puts [format "co2_ff = %.3f" $co2_ff]
puts [format "c_m_pf = %.2f" [expr {$c_m / 1000.0}]]
puts [format "c_m_over_c_off = %.1f" [expr {$c_m / $c_m_off}]]
puts [format "c_g_ff = %.1f" $c_g_ff]
puts [format "step_off_uv = %.3f" $step_off_uv]
puts [format "step_on_uv = %.4f" $step_on_uv]
puts [format "step_on_eq7_uv = %.4f" $step_eq7_uv]
puts [format "eq7_ratio = %.3f" $eq7_ratio]
puts [format "input_shift_uv = %.4f" $shift_uv]
puts [format "drift_on_na_us = %.4f" $drift_on_fs]
puts [format "drift_off_na_us = %.4f" $drift_off_fs]
puts [format "drift_hold_na = %.4f" $drift_hold_na]
puts [format "drift_carried = %d" $drift_carried]
if {$eq7_ratio < 0.5 || $eq7_ratio > 2.0} {
    puts [format "note: equation (7) gives %.4f uV for the Miller-on step, %.3f times the %.4f uV\
        measured in the rig, outside a factor of two" $step_eq7_uv $eq7_ratio $step_on_uv]
}

# ------------------------------------------------------------------------------
# Transistor sweep at typical, as lin takes it
# ------------------------------------------------------------------------------

if {$corner ne "tt"} {
    exit 0
}

set body {}
foreach line [split [expand benches/lin.sp] "\n"] {
    if {[regexp {^\.include\s+build/sub/} $line]} {
        continue
    }
    lappend body $line
}
set body [join [lrange $body 1 end] "\n"]
regsub {\n\.end\s*$} $body "" body
deck lin "17-level transistor sweep" $body
simulate lin

set columns {level in_na out_na t_ns gate_v vdd_v}
set transistor [table::read [sibling lin.dat] lin $columns]
set tin [table::column $transistor $columns in_na]
set tout [table::column $transistor $columns out_na]
lassign [bestfit::check $transistor $columns] transistorError - tslope tintercept

# The 17 levels lie on the 1025-point sweep, every 64th point.
set mout {}
foreach x $tin {
    set index [expr {round(($x + 4000.0) / 7.8125)}]
    set row [lindex $sweep $index]
    if {abs([lindex $row 1] - $x) > 1e-6} {
        error "model: level $x nA is not on the model's sweep"
    }
    lappend mout [lindex $row 2]
}
lassign [bestfit::agreement $tin $tout $mout] agree ideal agree_ratio gain_diff

# A straight line, which has no deviation at all, scores the transistors'
# own worst deviation, so the agreement means something only well below it.
puts [format "agree_na = %.4f" $agree]
puts [format "ideal_line_agree_na = %.4f" $ideal]
puts [format "agree_ratio = %.4f" $agree_ratio]
puts [format "gain_diff = %.6f" $gain_diff]
puts [format "transistor_sig_err_na = %.4f" $transistorError]
