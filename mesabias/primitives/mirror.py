from dataclasses import dataclass

import klayout.db as db

from mesabias import pdk
from mesabias.pdk import rectangle
from mesabias.primitives.guard_ring import guard_ring

KINDS = {
    "nmos": {"pcell": "nmosHV", "rail": "vss", "ring": "ptap"},
    "pmos": {"pcell": "pmosHV", "rail": "vdd", "ring": "ntap"},
}

UNIT_GAP = 0.6
PAD = 0.31
VIA = 0.19
RISER = 0.2
BUS = 0.29
BUS_SPACE = 0.35
RAIL_TOP = -0.4
RAIL_BOTTOM = -0.9
RING_CLEARANCE = 1.0
DUMMY = "D"


@dataclass
class Row:
    cell: object
    kind: str
    sizes: dict
    pattern: str
    nets: dict
    dummies: int
    buses: dict = None
    rail: object = None
    terminals: list = None

    def units(self, letter):
        return self.pattern.count(letter)


def device_row(layout, name, kind, w, l, pattern, nets, dummies=1, ring=True, sizes=None, pack=False, reach=None):
    """Units of one finger each, in the order of pattern, with dummies at both ends.

    nets maps each letter of the pattern to its (drain, gate, source) nets, and sizes may give
    a letter its own unit (w, l).  Terminals on the rail (vss for nmos, vdd for pmos) go down
    to the rail under the row, and every other net rises in Metal2 to a Metal1 bus of its own
    above the row.  Each dummy takes the size of its neighbour.

    With pack, buses whose spans leave room share a track, lowest first, as the inner nets of a
    series stack can.  reach maps a bus net to more x positions that its bus must cover, where
    wires from outside the row land.
    """
    if kind not in KINDS:
        raise ValueError(f"device kind must be nmos or pmos, not {kind}")
    if DUMMY in nets:
        raise ValueError(f"{DUMMY} is kept for the dummies")
    missing = sorted(set(pattern) - set(nets))
    if missing:
        raise ValueError(f"pattern letters without nets: {''.join(missing)}")
    if len(pattern) == 0:
        raise ValueError("the pattern holds no unit")
    settings = KINDS[kind]
    rail = settings["rail"]
    sizes = {letter: (w, l) for letter in nets} | dict(sizes or {})

    top = layout.create_cell(name)
    shapes = {}
    for letter, (unit_w, unit_l) in sizes.items():
        unit = pdk.pcell(layout, settings["pcell"], w=f"{unit_w}u", l=f"{unit_l}u", ng=1)
        shapes[letter] = (unit, unit_shape(layout, unit))

    # dummies copy the unit beside them
    order = [(DUMMY, pattern[0])] * dummies + [(letter, letter) for letter in pattern] \
        + [(DUMMY, pattern[-1])] * dummies
    units = []
    x = 0.0
    for letter, size in order:
        unit, shape = shapes[size]
        width = shape["activ"].width() * layout.dbu
        units.append((letter, x, shape))
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(pdk.um(x), 0)))
        x = pdk.on_grid(x + pdk.snap(width + UNIT_GAP))
    row_right = units[-1][1] + units[-1][2]["activ"].width() * layout.dbu

    # drain and source vias sit low enough to clear the gate pads, which
    # narrow devices push further up
    terminals = []
    placed = []
    for index, (letter, x, shape) in enumerate(units):
        drain, gate, source = (rail, rail, rail) if letter == DUMMY else nets[letter]
        height = shape["activ"].height() * layout.dbu
        via_y = height - PAD / 2 - 0.3 if height >= 0.9 else height / 2
        gate_y = pdk.snap(max(height + 0.22, via_y + PAD + pdk.rule("M1.b")))
        left, right = shape["columns"]
        terminals.append((source, x + left, via_y, None))
        terminals.append((drain, x + right, via_y, None))
        terminals.append((gate, x + shape["gate"], gate_y, shape))
        placed += [(index, role, net, position, level) for role, (net, position, level, _)
                   in zip(("source", "drain", "gate"), terminals[-3:])]
    tallest = max(shape["activ"].height() for _, _, shape in units) * layout.dbu

    # bus heights, in order of first use
    buses = []
    for net, _, _, _ in terminals:
        if net != rail and net not in buses:
            buses.append(net)
    reach = dict(reach or {})
    strays = sorted(set(reach) - set(buses))
    if strays:
        raise ValueError(f"reach names nets without a bus in this row: {' '.join(strays)}")
    spans = {}
    for net in buses:
        xs = [x for terminal, x, _, _ in terminals if terminal == net] + list(reach.get(net, ()))
        left, right = min(xs) - PAD / 2, max(xs) + PAD / 2
        if right - left < 1.0:
            left, right = (left + right) / 2 - 0.5, (left + right) / 2 + 0.5
        spans[net] = (left, right)
    tracks = bus_tracks(buses, spans) if pack else {net: index for index, net in enumerate(buses)}
    first_bus = max(y for _, _, y, _ in terminals) + PAD / 2 + 0.5 + BUS / 2
    bus_y = {net: pdk.snap(first_bus + tracks[net] * (BUS + BUS_SPACE)) for net in buses}

    # terminals
    for net, x, y, gate in terminals:
        if gate is None:
            if net == rail:
                rectangle(top, layout, "Metal1", x - 0.08, RAIL_TOP, x + 0.08, 0)
            else:
                riser(top, layout, x, y, bus_y[net])
        elif net == rail:
            gate_down(top, layout, x, gate["length"])
        else:
            gate_up(top, layout, x, gate["activ"].height() * layout.dbu, y, gate["length"])
            riser(top, layout, x, y, bus_y[net])

    # buses and rail
    span_left = -PAD
    span_right = row_right + PAD
    bus_boxes = {}
    for net in buses:
        left, right = spans[net]
        box = rectangle(top, layout, "Metal1", left, bus_y[net] - BUS / 2, right, bus_y[net] + BUS / 2)
        label(top, layout, net, box)
        bus_boxes[net] = box
    rail_box = rectangle(top, layout, "Metal1", span_left, RAIL_BOTTOM, span_right, RAIL_TOP)
    label(top, layout, rail, rail_box)

    # one oxide and implant region for the whole row
    devices = top.bbox()
    tgo = rectangle(top, layout, "ThickGateOx", -0.27, RAIL_BOTTOM + 0.13, row_right + 0.27, tallest + 0.52)
    if kind == "pmos":
        rectangle(top, layout, "pSD", -0.18, RAIL_BOTTOM + 0.13, row_right + 0.18, tallest + 0.4)

    if ring:
        box = devices + tgo
        inner = (box.left * layout.dbu - RING_CLEARANCE, box.bottom * layout.dbu - RING_CLEARANCE,
                 box.right * layout.dbu + RING_CLEARANCE, box.top * layout.dbu + RING_CLEARANCE)
        ring_cell = guard_ring(layout, settings["ring"], inner, name=f"guard_ring_{name}")
        top.insert(db.CellInstArray(ring_cell.cell_index(), db.Trans()))

        # rail to ring at both ends
        for x in (span_left, span_right - 0.5):
            rectangle(top, layout, "Metal1", x, inner[1] - 0.02, x + 0.5, RAIL_TOP)
        if kind == "pmos":
            outer = ring_cell.bbox()
            top.shapes(pdk.layer(layout, "NWell")).insert(outer)

    return Row(top, kind, sizes, pattern, dict(nets), dummies, bus_boxes, rail_box, placed)


