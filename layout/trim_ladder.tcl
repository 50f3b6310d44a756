# ------------------------------------------------------------------------------
# trim_ladder.tcl   Resistor array, tap tree and filter of the ladder
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

set resistor          sky130_fd_pr__res_high_po_2p85
set unit_length       10.88
set adjust_length     1.68
set step_length       2.3
set unit_count        25
set step_count        31
set r1_count          4

#                     generator                 w      turn
set mos(switch_n)     {sky130_fd_pr__nfet_01v8  1.0    270}
set mos(switch_p)     {sky130_fd_pr__pfet_01v8  2.0    90 }
set mos(inverter_n)   {sky130_fd_pr__nfet_01v8  0.42   270}
set mos(inverter_p)   {sky130_fd_pr__pfet_01v8  0.84   90 }
set mos_length        0.15
set level_count       5
set cap_size          100.0

# spacings
set segment_space     0.48     ;# between resistor bodies
set pair_gap          0.6      ;# end to end in a row of two steps
set pad_inset         1.08     ;# cell end to the middle of its head pad
set lane_start        0.8
set lane_pitch        0.8
set channel_pitch     0.8
set line_pitch        0.8
set middle_gap        2.0      ;# NMOS to PMOS ring in a tree row

# The generator draws the diffusion of a one-gate device off centre, away
# from its gate contact. Shift and gate reach per type, from the kit cells.
array set diffusion_shift {n 0.155  p 0.18}
array set gate_reach      {n 0.275  p 0.32}

source [file join [file dirname [info script]] draw.tcl]

load trim_ladder
units microns
snap internal
drc off

# ------------------------------------------------------------------------------
# Segment cells
# ------------------------------------------------------------------------------

# one probe of each length, for its bounding box
foreach {kind length} [list unit $unit_length adjust $adjust_length step $step_length] {
    place_device probe_$kind $resistor 90 0 0 l $length guard 0
    lassign [bounds probe_$kind] x0 y0 x1 y1
    set cell_length($kind) [expr {$x1 - $x0}]
    set pitch [expr {$y1 - $y0 + $segment_space}]
    select cell probe_$kind
    delete
}
set half(unit)   [expr {$cell_length(unit) / 2.0}]
set half(adjust) [expr {$cell_length(adjust) / 2.0}]
set half(single) [expr {$cell_length(step) / 2.0}]
set half(pair)   [expr {$cell_length(step) + $pair_gap / 2.0}]
set half(dummy)  $half(pair)

# ------------------------------------------------------------------------------
# Array floor plan
# ------------------------------------------------------------------------------

# Three stacks of rows. The side stacks L and R hold units only and mirror
# each other about the centre stack C. Each is a palindrome about the centre
# line, so R1 and the side units of R2 and R2b are centred on it. C holds
# the odd unit, the adjust segment and the steps of R2 (even rows) and R2b
# (odd rows) in rows mirrored with R2 and R2b exchanged. Steps go two to a
# row, so every row is centred on its stack.
set pair_count   [expr {($step_count - 1) / 2}]
set centre_rows  [expr {2 * ($pair_count + 3)}]
set side_units   [expr {($unit_count - 1) / 2}]
set side_r1      [expr {$r1_count / 2}]
set side_rows    [expr {2 * $side_units + $side_r1}]
set side_first   [expr {($centre_rows - $side_rows) / 2}]
set side_half    [expr {$side_rows / 2}]
if {$side_r1 % 2 || $side_rows % 2 || ($centre_rows - $side_rows) % 2} {
    error "counts do not mirror about the centre line"
}

