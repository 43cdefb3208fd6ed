IIP3 over the codes at tt on the nominal package
================================================

Written by `python3 -m thetalin.code_sweep --package` (make package-search), outside CI. Plain ngspice at tt, 1.8 V, 27 C, extracted lna_core, lna_replica, lna_dac, lna_gainstep, schematic of the rest, with the estimated wire loads of the blocks not drawn, on the nominal package model (benches/package.spice: 1 nH of vdd and 0.2 nH of vss inductance, 150 fF of pad and 0.5 nH of inductance at rf_in), -35 and -30 dBm per tone, worse sideband. A code is valid where the IM3 slopes of both sidebands lie within 2.5 to 3.5. The core current is the mean under the -30 dBm tones.

.. list-table::
   :header-rows: 1

   * - Code
     - Core current (mA)
     - IIP3 (dBm)
     - IM3 slopes, lower / upper
     - Valid
   * - 0
     - 2.097
     - -4.92
     - 2.95 / 2.96
     - yes
   * - 1
     - 2.160
     - -4.33
     - 2.96 / 2.97
     - yes
   * - 2
     - 2.223
     - -3.71
     - 2.97 / 2.99
     - yes
   * - 3
     - 2.286
     - -3.08
     - 2.99 / 3.00
     - yes
   * - 4
     - 2.349
     - -2.42
     - 3.00 / 3.02
     - yes
   * - 5
     - 2.412
     - -1.73
     - 3.02 / 3.05
     - yes
   * - 6
     - 2.474
     - -1.01
     - 3.05 / 3.07
     - yes
   * - 7
     - 2.537
     - -0.24
     - 3.08 / 3.12
     - yes
   * - 8
     - 2.600
     - +0.58
     - 3.12 / 3.17
     - yes
   * - 9
     - 2.662
     - +1.45
     - 3.18 / 3.26
     - yes
   * - 10
     - 2.725
     - +2.38
     - 3.27 / 3.39
     - yes
   * - 11
     - 2.787
     - +3.36
     - 3.38 / 3.59
     - no
   * - 12
     - 2.850
     - +4.35
     - 3.53 / 3.86
     - no
   * - 13
     - 2.912
     - +5.20
     - 3.68 / 3.94
     - no
   * - 14
     - 2.975
     - +5.65
     - 3.72 / 3.61
     - no
   * - 15
     - 3.037
     - +5.58
     - 3.59 / 3.28
     - no
   * - 16
     - 3.099
     - +4.92
     - 3.41 / 3.09
     - yes
   * - 17
     - 3.162
     - +4.23
     - 3.26 / 3.01
     - yes
   * - 18
     - 3.224
     - +3.66
     - 3.16 / 2.96
     - yes
   * - 19
     - 3.286
     - +3.19
     - 3.09 / 2.94
     - yes
   * - 20
     - 3.349
     - +2.79
     - 3.05 / 2.92
     - yes
   * - 21
     - 3.411
     - +2.46
     - 3.02 / 2.92
     - yes
   * - 22
     - 3.473
     - +2.18
     - 3.00 / 2.91
     - yes
   * - 23
     - 3.535
     - +1.95
     - 2.99 / 2.91
     - yes
   * - 24
     - 3.597
     - +1.75
     - 2.98 / 2.91
     - yes
   * - 25
     - 3.660
     - +1.59
     - 2.97 / 2.91
     - yes
   * - 26
     - 3.722
     - +1.44
     - 2.96 / 2.91
     - yes
   * - 27
     - 3.784
     - +1.32
     - 2.96 / 2.91
     - yes
   * - 28
     - 3.846
     - +1.21
     - 2.95 / 2.91
     - yes
   * - 29
     - 3.908
     - +1.12
     - 2.95 / 2.91
     - yes
   * - 30
     - 3.970
     - +1.04
     - 2.94 / 2.91
     - yes
   * - 31
     - 4.032
     - +0.97
     - 2.94 / 2.91
     - yes

Best valid code: 16 at +4.92 dBm, 9.84 dB above code 0 and 3.95 dB above code 31.
