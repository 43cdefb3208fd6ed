"""Fit of the core's Verilog-A model from DC, .ac and .noise runs of the transistor core."""

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from thetalin import frame, measure, twotone

ROOT = twotone.ROOT
TOP = ROOT / "spice" / "thetalin.spice"
OSDI = ROOT / "build" / "model" / "volterra_fet.osdi"
WIRES = ROOT / "spice" / "wires" / "lna_testmux_wires.spice"
MIXER = ROOT / "benches" / "mixer_load.spice"

FREQUENCY_HZ = 2.44e9
BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 290.0
# ngspice reads an instance temp of a resistor 27 C high, so -10.15 C is 290 K
# (the noiseref deck shows it)
SOURCE_TEMP_C = -10.15

# Sweep window about each code's bias point. The gate covers twice the peak
# vgs of two -30 dBm tones each side, the drain the swing at rf_out. The
# cascode gate and source offsets move node x and the source, so that the
# vds and body terms of both devices are set by the sweep too.
GATE_POINTS = 15
GATE_SWING_FACTOR = 2.0
GATE_WINDOW_MIN_V = 0.04
DRAIN_WINDOW_V = 0.3
DRAIN_POINTS = 5
CASCODE_OFFSETS_V = (-0.06, -0.02, 0.02, 0.06)
SOURCE_OFFSETS_V = (-0.03, -0.015, 0.0, 0.015, 0.03)
# Offsets of the .ac runs that give the capacitances against bias: the gate
# in gate windows, the cascode gate in volts
GATE_CHARGE_OFFSETS = (-1.0, -0.5, 0.5, 1.0)
CASCODE_CHARGE_OFFSETS_V = (-0.06, -0.03, 0.03, 0.06)

# Expansion terms by (power of vgs, of vds, of vbs), named as in model/volterra_fet.va
TERMS = {
    "gm": (1, 0, 0), "gds": (0, 1, 0), "gmb": (0, 0, 1),
    "k2gm": (2, 0, 0), "k2gds": (0, 2, 0), "k2gmb": (0, 0, 2),
    "k2gmgds": (1, 1, 0), "k2gmgmb": (1, 0, 1), "k2gdsgmb": (0, 1, 1),
    "k3gm": (3, 0, 0), "k3gds": (0, 3, 0), "k3gmb": (0, 0, 3),
    "k32gmgds": (2, 1, 0), "k3gm2gds": (1, 2, 0), "k32gmgmb": (2, 0, 1), "k3gm2gmb": (1, 0, 2),
    "k32gdsgmb": (0, 2, 1), "k3gds2gmb": (0, 1, 2), "k3gmgdsgmb": (1, 1, 1),
    "k4gm": (4, 0, 0), "k5gm": (5, 0, 0), "k43gmgds": (3, 1, 0), "k43gmgmb": (3, 0, 1),
}

# Core nodes of each device (drain, gate, source, bulk)
DEVICES = {"m1": ("x", "g", "s", "vss"), "m2": ("d", "cas", "x", "vss")}

# Capacitances of the fit as (device or None, model name, node pair). The
# drain of M1 and the source of M2 are both node x, so one capacitance to
# the bulk stands for both.
CAPACITANCES = [
    ("m1", "cgs", ("g", "s")), ("m1", "cgd", ("g", "x")), ("m1", "cgb", ("g", "vss")),
    ("m1", "cds", ("x", "s")), ("m1", "csb", ("s", "vss")), ("m1", "cdb", ("x", "vss")),
    ("m2", "cgs", ("cas", "x")), ("m2", "cgd", ("cas", "d")), ("m2", "cgb", ("cas", "vss")),
    ("m2", "cds", ("d", "x")), ("m2", "cdb", ("d", "vss")),
    (None, "cgd_wire", ("g", "d")),
]
DRIVES = ("g", "s", "d", "cas")
SOURCES = {"g": "VG", "s": "VS", "d": "VD", "cas": "VC"}

SPICEINIT_MODEL = "osdi {osdi}\n" + twotone.SPICEINIT
LINE = re.compile(r"^(bias|noise|shift) code (\d+): (.*)$")
PAIR = re.compile(r"(\w+)=(\S+)")


