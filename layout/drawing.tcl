# Drawing procedures shared by the layout scripts. Coordinates are Magic internal units of 5 nm.
proc u {microns} { expr {int(round($microns * 200.0))} }

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# vias with their metal pads
proc via1 {x y} {
    rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect metal4 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}
proc via4 {x y} {
    rect metal4 [expr {$x - 120}] [expr {$y - 120}] [expr {$x + 120}] [expr {$y + 120}]
    rect via4 [expr {$x - 118}] [expr {$y - 118}] [expr {$x + 118}] [expr {$y + 118}]
}

# metal2 track and metal3 line, 0.32 um and 0.3 um wide
proc track {x0 x1 y} { rect metal2 $x0 [expr {$y - 32}] $x1 [expr {$y + 32}] }
proc riser {x y0 y1} { rect metal3 [expr {$x - 30}] $y0 [expr {$x + 30}] $y1 }

# substrate tap strip under a metal1 VSS rail
proc tap {x0 x1 y} {
    rect psubdiff $x0 [expr {$y - 50}] $x1 [expr {$y + 50}]
    rect locali $x0 [expr {$y - 40}] $x1 [expr {$y + 40}]
    rect psubdiffcont [expr {$x0 + 40}] [expr {$y - 17}] [expr {$x1 - 40}] [expr {$y + 17}]
    rect viali [expr {$x0 + 40}] [expr {$y - 17}] [expr {$x1 - 40}] [expr {$y + 17}]
    rect metal1 $x0 [expr {$y - 70}] $x1 [expr {$y + 70}]
}

# The kit's generators draw at the origin of the edit cell, so each device is its own cell and
# is placed as an instance with its origin at the centre of its bounding box.
proc device_cell {name generator settings} {
    cellname create $name
    load $name
    set p [sky130::${generator}_defaults]
    foreach {key value} $settings { dict set p $key $value }
    sky130::${generator}_draw $p
    save $name
}
proc place {name x y {orientation 0}} {
    box values $x $y $x $y
    getcell $name $orientation child 0 0
}

# a port label on a copy of the wire under it, the rectangle given
proc port_rect {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}
