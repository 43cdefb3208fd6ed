Crossing runs
=============

The signoff corners pair slow devices with high resistance and capacitance
and fast devices with low. Before the corners count as closed, each block's
shortest bench also runs once where the specification's ranges cross. These
runs are not part of CI. They use `crossings/thetalin_crossings.toml`, which
adds two corners to the project's configuration::

    signoff sim crossings/thetalin_crossings.toml iip3 \
        --corner ff_hot_high_rc --out build/signoff/x_iip3_ff_hot_high_rc

The slow, cold and low-supply crossing (ss, -20 C, 1.62 V) is the signoff
ss_cold corner itself, so its figures come from the same benches.

All runs below are on the design with Ls of 0.75 nH and Lg of 6.8 nH and
the power-down devices, with lna_core, lna_replica and lna_dac simulated
from their extracted layouts. The small-signal, test-pin and power-down
figures are the worst of -20, 27 and 85 C, and the small-signal and test-pin
figures the worst of all 32 codes. The power-down figures come from the
powerdown and wakeup benches. Every figure of the earlier rows came out within
one unit of its last digit of the run before the power-down devices were
added.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, high RC
     - ff, 85 C, 1.62 V, low RC
     - ff, 85 C, 1.98 V, high RC
     - Limit
   * - Gain, worst code (dB)
     - 12.11
     - 12.04
     - 14.37
     - at least 10
   * - Noise figure, worst code (dB)
     - 4.02
     - 3.81
     - 3.48
     - at most 4.5
   * - S11 (dB)
     - -12.6
     - -13.9
     - -14.1
     - at most -7
   * - Stability, mu
     - 1.030
     - 1.042
     - 1.029
     - at least 1
   * - Test-pin error (%)
     - 2.08
     - 0.85
     - 2.06
     - at most 5
   * - Stack top at code 31 (V)
     - 1.01
     - 0.84
     - 0.85
     - at most 1.25
   * - Core current at codes 0 and 31 (mA)
     - 1.93 and 3.83
     - 2.05 and 3.90
     - 2.15 and 4.24
     - 1.8 to 2.2 and 3.6 to 4.4
   * - Trimmed code
     - 21
     - 15
     - 8
     - 1 to 30
   * - IIP3 at the trimmed code (dBm)
     - 2.15
     - 1.73
     - 7.53
     - at least -12
   * - IM3 slopes, lower / upper sideband (dB/dB)
     - 3.08 / 2.97
     - 2.61 / 2.56
     - 2.71 / 3.26
     - 2.5 to 3.5
   * - Pin current with en low (uA)
     - 0.013
     - 0.134
     - 0.221
     - at most 0.5
   * - Wake-up to 1% of core current, code 31 (us)
     - 1.49
     - 1.10
     - 1.40
     - at most 2
   * - Wake-up to the gain within 0.5 dB, code 31 (us)
     - 1.2
     - 0.9
     - 1.1
     - at most 2

Every block keeps working at the crossings and every row holds. The fast,
hot, low-supply crossing is where the production search has the least room.
On the design with Ls of 0.8 nH its IM3 at -35 dBm stayed within 0.5 dB from
code 18 to 25 with slopes of 1.7 to 2.4, and the search first spent its ten
codes on that plateau without a valid one. The search now widens past an
invalid edge to a code it has already bracketed before it steps one code
out, and steps back in from a valid code it finds before it widens further.

On the present design every code from 16 to 31 that was measured there has
a slope under 2.5 on at least one sideband (codes 16 to 23, 25 and 28 to
31), while the valid IIP3 rises up to code 15. The search first wrote code
12 at 0.07 dBm, after it had spent codes 29 to 31 widening upward. With the
step in moved ahead of that widening it measured 12, 20, 25, 28, 23, 22, 21,
13, 14 and 15 and wrote code 15 at 1.73 dBm, the best valid code of those
measured (iip3 bench, and a run of the code sweep on codes 13 to 19 at the
same corner). A pytest case with such a plateau keeps this in the test
suite.

The fast, hot, high-resistance case is where the off mixer switch comes
closest to threshold. At code 8, two tones of -30 dBm give -8.45 dBm per
tone at rf_out, about 0.24 V peak for the pair, over the 0.18 V that the
plan's 14 dB gain ceiling was set for. The IM3 slopes stay at 2.71 and 3.26
and the IIP3 at 7.53 dBm, so this run shows no cost from the switch.

The crossing configuration also has an `ends` bench, which measures the
two-power IIP3 at codes 0 and 31 on the sign-off netlist of a corner. It
shows how far the trimmed code stands above both ends of the range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed code, IIP3 (dBm)
     - Code 0 (dBm)
     - Code 31 (dBm)
     - Run
   * - tt
     - 16, 4.99
     - -5.10
     - +0.99
     - code sweep (`make code-sweep`)
   * - ss_cold
     - 21, 2.15
     - -6.31
     - +1.22
     - ends bench
   * - ff_hot
     - 18, 2.90
     - -4.35
     - +0.21
     - ends bench

The ss, 1.62 V column comes from `signoff sim signoff/thetalin.toml` on the
ss_cold corner, and the other two from the crossing configuration.
