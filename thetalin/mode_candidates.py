"""Low-gain arrangements side by side at tt: gain in both modes, and the IIP3 peak in high gain."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thetalin import current_map, measure, twotone

ROOT = twotone.ROOT
CODES = (0, 16, 31)
CANDIDATES = {
    "gainstep_none": "no low-gain devices (reference)",
    "gainstep_steer": "current steering in the cascode, 2 + 9 + 9 devices",
    "gainstep_rfout": "nfet shunt at rf_out, off gate at 0 V like rf_out, Ld 5.6 nH",
    "design": "nfet shunt on the tap of Cout (lna_gainstep), Ld 5.4 nH",
}
LINE = re.compile(r"^code (\d+) lg (\d): gain (\S+) nf (\S+)$", re.M)


def ac_deck(cells, includes):
    lines = ["* thetalin gain in both modes at three codes", f".lib {twotone.plain_library()} tt",
             ".temp 27", ".param vdd=1.8 code=0"]
    lines += [f".include {Path(path).resolve()}" for path in list(cells) + list(includes)]
    lines += [f".include {ROOT / 'benches' / 'mixer_load.spice'}",
              f".include {ROOT / 'benches' / 'trim_levels.inc'}",
              "VDD vdd 0 {vdd}", "IREF vdd iref 20u",
              "VSRC src 0 dc 0 ac 1", "RSRC src rf_in 50 temp=-10.15",
              "RVEN ven 0 1k", "RIEN ien 0 1k", "VLG lg 0 0",
              "XDUT rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien vdd lg vdd 0 thetalin",
              "XMIX rf_out 0 mixer_load", "", ".control", "set num_threads=1"]
    for code in CODES:
        lines += [f"alterparam code = {code}", "reset"]
        for mode, level in ((0, 0), (1, 1.8)):
            lines += [f"alter vlg dc = {level:g}",
                      "ac lin 1 2.44g 2.44g", "let gain = db(v(rf_out))", 'set gain_value = "$&gain"',
                      "noise v(rf_out) vsrc lin 1 2.44g 2.44g",
                      "let nfk = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))",
                      f'echo "code {code} lg {mode}: gain $gain_value nf $&nfk"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ac(name, candidate, folder):
    cells, includes = current_map.candidate_files(candidate)
    cells = current_map.extracted_cells(cells)
    folder = Path(folder) / name / "ac"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ac.sp").write_text(ac_deck(cells, includes))
    twotone.write_spiceinit(folder)
    log = folder / "ngspice.log"
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    if status != 0 or "Error" in text or "checkvalid" in text:
        raise twotone.SimulationError(f"ngspice failed (exit {status}), see {log}")
    figures = {(int(code), int(mode)): (float(gain), float(nf)) for code, mode, gain, nf in LINE.findall(text)}
    if len(figures) != 2 * len(CODES):
        raise twotone.SimulationError(f"{log} has {len(figures)} of {2 * len(CODES)} results")
    return figures


def peak(rows):
    current, iip3, maxima = current_map.peak_of(rows)
    valid = [row for row in rows if row[3] is not None and row[3].valid]
    best = max(valid, key=lambda row: row[3].iip3_dbm) if valid else None
    return current, iip3, maxima, best


def report(results):
    reference = results["gainstep_none"][0]
    lines = ["Low-gain arrangements at tt", "===========================", "",
             "Written by `python3 -m thetalin.mode_candidates` (make mode-candidates), outside CI. Plain "
             "ngspice at tt, 1.8 V, 27 C, with the drawn blocks extracted and each candidate's own cells "
             "from schematic (spice/candidates). Gain is from source EMF to rf_out at 2.44 GHz with the mixer "
             "load, noise figure from .noise at 2.44 GHz. The high-gain loss is against the candidate with no "
             "low-gain devices at the same code. The peak columns come from the current map (code 31, reference "
             "current scaled 0.25 to 2.5, -35 and -30 dBm per tone) with lg low.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Candidate", "     - High gain at codes 0 / 16 / 31 (dB)",
             "     - High gain lost at codes 0 / 31 (dB)", "     - Low gain at codes 0 / 16 / 31 (dB)",
             "     - NF at code 0, high gain (dB)", "     - Map peak, -30 dBm (dBm at mA)",
             "     - Highest valid map point (dBm at mA)", "     - Interior maxima"]
    for name, (figures, rows) in results.items():
        high = [figures[(code, 0)][0] for code in CODES]
        low = [figures[(code, 1)][0] for code in CODES]
        lost = [reference[(code, 0)][0] - figures[(code, 0)][0] for code in (0, 31)]
        current, iip3, maxima, best = peak(rows)
        best_text = f"{best[3].iip3_dbm:+.2f} at {best[1]:.2f}" if best else "none"
        lines += [f"   * - {name}: {CANDIDATES[name]}",
                  "     - " + " / ".join(f"{value:.2f}" for value in high),
                  "     - " + " / ".join(f"{value:+.2f}" for value in lost),
                  "     - " + " / ".join(f"{value:.2f}" for value in low),
                  f"     - {figures[(0, 0)][1]:.4f}",
                  f"     - {iip3:+.2f} at {current:.2f}", f"     - {best_text}", f"     - {maxima}"]
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--folder", default="build/mode_candidates")
    parser.add_argument("--output", help="write the report here as well")
    args = parser.parse_args(argv)

    def one(name):
        candidate = None if name == "design" else ROOT / "spice" / "candidates" / name
        figures = run_ac(name, candidate, args.folder)
        rows, _ = current_map.run_map(name, candidate, current_map.REFERENCE_SCALES, measure.PINS_DBM,
                                      max(1, args.jobs // len(CANDIDATES)), args.folder, extracted=True)
        return name, (figures, rows)

    with ThreadPoolExecutor(max_workers=len(CANDIDATES)) as pool:
        results = dict(pool.map(one, CANDIDATES))
    current_map.publish(report(results), args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
