# thetalin

thetalin is a 2.44 GHz low-noise amplifier for a Bluetooth Low Energy receiver on SKY130. It is an inductively degenerated cascode whose gate bias comes from a 1:20 replica fed by a 5-bit current DAC. In production the DAC code is trimmed to the measured IIP3 peak over a three-wire test register, and an analog test pin reads the replica gate voltage or a twentieth of the core current.

```
                              VDD ─ Ld ─┐
 antenna ── rf_in ─ Cin ─ Lg ─ g ──[ lna_core ]── d ─ Cout1 ─ tap ─ Cout2 ── rf_out ──> mixer switches
                               │        │  │                  │
                               RB       s  cas        [ lna_gainstep ]<── lg
                               │        Ls  │
 iref ─>[ lna_dac ]── top ─>[ lna_replica ]─┘
           ^ trim[4:0], en       │ vb   │ icopy
                                 └──>[ lna_testmux ]── atest
                                         ^ ven, ien
 sclk sdata sle rst_n te ─>[ thetalin_serial ]──> trim[4:0] ven ien
```

## Results

Every figure below comes from `signoff run signoff/thetalin.toml`, the run that CI makes, with lna_core, lna_replica, lna_dac and lna_gainstep simulated from their extracted layouts (capacitance only) and the test multiplexer on its schematic with estimated wire loads. The specification asks for IIP3 on schematic transistors with estimated wire loads; these iip3 figures are on the extracted blocks instead. Small-signal rows take the worst of all 32 codes. The iip3 rows are taken at the code that the production search wrote at the corner's own temperature and supply (tt at 27 C and 1.8 V, ss_cold at -20 C and 1.62 V, ff_hot at 85 C and 1.98 V), which no shipped part undergoes. A shipped part keeps the code written at 27 C, and the held row follows that code.

