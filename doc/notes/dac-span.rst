Core current span over the codes
================================

With the native cascode the core runs 3 to 11% above 20 times the replica
(testpin bench), from the native cascode's drain pull (design review,
case R14). With the DAC's diode at 31 units, as first planned, codes 0
and 31 came out high. The testpin deck at ff, 85 C, with the schematic DAC
at 31 units and the other blocks extracted, gave 2.25 mA at code 0 and
4.40 mA at code 31. That is outside the 1.8 to 2.2 mA of span_code0, and at
the top edge of span_code31. At tt, 27 C the same deck gave 2.14 and
4.22 mA.

Fix: the diode takes 33 units (spice/lna_dac.py), which scales every code's
current by 31/33. The same deck with the schematic DAC at 33 units gave
2.01 and 3.97 mA at tt, 27 C; the sign-off testpin bench with the drawn DAC
extracted gave 2.12 and 4.15 mA at ff, 85 C. The sign-off testpin bench keeps
span_code0 and span_code31 at every corner and temperature, with 1.93 to
2.12 mA and 3.83 to 4.15 mA over them.
