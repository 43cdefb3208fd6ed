"""Two-tone transient of the thetalin top level in ngspice."""

import importlib.util
import os
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path


from thetalin import frame, measure

ROOT = Path(__file__).resolve().parent.parent

# Leaf cells, which the sign-off netlist brings in its own (possibly
# extracted) form, so they are included only in a plain run
CELL_FILES = [
    ROOT / "spice" / "ind_q10.spice",
    ROOT / "spice" / "lna_core.spice",
    ROOT / "spice" / "lna_replica.spice",
    ROOT / "spice" / "lna_dac.spice",
    ROOT / "spice" / "lna_testmux.spice",
    ROOT / "spice" / "lna_gainstep.spice",
]

# Top level and the estimated wire loads of the block not drawn
INCLUDES = [
    ROOT / "spice" / "wires" / "lna_testmux_wires.spice",
    ROOT / "spice" / "thetalin.spice",
]

# Extracted netlists of the drawn blocks, written by make extracted
EXTRACTED = ROOT / "build" / "extracted"

# Nominal package between the die and the board, for the runs that ask for it
PACKAGE_MODEL = ROOT / "benches" / "package.spice"

# Bench load on rf_out, the mixer switch input
LOAD_INCLUDES = [ROOT / "benches" / "mixer_load.spice"]
LOAD_LINES = ["XMIX rf_out 0 mixer_load"]

# models of a plain run, below $PDK_ROOT
PLAIN_LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
PLAIN_CORNER = "tt"
PLAIN_VDD = 1.8

IREF_A = 20e-6
STOP_S = 120e-9
MAX_STEP_S = 4e-12
SOURCE_OHMS = 50.0
RELTOL = 1e-4
OUTPUT_NAME = "rf_out.txt"
DECK_NAME = "twotone.spice"

# ngspice reads .spiceinit from the folder it runs in. The kit's models need
# the HSPICE-compatible mode: without it a multi-finger device (nf above 1)
# drew 14% more current than the same device drawn finger by finger.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
LOG_NAME = "ngspice.log"


class SimulationError(Exception):
    """ngspice failed or left no usable output."""


@dataclass(frozen=True)
class TwoToneRun:
    waveform: measure.Waveform
    supply_current_a: float
    folder: Path


def run_name(code, pin_dbm, temperature=None):
    name = f"code{code:02d}_{'m' if pin_dbm < 0 else 'p'}{abs(pin_dbm):g}dbm"
    return name if temperature is None else f"{name}_{temperature:g}c"


def extracted_cells(cells):
    """Each cell's extracted netlist where one was built (collapsed fingers first), else the cell."""
    picked = []
    for path in cells:
        stem = Path(path).stem
        for own in (EXTRACTED / f"{stem}_merged.spice", EXTRACTED / f"{stem}.spice"):
            if own.is_file():
                picked.append(own)
                break
        else:
            picked.append(Path(path))
    return picked


def plain_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / PLAIN_LIBRARY
    if not path.is_file():
        raise SimulationError(f"no model library at {path}")
    return path


