Production search on the package model
=======================================

Written by `python3 -m thetalin.package_search` (make package-search), outside CI. Each search is the iip3 bench under `signoff sim` at its corner, on the bare die and on the nominal package model (benches/package.spice: 1 nH of vdd and 0.2 nH of vss inductance, 150 fF of pad and 0.5 nH of inductance at rf_in), with the drawn blocks extracted. The code sweep is `python3 -m thetalin.code_sweep --extracted --package` at tt (extracted lna_core, lna_replica, lna_dac, lna_gainstep, schematic of the rest).

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Written code
     - IM3 slopes, lower / upper
     - IIP3 (dBm)
   * - tt
     - bare die
     - 16
     - 3.42 / 3.21
     - +4.61
   * - tt
     - nominal package
     - 16
     - 3.41 / 3.10
     - +4.92
   * - ff_hot
     - bare die
     - 17
     - 2.50 / 2.58
     - +3.35
   * - ff_hot
     - nominal package
     - 18
     - 2.61 / 2.67
     - +2.90
   * - tt
     - nominal package, best valid code of the sweep
     - 16
     - 3.41 / 3.09
     - +4.92
