Low-gain mode: arrangement, cost and the off shunt
==================================================

We compared the two arrangements left by the design review (R20, R21) on
short runs at tt (`make mode-candidates`, doc/maps/gainstep_candidates.rst,
extracted core, replica and DAC, each candidate's own cells on schematic).
Current steering kept 2 of the 20 cascode devices on d, gave 9 to d on gate
casa and 9 to vdd on gate casb, each gate group on its own 7 pF bypass,
with the replica's cascode cut to 11/20 so that the core current stays put.
Taking 9 drains off d detunes the drain tank less, so its high gain rose by
1.6 dB at code 0 and 1.7 dB at code 31, which left 2.58 dB at code 16 in low gain, over the 1.9 dB
row. Its current map lost the sharp IIP3 peak (highest valid point
-1.58 dBm, two maxima). An nfet shunt from rf_out to vss
(candidate gainstep_rfout) lost 0.30 dB of high gain at code 0 and 0.29 dB at code 31, gave
-2.77 dB at code 16 in low gain and kept one maximum in its map. We built the shunt. It
needs no series resistor, because the kit's nfet_01v8 keeps about
0.8 kohm.um of on-resistance from tt to ff, 85 C (lna_gainstep dc bench:
22.5, 24.0 and 23.4 ohm at tt, ss_cold and ff_hot), so the step holds
without one.

The first drawn shunt cost too much high gain. It was 36 um with its gate
driven straight from the second inverter, and its layout put 9 fF of wiring
on rf_out. It took 0.53 dB of high gain at ss_cold, 85 C, against the
0.5 dB budget (modecost bench, which then compared the top level with and
without the shunt). The tank at d is detuned, so the gain falls steeply with any
capacitance there. An .ac run at tt, code 16, lost 0.11 dB for 10 fF added
on rf_out and 0.12 dB for 10 fF on d. Cutting the width alone would have
raised the low gain, and with it the swing at -10 dBm, which binds before
the gain row does: a -10 dBm tone rectifies in M1, the gain expands, and the
negative peak at rf_out is the larger (onetone bench). The shunt became
34 um with a 14.7 kohm gate resistor, so that the off gate floats and its
Cgd and Cgs load the node in series, and its drains leave on m1 alone with
the strips pulled back from the far finger ends (5.1 fF of wiring).

That shunt still broke a linearity row. With its gate and rf_out both at
0 V, the off device sits at the edge of conduction on the high-gain swing.
The sign-off run gave an IM3 slope of 2.40 at ff_hot and 2.47 at ss_cold for
the code trimmed at 27 C and held at 85 C, under the 2.5 of the
im3_slope_held row (iip3held bench, extracted). Two-tone runs at ff, 85 C,
code 7, gave slopes of 2.66 without the shunt, 2.28 with it, and 2.74 with
its gate held at -0.5 V, so the off device was the cause. No kit device
has a higher threshold at this size, so the shunt moved to a node whose DC
level we set: Cout is now two 2.5 pF halves, the shunt sits on the tap
between them, and with lg low a 103 kohm and 40 kohm divider from the first
inverter's output holds the tap near 0.5 V, above the off gate by more than
the swing. A lift to vdd held the shunt off too, but when lg rose the shunt
pulled the tap down by 1.8 V within 2 ns, took rf_out to -0.69 V and moved
the core current by 3.7% in the first window (modechange deck, tt,
schematic gain step). With the 0.5 V lift and a weak pull-up on the gate
(0.42/4 um) rf_out dipped to -0.10 V and the core current moved 0.39%
(the same deck, schematic gain step), and -0.09 V and 0.32% on the drawn
block (modechange bench, tt).

The off shunt's capacitance detunes the drain tank, so Ld went from 5.6 to
5.4 nH, which restores the high gain of the design before the mode
(modecost bench) and lowered NF at code 0 at tt from 2.9899 to 2.988 dB
(with the first divider, whose resistors made no noise, see below).

The finger merge (spice/merge_fingers.py) first refused the extracted gain
step, because the driver's output node is also a resistor's terminal and
the script took it for a private stack node. A node that any element other
than a transistor or capacitor touches is now left alone.

The divider was first two res_xhigh_po bars, 103 kohm to lgb and 40 kohm to
vss. That device made no noise in .noise here: with the cells of the
sign-off ac bench at tt, NF at code 0 was 2.9881 dB with it, 2.9896 dB with
ideal resistors of the same values and 2.9879 dB with those made noiseless.
Its voltage-dependent body also cost CPU in every transient. One two-tone
run at code 16, -35 dBm, tt, took 21.5 s with it and 20.1 s with res_high_po
of the same values on the transistors, and 6.4 s against 4.5 s on the core
model, which brought the whole sign-off run over its CPU budget. The divider
is now 7:3 of one res_high_po bar (0.35 by 14 um), about 95 and 41 kohm,
stacked above the switch, and gives 509, 451 and 564 mV on the tap at tt,
ss_cold and ff_hot (lna_gainstep dc bench). In the same ac runs the 7:3
chain gave 2.9900 dB at code 0, 10:4 gave 2.9899 dB and 14:6 2.9898 dB, so
a longer chain buys nothing that the simulation can resolve. The sign-off
run gives 2.9904 dB with the drawn block (ac bench, tt, extracted), against
the 3.0 dB of the stretch row.
