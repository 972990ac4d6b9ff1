import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from mesabias import pdk, routing
from mesabias.blocks.iref_capacitors import iref_capacitors
from mesabias.blocks.iref_groups import count, length, read
from mesabias.blocks.iref_mirror import iref_mirror
from mesabias.blocks.iref_ota import iref_ota
from mesabias.blocks.iref_resistor import iref_resistor
from mesabias.blocks.iref_switches import iref_switches
from mesabias.primitives.centroid_pair import centroid_pair
from mesabias.routing import PITCH, path, rise, via, wire

SOURCE = Path("cells/iref/iref.spice")
BITS = 11
K_BITS = 5
GAP = 3.0
# between the OTA and the capacitors: the verticals of x, vg, y and the capacitors' vdd
CAP_GAP = 5.0
RING_WIDTH = 1.5
RING_SPACE = 0.6
RING_CLEAR = 1.5
PIN_LENGTH = 1.0
# tracks of the channel under the band, top down: the trim bits on the left, the k gates and the loop nets
# on the right of the switches' trim pins; y takes the lowest track with a free one above it, away from vg
RIGHT_TRACKS = [f"kg[{bit}]" for bit in range(K_BITS)] + ["vg", "x", "tail", None, "y"]
# tracks between the switches and the resistor above them
RESISTOR_TRACKS = ["r1", "r2", "r3", "r4", "r5", "r6", "src"]
# where the k gates meet the mirror's top row, relative to its middle
K_LANDINGS = (-12.0, -6.0, 0.0, 6.0, 12.0)


@dataclass
class Placed:
    cell: object
    trans: object
    box: object
    pins: dict = field(default_factory=dict)

    def pin(self, net, metal=None):
        found = [box for item, box in self.pins.get(net, []) if metal is None or item == metal]
        if not found:
            raise routing.RoutingError(f"{self.cell.name} has no pin {net}")
        return found[0]


@dataclass
class Block:
    cell: object
    groups: dict
    die: object
    tracks: dict


def place(layout, top, cell, rotation, left, bottom):
    """An instance of cell turned by rotation with the lower left corner of its box at (left, bottom)."""
    turned = cell.dbbox().transformed(db.DTrans(rotation, db.DVector()))
    trans = db.DTrans(rotation, db.DVector(left - turned.left, bottom - turned.bottom))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return Placed(cell, trans, cell.dbbox().transformed(trans), routing.pins(layout, cell, trans))


def pair_core(layout, source=SOURCE):
    """M1 and M2 of the core in fingers of the schematic's sizes."""
    _, instances = read(Path(source).read_text())
    table = {name: words for name, _, _, words in instances}
    sizes = {}
    for letter, name in (("A", "XM1"), ("B", "XM2")):
        if name not in table:
            raise ValueError(f"the schematic {source} has no device {name} of the core pair")
        words = table[name]
        fingers = count(name, words, "ng")
        sizes[letter] = (pdk.on_grid(length(name, words, "w") / fingers), length(name, words, "l"))
    nets = {"A": ("x", "x", "vdd"), "B": ("y", "x", "src")}
    return centroid_pair(layout, "iref_pair_core", "pmos", *sizes["A"], nets, rows=("AAAAABBAAAAA",) * 2,
                         sizes=sizes)


