# ------------------------------------------------------------------------------
# bandgap_core.tcl   PNP pair, PMOS sources and degeneration array
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

#                 generator                          w      l
set size(pmos)  {sky130_fd_pr__pfet_01v8            40     20   }
set size(nmos)  {sky130_fd_pr__nfet_01v8            10     8    }
set size(rdeg)  {sky130_fd_pr__res_high_po_2p85     2.85   40   }
set size(rsb)   {sky130_fd_pr__res_high_po_0p69     0.69   10.85}
set size(rsa)   {sky130_fd_pr__res_high_po_0p35     0.35   37   }
set size(pnp)   {sky130_fd_pr__pnp_05v5_W0p68L0p68  0.68   0.68 }

foreach device [array names size] {
    lassign $size($device) gen($device) w($device) l($device)
}

# ------------------------------------------------------------------------------
# Arrangement
# ------------------------------------------------------------------------------

# PMOS row, left to right (d dummy, b MPB, a MPA, 1 MP1, 2 MP2)
set pmos_row {d a b b b a 1 2 2 1 1 2 2 1 1 2 2 1 a b b b d}
array set pmos_source {b sb  a sa  1 s1  2 s2}
array set pmos_drain  {b ibias  a nbias  1 x1  2 x2}

# PMOS bus heights from the row centre
array set pmos_bus {sa -14  sb -11  s2 -8  s1 -5  x1 5  x2 8  ibias 11  nbias 14}

# degeneration array, 1 for RS1 and 2 for RS2, dummies at both ends
set rdeg_row {d 1 2 2 1 1 2 2 1 1 2 2 1 1 2 2 1 d}

# NMOS mirror, left to right (d dummy, m amp_bias output, n nbias diode)
set nmos_row {d m n m m d}
array set nmos_bus {vss -3  amp_bias 0  nbias 3}

