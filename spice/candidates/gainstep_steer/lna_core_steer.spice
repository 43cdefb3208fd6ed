* lna_core_steer: the core with its cascode split for current steering
* Candidate "gainstep_steer": 2 of the 20 cascode devices always feed d, 9 feed d
* on gate casa and 9 feed dump (vdd) on gate casb, so lg high leaves 2/11 of the
* signal current in d. The wiring is the drawn core's from its extraction,
* rounded, with the cas wiring kept on cas.
.subckt lna_core_steer g s d cas casa casb dump vss
XM1 x g s vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=100 ad=58 as=59.16 pd=429 ps=437.6
XM2 d cas x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 m=2
XM2A d casa x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 m=9
XM2B dump casb x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.65 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 m=9

* wiring
CCASD cas d 128f
CCASV cas vss 122f
CCASX cas x 122f
CDV d vss 54f
CDX d x 105f
CGS g s 37f
CGV g vss 38f
CGX g x 19f
CSV s vss 11f
CSX s x 60f
CXV x vss 24f
.ends lna_core_steer
