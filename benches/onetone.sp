* thetalin onetone: compression and peak swing at rf_out in low-gain mode, -10 dBm against -40 dBm

.param code=0 emf=0.2
.include $ROOT/benches/top.inc

VDD vdd 0 {vdd}
IREF vdd iref 20u

* antenna, emf peak 0.2 V for -10 dBm available and 6.32 mV for -40 dBm
BSRC src 0 V = {emf}*sin(2*pi*2.44e9*time)
RSRC src rf_in 50

.include $ROOT/benches/trim_levels.inc
RVEN ven 0 1k
RIEN ien 0 1k

XDUT rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien vdd vdd vdd 0 thetalin
XMIX rf_out 0 mixer_load

.control
set num_threads=1
set worst_compression = -1e9
set worst_swing = -1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $k
  foreach level 6.32e-3 0.2
    alterparam emf = $level
    reset
    * 20 cycles read from 40 ns. At code 16, tt, a window at 100 ns gave the same gain within 0.02 dB.
    tran 20p 48.2n 0 20p
    let cos_out = v(rf_out)*cos(2*pi*2.44e9*time)
    let sin_out = v(rf_out)*sin(2*pi*2.44e9*time)
    meas tran out_c integ cos_out from=40n to=48.197n
    meas tran out_s integ sin_out from=40n to=48.197n
    meas tran top max v(rf_out) from=40n to=48.197n
    meas tran bottom min v(rf_out) from=40n to=48.197n
    meas tran core avg i(l.xdut.xld.l1) from=40n to=48.197n
    let gain = 20*log10(sqrt(out_c^2 + out_s^2)/(8.197e-9/2)/$level)
    let swing = max(top, -bottom)
    let core_ma = 1e3*core
    if $level = 0.2
      set large_gain = "$&gain"
      set swing_value = "$&swing"
      set large_core = "$&core_ma"
    else
      set small_gain = "$&gain"
      set small_core = "$&core_ma"
    end
    destroy all
  end
  let compression = $small_gain - $large_gain
  set compression_value = "$&compression"
  echo "onetone: code $k, gain $small_gain dB at -40 dBm and $large_gain dB at -10 dBm, compression $compression_value dB, peak $swing_value V, core $small_core and $large_core mA"
  if $compression_value > $worst_compression
    set worst_compression = $compression_value
  end
  if $swing_value > $worst_swing
    set worst_swing = $swing_value
  end
end
echo "compression_db = $worst_compression"
echo "swing_v = $worst_swing"
.endc
.end
