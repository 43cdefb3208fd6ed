IIP3 against core current, landed
=================================

Written by `python3 -m thetalin.current_map landed` (make map-landed). Code 31, reference current scaled, plain ngspice at tt, 1.8 V, 27 C, schematic, with the estimated wire loads of the blocks not drawn. IIP3 is taken from the worse sideband at -30 dBm per tone. The core current is the mean under the tones.

.. list-table::
   :header-rows: 1

   * - Reference scale
     - Core current (mA)
     - IIP3 at -30 dBm (dBm)
   * - 0.25
     - 1.15
     - -9.15
   * - 0.4
     - 1.77
     - -4.14
   * - 0.5
     - 2.18
     - -1.63
   * - 0.6
     - 2.58
     - -0.15
   * - 0.7
     - 2.99
     - +0.58
   * - 0.8
     - 3.39
     - +1.08
   * - 0.9
     - 3.80
     - +1.56
   * - 1
     - 4.20
     - +2.07
   * - 1.1
     - 4.60
     - +2.63
   * - 1.25
     - 5.20
     - +3.57
   * - 1.5
     - 6.19
     - +5.46
   * - 2
     - 8.17
     - +11.06
   * - 2.5
     - 10.12
     - +4.66

Highest point: +11.06 dBm at 8.17 mA. Interior maxima: 1.
