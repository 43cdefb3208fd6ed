"""Two-tone IIP3 and IM3 slope from an ngspice wrdata waveform."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TONES_HZ = (2.430e9, 2.450e9)
IM3_HZ = (2.410e9, 2.470e9)
SIDEBANDS = ("lower", "upper")

# Bins between the tones and the IM3 products carry no odd-order product of
# the two tones, so their level is the floor of the measurement.
GUARD_HZ = (2.420e9, 2.440e9, 2.460e9)

SETTLE_S = 20e-9
WINDOW_S = 100e-9
PINS_DBM = (-35.0, -30.0)
SLOPE_RANGE = (2.5, 3.5)
REFERENCE_OHMS = 50.0
TONE_MARGIN_DB = 40.0
TIME_TOLERANCE_S = 0.1e-12
COHERENCE_TOLERANCE = 1e-6


class MeasurementError(Exception):
    """The waveform or the request cannot give a trustworthy figure."""


@dataclass(frozen=True)
class Waveform:
    time: np.ndarray
    value: np.ndarray


@dataclass(frozen=True)
class ToneLevels:
    """Output levels in dBm referred to 50 ohm, lower tone or sideband first."""

    fund_dbm: tuple
    im3_dbm: tuple
    floor_dbm: float | None = None


@dataclass(frozen=True)
class Intercept:
    """Two-power intercept: the worse sideband's IIP3 and slope, and both sidebands'."""

    iip3_dbm: float
    slope: float
    sideband: str
    sideband_iip3_dbm: tuple
    sideband_slope: tuple

    @property
    def valid(self):
        """A code's intercept counts only where both sidebands' IM3 slopes are in range."""
        return all(slope_valid(slope) for slope in self.sideband_slope)

    @property
    def outer_slope(self):
        """The sideband slope farthest from the middle of the valid range."""
        middle = sum(SLOPE_RANGE) / 2.0
        return max(self.sideband_slope, key=lambda slope: abs(slope - middle))

    def slopes_text(self):
        return " / ".join(f"{slope:.2f}" for slope in self.sideband_slope)


def slope_valid(slope):
    return SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]


def emf_amplitude(pin_dbm, ohms=REFERENCE_OHMS):
    """Peak EMF of one tone for a given available power."""
    return 2.0 * math.sqrt(2.0 * ohms * 1e-3 * 10.0 ** (pin_dbm / 10.0))


def amplitude_dbm(amplitude, ohms=REFERENCE_OHMS):
    power = abs(amplitude) ** 2 / (2.0 * ohms)
    if not power > 0.0 or not math.isfinite(power):
        raise MeasurementError(f"tone amplitude {amplitude!r} has no level in dBm")
    return 10.0 * math.log10(power / 1e-3)


# Reading wrdata

def read_wrdata(path, column=1):
    """Read one vector from a wrdata file; column is an index or a header name.

    Time is column 0. An optional header line (set wr_vecnames) is accepted
    only as the first non-blank line.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: waveform file not found")

    names = None
    rows = []
    with path.open(errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                if names is None and not rows and not any(_is_number(f) for f in fields):
                    names = fields
                    continue
                raise MeasurementError(f"{path}:{number}: garbled line {line.strip()[:60]!r}")
            if rows and len(row) != len(rows[0]):
                raise MeasurementError(
                    f"{path}:{number}: {len(row)} columns where {len(rows[0])} were expected")
            rows.append(row)

    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if names is not None and len(names) != data.shape[1]:
        raise MeasurementError(f"{path}: header names {len(names)} columns, data has {data.shape[1]}")

    if isinstance(column, str):
        if names is None or column not in names:
            raise MeasurementError(f"{path}: no column named {column!r}")
        column = names.index(column)
    if not 0 < column < data.shape[1]:
        raise MeasurementError(f"{path}: no column {column}")

    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite samples")
    time = data[:, 0]
    if np.any(np.diff(time) < 0.0):
        raise MeasurementError(f"{path}: time goes backwards")
    return Waveform(time, data[:, column])


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Fourier coefficients

def _segment_weights(z):
    """Weights of the start and end sample in the integral of a linear segment.

    Both are integrals of (1 - u) exp(z u) and u exp(z u) over 0..1. Short
    segments use the series, because the closed form cancels badly there.
    """
    small = np.abs(z) < 1e-3
    zs = np.where(small, 1.0, z)
    ez = np.exp(zs)
    start = np.where(small, 0.5 + z / 6 + z**2 / 24 + z**3 / 120, (ez - 1.0 - zs) / zs**2)
    end = np.where(small, 0.5 + z / 3 + z**2 / 8 + z**3 / 30, (ez * (zs - 1.0) + 1.0) / zs**2)
    return start, end


def _clip(wave, start, length):
    time, value = wave.time, wave.value
    end = start + length
    if time[0] > start + TIME_TOLERANCE_S or time[-1] < end - TIME_TOLERANCE_S:
        raise MeasurementError(
            f"waveform covers {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
            f"window needs {start * 1e9:g} to {end * 1e9:g} ns")
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, value)
    return (np.concatenate(([start], time[inside], [end])),
            np.concatenate(([edges[0]], value[inside], [edges[1]])))


def window_mean(wave, start=SETTLE_S, length=WINDOW_S):
    """Mean of the piecewise-linear waveform over the window (supply current)."""
    t, x = _clip(wave, start, length)
    return float(np.sum(np.diff(t) * (x[:-1] + x[1:])) / 2.0 / length)


