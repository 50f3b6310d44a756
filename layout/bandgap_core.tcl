# ------------------------------------------------------------------------------
# bandgap_core.tcl   PNP array, PMOS sources and degeneration array
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

#                 generator                          w      l
set size(source) {sky130_fd_pr__pfet_01v8            40     5    }
set size(bias)   {sky130_fd_pr__pfet_01v8            40     20   }
set size(nmos)   {sky130_fd_pr__nfet_01v8            10     8    }
set size(rdeg)   {sky130_fd_pr__res_high_po_5p73     5.73   19.5 }
set size(rsb)    {sky130_fd_pr__res_high_po_0p69     0.69   10.85}
set size(rsa)    {sky130_fd_pr__res_high_po_0p35     0.35   37   }
set size(pnp)    {sky130_fd_pr__pnp_05v5_W0p68L0p68  0.68   0.68 }

foreach device [array names size] {
    lassign $size($device) gen($device) w($device) l($device)
}

# ------------------------------------------------------------------------------
# Arrangement
# ------------------------------------------------------------------------------

# PMOS rows, left to right (d dummy, 1 MP1, 2 MP2, b MPB, a MPA)
set units(source) {d 1 2 2 1 1 2 2 1 1 2 2 1 d}
set units(bias)   {d b a b b a b b a b d}
array set pmos_source {1 s1  2 s2  b sb  a sa}
array set pmos_drain  {1 x1  2 x2  b ibias  a nbias}

# PMOS bus heights from the row centre
array set bus_height {s1 5  s2 -5  x1 8  x2 -8  ibias 5  sb -5  nbias 8  sa -8}

# Degeneration array, 1 for RS1 and 2 for RS2, dummies at both ends. RS2 is
# RS1 turned by 180 degrees about the array centre, which keeps one centroid
# and gives both sources the same links.
set rdeg_row {d 2 2 1 1 1 1 2 2 1 1 2 2 2 2 1 1 d}

# NMOS mirror, left to right (d dummy, m amp_bias output, n nbias diode)
set nmos_row {d m n m m d}
array set nmos_bus {vss -3  amp_bias 0  nbias 3}

# PNP emitters by row from the bottom (d dummy on vss)
set emitter_net {
    {d d d d d d d d}
    {d c c c c c c d}
    {d c c c c c c d}
    {d c c a a c c d}
    {d c c a a c c d}
    {d c c c c c c d}
    {d c c c c c c d}
    {d d d d d d d d}
}

# PNP emitter tracks from the column centre
array set track {a -1.2  c 1.2}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Place a device of the size tables centred on (x, y), turned by 90 degrees
# when the first argument is "turn".
proc place {name device x y args} {
    global gen w l
    set turn 0
    if {[lindex $args 0] eq "turn"} {
        set turn 90
        set args [lrange $args 1 end]
    }
    if {[string match *pnp* $gen($device)]} {
        set keys {}
    } elseif {[string match *res* $gen($device)]} {
        set keys [list l $l($device)]
    } else {
        set keys [list w $w($device) l $l($device) nf 1 guard 0]
    }
    place_device $name $gen($device) $turn $x $y {*}$keys {*}$args
}

# four sides of width t inside the box
proc frame {layer x0 y0 x1 y1 t} {
    rect $layer $x0 $y0 $x1 [expr {$y0 + $t}]
    rect $layer $x0 [expr {$y1 - $t}] $x1 $y1
    rect $layer $x0 $y0 [expr {$x0 + $t}] $y1
    rect $layer [expr {$x1 - $t}] $y0 $x1 $y1
}

