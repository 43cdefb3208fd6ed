IIP3 against core current, cascode_0p63
=======================================

Written by `python3 -m thetalin.current_map cascode_0p63` (make map-cascode_0p63). Code 31, reference current scaled, plain ngspice at tt, 1.8 V, 27 C, schematic, with the estimated wire loads of the blocks not drawn. IIP3 is taken from the worse sideband at -30 dBm per tone. The core current is the mean under the tones.

.. list-table::
   :header-rows: 1

   * - Reference scale
     - Core current (mA)
     - IIP3 at -30 dBm (dBm)
   * - 0.25
     - 1.13
     - -12.27
   * - 0.4
     - 1.73
     - -7.33
   * - 0.5
     - 2.12
     - -3.98
   * - 0.6
     - 2.51
     - -0.21
   * - 0.7
     - 2.89
     - +4.81
   * - 0.8
     - 3.27
     - +5.06
   * - 0.9
     - 3.66
     - +2.86
   * - 1
     - 4.04
     - +1.77
   * - 1.1
     - 4.42
     - +0.99
   * - 1.25
     - 4.99
     - +0.04
   * - 1.5
     - 5.93
     - -1.17
   * - 2
     - 7.81
     - -2.45
   * - 2.5
     - 9.67
     - -2.82

Highest point: +5.06 dBm at 3.27 mA. Interior maxima: 1.
