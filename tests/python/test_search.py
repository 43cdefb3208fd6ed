"""Trim search against fake benches with known IIP3 curves."""

import math

import numpy as np
import pytest

from thetalin import frame, measure, search
from thetalin.measure import MeasurementError, ToneLevels, Waveform
from thetalin.search import CODES, Instrument, NoValidCode, SearchError

LOW, HIGH = -35.0, -30.0
MIDDLE = (LOW + HIGH) / 2


class FakeBench(Instrument):
    """Two-tone levels from a table of (iip3_dbm, slope, gain_db) per code.

    The upper sideband is the worse one by 0.5 dB, and the table IIP3 is what
    the two-power intercept of that sideband must return.
    """

    def __init__(self, table):
        assert len(table) == CODES
        self.table = table
        self.sel = None
        self.code = None
        self.forced = True
        self.frames = []
        self.measured = []

    def write_frame(self, bits):
        assert len(bits) == 8 and set(bits) <= {0, 1}
        word = int("".join(str(b) for b in bits), 2)
        assert word >> 7 == 0, "reserved bit set"
        self.sel = (word >> 5) & 3
        self.code = word & 31
        self.frames.append(tuple(bits))

    def release_force(self):
        self.forced = False

    def two_tone(self, pin_dbm):
        assert self.sel == frame.SEL_OFF and not self.forced
        self.measured.append((self.code, pin_dbm))
        iip3, slope, gain = self.table[self.code]
        fund = pin_dbm + gain
        im3 = fund - 2 * (iip3 - pin_dbm) + (slope - 3) * (pin_dbm - MIDDLE)
        return ToneLevels(fund_dbm=(fund + 0.1, fund), im3_dbm=(im3 - 0.5, im3))

    def single_estimate(self, code):
        iip3, slope, _ = self.table[code]
        return iip3 - (slope - 3) * (LOW - MIDDLE) / 2

    def curve(self):
        """Two-power intercept of every code, measured the same way."""
        measured = list(self.measured)
        result = {}
        for code in range(CODES):
            levels = []
            for pin in (LOW, HIGH):
                self.write_frame(frame.bits(code))
                self.release_force()
                levels.append(measure.levels_of(self.two_tone(pin)))
            result[code] = measure.intercept(LOW, levels[0], HIGH, levels[1])
        self.measured = measured
        return result


def peaked(peak, top=-6.0, curvature=0.3, gain=15.0, tilt=0.0):
    return [(top - curvature * (code - peak) ** 2, 3.0, gain + tilt * code) for code in range(CODES)]


def with_null(table, code, lift=6.0, slope=0.8):
    """Make one code look best at -35 dBm while its IM3 slope is invalid."""
    table = list(table)
    iip3, _, gain = table[code]
    table[code] = (iip3 + lift - (slope - 3) * (LOW - MIDDLE) / 2, slope, gain)
    return table


def check_common(result, bench):
    assert len(result.codes) == len(set(result.codes)) <= 10
    assert set(result.codes) == {code for code, _ in bench.measured}
    assert len(result.bracket) <= 6
    head = bench.measured[: len(result.bracket)]
    assert {code for code, _ in head} == set(result.bracket)
    assert all(pin == LOW for _, pin in head)
    assert 2.5 <= result.slope <= 3.5
    assert len(bench.measured) == len(set(bench.measured)), "a measurement was repeated"


class SplitSlopeBench(FakeBench):
    """As FakeBench, with the lower sideband's slope given apart from the upper's."""

    def __init__(self, table, lower_slopes):
        super().__init__(table)
        self.lower_slopes = lower_slopes

    def two_tone(self, pin_dbm):
        levels = super().two_tone(pin_dbm)
        _, slope, _ = self.table[self.code]
        lower = levels.im3_dbm[0] + (self.lower_slopes[self.code] - slope) * (pin_dbm - MIDDLE)
        return ToneLevels(fund_dbm=levels.fund_dbm, im3_dbm=(lower, levels.im3_dbm[1]))


# Slope figure of the written code

