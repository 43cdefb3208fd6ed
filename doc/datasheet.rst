thetalin 2.44 GHz low-noise amplifier
=====================================

thetalin is the low-noise amplifier of a Bluetooth Low Energy receiver on
SKY130. It takes the antenna at 50 ohm and drives the input of a
current-mode passive mixer. The core is an inductively degenerated cascode:
an nfet_01v8_lvt common-source device (M1, 400/0.15 um) with Ls of 0.75 nH
in its source and Lg of 6.8 nH in its gate, under a native nfet_03v3_nvt
cascode whose gate is held near ground at 2.44 GHz by a 10 pF bypass. The
load is Ld (5.4 nH) to vdd, and Cout couples the drain to rf_out in two
halves of 2.5 pF, whose tap carries the low-gain shunt.

The gate bias comes from a 1:20 replica of the core (M1r under M2r), fed by
a 5-bit current DAC from the 20 uA reference, and reaches the gate of M1
through RB (9.5 kohm). The core therefore runs at about 20 times the replica
current, from 2.01 mA at code 0 to 3.97 mA at code 31 at tt (testpin bench,
tt, extracted). The two-tone IIP3 of the core has one maximum over bias
current (`make map-design_extracted`, tt, extracted). At tt the code sweep
puts the best valid code at 16 with +4.61 dBm, 9.7 dB above code 0 and
3.7 dB above code 31 (`make code-sweep`, tt, extracted). The maximum moves
with process. A search at each corner's own temperature and supply writes
code 16 at tt, 20 at ss_cold and 17 at ff_hot (iip3 bench, extracted),
while a shipped part is trimmed at 27 C and keeps that code over
temperature (see Production trim). Each part is therefore trimmed to the
code with the highest measured IIP3, over a three-wire test register. The
same register routes the replica gate voltage or a twentieth of the core
current to an analog test pin.

.. code-block:: text

                                 VDD ─ Ld ─┐
    antenna ── rf_in ─ Cin ─ Lg ─ g ──[ lna_core ]── d ─ Cout1 ─ tap ─ Cout2 ── rf_out ──> mixer switches
                                  │        │  │                  │
                                  RB       s  cas        [ lna_gainstep ]<── lg
                                  │        Ls  │
    iref ─>[ lna_dac ]── top ─>[ lna_replica ]─┘
              ^ trim[4:0], en       │ vb   │ icopy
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
     - Mixer switch input, 0 V DC. Stability is specified with the mixer load
       given under Performance on this pin, and no other load is covered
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
   * - en
     - in
     - Amplifier enable, high for on, low for power-down (the register keeps its contents)
   * - lg
     - in
     - Low gain, high for the low-gain mode, low for high gain
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V; vss is the one ground, for the RF return, the bias and the logic (see Package)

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

#. Apply vdd (1.62 to 1.98 V) with en low.
#. Apply the 20 uA reference current into iref.
#. Hold rst_n low, then release it. The register holds code 16 with the test
   pin off.
#. Write the frame with the trimmed code and sel 0.
#. Take en high and wait 2 us for the bias to settle before the part is used.

The chip bench runs this sequence on the whole circuit, with the register
RTL in Icarus through d_cosim and the extracted core, replica and DAC. It
ramps vdd in 20 ns with en low, holds every serial input low until 50 ns,
releases rst_n at 70 ns and writes code 1 with sel 2 and te high from 90 ns
at 20 ns per bit, so sle latches the frame at 260 ns. te falls at 450 ns,
en rises at 500 ns, a -30 dBm tone starts 2.06 us after it, and the gain is
taken over a coherent 100 ns window from 2.6 us. The bench samples trim4 at
200 ns, where the reset code holds it high, and withholds the gain unless
the settled core current is within 20% of the 2.07 mA of code 1, because
every code would meet the gain row on its own. The gain was 13.44 dB at tt
and 13.12 dB at ff_hot, and the core current read back was 1.97 to
2.21 mA over the corners (chip bench, every corner, extracted).

Power-down
----------

