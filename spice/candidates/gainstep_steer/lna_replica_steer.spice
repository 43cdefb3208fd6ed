* lna_replica_steer: the replica with its cascode at 1:20 of the 11 cascode devices on in either mode
.subckt lna_replica_steer top vb icopy sleep vss
XM2R top top vb vss sky130_fd_pr__nfet_03v3_nvt w=44 l=0.65 nf=11 ad=6.38 as=7.018 pd=47.19 ps=51.909
XM1R vb vb sr vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XRSR sr vss sky130_fd_pr__res_generic_po w=4 l=2.05
XM2C icopy top xc vss sky130_fd_pr__nfet_03v3_nvt w=44 l=0.65 nf=11 ad=6.38 as=7.018 pd=47.19 ps=51.909
XM1C xc vb sc vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XRSC sc vss sky130_fd_pr__res_generic_po w=4 l=2.05
XMOFFT top sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFFB vb sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lna_replica_steer
