IIP3 against core current, cascode_0p67
=======================================

Written by `python3 -m thetalin.current_map cascode_0p67` (make map-cascode_0p67). Code 31, reference current scaled, plain ngspice at tt, 1.8 V, 27 C, schematic, with the estimated wire loads of the blocks not drawn. IIP3 is taken from the worse sideband at -30 dBm per tone. The core current is the mean under the tones.

.. list-table::
   :header-rows: 1

   * - Reference scale
     - Core current (mA)
     - IIP3 at -30 dBm (dBm)
   * - 0.25
     - 1.13
     - -12.66
   * - 0.4
     - 1.73
     - -8.21
   * - 0.5
     - 2.11
     - -5.47
   * - 0.6
     - 2.50
     - -2.88
   * - 0.7
     - 2.88
     - -0.50
   * - 0.8
     - 3.27
     - +1.41
   * - 0.9
     - 3.65
     - +2.21
   * - 1
     - 4.03
     - +1.83
   * - 1.1
     - 4.41
     - +0.90
   * - 1.25
     - 4.98
     - -0.22
   * - 1.5
     - 5.92
     - -1.41
   * - 2
     - 7.80
     - -2.47
   * - 2.5
     - 9.66
     - -2.85

Highest point: +2.21 dBm at 3.65 mA. Interior maxima: 1.
