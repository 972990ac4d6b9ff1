from dataclasses import dataclass

import klayout.db as db

from mesabias import pdk
from mesabias.pdk import rectangle

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
# the via above each metal
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
# Metal2 and Metal3 run vertically, the others horizontally
VERTICAL = {"Metal1": False, "Metal2": True, "Metal3": True, "Metal4": False, "Metal5": False}

WIDTH = 0.3
PITCH = 0.8
VIA = 0.19
# a pad of 0.3 um by 0.5 um encloses a via by 0.055 um across and holds the least area (Mn.d) alone
PAD = (0.3, 0.5)
# space kept from a group's own metal, a little over Mn.b
CLEAR = 0.22
# least enclosure of a via: all round, and on two opposite sides (Vn.c, Vn.c1)
ENCLOSE = 0.005
ENCLOSE_END = 0.05


class RoutingError(ValueError):
    pass


@dataclass(frozen=True)
class Landing:
    """Where a wire reaches a group's net: the point and the metal of the group's shape under it."""
    net: str
    x: float
    y: float
    metal: str


def wire(cell, layout, layer, start, end, width=WIDTH):
    """A straight wire between two points on one metal, running half its width past each end."""
    (x0, y0), (x1, y1) = start, end
    if abs(x0 - x1) > 1e-9 and abs(y0 - y1) > 1e-9:
        raise RoutingError(f"a wire on {layer} from {start} to {end} is neither horizontal nor vertical")
    half = width / 2
    return rectangle(cell, layout, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
                     max(y0, y1) + half)


def pad(cell, layout, metal, x, y):
    across, along = PAD
    if VERTICAL[metal]:
        return rectangle(cell, layout, metal, x - across / 2, y - along / 2, x + across / 2, y + along / 2)
    return rectangle(cell, layout, metal, x - along / 2, y - across / 2, x + along / 2, y + across / 2)


