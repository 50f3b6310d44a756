# ------------------------------------------------------------------------------
# draw.tcl   Rectangles, wires and via stacks for the core cells
# ------------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc hwire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Via cut half size, then the metal below and above it grown past the cut in
# x and y, as the kit's via generators draw them
set via_rule(1) {0.13  metal1 0.05 0      metal2 0     0.05 }
set via_rule(2) {0.14  metal2 0    0.05   metal3 0.05  0.025}
set via_rule(3) {0.16  metal3 0.05 0      metal4 0.005 0.005}

# via stack centred on (x, y), from metal (from) up to metal (to)
proc via {x y {from 1} {to 2}} {
    for {set level $from} {$level < $to} {incr level} {
        lassign $::via_rule($level) half lower lx ly upper ux uy
        rect $lower [expr {$x - $half - $lx}] [expr {$y - $half - $ly}] \
            [expr {$x + $half + $lx}] [expr {$y + $half + $ly}]
        rect $upper [expr {$x - $half - $ux}] [expr {$y - $half - $uy}] \
            [expr {$x + $half + $ux}] [expr {$y + $half + $uy}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}
