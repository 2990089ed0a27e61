# ------------------------------------------------------------------------------
# plots.test  data behind the datasheet plots
# ------------------------------------------------------------------------------

set cases [file join [file dirname [info script]] cases]

# A scratch run folder holding the given lin tables, one a corner.
proc scratchRun {tables} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        kernelhold_plots_[pid]]
    file delete -force $folder
    foreach {corner table} $tables {
        file mkdir [file join $folder spec lin $corner]
        file copy [file join $::cases $table] [file join $folder spec lin $corner lin.dat]
    }
    return $folder
}

# Samples of offset + sum of amplitude * sin(2 pi bin n / count + phase).
proc tones {count offset args} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach {amplitude bin phase} $args {
            set value [expr {$value + $amplitude * sin(2 * acos(-1) * $bin * $n / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

test plots-levels-harmonic {a third harmonic at 1 % reads -40 dBc} -body {
    set levels [plots::levels [tones 256 0.3 1.0 23 0.0 0.01 69 0.0]]
    list [llength $levels] [format %.3f [lindex $levels 23]] [format %.3f [lindex $levels 69]] \
        [expr {[lindex $levels 40] < -200}]
} -result {129 0.000 -40.000 1}

# ------------------------------------------------------------------------------
# Netlist kind
# ------------------------------------------------------------------------------

test plots-netlist-extracted {an extracted core among schematic cells} -body {
    plots::netlist [file join $cases cells_extracted.spice]
} -result {kh_core extracted and the other cells schematic}

test plots-netlist-schematic {schematic cells only} -body {
    plots::netlist [file join $cases cells_schematic.spice]
} -result {every cell schematic}

test plots-netlist-missing {a run without its cells fails} -body {
    plots::netlist [file join $cases cells_absent.spice]
} -returnCodes error -match glob -result {*missing}

# ------------------------------------------------------------------------------
# Missing or broken inputs
# ------------------------------------------------------------------------------

test plots-lin-garbled {a garbled lin table stops the held-error plot} -body {
    set plots::run [scratchRun {tt lin_garbled.dat}]
    plots::held_error
} -returnCodes error -match glob -result {*not a number*} -cleanup {
    file delete -force $plots::run
}

test plots-lin-corner {a corner without its lin table stops the held-error plot} -body {
    set plots::run [scratchRun {tt lin_line.dat}]
    plots::held_error
} -returnCodes error -match glob -result {*spec/lin/ss_cold: missing} -cleanup {
    file delete -force $plots::run
}

test plots-model-truncated {a model table with no end line fails} -body {
    plots::model_sine [file join $cases plots_sine_truncated.dat]
} -returnCodes error -match glob -result {*truncated*}

test plots-model-garbled {a garbled model table fails} -body {
    plots::model_sine [file join $cases plots_sine_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test plots-model-short {a complete table of four samples is not the 4096-point sine} -body {
    plots::model_sine [file join $cases plots_sine_short.dat]
} -returnCodes error -match glob -result {*4 samples, not 4096}
