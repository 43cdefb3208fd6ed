"""Production trim of the bias DAC code to the measured IIP3 peak."""

import math
from abc import ABC, abstractmethod
from dataclasses import dataclass, field

from thetalin import frame
from thetalin.frame import CODES
from thetalin.measure import PINS_DBM, SLOPE_RANGE, Intercept, intercept, levels_of, single_iip3

CODE_BUDGET = 10
BRACKET_BUDGET = 6
SLOPE_TEXT = f"{SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g} dB/dB"


class SearchError(Exception):
    """The procedure could not run as specified."""


class NoValidCode(SearchError):
    """No measured code has both sidebands' IM3 slopes inside the valid range."""


class Instrument(ABC):
    """What the search needs from a tester."""

    @abstractmethod
    def write_frame(self, bits):
        """Shift one 8-bit frame (tuple of 0/1, MSB first) into the register."""

    @abstractmethod
    def release_force(self):
        """Stop forcing the atest pin."""

    @abstractmethod
    def two_tone(self, pin_dbm):
        """Two-tone test at pin_dbm per tone: measure.ToneLevels or measure.Waveform."""

    def two_tone_many(self, requests):
        """Two-tone tests of several (frame bits, pin_dbm) requests, results in order.

        A tester that can measure points side by side overrides this; each
        frame is still written before its own point.
        """
        results = []
        for bits, pin_dbm in requests:
            self.write_frame(bits)
            self.release_force()
            results.append(self.two_tone(pin_dbm))
        return results


@dataclass(frozen=True)
class Measurement:
    code: int
    pin_dbm: float
    fund_dbm: tuple
    im3_dbm: tuple


@dataclass
class TrimResult:
    """The written code with its worse sideband's IIP3, and its slope farthest from 3."""

    code: int
    iip3_dbm: float
    slope: float
    codes: list
    bracket: list
    log: list
    intercepts: dict = field(default_factory=dict)


class _Session:
    """Caches measurements and holds the code budget."""

    def __init__(self, instrument, budget):
        self.instrument = instrument
        self.budget = budget
        self.codes = []
        self.log = []
        self.levels = {}
        self.loaded = None

    @property
    def remaining(self):
        return self.budget - len(self.codes)

    def measure(self, code, pin_dbm):
        key = (code, pin_dbm)
        if key in self.levels:
            return self.levels[key]
        if code not in self.codes:
            if self.remaining <= 0:
                raise SearchError(f"code {code} would exceed the budget of {self.budget} codes")
            self.codes.append(code)

        # Register writes keep sel at 0, so the atest pin stays disconnected.
        if self.loaded != code:
            self.instrument.write_frame(frame.bits(code))
            self.instrument.release_force()
            self.loaded = code

        levels = levels_of(self.instrument.two_tone(pin_dbm))
        self.levels[key] = levels
        self.log.append(Measurement(code, pin_dbm, tuple(levels.fund_dbm), tuple(levels.im3_dbm)))
        return levels

    def measure_many(self, points):
        """Measure (code, pin_dbm) points that do not depend on each other in one batch."""
        wanted = []
        for point in points:
            if point not in self.levels and point not in wanted:
                wanted.append(point)
        new_codes = []
        for code, _ in wanted:
            if code not in self.codes and code not in new_codes:
                new_codes.append(code)
        if len(new_codes) > self.remaining:
            raise SearchError(f"codes {new_codes} would exceed the budget of {self.budget} codes")
        self.codes.extend(new_codes)

        # Register writes keep sel at 0, so the atest pin stays disconnected.
        results = self.instrument.two_tone_many(
            [(frame.bits(code), pin_dbm) for code, pin_dbm in wanted])
        if len(results) != len(wanted):
            raise SearchError(f"{len(wanted)} points asked, {len(results)} measured")
        self.loaded = wanted[-1][0] if wanted else self.loaded
        for (code, pin_dbm), result in zip(wanted, results):
            levels = levels_of(result)
            self.levels[(code, pin_dbm)] = levels
            self.log.append(Measurement(code, pin_dbm, tuple(levels.fund_dbm), tuple(levels.im3_dbm)))
        return [self.levels[point] for point in points]


def _bracket(score, count, budget):
    """Fibonacci search for the peak of a one-peak function of the code.

    Codes past the last one score minus infinity and cost nothing. The search
    stops early when the budget runs out, leaving the peak within one code of
    the returned one.
    """
    fib = [0, 1]
    while fib[-1] < count + 1:
        fib.append(fib[-1] + fib[-2])
    k = len(fib) - 1
    low = -1
    scores = {}
    spent = 0

    def value(code):
        nonlocal spent
        if code >= count:
            return -math.inf
        if code not in scores:
            if spent >= budget:
                return None
            scores[code] = score(code)
            spent += 1
        return scores[code]

    best = None
    while k >= 4:
        left, right = low + fib[k - 2], low + fib[k - 1]
        left_value, right_value = value(left), value(right)
        if left_value is None or right_value is None:
            best = right if left_value is None else left
            break
        if left_value >= right_value:
            best = left
        else:
            best = right
            low = left
        k -= 1
    else:
        best = low + 1
        value(best)

    return best, scores


