# ------------------------------------------------------------------------------
# core_amp.tcl   Two-stage Miller amplifier of the core
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------

# One generated device per group, w and l per finger. The input pair is four
# rows of sixteen 25 um fingers, so each 100/7 unit is four fingers. Wider
# fingers would leave the middle of the diffusion more than 15 um from the
# well taps (LU.3).
#                  generator                        w      l      nf
set size(bias)   {sky130_fd_pr__pfet_01v8           20     4      2 }
set size(tail)   {sky130_fd_pr__pfet_01v8           20     4      4 }
set size(source) {sky130_fd_pr__pfet_01v8           20     4      6 }
set size(pair0)  {sky130_fd_pr__pfet_01v8_lvt       25     7      16}
set size(pair1)  {sky130_fd_pr__pfet_01v8_lvt       25     7      16}
set size(pair2)  {sky130_fd_pr__pfet_01v8_lvt       25     7      16}
set size(pair3)  {sky130_fd_pr__pfet_01v8_lvt       25     7      16}
set size(load)   {sky130_fd_pr__nfet_01v8           20     20     4 }
set size(stage)  {sky130_fd_pr__nfet_01v8           10     5      3 }
set size(rz)     {sky130_fd_pr__res_high_po_0p69    0.69   10.5   3 }

# Miller capacitor, nx by ny units at the generator's largest size
#                  generator                        w      l      nx  ny
set size(cc)     {sky130_fd_pr__cap_mim_m3_1        30     30     4   4 }

# Source and drain nets of each group from left to right, and the gate net
set columns(bias)   {vdd bias vdd}
set columns(tail)   {vdd tail vdd tail vdd}
set columns(source) {vdd out vdd out vdd out vdd}
set columns(load)   {n1 vss n2 vss n1}
set columns(stage)  {vss out vss out}
array set gate_net  {bias bias  tail bias  source bias  load n2  stage n1}

# Input pair, finger by finger (a inp, b inn, d dummy). Each row is
# symmetric, and the outer rows hold eight inp fingers to six inn while the
# middle rows hold the reverse, so both sides share one centroid. Every row
# ends on tail, so the dummies have all terminals on tail.
set columns(pair0) {tail tail n1   tail n2   tail n1   tail n2   tail n1   tail n2   tail n1   tail tail}
set fingers(pair0) {   d    a    a    b    b    a    a    b    b    a    a    b    b    a    a    d    }
set columns(pair1) {tail tail n2   tail n1   tail n2   tail n1   tail n2   tail n1   tail n2   tail tail}
set fingers(pair1) {   d    b    b    a    a    b    b    a    a    b    b    a    a    b    b    d    }
set columns(pair2) $columns(pair1)
set fingers(pair2) $fingers(pair1)
set columns(pair3) $columns(pair0)
set fingers(pair3) $fingers(pair0)
set pair_rows {pair0 pair1 pair2 pair3}

# Rows from the bottom: groups left to right, well or substrate net, gap to
# the row below, and the metal 2 buses with their heights from the row centre.
# The pair rows share their rings, so the pair sits in one well.
#                 groups               tie    gap   buses
set row(nmos)  {{load stage rz}        vss    0     {n2 3.75  out 1.25  vss -1.25  n1 -3.75}}
set row(pair0) {{pair0}                tail   2.5   {n2 8     tail 0    n1 -8}}
set row(pair1) {{pair1}                tail   0     {n2 8     tail 0    n1 -8}}
set row(pair2) {{pair2}                tail   0     {n2 8     tail 0    n1 -8}}
set row(pair3) {{pair3}                tail   0     {n2 8     tail 0    n1 -8}}
set row(pmos)  {{bias tail source}     vdd    2.5   {bias 7.5  out 2.5  tail -2.5  vdd -7.5}}
set rows {nmos pair0 pair1 pair2 pair3 pmos}

# Gate contact row used for the gate strap (1 above, -1 below the diffusion)
array set gate_side {bias 1  tail 1  source 1  load 1  stage -1}

# Metal 3 trunks in the channel left of the rows, by x
array set trunk {out 1.5  n1 3.5  n2 5.5  tail 7.5  inp 9.5  inn 11.5}

# left edge of the rows, gap between rings in a row
set rows_x   17
set ring_gap 1.0

# Groups that abut share a ring side. Only equal heights may abut, because
# rings that overlap in part are refused between subcells.
set abut {bias tail source}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Place a generated device with the lower left corner of its ring at (x, y),
# and keep its centre and half sizes.
proc place {name x y args} {
    global size
    lassign $size($name) generator w l n
    select clear
    box values $x $y $x $y
    if {[string match *res* $generator]} {
        magic::gencell sky130::$generator $name l $l nx $n {*}$args
    } elseif {[string match *cap* $generator]} {
        magic::gencell sky130::$generator $name w $w l $l {*}$args
    } else {
        magic::gencell sky130::$generator $name w $w l $l nf $n {*}$args
    }
    keep_geometry $name $x $y
}

