* thetalin top level and its bench-side loads, shared by the decks
.include $ROOT/spice/thetalin.spice
.include $ROOT/spice/wires/lna_testmux_wires.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/benches/soc_reference.spice
