* thetalin modechange: gain and core current as lg toggles in operation, code 16

.param code=16 lg_start=0 t_rise=0.1u t_fall=1.2u
.include $ROOT/benches/top.inc

VDD vdd 0 {vdd}
IREF vdd iref 20u

VLG lg 0 PWL(0 {lg_start*vdd} {t_rise} {lg_start*vdd} {t_rise + 1n} {vdd}
+ {t_fall} {vdd} {t_fall + 1n} 0)

* antenna, -40 dBm available
BSRC src 0 V = 6.32e-3*sin(2*pi*2.44e9*time)
RSRC src rf_in 50

.include $ROOT/benches/trim_levels.inc
RVEN ven 0 1k
RIEN ien 0 1k

XDUT rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien vdd lg vdd 0 thetalin
XMIX rf_out 0 mixer_load

.control
set num_threads=1

* settled gain of each mode, held from the start, 20 cycles read at 40 ns
foreach mode 0 1
  if $mode = 1
    alterparam lg_start = 1
    alterparam t_rise = 1
    alterparam t_fall = 2
  else
    alterparam lg_start = 0
    alterparam t_rise = 1
    alterparam t_fall = 2
  end
  reset
  tran 20p 48.2n 0 20p
  let cos_out = v(rf_out)*cos(2*pi*2.44e9*time)
  let sin_out = v(rf_out)*sin(2*pi*2.44e9*time)
  meas tran out_c integ cos_out from=40n to=48.197n
  meas tran out_s integ sin_out from=40n to=48.197n
  let gain = 20*log10(sqrt(out_c^2 + out_s^2)/(8.197e-9/2)/6.32e-3)
  if $mode = 1
    set low_gain = "$&gain"
    echo "modechange: low gain held from the start $&gain dB"
  else
    set high_gain = "$&gain"
    echo "modechange: high gain held from the start $&gain dB"
  end
  destroy all
end

* lg rises at 0.1 us (edge 0) and falls at 1.2 us (edge 1), gain and core current read every 100 ns
alterparam lg_start = 0
alterparam t_rise = 0.1u
alterparam t_fall = 1.2u
reset
tran 20p 2.3u 0 20p
let cos_out = v(rf_out)*cos(2*pi*2.44e9*time)
let sin_out = v(rf_out)*sin(2*pi*2.44e9*time)
let core = i(l.xdut.xld.l1)
meas tran core_before avg core from=0.05u to=0.1u
meas tran dip min v(rf_out) from=0.1u to=0.2u
echo "modechange: rf_out down to $&dip V in the 100 ns after lg rose"
let settle = 0
let shift = 0
foreach edge 0 1
  if $edge = 0
    let edge_time = 0.1e-6
    set mode_gain = $low_gain
  else
    let edge_time = 1.2e-6
    set mode_gain = $high_gain
  end
  let window = 0
  let edge_settle = 0.0102
  while window < 10
    let from = edge_time + 2e-9 + window*1e-7
    let to = from + 8.197e-9
    set from_value = "$&from"
    set to_value = "$&to"
    meas tran out_c integ cos_out from=$from_value to=$to_value
    meas tran out_s integ sin_out from=$from_value to=$to_value
    meas tran core_now avg core from=$from_value to=$to_value
    let gain = 20*log10(sqrt(out_c^2 + out_s^2)/(8.197e-9/2)/6.32e-3)
    let move = 100*(core_now - core_before)/core_before
    let offset_us = window*0.1
    echo "modechange: edge $edge, gain $&gain dB and core current moved $&move % at $&offset_us us"
    if abs(gain - $mode_gain) > 0.5
      let edge_settle = (window + 1)*0.1 + 0.0102
    end
    if abs(move) > abs(shift)
      let shift = move
    end
    let window = window + 1
  end
  if edge_settle > settle
    let settle = edge_settle
  end
end
* the end of the first window from which the gain stays within 0.5 dB, 2 to 10.2 ns after the
* edge at best, and 1.01 us if it was still off in the last window
echo "mode_settle_us = $&settle"
echo "mode_current_pct = $&shift"
.endc
.end
