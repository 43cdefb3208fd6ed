# lna_replica: bias replica and test copy as one common-centroid group

# Sizes
set finger_width 4.0
set cascode_length 0.65
set cascode_fingers 20
set input_length 0.15
set input_fingers 5
set resistor_width 4.0
set resistor_length 2.05
set pull_width 0.42
set pull_length 0.15

source [file join [file dirname [file normalize [info script]]] common draw.tcl]

# Via onto a column, with m1 landing beyond the cut along the column
proc landing {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

# Device cells from the kit's generators, with their sizes in um
set widths {}
set heights {}
proc device {cell model params} {
    global widths heights
    if {![dict exists $widths $cell]} {
        load $cell -silent
        sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params {guard 0}]
        select top cell
        lassign [box values] x1 y1 x2 y2
        dict set widths $cell [expr {($x2 - $x1) / 200.0}]
        dict set heights $cell [expr {($y2 - $y1) / 200.0}]
        select clear
    }
    return $cell
}

proc transistor {model length fingers} {
    global finger_width
    set tag [expr {[string match *03v3* $model] ? "cascode" : "input"}]
    device lna_replica_${tag}_$fingers sky130_fd_pr__$model \
        [list w $finger_width l $length nf $fingers]
}

# Finger plans. Units of A and B alternate in pairs (ABBA ...), a second row
# swaps A and B, and every row ends in a dummy finger (X) at each side.
proc pattern {fingers unit swap} {
    set owners [expr {$swap ? {B A} : {A B}}]
    set plan X
    for {set index 0} {$index < 2 * $fingers / $unit} {incr index} {
        append plan [string repeat [lindex $owners [expr {(($index + 1) / 2) % 2}]] $unit]
    }
    return ${plan}X
}

# Runs of one owner share a diffusion island
proc islands {plan} {
    set runs {}
    set owner [string index $plan 0]
    set count 0
    foreach letter [split $plan ""] {
        if {$letter ne $owner} {
            lappend runs [list $owner $count]
            set owner $letter
            set count 0
        }
        incr count
    }
    lappend runs [list $owner $count]
    return $runs
}

# Every island, the resistor and the pull-down are drawn before the top cell is opened
set per_row [expr {$cascode_fingers / 2}]
set cascode_plans [list [pattern $per_row 2 0] [pattern $per_row 2 1]]
set input_plan [pattern $input_fingers 1 0]
foreach plan $cascode_plans {
    foreach run [islands $plan] {
        transistor nfet_03v3_nvt $cascode_length [lindex $run 1]
    }
}
foreach run [islands $input_plan] {
    transistor nfet_01v8_lvt $input_length [lindex $run 1]
}
device lna_replica_res sky130_fd_pr__res_generic_po [list w $resistor_width l $resistor_length]
device lna_replica_pull sky130_fd_pr__nfet_01v8 [list w $pull_width l $pull_length nf 1 botc 0]

load lna_replica -silent

# Floorplan, y from the bottom of the lower ring
set half_width [expr {$finger_width / 2}]
set contact_half 0.145
set pad_low [expr {$half_width + 0.16}]
set pad_high [expr {$half_width + 0.44}]
set gate_line [expr {$half_width + 0.3}]
set track_width 0.3
set row_half [expr {$gate_line + $track_width / 2}]
set clearance 0.8
set lower_band 0.5
set upper_band 0.6
set ring_gap 1.5
set row_pitch [expr {2 * $row_half + 0.7}]
set cascode_gap 0.5
set input_gap 0.4
set resistor_gap 0.6
set group_gap 1.0

set buses {top vb icopy xc vss sleep}
set bus_pitch 1.0
set ring_left [expr {[llength $buses] * $bus_pitch + 0.6}]
set inner_left [expr {$ring_left + $upper_band + $clearance}]

# The resistors sit low enough for the sr, sc and vss tracks of the input
# row to land on their top contacts, which reach 2.095 um into each end.
set resistor_half [expr {[dict get $heights lna_replica_res] / 2}]
set resistor_head 2.095
set resistor_y [expr {$lower_band + $clearance + $resistor_half}]
set input_y [expr {$resistor_y + $resistor_half - 1.375}]
set lower_top [expr {$input_y + $row_half + $clearance}]
set upper_bottom [expr {$lower_top + $lower_band + $ring_gap}]
set cascode_y(1) [expr {$upper_bottom + $upper_band + $clearance + $row_half}]
set cascode_y(0) [expr {$cascode_y(1) + $row_pitch}]
set upper_top [expr {$cascode_y(0) + $row_half + $clearance + $upper_band}]