@pytest.mark.parametrize("upper, lower", [(3.26, 3.49), (2.60, 2.54), (3.49, 3.26), (2.54, 2.60)])
def test_written_slope_is_the_one_farthest_from_three(upper, lower):
    # The tt and ff_hot codes of the extracted blocks, each sideband worse in turn
    table = [(iip3, upper, gain) for iip3, _, gain in peaked(12)]
    bench = SplitSlopeBench(table, [lower] * CODES)
    result = search.trim(bench)
    point = result.intercepts[result.code]
    assert point.sideband_slope == pytest.approx((lower, upper), abs=1e-9)
    assert point.slope == pytest.approx(upper, abs=1e-9)
    farthest = max((lower, upper), key=lambda slope: abs(slope - 3.0))
    assert result.slope == pytest.approx(farthest, abs=1e-9)


# Register frames

def test_frames_keep_sel_off_and_release_force():
    bench = FakeBench(peaked(12))
    search.trim(bench)
    assert bench.frames
    assert all(bits[:3] == (0, 0, 0) for bits in bench.frames)


# Null with an invalid slope

@pytest.mark.parametrize("null", [0, 1, 2, 9, 16, 23, 29, 30, 31])
def test_null_code_is_not_chosen(null):
    bench = FakeBench(with_null(peaked(null), null))
    assert bench.single_estimate(null) == max(bench.single_estimate(c) for c in range(CODES))
    assert 0.1 <= bench.table[null][1] <= 1.3

    result = search.trim(bench)
    best = search.best_of_all(bench.curve())

    check_common(result, bench)
    assert result.code != null
    assert abs(result.code - null) == 1
    assert result.iip3_dbm == pytest.approx(best[1])


@pytest.mark.parametrize("null", [3, 16, 28])
def test_null_with_invalid_neighbours(null):
    table = with_null(peaked(null + 0.4), null, slope=0.5)
    for code, slope in [(null - 1, 1.3), (null + 1, 3.9)]:
        iip3, _, gain = table[code]
        table[code] = (iip3 + 1.0, slope, gain)
    bench = FakeBench(table)

    result = search.trim(bench)
    check_common(result, bench)
    assert abs(result.code - null) == 2
    assert result.iip3_dbm == pytest.approx(search.best_of_all(bench.curve())[1])


# Edges and flat sweeps

@pytest.mark.parametrize("peak", [0, 31])
def test_peak_at_edge(peak):
    bench = FakeBench(peaked(peak, curvature=0.05, tilt=0.2))
    result = search.trim(bench)
    check_common(result, bench)
    assert result.code == peak


@pytest.mark.parametrize("peak", [0, 31])
def test_null_at_edge_with_steep_curve(peak):
    bench = FakeBench(with_null(peaked(peak, curvature=1.0), peak))
    result = search.trim(bench)
    check_common(result, bench)
    assert result.code == (1 if peak == 0 else 30)


def test_flat_sweep():
    bench = FakeBench([(-8.0, 3.0, 15.0)] * CODES)
    result = search.trim(bench)
    check_common(result, bench)
    assert result.iip3_dbm == pytest.approx(-8.0)


def test_flat_sweep_without_valid_code():
    bench = FakeBench([(-8.0, 1.0, 15.0)] * CODES)
    with pytest.raises(NoValidCode):
        search.trim(bench)
    assert len({code for code, _ in bench.measured}) <= 10


def test_no_valid_code_near_peak():
    bench = FakeBench([(iip3, 4.2, gain) for iip3, _, gain in peaked(20)])
    with pytest.raises(NoValidCode, match="slope"):
        search.trim(bench)
    assert len({code for code, _ in bench.measured}) <= 10


# Random sweeps

def test_random_sweeps_stay_in_budget_and_within_a_decibel():
    rng = np.random.default_rng(2024)
    for _ in range(400):
        peak = rng.uniform(-0.5, 31.5)
        table = peaked(peak, top=rng.uniform(-12, -2), curvature=rng.uniform(0.02, 2.0),
                       tilt=rng.uniform(-0.3, 0.3))
        if rng.random() < 0.6:
            null = int(min(max(round(peak), 0), CODES - 1))
            table = with_null(table, null, lift=rng.uniform(0.5, 10), slope=rng.uniform(0.1, 1.3))
        bench = FakeBench(table)

        result = search.trim(bench)
        best = search.best_of_all(bench.curve())
        check_common(result, bench)
        assert best[1] - result.iip3_dbm <= 1.0


def test_every_peak_position_is_found():
    for peak in range(CODES):
        bench = FakeBench(peaked(peak, curvature=0.5))
        result = search.trim(bench)
        check_common(result, bench)
        assert result.code == peak


# Instrument errors

