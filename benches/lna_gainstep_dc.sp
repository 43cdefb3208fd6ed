* lna_gainstep DC testbench: shunt on-resistance, tap bias, off leakage and sleep current

Vsupply vdd 0 {vdd}
Vlg lg 0 {vdd}
Vsleep sleep 0 0
Vtap tap 0 10m
Xgainstep tap lg sleep vdd 0 lna_gainstep

* Second block with its tap left to the divider, on its own supply so that
* its current can be read alone
Vfree_supply free_vdd 0 {vdd}
Xfree free lg sleep free_vdd 0 lna_gainstep

* Copy of the tap divider and the two series pmos that feed it, held at the
* same 0.75 V as the block's tap. Its current is taken off the block's, so
* that leak_na counts the switch alone. Keep the sizes in step with the
* schematic.
Xdivider_sleep divider_stack sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
Xdivider_pmos divider_lgb lg divider_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
Xdivider_top1 divider_lgb divider_bias1 0 sky130_fd_pr__res_high_po w=0.35 l=14
Xdivider_top2 divider_bias1 divider_bias2 0 sky130_fd_pr__res_high_po w=0.35 l=14
Xdivider_top3 divider_bias2 divider_bias3 0 sky130_fd_pr__res_high_po w=0.35 l=14
Xdivider_top4 divider_bias3 divider_bias4 0 sky130_fd_pr__res_high_po w=0.35 l=14
Xdivider_top5 divider_bias4 divider_bias5 0 sky130_fd_pr__res_high_po w=0.35 l=14
Xdivider_top6 divider_bias5 divider_bias6 0 sky130_fd_pr__res_high_po w=0.35 l=14
Xdivider_top7 divider_bias6 divider_tap 0 sky130_fd_pr__res_high_po w=0.35 l=14
Xdivider_bottom1 divider_tap divider_pull1 0 sky130_fd_pr__res_high_po w=0.35 l=14
Xdivider_bottom2 divider_pull1 divider_pull2 0 sky130_fd_pr__res_high_po w=0.35 l=14
Xdivider_bottom3 divider_pull2 0 0 sky130_fd_pr__res_high_po w=0.35 l=14
Vdivider divider_tap 0 0.75

.control
* On, lg high
* The divider's 95 kohm (to lgb, at 0 V here) and 41 kohm (to vss) sit
* across the switch and move ron by under 0.1%, so we leave them in.
op
let ron = v(tap) / -i(vtap)
echo "ron_ohm = $&ron"

* Off, lg low, tap forced to its bias plus the 0.24 V high-gain swing
alter vlg dc = 0
alter vtap dc = 0.75
op
let bias = v(free) * 1e3
echo "tap_mv = $&bias"
let leak = (i(vdivider) - i(vtap)) * 1e9
echo "leak_na = $&leak"
let awake = -i(vfree_supply) * 1e6
echo "awake_ua = $&awake"

* Asleep, lg still low
let supply = v(vdd)
alter vsleep dc = $&supply
op
let asleep = -i(vfree_supply) * 1e6
echo "sleep_ua = $&asleep"
.endc

.end
