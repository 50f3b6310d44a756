# ------------------------------------------------------------------------------
# core_amp.tcl   Folded-cascode amplifier of the core
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# w and l per finger. The input pair is four rows of sixteen 25 um fingers,
# so each 100/7 unit is four fingers. Wider fingers would leave the middle of
# the diffusion more than 15 um from the well taps (LU.3). Every other MOS
# unit is a cell of its own.
#                    generator                          w      l      nf
set size(pair0)    {sky130_fd_pr__pfet_01v8_lvt         25     7      16}
set size(pair1)    {sky130_fd_pr__pfet_01v8_lvt         25     7      16}
set size(pair2)    {sky130_fd_pr__pfet_01v8_lvt         25     7      16}
set size(pair3)    {sky130_fd_pr__pfet_01v8_lvt         25     7      16}
set size(nsink)    {sky130_fd_pr__nfet_01v8             20     8      1 }
set size(psource)  {sky130_fd_pr__pfet_01v8             20     4      1 }
set size(pmirror)  {sky130_fd_pr__pfet_01v8_lvt         10     10     1 }
set size(pcascode) {sky130_fd_pr__pfet_01v8_lvt         20     2      1 }

# resistor segments
#                    generator                          w      l
set size(rsink)    {sky130_fd_pr__res_high_po_5p73      5.73   80 }
set size(rsource)  {sky130_fd_pr__res_high_po_1p41      1.41   40 }
set size(rfeed)    {sky130_fd_pr__res_high_po_0p35      0.35   100}
set size(rshift)   {sky130_fd_pr__res_high_po_0p35      0.35   50 }
set size(rdiode)   {sky130_fd_pr__res_high_po_0p35      0.35   28 }
set size(rlevel)   {sky130_fd_pr__res_high_po_0p35      0.35   37 }

# Filter capacitors, nx by ny equal units in parallel. The generator stops
# at 30 um, so each 45 um square of the schematic is split. cf is split two
# by two so that the mirror degeneration fits above it within the pair
# height.
#                    generator                          w      l      nx  ny
set size(cf)       {sky130_fd_pr__cap_mim_m3_1          22.5   22.5   2   2 }
set size(cc)       {sky130_fd_pr__cap_mim_m3_1          22.5   22.5   1   4 }
array set plates   {cf {sink vss}  cc {casn_f vss}}

# column pitch of the capacitor generator beyond the unit width
set cap_column_space 3.06

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

# One schematic device per unit. A unit whose gate is its drain is a diode.
#                    size       source  drain   gate
set unit(mpb)      {psource    vdd     bias    bias  }
set unit(mptb)     {psource    vdd     tbias   tbias }
set unit(mpt)      {psource    vdd     tail    tbias }
set unit(mpc_p)    {pcascode   dp      gate    mirror}
set unit(mpc_n)    {pcascode   dn      out     mirror}
set unit(mpm_p)    {pmirror    tp      dp      gate  }
set unit(mpm_n)    {pmirror    tn      dn      gate  }
set unit(mns_p)    {nsink      sp      fold_p  sink  }
set unit(mns_n)    {nsink      sn      fold_n  sink  }
set unit(mnr)      {nsink      sr      sref    sref  }
set unit(mnt)      {nsink      st      tbias   sink  }
set unit(mnc_p)    {nsink      fold_p  mirror  casn_f}
set unit(mnc_n)    {nsink      fold_n  out     casn_f}

# Input pair, finger by finger (a inp, b inn, d dummy). Each row is
# symmetric, and the outer rows hold eight inp fingers to six inn while the
# middle rows hold the reverse, so both sides share one centroid. Every row
# ends on tail, so the dummies have all terminals on tail.
set columns(pair0) {tail tail fold_p tail fold_n tail fold_p tail fold_n tail fold_p tail fold_n tail fold_p tail tail}
set fingers(pair0) {   d    a      a    b      b    a      a    b      b    a      a    b      b    a      a    d    }
set columns(pair1) {tail tail fold_n tail fold_p tail fold_n tail fold_p tail fold_n tail fold_p tail fold_n tail tail}
set fingers(pair1) {   d    b      b    a      a    b      b    a      a    b      b    a      a    b      b    d    }
set columns(pair2) $columns(pair1)
set fingers(pair2) $fingers(pair1)
set columns(pair3) $columns(pair0)
set fingers(pair3) $fingers(pair0)
set pair_rows {pair0 pair1 pair2 pair3}

