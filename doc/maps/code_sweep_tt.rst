IIP3 over the codes at tt
=========================

Written by `python3 -m thetalin.code_sweep` (make code-sweep), outside CI. Plain ngspice at tt, 1.8 V, 27 C, extracted lna_core, lna_replica, lna_dac, schematic of the rest, with the estimated wire loads of the blocks not drawn, -35 and -30 dBm per tone, worse sideband. A code is valid where the IM3 slopes of both sidebands lie within 2.5 to 3.5. The core current is the mean under the -30 dBm tones.

.. list-table::
   :header-rows: 1

   * - Code
     - Core current (mA)
     - IIP3 (dBm)
     - IM3 slopes, lower / upper
     - Valid
   * - 0
     - 2.099
     - -5.11
     - 2.93 / 2.95
     - yes
   * - 1
     - 2.161
     - -4.52
     - 2.94 / 2.96
     - yes
   * - 2
     - 2.224
     - -3.93
     - 2.95 / 2.97
     - yes
   * - 3
     - 2.287
     - -3.32
     - 2.95 / 2.98
     - yes
   * - 4
     - 2.350
     - -2.69
     - 2.96 / 2.99
     - yes
   * - 5
     - 2.413
     - -2.03
     - 2.97 / 3.01
     - yes
   * - 6
     - 2.475
     - -1.34
     - 2.99 / 3.04
     - yes
   * - 7
     - 2.538
     - -0.61
     - 3.02 / 3.07
     - yes
   * - 8
     - 2.601
     - +0.17
     - 3.06 / 3.12
     - yes
   * - 9
     - 2.663
     - +1.01
     - 3.13 / 3.20
     - yes
   * - 10
     - 2.726
     - +1.87
     - 3.20 / 3.29
     - yes
   * - 11
     - 2.788
     - +2.77
     - 3.30 / 3.44
     - yes
   * - 12
     - 2.851
     - +3.68
     - 3.42 / 3.63
     - no
   * - 13
     - 2.913
     - +4.50
     - 3.56 / 3.78
     - no
   * - 14
     - 2.975
     - +5.08
     - 3.65 / 3.71
     - no
   * - 15
     - 3.038
     - +5.24
     - 3.62 / 3.47
     - no
   * - 16
     - 3.100
     - +4.99
     - 3.49 / 3.26
     - yes
   * - 17
     - 3.162
     - +4.37
     - 3.35 / 3.12
     - yes
   * - 18
     - 3.225
     - +3.82
     - 3.24 / 3.05
     - yes
   * - 19
     - 3.287
     - +3.34
     - 3.15 / 3.00
     - yes
   * - 20
     - 3.349
     - +2.94
     - 3.10 / 2.97
     - yes
   * - 21
     - 3.412
     - +2.60
     - 3.06 / 2.95
     - yes
   * - 22
     - 3.474
     - +2.31
     - 3.03 / 2.94
     - yes
   * - 23
     - 3.536
     - +2.06
     - 3.01 / 2.93
     - yes
   * - 24
     - 3.598
     - +1.85
     - 3.00 / 2.93
     - yes
   * - 25
     - 3.660
     - +1.67
     - 2.99 / 2.93
     - yes
   * - 26
     - 3.722
     - +1.51
     - 2.98 / 2.92
     - yes
   * - 27
     - 3.785
     - +1.38
     - 2.97 / 2.92
     - yes
   * - 28
     - 3.847
     - +1.26
     - 2.96 / 2.92
     - yes
   * - 29
     - 3.909
     - +1.16
     - 2.95 / 2.92
     - yes
   * - 30
     - 3.971
     - +1.07
     - 2.95 / 2.91
     - yes
   * - 31
     - 4.033
     - +0.99
     - 2.94 / 2.91
     - yes

Best valid code: 16 at +4.99 dBm, 10.09 dB above code 0 and 4.00 dB above code 31.
