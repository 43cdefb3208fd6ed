* mixer_load: current-mode passive mixer input held at one LO phase
.subckt mixer_load rf_out vss
* LO gates through the driver's output resistance
VLO_ON lo_on_source vss 1.8
RLO_ON lo_on_source lo_on 50
VLO_OFF lo_off_source vss 0
RLO_OFF lo_off_source lo_off 50

XSON rf_out lo_on bb_on vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XSOFF rf_out lo_off bb_off vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* baseband input, 200 ohm each
XRON bb_on vss vss sky130_fd_pr__res_high_po w=2.85 l=0.53
XROFF bb_off vss vss sky130_fd_pr__res_high_po w=2.85 l=0.53
.ends mixer_load
