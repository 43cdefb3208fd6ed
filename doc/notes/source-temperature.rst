Source resistor temperature in the ac bench
===========================================

The ac bench first held its 50 ohm source at 290 K with an instance
temperature of 16.85 C. The noiseref deck (a matched resistor pair) then read
the source at 317 K at every corner temperature, so the noise figure read
high by about 0.2 dB. In this setup ngspice reads a resistor's instance temp
27 C high.

The source line is now `temp=-10.15` in both decks, and the noiseref row
holds it to 289 to 291 K at -20, 27 and 85 C. The deck also prints the noise
figure of the pair against 1 + T/290 of the load, which agree to 0.001 dB.
