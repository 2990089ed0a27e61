# ------------------------------------------------------------------------------
# pattern.test  worst error of the pattern readings
# ------------------------------------------------------------------------------

set cases [file join [file dirname [info script]] cases]
set funcColumns {stage level in_na out_na t_ns gate_v vdd_v}

proc funcWorst {name} {
    set rows [table::read [file join $::cases $name] func $::funcColumns]
    lassign [pattern::worst $rows $::funcColumns] worst where
    return [list [format %.3f $worst] [lindex $where 0] [lindex $where 2]]
}

# Errors of +3, -5, +1, -41.5, +7, +2, +0.5 and -1 nA: the worst is
# 41.5 nA, in B's reading of -4 uA, listed late or first.
test pattern-worst-late {worst error listed late} -body {
    funcWorst func_worst_late.dat
} -result {41.500 2.0 -4000.0}

test pattern-worst-early {worst error listed first} -body {
    funcWorst func_worst_early.dat
} -result {41.500 1.0 4000.0}

test pattern-swapped-phase {a reading with the output switch open fails} -body {
    funcWorst func_swapped.dat
} -returnCodes error -match glob -result {*output switch open*}

test pattern-truncated {a table with no end line fails} -body {
    funcWorst func_truncated.dat
} -returnCodes error -match glob -result {*truncated*}

test pattern-empty {no reading fails} -body {
    pattern::worst {} $funcColumns
} -returnCodes error -match glob -result {*no reading}

# ------------------------------------------------------------------------------
# Power-up time
# ------------------------------------------------------------------------------

set powerColumns {level in_na out_na t_ns ramp_ns}

proc powerUp {name} {
    set rows [table::read [file join $::cases $name] power $::powerColumns]
    return [format %.3f [pattern::settled $rows $::powerColumns 8.0]]
}

# The +4 uA reading at 13.002 us is 9 nA from its settled 4001 nA, and every
# later one is 7 nA or closer, so the cell is up from 14.002 us, 4.002 us
# after the ramp. A band twice as wide or half as wide gives 3.002 or 6.002.
test power-settled {power-up time after the last miss} -body {
    powerUp power_early.dat
} -result 4.002

test power-reversed {readings listed latest first} -body {
    powerUp power_reversed.dat
} -result 4.002

# A 13 nA excursion at 14.002 us, after readings that were in the band.
test power-late-miss {a late miss moves the power-up time} -body {
    powerUp power_late.dat
} -result 5.002

test power-unsettled {a record that ends unsettled fails} -body {
    powerUp power_unsettled.dat
} -returnCodes error -match glob -result {*do not settle within the record}

test power-truncated {a table with no end line fails} -body {
    powerUp power_truncated.dat
} -returnCodes error -match glob -result {*truncated*}

test power-ramps {readings with different ramp ends fail} -body {
    powerUp power_ramps.dat
} -returnCodes error -match glob -result {*different ramp ends}
