* lna_testmux: replica gate bias or copy current onto the analog test pin

.subckt lna_testmux vb icopy atest ven ien vdd vss

* enable inverters
XVENN ven_b ven vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates
XVENP ven_b ven vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos width for a mid-rail trip
XIENN ien_b ien vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the gate it drives is dc only
XIENP ien_b ien vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos width for a mid-rail trip

* Bias path. The resistor sits next to vb so that a forced pin, and the
* switch capacitance, reach the RF gate bias only through it.
XRVB vb vb_r vss sky130_fd_pr__res_high_po w=0.35 l=14 $ l keeps it above 12 kohm at res low, -20 C
XVBN vb_r ven atest vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long l cuts leakage into vb, w keeps the resistor dominant
XVBP vb_r ven_b atest vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long l cuts leakage into vb, w keeps the resistor dominant

* copy current path
XICN icopy ien atest vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, conducts little near vdd where the pin is used
XICP icopy ien_b atest vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ l=0.25 for leakage at ff 85 C, w for 50 mV at 200 uA

.ends lna_testmux
