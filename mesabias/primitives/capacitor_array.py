from dataclasses import dataclass

import klayout.db as db

from mesabias import pdk
from mesabias.pdk import rectangle
from mesabias.primitives.guard_ring import guard_ring

GAP = 2.0
STRAP = 2.0
VIA2 = 0.9
VIA1 = 0.42
TAB = 2.0
BUS_CLEARANCE = 3.0
RING_CLEARANCE = 2.0
DUMMY = "D"


@dataclass
class Array:
    cell: object
    pattern: str
    rows: int
    units: dict


def pin(cell, layout, layer, net, box):
    cell.shapes(pdk.layer(layout, f"{layer}.pin")).insert(box)
    cell.shapes(pdk.layer(layout, f"{layer}.text")).insert(db.Text(net, db.Trans(box.center())))


def capacitor_array(layout, name, size, pattern, rows, bottom="bot"):
    """Unit cap_cmim cells of size by size um in a grid whose every row follows pattern (one letter a column, each
    letter one capacitor), inside a ring of dummy units and a ptap ring.

    The bottom plates share one Metal5 sheet (net bottom). Each active unit's top plate rises by TopVia2 to a
    TopMetal2 strap along its column, and the straps of a capacitor end on a TopMetal2 bus, the first capacitor's
    above the array and the others' below it in turn. Each dummy's top plate is tied to the sheet outside the
    array.
    """
    letters = sorted(set(pattern))
    if not pattern or DUMMY in pattern or len(letters) > 2:
        raise ValueError(f"the pattern names one or two capacitors by letters other than {DUMMY}")
    if rows < 1:
        raise ValueError("the array needs at least one row")
    unit = pdk.pcell(layout, "cmim", w=f"{size}u", l=f"{size}u")
    mim = unit.bbox_per_layer(layout.layer(36, 0))
    pitch = pdk.snap(mim.width() * layout.dbu + GAP)
    columns = len(pattern) + 2
    top = layout.create_cell(name)

    def origin(column, row):
        return column * pitch, row * pitch

    for row in range(rows + 2):
        for column in range(columns):
            x, y = origin(column, row)
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(pdk.um(x), pdk.um(y))))

    # one bottom-plate sheet under the whole grid
    extent = (columns - 1) * pitch + size, (rows + 1) * pitch + size
    sheet = rectangle(top, layout, "Metal5", -0.6, -0.6, extent[0] + 0.6, extent[1] + 0.6)
    pin(top, layout, "Metal5", bottom, sheet)

    # dummies: a tab outward from each one, with TopVia1 from its top plate down to the sheet
    for row in range(rows + 2):
        for column in range(columns):
            if 0 < row < rows + 1 and 0 < column < columns - 1:
                continue
            x, y = origin(column, row)
            middle = x + size / 2, y + size / 2
            if column == 0:
                tab = (x - TAB - 0.6, middle[1] - TAB / 2, x, middle[1] + TAB / 2)
            elif column == columns - 1:
                tab = (x + size, middle[1] - TAB / 2, x + size + TAB + 0.6, middle[1] + TAB / 2)
            elif row == 0:
                tab = (middle[0] - TAB / 2, y - TAB - 0.6, middle[0] + TAB / 2, y)
            else:
                tab = (middle[0] - TAB / 2, y + size, middle[0] + TAB / 2, y + size + TAB + 0.6)
            rectangle(top, layout, "TopMetal1", *tab)
            rectangle(top, layout, "Metal5", *tab)
            centre = (tab[0] + tab[2]) / 2, (tab[1] + tab[3]) / 2
            if column in (0, columns - 1):
                centre = (tab[0] + TAB / 2, centre[1]) if column == 0 else (tab[2] - TAB / 2, centre[1])
            else:
                centre = (centre[0], tab[1] + TAB / 2) if row == 0 else (centre[0], tab[3] - TAB / 2)
            rectangle(top, layout, "TopVia1", centre[0] - VIA1 / 2, centre[1] - VIA1 / 2, centre[0] + VIA1 / 2,
                 centre[1] + VIA1 / 2)

    # straps and buses
    low_bus = -BUS_CLEARANCE - TAB - STRAP
    high_bus = extent[1] + BUS_CLEARANCE + TAB
    buses = {letter: (high_bus if index == 0 else low_bus) for index, letter in enumerate(letters)}
    for column, letter in enumerate(pattern, start=1):
        x, _ = origin(column, 0)
        middle = x + size / 2
        for row in range(1, rows + 1):
            _, y = origin(column, row)
            centre = y + size / 2
            rectangle(top, layout, "TopVia2", middle - VIA2 / 2, centre - VIA2 / 2, middle + VIA2 / 2, centre + VIA2 / 2)
        first, last = origin(column, 1)[1] + size / 2, origin(column, rows)[1] + size / 2
        level = buses[letter]
        rectangle(top, layout, "TopMetal2", middle - STRAP / 2, min(first, level) - VIA2 / 2 - 0.5, middle + STRAP / 2,
             max(last, level + STRAP) + VIA2 / 2 + 0.5)
    for letter, level in buses.items():
        xs = [origin(column, 0)[0] + size / 2 for column, item in enumerate(pattern, start=1) if item == letter]
        bus = rectangle(top, layout, "TopMetal2", min(xs) - STRAP / 2, level, max(xs) + STRAP / 2, level + STRAP)
        pin(top, layout, "TopMetal2", f"c{letter.lower()}", bus)

    box = top.bbox()
    inner = (box.left * layout.dbu - RING_CLEARANCE, box.bottom * layout.dbu - RING_CLEARANCE,
             box.right * layout.dbu + RING_CLEARANCE, box.top * layout.dbu + RING_CLEARANCE)
    ring = guard_ring(layout, "ptap", inner, name=f"guard_ring_{name}")
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    ring_metal = db.Box(pdk.um(inner[0] - 0.9), pdk.um(inner[1]), pdk.um(inner[0] - 0.1), pdk.um(inner[3]))
    top.shapes(pdk.layer(layout, "Metal1.pin")).insert(ring_metal)
    top.shapes(pdk.layer(layout, "Metal1.text")).insert(db.Text("vss", db.Trans(ring_metal.center())))
    units = {letter: pattern.count(letter) * rows for letter in letters}
    return Array(top, pattern, rows, units)


