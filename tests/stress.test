# ------------------------------------------------------------------------------
# stress.test  rail excursions, gate-source voltages and named tables
# ------------------------------------------------------------------------------

set cases [file join [file dirname [info script]] cases]

# Waveforms on the times {0 1 2 3 4}, with vdd at 1.8 V and vss at 0 V
# unless given.
proc waves {args} {
    set result [dict create vdd {1.8 1.8 1.8 1.8 1.8} vss {0 0 0 0 0}]
    foreach {net values} $args {
        dict set result $net $values
    }
    return $result
}

proc rounded {result} {
    lset result 0 [format %.3f [lindex $result 0]]
    return $result
}

set times {0 1 2 3 4}
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_lvt

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

test stress-subckt-nets {ports first, then the inner nets in order} -body {
    dict get [stress::subckt [file join $cases stress_block.spice] blk] nets
} -result {vdd vss in out mid pass}

test stress-subckt-devices {continuation lines join and the parameters drop} -body {
    lmap device [dict get [stress::subckt [file join $cases stress_block.spice] blk] devices] {
        list [lindex $device 0] [lindex $device 2]
    }
} -result {{XMP1 {mid in vdd vdd}} {XMN1 {mid in vss vss}} {XMP2 {out mid vdd vdd}} {XMN2 {out mid vss vss}} {XMN3 {mid vdd pass vss}} {C1 {out vss}}}

test stress-subckt-missing {a missing netlist fails} -body {
    stress::subckt [file join $cases stress_absent.spice] blk
} -returnCodes error -match glob -result {*missing}

test stress-subckt-absent-cell {a netlist without the cell fails} -body {
    stress::subckt [file join $cases stress_block.spice] nokit
} -returnCodes error -match glob -result {*no subcircuit nokit}

test stress-subckt-no-ends {a cut netlist fails} -body {
    stress::subckt [file join $cases stress_no_ends.spice] blk
} -returnCodes error -match glob -result {*has no .ends}

test stress-subckt-three-nets {a MOSFET with three nets fails} -body {
    stress::subckt [file join $cases stress_three_nets.spice] blk
} -returnCodes error -match glob -result {*XMN1 has 3 nets, not 4}

# ------------------------------------------------------------------------------
# Rail excursions
# ------------------------------------------------------------------------------

test stress-excursion-above {0.4 V above vdd, and 0.2 V below vss elsewhere} -body {
    rounded [stress::excursion $times \
        [waves out {0 1.8 2.2 0 0} pass {0 0 0 -0.2 0}] {vdd vss out pass} vdd vss 0]
} -result {0.400 out 2}

test stress-excursion-below {0.4 V below vss counts as an excursion, not a negative one} -body {
    rounded [stress::excursion $times \
        [waves out {0 1.8 2.0 0 0} pass {0 0 0 -0.4 0}] {vdd vss out pass} vdd vss 0]
} -result {0.400 pass 3}

test stress-excursion-order {the larger excursion wins whichever net comes first} -body {
    set result {}
    foreach nets {{out pass} {pass out}} {
        lappend result [rounded [stress::excursion $times \
            [waves out {0 2.3 1.8 0 0} pass {0 0 0 -0.1 0}] $nets vdd vss 0]]
    }
    set result
} -result {{0.500 out 1} {0.500 out 1}}

test stress-excursion-supply {the excursion is taken against the supply at that instant} -body {
    rounded [stress::excursion $times \
        [waves vdd {1.8 1.8 1.6 1.8 1.8} out {0 1.8 1.9 0 0}] {out} vdd vss 0]
} -result {0.300 out 2}

test stress-excursion-window {an excursion before the window is left out} -body {
    rounded [stress::excursion $times [waves out {0 2.8 1.9 0 0}] {out} vdd vss 1.5]
} -result {0.100 out 2}

test stress-excursion-missing {a net without a waveform fails} -body {
    stress::excursion $times [waves out {0 1.8 1.8 0 0}] {out mid} vdd vss 0
} -returnCodes error -match glob -result {*no waveform of net mid}