| Figure | tt, 27 C | Worst over corners and temperatures | Limit | Bench |
|---|---:|---:|---|---|
| Gain, source EMF to rf_out, 2.44 GHz (dB) | 13.25 | 12.01 (ss, 85 C) | at least 10 | ac |
| Noise figure (dB) | 2.99 | 4.02 (ss, 85 C) | at most 4.5 (3.0 stretch, met at tt) | ac |
| S11, 2.40 to 2.48 GHz (dB) | -14.3 | -12.6 (ss, -20 C) | at most -7 | ac |
| Stability, mu over 0.1 to 20 GHz, with the mixer load on rf_out | 1.035 | 1.030 (ss, 85 C) | at least 1 | stab |
| Trimmed code, searched at the corner's own temperature and supply | 16 | 20 (ss), 17 (ff) | 1 to 30 (project row) | iip3 |
| IIP3 at the trimmed code (dBm) | 4.61 | 1.93 (ss) | at least -12, -10 at tt (-5 stretch) | iip3 |
| IM3 slopes at the trimmed code, lower / upper sideband (dB/dB); the row takes the one farthest from 3 | 3.42 / 3.21 | 3.09 / 2.99 (ss), 2.50 / 2.58 (ff) | 2.5 to 3.5, both | iip3 |
| Power at the trimmed code (mW) | 5.98 | | at most 12, at tt | iip3 |
| IIP3, code trimmed at 27 C and the corner's own supply, held at -20 and 85 C (dBm) | 0.18 | 0.16 (ff, -20 C) | at least -12 | iip3 |
| Test-pin error, 20 times the copy against the core (%) | 0.60 | 2.09 (ss, 85 C) | at most 5 | testpin |
| Test-pin error, sigma of 20 mismatch samples (%) | 3.36 | | reported | testpin |
| Core current at code 0 (mA) | 2.01 | 1.93 to 2.12 | 1.8 to 2.2 (project row) | testpin |
| Core current at code 31 (mA) | 3.97 | 3.83 to 4.15 | 3.6 to 4.4 (project row) | testpin |
| Smallest step between codes, 20 mismatch samples (uA) | 57.2 | 55.0 (ss) | at least 1 (project row) | testpin |
| Whole circuit, code 1 written over the serial port while asleep, gain 2 us after wake-up (dB) | 13.36 | 13.08 (ff) | at least 10 | chip |
| Model IIP3 against the transistors, worst of codes 0, 15 and 31 (dB) | 1.31 | 1.39 (ss) | at most 1.5 | model |
| Search on the model, IIP3 below the best of all 32 codes (dB) | 0 | 0.027 (ss) | at most 1 | trim |
| Register after the stock flow: routing violations | 0 | | 0 | flow |
| Register after the stock flow: worst setup / hold slack, slow and fast, 5% derate (ns) | 7.85 / 0.196 | | at least 0 | flow |
| Register after the stock flow: its testbench on the routed netlist, failed or unknown outputs | 0 | | 0 (project row) | flow |
| Register leakage, power report at ff, 100 C, 1.95 V (uA) | 0.481 | | at most 0.5 (project row) | flow |
| Pin current with en low, vdd, iref, atest and en (uA) | 0.011 | 0.239 (ff, 85 C) | at most 0.5 (project row) | powerdown |
| top and vb with en low (mV) | 0.011 and 0.007 | 0.015 and 0.009 (ss) | at most 10 (project rows) | powerdown |
| Wake-up, code 31, to 1% of core current (us) | 1.24 | 1.49 (ss, -20 C) | at most 2 (project row) | powerdown |
| Wake-up, code 31, to the gain within 0.5 dB (us) | 1.0 | 1.2 (ss) | at most 2 (project row) | wakeup |
| Core current 5 us after wake-up against before sleep, code 31 (%) | 0 | 0 | within 2 (project row) | powerdown |
| Test-pin current asleep, te high and the copy selected (uA) | 0.015 | 0.020 (ff) | at most 0.5 (project row) | chip |
| Gain with lg high, worst code (dB) | -1.36 | 0.35 (ss, 85 C) | at most 1.9 (project row) | ac |
| Step between the modes, least to most over codes (dB) | 17.2 to 17.8 | 14.6 (ss, 85 C) to 20.2 (ff, -20 C) | reported | ac |
| S11 with lg high (dB) | -13.9 | -12.8 (ff, -20 C) | at most -7 (project row) | ac |
| Stability with lg high, mu, with the mixer load on rf_out | 1.189 | 1.139 (ss, 85 C) | at least 1 (project row) | stab |
| Noise figure with lg high, worst code (dB) | 4.61 | 5.53 (tt, 85 C) | reported | ac |
| Compression at -10 dBm against -40 dBm, lg high, worst code (dB) | -0.40 | -0.34 (ff) | at most 1 (project row) | onetone |
| Peak at rf_out for -10 dBm, lg high, worst code (V) | 0.210 | 0.234 (ss) | at most 0.25 (project row) | onetone |
| High gain lost against the design before the low-gain mode, worst code (dB) | 0.071 | 0.104 (ss, 85 C) | at most 0.5 (project row) | modecost |
| lg toggled at code 16: gain within 0.5 dB of the new mode's (us) / core current moved (%) | 0.11 / -0.31 | | at most 1 / within 1, at tt (project rows) | modechange |
| Gain with the nominal package, antenna's EMF to rf_out, codes 0, 16 and 31 (dB) | 13.06 | 11.82 (ss, 85 C) | at least 10 (project row) | ac |
| Noise figure with the nominal package, codes 0, 16 and 31 (dB) | 2.97 | 3.99 (ss, 85 C) | at most 4.5 (project row) | ac |
| S11 with the nominal package, at the antenna's end of the rf_in inductance (dB) | -14.8 | -13.5 (ss, -20 C) | at most -7 (project row) | ac |
| Stability with the package, vss inductances 0 to 0.4 nH by vdd inductances 0.5 and 1.5 nH, codes 0, 16 and 31, both modes, mu with the mixer load on rf_out | 1.036 | 1.030 (ss, 85 C) | at least 1 (project row) | stab |

Every stability row takes mu from the antenna port to rf_out with the mixer load of `benches/mixer_load.spice` on rf_out, in parallel with the 50 ohm of port 2: two 20/0.15 um nfet_01v8 switches, one gate at 1.8 V and one at 0 V, each into 200 ohm of res_high_po. Other loads on rf_out, such as another mixer, a probe or a test buffer, are not covered by these rows.

For the held row the iip3 bench trims at 27 C with the corner's own process, supply and RC, and keeps that supply at -20 and 85 C. At ff_hot that code is 11, and its 85 C end has IM3 slopes of 1.96 / 1.69, outside 2.5 to 3.5, so it gives no valid intercept. Its IM3 relative to the tones there lies below the -20 C end's at both -35 and -30 dBm, and the held figure comes from the -20 C end (iip3 bench, held figures, ff_hot, extracted).

