"""The RF return and the supply decoupling against the package's inductances, at tt.

Two arrangements, each with the design's decoupling: one ground (the design),
and Ls on its own return pin vss_rf (spice/candidates/package_return). For each,
mu over the inductance grid of the package stability row, gain at the nominal package,
and mu against the vss inductance past the point where it falls under 1. For the
design, mu against the damping resistor, and at the nominal package its gain.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thetalin import current_map, twotone

ROOT = twotone.ROOT
CODES = (0, 16, 31)
VSS_GRID_NH = (0.0, 0.2, 0.4)
VDD_GRID_NH = (0.5, 1.5)
SWEEP_VSS_NH = (0.0, 0.2, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.5, 2.0, 3.0)
SWEEP_CODE = 16
DAMPING_OHMS = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 6.0)
NOMINAL = {"lvdd": 1.0, "lvss": 0.2}
CANDIDATES = {
    "design": "one ground, the supply decoupling alone",
    "package_return": "Ls, the replica and the bypasses of top and vb on vss_rf, its inductance as vss's; 200 fF clamp",
    "package_return_ideal": "the same, vss_rf on the board's ground with no inductance",
}
DAMPING_LINE = "XRDEC ndec vss sky130_fd_pr__res_generic_po w=24 l=1"
POLY_OHMS_PER_SQUARE = 48
ROW = re.compile(r"^(mu|gain) (\S+) (\d+) (\d) (\S+) (\S+): (\S+)$", re.M)


def henries(nanohenries):
    """An inductance in henries; one of zero is 1 fH, since ngspice takes no zero inductor."""
    return max(nanohenries, 1e-6) * 1e-9


def cells_for(candidate, folder, damping_ohms=None):
    """Extracted cells and the candidate's top level, its damping resistor redrawn if asked."""
    place = None if candidate == "design" else ROOT / "spice" / "candidates" / "package_return"
    cells, includes = current_map.candidate_files(place)
    cells = current_map.extracted_cells(cells)
    if damping_ohms is not None:
        top = [path for path in includes if path.name == "thetalin.spice"][0]
        text = top.read_text()
        if DAMPING_LINE not in text:
            raise twotone.SimulationError(f"{top} has no damping resistor line to redraw")
        width = POLY_OHMS_PER_SQUARE / damping_ohms
        own = Path(folder) / "thetalin.spice"
        own.write_text(text.replace(DAMPING_LINE, f"XRDEC ndec vss sky130_fd_pr__res_generic_po w={width:g} l=1"))
        includes = [own if path == top else path for path in includes]
    return cells, includes


def die_lines(title, candidate, cells, includes, code, lvss_nh, lvdd_nh):
    """Models, cells, supply, package and the die; the die's vss is node 0 and the board's ground node board."""
    lines = [f"* thetalin {title}, {candidate}", f".lib {twotone.plain_library()} tt", ".temp 27",
             f".param vdd=1.8 code={code}"]
    lines += [f".include {Path(path).resolve()}" for path in list(cells) + list(includes)]
    lines += [f".include {ROOT / 'benches' / name}" for name in ("mixer_load.spice", "package.spice",
                                                                  "trim_levels.inc")]
    lines += ["VDD vdd_board board 1.8", "IREF vdd_board iref 20u",
              f"XPKG ant rf_in vdd_board vdd 0 board package lvdd={henries(lvdd_nh):g} lvss={henries(lvss_nh):g}",
              "RVEN ven 0 1k", "RIEN ien 0 1k", "VLG lg 0 0"]
    ground = "0"
    if candidate != "design":
        inductance = henries(0 if candidate == "package_return_ideal" else lvss_nh)
        lines += [f"LRET vss_rf nret {inductance:g}", "RRET nret board 0.05"]
        ground = "0 vss_rf"
    lines += [f"XDUT rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien vdd lg vdd {ground} thetalin",
              "XMIX rf_out 0 mixer_load"]
    return lines


