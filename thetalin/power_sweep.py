"""Two-tone fundamental and IM3 against input power per tone at one code."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thetalin import measure, twotone
from thetalin.current_map import netlist_label

DEFAULT_CODE = 16
POWERS_DBM = (-45.0, -20.0, 2.5)
JOBS = 2


def setup_label(temperature="27 C"):
    """Corner, supply and netlists of the runs, for the first line of a log."""
    header, netlist, vdd = twotone.signoff_setup()
    if header is not None or netlist is not None:
        return f"sign-off header and netlist, {vdd:g} V"
    cells = twotone.extracted_cells(twotone.CELL_FILES)
    parts = [f"plain ngspice at {twotone.PLAIN_CORNER}", f"{vdd:g} V", temperature, netlist_label(cells)]
    return ", ".join(part for part in parts if part)


def power_points(start, stop, step):
    if not step > 0 or stop < start:
        raise ValueError(f"no powers from {start:g} to {stop:g} dBm in steps of {step:g} dB")
    count = int(round((stop - start) / step)) + 1
    return [round(start + index * step, 6) for index in range(count)]


def two_tone_point(code, pin_dbm, folder, temperature=None):
    """Tone levels and mean supply current of one run."""
    where = Path(folder) / twotone.run_name(code, pin_dbm, temperature)
    run = twotone.run_two_tone(code, pin_dbm, where, temperature=temperature)
    return measure.levels_of(run.waveform), run.supply_current_a


def power_line(pin_dbm, levels, supply_a):
    floor = "none" if levels.floor_dbm is None else f"{levels.floor_dbm:.2f} dBm"
    return (f"pin {pin_dbm:.1f} dBm: fund {levels.fund_dbm[0]:.2f} / {levels.fund_dbm[1]:.2f} dBm, "
            f"im3 {levels.im3_dbm[0]:.2f} / {levels.im3_dbm[1]:.2f} dBm, floor {floor}, "
            f"supply {1e3 * supply_a:.3f} mA")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=DEFAULT_CODE)
    parser.add_argument("--powers", type=float, nargs=3, default=POWERS_DBM,
                        metavar=("START", "STOP", "STEP"), help="power per tone in dBm")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs side by side")
    parser.add_argument("--folder", default="build/datasheet/power")
    args = parser.parse_args(argv)

    powers = power_points(*args.powers)
    print(f"run power_sweep, code {args.code}, {setup_label()}, "
          f"tones {measure.TONES_HZ[0] / 1e9:g} and {measure.TONES_HZ[1] / 1e9:g} GHz", flush=True)

    def one(pin_dbm):
        return two_tone_point(args.code, pin_dbm, args.folder)

    # map returns in order, so a line waits for the runs before it
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for pin_dbm, (levels, supply) in zip(powers, pool.map(one, powers)):
            print(power_line(pin_dbm, levels, supply), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
