from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from mesabias import pdk
from mesabias.primitives.centroid_pair import ring_rows
from mesabias.pdk import rectangle
from mesabias.primitives.mirror import BUS, DUMMY, KINDS, PAD, RAIL_TOP, VIA, device_row

STRAP = 0.3
STRAP_PITCH = 0.9
TIE_GAP = 0.3
TIE_CLEARANCE = 1.0


@dataclass
class Array:
    cell: object
    kind: str
    rows: tuple
    nets: dict
    centroids: dict
    straps: dict


def check_unit(kind, w, l):
    """Refuse a unit narrower or shorter than the kit allows for the device."""
    if kind not in KINDS:
        raise ValueError(f"device kind must be nmos or pmos, not {kind}")
    pcell = KINDS[kind]["pcell"]
    for name, value in (("W", w), ("L", l)):
        minimum = pdk.tech_value(f"{pcell}_min{name}")
        if value < minimum:
            raise ValueError(f"a unit {name.lower()} of {value} um is below the kit's minimum of {minimum} um "
                             f"for {pcell}")


def device_array(layout, name, kind, w, l, nets, rows, dummies=1, pack=False, centroid=(), ports=None, ring=True):
    """Device rows stacked upwards, each drawn by device_row from its own pattern and centred on the widest,
    with a ptap tie row between every two rows and one guard ring around the whole.

    Each net's buses are joined across rows by a Metal2 strap left of the rows, which carries the net's pin.
    centroid lists groups of letters that must share one centroid, and ports, when given, names the nets
    whose labels stay; the labels of every other net are taken away.
    """
    check_unit(kind, w, l)
    if not rows:
        raise ValueError("the array needs at least one row")
    if kind != "nmos":
        raise ValueError("tie rows are ptap, so the array takes nmos rows only")
    used = set("".join(rows))
    for group in centroid:
        absent = sorted(set(group) - used)
        if absent:
            raise ValueError(f"centroid letters in no row: {''.join(absent)}")

    top = layout.create_cell(name)
    activ = pdk.layer(layout, "Activ")
    drawn = []
    for index, pattern in enumerate(rows):
        row = device_row(layout, f"{name}_row{index}", kind, w, l, pattern, nets, dummies=dummies, ring=False,
                         pack=pack)
        drawn.append(row)
    widths = [row.cell.bbox_per_layer(activ).width() for row in drawn]
    widest = max(widths)

    # rows centred on the widest, each resting on a tie row above the buses of the row below
    grid = pdk.um(0.005)
    tie_width = pdk.snap(max(0.8, pdk.tech_value("ptap1_minLW")))
    placed = []
    ties = []
    y = 0
    for row, width in zip(drawn, widths):
        if (widest - width) % (2 * grid):
            raise ValueError(f"a row {width * layout.dbu:.3f} um wide cannot be centred on the grid in one "
                             f"{widest * layout.dbu:.3f} um wide")
        if placed:
            below_row, below = placed[-1]
            tie_bottom = below.disp.y + below_row.cell.bbox().top + pdk.um(TIE_GAP)
            ties.append(tie_bottom)
            y = tie_bottom + pdk.um(tie_width + TIE_CLEARANCE)
        trans = db.Trans(db.Vector((widest - width) // 2, y))
        top.insert(db.CellInstArray(row.cell.cell_index(), trans))
        placed.append((row, trans))

    # ptap tie rows under the rail of each upper row, joined to that rail in Metal1
    right = widest * layout.dbu
    for tie_bottom, (row, trans) in zip(ties, placed[1:]):
        bottom = tie_bottom * layout.dbu
        tap = pdk.pcell(layout, "ptap1", w=f"{pdk.snap(right)}u", l=f"{tie_width}u")
        top.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, tie_bottom)))
        rectangle(top, layout, "Metal1", 0, bottom, right, trans.disp.y * layout.dbu + RAIL_TOP)

    positions = unit_positions(layout, placed)
    centroids = {}
    for group in centroid:
        points = [position for letter, position in positions if letter in group]
        centroids[group] = (sum(Fraction(x) for x, _ in points) / len(points),
                            sum(Fraction(y) for _, y in points) / len(points))
    if len(set(centroids.values())) > 1:
        listed = ", ".join(f"{group} at ({float(x) * layout.dbu:.4f}, {float(y) * layout.dbu:.4f})"
                           for group, (x, y) in centroids.items())
        raise ValueError(f"the patterns cannot share a centroid: {listed}")

    # a Metal2 strap for each net on more than one row, left of the rows
    order = []
    for row, _ in placed:
        order += [net for net in row.buses if net not in order]
    shared = [net for net in order if sum(net in row.buses for row, _ in placed) > 1]
    left = min(row.cell.bbox().transformed(trans).left for row, trans in placed) * layout.dbu
    straps = {}
    for index, net in enumerate(shared):
        x = pdk.on_grid(left - PAD - (index + 1) * STRAP_PITCH)
        levels = []
        for number, (row, trans) in enumerate(placed):
            if net not in row.buses:
                continue
            bus = row.buses[net].transformed(trans)
            for other, box in row.buses.items():
                box = box.transformed(trans)
                if other != net and box.center().y == bus.center().y and box.right < bus.left:
                    raise ValueError(f"the strap of {net} would cross the bus of {other} in row {number}")
            level = bus.center().y * layout.dbu
            rectangle(top, layout, "Metal1", x - PAD / 2, level - BUS / 2, bus.left * layout.dbu, level + BUS / 2)
            rectangle(top, layout, "Metal1", x - PAD / 2, level - PAD / 2, x + PAD / 2, level + PAD / 2)
            rectangle(top, layout, "Via1", x - VIA / 2, level - VIA / 2, x + VIA / 2, level + VIA / 2)
            levels.append(level)
        straps[net] = rectangle(top, layout, "Metal2", x - STRAP / 2, min(levels) - VIA / 2 - 0.05, x + STRAP / 2,
                                max(levels) + VIA / 2 + 0.05)

    # one oxide region over the rows, the ties and the gaps between them
    devices = top.bbox()
    oxide = top.bbox_per_layer(pdk.layer(layout, "ThickGateOx"))
    top.shapes(pdk.layer(layout, "ThickGateOx")).insert(oxide)

    if ring:
        ring_rows(layout, top, name, kind, placed, devices + oxide)

    # labels of inner nets go, so they stay inner after extraction
    if ports is not None:
        for row, _ in placed:
            drop_labels(layout, row, [net for net in row.buses if net not in ports])
    for net, strap in straps.items():
        if ports is None or net in ports:
            top.shapes(pdk.layer(layout, "Metal2.pin")).insert(strap)
            text = db.Text(net, db.Trans(db.Vector(strap.center().x, strap.top - pdk.um(VIA))))
            top.shapes(pdk.layer(layout, "Metal2.text")).insert(text)

    for instance in list(top.each_inst()):
        if instance.cell.name.startswith(f"{name}_row"):
            instance.flatten()
    return Array(top, kind, tuple(rows), dict(nets), centroids, straps)


def unit_positions(layout, placed):
    """Letter and origin, in database units, of every unit that is no dummy."""
    positions = []
    for row, trans in placed:
        origins = sorted(instance.trans.disp.x for instance in row.cell.each_inst())
        letters = DUMMY * row.dummies + row.pattern + DUMMY * row.dummies
        if len(origins) != len(letters):
            raise ValueError(f"row {row.cell.name} holds {len(origins)} units, its pattern {len(letters)}")
        for letter, x in zip(letters, origins):
            if letter != DUMMY:
                positions.append((letter, (x + trans.disp.x, trans.disp.y)))
    return positions


def drop_labels(layout, row, names):
    texts = row.cell.shapes(pdk.layer(layout, "Metal1.text"))
    pins = row.cell.shapes(pdk.layer(layout, "Metal1.pin"))
    boxes = {row.buses[net] for net in names}
    for shape in list(texts.each()):
        if shape.is_text() and shape.text.string in names:
            texts.erase(shape)
    for shape in list(pins.each()):
        if shape.is_box() and shape.box in boxes:
            pins.erase(shape)
