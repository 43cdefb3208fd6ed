"""IIP3 and IM3 slope of one code held over temperature."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from thetalin import measure
from thetalin.power_sweep import JOBS, setup_label, two_tone_point

# the code the production search writes at tt, 27 C (iip3 bench)
HELD_CODE = 16
TEMPERATURES_C = (-20.0, 0.0, 27.0, 50.0, 85.0)


def held_line(temperature, code, point):
    return (f"temp {temperature:g} C: code {code}, iip3 {point.iip3_dbm:.3f} dBm, "
            f"sideband {point.sideband}, slopes {point.sideband_slope[0]:.3f} / {point.sideband_slope[1]:.3f}, "
            f"{'valid' if point.valid else 'not valid'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=HELD_CODE)
    parser.add_argument("--temperatures", type=float, nargs="+", default=TEMPERATURES_C, metavar="C")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs side by side")
    parser.add_argument("--folder", default="build/datasheet/held")
    args = parser.parse_args(argv)

    low, high = measure.PINS_DBM
    print(f"run held_sweep, code {args.code}, {setup_label(temperature=None)}, "
          f"{low:g} and {high:g} dBm per tone, worse sideband", flush=True)

    points = [(temperature, pin) for temperature in args.temperatures for pin in (low, high)]

    def one(point):
        temperature, pin = point
        return two_tone_point(args.code, pin, args.folder, temperature)[0]

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = pool.map(one, points)
        for temperature in args.temperatures:
            low_levels, high_levels = next(results), next(results)
            point = measure.intercept(low, low_levels, high, high_levels)
            print(held_line(temperature, args.code, point), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
