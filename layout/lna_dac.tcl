# lna_dac: PMOS unit array, NMOS mirror row, gate switches and power-down group, drawn from the kit's generators

source [file join [file dirname [file normalize [info script]]] common draw.tcl]

# Via1 with its m1 pad stretched in y and m2 pad stretched in x
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

# Vertical m1 from y1 to a via onto the m2 track at y2
proc drop {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    via1 $x $y2
}

# Device cells
proc device {cell model params} {
    load $cell -silent
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
}

# Unit cells, um from the cell centre as the generator draws them
set unit_x 9.72
set strap_x 4.29
set finger_x 2.145
set pmos_ring_y 8.83
set pmos_gate_y 8.32
set nmos_ring_y 10.785
set nmos_gate_y 10.275

# The ring straps are run to the cell edge so that neighbouring cells join up.
proc ring_straps {ring_y} {
    global unit_x
    foreach side {1 -1} {
        rect m1 [expr {-$unit_x / 2}] [expr {$side * $ring_y - 0.115}] [expr {$unit_x / 2}] [expr {$side * $ring_y + 0.115}]
    }
}

# PMOS unit, two 16/4 fingers in series through the shared middle diffusion
device lna_dac_punit sky130_fd_pr__pfet_01v8 {w 16 l 4 nf 2 viagt 100 viagb 100}
ring_straps $pmos_ring_y
# Gate contacts of the two fingers bridged at both ends
foreach side {1 -1} {
    rect m1 -0.165 [expr {$side * $pmos_gate_y - 0.115}] 0.165 [expr {$side * $pmos_gate_y + 0.115}]
}

# NMOS pair, two 20/4 units with their own drains around a shared source
device lna_dac_nunit sky130_fd_pr__nfet_01v8 {w 20 l 4 nf 2 viagt 100 viagb 100}
ring_straps $nmos_ring_y

# Switch devices, gate contact below and ring strap on the left
set switch_params {topc 0 botc 1 viagl 100}
device lna_dac_nsw sky130_fd_pr__nfet_01v8 [dict merge $switch_params {w 0.42 l 0.15}]
device lna_dac_psw sky130_fd_pr__pfet_01v8 [dict merge $switch_params {w 0.42 l 0.15}]
device lna_dac_pinv sky130_fd_pr__pfet_01v8 [dict merge $switch_params {w 0.84 l 0.15}]
device lna_dac_nen sky130_fd_pr__nfet_01v8 [dict merge $switch_params {w 8 l 0.15}]
# Gate contact height in each switch cell, as the generator places it
set gate_pad {lna_dac_nsw -0.33 lna_dac_psw -0.35 lna_dac_pinv -0.56 lna_dac_nen -4.12}

load lna_dac -silent

# Floorplan
set unit_y [expr {2 * $pmos_ring_y}]
set switch_x 23.2
set switch_y 3.2
set mirror_y [expr {$switch_y + 21.0}]
set array_x 26.06
set array_y [expr {$mirror_y + 22.6}]
set switch_pitch 4.0

# Vertical m3 buses on the left, one per net
set buses {vss vdd iref pbias out gate0 gate1 gate2 gate3 gate4 en sleep}
set bus_top [expr {$array_y + 10 * $unit_y + 9.3}]
foreach net $buses {
    set x [expr {0.8 + 1.6 * [lsearch $buses $net]}]
    dict set bus_x $net $x
    rect m3 [expr {$x - 0.4}] [expr {$switch_y + 2.0}] [expr {$x + 0.4}] $bus_top
}

# Horizontal m2 track from the bus area to x_end, tied to its bus
proc track {net y x_end} {
    global bus_x
    rect m2 0 [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]
    square via2 [dict get $bus_x $net] $y 0.4
}

# Ring strap in m1 from a bus to x_end
proc rail {net y x_end} {
    global bus_x
    set x [dict get $bus_x $net]
    rect m1 $x [expr {$y - 0.115}] $x_end [expr {$y + 0.115}]
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.7}] [expr {$y + 0.2}]
    via1 [expr {$x + 0.45}] $y
    square via2 $x $y 0.4
}

