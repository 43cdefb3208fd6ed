Design review of thetalin
=========================

The plan was broken by working concrete cases through it before any circuit
was drawn. Each finding is kept below with the run that covers it now. A
second set of cases (S1, S2) came from a later reading of the plan and the
specification. Status is as of the first transistor-level circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - The DC resistance of Ls (about 1.2 ohm) lifts the core source, so the
       core runs 4 to 7% below 20 times the copy at code 31.
     - serious
     - Replica and copy carry 20 times that resistance (26 ohm of
       res_generic_po) under M1r and M1c.
     - testpin row at every code, corner and temperature, met. The planted
       fault that drops both resistors misses the row (7.7 to 9.7% at tt).
   * - R2
     - With atest forced at 1.2 V the copy drain sits 0.7 V under the core
       drain and M1's drain voltage moves the current 2 to 10%.
     - serious
     - atest is forced at vdd for the current reading, through a gate that
       drops at most 22 mV at 200 uA.
     - testpin row at ff, 1.98 V, 85 C, met.
   * - R3
     - A single-power search picks a fifth-order cancellation with an IM3
       slope of 0.1 to 1.3.
     - serious
     - Bracket at -35 dBm in at most 6 codes, then both powers at the best
       code and its neighbours, keeping only slopes of 2.5 to 3.5.
     - pytest case with a synthetic null of invalid slope, and the im3_slope
       row at every corner.
   * - R4
     - A third-order model has an infinite IIP3 at its null.
     - serious
     - Fifth-order fit in vgs with vds cross terms.
     - model_iip3 row. The model is not built yet and stands in the pending
       list.
   * - R5
     - The noise budget left out the mixer load and the cascode node.
     - serious
     - Gm floor at code 0 and the load terms budgeted.
     - nf row at every corner and temperature, met (worst 3.46 dB, ss, 85 C).
   * - R6
     - A slipped current-reading frame selects vb while the tester forces the
       pin.
     - serious
     - Update only on exactly 8 edges with bit 7 clear, vb through more than
       10 kohm, the tester writes sel 0 before a mode change.
     - Icarus register test (7- and 9-bit frames, lone sle, bit 7 set),
       pytest of the register model, and the testpin deck's forced-pin case
       (vb_forced_core_ma, 4.9 mA at tt, code 31).
   * - R7
     - The off mixer switch nears threshold at 0.25 V of swing at ff, 85 C
       with high resistance.
     - moderate
     - Gain at the trimmed code at most 14 dB.
     - Crossing run at ff, 85 C, high resistance and capacitance, which gave
       IIP3 2.15 dBm and an IM3 slope of 2.82, so the switch shows no cost. The trimmed
       code gives 14.3 dB at tt, so the ceiling itself is missed and listed
       as pending.
   * - R8
     - ngspice gives the source resistor the circuit temperature.
     - moderate
     - The ac bench pins the source resistor at 290 K.
     - noiseref deck, a project row at -20, 27 and 85 C, met. It showed that
       an instance temp of 16.85 C reads as 317 K here, see the notes.
   * - R9
     - CI time counted only the benches.
     - moderate
     - Budget restated, faults aimed at short benches.
     - CI wall time in each closing note.
   * - R10
     - At Qin 1.5, Lg reaches 9.2 nH and 1.1 dB of loss.
     - moderate
     - Qin 1.0 to 1.25.
     - ac bench. Lg 6.0 nH and Ls 0.8 nH give Qin near 1.04.
   * - R11
     - The stack top at ss, -20 C, 1.62 V, code 31 came to 1.285 V by hand.
     - minor
     - Budget 1.25 V, lvt devices allowed.
     - On transistors an lvt cascode gave 1.59 V. A native cascode brings it
       to 1.13 V. Project row stack_top in the testpin bench at every corner
       and temperature, met.
   * - R12
     - The gate node settles to 0.1% in about 0.94 us at ss.
     - minor
     - RB of 5 to 10 kohm, 1.5 us of settling in the chip bench.
     - chip bench at every corner, met (10.8 dB at ff).
   * - S1
     - A part trimmed once at the tester's temperature can sit several codes
       off its peak at -20 or 85 C, while the iip3 bench trims again at each
       corner.
     - serious
     - A project row trims at 27 C at each process corner and holds that
       code at -20 and 85 C.
     - iip3held bench, rows iip3_held and im3_slope_held, met (worst
       1.61 dBm, tt).
   * - S2
     - The chip row passes when the serial write has no effect, because every
       code meets the gain row.
     - serious
     - The chip bench writes code 1 and gives no gain unless the settled core
       current is within 20% of 2.06 mA (code 16 and reversed bits give
       3.03 mA).
     - chip bench at every corner, met (2.11 to 2.24 mA read back).