# Track offsets from each row's centre line
set cascode_tracks {top 1.6 vb 0.8 icopy 0.0 xc -0.8 vss -1.6}
set input_tracks {vb -1.5 xc -0.9 sr -0.3 sc 0.3 vss 0.9}
set cascode_nets {A {vb top} B {xc icopy}}
set input_nets {A {sr vb} B {sc xc}}

# One row of islands from x, vias onto the tracks, gate straps on both ends.
# A dummy island is covered in m1, which ties its gates to its columns.
proc row {model length plan x y gap nets tracks} {
    global widths contact_half pad_low pad_high gate_line
    set active {}
    foreach run [islands $plan] {
        lassign $run owner count
        set cell [transistor $model $length $count]
        set width [dict get $widths $cell]
        place $cell [expr {$x + $width / 2}] $y
        set pitch [expr {($width - 2 * $contact_half) / $count}]
        for {set column 0} {$column <= $count} {incr column} {
            if {$owner eq "X"} {
                set net vss
            } else {
                set net [lindex [dict get $nets $owner] [expr {$column % 2}]]
            }
            landing [expr {$x + $contact_half + $column * $pitch}] [expr {$y + [dict get $tracks $net]}]
        }
        if {$owner eq "X"} {
            rect m1 $x [expr {$y - $pad_high}] [expr {$x + $width}] [expr {$y + $pad_high}]
        } else {
            lappend active [list $x [expr {$x + $width}]]
        }
        set x [expr {$x + $width + $gap}]
    }

    set left [lindex $active 0 0]
    set right [lindex $active end 1]
    foreach side {1 -1} {
        rect m1 $left [expr {$y + $side * $pad_low}] $right [expr {$y + $side * $pad_high}]
        foreach island $active {
            square via1 [expr {([lindex $island 0] + [lindex $island 1]) / 2}] \
                [expr {$y + $side * $gate_line}] 0.26
        }
    }
    return [expr {$x - $gap}]
}

# Horizontal m2 line
proc track {x1 x2 y} {
    global track_width
    rect m2 $x1 [expr {$y - $track_width / 2}] [expr {$x2 + 0.3}] [expr {$y + $track_width / 2}]
}

# Cascode rows, the second with A and B swapped
foreach index {0 1} {
    set cascode_end($index) [row nfet_03v3_nvt $cascode_length [lindex $cascode_plans $index] \
        $inner_left $cascode_y($index) $cascode_gap $cascode_nets $cascode_tracks]
}

# Input row, then the source resistors with a dummy strip at each end
set input_end [row nfet_01v8_lvt $input_length $input_plan \
    $inner_left $input_y $input_gap $input_nets $input_tracks]

set resistor_plan XABX
set resistor_nets {A sr B sc X vss}
set resistor_x [expr {$input_end + $group_gap}]
set resistor_pad [expr {$resistor_width / 2 - 0.04}]
set resistor_left $resistor_x
foreach owner [split $resistor_plan ""] {
    set x [expr {$resistor_x + $resistor_width / 2}]
    place lna_replica_res $x $resistor_y
    square via1 $x [expr {$input_y + [dict get $input_tracks [dict get $resistor_nets $owner]]}] 0.26
    set resistor_x [expr {$resistor_x + $resistor_width + $resistor_gap}]
}
set resistor_end [expr {$resistor_x - $resistor_gap}]

# Every bottom end is on vss. One m1 plate joins them to the ring, because
# separate wide straps leave ring segments that fail the wide-metal spacing.
rect m1 [expr {$resistor_left + $resistor_width / 2 - $resistor_pad}] 0.085 \
    [expr {$resistor_end - $resistor_width / 2 + $resistor_pad}] \
    [expr {$resistor_y - $resistor_half + $resistor_head}]

