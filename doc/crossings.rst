Crossing runs
=============

The signoff corners pair slow devices with high resistance and capacitance
and fast devices with low. Before the corners close, each block's shortest
bench also runs once where the specification's ranges cross. These runs are
not part of CI. They use `signoff/crossings/thetalin_crossings.toml`, which
adds two corners to the project's configuration::

    signoff sim signoff/crossings/thetalin_crossings.toml iip3 \
        --corner ff_hot_high_rc -D run=hrc

The slow, cold and low-supply crossing (ss, -20 C, 1.62 V) is the signoff
ss_cold corner itself, so its figures come from the same benches.

All runs below are on the schematic netlists with estimated wire loads. The
small-signal and test-pin figures are the worst of -20, 27 and 85 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, high RC
     - ff, 85 C, 1.62 V, low RC
     - ff, 85 C, 1.98 V, high RC
     - Limit
   * - Gain, worst code (dB)
     - 11.00
     - 10.45
     - 11.29
     - at least 10
   * - Noise figure, worst code (dB)
     - 3.46
     - 3.34
     - 3.12
     - at most 4.5
   * - S11 (dB)
     - -19.7
     - -22.5
     - -21.9
     - at most -7
   * - Stability, mu
     - 1.21
     - 1.25
     - 1.21
     - at least 1
   * - Test-pin error (%)
     - 2.81
     - 1.91
     - 1.39
     - at most 5
   * - Stack top at code 31 (V)
     - 1.13
     - not run
     - not run
     - at most 1.25
   * - Trimmed code
     - 31
     - 31
     - 31
     -
   * - IIP3 at the trimmed code (dBm)
     - 1.93
     - 2.64
     - 2.15
     - at least -12
   * - IM3 slope (dB/dB)
     - 3.11
     - 2.83
     - 2.82
     - 2.5 to 3.5
   * - Power (mW)
     - 7.12
     - 7.23
     - 9.32
     - at most 12 at tt

Every block keeps working at the crossings and every row holds. The lowest
gain (10.45 dB) comes at fast devices, 85 C and 1.62 V, where the load
inductor's series resistance and the cascode's output conductance both cost
most. The stack top row was added after these runs and is measured in
the testpin bench at every signoff corner (1.13 V at ss, -20 C).

The fast, hot, high-resistance case is where the off mixer switch comes
closest to threshold. At code 31 two tones of -30 dBm give -9.9 dBm per tone
at rf_out, and the IM3 slope stays at 2.82, so the switch adds no visible
third-order term. The 14 dB ceiling on gain at the trimmed code, which was
set to keep the swing under 0.18 V peak, is still missed at tt (14.3 dB) and
stays on the pending list, but this run shows no IIP3 or slope cost from it.

The ss, 1.62 V column comes from `signoff sim signoff/thetalin.toml` on the
ss_cold corner for ac, stab and testpin, and from the iip3 bench of the CI
signoff run for the rest.
