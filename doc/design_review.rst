Design review of thetalin
=========================

The plan was broken by working concrete cases through it before any circuit
was drawn. Each finding is kept below with the run that covers it now. A
second set of cases (S1, S2) came from a later reading of the plan and the
specification, and R13 to R19 from the current maps of the first transistor
circuit and a review of a raised-drain bias. R24, R27 and R29 are
the cases of the power-down mode, and R20 to R22 and R38 those of the
low-gain mode. R28 came from a two-tone run
made apart from the project's measurement code, which agreed with the iip3
bench on the IM3 levels but not on the rule that judged them, and R30 and
R31 from a reading of the signed-off design's reports. R39 to R44 are the
cases of the part as an SoC mounts it, with the inductances of its package. Status
is as of the drawn core, replica, DAC and gain step, simulated from their
extracted netlists.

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
     - Replica and copy carry 20 times that resistance (25 ohm of
       res_generic_po, for the 0.75 nH Ls) under M1r and M1c.
     - testpin row at every code, corner and temperature, met on the drawn
       core and replica (worst 2.08%, ss, 85 C). The planted fault that
       dropped both resistors patched the schematic alone, which no longer
       reaches the drawn replica, so it was replaced (see R2).
   * - R2
     - With atest forced at 1.2 V the copy drain sits 0.7 V under the core
       drain and M1's drain voltage moves the current 2 to 10%.
     - serious
     - atest is forced at vdd for the current reading, through a gate that
       drops at most 22 mV at 200 uA.
     - testpin row at ff, 1.98 V, met (0.88% at -20 C). The planted fault that
       gives the copy gate the bias gates' 1/0.5 um pfet misses the row
       (29.8% at tt).
   * - R3
     - A single-power search picks a fifth-order cancellation with an IM3
       slope of 0.1 to 1.3.
     - serious
     - Bracket at -35 dBm in at most 6 codes, then both powers at the best
       code and its neighbours, keeping only slopes of 2.5 to 3.5.
     - pytest case with a synthetic null of invalid slope, pytest cases with
       a broad plateau of invalid slopes as met at the ff, 85 C, 1.62 V
       crossing (see the crossing runs), and the im3_slope row at every
       corner.
   * - R4
     - A third-order model has an infinite IIP3 at its null.
     - serious
     - Fifth-order fit in vgs with vds cross terms.
     - model_iip3 row (model bench), met at every corner on the drawn
       blocks: worst of codes 0, 15 and 31 is 1.33 dB at tt, 1.44 dB at
       ss_cold and 0.88 dB at ff_hot. The ss_cold figure lies 0.06 dB under
       the limit, less than the simulation's own accuracy, so that margin
       counts as none. The expansion also carries the body
       terms and the capacitances' slopes with vgs (see the note on the
       model fit).
   * - R5
     - The noise budget left out the mixer load and the cascode node.
     - serious
     - Gm floor at code 0 and the load terms budgeted.
     - nf row at every corner and temperature, met on the drawn core (worst
       4.02 dB, ss, 85 C). The stretch row, 3.0 dB at tt, is met at 2.99 dB
       after Ls went to 0.75 nH (see the note on the noise match).
   * - R6
     - A slipped current-reading frame selects vb while the tester forces the
       pin.
     - serious
     - Update only on exactly 8 edges with bit 7 clear, vb through more than
       10 kohm, the tester writes sel 0 before a mode change.
     - Icarus register test (7- and 9-bit frames, lone sle, bit 7 set),
       pytest of the register model, and the testpin deck's forced-pin case
       (vb_forced_core_ma, 4.7 mA at tt, code 31).
   * - R7
     - The off mixer switch nears threshold at 0.25 V of swing at ff, 85 C
       with high resistance.
     - moderate
     - Gain at the trimmed code at most 14 dB.
     - Crossing run at ff, 85 C, high resistance and capacitance (see the
       crossing runs): code 8, at least 14.37 dB at every code, about
       0.24 V peak, IM3 slopes 2.71 and 3.26, 7.53 dBm, so that run shows
       no IIP3 cost. The trimmed code gives 15.05 dB at tt (ac bench, code
       16, extracted core), so the ceiling itself is missed and listed as
       pending; taking the 2.5 dB that the swing is over its budget off the
       worst gain at ss, 85 C (12.11 dB) would break the 10 dB row.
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
     - ac bench. Lg 6.8 nH and Ls 0.75 nH give Qin near 1.16, taken as
       omega (Lg + Ls) / 2 Rs.
   * - R11
     - The stack top at ss, -20 C, 1.62 V, code 31 came to 1.285 V by hand.
     - minor
     - Budget 1.25 V, lvt devices allowed.
     - On transistors an lvt cascode gave 1.59 V. A native cascode brought it
       to 1.13 V, and the wider native cascode of the drawn core to 1.01 V.
       Project row stack_top in the testpin bench at every corner and
       temperature, met.
   * - R12
     - The gate node settles to 0.1% in about 0.94 us at ss.
     - minor
     - RB of 5 to 10 kohm (9.5 kohm at tt). The chip bench wakes the part
       and reads the gain 2.06 us after en rises.
     - chip bench at every corner, met (13.12 dB at ff, 13.44 dB at tt).
   * - S1
     - A part trimmed once at the tester's temperature can sit several codes
       off its peak at -20 or 85 C, while the iip3 bench trims again at each
       corner.
     - serious
     - A project row trims at 27 C at each process corner and holds that
       code at -20 and 85 C.
     - Held figures of the iip3 bench, rows iip3_held and im3_slope_held,
       met (worst 0.16 dBm, ff_hot at -20 C, slopes 2.90 / 2.87). At ff_hot
       the held code's slopes at 85 C fall to 1.96 / 1.69, and that end is
       set aside because its IM3 relative to the tones lies below the -20 C
       end's at both powers (see R28 and R31). Where the corner is at 27 C
       (tt) the held figures take the iip3 bench's own search.
   * - S2
     - The chip row passes when the serial write has no effect, because every
       code meets the gain row.
     - serious
     - The chip bench writes code 1 and gives no gain unless the settled core
       current is within 20% of 2.07 mA (code 16 and reversed bits give
       3.02 mA at tt).
     - chip bench at every corner, met (1.97 to 2.21 mA read back after a
       write made while asleep).
   * - R13
     - The first circuit's IIP3 peak lies near 8.2 mA, above the 2 to 4 mA
       of the codes, so the search writes code 31 and the trim does nothing
       (`make map-landed`).
     - serious
     - A 10 pF cascode gate bypass, 20 native cascode devices of 80/0.65 um,
       M1 at 400 um and Ld at 5.6 nH (5.4 nH since the low-gain shunt) put
       one maximum at 2.9 mA at tt (`make map-design_extracted`).
     - Project row trim_interior (written code 1 to 30, every corner), the
       32-code sweep at tt (`make code-sweep`) and the current maps in
       doc/maps.
   * - R14
     - A cascoded diode cannot hold the replica's M1r at a raised drain, so
       the core current span moves by about 20%.
     - serious
     - No drain offset is used. The stacked-diode replica stays, and the
       core runs 3 to 11% above 20 times the replica from the native
       cascode's drain pull, which the DAC's 33-unit diode centres.
     - Project rows span_code0 and span_code31 (within 10% of 2 and 4 mA,
       every corner and temperature).
   * - R15
     - A cascode leg for a 0.45 V drain offset leaves its current source no
       headroom at 1.62 V.
     - serious
     - No separate cascode leg. The wider cascode lowered the stack top.
     - stack_top row at every corner and temperature.
   * - R16
     - With M1's drain raised 0.45 V the core cascode keeps too little
       saturation margin at ss, -20 C, 1.62 V.
     - serious
     - No raised drain.
     - ac and iip3 benches at ss_cold and the crossing run at ss, -20 C,
       1.62 V.
   * - R17
     - A resistor-set drain offset moves the peak over the resistor corners.
     - moderate
     - No resistor in the bias path sets the peak. Its position now follows
       the cascode and its bypass capacitor, both at every corner.
     - iip3 bench, with its held figures, at every corner.
   * - R18
     - The native cascode's model changes bins at 0.6 um, and results near
       the edge come from the fit.
     - moderate
     - The cascode is 0.65 um, and the neighbouring lengths were mapped on
       the schematic (0.63 and 0.67 um, `make map-cascode_0p63`,
       `make map-cascode_0p67`), each with one maximum.
     - The candidate maps in doc/maps.
   * - R19
     - Two IIP3 maxima inside the range can trap a bracketing search.
     - moderate
     - The design's extracted map has one maximum between 1.1 and 9.7 mA.
     - The 32-code sweep at tt, and the trim row (trim bench, the search on
       the model against the best of all 32 codes), met at every corner:
       0 dB at tt, 0.017 dB at ss_cold and 0 dB at ff_hot. The model's
       curve at tt has one maximum, at code 19.
   * - R20
     - The load at d is a detuned tank of about 137 ohm at 2.44 GHz, so a
       50 to 60 ohm shunt gives a step of only 10 to 11 dB and leaves
       0.31 to 0.36 V peak at rf_out for a -10 dBm tone.
     - serious
     - The low-gain row is the gain itself, source EMF to rf_out, at most
       1.9 dB at every corner and temperature, judged at the worst code so
       that it holds at any trimmed code. The step is printed beside it, and
       the onetone bench reads the peak at rf_out for -10 dBm.
     - low_gain row met at every corner and temperature, worst 0.35 dB
       (ss_cold, 85 C), steps of 14.6 to 20.2 dB (ac bench, extracted).
       low_gain_swing row, worst 0.234 V at ss_cold (onetone bench).
   * - R21
     - A pfet shunt on d cannot have both low resistance and low
       capacitance, and the retune for it costs about 1.5 dB at every code.
     - serious
     - No pfet on d. Current steering in the cascode and an nfet shunt were
       compared at tt (doc/maps/gainstep_candidates.rst). Steering raised
       the high gain by 1.6 dB, left 2.58 dB in low gain at code 16 and lost
       the sharp IIP3 peak, so the design has the nfet shunt, 34/0.15 um, on
       the tap of Cout, with Ld at 5.4 nH for its off capacitance.
     - high_gain_cost row at every corner and temperature, worst 0.104 dB
       (ss_cold, 85 C) against the design before the mode (modecost
       bench). Code sweep and current map redone with the res_high_po
       divider (`make code-sweep`, `make map-design_extracted`): best valid
       code 16 at +4.61 dBm, one maximum.
   * - R22
     - An off switch on an RF node conducts at the high-gain swing, about
       0.24 V peak at ff, 85 C, high resistance.
     - serious
     - The shunt sits on the tap of Cout, which a divider holds near 0.5 V
       with lg low, so its gate is below both ends by more than the swing.
       On rf_out at 0 V, with its gate at 0 V too, it pulled the held IM3
       slope at 85 C to 2.40 at ff_hot and 2.47 at ss_cold (see the note on
       the low-gain mode).
     - im3_slope_held row at every corner, worst 2.87 (ff_hot). The shunt
       passes 0.82 nA at ff_hot with the tap 0.24 V above its bias
       (lna_gainstep dc bench). The iip3 bench at the ff, 85 C,
       high-resistance crossing with lg low is in doc/crossings.rst.
   * - R38
     - The low-gain budget left out NF, which the stretch row holds to
       0.01 dB. About 14 fF at x or 31 fF at d uses it up.
     - serious
     - The mode leaves the core alone. The shunt's off capacitance reaches
       d through Cout's first half, and Ld of 5.4 nH re-centres the tank
       for it.
     - nf_stretch row at tt with the shunt in place and lg low: 2.990 dB
       (ac bench, extracted). It read 2.988 dB while the tap divider was
       res_xhigh_po, which made no noise in .noise (see the note on the
       low-gain mode).
   * - R24
     - Power-down leaves the reference running. With en low the 20 uA of
       iref still flows through the reference diode, and the register's
       flops leak about 0.5 uA at the kit's fast, hot Liberty corner, which
       the decks cannot see.
     - serious
     - An 8/0.15 um nfet in series with the reference diode opens iref with
       en low, and the sleep_current row sums the currents of vdd, iref,
       atest and en. The powerdown deck feeds iref from a pfet mirror, so an
       open pin rises to its compliance. The flow bench reads the register's
       leakage from OpenSTA's power report at ff, 100 C, 1.95 V. The flow
       settings were changed for leakage (a clkbuf_1 clock tree, scan flops
       for the flops with an enable, no port buffers and no non-inverting
       gates), and the flow_netlist row runs the register's testbench on
       the routed netlist to cover the new flop mapping.
     - sleep_current row at every corner and temperature, worst 0.24 uA
       (ff_hot, 85 C), with at most 31 pA into iref (powerdown bench,
       extracted). register_leakage row 0.481 uA (flow bench), from
       0.890 uA with the stock settings. flow_netlist row, 420 checks
       passed. The planted fault that straps the DAC's en input to vdd is
       caught by the sleep_current row (4.1 to 4.5 mA asleep over the
       corners and temperatures).
   * - R27
     - The wake-up sum was optimistic. 1% of current takes about 6.5 time
       constants of the gate node, and the restart of the reference and
       mirror comes on top.
     - moderate
     - The wake-up runs at code 31, where the PMOS gate node is largest, at
       every corner and temperature, which includes ss, -20 C, 1.62 V. The
       current is read from a transient and the gain from a -40 dBm tone
       every 100 ns.
     - wake_current and wake_gain rows, met at every corner and
       temperature. Worst 1.49 us for the current and 1.2 us for the gain,
       both at ss_cold (powerdown and wakeup benches, extracted).
   * - R29
     - The larger RB (9.5 kohm) lengthens the wake-up of the gate node.
     - moderate
     - RB stays at 9.5 kohm for the noise-figure stretch row. The reference
       switch is sized so that the reference still gets its 20 uA from a
       mirror at ss, -20 C, 1.62 V (see the note on the reference switch).
       The PMOS gate node, pulled down from vdd by the 100 uA mirror, is
       within 1% of its settled gate voltage 0.67 us after en rose there,
       and the replica and the gate node of M1 take the remaining 0.82 us
       to 1% of current.
     - wake_current row at ss_cold, -20 C: 1.49 us against 2 us, with the
       PMOS gate node's time printed beside it (powerdown bench,
       extracted).
   * - R28
     - The written code's figure rested on one sideband while the other
       sideband's IM3 slope was out of range (code 15 at tt, lower sideband
       3.57).
     - serious
     - A code counts only where both sidebands' slopes lie within 2.5 to
       3.5, and its figure is the worse sideband's, in the search, the trim
       row's best of 32, the model bench, the held bench, the code sweep and
       the maps. In the held bench an end whose slopes are out of range is
       set aside only where its IM3 relative to the tones lies below the
       other end's at both powers, and otherwise the slope row fails.
     - pytest cases with one valid and one invalid sideband (search, best
       of 32, intercept) and for the held bench's ends. iip3 bench: code 16
       at tt (4.61 dBm, slopes 3.42 / 3.21), 20 at ss_cold (1.93 dBm,
       3.09 / 2.99), 17 at ff_hot (3.35 dBm, 2.50 / 2.58). Trim row met at
       every corner.
   * - R30
     - The im3_slope row printed the written code's worse-sideband slope,
       2.60 at ff_hot, while the lower sideband's 2.54 sat 0.04 from the
       2.5 limit (and 3.26 at tt against the lower sideband's 3.49).
     - moderate
     - The row's figure is the written code's slope farthest from 3 of its
       two sidebands, as the held row takes. The bench's log keeps both
       sidebands' slopes.
     - pytest case of the search with each sideband farthest from 3 in
       turn, and the im3_slope row at every corner (iip3 bench, extracted):
       3.42 at tt (3.42 / 3.21), 3.09 at ss_cold (3.09 / 2.99) and 2.50 at
       ff_hot (2.50 / 2.58), the last 0.004 from the limit.
   * - R31
     - The held rule compares each end's single-power IIP3s, which is IM3
       relative to the tones, while its code, note and row text said IM3.
     - minor
     - The code, the note on the held slope and the row's text say "IM3
       relative to the tones". The relative figure is kept, because the gain
       moves by about 1.5 dB between -20 and 85 C.
     - pytest cases of the held rule (tests/python/test_iip3_held.py).
   * - R39
     - Ground and supply inductances of the package make the LNA unstable or cost its gain: a
       ground inductance closes a loop from the output to the input, a supply
       inductance without decoupling leaves Ld's top off ground, and decoupling
       resonates with the package inductance below the band.
     - serious
     - A package model (benches/package.spice) between the die and the
       board. Supply decoupling on the die from vdd to vss beside Ld: 10.8 pF
       that holds Ld's end at 2.44 GHz, and 79 pF through 2 ohm of
       res_generic_po that damps the resonance with the package inductance. Rows for gain,
       NF, S11 and mu with the package.
     - package_gain, package_nf and package_s11 rows at codes 0, 16 and 31,
       every corner and temperature: least gain 11.82 dB (ss_cold, 85 C),
       worst NF 3.99 dB (ss_cold, 85 C), worst S11 -13.5 dB (ss_cold,
       -20 C) (ac bench, extracted). package_stability row: least mu 1.030
       at ss_cold (stab bench, extracted). The package map in doc/maps
       (`make package-map`, tt).
   * - R40
     - Runs without the pad are no evidence of stability: the die's vss
       bounces at the package inductance's resonance with the decoupling, and the pad
       carries the bounce into rf_in.
     - serious
     - The package model carries the 150 fF pad from rf_in to the die's vss
       in every package run, and the decoupling and the return were chosen
       on it over the whole inductance grid.
     - The package map (tt): with the damping resistor at 0.5 or 1 ohm mu
       fell under 1 at 14 and 6 of the 36 grid points, at 1.5 to 3 ohm at
       none. The planted fault (damping resistor left out) gave mu -1.63 at
       tt and is caught by the package_stability row.
   * - R41
     - Splitting the grounds breaks the replica's tracking of the core: 1 mV
       between the core's and the replica's grounds moves code 16's current
       by 1.8%.
     - serious
     - The grounds are not split. The package map's split return
       (spice/candidates/package_return, with the replica and bypasses
       Kelvin-returned to vss_rf) lost mu at 24 of 36 grid points, and at 11
       with no inductance on vss_rf, while one ground with the decoupling held
       every point. The replica and the core share vss.
     - The package map (tt). No offset runs, since no second ground pin
       exists.
   * - R42
     - New rows with no cut overrun CI.
     - serious
     - The package rows run at codes 0, 16 and 31 inside the existing ac and
       stab loops (three ac and noise runs and 36 sp runs a temperature);
       the bare-die rows keep every code. The planted fault aims at the
       package_stability row, which runs the stab bench at the three
       corners only.
     - CI's wall and CPU time in the README. The stab deck at tt, 27 C took
       23.5 s of CPU with the package grid and 14.5 s without it
       (standalone ngspice on the sign-off deck).
   * - R43
     - IIP3 with the package was to be checked at the bare die's code,
       while the search runs on the mounted part and picks its own code.
     - moderate
     - `make package-search` runs the iip3 bench under `signoff sim` at tt
       and ff_hot on the bare die and with signoff's parameter package=1, and
       a package code sweep at tt (`code_sweep --package`).
     - The package search in doc/maps: tt wrote code 16 on both, 4.61 dBm
       bare (slopes 3.42 / 3.21) and 4.92 dBm with the package (3.41 /
       3.10), which is also the best valid code of the package sweep;
       ff_hot wrote 17 bare (3.35 dBm, 2.50 / 2.58) and 18 with the package
       (2.90 dBm, 2.61 / 2.67).
   * - R44
     - A separate RF return pin has no ESD path.
     - moderate
     - No separate return pin was built; Ls returns to vss with the rest.
       The split candidate carried a 200 fF clamp in the package map.
     - The package map (tt). The datasheet's pin note keeps one vss.
   * - R45
     - The datasheet gave mu without its mixer load, the corner codes without
       their search conditions, and a vb load figure of the resistor alone.
     - minor
     - Each names its condition; the vb figure is withdrawn.
     - Datasheet and README.