# side stacks, from the centre line outwards
set half_pattern {}
set r1_slots {}
for {set k 0} {$k < $side_r1 / 2} {incr k} {
    lappend r1_slots [expr {int(($k + 0.5) * $side_half / ($side_r1 / 2))}]
}
set next A
for {set i 0} {$i < $side_half} {incr i} {
    if {$i in $r1_slots} {
        lappend half_pattern R
    } else {
        lappend half_pattern $next
        set next [expr {$next eq "A" ? "B" : "A"}]
    }
}
foreach kind {A B R} { set side_row($kind) {} }
for {set i 0} {$i < $side_half} {incr i} {
    set kind [lindex $half_pattern $i]
    lappend side_row($kind) [expr {$centre_rows / 2 + $i}] [expr {$centre_rows / 2 - 1 - $i}]
}
foreach kind {A B R} { set side_row($kind) [lsort -integer $side_row($kind)] }
foreach stack {L R} {
    for {set row $side_first} {$row < $side_first + $side_rows} {incr row} {
        set segment_kind($stack,$row) unit
    }
    set segment_kind($stack,[expr {$side_first - 1}]) unit_dummy
    set segment_kind($stack,[expr {$side_first + $side_rows}]) unit_dummy
}

# Centre stack. The R2 unit sits just above the centre line and its adjust
# segment two rows below, which brings the centroids of R2 and R2b within
# 0.13 um of each other at these lengths.
set a_unit   [expr {$centre_rows / 2}]
set a_adjust [expr {$centre_rows / 2 - 2}]
set a_rows   [list $a_unit $a_adjust 0]
for {set row 2} {$row < $centre_rows} {incr row 2} {
    if {$row != $a_unit && $row != $a_adjust} { lappend a_rows $row }
}
set b_rows {}
foreach row $a_rows { lappend b_rows [expr {$centre_rows - 1 - $row}] }
foreach rows_name {a_rows b_rows} {
    foreach row [set $rows_name] role {unit adjust single} {
        set segment_kind(C,$row) [expr {$role eq "" ? "pair" : $role}]
    }
}
set segment_kind(C,-1) dummy
set segment_kind(C,$centre_rows) dummy

# Chains as groups of rows in one stack, each with the side that its first
# row is entered from. R2 runs from a, R2b and R1 from b.
set chain(A) [list [list L left $side_row(A)] [list R left [lreverse $side_row(A)]] \
    [list C right $a_rows]]
set chain(B) [list [list L left $side_row(B)] [list R left [lreverse $side_row(B)]] \
    [list C left $b_rows]]
set chain(R) [list [list L left $side_row(R)] [list R right [lreverse $side_row(R)]]]

# ------------------------------------------------------------------------------
# Lanes beside the stacks
# ------------------------------------------------------------------------------

# A lane holds metal 2 straps and metal 3 risers that never share a row.
proc lane {stack side low high} {
    global lanes
    set key $stack,$side
    if {![info exists lanes($key)]} { set lanes($key) {} }
    set index 0
    foreach spans $lanes($key) {
        set free 1
        foreach {a b} $spans {
            if {$low < $b + 0.6 && $high > $a - 0.6} { set free 0 }
        }
        if {$free} { break }
        incr index
    }
    if {$index == [llength $lanes($key)]} { lappend lanes($key) {} }
    lset lanes($key) $index [concat [lindex $lanes($key) $index] $low $high]
    return $index
}

proc other {side} { expr {$side eq "left" ? "right" : "left"} }

set straps {}
set risers {}
set ends {}
set channels(top) 0
set channels(bottom) 0
foreach name {A B R} {
    set previous {}
    foreach group $chain($name) {
        lassign $group stack side rows
        if {$previous ne ""} {
            lassign $previous from_stack from_side from_row
            set row [lindex $rows 0]
            set where [expr {$from_row > $centre_rows / 2.0 ? "top" : "bottom"}]
            set far [expr {$where eq "top" ? 1e6 : -1e6}]
            set channel [incr channels($where)]
            lappend risers [list $from_stack $from_side $from_row \
                [lane $from_stack $from_side {*}[lsort -real [list $from_row $far]]] $where $channel]
            lappend risers [list $stack $side $row \
                [lane $stack $side {*}[lsort -real [list $row $far]]] $where $channel]
        }
        foreach row $rows next [lrange $rows 1 end] {
            set side [other $side]
            if {$next ne ""} {
                lassign [lsort -integer [list $row $next]] low high
                lappend straps [list $name $stack $side $row $next [lane $stack $side $low $high]]
            }
        }
        set previous [list $stack $side [lindex $rows end]]
    }
    lappend ends [list $name {*}$previous]
}

