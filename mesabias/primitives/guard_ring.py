import klayout.db as db

from mesabias import pdk
from mesabias.pdk import rectangle

# vertical taps stop this far from the corners, which keeps their contacts
# apart from those of the horizontal taps by more than Cnt.b
CORNER_GAP = 0.2


def guard_ring(layout, kind, box, width=None, name=None):
    """A closed ptap1 or ntap1 ring whose inner active edge is the box (x0, y0, x1, y1) in um."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"guard ring kind must be ptap or ntap, not {kind}")
    # nBuLay under an ntap1 grows with the tap, so NBL.a sets its width
    minimum = pdk.rule("NBL.a") if kind == "ntap" else pdk.tech_value("ptap1_minLW")
    if width is None:
        width = max(1.0, minimum)
    if width < minimum:
        raise ValueError(f"a {kind} ring must be at least {minimum} um wide, not {width}")

    x0, y0, x1, y1 = (pdk.on_grid(value) for value in box)
    width = pdk.snap(width)
    cell = layout.create_cell(name or f"guard_ring_{kind}")

    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], outer[1], x0, outer[3]),
        (x1, outer[1], outer[2], outer[3]),
    ]
    implant = "pSD" if kind == "ptap" else "NWell"
    grow = pdk.rule("pSD.c1") if kind == "ptap" else pdk.rule("NW.e")
    inset = 0.02

    for index, (left, bottom, right, top) in enumerate(sides):
        rectangle(cell, layout, "Activ", left, bottom, right, top)
        rectangle(cell, layout, implant, left - grow, bottom - grow, right + grow, top + grow)
        if kind == "ntap":
            rectangle(cell, layout, "nBuLay", left - grow, bottom - grow, right + grow, top + grow)
        rectangle(cell, layout, "Metal1", left + inset, bottom + inset, right - inset, top - inset)

        # vertical taps sit between the horizontal ones, clear of their contacts
        if index >= 2:
            bottom = y0 + CORNER_GAP
            top = y1 - CORNER_GAP
        tap = pdk.pcell(layout, "ptap1" if kind == "ptap" else "ntap1",
                        w=f"{pdk.snap(right - left)}u", l=f"{pdk.snap(top - bottom)}u")
        cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(pdk.um(left), pdk.um(bottom))))

    return cell
