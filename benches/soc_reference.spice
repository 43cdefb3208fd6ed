* soc_reference: the SoC's 20 uA reference, a pfet mirror that rises to its compliance when the pin opens
.subckt soc_reference out supply vss
IBIAS gate vss 20u
XDIODE gate gate supply supply sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XOUT out gate supply supply sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends soc_reference
