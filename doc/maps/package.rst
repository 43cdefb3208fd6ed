Package: the RF return and the supply decoupling
=================================================

Written by `python3 -m thetalin.package_map` (make package-map), outside CI. Plain ngspice at tt, 1.8 V, 27 C, with the drawn blocks extracted and the rest from schematic. The package model (benches/package.spice) sits between the die and the board: the antenna and the supply on the board's ground, 150 fF of pad from rf_in to the die's vss, 0.5 nH of rf_in inductance, 0.1 ohm in the vdd inductance and 0.05 ohm in each ground inductance. Port 2 is rf_out against the die's vss with the mixer load on it. mu is the Edwards-Sinsky figure's least value from 0.1 to 20 GHz. The split candidate's vss_rf inductance equals the vss inductance, or is zero where named.

Inductance grid
---------------

mu at codes 0, 16, 31 in both gain modes, vss inductances of 0, 0.2, 0.4 nH and vdd inductances of 0.5, 1.5 nH. Gain is from the source EMF to rf_out at 2.44 GHz, code 16, high gain, with the nominal package (0.2 nH of vss and 1 nH of vdd inductance).

.. list-table::
   :header-rows: 1

   * - Arrangement
     - Worst mu over the grid (code, lg, vss / vdd inductance in nH)
     - Grid points with mu under 1
     - Gain, nominal package (dB)
     - Largest vss inductance holding mu, high / low gain (nH)
   * - design: one ground, the supply decoupling alone
     - 1.036 (0, 0, 0.2 / 1.5)
     - 0 of 36
     - 14.80
     - 0.8 (under 1 at 1) / 0.7 (under 1 at 0.8)
   * - package_return: Ls, the replica and the bypasses of top and vb on vss_rf, its inductance as vss's; 200 fF clamp
     - -2.044 (31, 1, 0.4 / 1.5)
     - 24 of 36
     - 14.77
     - 0 (under 1 at 0.2) / 0 (under 1 at 0.2)
   * - package_return_ideal: the same, vss_rf on the board's ground with no inductance
     - -1.698 (31, 1, 0.4 / 1.5)
     - 11 of 36
     - 14.62
     - 0.2 (under 1 at 0.4) / 0.2 (under 1 at 0.4)

vss inductance sweep
--------------------

mu at code 16 with 1 nH of vdd inductance, high / low gain.

.. list-table::
   :header-rows: 1

   * - vss inductance (nH)
     - design
     - package_return
     - package_return_ideal
   * - 0
     - 1.036 / 1.190
     - 1.038 / 1.190
     - 1.038 / 1.190
   * - 0.2
     - 1.036 / 1.190
     - 0.036 / -1.589
     - 1.018 / 1.076
   * - 0.4
     - 1.036 / 1.190
     - -0.404 / -2.026
     - 0.472 / -0.214
   * - 0.5
     - 1.036 / 1.190
     - -0.573 / -2.068
     - 0.094 / -1.228
   * - 0.6
     - 1.036 / 1.190
     - -0.633 / -2.086
     - -0.020 / -1.841
   * - 0.7
     - 1.036 / 1.190
     - -0.689 / -2.090
     - -0.094 / -1.801
   * - 0.8
     - 1.036 / -1.576
     - -0.759 / -2.088
     - -0.119 / -1.914
   * - 1
     - -1.309 / -1.596
     - -0.871 / -2.071
     - -0.159 / -1.981
   * - 1.5
     - -1.462 / -1.606
     - -0.957 / -2.027
     - -0.050 / -2.034
   * - 2
     - -1.484 / -1.611
     - -1.034 / -1.989
     - -0.020 / -2.051
   * - 3
     - -1.499 / -1.616
     - -1.160 / -1.942
     - 0.107 / -2.009

Damping resistor
----------------

The design with its damping resistor redrawn (res_generic_po, 1 um long, width for the value at 48 ohm per square), worst mu over the inductance grid.

.. list-table::
   :header-rows: 1

   * - Damping (ohm)
     - Worst mu (code, lg, vss / vdd inductance in nH)
     - Grid points with mu under 1
   * - 0.5
     - -1.632 (31, 1, 0.4 / 0.5)
     - 14 of 36
   * - 1
     - -1.621 (31, 1, 0.4 / 0.5)
     - 6 of 36
   * - 1.5
     - 1.036 (0, 0, 0.2 / 1.5)
     - 0 of 36
   * - 2
     - 1.036 (0, 0, 0.2 / 1.5)
     - 0 of 36
   * - 2.5
     - 1.036 (0, 0, 0.2 / 1.5)
     - 0 of 36
   * - 3
     - 1.036 (0, 0, 0.4 / 1.5)
     - 0 of 36
   * - 4
     - 0.870 (31, 0, 0.4 / 0.5)
     - 1 of 36
   * - 6
     - 0.121 (31, 1, 0.4 / 0.5)
     - 5 of 36
