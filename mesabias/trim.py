import math
from dataclasses import dataclass

from mesabias.measure import MeasureError, box_tc_ppm

TARGET = 100e-9
WITHIN = 0.02
R1_BITS = 6
K_BITS = 5
START_K = 16
# golden-section bracketing down to this many k codes, then every code within WINDOW of the bracket
BRACKET = 4
WINDOW = 2
# a bracketing search takes about 25 simulations and the full k scan 47
LIMIT = 50
GOLDEN = (3 - math.sqrt(5)) / 2


class TrimError(RuntimeError):
    pass


def word(k_code, r1_code):
    return k_code << R1_BITS | r1_code


def split(code):
    return code >> R1_BITS, code & (2 ** R1_BITS - 1)


@dataclass(frozen=True)
class Result:
    k_code: int
    r1_code: int
    current: float
    tc: float
    start_r1: int
    coefficients: dict
    simulations: int
    target: float = TARGET

    @property
    def code(self):
        return word(self.k_code, self.r1_code)

    @property
    def error(self):
        return self.current / self.target - 1

    @property
    def within(self):
        return abs(self.error) <= WITHIN


def current_of(value, where):
    try:
        current = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{where} returned {value!r}, not a current") from None
    if not math.isfinite(current) or current <= 0:
        raise TrimError(f"{where} returned {current:g} A, not a live current")
    return current


class Search:
    """The trim of one die: the k code of smallest box coefficient at the R1 code nearest the target,
    then the R1 code nearest the target at that k code.

    The die gives current(code), the output current at 27 C and the run's supply, and sweep(code, fine),
    (temperature, current) pairs from -40 to 125 C; each call is one simulation.
    """

    def __init__(self, die, limit=LIMIT, target=TARGET, exhaustive=False, r1_codes=range(2 ** R1_BITS),
                 k_codes=range(2 ** K_BITS)):
        self.die = die
        self.limit = limit
        self.target = target
        self.exhaustive = exhaustive
        self.r1_codes = r1_codes
        self.k_codes = k_codes
        self.simulations = 0
        self.currents = {}
        self.coefficients = {}

    def count(self):
        if self.simulations >= self.limit:
            raise TrimError(f"the search needs more than {self.limit} simulations")
        self.simulations += 1

    def current(self, code):
        if code not in self.currents:
            self.count()
            self.currents[code] = current_of(self.die.current(code), f"the current of code {code}")
        return self.currents[code]

    def coefficient(self, code, fine=False):
        key = code, fine
        if key not in self.coefficients:
            self.count()
            try:
                self.coefficients[key] = box_tc_ppm(self.die.sweep(code, fine))
            except MeasureError as error:
                raise TrimError(f"the temperature sweep of code {code}: {error}") from None
        return self.coefficients[key]

    def nearest_r1(self, k_code):
        """Bisection for the R1 codes either side of the target; the current rises with the R1 code."""
        if not self.r1_codes:
            raise TrimError("no R1 code to choose from")
        codes = list(self.r1_codes)
        low, high = -1, len(codes)
        while high - low > 1:
            middle = (low + high) // 2
            if self.current(word(k_code, codes[middle])) < self.target:
                low = middle
            else:
                high = middle
        candidates = [codes[index] for index in (low, high) if 0 <= index < len(codes)]
        return min(candidates, key=lambda code: (abs(self.current(word(k_code, code)) / self.target - 1), code))

    def flattest_k(self, r1_code):
        """The k code of smallest box coefficient at r1_code.

        Golden-section bracketing assumes one minimum over the codes. Mismatch can break the order of k at
        a carry by a step or two, so every code within WINDOW of the final bracket is swept, and the window
        grows while its best code lies on its edge.
        """
        if not self.k_codes:
            raise TrimError("no k code to choose from")

        def key(code):
            return self.coefficient(word(code, r1_code)), code

        low, high = self.k_codes[0], self.k_codes[-1]
        if self.exhaustive:
            for code in self.k_codes:
                key(code)
        else:
            while high - low + 1 > BRACKET:
                first = low + round(GOLDEN * (high - low))
                second = max(low + round((1 - GOLDEN) * (high - low)), first + 1)
                if key(first) <= key(second):
                    high = second
                else:
                    low = first
            low, high = max(self.k_codes[0], low - WINDOW), min(self.k_codes[-1], high + WINDOW)
            for code in range(low, high + 1):
                key(code)

        while True:
            swept = [code for code in self.k_codes if (word(code, r1_code), False) in self.coefficients]
            best = min(swept, key=key)
            if best <= low and low > self.k_codes[0]:
                low -= 1
                key(low)
            elif best >= high and high < self.k_codes[-1]:
                high += 1
                key(high)
            else:
                return best

    def run(self):
        if not self.k_codes:
            raise TrimError("no k code to choose from")
        start_r1 = self.nearest_r1(START_K if START_K in self.k_codes else self.k_codes[len(self.k_codes) // 2])
        k_code = self.flattest_k(start_r1)
        coefficients = {code: self.coefficients[word(code, start_r1), False] for code in self.k_codes
                        if (word(code, start_r1), False) in self.coefficients}
        r1_code = self.nearest_r1(k_code)
        code = word(k_code, r1_code)
        tc = self.coefficient(code, fine=True)
        return Result(k_code, r1_code, self.current(code), tc, start_r1, coefficients, self.simulations,
                      self.target)


def search(die, **options):
    return Search(die, **options).run()


def out_of_order(currents, r1_codes=range(2 ** R1_BITS), k_codes=range(2 ** K_BITS)):
    """Neighbouring codes (lower, higher) whose currents do not rise strictly, over the R1 codes at each k code
    and over the k codes at each R1 code."""
    missing = [word(k_code, r1_code) for k_code in k_codes for r1_code in r1_codes
               if word(k_code, r1_code) not in currents]
    if missing:
        raise TrimError(f"the code map lacks {len(missing)} codes, the first {missing[0]}")
    checked = {code: current_of(currents[code], f"the map at code {code}")
               for code in (word(k_code, r1_code) for k_code in k_codes for r1_code in r1_codes)}
    pairs = [(word(k_code, low), word(k_code, high)) for k_code in k_codes
             for low, high in zip(r1_codes, r1_codes[1:])]
    pairs += [(word(low, r1_code), word(high, r1_code)) for r1_code in r1_codes
              for low, high in zip(k_codes, k_codes[1:])]
    return [(low, high) for low, high in pairs if not checked[high] > checked[low]]
