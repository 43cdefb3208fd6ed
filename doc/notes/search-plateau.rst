Search stopped on a plateau at ff, 85 C, 1.62 V
===============================================

The crossing run at ff, 85 C, 1.62 V with low RC (crossing configuration,
iip3 bench, extracted blocks) first ended without a written code. Its IM3
at -35 dBm stayed within 0.5 dB from code 18 to 25, with IM3 slopes of 1.7
to 2.4 there, under the 2.5 that makes a code valid. The search kept
stepping one code at a time along that plateau and spent its ten codes
there before it found a valid one.

Cause: the search only stepped outward one code from an invalid edge, so a
broad invalid stretch used up its budget.

Fix: the search now widens past an invalid edge to a code it has already
bracketed, and then steps back in from the valid code it finds
(thetalin/search.py). The rerun of the same crossing wrote code 12, at
0.54 dBm with a slope of 2.70. The pytest case
test_broad_invalid_plateau_still_gives_a_valid_code in
tests/python/test_search.py keeps such a plateau in the suite.

With Ls at 0.75 nH the same crossing gave a plateau from code 16 up to the
top of the range, with the valid IIP3 rising up to code 15. The search then
jumped down to the bracketed code 12, found it valid, but widened upward
through codes 29 to 31 first and ran out of codes, so it wrote code 12 at
0.07 dBm while code 15 gives 1.73 dBm (crossing run, iip3 bench, and a run
of the code sweep on codes 13 to 19 at that corner). The search now widens
to a bracketed code on either side before it pays for a new one, and steps
in from a valid code it found by a jump before it widens any further. The
rerun wrote code 15. The pytest case
test_step_in_comes_before_widening_to_the_top keeps this plateau in the
suite. At tt the search had also written code 17 at 4.13 dBm while code 16
was never measured, because it stepped in from code 7 first and spent its
budget there (iip3 bench, tt, Ls 0.8 nH). It now starts from the valid code
with the higher IIP3, and test_step_in_starts_from_the_higher_valid_side
keeps that case.