def capacitance_key(owner, name):
    return f"{owner}.{name}" if owner else name


class ModelError(Exception):
    """A run or a fit of the model could not give a usable result."""


@dataclass(frozen=True)
class Bias:
    """Transistor operating point and small-signal figures of the top level at one code."""

    code: int
    vg: float
    vs: float
    vx: float
    vd: float
    vtop: float
    vvb: float
    idac: float
    icore: float
    vgs_gain: float
    gain_db: float
    s11_db: float
    nf_db: float
    gdac: float
    cdac: float

    def gate_window(self):
        """Half width of the gate sweep: twice the peak vgs of two -30 dBm tones."""
        emf = measure.emf_amplitude(measure.PINS_DBM[1])
        return max(GATE_WINDOW_MIN_V, GATE_SWING_FACTOR * 2 * emf * self.vgs_gain)

    def nodes(self):
        return {"g": self.vg, "s": self.vs, "x": self.vx, "d": self.vd, "cas": self.vtop, "vss": 0.0}

    def terminals(self, device, nodes=None):
        """(vgs, vds, vbs) of one device, at the bias point or at other node voltages."""
        volts = self.nodes() if nodes is None else nodes
        drain, gate, source, bulk = DEVICES[device]
        return (volts[gate] - volts[source], volts[drain] - volts[source], volts[bulk] - volts[source])


@dataclass
class Expansion:
    """One device's current about its bias point, coefficients in A/V^n."""

    centre: tuple
    id0: float
    coefficients: dict
    spans: tuple
    rms_error: float
    peak_error: float

    def gradient(self, terminals):
        """(gm, gds, gmb) of the expansion at other terminal voltages."""
        offsets = [value - middle for value, middle in zip(terminals, self.centre)]
        slopes = []
        for axis in range(3):
            total = 0.0
            for name, powers in TERMS.items():
                if powers[axis] == 0:
                    continue
                term = self.coefficients[name] * powers[axis]
                for index, (offset, power) in enumerate(zip(offsets, powers)):
                    term *= offset ** (power - 1 if index == axis else power)
                total += term
            slopes.append(total)
        return tuple(slopes)

    def parameters(self):
        values = {"vgs0": self.centre[0], "vds0": self.centre[1], "vbs0": self.centre[2], "id0": self.id0,
                  "span_vgs": self.spans[0], "span_vds": self.spans[1], "span_vbs": self.spans[2]}
        values.update(self.coefficients)
        return values


@dataclass
class CoreFit:
    code: int
    bias: Bias
    devices: dict
    capacitances: dict = field(default_factory=dict)
    noise: dict = field(default_factory=dict)
    charge: dict = field(default_factory=dict)

    def device_parameters(self, device):
        values = self.devices[device].parameters()
        values.update({name: self.capacitances[capacitance_key(owner, name)] for owner, name, _ in CAPACITANCES
                       if owner == device})
        values["cm"] = self.capacitances[f"cm_{device}"]
        values.update(self.charge[device])
        values["sid"] = self.noise[device]
        return values


# Setup and running

@dataclass(frozen=True)
class Setup:
    header_path: str | None
    header: str
    cells: list
    vdd: float
    folder: Path


def setup(folder):
    """Models and cell netlists of a sign-off run, or the plain tt run on the extracted blocks."""
    header, netlist, vdd = twotone.signoff_setup()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if header is None:
        lines = [f".lib {twotone.plain_library()} {twotone.PLAIN_CORNER}"]
        cells = twotone.extracted_cells(twotone.CELL_FILES)
    else:
        lines = [f".include {Path(header).resolve()}"]
        cells = [twotone.collapsed_netlist(netlist, folder)] if netlist else list(twotone.CELL_FILES)
    return Setup(header, "\n".join(lines), [Path(path).resolve() for path in cells], vdd, folder)