The model and trim rows run on the core's Verilog-A model, which each bench fits afresh at its corner from DC, .ac and .noise runs of the extracted core (see below). One two-tone run at code 15 took 32 to 41 s on the transistors and 12 to 19 s on the model (model bench, signoff run in CI, wall time with many other runs beside it), mostly because the DAC becomes its output current and admittance. At tt the model's curve has one maximum, at code 19 (+7.29 dBm, with IM3 slopes outside the valid range), and its best valid code is 22 (+4.89 dBm, trim bench), while the transistors' code sweep peaks at code 15 (+4.94 dBm, also outside) and has its best valid code at 16 (+4.61 dBm), so the model's peak lies about four codes high. At codes 0, 15 and 31 it stays within the 1.5 dB of the model_iip3 row at every corner, with 1.39 dB at ss_cold, a margin under the simulation's own accuracy.

The code sweep at tt on the extracted blocks (`make code-sweep`, doc/maps/code_sweep_tt.rst) puts the best valid code at 16, +4.61 dBm, 9.7 dB above code 0 and 3.7 dB above code 31. Codes 12 to 15 lie nearer the peak, but one sideband's IM3 slope there is above 3.5. The written code's slopes sit 0.08 inside the range at tt (3.42) and 0.004 at ff_hot (2.504, iip3 bench), the latter a margin under the simulation's own accuracy. The core current steps by 63 uA a code at tt, and its mismatch spread is 0.14 mA (testpin bench, sigma of 20 mismatch samples at code 15, tt), about 2.3 codes, so the peak sits more than six sigma from either end of the range. The replica stack top at code 31 is 1.01 V at ss, -20 C and 1.62 V, against 1.25 V for the DAC's headroom (project row stack_top). The gain at the trimmed code is 14.98 dB at tt (ac bench at code 16), over the plan's 14 dB ceiling, which stays in `signoff/pending` with the figures still open and the parts not built; CI prints that list.

## Blocks

| Block | File | Contents | Drawn |
|---|---|---|---|
| `lna_core` | `spice/lna_core.spice`, `layout/lna_core.tcl` | M1, nfet_01v8_lvt 400/0.15 um in 100 fingers, under a native nfet_03v3_nvt cascode of 20 devices of 80/0.65 um | 85.2 by 54.6 um |
| `lna_replica` | `spice/lna_replica.spice`, `layout/lna_replica.tcl` | M1r and M2r at a twentieth of the core in fingers, the test copy M1c and M2c, and 25 ohm source resistors, as one common-centroid group, with pull-downs on top and vb for power-down | 38.9 by 25.1 um |
| `lna_dac` | `spice/lna_dac.spice`, typed out by `spice/lna_dac.py`; `layout/lna_dac.tcl` | 20 uA reference behind an enable switch, 1:5 mirror, PMOS diode of 33 units, base of 31 units and gate-switched bits of 1 to 16 units, the PMOS units in a common-centroid array with a ring of dummies, and the power-down pulls with their inverter | 147.8 by 232.7 um |
| `lna_gainstep` | `spice/lna_gainstep.spice`, `layout/lna_gainstep.tcl` | Low-gain shunt, nfet_01v8 34/0.15 um in 8 fingers from the tap of Cout to vss, its gate behind 14.7 kohm, a 7:3 divider of res_high_po bars that holds the tap near 0.5 V with lg low, and a driver from lg, whose first stage is a NOR with sleep | 18.8 by 16.6 um |
| `lna_testmux` | `spice/lna_testmux.spice` | Two transmission gates, vb through 14.9 kohm of res_high_po | no |
| `ind_q10` | `spice/ind_q10.spice` | Lumped inductor of Q 10 at 2.44 GHz, used for Lg (6.8 nH), Ls (0.75 nH) and Ld (5.4 nH) | no |
| `thetalin` | `spice/thetalin.spice` | Analog top level with Cin, Cout as two 2.5 pF halves around the shunt's tap, RB (9.5 kohm), the 10 pF cascode gate bypass, the replica gate bypass and the supply decoupling, 10.8 pF beside 79 pF through 2 ohm (kit devices) | no |
| `thetalin_serial` | `rtl/thetalin_serial.sv`, `flow/` | Three-wire register, 8-bit frame, taken through the stock OpenROAD flow on sky130hd (21 flops, 60 by 60 um) with cell and clock-tree settings for low leakage | by the flow |
| core model | `model/volterra_fet.va`, `thetalin/core_model.py` | One device's drain current as its expansion in vgs, vds and vbs about the bias point, with its capacitances and drain noise; M1 and the cascode are one instance each | no |

