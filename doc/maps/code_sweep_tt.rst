IIP3 over the codes at tt
=========================

Written by `python3 -m thetalin.code_sweep` (make code-sweep), outside CI. Plain ngspice at tt, 1.8 V, 27 C, extracted lna_core, lna_replica, lna_dac, schematic of the rest, with the estimated wire loads of the blocks not drawn, -35 and -30 dBm per tone, worse sideband. The core current is the mean under the -30 dBm tones.

.. list-table::
   :header-rows: 1

   * - Code
     - Core current (mA)
     - IIP3 (dBm)
     - IM3 slope
     - Valid
   * - 0
     - 2.094
     - -4.68
     - 2.94
     - yes
   * - 1
     - 2.157
     - -4.08
     - 2.95
     - yes
   * - 2
     - 2.220
     - -3.45
     - 2.96
     - yes
   * - 3
     - 2.283
     - -2.81
     - 2.97
     - yes
   * - 4
     - 2.345
     - -2.14
     - 2.98
     - yes
   * - 5
     - 2.408
     - -1.45
     - 2.99
     - yes
   * - 6
     - 2.471
     - -0.72
     - 3.01
     - yes
   * - 7
     - 2.533
     - +0.08
     - 3.04
     - yes
   * - 8
     - 2.596
     - +0.91
     - 3.09
     - yes
   * - 9
     - 2.658
     - +1.81
     - 3.15
     - yes
   * - 10
     - 2.721
     - +2.76
     - 3.24
     - yes
   * - 11
     - 2.783
     - +3.76
     - 3.36
     - yes
   * - 12
     - 2.846
     - +4.71
     - 3.52
     - no
   * - 13
     - 2.908
     - +5.47
     - 3.67
     - no
   * - 14
     - 2.971
     - +5.77
     - 3.68
     - no
   * - 15
     - 3.033
     - +5.54
     - 3.26
     - yes
   * - 16
     - 3.095
     - +4.77
     - 3.11
     - yes
   * - 17
     - 3.158
     - +4.11
     - 3.03
     - yes
   * - 18
     - 3.220
     - +3.57
     - 2.98
     - yes
   * - 19
     - 3.282
     - +3.12
     - 2.96
     - yes
   * - 20
     - 3.344
     - +2.75
     - 2.94
     - yes
   * - 21
     - 3.407
     - +2.44
     - 2.93
     - yes
   * - 22
     - 3.469
     - +2.18
     - 2.93
     - yes
   * - 23
     - 3.531
     - +1.95
     - 2.92
     - yes
   * - 24
     - 3.593
     - +1.76
     - 2.92
     - yes
   * - 25
     - 3.655
     - +1.60
     - 2.92
     - yes
   * - 26
     - 3.717
     - +1.46
     - 2.92
     - yes
   * - 27
     - 3.779
     - +1.34
     - 2.92
     - yes
   * - 28
     - 3.841
     - +1.24
     - 2.91
     - yes
   * - 29
     - 3.903
     - +1.15
     - 2.91
     - yes
   * - 30
     - 3.965
     - +1.07
     - 2.91
     - yes
   * - 31
     - 4.027
     - +1.00
     - 2.91
     - yes

Best valid code: 15 at +5.54 dBm, 10.22 dB above code 0 and 4.54 dB above code 31.
