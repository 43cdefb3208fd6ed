* thetalin modecost: high-gain gain against the design before the low-gain mode, every trim code

.param code=0
.include $ROOT/benches/top.inc
.include thetalin_reference.spice

VDD vdd 0 {vdd}
IREF vdd iref 20u
IREFB vdd iref_reference 20u

VSRC src 0 dc 0 ac 1
RSRC src rf_in 50
RSRCB src rf_in_reference 50

.include $ROOT/benches/trim_levels.inc
RVEN ven 0 1k
RIEN ien 0 1k

XDUT rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien vdd 0 vdd 0 thetalin
XMIX rf_out 0 mixer_load
* the design before the mode: Cout of 25 by 25 um in one piece, Ld of 5.6 nH, no shunt
XREF rf_in_reference rf_out_reference iref_reference atest_reference trim0 trim1 trim2 trim3 trim4 ven ien vdd 0 vdd 0 thetalin_reference
XMIXR rf_out_reference 0 mixer_load

.control
set num_threads=1
set worst_cost = -1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $k
  reset
  ac lin 1 2.44g 2.44g
  let gain = db(v(rf_out))
  let reference = db(v(rf_out_reference))
  let cost = reference - gain
  set cost_value = "$&cost"
  echo "modecost: code $k, gain $&gain dB, before the mode $&reference dB, cost $cost_value dB"
  if $cost_value > $worst_cost
    set worst_cost = $cost_value
  end
  destroy all
end
echo "gain_cost_db = $worst_cost"
.endc
.end
