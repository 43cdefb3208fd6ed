IIP3 against core current, design_extracted
===========================================

Written by `python3 -m thetalin.current_map design --extracted` (make map-design_extracted). Code 31, reference current scaled, plain ngspice at tt, 1.8 V, 27 C, extracted lna_core, lna_replica, lna_dac, schematic of the rest, with the estimated wire loads of the blocks not drawn. IIP3 is taken from the worse sideband at -30 dBm per tone. The core current is the mean under the tones.

.. list-table::
   :header-rows: 1

   * - Reference scale
     - Core current (mA)
     - IIP3 at -30 dBm (dBm)
     - IIP3, -35 and -30 dBm (dBm)
     - IM3 slopes, lower / upper
     - Valid
   * - 0.25
     - 1.12
     - -13.02
     - -13.29
     - 2.84 / 2.84
     - yes
   * - 0.4
     - 1.72
     - -8.24
     - -8.39
     - 2.89 / 2.90
     - yes
   * - 0.5
     - 2.11
     - -4.91
     - -5.00
     - 2.94 / 2.95
     - yes
   * - 0.6
     - 2.50
     - -1.08
     - -1.08
     - 3.00 / 3.05
     - yes
   * - 0.7
     - 2.88
     - +3.52
     - +4.14
     - 3.49 / 3.72
     - no
   * - 0.8
     - 3.27
     - +3.46
     - +3.48
     - 3.18 / 3.01
     - yes
   * - 0.9
     - 3.65
     - +1.79
     - +1.70
     - 2.99 / 2.93
     - yes
   * - 1
     - 4.03
     - +1.10
     - +0.99
     - 2.94 / 2.91
     - yes
   * - 1.1
     - 4.41
     - +0.81
     - +0.69
     - 2.91 / 2.90
     - yes
   * - 1.25
     - 4.98
     - +0.63
     - +0.48
     - 2.87 / 2.88
     - yes
   * - 1.5
     - 5.93
     - +0.41
     - +0.21
     - 2.82 / 2.84
     - yes
   * - 2
     - 7.81
     - -0.14
     - -0.36
     - 2.80 / 2.82
     - yes
   * - 2.5
     - 9.67
     - -0.44
     - -0.65
     - 2.83 / 2.84
     - yes

Highest point: +3.52 dBm at 2.88 mA. Interior maxima: 1.
Highest point with both IM3 slopes within 2.5 to 3.5: +3.48 dBm at 3.27 mA.