# PMOS array plan, top row first, inside a ring of dummies.
# D diode, B base, 0 to 4 bit units, X dummy. Every group is point-symmetric
# about the centre except one diode and base pair beside it.
set plan {
    X4B34BBDDBX
    DB12DDDBD34
    DDBB4B4DD2B
    B3D4BBD4BD4
    DBB3D0D3BBD
    4DB4DDB4D3B
    B2DD4B4BBDD
    43DBDDD21BD
    XBDDBB43B4X
}
set plan [lreverse $plan]
set columns 13
set rows 11
set pmos_tracks {gate4 2.8 gate3 2.0 gate2 1.2 gate1 0.4 gate0 -0.4 pbias -1.2 out -2.0 vdd -2.8}
set array_end [expr {$array_x + ($columns - 0.5) * $unit_x}]

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_y + $row * $unit_y}]
    foreach {net offset} $pmos_tracks {
        track $net [expr {$y + $offset}] $array_end
    }
    rail vdd [expr {$y - $unit_y / 2}] $array_end

    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$array_x + $column * $unit_x}]
        set kind X
        if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
            set kind [string index [lindex $plan [expr {$row - 1}]] [expr {$column - 1}]]
        }
        switch $kind {
            D {set drain pbias; set gate pbias}
            B {set drain out; set gate pbias}
            X {set drain vdd; set gate vdd}
            default {set drain out; set gate gate$kind}
        }
        place lna_dac_punit $x $y
        via1 [expr {$x - $strap_x}] [expr {$y + [dict get $pmos_tracks vdd]}]
        via1 [expr {$x + $strap_x}] [expr {$y + [dict get $pmos_tracks $drain]}]
        drop [expr {$x - $finger_x}] [expr {$y + $pmos_gate_y}] [expr {$y + [dict get $pmos_tracks $gate]}]
        if {$kind eq "X"} {
            via1 $x [expr {$y + [dict get $pmos_tracks vdd]}]
        }
    }
}
rail vdd [expr {$array_y + ($rows - 0.5) * $unit_y}] $array_end

# NMOS row under the array centre: reference at units 4 and 9, dummies at the ends
set mirror_plan XMMMRMMMMRMMMX
set mirror_x [expr {$array_x + 3 * $unit_x}]
set mirror_end [expr {$mirror_x + 6.5 * $unit_x}]
set nmos_tracks {nref 0.8 pbias 0.0 vss -0.8}
foreach net {pbias vss} {
    track $net [expr {$mirror_y + [dict get $nmos_tracks $net]}] $mirror_end
}
foreach side {1 -1} {
    rail vss [expr {$mirror_y + $side * $nmos_ring_y}] $mirror_end
}
for {set pair 0} {$pair < 7} {incr pair} {
    set x [expr {$mirror_x + $pair * $unit_x}]
    place lna_dac_nunit $x $mirror_y
    via1 $x [expr {$mirror_y + [dict get $nmos_tracks vss]}]
    foreach side {-1 1} unit [list [expr {2 * $pair}] [expr {2 * $pair + 1}]] {
        switch [string index $mirror_plan $unit] {
            R {set drain nref; set gate nref}
            M {set drain pbias; set gate nref}
            X {set drain vss; set gate vss}
        }
        via1 [expr {$x + $side * $strap_x}] [expr {$mirror_y + [dict get $nmos_tracks $drain]}]
        drop [expr {$x + $side * $finger_x}] [expr {$mirror_y + $nmos_gate_y}] [expr {$mirror_y + [dict get $nmos_tracks $gate]}]
    }
}

# Power-down group in the gap left of the mirror row, on the row's own tracks.
# Drains, sources and rings go up to their tracks and gates down, as in the
# switch slices. The second sleep track feeds the XNOFF gate from the bus.
set group_x $switch_x
set group_y [expr {$mirror_y - 2.2}]
set group_tracks [dict merge $nmos_tracks {iref 1.6 vdd 2.4 sleep 3.2 en -4.4 sleep_low -5.2}]
proc group_device {cell slot y drain source gate ring} {
    global group_x switch_pitch mirror_y group_tracks gate_pad
    set x [expr {$group_x + $slot * $switch_pitch}]
    place $cell $x $y
    foreach {net dx from} [list $drain -0.22 $y $source 0.22 $y $ring -0.79 $y \
                               $gate 0 [expr {$y + [dict get $gate_pad $cell]}]] {
        drop [expr {$x + $dx}] $from [expr {$mirror_y + [dict get $group_tracks $net]}]
    }
    return $x
}

