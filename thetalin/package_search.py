"""The production search on the nominal package model at tt and ff, beside the bare die's.

Each search is the iip3 bench under `signoff sim` at the corner, once on the
bare die and once with signoff's parameter package=1. The package code sweep
at tt (code_sweep --package) gives the best valid code beside them.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thetalin import code_sweep, search, twotone
from thetalin.current_map import publish

ROOT = twotone.ROOT
CORNERS = ("tt", "ff_hot")
WRITTEN = re.compile(r"^written code (\d+): \w+ sideband worse, slopes (\S+) / (\S+) ", re.M)
FIGURE = re.compile(r"^iip3_dbm = (\S+)$", re.M)


def run_search(corner, package, folder):
    """Written code, both slopes and IIP3 of one search under signoff sim."""
    out = Path(folder) / f"{corner}_{'package' if package else 'bare'}"
    command = ["signoff", "sim", "signoff/thetalin.toml", "iip3", "--corner", corner, "--out", str(out)]
    if package:
        command += ["--at", "package=1"]
    log = Path(folder) / f"{out.name}.log"
    with log.open("w") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise twotone.SimulationError(f"signoff sim exited with {status}, see {log}")
    logs = sorted((out / "spec" / "iip3").glob("*/command.log"))
    if len(logs) != 1:
        raise twotone.SimulationError(f"{out} holds {len(logs)} iip3 command logs, not one")
    text = logs[0].read_text(errors="replace")
    written, figure = WRITTEN.search(text), FIGURE.search(text)
    if written is None or figure is None:
        raise twotone.SimulationError(f"{logs[0]} has no written code or IIP3")
    return int(written.group(1)), written.group(2), written.group(3), float(figure.group(1))


def report(searches, curve, netlist):
    best, best_iip3, _ = search.best_of_all({code: point for code, (_, point) in curve.items()})
    point = curve[best][1]
    lines = ["Production search on the package model", "=======================================", "",
             "Written by `python3 -m thetalin.package_search` (make package-search), outside CI. Each "
             "search is the iip3 bench under `signoff sim` at its corner, on the bare die and on the nominal "
             "package model (benches/package.spice: 1 nH of vdd and 0.2 nH of vss inductance, 150 fF of pad and "
             "0.5 nH of inductance at rf_in), with the drawn blocks extracted. The code sweep is "
             f"`python3 -m thetalin.code_sweep --extracted --package` at tt ({netlist}).", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Netlist", "     - Written code", "     - IM3 slopes, lower / upper",
             "     - IIP3 (dBm)"]
    for (corner, package), (code, lower, upper, iip3) in searches.items():
        lines += [f"   * - {corner}", f"     - {'nominal package' if package else 'bare die'}",
                  f"     - {code}", f"     - {lower} / {upper}", f"     - {iip3:+.2f}"]
    lines += ["   * - tt", "     - nominal package, best valid code of the sweep", f"     - {best}",
              f"     - {point.slopes_text()}", f"     - {best_iip3:+.2f}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--folder", default="build/package_search")
    parser.add_argument("--output", help="write the report here as well")
    parser.add_argument("--sweep-output", help="write the package code sweep's report here as well")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    keys = [(corner, package) for corner in CORNERS for package in (False, True)]
    # each search runs four two-tone points side by side
    with ThreadPoolExecutor(max_workers=max(1, args.jobs // 4)) as pool:
        searches = dict(zip(keys, pool.map(lambda key: run_search(key[0], key[1], folder), keys)))
    curve, netlist = code_sweep.sweep(args.jobs, folder / "sweep", extracted=True, package=True)
    publish(code_sweep.report(curve, netlist, package=True), args.sweep_output)
    publish(report(searches, curve, netlist), args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
