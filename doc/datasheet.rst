thetalin 2.44 GHz low-noise amplifier
=====================================

thetalin is the low-noise amplifier of a Bluetooth Low Energy receiver on
SKY130. It takes the antenna at 50 ohm and drives the input of a
current-mode passive mixer. The core is an inductively degenerated cascode:
an nfet_01v8_lvt common-source device (M1, 400/0.15 um) with Ls of 0.8 nH in
its source and Lg of 7.27 nH in its gate, under a native nfet_03v3_nvt
cascode whose gate is held near ground at 2.44 GHz by a 10 pF bypass. The
load is Ld (5.6 nH) to vdd, and Cout couples the drain to rf_out.

The gate bias comes from a 1:20 replica of the core (M1r under M2r), fed by
a 5-bit current DAC from the 20 uA reference, and reaches the gate of M1
through RB (7.5 kohm). The core therefore runs at about 20 times the replica
current, from 2.01 mA at code 0 to 3.97 mA at code 31 at tt (testpin bench,
tt, extracted). The two-tone IIP3 of the core has one maximum over bias
current (`make map-design_extracted`, tt, extracted). At tt the code sweep
puts the best valid code at 15 with +5.5 dBm, 10.2 dB above code 0 and
4.5 dB above code 31 (`make code-sweep`, tt, extracted). The maximum moves
with process, and the production search writes code 15 at tt, 18 at
ss_cold and 19 at ff_hot (iip3 bench, extracted). Each part is therefore
trimmed to the code with the highest measured IIP3, over a three-wire test
register. The same register routes the replica gate voltage or a twentieth
of the core current to an analog test pin.

.. code-block:: text

                                 VDD ─ Ld ─┐
    antenna ── rf_in ─ Cin ─ Lg ─ g ──[ lna_core ]── d ─ Cout ── rf_out ──> mixer switches
                                  │        │  │
                                  RB       s  cas
                                  │        Ls  │
    iref ─>[ lna_dac ]── top ─>[ lna_replica ]─┘
              ^ trim[4:0]           │ vb   │ icopy
                                    └──>[ lna_testmux ]── atest
                                            ^ ven, ien
    sclk sdata sle rst_n te ─>[ thetalin_serial ]──> trim[4:0] ven ien

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - rf_in
     - in
     - Antenna side of Cin, 50 ohm source, 0 V DC
   * - rf_out
     - out
     - Mixer switch input, 0 V DC
   * - iref
     - in
     - Reference current, 20 uA into the pin
   * - atest
     - inout
     - Analog test pin (replica gate voltage, or copy current with the pin forced at vdd)
   * - sclk
     - in
     - Serial clock, up to 50 MHz
   * - sdata
     - in
     - Serial data, MSB first
   * - sle
     - in
     - Load enable, low while a frame shifts in, rising edge latches it
   * - rst_n
     - in
     - Asynchronous reset, active low
   * - te
     - in
     - Test enable, gates the test multiplexer
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Serial register
---------------

A frame is 8 bits. Data shifts in MSB first on each rising sclk edge while
sle is low, and the rising edge of sle copies the frame to the outputs. The
copy is made only when exactly 8 sclk edges came in and bit 7 is clear, so
a slipped, padded or empty frame leaves the outputs as they were. Reset sets
trim to 16 and sel to 0.

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Bits
     - Field
     - Function
   * - 7
     - reserved
     - Must be 0, a frame with bit 7 set is ignored
   * - 6:5
     - sel
     - 0 off, 1 replica gate voltage (vb) on atest, 2 copy current on atest, 3 off
   * - 4:0
     - trim
     - DAC code, core current 2.01 mA plus 0.063 mA per code (testpin bench, tt)

The multiplexer enables are ven = te and sel 1, and ien = te and sel 2. With
te low the test pin is disconnected whatever sel holds. For example, the
frame 0000 1111 writes code 15 with the pin off, and 0100 1111 keeps code 15
and selects the copy current.

Power-up and bias
-----------------

The part comes up in this order:

#. Apply vdd (1.62 to 1.98 V).
#. Apply the 20 uA reference current into iref.
#. Hold rst_n low, then release it. The DAC runs at code 16 with the test
   pin off.
#. Write the frame with the trimmed code and sel 0.
#. Wait 1.5 us for the bias to settle before the part is used.

