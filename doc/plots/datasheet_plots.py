"""Datasheet plots from the logs that make datasheet prints, into doc/images."""

import argparse
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
RUN_LINE = re.compile(r"^run (\w+), (.+)$")
AC_LINE = re.compile(
    rf"^code (\d+): freq {NUMBER} GHz, gain {NUMBER} dB, nf {NUMBER} dB, s11 {NUMBER} dB$")
POWER_LINE = re.compile(
    rf"^pin {NUMBER} dBm: fund {NUMBER} / {NUMBER} dBm, im3 {NUMBER} / {NUMBER} dBm, "
    rf"floor (?:{NUMBER} dBm|none), supply {NUMBER} mA$")
HELD_LINE = re.compile(
    rf"^temp {NUMBER} C: code (\d+), iip3 {NUMBER} dBm, sideband (lower|upper), "
    rf"slopes {NUMBER} / {NUMBER}, (valid|not valid)$")
MODE_LINE = re.compile(
    rf"^mode ([01]) code (\d+): freq {NUMBER} GHz, gain {NUMBER} dB, nf {NUMBER} dB, s11 {NUMBER} dB$")
MODEL_LINE = re.compile(rf"^model code (\d+): iip3 {NUMBER} dBm, slopes {NUMBER} / {NUMBER}, (valid|not valid)$")
SLOPES_CELL = re.compile(rf"^{NUMBER} / {NUMBER}$")
RUN_CODE = re.compile(r"\bcode (\d+)\b")

AC_CODES = (0, 15, 31)
CODES = 32
REFERENCE_DBM = -35.0
SLOPE_RANGE = (2.5, 3.5)
BAND_GHZ = (2.40, 2.48)
CODE_SWEEP_HEADER = ["Code", "Core current (mA)", "IIP3 (dBm)", "IM3 slopes, lower / upper", "Valid"]

LOG_NAMES = {
    "ac": "ac_tt.log",
    "modes": "modes_tt.log",
    "power": "power_tt.log",
    "held": "held_tt.log",
    "model": "trim_model_tt.log",
}
IMAGE_NAMES = {
    "ac": "datasheet_small_signal.png",
    "modes": "datasheet_gain_modes.png",
    "power": "datasheet_intercept.png",
    "held": "datasheet_iip3_temperature.png",
    "code": "datasheet_iip3_code.png",
}


class LogError(Exception):
    """A log or report is missing, or holds a line that does not parse."""


@dataclass(frozen=True)
class PowerPoint:
    pin_dbm: float
    fund_dbm: tuple
    im3_dbm: tuple
    floor_dbm: float | None
    supply_ma: float


@dataclass(frozen=True)
class HeldPoint:
    temperature_c: float
    iip3_dbm: float
    sideband: str
    slopes: tuple
    valid: bool


# Reading the logs

def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: not found")
    return [(number, line.rstrip("\n")) for number, line in enumerate(path.read_text().splitlines(), 1)
            if line.strip()]


def read_run_log(path, bench, pattern):
    """Run label from the first line, and the match of every later line."""
    lines = read_lines(path)
    if not lines:
        raise LogError(f"{path}: empty")
    number, first = lines[0]
    run = RUN_LINE.match(first)
    if not run or run.group(1) != bench:
        raise LogError(f"{path}:{number}: expected 'run {bench}, ...', found {first[:60]!r}")
    matches = []
    for number, line in lines[1:]:
        match = pattern.match(line)
        if not match:
            raise LogError(f"{path}:{number}: garbled line {line[:70]!r}")
        matches.append(match)
    if not matches:
        raise LogError(f"{path}: no result lines after the run line")
    return f"{bench}, {run.group(2)}", matches


