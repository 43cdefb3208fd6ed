* thetalin powerdown: pin currents with en low, wake-up from en rising, code after wake-up

.param code=31
.include $ROOT/benches/top.inc

VDD vdd 0 {vdd}

* SoC reference on its own supply
VSOC soc 0 {vdd}
XSOC iref_soc soc 0 soc_reference
VIREF iref_soc iref 0
CIREF iref 0 1p $ pin and its wire

* tester holds the test pin at vdd with the multiplexer off
VATEST atest 0 {vdd}

* awake, asleep from 200 ns, awake again from 10.2 us
VEN en 0 PWL(0 {vdd} 200n {vdd} 201n 0 10.2u 0 10.201u {vdd})

RSRC rf_in 0 50

.include $ROOT/benches/trim_levels.inc
RVEN ven 0 1k
RIEN ien 0 1k

XDUT rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien en 0 vdd 0 thetalin
XMIX rf_out 0 mixer_load

.control
set num_threads=1

tran 1n 15.2u 0 20n
let icore = i(l.xdut.xld.l1)
meas tran awake avg icore from=0.1u to=0.2u

* every pin that can carry current, averaged over the last microsecond asleep
meas tran off_vdd avg i(vdd) from=9.2u to=10.2u
meas tran off_iref avg i(viref) from=9.2u to=10.2u
meas tran off_atest avg i(vatest) from=9.2u to=10.2u
meas tran off_en avg i(ven) from=9.2u to=10.2u
meas tran off_core avg icore from=9.2u to=10.2u
meas tran off_top avg v(xdut.top) from=9.2u to=10.2u
meas tran off_vb avg v(xdut.vb) from=9.2u to=10.2u
meas tran off_pbias avg v(xdut.xdac.pbias) from=9.2u to=10.2u
meas tran off_pin avg v(iref) from=9.2u to=10.2u
let off_vdd_ua = -1e6*off_vdd
let off_iref_ua = 1e6*off_iref
let off_atest_ua = -1e6*off_atest
let off_ua = abs(off_vdd_ua) + abs(off_iref_ua) + abs(off_atest_ua) + 1e6*abs(off_en)
let off_core_na = 1e9*off_core
let off_top_mv = 1000*abs(off_top)
let off_vb_mv = 1000*abs(off_vb)
echo "off_vdd_ua = $&off_vdd_ua"
echo "off_iref_ua = $&off_iref_ua"
echo "off_atest_ua = $&off_atest_ua"
echo "off_ua = $&off_ua"
echo "off_core_na = $&off_core_na"
echo "off_top_mv = $&off_top_mv"
echo "off_vb_mv = $&off_vb_mv"
echo "off_pbias_v = $&off_pbias"
echo "off_iref_pin_v = $&off_pin"

* wake-up, the last time the core current is 1% away from its value before sleep
* The measures run only where the current did leave that value, because a
* failed measure voids the run and with it the pin currents above.
let current_error = abs(icore/awake - 1)
let away = vecmax(time*(current_error gt 0.01))
set away_value = "$&away"
if $away_value > 15e-6
  echo "powerdown: the core current was still 1% away from its value before sleep at 15 us"
else
  if $away_value > 10.2e-6
    meas tran current_settled when current_error=0.01 fall=last
    let wake_current_us = 1e6*(current_settled - 10.2e-6)
    echo "wake_current_us = $&wake_current_us"
  else
    echo "powerdown: the core current never left its value before sleep after en rose"
  end
end

* the DAC's PMOS gate node, which slews down from vdd first
meas tran pbias_awake avg v(xdut.xdac.pbias) from=0.1u to=0.2u
let pbias_error = abs((v(vdd) - v(xdut.xdac.pbias))/(v(vdd) - pbias_awake) - 1)
let away = vecmax(time*(pbias_error gt 0.01))
set away_value = "$&away"
if $away_value > 10.2e-6
  if $away_value < 15e-6
    meas tran pbias_settled when pbias_error=0.01 fall=last
    let wake_pbias_us = 1e6*(pbias_settled - 10.2e-6)
    echo "wake_pbias_us = $&wake_pbias_us"
  end
end

* core current 5 us after wake-up
meas tran after_wake avg icore from=14.7u to=15.2u
let after_wake_pct = 100*(after_wake/awake - 1)
let awake_ma = 1000*awake
let after_wake_ma = 1000*after_wake
echo "awake_core_ma = $&awake_ma"
echo "after_wake_core_ma = $&after_wake_ma"
echo "after_wake_pct = $&after_wake_pct"
.endc
.end