# P+ guard ring inside the box, 1.3 um wide, with its contacts on the outer
# half and metal 1 on the inner half. The contact strips stop short of the
# corners, so that no cut array is drawn over an L.
proc guard_ring {x0 y0 x1 y1} {
    frame psubdiff $x0 $y0 $x1 $y1 1.3
    frame locali [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] 0.9
    frame metal1 [expr {$x0 + 0.7}] [expr {$y0 + 0.7}] [expr {$x1 - 0.7}] [expr {$y1 - 0.7}] 0.4
    foreach {cont inset} {psubdiffcont 0.3  mcon 0.8} {
        set a [expr {$inset + 0.17}]
        set b [expr {$inset + 0.5}]
        rect $cont [expr {$x0 + $b}] [expr {$y0 + $inset}] [expr {$x1 - $b}] [expr {$y0 + $a}]
        rect $cont [expr {$x0 + $b}] [expr {$y1 - $a}] [expr {$x1 - $b}] [expr {$y1 - $inset}]
        rect $cont [expr {$x0 + $inset}] [expr {$y0 + $a + 0.33}] [expr {$x0 + $a}] [expr {$y1 - $a - 0.33}]
        rect $cont [expr {$x1 - $a}] [expr {$y0 + $a + 0.33}] [expr {$x1 - $inset}] [expr {$y1 - $a - 0.33}]
    }
}

# Half the width of a resistor array drawn with its guard ring
proc array_half {device n} {
    global w
    return [expr {($n - 1) * ($w($device) + 0.48) / 2.0 + $w($device) / 2.0 + 0.83}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name FreeSans 0.4 0 0 0 c $layer
    port make
}

# One PMOS row in its own n-well, centred at y with its first unit at x0.
# The gate line runs along the contacts on one side (gate_side +1 top, -1
# bottom), and the dummies are tied to the tap strip on the other side.
# Keeps its geometry in pmos(row,key).
proc pmos_row {row y x0 gate_side} {
    global w l units bus_height pmos_source pmos_drain pmos
    set pitch  [expr {$l($row) + 2.0}]
    set strip  [expr {$l($row) / 2.0 + 0.145}]
    set half   [expr {$w($row) / 2.0}]
    set count  [llength $units($row)]
    set x1     [expr {$x0 + ($count - 1) * $pitch}]
    set top    [expr {$y + $half + 2.0}]
    set bottom [expr {$y - $half - 2.0}]
    set well0  [expr {$x0 - $pitch / 2.0 - 2.0}]
    set well1  [expr {$x1 + $pitch / 2.0 + 2.0}]

    # well and taps above and below
    rect nwell $well0 [expr {$bottom - 2.0}] $well1 [expr {$top + 2.0}]
    tap n [expr {$well0 + 1.0}] [expr {$well1 - 1.0}] $top
    tap n [expr {$well0 + 1.0}] [expr {$well1 - 1.0}] $bottom

    # Magic's LU.3 wants every P-diff within 15 um of an N-tap, which the
    # 40 um fingers miss from the strips above and below, so a tap column
    # also runs between every pair of units.
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x0 + ($k - 0.5) * $pitch}]
        vwire nsubdiff     $x $bottom $top 0.6
        vwire locali       $x $bottom $top 0.5
        vwire nsubdiffcont $x [expr {$bottom + 0.7}] [expr {$top - 0.7}] 0.17
    }
    foreach x [list [expr {$well0 + 1.45}] [expr {$well1 - 1.45}]] {
        vwire metal1 $x $bottom [expr {$top + 0.4}] 0.5
    }

    # units and their straps
    set bus0 [expr {$x0 + $pitch / 2.0}]
    set bus1 [expr {$x1 - $pitch / 2.0}]
    set nets {}
    foreach kind [lsort -unique $units($row)] {
        if {$kind ne "d"} { lappend nets $pmos_source($kind) $pmos_drain($kind) }
    }
    foreach net $nets {
        hwire metal2 $bus0 $bus1 [expr {$y + $bus_height($net)}] 0.8
    }
    for {set k 0} {$k < $count} {incr k} {
        set x    [expr {$x0 + $k * $pitch}]
        set kind [lindex $units($row) $k]
        place ${row}_$k $row $x $y
        if {$kind eq "d"} {
            rect metal1 [expr {$x - $strip - 0.115}] [expr {$y - $gate_side * ($half - 0.1)}] \
                [expr {$x + $strip + 0.115}] [expr {$y - $gate_side * ($half + 2.0)}]
            continue
        }
        via [expr {$x - $strip}] [expr {$y + $bus_height($pmos_source($kind))}]
        via [expr {$x + $strip}] [expr {$y + $bus_height($pmos_drain($kind))}]
    }

    # common gate along the contacts
    set gate0 [expr {$x0 + $pitch - $l($row) / 2.0 + 0.02}]
    set gate1 [expr {$x1 - $pitch + $l($row) / 2.0 - 0.02}]
    set gate  [expr {$y + $gate_side * ($half + 0.42)}]
    hwire metal1 $gate0 $gate1 $gate 0.43

    foreach key {pitch x0 x1 top bottom well0 well1 bus0 bus1 gate0 gate1 gate} {
        set pmos($row,$key) [set $key]
    }
}

