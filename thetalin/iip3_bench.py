"""Production trim on the simulated tester, then IIP3, IM3 slope and power at the written code."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thetalin import frame, register_sim, search, twotone
from thetalin.measure import PINS_DBM, intercept, levels_of, single_iip3
from thetalin.search import SLOPE_TEXT

# A shipped part is trimmed once at the tester's temperature
TESTER_TEMPERATURE_C = 27
FIELD_TEMPERATURES_C = (-20, 85)

IREF_A = 20e-6

# Points measured side by side, one ngspice thread each
PARALLEL_RUNS = int(os.environ.get("THETALIN_PARALLEL_RUNS", "4"))


class SimulatedTester(search.Instrument):
    """A tester whose frames pass through the register RTL in Icarus.

    The register outputs set the DC levels of trim0..trim4, ven and ien in the
    ngspice two-tone run. A real bench would drive the serial pins instead.
    """

    def __init__(self, folder, build_dir=None, temperature=None, package=False):
        self.folder = Path(folder)
        self.build_dir = build_dir
        self.temperature = temperature
        self.package = package
        self.operations = [register_sim.Reset()]
        self.forced = False
        self.outputs = register_sim.run(self.operations, build_dir)[-1]
        self.runs = {}

    def write_frame(self, bits):
        self.operations.append(register_sim.Frame(bits))
        self.outputs = register_sim.run(self.operations, self.build_dir)[-1]

    def release_force(self):
        self.forced = False

    def selected(self):
        if self.outputs.ven and self.outputs.ien:
            raise search.SearchError("register drives ven and ien together")
        if self.outputs.ven:
            return frame.SEL_VB
        if self.outputs.ien:
            return frame.SEL_COPY
        return frame.SEL_OFF

    def two_tone(self, pin_dbm, temperature=None):
        return self.two_tone_many([(None, pin_dbm, temperature)])[0]

    def two_tone_many(self, requests):
        """Each frame goes through the register in turn, then the runs go side by side.

        A request is (frame bits or None for the frame already written, pin_dbm)
        with an optional temperature.
        """
        jobs = []
        for request in requests:
            bits, pin_dbm = request[:2]
            temperature = request[2] if len(request) > 2 else None
            if bits is not None:
                self.write_frame(bits)
                self.release_force()
            if temperature is None:
                temperature = self.temperature
            jobs.append((self.outputs.trim, self.selected(), pin_dbm, temperature))

        def run(job):
            code, sel, pin_dbm, temperature = job
            folder = self.folder / twotone.run_name(code, pin_dbm, temperature)
            result = twotone.run_two_tone(code, pin_dbm, folder=folder, sel=sel, temperature=temperature,
                                          package=self.package)
            levels = levels_of(result.waveform)
            where = "" if temperature is None else f" at {temperature:g} C"
            print(f"code {code:2d} at {pin_dbm:g} dBm{where}: fund {max(levels.fund_dbm):.2f} dBm, "
                  f"IM3 {levels.im3_dbm[0]:.2f} / {levels.im3_dbm[1]:.2f} dBm", flush=True)
            return result

        # A point measured before (the trimmed code's, for the power) is not run again
        fresh = [job for job in dict.fromkeys(jobs) if job not in self.runs]
        with ThreadPoolExecutor(max_workers=max(1, min(PARALLEL_RUNS, len(fresh)))) as pool:
            self.runs.update(zip(fresh, pool.map(run, fresh)))
        self.last_run = self.runs[jobs[-1]]
        return [self.runs[job].waveform for job in jobs]


def supply_power_mw(tester, code, pin_dbm):
    """Supply power at a code, from the mean supply current of a two-tone run."""
    _, _, vdd = twotone.signoff_setup()
    tester.write_frame(frame.bits(code))
    tester.two_tone(pin_dbm)
    return 1e3 * vdd * (tester.last_run.supply_current_a + IREF_A)


class HeldEnd:
    """One end of the temperature range for the held code."""

    def __init__(self, temperature, point, singles):
        self.temperature = temperature
        self.point = point
        self.singles = singles


def held_figure(ends):
    """The end that sets the held IIP3, and the slope row's figure.

    The figure is the valid end with the lower IIP3. An end whose slopes are
    not valid has no intercept, so it is set aside only where its IM3
    relative to the tones sits below the figure's at both powers, that is
    where its single-power IIP3 of the worse sideband is the higher at each.
    Relative IM3 is compared because the gain moves by about 1.5 dB between
    the ends. Any other end leaves the figure undecided, and its slope
    farthest from 3 is returned so that the slope row fails.
    """
    valid = [end for end in ends if end.point.valid]
    if not valid:
        worst = min(ends, key=lambda end: end.point.iip3_dbm)
        return worst, worst.point.outer_slope, [f"no end has both IM3 slopes within {SLOPE_TEXT}"]
    figure = min(valid, key=lambda end: end.point.iip3_dbm)
    notes = []
    for end in ends:
        if end.point.valid:
            continue
        below = all(min(end.singles[pin]) > min(figure.singles[pin]) for pin in PINS_DBM)
        if not below:
            notes.append(f"{end.temperature} C: slopes not valid and IM3 relative to the tones not below the "
                         f"{figure.temperature} C end's at both powers, undecided")
            return end, end.point.outer_slope, notes
        notes.append(f"{end.temperature} C: slopes not valid, IM3 relative to the tones below the "
                     f"{figure.temperature} C end's at both powers")
    return figure, figure.point.outer_slope, notes


def report_held(tester, result):
    """IIP3 of the 27 C code at both ends of the temperature range."""
    tester.write_frame(frame.bits(result.code))
    requests = [(None, pin, temperature) for temperature in FIELD_TEMPERATURES_C for pin in PINS_DBM]
    waves = iter(tester.two_tone_many(requests))
    ends = []
    for temperature in FIELD_TEMPERATURES_C:
        levels = {pin: levels_of(next(waves)) for pin in PINS_DBM}
        point = intercept(PINS_DBM[0], levels[PINS_DBM[0]], PINS_DBM[1], levels[PINS_DBM[1]])
        singles = {pin: single_iip3(pin, levels[pin]) for pin in PINS_DBM}
        print(f"code {result.code} held at {temperature} C: IIP3 {point.iip3_dbm:.2f} dBm "
              f"({point.sideband} sideband), slopes {point.slopes_text()}, "
              f"{'valid' if point.valid else 'not valid'}")
        ends.append(HeldEnd(temperature, point, singles))
    figure, slope, notes = held_figure(ends)
    for note in notes:
        print(f"held end at {note}")
    print(f"held figure from the {figure.temperature} C end")
    print(f"held_code = {result.code}")
    print(f"held_iip3_dbm = {figure.point.iip3_dbm:.3f}")
    print(f"held_im3_slope = {slope:.3f}")


def corner_temperature():
    """The run's temperature: the sign-off corner's, else the plain run's 27 C."""
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        return float(TESTER_TEMPERATURE_C)
    try:
        return float(value)
    except ValueError:
        raise search.SearchError(f"SIGNOFF_TEMP is not a number: {value!r}") from None


