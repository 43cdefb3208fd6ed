* lna_testmux DC bench: copy path drop, bias path resistance, leakage
.option num_threads=1

Vsupply vdd 0 {vdd}

* copy path on, tester forcing atest at vdd
Vforce1 vdd atest1 0
Icopy1 icopy1 0 200u
Vvb1 vb1 0 0.6
Xcopy vb1 icopy1 atest1 0 vdd vdd 0 lna_testmux

* bias path on, atest loaded only by the test current
Vvb2 vb2 0 0.6
Vcopy2 icopy2 0 {vdd}
Itest2 atest2 0 1u
Xbias vb2 icopy2 atest2 vdd 0 vdd 0 lna_testmux

* both off, atest forced at vdd against icopy at ground
Vforce3 vdd atest3 0
Vvb3 vb3 0 0.6
Vcopy3 icopy3 0 0
Xoff vb3 icopy3 atest3 0 0 vdd 0 lna_testmux

.control
op
let copy_drop_mv = 1000 * (v(atest1) - v(icopy1))
let copy_current_ua = 1e6 * i(vforce1)
let leak_atest_na = 1e9 * i(vforce3)
let leak_vb_na = 1e9 * i(vvb3)
echo "mux_copy_drop_mv = $&copy_drop_mv"
echo "mux_copy_current_ua = $&copy_current_ua"
echo "mux_leak_atest_na = $&leak_atest_na"
echo "mux_leak_vb_na = $&leak_vb_na"

* Two test currents, so leakage onto atest drops out of the resistance.
dc itest2 1u 2u 1u
let bias_path_kohm = (v(atest2)[0] - v(atest2)[1]) / 1e-6 / 1000
echo "mux_bias_path_kohm = $&bias_path_kohm"
.endc

.end
