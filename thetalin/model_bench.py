"""Model benches: the core model against the transistors, and the trim search on the model."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thetalin import core_model, frame, measure, search, twotone

AGREEMENT_CODES = (0, 15, 31)
PARALLEL_RUNS = int(os.environ.get("THETALIN_PARALLEL_RUNS", "4"))


class ModelTester(search.Instrument):
    """The production search's tester with the core model in place of the chip.

    Frames are decoded as the register decodes them; each point runs the
    model two-tone once and is kept, so the search and the sweep share runs.
    """

    def __init__(self, setup, fits, levels):
        self.setup = setup
        self.fits = fits
        self.levels = levels
        self.code = None

    def write_frame(self, bits):
        try:
            _, self.code = frame.decode(bits)
        except frame.FrameError as error:
            raise search.SearchError(str(error)) from None

    def release_force(self):
        pass

    def two_tone(self, pin_dbm):
        if self.code is None:
            raise search.SearchError("no frame written before the two-tone run")
        return self.levels[(self.code, pin_dbm)]


def measure_points(points, run, label):
    """Tone levels and run time of two-tone points side by side, each printed as it ends."""

    def one(point):
        code, pin_dbm = point
        started = time.perf_counter()
        levels = measure.levels_of(run(code, pin_dbm).waveform)
        print(f"code {code} at {pin_dbm:g} dBm, {label}: fund {max(levels.fund_dbm):.2f} dBm, "
              f"IM3 {levels.im3_dbm[0]:.2f} / {levels.im3_dbm[1]:.2f} dBm", flush=True)
        return point, (levels, time.perf_counter() - started)

    with ThreadPoolExecutor(max_workers=max(1, PARALLEL_RUNS)) as pool:
        return dict(pool.map(one, points))


def model_levels(setup, fits, points):
    folder = setup.folder / "model_twotone"
    return measure_points(points, lambda code, pin_dbm: core_model.model_two_tone(
        setup, fits[code], pin_dbm, folder / twotone.run_name(code, pin_dbm)), "model")


def transistor_levels(setup, points):
    folder = setup.folder / "transistor_twotone"
    return measure_points(points, lambda code, pin_dbm: twotone.run_two_tone(
        code, pin_dbm, folder / twotone.run_name(code, pin_dbm)), "transistors")


def intercepts(results, codes):
    low, high = measure.PINS_DBM
    return {code: measure.intercept(low, results[(code, low)][0], high, results[(code, high)][0])
            for code in codes}


def print_fit(fits):
    for code, fit in sorted(fits.items()):
        errors = ", ".join(f"{device} {expansion.rms_error:.1e}" for device, expansion in fit.devices.items())
        print(f"fit code {code}: core {1e3 * fit.bias.icore:.3f} mA, DC fit rms error {errors} of the current")


def agreement(folder):
    setup = core_model.setup(folder)
    codes = list(AGREEMENT_CODES)
    points = core_model.operating_points(setup, codes, jobs=len(codes))
    fits = core_model.fit_core(setup, points, jobs=len(codes))
    print_fit(fits)
    small = core_model.model_small_signal(setup, fits, jobs=len(codes))

    pairs = [(code, pin) for code in codes for pin in measure.PINS_DBM]
    model = model_levels(setup, fits, pairs)
    transistor = transistor_levels(setup, pairs)
    model_points = intercepts(model, codes)
    transistor_points = intercepts(transistor, codes)

    print()
    print("| code | IIP3 transistors (dBm) | IIP3 model (dBm) | error (dB) | slopes t | slopes m "
          "| valid t / m | gain t / m (dB) | S11 t / m (dB) | NF t / m (dB) |")
    print("|---:|---:|---:|---:|---:|---:|:---:|---:|---:|---:|")
    worst = 0.0
    for code in codes:
        bias, ours = points[code], small[code]
        error = model_points[code].iip3_dbm - transistor_points[code].iip3_dbm
        worst = max(worst, abs(error))
        print(f"| {code} | {transistor_points[code].iip3_dbm:.2f} | {model_points[code].iip3_dbm:.2f} "
              f"| {error:+.2f} | {transistor_points[code].slopes_text()} | {model_points[code].slopes_text()} "
              f"| {'yes' if transistor_points[code].valid else 'no'} / {'yes' if model_points[code].valid else 'no'} "
              f"| {bias.gain_db:.2f} / {ours['gain_db']:.2f} | {bias.s11_db:.2f} / {ours['s11_db']:.2f} "
              f"| {bias.nf_db:.2f} / {ours['nf_db']:.2f} |")
    print()

    # one run of each at the same code and power, one ngspice thread each
    timed = (15, measure.PINS_DBM[1])
    model_seconds, transistor_seconds = model[timed][1], transistor[timed][1]
    print(f"one two-tone run at code {timed[0]}, {timed[1]:g} dBm: transistors {transistor_seconds:.1f} s, "
          f"model {model_seconds:.1f} s")
    print(f"speed_ratio = {transistor_seconds / model_seconds:.2f}")
    print(f"iip3_error_db = {worst:.3f}")
    return 0


def trim(folder):
    setup = core_model.setup(folder)
    codes = list(range(frame.CODES))
    jobs = max(1, PARALLEL_RUNS)
    points = core_model.operating_points(setup, codes, jobs=jobs)
    fits = core_model.fit_core(setup, points, jobs=jobs)
    print_fit(fits)

    results = model_levels(setup, fits, [(code, pin) for code in codes for pin in measure.PINS_DBM])
    curve = intercepts(results, codes)
    print()
    for code, point in sorted(curve.items()):
        print(f"model code {code}: iip3 {point.iip3_dbm:.3f} dBm, slopes {point.slopes_text()}, "
              f"{'valid' if point.valid else 'not valid'}")
    best, best_iip3, _ = search.best_of_all(curve)
    print(f"best valid of all codes: {best}, {best_iip3:.2f} dBm, slopes {curve[best].slopes_text()}")

    tester = ModelTester(setup, fits, {point: levels for point, (levels, _) in results.items()})
    result = search.trim(tester)
    print(f"search measured codes {sorted(result.codes)} and wrote code {result.code}, "
          f"{result.iip3_dbm:.2f} dBm, slopes {result.intercepts[result.code].slopes_text()}")
    print(f"trim_code = {result.code}")
    print(f"best_code = {best}")
    print(f"loss_db = {best_iip3 - result.iip3_dbm:.3f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("agreement", "trim"))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/model)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or "build/model") / args.bench
    folder.mkdir(parents=True, exist_ok=True)
    return agreement(folder) if args.bench == "agreement" else trim(folder)


if __name__ == "__main__":
    sys.exit(main())
