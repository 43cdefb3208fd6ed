# lna_gainstep: shunt switch, its NOR and inverter driver, gate resistor and tap divider

# Sizes
set switch_width 4.25
set switch_fingers 8
set gate_length 0.15
set driver_sizes {
    sleep {n {w 0.42 l 0.15} p {w 0.84 l 0.15}}
    first {n {w 0.42 l 0.15} p {w 0.84 l 0.15}}
    second {n {w 1.0 l 0.15} p {w 0.42 l 4}}
}
set resistor_sizes {w 0.35 l 14}
# Tap divider, 7:3 of one res_high_po bar, stacked above the collector
set bar_sizes {w 0.35 l 14}
set pulldown_bars 3
set bias_bars 7
set bar_pitch 0.85

# tap wiring, in um. Drain m1 stops short of the bottom end of the
# fingers and source m1 short of the top end, so the two run side by side
# over less of each finger. That took 0.65 fF off the tap in extraction. The
# li under them carries the little current left at those ends.
set drain_pullback 0.5
set source_pullback 0.5

# Collector 3.6 um wide to keep 30 mA peak within the met1 RMS rating (6.1 mA/um)
set collector_gap 0.4
set collector_height 0.5
set collector_width 3.6

# Lowest divider bar this far above the collector
set bias_gap 0.4

source [file join [file dirname [file normalize [info script]]] common draw.tcl]

# Box of the given layers in the open cell, in um
proc extent {types} {
    select top cell
    select clear
    select area $types
    set corners {}
    foreach value [select bbox] {
        lappend corners [expr {$value / 200.0}]
    }
    select clear
    return $corners
}

# Driver cells, each with the boxes of its channel, diffusion contacts and gate contacts
set boxes {}
proc device {cell model params} {
    global boxes
    load $cell -silent
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params {guard 0}]
    set type [expr {[string match *pfet* $model] ? "p" : "n"}]
    dict set boxes $cell channel [extent ${type}fet]
    dict set boxes $cell contact [extent ${type}dc]
    dict set boxes $cell pad [extent pc]
}

proc edge {cell part index} {
    global boxes
    lindex [dict get $boxes $cell $part] $index
}

# Distance from the channel centre to the middle of each diffusion contact
proc reach {cell} {
    expr {([edge $cell contact 2] - [edge $cell contact 0]) / 2 - 0.085}
}

proc size {stage type key} {
    global driver_sizes
    dict get $driver_sizes $stage $type $key
}

# Place a cell with its channel centred on x y, and return the cell's offset
proc put {cell x y} {
    set dx [expr {$x - ([edge $cell channel 0] + [edge $cell channel 2]) / 2}]
    set dy [expr {$y - ([edge $cell channel 1] + [edge $cell channel 3]) / 2}]
    place $cell $dx $dy
    return [list $dx $dy]
}

foreach stage {sleep first second} {
    device lna_gainstep_${stage}_n sky130_fd_pr__nfet_01v8 \
        [list {*}[dict get $driver_sizes $stage n] nf 1 botc 0]
    device lna_gainstep_${stage}_p sky130_fd_pr__pfet_01v8 \
        [list {*}[dict get $driver_sizes $stage p] nf 1 topc 0]
}

# Gate resistor from the kit's generator, drawn along y and placed turned
load lna_gainstep_resistor -silent
sky130::sky130_fd_pr__res_high_po_0p35_draw \
    [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] $resistor_sizes {guard 0}]
set resistor_half [lindex [extent xpc] 3]
set head_length [expr {$resistor_half - [lindex [extent ppres] 3]}]

# Divider bar, the gate resistor's length and heads. Its heads stop at li,
# because the generator's m1 over the 2 um tap head added 0.13 fF to the tap.
load lna_gainstep_bar -silent
sky130::sky130_fd_pr__res_high_po_0p35_draw \
    [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] $bar_sizes {guard 0 vias 0}]

load lna_gainstep -silent

set half_contact 0.085
set pad_half 0.165

