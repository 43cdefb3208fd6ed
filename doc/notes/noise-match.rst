Noise figure at code 0 over the stretch row
===========================================

The stretch row asks for at most 3.0 dB of noise figure at tt, worst code.
The design with Lg 7.27 nH and Ls 0.8 nH gave 3.095 dB at code 0 (ac bench,
tt, 27 C, extracted lna_core, lna_replica and lna_dac), 2.25 dB at code 31,
and 4.12 dB at code 0 at ss, 85 C. Code 0 is the worst code at every corner,
since it has the least transconductance.

Where the noise comes from
--------------------------

We reran the ac bench's deck at tt, code 0, with ngspice's noise summary
(one point at 2.44 GHz) and summed each device's output noise power:

.. list-table::
   :header-rows: 1

   * - Source
     - Share of output noise
   * - 50 ohm source
     - 49.0%
   * - Native cascode (M2, nfet_03v3_nvt)
     - 18.2%
   * - M1 (nfet_01v8_lvt)
     - 12.5%
   * - Loss of Lg (11.1 ohm at 2.44 GHz)
     - 11.3%
   * - Mixer's 200 ohm baseband resistor
     - 4.5%
   * - RB (7.2 kohm)
     - 2.1%
   * - Loss of Ld
     - 1.2%
   * - Loss of Ls
     - 0.6%

The row needs the source's share to rise from 49.0% to 50.1%, so the
excess noise factor has to fall by about 4.5%.

What was run
------------

Each change below was run through the same deck at tt, 27 C, codes 0 and
31, and at ss, 85 C, code 0, with the blocks' extracted netlists of the
design. S11 is the worst of 2.40, 2.44 and 2.48 GHz.

.. list-table::
   :header-rows: 1

   * - Change
     - NF, code 0, tt (dB)
     - Gain, code 0, tt (dB)
     - S11, code 31, tt (dB)
     - NF, code 0, ss, 85 C (dB)
   * - none (the design)
     - 3.095
     - 13.09
     - -13.20
     - 4.122
   * - Lg 6.2 nH
     - 3.046
     - 13.14
     - -12.49
     - not run
   * - Ld 4.6 nH
     - 3.056
     - 14.25
     - -13.78
     - not run
   * - Cout 35 by 35 um
     - 3.073
     - 13.32
     - -13.37
     - not run
   * - RB 14.2 kohm (l 42 um)
     - 3.019
     - 13.16
     - -13.39
     - 4.050
   * - RB 28.4 kohm (l 84 um)
     - 2.982
     - 13.19
     - -13.57
     - 4.016
   * - Ls 0.7 nH
     - 3.018
     - 13.42
     - -14.35
     - 4.025
   * - Ls 0.6 nH
     - 2.945
     - 13.76
     - -15.56
     - 3.932
   * - Ls 0.65 nH, Lg 7.0 nH
     - 2.958
     - 13.63
     - -15.68
     - 3.960

Through the whole ac bench (every code, -20, 27 and 85 C) Lg alone gave
3.131 dB at 5.0 nH (with S11 of -9.49 dB), 3.071 dB at 5.6 nH, 3.047 dB at
6.2 nH and 3.055 dB at 6.7 nH at tt, so the input's centre frequency is
not what holds NF up. The gain maximum stayed between 2.04 and 2.10 GHz in
every run but the one with a smaller Ld, which moved it to 2.30 GHz.

Less degeneration was the strongest lever, and S11 improved with a smaller
Ls at both ends of the range. RB can rise only to about 10 kohm, because the
design review holds it to 5 to 10 kohm for the gate node's settling (R12).

Three attempts through the benches
----------------------------------

Each attempt changed the top level and the replica's source resistors, which
follow Ls at 20 times its loss plus 0.1 ohm of source metal, with lna_replica
redrawn. All runs are on the extracted blocks.

.. list-table::
   :header-rows: 1

   * - Attempt
     - NF, code 0, tt (dB)
     - Model against transistors, worst of codes 0, 15, 31 (dB)
   * - Ls 0.65 nH, Lg 7.0 nH, RB 7.2 kohm, 22.0 ohm
     - 2.972
     - 3.125 at tt, over 1.5 at every corner
   * - Ls 0.7 nH, Lg 7.0 nH, RB 9.5 kohm, 23.8 ohm
     - 2.967
     - 2.539 at tt
   * - Ls 0.75 nH, Lg 6.8 nH, RB 9.5 kohm, 25.0 ohm
     - 2.990
     - 1.312 at tt, 1.355 at ss_cold, 0.876 at ff_hot

With less Ls the IIP3 peak moved up and grew sharper. In the first attempt
the 32-code sweep at tt put the maximum at code 16 (+6.43 dBm, both
sidebands' slopes out of range from code 13 to 17) against code 14 before,
and the model, whose peak already lay about three codes above the
transistors', missed code 15 by 3.1 dB (5.70 dBm on the transistors, 2.57 dBm
on the model). The model row is met only down to an Ls of 0.75 nH, so the
design takes the third attempt.

The design
----------

Ls is 0.75 nH, Lg 6.8 nH (Qin near 1.16, inside the plan's 1.0 to 1.25),
RB 9.5 kohm at tt (res_high_po, w 1 um, l 28 um, against 7.2 kohm at l 21 um
before) and the replica's source resistors 25.0 ohm (res_generic_po, 4 by
2.05 um).

The sign-off run on the extracted blocks then gave 2.990 dB at tt, code 0,
which meets the stretch row by 0.01 dB, and 4.021 dB at ss, 85 C, code 0,
the worst of every corner, temperature and code. That is 0.48 dB under the
4.5 dB row against 0.38 dB before, short of the 0.75 dB we aimed for. The
cascode is the largest source after the 50 ohm source itself, and a change
to it means a change to the drawn core, which was not tried.

The gain rose by about 0.25 dB at every code (13.32 dB at code 0, tt), the
IIP3 peak moved up by about one code, and the search writes code 16 at tt,
21 at ss_cold and 18 at ff_hot (iip3 bench). The current map and the
32-code sweep at tt in doc/maps were made again on this design.
