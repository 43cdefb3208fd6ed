IIP3 peak below the trim range
==============================

The plan places the IIP3 peak inside the trim range by sizing M1 for its
third-derivative null (13 uA/um for nfet_01v8_lvt at tt). On the whole
amplifier the two-tone IM3 null sits at a core current of about 1.5 mA at tt,
and it hardly moved when M1 was made twice as wide (two-tone sweeps with the
DAC as an ideal source, tt, schematic). M1 runs in moderate inversion there,
where gm and its derivatives follow the current and not the width, and the
output side (load and cascode) shifts the null with the gain.

Above the null the IIP3 rises slowly with current, from -1.4 dBm at 2.1 mA to
+1.3 dBm at 4.2 mA in those sweeps, so every code meets the -10 dBm row with
margin and the search ends at the top of the range. With the real DAC and the
mixer load the search writes code 31 at every corner, at 1.9 to 2.1 dBm
(iip3 bench, schematic). The curve over the codes is a shallow valley rather
than a peak, so the one-peak search holds here only because the high end wins.

This is still open. Moving the null into the range needs a smaller gm per mA
(stronger inversion), which costs gain at code 0, and the gain row has only
0.7 dB of margin at ff, 85 C.
