Package: the RF return and the supply decoupling
================================================

An SoC puts package inductance in series with every pin, and the design review found
that the landed design's gain and stability rested on them (R39, R40). The
package model, benches/package.spice, sits between the die's rf_in, vdd and
vss and the board: 1 nH and 0.1 ohm of vdd inductance, 0.2 nH and 0.05 ohm of vss
inductance, 150 fF of pad from rf_in to the die's vss and 0.5 nH of rf_in inductance.
The mixer load sits on the die's vss and the output is read against it.

Two arrangements were compared, each with the same decoupling on the die
(`make package-map`, the package map in doc/maps, tt, extracted blocks, inductance
grid of 0, 0.2 and 0.4 nH of vss by 0.5 and 1.5 nH of vdd, codes 0, 16 and
31, both gain modes):

- Ls on its own return pin vss_rf, with the replica, its copy and the
  bypasses of top and vb returned to the same pin and a 200 fF clamp to vss
  (spice/candidates/package_return). With the vss_rf inductance equal to the vss
  inductance, mu fell under 1 at 24 of the 36 grid points, worst -2.04 at code 31
  with lg high and inductances of 0.4 and 1.5 nH. With no inductance on vss_rf at all
  it still fell under 1 at 11 points (worst -1.70). The pad, the mixer and
  the decoupling stay on the die's vss and its inductance in both.
- One ground with the decoupling alone. mu stayed at its bare-die figure at
  every grid point (least 1.036), and the gain at code 16 with the nominal
  package was 14.80 dB against 14.77 dB for the split return.

We built the single ground. It needs no new pin, and the replica keeps its
common ground with the core, so the offset between grounds that R41
describes cannot arise. At code 16 with 1 nH of vdd inductance, mu held up to
0.7 nH of vss inductance with lg high and low, fell under 1 at 0.8 nH with lg
high (-1.58) and at 1 nH with lg low (-1.31).

The decoupling has two parts, kit MIM capacitors from vdd to vss beside
Ld's supply end. 10.8 pF (six 30 by 30 um units of cap_mim_m3_1) is -j6 ohm
at 2.44 GHz against Ld's 83 ohm. 79 pF (44 units) through 2 ohm of
res_generic_po damps the package inductance's resonance with the decoupling. The damping
resistor was swept in the map with the capacitors kept: 0.5 and 1 ohm left
mu under 1 at 14 and 6 grid points (worst -1.63 and -1.62, code 31, lg
high, 0.4 nH of vss and 0.5 nH of vdd inductance), 1.5 to 3 ohm held every point,
and 4 and 6 ohm failed again at 1 and 5 points. 2 ohm sits in the middle of
that window. The 50 units hold 45,000 um2 of capacitor, before the spacing
between units.

The ac and stab decks run the bare die with the package's inductances and pad set
near zero (1 fH, 1 uohm, 1e-21 F), and switch to the package inside their
loops at codes 0, 16 and 31. The first form of those decks put the die's
vss on its own node, joined to node 0 through the bare vss inductance. A resistor
there, of any value from 1e-9 to 1e-3 ohm, moved the bare gain at ss_cold,
85 C, code 0, from 12.008 to 11.983 dB, while an inductor or a 0 V source
in its place left it at 12.008 dB (the sign-off deck of that run, standalone
ngspice). We did not find the cause. The decks now keep the die's vss at
node 0 and put the antenna and the supply on a node of the board's ground
behind the vss inductance, as the two-tone deck with the package does. The bare
figures then came out as before the package: gain 13.246, 12.008 and
12.467 dB at tt 27 C, ss_cold 85 C and tt 85 C, NF 2.9904 dB at tt (ac
bench), mu 1.0353, 1.0298 and 1.0408 at tt, ss_cold 85 C and ff_hot 85 C
(stab bench), and the test-pin sigma 3.364% at tt (testpin bench, 20
samples). The decoupling sits across an ideal supply there, and it is last
in the top level's netlist, so the mismatch draws of every device above it
are unchanged. The IIP3 peak was remapped on the bare die after the change:
`make code-sweep` and `make map-design_extracted` wrote their reports
unchanged (best valid code 16 at +4.61 dBm, slopes 3.42 / 3.21; one maximum
over the reference scales).

With the decoupling's damping resistor left out (the planted fault), mu
with the package fell to -1.63 at tt (stab bench).