# Via1 with m1 stretched in y and m2 stretched in x
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

# Tap band with a row of contacts along its middle under li and m1
proc band {x1 y1 x2 y2 diffusion contact} {
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2}]
        set strap [list [expr {$x1 + 0.085}] [expr {$middle - 0.165}] [expr {$x2 - 0.085}] [expr {$middle + 0.165}]]
        set row [list [expr {$x1 + 0.3}] [expr {$middle - 0.085}] [expr {$x2 - 0.3}] [expr {$middle + 0.085}]]
    } else {
        set middle [expr {($x1 + $x2) / 2}]
        set strap [list [expr {$middle - 0.165}] [expr {$y1 + 0.085}] [expr {$middle + 0.165}] [expr {$y2 - 0.085}]]
        set row [list [expr {$middle - 0.085}] [expr {$y1 + 0.3}] [expr {$middle + 0.085}] [expr {$y2 - 0.3}]]
    }
    foreach layer {li m1} {
        rect $layer {*}$strap
    }
    foreach layer [list $contact viali] {
        rect $layer {*}$row
    }
}

# Floorplan. The resistor runs along the bottom, 0.5 um below the vss rail,
# with the driver over its gate end and the switch over its gsw end.
set margin 0.3
set resistor_y 0.35
set resistor_left $margin
set resistor_right [expr {$resistor_left + 2 * $resistor_half}]
set gate_head [expr {$resistor_left + $head_length / 2}]
set gsw_head [expr {$resistor_right - $head_length / 2}]

set tap_band 0.5
set tap_gap 0.35
set rail_bottom [expr {$resistor_y + [dict get $resistor_sizes w] / 2 + 0.5}]
set rail_top [expr {$rail_bottom + $tap_band}]

# The sleep column of the NOR sits left of the lg column, at the diffusion
# spacing. The second pmos is 4 um long, so its column sits far enough right
# for its source to clear the first column's drain.
set sleep_x 0.8
set first_x [expr {$sleep_x + 1.0}]
set lgb_x [expr {$first_x + [reach lna_gainstep_first_p]}]
set second_x [expr {$lgb_x + 0.6 + [reach lna_gainstep_second_p]}]
set jumper_x [expr {$lgb_x + 0.45}]
set gate_x [expr {$second_x + [reach lna_gainstep_second_p]}]

set nmos_top [expr {$rail_top + $tap_gap + max([size sleep n w], [size first n w], [size second n w])}]
# pmos row high enough for the long gate contact bar to clear the lgb route.
# The lg route also passes between the sleep column's two gate contacts.
set pmos_bottom [expr {$nmos_top + 1.5}]
set route_y [expr {$nmos_top + 0.75}]
set vdd_bottom [expr {$pmos_bottom + max([size sleep p w], [size first p w], [size second p w]) + $tap_gap}]
set vdd_top [expr {$vdd_bottom + $tap_band}]
set well_right [expr {$gate_x + 0.3}]

# Switch strips counted from the left, sources on the even ones. The gsw
# landing sits right of the last source, over the resistor's gsw head.
set strip_pitch [expr {$gate_length + 0.33}]
set landing_x [expr {$gsw_head + 0.3}]
set contact_x [expr {$landing_x - 0.4}]
set strip_right [expr {$contact_x - 0.45}]
set strip_left [expr {$strip_right - $switch_fingers * $strip_pitch}]
set ring_right [expr {$landing_x + 0.75}]
set ring_left [expr {$strip_left - 0.7 - $tap_band}]

set gate_y [expr {$rail_top + 0.3 + $pad_half}]
set diffusion_bottom [expr {$gate_y + $pad_half + 0.13}]
set diffusion_top [expr {$diffusion_bottom + $switch_width}]
set plate_top [expr {$diffusion_bottom - 0.15}]
set collector_bottom [expr {$diffusion_top + $collector_gap}]
set collector_top [expr {$collector_bottom + $collector_height}]

