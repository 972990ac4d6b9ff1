import re
import string
from dataclasses import dataclass
from pathlib import Path

from mesabias.blocks import iref_groups
from mesabias.primitives.device_array import check_unit, device_array
from mesabias.primitives.mirror import DUMMY

SOURCE = Path(__file__).resolve().parents[2] / "cells" / "iref" / "iref.spice"
UNIT = (2.5, 10.0)
CENTRE = ("XM3", "XM4", "XMO", "XMT")
K_DEVICES = ("XMK0", "XMK1", "XMK2", "XMK3", "XMK4")
CENTRE_ROWS = 2
RAIL = "vss"
LETTERS = [letter for letter in string.ascii_uppercase + string.ascii_lowercase if letter != DUMMY]


@dataclass
class Group:
    cell: object
    array: object
    rows: tuple
    nets: dict


def iref_mirror(layout, name="iref_mirror", unit=UNIT, centre=CENTRE, k_devices=K_DEVICES, source=SOURCE):
    """M3, M4, MO and the tail MT on one centroid over the lower rows, and the k devices of the trim in
    mirrored halves of the top row, nearest the switches above."""
    check_unit("nmos", *unit)
    ports, instances = iref_groups.read(Path(source).read_text())
    group_ports, _ = iref_groups.group(ports, instances, "iref_mirror")
    # a net that joins exactly two terminals and is no port lies inside a stack
    uses = {}
    for _, terminals, _, _ in instances:
        for net in terminals:
            uses[net] = uses.get(net, 0) + 1
    outer = set(ports) | {net for net, count in uses.items() if count != 2}

    nets = {}

    def letter(terminals):
        for key, value in nets.items():
            if value == terminals:
                return key
        if len(nets) == len(LETTERS):
            raise ValueError("the group needs more kinds of unit than there are pattern letters")
        nets[LETTERS[len(nets)]] = terminals
        return LETTERS[len(nets) - 1]

    # lower rows: every centre device in mirrored halves of each row
    counts = {}
    names = {}
    for device in centre:
        members = members_of(instances, device, source)
        if len({tuple(item[1]) for item in members}) != 1:
            raise ValueError(f"{device} has instances on different nets, so it is no single centre device")
        drain, gate, source_net, _ = members[0][1]
        key = letter((drain, gate, source_net))
        counts[key] = sum(units(item, unit) for item in members)
        names[key] = device
    lower = centre_rows(counts, names)

    # top row: the k devices from the middle outwards, the last one innermost
    left, right = [], []
    middle = None
    for device in reversed(k_devices):
        members = members_of(instances, device, source)
        left_units, centre_unit, right_units = split(device, strings_of(device, members, unit, outer))
        if centre_unit is not None:
            if middle is not None:
                raise ValueError(f"{middle[0]} and {device} both need the middle of the top row, so they cannot "
                                 f"share a centroid")
            middle = (device, centre_unit)
        left = [letter(item) for item in left_units] + left
        right = right + [letter(item) for item in right_units]
    top = "".join(left) + (letter(middle[1]) if middle else "") + "".join(right)

    rows = (*lower, top) if top else lower
    array = device_array(layout, name, "nmos", *unit, nets, rows, pack=True, centroid=tuple(counts),
                         ports=set(group_ports))
    return Group(array.cell, array, rows, dict(nets))


def members_of(instances, device, source):
    pattern = re.compile(re.escape(device) + r"(\[\d+\])?$")
    members = [item for item in instances if pattern.match(item[0])]
    if not members:
        raise ValueError(f"no device {device} in {Path(source).name}")
    for item in members:
        if item[2] != "sg13_hv_nmos":
            raise ValueError(f"{item[0]} is a {item[2]}, not an sg13_hv_nmos")
    return members


def units(item, unit):
    """How many units of (w, l) make the instance, side by side."""
    w, l = iref_groups.length(item[0], item[3], "w"), iref_groups.length(item[0], item[3], "l")
    count = round(w / unit[0])
    if abs(l - unit[1]) > 1e-9 or count < 1 or abs(count * unit[0] - w) > 1e-9:
        raise ValueError(f"{item[0]} (w={w:g}u l={l:g}u) is no whole number of {unit[0]:g} um by {unit[1]:g} um "
                         f"units")
    return count


def strings_of(device, members, unit, outer):
    """The series strings of the device, each from its drain end on to the rail, as (right, gate, left) nets
    of its units in order."""
    strings = []
    remaining = list(members)
    while remaining:
        start = next((item for item in remaining
                      if any(net in outer and net != RAIL for net in (item[1][0], item[1][2]))), None)
        if start is None:
            raise ValueError(f"{device} has units that no outer net starts")
        entry = start[1][0] if start[1][0] in outer and start[1][0] != RAIL else start[1][2]
        found = []
        item = start
        while True:
            remaining.remove(item)
            drain, gate, source_net, _ = item[1]
            exit_net = source_net if drain == entry else drain
            found.append((exit_net, gate, entry))
            if exit_net in outer:
                break
            if units(item, unit) > 1:
                raise ValueError(f"{item[0]} is in a stack, so it must be one unit wide")
            item = next((other for other in remaining if exit_net in (other[1][0], other[1][2])), None)
            if item is None:
                raise ValueError(f"the stack of {device} stops at {exit_net}")
            entry = exit_net
        if len(found) == 1:
            strings += [found] * units(item, unit)
        elif units(item, unit) > 1:
            raise ValueError(f"{item[0]} is in a stack, so it must be one unit wide")
        else:
            strings.append(found)
    return strings


def split(device, strings):
    """Left half, middle unit (or None) and right half of the device, each half in order along the row."""
    lengths = {len(item) for item in strings}
    if len(lengths) != 1:
        raise ValueError(f"{device} has stacks of unequal length")
    length = lengths.pop()
    pairs = len(strings) // 2
    left = [unit for item in strings[:pairs] for unit in item]
    right = [unit for item in strings[len(strings) - pairs:] for unit in item]
    if len(strings) % 2 == 0:
        return left, None, right
    middle = strings[pairs]
    if length == 1:
        return left, middle[0], right
    if length % 2:
        raise ValueError(f"{device}: a stack of {length} units cannot split into two halves")
    return left + middle[:length // 2], None, middle[length // 2:] + right


def centre_rows(counts, names):
    """Rows of the centre devices, each device in mirrored halves of every row, the odd one in the middle."""
    per_row = {}
    for letter, count in counts.items():
        if count % CENTRE_ROWS:
            raise ValueError(f"{names[letter]}: {count} units cannot split over {CENTRE_ROWS} rows")
        per_row[letter] = count // CENTRE_ROWS
    odd = [letter for letter, count in per_row.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"{' and '.join(names[letter] for letter in odd)} each need the middle of a row, so they "
                         f"cannot share a centroid")
    rows = []
    order = list(per_row)
    for index in range(CENTRE_ROWS):
        # each row starts the interleave one device later, so no device keeps the same places
        turn = order[index % len(order):] + order[:index % len(order)]
        left = {letter: per_row[letter] // 2 for letter in turn}
        half = []
        forward = True
        while any(left.values()):
            for letter in turn if forward else reversed(turn):
                if left[letter]:
                    half.append(letter)
                    left[letter] -= 1
            forward = not forward
        middle = odd[0] if odd else ""
        rows.append("".join(reversed(half)) + middle + "".join(half))
    return tuple(rows)
