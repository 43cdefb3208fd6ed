Multi-finger devices in plain ngspice runs
==========================================

The two-tone runs of the Python benches started ngspice in a folder with
no .spiceinit, so the kit's HSPICE-compatible mode (`set ngbehavior=hsa`)
was off, while every sign-off deck runs with it. In that state a device with
nf above 1 does not match the same device drawn finger by finger. At code 31,
tt, the schematic core (M1 with nf=100) drew 4.53 mA at the replica's gate
voltage without the mode and 3.97 mA with it, and the extracted single-finger
replica gave the same gate voltage in both modes. The copy current, 197 uA,
was the same in every case, so the test-pin error read 12.9% instead of
0.6%.

Every Python run folder now gets a .spiceinit with the mode set
(`thetalin/twotone.py`), and the current maps were run again with it. The
landed design's peak moved from 8.20 to 8.17 mA and from +11.8 to +11.1 dBm
(`make map-landed`). A map reads the core current instead of computing it
from the code, so its current axis did not carry the error.
