CI over its CPU budget
======================

With the low-gain mode in place, two runs of `.ci/run` in fresh clones took
144.4 and 152.1 CPU-minutes against the 150 that CI allows. A later run of
`signoff run signoff/thetalin.toml` alone took 151.1 CPU-minutes here
(8796 s user, 269 s system, 21 min 15 s on 8 cores), and the other four
configurations took about 3 CPU-minutes together, so the budget was not
met at all.

We read each ngspice process's own CPU time from /proc every 2 s during that
run and summed them by bench. The largest were the planted trim fault
(1287 s, the trim bench rerun at every corner), the held IIP3 bench
(1121 s), the test-pin bench (at least 623 s), the chip bench (567 s) and
the wake-up bench (510 s). The sampler started a few minutes into the run,
so the benches that ran first (ac, stab, the first iip3 points) are not in
these figures.

Two causes were found by timing single runs on an otherwise idle machine.

- The gain step's tap divider was res_xhigh_po. Its body is a resistor
  whose value is an expression of the voltage across it, and that costs
  CPU at every time step. One two-tone run (code 16, -35 dBm, tt, the cells
  of the sign-off run) took 21.5 s on the transistors and 6.4 s on the
  core model with it, and 20.1 s and 4.5 s with res_high_po of the same
  values. The same device also made no noise in .noise (see the note on
  the low-gain mode). The divider is now res_high_po.
- The test-pin and stab decks solve the full extracted netlist finger by
  finger, where ngspice's default sparse solver is slow. With `.option klu`
  a test-pin run at tt, 27 C took 8.4 s against 11.7 s and a stab run
  16.8 s against 23.7 s, with every printed figure the same to the last
  digit. One transistor two-tone run took 15.7 s against 17.8 s, with the
  tones and IM3 the same within 1e-8 dB.

KLU is not used everywhere. The ac deck keeps the default solver: with KLU
for its .ac analyses and the default for its .noise, a run at tt, 27 C gave
the same figures and saved under 3% of its CPU. On the core model's two-tone run KLU gave a fundamental of -29.2 dBm
against -14.1 dBm with the default solver (code 16, -35 dBm, tt), so the
model runs keep the default solver, and a pytest case checks both decks'
solver. The wakeup, chip, onetone, modechange and powerdown decks hold a
small collapsed netlist. There KLU saved at most 7% (chip) and moved printed
figures of the wakeup, onetone and powerdown decks in their fourth to sixth
digit, so they keep the default solver too.

The resistors added to the gain step also changed the test-pin bench's
mismatch samples, although the gain step carries no current that the bench
reads. It stands before the DAC and the replica in the top level. With the
same deck, KLU or not, the sigma of the test-pin error over the 20
samples at tt went from 2.39% with the res_xhigh_po divider to 3.36% with
the res_high_po one (largest sample 9.8% and 15.1%). The row reports that
spread and sets no limit on it.

After both changes, `.ci/run` in a fresh clone with an empty HOME and TERM
unset took 18 min 51 s and 122.8 CPU-minutes (7103 s user, 266 s system),
with every configuration ending SIGNOFF PASS. A second fresh clone, whose
design differed only in comments, took 20 min 49 s and 137.6 CPU-minutes
(7960 s user, 298 s system) with the same figures, and a third 137.8
CPU-minutes, so runs of the same work on this machine spread by 12%.

At a corner at 27 C (tt) the held bench repeated the iip3 bench's search
exactly, so the held figures now come from the iip3 bench, which reuses its
own search there and runs a second one at 27 C only at the other corners.
The figures came out the same. The next clean run took 21 min 35 s and
137.6 CPU-minutes (7967 s user, 290 s system). Its per-process sums give
the benches that cost most. Against the first run above, the other
benches in it took up to 28% more CPU for the same work (onetone the same,
chip 28% more), while the iip3 bench with its held figures took 1599 s
against 1603 s for the two benches apart.

.. list-table::
   :header-rows: 1

   * - Bench (configuration thetalin)
     - CPU (s)
   * - iip3, with the held figures
     - 1599
   * - trim
     - 1038
   * - trim fault (dac_msb_lsb_swapped)
     - 1021
   * - chip
     - 634
   * - ac
     - 621
   * - wakeup
     - 511
   * - model
     - 382
   * - testpin
     - 332
   * - onetone
     - 295
   * - stab
     - 234

The package rows added three ac and noise runs at each of the ac deck's
temperatures and 36 sp runs at each of the stab deck's, and the planted
fault with the damping resistor left out reruns the stab deck at the three
corners. The stab deck at tt, 27 C took 23.5 s of CPU with the package grid
and 14.5 s without it (standalone ngspice on the sign-off deck). The next
clean run of `.ci/run` took 21 min 46 s and 136.4 CPU-minutes (7880 s
user, 306 s system), with every configuration ending SIGNOFF PASS.

Three later clean runs of `.ci/run` on one machine, whose benches were
the same and whose documents alone had changed, took 25 min 12 s and
157.6 CPU-minutes (9087 s user, 367 s system), 23 min 31 s and
149.2 CPU-minutes, and 21 min 29 s and 136.0 CPU-minutes, each with every
configuration ending SIGNOFF PASS and the same figures. The first is over
the 150 CPU-minutes that CI allows. The stab deck at tt, 27 C, taken from
a run's folder, took 33.2 s of CPU in standalone ngspice after the first
run and 24.0 s after the third, against the 23.5 s above, so the machine's
speed moved between the runs. No bench was cut for them.
