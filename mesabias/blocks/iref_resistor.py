from collections import Counter
from fractions import Fraction
from pathlib import Path

from mesabias import pdk
from mesabias.blocks import iref_groups
from mesabias.primitives.resistor_array import DUMMY, resistor_array

NAME = "iref_resistor"
RAIL = "vss"

# one pattern letter for each R1 segment of the reference, the binary ones by bit and F for the fixed part
SEGMENTS = {"0": "XRS0", "1": "XRS1", "2": "XRS2", "3": "XRS3", "4": "XRS4", "5": "XRS5", "F": "XRF"}
CHAIN = ("vdd", "0", "r1", "1", "r2", "2", "r3", "3", "r4", "4", "r5", "5", "r6", "F", "src")

# half of the drawn palindrome, from the left end to the middle unit of segment 0; taken from the evenly spread
# order by swaps that keep five link tracks a side and bring the mean square distance of segments 3, 4, 5 and F
# from the middle within 0.2 % of each other, where the even spread needs six tracks
HALF = "F45F5F3F54F5F5FF42535F551F244F3F5FF45F4F55F5FFF3F545"
PATTERN = HALF + "0" + HALF[::-1]


def read_units(source=iref_groups.SOURCE, segments=SEGMENTS):
    """Unit count of each segment and the one unit size (w, l) in um, from the reference's netlist."""
    _, instances = iref_groups.read(Path(source).read_text())
    counts, sizes, ends = {}, set(), {}
    for letter, device in segments.items():
        members = [item for item in instances if iref_groups.member(item[0], (f"{device}[n]",))]
        if not members:
            raise ValueError(f"{device} is not a device of {Path(source).as_posix()}")
        nets = Counter()
        for instance, terminals, model, parameters in members:
            if model != "rhigh":
                raise ValueError(f"{instance} is a {model}, not an rhigh unit")
            if terminals[2] != RAIL:
                raise ValueError(f"{instance} has its body on {terminals[2]}, not on {RAIL}")
            if iref_groups.count(instance, parameters, "m") != 1 or iref_groups.count(instance, parameters, "b", 0) != 0:
                raise ValueError(f"{instance} must be one straight unit (m=1 b=0)")
            sizes.add((iref_groups.length(instance, parameters, "w"), iref_groups.length(instance, parameters, "l")))
            nets.update(terminals[:2])
        counts[letter] = len(members)
        ends[letter] = {net for net, uses in nets.items() if uses == 1}
    if len(sizes) != 1:
        raise ValueError(f"the R1 units differ in size: {sorted(sizes)}")
    (w, l), = sizes
    for value, rule, name in ((w, "rhigh_minW", "width"), (l, "rhigh_minL", "length")):
        minimum = pdk.tech_value(rule)
        if value < minimum:
            raise ValueError(f"an rhigh unit {name} of {value} um is below the kit's minimum of {minimum} um")
    return counts, (w, l), ends


def interleave(counts):
    """A palindrome in which the one odd segment takes the middle unit and each half holds half of every other
    segment, spread evenly."""
    odd = sorted(letter for letter, count in counts.items() if count % 2)
    if len(odd) > 1:
        raise ValueError(f"segments {', '.join(odd)} have odd unit counts, and only one can take the middle unit")
    slots = sorted((Fraction(2 * index + 1, count), letter)
                   for letter, count in ((letter, count // 2) for letter, count in counts.items())
                   for index in range(count))
    half = "".join(letter for _, letter in slots)
    return half + "".join(odd) + half[::-1]


def check_pattern(pattern, counts):
    if DUMMY in pattern:
        raise ValueError(f"{DUMMY} is kept for the dummies")
    if Counter(pattern) != Counter(counts):
        raise ValueError(f"the pattern holds {dict(sorted(Counter(pattern).items()))} units, the netlist "
                         f"{dict(sorted(counts.items()))}")
    middle = pattern[len(pattern) // 2] if len(pattern) % 2 else None
    odd = sorted(letter for letter, count in Counter(pattern).items() if count % 2 and letter != middle)
    if odd:
        raise ValueError(f"segment {', '.join(odd)} has an odd unit count away from the middle, so it cannot "
                         f"share the centroid")
    if pattern != pattern[::-1]:
        raise ValueError("the pattern is not a palindrome, so the segments do not share one centroid")


def iref_resistor(layout, pattern=PATTERN, source=iref_groups.SOURCE, segments=SEGMENTS, chain=CHAIN, name=NAME):
    """R1 of the reference as one row of rhigh units in series, segment by segment; pattern None spreads the
    segments evenly instead."""
    counts, (w, l), ends = read_units(source, segments)
    for number, letter in enumerate(chain[1::2]):
        expected = {chain[2 * number], chain[2 * number + 2]}
        if ends.get(letter) != expected:
            raise ValueError(f"{segments.get(letter, letter)} runs between {sorted(ends.get(letter, ()))} in the "
                             f"netlist, not between {sorted(expected)}")
    if pattern is None:
        pattern = interleave(counts)
    check_pattern(pattern, counts)
    return resistor_array(layout, name, w, l, pattern, rail=RAIL, chain=chain)
