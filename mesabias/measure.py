import argparse
import math
import sys
from pathlib import Path

# temperatures and supplies closer than this are the same point
TOLERANCE = 1e-9


class MeasureError(ValueError):
    pass


def number(value, what):
    try:
        result = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} {value!r} is not a number") from error
    if not math.isfinite(result):
        raise MeasureError(f"{what} {value!r} is not finite")
    return result


def relative_spread(points, span, nominal, quantity):
    """Spread of the current over the span, per unit of the swept quantity, relative to the nominal current."""
    sweep = []
    for point in points:
        try:
            setting, current = point
        except (TypeError, ValueError) as error:
            raise MeasureError(f"point {point!r} is not a pair of {quantity} and current") from error
        sweep.append((number(setting, quantity), number(current, "current")))
    if len(sweep) < 2:
        raise MeasureError(f"a sweep needs two or more points, this one has {len(sweep)}")
    sweep.sort()

    for (first, _), (second, _) in zip(sweep, sweep[1:]):
        if second - first <= TOLERANCE:
            raise MeasureError(f"{quantity} {first:g} appears twice in the sweep")

    low, high = (number(end, f"span end of the {quantity}") for end in span)
    if high <= low:
        raise MeasureError(f"the span {low:g} to {high:g} is empty")
    if abs(sweep[0][0] - low) > TOLERANCE:
        raise MeasureError(f"the lowest {quantity} is {sweep[0][0]:g}, the span starts at {low:g}")
    if abs(sweep[-1][0] - high) > TOLERANCE:
        raise MeasureError(f"the highest {quantity} is {sweep[-1][0]:g}, the span ends at {high:g}")

    nominal = number(nominal, f"nominal {quantity}")
    found = [current for setting, current in sweep if abs(setting - nominal) <= TOLERANCE]
    if not found:
        raise MeasureError(f"the sweep has no point at the nominal {quantity} {nominal:g}")
    reference = found[0]
    if reference == 0:
        raise MeasureError(f"the current at the nominal {quantity} {nominal:g} is zero")

    # a zero or reversed current anywhere means the reference is off there, which no figure describes
    for setting, current in sweep:
        if current * reference <= 0:
            raise MeasureError(f"the current at {quantity} {setting:g} is {current:g}, "
                               f"not of the sign of the nominal current {reference:g}")

    currents = [current for _, current in sweep]
    return (max(currents) - min(currents)) / (abs(reference) * (high - low))


def box_tc_ppm(points, span=(-40.0, 125.0), nominal=27.0):
    """Box temperature coefficient in ppm/K from (temperature in °C, current) pairs.

    This is equation 9 of "A 6.3-ppm/°C, 100-nA Current Reference With Active Trimming in 28-nm
    Bulk CMOS Technology". The sweep must reach both ends of the span, because a sweep that stops
    short would report a smaller coefficient.
    """
    return relative_spread(points, span, nominal, "temperature") * 1e6


def line_pct_per_v(points, span=(2.5, 3.6), nominal=3.3):
    """Line sensitivity in %/V from (supply in V, current) pairs, by equation 15 of the same paper."""
    return relative_spread(points, span, nominal, "supply") * 100


def parse_points(text):
    """Pairs of numbers, one pair a line. Blank lines and lines starting with '#' are skipped."""
    points = []
    for index, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            points.append((float(fields[0]), float(fields[1])))
        except ValueError as error:
            raise MeasureError(f"line {index} is not two numbers: {line}") from error
    return points


MEASUREMENTS = {
    "tc": ("tc_ppm", box_tc_ppm),
    "line": ("line_pct_per_v", line_pct_per_v),
}


def main():
    parser = argparse.ArgumentParser(description="temperature coefficient or line sensitivity of a current sweep")
    parser.add_argument("measurement", choices=sorted(MEASUREMENTS))
    parser.add_argument("file", help="lines of temperature or supply and current")
    args = parser.parse_args()
    name, measure = MEASUREMENTS[args.measurement]
    try:
        value = measure(parse_points(Path(args.file).read_text()))
    except (OSError, UnicodeDecodeError, MeasureError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
