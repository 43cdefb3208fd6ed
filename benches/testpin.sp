* thetalin testpin: copy current on the test pin against the core drain current, every trim code

.param code=0 select_current=1
.include $ROOT/benches/top.inc

VDD vdd 0 {vdd}
IREF vdd iref 20u

* tester force on the pin, at vdd
VATEST force 0 {vdd}
RATEST force atest 1

* current reading selected, te high
.include $ROOT/benches/trim_levels.inc
VVEN tven 0 {vdd*(1-select_current)}
VIEN tien 0 {vdd*select_current}
RVEN tven ven 1k
RIEN tien ien 1k

XDUT rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien vdd 0 vdd 0 thetalin
RSRC rf_in 0 50
XMIX rf_out 0 mixer_load

* KLU gave every figure of this deck unchanged in about 30% less CPU (tt, 27 C)
.option klu

.control
set num_threads=1
set worst_error = -1
set worst_step = 1e9
set previous = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  * the register levels are altered in place, since a reset re-reads the whole netlist for every code
  if $k = 0
    op
    let supply = v(vdd)
    set supply_value = "$&supply"
  end
  let level0 = $supply_value*(floor($k/1)-2*floor($k/2))
  let level1 = $supply_value*(floor($k/2)-2*floor($k/4))
  let level2 = $supply_value*(floor($k/4)-2*floor($k/8))
  let level3 = $supply_value*(floor($k/8)-2*floor($k/16))
  let level4 = $supply_value*(floor($k/16)-2*floor($k/32))
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  alter vt4 dc = $&level4
  op
  let icore = i(l.xdut.xld.l1)
  let icopy = -i(vatest)
  let error = 100*abs(20*icopy - icore)/icore
  set error_value = "$&error"
  echo "code $k: core $&icore A, copy $&icopy A, error $error_value %"
  if $error_value > $worst_error
    set worst_error = $error_value
  end
  let icore_ua = 1e6*icore
  set icore_ua_value = "$&icore_ua"
  if $k > 0
    let step = $icore_ua_value - $previous
    set step_value = "$&step"
    if $step_value < $worst_step
      set worst_step = $step_value
    end
  end
  set previous = $icore_ua_value
  if $k = 0 or $k = 15 or $k = 31
    let icore_ma = 1000*icore
    echo "core_ma_code$k = $&icore_ma"
  end
  if $k = 31
    let stack_top = v(xdut.top)
    echo "stack_top_v = $&stack_top"
  end
  destroy all
end
echo "error_pct = $worst_error"
echo "core_step_min_ua = $worst_step"

* pin forced at vdd while vb is selected, as after a slipped frame
alterparam code = 31
alterparam select_current = 0
reset
op
let icore_ma = 1000*i(l.xdut.xld.l1)
echo "vb_forced_core_ma = $&icore_ma"
.endc
.end
