IIP3 against core current, landed_offset
========================================

Written by `python3 -m thetalin.current_map landed_offset` (make map-landed_offset). Code 31, reference current scaled, plain ngspice at tt, 1.8 V, 27 C, schematic, with the estimated wire loads of the blocks not drawn. IIP3 is taken from the worse sideband at -30 dBm per tone. The core current is the mean under the tones.

.. list-table::
   :header-rows: 1

   * - Reference scale
     - Core current (mA)
     - IIP3 at -30 dBm (dBm)
   * - 0.25
     - 1.71
     - -4.42
   * - 0.4
     - 2.57
     - +0.68
   * - 0.5
     - 3.11
     - +1.64
   * - 0.6
     - 3.64
     - +2.24
   * - 0.7
     - 4.16
     - +2.86
   * - 0.8
     - 4.66
     - +3.16
   * - 0.9
     - 5.15
     - +2.89
   * - 1
     - 5.64
     - +2.12
   * - 1.1
     - 6.12
     - +1.14
   * - 1.25
     - 6.83
     - -0.36
   * - 1.5
     - 7.98
     - -2.62
   * - 2
     - 10.21
     - -6.38
   * - 2.5
     - 12.35
     - -9.37

Highest point: +3.16 dBm at 4.66 mA. Interior maxima: 1.