load bandgap_core
units microns
box values 0 0 0 0

# ------------------------------------------------------------------------------
# PMOS rows
# ------------------------------------------------------------------------------

# The bias row runs under the degeneration array and the source row, and
# the two wells meet.
set bias_y    40.0
set source_y  [expr {$bias_y + $w(bias) + 8.0}]
pmos_row bias $bias_y 20.0 1

# ------------------------------------------------------------------------------
# Degeneration array
# ------------------------------------------------------------------------------

# Left to right: the supply riser on the bias row's end strap, the supply
# spine, the array, and the column where both source lines drop to the
# source row.
set riser_x    [expr {$pmos(bias,well0) + 1.45}]
set spine_x    [expr {$riser_x + 2.5}]
set rdeg_pitch [expr {$w(rdeg) + 0.48}]
set rdeg_n     [llength $rdeg_row]
set rdeg_half  [array_half rdeg $rdeg_n]
set rdeg_mid   [expr {$spine_x + 1.5 + $rdeg_half}]
set rdeg_y     $source_y
set head       [expr {$l(rdeg) / 2.0 + 1.0}]
set ring       [expr {$l(rdeg) / 2.0 + 2.645}]
set lane       14.0
set drop_x     [expr {$rdeg_mid + $rdeg_half + 2.0}]
place rdeg rdeg $rdeg_mid $rdeg_y nx $rdeg_n guard 1

proc rdeg_x {p} {
    global rdeg_mid rdeg_pitch rdeg_n
    return [expr {$rdeg_mid + ($p - ($rdeg_n - 1) / 2.0) * $rdeg_pitch}]
}

# Each source is chained through its segments in order, RS1 from the left
# starting on the bottom heads and RS2 from the right starting on the top
# heads. Neighbours join in metal 1 on their heads, and a link that passes
# the other source's heads is a metal 2 strap. Each chain has both ends on
# one side (RS1 on top, RS2 below), and its left end takes the supply and
# its right end the source line.
foreach source {1 2} first_side {-1 1} {
    set chain {}
    for {set p 0} {$p < $rdeg_n} {incr p} {
        if {[lindex $rdeg_row $p] eq $source} { lappend chain $p }
    }
    if {$source == 2} { set chain [lreverse $chain] }
    set side $first_side
    for {set i 0} {$i < [llength $chain] - 1} {incr i} {
        set p0 [lindex $chain $i]
        set p1 [lindex $chain [expr {$i + 1}]]
        set y  [expr {$rdeg_y + $side * $head}]
        if {abs($p1 - $p0) == 1} {
            hwire metal1 [rdeg_x $p0] [rdeg_x $p1] $y 0.6
        } else {
            via [rdeg_x $p0] $y
            via [rdeg_x $p1] $y
            hwire metal2 [rdeg_x $p0] [rdeg_x $p1] $y 0.6
        }
        set side [expr {-$side}]
    }
    set ends [lsort -integer [list [lindex $chain 0] [lindex $chain end]]]
    set end_side([lindex $ends 0]) [expr {-$first_side}]
    set end_side([lindex $ends 1]) [expr {-$first_side}]
    set supply_end($source) [lindex $ends 0]
    set source_end($source) [lindex $ends 1]
}

