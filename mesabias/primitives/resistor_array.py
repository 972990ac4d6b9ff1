from dataclasses import dataclass

import klayout.db as db

from mesabias import pdk
from mesabias.pdk import rectangle
from mesabias.primitives.guard_ring import guard_ring
from mesabias.primitives.mirror import BUS, BUS_SPACE, PAD, VIA, label, riser

GAP = 0.6
DUMMY = "D"
RING_CLEARANCE = 1.0
PIN = 0.3
PIN_LENGTH = 0.5


@dataclass
class Array:
    cell: object
    pattern: str
    units: dict
    terminals: dict


def resistor_array(layout, name, w, l, pattern, dummies=1, rail="vss", chain=None):
    """Equal rhigh units of w by l (the PCell's l) side by side in the order of pattern, each letter one resistor
    of its units in series, with dummies tied to the rail at both ends and a ptap ring.

    The units of a resistor are joined at their top and bottom ends in turn, by Metal2 risers and Metal1 tracks
    above and below the array. Resistor X has terminals x_1 (the bottom of its first unit) and x_2.

    chain, such as ("vdd", "A", "mid", "B", "out"), puts the letters in series instead. Its nets and letters
    alternate, each letter running from the net before it to the net after it. The two ends of a junction are
    joined by one track, and every net of the chain has a Metal2 pin across the ring.
    """
    if not pattern or DUMMY in pattern:
        raise ValueError(f"the pattern must name resistors by letters other than {DUMMY}")
    if chain is not None:
        check_chain(chain, pattern, rail)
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

    def gap_x(index):
        return index * pitch + body.right * layout.dbu + GAP / 2

    def pad_at(index, side):
        box = top_pad if side == "top" else bottom_pad
        return index * pitch + box.center().x * layout.dbu, box.center().y * layout.dbu

    # links and terminals of each resistor, as (net, side, [unit indices])
    links = []
    pins = {}
    if chain is None:
        for letter in sorted(set(pattern)):
            places = [index for index, item in enumerate(order) if item == letter]
            net = f"{letter.lower()}_1"
            links.append((net, "bottom", [places[0]]))
            side = "top"
            for first, second in zip(places, places[1:]):
                links.append((None, side, [first, second]))
                side = "bottom" if side == "top" else "top"
            links.append((f"{letter.lower()}_2", side, [places[-1]]))
    else:
        links, pins = chain_links(order, chain)
    for index, item in enumerate(order):
        if item == DUMMY and chain is None:
            links += [(rail, "top", [index]), (rail, "bottom", [index])]

    # tracks: intervals that overlap take separate tracks, and one rail track runs the whole width on each side
    # unless a chain ties its dummies to the ring directly
    reserved = 0 if chain else 1
    tracks = {"top": [], "bottom": []}
    placed = []
    for net, side, indices in sorted(links, key=lambda link: (link[0] != rail, min(link[2]))):
        span = (min(indices) * pitch - PAD, max(indices) * pitch + body.width() * layout.dbu + PAD)
        if net in pins:
            span = (span[0], max(span[1], gap_x(pins[net]) + PAD))
        if net == rail:
            number = 0
            if not tracks[side]:
                tracks[side].append([])
        else:
            number = next((index for index, taken in enumerate(tracks[side]) if index >= reserved and
                           all(span[1] + BUS_SPACE < start or end + BUS_SPACE < span[0] for start, end in taken)),
                          None)
            if number is None:
                if not tracks[side] and reserved:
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
        if net in pins:
            right_end = max(right_end, gap_x(pins[net]) + PAD / 2)
        track = rectangle(top, layout, "Metal1", left_end, level - BUS / 2, right_end, level + BUS / 2)
        if net:
            label(top, layout, net, track)
            terminals[net] = track

    # rail tracks run onto the right side of the ring
    for side in ("top", "bottom"):
        if tracks[side] and chain is None:
            level = track_y(side, 0)
            box_rail = rectangle(top, layout, "Metal1", -PAD, level - BUS / 2, inner[2] + 0.02, level + BUS / 2)
            label(top, layout, rail, box_rail)

    # chain dummies tied to the ring sides at both their ends
    if chain is not None and dummies:
        for pad in (bottom_pad, top_pad):
            low, high = pad.bottom * layout.dbu, pad.top * layout.dbu
            strap = rectangle(top, layout, "Metal1", inner[0] - 0.02, low,
                              (dummies - 1) * pitch + pad.right * layout.dbu, high)
            rectangle(top, layout, "Metal1", (len(order) - dummies) * pitch + pad.left * layout.dbu, low,
                      inner[2] + 0.02, high)
        label(top, layout, rail, strap)

    ring = guard_ring(layout, "ptap", inner, name=f"guard_ring_{name}")
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))

    # chain pins run in Metal2 from their track across the ring, in the gap beside a unit and so clear of the risers
    outer = ring.dbbox()
    for net, side, indices, number in placed:
        if net not in pins:
            continue
        x, level = gap_x(pins[net]), track_y(side, number)
        rectangle(top, layout, "Metal1", x - PAD / 2, level - PAD / 2, x + PAD / 2, level + PAD / 2)
        rectangle(top, layout, "Via1", x - VIA / 2, level - VIA / 2, x + VIA / 2, level + VIA / 2)
        edge = outer.top if side == "top" else outer.bottom
        low, high = sorted((level - (VIA / 2 + 0.05) * (1 if side == "top" else -1), edge))
        stub = rectangle(top, layout, "Metal2", x - PIN / 2, low, x + PIN / 2, high)
        end = (edge - PIN_LENGTH, edge) if side == "top" else (edge, edge + PIN_LENGTH)
        pin_box = db.Box(stub.left, pdk.um(end[0]), stub.right, pdk.um(end[1]))
        top.shapes(pdk.layer(layout, "Metal2.pin")).insert(pin_box)
        top.shapes(pdk.layer(layout, "Metal2.text")).insert(db.Text(net, db.Trans(pin_box.center())))
    units = {letter: pattern.count(letter) for letter in set(pattern)}
    return Array(top, pattern, units, terminals)