# b joins the first rows of R2b and R1, and a drops to the filter below
set b_strap [list B L left [lindex $side_row(B) 0] [lindex $side_row(R) 0] \
    [lane L left [lindex $side_row(B) 0] [lindex $side_row(R) 0]]]
lappend straps $b_strap
set a_lane [lane L left -1e6 [lindex $side_row(A) 0]]

# Taps. Tap 2j is the middle of pair j and tap 2j+1 its far end, one gap
# above, so the taps take one gap each going up the stack. Tap 0 and tap 1
# sit on the straps either side of the single step.
set single_row [lindex $a_rows 2]
set taps [list [expr {$single_row + 0.5}] [expr {$single_row + 1.5}]]
foreach row [lrange $a_rows 3 end] {
    lappend taps [expr {$row + 0.5}] [expr {$row + 1.5}]
}
set last_pair [lindex $a_rows end]
set x1_side [lindex [lsearch -inline -index 0 $ends A] 2]
set x1_lane [lane C $x1_side $last_pair [expr {$last_pair + 1.5}]]

# ------------------------------------------------------------------------------
# Stack positions
# ------------------------------------------------------------------------------

proc lane_count {stack side} {
    global lanes
    expr {[info exists lanes($stack,$side)] ? [llength $lanes($stack,$side)] : 0}
}

set stack_half(L) $half(unit)
set stack_half(R) $half(unit)
set stack_half(C) [expr {max($half(unit), $half(pair))}]
# Both channels beside C take the wider lane count, so that L and R stay
# mirrored about C.
set channel [expr {2 * $lane_start + $lane_pitch * max([lane_count L right] + [lane_count C left], \
    [lane_count C right] + [lane_count R left])}]
set stack_x(L) [expr {$lane_start + $lane_pitch * [lane_count L left] + $stack_half(L)}]
set stack_x(C) [expr {$stack_x(L) + $stack_half(L) + $channel + $stack_half(C)}]
set stack_x(R) [expr {$stack_x(C) + $stack_half(C) + $channel + $stack_half(R)}]
set array_right [expr {$stack_x(R) + $stack_half(R) + $lane_start + $lane_pitch * [lane_count R right]}]

proc row_y {row} { snap5 [expr {$row * $::pitch}] }
proc gap_y {gap} { snap5 [expr {$gap * $::pitch}] }
proc lane_x {stack side index} {
    global stack_x stack_half lane_start lane_pitch
    set offset [expr {$stack_half($stack) + $lane_start + $index * $lane_pitch}]
    snap5 [expr {$stack_x($stack) + ($side eq "left" ? -$offset : $offset)}]
}
proc pad_x {stack row side} {
    global stack_x half segment_kind pad_inset
    set offset [expr {$half([string map {unit_dummy unit} $segment_kind($stack,$row)]) - $pad_inset}]
    snap5 [expr {$stack_x($stack) + ($side eq "left" ? -$offset : $offset)}]
}

# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------

