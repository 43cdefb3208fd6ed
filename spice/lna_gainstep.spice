* lna_gainstep: low-gain mode, an nfet shunt on the tap of the output coupling capacitor
.subckt lna_gainstep tap lg sleep vdd vss

* shunt
* Its width trades the low-gain step against the capacitance it puts on the
* detuned drain tank, where 10 fF costs about 0.1 dB of high-gain gain.
XSW tap gsw vss vss sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=5.61 as=6.8425 pd=36.64 ps=45.72 $ tap on the four inner drains
XRG gate gsw vss sky130_fd_pr__res_high_po w=0.35 l=14 $ lets the off gate float, so Cgd and Cgs load the tap in series

* tap bias
* With lg low the tap sits near 0.5 V, above the off shunt's gate by more than
* the high-gain swing. Held at 0 V like rf_out, the shunt conducted on that
* swing and pulled the IM3 slope at 85 C under 2.5. A lift to vdd held it off
* too, but took rf_out to -0.69 V when lg rose.
* The divider is 7:3 of equal res_high_po segments, about 95 k over 41 k at tt.
* res_xhigh_po made no noise in .noise here and cost 1.4 to 1.9 s of CPU in
* every two-tone run, for its voltage-dependent body.
XRT1 lgb bias1 vss sky130_fd_pr__res_high_po w=0.35 l=14
XRT2 bias1 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=14
XRT3 bias2 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=14
XRT4 bias3 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=14
XRT5 bias4 bias5 vss sky130_fd_pr__res_high_po w=0.35 l=14
XRT6 bias5 bias6 vss sky130_fd_pr__res_high_po w=0.35 l=14
XRT7 bias6 tap vss sky130_fd_pr__res_high_po w=0.35 l=14
XRD1 tap pull1 vss sky130_fd_pr__res_high_po w=0.35 l=14
XRD2 pull1 pull2 vss sky130_fd_pr__res_high_po w=0.35 l=14
XRD3 pull2 vss vss sky130_fd_pr__res_high_po w=0.35 l=14

* driver
* The first stage is a NOR with sleep, so that the divider draws none of its
* 11 uA (tt) while en is low.
XI1N lgb lg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XI1S lgb sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XI1P lgb lg stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1Q stack sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N gate lgb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P gate lgb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the shunt drains the tap's 0.5 V over tens of ns

.ends lna_gainstep
