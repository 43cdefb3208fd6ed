"""IIP3 against core current, with the reference current scaled at a fixed code."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from thetalin import frame, measure, twotone

ROOT = twotone.ROOT
CORE_PROBE = "i(l.xdut.xld.l1)"
MAP_CODE = 31
REFERENCE_SCALES = (0.25, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.25, 1.5, 2.0, 2.5)


def candidate_chain(folder):
    """The candidate's folder, then the folders it is based on (a based_on file names one)."""
    chain = []
    while folder is not None:
        folder = Path(folder)
        if not folder.is_dir():
            raise twotone.SimulationError(f"no candidate folder {folder}")
        if folder in chain:
            raise twotone.SimulationError(f"candidate {folder} is based on itself")
        chain.append(folder)
        base = folder / "based_on"
        folder = folder.parent / base.read_text().strip() if base.is_file() else None
    return chain


def extracted_cells(cells):
    return twotone.extracted_cells(cells)


def netlist_label(cells):
    drawn = [path.stem.removesuffix("_merged") for path in cells if path.parent == twotone.EXTRACTED]
    return f"extracted {', '.join(drawn)}, schematic of the rest" if drawn else "schematic"


def candidate_files(folder):
    """The project's cells and top level, each replaced by the candidate's own where it has one."""
    chain = [] if folder is None else candidate_chain(folder)

    def pick(path):
        for own in (place / Path(path).name for place in chain):
            if own.is_file():
                return own
        return Path(path)

    cells = [pick(path) for path in twotone.CELL_FILES]
    includes = [pick(path) for path in twotone.INCLUDES]

    # A candidate's own extra files (the wire loads of a block since drawn)
    # go ahead of the top level, which instantiates them.
    known = {path.name for path in cells + includes}
    extra = {}
    for place in chain:
        for path in sorted(place.glob("*.spice")):
            if path.name not in known:
                extra.setdefault(path.name, path)
    return cells, list(extra.values()) + includes


