* thetalin with the RF return on its own pin (package candidate): Ls, the replica's
* sources and copy, and the bypasses of top and vb return to vss_rf, a clamp joins
* vss_rf to vss, and the supply decoupling is the design's
.subckt thetalin rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien en lg vdd vss vss_rf

* input match
* 10 pF is -j6.5 ohm at 2.44 GHz, absorbed in Lg
XCIN rf_in gin sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* Ls 0.75 nH and Lg 6.8 nH, Qin near 1.16. Less Ls lowers NF at code 0, and
* below 0.75 nH the model's IIP3 left the transistors' by over 1.5 dB at code 15.
XLG gin g ind_q10 l=6.8n
XLS s vss_rf ind_q10 l=0.75n
* gate bias feed, 9.5 kohm, near the top of the 5 to 10 kohm that settles within 1.5 us
XRB vb g vss sky130_fd_pr__res_high_po w=1 l=28

* core and load
XCORE g s d top vss lna_core
* Ld tunes the drain with the drawn core's capacitance, which sharpens the IIP3
* peak. It was 5.6 nH before the low-gain shunt, whose off capacitance on the tap
* took 0.26 dB of gain at code 16. 5.4 nH gives that back.
XLD vdd d ind_q10 l=5.4n
* Cout in two halves of 2.5 pF, with the low-gain shunt on the tap between them
XCOUT1 d tap sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCOUT2 tap rf_out sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XGS tap lg sleep vdd vss lna_gainstep

* bias
XDAC iref top trim0 trim1 trim2 trim3 trim4 en sleep vdd vss lna_dac
XREP top vb icopy sleep vss_rf lna_replica
* cascode gate and replica gate bypass
* 10 pF holds the cascode gate near ground at 2.44 GHz, which sets the IIP3 peak
XCTOP top vss_rf sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCVB vb vss_rf sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* test pin
XMUX vb icopy atest ven ien vdd vss lna_testmux

* estimated wire loads of the block not drawn
XWMUX vb icopy atest vss lna_testmux_wires

* supply decoupling beside Ld's supply end, against the package's inductance; last
* in the netlist, so the mismatch draws of the devices above stay as they were
* 10.8 pF (six 30 by 30 um units) is -j6 ohm at 2.44 GHz against Ld's 83 ohm
XCDEC1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
* 79 pF through 2 ohm damps the resonance of the decoupling with 0.5 to 1.9 nH of
* package inductance (0.4 to 0.8 GHz); 1.5 to 3 ohm held mu over the package
* stability row's grid at tt, 1 and 4 ohm did not
XCDEC2 vdd ndec sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=44
* 48 ohm per square poly, 1/24 of a square
XRDEC ndec vss sky130_fd_pr__res_generic_po w=24 l=1

* clamp between the grounds for ESD, anti-parallel diodes carried as their capacitance
CCLAMP vss_rf vss 200f
.ends thetalin
