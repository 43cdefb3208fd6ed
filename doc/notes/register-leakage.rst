Register leakage over its budget
================================

The register stays powered while the amplifier sleeps, so its leakage
counts against the sleep current. OpenSTA's power report of the routed
register at the kit's fast, hot Liberty corner (ff, 100 C, 1.95 V) gave
1.736 uW of leakage with the stock flow settings, 0.890 uA against the
0.5 uA row. Of that, the clock tree took 0.58 uW (four clkbuf_16, ten
clkbuf_8 and nine delay buffers for hold on a 21-flop design), the flops
0.75 uW and the rest of the logic 0.41 uW.

Fix: the flow settings in flow/config.mk. The table gives the figure after
each group of changes, each from a run of the flow bench, and every run
kept zero routing violations and positive setup and hold slack at both
timing corners.

.. list-table::
   :header-rows: 1

   * - Change, added to the ones above
     - Leakage (uA)
   * - Stock settings
     - 0.890
   * - Clock tree buffers of clkbuf_1
     - 0.772
   * - No port buffers
     - 0.683
   * - Flops with an enable mapped onto scan flops (flow/dff_map.v), whose
       scan input replaces a separate mux2_1
     - 0.601
   * - Clock tree without dummy loads or latency balancing, with sclk and
       sle as its only roots
     - 0.528
   * - No half adders
     - 0.516
   * - No drives of 2 and up
     - 0.505
   * - Set flops as reset flops with inverted data, no plain inverters
       (inversions with clkinvlp_2)
     - 0.500
   * - nand and nor allowed up to drive 4
     - 0.497
   * - No timing-driven global placement, no non-inverting gates
     - 0.481

An area-driven ABC run raised the figure to 0.760 uA from 0.683 uA,
because it broke the multiplexers into nand gates, and was dropped. The
figure takes OpenSTA's default input activity. On the stock netlist,
input duties of 0.1 and 0.9 moved it by +1% and -3%. The mapping onto
scan flops is the project's own, so the flow bench runs the register's
testbench on the routed netlist with the kit's cell models as well (420
checks passed, flow_netlist row).