def package_asked(flag):
    """The nominal package model, from --package or from signoff's parameter package=1."""
    value = os.environ.get("SIGNOFF_PACKAGE")
    if value is None:
        return flag
    try:
        number = float(value)
    except ValueError:
        number = None
    if number not in (0.0, 1.0):
        raise search.SearchError(f"SIGNOFF_PACKAGE is {value!r}, not 0 or 1")
    return flag or number == 1.0


def reset_tester(folder, temperature=None, package=False):
    tester = SimulatedTester(folder, temperature=temperature, package=package)
    if tester.outputs.trim != 16 or tester.selected() != frame.SEL_OFF:
        raise search.SearchError(f"register after reset holds {tester.outputs}, not code 16 with sel 0")
    return tester


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/trim)")
    parser.add_argument("--table", action="store_true", help="print the search as a table")
    parser.add_argument("--held", action="store_true",
                        help="also trim at 27 C and hold that code at -20 and 85 C")
    parser.add_argument("--package", action="store_true",
                        help="run on the nominal package model (also signoff's parameter package=1)")
    args = parser.parse_args(argv)

    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or "build/trim")
    folder.mkdir(parents=True, exist_ok=True)
    package = package_asked(args.package)
    if package:
        print("on the nominal package model")
    tester = reset_tester(folder, package=package)
    result = search.trim(tester)
    power = supply_power_mw(tester, result.code, PINS_DBM[0])

    if args.table:
        print()
        print("| code | IIP3 (dBm) | IM3 slopes, lower / upper | valid |")
        print("|---:|---:|---:|:---:|")
        for code, point in sorted(result.intercepts.items()):
            print(f"| {code} | {point.iip3_dbm:.2f} | {point.slopes_text()} | {'yes' if point.valid else 'no'} |")
        print()
    print(f"codes measured in turn: {', '.join(str(code) for code in result.codes)}")
    print(f"codes_measured = {len(result.codes)}")
    written = result.intercepts[result.code]
    print(f"written code {result.code}: {written.sideband} sideband worse, slopes {written.slopes_text()} "
          f"(lower / upper), the figure the one farthest from 3")
    print(f"trim_code = {result.code}")
    print(f"iip3_dbm = {result.iip3_dbm:.3f}")
    print(f"im3_slope = {result.slope:.3f}")
    print(f"power_mw = {power:.3f}")

    # The search at a 27 C corner is the tester's own, so it is not run twice
    if args.held:
        if corner_temperature() == TESTER_TEMPERATURE_C:
            held_tester, held_result = tester, result
        else:
            held_tester = reset_tester(folder / "held", temperature=TESTER_TEMPERATURE_C, package=package)
            held_result = search.trim(held_tester)
            print(f"code trimmed at {TESTER_TEMPERATURE_C} C: {held_result.code}, "
                  f"codes measured in turn: {', '.join(str(code) for code in held_result.codes)}")
        report_held(held_tester, held_result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
