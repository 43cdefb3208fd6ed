IIP3 against core current, design_extracted
===========================================

Written by `python3 -m thetalin.current_map design --extracted` (make map-design_extracted). Code 31, reference current scaled, plain ngspice at tt, 1.8 V, 27 C, extracted lna_core, lna_replica, lna_dac, schematic of the rest, with the estimated wire loads of the blocks not drawn. IIP3 is taken from the worse sideband at -30 dBm per tone. The core current is the mean under the tones.

.. list-table::
   :header-rows: 1

   * - Reference scale
     - Core current (mA)
     - IIP3 at -30 dBm (dBm)
     - IM3 slope, -35 to -30 dBm
   * - 0.25
     - 1.12
     - -12.80
     - 2.84
   * - 0.4
     - 1.72
     - -7.91
     - 2.90
   * - 0.5
     - 2.11
     - -4.49
     - 2.94
   * - 0.6
     - 2.49
     - -0.45
     - 3.02
   * - 0.7
     - 2.88
     - +4.40
     - 3.60
   * - 0.8
     - 3.26
     - +3.29
     - 2.96
   * - 0.9
     - 3.65
     - +1.72
     - 2.92
   * - 1
     - 4.03
     - +1.11
     - 2.91
   * - 1.1
     - 4.41
     - +0.88
     - 2.90
   * - 1.25
     - 4.98
     - +0.75
     - 2.87
   * - 1.5
     - 5.92
     - +0.60
     - 2.83
   * - 2
     - 7.80
     - +0.13
     - 2.81
   * - 2.5
     - 9.66
     - -0.13
     - 2.82

Highest point: +4.40 dBm at 2.88 mA. Interior maxima: 1.