def parse_ac(path):
    """Label and {code: {"freq", "gain", "nf", "s11"}} with rising frequencies, the same for every code."""
    label, matches = read_run_log(path, "datasheet_ac", AC_LINE)
    curves = {}
    for match in matches:
        code = int(match.group(1))
        curve = curves.setdefault(code, {"freq": [], "gain": [], "nf": [], "s11": []})
        for key, text in zip(("freq", "gain", "nf", "s11"), match.groups()[1:]):
            curve[key].append(float(text))
    grids = {tuple(curve["freq"]) for curve in curves.values()}
    if len(grids) != 1:
        raise LogError(f"{path}: the codes were not run over the same frequencies")
    grid = grids.pop()
    if len(grid) < 2 or any(b <= a for a, b in zip(grid, grid[1:])):
        raise LogError(f"{path}: frequencies do not rise in at least two points")
    return label, curves


def parse_modes(path):
    """Label, code and {mode: {"freq", "gain", "nf", "s11"}}, mode 0 high gain and 1 low gain."""
    label, matches = read_run_log(path, "datasheet_ac", MODE_LINE)
    codes = {int(match.group(2)) for match in matches}
    if len(codes) != 1:
        raise LogError(f"{path}: the modes were run at codes {sorted(codes)}, not at one code")
    curves = {}
    for match in matches:
        curve = curves.setdefault(int(match.group(1)), {"freq": [], "gain": [], "nf": [], "s11": []})
        for key, text in zip(("freq", "gain", "nf", "s11"), match.groups()[2:]):
            curve[key].append(float(text))
    if sorted(curves) != [0, 1] or curves[0]["freq"] != curves[1]["freq"]:
        raise LogError(f"{path}: both modes are needed over the same frequencies")
    return label, codes.pop(), curves


def parse_power(path):
    """Label, code and the points in order of rising power."""
    label, matches = read_run_log(path, "power_sweep", POWER_LINE)
    code = RUN_CODE.search(label)
    if not code:
        raise LogError(f"{path}: the run line names no code")
    points = []
    for match in matches:
        pin, fund_low, fund_high, im3_low, im3_high, floor, supply = match.groups()
        points.append(PowerPoint(float(pin), (float(fund_low), float(fund_high)),
                                 (float(im3_low), float(im3_high)),
                                 None if floor is None else float(floor), float(supply)))
    powers = [point.pin_dbm for point in points]
    if any(b <= a for a, b in zip(powers, powers[1:])):
        raise LogError(f"{path}: powers do not rise")
    return label, int(code.group(1)), points


def parse_held(path):
    """Label, held code and the points in order of rising temperature."""
    label, matches = read_run_log(path, "held_sweep", HELD_LINE)
    code = RUN_CODE.search(label)
    if not code:
        raise LogError(f"{path}: the run line names no code")
    code = int(code.group(1))
    points = []
    for match in matches:
        temperature, line_code, iip3, sideband, lower, upper, valid = match.groups()
        if int(line_code) != code:
            raise LogError(f"{path}: code {line_code} in a run of code {code}")
        points.append(HeldPoint(float(temperature), float(iip3), sideband, (float(lower), float(upper)),
                                valid == "valid"))
    temperatures = [point.temperature_c for point in points]
    if any(b <= a for a, b in zip(temperatures, temperatures[1:])):
        raise LogError(f"{path}: temperatures do not rise")
    return label, code, points


def parse_model(path):
    """{code: (iip3_dbm, (lower, upper slope), valid)} from the trim bench's 'model code' lines.

    The trim bench prints more than these lines, so only lines that begin
    with 'model' are read, and each of them must parse.
    """
    points = {}
    for number, line in read_lines(path):
        if not line.startswith("model"):
            continue
        match = MODEL_LINE.match(line.strip())
        if not match:
            raise LogError(f"{path}:{number}: garbled model line {line[:70]!r}")
        code = int(match.group(1))
        if not 0 <= code < CODES or code in points:
            raise LogError(f"{path}:{number}: code {code} is out of range or repeated")
        points[code] = (float(match.group(2)), (float(match.group(3)), float(match.group(4))),
                        match.group(5) == "valid")
    if len(points) < 2:
        raise LogError(f"{path}: fewer than two 'model code' lines")
    return points


