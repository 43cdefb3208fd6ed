# Drawing helpers shared by the block scripts, coordinates in um on the 5 nm grid

proc area {x1 y1 x2 y2} {
    set corners {}
    foreach v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend corners [format %di [expr {round($v * 200)}]]
    }
    box values {*}$corners
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    area $x $y $x $y
    getcell $cell child 0 0
}

# A metal-3 port label on each named bus, a little below its top end
proc bus_labels {nets bus_x bus_top half drop} {
    foreach net $nets {
        set x [dict get $bus_x $net]
        area [expr {$x - $half}] [expr {$bus_top - $drop}] [expr {$x + $half}] [expr {$bus_top - 0.2}]
        label $net c m3
    }
}
