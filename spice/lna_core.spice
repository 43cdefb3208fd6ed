* lna_core: inductively degenerated cascode, lvt common-source M1 under a native cascode
.subckt lna_core g s d cas vss
* 100 fingers of 4 um
XM1 x g s vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=100 ad=58 as=59.16 pd=429 ps=437.6
* Native cascode, 20 devices of 20 fingers, because the model bins stop at 100 um.
* Its width and length, with the 10 pF gate bypass at the top level, put the
* two-tone IIP3 peak mid-range (3.3 mA on the schematic, 2.9 mA drawn, tt).
* L stays 0.05 um above the 0.6 um bin edge.
XM2A d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2B d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2C d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2D d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2E d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2F d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2G d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2H d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2I d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2J d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2K d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2L d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2M d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2N d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2O d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2P d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2Q d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2R d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2S d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2T d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
.ends lna_core