def deck(candidate, cells, includes, points):
    """One deck: for each (tag, code, lg, vss inductance, vdd inductance) an sp run, as the stab deck reads mu."""
    lines = die_lines("package map", candidate, cells, includes, 0, NOMINAL["lvss"], NOMINAL["lvdd"])
    lines += ["VP1 ant board dc 0 ac 1 portnum 1 z0 50", "VP2 rf_out 0 dc 0 ac 0 portnum 2 z0 50",
              ".option klu", ".control", "set num_threads=1"]
    for tag, code, lg, lvss, lvdd in points:
        lines += [f"alter vt{bit} dc = {1.8 * ((code >> bit) & 1):g}" for bit in range(5)]
        lines.append(f"alter vlg dc = {1.8 * lg:g}")
        lines.append(f"alter l.xpkg.lvss = {henries(lvss):g}")
        lines.append(f"alter l.xpkg.lvdd = {henries(lvdd):g}")
        if candidate != "design":
            lines.append(f"alter lret = {henries(0 if candidate == 'package_return_ideal' else lvss):g}")
        lines += ["sp dec 40 0.1g 20g", "let delta = S_1_1*S_2_2 - S_1_2*S_2_1",
                  "let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - delta*conj(S_1_1)) + mag(S_1_2*S_2_1))",
                  "let mumin = vecmin(mu)", f'echo "mu {tag} {code} {lg} {lvss:g} {lvdd:g}: $&mumin"',
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_deck(candidate, cells, includes):
    """Gain from the source EMF at 2.44 GHz, code 16, high gain, with the nominal package."""
    lines = die_lines("package gain", candidate, cells, includes, SWEEP_CODE, NOMINAL["lvss"], NOMINAL["lvdd"])
    lines += ["VSRC src board dc 0 ac 1", "RSRC src ant 50", ".control", "set num_threads=1",
              "ac lin 1 2.44g 2.44g", "let g = db(v(rf_out))",
              f'echo "gain nominal {SWEEP_CODE} 0 {NOMINAL["lvss"]:g} {NOMINAL["lvdd"]:g}: $&g"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    twotone.write_spiceinit(folder)
    log = folder / "ngspice.log"
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^Error|checkvalid", text, re.M):
        raise twotone.SimulationError(f"ngspice failed (exit {status}), see {log}")
    return {(kind, tag, int(code), int(lg), float(lvss), float(lvdd)): float(value)
            for kind, tag, code, lg, lvss, lvdd, value in ROW.findall(text)}


def grid_points():
    return [("grid", code, lg, lvss, lvdd) for code in CODES for lg in (0, 1)
            for lvss in VSS_GRID_NH for lvdd in VDD_GRID_NH]


def sweep_points():
    return [("sweep", SWEEP_CODE, lg, lvss, NOMINAL["lvdd"]) for lg in (0, 1) for lvss in SWEEP_VSS_NH]


def run_candidate(candidate, base):
    folder = Path(base) / candidate
    folder.mkdir(parents=True, exist_ok=True)
    cells, includes = cells_for(candidate, folder)
    figures = simulate(folder / "grid", deck(candidate, cells, includes, grid_points() + sweep_points()))
    figures.update(simulate(folder / "gain", gain_deck(candidate, cells, includes)))
    expected = len(grid_points()) + len(sweep_points()) + 1
    if len(figures) != expected:
        raise twotone.SimulationError(f"{folder} gave {len(figures)} of {expected} figures")
    return figures


def run_damping(ohms, base):
    folder = Path(base) / f"damping_{ohms:g}"
    folder.mkdir(parents=True, exist_ok=True)
    cells, includes = cells_for("design", folder, ohms)
    figures = simulate(folder / "grid", deck("design", cells, includes, grid_points()))
    if len(figures) != len(grid_points()):
        raise twotone.SimulationError(f"{folder} gave {len(figures)} of {len(grid_points())} figures")
    return figures


def worst(figures, tag):
    rows = [(value, key) for key, value in figures.items() if key[0] == "mu" and key[1] == tag]
    value, key = min(rows)
    return value, key


def largest_inductance(figures, lg):
    """Largest swept vss inductance up to which mu holds at every step, and the first that fails."""
    held, failed = None, None
    for lvss in SWEEP_VSS_NH:
        if figures[("mu", "sweep", SWEEP_CODE, lg, lvss, NOMINAL["lvdd"])] >= 1:
            held = lvss
        else:
            failed = lvss
            break
    return held, failed


def report(results, damping):
    lines = ["Package: the RF return and the supply decoupling", "=================================================",
             "", "Written by `python3 -m thetalin.package_map` (make package-map), outside CI. Plain ngspice at tt, "
             "1.8 V, 27 C, with the drawn blocks extracted and the rest from schematic. The package model "
             "(benches/package.spice) sits between the die and the board: the antenna and the supply on the "
             "board's ground, 150 fF of pad from rf_in to the die's vss, 0.5 nH of rf_in inductance, 0.1 ohm in "
             "the vdd inductance and 0.05 ohm in each ground inductance. Port 2 is rf_out against the die's vss with "
             "the mixer load on it. mu is the Edwards-Sinsky figure's least value from 0.1 to 20 GHz. The "
             "split candidate's vss_rf inductance equals the vss inductance, or is zero where named.", "",
             "Inductance grid", "---------------", "",
             f"mu at codes {', '.join(map(str, CODES))} in both gain modes, vss inductances of "
             f"{', '.join(f'{value:g}' for value in VSS_GRID_NH)} nH and vdd inductances of "
             f"{', '.join(f'{value:g}' for value in VDD_GRID_NH)} nH. Gain is from the source EMF to rf_out at "
             f"2.44 GHz, code {SWEEP_CODE}, high gain, with the nominal package ({NOMINAL['lvss']:g} nH of vss and "
             f"{NOMINAL['lvdd']:g} nH of vdd inductance).", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Arrangement", "     - Worst mu over the grid (code, lg, vss / vdd inductance in nH)",
             "     - Grid points with mu under 1", "     - Gain, nominal package (dB)",
             "     - Largest vss inductance holding mu, high / low gain (nH)"]
    for name, figures in results.items():
        value, key = worst(figures, "grid")
        under = sum(1 for k, v in figures.items() if k[0] == "mu" and k[1] == "grid" and v < 1)
        total = sum(1 for k in figures if k[0] == "mu" and k[1] == "grid")
        gain = figures[("gain", "nominal", SWEEP_CODE, 0, NOMINAL["lvss"], NOMINAL["lvdd"])]
        holding = []
        for lg in (0, 1):
            held, failed = largest_inductance(figures, lg)
            text = "none" if held is None else f"{held:g}"
            holding.append(text + (f" (under 1 at {failed:g})" if failed is not None else
                                 f" (held to {SWEEP_VSS_NH[-1]:g})"))
        lines += [f"   * - {name}: {CANDIDATES[name]}",
                  f"     - {value:.3f} ({key[2]}, {key[3]}, {key[4]:g} / {key[5]:g})",
                  f"     - {under} of {total}", f"     - {gain:.2f}", "     - " + " / ".join(holding)]
    lines += ["", "vss inductance sweep", "--------------------", "",
              f"mu at code {SWEEP_CODE} with {NOMINAL['lvdd']:g} nH of vdd inductance, high / low gain.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - vss inductance (nH)"]
    lines += [f"     - {name}" for name in results]
    for lvss in SWEEP_VSS_NH:
        lines.append(f"   * - {lvss:g}")
        for figures in results.values():
            pair = [figures[("mu", "sweep", SWEEP_CODE, lg, lvss, NOMINAL["lvdd"])] for lg in (0, 1)]
            lines.append("     - " + " / ".join(f"{value:.3f}" for value in pair))
    lines += ["", "Damping resistor", "----------------", "",
              "The design with its damping resistor redrawn (res_generic_po, 1 um long, width for the "
              "value at 48 ohm per square), worst mu over the inductance grid.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Damping (ohm)", "     - Worst mu (code, lg, "
              "vss / vdd inductance in nH)", "     - Grid points with mu under 1"]
    for ohms, figures in damping.items():
        value, key = worst(figures, "grid")
        under = sum(1 for v in figures.values() if v < 1)
        lines += [f"   * - {ohms:g}", f"     - {value:.3f} ({key[2]}, {key[3]}, {key[4]:g} / {key[5]:g})",
                  f"     - {under} of {len(figures)}"]
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--folder", default="build/package_map")
    parser.add_argument("--output", help="write the report here as well")
    args = parser.parse_args(argv)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        candidates = {name: pool.submit(run_candidate, name, args.folder) for name in CANDIDATES}
        damped = {ohms: pool.submit(run_damping, ohms, args.folder) for ohms in DAMPING_OHMS}
        results = {name: future.result() for name, future in candidates.items()}
        damping = {ohms: future.result() for ohms, future in damped.items()}
    current_map.publish(report(results, damping), args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