# Switch. It is drawn here because the kit's generator puts every other gate
# contact at the top end, right under the tap collector. Here all fingers
# end on one poly bar at the bottom.
rect ndiff [expr {$strip_left - 0.145}] $diffusion_bottom [expr {$strip_right + 0.145}] $diffusion_top
for {set finger 0} {$finger < $switch_fingers} {incr finger} {
    set x [expr {$strip_left + ($finger + 0.5) * $strip_pitch}]
    rect poly [expr {$x - $gate_length / 2}] [expr {$gate_y - $pad_half}] \
        [expr {$x + $gate_length / 2}] [expr {$diffusion_top + 0.13}]
}
for {set strip 0} {$strip <= $switch_fingers} {incr strip} {
    set x [expr {$strip_left + $strip * $strip_pitch}]
    rect ndiffc [expr {$x - $half_contact}] [expr {$diffusion_bottom + 0.06}] \
        [expr {$x + $half_contact}] [expr {$diffusion_top - 0.06}]
    rect li [expr {$x - $half_contact}] [expr {$diffusion_bottom - 0.02}] \
        [expr {$x + $half_contact}] [expr {$diffusion_top + 0.02}]
}

# Gate bar and its contact
set first_gate [expr {$strip_left + $strip_pitch / 2}]
rect poly [expr {$first_gate - $gate_length / 2}] [expr {$gate_y - $pad_half}] \
    [expr {$contact_x + $pad_half}] [expr {$gate_y + $pad_half}]
square pc $contact_x $gate_y 0.17
rect li [expr {$contact_x - $half_contact}] [expr {$gate_y - $pad_half}] \
    [expr {$contact_x + $half_contact}] [expr {$gate_y + $pad_half}]
square viali $contact_x $gate_y 0.17
rect m1 [expr {$contact_x - 0.13}] [expr {$gate_y - 0.16}] [expr {$landing_x + 0.13}] [expr {$gate_y + 0.16}]
via1 $landing_x $gate_y

# Drains go up on m1 alone into the collector, which is also the tap exit.
# The m2 strips of the first layout added 1.3 fF, and each source strip
# already carries the same current on m1 alone.
for {set strip 1} {$strip < $switch_fingers} {incr strip 2} {
    set x [expr {$strip_left + $strip * $strip_pitch}]
    set bottom [expr {$diffusion_bottom + $drain_pullback}]
    rect m1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $collector_bottom
    rect viali [expr {$x - $half_contact}] [expr {$bottom + 0.06}] \
        [expr {$x + $half_contact}] [expr {$diffusion_top - 0.06}]
}
set collector_left [expr {($strip_left + $strip_right - $collector_width) / 2}]
set collector_right [expr {$collector_left + $collector_width}]
rect m1 $collector_left $collector_bottom $collector_right $collector_top
set bias_y [expr {$collector_top + $bias_gap + [dict get $bar_sizes w] / 2}]

# Sources down on m1 to a plate over the gate bar, which joins the rail
for {set strip 0} {$strip <= $switch_fingers} {incr strip 2} {
    set x [expr {$strip_left + $strip * $strip_pitch}]
    set top [expr {$diffusion_top - $source_pullback}]
    rect m1 [expr {$x - 0.115}] [expr {$plate_top - 0.05}] [expr {$x + 0.115}] $top
    rect viali [expr {$x - $half_contact}] [expr {$diffusion_bottom + 0.06}] \
        [expr {$x + $half_contact}] [expr {$top - 0.06}]
}
rect m1 [expr {$strip_left - 0.115}] [expr {$rail_bottom + 0.1}] [expr {$strip_right + 0.115}] $plate_top

# Substrate tap, the rail along the bottom and a side on each side of the
# switch. The top stays open to keep vss metal away from the collector.
band 0 $rail_bottom $ring_right $rail_top psd psc
band $ring_left $rail_bottom [expr {$ring_left + $tap_band}] $diffusion_top psd psc
band [expr {$ring_right - $tap_band}] $rail_bottom $ring_right $diffusion_top psd psc

