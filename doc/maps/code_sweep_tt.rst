IIP3 over the codes at tt
=========================

Written by `python3 -m thetalin.code_sweep` (make code-sweep), outside CI. Plain ngspice at tt, 1.8 V, 27 C, extracted lna_core, lna_replica, lna_dac, lna_gainstep, schematic of the rest, with the estimated wire loads of the blocks not drawn, -35 and -30 dBm per tone, worse sideband. A code is valid where the IM3 slopes of both sidebands lie within 2.5 to 3.5. The core current is the mean under the -30 dBm tones.

.. list-table::
   :header-rows: 1

   * - Code
     - Core current (mA)
     - IIP3 (dBm)
     - IM3 slopes, lower / upper
     - Valid
   * - 0
     - 2.098
     - -5.04
     - 2.94 / 2.95
     - yes
   * - 1
     - 2.161
     - -4.45
     - 2.94 / 2.96
     - yes
   * - 2
     - 2.224
     - -3.85
     - 2.95 / 2.97
     - yes
   * - 3
     - 2.287
     - -3.24
     - 2.95 / 2.98
     - yes
   * - 4
     - 2.350
     - -2.59
     - 2.96 / 3.00
     - yes
   * - 5
     - 2.413
     - -1.92
     - 2.98 / 3.02
     - yes
   * - 6
     - 2.475
     - -1.22
     - 2.99 / 3.04
     - yes
   * - 7
     - 2.538
     - -0.47
     - 3.02 / 3.08
     - yes
   * - 8
     - 2.601
     - +0.31
     - 3.05 / 3.12
     - yes
   * - 9
     - 2.663
     - +1.15
     - 3.12 / 3.20
     - yes
   * - 10
     - 2.726
     - +2.05
     - 3.21 / 3.31
     - yes
   * - 11
     - 2.788
     - +2.96
     - 3.31 / 3.46
     - yes
   * - 12
     - 2.851
     - +3.83
     - 3.44 / 3.64
     - no
   * - 13
     - 2.913
     - +4.57
     - 3.56 / 3.73
     - no
   * - 14
     - 2.975
     - +4.99
     - 3.61 / 3.59
     - no
   * - 15
     - 3.038
     - +5.00
     - 3.54 / 3.37
     - no
   * - 16
     - 3.100
     - +4.59
     - 3.41 / 3.20
     - yes
   * - 17
     - 3.162
     - +4.02
     - 3.29 / 3.10
     - yes
   * - 18
     - 3.225
     - +3.50
     - 3.20 / 3.03
     - yes
   * - 19
     - 3.287
     - +3.06
     - 3.13 / 3.00
     - yes
   * - 20
     - 3.349
     - +2.69
     - 3.09 / 2.97
     - yes
   * - 21
     - 3.412
     - +2.37
     - 3.06 / 2.96
     - yes
   * - 22
     - 3.474
     - +2.10
     - 3.03 / 2.95
     - yes
   * - 23
     - 3.536
     - +1.87
     - 3.02 / 2.94
     - yes
   * - 24
     - 3.598
     - +1.67
     - 3.00 / 2.94
     - yes
   * - 25
     - 3.660
     - +1.50
     - 2.99 / 2.93
     - yes
   * - 26
     - 3.722
     - +1.36
     - 2.98 / 2.93
     - yes
   * - 27
     - 3.785
     - +1.23
     - 2.98 / 2.93
     - yes
   * - 28
     - 3.847
     - +1.12
     - 2.97 / 2.93
     - yes
   * - 29
     - 3.909
     - +1.03
     - 2.96 / 2.92
     - yes
   * - 30
     - 3.971
     - +0.95
     - 2.96 / 2.92
     - yes
   * - 31
     - 4.033
     - +0.88
     - 2.95 / 2.92
     - yes

Best valid code: 16 at +4.59 dBm, 9.64 dB above code 0 and 3.72 dB above code 31.