set lengths(unit)       $unit_length
set lengths(unit_dummy) $unit_length
set lengths(adjust)     $adjust_length
set lengths(single)     $step_length
foreach key [array names segment_kind] {
    set kind $segment_kind($key)
    lassign [split $key ,] stack row
    set name seg_${stack}_[string map {- m} $row]
    set y [row_y $row]
    if {$kind in {pair dummy}} {
        set offset [expr {$cell_length(step) / 2.0 + $pair_gap / 2.0}]
        foreach sign {-1 1} suffix {w e} {
            place_device ${name}_$suffix $resistor 90 \
                [snap5 [expr {$stack_x($stack) + $sign * $offset}]] $y l $step_length guard 0
        }
        set inner [expr {$pair_gap / 2.0 + $pad_inset + 0.5}]
        rect metal1 [expr {$stack_x($stack) - $inner}] [expr {$y - 1.2}] \
            [expr {$stack_x($stack) + $inner}] [expr {$y + 1.2}]
    } else {
        place_device $name $resistor 90 $stack_x($stack) $y l $lengths($kind) guard 0
    }
    # Dummies have their heads shorted across the body and tied to a
    # substrate tap beyond the array end. A dummy left floating is a node
    # with no DC path in the extracted netlist.
    if {$kind in {dummy unit_dummy}} {
        set reach [expr {$half([string map {unit_dummy unit} $kind]) - 0.1}]
        rect metal1 [expr {$stack_x($stack) - $reach}] [expr {$y - 1.3}] \
            [expr {$stack_x($stack) + $reach}] [expr {$y + 1.3}]
        set outward [expr {$row > $centre_rows / 2 ? 1 : -1}]
        set tap_y [snap5 [expr {$y + $outward * ($pitch / 2.0 + 1.4)}]]
        tap p [expr {$stack_x($stack) - $reach}] [expr {$stack_x($stack) + $reach}] $tap_y
        vwire metal1 $stack_x($stack) $y $tap_y 1.0
    }
}

# ------------------------------------------------------------------------------
# Straps, risers and channels
# ------------------------------------------------------------------------------

# head pad out to a lane
proc stub {stack row side x} {
    hwire metal1 [pad_x $stack $row $side] $x [row_y $row] 0.4
}

foreach strap $straps {
    lassign $strap name stack side row next index
    set x [lane_x $stack $side $index]
    foreach end [list $row $next] {
        stub $stack $end $side $x
        via $x [row_y $end] 1 2
    }
    vwire metal2 $x [row_y $row] [row_y $next] 0.3
}

set array_top    [expr {[row_y $centre_rows] + $pitch / 2.0}]
set array_bottom [expr {[row_y -1] - $pitch / 2.0}]
proc channel_y {where index} {
    global array_top array_bottom channel_pitch
    if {$where eq "top"} { return [snap5 [expr {$array_top + $index * $channel_pitch}]] }
    snap5 [expr {$array_bottom - $index * $channel_pitch}]
}

foreach riser $risers {
    lassign $riser stack side row index where channel
    set x [lane_x $stack $side $index]
    set y [channel_y $where $channel]
    stub $stack $row $side $x
    via $x [row_y $row] 1 3
    vwire metal3 $x [row_y $row] $y 0.3
    via $x $y 3 4
    lappend channel_ends($where,$channel) $x
}
foreach key [array names channel_ends] {
    lassign [split $key ,] where channel
    lassign [lsort -real $channel_ends($key)] x0 x1
    hwire metal4 $x0 $x1 [channel_y $where $channel] 0.3
}

# ------------------------------------------------------------------------------
# Tap tree
# ------------------------------------------------------------------------------

# Rows of one device type line up on the ring side away from the other
# type, which carries the supply line.
proc device_offsets {key} {
    global mos diffusion_shift gate_reach
    lassign $mos($key) generator w
    set type [string index [lindex [split $generator _] end-1] 0]
    set top [expr {$w / 2.0 - $diffusion_shift($type)}]
    return [list $top [expr {$top + $gate_reach($type)}]]
}

set tree_left [expr {$array_right + 1.5}]
proc column_place {name key y} {
    global mos mos_length
    lassign $mos($key) generator w turn
    set options [list w $w l $mos_length nf 1 guard 1 topc 1 botc 0 viagt 100]
    place_device $name $generator $turn 0 $y {*}$options
}