# Supply and source lines, all in metal 3 from a via stack on the head to a
# lane outside the guard ring. RS1's supply lane is two pitches longer than
# RS2's and its source lane two pitches shorter, so both sources see the
# same length of metal 3 and the same vias.
foreach source {1 2} {
    foreach p [list $supply_end($source) $source_end($source)] {
        set y0 [expr {$rdeg_y + $end_side($p) * $head}]
        set y1 [expr {$rdeg_y + $end_side($p) * $lane}]
        via [rdeg_x $p] $y0 1 3
        vwire metal3 [rdeg_x $p] $y0 $y1 1.0
    }
    set y [expr {$rdeg_y + $end_side($supply_end($source)) * $lane}]
    hwire metal3 [expr {$spine_x - 0.5}] [expr {[rdeg_x $supply_end($source)] + 0.5}] $y 1.0
    set y [expr {$rdeg_y + $end_side($source_end($source)) * $lane}]
    hwire metal3 [expr {[rdeg_x $source_end($source)] - 0.5}] [expr {$drop_x + 0.5}] $y 1.0
}

# supply spine, fed at its centre from the bias row's upper strip
vwire metal3 $spine_x [expr {$rdeg_y - $lane - 0.5}] [expr {$rdeg_y + $lane + 0.5}] 1.0
vwire metal1 $riser_x $pmos(bias,top) [expr {$rdeg_y + 0.5}] 1.0
hwire metal1 [expr {$riser_x - 0.5}] $spine_x $rdeg_y 1.0
via $spine_x $rdeg_y 1 3

# Dummies are shorted head to head and tied to the guard ring, which is
# ground through the substrate.
foreach p [list 0 [expr {$rdeg_n - 1}]] {
    set x [rdeg_x $p]
    vwire metal1 $x [expr {$rdeg_y + $head}] [expr {$rdeg_y - $ring - 0.2}] 1.0
    rect mcon [expr {$x - 0.085}] [expr {$rdeg_y - $ring - 0.085}] \
        [expr {$x + 0.085}] [expr {$rdeg_y - $ring + 0.085}]
}

# ------------------------------------------------------------------------------
# Source row
# ------------------------------------------------------------------------------

set source_x0 [expr {$drop_x + 2.0 + 2.0 + ($l(source) + 2.0) / 2.0}]
pmos_row source $source_y $source_x0 -1

# source lines down to the buses
foreach net {s1 s2} {
    set side [expr {$bus_height($net) > 0 ? 1 : -1}]
    set bus  [expr {$source_y + $bus_height($net)}]
    vwire metal3 $drop_x [expr {$source_y + $side * ($lane + 0.5)}] $bus 1.0
    via $drop_x $bus 2 3
    hwire metal2 [expr {$drop_x - 0.3}] $pmos(source,bus0) $bus 0.8
}

# end straps down to the bias row's upper strip
foreach x [list [expr {$pmos(source,well0) + 1.45}] [expr {$pmos(source,well1) - 1.45}]] {
    vwire metal1 $x $pmos(bias,top) $pmos(source,bottom) 0.5
}

# gate bridge between the two gate lines
set bridge_x [expr {$pmos(source,gate0) + 1.0}]
via $bridge_x $pmos(source,gate)
via $bridge_x $pmos(bias,gate)
vwire metal2 $bridge_x $pmos(bias,gate) $pmos(source,gate) 0.4

# ------------------------------------------------------------------------------
# Bias legs and mirror
# ------------------------------------------------------------------------------

set pbus_x1 $pmos(bias,bus1)
set vdd_y   [expr {$pmos(bias,top) + 0.175}]
set side_x  [expr {max($pmos(bias,well1), $pmos(source,well1)) + 4.0}]
set side_x1 [expr {$side_x + $l(rsa) + 5.82}]

# supply line along the top
hwire metal1 [expr {$pmos(bias,well1) - 1.5}] $side_x1 $vdd_y 0.55

