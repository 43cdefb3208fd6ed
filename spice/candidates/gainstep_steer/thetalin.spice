* thetalin: analog top level, core with its passives, bias and test pin
* Candidate "gainstep_steer": current steering in the cascode, with the gate groups switched from lg
.subckt thetalin rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien en lg vdd vss

* input match
* 10 pF is -j6.5 ohm at 2.44 GHz, absorbed in Lg
XCIN rf_in gin sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* Ls 0.75 nH and Lg 6.8 nH, Qin near 1.16. Less Ls lowers NF at code 0, and
* below 0.75 nH the model's IIP3 left the transistors' by over 1.5 dB at code 15.
XLG gin g ind_q10 l=6.8n
XLS s vss ind_q10 l=0.75n
* gate bias feed, 9.5 kohm, near the top of the 5 to 10 kohm that settles within 1.5 us
XRB vb g vss sky130_fd_pr__res_high_po w=1 l=28

* core and load
XCORE g s d top casa casb vdd vss lna_core_steer
* 5.6 nH tunes the drain with the drawn core's capacitance, which sharpens the IIP3 peak
XLD vdd d ind_q10 l=5.6n
XCOUT d rf_out sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* low-gain mode, lg high moves casa to vss and casb to top
XLGN lgb lg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XLGP lgb lg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XSAT top lgb casa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XSAV casa lg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XSBT top lg casb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XSBV casb lgb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
* each gate group's own bypass, about 7 pF
XCA casa vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XCB casb vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* bias
XDAC iref top trim0 trim1 trim2 trim3 trim4 en sleep vdd vss lna_dac
XREP top vb icopy sleep vss lna_replica_steer
* cascode gate and replica gate bypass
* 10 pF holds the cascode gate near ground at 2.44 GHz, which sets the IIP3 peak
XCTOP top vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCVB vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* test pin
XMUX vb icopy atest ven ien vdd vss lna_testmux

* estimated wire loads of the block not drawn
XWMUX vb icopy atest vss lna_testmux_wires
.ends thetalin