def check_coherent(frequencies, length):
    for frequency in frequencies:
        cycles = frequency * length
        if abs(cycles - round(cycles)) > COHERENCE_TOLERANCE or round(cycles) < 1:
            raise MeasurementError(
                f"window of {length * 1e9:g} ns holds {cycles:.4f} cycles of "
                f"{frequency / 1e9:g} GHz, not a whole number")


def tone_amplitudes(wave, frequencies, start=SETTLE_S, length=WINDOW_S):
    """Complex peak amplitudes of the waveform at the given frequencies.

    We integrate the piecewise-linear waveform exactly at each frequency rather
    than resample it, because resampling a non-uniform grid adds a second
    interpolation error that leaks the tones into the IM3 bins.
    """
    check_coherent(frequencies, length)

    t, x = _clip(wave, start, length)
    step = np.diff(t)

    amplitudes = []
    for frequency in frequencies:
        omega = 2.0 * math.pi * frequency
        w_start, w_end = _segment_weights(-1j * omega * step)
        phase = np.exp(-1j * omega * t[:-1])
        integral = np.sum(step * phase * (x[:-1] * w_start + x[1:] * w_end))
        amplitudes.append(2.0 * integral / length)
    return np.array(amplitudes)


# Levels and intercepts

def two_tone_levels(wave, start=SETTLE_S, length=WINDOW_S):
    if start < SETTLE_S - TIME_TOLERANCE_S:
        raise MeasurementError(f"window starts at {start * 1e9:g} ns, before {SETTLE_S * 1e9:g} ns of settling")

    amplitudes = np.abs(tone_amplitudes(wave, TONES_HZ + IM3_HZ + GUARD_HZ, start, length))
    fund = amplitudes[0:2]
    im3 = amplitudes[2:4]
    guard = amplitudes[4:7]

    if not np.all(np.isfinite(amplitudes)):
        raise MeasurementError("tone amplitudes are not finite")
    if np.min(fund) <= 0.0 or np.min(fund) < np.max(guard) * 10 ** (TONE_MARGIN_DB / 20):
        raise MeasurementError(
            "tones not found: the fundamentals are not "
            f"{TONE_MARGIN_DB:g} dB above the guard bins (off-bin tones or no signal)")
    if np.min(im3) <= 0.0:
        raise MeasurementError("IM3 not found: zero amplitude at an IM3 bin")

    floor = amplitude_dbm(np.max(guard)) if np.max(guard) > 0.0 else None
    return ToneLevels(
        fund_dbm=tuple(amplitude_dbm(a) for a in fund),
        im3_dbm=tuple(amplitude_dbm(a) for a in im3),
        floor_dbm=floor,
    )


def single_iip3(pin_dbm, levels):
    """IIP3 of each sideband from one power, each IM3 against its adjacent tone."""
    return tuple(pin_dbm + (fund - im3) / 2.0 for fund, im3 in zip(levels.fund_dbm, levels.im3_dbm))


def intercept(low_pin_dbm, low_levels, high_pin_dbm, high_levels):
    """Two-power IIP3 of the worse sideband, with its measured IM3 slope.

    Lines of fixed slope 1 and 3 are drawn through the mean of the two points,
    which makes the intercept the mean of the two single-power estimates.
    """
    span = high_pin_dbm - low_pin_dbm
    if not span > 0.0:
        raise MeasurementError(f"powers {low_pin_dbm} and {high_pin_dbm} dBm give no slope")

    low = single_iip3(low_pin_dbm, low_levels)
    high = single_iip3(high_pin_dbm, high_levels)
    iip3 = tuple((a + b) / 2.0 for a, b in zip(low, high))
    slope = tuple((b - a) / span for a, b in zip(low_levels.im3_dbm, high_levels.im3_dbm))

    worse = 0 if iip3[0] <= iip3[1] else 1
    return Intercept(
        iip3_dbm=iip3[worse],
        slope=slope[worse],
        sideband=SIDEBANDS[worse],
        sideband_iip3_dbm=iip3,
        sideband_slope=slope,
    )


def levels_of(result, start=SETTLE_S, length=WINDOW_S):
    """Accept either measured levels or a raw waveform from an instrument."""
    if isinstance(result, ToneLevels):
        return result
    if isinstance(result, Waveform):
        return two_tone_levels(result, start, length)
    raise MeasurementError(f"expected ToneLevels or Waveform, got {type(result).__name__}")


def measure_files(low_path, high_path, pins_dbm=PINS_DBM, column=1):
    low = two_tone_levels(read_wrdata(low_path, column))
    high = two_tone_levels(read_wrdata(high_path, column))
    return intercept(pins_dbm[0], low, pins_dbm[1], high)


def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP3 from two ngspice wrdata two-tone waveforms")
    parser.add_argument("low", help="waveform at the lower power")
    parser.add_argument("high", help="waveform at the higher power")
    parser.add_argument("--pins", type=float, nargs=2, default=PINS_DBM, metavar="DBM")
    parser.add_argument("--column", default="1", help="value column, index or header name")
    args = parser.parse_args(argv)

    column = int(args.column) if args.column.isdigit() else args.column
    try:
        result = measure_files(args.low, args.high, tuple(args.pins), column)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"iip3_dbm {result.iip3_dbm:.3f}")
    print(f"im3_slope {result.slope:.3f}")
    print(f"sideband {result.sideband}")
    for name, slope in zip(SIDEBANDS, result.sideband_slope):
        print(f"im3_slope_{name} {slope:.3f}")
    print(f"slope_valid {'yes' if result.valid else 'no'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