def run_deck(folder, name, text, spiceinit=twotone.SPICEINIT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit)
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    if status != 0 or "Error" in text or "aborted" in text or "doAnalyses" in text:
        raise ModelError(f"ngspice failed (exit {status}), see {log}")
    return text


def top_variant(name, replace):
    """spice/thetalin.spice as subcircuit name, with instance lines replaced.

    replace maps an instance name to its new lines; each instance must be
    found exactly once, so a changed top level fails here instead of
    simulating the wrong circuit.
    """
    found = {key: 0 for key in replace}
    lines = []
    for line in TOP.read_text().splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            line = " ".join([".subckt", name, *words[2:]])
        elif words and words[0] == ".ends":
            line = f".ends {name}"
        elif words and words[0] in replace:
            found[words[0]] += 1
            lines.extend(replace[words[0]])
            continue
        lines.append(line)
    wrong = {key: count for key, count in found.items() if count != 1}
    if wrong:
        raise ModelError(f"instances not found exactly once in {TOP}: {wrong}")
    return "\n".join(lines) + "\n"


# Operating points of the transistor top level

def probe_top():
    """The top level with a sense source in the DAC output, so its current can be read."""
    dac = next(line for line in TOP.read_text().splitlines() if line.startswith("XDAC "))
    words = dac.split()
    if words[2] != "top":
        raise ModelError(f"the DAC output is not node top in {TOP}: {dac}")
    words[2] = "top_dac"
    return top_variant("thetalin_probe", {"XDAC": [" ".join(words), "VDACSENSE top_dac top 0"]})


def bias_deck(setup, codes, top="probe_top.spice", subckt="thetalin_probe", probes=True):
    """op, .ac and .noise at each code; probes adds the transistor core's node voltages."""
    lines = ["* thetalin operating points, small-signal figures and gate swing per code", setup.header]
    lines += [f".include {path}" for path in setup.cells]
    lines += [f".include {WIRES}",
              f".include {MIXER}",
              f".include {top}", "",
              f"XDUT rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien vdd 0 vdd 0 {subckt}",
              "XMIX rf_out 0 mixer_load",
              f"VDD vdd 0 DC {setup.vdd:g}",
              f"IREF 0 iref DC {twotone.IREF_A:g}",
              "RATEST atest 0 1G",
              "VSRC src 0 DC 0 AC 1",
              f"RSRC src rf_in 50 temp={SOURCE_TEMP_C:g}"]
    for index in range(5):
        lines.append(f"VTRIM{index} trim{index} 0 DC 0")
    lines += ["VVEN ven 0 DC 0", "VIEN ien 0 DC 0", "", ".control", "set num_threads=1"]
    for code in codes:
        levels = frame.output_levels(code)
        for index in range(5):
            lines.append(f"alter VTRIM{index} dc = {setup.vdd * levels[f'trim{index}']:g}")
        named = ("vg", "vs", "vx", "vd", "vtop", "vvb", "idac", "icore") if probes else ("icore",)
        lines += [
            "op",
            "let vg = v(xdut.g)", "let vs = v(xdut.s)", "let vd = v(xdut.d)",
            "let vtop = v(xdut.top)", "let vvb = v(xdut.vb)", "let icore = i(l.xdut.xld.l1)",
            *(["let vx = v(xdut.xcore.x)", "let idac = i(v.xdut.vdacsense)"] if probes else []),
            *[f'set {name}_value = "$&{name}"' for name in named],
            f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
            "let vgs_gain = mag(v(xdut.g) - v(xdut.s))",
            # the DAC's output admittance, seen from node top
            *(["let ydac = -i(v.xdut.vdacsense)/v(xdut.top)", "let gdac = real(ydac)",
               f"let cdac = imag(ydac)/{2 * math.pi * FREQUENCY_HZ:.9g}"] if probes else []),
            "let gain = db(v(rf_out))",
            "let zin = v(rf_in)/(-i(vsrc))",
            "let s11 = db((zin-50)/(zin+50))",
            *[f'set {name}_value = "$&{name}"' for name in ("vgs_gain", "gain", "s11")
              + (("gdac", "cdac") if probes else ())],
            f"noise v(rf_out) vsrc lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
            f"let nf = 10*log10(inoise_spectrum^2/(4*{BOLTZMANN}*{NOISE_KELVIN:g}*50))",
            'set nf_value = "$&nf"',
            f"echo \"bias code {code}: " + " ".join(f"{name}=${name}_value" for name in named)
            + " vgs_gain=$vgs_gain_value gain_db=$gain_value s11_db=$s11_value nf_db=$nf_value"
            + (" gdac=$gdac_value cdac=$cdac_value" if probes else "") + "\"",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def shift_lines(text, code):
    """The (code, values) records of the op lines at the bias offsets of one code."""
    records = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) == "shift" and int(match.group(2)) == code:
            values = dict(PAIR.findall(match.group(3)))
            try:
                records.append((code, {key: float(value) for key, value in values.items()}))
            except ValueError:
                raise ModelError(f"unreadable bias-offset line: {line}") from None
    return records


