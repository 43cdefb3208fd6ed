* lna_replica: 1:20 bias replica of the core and its test copy
* Candidate "cascode_0p63": the design with another native cascode length
.subckt lna_replica top vb icopy sleep vss
* replica, a twentieth of each core device in fingers
XM2R top top vb vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM1R vb vb sr vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
* 20 times the 1.15 ohm of Ls and 0.1 ohm of source metal
XRSR sr vss sky130_fd_pr__res_generic_po w=4 l=2.05

* copy on the same gates, drain brought to the test pin
XM2C icopy top xc vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM1C xc vb sc vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XRSC sc vss sky130_fd_pr__res_generic_po w=4 l=2.05

* power-down pulls, as in the design
XMOFFT top sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFFB vb sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lna_replica
