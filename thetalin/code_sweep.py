"""Two-tone IIP3 at all 32 codes on transistors, plain ngspice at tt."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thetalin import frame, measure, search, twotone
from thetalin.current_map import extracted_cells, map_point, netlist_label, publish


def sweep(jobs, folder, extracted=False, package=False):
    cells, includes = twotone.CELL_FILES, twotone.INCLUDES
    if extracted:
        cells = extracted_cells(cells)
    tasks = [(code, pin) for code in range(frame.CODES) for pin in measure.PINS_DBM]

    def one(task):
        code, pin = task
        where = Path(folder) / twotone.run_name(code, pin)
        return task, map_point(where, 1.0, pin, cells, includes, code=code, package=package)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, tasks))

    low, high = measure.PINS_DBM
    curve = {}
    for code in range(frame.CODES):
        core = results[(code, high)][0]
        point = measure.intercept(low, results[(code, low)][1], high, results[(code, high)][1])
        curve[code] = (1e3 * core, point)
    return curve, netlist_label(cells)


def report(curve, netlist="schematic", package=False):
    best, best_iip3, _ = search.best_of_all({code: point for code, (_, point) in curve.items()})
    ends = {code: curve[code][1].iip3_dbm for code in (0, frame.CODES - 1)}
    title = "IIP3 over the codes at tt" + (" on the nominal package" if package else "")
    lines = [title, "=" * len(title), "",
             f"Written by `python3 -m thetalin.code_sweep{' --package' if package else ''}` "
             f"(make {'package-search' if package else 'code-sweep'}), outside CI. Plain ngspice "
             f"at tt, 1.8 V, 27 C, {netlist}, with the estimated wire loads of the blocks not drawn, "
             + ("on the nominal package model (benches/package.spice: 1 nH of vdd and 0.2 nH of vss "
                "inductance, 150 fF of pad and 0.5 nH of inductance at rf_in), " if package else "") +
             "-35 and -30 dBm per tone, worse sideband. A code is valid where the IM3 slopes of "
             "both sidebands lie within 2.5 to 3.5. The core current is the mean under the "
             "-30 dBm tones.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Code", "     - Core current (mA)", "     - IIP3 (dBm)", "     - IM3 slopes, lower / upper",
             "     - Valid"]
    for code, (core, point) in sorted(curve.items()):
        lines += [f"   * - {code}", f"     - {core:.3f}", f"     - {point.iip3_dbm:+.2f}",
                  f"     - {point.slopes_text()}", f"     - {'yes' if point.valid else 'no'}"]
    lines += ["", f"Best valid code: {best} at {best_iip3:+.2f} dBm, "
              f"{best_iip3 - ends[0]:.2f} dB above code 0 and "
              f"{best_iip3 - ends[frame.CODES - 1]:.2f} dB above code {frame.CODES - 1}.", ""]
    return "\n".join(lines)


def signoff_ends(codes, jobs):
    """Two-power IIP3 at the given codes on the sign-off netlist of the current corner."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/code_sweep_signoff")
    tasks = [(code, pin) for code in codes for pin in measure.PINS_DBM]

    def one(task):
        code, pin = task
        run = twotone.run_two_tone(code, pin, folder / twotone.run_name(code, pin))
        return task, measure.levels_of(run.waveform)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        levels = dict(pool.map(one, tasks))
    low, high = measure.PINS_DBM
    for code in codes:
        point = measure.intercept(low, levels[(code, low)], high, levels[(code, high)])
        print(f"iip3_code{code}_dbm = {point.iip3_dbm:.3f}")
        print(f"im3_slope_code{code} = {point.slope:.3f}")
        print(f"code {code}: sideband slopes {point.slopes_text()}, {'valid' if point.valid else 'not valid'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--folder", default="build/code_sweep")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the drawn blocks from build/extracted")
    parser.add_argument("--output", help="write the report here as well")
    parser.add_argument("--package", action="store_true", help="on the nominal package model")
    parser.add_argument("--signoff-codes", type=int, nargs="+",
                        help="only these codes, on the sign-off netlist and corner, as figures")
    args = parser.parse_args(argv)
    if args.signoff_codes:
        signoff_ends(args.signoff_codes, args.jobs)
        return 0
    curve, netlist = sweep(args.jobs, args.folder, args.extracted, args.package)
    publish(report(curve, netlist, args.package), args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
