import math

import pytest

from mesabias import trim
from mesabias.spice import SpiceError

TEMPS = sorted({*range(-40, 126, 5), 27})
STEP = 0.0078
SHARES = [1, 2, 4, 8, 16]
# bow of rhigh, and the tilt that balances it over -40 to 125 C
BOW = -2.1e-6
LEVEL = 6.5e-5


def ramp(current, ppm):
    """A straight line through current at 27 C whose box coefficient is ppm."""
    return [(temp, current * (1 + ppm * 1e-6 * (temp - 27))) for temp in TEMPS]


class Table:
    """A made-up die from tables: current at 27 C by code, box coefficient by k code."""

    def __init__(self, currents, coefficients):
        self.currents = currents
        self.coefficients = coefficients
        self.calls = 0

    def current(self, code):
        self.calls += 1
        return self.currents[code & 63]

    def sweep(self, code, fine):
        self.calls += 1
        k_code, r1_code = trim.split(code)
        return ramp(self.currents[r1_code], self.coefficients[k_code])


class Model:
    """A made-up die with a k of binary shares, a current that rises with both codes and a bowed curve
    whose tilt follows k."""

    def __init__(self, best=1.12, shares=SHARES, scale=1.0):
        self.best = best
        self.shares = shares
        self.scale = scale

    def k(self, k_code):
        return 1 + STEP * sum(share for bit, share in enumerate(self.shares) if k_code >> bit & 1)

    def current(self, code):
        k_code, r1_code = trim.split(code)
        return self.scale * 60e-9 * (1 + 0.012 * r1_code) * (1 + 0.6 * (self.k(k_code) - 1))

    def sweep(self, code, fine):
        tilt = LEVEL + 5e-3 * (self.k(code >> trim.R1_BITS) - self.best)
        return [(temp, self.current(code) * (1 + tilt * (temp - 27) + BOW * (temp - 27) ** 2)) for temp in TEMPS]


def r1_table(near):
    """Four R1 codes whose currents rise, with near as the one closest to 100 nA."""
    return {0: 80e-9, 1: 90e-9, 2: near, 3: 110e-9 if near < 100e-9 else 120e-9}


# nearest R1 code
@pytest.mark.parametrize("near, within", [(98.01e-9, True), (97.99e-9, False), (101.99e-9, True),
                                          (102.01e-9, False)])
def test_two_percent_bound(near, within):
    die = Table(r1_table(near), {0: 100.0, 1: 120.0})
    result = trim.search(die, r1_codes=range(4), k_codes=range(2))
    assert (result.r1_code, result.k_code, result.current) == (2, 0, near)
    assert result.within is within


def test_nearest_code_on_either_side():
    low_side = {0: 80e-9, 1: 99.5e-9, 2: 100.6e-9, 3: 110e-9}
    high_side = {0: 80e-9, 1: 99.4e-9, 2: 100.5e-9, 3: 110e-9}
    assert trim.Search(Table(low_side, {}), r1_codes=range(4)).nearest_r1(0) == 1
    assert trim.Search(Table(high_side, {}), r1_codes=range(4)).nearest_r1(0) == 2


def test_no_code_near_the_target_reports_the_end_of_the_range():
    low = {code: (30 + code / 2) * 1e-9 for code in range(64)}
    result = trim.search(Table(low, {0: 100.0, 1: 120.0}), k_codes=range(2))
    assert (result.r1_code, result.within) == (63, False)
    assert math.isclose(result.error, -0.385)
    high = {code: (150 + code) * 1e-9 for code in range(64)}
    assert trim.search(Table(high, {0: 100.0, 1: 120.0}), k_codes=range(2)).r1_code == 0


# flattest k code
@pytest.mark.parametrize("coefficients, chosen", [({0: 100.0, 1: 120.0}, 0), ({0: 120.0, 1: 100.0}, 1)])
def test_smaller_coefficient_in_both_orders(coefficients, chosen):
    die = Table(r1_table(100.2e-9), coefficients)
    for exhaustive in (False, True):
        assert trim.search(die, r1_codes=range(4), k_codes=range(2), exhaustive=exhaustive).k_code == chosen


@pytest.mark.parametrize("best, chosen", [(0.9, 0), (1.4, 31)])
def test_minimum_at_either_end_of_the_k_range(best, chosen):
    assert trim.search(Model(best)).k_code == chosen
    assert trim.search(Model(best), exhaustive=True).k_code == chosen


BROKEN = {
    "in order": SHARES,
    "msb below the rest": [1, 2, 4, 8, 14.6],
    "bit 3 below the rest": [1, 2, 4, 6.8, 16],
    "both carries broken": [1, 2.2, 3.3, 7.2, 14.2],
    "msb wide": [1, 2, 4, 8, 17.6],
}


