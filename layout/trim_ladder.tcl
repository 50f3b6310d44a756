# ------------------------------------------------------------------------------
# trim_ladder.tcl   Magic layout of the PTAT gain ladder
# ------------------------------------------------------------------------------
#
# Usage: magic -dnull -noconsole -rcfile sky130A.magicrc trim_ladder.tcl
# Writes trim_ladder.gds into the working folder.

units microns
snap internal
drc off

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

set unit_length       10.85
set adjust_length     2.36
set step_length       2.4
set unit_count        25
set step_count        31
set r1_count          4

set switch_n_width    1.0
set switch_p_width    2.0
set inverter_n_width  0.42
set inverter_p_width  0.84

# resistor array
set pitch             1.17     ;# segment pitch of the generator's nx arrays
set head              2.08     ;# poly beyond the body at each end
set ring_gap          0.9      ;# poly to guard ring
set ring_width        0.41
set wire_width        0.2

# tap selector, offsets from the column's join line
set column_pitch      9.52
set vss_offset        0.7
set far_n_offset      1.5
set near_n_offset     2.05
set n_offset          2.96
set middle_offset     4.235
set p_offset          4.51
set near_p_offset     7.42
set far_p_offset      7.97
set vdd_offset        8.77
set gate_reach        0.36     ;# diffusion edge to gate contact centre
set line_width        0.26
set drain_offset      0.22     ;# row centre to source and drain lines

# tap filter
set cap_size          100.0
set cap_margin        1.2      ;# cell edge to the MIM, room for the node a via
set island_gap        1.6      ;# MIM to the metal 3 island of vtap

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

