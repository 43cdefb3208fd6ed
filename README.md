# thetalin

thetalin is a 2.44 GHz low-noise amplifier for a Bluetooth Low Energy receiver on SKY130. It is an inductively degenerated cascode whose gate bias comes from a 1:20 replica fed by a 5-bit current DAC. In production the DAC code is trimmed to the measured IIP3 peak over a three-wire test register, and an analog test pin reads the replica gate voltage or a twentieth of the core current.

```
                              VDD ─ Ld ─┐
 antenna ── rf_in ─ Cin ─ Lg ─ g ──[ lna_core ]── d ─ Cout ── rf_out ──> mixer switches
                               │        │  │
                               RB       s  cas
                               │        Ls  │
 iref ─>[ lna_dac ]── top ─>[ lna_replica ]─┘
           ^ trim[4:0]           │ vb   │ icopy
                                 └──>[ lna_testmux ]── atest
                                         ^ ven, ien
 sclk sdata sle rst_n te ─>[ thetalin_serial ]──> trim[4:0] ven ien
```

## Results

Every figure below comes from `signoff run signoff/thetalin.toml` on the schematic netlists with estimated wire loads. No block is drawn yet. Small-signal rows take the worst of all 32 codes, and the iip3 rows are taken at the code that the production search wrote.

| Figure | tt, 27 C | Worst over corners and temperatures | Limit | Bench |
|---|---:|---:|---|---|
| Gain, source EMF to rf_out, 2.44 GHz (dB) | 11.61 | 10.69 (ff, 85 C) | at least 10 | ac |
| Noise figure (dB) | 2.64 | 3.46 (ss, 85 C) | at most 4.5 (3.0 stretch) | ac |
| S11, 2.40 to 2.48 GHz (dB) | -21.7 | -19.7 (ss, -20 C) | at most -7 | ac |
| Stability, mu over 0.1 to 20 GHz | 1.23 | 1.21 (ss, 85 C) | at least 1 | stab |
| Trimmed code | 31 | 31 at every corner | | iip3 |
| IIP3 at the trimmed code (dBm) | 2.03 | 1.93 (ss) | at least -12, -10 at tt (-5 stretch) | iip3 |
| IM3 slope (dB/dB) | 2.97 | 2.77 (ff) | 2.5 to 3.5 | iip3 |
| Power at the trimmed code (mW) | 8.07 | | at most 12, at tt | iip3 |
| IIP3, code trimmed at 27 C, held at -20 and 85 C (dBm) | 1.61 | 1.61 (tt) | at least -12 | iip3held |
| Test-pin error, 20 times the copy against the core (%) | 0.50 | 2.81 (ss, 85 C) | at most 5 | testpin |
| Test-pin error, sigma of 20 mismatch samples (%) | 2.53 | | reported | testpin |
| Whole circuit, code 1 written over the serial port, gain (dB) | 11.74 | 10.84 (ff) | at least 10 | chip |

The core current runs from 2.10 mA at code 0 through 3.10 mA at code 15 to 4.15 mA at code 31 (testpin, tt, 27 C). The replica stack top at code 31 is 1.13 V at ss, -20 C and 1.62 V, against 1.25 V for the DAC's headroom (project row stack_top, testpin, ss_cold, schematic). The figures still open, the blocks not drawn and the parts not built are listed in `signoff/pending`, which CI prints.

## Blocks

| Block | File | Contents |
|---|---|---|
| `lna_core` | `spice/lna_core.spice` | M1, nfet_01v8_lvt 480/0.15 um in 120 fingers, under a native nfet_03v3_nvt cascode of 480/0.8 um |
| `lna_replica` | `spice/lna_replica.spice` | M1r and M2r at a twentieth of the core in fingers, the test copy M1c and M2c, and 26 ohm source resistors |
| `lna_dac` | `spice/lna_dac.spice`, typed out by `spice/lna_dac.py` | 20 uA reference, 1:5 mirror, PMOS diode of 31 units, base of 31 units and gate-switched bits of 1 to 16 units |
| `lna_testmux` | `spice/lna_testmux.spice` | Two transmission gates, vb through 14.9 kohm of res_high_po |
| `ind_q10` | `spice/ind_q10.spice` | Lumped inductor of Q 10 at 2.44 GHz, used for Lg (6.0 nH), Ls (0.8 nH) and Ld (6.3 nH) |
| `thetalin` | `spice/thetalin.spice` | Analog top level with Cin, Cout, RB and the bypass capacitors (kit devices) |
| `thetalin_serial` | `rtl/thetalin_serial.sv` | Three-wire register, 8-bit frame |

Estimated wire loads live in `spice/wires/`, one file per block, and are instantiated at the top level until the block is drawn.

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
| vdd, vss | supply | 1.62 to 1.98 V |

## Serial register

Data shifts in MSB first on each rising sclk edge while sle is low, and the rising edge of sle copies the frame to the outputs. The copy happens only for exactly 8 sclk edges with bit 7 clear, so a slipped frame changes nothing. Reset sets trim to 16 and sel to 0.

| Bits | Field | Meaning |
|---|---|---|
| 7 | reserved | Must be 0 |
| 6:5 | sel | 0 off, 1 vb on atest, 2 copy current on atest, 3 off |
| 4:0 | trim | DAC code, core current 2.1 + 0.066 mA per code at tt |

ven is te and sel 1, ien is te and sel 2. The tester writes sel 0 and releases its force before every change of test mode.

## Production trim

`thetalin/search.py` brackets the IIP3 peak at -35 dBm per tone in at most six codes, then measures -35 and -30 dBm at the best code and its neighbours and writes the highest IIP3 whose IM3 slope lies within 2.5 to 3.5. It measures at most ten codes. `thetalin/measure.py` takes the tones and IM3 products from a coherent 100 ns window and extrapolates the 1:1 and 3:1 lines to their intercept, reporting the worse sideband. On the simulated tester (`thetalin/iip3_bench.py`) each frame passes through the register RTL in Icarus and sets the DAC inputs of the ngspice two-tone run.

## Setup

The project needs ngspice 45, Icarus Verilog, Python 3 with numpy and pytest, the SKY130 PDK under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. While items stand in `signoff/pending`, the run ends SIGNOFF OPEN.

```
make        # register images, then the production trim and IIP3 at typical, printed as a table
make test   # pytest, the Icarus register test, then signoff run on every configuration in signoff/
```

`.ci/run` installs what is missing, builds a Python environment from `requirements.txt` and runs `make test`. One bench at one corner runs with `signoff sim signoff/thetalin.toml BENCH --corner tt`.

## Documents

`doc/design_review.rst` keeps the cases found in the plan and the run that covers each. `doc/crossings.rst` gives the one-off runs at the corners where the specification's ranges cross. `doc/notes/` holds a short note for each design failure met, with its cause and fix.
