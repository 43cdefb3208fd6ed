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