The chip bench runs this sequence on the whole circuit, with the register
RTL in Icarus through d_cosim and the extracted core, replica and DAC. It
ramps vdd in 20 ns, holds every serial input low until 50 ns, releases
rst_n at 70 ns and writes code 1 with sel 0 from 90 ns at 20 ns per bit, so
sle latches the frame at 260 ns. A -30 dBm tone starts 1.5 us after the
latch, and the gain is taken over a coherent 100 ns window from 1.8 us. The
bench samples trim4 at 200 ns, where the reset code holds it high, and
withholds the gain unless the settled core current is within 20% of the
2.07 mA of code 1, because every code would meet the gain row on its own.
The gain was 13.19 dB at tt and 12.84 dB at ff_hot, and the core current
read back was 1.99 to 2.19 mA over the corners (chip bench, every corner,
extracted).

Production trim
---------------

The tester trims each part at 27 C with two tones at 2.430 and 2.450 GHz
from a 50 ohm source and reads the IM3 products at 2.410 and 2.470 GHz. The
IIP3 of a code is taken from the worse sideband, and every frame of the
search is written with sel 0 and the test pin released. The procedure is:

#. Reset the part, which sets code 16 and sel 0.
#. Bracket the peak at -35 dBm per tone with a Fibonacci search over the 32
   codes, scoring each code by its single-power IIP3, in at most 6 codes.
#. Measure -35 and -30 dBm at the best code and its two neighbours. The
   IIP3 is the mean of the two single-power figures, and the IM3 slope is
   the rise of IM3 between the two powers over 5 dB.
#. Keep only codes whose IM3 slope lies within 2.5 to 3.5. If an end code
   is outside, widen past it (to a code already bracketed if there is one,
   otherwise one code further out), then step back in from the valid code
   found that way.
#. Stop at 10 codes in all, and write the valid code with the highest IIP3.
   A part with no valid code fails the trim.

The slope test is needed because the code with the least IM3 at one power
can sit where the fifth-order term cancels the third, with a slope of 0.1
to 1.3 (design review, case R3). At the fast, hot, low-supply crossing the
IM3 at -35 dBm stayed within 0.5 dB from code 18 to 25 with slopes of 1.7
to 2.4, and the widening step still found and wrote code 12 there (crossing
run, iip3 bench at ff, 85 C, 1.62 V, low RC, extracted).

On the simulated tester each frame passes through the register RTL in
Icarus and sets the DAC inputs of an ngspice two-tone run, and the levels
come from a coherent 100 ns window after 20 ns of settling. At tt the
search measured 10 codes and wrote code 15, at 5.68 dBm with a slope of
3.21 (iip3 bench, tt, extracted).

Behavioural model
-----------------

