* lna_dac_wires: estimated port wiring of the DAC before layout
.subckt lna_dac_wires iref out vss
CIREF iref vss 20f
COUT out vss 15f
.ends lna_dac_wires
