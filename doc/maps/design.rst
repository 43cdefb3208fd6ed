IIP3 against core current, design
=================================

Written by `python3 -m thetalin.current_map design` (make map-design). Code 31, reference current scaled, plain ngspice at tt, 1.8 V, 27 C, schematic, with the estimated wire loads of the blocks not drawn. IIP3 is taken from the worse sideband at -30 dBm per tone. The core current is the mean under the tones.

.. list-table::
   :header-rows: 1

   * - Reference scale
     - Core current (mA)
     - IIP3 at -30 dBm (dBm)
     - IIP3, -35 and -30 dBm (dBm)
     - IM3 slopes, lower / upper
     - Valid
   * - 0.25
     - 1.13
     - -12.52
     - -12.79
     - 2.83 / 2.83
     - yes
   * - 0.4
     - 1.73
     - -7.87
     - -8.03
     - 2.89 / 2.89
     - yes
   * - 0.5
     - 2.12
     - -4.89
     - -5.00
     - 2.92 / 2.92
     - yes
   * - 0.6
     - 2.51
     - -1.89
     - -1.95
     - 2.95 / 2.96
     - yes
   * - 0.7
     - 2.89
     - +1.19
     - +1.14
     - 2.96 / 2.95
     - yes
   * - 0.8
     - 3.27
     - +3.88
     - +3.64
     - 2.81 / 2.66
     - yes
   * - 0.9
     - 3.66
     - +3.77
     - +3.30
     - 2.64 / 2.63
     - yes
   * - 1
     - 4.04
     - +2.23
     - +1.88
     - 2.69 / 2.72
     - yes
   * - 1.1
     - 4.42
     - +1.09
     - +0.82
     - 2.75 / 2.78
     - yes
   * - 1.25
     - 4.99
     - -0.14
     - -0.36
     - 2.81 / 2.83
     - yes
   * - 1.5
     - 5.93
     - -1.45
     - -1.62
     - 2.85 / 2.87
     - yes
   * - 2
     - 7.81
     - -2.64
     - -2.76
     - 2.90 / 2.91
     - yes
   * - 2.5
     - 9.67
     - -2.98
     - -3.06
     - 2.94 / 2.95
     - yes

Highest point: +3.88 dBm at 3.27 mA. Interior maxima: 1.
Highest point with both IM3 slopes within 2.5 to 3.5: +3.64 dBm at 3.27 mA.