def trim(instrument, pins_dbm=PINS_DBM, budget=CODE_BUDGET, bracket_budget=BRACKET_BUDGET):
    """Find the trim code, its IIP3 and IM3 slope; raise NoValidCode if none qualifies."""
    low_pin, high_pin = pins_dbm
    session = _Session(instrument, budget)

    # Bracket at the lower power
    def score(code):
        return min(single_iip3(low_pin, session.measure(code, low_pin)))

    centre, scores = _bracket(score, CODES, bracket_budget)

    # Both powers at the centre and its neighbours. The code with the least
    # IM3 at one power can sit where the fifth-order term cancels the third,
    # with a slope near 1, so only the slope decides which intercepts count.
    intercepts = {}

    def measure_both(codes):
        points = [(code, pin) for code in codes for pin in (low_pin, high_pin)]
        session.measure_many(points)
        for code in codes:
            intercepts[code] = intercept(low_pin, session.levels[(code, low_pin)],
                                         high_pin, session.levels[(code, high_pin)])

    measure_both([code for code in (centre - 1, centre, centre + 1) if 0 <= code < CODES])

    def affordable(codes):
        """The codes, in order, that the budget still allows."""
        kept, new = [], 0
        for code in codes:
            cost = 0 if code in session.codes else 1
            if new + cost <= session.remaining:
                kept.append(code)
                new += cost
        return kept

    # Codes passed over by a jump lie between a valid code and the invalid
    # ones, nearer the peak. Step in from each valid code found by a jump
    # while it stays valid, the one with the higher IIP3 first, before the
    # budget goes on widening.
    jumped, stepped = set(), set()

    def step_in():
        starts = [code for code in jumped if intercepts[code].valid and code not in stepped]
        for start in sorted(starts, key=lambda c: (-intercepts[c].iip3_dbm, c)):
            stepped.add(start)
            step = 1 if start < centre else -1
            code = start + step
            while code not in intercepts and affordable([code]):
                measure_both([code])
                if not intercepts[code].valid:
                    break
                code += step

    # Widen past invalid edges. A bracket code beyond an invalid edge already
    # has its -35 dBm point and costs no code, so it comes before the next
    # code out on either side; a broad fifth-order plateau can cover more
    # codes than the budget. The valid IIP3 falls away from the peak, so a valid edge needs
    # nothing beyond it.
    while True:
        step_in()
        first, last = min(intercepts), max(intercepts)
        wanted = []
        if not intercepts[first].valid and first > 0:
            below = [code for code in scores if code < first]
            wanted.append(max(below) if below else first - 1)
        if not intercepts[last].valid and last < CODES - 1:
            above = [code for code in scores if code > last]
            wanted.append(min(above) if above else last + 1)
        free = [code for code in wanted if code in session.codes]
        wanted = free or affordable(wanted)
        if not wanted:
            break
        jumped.update(code for code in wanted if code not in (first - 1, last + 1))
        measure_both(wanted)

    valid = {code: result for code, result in intercepts.items() if result.valid}
    if not valid:
        summary = ", ".join(f"{code}: slopes {result.slopes_text()}" for code, result in sorted(intercepts.items()))
        raise NoValidCode(f"no measured code has both IM3 slopes within {SLOPE_TEXT} ({summary})")

    code = max(sorted(valid), key=lambda c: valid[c].iip3_dbm)
    return TrimResult(
        code=code,
        iip3_dbm=valid[code].iip3_dbm,
        slope=valid[code].outer_slope,
        codes=list(session.codes),
        bracket=sorted(scores),
        log=list(session.log),
        intercepts=intercepts,
    )


def best_of_all(curve):
    """Best valid IIP3 over all 32 codes as (code, iip3_dbm, slope of the worse sideband).

    curve maps each code 0..31 to an Intercept, whose both sidebands must
    have valid slopes for the code to count.
    """
    items = dict(curve) if isinstance(curve, dict) else dict(enumerate(curve))
    missing = sorted(set(range(CODES)) - set(items))
    extra = sorted(set(items) - set(range(CODES)))
    if missing or extra:
        raise SearchError(f"curve must hold codes 0..{CODES - 1}; missing {missing}, unexpected {extra}")

    for code, item in items.items():
        if not isinstance(item, Intercept):
            raise SearchError(f"code {code} is a {type(item).__name__}, not an Intercept")
        numbers = (item.iip3_dbm, *item.sideband_iip3_dbm, *item.sideband_slope)
        if not all(math.isfinite(number) for number in numbers):
            raise SearchError(f"code {code} has a non-finite IIP3 or slope")

    valid = [code for code in sorted(items) if items[code].valid]
    if not valid:
        raise NoValidCode(f"no code of the curve has both IM3 slopes within {SLOPE_TEXT}")
    code = max(valid, key=lambda c: items[c].iip3_dbm)
    return code, items[code].iip3_dbm, items[code].slope