# MPA leg, two segments laid across the top of the column
set rsa_pitch [expr {$w(rsa) + 0.48}]
set rsa_end   [expr {$l(rsa) / 2.0 + 1.0}]
set rsa_x     [expr {($side_x + $side_x1) / 2.0}]
set rsa_y     [expr {$vdd_y - 2.7}]
place rsa rsa $rsa_x $rsa_y turn nx 2 guard 1
set upper [expr {$rsa_y + $rsa_pitch / 2.0}]
set lower [expr {$rsa_y - $rsa_pitch / 2.0}]
set sa_x  [expr {$rsa_x - $rsa_end}]
vwire metal1 [expr {$rsa_x + $rsa_end}] $lower $upper 0.6
vwire metal1 $sa_x $upper $vdd_y 0.3
set bus [expr {$bias_y + $bus_height(sa)}]
hwire metal2 $pbus_x1 $sa_x $bus 0.8
via $sa_x $lower 1 3
via $sa_x $bus 2 3
vwire metal3 $sa_x $lower $bus 0.6

# NMOS mirror, its nbias bus in line with the PMOS one
set n_pitch  [expr {$l(nmos) + 1.0}]
set n_strip  [expr {$l(nmos) / 2.0 + 0.145}]
set n_gate   [expr {$w(nmos) / 2.0 + 0.16}]
set n_units  [llength $nmos_row]
set n_x0     [expr {$side_x + 4.0 + $n_pitch / 2.0}]
set n_x1     [expr {$n_x0 + ($n_units - 1) * $n_pitch}]
set n_y      [expr {$bias_y + $bus_height(nbias) - $nmos_bus(nbias)}]
set n_tap    [expr {$n_y - $w(nmos) / 2.0 - 2.0}]
set n_left   [expr {$n_x0 - $n_pitch / 2.0 - 1.0}]
set n_right  [expr {$n_x1 + $n_pitch / 2.0}]

foreach net [array names nmos_bus] {
    hwire metal2 $n_left $n_right [expr {$n_y + $nmos_bus($net)}] 0.8
}
hwire metal2 $pbus_x1 $n_left [expr {$bias_y + $bus_height(nbias)}] 0.8
for {set k 0} {$k < $n_units} {incr k} {
    set x    [expr {$n_x0 + $k * $n_pitch}]
    set kind [lindex $nmos_row $k]
    place mn_$k nmos $x $n_y
    via [expr {$x - $n_strip}] [expr {$n_y + $nmos_bus(vss)}]
    if {$kind eq "d"} {
        # dummy gate tied to its source and drain
        rect metal1 [expr {$x - $n_strip - 0.115}] [expr {$n_y + $w(nmos) / 2.0 - 0.1}] \
            [expr {$x + $n_strip + 0.115}] [expr {$n_y + $n_gate + 0.23}]
        via [expr {$x + $n_strip}] [expr {$n_y + $nmos_bus(vss)}]
    } elseif {$kind eq "n"} {
        via [expr {$x + $n_strip}] [expr {$n_y + $nmos_bus(nbias)}]
        rect metal1 [expr {$x + $n_strip - 0.115}] [expr {$n_y + $w(nmos) / 2.0 - 0.1}] \
            [expr {$x + $n_strip + 0.115}] [expr {$n_y + $n_gate + 0.1}]
    } else {
        via [expr {$x + $n_strip}] [expr {$n_y + $nmos_bus(amp_bias)}]
    }
}
rect metal1 [expr {$n_x0 + $n_pitch - $l(nmos) / 2.0 + 0.02}] [expr {$n_y + $n_gate}] \
    [expr {$n_x1 - $n_pitch + $l(nmos) / 2.0 - 0.02}] [expr {$n_y + $n_gate + 0.44}]

# substrate tap under the mirror, tied to its vss bus
tap p [expr {$n_left - 0.5}] [expr {$n_right + 0.5}] $n_tap
via [expr {$n_left + 0.3}] [expr {$n_y + $nmos_bus(vss)}]
vwire metal1 [expr {$n_left + 0.3}] [expr {$n_y + $nmos_bus(vss)}] $n_tap 0.5

