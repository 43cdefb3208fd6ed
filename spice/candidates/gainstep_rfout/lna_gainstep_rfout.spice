* lna_gainstep_rfout: the first drawn gain step, an nfet shunt from rf_out to vss
* Candidate "gainstep_rfout": its schematic, kept for the comparison. Off, its
* gate sits at 0 V like rf_out.
.subckt lna_gainstep_rfout rf_out lg vdd vss
XSW rf_out gsw vss vss sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=5.61 as=6.8425 pd=36.64 ps=45.72
XRG gate gsw vss sky130_fd_pr__res_high_po w=0.35 l=14
XI1N lgb lg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P lgb lg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N gate lgb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P gate lgb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rf_out wiring of its layout, from its extraction
CW rf_out vss 5.1f
.ends lna_gainstep_rfout
