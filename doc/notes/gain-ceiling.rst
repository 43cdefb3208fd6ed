Gain at the trimmed code over the plan's ceiling
================================================

The plan keeps the gain at the trimmed code within 12.5 to 14 dB at tt and
at least 11.5 dB at ss hot, so that two -30 dBm tones stay under 0.18 V peak
at the off mixer switch at ff, 85 C with high resistance. The drawn design
with Ls of 0.8 nH gave 14.70 dB at code 15 at tt and 11.91 dB at code 0 at
ss, 85 C (ac bench, extracted blocks). That spread of 2.79 dB is wider than the 2.5 dB
window between the two budgets.

Three changes of the top level were run through the ac bench at tt, ss_cold
and ff_hot (extracted blocks, every code and temperature) to see what they
buy:

.. list-table::
   :header-rows: 1

   * - Change
     - Code 15, tt, 27 C (dB)
     - Code 0, ss, 85 C (dB)
     - Code 9, ff, 85 C (dB)
     - NF, worst (dB)
   * - none (the design)
     - 14.70
     - 11.91
     - not run
     - 4.12
   * - 2 kohm of res_high_po (w 1, l 5.6 um) across Ld
     - 14.23
     - 11.50
     - 13.31
     - 4.15
   * - Ld 5.0 nH instead of 5.6 nH
     - 15.47
     - 12.86
     - 14.56
     - 4.10
   * - Cout 17 by 17 um instead of 25 by 25 um
     - 14.12
     - 11.39
     - 13.31
     - 4.19

The resistor and the smaller Cout lower the gain by nearly the same amount
at every code and corner (0.47 and 0.41 dB for the resistor, 0.58 and
0.52 dB for Cout, at the two ends). A smaller Ld raises it, because the
load resonates below the band (near 2.06 GHz at code 15) and a smaller Ld
moves it up. Any of these levers that brings code 15 at tt down to 14 dB
takes code 0 at ss, 85 C under 11.5 dB, and meeting the 0.18 V swing at the
crossing itself needs about 2.5 dB less gain there, which would leave
9.4 dB at ss, 85 C against the 10 dB row. Closing the gap takes a core whose
gain moves less over the 2 to 4 mA codes and temperature.

The design keeps its load. The crossing run at ff, 85 C, 1.98 V with high
resistance (see the crossing runs) then wrote code 9 with 8.50 dBm and an IM3
slope of 3.29 at about 0.24 V peak, so the swing over its budget showed no
IIP3 cost there.

The input change that met the noise-figure stretch row (Ls 0.75 nH, Lg
6.8 nH, see the note on the noise match) raised the gain a little. The
search now writes code 16 at tt, where the gain is 15.05 dB, and code 0 at
ss, 85 C gives 12.11 dB (ac bench, extracted blocks), a spread of 2.94 dB.
The crossing run at ff, 85 C, 1.98 V with high resistance wrote code 8 at
-8.45 dBm per tone at rf_out for two -30 dBm tones, again about 0.24 V peak
for the pair, with 7.53 dBm and IM3 slopes of 2.71 and 3.26.