class BrokenBench(FakeBench):
    def two_tone(self, pin_dbm):
        if self.code == 12:
            raise MeasurementError("waveform truncated")
        return super().two_tone(pin_dbm)


def test_measurement_error_is_not_swallowed():
    with pytest.raises(MeasurementError):
        search.trim(BrokenBench(peaked(12)))


def test_budget_is_enforced():
    with pytest.raises(SearchError, match="budget"):
        search.trim(FakeBench(with_null(peaked(16), 16, slope=0.5)), budget=4, bracket_budget=3)


# Waveforms from a polynomial amplifier

class PolynomialBench(FakeBench):
    """Cubic and quintic amplifier whose third-order term crosses zero at code 17.3."""

    def __init__(self):
        super().__init__([None] * CODES)
        self.time = np.arange(0.0, 120e-9 + 2e-12, 4e-12)

    def coefficients(self):
        return 8.0 + 0.05 * self.code, -100.0 * (self.code - 17.3), 2.0e5

    def two_tone(self, pin_dbm):
        assert self.sel == frame.SEL_OFF and not self.forced
        self.measured.append((self.code, pin_dbm))
        a1, a3, a5 = self.coefficients()
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
        x = amplitude * (np.cos(2 * math.pi * 2.43e9 * self.time) + np.cos(2 * math.pi * 2.45e9 * self.time))
        return Waveform(self.time, a1 * x + a3 * x**3 + a5 * x**5)


def test_polynomial_bench_through_waveforms():
    bench = PolynomialBench()
    curve = bench.curve()
    scores = [min(measure.single_iip3(LOW, bench_levels)) for bench_levels in _low_levels(bench)]
    least = int(np.argmax(scores))
    assert 0.1 <= curve[least].slope <= 1.3

    bench.measured.clear()
    result = search.trim(bench)
    check_common(result, bench)
    assert result.code != least
    assert result.iip3_dbm == pytest.approx(search.best_of_all(curve)[1], abs=1e-9)


def _low_levels(bench):
    levels = []
    for code in range(CODES):
        bench.write_frame(frame.bits(code))
        bench.release_force()
        levels.append(measure.levels_of(bench.two_tone(LOW)))
    return levels


# Best of all codes

def point(iip3, lower_slope=3.0, upper_slope=None, margin=0.5):
    """An intercept whose upper sideband is the worse one by margin dB."""
    upper_slope = lower_slope if upper_slope is None else upper_slope
    return measure.Intercept(iip3_dbm=iip3, slope=upper_slope, sideband="upper",
                             sideband_iip3_dbm=(iip3 + margin, iip3),
                             sideband_slope=(lower_slope, upper_slope))


def test_best_of_all_skips_invalid_slopes():
    curve = [point(-10.0 - abs(code - 8)) for code in range(CODES)]
    curve[8] = point(0.0, 1.0)
    curve[7] = point(-8.0, 3.6)
    code, iip3, slope = search.best_of_all(curve)
    assert (code, iip3, slope) == (9, -11.0, 3.0)


@pytest.mark.parametrize("lower, upper", [(3.0, 3.57), (3.57, 3.0), (2.4, 3.0), (3.0, 2.4)])
def test_best_of_all_needs_both_sidebands_valid(lower, upper):
    # the best code has one valid and one invalid sideband, in either order
    curve = [point(-10.0 - abs(code - 8)) for code in range(CODES)]
    curve[8] = point(2.0, lower, upper)
    assert search.best_of_all(curve)[0] in (7, 9)


def test_best_of_all_accepts_intercepts():
    bench = FakeBench(peaked(5))
    code, iip3, slope = search.best_of_all(bench.curve())
    assert (code, slope) == (5, pytest.approx(3.0))
    assert iip3 == pytest.approx(-6.0)


def test_best_of_all_needs_every_code():
    curve = {code: point(-10.0) for code in range(CODES - 1)}
    with pytest.raises(SearchError, match="missing"):
        search.best_of_all(curve)


def test_best_of_all_without_valid_code():
    with pytest.raises(NoValidCode):
        search.best_of_all([point(-10.0, 2.0)] * CODES)


def test_best_of_all_rejects_nan():
    curve = [point(-10.0)] * CODES
    curve[4] = point(math.nan)
    with pytest.raises(SearchError, match="non-finite"):
        search.best_of_all(curve)


