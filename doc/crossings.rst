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

All runs below are on the final sizes, with lna_core, lna_replica and
lna_dac simulated from their extracted layouts. The small-signal and
test-pin figures are the worst of -20, 27 and 85 C and of all 32 codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, high RC
     - ff, 85 C, 1.62 V, low RC
     - ff, 85 C, 1.98 V, high RC
     - Limit
   * - Gain, worst code (dB)
     - 11.91
     - 11.81
     - 14.14
     - at least 10
   * - Noise figure, worst code (dB)
     - 4.12
     - 3.93
     - 3.58
     - at most 4.5
   * - S11 (dB)
     - -12.1
     - -12.8
     - -12.9
     - at most -7
   * - Stability, mu
     - 1.030
     - 1.042
     - 1.029
     - at least 1
   * - Test-pin error (%)
     - 2.06
     - 1.03
     - 2.03
     - at most 5
   * - Stack top at code 31 (V)
     - 1.02
     - 0.84
     - 0.85
     - at most 1.25
   * - Core current at codes 0 and 31 (mA)
     - 1.93 and 3.83
     - 2.05 and 3.89
     - 2.15 and 4.23
     - 1.8 to 2.2 and 3.6 to 4.4
   * - Trimmed code
     - 18
     - 12
     - 9
     - 1 to 30
   * - IIP3 at the trimmed code (dBm)
     - 2.53
     - 0.54
     - 8.50
     - at least -12
   * - IM3 slope (dB/dB)
     - 3.14
     - 2.70
     - 3.29
     - 2.5 to 3.5

Every block keeps working at the crossings and every row holds. The fast,
hot, low-supply crossing first stopped the production search: its IM3 at
-35 dBm stayed within 0.5 dB from code 18 to 25 with slopes of 1.7 to 2.4,
and the search spent its ten codes on that plateau without a valid one
(no code written). The search now widens past an invalid edge to a code it
has already bracketed before it steps one code out, and then steps back in
from the valid code it finds. The rerun wrote code 12. A pytest case with
such a plateau keeps this in the test suite.

The fast, hot, high-resistance case is where the off mixer switch comes
closest to threshold. At code 9, two tones of -30 dBm give -8.6 dBm per tone at
rf_out, about 0.24 V peak for the pair, over the 0.18 V that the plan's 14 dB
gain ceiling was set for. The IM3 slope stays at 3.29 and the IIP3 at
8.50 dBm, so this run shows no cost from the switch.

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
     - 15, 5.68
     - -4.68
     - +1.00
     - code sweep (`make code-sweep`)
   * - ss_cold
     - 18, 2.53
     - -5.89
     - +1.12
     - ends bench
   * - ff_hot
     - 19, 2.22
     - -4.01
     - +0.25
     - ends bench

The ss, 1.62 V column comes from `signoff sim signoff/thetalin.toml` on the
ss_cold corner, and the other two from the crossing configuration.
