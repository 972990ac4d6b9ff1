from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from mesabias import pdk
from mesabias.blocks.iref_groups import SOURCE, count, length, read
from mesabias.primitives.centroid_pair import PATTERNS, STRAP, STRAP_PITCH, centroid_pair
from mesabias.primitives.device_array import check_unit
from mesabias.pdk import rectangle
from mesabias.primitives.guard_ring import guard_ring
from mesabias.primitives.mirror import BUS, PAD, RING_CLEARANCE, UNIT_GAP, VIA, device_row, riser

ROOT = Path(__file__).resolve().parents[2]

# pattern letters and the devices of cells/iref/iref.spice they stand for
PAIR = {"A": "XMA", "B": "XMB"}
LOADS = {"A": "XMPA", "B": "XMPB", "C": "XMPC", "V": "XMPD"}
MIRROR = {"C": "XMNC", "V": "XMND"}
LOAD_PATTERN = "CABV"
MIRROR_PATTERN = "CV"

MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
BULK = {"nmos": "vss", "pmos": "vdd"}

# space between the ptap ring's implant and the ntap ring's well, above NW.f
WELL_GAP = 0.4
RING_WIDTH = 1.0
PIN = 0.6
# the pads where the pair's drains reach the loads' buses keep this far inside the ntap ring
STRAP_MARGIN = 0.4


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float

    @property
    def nets(self):
        return self.drain, self.gate, self.source


@dataclass
class Ota:
    cell: object
    pair: object
    loads: object
    mirror: object
    devices: dict


def devices(names, source=None):
    """The named MOS devices of the reference's netlist, with their nets and sizes in um."""
    path = Path(source) if source is not None else ROOT / SOURCE
    _, instances = read(path.read_text())
    found = {}
    for name, nets, model, parameters in instances:
        if name in names and model in MODELS:
            found[name] = (nets, model, parameters)
    unknown = [name for name in names if name not in found]
    if unknown:
        raise ValueError(f"no MOS device {', '.join(unknown)} in {path.name}")
    table = {}
    for name in names:
        nets, model, parameters = found[name]
        if count(name, parameters, "ng") != 1 or count(name, parameters, "m") != 1:
            raise ValueError(f"{name} has ng or m other than 1, which the group does not draw")
        table[name] = Device(name, MODELS[model], *nets, length(name, parameters, "w"),
                             length(name, parameters, "l"))
    return table


def pair_unit(rows, w):
    """Width of one unit of the pair, after checking that the rows split both devices alike about one point."""
    letters = "".join(rows)
    stray = sorted(set(letters) - {"A", "B"})
    if stray:
        raise ValueError(f"the pair's rows hold letters other than A and B: {''.join(stray)}")
    count = letters.count("A")
    if count != letters.count("B"):
        raise ValueError(f"the rows hold {count} A and {letters.count('B')} B units, so the pair cannot "
                         "share a centroid")
    unit = w / count
    if abs(unit - pdk.on_grid(unit)) > 1e-9:
        raise ValueError(f"{w} um does not split into {count} units on the 5 nm grid")

    # unit positions in columns and rows, every row the same width
    centres = {}
    for letter in "AB":
        places = [(Fraction(2 * column + 1 - len(row), 2), Fraction(2 * index + 1 - len(rows), 2))
                  for index, row in enumerate(rows) for column, mark in enumerate(row) if mark == letter]
        centres[letter] = (sum(x for x, _ in places) / count, sum(y for _, y in places) / count)
    if centres["A"] != centres["B"]:
        raise ValueError(f"the rows {' '.join(rows)} put the centroids of A and B apart, so the pair cannot "
                         "share a centroid")
    return unit


def ring_hole(layout, cell):
    """Inner edge of the ring under the cell, as a box."""
    # taken from the outline and the width of the sides, so that a ring with a side left out still places
    sides = [shape.bbox() for shape in cell.shapes(pdk.layer(layout, "Activ")).each()]
    if not sides:
        raise ValueError(f"{cell.name} holds no ring")
    width = min(min(box.width(), box.height()) for box in sides)
    outline = db.Box()
    for box in sides:
        outline += box
    return outline.enlarged(-width, -width)