# Levels are columns. Level 0 rows face the taps, and each later row sits
# midway between the two that feed it.
for {set k 0} {$k < [llength $taps]} {incr k} {
    set node_y(0,$k) [snap5 [expr {[gap_y [lindex $taps $k]] + 0.22}]]
}
for {set level 1} {$level <= $level_count} {incr level} {
    for {set k 0} {$k < ([llength $taps] >> $level)} {incr k} {
        set node_y($level,$k) [snap5 [expr {($node_y([expr {$level - 1}],[expr {2 * $k}]) \
            + $node_y([expr {$level - 1}],[expr {2 * $k + 1}])) / 2.0}]]
    }
}
set inverter_y [snap5 [expr {$node_y(0,0) - $pitch}]]
set trim_bus_y [snap5 [expr {$inverter_y - $pitch / 2.0}]]
set vss_bus_y  [expr {$trim_bus_y - 1.0}]
set vdd_bus_y  [expr {$vss_bus_y - 0.8}]

set join_x(0) $tree_left
for {set level 0} {$level < $level_count} {incr level} {
    set rows [expr {[llength $taps] >> $level}]
    set far_n  [expr {$join_x($level) + 0.6}]
    set near_n [expr {$far_n + $line_pitch}]
    set n_left [expr {$near_n + 0.6}]

    # devices: switches, then the select line inverter below them
    set members {}
    for {set k 0} {$k < $rows} {incr k} {
        lappend members $k switch $node_y($level,$k)
    }
    lappend members inv inverter $inverter_y
    foreach {k role y} $members {
        foreach type {n p} {
            column_place ${role}_${type}_${level}_$k ${role}_$type $y
        }
        lassign [bounds ${role}_n_${level}_$k] x0 - x1
        centre_on ${role}_n_${level}_$k [expr {$n_left + ($x1 - $x0) / 2.0}] $y
    }
    lassign [bounds switch_n_${level}_0] - - n_right
    lassign [bounds switch_p_${level}_0] x0 - x1
    set p_right [expr {$n_right + $middle_gap + $x1 - $x0}]
    foreach {k role y} $members {
        lassign [bounds ${role}_p_${level}_$k] x0 - x1
        centre_on ${role}_p_${level}_$k [expr {$p_right - ($x1 - $x0) / 2.0}] $y
    }
    set near_p [expr {$p_right + 0.6}]
    set far_p  [expr {$near_p + $line_pitch}]
    set join_x([expr {$level + 1}]) [expr {$far_p + 0.8}]
    set x_in  [snap5 [expr {$n_right + 0.5}]]
    set x_out [snap5 [expr {$n_right + 1.5}]]
    set top_y $node_y($level,[expr {$rows - 1}])

    foreach {k role y} $members {
        set n ${role}_n_${level}_$k
        set p ${role}_p_${level}_$k
        lassign [device_offsets ${role}_n] n_top n_gate
        lassign [device_offsets ${role}_p] p_top p_gate
        lassign [bounds $n] nx0 ny0 nx1 ny1
        lassign [bounds $p] px0 py0 px1 py1
        set ncx [expr {($nx0 + $nx1) / 2.0}]
        set pcx [expr {($px0 + $px1) / 2.0}]

        # drains above, sources below, joined across the middle
        set n_end [expr {$ncx + [lindex $mos(${role}_n) 1] - $n_top}]
        set p_end [expr {$pcx + $p_top - [lindex $mos(${role}_p) 1]}]
        foreach dy [expr {$role eq "switch" ? {-0.22 0.22} : {0.22}}] {
            hwire metal1 [expr {$n_end - 0.1}] [expr {$p_end + 0.1}] [expr {$y + $dy}] 0.23
        }

        # Gates: even switches pass while the bit is low.
        set even [expr {$role eq "switch" && $k % 2 == 0}]
        set n_line [expr {$role eq "inverter" ? $far_n : ($even ? $near_n : $far_n)}]
        set p_line [expr {$role eq "inverter" ? $near_p : ($even ? $near_p : $far_p)}]
        set gn [snap5 [expr {$ncx - $n_gate - 0.1}]]
        set gp [snap5 [expr {$pcx + $p_gate + 0.1}]]
        foreach gx [list $gn $gp] line [list $n_line $p_line] {
            rect metal1 [expr {$gx - 0.13}] [expr {$y - 0.18}] [expr {$gx + 0.13}] [expr {$y + 0.18}]
            rect via1 [expr {$gx - 0.13}] [expr {$y - 0.13}] [expr {$gx + 0.13}] [expr {$y + 0.13}]
            rect metal2 [expr {$gx - 0.18}] [expr {$y - 0.13}] [expr {$gx + 0.18}] [expr {$y + 0.13}]
            hwire metal2 $gx $line $y 0.26
            via $line $y 2 3
        }

        if {$role eq "switch"} {
            via_through $x_in [expr {$y - 0.22}] 1 4
            via_through $x_out [expr {$y + 0.22}] 1 4
            hwire metal4 $join_x($level) $x_in [expr {$y - 0.22}] 0.3
            hwire metal4 $x_out $join_x([expr {$level + 1}]) [expr {$y + 0.22}] 0.3
        } else {
            # output onto both trim_b lines, sources down to their rings
            via_through $x_out [expr {$y + 0.22}] 1 4
            hwire metal4 $near_n $far_p [expr {$y + 0.22}] 0.3
            via $near_n [expr {$y + 0.22}] 3 4
            via $far_p [expr {$y + 0.22}] 3 4
            set ring_y [expr {$y - ($ny1 - $ny0) / 2.0 + 0.265}]
            foreach x [list [expr {$ncx + ([lindex $mos(inverter_n) 1] - 2 * $n_top) / 2.0}] \
                    [expr {$pcx + ($p_top - [lindex $mos(inverter_p) 1] / 2.0)}]] {
                vwire li $x $ring_y [expr {$y - 0.22}] 0.17
            }
        }
    }

    # select lines, the two trim lines joined below the inverter
    foreach x [list $far_n $near_n $near_p $far_p] {
        vwire metal3 $x [expr {$trim_bus_y - 0.3}] [expr {$top_y + 0.4}] 0.3
    }
    hwire metal4 $far_n $near_p $trim_bus_y 0.3
    via $far_n $trim_bus_y 3 4
    via $near_p $trim_bus_y 3 4
    set trim_x($level) $far_n

    # output pairs joined on the next column's line
    for {set k 0} {$k < $rows} {incr k 2} {
        vwire metal4 $join_x([expr {$level + 1}]) [expr {$node_y($level,$k) + 0.07}] \
            [expr {$node_y($level,[expr {$k + 1}]) + 0.37}] 0.3
    }

    # supply lines on the outer ring sides, and the well between rows
    lassign [bounds switch_n_${level}_0] x0
    set vss_x($level) [expr {$x0 + 0.22}]
    set vdd_x($level) [expr {$p_right - 0.22}]
    lassign [bounds inverter_p_${level}_inv] - well_bottom
    lassign [bounds switch_p_${level}_[expr {$rows - 1}]] - - - well_top
    lassign [bounds switch_p_${level}_0] x0 - x1
    rect nwell $x0 $well_bottom $x1 $well_top
    vwire metal1 $vss_x($level) $vss_bus_y [expr {$top_y + 1.0}] 0.3
    vwire metal1 $vdd_x($level) $vdd_bus_y [expr {$top_y + 1.0}] 0.3
    via $vss_x($level) $vss_bus_y 1 2
    via $vdd_x($level) $vdd_bus_y 1 2
}
set last [expr {$level_count - 1}]
hwire metal2 $vss_x(0) $vss_x($last) $vss_bus_y 0.3
hwire metal2 $vdd_x(0) $vdd_x($last) $vdd_bus_y 0.3

