import math
from dataclasses import asdict, dataclass

R1_BITS = 6
K_BITS = 5
LIMIT = 0.015
GUARD = 0.02
GRID = 0.01


class TrimPlanError(ValueError):
    pass


@dataclass(frozen=True)
class Resistor:
    """rhigh of 1 um width: ohm per um of length, and the two heads of every instance."""

    ohm_per_um: float
    ohm_per_instance: float

    def ohm(self, length, count=1):
        return count * (self.ohm_per_um * length + self.ohm_per_instance)


@dataclass(frozen=True)
class R1Plan:
    """R1 as fixed units in series with segments of 1, 2, 4 ... units, each shorted by a PMOS switch.

    Every unit is its own rhigh instance of one length, so heads and ends scale with the count. A bit at 1
    shorts its segment and leaves the switch in series, so code 0 is the largest R1.
    """

    fixed: int
    unit: float
    bits: int = R1_BITS

    @property
    def codes(self):
        return range(2 ** self.bits)

    def units(self, code):
        if code not in self.codes:
            raise TrimPlanError(f"R1 code {code} is outside 0 to {2 ** self.bits - 1}")
        return self.fixed + sum(2 ** bit for bit in range(self.bits) if not code >> bit & 1)

    def ohm(self, code, resistor, switch):
        closed = bin(code).count("1")
        return resistor.ohm(self.unit, self.units(code)) + closed * switch


def design_r1(low, high, bits=R1_BITS, guard=GUARD, grid=GRID):
    """The plan of most fixed units whose range holds low to high um of R1 with guard on both ends."""
    if not 0 < low < high:
        raise TrimPlanError(f"the R1 range {low} to {high} um is not a range")
    low, high = low * (1 - guard), high * (1 + guard)
    segments = 2 ** bits - 1
    fixed = math.floor(segments * low / (high - low))
    if fixed < 1:
        raise TrimPlanError(f"{bits} bits cannot span {low:.4g} to {high:.4g} um")
    unit = math.floor(low / fixed / grid) * grid
    plan = R1Plan(fixed, round(unit, 6), bits)
    if plan.units(0) * plan.unit < high:
        raise TrimPlanError(f"{fixed} units of {unit:g} um stop short of {high:.4g} um")
    return plan


def quantisation(values, low, high):
    """Worst relative current error, and the target value of R1 where it occurs, when the nearest of values
    in current is taken for every R1 from low to high.

    Between two neighbouring values the error peaks where both are equally far off in current, which is
    their harmonic mean, and beyond the ends of the values it grows to the end of the range.
    """
    if not values:
        raise TrimPlanError("no code values")
    if not 0 < low <= high:
        raise TrimPlanError(f"the range {low} to {high} is not a range")
    values = sorted(values)
    if values[0] <= 0:
        raise TrimPlanError("a code value must be positive")
    candidates = [(abs(low / min(values, key=lambda value: abs(low / value - 1)) - 1), low),
                  (abs(high / min(values, key=lambda value: abs(high / value - 1)) - 1), high)]
    for lower, upper in zip(values, values[1:]):
        crossing = 2 * lower * upper / (lower + upper)
        if low <= crossing <= high:
            candidates.append(((upper - lower) / (upper + lower), crossing))
    return max(candidates)


def r1_quantisation(plan, resistor, switch, low, high):
    """Worst error over low to high um of a single rhigh instance, the way the held core states its R1."""
    values = [plan.ohm(code, resistor, switch) for code in plan.codes]
    return quantisation(values, resistor.ohm(low), resistor.ohm(high))


def check_r1(error, limit=LIMIT):
    if not error <= limit:
        raise TrimPlanError(f"the worst R1 quantisation error {error:.3%} is past {limit:.1%}")
    return error