def pin(cell, layout, net, left, bottom, right, top):
    box = rectangle(cell, layout, "Metal2", left, bottom, right, top)
    cell.shapes(pdk.layer(layout, "Metal2.pin")).insert(box)
    cell.shapes(pdk.layer(layout, "Metal2.text")).insert(db.Text(net, db.Trans(box.center())))
    return box


def tap_pin(cell, layout, net, x, band):
    """A Metal2 pin on a ring's Metal1 band, joined by two vias."""
    x = pdk.on_grid(x)
    middle = pdk.on_grid((band.bottom + band.top) / 2 * layout.dbu)
    pin(cell, layout, net, x - PIN, middle - PIN / 2, x + PIN, middle + PIN / 2)
    for offset in (-PIN / 2, PIN / 2):
        rectangle(cell, layout, "Via1", x + offset - VIA / 2, middle - VIA / 2, x + offset + VIA / 2,
                  middle + VIA / 2)


def iref_ota(layout, rows=PATTERNS, pair=PAIR, loads=LOADS, mirror=MIRROR, source=None):
    """The reference's OTA: the input pair in a common-centroid grid and the NMOS mirror in one ptap ring,
    and the PMOS loads in an ntap ring above them."""
    table = devices([*pair.values(), *loads.values(), *mirror.values()], source)
    dbu = layout.dbu

    # sizes and kinds
    pair_devices = [table[pair[letter]] for letter in "AB"]
    if {(device.w, device.l) for device in pair_devices} != {(pair_devices[0].w, pair_devices[0].l)}:
        raise ValueError(f"{pair['A']} and {pair['B']} differ in size, so their units cannot match")
    for part, kind in ((pair, "nmos"), (loads, "pmos"), (mirror, "nmos")):
        for device in (table[name] for name in part.values()):
            if device.kind != kind or device.bulk != BULK[kind]:
                raise ValueError(f"{device.name} must be {kind} with its bulk on {BULK[kind]}")
    unit_w = pair_unit(rows, pair_devices[0].w)
    check_unit("nmos", unit_w, pair_devices[0].l)
    for name in (*loads.values(), *mirror.values()):
        check_unit(table[name].kind, table[name].w, table[name].l)

    def row_sizes(part):
        sizes = {letter: (table[name].w, table[name].l) for letter, name in part.items()}
        return next(iter(sizes.values())), sizes

    top = layout.create_cell("iref_ota")
    grid = centroid_pair(layout, "iref_ota_pair", "nmos", unit_w, pair_devices[0].l,
                         {letter: table[name].nets for letter, name in pair.items()}, rows=rows, ring=False)
    size, sizes = row_sizes(loads)
    load_row = device_row(layout, "iref_ota_loads", "pmos", *size, LOAD_PATTERN,
                          {letter: table[name].nets for letter, name in loads.items()}, sizes=sizes)
    size, sizes = row_sizes(mirror)
    mirror_row = device_row(layout, "iref_ota_mirror", "nmos", *size, MIRROR_PATTERN,
                            {letter: table[name].nets for letter, name in mirror.items()}, ring=False, sizes=sizes)

    # pair at the origin, flattened so that its labels name the nets of the top cell
    top.insert(db.CellInstArray(grid.cell.cell_index(), db.Trans())).flatten()

    # the mirror sits on the pair's upper rail, shifted by one unit so that the dummy gates of the two
    # stay apart where they run under the shared rail
    upper_rail = max(grid.rails, key=lambda box: box.top)
    activ = mirror_row.cell.bbox_per_layer(pdk.layer(layout, "Activ")).width() * dbu
    pitch = (activ + UNIT_GAP) / (len(MIRROR_PATTERN) + 2)
    mirror_at = db.Trans(db.Vector(pdk.um(pdk.on_grid(pitch)), upper_rail.bottom - mirror_row.rail.bottom))
    top.insert(db.CellInstArray(mirror_row.cell.cell_index(), mirror_at))

    # one ptap ring around the pair and the mirror
    inside = grid.cell.bbox() + mirror_row.cell.bbox().transformed(mirror_at)
    inner = (inside.left * dbu - RING_CLEARANCE, inside.bottom * dbu - RING_CLEARANCE,
             inside.right * dbu + RING_CLEARANCE, inside.top * dbu + RING_CLEARANCE)
    ptap = guard_ring(layout, "ptap", inner, name="guard_ring_iref_ota")
    top.insert(db.CellInstArray(ptap.cell_index(), db.Trans()))
    for rail in grid.rails:
        rectangle(top, layout, "Metal1", rail.right * dbu, rail.bottom * dbu, inner[2] + 0.02, rail.top * dbu)

    # loads above, turned over so that their buses face the mirror; the pair's straps for a and b
    # rise into the ring on its left
    straps = grid.straps
    drains = [table[pair[letter]].drain for letter in "AB"]
    hole = ring_hole(layout, layout.cell(f"guard_ring_{load_row.cell.name}"))
    strap_left = min(straps[net].left for net in drains) * dbu
    load_x = pdk.on_grid(strap_left - STRAP_MARGIN - hole.left * dbu)
    load_y = ptap.bbox().top + pdk.um(WELL_GAP) + load_row.cell.bbox().top
    load_at = db.Trans(db.Trans.M0, db.Vector(pdk.um(load_x), load_y))
    top.insert(db.CellInstArray(load_row.cell.cell_index(), load_at))
    load_buses = {net: box.transformed(load_at) for net, box in load_row.buses.items()}
    mirror_buses = {net: box.transformed(mirror_at) for net, box in mirror_row.buses.items()}

    # pair drains up to the loads
    for net in drains:
        strap = straps[net]
        x = strap.center().x * dbu
        level = strap.top * dbu - VIA / 2 - 0.05
        bus = load_buses[net]
        y = bus.center().y * dbu
        riser(top, layout, x, level, y)
        rectangle(top, layout, "Metal1", x - PAD / 2, y - BUS / 2, bus.left * dbu, y + BUS / 2)

    # mirror to loads, right of every riser of both rows
    risers = [cell.bbox_per_layer(pdk.layer(layout, "Metal2")).transformed(trans).right
              for cell, trans in ((load_row.cell, load_at), (mirror_row.cell, mirror_at))]
    shared = [net for net in mirror_row.buses if net in load_row.buses]
    columns = {}
    for index, net in enumerate(shared):
        x = pdk.on_grid(max(risers) * dbu + (index + 1) * STRAP_PITCH)
        columns[net] = x
        for bus in (load_buses[net], mirror_buses[net]):
            y = bus.center().y * dbu
            rectangle(top, layout, "Metal1", bus.right * dbu, y - BUS / 2, x + PAD / 2, y + BUS / 2)
        riser(top, layout, x, mirror_buses[net].center().y * dbu, load_buses[net].center().y * dbu)

    # pins: pair inputs and tail down to the ptap ring, the output to the right edge between the rings,
    # supplies on their rings
    ring_box = ptap.bbox()
    ptap_hole = ring_hole(layout, ptap)
    band = db.Box(ptap_hole.left, ptap_hole.bottom - pdk.um(RING_WIDTH), ptap_hole.right, ptap_hole.bottom)
    names = {net for device in pair_devices for net in device.nets} - set(drains)
    for net in sorted(names):
        strap = straps[net]
        rectangle(top, layout, "Metal2", strap.left * dbu, band.top * dbu, strap.right * dbu, strap.bottom * dbu)
        pin(top, layout, net, strap.left * dbu, band.bottom * dbu, strap.right * dbu, band.top * dbu)
    output = table[mirror["V"]].drain
    gap = pdk.on_grid((ring_box.top * dbu + load_row.cell.bbox().transformed(load_at).bottom * dbu) / 2)
    x = columns[output]
    right = ptap_hole.right * dbu + RING_WIDTH
    rectangle(top, layout, "Metal2", x - STRAP / 2, gap - STRAP / 2, right, gap + STRAP / 2)
    pin(top, layout, output, right - 2 * PIN, gap - STRAP / 2, right, gap + STRAP / 2)
    tap_pin(top, layout, BULK["nmos"], (inside.left + inside.right) / 2 * dbu, band)
    load_hole = hole.transformed(load_at)
    tap_pin(top, layout, BULK["pmos"], (load_hole.left + load_hole.right) / 2 * dbu,
            db.Box(load_hole.left, load_hole.top, load_hole.right, load_hole.top + pdk.um(RING_WIDTH)))

    return Ota(top, grid, load_row, mirror_row, table)
