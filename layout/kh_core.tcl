# ------------------------------------------------------------------------------
# kh_core.tcl  Magic layout of the kernelhold memory core
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

set resistor_length   20.18   ;# R1 and R2 each, both halves
set resistor_split    1       ;# 1: R1 and R2 as two interleaved strips in series
set c1_units          12
set s1_fingers        4
set s1_finger_width   0.42
set output_gds        build/layout/kh_core.gds

# Each source resistor is two strips in series, interleaved between the end
# dummies. The schematic carries both halves, because the second head
# resistance (about 1 kOhm) would otherwise make the drawn resistor 5 % high.

# ------------------------------------------------------------------------------
# Floorplan constants (um)
# ------------------------------------------------------------------------------

set cap_pitch_x       8.1     ;# MIM columns, keeps capm.11 to the next plate
set cap_pitch_y       6.0
set finger_pitch      2.4     ;# T1/T2 and cascode columns
set strip_pitch       0.83    ;# res_high_po strips as the generator spaces them
set gate_level        4.3     ;# bottom of every switch gate pad
set bar_pitch         0.9
set rail_y            0.45    ;# bottom vss rail

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Rectangle and its mirror about the axis
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias are centred on (x, y). The lower metal is stretched vertically and the
# upper one horizontally, which suits vertical stubs meeting horizontal buses.
proc via1 {x y} {
    square via1 $x $y 0.26
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    square via2 $x $y 0.28
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    square metal3 $x $y 0.5
}

proc via3 {x y} {
    square via3 $x $y 0.32
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
}

proc via4 {x y} {
    square via4 $x $y 1.18
    square metal4 $x $y 1.3
    square metal5 $x $y 1.6
}

proc pair_via {kind x y} {
    $kind $x $y
    $kind [expr {-$x}] $y
}

