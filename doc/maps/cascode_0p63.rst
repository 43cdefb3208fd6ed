IIP3 against core current, cascode_0p63
=======================================

Written by `python3 -m thetalin.current_map cascode_0p63` (make map-cascode_0p63). Code 31, reference current scaled, plain ngspice at tt, 1.8 V, 27 C, schematic, with the estimated wire loads of the blocks not drawn. IIP3 is taken from the worse sideband at -30 dBm per tone. The core current is the mean under the tones.

.. list-table::
   :header-rows: 1

   * - Reference scale
     - Core current (mA)
     - IIP3 at -30 dBm (dBm)
   * - 0.25
     - 1.14
     - -12.38
   * - 0.4
     - 1.73
     - -7.52
   * - 0.5
     - 2.13
     - -4.22
   * - 0.6
     - 2.51
     - -0.55
   * - 0.7
     - 2.90
     - +4.25
   * - 0.8
     - 3.28
     - +5.60
   * - 0.9
     - 3.66
     - +3.03
   * - 1
     - 4.05
     - +1.79
   * - 1.1
     - 4.43
     - +0.92
   * - 1.25
     - 5.00
     - -0.13
   * - 1.5
     - 5.94
     - -1.43
   * - 2
     - 7.82
     - -2.77
   * - 2.5
     - 9.69
     - -3.16

Highest point: +5.60 dBm at 3.28 mA. Interior maxima: 1.