Long records, such as the IIP3 of all 32 codes, run on a Verilog-A model of
the core instead of its transistors. Each device of the core (M1 and the
cascode) becomes one instance of model/volterra_fet.va, whose drain current
is the expansion of equation 1 of the intermodulation linearity reference
(section 3) in vgs and vds, carried to the fifth power of vgs and extended by
the body terms. The model and trim benches fit it afresh at each corner and
code from DC sweeps of the extracted core about that code's bias point, and
take its capacitances, their slopes with vgs and its drain noise from .ac and
.noise runs of the same core. The DAC becomes its output current and
admittance at the code, while the replica, the test multiplexer and the
passives stay as they are. One two-tone run then takes about 4 s against
64 to 72 s on transistors (model bench, every corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - IIP3, transistors (dBm)
     - IIP3, model (dBm)
     - Gain, transistors / model (dB)
     - S11, transistors / model (dB)
     - NF, transistors / model (dB)
   * - tt
     - 0
     - -4.73
     - -5.37
     - 13.08 / 12.91
     - -21.31 / -22.01
     - 3.09 / 3.28
   * - tt
     - 15
     - 5.68
     - 5.89
     - 14.70 / 14.53
     - -15.85 / -16.08
     - 2.53 / 2.72
   * - tt
     - 31
     - 0.93
     - 2.06
     - 15.59 / 15.43
     - -13.33 / -13.46
     - 2.25 / 2.42
   * - ss_cold
     - 0
     - -5.89
     - -6.36
     - 13.34 / 13.17
     - -18.62 / -19.09
     - 2.58 / 2.76
   * - ss_cold
     - 15
     - 2.08
     - 1.65
     - 14.90 / 14.75
     - -14.26 / -14.53
     - 2.11 / 2.28
   * - ss_cold
     - 31
     - 1.12
     - 2.34
     - 15.76 / 15.63
     - -12.10 / -12.30
     - 1.88 / 2.02
   * - ff_hot
     - 0
     - -4.01
     - -4.64
     - 12.72 / 12.52
     - -24.96 / -25.81
     - 3.72 / 3.91
   * - ff_hot
     - 15
     - 4.02
     - 4.15
     - 14.42 / 14.21
     - -17.92 / -18.00
     - 3.05 / 3.24
   * - ff_hot
     - 31
     - 0.25
     - 1.02
     - 15.36 / 15.16
     - -14.91 / -14.91
     - 2.71 / 2.89

Gain, S11 and NF are at 2.44 GHz at the corner's own temperature, from the
model bench (extracted blocks for the transistors). The model is within
1.5 dB at the three codes, but its peak is not where the transistors' is.
At tt its best code is 18 at +8.1 dBm (trim bench), while the transistors'
code sweep peaks at code 14 (+5.77 dBm, with an IM3 slope outside the valid
range) and has its best valid code at 15 (+5.54 dBm) (`make code-sweep`), so
a code trimmed on the model would be about three codes high on silicon. The model serves the trim row, which
judges the search against the model's own best code, and the datasheet's
code sweep. It does not replace the transistor search of the iip3 bench.

.. figure:: images/datasheet_iip3_code.png
   :width: 90%

   IIP3 against code at tt, model (trim bench, plain run at tt, extracted
   core fitted) with the transistor points of the code sweep (extracted).

Test pin
--------

The test pin is used only with te high, and only on the tester.

sel 1 reads the replica gate voltage vb. The multiplexer passes vb through
14.9 kohm of res_high_po and a transmission gate, so atest must go into a
high impedance. A load of 1 uA on the pin moves the reading by about 15 mV.

sel 2 reads the copy current, a twentieth of the core current. The tester
forces atest at vdd and measures the current into the pin. The force sits
at vdd because the copy's drain must match the core drain, which Ld holds
at vdd. At a force of 1.2 V the drain voltage of M1 moves the reading by
2 to 10% (design review, case R2). Twenty times the copy current came
within 0.49% of the core current at tt and within 2.06% at every corner and
temperature (testpin bench, extracted).

Before any change of test mode the tester writes sel 0 and releases its
force. A frame that selects vb while the pin is still forced at vdd drives
the force into the bias node through the 14.9 kohm, and the core current
rose to 4.7 mA at code 31 (testpin bench, tt, extracted).

Performance
-----------

The figures below come from the sign-off run of signoff/thetalin.toml in
CI and from `signoff sim signoff/thetalin.toml BENCH --corner CORNER` of the
same benches, with lna_core, lna_replica and lna_dac simulated from
their extracted layouts (capacitance only) and the test multiplexer on its
schematic with estimated wire loads. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -20 C, high resistance and capacitance) and ff_hot (ff,
1.98 V, 85 C, low resistance and capacitance). The ac, stab and testpin
benches also run each process corner at -20, 27 and 85 C. Small-signal rows
take the worst of all 32 codes, and the iip3 rows the code that the
production search wrote. A cell marked "not recorded" has no run behind it
yet.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 14 16 16

   * - Figure
     - Typical (tt, 27 C)
     - Minimum
     - Maximum
     - Limit
     - Run
   * - Gain, source EMF to rf_out, 2.44 GHz, worst code (dB)
     - 13.08
     - 11.91 (ss, 85 C)
     - 13.68
     - at least 10
     - ac bench, every corner
   * - Gain at the trimmed code 15 (dB)
     - 14.7
     - not recorded
     - not recorded
     - at most 14 (plan, open)
     - ac bench, tt
   * - Noise figure, 2.44 GHz, worst code (dB)
     - 3.09
     - 2.37
     - 4.12 (ss, 85 C)
     - at most 4.5 (3.0 stretch, missed)
     - ac bench, every corner
   * - S11, 2.40 to 2.48 GHz, worst code (dB)
     - -13.2
     - -14.5
     - -12.1 (ss, -20 C)
     - at most -7
     - ac bench, every corner
   * - Stability, mu over 0.1 to 20 GHz
     - 1.036
     - 1.030 (ss, 85 C)
     - 1.045
     - at least 1
     - stab bench, every corner
   * - Trimmed code
     - 15
     - 15 (tt)
     - 19 (ff_hot)
     - 1 to 30
     - iip3 bench, tt, ss_cold (18), ff_hot
   * - IIP3 at the trimmed code (dBm)
     - 5.68
     - 2.22 (ff_hot)
     - 5.68 (tt)
     - at least -12, -10 at tt (-5 stretch)
     - iip3 bench, tt, ss_cold (2.53), ff_hot
   * - IM3 slope at the trimmed code (dB/dB)
     - 3.21
     - 2.69 (ff_hot)
     - 3.21 (tt)
     - 2.5 to 3.5
     - iip3 bench, tt, ss_cold (3.14), ff_hot
   * - Supply power at the trimmed code (mW)
     - 5.83
     - tt only
     - tt only
     - at most 12, at tt
     - iip3 bench, tt
   * - IIP3, code trimmed at 27 C, held at -20 and 85 C (dBm)
     - 0.61 (worse end)
     - 0.61 (tt, -20 C)
     - 1.88
     - at least -12
     - iip3held bench, every corner
   * - IM3 slope of the held code at the worse end (dB/dB)
     - 2.85 (-20 C)
     - 2.84 (ff_hot)
     - 2.85
     - 2.5 to 3.5
     - iip3held bench, every corner
   * - Test-pin error, 20 times the copy against the core (%)
     - 0.49
     - 0.17
     - 2.06 (ss, 85 C)
     - at most 5
     - testpin bench, every corner
   * - Test-pin error, sigma of 20 mismatch samples (%)
     - 2.78
     - not recorded
     - 2.98 (ss)
     - reported
     - testpin bench, every corner
   * - Core current at code 0 (mA)
     - 2.01
     - 1.93
     - 2.12
     - 1.8 to 2.2
     - testpin bench, every corner
   * - Core current at code 31 (mA)
     - 3.97
     - 3.83
     - 4.15
     - 3.6 to 4.4
     - testpin bench, every corner
   * - Smallest step between codes, 20 mismatch samples (uA)
     - 58.4
     - 56.3 (ss)
     - 68.0
     - at least 1
     - testpin bench, every corner
   * - Replica stack top at code 31 (V)
     - not recorded
     - 0.73
     - 1.02 (ss, -20 C, 1.62 V)
     - at most 1.25
     - testpin bench, every corner
   * - Whole circuit, code 1 over the serial port, gain (dB)
     - 13.19
     - 12.84 (ff_hot)
     - 13.43 (ss_cold)
     - at least 10
     - chip bench, every corner
   * - Model IIP3 against transistors, worst of codes 0, 15 and 31 (dB)
     - 1.12
     - 0.78 (ff_hot)
     - 1.22 (ss_cold)
     - at most 1.5
     - model bench, every corner
   * - IIP3 at the procedure's code below the best of all 32 codes, model (dB)
     - 0
     - 0 (tt)
     - 0.45 (ff_hot)
     - at most 1.0
     - trim bench, every corner
   * - Register routing violations after the stock flow
     - 0
     - 
     - 
     - 0
     - flow bench
   * - Register worst setup slack, slow and fast, 5% derate (ns)
     - 7.13
     - 
     - 
     - at least 0
     - flow bench
   * - Register worst hold slack, slow and fast, 5% derate (ns)
     - 0.159
     - 
     - 
     - at least 0
     - flow bench

