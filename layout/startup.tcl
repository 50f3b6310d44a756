# ------------------------------------------------------------------------------
# startup.tcl   Start-up sense, threshold stack and pull-down
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# The sense PMOS is drawn as two fingers of half its width, and the pull-up
# stack as five rows of two fingers chained end to end.
#                  generator                  w      l     nf   rows
set size(sense)  {sky130_fd_pr__pfet_01v8     7.5    20    2    1}
set size(stack)  {sky130_fd_pr__pfet_01v8     0.42   20    2    5}
set size(mirror) {sky130_fd_pr__nfet_01v8     2      4     2    1}
set size(pull)   {sky130_fd_pr__nfet_01v8     0.5    4     1    1}

# gaps between the NMOS rings and to the PMOS well
set ring_gap 1.0
set well_gap 1.0

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Place a generated MOS device with the lower left corner of its guard ring
# at (x, y), and keep its centre and ring half sizes.
proc place {name x y args} {
    global size
    lassign $size($name) generator w l nf rows
    select clear
    box values $x $y $x $y
    magic::gencell sky130::$generator $name w $w l $l nf $nf m $rows {*}$args
    keep_geometry $name $x $y
}

proc centre {name} { lrange $::geom($name) 0 1 }
proc halfsize {name} { lrange $::geom($name) 2 3 }

# centre of row r, counted from the bottom
proc row {name r} {
    lassign $::size($name) generator w l nf rows
    expr {[lindex $::geom($name) 1] + ($r - ($rows - 1) / 2.0) * ($w + 0.64)}
}

# gate contact row above (+1) or below (-1) row r
proc gate {name r side} {
    lassign $::size($name) generator w
    set reach [expr {[string match *pfet* $generator] ? 0.32 : 0.275}]
    expr {[row $name $r] + $side * ($w / 2.0 + $reach)}
}

# metal 1 strap over the gate contacts of one row
proc gate_strap {name r side} {
    lassign $::size($name) generator w l nf
    set y [gate $name $r $side]
    hwire metal1 [expr {[column $name 0] + 0.165}] [expr {[column $name $nf] - 0.165}] $y 0.23
}

proc pin {name index layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.4 0 0 0 c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

load startup
snap internal
units microns
box values 0 0 0 0

# NMOS rings side by side, the pull-down right of the mirror
place mirror 0 0 guard 1 viagb 100 viagt 100
lassign [halfsize mirror] mirror_hx mirror_hy
place pull [expr {2 * $mirror_hx + $ring_gap}] 0 guard 1 viagb 100 viagt 100

# PMOS well above, the stack ring shared with the sense ring
set stack_y [expr {2 * $mirror_hy + $well_gap}]
place stack 0 $stack_y guard 1 poverlap 1
lassign [halfsize stack] stack_hx stack_hy
place sense 0 [expr {$stack_y + 2 * $stack_hy}] guard 1 viagb 100 viagt 100

# The NMOS pair moves under the sense drain, so the sense and pgate risers
# run straight down in metal 3.
set shift_x [expr {[column sense 1] - [column mirror 0]}]
shift mirror $shift_x 0
shift pull $shift_x 0

# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------

set bus_width 0.5

# pull-up stack, chained end to end from vdd (row 4 left) to flag (row 0 right)
set left  [column stack 0]
set right [column stack 2]
foreach {r x} [list 0 $left 1 $right 2 $left 3 $right] {
    via $x [row stack $r]
    via $x [row stack [expr {$r + 1}]]
    vwire metal2 $x [row stack $r] [row stack [expr {$r + 1}]] 0.36
}

# stack gates on vss through a metal 2 spine
set spine_x [expr {[column sense 1] + 1.5}]
for {set r 0} {$r < 5} {incr r} {
    gate_strap stack $r -1
    via $spine_x [gate stack $r -1]
}
gate_strap stack 4 1
via $spine_x [gate stack 4 1]
set mirror_top [expr {[lindex [centre mirror] 1] + $mirror_hy}]
via $spine_x $mirror_top
vwire metal2 $spine_x $mirror_top [gate stack 4 1] 0.36

# sense device, sources to a vdd bus, well tie on its lower ring
set sense_y [lindex [centre sense] 1]
set vdd_y [expr {$sense_y + 3}]
via [column sense 0] $vdd_y
via [column sense 2] $vdd_y
hwire metal2 [column sense 0] [column sense 2] $vdd_y $bus_width
via $left [row stack 4]
set ring_y [expr {$stack_y + 2 * $stack_hy}]
via $left $ring_y
vwire metal2 $left [row stack 4] $vdd_y 0.36

# sense drain down to the mirror diode
set sense_net_y [expr {$sense_y - 3}]
set mirror_y [lindex [centre mirror] 1]
via [column sense 1] $sense_net_y 1 3
via [column mirror 0] $mirror_y 1 3
vwire metal3 [column sense 1] $mirror_y $sense_net_y 0.4
gate_strap mirror 0 1
rect metal1 [expr {[column mirror 0] - 0.115}] $mirror_y \
    [expr {[column mirror 0] + 0.4}] [expr {[gate mirror 0 1] + 0.115}]

# pgate, from the sense gates down to the pull-down drain
gate_strap sense 0 -1
set pgate_x [column pull 0]
set pull_y [lindex [centre pull] 1]
via $pgate_x [gate sense 0 -1] 1 3
via $pgate_x $pull_y 1 3
vwire metal3 $pgate_x $pull_y [gate sense 0 -1] 0.4

# flag, from the stack foot to the mirror output and the pull-down gate
set flag_y [expr {$stack_y - $well_gap / 2.0}]
set gate_x [finger pull 0]
via $right [row stack 0]
via [column mirror 2] $mirror_y
via $gate_x [gate pull 0 1]
vwire metal2 $right $flag_y [row stack 0] 0.36
vwire metal2 [column mirror 2] $flag_y $mirror_y 0.36
vwire metal2 $gate_x $flag_y [gate pull 0 1] 0.36
hwire metal2 [column mirror 2] $right $flag_y 0.36

# NMOS sources to the lower rings, the rings joined in metal
set ring_low [expr {$mirror_y - $mirror_hy}]
foreach {name y} [list mirror $mirror_y pull $pull_y] {
    set x [column $name 1]
    via $x $y
    via $x $ring_low
    vwire metal2 $x $ring_low $y 0.36
}
hwire metal2 [column mirror 1] [column pull 1] $ring_low 0.36

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin vdd   1 metal2 [column sense 0] $vdd_y
pin vss   2 metal2 [column mirror 1] $ring_low
pin pgate 3 metal3 $pgate_x [gate sense 0 -1]

select top cell
gds write startup
quit -noprompt