# taps across the array to level 0
proc tap_wire {x gap} {
    via_through $x [gap_y $gap] 2 4
    hwire metal4 $x $::join_x(0) [gap_y $gap] 0.3
}
# The straps of R2 in C, in order: unit to adjust, adjust to the single
# step (tap 0), the single step to pair 1 (tap 1), then pair j to pair j + 1
# (tap 2j + 1).
set count 0
foreach strap $straps {
    lassign $strap name stack side row next index
    if {$name ne "A" || $stack ne "C"} { continue }
    if {$count > 0} {
        set tap [expr {$count == 1 ? 0 : 2 * $count - 3}]
        tap_wire [lane_x C $side $index] [lindex $taps $tap]
    }
    incr count
}
foreach row [lrange $a_rows 3 end] {
    vwire metal1 $stack_x(C) [row_y $row] [expr {[gap_y [expr {$row + 0.5}]] + 0.2}] 0.4
    via $stack_x(C) [gap_y [expr {$row + 0.5}]] 1 2
    tap_wire $stack_x(C) [expr {$row + 0.5}]
}
set x1_x [lane_x C $x1_side $x1_lane]
stub C $last_pair $x1_side $x1_x
via $x1_x [row_y $last_pair] 1 2
vwire metal2 $x1_x [row_y $last_pair] [gap_y [expr {$last_pair + 1.5}]] 0.3
tap_wire $x1_x [expr {$last_pair + 1.5}]

