Held slope row against the both-sideband rule
=============================================

Once a code counted only with both sidebands' IM3 slopes within 2.5 to 3.5,
the held bench first took its slope figure as the slope farthest from 3 over
both ends and both sidebands. A sign-off run with Ls at 0.65 nH then failed
im3_slope_held at every corner (0.385 at ss_cold, 1.80 at ff_hot, 2.489 at
tt), and the design with Ls of 0.8 nH failed it at tt (2.32, iip3held
bench). In each case the failing slopes sat at the 85 C end, where the held
code lay near a fifth-order null. At ss_cold with Ls at 0.65 nH, code 30
gave IM3 of -98.45 and -93.89 dBm at -35 and -30 dBm at 85 C, against
-86.21 and -71.43 dBm at -20 C (lower sideband).

Cause: an end whose slopes are out of range has no valid intercept, so its
IIP3 cannot set the held figure. Its IM3 relative to the tones, however,
was far lower than the other end's at both powers the specification uses.

Fix: the held figure is the lower valid end's (thetalin/iip3_bench.py). An
end with slopes out of range is set aside only where its IM3 relative to
the tones, worse sideband, lies below the figure end's at both -35 and
-30 dBm. The rule compares each end's single-power IIP3, which is that
relative level, and not the absolute IM3, because the gain moves by about
1.5 dB between -20 and 85 C. Otherwise, or
with no valid end, the slope row gets that end's slope and fails. The
sign-off run then met both held rows at every corner (0.33, 1.47 and
0.38 dBm at tt, ss_cold and ff_hot). Only the ss_cold 85 C end was set
aside (slopes 2.23 / 1.28). tests/python/test_iip3_held.py covers the three
cases.
