# ------------------------------------------------------------------------------
# phase.tcl  rail excursions and gate-source voltages of kh_phase
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {table stress} {
    source [file join $root tcl $library.tcl]
}

# The deck's own copy of the generator, which every configuration simulates
# while kh_phase is a schematic.
set block [stress::subckt [file join $root build sub kh_phase.spice] kh_phase]
set waves [table::named [file join $env(SIGNOFF_DIR) phase_nodes.dat]]
set times [dict get $waves time]

# Both clock edges of periods 1 and 2, after the supply ramp
set start 0.95e-6
if {[lindex $times end] < 2.55e-6} {
    error "phase: the node table ends at [lindex $times end] s, before 2.55 us"
}

set report {}
set worstRail {}
set worstGate {}
foreach cell {a b} {
    set cellWaves [dict create]
    foreach net [dict get $block nets] {
        set name ${cell}_$net
        if {![dict exists $waves $name]} {
            error "phase: the node table has no $name, so net $net of kh_phase is not read"
        }
        dict set cellWaves $net [dict get $waves $name]
    }

    set rail [stress::excursion $times $cellWaves [dict get $block nets] vdd vss $start]
    set gate [stress::gateSource $times $cellWaves [dict get $block devices] $start]
    if {$worstRail eq {} || [lindex $rail 0] > [lindex $worstRail 0]} {
        set worstRail [linsert $rail 1 $cell]
    }
    if {$worstGate eq {} || [lindex $gate 0] > [lindex $worstGate 0]} {
        set worstGate [linsert $gate 1 $cell]
    }

    # each net and device, for reading
    foreach net [dict get $block nets] {
        if {$net in {vdd vss}} {
            continue
        }
        lassign [stress::excursion $times $cellWaves [list $net] vdd vss $start] volts - time
        lappend report [format "%s net    %-14s %7.3f V beyond a rail at %.4f us" \
            $cell $net $volts [expr {$time * 1e6}]]
    }
    foreach device [dict get $block devices] {
        if {![regexp {[np]fet} [lindex $device 1]]} {
            continue
        }
        lassign [stress::gateSource $times $cellWaves [list $device] $start] volts - time
        lappend report [format "%s device %-14s %7.3f V gate-source at %.4f us" \
            $cell [lindex $device 0] $volts [expr {$time * 1e6}]]
    }
}

set channel [open [file join $env(SIGNOFF_DIR) phase_stress.txt] w]
puts $channel [join $report "\n"]
close $channel

puts [format "rail_excess_v = %.4f" [lindex $worstRail 0]]
puts [format "gate_source_v = %.4f" [lindex $worstGate 0]]
