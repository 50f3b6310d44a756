# ------------------------------------------------------------------------------
# draw.tcl   Shapes, via stacks and device geometry for the core cells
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

# ------------------------------------------------------------------------------
# Generated devices
# ------------------------------------------------------------------------------

# outer bounding box of a placed cell
proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# Keeps the centre of a cell just generated at (x, y) and its half sizes
# from that corner, as geom(name) = {cx cy hx hy}.
proc keep_geometry {name x y} {
    lassign [bounds $name] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set ::geom($name) [list $cx $cy [expr {$cx - $x}] [expr {$cy - $y}]]
}

proc shift {name dx dy} {
    select cell $name
    move e ${dx}um
    move n ${dy}um
    select clear
    lassign $::geom($name) cx cy hx hy
    set ::geom($name) [list [expr {$cx + $dx}] [expr {$cy + $dy}] $hx $hy]
}

proc cx {name} { lindex $::geom($name) 0 }
proc cy {name} { lindex $::geom($name) 1 }
proc hx {name} { lindex $::geom($name) 2 }
proc hy {name} { lindex $::geom($name) 3 }

# source or drain column j of a MOS device, counted from the left
proc column {name j} {
    lassign $::size($name) generator w l nf
    expr {[cx $name] + ($j - $nf / 2.0) * ($l + 0.29)}
}

# middle of finger k
proc finger {name k} {
    lassign $::size($name) generator w l
    expr {[column $name $k] + ($l + 0.29) / 2.0}
}
