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
     - -5.06
     - 2.94 / 2.95
     - yes
   * - 1
     - 2.161
     - -4.47
     - 2.94 / 2.96
     - yes
   * - 2
     - 2.224
     - -3.87
     - 2.95 / 2.97
     - yes
   * - 3
     - 2.287
     - -3.26
     - 2.95 / 2.98
     - yes
   * - 4
     - 2.350
     - -2.62
     - 2.96 / 3.00
     - yes
   * - 5
     - 2.413
     - -1.95
     - 2.98 / 3.01
     - yes
   * - 6
     - 2.475
     - -1.25
     - 2.99 / 3.04
     - yes
   * - 7
     - 2.538
     - -0.52
     - 3.02 / 3.08
     - yes
   * - 8
     - 2.601
     - +0.26
     - 3.05 / 3.12
     - yes
   * - 9
     - 2.663
     - +1.09
     - 3.11 / 3.20
     - yes
   * - 10
     - 2.726
     - +1.97
     - 3.20 / 3.30
     - yes
   * - 11
     - 2.788
     - +2.87
     - 3.30 / 3.45
     - yes
   * - 12
     - 2.851
     - +3.73
     - 3.42 / 3.62
     - no
   * - 13
     - 2.913
     - +4.46
     - 3.54 / 3.71
     - no
   * - 14
     - 2.975
     - +4.89
     - 3.59 / 3.60
     - no
   * - 15
     - 3.038
     - +4.94
     - 3.54 / 3.39
     - no
   * - 16
     - 3.100
     - +4.61
     - 3.42 / 3.21
     - yes
   * - 17
     - 3.163
     - +4.04
     - 3.29 / 3.11
     - yes
   * - 18
     - 3.225
     - +3.53
     - 3.21 / 3.04
     - yes
   * - 19
     - 3.287
     - +3.09
     - 3.14 / 3.00
     - yes
   * - 20
     - 3.349
     - +2.72
     - 3.09 / 2.98
     - yes
   * - 21
     - 3.412
     - +2.40
     - 3.06 / 2.96
     - yes
   * - 22
     - 3.474
     - +2.13
     - 3.04 / 2.95
     - yes
   * - 23
     - 3.536
     - +1.90
     - 3.02 / 2.94
     - yes
   * - 24
     - 3.598
     - +1.71
     - 3.01 / 2.94
     - yes
   * - 25
     - 3.660
     - +1.54
     - 3.00 / 2.94
     - yes
   * - 26
     - 3.722
     - +1.39
     - 2.99 / 2.93
     - yes
   * - 27
     - 3.785
     - +1.26
     - 2.98 / 2.93
     - yes
   * - 28
     - 3.847
     - +1.15
     - 2.97 / 2.93
     - yes
   * - 29
     - 3.909
     - +1.06
     - 2.97 / 2.93
     - yes
   * - 30
     - 3.971
     - +0.98
     - 2.96 / 2.92
     - yes
   * - 31
     - 4.033
     - +0.91
     - 2.96 / 2.92
     - yes

Best valid code: 16 at +4.61 dBm, 9.67 dB above code 0 and 3.70 dB above code 31.