@dataclass
class Block:
    cell: object
    columns: int
    rows: int
    pins: dict


def capacitor_block(layout, name, size, columns, rows, top="top", bottom="bot"):
    """One capacitor of columns by rows unit cap_cmim cells of size by size um, with no dummies and no ring, for
    values that need no matching.

    The bottom plates share one Metal5 sheet and the top plates are joined by TopMetal1 straps across the gaps.
    Both plates come out on Metal5 left of the sheet: the sheet through a tab of its own, the top plate through a
    TopMetal1 tab and TopVia1 onto a Metal5 pad apart from the sheet.
    """
    if columns < 1 or rows < 1:
        raise ValueError("the block needs at least one unit")
    minimum = pdk.tech_value("cmim_minLW")
    if size < minimum:
        raise ValueError(f"a cap_cmim unit of {size} um is below the kit's minimum of {minimum} um")
    unit = pdk.pcell(layout, "cmim", w=f"{size}u", l=f"{size}u")
    mim = unit.bbox_per_layer(pdk.layer(layout, "MIM"))
    pitch = pdk.snap(mim.width() * layout.dbu + GAP)
    top_cell = layout.create_cell(name)
    for row in range(rows):
        for column in range(columns):
            top_cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(pdk.um(column * pitch), pdk.um(row * pitch))))

    extent = (columns - 1) * pitch + size, (rows - 1) * pitch + size
    rectangle(top_cell, layout, "Metal5", -0.6, -0.6, extent[0] + 0.6, extent[1] + 0.6)

    # top plates joined along rows and columns
    strap = min(TAB, size / 2)
    for row in range(rows):
        for column in range(columns):
            x, y = column * pitch, row * pitch
            if column + 1 < columns:
                rectangle(top_cell, layout, "TopMetal1", x + size / 2, y + size / 2 - strap / 2,
                          x + pitch + size / 2, y + size / 2 + strap / 2)
            if row + 1 < rows:
                rectangle(top_cell, layout, "TopMetal1", x + size / 2 - strap / 2, y + size / 2,
                          x + size / 2 + strap / 2, y + pitch + size / 2)

    # pins left of the sheet, the top plate's in the lower half and the sheet's in the upper
    middle = extent[1] / 2
    low = min(size / 2, middle) - TAB / 2
    pad = (-0.6 - 1.0 - TAB - 0.6, low, -0.6 - 1.0, low + TAB)
    rectangle(top_cell, layout, "TopMetal1", pad[0], pad[1], size / 2, pad[3])
    pad_box = rectangle(top_cell, layout, "Metal5", *pad)
    centre = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
    rectangle(top_cell, layout, "TopVia1", centre[0] - VIA1 / 2, centre[1] - VIA1 / 2, centre[0] + VIA1 / 2,
              centre[1] + VIA1 / 2)
    pin(top_cell, layout, "Metal5", top, pad_box)
    high = max(extent[1] - size / 2, middle) - TAB / 2
    if rows == 1:
        high = extent[1] + 0.6 - TAB
    tab_box = rectangle(top_cell, layout, "Metal5", pad[0], high, -0.6, high + TAB)
    if high < pad[3] + 1.0:
        raise ValueError(f"a unit of {size} um leaves no room for both pins beside the block")
    pin(top_cell, layout, "Metal5", bottom, tab_box)
    return Block(top_cell, columns, rows, {top: pad_box, bottom: tab_box})

