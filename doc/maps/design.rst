IIP3 against core current, design
=================================

Written by `python3 -m thetalin.current_map design` (make map-design). Code 31, reference current scaled, plain ngspice at tt, 1.8 V, 27 C, schematic, with the estimated wire loads of the blocks not drawn. IIP3 is taken from the worse sideband at -30 dBm per tone. The core current is the mean under the tones.

.. list-table::
   :header-rows: 1

   * - Reference scale
     - Core current (mA)
     - IIP3 at -30 dBm (dBm)
     - IM3 slope, -35 to -30 dBm
   * - 0.25
     - 1.13
     - -12.41
     - 2.83
   * - 0.4
     - 1.72
     - -7.68
     - 2.89
   * - 0.5
     - 2.11
     - -4.65
     - 2.92
   * - 0.6
     - 2.50
     - -1.58
     - 2.94
   * - 0.7
     - 2.88
     - +1.59
     - 2.93
   * - 0.8
     - 3.27
     - +4.25
     - 2.73
   * - 0.9
     - 3.65
     - +3.63
     - 2.62
   * - 1
     - 4.03
     - +2.23
     - 2.71
   * - 1.1
     - 4.41
     - +1.18
     - 2.77
   * - 1.25
     - 4.97
     - +0.04
     - 2.81
   * - 1.5
     - 5.92
     - -1.20
     - 2.85
   * - 2
     - 7.79
     - -2.33
     - 2.89
   * - 2.5
     - 9.65
     - -2.64
     - 2.92

Highest point: +4.25 dBm at 3.27 mA. Interior maxima: 1.
