* lna_core_wires: estimated port wiring of the core before layout
.subckt lna_core_wires g s d cas vss
* about 150 um of wide metal to the pads of Lg, Ls and Ld
CG g vss 25f
CS s vss 25f
CD d vss 30f
CCAS cas vss 10f
.ends lna_core_wires