def parse_code_sweep(path):
    """{code: (core_ma, iip3_dbm, (lower, upper slope), valid)} from the code sweep report's table."""
    rows = []
    for number, line in read_lines(path):
        text = line.strip()
        if text.startswith("* - "):
            rows.append((number, [text[4:]]))
        elif text.startswith("- ") and rows and line.startswith("     "):
            rows[-1][1].append(text[2:])
    if not rows or rows[0][1] != CODE_SWEEP_HEADER:
        raise LogError(f"{path}: no list-table with the columns {', '.join(CODE_SWEEP_HEADER)}")
    points = {}
    for number, cells in rows[1:]:
        try:
            slopes = SLOPES_CELL.match(cells[3]) if len(cells) == len(CODE_SWEEP_HEADER) else None
            if not slopes or cells[4] not in ("yes", "no"):
                raise ValueError
            code = int(cells[0])
            point = (float(cells[1]), float(cells[2]), (float(slopes.group(1)), float(slopes.group(2))),
                     cells[4] == "yes")
        except ValueError:
            raise LogError(f"{path}:{number}: garbled row {cells}") from None
        if code in points:
            raise LogError(f"{path}:{number}: code {code} repeated")
        points[code] = point
    if sorted(points) != list(range(CODES)):
        raise LogError(f"{path}: the table holds codes {sorted(points)}, not 0 to {CODES - 1}")
    return points


# Plots

def footnote(figure, text):
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(text, 110)), fontsize=6.5, color="0.3",
                va="bottom", ha="left")


def save(figure, path):
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def plot_ac(label, curves, path):
    missing = [code for code in AC_CODES if code not in curves]
    if missing:
        raise LogError(f"small-signal plot: no curve for code {', '.join(map(str, missing))}")
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 6.4))
    rows = (("gain", "Gain (dB)"), ("nf", "NF (dB)"), ("s11", "S11 (dB)"))
    for axis, (key, title) in zip(axes, rows):
        for code in AC_CODES:
            axis.plot(curves[code]["freq"], curves[code][key], label=f"code {code}")
        axis.axvspan(*BAND_GHZ, color="0.9", zorder=0)
        axis.set_ylabel(title)
        axis.grid(True, alpha=0.4)
    axes[1].legend(loc="upper left", fontsize=8)
    axes[0].set_title("Gain (source EMF to rf_out), noise figure and S11", fontsize=10)
    axes[-1].set_xlabel("Frequency (GHz), BLE band shaded")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, f"Run: {label}.")
    return save(figure, path)


def plot_modes(label, code, curves, path):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    names = {0: "high gain (lg low)", 1: "low gain (lg high)"}
    for axis, (key, title) in zip(axes, (("gain", "Gain (dB)"), ("s11", "S11 (dB)"))):
        for mode in (0, 1):
            axis.plot(curves[mode]["freq"], curves[mode][key], label=names[mode])
        axis.axvspan(*BAND_GHZ, color="0.9", zorder=0)
        axis.set_ylabel(title)
        axis.grid(True, alpha=0.4)
    axes[0].legend(loc="lower left", fontsize=8)
    axes[0].set_title(f"Gain (source EMF to rf_out) and S11 in both modes, code {code}", fontsize=10)
    axes[-1].set_xlabel("Frequency (GHz), BLE band shaded")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footnote(figure, f"Run: {label}.")
    return save(figure, path)


def intercept_lines(points):
    """Single-power intercept of the worse sideband from the -35 dBm point, as (point, sideband, iip3, oip3)."""
    reference = [point for point in points if abs(point.pin_dbm - REFERENCE_DBM) < 1e-6]
    if not reference:
        raise LogError(f"intercept plot: no point at {REFERENCE_DBM:g} dBm")
    point = reference[0]
    single = [point.pin_dbm + (fund - im3) / 2 for fund, im3 in zip(point.fund_dbm, point.im3_dbm)]
    side = 0 if single[0] <= single[1] else 1
    iip3 = single[side]
    return point, side, iip3, point.fund_dbm[side] + iip3 - point.pin_dbm


