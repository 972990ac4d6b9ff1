from dataclasses import dataclass

import klayout.db as db

from mesabias import pdk
from mesabias.primitives.guard_ring import guard_ring, rectangle
from mesabias.primitives.mirror import BUS, BUS_SPACE, PAD, VIA, label, riser

GAP = 0.6
DUMMY = "D"
RING_CLEARANCE = 1.0


@dataclass
class Array:
    cell: object
    pattern: str
    units: dict
    terminals: dict


def resistor_array(layout, name, w, l, pattern, dummies=1, rail="vss"):
    """Equal rhigh units of w by l (the PCell's l) side by side in the order of pattern, each letter one resistor
    of its units in series, with dummies tied to the rail at both ends and a ptap ring.

    The units of a resistor are joined at their top and bottom ends in turn, by Metal2 risers and Metal1 tracks
    above and below the array. Resistor X has terminals x_1 (the bottom of its first unit) and x_2.
    """
    if not pattern or DUMMY in pattern:
        raise ValueError(f"the pattern must name resistors by letters other than {DUMMY}")
    unit = pdk.pcell(layout, "rhigh", w=f"{w}u", l=f"{l}u")
    body = unit.bbox_per_layer(pdk.layer(layout, "GatPoly"))
    pads = [box for box in shapes(unit, pdk.layer(layout, "Metal1"))]
    if len(pads) != 2:
        raise pdk.KitError(f"the rhigh pcell drew {len(pads)} Metal1 pads, expected two")
    bottom_pad, top_pad = sorted(pads, key=lambda box: box.bottom)
    pitch = pdk.snap(body.width() * layout.dbu + GAP)

    top = layout.create_cell(name)
    order = DUMMY * dummies + pattern + DUMMY * dummies
    for index in range(len(order)):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(pdk.um(index * pitch), 0)))

    # the units' implant, block and salicide-block regions are joined across the gaps between units
    span = (len(order) - 1) * pitch
    for name_of_layer in ("pSD", "nSD", "EXTBlock", "SalBlock"):
        region = unit.bbox_per_layer(pdk.layer(layout, name_of_layer))
        if not region.empty():
            top.shapes(pdk.layer(layout, name_of_layer)).insert(
                db.Box(region.left, region.bottom, region.right + pdk.um(span), region.top))

    def pad_at(index, side):
        box = top_pad if side == "top" else bottom_pad
        return index * pitch + box.center().x * layout.dbu, box.center().y * layout.dbu

    # links and terminals of each resistor, as (net, side, [unit indices])
    links = []
    for letter in sorted(set(pattern)):
        places = [index for index, item in enumerate(order) if item == letter]
        net = f"{letter.lower()}_1"
        links.append((net, "bottom", [places[0]]))
        side = "top"
        for first, second in zip(places, places[1:]):
            links.append((None, side, [first, second]))
            side = "bottom" if side == "top" else "top"
        links.append((f"{letter.lower()}_2", side, [places[-1]]))
    for index, item in enumerate(order):
        if item == DUMMY:
            links += [(rail, "top", [index]), (rail, "bottom", [index])]

    # tracks: intervals that overlap take separate tracks, and one rail track runs the whole width on each side
    tracks = {"top": [], "bottom": []}
    placed = []
    for net, side, indices in sorted(links, key=lambda link: (link[0] != rail, min(link[2]))):
        span = (min(indices) * pitch - PAD, max(indices) * pitch + body.width() * layout.dbu + PAD)
        if net == rail:
            number = 0
            if not tracks[side]:
                tracks[side].append([])
        else:
            number = next((index for index, taken in enumerate(tracks[side]) if index > 0 and
                           all(span[1] + BUS_SPACE < start or end + BUS_SPACE < span[0] for start, end in taken)),
                          None)
            if number is None:
                if not tracks[side]:
                    tracks[side].append([])
                tracks[side].append([])
                number = len(tracks[side]) - 1
        tracks[side][number].append(span)
        placed.append((net, side, indices, number))

    top_edge = max(pad_at(0, "top")[1] + PAD / 2, body.top * layout.dbu)
    bottom_edge = min(pad_at(0, "bottom")[1] - PAD / 2, body.bottom * layout.dbu)
    pitch_track = BUS + BUS_SPACE

    def track_y(side, number):
        if side == "top":
            return pdk.snap(top_edge + 0.6 + BUS / 2 + number * pitch_track)
        return -pdk.snap(-(bottom_edge - 0.6 - BUS / 2 - number * pitch_track))

    right = len(order) * pitch - GAP
    box = unit.bbox()
    inner = (box.left * layout.dbu - RING_CLEARANCE,
             track_y("bottom", len(tracks["bottom"]) - 1) - BUS / 2 - RING_CLEARANCE,
             right + box.right * layout.dbu - body.right * layout.dbu + RING_CLEARANCE,
             track_y("top", len(tracks["top"]) - 1) + BUS / 2 + RING_CLEARANCE)
    terminals = {}
    for net, side, indices, number in placed:
        level = track_y(side, number)
        xs = [pad_at(index, side)[0] for index in indices]
        for x in xs:
            riser(top, layout, x, pad_at(0, side)[1], level)
        if net == rail:
            continue
        left_end, right_end = min(xs) - PAD / 2, max(xs) + PAD / 2
        if right_end - left_end < 1.0:
            left_end, right_end = (left_end + right_end) / 2 - 0.5, (left_end + right_end) / 2 + 0.5
        track = rectangle(top, layout, "Metal1", left_end, level - BUS / 2, right_end, level + BUS / 2)
        if net:
            label(top, layout, net, track)
            terminals[net] = track

    # rail tracks run onto the right side of the ring
    for side in ("top", "bottom"):
        if tracks[side]:
            level = track_y(side, 0)
            box_rail = rectangle(top, layout, "Metal1", -PAD, level - BUS / 2, inner[2] + 0.02, level + BUS / 2)
            label(top, layout, rail, box_rail)

    ring = guard_ring(layout, "ptap", inner, name=f"guard_ring_{name}")
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    units = {letter: pattern.count(letter) for letter in set(pattern)}
    return Array(top, pattern, units, terminals)


def shapes(cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(layer)
    while not iterator.at_end():
        found.append(iterator.shape().bbox().transformed(iterator.trans()))
        iterator.next()
    return found