# MPB leg, seven segments from vdd to sb
set rsb_n      7
set rsb_pitch  [expr {$w(rsb) + 0.48}]
set rsb_height [expr {$l(rsb) + 5.82}]
set rsb_x      [expr {$side_x + 4.0 + [array_half rsb $rsb_n]}]
set rsb_y      [expr {$n_tap - 2.65 - $rsb_height / 2.0}]
set rsb_head   [expr {$l(rsb) / 2.0 + 1.0}]
place rsb rsb $rsb_x $rsb_y nx $rsb_n guard 1
for {set q 0} {$q < $rsb_n} {incr q} {
    set rsb_xq($q) [expr {$rsb_x + ($q - ($rsb_n - 1) / 2.0) * $rsb_pitch}]
}
for {set q 0} {$q < $rsb_n - 1} {incr q} {
    set y [expr {$q % 2 == 0 ? $rsb_y - $rsb_head : $rsb_y + $rsb_head}]
    hwire metal1 $rsb_xq($q) $rsb_xq([expr {$q + 1}]) $y 0.6
}
set top  [expr {$rsb_y + $rsb_head}]
via $rsb_xq(0) $top 1 3
via $rsb_xq(0) $vdd_y 1 3
vwire metal3 $rsb_xq(0) $top $vdd_y 0.6
set end  [expr {$rsb_n - 1}]
set sb_y [expr {$rsb_y + ($rsb_n % 2 == 1 ? -$rsb_head : $rsb_head)}]
set bus  [expr {$bias_y + $bus_height(sb)}]
hwire metal2 $pbus_x1 $rsb_xq($end) $bus 0.8
via $rsb_xq($end) $sb_y 1 3
via $rsb_xq($end) $bus 2 3
vwire metal3 $rsb_xq($end) $sb_y $bus 0.6

# ------------------------------------------------------------------------------
# PNP array
# ------------------------------------------------------------------------------

# The kit cell is 3.98 um square and steps at 3.72 um, so neighbours share
# their collector ring. Every emitter gets the same metal 2 bar across the
# a and c tracks of its column, and only the via 2 at one end of the bar
# picks the net, so the metal over every unit is alike.
set pnp_step  3.72
set pnp_n     [llength $emitter_net]
set pnp_size  [expr {($pnp_n - 1) * $pnp_step + 3.98}]

# The kit cell's p+ implant fills its square, so the ring sits 0.8 um off
# the array to keep the implants 0.38 um apart (psdm.1 in KLayout).
set ring_inset 2.1
set ring_x0   [expr {$rsb_x + [array_half rsb $rsb_n] + 4.0}]
set ring_size [expr {$pnp_size + 2 * $ring_inset}]
set ring_y1   [expr {$n_tap - 2.0}]
set ring_y0   [expr {$ring_y1 - $ring_size}]
set ring_x1   [expr {$ring_x0 + $ring_size}]
set pnp_x0    [expr {$ring_x0 + $ring_inset}]
set pnp_y0    [expr {$ring_y0 + $ring_inset}]
set pnp_y1    [expr {$pnp_y0 + $pnp_size}]
array set bus_y [list c [expr {$ring_y0 - 1.0}] a [expr {$ring_y0 - 2.2}]]

guard_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1

