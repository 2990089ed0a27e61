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
set columns {men level_ua gatep_v gaten_v stepp_uv stepn_uv stepx_uv stepy_uv s1_open_ns s1_close_ns}
set rows [table::read [sibling inject.dat] model_inject $columns]
set on {}
set off {}
set shifts {}
foreach row $rows {
    lassign $row men x - - stepp stepn stepx stepy opens closes
    if {$men} {
        lappend on [list $x $stepp $stepn]

        # The amplifier's input less its virtual ground -Y / a_dm at the end
        # of hold, resolved at the two full-scale levels only.
        if {abs($x) == 4.0} {
            lappend shifts [list $x [expr {$stepx + $stepy / $a_dm}]]
        }
    } else {
        lappend off [list $x $stepp $stepn]
    }
    lappend windows [expr {1000.0 - ($closes - $opens)}]
}
if {[llength $on] != 5 || [llength $off] != 5} {
    error "model: [llength $on] Miller-on and [llength $off] Miller-off levels, not 5 each"
}
set sample_ns [expr {[tcl::mathfunc::min {*}$windows]}]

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
if {[llength $shifts] != 2} {
    error "model: [llength $shifts] full-scale Miller-on levels for the input shift, not 2"
}
set dvx_on_uv [polyfit [lmap row $shifts {lindex $row 0}] [lmap row $shifts {lindex $row 1}] 1]

# Signal-dependent differential step at full scale, half of +4 uA less -4
# uA. Only these two Miller-on levels run at the tight setting.
proc fullscale {rows} {
    foreach row $rows {
        lassign $row x stepp stepn
        set step($x) [expr {$stepp - $stepn}]
    }
    if {![info exists step(4.0)] || ![info exists step(-4.0)]} {
        error "model: no full-scale level in the hold table"
    }
    return [expr {($step(4.0) - $step(-4.0)) / 2.0}]
}
set step_off_uv [fullscale $off]
set step_on_uv [fullscale $on]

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
foreach name {c_g_ff sample_ns a_dm c1_ff c3_ff co1_ff co2_ff cg_ff} {
    puts $channel [format "%-12s %.9g" $name [set $name]]
}
foreach name {gm_p_us gm_n_us dq_fc dvcm_on_uv dvcm_off_uv dvx_on_uv gain} {
    puts $channel [format "poly %-12s %s" $name [lmap value [set $name] {format %.9g $value}]]
}
puts $channel "end"
close $channel

# Runs the model, and returns its table and the hold capacitances it used.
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
    if {![regexp {C_M ([-+0-9.eE]+) fF, K_X ([-+0-9.eE]+) fF} $text -> capacitance shift]} {
        error "model: $log gives no C_M and K_X"
    }
    return [list $out $capacitance $shift]
}

set columns {index in_na out_na}
lassign [model 1 sweep] table c_m k_x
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

# Equation (7) against the transistors: the Miller-off step scaled by the
# model's C_off / C_M, with the amplifier's measured input shift through
# K_X / C_M, must land within a factor of two of the Miller-on step measured
# in the rig. Equation (7) alone is printed beside it.
set shift_uv [expr {([polyval $dvx_on_uv 4.0] - [polyval $dvx_on_uv -4.0]) / 2.0}]
set step_eq7_uv [expr {$step_off_uv * $c_m_off / $c_m}]
set step_model_uv [expr {$step_eq7_uv + $k_x * $shift_uv / $c_m}]
if {$step_on_uv == 0.0} {
    error "model: the Miller-on full-scale step reads exactly zero"
}
set eq7_ratio [expr {$step_eq7_uv / $step_on_uv}]
set model_ratio [expr {$step_model_uv / $step_on_uv}]

puts [format "sig_err_na = %.4f" $sig_err]
puts [format "sfdr_db = %.2f" $sfdr]
puts [format "gain = %.6f" $model_gain]
puts [format "sig_err_off_na = %.4f" $sig_err_off]
foreach name {h2_dbc h3_dbc spur_dbc} {
    puts [format "sine64_$name = %.2f" [dict get $spectrum64 $name]]
}
puts [format "sine64_spur_bin = %d" [dict get $spectrum64 spur_bin]]
puts [format "tau_ns = %.2f" $tau_ns]
puts [format "sample_ns = %.1f" $sample_ns]
puts [format "a_dm = %.1f" $a_dm]
puts [format "c1_ff = %.1f" $c1_ff]
puts [format "c3_ff = %.1f" $c3_ff]
puts [format "cg_ff = %.1f" $cg_ff]
puts [format "co1_ff = %.1f" $co1_ff]
puts [format "co2_ff = %.3f" $co2_ff]
puts [format "c_m_pf = %.2f" [expr {$c_m / 1000.0}]]
puts [format "attenuation = %.1f" [expr {$c_m / $c_m_off}]]
puts [format "c_g_ff = %.1f" $c_g_ff]
puts [format "step_off_uv = %.3f" $step_off_uv]
puts [format "step_on_uv = %.4f" $step_on_uv]
puts [format "step_on_eq7_uv = %.4f" $step_eq7_uv]
puts [format "eq7_ratio = %.3f" $eq7_ratio]
puts [format "input_shift_uv = %.4f" $shift_uv]
puts [format "step_on_model_uv = %.4f" $step_model_uv]
puts [format "step_ratio = %.3f" $model_ratio]
if {$model_ratio < 0.5 || $model_ratio > 2.0} {
    error [format "model: equation (7) with the input shift gives a Miller-on step of %.4f uV,\
        %.3f times the %.4f uV measured in the rig" $step_model_uv $model_ratio $step_on_uv]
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
set min {}
set mout {}
foreach x $tin {
    set index [expr {round(($x + 4000.0) / 7.8125)}]
    set row [lindex $sweep $index]
    if {abs([lindex $row 1] - $x) > 1e-6} {
        error "model: level $x nA is not on the model's sweep"
    }
    lappend min [lindex $row 1]
    lappend mout [lindex $row 2]
}
lassign [bestfit::line $min $mout] mslope mintercept
set agree 0.0
set ideal 0.0
foreach x $tin y $tout modelled $mout {
    set transistorDeviation [expr {$y - $tintercept - $tslope * $x}]
    set modelDeviation [expr {$modelled - $mintercept - $mslope * $x}]
    set agree [expr {max($agree, abs($modelDeviation - $transistorDeviation))}]
    set ideal [expr {max($ideal, abs($transistorDeviation))}]
}

# A straight line, which has no deviation at all, scores the transistors'
# own worst deviation, so the agreement means something only well below it.
puts [format "agree_na = %.4f" $agree]
puts [format "ideal_line_agree_na = %.4f" $ideal]
puts [format "gain_diff = %.6f" [expr {$mslope - $tslope}]]
puts [format "transistor_sig_err_na = %.4f" $transistorError]
