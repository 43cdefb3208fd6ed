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
     - -12.55
   * - 0.4
     - 1.72
     - -8.02
   * - 0.5
     - 2.11
     - -5.23
   * - 0.6
     - 2.49
     - -2.59
   * - 0.7
     - 2.88
     - -0.15
   * - 0.8
     - 3.26
     - +1.77
   * - 0.9
     - 3.64
     - +2.48
   * - 1
     - 4.02
     - +1.92
   * - 1.1
     - 4.40
     - +1.03
   * - 1.25
     - 4.96
     - -0.03
   * - 1.5
     - 5.91
     - -1.16
   * - 2
     - 7.78
     - -2.16
   * - 2.5
     - 9.64
     - -2.50

Highest point: +2.48 dBm at 3.64 mA. Interior maxima: 1.
