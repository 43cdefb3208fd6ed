# lna_core: lvt input row under five rows of native cascode devices, drawn from the kit's generators

# Device sizes, um
set input_width 4.0
set input_length 0.15
set input_fingers 100
set cascode_width 4.0
set cascode_length 0.65
set cascode_fingers 20
set cascode_devices 20
set cascode_per_row 4

# Wiring, um
set gap 0.3
set stub 0.32
set via_length 1.0
set gate_bar 1.0
set cas_bar 0.5
set bus_height 1.6
set source_height 5.0
set drain_height 3.0
set gate_bus_height 1.5
set connector 2.0
set cas_rail 1.2
set exit_width 4.0
set join_width 1.2
set joins 16
set ring_margin 1.0

# Drawing helpers, coordinates in um rounded to the 5 nm grid
proc um {value} {
    format %.3fum [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc port {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# Metal stack from the lowest to the highest metal named, vias inset by 0.15 um
proc stack {layers x1 y1 x2 y2} {
    set vias {m1 via1 m2 via2 m3 via3 m4 via4}
    set previous ""
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
        if {$previous ne ""} {
            set via [lindex $vias [expr {[lsearch $vias $previous] + 1}]]
            rect $via [expr {min($x1, $x2) + 0.15}] [expr {min($y1, $y2) + 0.15}] \
                [expr {max($x1, $x2) - 0.15}] [expr {max($y1, $y2) - 0.15}]
        }
        set previous $layer
    }
}

# Device cell from the kit generator, returning its finger pitch
proc device {cell model params} {
    load $cell -silent
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    set ends [expr {[dict get $sky130::ruleset contact_size] + 2 * [dict get $sky130::ruleset diff_surround]}]
    set width [expr {[magic::i2u $x2] - [magic::i2u $x1]}]
    return [expr {round(($width - $ends) / [dict get $params nf] * 200) / 200.0}]
}

# A strip tie is a metal1 strip with via1 and a metal2 stub out to the bus
# edge at reach. A full tie has vias along the whole strip. A short one has
# them only over via_length at the bus end, which keeps x and d stubs from
# running beside each other over the device.
proc tie {x bottom top reach full} {
    global stub via_length
    if {$full} {
        set low [expr {$bottom + 0.1}]
        set high [expr {$top - 0.1}]
    } elseif {$reach > $top} {
        set high [expr {$top - 0.1}]
        set low [expr {$high - $via_length}]
    } else {
        set low [expr {$bottom + 0.1}]
        set high [expr {$low + $via_length}]
    }
    rect m1 [expr {$x - 0.13}] [expr {$low - 0.1}] [expr {$x + 0.13}] [expr {$high + 0.1}]
    rect via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    rect m2 [expr {$x - $stub / 2}] [expr {min($low - 0.04, $reach)}] [expr {$x + $stub / 2}] [expr {max($high + 0.04, $reach)}]
}

# Substrate tap along a centre line, with metal1 over it
proc tap {x1 y1 x2 y2 {kind subconn}} {
    set half 0.085
    box values [um [expr {$x1 - $half}]] [um [expr {$y1 - $half}]] [um [expr {$x2 + $half}]] [um [expr {$y2 + $half}]]
    sky130::${kind}_draw
    paint mcon
    rect m1 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
}

# Devices. Metal1 on the x and d strips covers only the via end, which
# keeps those strips from coupling along their whole length.
proc cover {width} {
    global via_length
    expr {int(ceil(100.0 * ($via_length + 0.4) / $width))}
}
set input_pitch [device lna_core_input sky130_fd_pr__nfet_01v8_lvt \
    [list w $input_width l $input_length nf $input_fingers guard 0 viasrc -[cover $input_width]]]
set cover [cover $cascode_width]
foreach {cell source drain} [list lna_core_cascode_x_down +$cover -$cover lna_core_cascode_x_up -$cover +$cover] {
    set cascode_pitch [device $cell sky130_fd_pr__nfet_03v3_nvt \
        [list w $cascode_width l $cascode_length nf $cascode_fingers guard 0 viasrc $source viadrn $drain]]
}

load lna_core -silent

set contact [dict get $sky130::ruleset contact_size]
set pad_offset [dict get $sky130::ruleset gate_to_polycont]
set pad_half [expr {$contact / 2 + [dict get $sky130::ruleset poly_surround]}]
set rows [expr {$cascode_devices / $cascode_per_row}]
if {$rows * $cascode_per_row != $cascode_devices || $rows % 2 == 0} {
    error "the cascode must fill an odd number of rows, so the top bus is the drain"
}

# Floorplan. The input row is centred on the origin. Buses are numbered from
# the one above the input row, and even ones carry x, odd ones d.
set input_half [expr {$input_fingers * $input_pitch / 2 + $stub / 2}]
set device_pitch [expr {($cascode_fingers + 1) * $cascode_pitch}]
set row_half [expr {max($input_half, (($cascode_per_row - 1) * $device_pitch + $cascode_fingers * $cascode_pitch) / 2 + $stub / 2)}]
set gate_edge [expr {$input_width / 2 + $pad_offset - $contact / 2 - 0.03}]
set bar_edge [expr {$cascode_width / 2 + $pad_offset - $contact / 2 - 0.03}]

set bus_bottom [list [expr {$gate_edge + $gate_bar + $gap}]]
set row_y {}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {[lindex $bus_bottom end] + $bus_height + $gap + $cascode_width / 2}]
    lappend row_y $y
    lappend bus_bottom [expr {$y + $bar_edge + $cas_bar + $gap}]
}
proc bus_top {bus} {
    global bus_bottom bus_height drain_height rows
    expr {[lindex $bus_bottom $bus] + ($bus == $rows ? $drain_height : $bus_height)}
}