for {set row 0} {$row < $pnp_n} {incr row} {
    for {set col 0} {$col < $pnp_n} {incr col} {
        set ex [expr {$pnp_x0 + $col * $pnp_step + 1.99}]
        set ey [expr {$pnp_y0 + $row * $pnp_step + 1.99}]
        place q_${col}_$row pnp $ex $ey

        # base ring to collector ring
        rect locali [expr {$ex - 0.29}] [expr {$ey + 0.96}] [expr {$ex + 0.29}] [expr {$ey + 1.43}]
        rect mcon   [expr {$ex - 0.085}] [expr {$ey + 1.11}] [expr {$ex + 0.085}] [expr {$ey + 1.28}]

        # emitter bar
        via $ex $ey
        hwire metal2 [expr {$ex + $track(a) - 0.2}] [expr {$ex + $track(c) + 0.2}] $ey 0.4
        set net [lindex $emitter_net $row $col]
        if {$net eq "d"} {
            vwire metal1 $ex $ey [expr {$ey + 1.195}] 0.4
        } else {
            via [expr {$ex + $track($net)}] $ey 2 3
        }
    }
    # bases and collectors to both sides of the ring
    set gy [expr {$pnp_y0 + $row * $pnp_step + 3.185}]
    hwire metal1 [expr {$ring_x0 + 0.8}] [expr {$ring_x1 - 0.8}] $gy 0.4
}

# tracks of both nets in every column, down to the buses
for {set col 0} {$col < $pnp_n} {incr col} {
    set ex [expr {$pnp_x0 + $col * $pnp_step + 1.99}]
    foreach net {a c} {
        set tx [expr {$ex + $track($net)}]
        vwire metal3 $tx $pnp_y1 $bus_y($net) 0.4
        via $tx $bus_y($net) 2 3
    }
}
set qbus_x0 [expr {$pnp_x0 + 1.99 + $track(a) - 0.5}]
set qbus_x1 [expr {$pnp_x0 + ($pnp_n - 1) * $pnp_step + 1.99 + $track(c) + 0.5}]
foreach net {c a} {
    hwire metal2 $qbus_x0 $qbus_x1 $bus_y($net) 0.6
}

# The vss port is a pad right of the mirror's strip. The ring returns to it
# on a line of its own, so the substrate current of the array does not
# flow through the mirror's strip.
set pad_x [expr {max($n_right, $ring_x1) + 3.0}]
set pad_y [expr {$n_tap + 0.175}]
rect metal1 [expr {$pad_x - 1.0}] [expr {$pad_y - 1.0}] [expr {$pad_x + 1.0}] [expr {$pad_y + 1.0}]
hwire metal1 [expr {$n_right + 0.2}] $pad_x $pad_y 0.55
hwire metal1 [expr {$ring_x1 - 1.1}] [expr {$pad_x + 0.5}] [expr {$ring_y1 - 0.9}] 1.0
vwire metal1 $pad_x [expr {$ring_y1 - 1.4}] $pad_y 1.0

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set x [expr {$pmos(bias,well0) + 1.2}]
pin vdd      metal1 $x [expr {$pmos(bias,bottom) - 0.1}] [expr {$x + 0.5}] [expr {$pmos(bias,bottom) + 0.45}]
pin vss      metal1 [expr {$pad_x - 1.0}] [expr {$pad_y - 1.0}] [expr {$pad_x + 1.0}] [expr {$pad_y + 1.0}]
set y $pmos(source,gate)
pin pgate    metal1 $pmos(source,gate0) [expr {$y - 0.215}] [expr {$pmos(source,gate0) + 1.0}] [expr {$y + 0.215}]
foreach net {x1 x2} {
    set y [expr {$source_y + $bus_height($net)}]
    pin $net metal2 $pmos(source,bus0) [expr {$y - 0.4}] [expr {$pmos(source,bus0) + 1.0}] [expr {$y + 0.4}]
}
foreach net {a c} {
    pin $net metal2 $qbus_x0 [expr {$bus_y($net) - 0.3}] [expr {$qbus_x0 + 0.6}] [expr {$bus_y($net) + 0.3}]
}
set y [expr {$n_y + $nmos_bus(amp_bias)}]
pin amp_bias metal2 $n_left [expr {$y - 0.4}] [expr {$n_left + 1.0}] [expr {$y + 0.4}]
set y [expr {$bias_y + $bus_height(ibias)}]
pin ibias    metal2 $pmos(bias,bus0) [expr {$y - 0.4}] [expr {$pmos(bias,bus0) + 1.0}] [expr {$y + 0.4}]

select top cell
gds write bandgap_core
quit -noprompt