@pytest.mark.parametrize("shares", BROKEN.values(), ids=BROKEN.keys())
def test_bracketing_finds_the_code_of_the_full_scan(shares):
    for best in [0.96 + 0.0025 * step for step in range(130)]:
        model = Model(best, shares)
        full = trim.Search(model, exhaustive=True)
        bracket = trim.Search(model)
        assert bracket.flattest_k(40) == full.flattest_k(40), f"best k {best:.4f}"
        assert bracket.simulations < full.simulations


def test_whole_search_on_a_model():
    model = Model(1.12)
    result = trim.search(model)
    coefficients = {code: trim.Search(model).coefficient(trim.word(code, result.r1_code)) for code in range(32)}
    assert result.k_code == min(coefficients, key=coefficients.get)
    assert result.within and abs(result.error) < 0.007
    # the code map of the model rises by 1.2 % of the first current per R1 code
    below = model.current(trim.word(result.k_code, result.r1_code - 1))
    above = model.current(trim.word(result.k_code, result.r1_code + 1))
    assert below < trim.TARGET < above or result.current == min(below, above, key=lambda i: abs(i - trim.TARGET))
    assert result.simulations <= 30


# limits and bad input
def test_simulation_limit():
    needed = trim.search(Model(1.12)).simulations
    assert trim.search(Model(1.12), limit=needed).simulations == needed
    with pytest.raises(trim.TrimError, match=f"more than {needed - 1} simulations"):
        trim.search(Model(1.12), limit=needed - 1)


def test_no_candidate_fails():
    with pytest.raises(trim.TrimError, match="no R1 code"):
        trim.search(Model(), r1_codes=range(0))
    with pytest.raises(trim.TrimError, match="no k code"):
        trim.search(Model(), k_codes=range(0))


class Garbled(Model):
    def __init__(self, current=None, sweep=None):
        super().__init__()
        self.bad_current = current
        self.bad_sweep = sweep

    def current(self, code):
        return self.bad_current if self.bad_current is not None else super().current(code)

    def sweep(self, code, fine):
        return self.bad_sweep(super().sweep(code, fine)) if self.bad_sweep else super().sweep(code, fine)


@pytest.mark.parametrize("current", ["1e-7x", math.nan, -1e-7, 0.0, [1e-7]])
def test_garbled_current_fails(current):
    with pytest.raises(trim.TrimError, match="not a"):
        trim.search(Garbled(current=current))


def test_missing_current_fails():
    class Missing(Model):
        def current(self, code):
            return None

    with pytest.raises(trim.TrimError, match="None"):
        trim.search(Missing())


@pytest.mark.parametrize("change, message", [
    (lambda points: points[1:], "lowest temperature is -35"),
    (lambda points: points[:-1], "highest temperature is 120"),
    (lambda points: [point for point in points if point[0] != 27], "no point at the nominal"),
    (lambda points: points[:3] + [(0.0, "x")] + points[4:], "not a number"),
    (lambda points: [], "two or more points"),
])
def test_garbled_sweep_fails(change, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.search(Garbled(sweep=change))


def test_failed_simulation_stops_the_search():
    class Failing(Model):
        def sweep(self, code, fine):
            raise SpiceError("run folder: ngspice reported 'singular matrix'")

    with pytest.raises(SpiceError, match="singular"):
        trim.search(Failing())


def test_word_and_split():
    assert trim.word(16, 41) == 1065 and trim.split(1065) == (16, 41)
    assert trim.word(31, 63) == 2047 and trim.split(0) == (0, 0)


# order of the code map
def rising_map():
    return {trim.word(k_code, r1_code): (50 + r1_code + 0.5 * k_code) * 1e-9 for k_code in range(32)
            for r1_code in range(64)}


def test_rising_map_is_in_order():
    assert trim.out_of_order(rising_map()) == []


@pytest.mark.parametrize("low, high", [(trim.word(3, 10), trim.word(3, 11)), (trim.word(7, 20), trim.word(8, 20))])
def test_equal_or_reversed_neighbours(low, high):
    currents = rising_map()
    currents[high] = currents[low]
    found = trim.out_of_order(currents)
    assert (low, high) in found and all(high in pair for pair in found)
    currents[high] = currents[low] * 1.000001
    assert (low, high) not in trim.out_of_order(currents)
    currents[low], currents[high] = currents[high], currents[low]
    found = trim.out_of_order(currents)
    assert (low, high) in found and all(low in pair or high in pair for pair in found)


def test_map_with_a_missing_or_garbled_code_fails():
    currents = rising_map()
    del currents[trim.word(31, 63)]
    with pytest.raises(trim.TrimError, match="lacks 1 codes, the first 2047"):
        trim.out_of_order(currents)
    currents = rising_map()
    currents[5] = "5e-8"
    currents[6] = math.inf
    with pytest.raises(trim.TrimError, match="code 6"):
        trim.out_of_order(currents)