The drawn blocks are Magic scripts built from the kit's device generators (`make layout` writes their GDS into build/layout). Each has a configuration of its own in `signoff/` (`lna_core.toml`, `lna_replica.toml`, `lna_dac.toml`, `lna_gainstep.toml`) with DRC, LVS and one row on the block alone, and `signoff/thetalin.toml` simulates their extracted netlists. The test multiplexer keeps its estimated wire loads in `spice/wires/`. The wiring between the drawn blocks, the inductors and the pads is not drawn and is in no netlist.

For the transient runs the Python benches (iip3, chip, wakeup, onetone, modechange and modecost) simplify each extracted block without changing its circuit (`spice/merge_fingers.py`). Parallel fingers become one instance with m, the private middle nodes of the DAC's identical cascoded units are joined so that those units merge as well, and parallel capacitors are summed. One two-tone run at tt (code 18, -30 dBm per tone, extracted blocks) took 299 s of CPU finger by finger, 60 s with the fingers merged alone and 11.3 s with the DAC's units merged too, and its tones and IM3 products agreed within 0.001 dB. The fingers keep nf=1, because the kit's ff and ss corners move a device with nf=100 by 6 to 8% against the same fingers apart. Mismatch is not simulated in these benches. The transistor two-tone runs and the testpin and stab decks select ngspice's KLU solver, which gave the same figures in 12 to 30% less CPU. The ac deck and the core model's runs (where KLU put the fundamental 15 dB low) keep the default solver.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| rf_in | in | Antenna side of Cin, 50 ohm source, 0 V DC |
| rf_out | out | Mixer switch input, 0 V DC |
| iref | in | 20 uA reference current into the pin |
| atest | inout | Analog test pin, vb into a high impedance or the copy current forced at vdd |
| sclk, sdata, sle | in | Serial clock up to 50 MHz, data, load enable |
| rst_n | in | Asynchronous reset, active low |
| te | in | Test enable, gates the multiplexer |
| en | in | Amplifier enable, low for power-down; the register keeps its contents |
| lg | in | Low gain, high for the low-gain mode (shunt on the tap of Cout) |
| vdd, vss | supply | 1.62 to 1.98 V; vss is the one ground, for the RF return, the bias and the logic |

## Serial register

Data shifts in MSB first on each rising sclk edge while sle is low, and the rising edge of sle copies the frame to the outputs. The copy happens only for exactly 8 sclk edges with bit 7 clear, so a slipped frame changes nothing. Reset sets trim to 16 and sel to 0.

| Bits | Field | Meaning |
|---|---|---|
| 7 | reserved | Must be 0 |
| 6:5 | sel | 0 off, 1 vb on atest, 2 copy current on atest, 3 off |
| 4:0 | trim | DAC code, core current 2.01 + 0.063 mA per code at tt |

ven is te and sel 1, ien is te and sel 2. The tester writes sel 0 and releases its force before every change of test mode.

## Power-down

With en low the DAC opens the path from iref with an nfet in series with its reference diode, holds its NMOS mirror's gates at vss and pulls its PMOS gates to vdd, and the replica pulls top and vb to vss, so the core's cascode gate is at 0 V. The register stays powered and keeps its contents, so the part wakes at the code it holds. The powerdown deck (`benches/powerdown.sp`) feeds iref from a pfet mirror that rises to its compliance (`benches/soc_reference.spice`), takes the pin currents from a transient after 10 us asleep and reads the wake-up of the core current at code 31, where the DAC's PMOS gate node is largest. The wakeup deck (`benches/wakeup.sp`) reads the gain of a -40 dBm tone every 100 ns after en rises. The chip bench powers up with en low and writes its frame with te high and the copy current selected while asleep. The register's leakage comes from the flow bench, which reads OpenSTA's power report of the routed register at the kit's fast, hot Liberty corner and runs the register's testbench on the routed netlist, because the flow maps the flops with an enable onto scan flops to save leakage.

