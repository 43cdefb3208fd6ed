* lna_replica: 1:20 bias replica of the core and its test copy
* Candidate "landed": the first transistor circuit, kept for its current map
.subckt lna_replica top vb icopy vss
* replica, a twentieth of each core device in fingers
XM2R top top vb vss sky130_fd_pr__nfet_03v3_nvt w=24 l=0.8 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XM1R vb vb sr vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* 20 times the 1.23 ohm of Ls and 0.1 ohm of source metal
XRSR sr vss sky130_fd_pr__res_generic_po w=4 l=2.15

* copy on the same gates, drain brought to the test pin
XM2C icopy top xc vss sky130_fd_pr__nfet_03v3_nvt w=24 l=0.8 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XM1C xc vb sc vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XRSC sc vss sky130_fd_pr__res_generic_po w=4 l=2.15
.ends lna_replica