test stress-excursion-late {a window after the last point fails} -body {
    stress::excursion $times [waves out {0 1.8 1.8 0 0}] {out} vdd vss 5
} -returnCodes error -match glob -result {*no point after*}

# ------------------------------------------------------------------------------
# Gate-source voltages
# ------------------------------------------------------------------------------

test stress-gate-nfet {an nfet gate 0.2 V above the supply} -body {
    rounded [stress::gateSource $times \
        [waves g {0 1.8 2.0 0 0} d {1.8 0 0 1.8 1.8}] [list [list MN $nfet {d g vss vss}]] 0]
} -result {2.000 MN 2}

test stress-gate-nfet-drain {an nfet drain below vss acts as its source} -body {
    rounded [stress::gateSource $times \
        [waves d {1.8 0 -0.3 1.8 1.8}] [list [list MN $nfet {d vdd vss vss}]] 0]
} -result {2.100 MN 2}

test stress-gate-pfet {a pfet gate below vss drives it, and not an nfet's way} -body {
    rounded [stress::gateSource $times \
        [waves g {1.8 -0.25 1.8 1.8 1.8} d {0 1.8 0 0 0}] [list [list MP $pfet {d g vdd vdd}]] 0]
} -result {2.050 MP 1}

test stress-gate-pfet-drain {a pfet drain above vdd acts as its source} -body {
    rounded [stress::gateSource $times \
        [waves d {1.8 1.8 1.8 2.1 1.8}] [list [list MP $pfet {d vss vdd vdd}]] 0]
} -result {2.100 MP 3}

test stress-gate-order {the larger drive wins whichever device comes first} -body {
    set first [list MA $nfet {d g vss vss}]
    set second [list MB $pfet {d g vdd vdd}]
    set trace [waves g {0 2.2 1.8 -0.1 0} d {1.8 0 0 1.8 1.8}]
    list [rounded [stress::gateSource $times $trace [list $first $second] 0]] \
        [rounded [stress::gateSource $times $trace [list $second $first] 0]]
} -result {{2.200 MA 1} {2.200 MA 1}}

test stress-gate-window {a drive before the window is left out} -body {
    rounded [stress::gateSource $times \
        [waves g {0 2.6 1.9 0 0} d {1.8 0 0 1.8 1.8}] [list [list MN $nfet {d g vss vss}]] 1.5]
} -result {1.900 MN 2}

test stress-gate-passives {a capacitor is not a MOSFET, and none left fails} -body {
    stress::gateSource $times [waves out {0 0 0 0 0}] {{C1 c {out vss}}} 0
} -returnCodes error -match glob -result {*no MOSFET}

test stress-gate-missing {a gate without a waveform fails} -body {
    stress::gateSource $times [waves d {0 0 0 0 0}] [list [list MN $nfet {d g vss vss}]] 0
} -returnCodes error -match glob -result {*no waveform of net g}

# ------------------------------------------------------------------------------
# Named tables
# ------------------------------------------------------------------------------

test named-known {names, scale and values} -body {
    set table [table::named [file join $cases named_nodes.dat]]
    list [dict keys $table] [dict get $table a_out] [dict get $table time]
} -result {{time a_in a_out} {1.8 2.1 0.0} {0.0 1e-9 2e-9}}

test named-cut {a cut row fails} -body {
    table::named [file join $cases named_cut.dat]
} -returnCodes error -match glob -result {*line 3 has 2 fields, not 3}

test named-garbled {a garbled number fails} -body {
    table::named [file join $cases named_garbled.dat]
} -returnCodes error -match glob -result {*is not a number}

test named-no-header {a table without names fails} -body {
    table::named [file join $cases named_no_header.dat]
} -returnCodes error -match glob -result {*not a name}

test named-header-only {a table without rows fails} -body {
    table::named [file join $cases named_header_only.dat]
} -returnCodes error -match glob -result {*fewer than two points}

test named-twice {a name given twice fails} -body {
    table::named [file join $cases named_twice.dat]
} -returnCodes error -match glob -result {*appears twice}

test named-missing {a missing table fails} -body {
    table::named [file join $cases named_absent.dat]
} -returnCodes error -match glob -result {*missing}