def iref(layout, source=SOURCE, name="iref"):
    top = layout.create_cell(name)
    made = {
        "mirror": iref_mirror(layout, source=source).cell,
        "switches": iref_switches(layout, source=source).cell,
        "resistor": iref_resistor(layout, source=source).cell,
        "capacitors": iref_capacitors(layout, source=source).cell,
        "ota": iref_ota(layout, source=source).cell,
        "pair": pair_core(layout, source).cell,
    }

    # floorplan: the mirror along the bottom with its pins on the right, a channel, then the switches, the core
    # pair, the OTA and the capacitors side by side, and the resistor over the first three
    groups = {}
    groups["mirror"] = place(layout, top, made["mirror"], db.DTrans.M90, 0.0, 0.0)
    channel = (len(RIGHT_TRACKS) if len(RIGHT_TRACKS) > BITS else BITS) * PITCH + 2 * PITCH
    band = groups["mirror"].box.top + channel
    groups["switches"] = place(layout, top, made["switches"], db.DTrans.R0, 0.0, band)
    groups["pair"] = place(layout, top, made["pair"], db.DTrans.R0, groups["switches"].box.right + GAP, band)
    groups["ota"] = place(layout, top, made["ota"], db.DTrans.R0, groups["pair"].box.right + GAP, band)
    groups["capacitors"] = place(layout, top, made["capacitors"], db.DTrans.R0, groups["ota"].box.right + CAP_GAP,
                                 band)
    lower = max(groups[key].box.top for key in ("switches", "pair", "ota"))
    resistor_channel = (len(RESISTOR_TRACKS) + 1) * PITCH
    groups["resistor"] = place(layout, top, made["resistor"], db.DTrans.R180, 0.0, lower + resistor_channel)
    if groups["resistor"].box.right > groups["ota"].box.right:
        raise routing.RoutingError("the resistor reaches past the OTA into the capacitors' gap")
    if groups["capacitors"].box.right > groups["mirror"].box.right + GAP:
        raise routing.RoutingError("the band is wider than the mirror")

    inner = db.DBox()
    for placed in groups.values():
        inner += placed.box
    inner = inner.enlarged(RING_CLEAR, RING_CLEAR)
    vss_ring = inner.enlarged(RING_WIDTH, RING_WIDTH)
    vdd_ring = vss_ring.enlarged(RING_SPACE + RING_WIDTH, RING_SPACE + RING_WIDTH)
    routing.ring(top, layout, (vss_ring.left, vss_ring.bottom, vss_ring.right, vss_ring.top), RING_WIDTH, "vss")
    routing.ring(top, layout, (vdd_ring.left, vdd_ring.bottom, vdd_ring.right, vdd_ring.top), RING_WIDTH, "vdd")
    die = vdd_ring

    tracks = {}
    columns = route_capacitors(layout, top, groups)
    tracks.update(route_channel(layout, top, groups, band, die, columns))
    tracks.update(route_resistor(layout, top, groups, lower))
    route_supplies(layout, top, groups, vss_ring, vdd_ring)
    route_output(layout, top, groups, die, vss_ring, vdd_ring)
    return Block(top, groups, die, tracks)


def centre(box):
    return pdk.on_grid((box.left + box.right) / 2), pdk.on_grid((box.bottom + box.top) / 2)


def land(layout, top, placed, net, near, high="Metal3"):
    site = routing.landing(layout, placed.cell, net, near, placed.trans)
    return rise(top, layout, site, high)


def drop(layout, top, start, level):
    """A Metal3 wire from a landing down or up to a Metal4 track at level, with its Via3."""
    x, y = start
    wire(top, layout, "Metal3", (x, y), (x, level))
    routing.pad(top, layout, "Metal3", x, level)
    routing.pad(top, layout, "Metal4", x, level)
    via(top, layout, "Metal3", x, level)
    return x, level


def route_channel(layout, top, groups, band, die, columns):
    """The trim pins to the left edge, and the k gates, vg, x, y and tail from the band down to the mirror."""
    switches, mirror, pair, ota = groups["switches"], groups["mirror"], groups["pair"], groups["ota"]
    levels = {}
    for bit in range(BITS):
        levels[f"trim[{bit}]"] = pdk.on_grid(band - PITCH * (bit + 1))
    for index, net in enumerate(RIGHT_TRACKS):
        if net:
            levels[net] = pdk.on_grid(band - PITCH * (index + 1))

    # trim bits to the left edge
    for bit in range(BITS):
        net = f"trim[{bit}]"
        start = land(layout, top, switches, net, centre(switches.pin(net)))
        end = drop(layout, top, start, levels[net])
        wire(top, layout, "Metal4", end, (die.left + routing.WIDTH / 2, end[1]))
        box = routing.rectangle(top, layout, "Metal4", die.left, end[1] - routing.WIDTH / 2, die.left + PIN_LENGTH,
                                end[1] + routing.WIDTH / 2)
        routing.label(top, layout, "Metal4", net, box)

    # each k gate from the switches to the middle of the mirror's top row
    middle = (mirror.box.left + mirror.box.right) / 2
    for bit, offset in zip(range(K_BITS), K_LANDINGS):
        net = f"kg[{bit}]"
        start = land(layout, top, switches, net, centre(switches.pin(net)))
        drop(layout, top, start, levels[net])
        target = land(layout, top, mirror, net, (middle + offset, mirror.box.top))
        drop(layout, top, target, levels[net])
        wire(top, layout, "Metal4", (start[0], levels[net]), (target[0], levels[net]))

    # the loop nets at the mirror's right end
    ends = {}
    for net in ("x", "vg", "y", "tail"):
        strap = mirror.pin(net, "Metal2")
        ends[net] = land(layout, top, mirror, net, (centre(strap)[0], strap.top))
        drop(layout, top, ends[net], levels[net])

    # from the band down to the tracks
    starts = {net: [] for net in ("x", "vg", "y", "tail")}
    for net in ("vg", "x"):
        starts[net].append(land(layout, top, switches, net, centre(switches.pin(net))))
    pins = {net: centre(pair.pin(net, "Metal1")) for net in ("x", "y")}
    starts["y"].append(land(layout, top, pair, "y", pins["y"]))
    starts["x"].append(land(layout, top, pair, "x", (pair.box.left + 0.3 * pair.box.width(), pins["x"][1])))
    for net in ("tail", "x", "y"):
        starts[net].append(land(layout, top, ota, net, centre(ota.pin(net, "Metal2"))))
    for net in ("vg", "x", "y"):
        starts[net].append(columns[net])
    for net, points in starts.items():
        for point in points:
            drop(layout, top, point, levels[net])
        xs = [point[0] for point in points] + [ends[net][0]]
        wire(top, layout, "Metal4", (min(xs), levels[net]), (max(xs), levels[net]))

    # the OTA's vss straight down to the mirror's tie row
    start = land(layout, top, ota, "vss", centre(ota.pin("vss", "Metal2")))
    tie = [box for metal, box in mirror.pins["vss"] if metal == "Metal1" and box.width() > 0.5 * mirror.box.width()]
    rows = sorted((box for box in tie if box.top < mirror.box.top), key=lambda box: -box.top)
    target = land(layout, top, mirror, "vss", (start[0], centre(rows[0])[1]))
    if abs(target[0] - start[0]) > 1e-6:
        raise routing.RoutingError("the OTA's vss does not meet the mirror's tie row on one vertical")
    wire(top, layout, "Metal3", start, target)
    return levels


