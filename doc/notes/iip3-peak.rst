IIP3 peak outside the trim range
================================

The first circuit (M1 480/0.15 um in 120 fingers under a native cascode of
480/0.8 um with a 1.8 pF gate bypass) had its two-tone IIP3 peak far above
the 2 to 4 mA trim range. Its current map (`make map-landed`, code 31 with the
reference current scaled, tt, -30 dBm per tone) rises from -1.6 dBm at
2.2 mA to +11.1 dBm at 8.2 mA and falls to +4.7 dBm at 10.1 mA, so the
production search wrote code 31 at every corner and the trim did nothing.
An earlier version of this note put the null near 1.5 mA. Those sweeps were
on an ideal DAC source and did not reach past 4.2 mA, and the map contradicts
them.

Raising M1's drain did not bring the peak into the range. With the core
cascode gate held 0.45 V above the replica top by an ideal source
(`make map-landed_offset`), the peak moved only to 4.7 mA (+3.2 dBm). A
narrower M1, a longer M1, more degeneration and lower-bin cascode lengths
(0.5 to 0.58 um) were also mapped by exploratory two-tone runs with an ideal
replica current. None of them gave one peak inside the range, and the
lower-bin lengths gave two or three maxima.

The lever that worked is the cascode and its gate bypass. In the exploratory
maps (16 cascode devices of 80/0.65 um), a 0.1 pF bypass cost about 7 dB of
IIP3 at every current, and a 10 pF bypass moved the peak from 4.0 mA to
3.3 mA against the 1.8 pF of the first circuit. Wider cascodes sharpened the
peak and shorter ones moved it down. These exploratory runs were kept out of
the project and ran without the kit's HSPICE-compatible mode (see the note on
multi-finger devices), so they only show the direction. The design takes 20
devices of 80/0.65 um with a 10 pF bypass (70 by 70 um of MIM), M1 at 400 um
and Lg at 7.27 nH, which keeps the input resonance at 2.44 GHz with the
smaller gate capacitance.

After the core was drawn, Ld went from 6.3 to 5.6 nH (see the note on the
extracted core). With Ls of 0.8 nH and Lg of 7.27 nH the extracted map
(`make map-design_extracted`) had one maximum, +4.4 dBm at 2.9 mA, and the
32-code sweep at tt put the best code at 15, +5.5 dBm. Ls then went to
0.75 nH and Lg to 6.8 nH for the noise figure (see the note on the noise
match). The map now has one maximum between 1.1 and 9.7 mA, with its
highest valid point at 3.27 mA (+3.48 dBm, on 0.1 steps of the reference
scale), and reads +0.99 dBm at 4.0 mA and -5.0 dBm at 2.1 mA. The 32-code
sweep at tt (`make code-sweep`) peaks at code 15 (+5.25 dBm), whose upper
sideband's IM3 slope is 3.47 and lower 3.62, and puts the best valid code
at 16, +4.99 dBm, 10.1 dB above code 0 and 4.0 dB above code 31. Because the native model changes bins at
0.6 um, the neighbouring cascode lengths were mapped on the schematic as
well. With one maximum each, the peak sits at 3.3 mA (+5.6 dBm) at 0.63 um,
3.3 mA (+3.9 dBm) at the design's 0.65 um and 3.65 mA (+2.2 dBm) at 0.67 um,
with Ls at 0.75 nH
(`make map-cascode_0p63`, `make map-design`, `make map-cascode_0p67`, on
0.4 mA steps).

The price is gain. The wider cascode passes more of M1's current at RF, and
the gain at the trimmed code is above the plan's 14 dB ceiling at tt (see
the pending list and the crossing runs for the swing at the off mixer
switch).
