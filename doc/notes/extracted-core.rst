Gain lost on the extracted core
===============================

The first extraction of the drawn core cost 2.8 dB of gain and 0.4 dB of
noise figure at tt against the schematic (ac bench, code 0, 27 C: 12.1 dB
and 3.13 dB against 14.9 dB and 2.74 dB). The estimated wire loads had put
30 fF on the drain. Magic found about 290 fF on d (128 fF to cas, 105 fF to
x, 54 fF to vss) and 330 fF on x, most of it between the 400 interleaved
fingers of the cascode, so it comes with the cascode's width and not with
the routing.

The drain capacitance detuned the load, and Ld went from 6.3 to 5.6 nH.
That gave back 0.9 dB at code 0 and made the IIP3 peak sharper and lower
in current: +4.4 dBm at 2.9 mA against +2.8 dBm at 3.3 mA with 6.3 nH
(`make map-design_extracted`, tt, -30 dBm per tone).

Collapsed fingers for the transient benches
-------------------------------------------

Magic extracts each finger as its own transistor. One two-tone run at tt
took 349 s of CPU with the core finger by finger and 68 s with the parallel
fingers collapsed into one instance each (code 12, -35 dBm, both runs side by
side on a loaded machine). The chip bench's 1.9 us transient did not finish
in its 30 minutes finger by finger.

A first version merged the fingers into 80 um devices with nf=20, as the
schematic draws them. At ff_hot that read 6% under the finger-by-finger
netlist and failed the testpin row (7.3%), because the kit's ff and ss
corners move a device with nf above 1 against the same fingers apart (an
lvt device of 100 fingers of 4 um at 0.6 V on the gate: 3.15 mA with nf=100,
3.35 mA as 100 fingers, at ff). The collapsed copy now keeps nf=1 and sets m
to the finger count, which gives the finger-by-finger current exactly
(`spice/merge_fingers.py`). The sign-off decks (ac, stab, testpin) simulate
the fingers as extracted. The iip3 and chip benches are command
benches and collapse their copy at run time. Copies made with m share one
mismatch draw, and none of those benches runs mismatch samples.