## Low-gain mode

With lg high an nfet shunt of 34/0.15 um (`lna_gainstep`) ties the tap between the two 2.5 pF halves of Cout to vss, so a -10 dBm wanted signal stays under 0.25 V peak at the mixer input. M1's bias and the input network do not change, so the trimmed code holds. With lg low a divider from the driver holds the tap near 0.5 V, above the shunt's gate by more than the high-gain swing, because with the tap at 0 V the off shunt conducted on that swing and pulled the held IM3 slope at 85 C under 2.5. Ld went from 5.6 to 5.4 nH to give back the gain that the shunt's off capacitance took. The ac and stab decks run every code in both modes, the onetone deck (`benches/onetone.sp`) reads the compression and the peak at rf_out for a -10 dBm tone, the modechange deck (`benches/modechange.sp`) toggles lg at tt, and the modecost deck (`benches/modecost.sp`) sets the high gain beside that of the design before the mode (`spice/candidates/gainstep_none`). The comparison with current steering in the cascode is in `doc/maps/gainstep_candidates.rst`, and `doc/notes/gain-step.rst` tells how the shunt came to its form.

## Package

An SoC puts package inductance in series with every pin. `benches/package.spice` models the nominal package between the die and the board: 1 nH and 0.1 ohm of vdd inductance, 0.2 nH and 0.05 ohm of vss inductance, and at rf_in 150 fF of pad to the die's vss and 0.5 nH of inductance. The die carries its own supply decoupling beside Ld's supply end: 10.8 pF of MIM capacitor that holds Ld's end at ground at 2.44 GHz, and 79 pF through 2 ohm of res_generic_po that damps the package inductance's resonance with it (45,000 um2 of capacitor). Ls returns to vss with everything else; a separate RF return pin lost stability over the inductance grid (`make package-map`, `doc/maps/package.rst`, and `doc/notes/package.rst`). The ac deck runs codes 0, 16 and 31 in high gain with the nominal package inside its loop, and the stab deck the same codes in both modes over vss inductances of 0, 0.2 and 0.4 nH by vdd inductances of 0.5 and 1.5 nH; both decks keep the die's vss at node 0 and put the antenna and the supply behind the package inductances. At code 16, tt, with 1 nH of vdd inductance and the mixer load on rf_out, mu holds up to 0.7 nH of vss inductance (package map). On the package the production search writes code 16 at tt (4.92 dBm, slopes 3.41 / 3.10), the best valid code of a package code sweep, and code 18 at ff_hot (2.90 dBm, 2.61 / 2.67), against 17 on the bare die, each from a search at the corner's own temperature and supply (`make package-search`, `doc/maps/package_search.rst`). The planted fault leaves out the damping resistor, and the package stability row catches it (mu -1.63 at tt).

## Production trim

`thetalin/search.py` brackets the IIP3 peak at -35 dBm per tone in at most six codes, then measures -35 and -30 dBm at the best code and its neighbours. Where a code at the edge is not valid it widens past it, to a code already bracketed where there is one, and steps back in from each valid code found that way, the one with the higher IIP3 first, before it widens further. It writes the highest valid IIP3. It measures at most ten codes. A code is valid only where the IM3 slopes of both sidebands lie within 2.5 to 3.5, and its IIP3 is the worse sideband's. The im3_slope row takes the written code's slope farthest from 3, and the bench's log prints both. The same rule judges the trim row's best of all 32 codes, the model bench, the held bench, the code sweep and the maps. `thetalin/measure.py` takes the tones and IM3 products from a coherent 100 ns window and extrapolates the 1:1 and 3:1 lines of each sideband to their intercept. `thetalin/frame.py` turns a code and a test select into the register frame, for the search and for the two-tone deck alike. On the simulated tester (`thetalin/iip3_bench.py`) each frame passes through the register RTL in Icarus and sets the DAC inputs of the ngspice two-tone run.

## Core model