The gain at the trimmed code is over the 14 dB that the plan set to hold the
swing at the off mixer switch. At the fast, hot, high-resistance crossing
the swing came to about 0.24 V peak at code 9 with an IM3 slope of 3.29 and
8.50 dBm, so that run showed no IIP3 cost (crossing run, iip3 bench,
extracted). The row stays open.

Curves at tt
------------

The curves in this section come from `make datasheet`, one run at tt
(1.8 V) with plain ngspice on the extracted core, replica and DAC and the
schematic of the rest. The small-signal deck (datasheet_ac bench) gets the
same cell netlists as the sign-off ac bench, and its points at 2.44 GHz
agree with that bench at codes 0 and 31. The two-tone runs (power_sweep and
held_sweep benches) collapse the core's parallel fingers into one instance
each, as the iip3 bench does.

.. figure:: images/datasheet_small_signal.png
   :width: 90%

   Gain, noise figure and S11 from 1.5 to 3.5 GHz at codes 0, 15 and 31
   (datasheet_ac bench, tt, 27 C, extracted).

.. list-table::
   :header-rows: 1

   * - Code
     - Gain at 2.44 GHz (dB)
     - Gain over 2.40 to 2.48 GHz (dB)
     - Noise figure at 2.44 GHz (dB)
     - S11, worst over 2.40 to 2.48 GHz (dB)
     - Gain peak
   * - 0
     - 13.08
     - 12.65 to 13.49
     - 3.09
     - -20.5
     - 15.34 dB at 2.08 GHz
   * - 15
     - 14.70
     - 14.29 to 15.10
     - 2.53
     - -15.6
     - 17.08 dB at 2.06 GHz
   * - 31
     - 15.59
     - 15.19 to 15.98
     - 2.25
     - -13.2
     - 18.08 dB at 2.04 GHz

