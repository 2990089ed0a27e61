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