With en low the amplifier draws no bias current while vdd and the register
stay up. The DAC opens the path from iref with an 8/0.15 um nfet in series
with its reference diode, holds the gates of its NMOS mirror at vss and
pulls the gates of its PMOS units to vdd, so it sources nothing. The SoC's
reference then sits at its compliance with no current. The replica pulls
top and vb to vss with two minimum nfets, so the core's cascode gate is at
0 V and its stack leaks a few nA. The register is not reset by en, so the
part wakes at the code it holds, and a frame written while en is low takes
effect at wake-up.

To power down, take en low. To wake up, take en high and wait 2 us before
the part is used. The DAC's mirror restarts first, then its PMOS gate node
(about 100 pF at code 31) is pulled down from vdd by the 100 uA of the
mirror, then top charges and the gate of M1 follows vb through RB. Code 31
wakes slowest, because every PMOS unit's gate is then on the node.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Pin current with en low, sum of vdd, iref, atest and en, -20 / 27 / 85 C (nA)
     - 10.0 / 10.6 / 41.7
     - 8.2 / 8.6 / 13.7
     - 12.1 / 27.4 / 239.3
   * - Core stack current with en low, worst of -20, 27 and 85 C (nA)
     - 11.2
     - 6.4
     - 32.7
   * - top and vb with en low, worst of -20, 27 and 85 C (uV)
     - 13.1 and 6.8
     - 15.2 and 8.6
     - 10.9 and 6.2
   * - Wake-up to the core current within 1%, code 31, worst of -20, 27 and 85 C (us)
     - 1.26
     - 1.49
     - 1.06
   * - Wake-up to the gain within 0.5 dB, code 31, worst of -20, 27 and 85 C (us)
     - 1.0
     - 1.2
     - 0.9
   * - Core current 5 us after wake-up against before sleep, code 31 (%)
     - 0
     - 0
     - 0

The limits are 0.5 uA for the pin current, 10 mV for top and vb, 2 us for
both wake-up times and 2% for the current after wake-up. The figures come
from the powerdown and wakeup benches on the extracted core, replica and
DAC. The powerdown deck drives iref from a pfet mirror on its own supply
(benches/soc_reference.spice), so an open pin rises to its compliance, and
it holds atest at vdd with te low. It takes the pin currents from a
transient, averaged over the tenth microsecond after en fell, and reads the
wake-up from the same transient. The core current after wake-up agreed with
its value before sleep to every printed digit. The wakeup deck reads the
gain of a -40 dBm tone over 20 cycles every 100 ns after en rises, with a
fixed 20 ps step, and compares it with a run that starts awake. The time
given is the first window from which every later one lies within 0.5 dB.

The register stays powered while asleep, and its leakage is not in the
decks. The flow bench takes it from OpenSTA's power report of the routed
register at the kit's fast, hot Liberty corner (ff, 100 C, 1.95 V):
0.481 uA (flow bench). The flow maps the register for low leakage: the
clock tree is built from clkbuf_1, the flops with an enable are scan flops
whose scan input replaces a separate multiplexer, and the ports are not
buffered. The stock settings gave 0.890 uA. Because the flop mapping is the
project's own, the flow bench also runs the register's testbench on the
routed netlist with the kit's cell models (420 checks passed).

The chip bench runs the mode changes on the whole circuit at every corner.
en is low from power-up, and the tester writes code 1 with sel 2 and te
high while the part is asleep. The test pin, held at vdd, then carried
0.015 uA with the copy current selected (chip bench, tt, extracted). te
falls at 450 ns and en rises at 500 ns, and the gain is read 2.1 us later.

Low-gain mode
-------------

With lg high the gain drops by 14.6 to 20.2 dB, so that a wanted signal of up
to -10 dBm leaves less than 0.25 V peak at the mixer input. An nfet_01v8
shunt of 34/0.15 um (lna_gainstep) ties the tap between the two 2.5 pF
halves of Cout to vss through about 23 ohm. M1's bias and the input network
do not change, so S11 holds and the part keeps its trimmed code. Drive lg
from the SoC's gain control, and never leave it open.

