IIP3 against core current, design_extracted
===========================================

Written by `python3 -m thetalin.current_map design --extracted` (make map-design_extracted). Code 31, reference current scaled, plain ngspice at tt, 1.8 V, 27 C, extracted lna_core, lna_replica, lna_dac, lna_gainstep, schematic of the rest, with the estimated wire loads of the blocks not drawn. IIP3 is taken from the worse sideband at -30 dBm per tone. The core current is the mean under the tones.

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
     - -13.01
     - -13.28
     - 2.84 / 2.84
     - yes
   * - 0.4
     - 1.72
     - -8.21
     - -8.36
     - 2.89 / 2.90
     - yes
   * - 0.5
     - 2.11
     - -4.86
     - -4.95
     - 2.94 / 2.95
     - yes
   * - 0.6
     - 2.50
     - -0.99
     - -0.99
     - 3.00 / 3.05
     - yes
   * - 0.7
     - 2.88
     - +3.53
     - +4.14
     - 3.49 / 3.68
     - no
   * - 0.8
     - 3.27
     - +3.20
     - +3.22
     - 3.16 / 3.01
     - yes
   * - 0.9
     - 3.65
     - +1.64
     - +1.56
     - 3.00 / 2.94
     - yes
   * - 1
     - 4.03
     - +1.00
     - +0.91
     - 2.96 / 2.92
     - yes
   * - 1.1
     - 4.41
     - +0.75
     - +0.64
     - 2.93 / 2.91
     - yes
   * - 1.25
     - 4.98
     - +0.61
     - +0.47
     - 2.89 / 2.89
     - yes
   * - 1.5
     - 5.93
     - +0.45
     - +0.26
     - 2.83 / 2.85
     - yes
   * - 2
     - 7.81
     - -0.04
     - -0.27
     - 2.81 / 2.82
     - yes
   * - 2.5
     - 9.67
     - -0.35
     - -0.55
     - 2.83 / 2.84
     - yes

Highest point: +3.53 dBm at 2.88 mA. Interior maxima: 1.
Highest point with both IM3 slopes within 2.5 to 3.5: +3.22 dBm at 3.27 mA.