# ------------------------------------------------------------------------------
# Tap filter
# ------------------------------------------------------------------------------

# MIM below the array and the tree, vtap down from the last join onto its
# top plate and a across to its bottom plate
set vtap_x $join_x($level_count)
set cap_right [expr {$vtap_x + 1.5}]
set cap_left  [expr {$cap_right - $cap_size}]
set cap_top   [expr {min($vdd_bus_y, [channel_y bottom $channels(bottom)]) - 3.0}]
set cap_bottom [expr {$cap_top - $cap_size}]
# The bottom plate runs on 2 um above the MIM, where a joins it, so that
# no other metal 3 comes near the MIM.
rect metal3 [expr {$cap_left - 0.2}] [expr {$cap_bottom - 0.2}] [expr {$cap_right + 0.2}] [expr {$cap_top + 2.0}]
rect mimcap $cap_left $cap_bottom $cap_right $cap_top
rect mimcc [expr {$cap_left + 0.2}] [expr {$cap_bottom + 0.2}] [expr {$cap_right - 0.2}] [expr {$cap_top - 0.2}]
rect metal4 [expr {$cap_left + 0.195}] [expr {$cap_bottom + 0.195}] [expr {$cap_right - 0.195}] [expr {$cap_top - 0.195}]
vwire metal4 $vtap_x [expr {$cap_top - 1.0}] [expr {$node_y($last,1) + 0.37}] 0.3

set a_row [lindex $side_row(A) 0]
set a_x [lane_x L left $a_lane]
stub L $a_row left $a_x
via $a_x [row_y $a_row] 1 3
set strip_y [expr {$cap_top + 1.4}]
vwire metal3 $a_x $strip_y [row_y $a_row] 0.3
hwire metal3 [expr {$a_x - 0.15}] [expr {$cap_left + 2.0}] $strip_y 0.6

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label_port vdd  1 metal2 $vdd_x(0) $vdd_bus_y
label_port vss  2 metal2 $vss_x(0) $vss_bus_y
label_port x1   3 metal2 $x1_x [row_y $last_pair]
foreach entry $ends {
    lassign $entry name stack side row
    if {$name eq "A"} { continue }
    set x [expr {[pad_x $stack $row $side] + ($side eq "left" ? -2.0 : 2.0)}]
    stub $stack $row $side $x
    label_port [expr {$name eq "B" ? "x2" : "c"}] [expr {$name eq "B" ? 4 : 7}] metal1 $x [row_y $row]
}
label_port a    5 metal3 $a_x $strip_y
lassign $b_strap - - - row next index
label_port b    6 metal2 [lane_x L left $index] [row_y $row]
label_port vtap 8 metal4 $vtap_x [expr {$cap_top + 2.0}]
for {set level 0} {$level < $level_count} {incr level} {
    label_port trim$level [expr {13 - $level}] metal3 $trim_x($level) [expr {$trim_bus_y - 0.2}]
}

select top cell
gds write trim_ladder
quit -noprompt