# XNEN takes the slot nearest the buses, so the iref pin's wire stops at its
# drain and the row's nref track starts at its source. It sits 3.2 um higher
# than the small devices so that its 8 um strips span the tracks above and its
# gate pad stays clear of the en track below.
set enable_x [group_device lna_dac_nen 0 [expr {$group_y + 3.2}] iref nref en vss]
# XNOFF beside it, so its drain lands on the nref track next to the XNEN source
set off_x [group_device lna_dac_nsw 1 $group_y nref vss sleep_low vss]
# XPON on the pbias track that already passes here, adding only a via to pbias
group_device lna_dac_psw 2 $group_y pbias vdd en vdd
# Inverter in the last slots, as only en and sleep run the extra length to it
group_device lna_dac_nsw 3 $group_y sleep vss en vss
set group_end [group_device lna_dac_pinv 4 $group_y sleep vdd en vdd]

# Group tracks
track iref [expr {$mirror_y + [dict get $group_tracks iref]}] $enable_x
set nref_y [expr {$mirror_y + [dict get $group_tracks nref]}]
rect m2 $enable_x [expr {$nref_y - 0.2}] $mirror_end [expr {$nref_y + 0.2}]
foreach net {vdd sleep en} {
    track $net [expr {$mirror_y + [dict get $group_tracks $net]}] [expr {$group_end + 0.5}]
}
track sleep [expr {$mirror_y + [dict get $group_tracks sleep_low]}] [expr {$off_x + 0.5}]

# Gate switches, one slice per bit with the inverter, the transmission gate and
# the pull-up. Each device is listed as cell, drain, source, gate and ring net.
# The inverter output reaches the p-gate below through a jumper between them.
set slice {
    {lna_dac_nsw trim_b vss trim vss}
    {lna_dac_pinv trim_b vdd trim vdd}
    {lna_dac_psw gate pbias trim_b vdd}
    {lna_dac_nsw gate pbias trim vss}
    {lna_dac_psw gate vdd trim vdd}
}
set switch_end [expr {$switch_x + 25 * $switch_pitch}]
set switch_tracks {trim_b 2.2 vss 3.0 vdd 3.8 pbias 4.6 gate0 5.4 gate1 6.2 gate2 7.0 gate3 7.8 gate4 8.6 trim -2.2 trim_b_low -3.0}
foreach net {vss vdd pbias} {
    track $net [expr {$switch_y + [dict get $switch_tracks $net]}] $switch_end
}
for {set bit 0} {$bit < 5} {incr bit} {
    set left [expr {$switch_x + 5 * $bit * $switch_pitch}]
    set right [expr {$left + 4 * $switch_pitch}]
    set jumper [expr {$left + 1.5 * $switch_pitch}]
    track gate$bit [expr {$switch_y + [dict get $switch_tracks gate$bit]}] [expr {$right + 0.5}]
    foreach {net x1 x2} [list trim_b [expr {$left - 0.5}] [expr {$jumper + 0.2}] \
                             trim [expr {$left - 0.5}] [expr {$right + 0.5}] \
                             trim_b_low [expr {$jumper - 0.2}] [expr {$left + 2 * $switch_pitch + 0.5}]] {
        set y [expr {$switch_y + [dict get $switch_tracks $net]}]
        rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
    area [expr {$left - 0.4}] [expr {$switch_y - 2.3}] [expr {$left - 0.1}] [expr {$switch_y - 2.1}]
    label trim$bit c m2
    drop $jumper [expr {$switch_y + [dict get $switch_tracks trim_b_low]}] [expr {$switch_y + [dict get $switch_tracks trim_b]}]
    via1 $jumper [expr {$switch_y + [dict get $switch_tracks trim_b_low]}]

    foreach device $slice {
        lassign $device cell drain source gate ring
        if {$gate eq "trim_b"} {set gate trim_b_low}
        if {$drain eq "gate"} {set drain gate$bit}
        set x [expr {$left + [lsearch $slice $device] * $switch_pitch}]
        place $cell $x $switch_y
        drop [expr {$x - 0.22}] $switch_y [expr {$switch_y + [dict get $switch_tracks $drain]}]
        drop [expr {$x + 0.22}] $switch_y [expr {$switch_y + [dict get $switch_tracks $source]}]
        drop [expr {$x - 0.79}] $switch_y [expr {$switch_y + [dict get $switch_tracks $ring]}]
        drop $x [expr {$switch_y + [dict get $gate_pad $cell]}] [expr {$switch_y + [dict get $switch_tracks $gate]}]
    }
}

# Port labels on the buses
bus_labels {vss vdd iref out en sleep} $bus_x $bus_top 0.3 0.8

gds write lna_dac
quit -noprompt