# box of half sizes around a centre
proc patch {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Magic draws a via with its minimum enclosure. The pads are 0.32 along the
# wire that they end and 0.26 across it, so that lines 0.44 apart keep their
# spacing.
proc via1 {x y {m1 h} {m2 h}} {
    patch via1 $x $y 0.13 0.13
    if {$m1 eq "h"} { patch m1 $x $y 0.16 0.13 } else { patch m1 $x $y 0.13 0.16 }
    if {$m2 eq "h"} { patch m2 $x $y 0.16 0.13 } else { patch m2 $x $y 0.13 0.16 }
}

proc mcon {x y {m1 h}} {
    patch li $x $y 0.085 0.085
    patch mcon $x $y 0.085 0.085
    if {$m1 eq "h"} { patch m1 $x $y 0.145 0.115 } else { patch m1 $x $y 0.115 0.145 }
}

proc via2 {x y} {
    patch m2 $x $y 0.2 0.2
    patch via2 $x $y 0.14 0.14
    patch m3 $x $y 0.2 0.2
}

proc via3 {x y} {
    patch m3 $x $y 0.2 0.2
    patch via3 $x $y 0.16 0.16
    patch m4 $x $y 0.2 0.2
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Resistor segments
# ------------------------------------------------------------------------------

# Each length is one generator cell, placed turned so that the segments lie
# along x and stack in y.
proc segment_cell {name length} {
    units internal
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
        [list w 0.69 l $length guard 0]]
    set parameters [sky130::sky130_fd_pr__res_high_po_0p69_check $parameters]
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p69_draw $parameters
    units microns
}

segment_cell trim_ladder_unit $unit_length
segment_cell trim_ladder_adjust $adjust_length
segment_cell trim_ladder_step $step_length

load trim_ladder
units microns
snap internal

proc place {cell x y} {
    getcell $cell 90 child 0 0 parent [grid $x] [grid $y]
}

# ------------------------------------------------------------------------------
# Array floorplan
# ------------------------------------------------------------------------------

# Rows count down from the top dummies, which line up in both stacks.
proc row_y {row} {
    global pitch
    return [expr {-$row * $pitch}]
}

set unit_half [expr {$unit_length / 2.0 + $head}]
set step_half [expr {$step_length / 2.0 + $head}]

set unit_x  [expr {1.6 + $ring_width + $ring_gap + $unit_half}]
set step_x  [expr {$unit_x + $unit_half + 2 * $ring_gap + $ring_width + $step_half}]

# strap tracks, A outside B at both ends of either stack
set unit_track(left,A)  [expr {$unit_x - $unit_length / 2.0 - 1.5}]
set unit_track(left,B)  [expr {$unit_x - $unit_length / 2.0 - 0.5}]
set unit_track(right,B) [expr {$unit_x + $unit_length / 2.0 + 0.5}]
set unit_track(right,A) [expr {$unit_x + $unit_length / 2.0 + 1.5}]
set step_track(left,A)  [expr {$step_x - $step_length / 2.0 - 1.5}]
set step_track(left,B)  [expr {$step_x - $step_length / 2.0 - 0.5}]
set step_track(right,B) [expr {$step_x + $step_length / 2.0 + 0.5}]
set step_track(right,A) [expr {$step_x + $step_length / 2.0 + 1.5}]

# Unit stack, from the bottom: dummy, R2 and R2b alternating, R1 at the
# centre, R2b and R2 alternating, dummy.
set unit_rows [expr {2 * $unit_count + $r1_count + 2}]
set unit_kind {}
for {set j 0} {$j < $unit_rows} {incr j} {
    if {$j == 0 || $j == $unit_rows - 1} {
        set kind D
    } elseif {$j <= $unit_count} {
        set kind [expr {$j % 2 ? "A" : "B"}]
    } elseif {$j <= $unit_count + $r1_count} {
        set kind R
    } else {
        set kind [expr {$j % 2 ? "A" : "B"}]
    }
    lappend unit_kind $kind
}

# unit chains as rows, in series order
set chain(A) {}
set chain(B) {}
set chain(R) {}
for {set j 1} {$j < $unit_rows - 1} {incr j} {
    lappend chain([lindex $unit_kind $j]) [expr {$unit_rows - 1 - $j}]
}
# R1 from b, the end nearer the first R2b unit, to c
foreach kind {A B R} {
    if {[llength $chain($kind)] != ($kind eq "R" ? $r1_count : $unit_count)} {
        error "unit chain $kind has [llength $chain($kind)] segments"
    }
}

# Step stack, from the top: dummy, R2b and R2 segments alternating from the
# adjust pair on, dummy.
set step_rows [expr {2 * ($step_count + 1) + 2}]

# ------------------------------------------------------------------------------
# Resistor segments and their straps
# ------------------------------------------------------------------------------

for {set row 0} {$row < $unit_rows} {incr row} {
    place trim_ladder_unit $unit_x [row_y $row]
}
for {set row 0} {$row < $step_rows} {incr row} {
    if {$row == 1 || $row == 2} {
        place trim_ladder_adjust $step_x [row_y $row]
    } else {
        place trim_ladder_step $step_x [row_y $row]
    }
}

# Straps are metal 2 on the tracks, one via on each end pad.
set strap_spans {}
proc strap {x row1 row2} {
    global strap_spans
    set y1 [row_y $row1]
    set y2 [row_y $row2]
    via1 $x $y1 v v
    via1 $x $y2 v v
    vwire m2 $x [expr {min($y1, $y2) - 0.16}] [expr {max($y1, $y2) + 0.16}] 0.26
    foreach {other low high} $strap_spans {
        if {abs($other - $x) < 0.5 && min($row1, $row2) <= $high && max($row1, $row2) >= $low} {
            error "straps overlap at x $x, rows $row1 and $row2"
        }
    }
    lappend strap_spans $x [expr {min($row1, $row2)}] [expr {max($row1, $row2)}]
}

# A chain's first segment enters at first_side, and the joints alternate
# between the ends after it. Returns the side of the free end of the last one.
proc serpentine {rows first_side tracks} {
    upvar $tracks track
    set side [expr {$first_side eq "left" ? "right" : "left"}]
    for {set i 0} {$i < [llength $rows] - 1} {incr i} {
        strap $track($side) [lindex $rows $i] [lindex $rows [expr {$i + 1}]]
        set side [expr {$side eq "left" ? "right" : "left"}]
    }
    return $side
}

foreach side {left right} {
    set unit_a_track($side) $unit_track($side,A)
    set unit_b_track($side) $unit_track($side,B)
    set step_a_track($side) $step_track($side,A)
    set step_b_track($side) $step_track($side,B)
}
# R1 takes the B track on the right and the A track on the left, where the
# R2 and R2b joints around it leave room.
set r1_track(right) $unit_track(right,B)
set r1_track(left)  $unit_track(left,A)

if {[serpentine $chain(A) left unit_a_track] ne "right"} { error "R2 units end on the left" }
if {[serpentine $chain(B) left unit_b_track] ne "right"} { error "R2b units end on the left" }
if {[serpentine $chain(R) left r1_track] ne "left"} { error "R1 ends on the right" }

set step_a_rows {}
set step_b_rows {}
for {set k 0} {$k <= $step_count} {incr k} {
    lappend step_a_rows [expr {2 * $k + 2}]
    lappend step_b_rows [expr {2 * $k + 1}]
}
if {[serpentine $step_a_rows left step_a_track] ne "left"} { error "R2 steps end on the right" }
if {[serpentine $step_b_rows left step_b_track] ne "left"} { error "R2b steps end on the right" }

# pad edges
set unit_left_pad  [expr {$unit_x - $unit_half + 0.03}]
set unit_right_pad [expr {$unit_x + $unit_half - 0.03}]
set step_left_pad  [expr {$step_x - $step_half + 0.03}]
set step_right_pad [expr {$step_x + $step_half - 0.03}]

# R2 and R2b units into their adjust segments, straight across
foreach row {1 2} {
    hwire m1 [expr {$unit_right_pad - 1.0}] [expr {$step_left_pad + 1.0}] [row_y $row] 0.26
}

# ------------------------------------------------------------------------------
# Guard ring and dummies
# ------------------------------------------------------------------------------

set ring_left   [expr {$unit_x - $unit_half - $ring_gap - $ring_width}]
set ring_middle [expr {$unit_x + $unit_half + $ring_gap}]
set ring_right  [expr {$step_x + $step_half + $ring_gap}]
set ring_top    [expr {[row_y 0] + 0.345 + $ring_gap}]
set ring_bottom [expr {[row_y [expr {$step_rows - 1}]] - 0.345 - $ring_gap - $ring_width}]
set ring_unit   [expr {[row_y [expr {$unit_rows - 1}]] - 0.345 - $ring_gap - $ring_width}]
set ring_far    [expr {$ring_right + $ring_width}]

proc ring_leg {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$x2 - $x1 < $y2 - $y1} {
        set x [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    } else {
        set y [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    }
}

set ring_top_outer [expr {$ring_top + $ring_width}]
ring_leg $ring_left $ring_top $ring_far $ring_top_outer
ring_leg $ring_left $ring_bottom $ring_far [expr {$ring_bottom + $ring_width}]
ring_leg $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top_outer
ring_leg $ring_middle $ring_bottom [expr {$ring_middle + $ring_width}] $ring_top_outer
ring_leg $ring_right $ring_bottom $ring_far $ring_top_outer
ring_leg $ring_left $ring_unit [expr {$ring_middle + $ring_width}] [expr {$ring_unit + $ring_width}]

# Dummies have both ends on the ring.
proc dummy_ends {x_left x_right row ring_y} {
    set y [row_y $row]
    foreach x [list $x_left $x_right] {
        rect li [expr {$x - 0.4}] $y [expr {$x + 0.4}] $ring_y
    }
}
set unit_pad_left_mid  [expr {$unit_x - $unit_half + 1.08}]
set unit_pad_right_mid [expr {$unit_x + $unit_half - 1.08}]
set step_pad_left_mid  [expr {$step_x - $step_half + 1.08}]
set step_pad_right_mid [expr {$step_x + $step_half - 1.08}]
dummy_ends $unit_pad_left_mid $unit_pad_right_mid 0 [expr {$ring_top + 0.1}]
dummy_ends $unit_pad_left_mid $unit_pad_right_mid [expr {$unit_rows - 1}] [expr {$ring_unit + $ring_width - 0.1}]
dummy_ends $step_pad_left_mid $step_pad_right_mid 0 [expr {$ring_top + 0.1}]
dummy_ends $step_pad_left_mid $step_pad_right_mid [expr {$step_rows - 1}] [expr {$ring_bottom + $ring_width - 0.1}]

# ------------------------------------------------------------------------------
# Tap selector
# ------------------------------------------------------------------------------

set column_x(0) [expr {$ring_far + 0.6}]
for {set level 1} {$level <= 5} {incr level} {
    set column_x($level) [expr {$column_x(0) + $level * $column_pitch}]
}

# Row centres: level 0 follows the taps, each later row sits midway between
# the two rows that feed it.
proc tap_y {k} {
    global pitch
    return [expr {-(2 * $k + 2.5) * $pitch}]
}
for {set k 0} {$k < 32} {incr k} {
    set row_centre(0,$k) [expr {[tap_y $k] + $drain_offset}]
}
for {set level 1} {$level <= 5} {incr level} {
    for {set k 0} {$k < (32 >> $level)} {incr k} {
        set row_centre($level,$k) [expr {($row_centre([expr {$level - 1}],[expr {2 * $k}]) \
            + $row_centre([expr {$level - 1}],[expr {2 * $k + 1}])) / 2.0}]
    }
}
set inverter_y [expr {$row_centre(0,31) - 2 * $pitch}]
set column_top [expr {$row_centre(0,0) + 0.8}]
set trim_bus_y [expr {$inverter_y - 0.95}]
set vdd_bus_y  [expr {$inverter_y - 1.55}]
set vss_bus_y  [expr {$inverter_y - 2.15}]

# One MOSFET with its gate along x. Source below the gate, drain above it.
# The gate contact sits at the end that faces the select lines.
proc mosfet {type x0 width yc gate_side} {
    global gate_reach
    set x1 [expr {$x0 + $width}]
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact   [expr {$type eq "n" ? "ndc" : "pdc"}]
    rect $diffusion $x0 [expr {$yc - 0.365}] $x1 [expr {$yc + 0.365}]
    foreach sign {-1 1} {
        set y1 [expr {$yc + $sign * 0.135}]
        set y2 [expr {$yc + $sign * 0.305}]
        rect li $x0 $y1 $x1 $y2
        rect $contact [expr {$x0 + 0.08}] $y1 [expr {$x1 - 0.08}] $y2
        rect mcon [expr {$x0 + 0.08}] $y1 [expr {$x1 - 0.08}] $y2
        rect m1 $x0 [expr {$yc + $sign * 0.09}] $x1 [expr {$yc + $sign * 0.35}]
    }
    if {$gate_side eq "left"} {
        set gate_x [expr {$x0 - $gate_reach}]
        rect poly [expr {$gate_x - 0.135}] [expr {$yc - 0.075}] [expr {$x1 + 0.13}] [expr {$yc + 0.075}]
    } else {
        set gate_x [expr {$x1 + $gate_reach}]
        rect poly [expr {$x0 - 0.13}] [expr {$yc - 0.075}] [expr {$gate_x + 0.135}] [expr {$yc + 0.075}]
    }
    patch poly $gate_x $yc 0.135 0.165
    patch pc $gate_x $yc 0.085 0.085
    patch li $gate_x $yc 0.175 0.085
    return $gate_x
}

# Gate to a select line: metal 1 to the line next to it, local interconnect
# under that line to the one beyond.
proc gate_to_line {gate_x yc line_x near} {
    if {$near} {
        patch mcon $gate_x $yc 0.085 0.085
        patch m1 $gate_x $yc 0.145 0.115
        rect m1 $gate_x [expr {$yc - 0.115}] $line_x [expr {$yc + 0.115}]
    } else {
        rect li $gate_x [expr {$yc - 0.085}] $line_x [expr {$yc + 0.085}]
        mcon $line_x $yc
    }
}

proc transmission_gate {level k} {
    global column_x row_centre switch_n_width switch_p_width drain_offset
    global n_offset p_offset middle_offset
    global near_n_offset far_n_offset near_p_offset far_p_offset
    set x $column_x($level)
    set yc $row_centre($level,$k)
    set xn [expr {$x + $n_offset}]
    set xp [expr {$x + $p_offset}]
    set gate_n [mosfet n $xn $switch_n_width $yc left]
    set gate_p [mosfet p $xp $switch_p_width $yc right]

    # Even rows pass while the bit is low: NMOS on trim_b, PMOS on trim.
    set even [expr {$k % 2 == 0}]
    gate_to_line $gate_n $yc [expr {$x + ($even ? $near_n_offset : $far_n_offset)}] $even
    gate_to_line $gate_p $yc [expr {$x + ($even ? $near_p_offset : $far_p_offset)}] $even

    # source and drain joined across the well edge, and lifted to metal 2
    set source_y [expr {$yc - $drain_offset}]
    set drain_y  [expr {$yc + $drain_offset}]
    rect m1 $xn [expr {$yc - 0.35}] [expr {$xp + $switch_p_width}] [expr {$yc - 0.09}]
    rect m1 $xn [expr {$yc + 0.09}] [expr {$xp + $switch_p_width}] [expr {$yc + 0.35}]
    set xm [expr {$x + $middle_offset}]
    via1 $xm $source_y
    via1 $xm $drain_y

    # input from the left, output to the join line of the next column
    hwire m2 $x $xm $source_y 0.26
    hwire m2 $xm $column_x([expr {$level + 1}]) $drain_y 0.26
    via1 $column_x([expr {$level + 1}]) $drain_y h h
}

proc select_inverter {level} {
    global column_x inverter_y inverter_n_width inverter_p_width drain_offset
    global n_offset p_offset middle_offset vss_offset vdd_offset
    global near_n_offset far_n_offset near_p_offset far_p_offset trim_bus_y
    set x $column_x($level)
    set yc $inverter_y
    set xn [expr {$x + $n_offset}]
    set xp [expr {$x + $p_offset}]
    set gate_n [mosfet n $xn $inverter_n_width $yc left]
    set gate_p [mosfet p $xp $inverter_p_width $yc right]
    gate_to_line $gate_n $yc [expr {$x + $far_n_offset}] 0
    gate_to_line $gate_p $yc [expr {$x + $near_p_offset}] 1

    # output onto both trim_b lines
    set drain_y [expr {$yc + $drain_offset}]
    set source_y [expr {$yc - $drain_offset}]
    rect m1 $xn [expr {$yc + 0.09}] [expr {$xp + $inverter_p_width}] [expr {$yc + 0.35}]
    set xm [expr {$x + $middle_offset}]
    via1 $xm $drain_y
    hwire m2 [expr {$x + $near_n_offset}] [expr {$x + $far_p_offset}] $drain_y 0.26
    via1 [expr {$x + $near_n_offset}] $drain_y
    via1 [expr {$x + $far_p_offset}] $drain_y

    # sources onto the rails
    set n_source [expr {$xn + $inverter_n_width / 2.0}]
    set p_source [expr {$xp + $inverter_p_width / 2.0}]
    via1 $n_source $source_y
    via1 $p_source $source_y
    hwire m2 [expr {$x + $vss_offset}] $n_source $source_y 0.26
    hwire m2 $p_source [expr {$x + $vdd_offset}] $source_y 0.26
    via1 [expr {$x + $vss_offset}] $source_y
    via1 [expr {$x + $vdd_offset}] $source_y

    # both trim lines joined below the inverter
    hwire m2 [expr {$x + $far_n_offset}] [expr {$x + $near_p_offset}] $trim_bus_y 0.26
    via1 [expr {$x + $far_n_offset}] $trim_bus_y
    via1 [expr {$x + $near_p_offset}] $trim_bus_y
}

# ------------------------------------------------------------------------------
# Selector columns
# ------------------------------------------------------------------------------

for {set level 0} {$level < 5} {incr level} {
    set x $column_x($level)
    set rows [expr {32 >> $level}]
    set top [expr {$row_centre($level,0) + 0.8}]

    # substrate and well taps
    set xv [expr {$x + $vss_offset}]
    rect psd [expr {$xv - 0.25}] $vss_bus_y [expr {$xv + 0.25}] $top
    rect psc [expr {$xv - 0.085}] [expr {$vss_bus_y + 0.12}] [expr {$xv + 0.085}] [expr {$top - 0.12}]
    rect li [expr {$xv - 0.17}] $vss_bus_y [expr {$xv + 0.17}] $top
    rect mcon [expr {$xv - 0.085}] [expr {$vss_bus_y + 0.12}] [expr {$xv + 0.085}] [expr {$top - 0.12}]
    vwire m1 $xv $vss_bus_y $top 0.3
    via1 $xv $vss_bus_y

    set xd [expr {$x + $vdd_offset}]
    rect nwell [expr {$x + $n_offset + $switch_n_width + 0.34}] [expr {$vdd_bus_y - 0.4}] \
        [expr {$xd + 0.43}] [expr {$top + 0.2}]
    rect nsd [expr {$xd - 0.25}] [expr {$vdd_bus_y + 0.2}] [expr {$xd + 0.25}] $top
    rect nsc [expr {$xd - 0.085}] [expr {$vdd_bus_y + 0.32}] [expr {$xd + 0.085}] [expr {$top - 0.12}]
    rect li [expr {$xd - 0.17}] [expr {$vdd_bus_y + 0.2}] [expr {$xd + 0.17}] $top
    rect mcon [expr {$xd - 0.085}] [expr {$vdd_bus_y + 0.32}] [expr {$xd + 0.085}] [expr {$top - 0.12}]
    vwire m1 $xd $vdd_bus_y $top 0.3
    via1 $xd $vdd_bus_y

    # select lines
    foreach offset [list $far_n_offset $near_n_offset $near_p_offset $far_p_offset] {
        vwire m1 [expr {$x + $offset}] [expr {$trim_bus_y - 0.2}] $top $line_width
    }

    select_inverter $level
    for {set k 0} {$k < $rows} {incr k} {
        transmission_gate $level $k
    }

    # joins of each pair of outputs
    set xj $column_x([expr {$level + 1}])
    for {set k 0} {$k < $rows} {incr k 2} {
        vwire m1 $xj [expr {$row_centre($level,[expr {$k + 1}]) + $drain_offset - 0.13}] \
            [expr {$row_centre($level,$k) + $drain_offset + 0.13}] $line_width
        if {$level < 4} {
            via1 $xj [expr {$row_centre([expr {$level + 1}],[expr {$k / 2}]) - $drain_offset}]
        }
    }
}

# supply buses
hwire m2 [expr {$column_x(0) + $vdd_offset}] [expr {$column_x(4) + $vdd_offset}] $vdd_bus_y 0.3
hwire m2 [expr {$column_x(0) + $vss_offset}] [expr {$column_x(4) + $vss_offset}] $vss_bus_y 0.3

# array ring onto the first substrate rail
set ring_corner_y [expr {$ring_bottom + 1.25}]
mcon [expr {$ring_right + $ring_width / 2.0}] $ring_corner_y
hwire m1 [expr {$ring_right + $ring_width / 2.0}] [expr {$column_x(0) + $vss_offset}] $ring_corner_y 0.23

# ------------------------------------------------------------------------------
# Taps into level 0
# ------------------------------------------------------------------------------

# Even taps leave from the right strap track on metal 2. Odd taps, and x1,
# join on the left and cross in metal 1 between the pads, so no wire runs
# over a resistor body.
set xm0 [expr {$column_x(0) + $middle_offset}]
for {set k 0} {$k < 32} {incr k} {
    set y [tap_y $k]
    if {$k % 2 == 0} {
        hwire m2 $step_track(right,A) $column_x(0) $y 0.26
    } else {
        via1 $step_track(left,A) $y h v
        hwire m1 $step_track(left,A) $column_x(0) $y $wire_width
        via1 $column_x(0) $y h h
    }
}

# x1 joins the tap wire of its row
via1 $step_track(left,A) [row_y 64] v v
vwire m2 $step_track(left,A) [tap_y 31] [row_y 64] 0.26

# ------------------------------------------------------------------------------
# Tap filter
# ------------------------------------------------------------------------------

set content_top    $ring_top_outer
set content_bottom [expr {$vss_bus_y - 0.5}]
set cap_left   $cap_margin
set cap_right  [expr {$cap_left + $cap_size}]
set cap_bottom [expr {($content_top + $content_bottom) / 2.0 - $cap_size / 2.0}]
set cap_top    [expr {$cap_bottom + $cap_size}]
if {$column_x(5) + 1.0 > $cap_right} { error "selector runs past the MIM" }

rect m3 [expr {$cap_left - 0.2}] [expr {$cap_bottom - 0.2}] [expr {$cap_right + 0.2}] [expr {$cap_top + 0.2}]
rect mimcap $cap_left $cap_bottom $cap_right $cap_top
rect mimcc [expr {$cap_left + 0.2}] [expr {$cap_bottom + 0.2}] [expr {$cap_right - 0.2}] [expr {$cap_top - 0.2}]
rect m4 [expr {$cap_left + 0.195}] [expr {$cap_bottom + 0.195}] [expr {$cap_right - 0.195}] [expr {$cap_top - 0.195}]

set edge_left   0.0
set edge_bottom [expr {$cap_bottom - 0.2}]
set edge_right  [expr {$cap_right + $island_gap + 0.6}]

# vtap: top plate out to an island of metal 3, down to the level 4 join
set vtap_y [expr {$row_centre(5,0) - $drain_offset}]
set island_x [expr {$cap_right + $island_gap + 0.2}]
rect m4 [expr {$cap_right - 1.0}] [expr {$vtap_y - 0.5}] [expr {$island_x + 0.2}] [expr {$vtap_y + 0.5}]
patch m3 $island_x $vtap_y 0.3 0.3
via3 $island_x $vtap_y
via2 $island_x $vtap_y
via1 $column_x(5) $vtap_y h h
hwire m2 $column_x(5) $island_x $vtap_y 0.26

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# a: R2 from its first unit out to the bottom plate at the left edge
set a_y [row_y [lindex $chain(A) 0]]
hwire m1 $edge_left [expr {$unit_left_pad + 1.0}] $a_y 0.26
via1 0.5 $a_y h h
via2 0.5 $a_y
rect m3 0.2 [expr {$a_y - 0.25}] [expr {$cap_left - 0.1}] [expr {$a_y + 0.25}]
pin a 5 m1 $edge_left [expr {$a_y - 0.13}] 0.3 [expr {$a_y + 0.13}]

# b: R1 to the first R2b unit
set b_x [expr {$unit_x - $unit_half - 0.4}]
set b_r1_y [row_y [lindex $chain(R) 0]]
set b_unit_y [row_y [lindex $chain(B) 0]]
hwire m1 $b_x [expr {$unit_left_pad + 1.0}] $b_r1_y 0.26
hwire m1 $edge_left [expr {$unit_left_pad + 1.0}] $b_unit_y 0.26
vwire m1 $b_x [expr {min($b_r1_y, $b_unit_y) - 0.13}] [expr {max($b_r1_y, $b_unit_y) + 0.13}] 0.26
pin b 6 m1 $edge_left [expr {$b_unit_y - 0.13}] 0.3 [expr {$b_unit_y + 0.13}]

# c: far end of R1
set c_y [row_y [lindex $chain(R) end]]
hwire m1 $edge_left [expr {$unit_left_pad + 1.0}] $c_y 0.26
pin c 7 m1 $edge_left [expr {$c_y - 0.13}] 0.3 [expr {$c_y + 0.13}]

# x1 and x2 down their left tracks to the bottom edge
set x2_row [lindex $step_b_rows end]
via1 $step_track(left,B) [row_y $x2_row] v v
vwire m2 $step_track(left,A) $edge_bottom [row_y 64] 0.26
vwire m2 $step_track(left,B) $edge_bottom [row_y $x2_row] 0.26
pin x1 3 m2 [expr {$step_track(left,A) - 0.13}] $edge_bottom [expr {$step_track(left,A) + 0.13}] [expr {$edge_bottom + 0.3}]
pin x2 4 m2 [expr {$step_track(left,B) - 0.13}] $edge_bottom [expr {$step_track(left,B) + 0.13}] [expr {$edge_bottom + 0.3}]

# supplies and trim bits down to the bottom edge
set xv [expr {$column_x(0) + $vss_offset}]
set xd [expr {$column_x(0) + $vdd_offset}]
vwire m1 $xv $edge_bottom $vss_bus_y 0.3
vwire m1 $xd $edge_bottom $vdd_bus_y 0.3
pin vdd 1 m1 [expr {$xd - 0.15}] $edge_bottom [expr {$xd + 0.15}] [expr {$edge_bottom + 0.3}]
pin vss 2 m1 [expr {$xv - 0.15}] $edge_bottom [expr {$xv + 0.15}] [expr {$edge_bottom + 0.3}]
for {set bit 0} {$bit < 5} {incr bit} {
    set xt [expr {$column_x($bit) + $far_n_offset}]
    vwire m1 $xt $edge_bottom $trim_bus_y $line_width
    pin trim$bit [expr {13 - $bit}] m1 [expr {$xt - 0.13}] $edge_bottom [expr {$xt + 0.13}] [expr {$edge_bottom + 0.3}]
}

pin vtap 8 m2 [expr {$island_x - 0.9}] [expr {$vtap_y - 0.13}] [expr {$island_x - 0.5}] [expr {$vtap_y + 0.13}]

# tap nets keep their names in the extracted netlist
for {set k 0} {$k < 31} {incr k} {
    set y [tap_y $k]
    set x [expr {$column_x(0) - 0.8}]
    box values [grid $x] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.2}]] [grid [expr {$y + 0.1}]]
    label tap$k c [expr {$k % 2 == 0 ? "m2" : "m1"}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write trim_ladder
quit -noprompt