def two_power_iip3(points, low=REFERENCE_DBM, high=REFERENCE_DBM + 5.0):
    """IIP3 of the worse sideband from the two powers of the iip3 bench, or None without both."""
    found = {}
    for point in points:
        for pin in (low, high):
            if abs(point.pin_dbm - pin) < 1e-6:
                found[pin] = point
    if len(found) < 2:
        return None
    single = [[pin + (fund - im3) / 2 for fund, im3 in zip(found[pin].fund_dbm, found[pin].im3_dbm)]
              for pin in (low, high)]
    return min((a + b) / 2 for a, b in zip(*single))


def plot_power(label, code, points, path):
    reference, side, iip3, oip3 = intercept_lines(points)
    both = two_power_iip3(points)
    powers = [point.pin_dbm for point in points]
    figure, axis = plt.subplots(figsize=(6.4, 4.8))
    axis.plot(powers, [p.fund_dbm[0] for p in points], "o", ms=4, color="C0", label="tone 2.430 GHz")
    axis.plot(powers, [p.fund_dbm[1] for p in points], "s", ms=3, mfc="none", color="C0",
              label="tone 2.450 GHz")
    axis.plot(powers, [p.im3_dbm[0] for p in points], "o", ms=4, color="C3", label="IM3 2.410 GHz")
    axis.plot(powers, [p.im3_dbm[1] for p in points], "s", ms=3, mfc="none", color="C3",
              label="IM3 2.470 GHz")
    floored = [p for p in points if p.floor_dbm is not None]
    if floored:
        axis.plot([p.pin_dbm for p in floored], [p.floor_dbm for p in floored], ".:", ms=3,
                  color="0.5", lw=1, label="guard bins (floor)")

    span = [min(powers) - 2.5, iip3 + 5.0]
    fund = reference.fund_dbm[side]
    im3 = reference.im3_dbm[side]
    axis.plot(span, [fund + (p - reference.pin_dbm) for p in span], "-", color="C0", lw=0.8,
              label="1:1 through -35 dBm")
    axis.plot(span, [im3 + 3 * (p - reference.pin_dbm) for p in span], "-", color="C3", lw=0.8,
              label="3:1 through -35 dBm")
    axis.plot([iip3], [oip3], "kx", ms=8)
    note = f"IIP3 {iip3:+.1f} dBm, OIP3 {oip3:+.1f} dBm\n({('lower', 'upper')[side]} sideband, " \
        f"from the {reference.pin_dbm:g} dBm point)"
    if both is not None:
        note += f"\nfrom -35 and -30 dBm, worse sideband: {both:+.2f} dBm"
    axis.annotate(note, (iip3, oip3),
                  xytext=(0.97, 0.06), textcoords="axes fraction", ha="right", va="bottom", fontsize=8,
                  arrowprops={"arrowstyle": "->", "color": "0.3", "lw": 0.8})
    axis.axvline(iip3, color="k", lw=0.5, ls="--")

    axis.set_xlim(*span)
    lowest = min([min(p.im3_dbm) for p in points] + [p.floor_dbm for p in floored])
    axis.set_ylim(lowest - 10, oip3 + 15)
    axis.set_xlabel("Input power per tone, available from 50 ohm (dBm)")
    axis.set_ylabel("Output per tone at rf_out, re 50 ohm (dBm)")
    axis.set_title(f"Two-tone fundamental and IM3, code {code}", fontsize=10)
    axis.grid(True, alpha=0.4)
    axis.legend(loc="upper left", fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, f"Run: {label}.")
    return save(figure, path)