# Resistor, gate end on the left
area [expr {($resistor_left + $resistor_right) / 2}] $resistor_y [expr {($resistor_left + $resistor_right) / 2}] $resistor_y
getcell lna_gainstep_resistor 90 child 0 0

# Divider bars above the collector, joined end to end on li. From the
# bottom, the three pull-down bars run from vss at the left head of the
# first, so the tap is the third bar's right end, where a thin stub comes
# up from the collector's right end. The seven bias bars then end at lgb on
# the top bar's left head.
set bar_count [expr {$pulldown_bars + $bias_bars}]
set bar_x [expr {($resistor_left + $resistor_right) / 2}]
set bar_y {}
for {set bar 0} {$bar < $bar_count} {incr bar} {
    set y [expr {$bias_y + $bar * $bar_pitch}]
    lappend bar_y $y
    area $bar_x $y $bar_x $y
    getcell lna_gainstep_bar 90 child 0 0
}
set joint_half 0.2
set left_joint [expr {$resistor_left + 0.2 + $joint_half}]
set right_joint [expr {$resistor_right - 0.2 - $joint_half}]
for {set bar 0} {$bar < $bar_count - 1} {incr bar} {
    set x [expr {$bar % 2 == 0 ? $right_joint : $left_joint}]
    rect li [expr {$x - $joint_half}] [expr {[lindex $bar_y $bar] - 0.17}] \
        [expr {$x + $joint_half}] [expr {[lindex $bar_y [expr {$bar + 1}]] + 0.17}]
}
set tap_y [lindex $bar_y [expr {$pulldown_bars - 1}]]
set top_y [lindex $bar_y end]
set stub_x [expr {$collector_right - 0.115}]
rect m1 [expr {$stub_x - 0.115}] $collector_top $collector_right [expr {$tap_y + 0.145}]
square viali $stub_x $tap_y 0.17

# vss from the first bar's left head down on m2 to the rail, left of the
# sleep column's m2
set vss_x [expr {$resistor_left + 0.2}]
rect m2 [expr {$vss_x - 0.16}] [expr {($rail_bottom + $rail_top) / 2}] [expr {$vss_x + 0.16}] $bias_y
via1 $vss_x $bias_y
square viali $vss_x $bias_y 0.17
via1 $vss_x [expr {($rail_bottom + $rail_top) / 2}]

# Driver, nmos under pmos in three columns, drains right of each gate. The
# lg column's pmos takes its source from the sleep column's drain.
set nmos_y {}
set pmos_y {}
set pads {}
foreach stage {sleep first second} x [list $sleep_x $first_x $second_x] {
    set nmos lna_gainstep_${stage}_n
    set pmos lna_gainstep_${stage}_p
    set n_centre [expr {$nmos_top - [size $stage n w] / 2}]
    set p_centre [expr {$pmos_bottom + [size $stage p w] / 2}]
    set n_pad [expr {[lindex [put $nmos $x $n_centre] 1] + [edge $nmos pad 3] - $half_contact}]
    set p_pad [expr {[lindex [put $pmos $x $p_centre] 1] + [edge $pmos pad 1] + $half_contact}]
    dict set nmos_y $stage $n_centre
    dict set pmos_y $stage $p_centre
    dict set pads $stage $n_pad

    set source [expr {$x - [reach $nmos]}]
    rect m1 [expr {$source - 0.115}] [expr {$rail_bottom + 0.1}] [expr {$source + 0.115}] $n_centre
    via1 [expr {$x + [reach $nmos]}] $n_centre
    if {$stage ne "first"} {
        set source [expr {$x - [reach $pmos]}]
        rect m1 [expr {$source - 0.115}] $p_centre [expr {$source + 0.115}] [expr {$vdd_top - 0.1}]
    }

    # The sleep gates join on poly, so the lg route can cross on m1. The
    # pmos gate contact's m1 is then an island, widened to the m1.6 area.
    if {$stage eq "sleep"} {
        rect poly [expr {$x - 0.075}] [expr {$n_pad + 0.08}] [expr {$x + 0.075}] [expr {$p_pad - 0.08}]
        rect m1 [expr {$x - 0.185}] [expr {$p_pad - 0.115}] [expr {$x + 0.185}] [expr {$p_pad + 0.115}]
        continue
    }
    rect m1 [expr {$x - 0.145}] [expr {$n_pad - 0.115}] [expr {$x + 0.145}] [expr {$p_pad + 0.115}]
    via1 [expr {$x + [reach $pmos]}] $p_centre
}

