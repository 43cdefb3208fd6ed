* thetalin ac: gain, input match and noise figure at every trim code, in both gain modes,
* and at codes 0, 16 and 31 in high gain with the nominal package

.param code=0
.include $ROOT/benches/top.inc
.include $ROOT/benches/package.spice

VDD vdd_board board {vdd}
IREF vdd_board iref 20u

* the package between the die and the board, set to the bare die (inductances and
* pad near zero) until the package runs below. The die's vss is node 0, so
* the register levels, the mixer and the output are on it, and the antenna
* and the supply are on the board's ground, node board.
XPKG ant rf_in vdd_board vdd 0 board package lvdd=1e-15 rvdd=1e-6 lvss=1e-15 rvss=1e-6 lrf=1e-15 cpad=1e-21

* antenna port, source resistor held at 290 K whatever the corner
* ngspice reads an instance temp of a resistor 27 C high here, so -10.15 C
* gives 290 K. The noiseref deck holds this line to 290 K.
VSRC src board dc 0 ac 1
RSRC src ant 50 temp=-10.15

.include $ROOT/benches/trim_levels.inc
RVEN ven 0 1k
RIEN ien 0 1k
* lg low, then tied to vdd for the low-gain runs
RLGH vdd lg 1e12
RLGL lg 0 1

XDUT rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien vdd lg vdd 0 thetalin
XMIX rf_out 0 mixer_load

.control
set num_threads=1
set worst_gain = 1e9
set worst_nf = -1e9
set worst_s11 = -1e9
set low_gain_max = -1e9
set step_min = 1e9
set step_max = -1e9
set low_s11 = -1e9
set low_nf = -1e9
set package_gain = 1e9
set package_nf = -1e9
set package_s11 = -1e9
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
  set icore_value = "$&icore"

  ac lin 17 2.40g 2.48g
  let zin = v(ant,board)/(-i(vsrc))
  let s11 = db((zin-50)/(zin+50))
  let gain = db(v(rf_out))
  let g244 = gain[8]
  let s11max = vecmax(s11)
  set gain_value = "$&g244"
  set s11_value = "$&s11max"

  noise v(rf_out) vsrc lin 1 2.44g 2.44g
  let nfk = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
  set nf_value = "$&nfk"

  echo "code $k: core $icore_value A, gain $gain_value dB, s11 $s11_value dB, nf $nf_value dB"
  if $gain_value < $worst_gain
    set worst_gain = $gain_value
  end
  if $nf_value > $worst_nf
    set worst_nf = $nf_value
  end
  if $s11_value > $worst_s11
    set worst_s11 = $s11_value
  end
  set high_gain_value = $gain_value
  destroy all

  * low-gain mode
  alter rlgh = 1
  alter rlgl = 1e12
  ac lin 17 2.40g 2.48g
  let zin = v(ant,board)/(-i(vsrc))
  let s11 = db((zin-50)/(zin+50))
  let gain = db(v(rf_out))
  let g244 = gain[8]
  let s11max = vecmax(s11)
  let step = $high_gain_value - g244
  set gain_value = "$&g244"
  set s11_value = "$&s11max"
  set step_value = "$&step"
  noise v(rf_out) vsrc lin 1 2.44g 2.44g
  let nfk = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
  set nf_value = "$&nfk"
  echo "code $k low gain: gain $gain_value dB, step $step_value dB, s11 $s11_value dB, nf $nf_value dB"
  if $gain_value > $low_gain_max
    set low_gain_max = $gain_value
  end
  if $step_value < $step_min
    set step_min = $step_value
  end
  if $step_value > $step_max
    set step_max = $step_value
  end
  if $s11_value > $low_s11
    set low_s11 = $s11_value
  end
  if $nf_value > $low_nf
    set low_nf = $nf_value
  end
  alter rlgh = 1e12
  alter rlgl = 1
  destroy all

  * the nominal package at codes 0, 16 and 31, high gain
  set package_run = 0
  if $k = 0
    set package_run = 1
  end
  if $k = 16
    set package_run = 1
  end
  if $k = 31
    set package_run = 1
  end
  if $package_run = 1
    alter c.xpkg.cpad = 150f
    alter l.xpkg.lrf = 0.5n
    alter r.xpkg.rvdd = 0.1
    alter r.xpkg.rvss = 0.05
    alter l.xpkg.lvss = 0.2n
    alter l.xpkg.lvdd = 1n
    ac lin 17 2.40g 2.48g
    let zin = v(ant,board)/(-i(vsrc))
    let s11 = db((zin-50)/(zin+50))
    let gain = db(v(rf_out))
    let g244 = gain[8]
    let s11max = vecmax(s11)
    set gain_value = "$&g244"
    set s11_value = "$&s11max"
    noise v(rf_out) vsrc lin 1 2.44g 2.44g
    let nfk = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
    set nf_value = "$&nfk"
    echo "code $k package: gain $gain_value dB, s11 $s11_value dB, nf $nf_value dB"
    if $gain_value < $package_gain
      set package_gain = $gain_value
    end
    if $nf_value > $package_nf
      set package_nf = $nf_value
    end
    if $s11_value > $package_s11
      set package_s11 = $s11_value
    end
    alter c.xpkg.cpad = 1e-21
    alter l.xpkg.lrf = 1e-15
    alter r.xpkg.rvdd = 1e-6
    alter r.xpkg.rvss = 1e-6
    alter l.xpkg.lvss = 1e-15
    alter l.xpkg.lvdd = 1e-15
    destroy all
  end
end

echo "gain_db = $worst_gain"
echo "nf_db = $worst_nf"
echo "s11_db = $worst_s11"
echo "low_gain_db = $low_gain_max"
echo "low_gain_step_min_db = $step_min"
echo "low_gain_step_max_db = $step_max"
echo "low_gain_s11_db = $low_s11"
echo "low_gain_nf_db = $low_nf"
echo "package_gain_db = $package_gain"
echo "package_nf_db = $package_nf"
echo "package_s11_db = $package_s11"
.endc
.end