def signoff_setup():
    """Header, netlist and vdd from the sign-off environment, or the plain tt setup."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if value is not None and not Path(value).is_file():
            raise SimulationError(f"{name} names {value}, which does not exist")
    try:
        vdd = PLAIN_VDD if vdd is None else float(vdd)
    except ValueError:
        raise SimulationError(f"SIGNOFF_VDD is not a number: {vdd!r}") from None
    return header, netlist, vdd


def two_tone_deck(code, pin_dbm, vdd, header=None, netlist=None, sel=frame.SEL_OFF,
                  includes=None, load_includes=None, load_lines=None, output=OUTPUT_NAME,
                  temperature=None, iref_a=IREF_A, cell_files=None, probes=(), klu=False, package=False):
    """A two-tone deck; with package, the nominal package model sits between the die and the board.

    The die's vss is then node 0, so the register levels, the mixer load and
    v(rf_out) stay on the die's ground, and the board's ground is node board.
    """
    includes = INCLUDES if includes is None else includes
    cell_files = CELL_FILES if cell_files is None else cell_files
    load_includes = LOAD_INCLUDES if load_includes is None else load_includes
    load_lines = LOAD_LINES if load_lines is None else load_lines
    emf = measure.emf_amplitude(pin_dbm, SOURCE_OHMS)
    levels = frame.output_levels(code, sel)
    low_hz, high_hz = measure.TONES_HZ

    lines = [f"* thetalin two-tone, code {code}, {pin_dbm:g} dBm per tone, vdd {vdd:g} V"]

    # Models and netlists
    if header is None:
        lines.append(f".lib {plain_library()} {PLAIN_CORNER}")
    else:
        lines.append(f".include {Path(header).resolve()}")
    if netlist is not None:
        lines.append(f".include {Path(netlist).resolve()}")
    else:
        lines.extend(f".include {Path(path).resolve()}" for path in cell_files)
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    for path in list(includes) + list(load_includes):
        lines.append(f".include {Path(path).resolve()}")
    if package:
        lines.append(f".include {PACKAGE_MODEL.resolve()}")
    lines.append("")

    # Device under test
    lines.append("XDUT rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien vdd 0 vdd 0 thetalin")
    lines.extend(load_lines)
    lines.append("")

    # Supply, reference and register outputs
    if package:
        lines.append(f"VDD vdd_board board DC {vdd:g}")
        lines.append("XPKG ant rf_in vdd_board vdd 0 board package")
    else:
        lines.append(f"VDD vdd 0 DC {vdd:g}")
    lines.append(f"IREF 0 iref DC {iref_a:g}")
    for pin, level in levels.items():
        lines.append(f"V{pin.upper()} {pin} 0 DC {vdd * level:g}")
    # The released test pin and the coupled output get 1 Gohm to ground,
    # because without a DC path the operating point fails over to a transient op.
    lines.append("RATEST atest 0 1G")
    lines.append("ROUT rf_out 0 1G")
    lines.append("")

    # Two tones from a 50 ohm source
    lines.append(f"VTONE1 tone1 {'board' if package else '0'} DC 0 SIN(0 {emf:.9g} {low_hz:.9g})")
    lines.append(f"VTONE2 tone2 tone1 DC 0 SIN(0 {emf:.9g} {high_hz:.9g})")
    lines.append(f"RSOURCE tone2 {'ant' if package else 'rf_in'} {SOURCE_OHMS:g}")
    lines.append("")

    # IM3 sits 60 to 80 dB under the tones, and the default reltol moves it
    # by a quarter of a decibel.
    # KLU gave the transistor run the same tones and IM3 within 1e-8 dB in 12%
    # less CPU (code 16, tt, extracted). Model runs keep the default solver,
    # because KLU with the OSDI core put their fundamental 15 dB low.
    lines.append(f".option num_threads=1 reltol={RELTOL:g}{' klu' if klu else ''}")
    lines.append(f".tran {MAX_STEP_S:g} {STOP_S:g} 0 {MAX_STEP_S:g}")
    lines.append("")
    lines.append(".control")
    lines.append("set numdgt=12")
    lines.append("run")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append(" ".join([f"wrdata {output} v(rf_out) i(VDD)", *probes]))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _merge_module():
    spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "spice" / "merge_fingers.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


_merged = {}
_merge_lock = threading.Lock()


def collapsed_netlist(netlist, folder):
    """The sign-off netlist with each extracted block's parallel fingers as one instance.

    The two-tone runs have no mismatch samples, so the collapsed copy is the
    same circuit, and a run with the drawn core takes a third of the time.
    """
    netlist = Path(netlist).resolve()
    with _merge_lock:
        if netlist not in _merged:
            merge = _merge_module()
            target = Path(folder) / "cells_collapsed.spice"
            try:
                target.write_text(merge.rewrite(netlist.read_text(), netlist.name))
            except merge.NetlistError as error:
                raise SimulationError(f"cannot collapse {netlist}: {error}") from error
            _merged[netlist] = target
        return _merged[netlist]


def write_spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text(SPICEINIT)


def run_two_tone(code, pin_dbm, folder=None, sel=frame.SEL_OFF, ngspice="ngspice",
                 temperature=None, package=False):
    """Run one two-tone transient and return the rf_out waveform and mean supply current."""
    if folder is None:
        base = os.environ.get("SIGNOFF_DIR")
        if not base:
            raise SimulationError("no run folder given and SIGNOFF_DIR is not set")
        folder = Path(base) / f"twotone_{run_name(code, pin_dbm, temperature)}"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    header, netlist, vdd = signoff_setup()
    if netlist is not None:
        netlist = collapsed_netlist(netlist, folder.parent)
    # A plain run takes the drawn blocks from their extracted netlists.
    cells = extracted_cells(CELL_FILES) if netlist is None else None
    deck = two_tone_deck(code, pin_dbm, vdd, header, netlist, sel, temperature=temperature, cell_files=cells,
                         klu=True, package=package)
    return execute(folder, deck, ngspice=ngspice)


def execute(folder, deck, spiceinit=SPICEINIT, ngspice="ngspice"):
    """Run a two-tone deck in its folder and read rf_out and the supply current."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / OUTPUT_NAME
    log = folder / LOG_NAME
    if output.exists():
        output.unlink()
    (folder / DECK_NAME).write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit)

    with log.open("w") as stream:
        status = subprocess.run([ngspice, "-b", DECK_NAME], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"ngspice exited with {status}, see {log}")
    if "aborted" in text or "Error:" in text:
        raise SimulationError(f"ngspice reported an error, see {log}")
    if not output.is_file():
        raise SimulationError(f"ngspice wrote no {OUTPUT_NAME}, see {log}")

    try:
        waveform = measure.read_wrdata(output, "v(rf_out)")
        supply = measure.read_wrdata(output, "i(VDD)")
        # ngspice counts source current into the positive node, so the
        # current drawn from the supply is its negative.
        current = -measure.window_mean(supply)
    except measure.MeasurementError as error:
        raise SimulationError(f"unusable output: {error}") from error
    return TwoToneRun(waveform, current, folder)
