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

All runs below are on the design with Ls of 0.75 nH, Lg of 6.8 nH, Ld of
5.4 nH, the power-down devices and the low-gain shunt on the tap of Cout
with its res_high_po tap divider,
with lna_core, lna_replica, lna_dac and lna_gainstep simulated from their
extracted layouts and lg low except in the low-gain rows. The small-signal,
test-pin, power-down and mode-cost figures are the worst of -20, 27 and
85 C, and the small-signal, test-pin and low-gain figures the worst of all
32 codes. The power-down figures come from the powerdown and wakeup
benches, the low-gain figures from the ac, stab, onetone and modecost
benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, high RC
     - ff, 85 C, 1.62 V, low RC
     - ff, 85 C, 1.98 V, high RC
     - Limit
   * - Gain, worst code (dB)
     - 12.01
     - 11.99
     - 14.31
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
     - 1.028
     - at least 1
   * - Test-pin error (%)
     - 2.09
     - 0.84
     - 2.07
     - at most 5
   * - Stack top at code 31 (V)
     - 1.01
     - 0.84
     - 0.85
     - at most 1.25
   * - Core current at codes 0 and 31 (mA)
     - 1.93 to 1.97 and 3.83 to 3.92
     - 1.99 to 2.05 and 3.90 to 4.01
     - 2.11 to 2.15 and 4.16 to 4.24
     - 1.8 to 2.2 and 3.6 to 4.4
   * - Trimmed code
     - 20
     - 15
     - 7
     - 1 to 30
   * - IIP3 at the trimmed code (dBm)
     - 1.93
     - 1.91
     - 5.24
     - at least -12
   * - IM3 slopes, lower / upper sideband (dB/dB)
     - 3.09 / 2.99
     - 2.60 / 2.55
     - 2.68 / 2.86
     - 2.5 to 3.5
   * - Pin current with en low (uA)
     - 0.014
     - 0.144
     - 0.239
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
   * - Gain with lg high, worst code (dB)
     - 0.35
     - -0.83
     - -0.97
     - at most 1.9
   * - S11 with lg high (dB)
     - -13.0
     - -13.2
     - -13.0
     - at most -7
   * - mu with lg high
     - 1.139
     - 1.187
     - 1.181
     - at least 1
   * - Compression at -10 dBm, lg high, worst code (dB)
     - -0.51
     - -0.49
     - -0.35
     - at most 1
   * - Peak at rf_out for -10 dBm, lg high, worst code (V)
     - 0.234
     - 0.224
     - 0.217
     - at most 0.25
   * - High gain lost against the design before the mode (dB)
     - 0.104
     - 0.054
     - 0.058
     - at most 0.5

Every block keeps working at the crossings and every row holds. The
noise-figure stretch row is specified at tt alone, and the crossing runs
print it as missed (3.48 and 3.81 dB against 3.0). The fast,
hot, low-supply crossing is where the production search has the least room.
On the design with Ls of 0.8 nH its IM3 at -35 dBm stayed within 0.5 dB from
code 18 to 25 with slopes of 1.7 to 2.4, and the search first spent its ten
codes on that plateau without a valid one. The search now widens past an
invalid edge to a code it has already bracketed before it steps one code
out, and steps back in from a valid code it finds before it widens further.

On the design before the low-gain mode every code from 16 to 31 that was
measured there had
a slope under 2.5 on at least one sideband (codes 16 to 23, 25 and 28 to
31), while the valid IIP3 rises up to code 15. The search first wrote code
12 at 0.07 dBm, after it had spent codes 29 to 31 widening upward. With the
step in moved ahead of that widening it measured 12, 20, 25, 28, 23, 22, 21,
13, 14 and 15 and wrote code 15 at 1.73 dBm, the best valid code of those
measured (iip3 bench, and a run of the code sweep on codes 13 to 19 at the
same corner). A pytest case with such a plateau keeps this in the test
suite. With the low-gain shunt in place it measured 12, 20, 25, 17, 22, 23,
21, 13, 14 and 15 and wrote code 15 at 1.93 dBm, slopes 2.59 / 2.54 (iip3
bench). With the divider in res_high_po it measured the same codes and
wrote code 15 at 1.91 dBm, slopes 2.60 / 2.55 (iip3 bench).

The fast, hot, high-resistance case is where the off mixer switch and the
off low-gain shunt come closest to threshold. There the search wrote code
7, where two -30 dBm tones give -8.62 dBm per tone at rf_out, about 0.23 V
peak for the pair. With lg low the IM3 slopes stay at 2.68 and 2.86 and
the IIP3 at 5.24 dBm (iip3 bench). The shunt's gate sits about 0.5 V below
its tap there, which is what keeps it off: with the tap at 0 V, like
rf_out, the held IM3 slope at 85 C fell to 2.40 at ff_hot (see the note on
the low-gain mode).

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
     - 16, 4.61
     - -5.06
     - +0.91
     - code sweep (`make code-sweep`)
   * - ss_cold
     - 20, 1.93
     - -6.29
     - +1.08
     - ends bench
   * - ff_hot
     - 17, 3.35
     - -4.29
     - +0.22
     - ends bench

The ss, 1.62 V column comes from `signoff sim signoff/thetalin.toml` on the
ss_cold corner, and the other two from the crossing configuration.