def map_point(folder, scale, pin_dbm, cells, includes, code=MAP_CODE, ngspice="ngspice", package=False):
    """Core current and tone levels of one plain two-tone run at tt."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = twotone.two_tone_deck(
        code, pin_dbm, twotone.PLAIN_VDD, sel=frame.SEL_OFF, includes=includes,
        iref_a=twotone.IREF_A * scale, cell_files=cells, probes=(CORE_PROBE,), package=package)
    (folder / twotone.DECK_NAME).write_text(deck)
    twotone.write_spiceinit(folder)
    output = folder / twotone.OUTPUT_NAME
    if output.exists():
        output.unlink()
    with (folder / twotone.LOG_NAME).open("w") as stream:
        status = twotone.subprocess.run(
            [ngspice, "-b", twotone.DECK_NAME], cwd=folder, stdout=stream,
            stderr=twotone.subprocess.STDOUT, stdin=twotone.subprocess.DEVNULL).returncode
    if status != 0:
        raise twotone.SimulationError(f"ngspice exited with {status} in {folder}")
    core = measure.window_mean(measure.read_wrdata(output, CORE_PROBE))
    levels = measure.levels_of(measure.read_wrdata(output, "v(rf_out)"))
    return core, levels


def run_map(name, candidate, scales, pins_dbm, jobs, folder, extracted=False):
    cells, includes = candidate_files(candidate)
    if extracted:
        cells = extracted_cells(cells)
    tasks = [(scale, pin) for scale in scales for pin in pins_dbm]

    def one(task):
        scale, pin = task
        where = Path(folder) / name / f"iref{scale:g}_{twotone.run_name(MAP_CODE, pin)}"
        return task, map_point(where, scale, pin, cells, includes)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, tasks))

    rows = []
    for scale in scales:
        core = results[(scale, pins_dbm[-1])][0]
        single = min(measure.single_iip3(pins_dbm[-1], results[(scale, pins_dbm[-1])][1]))
        point = None
        if len(pins_dbm) == 2:
            point = measure.intercept(pins_dbm[0], results[(scale, pins_dbm[0])][1],
                                      pins_dbm[1], results[(scale, pins_dbm[1])][1])
        rows.append((scale, 1e3 * core, single, point))
    return rows, netlist_label(cells)


def peak_of(rows):
    currents = np.array([row[1] for row in rows])
    iip3 = np.array([row[2] for row in rows])
    best = int(np.argmax(iip3))
    maxima = [index for index in range(1, len(rows) - 1)
              if iip3[index] > iip3[index - 1] and iip3[index] > iip3[index + 1]]
    return currents[best], iip3[best], len(maxima)


def report(name, title, rows, pins_dbm, netlist="schematic", command=None):
    current, iip3, maxima = peak_of(rows)
    command = command or f"python3 -m thetalin.current_map {name}` (make map-{name}"
    lines = [title, "=" * len(title), "",
             f"Written by `{command}). Code {MAP_CODE}, reference current scaled, plain ngspice "
             f"at tt, 1.8 V, 27 C, {netlist}, with the estimated wire loads of the blocks not "
             f"drawn. IIP3 is taken from the worse sideband at {pins_dbm[-1]:g} dBm per tone. The "
             f"core current is the mean under the tones.",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Reference scale", "     - Core current (mA)", f"     - IIP3 at {pins_dbm[-1]:g} dBm (dBm)"]
    if len(pins_dbm) == 2:
        lines += [f"     - IIP3, {pins_dbm[0]:g} and {pins_dbm[1]:g} dBm (dBm)",
                  "     - IM3 slopes, lower / upper", "     - Valid"]
    for scale, core, single, point in rows:
        lines += [f"   * - {scale:g}", f"     - {core:.2f}", f"     - {single:+.2f}"]
        if point is not None:
            lines += [f"     - {point.iip3_dbm:+.2f}", f"     - {point.slopes_text()}",
                      f"     - {'yes' if point.valid else 'no'}"]
    lines += ["", f"Highest point: {iip3:+.2f} dBm at {current:.2f} mA. Interior maxima: {maxima}."]
    valid = [row for row in rows if row[3] is not None and row[3].valid]
    if len(pins_dbm) == 2:
        if valid:
            best = max(valid, key=lambda row: row[3].iip3_dbm)
            lines.append(f"Highest point with both IM3 slopes within 2.5 to 3.5: "
                         f"{best[3].iip3_dbm:+.2f} dBm at {best[1]:.2f} mA.")
        else:
            lines.append("No point has both IM3 slopes within 2.5 to 3.5.")
    lines.append("")
    return "\n".join(lines)


def publish(text, output=None):
    """Print a report and, when asked, write it to a file too."""
    print(text)
    if output:
        Path(output).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", help="candidate name, a folder under spice/candidates, or 'design'")
    parser.add_argument("--title", help="heading of the report")
    parser.add_argument("--scales", type=float, nargs="+", default=REFERENCE_SCALES)
    parser.add_argument("--slope", action="store_true", help="also run -35 dBm and print the IM3 slope")
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--folder", default="build/maps")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the drawn blocks from build/extracted")
    parser.add_argument("--output", help="write the report here as well")
    args = parser.parse_args(argv)

    candidate = None if args.name == "design" else ROOT / "spice" / "candidates" / args.name
    pins = measure.PINS_DBM if args.slope else (measure.PINS_DBM[-1],)
    rows, netlist = run_map(args.name, candidate, args.scales, pins, args.jobs, args.folder, args.extracted)
    suffix = "_extracted" if args.extracted else ""
    command = (f"python3 -m thetalin.current_map {args.name}{' --extracted' if args.extracted else ''}"
               f"` (make map-{args.name}{suffix}")
    text = report(args.name, args.title or f"IIP3 against core current, {args.name}{suffix}", rows,
                  pins, netlist, command)
    publish(text, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
