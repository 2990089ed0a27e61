# ------------------------------------------------------------------------------
# stress.tcl  rail excursions and gate-source voltages of a block
# ------------------------------------------------------------------------------

namespace eval stress {
    namespace export subckt excursion gateSource
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Ports, nets and devices of one subcircuit. Each device is {name model nets},
# with the MOSFETs' nets in the order drain, gate, source, bulk.
proc stress::subckt {path cell} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # continuation lines
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports {}
    set devices {}
    set inside 0
    set closed 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $fields 1] eq $cell} {
                set inside 1
                set ports [lrange $fields 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set closed 1
            break
        }
        if {$line eq "" || [string match {[*$]*} $line] || [string match .* $first]} {
            continue
        }
        set nodes {}
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} {
                break
            }
            lappend nodes $field
        }
        switch -glob -- $first {
            x* {
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
            }
            m* {
                set model [lindex $nodes 4]
                set nodes [lrange $nodes 0 3]
            }
            default {
                set model [string index $first 0]
                set nodes [lrange $nodes 0 1]
            }
        }
        if {[regexp {[np]fet} $model] && [llength $nodes] != 4} {
            error "$path: [lindex $fields 0] has [llength $nodes] nets, not 4"
        }
        lappend devices [list [lindex $fields 0] $model $nodes]
    }
    if {!$inside} {
        error "$path: no subcircuit $cell"
    }
    if {!$closed} {
        error "$path: subcircuit $cell has no .ends"
    }
    if {[llength $devices] == 0} {
        error "$path: subcircuit $cell holds no device"
    }

    set nets $ports
    foreach device $devices {
        foreach net [lindex $device 2] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return [dict create ports $ports nets $nets devices $devices]
}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# Index of the first point at or after the start of the window.
proc stress::first {times start} {
    set index 0
    foreach time $times {
        if {$time >= $start} {
            return $index
        }
        incr index
    }
    error "stress: no point after [format %g $start] s"
}

proc stress::trace {waves net} {
    if {![dict exists $waves $net]} {
        error "stress: no waveform of net $net"
    }
    return [dict get $waves $net]
}

# Worst excursion of any net above vdd or below vss after start. Returns
# {volts net time}, volts positive beyond a rail.
proc stress::excursion {times waves nets vdd vss start} {
    set from [first $times $start]
    set top [lrange [trace $waves $vdd] $from end]
    set bottom [lrange [trace $waves $vss] $from end]
    set clipped [lrange $times $from end]
    set worst {}
    foreach net $nets {
        if {$net eq $vdd || $net eq $vss} {
            continue
        }
        set values [lrange [trace $waves $net] $from end]
        if {[llength $values] != [llength $clipped]} {
            error "stress: net $net has [llength $values] points in the window, not [llength $clipped]"
        }
        foreach value $values high $top low $bottom time $clipped {
            set beyond [expr {max($value - $high, $low - $value)}]
            if {$worst eq {} || $beyond > [lindex $worst 0]} {
                set worst [list $beyond $net $time]
            }
        }
    }
    if {$worst eq {}} {
        error "stress: no net beside the rails"
    }
    return $worst
}

# Worst gate-source voltage of the MOSFETs after start, with the source taken
# as the drain or source terminal that turns the device on harder. Returns
# {volts device time}.
proc stress::gateSource {times waves devices start} {
    set from [first $times $start]
    set clipped [lrange $times $from end]
    set worst {}
    foreach device $devices {
        lassign $device name model nodes
        if {[regexp {nfet} $model]} {
            set formula {$g - min($d, $s)}
        } elseif {[regexp {pfet} $model]} {
            set formula {max($d, $s) - $g}
        } else {
            continue
        }
        lassign $nodes drain gate source
        set drainValues [lrange [trace $waves $drain] $from end]
        set gateValues [lrange [trace $waves $gate] $from end]
        set sourceValues [lrange [trace $waves $source] $from end]
        foreach d $drainValues g $gateValues s $sourceValues time $clipped {
            set drive [expr $formula]
            if {$worst eq {} || $drive > [lindex $worst 0]} {
                set worst [list $drive $name $time]
            }
        }
    }
    if {$worst eq {}} {
        error "stress: no MOSFET"
    }
    return $worst
}