# Substrate tap strip
proc tap_strip {x1 y1 x2 y2} {
    set horizontal [expr {abs($x2 - $x1) > abs($y2 - $y1)}]
    rect psd $x1 $y1 $x2 $y2
    if {$horizontal} {
        set yc [expr {($y1 + $y2) / 2.0}]
        set xa [expr {min($x1, $x2) + 0.12}]
        set xb [expr {max($x1, $x2) - 0.12}]
        rect psc $xa [expr {$yc - 0.085}] $xb [expr {$yc + 0.085}]
        rect li $xa [expr {$yc - 0.165}] $xb [expr {$yc + 0.165}]
        rect mcon $xa [expr {$yc - 0.085}] $xb [expr {$yc + 0.085}]
        rect metal1 [expr {$xa - 0.03}] [expr {$yc - 0.145}] [expr {$xb + 0.03}] [expr {$yc + 0.145}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        set ya [expr {min($y1, $y2) + 0.12}]
        set yb [expr {max($y1, $y2) - 0.12}]
        rect psc [expr {$xc - 0.085}] $ya [expr {$xc + 0.085}] $yb
        rect li [expr {$xc - 0.165}] $ya [expr {$xc + 0.165}] $yb
        rect mcon [expr {$xc - 0.085}] $ya [expr {$xc + 0.085}] $yb
        rect metal1 [expr {$xc - 0.145}] [expr {$ya - 0.03}] [expr {$xc + 0.145}] [expr {$yb + 0.03}]
    }
}

proc place {cell x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [grid $x] [grid $y]
    } else {
        getcell $cell $orient child 0 0 parent [grid $x] [grid $y]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

proc device {name args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$name {*}$args]
}

# ------------------------------------------------------------------------------
# Common-centroid column plan
# ------------------------------------------------------------------------------

# Columns k = 1..m sit at x = k * pitch on both sides of the axis, with the
# slot on the axis left empty so that an odd unit count can still balance.
# Each column holds one side's units, and its mirror holds the other side's.
# The plan returns the smallest array whose p columns have zero moment.
proc column_plan {units columns_list rows_list} {
    set best {}
    set best_cost 1e9
    foreach columns $columns_list {
        foreach rows $rows_list {
            set sign_count [expr {1 << ($columns - 1)}]
            set height_count [expr {int(pow($rows + 1, $columns))}]
            for {set signs 0} {$signs < $sign_count} {incr signs} {
                for {set code 0} {$code < $height_count} {incr code} {
                    set heights {}
                    set rest $code
                    set total 0
                    for {set k 0} {$k < $columns} {incr k} {
                        set height [expr {$rest % ($rows + 1)}]
                        set rest [expr {$rest / ($rows + 1)}]
                        lappend heights $height
                        incr total $height
                    }
                    if {$total != $units} continue
                    set moment 0
                    set side_list {}
                    for {set k 0} {$k < $columns} {incr k} {
                        set side [expr {($k == 0 || (($signs >> ($k - 1)) & 1) == 0) ? 1 : -1}]
                        lappend side_list $side
                        incr moment [expr {$side * ($k + 1) * [lindex $heights $k]}]
                    }
                    if {$moment != 0} continue
                    if {[lsearch $heights 0] >= 0} continue
                    set cost [expr {(2 * $columns + 1) * $rows * 100 + $columns * $rows - $units}]
                    if {$cost < $best_cost} {
                        set best_cost $cost
                        set best [list $columns $rows $side_list $heights]
                    }
                }
            }
        }
    }
    if {$best eq {}} {
        error "no common-centroid plan for $units units"
    }
    return $best
}

lassign [column_plan $c1_units {3 4} {2 3 4 5 6}] c1_columns c1_rows c1_sides c1_heights
lassign [column_plan 3 {3} {1}] c3_columns c3_rows c3_sides c3_heights
puts "C1 plan: $c1_columns columns, $c1_rows rows, sides $c1_sides, heights $c1_heights"

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

set memory_cell    [device nfet_01v8_lvt w 4 l 1 nf 1 guard 0 topc 0 botc 1]
set cascode_cell   [device nfet_01v8_lvt w 4 l 0.5 nf 1 guard 0 topc 1 botc 0]
set early_cell     [device nfet_01v8_lvt w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1]
set sample_cell    [device pfet_01v8_lvt w $s1_finger_width l 0.35 nf $s1_fingers \
                        guard 0 topc 0 botc 1]
set output_cell    [device pfet_01v8_lvt w 2 l 0.35 nf 1 guard 0 topc 0 botc 1]
set strip_count    [expr {$resistor_split ? 6 : 4}]
set strip_length   [expr {$resistor_split ? $resistor_length / 2.0 : $resistor_length}]
set resistor_cell  [device res_high_po_0p35 w 0.35 l $strip_length nx $strip_count guard 0]
# The top-plate contact is a narrow strip on the side where the gate strip
# runs. Magic counts metal4 over metal3 inside a MIM as wiring, so a full-width
# top plate would add about 3 fF of gate capacitance per unit.
set inner_cap_cell [device cap_mim_m3_1 w 5 l 5 nx 1 ny 1 ccov +10]
set outer_cap_cell [device cap_mim_m3_1 w 5 l 5 nx 1 ny 1 ccov -10]

drc off
load kh_core
units microns
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Switch row
# ------------------------------------------------------------------------------

# Left half only: every device and stub is mirrored onto the n side. S1 and
# Sout sit next to the axis in the drain-node well, S3 and its dummy further
# out, so that the X wiring never meets dp or outp.
set s1_half_well  [expr {0.32 * $s1_fingers + 0.325}]
set s1_x          [expr {-(0.735 + $s1_half_well)}]
set sout_x        [expr {$s1_x - 0.32 * $s1_fingers - 1.01}]
set ntap_x        [expr {$sout_x - 1.035}]
set well_left     [expr {$sout_x - 1.405}]
set ptap_x        [expr {$well_left - 0.6}]
set early_a       [expr {$ptap_x - 1.0}]
set early_b       [expr {$early_a - 1.2}]
set early_dummy   [expr {$early_b - 1.2}]

set nmos_y        [expr {$gate_level + 0.445}]
set s1_y          [expr {$gate_level + 0.465}]
set sout_y        [expr {$gate_level + 1.255}]
set nmos_top      [expr {$nmos_y + 0.365}]
set s1_top        [expr {$s1_y + 0.39}]
set sout_top      [expr {$sout_y + 1.18}]

foreach x [list $early_a $early_b $early_dummy] {
    place $early_cell $x $nmos_y
    place $early_cell [expr {-$x}] $nmos_y
}
place $sample_cell $s1_x $s1_y
place $sample_cell [expr {-$s1_x}] $s1_y
place $output_cell $sout_x $sout_y
place $output_cell [expr {-$sout_x}] $sout_y

# Well of S1 and Sout, tied to the drain node through its own tap
pair nwell $well_left [expr {$gate_level - 0.065}] [expr {$s1_x - $s1_half_well + 0.1}] \
    [expr {$sout_y + 1.49}]
pair nsd [expr {$ntap_x - 0.17}] [expr {$gate_level + 0.3}] [expr {$ntap_x + 0.17}] \
    [expr {$gate_level + 2.3}]
pair nsc [expr {$ntap_x - 0.085}] [expr {$gate_level + 0.42}] [expr {$ntap_x + 0.085}] \
    [expr {$gate_level + 2.18}]
pair li [expr {$ntap_x - 0.085}] [expr {$gate_level + 0.34}] [expr {$ntap_x + 0.085}] \
    [expr {$gate_level + 2.26}]
pair mcon [expr {$ntap_x - 0.085}] [expr {$gate_level + 0.42}] [expr {$ntap_x + 0.085}] \
    [expr {$gate_level + 2.18}]
pair metal1 [expr {$ntap_x - 0.13}] [expr {$gate_level + 0.36}] [expr {$ntap_x + 0.13}] \
    [expr {$gate_level + 2.24}]

# Substrate tap between the well and S3
foreach side {-1 1} {
    set x [expr {$side * $ptap_x}]
    tap_strip [expr {$x - 0.2}] [expr {$gate_level + 0.3}] [expr {$x + 0.2}] \
        [expr {$gate_level + 1.0}]
}

# Clock bars, from the devices down: phs_b, phh_b, phe, phe_b
set bar(phs_b)    [expr {$gate_level - 0.55}]
set bar(phh_b)    [expr {$bar(phs_b) - $bar_pitch}]
set bar(phe)      [expr {$bar(phh_b) - $bar_pitch}]
set bar(phe_b)    [expr {$bar(phe) - $bar_pitch}]

set gate_tap(phs_b)  $s1_x
set gate_tap(phh_b)  $sout_x
set gate_tap(phe)    [expr {($early_a + $early_b) / 2.0}]
set gate_tap(phe_b)  $early_dummy

foreach clock {phs_b phh_b phe phe_b} {
    set reach [expr {abs($gate_tap($clock)) + 0.19}]
    rect metal2 -$reach [expr {$bar($clock) - 0.15}] $reach [expr {$bar($clock) + 0.15}]
    pair metal1 [expr {$gate_tap($clock) - 0.15}] [expr {$bar($clock) - 0.2}] \
        [expr {$gate_tap($clock) + 0.15}] [expr {$gate_level + 0.2}]
    pair_via via1 $gate_tap($clock) $bar($clock)
}

# Gate straps across the fingers of each switch
pair metal1 [expr {$early_b - 0.145}] $gate_level [expr {$early_a + 0.145}] \
    [expr {$gate_level + 0.23}]
set s1_pad_span [expr {0.32 * ($s1_fingers - 1) + 0.155}]
pair metal1 [expr {$s1_x - $s1_pad_span}] $gate_level [expr {$s1_x + $s1_pad_span}] \
    [expr {$gate_level + 0.23}]

# Clock feeds, stacked on the axis from the bottom edge
rect metal2 -0.15 0 0.15 $bar(phe_b)
rect metal3 -0.2 0 0.2 [expr {$bar(phe) + 0.25}]
via2 0 $bar(phe)
rect metal4 -0.25 0 0.25 [expr {$bar(phh_b) + 0.25}]
via3 0 $bar(phh_b)
via2 0 $bar(phh_b)
rect metal1 -0.15 0 0.15 [expr {$bar(phs_b) + 0.2}]
via1 0 $bar(phs_b)

# Drain node strap just above S1 and Sout, and its riser inside the ring
set dp_y          [expr {$s1_top + 0.35}]
set contacts(dp)  {}
set contacts(gp)  {}
for {set i 0} {$i <= $s1_fingers} {incr i} {
    set x [expr {$s1_x + ($s1_fingers / 2.0 - $i) * 0.64}]
    if {$i % 2 == 0} {lappend contacts(dp) $x} else {lappend contacts(gp) $x}
}
set dp_riser_x    [lindex $contacts(gp) 0]
foreach x $contacts(dp) {
    pair metal1 [expr {$x - 0.13}] [expr {$s1_top - 0.2}] [expr {$x + 0.13}] \
        [expr {$dp_y + 0.2}]
    pair_via via1 $x $dp_y
}
pair_via via1 [expr {$sout_x + 0.32}] $dp_y
pair_via via1 $ntap_x $dp_y
pair metal2 [expr {$ntap_x - 0.19}] [expr {$dp_y - 0.15}] [lindex $contacts(dp) 0] \
    [expr {$dp_y + 0.15}]
pair_via via2 $dp_riser_x $dp_y

# Sout drain leaves on metal4 above a vss plate that covers the S3 wiring.
set outp_x        [expr {$sout_x - 0.32}]
set outp_y        [expr {$sout_top + 0.6}]
set bus_y(yp)     [expr {$outp_y + 1.2}]
set bus_y(vss)    [expr {$bus_y(yp) + 0.6}]
set bus_y(xp)     [expr {$bus_y(vss) + 0.6}]
set floor_y       [expr {$bus_y(xp) + 0.85}]   ;# centre of the vss line below the resistors

set vss_inner_x   [expr {$early_dummy - 1.2}]
set trunk_x(xp)   [expr {$vss_inner_x - 1.0}]
set trunk_x(vss)  [expr {$trunk_x(xp) - 1.5}]
set trunk_x(yp)   [expr {$trunk_x(vss) - 2.0}]
set outp_end      [expr {$trunk_x(yp) - 1.5}]

pair metal1 [expr {$outp_x - 0.13}] [expr {$sout_top - 0.2}] [expr {$outp_x + 0.13}] \
    [expr {$outp_y + 0.2}]
pair_via via1 $outp_x $outp_y
pair_via via2 $outp_x $outp_y
pair_via via3 $outp_x $outp_y
pair metal4 $outp_end [expr {$outp_y - 0.2}] $outp_x [expr {$outp_y + 0.2}]
pair metal3 [expr {$outp_x - 0.65}] [expr {$outp_y - 1.0}] $trunk_x(vss) \
    [expr {$outp_y + 1.0}]

# X is a virtual ground in hold, where a charge counts about a hundred times
# more than on the gate, so vss strips on metal4 flank the output. Without
# them the fringe from outp to the X risers was 34 aF, which cancelled S1's
# signal-dependent charge by chance at tt.
foreach offset {0.75 -0.75} {
    pair metal4 $outp_end [expr {$outp_y + $offset - 0.2}] [expr {$outp_x - 0.65}] \
        [expr {$outp_y + $offset + 0.2}]
    foreach x [list [expr {$outp_x - 0.9}] [expr {$trunk_x(vss) + 0.3}]] {
        pair_via via3 $x [expr {$outp_y + $offset}]
    }
}

# Switch buses (left half)
set contacts(yp)  [list [expr {$early_a - 0.22}] [expr {$early_b + 0.22}]]
set contacts(xp)  [list [expr {$early_a + 0.22}] [expr {$early_b - 0.22}] $early_dummy]

# Dummy contacts are strapped and leave through one stub.
pair metal1 [expr {$early_dummy - 0.335}] [expr {$nmos_top - 0.2}] \
    [expr {$early_dummy + 0.335}] $nmos_top

foreach net {yp xp} {
    foreach x $contacts($net) {
        pair metal1 [expr {$x - 0.13}] [expr {$nmos_top - 0.2}] [expr {$x + 0.13}] \
            [expr {$bus_y($net) + 0.2}]
        pair_via via1 $x $bus_y($net)
    }
    set right [tcl::mathfunc::max {*}$contacts($net)]
    pair metal2 [expr {$trunk_x($net) - 0.25}] [expr {$bus_y($net) - 0.15}] \
        [expr {$right + 0.19}] [expr {$bus_y($net) + 0.15}]
    pair_via via2 $trunk_x($net) $bus_y($net)
}

pair metal2 [expr {$trunk_x(vss) - 0.25}] [expr {$bus_y(vss) - 0.15}] \
    [expr {[lindex $contacts(xp) 0] + 0.4}] [expr {$bus_y(vss) + 0.15}]
pair_via via2 $trunk_x(vss) $bus_y(vss)

# S1 drains to the gate spine, which rises next to the axis to the T1 gates
# and on to the top-plate buses.
set gate_spine_x  -2.7
set gate_y        [expr {$dp_y + 0.6}]
foreach x $contacts(gp) {
    pair metal1 [expr {$x - 0.13}] [expr {$s1_top - 0.2}] [expr {$x + 0.13}] \
        [expr {$gate_y + 0.2}]
    pair_via via1 $x $gate_y
}
set gate_reach [concat $contacts(gp) $gate_spine_x]
pair metal2 [expr {[tcl::mathfunc::min {*}$gate_reach] - 0.19}] [expr {$gate_y - 0.15}] \
    [expr {[tcl::mathfunc::max {*}$gate_reach] + 0.19}] [expr {$gate_y + 0.15}]
pair_via via2 $gate_spine_x $gate_y
pair_via via3 $gate_spine_x $gate_y

# Substrate tap up to the vss floor
pair metal1 [expr {$ptap_x - 0.13}] [expr {$gate_level + 0.5}] [expr {$ptap_x + 0.13}] \
    [expr {$floor_y + 0.2}]

# ------------------------------------------------------------------------------
# Source resistors
# ------------------------------------------------------------------------------

set ring_x        7.7       ;# centre line of the substrate ring sides
set strip_half    [expr {($strip_length - 0.16) / 2.0 + 2.16}]
set mid_y(p)      [expr {$floor_y + 0.85}]
set mid_y(n)      [expr {$mid_y(p) + 0.6}]
set resistor_y    [expr {($resistor_split ? $mid_y(n) + 0.55 : $floor_y + 0.9) + $strip_half}]
set resistor_top  [expr {$resistor_y + $strip_half}]
set pad_bottom    [expr {$resistor_y - $strip_half + 0.03}]
set pad_top       [expr {$resistor_top - 0.03}]
set top_vss_y     [expr {$resistor_top + 0.4}]

place $resistor_cell 0 $resistor_y

# Strips from the left: dummy, then R1 and R2 alternating, then dummy. A split
# resistor runs down its outer strip and up its inner one, which ends on vss.
set last_strip [expr {$strip_count - 1}]
for {set i 0} {$i < $strip_count} {incr i} {
    set strip_x($i) [expr {($i - $last_strip / 2.0) * $strip_pitch}]
}
if {$resistor_split} {
    set source_strip(p) 1
    set source_strip(n) 4
    foreach {i net} {1 p 3 p 2 n 4 n} {
        rect metal1 [expr {$strip_x($i) - 0.13}] [expr {$mid_y($net) - 0.2}] \
            [expr {$strip_x($i) + 0.13}] [expr {$pad_bottom + 0.3}]
        via1 $strip_x($i) $mid_y($net)
    }
    rect metal2 [expr {$strip_x(1) - 0.19}] [expr {$mid_y(p) - 0.15}] \
        [expr {$strip_x(3) + 0.19}] [expr {$mid_y(p) + 0.15}]
    rect metal2 [expr {$strip_x(2) - 0.19}] [expr {$mid_y(n) - 0.15}] \
        [expr {$strip_x(4) + 0.19}] [expr {$mid_y(n) + 0.15}]
    rect metal1 [expr {$strip_x(2) - 0.125}] [expr {$pad_top - 0.3}] \
        [expr {$strip_x(3) + 0.125}] $pad_top
    rect metal1 -0.13 [expr {$pad_top - 0.3}] 0.13 [expr {$top_vss_y + 0.2}]
    via1 0 $top_vss_y
} else {
    set source_strip(p) 1
    set source_strip(n) 2
    pair metal1 [expr {$strip_x(1) - 0.13}] [expr {$floor_y - 0.1}] \
        [expr {$strip_x(1) + 0.13}] [expr {$pad_bottom + 0.3}]
}

# Dummy strips on vss at both ends
pair metal1 [expr {$strip_x($last_strip) - 0.13}] [expr {$floor_y - 0.1}] \
    [expr {$strip_x($last_strip) + 0.13}] [expr {$pad_bottom + 0.3}]
pair metal1 [expr {$strip_x($last_strip) - 0.13}] [expr {$pad_top - 0.3}] \
    [expr {$strip_x($last_strip) + 0.13}] [expr {$top_vss_y + 0.2}]
pair_via via1 $strip_x($last_strip) $top_vss_y
pair metal2 [expr {-$ring_x}] [expr {$top_vss_y - 0.15}] [expr {$ring_x}] \
    [expr {$top_vss_y + 0.15}]
pair_via via1 [expr {-$ring_x}] $top_vss_y

# ------------------------------------------------------------------------------
# Memory transistors and cascodes
# ------------------------------------------------------------------------------

set t_bus(sp)     [expr {$resistor_top + 1.15}]
set t_bus(sn)     [expr {$t_bus(sp) + 0.6}]
set t_bus(gp)     [expr {$t_bus(sn) + 0.6}]
set t_bus(gn)     [expr {$t_bus(gp) + 0.6}]
set memory_y      [expr {$t_bus(gn) + 0.15 + 0.5 + 2.235}]
set t_bus(mp)     [expr {$memory_y + 2.7}]
set t_bus(mn)     [expr {$t_bus(mp) + 0.6}]
set cascode_y     [expr {$memory_y + 5.9}]
set t_bus(vnc)    [expr {$cascode_y + 2.85}]
set t_bus(dp)     [expr {$t_bus(vnc) + 0.6}]
set t_bus(dn)     [expr {$t_bus(dp) + 0.6}]
set ring_top      [expr {$t_bus(dn) + 0.95}]

# Column centres from the left: dummy, T1, T2, T1, T2, dummy
set column_x  [list [expr {-2.5 * $finger_pitch}] [expr {-1.5 * $finger_pitch}] \
                   [expr {-0.5 * $finger_pitch}] [expr {0.5 * $finger_pitch}] \
                   [expr {1.5 * $finger_pitch}] [expr {2.5 * $finger_pitch}]]
set column_net {d p n p n d}

foreach xc $column_x {
    place $memory_cell $xc $memory_y
    place $cascode_cell $xc $cascode_y
}

foreach xc $column_x net $column_net {
    set outer [expr {$xc < 0 ? -1.0 : 1.0}]
    if {$net eq "d"} {
        rect metal1 [expr {$xc - 0.92}] [expr {$memory_y - 2.235}] \
            [expr {$xc + 0.92}] [expr {$memory_y - 1.745}]
        rect metal1 [expr {$xc - 0.51}] [expr {$cascode_y + 1.745}] \
            [expr {$xc + 0.51}] [expr {$cascode_y + 2.235}]
        rect metal1 [expr {$xc}] [expr {$memory_y - 2.235}] [expr {$outer * $ring_x}] \
            [expr {$memory_y - 1.745}]
        rect metal1 [expr {$xc}] [expr {$cascode_y + 1.745}] [expr {$outer * $ring_x}] \
            [expr {$cascode_y + 2.235}]
        continue
    }

    # Source down to the source bus
    set source_x [expr {$xc + $outer * 0.78}]
    rect metal1 [expr {$source_x - 0.14}] [expr {$t_bus(s$net) - 0.2}] \
        [expr {$source_x + 0.14}] [expr {$memory_y - 1.6}]
    via1 $source_x $t_bus(s$net)
    lappend t_reach(s$net) $source_x

    # Gate down to the gate bus
    rect metal1 [expr {$xc - 0.15}] [expr {$t_bus(g$net) - 0.2}] \
        [expr {$xc + 0.15}] [expr {$memory_y - 2.1}]
    via1 $xc $t_bus(g$net)
    lappend t_reach(g$net) $xc

    # Drain to cascode source
    set link_x [expr {$xc - $outer * 0.52}]
    rect metal1 [expr {$link_x - 0.24}] [expr {$memory_y + 2.0}] \
        [expr {$link_x + 0.24}] [expr {$cascode_y - 2.0}]
    via1 $link_x $t_bus(m$net)
    lappend t_reach(m$net) $link_x

    # Cascode gate and drain up
    rect metal1 [expr {$xc - 0.15}] [expr {$cascode_y + 2.1}] \
        [expr {$xc + 0.15}] [expr {$t_bus(vnc) + 0.2}]
    via1 $xc $t_bus(vnc)
    lappend t_reach(vnc) $xc
    set drain_x [expr {$xc + $outer * 0.51}]
    rect metal1 [expr {$drain_x - 0.14}] [expr {$cascode_y + 1.7}] \
        [expr {$drain_x + 0.14}] [expr {$t_bus(d$net) + 0.2}]
    via1 $drain_x $t_bus(d$net)
    lappend t_reach(d$net) $drain_x
}

# Source resistors reach up to their source buses.
foreach net {p n} {
    set x $strip_x($source_strip($net))
    rect metal1 [expr {$x - 0.13}] [expr {$pad_top - 0.3}] [expr {$x + 0.13}] \
        [expr {$t_bus(s$net) + 0.2}]
    via1 $x $t_bus(s$net)
}

lappend t_reach(gp) $gate_spine_x
lappend t_reach(gn) [expr {-$gate_spine_x}]
lappend t_reach(dp) $dp_riser_x
lappend t_reach(dn) [expr {-$dp_riser_x}]
foreach net {sp sn gp gn mp mn vnc dp dn} {
    set low [tcl::mathfunc::min {*}$t_reach($net)]
    set high [tcl::mathfunc::max {*}$t_reach($net)]
    rect metal2 [expr {$low - 0.19}] [expr {$t_bus($net) - 0.15}] \
        [expr {$high + 0.19}] [expr {$t_bus($net) + 0.15}]
}
foreach {side net} {1 p -1 n} {
    via2 [expr {$side * $gate_spine_x}] $t_bus(g$net)
    via3 [expr {$side * $gate_spine_x}] $t_bus(g$net)
    via2 [expr {$side * $dp_riser_x}] $t_bus(d$net)
    rect metal3 [expr {$side * $dp_riser_x - 0.2}] [expr {$dp_y - 0.25}] \
        [expr {$side * $dp_riser_x + 0.2}] [expr {$t_bus(d$net) + 0.25}]
}

# Substrate ring around the transistors and resistors
tap_strip [expr {-$ring_x - 0.2}] [expr {$floor_y - 0.2}] [expr {$ring_x + 0.2}] \
    [expr {$floor_y + 0.2}]
tap_strip [expr {-$ring_x - 0.2}] [expr {$ring_top - 0.4}] [expr {$ring_x + 0.2}] $ring_top

# The ring top also carries metal2, between the drain buses and the X buses.
rect metal2 [expr {-$ring_x - 0.2}] [expr {$ring_top - 0.4}] [expr {$ring_x + 0.2}] $ring_top
foreach x {-6.0 -3.0 3.0 6.0} {
    via1 $x [expr {$ring_top - 0.2}]
}
pair psd [expr {-$ring_x - 0.2}] [expr {$floor_y - 0.2}] [expr {-$ring_x + 0.2}] $ring_top
foreach side {-1 1} {
    set x [expr {$side * $ring_x}]
    tap_strip [expr {$x - 0.2}] [expr {$floor_y + 0.6}] [expr {$x + 0.2}] [expr {$ring_top - 1.0}]
    rect li [expr {$x - 0.165}] $floor_y [expr {$x + 0.165}] [expr {$ring_top - 0.2}]
    rect metal1 [expr {$x - 0.145}] $floor_y [expr {$x + 0.145}] [expr {$ring_top - 0.2}]
}

# vss floor under the resistors, down to the bottom rail
pair metal2 [expr {$vss_inner_x - 0.25}] [expr {$floor_y - 0.2}] 0 [expr {$floor_y + 0.2}]
foreach x [list $ptap_x -3.5] {
    pair_via via1 $x $floor_y
}
pair metal3 [expr {$vss_inner_x - 0.2}] [expr {$rail_y - 0.25}] [expr {$vss_inner_x + 0.2}] \
    [expr {$floor_y + 0.25}]
pair_via via2 $vss_inner_x $floor_y
pair_via via2 $vss_inner_x $rail_y

# ------------------------------------------------------------------------------
# Capacitor arrays
# ------------------------------------------------------------------------------

set array_columns [expr {max($c1_columns, $c3_columns)}]
set array_edge    [expr {$array_columns * $cap_pitch_x + 4.16}]
set upper_x(vss)  [expr {-($array_edge + 1.3)}]
set upper_x(yp)   [expr {-($array_edge + 2.8)}]

set jog_y(yp)     [expr {$ring_top + 0.6}]
set jog_y(vss)    [expr {$ring_top + 2.0}]
set x_bus(xn)     [expr {$ring_top + 2.85}]
set x_bus(xp)     [expr {$ring_top + 4.05}]
set c1_bottom     [expr {$ring_top + 5.8}]
set g_floor       [expr {$c1_bottom + ($c1_rows - 1) * $cap_pitch_y + 5.0}]
set g_bus(gp)     [expr {$g_floor + 0.9}]
set g_bus(gn)     [expr {$g_floor + 5.7}]
set shield_y      [expr {$g_floor + 3.3}]
set c3_centre     [expr {$g_floor + 9.1}]
set y_bus(yp)     [expr {$g_floor + 12.75}]
set y_bus(yn)     [expr {$g_floor + 13.35}]
set top_edge      [expr {$g_floor + 14.1}]

# One unit: capm centre (cx, cy). Units left of the axis are flipped so that
# the bottom-plate contact always faces outwards.
proc cap_unit {cell cx cy} {
    if {$cx > 0} {
        place $cell [expr {$cx + 0.73}] $cy
    } else {
        place $cell [expr {$cx - 0.73}] $cy h
    }
}

# Every column: stacked units on one bottom plate, a plate stub down to its
# bus, and one narrow top-plate strip that joins the units and runs on into the
# gate channel. The strip is kept narrow because over the gaps it only adds
# gate-to-plate capacitance.
set g_reach(gp) [list $gate_spine_x]
set g_reach(gn) [list [expr {-$gate_spine_x}]]
set x_reach(xp) [list [expr {$trunk_x(xp) + 0.06}]]
set x_reach(xn) [list [expr {-$trunk_x(xp) - 0.06}]]
set y_reach(yp) [list [expr {$upper_x(yp) + 0.06}]]
set y_reach(yn) [list [expr {-$upper_x(yp) - 0.06}]]

proc cap_column {array cx side_net height {inner 1}} {
    global inner_cap_cell outer_cap_cell cap_pitch_y c1_bottom g_bus x_bus y_bus c3_centre
    global g_reach x_reach y_reach
    set outer [expr {$cx > 0 ? 1.0 : -1.0}]
    if {$array eq "c1"} {
        set first_y [expr {$c1_bottom + 2.5}]
    } else {
        set first_y $c3_centre
    }
    set last_y [expr {$first_y + ($height - 1) * $cap_pitch_y}]
    for {set row 0} {$row < $height} {incr row} {
        cap_unit [expr {$inner ? $inner_cap_cell : $outer_cap_cell}] $cx \
            [expr {$first_y + $row * $cap_pitch_y}]
    }
    if {$height > 1} {
        rect metal3 [expr {$cx - $outer * 2.7}] [expr {$first_y - 2.7}] \
            [expr {$cx + $outer * 4.16}] [expr {$last_y + 2.7}]
    }
    set g_net "g$side_net"
    if {$array eq "c1"} {
        set x_net "x$side_net"
        rect metal3 [expr {$cx - 0.5}] [expr {$x_bus($x_net) - 0.25}] \
            [expr {$cx + 0.5}] [expr {$first_y - 2.5}]
        via2 $cx $x_bus($x_net)
        lappend x_reach($x_net) $cx
        set stub_x [expr {$cx - $outer * 2.07}]
        rect metal4 [expr {$stub_x - 0.3}] [expr {$first_y}] \
            [expr {$stub_x + 0.3}] [expr {$last_y + 2.0}]
        rect metal4 [expr {$stub_x - 0.25}] [expr {$last_y + 2.0}] \
            [expr {$stub_x + 0.25}] $g_bus($g_net)
    } else {
        set y_net "y$side_net"
        rect metal3 [expr {$cx - 0.5}] [expr {$last_y + 2.5}] \
            [expr {$cx + 0.5}] [expr {$y_bus($y_net) + 0.25}]
        via2 $cx $y_bus($y_net)
        lappend y_reach($y_net) $cx
        set stub_x [expr {$cx + ($inner ? -1 : 1) * $outer * 2.07}]
        rect metal4 [expr {$stub_x - 0.25}] $g_bus($g_net) \
            [expr {$stub_x + 0.25}] [expr {$first_y - 2.0}]
    }
    via4 $stub_x $g_bus($g_net)
    lappend g_reach($g_net) $stub_x
}

for {set k 1} {$k <= $c1_columns} {incr k} {
    set x [expr {$k * $cap_pitch_x * [lindex $c1_sides [expr {$k - 1}]]}]
    set height [lindex $c1_heights [expr {$k - 1}]]
    cap_column c1 $x p $height
    cap_column c1 [expr {-$x}] n $height
}
# A C3 column whose C1 column below belongs to the same side shares its strip
# position, which shortens the gate buses. Otherwise it takes the outer edge.
for {set k 1} {$k <= $c3_columns} {incr k} {
    set side [lindex $c3_sides [expr {$k - 1}]]
    set x [expr {$k * $cap_pitch_x * $side}]
    set shared [expr {$k <= $c1_columns && [lindex $c1_sides [expr {$k - 1}]] == $side}]
    cap_column c3 $x p 1 $shared
    cap_column c3 [expr {-$x}] n 1 $shared
}

# Bottom-plate and top-plate buses
foreach net {xp xn} {
    set low [tcl::mathfunc::min {*}$x_reach($net)]
    set high [tcl::mathfunc::max {*}$x_reach($net)]
    rect metal2 [expr {$low - 0.25}] [expr {$x_bus($net) - 0.15}] [expr {$high + 0.25}] \
        [expr {$x_bus($net) + 0.15}]
}
foreach net {yp yn} {
    set low [tcl::mathfunc::min {*}$y_reach($net)]
    set high [tcl::mathfunc::max {*}$y_reach($net)]
    rect metal2 [expr {$low - 0.25}] [expr {$y_bus($net) - 0.15}] [expr {$high + 0.25}] \
        [expr {$y_bus($net) + 0.15}]
}
foreach net {gp gn} {
    set low [tcl::mathfunc::min {*}$g_reach($net)]
    set high [tcl::mathfunc::max {*}$g_reach($net)]
    rect metal5 [expr {$low - 0.8}] [expr {$g_bus($net) - 0.8}] [expr {$high + 0.8}] \
        [expr {$g_bus($net) + 0.8}]
}

# vss shield between the X and Y arrays
rect metal3 [expr {$upper_x(vss) - 0.25}] [expr {$shield_y - 0.25}] \
    [expr {-$upper_x(vss) + 0.25}] [expr {$shield_y + 0.25}]

# Gate spines, one each side of the axis, with vss between them
rect metal4 -0.25 [expr {$floor_y - 0.25}] 0.25 [expr {$shield_y + 0.25}]
via2 0 $floor_y
via3 0 $floor_y
via3 0 $shield_y
foreach {side net} {-1 p 1 n} {
    set x [expr {-$side * $gate_spine_x}]
    rect metal4 [expr {$x - 0.25}] [expr {$gate_y - 0.25}] [expr {$x + 0.25}] \
        [expr {$g_bus(g$net) + 0.65}]
    via4 $x $g_bus(g$net)
}

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------

# Y trunks run down the outer edges, jog inwards under the X buses and drop
# to the switch row. A vss trunk follows the same path on the inner side, so
# that a ground conductor stays between X and Y all the way.
foreach {side y_net} {-1 yp 1 yn} {
    set ground_x [expr {-$side * $upper_x(vss)}]
    set plate_x [expr {-$side * $upper_x(yp)}]
    rect metal4 [expr {$ground_x - 0.25}] [expr {$jog_y(vss) - 0.25}] \
        [expr {$ground_x + 0.25}] [expr {$shield_y + 0.25}]
    via3 $ground_x $shield_y
    via3 $ground_x $jog_y(vss)
    rect metal4 [expr {$plate_x - 0.25}] [expr {$jog_y(yp) - 0.25}] [expr {$plate_x + 0.25}] \
        $y_bus($y_net)
    via3 $plate_x $y_bus($y_net)
    via2 $plate_x $y_bus($y_net)
    via3 $plate_x $jog_y(yp)
}
foreach net {vss yp} {
    pair metal3 [expr {$upper_x($net) - 0.25}] [expr {$jog_y($net) - 0.2}] \
        [expr {$trunk_x($net) + 0.2}] [expr {$jog_y($net) + 0.2}]
}
pair metal3 [expr {$trunk_x(yp) - 0.2}] [expr {$bus_y(yp) - 0.25}] \
    [expr {$trunk_x(yp) + 0.2}] [expr {$jog_y(yp) + 0.2}]
pair metal3 [expr {$trunk_x(vss) - 0.2}] [expr {$rail_y - 0.25}] \
    [expr {$trunk_x(vss) + 0.2}] [expr {$jog_y(vss) + 0.2}]
pair_via via2 $trunk_x(vss) $rail_y
foreach {side net} {1 p -1 n} {
    set x [expr {$side * $trunk_x(xp)}]
    rect metal3 [expr {$x - 0.2}] [expr {$bus_y(xp) - 0.25}] [expr {$x + 0.2}] \
        [expr {$x_bus(x$net) + 0.25}]
    via2 $x $x_bus(x$net)
}

# Bottom vss rail
pair metal2 [expr {$trunk_x(vss) - 0.25}] [expr {$rail_y - 0.25}] -1.0 [expr {$rail_y + 0.25}]
tap_strip [expr {$vss_inner_x - 1.0}] [expr {$rail_y - 0.2}] -1.2 [expr {$rail_y + 0.2}]
tap_strip 1.2 [expr {$rail_y - 0.2}] [expr {-$vss_inner_x + 1.0}] [expr {$rail_y + 0.2}]
foreach x [list [expr {$vss_inner_x - 0.5}] -6.0 -2.0] {
    pair_via via1 $x $rail_y
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

set middle_y [expr {($floor_y + $resistor_y) / 2.0}]
set x_left   [tcl::mathfunc::min {*}$x_reach(xp)]
set y_left   [tcl::mathfunc::min {*}$y_reach(yp)]

rect metal2 -0.5 [expr {$top_edge - 0.4}] 0.5 $top_edge
pin vdd    metal2 -0.5 [expr {$top_edge - 0.4}] 0.5 $top_edge
pin vss    metal2 [expr {$trunk_x(vss) - 0.2}] [expr {$rail_y - 0.2}] \
    [expr {$trunk_x(vss) + 0.8}] [expr {$rail_y + 0.2}]
pin dp     metal3 [expr {$dp_riser_x - 0.2}] [expr {$middle_y - 0.2}] \
    [expr {$dp_riser_x + 0.2}] [expr {$middle_y + 0.2}]
pin dn     metal3 [expr {-$dp_riser_x - 0.2}] [expr {$middle_y - 0.2}] \
    [expr {-$dp_riser_x + 0.2}] [expr {$middle_y + 0.2}]
pin outp   metal4 $outp_end [expr {$outp_y - 0.2}] [expr {$outp_end + 0.4}] \
    [expr {$outp_y + 0.2}]
pin outn   metal4 [expr {-$outp_end - 0.4}] [expr {$outp_y - 0.2}] [expr {-$outp_end}] \
    [expr {$outp_y + 0.2}]
pin xp     metal2 [expr {$x_left - 0.25}] [expr {$x_bus(xp) - 0.15}] [expr {$x_left + 0.25}] \
    [expr {$x_bus(xp) + 0.15}]
pin xn     metal2 [expr {-$x_left - 0.25}] [expr {$x_bus(xn) - 0.15}] [expr {-$x_left + 0.25}] \
    [expr {$x_bus(xn) + 0.15}]
pin yp     metal2 [expr {$y_left - 0.25}] [expr {$y_bus(yp) - 0.15}] [expr {$y_left + 0.25}] \
    [expr {$y_bus(yp) + 0.15}]
pin yn     metal2 [expr {-$y_left - 0.25}] [expr {$y_bus(yn) - 0.15}] [expr {-$y_left + 0.25}] \
    [expr {$y_bus(yn) + 0.15}]
pin vnc    metal2 -0.2 [expr {$t_bus(vnc) - 0.15}] 0.2 [expr {$t_bus(vnc) + 0.15}]
pin phs_b  metal1 -0.15 0 0.15 0.2
pin phe    metal3 -0.2 0 0.2 0.2
pin phh_b  metal4 -0.25 0 0.25 0.2
pin phe_b  metal2 -0.15 0 0.15 0.2

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "kh_core bounding box: [box values]"
file mkdir [file dirname $output_gds]
gds write $output_gds
quit -noprompt