def via(cell, layout, lower, x, y):
    if lower not in VIAS:
        raise RoutingError(f"no via above {lower}")
    return rectangle(cell, layout, VIAS[lower], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def stack(cell, layout, x, y, low, high, bottom_pad=True):
    """Vias from metal low up to metal high at one point, with a pad on each metal; bottom_pad False leaves
    the lowest pad out where the via lands on a shape that already encloses it."""
    first, last = METALS.index(low), METALS.index(high)
    if first >= last:
        raise RoutingError(f"a stack runs upward, not from {low} to {high}")
    for index in range(first, last + 1):
        if index > first or bottom_pad:
            pad(cell, layout, METALS[index], x, y)
        if index < last:
            via(cell, layout, METALS[index], x, y)


def path(cell, layout, points, first="Metal3", width=WIDTH):
    """Manhattan segments through points, alternating between Metal3 (vertical) and Metal4 (horizontal) with
    a Via3 at each bend; first names the metal of the first segment."""
    if len(points) < 2:
        raise RoutingError("a path needs two points")
    metal = first
    for start, end in zip(points, points[1:]):
        horizontal = abs(start[1] - end[1]) < 1e-9
        if horizontal == VERTICAL[metal] and start != end:
            raise RoutingError(f"a segment from {start} to {end} runs against the direction of {metal}")
        wire(cell, layout, metal, start, end, width)
        metal = "Metal4" if metal == "Metal3" else "Metal3"
    for point in points[1:-1]:
        pad(cell, layout, "Metal3", *point)
        pad(cell, layout, "Metal4", *point)
        via(cell, layout, "Metal3", *point)


def label(cell, layout, metal, net, box):
    """A pin of the cell: the shape on the metal, its pin layer and the net's name at its centre."""
    for layer in (metal, f"{metal}.pin"):
        cell.shapes(pdk.layer(layout, layer)).insert(box)
    cell.shapes(pdk.layer(layout, f"{metal}.text")).insert(db.Text(net, db.Trans(box.center())))
    return box


def pins(layout, cell, trans=None):
    """The labelled pin shapes of a cell by net, as (metal, DBox) in the coordinates of its parent."""
    trans = trans or db.DTrans()
    found = {}
    for metal in METALS + ("TopMetal1",):
        if f"{metal}.pin" not in pdk.LAYERS:
            continue
        texts = [(shape.text.string, shape.text.position()) for shape in
                 cell.shapes(pdk.layer(layout, f"{metal}.text")).each() if shape.is_text()]
        for shape in cell.shapes(pdk.layer(layout, f"{metal}.pin")).each():
            polygon = shape.polygon
            names = {name for name, position in texts if polygon.inside(position)}
            if len(names) > 1:
                raise RoutingError(f"a pin shape of {cell.name} on {metal} carries {sorted(names)}")
            for name in names:
                box = polygon.bbox().to_dtype(layout.dbu).transformed(trans)
                found.setdefault(name, []).append((metal, box))
    return found


def region(layout, cell, metal, box=None):
    index = pdk.layer(layout, metal)
    shapes = cell.begin_shapes_rec(index) if box is None else cell.begin_shapes_rec_overlapping(index, box)
    return db.Region(shapes).merged()


def nearest(candidates, near):
    """The point of a region nearest to near, on the 5 nm grid, or None for an empty region."""
    best = None
    target = db.Point(pdk.um(near[0]), pdk.um(near[1]))
    for polygon in candidates.each():
        for part in db.Region(polygon).decompose_convex_to_region().each():
            box = part.bbox()
            if not part.is_box():
                box = box.enlarged(-1, -1)
            point = db.Point(min(max(target.x, box.left), box.right), min(max(target.y, box.bottom), box.top))
            snapped = db.Point(pdk.um(pdk.on_grid(point.x * pdk.DBU)), pdk.um(pdk.on_grid(point.y * pdk.DBU)))
            if not part.inside(snapped) and not part.bbox().contains(snapped):
                continue
            distance = snapped.distance(target)
            if best is None or distance < best[0]:
                best = (distance, snapped)
    if best is None:
        return None
    return best[1].x * pdk.DBU, best[1].y * pdk.DBU


def via_sites(shapes, side_across, side_along):
    """Centres where a via fits a shape with the least enclosure, for vias ENCLOSE apart from its long edges
    and ENCLOSE_END from its ends, or the other way round."""
    # one database unit less, so that a riser exactly one via and two enclosures wide keeps its centre line
    grow = VIA / 2 - pdk.DBU
    first = shapes.sized(-pdk.um(grow + side_across), -pdk.um(grow + side_along), 2)
    second = shapes.sized(-pdk.um(grow + side_along), -pdk.um(grow + side_across), 2)
    return (first + second).merged()


def landing(layout, cell, net, near, trans=None):
    """The point nearest to near (parent coordinates) where a wire from above reaches net of the group cell.

    A Metal2 or Metal5 pin takes a via directly. A Metal1 pin takes a stack where no Metal2 of the group lies
    within reach of its pad, and otherwise a via onto a Metal2 riser that lands on the pin."""
    trans = trans or db.DTrans()
    inverse = trans.inverted()
    local = inverse * db.DPoint(*near)
    found = pins(layout, cell).get(net)
    if not found:
        raise RoutingError(f"{cell.name} has no pin {net}")
    dbu = layout.dbu

    def shapes_on(metal):
        return db.Region([box.to_itype(dbu) for item, box in found if item == metal]).merged()

    def point(site, metal):
        if site is None:
            return None
        placed = trans * db.DPoint(*site)
        return Landing(net, pdk.on_grid(placed.x), pdk.on_grid(placed.y), metal)

    # a Metal3 pad over the via must keep clear of the group's own Metal3
    above = region(layout, cell, "Metal3").sized(pdk.um(CLEAR + PAD[1] / 2))
    for metal in ("Metal5", "Metal2"):
        sites = via_sites(shapes_on(metal), ENCLOSE_END, ENCLOSE_END) - (above if metal == "Metal2" else db.Region())
        found_site = point(nearest(sites, (local.x, local.y)), metal)
        if found_site:
            return found_site

    metal1 = shapes_on("Metal1")
    if metal1.is_empty():
        raise RoutingError(f"no via fits the pins of {net} in {cell.name}")
    blocked = region(layout, cell, "Metal2").sized(pdk.um(CLEAR + PAD[0] / 2), pdk.um(CLEAR + PAD[1] / 2), 2)
    sites = via_sites(metal1, 0.01, ENCLOSE_END) - blocked - above
    found_site = point(nearest(sites, (local.x, local.y)), "Metal1")
    if found_site:
        return found_site

    # risers: Metal2 of the group with a Via1 inside the pin
    vias = region(layout, cell, "Via1") & metal1
    risers = region(layout, cell, "Metal2").interacting(vias)
    sites = via_sites(risers, ENCLOSE, ENCLOSE_END) - above
    found_site = point(nearest(sites, (local.x, local.y)), "Metal2")
    if found_site:
        return found_site
    raise RoutingError(f"no via fits the pins of {net} in {cell.name}")


def rise(cell, layout, site, high="Metal3"):
    """The stack from a landing up to metal high; returns the point."""
    if site.metal == "Metal5":
        stack(cell, layout, site.x, site.y, high, "Metal5", bottom_pad=True)
        return site.x, site.y
    stack(cell, layout, site.x, site.y, site.metal, high, bottom_pad=False)
    return site.x, site.y


def ring(cell, layout, box, width, net, vias=3):
    """A closed ring whose outer edge is box (left, bottom, right, top): its sides on Metal3, its top and
    bottom on Metal4, joined by a grid of Via3 in each corner."""
    left, bottom, right, top = box
    rectangle(cell, layout, "Metal3", left, bottom, left + width, top)
    rectangle(cell, layout, "Metal3", right - width, bottom, right, top)
    rectangle(cell, layout, "Metal4", left, bottom, right, bottom + width)
    rectangle(cell, layout, "Metal4", left, top - width, right, top)
    pitch = VIA + 0.29
    count = max(1, min(vias, int((width - 2 * ENCLOSE_END - VIA) / pitch) + 1))
    span = (count - 1) * pitch
    for corner_x, corner_y in ((left, bottom), (right - width, bottom), (left, top - width),
                               (right - width, top - width)):
        x0 = corner_x + width / 2 - span / 2
        y0 = corner_y + width / 2 - span / 2
        for column in range(count):
            for row in range(count):
                via(cell, layout, "Metal3", pdk.on_grid(x0 + column * pitch), pdk.on_grid(y0 + row * pitch))
    return box
