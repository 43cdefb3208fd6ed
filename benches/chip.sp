* thetalin chip: power-up asleep, code written over the serial port, wake-up, then a -30 dBm tone

.include $ROOT/benches/top.inc
.include $ROOT/benches/chip_logic.inc

* cold start, supply ramps in 20 ns
VDD vdd_source 0 PWL(0 0 20n {vdd})
RVDD vdd_source vdd 0.1

XSOC iref vdd 0 soc_reference

* asleep from power-up, en rises at 500 ns
VEN en 0 PWL(0 0 500n 0 501n {vdd})

* while asleep the tester writes code 1 with the copy current selected, te high
* until 450 ns, and holds the test pin at vdd
XWRITE sclk sdata sle rst_n te 0 serial_writer code=1 sel=2 te_level=1 t_te_end=450n vio={vdd}
XLOGIC sclk sdata sle rst_n te trim0 trim1 trim2 trim3 trim4 ven ien vdd 0 thetalin_logic vlogic={vdd}
VATEST atest 0 {vdd}

* antenna, one tone 2 us after en rose
VSRC src 0 dc 0 sin(0 0.02 2.44g 2.56u 0 0)
RSRC src rf_in 50

XDUT rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien en 0 vdd 0 thetalin
XMIX rf_out 0 mixer_load

.control
set num_threads=1
tran 10p 2.7u 0 10p

* asleep with the copy selected, after the latch at 260 ns
meas tran sleep_ien avg v(ien) from=350n to=450n
meas tran sleep_atest avg i(vatest) from=350n to=450n

* the code written while asleep must have reached the core
meas tran icore avg i(l.xdut.xld.l1) from=2.50u to=2.56u
meas tran trim0_v avg v(trim0) from=2.50u to=2.56u
meas tran trim4_v avg v(trim4) from=2.50u to=2.56u
meas tran trim4_reset find v(trim4) at=200n

* coherent 100 ns window, 244 cycles
let cos_out = v(rf_out)*cos(2*pi*2.44e9*time)
let sin_out = v(rf_out)*sin(2*pi*2.44e9*time)
let cos_src = v(src)*cos(2*pi*2.44e9*time)
let sin_src = v(src)*sin(2*pi*2.44e9*time)
meas tran out_c integ cos_out from=2.6u to=2.7u
meas tran out_s integ sin_out from=2.6u to=2.7u
meas tran src_c integ cos_src from=2.6u to=2.7u
meas tran src_s integ sin_src from=2.6u to=2.7u
let gain = 20*log10(sqrt(out_c^2 + out_s^2)/sqrt(src_c^2 + src_s^2))
let icore_ma = 1000*icore
echo "core_ma = $&icore_ma"
echo "trim0_level = $&trim0_v"
echo "trim4_reset_level = $&trim4_reset"
let sleep_atest_ua = 1e6*abs(sleep_atest)
echo "sleep_ien_level = $&sleep_ien"
echo "sleep_atest_ua = $&sleep_atest_ua"

* code 1 gives 2.07 mA at tt (testpin bench), reset code 16 and reversed bits give 3.02 mA
if abs(icore_ma/2.07 - 1) < 0.2
  echo "gain_db = $&gain"
else
  echo "chip: core current $&icore_ma mA is not that of code 1, gain withheld"
end
.endc
.end
