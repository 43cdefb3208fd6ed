Cascode headroom at the slow corner
===================================

The first core used an nfet_01v8_lvt cascode, as planned. On transistors
the replica stack top (vb plus the cascode's gate-source voltage) reached
1.59 V at ss, -20 C, 1.62 V and code 31, which leaves the DAC 30 mV. The
hand figure of 1.285 V had left out most of the cascode's body effect, since
its source sits at vb (0.76 V).

The cascode is now nfet_03v3_nvt (native, L 0.8 um), six devices of
20 fingers of 4 um. The stack top is 1.12 V at that corner (plain ngspice
sweep, schematic, DAC as an ideal 200 uA source).

The native device pulls its source with its drain more than an lvt one. The
core cascode drain sits near vdd while the replica's sits at the stack top, so
M1's drain voltage is higher than M1r's and the core runs above 20 times the
replica: +4% at tt, +2% at ss, +9% at ff (same sweep). L of 0.5 um gave
+10 to +23%, which is why we took 0.8 um. The test pin is not affected,
because the copy's drain is forced at vdd like the core drain. The trim span
at tt is 2.10 to 4.15 mA (testpin bench, tt, 27 C, schematic).