set source_top [expr {-$gate_edge - $gate_bar - $gap}]
set source_bottom [expr {$source_top - $source_height}]
set gate_bus_top [expr {$source_bottom - 0.4}]
set gate_bus_bottom [expr {$gate_bus_top - $gate_bus_height}]
set connector_inner [expr {$input_half + 0.5}]
set connector_outer [expr {$connector_inner + $connector}]
set exit_right [expr {-$connector_outer - 0.5}]
set exit_left [expr {$exit_right - $exit_width}]
set cas_inner [expr {$row_half + 0.5}]
set cas_outer [expr {$cas_inner + $cas_rail}]

# Input row
place lna_core_input 0 0
set half [expr {$input_width / 2}]
for {set strip 0} {$strip <= $input_fingers} {incr strip} {
    set x [expr {($strip - $input_fingers / 2.0) * $input_pitch}]
    if {$strip % 2 == 0} {
        tie $x -$half $half $source_top 1
    } else {
        tie $x -$half $half [lindex $bus_bottom 0] 0
    }
}

# Gate straps at both ends of every input finger. The generator alternates
# its poly contacts on fingers this short, so a poly bar with a contact on
# every finger is added at each end.
set first_gate [expr {(0.5 - $input_fingers / 2.0) * $input_pitch}]
set last_gate [expr {-$first_gate}]
foreach side {1 -1} {
    set pad [expr {$side * ($input_width / 2 + $pad_offset)}]
    rect poly [expr {$first_gate - $pad_half}] [expr {$pad - $pad_half}] [expr {$last_gate + $pad_half}] [expr {$pad + $pad_half}]
    rect li [expr {$first_gate - $pad_half}] [expr {$pad - $contact / 2}] [expr {$last_gate + $pad_half}] [expr {$pad + $contact / 2}]
    for {set finger 0} {$finger < $input_fingers} {incr finger} {
        set x [expr {$first_gate + $finger * $input_pitch}]
        square pc $x $pad $contact
        square mcon $x $pad $contact
    }
    rect m1 -$connector_outer [expr {$side * $gate_edge}] $connector_outer [expr {$side * ($gate_edge + $gate_bar)}]
}

# Gate connectors at both row ends, down to the gate bus and its exit
foreach side {1 -1} {
    stack {m1 m2} [expr {$side * $connector_inner}] $gate_bus_bottom [expr {$side * $connector_outer}] [expr {$gate_edge + $gate_bar}]
}
stack {m1 m2} $exit_left $gate_bus_bottom $connector_outer $gate_bus_top

# Source plate under the input row
stack {m2 m3 m4} -$input_half $source_bottom $input_half $source_top

# Cascode rows
set half [expr {$cascode_width / 2}]
for {set row 0} {$row < $rows} {incr row} {
    set y [lindex $row_y $row]
    set below_top [bus_top $row]
    set above [lindex $bus_bottom [expr {$row + 1}]]
    set x_down [expr {$row % 2 == 0}]
    for {set column 0} {$column < $cascode_per_row} {incr column} {
        set centre [expr {($column - ($cascode_per_row - 1) / 2.0) * $device_pitch}]
        place [expr {$x_down ? "lna_core_cascode_x_down" : "lna_core_cascode_x_up"}] $centre $y
        for {set strip 0} {$strip <= $cascode_fingers} {incr strip} {
            set x [expr {$centre + ($strip - $cascode_fingers / 2.0) * $cascode_pitch}]
            if {$strip % 2 == $x_down} {
                tie $x [expr {$y - $half}] [expr {$y + $half}] $below_top 0
            } else {
                tie $x [expr {$y - $half}] [expr {$y + $half}] $above 0
            }
        }
    }
    rect m1 -$cas_outer [expr {$y + $bar_edge}] $cas_outer [expr {$y + $bar_edge + $cas_bar}]
}