# gate contact row above (1) or below (-1) the diffusion
proc gate {name side} {
    lassign $::size($name) generator w
    set reach [expr {[string match *pfet* $generator] ? 0.32 : 0.275}]
    expr {[cy $name] + $side * ($w / 2.0 + $reach)}
}

# metal 1 over the gate contacts of fingers k0 to k1
proc gate_strap {name side k0 k1} {
    hwire metal1 [expr {[column $name $k0] + 0.165}] \
        [expr {[column $name [expr {$k1 + 1}]] - 0.165}] [gate $name $side] 0.23
}

proc pin {name layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.4 0 0 0 c $layer
    port make [incr ::port_index]
}

# bus ends, widened as connections are made
proc reach {row net x} {
    global bus_end
    set key $row,$net
    if {![info exists bus_end($key)] || $x > $bus_end($key)} {
        set bus_end($key) $x
    }
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

load core_amp
snap internal
units microns

# Each row is placed at its final height once the tallest ring in it is known.
set top 0
foreach name $rows {
    lassign $row($name) groups tie gap
    set top [expr {$top + $gap}]
    set x $rows_x
    foreach group $groups {
        place $group $x 0 guard 1 viagl 100 viagr 100
        set x [expr {$x + 2 * [hx $group]}]
        if {$group ni $abut} {
            set x [expr {$x + $ring_gap}]
        }
    }
    set half 0
    foreach group $groups {
        set half [expr {max($half, [hy $group])}]
    }
    set centre($name) [expr {$top + $half}]
    foreach group $groups {
        shift $group 0 [expr {$centre($name) - [cy $group]}]
    }
    set bottom($name) $top
    set top [expr {$centre($name) + $half}]
}
set rows_top $top

# The capacitor covers the input pair and the PMOS row, which use metal 1 and
# metal 2 only, so its metal 3 plates stay clear of the straps.
lassign $size(cc) generator cap_w cap_l nx ny
set cap_pitch_x [expr {$cap_w + 3.06}]
set cap_pitch_y [expr {$cap_l + 1.6}]
set cap_x [expr {$trunk(inn) + 4 + $nx * $cap_pitch_x / 2.0}]
set cap_y [expr {($bottom(pair0) + $rows_top) / 2.0}]
place cc 0 0 nx $nx ny $ny
shift cc [expr {$cap_x - [cx cc]}] [expr {$cap_y - [cy cc]}]

# ------------------------------------------------------------------------------
# Row straps
# ------------------------------------------------------------------------------

set bus_width 1.0

foreach name $rows {
    lassign $row($name) groups tie gap buses
    foreach {net offset} $buses {
        set bus_y($name,$net) [expr {$centre($name) + $offset}]
    }

    foreach group $groups {
        lassign $size($group) generator w l nf

        # well or substrate tie on the left ring side
        set ring_x [expr {[cx $group] - [hx $group]}]
        via $ring_x $bus_y($name,$tie)
        reach $name $tie $ring_x

        if {![info exists columns($group)]} {
            continue
        }

        # sources and drains
        set j 0
        foreach net $columns($group) {
            if {[info exists bus_y($name,$net)]} {
                via [column $group $j] $bus_y($name,$net)
                reach $name $net [column $group $j]
            }
            incr j
        }

        # common gate, strapped and dropped to its bus
        if {[info exists gate_net($group)]} {
            set net $gate_net($group)
            set side $gate_side($group)
            set x [finger $group [expr {$nf / 2}]]
            gate_strap $group $side 0 [expr {$nf - 1}]
            via $x [gate $group $side]
            vwire metal2 $x [gate $group $side] $bus_y($name,$net) 0.36
            reach $name $net $x
        }
    }
}

# ------------------------------------------------------------------------------
# Input pair gates
# ------------------------------------------------------------------------------

# inp on the lower gate contacts, inn on the upper ones. Dummy gates reach
# the tail ring in metal 1 along the lower contact row.
foreach group $pair_rows {
    set k 0
    foreach kind $fingers($group) {
        switch $kind {
            a {
                via [finger $group $k] [gate $group -1]
                reach $group inp [finger $group $k]
            }
            b {
                via [finger $group $k] [gate $group 1]
                reach $group inn [finger $group $k]
            }
            d {
                set y [gate $group -1]
                if {$k == 0} {
                    hwire metal1 [expr {[cx $group] - [hx $group]}] \
                        [expr {[column $group 1] - 0.165}] $y 0.23
                } else {
                    hwire metal1 [expr {[column $group $k] + 0.165}] \
                        [expr {[cx $group] + [hx $group]}] $y 0.23
                }
            }
        }
        incr k
    }
    set bus_y($group,inp) [gate $group -1]
    set bus_y($group,inn) [gate $group 1]
}

# The generator leaves the metal of the side rings short of the corners, so
# the sides are joined over the whole pair.
foreach side {-1 1} {
    set x [expr {[cx pair0] + $side * [hx pair0]}]
    vwire metal1 $x [cy pair0] [cy pair3] 0.23
}

# ------------------------------------------------------------------------------
# Nulling resistor
# ------------------------------------------------------------------------------

# Segments side by side, joined in series by their end contacts
lassign $size(rz) generator width length
set segment_pitch 1.17
set contact_y     [expr {$length / 2.0 + 1.0}]
set contact_hx    0.295
set contact_hy    1.05
foreach s {0 1 2} {
    set segment_x($s) [expr {[cx rz] + ($s - 1) * $segment_pitch}]
}
foreach {s0 s1 side} {0 1 1  1 2 -1} {
    set y [expr {[cy rz] + $side * $contact_y}]
    rect metal1 [expr {$segment_x($s0) - $contact_hx}] [expr {$y - $contact_hy}] \
        [expr {$segment_x($s1) + $contact_hx}] [expr {$y + $contact_hy}]
}

# n1 end to its bus
set y [expr {[cy rz] - $contact_y}]
via $segment_x(0) $y
vwire metal2 $segment_x(0) $y $bus_y(nmos,n1) 0.36
reach nmos n1 $segment_x(0)

# nz end up to metal 4, under the lower capacitor bar
set nz_x $segment_x(2)
set nz_y [expr {[cy rz] + $contact_y}]
via $nz_x $nz_y 1 4
rect metal3 [expr {$nz_x - 0.3}] [expr {$nz_y - 0.3}] [expr {$nz_x + 0.3}] [expr {$nz_y + 0.3}]

# ------------------------------------------------------------------------------
# Miller capacitor
# ------------------------------------------------------------------------------

# The generator joins the units of a column only. Top plates (out) are
# joined above the array and bottom plates (nz) below it, each on stubs
# lengthened past the other plate's stubs.
set stub_half   0.26
set stub_length 1.2
set top_offset  -0.73
set bot_offset  [expr {$cap_w / 2.0 + 0.67}]
set array_top    [expr {$cap_y + $ny * $cap_pitch_y / 2.0}]
set array_bottom [expr {$cap_y - $ny * $cap_pitch_y / 2.0}]
set out_bar_y [expr {$array_top + $stub_length - 0.3}]
set nz_bar_y  [expr {$array_bottom - $stub_length + 0.3}]
for {set c 0} {$c < $nx} {incr c} {
    set column_x [expr {$cap_x + ($c - ($nx - 1) / 2.0) * $cap_pitch_x}]
    set x [expr {$column_x + $top_offset}]
    rect metal4 [expr {$x - $stub_half}] $array_top \
        [expr {$x + $stub_half}] [expr {$array_top + $stub_length}]
    set top_last $x
    set x [expr {$column_x + $bot_offset}]
    rect metal4 [expr {$x - $stub_half}] [expr {$array_bottom - $stub_length}] \
        [expr {$x + $stub_half}] $array_bottom
    if {$c == 0} {
        set bot_first $x
    }
    set bot_last $x
}
hwire metal4 [expr {$trunk(out) - 0.5}] [expr {$top_last + $stub_half}] $out_bar_y 0.6
hwire metal4 [expr {min($bot_first, $nz_x) - $stub_half}] \
    [expr {max($bot_last, $nz_x) + $stub_half}] $nz_bar_y 0.6
vwire metal4 $nz_x $nz_y $nz_bar_y 0.6
via $trunk(out) $out_bar_y 3 4
set trunk_end(out) $out_bar_y

# ------------------------------------------------------------------------------
# Buses and trunks
# ------------------------------------------------------------------------------

foreach key [array names bus_end] {
    lassign [split $key ,] name net
    set y $bus_y($name,$net)
    set width [expr {[string match pair* $name] && $net in {inp inn} ? 0.36 : $bus_width}]
    if {[info exists trunk($net)]} {
        set x0 [expr {$trunk($net) - 0.5}]
        via $trunk($net) $y 2 3
        lappend trunk_y($net) $y
    } else {
        set x0 [expr {$rows_x - 1.5}]
    }
    hwire metal2 $x0 [expr {$bus_end($key) + 0.5}] $y $width
    set bus_start($name,$net) $x0
}

foreach net [array names trunk] {
    set ys $trunk_y($net)
    if {[info exists trunk_end($net)]} {
        lappend ys $trunk_end($net)
    }
    vwire metal3 $trunk($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 1.0
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set port_index 0
pin vdd  metal2 $bus_start(pmos,vdd)  $bus_y(pmos,vdd)
pin vss  metal2 $bus_start(nmos,vss)  $bus_y(nmos,vss)
pin inp  metal3 $trunk(inp) [lindex $trunk_y(inp) 0]
pin inn  metal3 $trunk(inn) [lindex $trunk_y(inn) 0]
pin out  metal3 $trunk(out) [lindex $trunk_y(out) 0]
pin bias metal2 $bus_start(pmos,bias) $bus_y(pmos,bias)

select top cell
gds write core_amp
quit -noprompt