def bus_tracks(buses, spans):
    """The lowest track for each bus, in order, whose buses all lie BUS_SPACE or more apart from it."""
    tracks = []
    chosen = {}
    for net in buses:
        left, right = spans[net]
        for index, taken in enumerate(tracks):
            if all(right + BUS_SPACE <= start or end + BUS_SPACE <= left for start, end in taken):
                break
        else:
            index = len(tracks)
            tracks.append([])
        tracks[index].append((left, right))
        chosen[net] = index
    return chosen


def mirror(layout, name, kind, w, l, pattern, outputs=None, gate="gate", dummies=1, ring=True):
    """A ratioed mirror: every device of the pattern shares the gate and the rail as source."""
    rail = KINDS[kind]["rail"] if kind in KINDS else None
    letters = sorted(set(pattern))
    outputs = outputs or {letter: f"d_{letter.lower()}" for letter in letters}
    nets = {letter: (outputs[letter], gate, rail) for letter in letters}
    return device_row(layout, name, kind, w, l, pattern, nets, dummies=dummies, ring=ring)


def unit_shape(layout, unit):
    activ = unit.bbox_per_layer(pdk.layer(layout, "Activ"))
    poly = unit.bbox_per_layer(pdk.layer(layout, "GatPoly"))
    if activ.empty() or poly.empty():
        raise pdk.KitError(f"the {unit.name} pcell drew no device")
    contacts = unit.begin_shapes_rec(pdk.layer(layout, "Cont"))
    columns = sorted({item.shape().bbox().transformed(item.trans()).center().x for item in contacts})
    if len(columns) != 2:
        raise pdk.KitError(f"a one-finger {unit.name} should have two contact columns, found {len(columns)}")
    return {
        "activ": activ,
        "columns": [value * layout.dbu for value in columns],
        "gate": poly.center().x * layout.dbu,
        "length": poly.width() * layout.dbu,
    }


def riser(cell, layout, x, y, bus):
    """Via1 on Metal1 at (x, y), Metal2 up to the bus, and Via1 down onto the bus."""
    for level in (y, bus):
        rectangle(cell, layout, "Metal1", x - PAD / 2, level - PAD / 2, x + PAD / 2, level + PAD / 2)
        rectangle(cell, layout, "Via1", x - VIA / 2, level - VIA / 2, x + VIA / 2, level + VIA / 2)
    low, high = sorted((y, bus))
    rectangle(cell, layout, "Metal2", x - RISER / 2, low - VIA / 2 - 0.05, x + RISER / 2, high + VIA / 2 + 0.05)


def gate_up(cell, layout, x, height, contact, length):
    half = max(length / 2, 0.15)
    rectangle(cell, layout, "GatPoly", x - half, height, x + half, contact + 0.15)
    rectangle(cell, layout, "Cont", x - 0.08, contact - 0.08, x + 0.08, contact + 0.08)


def gate_down(cell, layout, x, length):
    """A dummy gate tied to the rail through a contact under the row."""
    half = max(length / 2, 0.15)
    rectangle(cell, layout, "GatPoly", x - half, -0.77, x + half, 0)
    rectangle(cell, layout, "Cont", x - 0.08, -0.70, x + 0.08, -0.54)


def label(cell, layout, net, box):
    cell.shapes(pdk.layer(layout, "Metal1.pin")).insert(box)
    cell.shapes(pdk.layer(layout, "Metal1.text")).insert(db.Text(net, db.Trans(box.center())))