The gain peaks near 2.06 GHz, and the band lies on the falling side of the
response. At code 15 the gain drops by 0.8 dB from 2.40 to 2.48 GHz and is
2.8 dB under its peak at 2.48 GHz (datasheet_ac bench, tt, extracted).

.. figure:: images/datasheet_intercept.png
   :width: 90%

   Fundamental and IM3 per tone against input power at code 15, with the
   1:1 and 3:1 lines through the -35 dBm points (power_sweep bench, tt,
   27 C, extracted).

The output levels are per tone at rf_out, referred to 50 ohm, and the input
is the available power of each tone. At -35 dBm the 1:1 and 3:1 lines of
the worse (upper) sideband cross at +5.9 dBm in and +26.6 dBm out. The -35
and -30 dBm points give +5.68 dBm with a slope of 3.21, as the iip3 bench
does at tt. From -35 to -27.5 dBm both IM3 products stay within 2 dB of the
3:1 line. Above -25 dBm the IM3 rises faster (4.8 dB/dB for the lower
product from -22.5 to -20 dBm), and the supply current climbs from 3.22 mA
at -35 dBm to 3.86 mA at -20 dBm.

Below -35 dBm the IM3 points leave the line and flatten near -115 dBm at
-45 and -42.5 dBm, while the guard bins read 9 to 13 dB lower. The
transient's IM3 floor in this setup is therefore near -115 dBm, about 18 dB
under the -35 dBm point that the trim uses (power_sweep bench, tt,
extracted).

.. figure:: images/datasheet_iip3_temperature.png
   :width: 90%

   IIP3 and IM3 slope of code 15 held from -20 to 85 C, from -35 and
   -30 dBm per tone, worse sideband (held_sweep bench, tt, extracted).

The held sweep keeps code 15, the code that the search writes at tt and
27 C, and measures both powers at five temperatures.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - IIP3 (dBm)
     - IM3 slope (dB/dB)
     - Worse sideband
   * - -20
     - 0.61
     - 2.85
     - upper
   * - 0
     - 2.30
     - 2.93
     - upper
   * - 27
     - 5.68
     - 3.21
     - upper
   * - 50
     - 8.01
     - 3.92
     - lower
   * - 85
     - 3.73
     - 2.65
     - lower

At 50 C the slope of 3.92 lies outside the 2.5 to 3.5 that the trim
accepts, so the 8.01 dBm there is not a valid intercept. The iip3held bench
measures only the ends of the range, and at -20 C this sweep gives the same
0.61 dBm as that bench at tt (held_sweep bench, tt, extracted).

Layout
------

The three drawn blocks are shown below as written by `make images` from the
GDS of `make layout`.

.. figure:: images/lna_core.png
   :width: 70%

   lna_core, 85.2 by 54.6 um.

.. figure:: images/lna_replica.png
   :width: 50%

   lna_replica, 37.9 by 25.2 um.

.. figure:: images/lna_dac.png
   :width: 50%

   lna_dac, 144.6 by 232.7 um.