# Rings of substrate ties, thick-oxide taps around the cascode rows
set ring_right [expr {max($cascode_end(0), $cascode_end(1), $resistor_end) + $clearance}]
proc ring {x1 y1 x2 y2 band diffusion contact} {
    set half [expr {$band / 2}]
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $band}]] \
        [list $x1 [expr {$y2 - $band}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $band}] $y2] \
        [list [expr {$x2 - $band}] $y1 $x2 $y2]]
    foreach {layer inset} [list $diffusion 0 locali [expr {$half - 0.165}] m1 [expr {$half - 0.165}]] {
        foreach side $sides {
            lassign $side a b c d
            rect $layer [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        }
    }
    foreach layer [list $contact viali] {
        foreach side $sides {
            lassign $side a b c d
            rect $layer [expr {$a + $half - 0.085}] [expr {$b + $half - 0.085}] \
                [expr {$c - $half + 0.085}] [expr {$d - $half + 0.085}]
        }
    }
}
ring $ring_left 0 [expr {$ring_right + $lower_band}] [expr {$lower_top + $lower_band}] \
    $lower_band psd psc
ring $ring_left $upper_bottom [expr {$ring_right + $upper_band}] $upper_top \
    $upper_band mvpsd mvpsc

# Vertical m3 buses on the left, one per net that leaves a band and one for sleep
set bus_top $upper_top
foreach net $buses {
    set x [expr {0.5 + $bus_pitch * [lsearch $buses $net]}]
    dict set bus_x $net $x
    rect m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $bus_top
}

proc tap {net y} {
    global bus_x
    square via2 [dict get $bus_x $net] $y 0.32
}

# Row tracks and gate lines, each tied to its bus
set track_left 0.2
foreach index {0 1} {
    set y $cascode_y($index)
    foreach {net offset} $cascode_tracks {
        track $track_left $cascode_end($index) [expr {$y + $offset}]
        tap $net [expr {$y + $offset}]
    }
    foreach side {1 -1} {
        track $track_left $cascode_end($index) [expr {$y + $side * $gate_line}]
        tap top [expr {$y + $side * $gate_line}]
    }
}
foreach {net offset} $input_tracks {
    set right [expr {$net in [dict values $resistor_nets] ? $resistor_end : $input_end}]
    if {$net in $buses} {
        track $track_left $right [expr {$input_y + $offset}]
        tap $net [expr {$input_y + $offset}]
    } else {
        track $inner_left $right [expr {$input_y + $offset}]
    }
}
foreach side {1 -1} {
    track $track_left $input_end [expr {$input_y + $side * $gate_line}]
    tap vb [expr {$input_y + $side * $gate_line}]
}

# Rings to the vss bus on their bottom and top sides
foreach {y band} [list [expr {$lower_band / 2}] $lower_band \
                       [expr {$lower_top + $lower_band / 2}] $lower_band \
                       [expr {$upper_bottom + $upper_band / 2}] $upper_band \
                       [expr {$upper_top - $upper_band / 2}] $upper_band] {
    track $track_left [expr {$ring_left + $band}] $y
    square via1 [expr {$ring_left + $band / 2}] $y 0.26
    tap vss $y
}

# Power-down pulls, placed under the top and vb buses with each drain taken
# straight up to its bus. This keeps the wire added to the two bias nodes to a
# pair of vias and puts the long run on sleep, which is slow.
set pull_track [expr {$lower_top + $lower_band / 2}]
set pull_y [expr {$pull_track + 0.5}]

# Pull cell from its origin: column offset, contact row, gate pad
set pull_column 0.22
set pull_contact -0.155
set pull_gate 0.33

# Via2 is set above via1, not on it, because Magic's stacked contact fails the
# via2.5 enclosure rule.
proc riser {net y} {
    global bus_x
    set x [dict get $bus_x $net]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.52}]
    landing $x $y
    tap $net [expr {$y + 0.32}]
}

foreach net {top vb} {
    set drain_x [dict get $bus_x $net]
    set source_x [expr {$drain_x + 2 * $pull_column}]
    place lna_replica_pull [expr {$drain_x + $pull_column}] [expr {$pull_y - $pull_contact}]
    riser $net $pull_y

    # Source down onto the vss track of the ring's top side
    rect m1 [expr {$source_x - 0.13}] $pull_track [expr {$source_x + 0.13}] $pull_y
    landing $source_x $pull_track
}

# Gate pads joined on m1 and carried to the sleep bus
set gate_y [expr {$pull_y - $pull_contact + $pull_gate}]
set sleep_x [dict get $bus_x sleep]
rect m1 [expr {[dict get $bus_x top] + $pull_column - 0.145}] [expr {$gate_y - 0.115}] \
    [expr {$sleep_x + 0.13}] [expr {$gate_y + 0.115}]
riser sleep $gate_y

# Port labels at the top of the buses
bus_labels {top vb icopy sleep vss} $bus_x $bus_top 0.2 0.6

gds write lna_replica
quit -noprompt
