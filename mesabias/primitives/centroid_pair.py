from dataclasses import dataclass

import klayout.db as db

from mesabias import pdk
from mesabias.pdk import rectangle
from mesabias.primitives.guard_ring import guard_ring
from mesabias.primitives.mirror import BUS, KINDS, PAD, RING_CLEARANCE, VIA, device_row

ROW_GAP = 1.0
STRAP = 0.3
STRAP_PITCH = 0.9
PATTERNS = ("ABBA", "BAAB")


@dataclass
class Grid:
    cell: object
    kind: str
    rows: tuple
    nets: dict
    straps: dict = None
    rails: list = None


def centroid_pair(layout, name, kind, w, l, nets, rows=PATTERNS, sizes=None, dummies=1, ring=True):
    """Rows of one-finger units stacked upwards, each row a device row of its own pattern with dummies at
    both ends. Each net's buses are joined by a Metal2 strap left of the rows, and each row's rail runs
    right onto the ring."""
    if not rows:
        raise ValueError("the pair needs at least one row")
    widths = set()
    top = layout.create_cell(name)
    placed = []
    y = 0.0
    for index, pattern in enumerate(rows):
        row = device_row(layout, f"{name}_row{index}", kind, w, l, pattern, nets, dummies=dummies, ring=False,
                         sizes=sizes)
        # every second row is mirrored, so units of unequal width still share a centroid in y
        box = row.cell.bbox()
        if index % 2:
            trans = db.Trans(db.Trans.M0, db.Vector(0, pdk.um(pdk.on_grid(y + box.top * layout.dbu))))
        else:
            trans = db.Trans(db.Vector(0, pdk.um(pdk.on_grid(y - box.bottom * layout.dbu))))
        top.insert(db.CellInstArray(row.cell.cell_index(), trans))
        placed.append((row, trans))
        widths.add(box.width())
        y = box.transformed(trans).top * layout.dbu + ROW_GAP
    if len(widths) != 1:
        raise ValueError("the rows differ in width, so their units cannot share a centroid")

    # a strap for each net, left of the rows
    nets_used = []
    for row, _ in placed:
        nets_used += [net for net in row.buses if net not in nets_used]
    left = min(row.cell.bbox().left for row, _ in placed) * layout.dbu
    straps = {net: pdk.on_grid(left - PAD - (index + 1) * STRAP_PITCH) for index, net in enumerate(nets_used)}
    strap_boxes = {}
    for net, x in straps.items():
        levels = []
        for row, trans in placed:
            if net not in row.buses:
                continue
            bus = row.buses[net].transformed(trans)
            level = bus.center().y * layout.dbu
            rectangle(top, layout, "Metal1", x - PAD / 2, level - BUS / 2, bus.left * layout.dbu, level + BUS / 2)
            rectangle(top, layout, "Metal1", x - PAD / 2, level - PAD / 2, x + PAD / 2, level + PAD / 2)
            rectangle(top, layout, "Via1", x - VIA / 2, level - VIA / 2, x + VIA / 2, level + VIA / 2)
            levels.append(level)
        if len(levels) > 1:
            strap_boxes[net] = rectangle(top, layout, "Metal2", x - STRAP / 2, min(levels) - VIA / 2 - 0.05,
                                         x + STRAP / 2, max(levels) + VIA / 2 + 0.05)

    # one oxide region, and for pmos one implant region, over every row and the gaps between them
    devices = top.bbox()
    oxide = top.bbox_per_layer(pdk.layer(layout, "ThickGateOx"))
    top.shapes(pdk.layer(layout, "ThickGateOx")).insert(db.Box(oxide.left, oxide.bottom, oxide.right, oxide.top))
    if kind == "pmos":
        implant = top.bbox_per_layer(pdk.layer(layout, "pSD"))
        top.shapes(pdk.layer(layout, "pSD")).insert(implant)

    if ring:
        ring_rows(layout, top, name, kind, placed, devices + oxide)

    # the rows become part of the cell, so its pins and buses sit in the top cell
    for instance in list(top.each_inst()):
        if instance.cell.name.startswith(f"{name}_row"):
            instance.flatten()
    rails = [row.rail.transformed(trans) for row, trans in placed]
    return Grid(top, kind, tuple(rows), dict(nets), strap_boxes, rails)


def ring_rows(layout, top, name, kind, placed, box):
    """A guard ring around box, with the rail of each placed (row, trans) run right onto it; gives the ring cell and
    its inner edge (x0, y0, x1, y1) in um."""
    inner = (box.left * layout.dbu - RING_CLEARANCE, box.bottom * layout.dbu - RING_CLEARANCE,
             box.right * layout.dbu + RING_CLEARANCE, box.top * layout.dbu + RING_CLEARANCE)
    ring_cell = guard_ring(layout, KINDS[kind]["ring"], inner, name=f"guard_ring_{name}")
    top.insert(db.CellInstArray(ring_cell.cell_index(), db.Trans()))
    for row, trans in placed:
        rail = row.rail.transformed(trans)
        rectangle(top, layout, "Metal1", rail.right * layout.dbu, rail.bottom * layout.dbu,
                  inner[2] + 0.02, rail.top * layout.dbu)
    if kind == "pmos":
        top.shapes(pdk.layer(layout, "NWell")).insert(ring_cell.bbox())
    return ring_cell, inner
