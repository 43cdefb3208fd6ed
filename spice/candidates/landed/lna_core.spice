* lna_core: inductively degenerated cascode, lvt common-source M1 under a native cascode
* Candidate "landed": the first transistor circuit, kept for its current map
.subckt lna_core g s d cas vss
* 120 fingers of 4 um. Its current map (make map-landed) peaks near 8.3 mA, above the trim range
XM1 x g s vss sky130_fd_pr__nfet_01v8_lvt w=480 l=0.15 nf=120 ad=69.6 as=70.76 pd=514.8 ps=523.38
* native cascode keeps the bias stack under 1.25 V at ss, -20 C, 1.62 V
* 0.8 um holds its drain pull on x, and so the core against the replica, to 9%
* six devices of 20 fingers, because the model bins stop at 100 um
XM2A d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.8 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2B d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.8 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2C d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.8 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2D d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.8 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2E d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.8 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2F d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.8 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
.ends lna_core
