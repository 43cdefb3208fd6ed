Fitting the core model to the transistors
=========================================

The core model (model/volterra_fet.va, fitted by thetalin/core_model.py)
puts one expansion on M1 and one on the cascode, with node x between them.
Each run below was at tt on the extracted core, replica and DAC, and is
compared with the iip3 bench's transistor figures at codes 0, 15 and 31
(-4.73, +5.68 and +0.93 dBm). The model IIP3 is given in the same order.

The first fit took equation 1 of the reference in vgs and vds alone, with
linear capacitances between the core nodes. It gave 7.7 dB of gain against
13.1 dB. A capacitor between two nodes cannot carry the phase that the
channel charge gives the drain current, so each device got a transcapacitance
(the drain charge against vgs), after which gain and S11 agreed within
0.3 dB. The IIP3 was still -6.1, -8.9 and -10.2 dBm, because the cascode's
DC fit was off by 9 to 12% of the current (rms over the window). The
cascode's source is node x, 0.7 V above its bulk, and the body effect is not
a function of its vgs and vds. With the body terms (vbs) in both expansions
the DC fit came within 0.1% and the IIP3 read -6.24, +1.48 and +4.96 dBm.

What was left is the charge. A gate-driven harness of the core alone (20 mV
per tone, code 15) gave the same IM3 from model and transistors within 0.3%
at 2.43 and 2.45 MHz, but 2.2 dB less IM3 from the transistors than from
the model at 2.43 and 2.45 GHz. The cascode's cgs grows by 3.5 pF/V with its
vgs (.ac runs at gate offsets), and the x node carries it at RF. The
attempts that followed, all on the same runs:

.. list-table::
   :header-rows: 1

   * - Charge in the model
     - Code 0
     - Code 15
     - Code 31
   * - cgs slope of both devices
     - -5.08
     - +5.17
     - +3.19
   * - and the transcapacitance slope
     - -5.28
     - +4.48
     - +3.66
   * - every capacitance's slope and the curvature of cgs and cm in vgs
     - -5.07
     - +7.80
     - +2.38
   * - and the DAC's output admittance
     - -5.07
     - +8.37
     - +2.15
   * - and the slopes in vds from drain offsets
     - -4.95
     - +8.36
     - +1.36
   * - slopes and curvature in vgs from gate and cascode-gate offsets
     - -5.31
     - +6.06
     - +2.57
   * - slopes in vgs alone (the model as it stands)
     - -5.37
     - +5.89
     - +2.06

With the slopes in vds the 32-code curve (trim bench, tt) peaked at code 14
with +10.6 dBm, against +5.77 dBm on the transistors' code sweep, so the
model's IM3 null was deeper than the transistors'. The drain offsets move
M1's vds by a few millivolts only, which leaves those slopes poorly set, and
they are left out. The choice was made on these tt runs. The ss and ff
corners were run afterwards with no change and gave 1.22 and 0.78 dB of
worst error (model bench).

Two checks stand behind the transistor figures. Tightening reltol from 1e-4
to 1e-6 and the step from 4 to 1 ps moved their IIP3 at codes 14 and 15 by
0.07 dB at most. The model core with the transistor DAC in place of its
linear model gave the same IIP3 within 0.06 dB at codes 13, 14, 15 and 31.

The model ran about 18 times faster than the transistors (model bench,
every corner) while the transistor runs kept the DAC unit by unit. Most of
that was the DAC. A transistor run with the DAC as its
output current took 3.9 s at ss (code 18), about what the model takes.
Once the transistor benches merged the DAC's identical units, one two-tone
run at code 15 took 11.1 s on the transistors and 4.3 s on the model (model
bench, tt, with Ls still at 0.8 nH and few other runs beside it).

After Ls went to 0.75 nH and Lg to 6.8 nH (see the note on the noise match)
the same model gave 1.31, 1.36 and 0.88 dB of worst error at tt, ss_cold and
ff_hot (model bench). With Ls at 0.7 and 0.65 nH the transistors gave 6.09
and 5.70 dBm at code 15, near their new peak, and the model missed them by
2.5 and 3.1 dB at tt.