@dataclass(frozen=True)
class KPlan:
    """M3 as M4 plus five k devices made of fingers of M4, the smaller bits as series stacks.

    stacks holds (parallel, series) fingers for each bit, and a stack of s fingers in series counts as one
    finger of s times the length.
    """

    fingers: int
    stacks: tuple

    @property
    def bits(self):
        return len(self.stacks)

    @property
    def step(self):
        return self.share(0)

    def share(self, bit):
        parallel, series = self.stacks[bit]
        return parallel / (series * self.fingers)

    def k(self, code):
        if not 0 <= code < 2 ** self.bits:
            raise TrimPlanError(f"k code {code} is outside 0 to {2 ** self.bits - 1}")
        return 1 + sum(self.share(bit) for bit in range(self.bits) if code >> bit & 1)

    @property
    def high(self):
        return self.k(2 ** self.bits - 1)


def design_k(high, fingers, bits=K_BITS):
    """The finest binary plan from fingers of M4 whose largest k reaches high; the step is one finger over
    a power-of-two stack."""
    if high <= 1 or fingers < 1:
        raise TrimPlanError(f"k up to {high} from {fingers} fingers is not a plan")
    series = 1
    while (2 ** bits - 1) / (2 * series * fingers) >= high - 1:
        series *= 2
    if (2 ** bits - 1) / (series * fingers) < high - 1:
        raise TrimPlanError(f"{bits} bits of {fingers} fingers cannot reach k = {high}")
    stacks = []
    for bit in range(bits):
        weight = 2 ** bit
        stacks.append((1, series // weight) if weight < series else (weight // series, 1))
    return KPlan(fingers, tuple(stacks))


def order_sigma(plan, finger_area, avt, gm_over_id):
    """Sigma of the k difference between the largest k device and the sum of the smaller ones, from the
    current mismatch of their fingers."""
    def spread(bit):
        parallel, series = plan.stacks[bit]
        area = finger_area * parallel * series
        return plan.share(bit) * gm_over_id * avt / math.sqrt(area)
    top = plan.bits - 1
    return math.sqrt(spread(top) ** 2 + sum(spread(bit) ** 2 for bit in range(top)))


def step_rise(points, step):
    """Rise of the box coefficient half a k step away from the best of a sweep of (k, tc) points,
    by linear interpolation, taking the worse side."""
    points = sorted(points)
    if len(points) < 3:
        raise TrimPlanError("a k sweep needs three or more points")
    index = min(range(len(points)), key=lambda number: points[number][1])
    if index in (0, len(points) - 1):
        raise TrimPlanError("the best k lies at an end of the sweep")
    best_k, best_tc = points[index]

    def at(k):
        for (k0, tc0), (k1, tc1) in zip(points, points[1:]):
            if k0 <= k <= k1:
                return tc0 + (tc1 - tc0) * (k - k0) / (k1 - k0)
        raise TrimPlanError(f"k = {k:g} lies outside the sweep")
    return max(at(best_k - step / 2), at(best_k + step / 2)) - best_tc


def as_dict(r1, k):
    return {"r1": asdict(r1), "k": {"fingers": k.fingers, "stacks": [list(stack) for stack in k.stacks]}}


def load(data):
    """The two plans from their saved form; a missing or garbled entry raises TrimPlanError."""
    try:
        r1 = R1Plan(int(data["r1"]["fixed"]), float(data["r1"]["unit"]), int(data["r1"]["bits"]))
        k = KPlan(int(data["k"]["fingers"]), tuple((int(parallel), int(series))
                                                    for parallel, series in data["k"]["stacks"]))
    except (KeyError, TypeError, ValueError) as error:
        raise TrimPlanError(f"the trim plan cannot be read: {error!r}") from error
    if r1.fixed < 1 or r1.unit <= 0 or r1.bits < 1 or k.fingers < 1 or not k.stacks or \
            any(parallel < 1 or series < 1 for parallel, series in k.stacks):
        raise TrimPlanError(f"the trim plan holds a size that cannot be drawn: {data}")
    return r1, k