# ------------------------------------------------------------------------------
# Resistor arrays
# ------------------------------------------------------------------------------

# Segments left to right by string, then each string from its first end (on
# the top or bottom heads) as nets with the segment counts between them.
set segments(rsink)   {p n n p p n n p}
set strings(rsink)    {p {bottom sp 4 vss}  n {bottom sn 4 vss}}
set segments(rdiode)  {t t r r t t}
set strings(rdiode)   {t {bottom st 4 vss}  r {bottom sr 2 vss}}
set segments(rsource) {p n n p p n n p p n n p p n n p p n n p p n n p}
set strings(rsource)  {p {top vdd 12 tp}  n {top vdd 12 tn}}
set segments(rlevel)  {m m}
set strings(rlevel)   {m {top gate 2 mirror}}
set segments(rfeed)   {r r r r r f f f f f f f f f f c c c c c c c c c c}
set strings(rfeed)    {r {top vdd 5 casn}  f {bottom sref 10 sink}
                       c {bottom casn 10 casn_f}}
set segments(rshift)  {s s}
set strings(rshift)   {s {bottom casn 2 sref}}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Rows from the bottom: units and arrays left to right, well or substrate
# net, gap to the row below, bus width, and the metal 2 buses with their
# heights from the row centre. A gate bus lies beyond every other bus on its
# side, so the gate drops cross none. The pair rows share their rings, so
# the pair sits in one well.
set row(nmos)  {{mnr mns_p mns_n mns_n mns_p mns_p mns_n mns_n mns_p mns_p mns_n
                 mns_n mns_p mnr mnt mnc_p mnc_n}
                vss   0    0.7
                {sink 9.5  sp 8  sn 6.6  fold_p 5.2  fold_n 3.8  sref 2.4  sr 1
                 st -0.4  tbias -1.8  mirror -3.2  out -4.6  casn -6  vss -7.4
                 casn_f -9.5}}
set row(pair0) {{pair0}  tail  2.5  1.0  {fold_n 8  tail 0  fold_p -8}}
set row(pair1) {{pair1}  tail  0    1.0  {fold_n 8  tail 0  fold_p -8}}
set row(pair2) {{pair2}  tail  0    1.0  {fold_n 8  tail 0  fold_p -8}}
set row(pair3) {{pair3}  tail  0    1.0  {fold_n 8  tail 0  fold_p -8}}
set row(pmos)  {{mpc_p mpc_n mpm_p mpm_n mpm_n mpm_p mpm_p mpm_n mpm_n mpm_p
                 mpb mpt mpt mpt mpt mptb mpt mpt mpt mpt mpb}
                vdd   2.5  0.8
                {tbias 9.5  out 8  gate 6.5  dp 4  dn 2.5  tp 1  tn -0.5  vdd -2
                 bias -3.5  tail -5  mirror -9.5}}
set rows {nmos pair0 pair1 pair2 pair3 pmos}

# Side column right of the pair, left to right, with the rows that its
# resistor heads and capacitor plates drop to (above and below). A stack is
# a list of tiers from the bottom, each placed left to right. A head drops
# to the row on its own side if that row has a bus for its net, else to the
# other row. Drops from a bottom tier must run down and those from a top
# tier up, so that none crosses another array's heads.
set side_column {{cf rsource} cc rfeed rsink {{rdiode rshift} rlevel}}
set side_rows   {pmos nmos}

# Metal 3 trunks in the channel left of the rows, by x, and their width
array set trunk {out 1.0  mirror 2.5  fold_p 4.0  fold_n 5.5  tail 7.0
                 tbias 8.5  inp 10.0  inn 11.5}
set trunk_width 0.8

# left edge of the rows, gaps between rings and around arrays
set rows_x     16
set ring_gap   1.0
set array_gap  2.0

