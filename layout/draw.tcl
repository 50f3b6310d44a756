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

# ------------------------------------------------------------------------------
# Placement and ports
# ------------------------------------------------------------------------------

# Generate a kit device as instance (name), turned clockwise by (turn)
# degrees and centred on (x, y).
proc place_device {name generator turn x y args} {
    select clear
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    if {$turn != 0} { clockwise $turn }
    select clear
    centre_on $name $x $y
}

# value on the 5 nm grid
proc snap5 {value} { expr {round($value * 200) / 200.0} }

proc centre_on {name x y} {
    lassign [bounds $name] x0 y0 x1 y1
    set dx [snap5 [expr {$x - ($x0 + $x1) / 2.0}]]
    set dy [snap5 [expr {$y - ($y0 + $y1) / 2.0}]]
    select cell $name
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um }
    select clear
}

# label on a small box of (layer) at (x, y), made port (index)
proc label_port {name index layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.4 0 0 0 c $layer
    port make $index
}

# Via stack through metal 3, which is grown to its minimum area (0.24 um2)
# where the stack only passes through it.
proc via_through {x y from to} {
    via $x $y $from $to
    if {$from < 3 && $to > 3} {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}