def route_resistor(layout, top, groups, lower):
    """r1 to r6 from the resistor down to the switches, and src to the core pair."""
    resistor, switches, pair = groups["resistor"], groups["switches"], groups["pair"]
    levels = {net: pdk.on_grid(lower + PITCH * (index + 1)) for index, net in enumerate(RESISTOR_TRACKS)}
    for net in RESISTOR_TRACKS[:-1]:
        upper = land(layout, top, resistor, net, centre(resistor.pin(net, "Metal2")))
        below = land(layout, top, switches, net, centre(switches.pin(net, "Metal2")))
        drop(layout, top, upper, levels[net])
        drop(layout, top, below, levels[net])
        wire(top, layout, "Metal4", (upper[0], levels[net]), (below[0], levels[net]))
    upper = land(layout, top, resistor, "src", centre(resistor.pin("src", "Metal2")))
    below = land(layout, top, pair, "src", centre(pair.pin("src", "Metal1")))
    drop(layout, top, upper, levels["src"])
    drop(layout, top, below, levels["src"])
    wire(top, layout, "Metal4", (upper[0], levels["src"]), (below[0], levels["src"]))
    return levels


def route_capacitors(layout, top, groups):
    """x, vg and y from the capacitors' pins through the gap beside the OTA, and vg from the OTA's pin."""
    ota, capacitors = groups["ota"], groups["capacitors"]
    left = ota.box.right
    columns = {net: pdk.on_grid(left + 1.0 + PITCH * index) for index, net in enumerate(("vg", "x", "y", "vdd"))}
    tops = {}
    for net in ("vg", "x", "y", "vdd"):
        # y leaves the nulling resistor on Metal2, the plates on Metal5
        boxes = [box for metal, box in capacitors.pins[net] if metal in ("Metal5", "Metal2")]
        nearest_pin = min(boxes, key=lambda box: box.left)
        site = routing.landing(layout, capacitors.cell, net, centre(nearest_pin), capacitors.trans)
        point = rise(top, layout, site, "Metal4")
        wire(top, layout, "Metal4", point, (columns[net], point[1]))
        routing.pad(top, layout, "Metal3", columns[net], point[1])
        via(top, layout, "Metal3", columns[net], point[1])
        tops[net] = (columns[net], point[1])
    # the OTA's vg joins the column
    start = land(layout, top, ota, "vg", centre(ota.pin("vg", "Metal2")), "Metal4")
    wire(top, layout, "Metal4", start, (columns["vg"], start[1]))
    routing.pad(top, layout, "Metal3", columns["vg"], start[1])
    via(top, layout, "Metal3", columns["vg"], start[1])
    if start[1] > tops["vg"][1]:
        tops["vg"] = (columns["vg"], start[1])
    return tops


def side(ring, which):
    """The centre line of one side of a ring: an x for left and right, a y for bottom and top."""
    half = RING_WIDTH / 2
    return pdk.on_grid({"left": ring.left + half, "right": ring.right - half, "bottom": ring.bottom + half,
                        "top": ring.top - half}[which])