# head lanes of the strings in one array, and their metal 2 bridges
set lane_pitch   0.7
set bridge_width 0.36

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Place a generated device of size (key) with the lower left corner of its
# ring at (x, y), and keep its centre and half sizes.
proc place {name key x y args} {
    global size
    set size($name) $size($key)
    lassign $size($name) generator w l n
    select clear
    box values $x $y $x $y
    if {[string match *res* $generator]} {
        magic::gencell sky130::$generator $name l $l {*}$args
    } elseif {[string match *cap* $generator]} {
        magic::gencell sky130::$generator $name w $w l $l {*}$args
    } else {
        magic::gencell sky130::$generator $name w $w l $l nf $n {*}$args
    }
    keep_geometry $name $x $y
}

# Place a side column part with its lower left corner at (x, y), and return
# its width and height.
proc place_side {name x y} {
    global size segments drop_rows side_rows
    if {[info exists segments($name)]} {
        place $name $name 0 0 nx [llength $segments($name)] guard 1
        set drop_rows($name) $side_rows
    } else {
        lassign $size($name) generator w l nx ny
        place $name $name 0 0 nx $nx ny $ny
    }
    lassign [bounds $name] x0 y0 x1 y1
    shift $name [expr {$x - $x0}] [expr {$y - $y0}]
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# gate contact row above (1) or below (-1) the diffusion
proc gate {name side} {
    lassign $::size($name) generator w
    set reach [expr {[string match *pfet* $generator] ? 0.32 : 0.275}]
    expr {[cy $name] + $side * ($w / 2.0 + $reach)}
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

# resistor segment p of an array, and its head above (1) or below (-1)
proc segment_x {name p} {
    lassign $::size($name) generator w
    set count [llength $::segments($name)]
    expr {[cx $name] + ($p - ($count - 1) / 2.0) * ($w + 0.48)}
}

proc head_y {name side} {
    lassign $::size($name) generator w l
    expr {[cy $name] + $side * ($l / 2.0 + 1.0)}
}

# The heads of the narrow segments are thinner than a via, so each via
# gets a metal 1 square around it.
proc head_via {x y {to 2}} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    via $x $y 1 $to
}

# metal 3 from a head to the bus of its net in a row
proc drop {row net x y} {
    set bus $::bus_y($row,$net)
    head_via $x $y 3
    vwire metal3 $x $y $bus 0.4
    via $x $bus 2 3
    reach $row $net $x
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

load core_amp
snap internal
units microns

# Units of one size abut and share a ring side. Only equal heights may abut,
# because rings that overlap in part are refused between subcells.
set top 0
foreach name $rows {
    lassign $row($name) members tie gap
    set top [expr {$top + $gap}]
    set x $rows_x
    set previous {}
    set groups($name) {}
    foreach member $members {
        if {[info exists unit($member)]} {
            set key [lindex $unit($member) 0]
            set group ${name}_[llength $groups($name)]
            set kind($group) $member
            set options {guard 1 viagl 100 viagr 100}
        } elseif {[info exists segments($member)]} {
            set key $member
            set group $member
            set options [list nx [llength $segments($member)] guard 1]
            set drop_rows($group) [list $name $name]
        } else {
            set key $member
            set group $member
            set options {guard 1 viagl 100 viagr 100}
        }
        if {$previous ne ""} {
            if {[info exists segments($key)] || [info exists segments($previous)]} {
                set x [expr {$x + $array_gap}]
            } elseif {$key ne $previous || ![info exists kind($group)]} {
                set x [expr {$x + $ring_gap}]
            }
        }
        place $group $key $x 0 {*}$options
        set x [expr {$x + 2 * [hx $group]}]
        lappend groups($name) $group
        set previous $key
    }
    set half 0
    foreach group $groups($name) {
        set half [expr {max($half, [hy $group])}]
    }
    set centre($name) [expr {$top + $half}]
    foreach group $groups($name) {
        shift $group 0 [expr {$centre($name) - [cy $group]}]
    }
    set bottom($name) $top
    set top [expr {$centre($name) + $half}]
}

# PMOS units of different heights sit a ring gap apart, which is less than
# the well spacing, so the gap is filled with well.
foreach name $rows {
    set left {}
    foreach group $groups($name) {
        if {$left ne "" && [info exists kind($group)] && [info exists kind($left)] &&
                [string match *pfet* [lindex $size($group) 0]] &&
                [string match *pfet* [lindex $size($left) 0]]} {
            lassign [bounds $left] x0 low0 x1 high0
            lassign [bounds $group] x2 low1 x3 high1
            rect nwell $x1 [expr {max($low0, $low1)}] $x2 [expr {min($high0, $high1)}]
        }
        set left $group
    }
}

# Side column, right of the pair and bottoms in line with it. The NMOS and
# PMOS rows are wider than the pair and run on below and above the column,
# so the drops of its parts may pass over their devices in metal 3 and 4.
set right 0
foreach name $pair_rows {
    foreach group $groups($name) {
        set right [expr {max($right, [cx $group] + [hx $group])}]
    }
}
set x [expr {$right + $array_gap}]
set side_parts {}
foreach entry $side_column {
    if {[llength $entry] == 1} {
        lassign [place_side $entry $x $bottom(pair0)] width
        lappend side_parts $entry
        set x [expr {$x + $width + $array_gap}]
        continue
    }
    set y $bottom(pair0)
    set widest 0
    foreach tier $entry {
        set tier_x $x
        set tallest 0
        foreach name $tier {
            lassign [place_side $name $tier_x $y] width height
            lappend side_parts $name
            set tier_x [expr {$tier_x + $width + $array_gap}]
            set tallest [expr {max($tallest, $height)}]
        }
        set widest [expr {max($widest, $tier_x - $x)}]
        set y [expr {$y + $tallest + $array_gap}]
    }
    set x [expr {$x + $widest}]
}

# The row buses pass above and below the pair, so a taller part would meet them.
set pair_top [expr {[cy pair3] + [hy pair3]}]
foreach name $side_parts {
    if {[lindex [bounds $name] 3] > $pair_top} {
        error "$name rises above the input pair"
    }
}

# ------------------------------------------------------------------------------
# Row straps
# ------------------------------------------------------------------------------

foreach name $rows {
    lassign $row($name) members tie gap width buses
    foreach {net offset} $buses {
        set bus_y($name,$net) [expr {$centre($name) + $offset}]
    }
    set bus_width($name) $width

    foreach group $groups($name) {
        if {[info exists segments($group)]} {
            continue
        }

        # well or substrate tie on the left ring side
        set ring_x [expr {[cx $group] - [hx $group]}]
        via $ring_x $bus_y($name,$tie)
        reach $name $tie $ring_x

        # sources and drains
        if {[info exists kind($group)]} {
            lassign $unit($kind($group)) key source drain gate_net
            set columns($group) [list $source $drain]
        }
        set j 0
        foreach net $columns($group) {
            if {[info exists bus_y($name,$net)]} {
                via [column $group $j] $bus_y($name,$net)
                reach $name $net [column $group $j]
            }
            incr j
        }
        if {![info exists kind($group)]} {
            continue
        }

        # Diodes join their upper gate contacts to the drain in metal 1.
        lassign $size($group) generator w
        if {$gate_net eq $drain} {
            set x [column $group 1]
            rect metal1 [expr {$x - 0.25}] [expr {[cy $group] + $w / 2.0 - 0.1}] \
                [expr {$x + 0.115}] [expr {[gate $group 1] + 0.115}]
            continue
        }

        # gate to its bus
        set side [expr {$bus_y($name,$gate_net) > [cy $group] ? 1 : -1}]
        set y [gate $group $side]
        via [cx $group] $y
        vwire metal2 [cx $group] $y $bus_y($name,$gate_net) 0.36
        reach $name $gate_net [cx $group]
    }
}

# ------------------------------------------------------------------------------
# Input pair gates
# ------------------------------------------------------------------------------

# inp on the lower gate contacts, inn on the upper ones. Dummy gates reach
# the tail ring in metal 1 along the lower contact row.
foreach group $pair_rows {
    set k 0
    foreach finger_kind $fingers($group) {
        switch $finger_kind {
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
# Resistor strings
# ------------------------------------------------------------------------------

# Boundary b of a string lies on the head shared by its segments b - 1 and
# b. Neighbouring segments join in metal 1, others by a metal 2 bridge in
# the string's own lane, so no two strings cross. Named boundaries drop to
# their buses.
foreach name [array names segments] {
    lassign $drop_rows($name) top_row bottom_row
    set lanes [expr {[llength $strings($name)] / 2}]
    set index 0
    foreach {label chain} $strings($name) {
        set lane [expr {($index - ($lanes - 1) / 2.0) * $lane_pitch}]
        incr index
        set places [lsearch -all -exact $segments($name) $label]
        set start [expr {[lindex $chain 0] eq "top" ? 1 : -1}]
        set count 0
        set named [dict create 0 [lindex $chain 1]]
        foreach {length net} [lrange $chain 2 end] {
            incr count $length
            dict set named $count $net
        }
        if {$count != [llength $places]} {
            error "$name: string $label has $count segments in its nets and [llength $places] in the array"
        }
        for {set b 0} {$b <= $count} {incr b} {
            set side [expr {$b % 2 ? -$start : $start}]
            set y [head_y $name $side]
            if {$b > 0 && $b < $count} {
                set x0 [segment_x $name [lindex $places [expr {$b - 1}]]]
                set x1 [segment_x $name [lindex $places $b]]
                if {[lindex $places $b] - [lindex $places [expr {$b - 1}]] == 1} {
                    hwire metal1 $x0 $x1 $y 0.6
                } else {
                    head_via $x0 [expr {$y + $lane}]
                    head_via $x1 [expr {$y + $lane}]
                    hwire metal2 $x0 $x1 [expr {$y + $lane}] $bridge_width
                }
            }
            if {[dict exists $named $b]} {
                set p [lindex $places [expr {min($b, $count - 1)}]]
                set net [dict get $named $b]
                set target [expr {$side > 0 ? $top_row : $bottom_row}]
                if {![info exists bus_y($target,$net)]} {
                    set target [expr {$side > 0 ? $bottom_row : $top_row}]
                }
                drop $target $net [segment_x $name $p] [expr {$y + $lane}]
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

# The generator joins the units of a column, with the top plate on a metal 4
# stub left of the column centre and the bottom plate on a metal 4 strip
# along its right side. Columns are not joined to each other, so every
# column runs both plates in metal 4 to their buses in the row below, or
# else in the row above. The via stack alone is under the metal 3 minimum
# area, so it gets a pad.
lassign $side_rows top_row bottom_row
foreach name $side_parts {
    if {![info exists plates($name)]} {
        continue
    }
    lassign $size($name) generator w l nx
    lassign [bounds $name] x0 low x1 high
    for {set c 0} {$c < $nx} {incr c} {
        set column_x [expr {[cx $name] + ($c - ($nx - 1) / 2.0) * ($w + $cap_column_space)}]
        foreach net $plates($name) x [list [expr {$column_x - 0.73}] \
                [expr {$column_x + $w / 2.0 + 0.67}]] {
            if {[info exists bus_y($bottom_row,$net)]} {
                set target $bottom_row
                set y [expr {$low + 0.5}]
            } else {
                set target $top_row
                set y [expr {$high - 0.5}]
            }
            set bus $bus_y($target,$net)
            vwire metal4 $x $y $bus 0.6
            via $x $bus 2 4
            rect metal3 [expr {$x - 0.3}] [expr {$bus - 0.3}] [expr {$x + 0.3}] [expr {$bus + 0.3}]
            reach $target $net $x
        }
    }
}

# ------------------------------------------------------------------------------
# Buses and trunks
# ------------------------------------------------------------------------------

foreach key [array names bus_end] {
    lassign [split $key ,] name net
    set y $bus_y($name,$net)
    if {[string match pair* $name] && $net in {inp inn}} {
        set width 0.36
    } else {
        set width $bus_width($name)
    }
    if {[info exists trunk($net)]} {
        set x0 [expr {$trunk($net) - $trunk_width / 2.0}]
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
    vwire metal3 $trunk($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] \
        $trunk_width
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