# PNP emitters by row from the bottom, Q1 in the centre
set emitter_net {
    {c c c}
    {c a c}
    {c c c}
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

proc via1 {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via1   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Place a generated device with its bounding box centred on (x, y).
proc place {name device x y args} {
    global gen w l
    set turn 0
    if {[lindex $args 0] eq "turn"} {
        set turn 1
        set args [lrange $args 1 end]
    }
    box values $x $y $x $y
    if {$device eq "pnp"} {
        magic::gencell sky130::$gen($device) $name
    } elseif {[string match r* $device]} {
        magic::gencell sky130::$gen($device) $name l $l($device) {*}$args
    } else {
        magic::gencell sky130::$gen($device) $name w $w($device) l $l($device) \
            nf 1 guard 0 {*}$args
    }
    select cell $name
    if {$turn} { rotate 90 }
    lassign [box values] x0 y0 x1 y1
    move e [expr {$x - ($x0 + $x1) / 2.0}]
    move n [expr {$y - ($y0 + $y1) / 2.0}]
    select clear
}

# Substrate or well tap strip, metal on its upper half
proc tap {kind x0 x1 y} {
    if {$kind eq "n"} {
        set diff nsubdiff ; set cont nsubdiffcont
    } else {
        set diff psubdiff ; set cont psubdiffcont
    }
    rect $diff    $x0 [expr {$y - 0.65}] $x1 [expr {$y + 0.65}]
    rect locali   [expr {$x0 + 0.2}] [expr {$y - 0.45}] [expr {$x1 - 0.2}] [expr {$y + 0.45}]
    rect $cont    [expr {$x0 + 0.3}] [expr {$y - 0.35}] [expr {$x1 - 0.3}] [expr {$y - 0.18}]
    rect metal1   [expr {$x0 + 0.2}] [expr {$y - 0.1}] [expr {$x1 - 0.2}] [expr {$y + 0.45}]
    rect mcon     [expr {$x0 + 0.3}] [expr {$y + 0.1}] [expr {$x1 - 0.3}] [expr {$y + 0.27}]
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

load bandgap_core
units microns
box values 0 0 0 0

# ------------------------------------------------------------------------------
# PMOS row
# ------------------------------------------------------------------------------

set row_y    100.0
set row_x0   13.0
set pitch    [expr {$l(pmos) + 2.0}]
set strip    [expr {$l(pmos) / 2.0 + 0.145}]
set gate_y   [expr {$w(pmos) / 2.0 + 0.205}]
set units    [llength $pmos_row]
set row_x1   [expr {$row_x0 + ($units - 1) * $pitch}]

# well and taps above and below
set tap_top  [expr {$row_y + $w(pmos) / 2.0 + 2.0}]
set tap_bot  [expr {$row_y - $w(pmos) / 2.0 - 2.0}]
set well_x0  [expr {$row_x0 - $pitch / 2.0 - 2.0}]
set well_x1  [expr {$row_x1 + $pitch / 2.0 + 2.0}]
rect nwell $well_x0 [expr {$tap_bot - 2.0}] $well_x1 [expr {$tap_top + 2.0}]
tap n [expr {$well_x0 + 1.0}] [expr {$well_x1 - 1.0}] $tap_top
tap n [expr {$well_x0 + 1.0}] [expr {$well_x1 - 1.0}] $tap_bot

# Magic's LU.3 wants every P-diff within 15 um of an N-tap, which the 40 um
# fingers miss from the rows above and below, so a tap column also runs
# between every pair of units. Their local interconnect joins both rows.
for {set k 0} {$k <= $units} {incr k} {
    set x [expr {$row_x0 + ($k - 0.5) * $pitch}]
    vwire nsubdiff     $x $tap_bot $tap_top 0.6
    vwire locali       $x $tap_bot $tap_top 0.5
    vwire nsubdiffcont $x [expr {$tap_bot + 0.7}] [expr {$tap_top - 0.7}] 0.17
}
foreach x [list [expr {$well_x0 + 1.45}] [expr {$well_x1 - 1.45}]] {
    vwire metal1 $x $tap_bot [expr {$tap_top + 0.4}] 0.5
}

# units and their straps
set pbus_x0 [expr {$row_x0 + $pitch / 2.0}]
set pbus_x1 [expr {$row_x1 - $pitch / 2.0}]
foreach net [array names pmos_bus] {
    hwire metal2 $pbus_x0 $pbus_x1 [expr {$row_y + $pmos_bus($net)}] 0.8
}
for {set k 0} {$k < $units} {incr k} {
    set x    [expr {$row_x0 + $k * $pitch}]
    set kind [lindex $pmos_row $k]
    place mp_$k pmos $x $row_y
    if {$kind eq "d"} {
        # dummy gate, source and drain on the lower tap
        rect metal1 [expr {$x - $strip - 0.115}] $tap_bot \
            [expr {$x + $strip + 0.115}] [expr {$row_y - $w(pmos) / 2.0 + 0.1}]
        continue
    }
    via1 [expr {$x - $strip}] [expr {$row_y + $pmos_bus($pmos_source($kind))}]
    via1 [expr {$x + $strip}] [expr {$row_y + $pmos_bus($pmos_drain($kind))}]
}

# common gate along the top contacts
set gate_x0 [expr {$row_x0 + $pitch - $l(pmos) / 2.0 + 0.02}]
set gate_x1 [expr {$row_x1 - $pitch + $l(pmos) / 2.0 - 0.02}]
rect metal1 $gate_x0 [expr {$row_y + $gate_y}] $gate_x1 [expr {$row_y + $gate_y + 0.43}]

# ------------------------------------------------------------------------------
# Degeneration array
# ------------------------------------------------------------------------------

# Neighbouring segments of one source join in metal1. A strap that has to
# pass a pair of the other source's segments runs in metal2.
set rdeg_pitch [expr {$w(rdeg) + 0.48}]
set rdeg_n     [llength $rdeg_row]
set rdeg_half  [array_half rdeg $rdeg_n]
set rdeg_mid   [expr {$well_x1 + 4.0 + $rdeg_half}]
set rdeg_y     [expr {$row_y - 2.0}]
set head       [expr {$l(rdeg) / 2.0 + 1.0}]
set ring       [expr {$l(rdeg) / 2.0 + 2.645}]
set vdd_y      [expr {$tap_top + 0.175}]
place rdeg rdeg $rdeg_mid $rdeg_y nx $rdeg_n guard 1

proc rdeg_x {p} {
    global rdeg_mid rdeg_pitch rdeg_n
    return [expr {$rdeg_mid + ($p - ($rdeg_n - 1) / 2.0) * $rdeg_pitch}]
}

# chain each source from vdd, alternating bottom and top heads
foreach source {1 2} {
    set chain {}
    for {set p 0} {$p < $rdeg_n} {incr p} {
        if {[lindex $rdeg_row $p] eq $source} { lappend chain $p }
    }
    set first($source) [lindex $chain 0]
    set last($source)  [lindex $chain end]
    for {set i 0} {$i < [llength $chain] - 1} {incr i} {
        set p0 [lindex $chain $i]
        set p1 [lindex $chain [expr {$i + 1}]]
        set y  [expr {$i % 2 == 0 ? $rdeg_y - $head : $rdeg_y + $head}]
        if {$p1 - $p0 == 1} {
            hwire metal1 [rdeg_x $p0] [rdeg_x $p1] $y 0.6
        } else {
            via1 [rdeg_x $p0] $y
            via1 [rdeg_x $p1] $y
            hwire metal2 [rdeg_x $p0] [rdeg_x $p1] $y 0.6
        }
    }
}

# supply heads up to the line from the upper well tap
hwire metal1 [rdeg_x $first(1)] [rdeg_x $first(2)] [expr {$rdeg_y + $head}] 0.6
vwire metal1 [expr {([rdeg_x $first(1)] + [rdeg_x $first(2)]) / 2.0}] \
    [expr {$rdeg_y + $head}] $vdd_y 1.0

# Dummies are shorted head to head and tied to the guard ring, which is
# ground through the substrate.
foreach p [list 0 [expr {$rdeg_n - 1}]] {
    vwire metal1 [rdeg_x $p] [expr {$rdeg_y + $head}] [expr {$rdeg_y - $ring - 0.2}] 1.0
    set x [rdeg_x $p]
    rect mcon [expr {$x - 0.085}] [expr {$rdeg_y - $ring - 0.085}] \
        [expr {$x + 0.085}] [expr {$rdeg_y - $ring + 0.085}]
}

# sources from the PMOS buses
foreach source {1 2} net {s1 s2} {
    set x   [rdeg_x $last($source)]
    set bus [expr {$row_y + $pmos_bus($net)}]
    hwire metal2 $pbus_x1 $x $bus 0.8
    via1 $x [expr {$rdeg_y + $head}]
    via2 $x [expr {$rdeg_y + $head}]
    via2 $x $bus
    vwire metal3 $x [expr {$rdeg_y + $head}] $bus 0.6
}

# ------------------------------------------------------------------------------
# Bias legs, mirror and PNP array
# ------------------------------------------------------------------------------

set side_x [expr {$rdeg_mid + $rdeg_half + 4.0}]
set side_x1 [expr {$side_x + $l(rsa) + 5.82}]

# supply line along the top
hwire metal1 [expr {$well_x1 - 1.5}] $side_x1 $vdd_y 0.55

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
set bus [expr {$row_y + $pmos_bus(sa)}]
hwire metal2 $pbus_x1 $sa_x $bus 0.8
via1 $sa_x $lower
via2 $sa_x $lower
via2 $sa_x $bus
vwire metal3 $sa_x $lower $bus 0.6

# NMOS mirror, its nbias bus in line with the PMOS one
set n_pitch  [expr {$l(nmos) + 1.0}]
set n_strip  [expr {$l(nmos) / 2.0 + 0.145}]
set n_gate   [expr {$w(nmos) / 2.0 + 0.16}]
set n_units  [llength $nmos_row]
set n_x0     [expr {$side_x + 4.0 + $n_pitch / 2.0}]
set n_x1     [expr {$n_x0 + ($n_units - 1) * $n_pitch}]
set n_y      [expr {$row_y + $pmos_bus(nbias) - $nmos_bus(nbias)}]
set n_tap    [expr {$n_y - $w(nmos) / 2.0 - 2.0}]
set n_left   [expr {$n_x0 - $n_pitch / 2.0 - 1.0}]
set n_right  [expr {$n_x1 + $n_pitch / 2.0}]

foreach net [array names nmos_bus] {
    hwire metal2 $n_left $n_right [expr {$n_y + $nmos_bus($net)}] 0.8
}
hwire metal2 $pbus_x1 $n_left [expr {$row_y + $pmos_bus(nbias)}] 0.8
for {set k 0} {$k < $n_units} {incr k} {
    set x    [expr {$n_x0 + $k * $n_pitch}]
    set kind [lindex $nmos_row $k]
    place mn_$k nmos $x $n_y
    via1 [expr {$x - $n_strip}] [expr {$n_y + $nmos_bus(vss)}]
    if {$kind eq "d"} {
        # dummy gate tied to its source and drain
        rect metal1 [expr {$x - $n_strip - 0.115}] [expr {$n_y + $w(nmos) / 2.0 - 0.1}] \
            [expr {$x + $n_strip + 0.115}] [expr {$n_y + $n_gate + 0.23}]
        via1 [expr {$x + $n_strip}] [expr {$n_y + $nmos_bus(vss)}]
    } elseif {$kind eq "n"} {
        via1 [expr {$x + $n_strip}] [expr {$n_y + $nmos_bus(nbias)}]
        rect metal1 [expr {$x + $n_strip - 0.115}] [expr {$n_y + $w(nmos) / 2.0 - 0.1}] \
            [expr {$x + $n_strip + 0.115}] [expr {$n_y + $n_gate + 0.1}]
    } else {
        via1 [expr {$x + $n_strip}] [expr {$n_y + $nmos_bus(amp_bias)}]
    }
}
rect metal1 [expr {$n_x0 + $n_pitch - $l(nmos) / 2.0 + 0.02}] [expr {$n_y + $n_gate}] \
    [expr {$n_x1 - $n_pitch + $l(nmos) / 2.0 - 0.02}] [expr {$n_y + $n_gate + 0.44}]

# substrate tap under the mirror, tied to its vss bus
tap p [expr {$n_left - 0.5}] [expr {$n_right + 0.5}] $n_tap
via1 [expr {$n_left + 0.3}] [expr {$n_y + $nmos_bus(vss)}]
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
via1 $rsb_xq(0) $top
via2 $rsb_xq(0) $top
via1 $rsb_xq(0) $vdd_y
via2 $rsb_xq(0) $vdd_y
vwire metal3 $rsb_xq(0) $top $vdd_y 0.6
set end  [expr {$rsb_n - 1}]
set sb_y [expr {$rsb_y + ($rsb_n % 2 == 1 ? -$rsb_head : $rsb_head)}]
set bus  [expr {$row_y + $pmos_bus(sb)}]
hwire metal2 $pbus_x1 $rsb_xq($end) $bus 0.8
via1 $rsb_xq($end) $sb_y
via2 $rsb_xq($end) $sb_y
via2 $rsb_xq($end) $bus
vwire metal3 $rsb_xq($end) $sb_y $bus 0.6

# The kit cell is 3.98 um square and steps at 3.72 um, so neighbours share
# their collector ring. Every emitter takes a metal2 stub to the right, of
# one length for each net, then a metal3 track of its net down to the bus.
# Both nets have a track in every column to keep the array symmetric.
set pnp_step 3.72
set pnp_x0   [expr {$rsb_x + [array_half rsb $rsb_n] + 4.0}]
set pnp_y0   [expr {$n_tap - 3.0 - 3 * $pnp_step}]
array set track {c 1.5  a 2.5}
array set bus_y [list c [expr {$pnp_y0 - 2.0}] a [expr {$pnp_y0 - 3.5}]]
set top_y  [expr {$pnp_y0 + 3 * $pnp_step}]
set ground [expr {$pnp_x0 + 3 * $pnp_step + 1.2}]

for {set row 0} {$row < 3} {incr row} {
    for {set col 0} {$col < 3} {incr col} {
        set ex [expr {$pnp_x0 + $col * $pnp_step + 1.99}]
        set ey [expr {$pnp_y0 + $row * $pnp_step + 1.99}]
        place q_${col}_$row pnp $ex $ey

        # base ring to collector ring
        rect locali [expr {$ex - 0.29}] [expr {$ey + 0.96}] [expr {$ex + 0.29}] [expr {$ey + 1.43}]
        rect mcon   [expr {$ex - 0.085}] [expr {$ey + 1.11}] [expr {$ex + 0.085}] [expr {$ey + 1.28}]

        # emitter strap
        set net [lindex $emitter_net $row $col]
        via1 $ex $ey
        hwire metal2 [expr {$ex - 0.3}] [expr {$ex + $track($net) + 0.3}] $ey 0.6
        via2 [expr {$ex + $track($net)}] $ey
    }
    # bases to the ground spine
    set gy [expr {$pnp_y0 + $row * $pnp_step + 3.185}]
    hwire metal1 [expr {$pnp_x0 + 1.5}] $ground $gy 0.4
}
vwire metal1 $ground [expr {$pnp_y0 + 2.985}] $n_tap 0.5

# tracks down to the buses
for {set col 0} {$col < 3} {incr col} {
    set ex [expr {$pnp_x0 + $col * $pnp_step + 1.99}]
    foreach net {c a} {
        set tx [expr {$ex + $track($net)}]
        vwire metal3 $tx $top_y $bus_y($net) 0.4
        via2 $tx $bus_y($net)
    }
}
set qbus_x0 [expr {$pnp_x0 + 1.99 + $track(c) - 0.5}]
set qbus_x1 [expr {$pnp_x0 + 2 * $pnp_step + 1.99 + $track(a) + 0.5}]
foreach net {c a} {
    hwire metal2 $qbus_x0 $qbus_x1 $bus_y($net) 0.6
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin vdd      metal1 [expr {$well_x0 + 1.2}] [expr {$tap_bot - 0.1}] [expr {$well_x0 + 1.7}] [expr {$tap_bot + 0.45}]
pin vss      metal1 [expr {$n_left}] [expr {$n_tap - 0.1}] [expr {$n_left + 1.0}] [expr {$n_tap + 0.45}]
pin pgate    metal1 $gate_x0 [expr {$row_y + $gate_y}] [expr {$gate_x0 + 1.0}] [expr {$row_y + $gate_y + 0.43}]
foreach net {x1 x2} {
    set y [expr {$row_y + $pmos_bus($net)}]
    pin $net metal2 $pbus_x0 [expr {$y - 0.4}] [expr {$pbus_x0 + 1.0}] [expr {$y + 0.4}]
}
foreach net {a c} {
    pin $net metal2 $qbus_x0 [expr {$bus_y($net) - 0.3}] [expr {$qbus_x0 + 0.6}] [expr {$bus_y($net) + 0.3}]
}
set y [expr {$n_y + $nmos_bus(amp_bias)}]
pin amp_bias metal2 $n_left [expr {$y - 0.4}] [expr {$n_left + 1.0}] [expr {$y + 0.4}]
set y [expr {$row_y + $pmos_bus(ibias)}]
pin ibias    metal2 $pbus_x0 [expr {$y - 0.4}] [expr {$pbus_x0 + 1.0}] [expr {$y + 0.4}]

select top cell
gds write bandgap_core
quit -noprompt