`model/volterra_fet.va` writes a device's drain current as equation 1 of the intermodulation linearity reference (section 3), the expansion in vgs and vds with its cross terms, carried to the fifth power of vgs and extended by the body terms, because neither device of the core has its source on its bulk. The model and trim benches build it per code and corner. They take each code's bias from the transistor op of DAC and replica, sweep the core alone about that point over twice the peak gate swing of two -30 dBm tones, and fit both devices by least squares. The capacitances and transcapacitances come from .ac runs of the core at 2.44 GHz, their slopes with vgs from .ac runs at neighbouring gate and cascode-gate bias, and the drain noise from a .noise run. In the top level the core becomes the two model devices and the DAC its output current and admittance at that code, while the replica, multiplexer and passives stay as they are. `doc/notes/model-fit.rst` records how the model came to this form.

## Setup

These must already be on the machine: ngspice 45, OpenVAF, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with its venv module, and the `signoff` command, which is the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. While items stand in `signoff/pending`, the run ends SIGNOFF OPEN.

```
make        # Python environment, register images, layouts, extracted netlists, then the production trim and IIP3 at typical
make test   # the same builds, pytest, the Icarus register test, then signoff run on every configuration in signoff/
```

Both commands first build the project's Python environment in `.venv` from `requirements.txt` (numpy, pytest, matplotlib), and build it again whenever that file is newer than the environment. Every Python step of the Makefile runs in it, and its `bin` folder comes first in the path, so the sign-off benches' `python3` is that environment too. The first build needs the Python package registry once.

`make` prints each two-tone point as it ends and runs the points that do not depend on each other four at a time (`THETALIN_PARALLEL_RUNS`, one ngspice thread each). In a fresh clone with an empty HOME and no terminal type, on 8 cores, `make` took 4 min 31 s (416 s of CPU, the Python environment included) and wrote code 16 at 4.61 dBm. `.ci/run` in another fresh clone, which runs `make rtl` and `make test`, ended SIGNOFF PASS on every configuration in 21 min 46 s and 136.4 CPU-minutes with the package rows and their planted fault, within the 150 CPU-minutes that CI allows. Later clean runs of the same benches on one machine took 157.6, 149.2 and 136.0 CPU-minutes, the first over those 150. The stab deck at tt, 27 C took 33.2 s of CPU after the first of them and 24.0 s after the last (standalone ngspice on the sign-off deck), so the machine's speed, and not the work, moved between them. Before the package rows, clean runs of the same work took 122.8 to 137.8 CPU-minutes, so runs on this machine spread by about 12%. It had taken up to 152.1 CPU-minutes before the gain step's divider moved to res_high_po and the transistor-only decks to the KLU solver (`doc/notes/ci-budget.rst`).

`.ci/run` installs the system packages that the two commands use (make, patch, Python's venv module) where they are missing, checks that the EDA tools are there and runs `make test`. One bench at one corner runs with `signoff sim signoff/thetalin.toml BENCH --corner tt` once `make venv rtl layout extracted` has built the Python environment, the register images (the chip bench needs them), the GDS and the extracted netlists, with `.venv/bin` on the path. Two runs of one bench at once need their own `--out` folders.

Longer records are make targets outside CI, and their reports are committed in `doc/maps/`:

```
make map-design_extracted   # IIP3 against core current, reference current scaled, drawn blocks extracted
make maps                   # the same for the design and each candidate in spice/candidates, schematic
make code-sweep             # two-tone IIP3 at all 32 codes, tt
make mode-candidates        # the low-gain arrangements side by side at tt, with their current maps
make package-map            # the RF return and the decoupling over the package's inductance grid, tt
make package-search         # the production search on the package model at tt and ff_hot, and a package code sweep at tt
make datasheet              # curves at tt and the model's 32-code sweep, then the datasheet plots
make flow-bench             # the register through the stock OpenROAD flow, as the flow bench runs it
```

## Documents

`doc/datasheet.rst` is the datasheet, with the plots of `doc/plots/datasheet_plots.py`. `doc/design_review.rst` keeps the cases found in the plan and the run that covers each. `doc/crossings.rst` gives the one-off runs at the corners where the specification's ranges cross (configuration `crossings/thetalin_crossings.toml`, outside CI). `doc/maps/` holds the current maps, the code sweeps, the comparison of the low-gain arrangements, the package map and the search on the package model. `doc/notes/` holds a short note for each design failure met, with its cause and fix, and `doc/images/` the pictures of the drawn blocks (`doc/plots/layout_png.py`).