# Cascode gate rails on both sides, metal2 alone so the tap rows pass under
set rail_bottom [expr {[lindex $row_y 0] + $bar_edge}]
set rail_top [expr {[lindex $row_y end] + $bar_edge + $cas_bar}]
foreach side {1 -1} {
    rect m2 [expr {$side * $cas_inner}] $rail_bottom [expr {$side * $cas_outer}] $rail_top
    foreach y $row_y {
        rect via1 [expr {$side * ($cas_inner + 0.15)}] [expr {$y + $bar_edge + 0.1}] \
            [expr {$side * ($cas_outer - 0.15)}] [expr {$y + $bar_edge + $cas_bar - 0.1}]
    }
}

# Buses, and the drain plate on top
for {set bus 0} {$bus < $rows} {incr bus} {
    rect m2 -$row_half [lindex $bus_bottom $bus] $row_half [bus_top $bus]
}
stack {m2 m3 m4} -$row_half [lindex $bus_bottom $rows] $row_half [bus_top $rows]

# Metal3 joins over the rows, alternating x and d, each tied to its own buses
set join_pitch [expr {2 * $row_half / $joins}]
for {set join 0} {$join < $joins} {incr join} {
    set x [expr {-$row_half + ($join + 0.5) * $join_pitch}]
    set parity [expr {$join % 2}]
    set first $parity
    set last [expr {$rows - 1 + $parity}]
    rect m3 [expr {$x - $join_width / 2}] [lindex $bus_bottom $first] [expr {$x + $join_width / 2}] [bus_top $last]
    for {set bus $first} {$bus <= $last} {incr bus 2} {
        rect via2 [expr {$x - $join_width / 2 + 0.15}] [expr {[lindex $bus_bottom $bus] + 0.15}] \
            [expr {$x + $join_width / 2 - 0.15}] [expr {[bus_top $bus] - 0.15}]
    }
}

# Substrate ring, with thick-oxide tap rows under the first bus, next to the
# input row, and under the d buses. No diffusion may lie more than 15 um from
# a tap, and rows under the other x buses would only add capacitance on x.
set ring_left [expr {min($exit_left, -$cas_outer) - $ring_margin - 0.4}]
set ring_right [expr {$cas_outer + $ring_margin + 0.4}]
set ring_bottom [expr {$gate_bus_bottom - $ring_margin - 0.4}]
set ring_top [expr {[bus_top $rows] + $ring_margin + 0.4}]
tap $ring_left $ring_bottom $ring_right $ring_bottom
tap $ring_left $ring_top $ring_right $ring_top
tap $ring_left $ring_bottom $ring_left $ring_top
tap $ring_right $ring_bottom $ring_right $ring_top
for {set bus 0} {$bus < $rows} {incr bus} {
    if {$bus > 0 && $bus % 2 == 0} continue
    set y [expr {([lindex $bus_bottom $bus] + [bus_top $bus]) / 2}]
    tap -$row_half $y $row_half $y mvsubconn
    rect m1 $ring_left [expr {$y - 0.25}] $ring_right [expr {$y + 0.25}]
}

# Exits to the block edge for the inductors and pads
set bottom_edge [expr {$ring_bottom - 0.25}]
set top_edge [expr {$ring_top + 0.25}]
rect m4 -$input_half $bottom_edge $input_half $source_bottom
stack {m2 m3 m4} $exit_left $gate_bus_bottom $exit_right $gate_bus_top
rect m3 $exit_left $bottom_edge $exit_right $gate_bus_top
rect m4 $exit_left $bottom_edge $exit_right $gate_bus_top
rect m4 -$row_half [bus_top $rows] $row_half $top_edge

# Port labels
port g m4 $exit_left $bottom_edge $exit_right [expr {$bottom_edge + 1.0}]
port s m4 -2.0 $bottom_edge 2.0 [expr {$bottom_edge + 1.0}]
port d m4 -2.0 [expr {$top_edge - 1.0}] 2.0 $top_edge
port cas m2 $cas_inner [expr {($rail_bottom + $rail_top) / 2 - 0.5}] $cas_outer [expr {($rail_bottom + $rail_top) / 2 + 0.5}]
port vss m1 -2.0 [expr {$ring_bottom - 0.25}] 2.0 [expr {$ring_bottom + 0.25}]

gds write lna_core
quit -noprompt
