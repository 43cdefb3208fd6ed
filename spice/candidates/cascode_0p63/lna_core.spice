* lna_core: inductively degenerated cascode, lvt common-source M1 under a native cascode
* Candidate "cascode_0p63": the design with another native cascode length
.subckt lna_core g s d cas vss
* 100 fingers of 4 um
XM1 x g s vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=100 ad=58 as=59.16 pd=429 ps=437.6
* Native cascode, 20 devices of 20 fingers, because the model bins stop at 100 um.
* Neighbour of the design's 0.65 um cascode length, for the bin-edge check.
XM2A d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2B d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2C d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2D d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2E d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2F d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2G d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2H d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2I d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2J d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2K d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2L d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2M d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2N d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2O d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2P d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2Q d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2R d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2S d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2T d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.63 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
.ends lna_core
