* lna_testmux_wires: estimated port wiring of the test multiplexer
.subckt lna_testmux_wires vb icopy atest vss
CVB vb vss 10f
CICOPY icopy vss 10f
* route to the pad
CATEST atest vss 50f
.ends lna_testmux_wires