def check_chain(chain, pattern, rail):
    nets, letters = list(chain[0::2]), list(chain[1::2])
    if len(chain) < 3 or len(chain) % 2 == 0:
        raise ValueError("a chain alternates nets and letters and starts and ends with a net")
    if sorted(letters) != sorted(set(pattern)):
        raise ValueError(f"the chain must take every letter of the pattern once, not {''.join(letters)}")
    if len(set(nets)) != len(nets) or rail in nets or not all(nets):
        raise ValueError(f"the nets of a chain must be named, distinct and apart from the rail {rail}")


def chain_links(order, chain):
    """Links of the letters in series, and the unit beside whose right-hand gap each net's pin leaves.

    Each letter starts at whichever of its outer units lies nearer the end of the letter before, on that end's
    side, so a junction is one track.
    """
    nets, letters = chain[0::2], chain[1::2]
    ends = {net: [] for net in nets}
    links = []
    last = None
    for number, letter in enumerate(letters):
        places = [index for index, item in enumerate(order) if item == letter]
        side = "bottom"
        if last is not None:
            index, side = last
            if abs(places[-1] - index) < abs(places[0] - index):
                places.reverse()
        ends[nets[number]].append((places[0], side))
        for first, second in zip(places, places[1:]):
            side = "bottom" if side == "top" else "top"
            links.append((None, side, [first, second]))
        side = "bottom" if side == "top" else "top"
        ends[nets[number + 1]].append((places[-1], side))
        last = (places[-1], side)
    pins = {}
    for net, found in ends.items():
        indices = sorted(index for index, _ in found)
        links.append((net, found[0][1], indices))
        pins[net] = indices[-1]
    return links, pins


def shapes(cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(layer)
    while not iterator.at_end():
        found.append(iterator.shape().bbox().transformed(iterator.trans()))
        iterator.next()
    return found