# stack between the two series pmos, lgb from the sleep nmos on m2
set sleep_drain [expr {$sleep_x + [reach lna_gainstep_sleep_p]}]
set stack_y [dict get $pmos_y first]
rect m1 $sleep_drain [expr {$stack_y - 0.115}] [expr {$first_x - [reach lna_gainstep_first_p]}] [expr {$stack_y + 0.115}]
set sleep_y [dict get $nmos_y sleep]
rect m2 $sleep_drain [expr {$sleep_y - 0.13}] $lgb_x [expr {$sleep_y + 0.13}]

# Well and its vdd band
rect nwell 0 [expr {$pmos_bottom - 0.5}] $well_right [expr {$vdd_top + 0.2}]
band 0.25 $vdd_bottom [expr {$well_right - 0.25}] $vdd_top nsd nsc

# sleep in on m1 to its nmos gate contact, lg in on m1 over the sleep gate
# poly to the first gate, lgb on m2 over to the second and up to the top
# divider bar
set sleep_pad [dict get $pads sleep]
rect m1 0 [expr {$sleep_pad - 0.115}] $sleep_x [expr {$sleep_pad + 0.115}]
rect m1 0 [expr {$route_y - 0.115}] $first_x [expr {$route_y + 0.115}]

rect m2 [expr {$lgb_x - 0.16}] [dict get $nmos_y first] [expr {$lgb_x + 0.16}] $top_y
via1 $lgb_x $top_y
square viali $lgb_x $top_y 0.17
rect m2 $lgb_x [expr {$route_y - 0.15}] $jumper_x [expr {$route_y + 0.15}]
via1 $jumper_x $route_y
rect m1 $jumper_x [expr {$route_y - 0.115}] $second_x [expr {$route_y + 0.115}]

# gate down from the second drains on m2 to the resistor's left head, gsw
# from its right head up to the landing
set second_drain [expr {$second_x + [reach lna_gainstep_second_n]}]
rect m2 [expr {$gate_x - 0.16}] [expr {$resistor_y - 0.13}] [expr {$gate_x + 0.16}] [dict get $pmos_y second]
rect m2 $second_drain [expr {[dict get $nmos_y second] - 0.13}] $gate_x [expr {[dict get $nmos_y second] + 0.13}]
rect m2 $gate_head [expr {$resistor_y - 0.13}] $gate_x [expr {$resistor_y + 0.13}]
via1 $gate_head $resistor_y
rect m2 [expr {$landing_x - 0.16}] [expr {$resistor_y - 0.13}] [expr {$landing_x + 0.16}] $gate_y
rect m2 $gsw_head [expr {$resistor_y - 0.13}] $landing_x [expr {$resistor_y + 0.13}]
via1 $gsw_head $resistor_y

# Port labels, vss on the plate under the switch where its current returns
proc port {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}
port tap m1 $collector_left $collector_bottom $collector_right $collector_top
port lg m1 0 [expr {$route_y - 0.115}] 0.3 [expr {$route_y + 0.115}]
port sleep m1 0 [expr {$sleep_pad - 0.115}] 0.3 [expr {$sleep_pad + 0.115}]
port vdd m1 0.5 [expr {$vdd_bottom + 0.085}] 1.0 [expr {$vdd_top - 0.085}]
port vss m1 [expr {$strip_left}] [expr {$rail_bottom + 0.1}] [expr {$strip_right}] [expr {$rail_top - 0.085}]

gds write lna_gainstep
quit -noprompt