def parse_lines(text, kind):
    """Records of one kind from the echo lines of a deck, by code."""
    records = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != kind:
            continue
        values = {}
        for key, value in PAIR.findall(match.group(3)):
            try:
                values[key] = float(value)
            except ValueError:
                raise ModelError(f"unreadable value {key}={value} in: {line}") from None
            if not math.isfinite(values[key]):
                raise ModelError(f"non-finite {key} in: {line}")
        records[int(match.group(2))] = values
    return records


def operating_points(setup, codes, jobs=1):
    """Transistor op, gain, S11, NF and gate swing of the top level at each code."""
    (setup.folder / "bias").mkdir(parents=True, exist_ok=True)
    groups = [list(codes)[index::jobs] for index in range(jobs)]
    groups = [group for group in groups if group]

    def run(index):
        folder = setup.folder / "bias" / f"part{index}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "probe_top.spice").write_text(probe_top())
        return run_deck(folder, "bias", bias_deck(setup, groups[index]))

    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        texts = list(pool.map(run, range(len(groups))))
    records = {}
    for text in texts:
        records.update(parse_lines(text, "bias"))
    points = {}
    for code in codes:
        if code not in records:
            raise ModelError(f"no operating point printed for code {code}")
        values = records[code]
        try:
            points[code] = Bias(code=code, **{name: values[name] for name in Bias.__dataclass_fields__
                                              if name != "code"})
        except KeyError as error:
            raise ModelError(f"code {code}: operating point lacks {error}") from None
        # ngspice gives the DAC sense source's current into its + node, which is the DAC output
        if not points[code].idac > 0:
            raise ModelError(f"code {code}: DAC output current {points[code].idac} is not positive")
    return points


# Sweeps of the transistor core alone

