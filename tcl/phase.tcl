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

# Each net and device is read on its own, so the report names every one and
# the figures are the worst of them.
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

    foreach net [dict get $block nets] {
        if {$net in {vdd vss}} {
            continue
        }
        lassign [stress::excursion $times $cellWaves [list $net] vdd vss $start] volts - time
        lappend report [format "%s net    %-14s %7.3f V beyond a rail at %.4f us" \
            $cell $net $volts [expr {$time * 1e6}]]
        if {$worstRail eq {} || $volts > $worstRail} {
            set worstRail $volts
        }
    }
    foreach device [dict get $block devices] {
        if {![regexp {[np]fet} [lindex $device 1]]} {
            continue
        }
        lassign [stress::gateSource $times $cellWaves [list $device] $start] volts - time
        lappend report [format "%s device %-14s %7.3f V gate-source at %.4f us" \
            $cell [lindex $device 0] $volts [expr {$time * 1e6}]]
        if {$worstGate eq {} || $volts > $worstGate} {
            set worstGate $volts
        }
    }
}
if {$worstRail eq {} || $worstGate eq {}} {
    error "phase: kh_phase has no net beside the rails or no MOSFET"
}

set channel [open [file join $env(SIGNOFF_DIR) phase_stress.txt] w]
puts $channel [join $report "\n"]
close $channel

puts [format "rail_excess_v = %.4f" $worstRail]
puts [format "gate_source_v = %.4f" $worstGate]
