* thetalin datasheet ac: gain, noise figure and S11 from 1.5 to 3.5 GHz at codes 0, 15 and 31, and in both gain modes at code 16

.param code=0
.include $ROOT/benches/top.inc

VDD vdd 0 {vdd}
IREF vdd iref 20u

* antenna port, source resistor at 290 K as in the ac bench
VSRC src 0 dc 0 ac 1
RSRC src rf_in 50 temp=-10.15

.include $ROOT/benches/trim_levels.inc
RVEN ven 0 1k
RIEN ien 0 1k
* lg low, then tied to vdd for the low-gain run
RLGH vdd lg 1e12
RLGL lg 0 1

XDUT rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien vdd lg vdd 0 thetalin
XMIX rf_out 0 mixer_load

.control
set num_threads=1
foreach k 0 15 31
  alterparam code = $k
  reset
  op

  * 20 MHz steps, so that 2.44 GHz is a point
  ac lin 101 1.5g 3.5g
  set acplot = $curplot
  let zin = v(rf_in)/(-i(vsrc))
  let s11 = db((zin-50)/(zin+50))
  let gain = db(v(rf_out))

  noise v(rf_out) vsrc lin 101 1.5g 3.5g
  setplot noise1
  let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))

  let index = 0
  while index < length(nf)
    let freq_ghz = frequency[index]/1e9
    let gain_db = {$acplot}.gain[index]
    let s11_db = {$acplot}.s11[index]
    let nf_db = nf[index]
    echo "code $k: freq $&freq_ghz GHz, gain $&gain_db dB, nf $&nf_db dB, s11 $&s11_db dB"
    let index = index + 1
  end
  destroy all
end

* both gain modes at the code written at tt
alterparam code = 16
reset
foreach mode 0 1
  if $mode = 1
    alter rlgh = 1
    alter rlgl = 1e12
  end
  ac lin 101 1.5g 3.5g
  set acplot = $curplot
  let zin = v(rf_in)/(-i(vsrc))
  let s11 = db((zin-50)/(zin+50))
  let gain = db(v(rf_out))

  noise v(rf_out) vsrc lin 101 1.5g 3.5g
  setplot noise1
  let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))

  let index = 0
  while index < length(nf)
    let freq_ghz = frequency[index]/1e9
    let gain_db = {$acplot}.gain[index]
    let s11_db = {$acplot}.s11[index]
    let nf_db = nf[index]
    echo "mode $mode code 16: freq $&freq_ghz GHz, gain $&gain_db dB, nf $&nf_db dB, s11 $&s11_db dB"
    let index = index + 1
  end
  destroy all
end
.endc
.end
