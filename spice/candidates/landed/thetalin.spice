* thetalin: analog top level, core with its passives, bias and test pin
* Candidate "landed": the first transistor circuit, kept for its current map
.subckt thetalin rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien en lg vdd vss
* en and lg are left open, this circuit had no power-down and no low-gain mode

* input match
* 10 pF is -j6.5 ohm at 2.44 GHz, absorbed in Lg
XCIN rf_in gin sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XLG gin g ind_q10 l=6.0n
XLS s vss ind_q10 l=0.8n
* gate bias feed, 7.5 kohm keeps its noise small and settling under 1.5 us
XRB vb g vss sky130_fd_pr__res_high_po w=1 l=21

* core and load
XCORE g s d top vss lna_core
XLD vdd d ind_q10 l=6.3n
XCOUT d rf_out sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* bias
XDAC iref top trim0 trim1 trim2 trim3 trim4 vdd vss lna_dac
XREP top vb icopy vss lna_replica
* cascode gate and replica gate bypass
XCTOP top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVB vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* test pin
XMUX vb icopy atest ven ien vdd vss lna_testmux

* estimated wire loads
XWCORE g s d top vss lna_core_wires
XWREP top vb icopy vss lna_replica_wires
XWDAC iref top vss lna_dac_wires
XWMUX vb icopy atest vss lna_testmux_wires
.ends thetalin
