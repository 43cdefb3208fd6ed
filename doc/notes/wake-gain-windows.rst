Gain windows in the wake-up run
===============================

The gain after en rises is read from a -40 dBm tone, one coherent 20-cycle
window every 100 ns. A first version gated the tone on for 15 ns per window
and left ngspice's step to its truncation error between windows, to save
time. At ff_hot, 27 C, one window read 3.6 dB against 16.7 dB for its
neighbours (schematic), and at tt the awake windows read 16.84 dB against
17.63 dB from an .ac run at the same code. The step control had stepped
over part of the tone.

Fix: the wakeup deck runs the tone throughout with a fixed 20 ps step, and
takes the settled gain from a short run that starts awake. At tt, code 31,
that gave 17.57 dB against the 17.63 dB of .ac (schematic). The run is
2.1 us long, so the bench goes through thetalin.collapsed_deck with the
drawn blocks' fingers merged, like the chip bench.