def plot_held(label, code, points, path):
    temperatures = [point.temperature_c for point in points]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8),
                                         gridspec_kw={"height_ratios": (2, 1)})
    top.plot(temperatures, [point.iip3_dbm for point in points], "o-", label=f"code {code} held")
    outside = [point for point in points if not point.valid]
    if outside:
        top.plot([point.temperature_c for point in outside], [point.iip3_dbm for point in outside], "o",
                 ms=11, mfc="none", color="C3", label="a slope outside 2.5 to 3.5")
    top.set_ylabel("IIP3 (dBm)")
    top.set_title(f"IIP3 of code {code}, trimmed at 27 C, over temperature", fontsize=10)
    top.legend(loc="lower right", fontsize=8)
    for index, (sideband, style) in enumerate((("lower", "o-"), ("upper", "s--"))):
        bottom.plot(temperatures, [point.slopes[index] for point in points], style, color=f"C{2 + index}",
                    label=f"IM3 slope, {sideband}")
    bottom.axhspan(*SLOPE_RANGE, color="0.9", zorder=0, label="valid slope")
    bottom.set_ylabel("IM3 slope (dB/dB)")
    bottom.set_xlabel("Temperature (C)")
    bottom.legend(loc="upper left", fontsize=7)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.4)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, f"Run: {label}.")
    return save(figure, path)


def plot_code(model, sweep, sweep_label, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.8))
    codes = sorted(model)
    axis.plot(codes, [model[code][0] for code in codes], "-", color="C1", label="model (trim bench, tt)")
    valid = [code for code in sorted(sweep) if sweep[code][3]]
    invalid = [code for code in sorted(sweep) if not sweep[code][3]]
    axis.plot(valid, [sweep[code][1] for code in valid], "o", ms=4, color="C0",
              label="transistors, both slopes valid")
    if invalid:
        axis.plot(invalid, [sweep[code][1] for code in invalid], "o", ms=4, mfc="none", color="C0",
                  label="transistors, a slope outside 2.5 to 3.5")
    axis.set_xlabel("Trim code")
    axis.set_ylabel("IIP3, worse sideband (dBm)")
    axis.set_title("IIP3 against trim code at tt, 27 C", fontsize=10)
    axis.set_xlim(-1, CODES)
    axis.grid(True, alpha=0.4)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, f"Runs: model points from trim_model_tt.log (trim bench, tt). {sweep_label}.")
    return save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logs", default=ROOT / "build" / "datasheet", type=Path)
    parser.add_argument("--code-sweep", default=ROOT / "doc" / "maps" / "code_sweep_tt.rst", type=Path)
    parser.add_argument("--images", default=ROOT / "doc" / "images", type=Path)
    args = parser.parse_args(argv)
    args.images.mkdir(parents=True, exist_ok=True)

    def log(name):
        return args.logs / LOG_NAMES[name]

    steps = {
        "ac": lambda: plot_ac(*parse_ac(log("ac")), args.images / IMAGE_NAMES["ac"]),
        "modes": lambda: plot_modes(*parse_modes(log("modes")), args.images / IMAGE_NAMES["modes"]),
        "power": lambda: plot_power(*parse_power(log("power")), args.images / IMAGE_NAMES["power"]),
        "held": lambda: plot_held(*parse_held(log("held")), args.images / IMAGE_NAMES["held"]),
        "code": lambda: plot_code(
            parse_model(log("model")), parse_code_sweep(args.code_sweep),
            "Transistor points from the code sweep report (make code-sweep, tt, extracted)",
            args.images / IMAGE_NAMES["code"]),
    }

    # Every plot is tried, so one missing log does not hold back the others.
    failed = []
    for name, step in steps.items():
        try:
            print(f"wrote {step()}")
        except LogError as error:
            print(f"error: {IMAGE_NAMES[name]} not written: {error}", file=sys.stderr)
            failed.append(IMAGE_NAMES[name])
    if failed:
        print(f"error: {len(failed)} plot(s) not written: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