With lg low the shunt is off. Its gate sits at vss behind 14.7 kohm, and a
divider of about 95 and 41 kohm from the driver holds the tap near 0.5 V, above
the gate by more than the high-gain swing, so the shunt does not conduct
on it. The shunt's off capacitance detunes the drain tank, and Ld of
5.4 nH (5.6 nH before the mode) gives that gain back. The driver's first
stage is a NOR with the DAC's sleep signal, so the divider's 11 uA stops
while en is low. The second stage pulls the gate up through a weak pfet,
so the shunt drains the tap's 0.5 V over tens of ns and rf_out dips to
-0.09 V when lg rises (modechange bench, tt, extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Low gain at the trimmed code, -20 / 27 / 85 C (dB)
     - -2.89 / -2.45 / -2.12 (code 16)
     - -1.29 / -0.87 / -0.51 (code 20)
     - -4.36 / -3.19 / -2.46 (code 17)
   * - Low gain, worst code and temperature (dB)
     - -0.92
     - 0.35
     - -1.42
   * - Step between the modes, least to most over codes and temperatures (dB)
     - 16.2 to 18.7
     - 14.6 to 17.2
     - 17.0 to 20.2
   * - S11 with lg high, worst code, temperature and frequency (dB)
     - -12.9
     - -13.0
     - -12.8
   * - mu with lg high and the mixer load on rf_out, worst code and temperature
     - 1.173
     - 1.139
     - 1.204
   * - Noise figure with lg high, worst code and temperature (dB)
     - 5.53
     - 5.52
     - 5.46
   * - Compression at -10 dBm against -40 dBm, worst code (dB)
     - -0.40
     - -0.51
     - -0.34
   * - Peak at rf_out, -10 dBm, worst code (V)
     - 0.210
     - 0.234
     - 0.204
   * - High gain lost against the design before the mode, worst code and temperature (dB)
     - 0.073
     - 0.104
     - 0.049

The limits are 1.9 dB for the low gain, -7 dB for S11, 1 for mu, 1 dB for
the compression, 0.25 V for the peak and 0.5 dB for the high gain lost. The
small-signal figures come from the ac and stab benches, which run every
code in both modes at -20, 27 and 85 C, and the trimmed codes from the
iip3 bench's search at each corner's own temperature and supply. The low
gain is judged at its worst code, which covers any code the search writes.
A -10 dBm tone rectifies in M1 and the
core current at code 31 rises from 3.8 to 7.6 mA (onetone bench, ss_cold),
so the gain expands instead of compressing, more at low codes, and the
negative peak at rf_out is the larger. The onetone bench reads 20 cycles
of one tone at every code, -40 and -10 dBm, with a fixed 20 ps step. The
modecost bench sets each code's gain with lg low beside that of the design
before the mode (spice/candidates/gainstep_none, Cout in one piece and Ld
of 5.6 nH).

When lg toggles at code 16, tt, with a -40 dBm tone, the gain is within
0.5 dB of the new mode's from 0.11 us after each edge, and the core current
stays within 0.31% of its value before (modechange bench, extracted). Off at
the high-gain swing, the shunt passes 0.82 nA with the tap forced 0.24 V
above its bias at ff_hot (lna_gainstep dc bench). The planted fault that
takes the driver's second stage from lg instead of lgb turns the shunt on
in high gain, and the block's on-resistance row catches it.

Package
-------

An SoC bumps or bonds the die, and every pin then has package inductance in series. The
part is specified bare, and also with this nominal package between its pins
and the board (benches/package.spice):

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Pin
     - Inductance assumed
   * - vdd
     - 1 nH with 0.1 ohm
   * - vss
     - 0.2 nH with 0.05 ohm (several bumps or downbonds)
   * - rf_in
     - 150 fF of pad and ESD from rf_in to the die's vss, then 0.5 nH to the
       antenna
   * - rf_out
     - none: the mixer is on the die, on its vss
   * - logic and test pins
     - not modelled; no RF current flows in them

The die carries its own supply decoupling beside Ld's supply end, from vdd
to vss: 10.8 pF of MIM capacitor (six 30 by 30 um units), which holds Ld's
end at ground at 2.44 GHz, and 79 pF (44 units) through 2 ohm of
res_generic_po, which damps the package inductance's resonance with the decoupling. The
50 units hold 45,000 um2 of capacitor before the spacing between them.

There is one ground pin, vss. It returns Ls and with it the core's RF
current, the bias (replica, copy, DAC and the bypasses of top and vb), the
decoupling, the mixer that the SoC places on the die's vss, and the
register. A separate RF return pin for Ls was simulated and lost stability
over the inductance grid (the package map in doc/maps, `make package-map`).

With the mixer load on rf_out, mu stays at least 1 from 0.1 to 20 GHz with
vss inductances of 0, 0.2 and 0.4 nH and vdd inductances of 0.5 and 1.5 nH
at codes 0, 16 and 31 in both gain modes, at every corner and temperature
(stab bench). At code 16, tt, with 1 nH of vdd inductance, mu holds up to
0.7 nH of vss inductance, and falls under 1 at 0.8 nH with lg high and at
1 nH with lg low (the package map). The largest vss inductance is
therefore 0.7 nH.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 14 19

   * - Figure, nominal package, worst of codes 0, 16 and 31, high gain
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Run
   * - Gain from the antenna's EMF to rf_out, 2.44 GHz (dB), least over -20, 27 and 85 C
     - 12.28
     - 11.82
     - 12.73
     - at least 10
     - ac bench
   * - NF at 2.44 GHz (dB), worst over -20, 27 and 85 C
     - 3.79
     - 3.99
     - 3.58
     - at most 4.5
     - ac bench
   * - S11 at the antenna's end of the rf_in inductance, 2.40 to 2.48 GHz (dB), worst over -20, 27 and 85 C
     - -14.1
     - -13.5
     - -14.9
     - at most -7
     - ac bench
   * - mu with the mixer load on rf_out, 0.1 to 20 GHz, over the inductance grid and both gain modes, least over -20, 27 and 85 C
     - 1.035
     - 1.030
     - 1.041
     - at least 1
     - stab bench (row judged at each corner's own temperature)

At tt, 27 C the gain with the package is 13.06 dB at its worst code, 0.18 dB
under the bare die's 13.25 dB. These rows run at three codes inside the ac
and stab decks' loops, and the specification's rows keep the bare die's
figures. On the package the production search writes code 16 at tt, as on
the bare die, at 4.92 dBm with slopes 3.41 / 3.10, which is also the best
valid code of a package code sweep at tt, and code 18 at ff_hot, one above
the bare die's 17, at 2.90 dBm with slopes 2.61 / 2.67 (`make
package-search`, the package search in doc/maps, extracted). Each of these
searches runs at the corner's own temperature and supply.

Production trim
---------------

The tester trims each part at 27 C with two tones at 2.430 and 2.450 GHz
from a 50 ohm source and reads the IM3 products at 2.410 and 2.470 GHz. The
IIP3 of a code is taken from the worse sideband, and every frame of the
search is written with sel 0 and the test pin released. A code counts only
where the IM3 slopes of both sidebands lie within 2.5 to 3.5. The procedure is:

#. Reset the part, which sets code 16 and sel 0.
#. Bracket the peak at -35 dBm per tone with a Fibonacci search over the 32
   codes, scoring each code by its single-power IIP3, in at most 6 codes.
#. Measure -35 and -30 dBm at the best code and its two neighbours. Each
   sideband's IIP3 is where its 1:1 and 3:1 lines through the two powers
   cross, and its IM3 slope is the rise of IM3 between the two powers over
   5 dB. The code's IIP3 is the worse sideband's.
#. Keep only codes whose slopes on both sidebands lie within 2.5 to 3.5. If
   an end code is outside, widen past it (to a code already bracketed if
   either side has one, otherwise one code further out), and step back in
   from each valid code found that way, the one with the higher IIP3 first,
   before widening further.
#. Stop at 10 codes in all, and write the valid code with the highest IIP3.
   A part with no valid code fails the trim.

The slope test is needed because the code with the least IM3 at one power
can sit where the fifth-order term cancels the third, with a slope of 0.1
to 1.3 (design review, case R3). At the fast, hot, low-supply crossing
every code measured from 17 to 25 had slopes under 2.5, and the search
wrote code 15 at 1.91 dBm (slopes 2.60 / 2.55), the best valid code of
those measured there (crossing run, iip3 bench at ff, 85 C, 1.62 V, low RC,
extracted).

On the simulated tester each frame passes through the register RTL in
Icarus and sets the DAC inputs of an ngspice two-tone run, and the levels
come from a coherent 100 ns window after 20 ns of settling. At tt the
search measured 10 codes and wrote code 16, at 4.61 dBm with slopes of
3.42 and 3.21 on the lower and upper sidebands (iip3 bench, tt,
extracted).

The held rows of the Performance table follow a part trimmed once. The
iip3 bench runs the search at 27 C with the corner's own process, supply
and RC (1.8 V at tt, 1.62 V at ss_cold and 1.98 V at ff_hot), holds the code
it writes at -20 and 85 C at the same supply, and takes the held figure from
the end with the lower valid IIP3. At ff_hot that search writes code 11
(iip3 bench, held figures, ff_hot, extracted).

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
passives stay as they are. One two-tone run at code 15 then took 12 to
19 s against 32 to 41 s on transistors (model bench, signoff run in CI,
wall time with many other runs beside it).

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
     - -5.06
     - -5.71
     - 13.25 / 13.07
     - -22.70 / -22.27
     - 2.99 / 3.17
   * - tt
     - 15
     - 4.94
     - 4.25
     - 14.90 / 14.72
     - -17.22 / -17.20
     - 2.42 / 2.60
   * - tt
     - 31
     - 0.91
     - 2.22
     - 15.81 / 15.64
     - -14.29 / -14.29
     - 2.14 / 2.30
   * - ss_cold
     - 0
     - -6.29
     - -6.80
     - 13.47 / 13.31
     - -19.37 / -19.29
     - 2.49 / 2.66
   * - ss_cold
     - 15
     - 1.17
     - 0.49
     - 15.07 / 14.92
     - -15.09 / -15.18
     - 2.02 / 2.18
   * - ss_cold
     - 31
     - 1.08
     - 2.47
     - 15.95 / 15.81
     - -12.73 / -12.81
     - 1.79 / 1.92
   * - ff_hot
     - 0
     - -4.29
     - -4.93
     - 12.91 / 12.71
     - -27.46 / -25.98
     - 3.61 / 3.79
   * - ff_hot
     - 15
     - 4.65
     - 4.54
     - 14.65 / 14.43
     - -20.44 / -20.12
     - 2.93 / 3.11
   * - ff_hot
     - 31
     - 0.22
     - 1.12
     - 15.61 / 15.40
     - -16.51 / -16.32
     - 2.58 / 2.76

Gain, S11 and NF are at 2.44 GHz at the corner's own temperature, from the
model bench (extracted blocks for the transistors). The model is within
1.5 dB at the three codes, but its peak is not where the transistors' is.
At tt its curve has one maximum, at code 19 (+7.29 dBm, with IM3 slopes
outside the valid range), and its best valid code is 22 (+4.89 dBm, trim
bench), while the transistors' code sweep peaks at code 15 (+4.94 dBm, also
outside) and has its best valid code at 16 (+4.61 dBm) (`make code-sweep`),
so a code trimmed on the model would be about four codes high on silicon. The model serves the trim row, which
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
high impedance. A load on the pin moves the reading by more than the
14.9 kohm alone would give, because the transmission gate and vb's own
source resistance add to it, and the load also moves the core's bias.

sel 2 reads the copy current, a twentieth of the core current. The tester
forces atest at vdd and measures the current into the pin. The force sits
at vdd because the copy's drain must match the core drain, which Ld holds
at vdd. At a force of 1.2 V the drain voltage of M1 moves the reading by
2 to 10% (design review, case R2). Twenty times the copy current came
within 0.59% of the core current at tt and within 2.08% at every corner and
temperature (testpin bench, extracted).

Before any change of test mode the tester writes sel 0 and releases its
force. A frame that selects vb while the pin is still forced at vdd drives
the force into the bias node through the 14.9 kohm, and the core current
rose to 4.7 mA at code 31 (testpin bench, tt, extracted).

Performance
-----------

The figures below come from the sign-off run of signoff/thetalin.toml in
CI and from `signoff sim signoff/thetalin.toml BENCH --corner CORNER` of the
same benches, with lna_core, lna_replica, lna_dac and lna_gainstep simulated
from their extracted layouts (capacitance only) and the test multiplexer on its
schematic with estimated wire loads. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -20 C, high resistance and capacitance) and ff_hot (ff,
1.98 V, 85 C, low resistance and capacitance). The ac, stab and testpin
benches also run each process corner at -20, 27 and 85 C. Small-signal rows
take the worst of all 32 codes, and the iip3 rows the code that the
production search wrote at the corner's own temperature and supply. A cell
marked "not recorded" has no run behind it yet.

The benches of the whole part load rf_out with the mixer of
benches/mixer_load.spice, two 20/0.15 um nfet_01v8 switches held at one LO
phase (one gate at 1.8 V and one at 0 V), each into 200 ohm of res_high_po.
mu is taken from the antenna port to rf_out with this load in parallel with
the 50 ohm of port 2. Other loads on rf_out, such as another mixer, a probe
or a test buffer, are not covered by the stability figures.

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
     - 13.25
     - 12.01 (ss, 85 C)
     - 13.87
     - at least 10
     - ac bench, every corner
   * - Gain at the trimmed code 16 (dB)
     - 14.98
     - not recorded
     - not recorded
     - at most 14 (plan, open)
     - ac bench, tt
   * - Noise figure, 2.44 GHz, worst code (dB)
     - 2.99
     - 2.26
     - 4.02 (ss, 85 C)
     - at most 4.5 (3.0 stretch, met at tt)
     - ac bench, every corner
   * - S11, 2.40 to 2.48 GHz, worst code (dB)
     - -14.3
     - -16.3
     - -12.6 (ss, -20 C)
     - at most -7
     - ac bench, every corner
   * - Stability, mu over 0.1 to 20 GHz, with the mixer load on rf_out
     - 1.035
     - 1.030 (ss, 85 C)
     - 1.044
     - at least 1
     - stab bench, every corner
   * - Trimmed code, searched at the corner's own temperature and supply
     - 16
     - 16 (tt)
     - 20 (ss_cold)
     - 1 to 30
     - iip3 bench, tt, ss_cold, ff_hot (17)
   * - IIP3 at the trimmed code (dBm)
     - 4.61
     - 1.93 (ss_cold)
     - 4.61 (tt)
     - at least -12, -10 at tt (-5 stretch)
     - iip3 bench, tt, ss_cold, ff_hot (3.35)
   * - IM3 slopes at the trimmed code, lower / upper sideband (dB/dB)
     - 3.42 / 3.21
     - 2.50 / 2.58 (ff_hot)
     - 3.42 / 3.21 (tt)
     - 2.5 to 3.5, both
     - iip3 bench, tt, ss_cold (3.09 / 2.99), ff_hot
   * - Supply power at the trimmed code (mW)
     - 5.98
     - tt only
     - tt only
     - at most 12, at tt
     - iip3 bench, tt
   * - IIP3, code trimmed at 27 C and the corner's own supply, held at -20 and 85 C (dBm)
     - 0.18 (-20 C end)
     - 0.16 (ff_hot, -20 C)
     - 1.32 (ss_cold, -20 C)
     - at least -12
     - iip3 bench, held figures, every corner
   * - IM3 slope of the held code at the end that sets its figure, sideband farthest from 3 (dB/dB)
     - 2.88 (-20 C)
     - 2.87 (ff_hot, -20 C)
     - 2.90 (ss_cold, -20 C)
     - 2.5 to 3.5
     - iip3 bench, held figures, every corner
   * - Test-pin error, 20 times the copy against the core (%)
     - 0.60
     - 0.10
     - 2.09 (ss, 85 C)
     - at most 5
     - testpin bench, every corner
   * - Test-pin error, sigma of 20 mismatch samples (%)
     - 3.36
     - 2.84 (ff)
     - 3.90 (ss)
     - reported
     - testpin bench, every corner (ss and ff from the samples' run logs)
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
     - 57.2
     - 55.0 (ss)
     - 67.1
     - at least 1
     - testpin bench, every corner
   * - Replica stack top at code 31 (V)
     - 0.88
     - 0.73
     - 1.01 (ss, -20 C, 1.62 V)
     - at most 1.25
     - testpin bench, every corner
   * - Whole circuit, code 1 over the serial port while asleep, gain 2 us after wake-up (dB)
     - 13.36
     - 13.08 (ff_hot)
     - 13.53 (ss_cold)
     - at least 10
     - chip bench, every corner
   * - Model IIP3 against transistors, worst of codes 0, 15 and 31 (dB)
     - 1.31
     - 0.90 (ff_hot)
     - 1.39 (ss_cold)
     - at most 1.5
     - model bench, every corner
   * - IIP3 at the procedure's code below the best of all 32 codes, model (dB)
     - 0
     - 0 (tt)
     - 0.027 (ss_cold)
     - at most 1.0
     - trim bench, every corner
   * - Register routing violations after the stock flow
     - 0
     - 
     - 
     - 0
     - flow bench
   * - Register worst setup slack, slow and fast, 5% derate (ns)
     - 7.85
     - 
     - 
     - at least 0
     - flow bench
   * - Register worst hold slack, slow and fast, 5% derate (ns)
     - 0.196
     - 
     - 
     - at least 0
     - flow bench
   * - Register testbench on the routed netlist, failed or unknown outputs
     - 0
     - 
     - 
     - 0
     - flow bench
   * - Register leakage at ff, 100 C, 1.95 V (uA)
     - 0.481
     - 
     - 
     - at most 0.5
     - flow bench
   * - Pin current with en low (uA)
     - 0.011
     - 0.008 (ss, -20 C)
     - 0.239 (ff, 85 C)
     - at most 0.5
     - powerdown bench, every corner
   * - Wake-up to 1% of core current, code 31 (us)
     - 1.24
     - 1.04 (ff, 85 C)
     - 1.49 (ss, -20 C)
     - at most 2
     - powerdown bench, every corner
   * - Wake-up to the gain within 0.5 dB, code 31 (us)
     - 1.0
     - 0.8 (ff, 85 C)
     - 1.2 (ss)
     - at most 2
     - wakeup bench, every corner

At ff_hot the held code's 85 C end has IM3 slopes of 1.96 / 1.69, outside
2.5 to 3.5, so it gives no valid intercept, and its IM3 relative to the
tones lies below the -20 C end's at both -35 and -30 dBm. The held rows
therefore take the -20 C end there (iip3 bench, held figures, ff_hot,
extracted).

The gain at the trimmed code is over the 14 dB that the plan set to hold the
swing at the off mixer switch. At the fast, hot, high-resistance crossing
the search wrote code 7, where two -30 dBm tones give -8.6 dBm per tone at
rf_out, at 5.24 dBm with IM3 slopes of 2.68 and 2.86 (crossing run, iip3
bench, extracted, lg low). The row stays open.

Curves at tt
------------

The curves in this section come from `make datasheet`, one run at tt
(1.8 V) with plain ngspice on the extracted core, replica, DAC and gain step
and the schematic of the rest. The small-signal deck (datasheet_ac bench) gets the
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
     - 13.25
     - 12.82 to 13.65
     - 2.99
     - -20.9
     - 15.34 dB at 2.10 and 2.12 GHz
   * - 15
     - 14.90
     - 14.49 to 15.30
     - 2.42
     - -17.0
     - 17.12 dB at 2.08 GHz
   * - 31
     - 15.81
     - 15.41 to 16.20
     - 2.14
     - -14.3
     - 18.16 dB at 2.06 GHz

The gain peaks near 2.08 GHz, set by the load, and the band lies on the
falling side of the response. At code 15 the gain drops by 0.8 dB from 2.40
to 2.48 GHz and is 2.6 dB under its peak at 2.48 GHz. The noise figure is
lowest near 2.04 to 2.08 GHz (2.27 dB at code 15) (datasheet_ac bench, tt,
extracted).

.. figure:: images/datasheet_gain_modes.png
   :width: 90%

   Gain and S11 in both modes at code 16, the code written at tt
   (datasheet_ac bench, tt, 27 C, extracted).

At 2.44 GHz and code 16 the gain is 14.98 dB with lg low and -2.45 dB with
lg high, and S11 is -17.0 and -17.4 dB (datasheet_ac bench, tt, extracted).

.. figure:: images/datasheet_intercept.png
   :width: 90%

   Fundamental and IM3 per tone against input power at code 16, with the
   1:1 and 3:1 lines through the -35 dBm points (power_sweep bench, tt,
   27 C, extracted).

The output levels are per tone at rf_out, referred to 50 ohm, and the input
is the available power of each tone. At -35 dBm the 1:1 and 3:1 lines of
the worse (upper) sideband cross at +4.9 dBm in and +25.8 dBm out. The -35
and -30 dBm points give +4.61 dBm with slopes of 3.42 and 3.21 on the lower
and upper sidebands, as the code sweep does at tt. From -35 to -27.5 dBm
both IM3 products stay within 2 dB of the 3:1 line. Above -25 dBm the IM3
rises faster (4.8 dB/dB for the lower product from -22.5 to -20 dBm), and
the supply current climbs from 3.30 mA at -35 dBm to 3.98 mA at -20 dBm.

Below -35 dBm the IM3 points leave the line and flatten near -115 dBm at
-45 and -42.5 dBm, while the guard bins read 9 to 15 dB lower. The
transient's IM3 floor in this setup is therefore near -115 dBm, about 20 dB
under the -35 dBm point that the trim uses (power_sweep bench, tt,
extracted).

.. figure:: images/datasheet_iip3_temperature.png
   :width: 90%

   IIP3 and IM3 slopes of code 16 held from -20 to 85 C, from -35 and
   -30 dBm per tone, worse sideband (held_sweep bench, tt, extracted).

The held sweep keeps code 16, the code that the search writes at tt and
27 C, and measures both powers at five temperatures.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - IIP3 (dBm)
     - IM3 slopes, lower / upper (dB/dB)
     - Worse sideband
     - Valid
   * - -20
     - 0.18
     - 2.92 / 2.88
     - upper
     - yes
   * - 0
     - 1.73
     - 3.03 / 2.95
     - upper
     - yes
   * - 27
     - 4.61
     - 3.42 / 3.21
     - upper
     - yes
   * - 50
     - 7.42
     - 4.10 / 4.79
     - lower
     - no
   * - 85
     - 4.08
     - 2.73 / 2.68
     - lower
     - yes

At 50 C both slopes lie outside the 2.5 to 3.5 that the trim accepts, so
the 7.42 dBm there is not a valid intercept. The iip3 bench's held figures
come from the ends of the range alone, and at -20 C this sweep gives the same
0.18 dBm as that bench at tt (held_sweep bench, tt, extracted).

Layout
------

The four drawn blocks are shown below as written by `make images` from the
GDS of `make layout`.

.. figure:: images/lna_core.png
   :width: 70%

   lna_core, 85.2 by 54.6 um.

.. figure:: images/lna_replica.png
   :width: 50%

   lna_replica, 38.9 by 25.1 um.

.. figure:: images/lna_dac.png
   :width: 50%

   lna_dac, 147.8 by 232.7 um.

.. figure:: images/lna_gainstep.png
   :width: 50%

   lna_gainstep, 18.8 by 16.6 um.