def sweep_deck(setup, points):
    """DC sweeps, four .ac drives and a .noise run of lna_core about each code's bias."""
    lines = ["* lna_core DC, ac and noise about each code's bias point", setup.header]
    lines += [f".include {path}" for path in setup.cells]
    lines += ["", "XCORE g s d cas 0 lna_core",
              "VG g 0 DC 0", "VS s 0 DC 0", "VD d 0 DC 0", "VC cas 0 DC 0",
              # drain current as a voltage, for .noise
              "HSENSE sense 0 VD 1",
              # The fifth-order terms come from small differences of current,
              # so the DC solution is converged far below the default reltol.
              ".option reltol=1e-7 abstol=1e-15 vntol=1e-10", "", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames"]
    for code, bias in points.items():
        window = bias.gate_window()
        gate_step = 2 * window / (GATE_POINTS - 1)
        drain_step = 2 * DRAIN_WINDOW_V / (DRAIN_POINTS - 1)
        lines.append(f"alter VD dc = {bias.vd:.9g}")
        for source_index, source_offset in enumerate(SOURCE_OFFSETS_V):
            centre = bias.vg + source_offset
            lines.append(f"alter VS dc = {bias.vs + source_offset:.9g}")
            for cascode_index, cascode_offset in enumerate(CASCODE_OFFSETS_V):
                lines += [f"alter VC dc = {bias.vtop + cascode_offset:.9g}",
                          f"dc VG {centre - window:.9g} {centre + window + gate_step / 2:.9g} {gate_step:.9g} "
                          f"VD {bias.vd - DRAIN_WINDOW_V:.9g} {bias.vd + DRAIN_WINDOW_V + drain_step / 2:.9g} "
                          f"{drain_step:.9g}",
                          f"wrdata dc_{code:02d}_{source_index}_{cascode_index}.txt "
                          "v(g) v(s) v(d) v(cas) v(xcore.x) i(VD)",
                          "destroy all"]
        lines += [f"alter VS dc = {bias.vs:.9g}", f"alter VG dc = {bias.vg:.9g}",
                  f"alter VC dc = {bias.vtop:.9g}"]
        lines += ac_drive_lines(f"{code:02d}")
        for index, (gate, cascode, drain) in enumerate(charge_offsets(bias)):
            lines += [f"alter VG dc = {gate:.9g}", f"alter VC dc = {cascode:.9g}", f"alter VD dc = {drain:.9g}",
                      "op", "let node_x = v(xcore.x)", 'set node_x_value = "$&node_x"',
                      f'echo "shift code {code}: index={index} vg={gate:.9g} vc={cascode:.9g} vd={drain:.9g} '
                      'vx=$node_x_value"', "destroy all"]
            lines += ac_drive_lines(f"{code:02d}_{index}")
        lines += [f"alter VC dc = {bias.vtop:.9g}", f"alter VD dc = {bias.vd:.9g}"]
        lines += [f"alter VG dc = {bias.vg:.9g}",
                  *(f"alter @{name}[acmag] = {1 if port == 'g' else 0}" for port, name in SOURCES.items()),
                  f"noise v(sense) VG lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                  "let drain_noise = onoise_spectrum", 'set drain_noise_value = "$&drain_noise"',
                  f'echo "noise code {code}: drain_noise=$drain_noise_value"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def charge_offsets(bias):
    """(gate, cascode gate, drain) voltages of the .ac runs about the bias point."""
    window = bias.gate_window()
    offsets = [(bias.vg + offset * window, bias.vtop, bias.vd) for offset in GATE_CHARGE_OFFSETS]
    offsets += [(bias.vg, bias.vtop + offset, bias.vd) for offset in CASCODE_CHARGE_OFFSETS_V]
    return offsets


def ac_drive_lines(stem):
    """One .ac run for each port driven alone, port currents and node x written out."""
    lines = []
    for drive in DRIVES:
        for port, name in SOURCES.items():
            lines.append(f"alter @{name}[acmag] = {1 if port == drive else 0}")
        lines += [f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                  f"wrdata ac_{stem}_{drive}.txt i(VG) i(VS) i(VD) i(VC) v(xcore.x)",
                  "destroy all"]
    return lines


def read_table(path):
    """A wrdata table as a dict of columns; complex pairs come back as complex columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"ngspice wrote no {path.name}")
    rows = path.read_text().splitlines()
    if len(rows) < 2:
        raise ModelError(f"{path} holds no data")
    names = rows[0].split()
    try:
        data = np.array([[float(word) for word in row.split()] for row in rows[1:]])
    except ValueError:
        raise ModelError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ModelError(f"{path}: rows do not match its {len(names)} column names")
    columns = {}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def fit_expansion(variables, current, centre):
    """Least-squares expansion of current in (vgs, vds, vbs) about the centre."""
    offsets = [values - middle for values, middle in zip(variables, centre)]
    spans = [max(float(np.max(np.abs(offset))), 1e-6) for offset in offsets]
    columns = [np.ones_like(current)]
    for powers in TERMS.values():
        column = np.ones_like(current)
        for offset, span, power in zip(offsets, spans, powers):
            column = column * (offset / span) ** power
        columns.append(column)
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, current, rcond=None)
    if rank < matrix.shape[1]:
        raise ModelError(f"the sweep does not set all {matrix.shape[1]} terms (rank {rank})")
    residual = matrix @ solution - current
    coefficients = {}
    for (name, powers), value in zip(TERMS.items(), solution[1:]):
        coefficients[name] = float(value / math.prod(span ** power for span, power in zip(spans, powers)))
    reference = max(abs(solution[0]), 1e-12)
    return Expansion(centre=tuple(centre), id0=float(solution[0]), coefficients=coefficients,
                     spans=tuple(spans), rms_error=float(np.sqrt(np.mean(residual ** 2)) / reference),
                     peak_error=float(np.max(np.abs(residual)) / reference))


def fit_devices(folder, bias):
    """Expansions of M1 and M2 from the DC sweeps of one code."""
    tables = [read_table(folder / f"dc_{bias.code:02d}_{source}_{cascode}.txt")
              for source in range(len(SOURCE_OFFSETS_V)) for cascode in range(len(CASCODE_OFFSETS_V))]
    volts = {node: np.concatenate([table[f"v({name})"] for table in tables])
             for node, name in (("g", "g"), ("s", "s"), ("d", "d"), ("cas", "cas"), ("x", "xcore.x"))}
    volts["vss"] = np.zeros_like(volts["g"])
    # the current out of the drain source is the core current
    current = -np.concatenate([table["i(VD)"] for table in tables])
    if not np.all(np.isfinite(current)) or current.size <= len(TERMS):
        raise ModelError(f"code {bias.code}: the DC sweep gave no usable current")
    expansions = {}
    for device, (drain, gate, source, bulk) in DEVICES.items():
        variables = (volts[gate] - volts[source], volts[drain] - volts[source], volts[bulk] - volts[source])
        expansions[device] = fit_expansion(variables, current, bias.terminals(device))
    return expansions


def conductances(expansion):
    return tuple(expansion.coefficients[name] for name in ("gm", "gds", "gmb"))


CAPACITANCE_NAMES = [capacitance_key(owner, name) for owner, name, _ in CAPACITANCES] + [f"cm_{device}" for device in DEVICES]


def ac_equations(folder, stem, expansions, bias, nodes):
    """Port-current equations of the .ac runs at one DC point, linear in the capacitances.

    With every port voltage set and node x read from the runs, the port
    currents and the current law at x are linear in the capacitances and
    transcapacitances once the conductances of the DC fit are taken off.
    Returns the matrix (one column per CAPACITANCE_NAMES entry) and the target.
    """
    omega = 2 * math.pi * FREQUENCY_HZ
    slopes = {device: expansions[device].gradient(bias.terminals(device, nodes)) for device in DEVICES}
    rows, targets = [], []
    for drive in DRIVES:
        table = read_table(folder / f"ac_{stem}_{drive}.txt")
        volts = {port: 1.0 + 0j if port == drive else 0j for port in SOURCES}
        volts["x"] = complex(table["v(xcore.x)"][0])
        volts["vss"] = 0j
        leaving = {port: -complex(table[f"i({name})"][0]) for port, name in SOURCES.items()}
        leaving["x"] = 0j
        currents = {}
        for device, (drain, gate, source, bulk) in DEVICES.items():
            gm, gds, gmb = slopes[device]
            currents[device] = (gm * (volts[gate] - volts[source]) + gds * (volts[drain] - volts[source])
                                + gmb * (volts[bulk] - volts[source]))
        for node in ("g", "s", "d", "cas", "x"):
            conducted = sum(current if node == DEVICES[device][0] else -current if node == DEVICES[device][2]
                            else 0 for device, current in currents.items())
            row = []
            for _, _, (first, second) in CAPACITANCES:
                sign = 1 if node == first else -1 if node == second else 0
                row.append(sign * 1j * omega * (volts[first] - volts[second]))
            for device, (drain, gate, source, _) in DEVICES.items():
                sign = 1 if node == drain else -1 if node == source else 0
                row.append(sign * 1j * omega * (volts[gate] - volts[source]))
            rows.append(row)
            targets.append(leaving[node] - conducted)
    matrix = np.array(rows)
    target = np.array(targets)
    return np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag])


def fit_capacitances(folder, code, expansions, bias):
    """Capacitances and transcapacitances that match the core's port currents at 2.44 GHz.

    The capacitances are held non-negative by dropping the most negative one
    in turn; the transcapacitances take either sign.
    """
    matrix, target = ac_equations(folder, f"{code:02d}", expansions, bias, bias.nodes())
    active = list(range(len(CAPACITANCE_NAMES)))
    while True:
        solution, *_ = np.linalg.lstsq(matrix[:, active], target, rcond=None)
        negative = [(value, position) for position, (index, value) in enumerate(zip(active, solution))
                    if value < 0 and not CAPACITANCE_NAMES[index].startswith("cm_")]
        if not negative:
            break
        del active[min(negative)[1]]
    values = {name: 0.0 for name in CAPACITANCE_NAMES}
    for index, value in zip(active, solution):
        values[CAPACITANCE_NAMES[index]] = float(value)
    return values


def fit_charge(folder, code, expansions, bias, capacitances, shifts):
    """Slope of each capacitance with its device's vgs.

    Every capacitance is fitted again from the .ac runs at each offset of
    the gate and the cascode gate, and regressed on the device's own vgs and
    vds offsets through those points and the bias point. The model keeps the
    vgs slopes. The vds slopes are left out, because with them the IIP3 at
    the peak codes moved 2 to 3 dB away from the transistors at tt (see the
    note on the model fit). The wiring capacitance keeps its value.
    """
    samples = {name: [(0.0, 0.0, capacitances[name])] for name in CAPACITANCE_NAMES}
    for index, shift in sorted(shifts.items()):
        nodes = {**bias.nodes(), "g": shift["vg"], "cas": shift["vc"], "d": shift["vd"], "x": shift["vx"]}
        matrix, target = ac_equations(folder, f"{code:02d}_{index}", expansions, bias, nodes)
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        for name, value in zip(CAPACITANCE_NAMES, solution):
            device = owner_of(name)
            if device is None:
                continue
            moved = np.subtract(bias.terminals(device, nodes), bias.terminals(device))
            samples[name].append((moved[0], moved[1], float(value)))
    charge = {device: {} for device in DEVICES}
    for name, rows in samples.items():
        device = owner_of(name)
        if device is None:
            continue
        gate, drain, values = np.array(rows).T
        if np.ptp(gate) < 1e-4 or np.ptp(drain) < 1e-4:
            raise ModelError(f"code {code}: the offsets do not move the vgs and vds of {device}")
        basis = np.column_stack([np.ones_like(gate), gate, drain])
        (_, slope, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
        kind = "cm" if name.startswith("cm_") else name.split(".")[1]
        charge[device][f"d{kind}"] = float(slope)
    return charge


def owner_of(name):
    """The device a capacitance belongs to, or None for the wiring."""
    if name.startswith("cm_"):
        return name[3:]
    return name.split(".")[0] if "." in name else None


def drain_noise_densities(noise_density, expansions, capacitances):
    """M1 and M2 drain noise (A^2/Hz) that give the core's shorted-port output noise.

    Both devices are given the same ratio of noise density to gm, an
    assumption that the output noise alone cannot separate.
    """
    omega = 2 * math.pi * FREQUENCY_HZ
    gm1, gds1, _ = conductances(expansions["m1"])
    gm2, gds2, gmb2 = conductances(expansions["m2"])
    node_x = sum(capacitances[capacitance_key(owner, name)] for owner, name, pair in CAPACITANCES if "x" in pair)
    admittance = gds1 + gm2 + gds2 + gmb2 + 1j * omega * (node_x + capacitances["cm_m2"])
    through = gm2 + gds2 + gmb2 + 1j * omega * (capacitances["m2.cds"] + capacitances["cm_m2"])
    gain1 = abs(through / admittance) ** 2
    gain2 = abs((admittance - through) / admittance) ** 2
    sid1 = noise_density ** 2 / (gain1 + gm2 / gm1 * gain2)
    return {"m1": sid1, "m2": sid1 * gm2 / gm1}


def fit_core(setup, points, jobs=1):
    """A CoreFit per code from the transistor core's own sweeps at this corner."""
    codes = list(points)
    groups = [codes[index::jobs] for index in range(jobs)]
    groups = [group for group in groups if group]

    def run(index):
        folder = setup.folder / "sweep" / f"part{index}"
        text = run_deck(folder, "sweep", sweep_deck(setup, {code: points[code] for code in groups[index]}))
        return folder, text

    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        results = list(pool.map(run, range(len(groups))))
    fits = {}
    for (folder, text), group in zip(results, groups):
        noise = parse_lines(text, "noise")
        for code in group:
            if code not in noise:
                raise ModelError(f"no drain noise printed for code {code}")
            expansions = fit_devices(folder, points[code])
            capacitances = fit_capacitances(folder, code, expansions, points[code])
            densities = drain_noise_densities(noise[code]["drain_noise"], expansions, capacitances)
            shifts = {int(values["index"]): values for key, values in shift_lines(text, code)}
            if sorted(shifts) != list(range(len(charge_offsets(points[code])))):
                raise ModelError(f"code {code}: gate offsets printed {sorted(shifts)}")
            charge = fit_charge(folder, code, expansions, points[code], capacitances, shifts)
            fits[code] = CoreFit(code, points[code], expansions, capacitances, densities, charge)
    return fits


# The model in the top level

def model_top(fit):
    """Top level of one code with the core as the model and the DAC as a linear source.

    The replica, test multiplexer and passives stay as they are. The DAC is
    the current and output admittance it had at this code in the transistor
    op, because its hundred devices cost most of a two-tone run's time.
    """
    lines = []
    for device in DEVICES:
        lines.append(f".model {device}_code{fit.code:02d} volterra_fet")
        lines += [f"+ {key}={value:.12g}" for key, value in fit.device_parameters(device).items()]
    body = top_variant("thetalin", {
        "XCORE": [f"NM1 xcore g s vss m1_code{fit.code:02d}",
                  f"NM2 d top xcore vss m2_code{fit.code:02d}",
                  f"CGDWIRE g d {fit.capacitances['cgd_wire']:.12g}"],
        "XDAC": dac_lines(fit.bias),
    })
    return "\n".join(lines) + "\n" + body


def dac_lines(bias):
    """The DAC as its output current at this code with its output admittance at 2.44 GHz.

    The conductance also draws DC from node top, so the source gives that much
    more and the bias point stays where the transistor op put it. The replica's
    power-down pulls are held off, as the DAC's inverter holds them with en high.
    """
    lines = [f"CDAC top vss {max(bias.cdac, 0.0):.12g}", "VSLEEP sleep vss 0"]
    current = bias.idac
    if bias.gdac > 0:
        lines.append(f"RDAC top vss {1 / bias.gdac:.12g}")
        current += bias.gdac * bias.vtop
    lines.insert(0, f"IDAC vdd top DC {current:.12g}")
    return lines


def model_spiceinit():
    if not OSDI.is_file():
        raise ModelError(f"no compiled model at {OSDI}; run make model")
    return SPICEINIT_MODEL.format(osdi=OSDI)


def model_two_tone(setup, fit, pin_dbm, folder):
    """One two-tone run of the top level with the model core."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / "model_top.spice"
    top.write_text(model_top(fit))
    includes = [WIRES, top]
    deck = twotone.two_tone_deck(fit.code, pin_dbm, setup.vdd, setup.header_path, None,
                                 includes=includes, cell_files=setup.cells)
    return twotone.execute(folder, deck, spiceinit=model_spiceinit())


def model_small_signal(setup, fits, jobs=1):
    """Gain, S11, NF and core current of the top level with the model core, by code."""

    def run(code):
        folder = setup.folder / "model_ac" / f"code{code:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "model_top.spice").write_text(model_top(fits[code]))
        text = run_deck(folder, "ac", bias_deck(setup, [code], top="model_top.spice", subckt="thetalin",
                                                probes=False), spiceinit=model_spiceinit())
        records = parse_lines(text, "bias")
        if code not in records:
            raise ModelError(f"model small-signal run printed nothing for code {code}")
        return code, records[code]

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(run, list(fits)))