def to_side(layout, top, start, ring, which):
    """From a point on Metal3 to a ring side: a Metal3 vertical to the top or bottom (Metal4), or a Metal4
    wire to the left or right (Metal3), with its Via3."""
    x, y = start
    if which in ("bottom", "top"):
        drop(layout, top, start, side(ring, which))
        return
    end = (side(ring, which), y)
    wire(top, layout, "Metal4", (x, y), end)
    via(top, layout, "Metal3", *end)


def route_supplies(layout, top, groups, vss_ring, vdd_ring):
    mirror, switches, pair, ota = groups["mirror"], groups["switches"], groups["pair"], groups["ota"]
    resistor, capacitors = groups["resistor"], groups["capacitors"]

    # the mirror's bottom rail at three points
    rail = min((box for metal, box in mirror.pins["vss"] if metal == "Metal1"), key=lambda box: box.bottom)
    for share in (0.2, 0.5, 0.8):
        start = land(layout, top, mirror, "vss", (rail.left + share * rail.width(), centre(rail)[1]))
        to_side(layout, top, start, vss_ring, "bottom")

    # the switches' rings to the left side
    for net, ring in (("vss", vss_ring), ("vdd", vdd_ring)):
        start = land(layout, top, switches, net, centre(switches.pin(net, "Metal1")), "Metal4")
        to_side(layout, top, start, ring, "left")

    # up to the top side
    rail = max((box for metal, box in pair.pins["vdd"] if metal == "Metal1"), key=lambda box: box.top)
    start = land(layout, top, pair, "vdd", (rail.left + 0.25 * rail.width(), centre(rail)[1]))
    to_side(layout, top, start, vdd_ring, "top")
    start = land(layout, top, ota, "vdd", centre(ota.pin("vdd", "Metal2")))
    to_side(layout, top, start, vdd_ring, "top")
    start = land(layout, top, resistor, "vdd", centre(resistor.pin("vdd", "Metal2")))
    to_side(layout, top, start, vdd_ring, "top")
    start = land(layout, top, resistor, "vss", centre(resistor.pin("vss", "Metal1")))
    to_side(layout, top, start, vss_ring, "top")

    # the capacitors: vdd up its column, the nulling resistor's ring up to the top side
    column = pdk.on_grid(ota.box.right + 1.0 + PITCH * 3)
    start = land(layout, top, capacitors, "vdd", centre(capacitors.pin("vdd", "Metal5")), "Metal4")
    wire(top, layout, "Metal4", start, (column, start[1]))
    routing.pad(top, layout, "Metal3", column, start[1])
    via(top, layout, "Metal3", column, start[1])
    to_side(layout, top, (column, start[1]), vdd_ring, "top")
    strap = capacitors.pin("vss", "Metal1")
    start = land(layout, top, capacitors, "vss", (strap.left, strap.top))
    to_side(layout, top, start, vss_ring, "top")


def route_output(layout, top, groups, die, vss_ring, vdd_ring):
    mirror = groups["mirror"]
    strap = mirror.pin("iout", "Metal2")
    start = land(layout, top, mirror, "iout", (centre(strap)[0], strap.bottom), "Metal4")
    wire(top, layout, "Metal4", start, (die.right - routing.WIDTH / 2, start[1]))
    box = routing.rectangle(top, layout, "Metal4", die.right - PIN_LENGTH, start[1] - routing.WIDTH / 2, die.right,
                            start[1] + routing.WIDTH / 2)
    routing.label(top, layout, "Metal4", "iout", box)

    # supplies at the left edge beside the mirror
    level = pdk.on_grid(centre(mirror.box)[1])
    box = routing.rectangle(top, layout, "Metal3", vdd_ring.left, level + 1.0, vdd_ring.left + RING_WIDTH, level + 3.0)
    routing.label(top, layout, "Metal3", "vdd", box)
    x = side(vss_ring, "left")
    via(top, layout, "Metal3", x, level)
    wire(top, layout, "Metal4", (x, level), (die.left + routing.WIDTH / 2, level))
    box = routing.rectangle(top, layout, "Metal4", die.left, level - routing.WIDTH / 2, die.left + PIN_LENGTH,
                            level + routing.WIDTH / 2)
    routing.label(top, layout, "Metal4", "vss", box)


def write(path, source=SOURCE):
    layout = pdk.new_layout()
    block = iref(layout, source)
    return pdk.write_cell(layout, block.cell, path)


def main():
    parser = argparse.ArgumentParser(description="write the GDS of the reference's top cell")
    parser.add_argument("gds")
    parser.add_argument("--source", default=str(SOURCE))
    args = parser.parse_args()
    print(write(args.gds, Path(args.source)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