def test_best_of_all_rejects_bare_pairs():
    with pytest.raises(SearchError, match="not an Intercept"):
        search.best_of_all([(-10.0, 3.0)] * CODES)


# Points measured side by side

class BatchBench(FakeBench):
    """Measures a batch of points at once, as the simulated tester does."""

    def __init__(self, table):
        super().__init__(table)
        self.batches = []

    def two_tone_many(self, requests):
        self.batches.append(len(requests))
        return super().two_tone_many(requests)


def test_neighbours_are_measured_in_one_batch():
    bench = BatchBench(peaked(17))
    result = search.trim(bench)
    check_common(result, bench)
    assert result.code == 17
    assert bench.batches and max(bench.batches) >= 4


def test_batch_results_follow_the_requests():
    table = peaked(9, tilt=0.5)
    bench = BatchBench(table)
    session = search._Session(bench, 10)
    points = [(12, HIGH), (3, LOW), (12, LOW)]
    levels = session.measure_many(points)
    expected = [FakeBench(table) for _ in points]
    for (code, pin), got, fresh in zip(points, levels, expected):
        fresh.write_frame(frame.bits(code))
        fresh.release_force()
        assert got == measure.levels_of(fresh.two_tone(pin))
    assert session.codes == [12, 3]


def test_batch_over_budget_measures_nothing():
    bench = BatchBench(peaked(9))
    session = search._Session(bench, 2)
    with pytest.raises(SearchError):
        session.measure_many([(1, LOW), (2, LOW), (3, LOW)])
    assert bench.measured == []


def plateau(start=16, stop=27, peak=15):
    """Valid codes rising to a peak, then a broad run of codes whose IM3 slope is near 2.

    At the ff, 85 C, 1.62 V crossing the design's IM3 at -35 dBm stayed within
    0.5 dB from code 18 to 25 with slopes of 1.7 to 2.4.
    """
    table = []
    for code in range(CODES):
        if start <= code <= stop:
            table.append((4.0 + 0.2 * (code - start), 2.0, 15.0 + 0.1 * code))
        else:
            table.append((2.0 - 0.4 * abs(code - peak), 3.0, 15.0 + 0.1 * code))
    return table


@pytest.mark.parametrize("start,stop", [(16, 27), (14, 25), (18, 29), (16, 31), (12, 31)])
def test_broad_invalid_plateau_still_gives_a_valid_code(start, stop):
    table = plateau(start, stop, peak=start - 1)
    bench = FakeBench(table)
    result = search.trim(bench)
    check_common(result, bench)
    best_code, best_iip3, _ = search.best_of_all(bench.curve())
    assert result.iip3_dbm >= best_iip3 - 1.0


def test_step_in_starts_from_the_higher_valid_side():
    """Codes 12 to 15 around the peak have an invalid slope on a sideband.

    The budget reaches one side only, so the step in begins beside the valid
    code with the higher IIP3 (the tt iip3 bench, extracted, wrote code 17
    when the step in began from code 7 and ran out before code 16).
    """
    table = peaked(14)
    for code in range(12, 16):
        iip3, _, gain = table[code]
        table[code] = (iip3, 3.6, gain)
    bench = FakeBench(table)
    result = search.trim(bench)
    check_common(result, bench)
    best_code, best_iip3, _ = search.best_of_all(bench.curve())
    assert best_code == 16
    assert result.code == best_code


def test_step_in_comes_before_widening_to_the_top():
    """Every code from 16 up has its slopes under 2.5 while IIP3 keeps rising.

    At ff, 85 C, 1.62 V with low RC (crossing run, extracted blocks) the
    search widened through codes 29 to 31 before it stepped in from the valid
    code 12 it had jumped to, and wrote code 12 at 0.07 dBm against 1.73 dBm
    at code 15.
    """
    table = []
    for code in range(CODES):
        if code <= 15:
            table.append((1.73 - 0.55 * (15 - code), 2.7, 15.0 + 0.1 * code))
        else:
            # flat near code 22 at -35 dBm, as the bracket saw it
            table.append((3.7 - 0.03 * (code - 22) ** 2 + 0.875, 2.3, 15.0 + 0.1 * code))
    bench = FakeBench(table)
    result = search.trim(bench)
    check_common(result, bench)
    best_code, best_iip3, _ = search.best_of_all(bench.curve())
    assert best_code == 15
    assert result.iip3_dbm >= best_iip3 - 1.0
