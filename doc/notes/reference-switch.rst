Reference switch starved at the slow corner
===========================================

The first cut of the power-down mode put a 1/0.15 um nfet in series with the
reference diode, sized for the least charge on the iref pin. Its source sits
on the diode at about 0.66 V with its body at vss, so at ss, -20 C and
1.62 V the body effect leaves it almost no overdrive. With the SoC's
reference modelled as a pfet mirror (benches/soc_reference.spice), the pin
rose to 1.52 V, the mirror fell into triode and delivered 10.4 uA, and the
core ran at 2.04 mA at code 31 instead of 3.84 mA (powerdown deck, ss_cold,
-20 C, schematic). The other benches drive iref from an ideal source, which
simply lifts the pin until the switch passes 20 uA, so they did not see it.

Fix: the switch is 8/0.15 um. An op of the same deck with the switch at
6/0.15 um put the pin 72 mV above the diode, and the reference took
19.8 uA from the mirror. The power-down and chip benches keep the pfet
mirror, so a switch that is too small shows up as a short core current.
