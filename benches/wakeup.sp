* thetalin wakeup: gain from en rising, read in windows against the gain before sleep

.param code=31 start_high=1 t_sleep=1 t_wake=2
.include $ROOT/benches/top.inc

VDD vdd 0 {vdd}

XSOC iref vdd 0 soc_reference
CIREF iref 0 1p $ pin and its wire
VATEST atest 0 {vdd}

VEN en 0 PWL(0 {start_high*vdd} {t_sleep} {start_high*vdd} {t_sleep + 1n} 0
+ {t_wake} 0 {t_wake + 1n} {vdd})

* antenna, -40 dBm available
BSRC src 0 V = 6.32e-3*sin(2*pi*2.44e9*time)
RSRC src rf_in 50

.include $ROOT/benches/trim_levels.inc
RVEN ven 0 1k
RIEN ien 0 1k

XDUT rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien en 0 vdd 0 thetalin
XMIX rf_out 0 mixer_load

.control
set num_threads=1

* settled gain, awake from the start, read over 20 cycles
tran 20p 50n 0 20p
let cos_out = v(rf_out)*cos(2*pi*2.44e9*time)
let sin_out = v(rf_out)*sin(2*pi*2.44e9*time)
let cos_src = v(src)*cos(2*pi*2.44e9*time)
let sin_src = v(src)*sin(2*pi*2.44e9*time)
meas tran out_c integ cos_out from=40n to=48.197n
meas tran out_s integ sin_out from=40n to=48.197n
meas tran src_c integ cos_src from=40n to=48.197n
meas tran src_s integ sin_src from=40n to=48.197n
let awake_gain = 20*log10(sqrt(out_c^2 + out_s^2)/sqrt(src_c^2 + src_s^2))
echo "awake_gain_db = $&awake_gain"
set awake_gain_value = "$&awake_gain"
destroy all

* gain from asleep, en rising at 10 ns, read every 100 ns
alterparam start_high = 0
alterparam t_sleep = 1n
alterparam t_wake = 10n
reset
tran 20p 2.12u 0 20p
let cos_out = v(rf_out)*cos(2*pi*2.44e9*time)
let sin_out = v(rf_out)*sin(2*pi*2.44e9*time)
let cos_src = v(src)*cos(2*pi*2.44e9*time)
let sin_src = v(src)*sin(2*pi*2.44e9*time)
let window = 1
let wake_gain = 0.1
while window <= 21
  let from = 10e-9 + window*1e-7
  let to = from + 8.197e-9
  set from_value = "$&from"
  set to_value = "$&to"
  meas tran out_c integ cos_out from=$from_value to=$to_value
  meas tran out_s integ sin_out from=$from_value to=$to_value
  meas tran src_c integ cos_src from=$from_value to=$to_value
  meas tran src_s integ sin_src from=$from_value to=$to_value
  let gain = 20*log10(sqrt(out_c^2 + out_s^2)/sqrt(src_c^2 + src_s^2))
  let offset_us = window*0.1
  echo "wakeup: gain $&gain dB at $&offset_us us after en rose"
  if abs(gain - $awake_gain_value) > 0.5
    let wake_gain = (window + 1)*0.1
  end
  let window = window + 1
end
* 2.2 us means the gain was not yet within 0.5 dB at 2.1 us
echo "wake_gain_us = $&wake_gain"
.endc
.end
