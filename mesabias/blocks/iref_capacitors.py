import json
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from mesabias import pdk
from mesabias.blocks.iref_groups import SOURCE, count, length, read
from mesabias.primitives.capacitor_array import capacitor_block
from mesabias.pdk import rectangle

# unit side in um, columns and rows of each capacitor
UNITS = {"XCX": (40.8, 2, 1), "XCC": (11.54, 5, 1), "XC1": (10.0, 1, 1)}
TOLERANCE = 0.01

# Blocks side by side keep 1 um of Metal5 between a sheet and the next block's pins, so that their TopMetal1
# stays 1.64 um (TM1.b) apart. Rows of blocks need the space of wide Metal5 (Mn.f, M5.f in the deck).
SIDE_GAP = 1.0
JOIN = 2.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    area: float


@dataclass
class Group:
    cell: object
    units: dict
    width: float
    height: float

    @property
    def area(self):
        return self.width * self.height


def capacitors(names, source=SOURCE):
    """Nets and plate area of each named cap_cmim of the reference's netlist."""
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise ValueError(f"the reference's netlist cannot be read: {error}") from error
    _, instances = read(text)
    found = {}
    for name, nets, model, parameters in instances:
        if name not in names:
            continue
        if model != "cap_cmim":
            raise ValueError(f"{name} is a {model}, not a cap_cmim")
        given = {word.split("=", 1)[0] for word in parameters if "=" in word}
        if count(name, parameters, "m") != 1 or not {"w", "l"} <= given:
            raise ValueError(f"{name} needs w and l and no multiplier")
        found[name] = Capacitor(name, nets[0], nets[1], length(name, parameters, "w") * length(name, parameters, "l"))
    unknown = [name for name in names if name not in found]
    if unknown:
        raise ValueError(f"no cap_cmim named {' '.join(unknown)} in {Path(source).as_posix()}")
    return found


def quantity(name):
    """A value of the kit's PCell technology file with its SI prefix, such as 8p."""
    path = pdk.kit_root() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    try:
        text = str(json.loads(path.read_text())["techParams"][name])
        return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)
    except (OSError, ValueError, KeyError) as error:
        raise pdk.KitError(f"{name} cannot be read from the PCell technology of the kit: {error}") from error


def largest_unit():
    """Side in um of the largest square unit, from the PCell's largest value and the deck's largest MIM."""
    plate = quantity("cmim_maxC") / quantity("cmim_caspec") * 1e12
    return math.sqrt(min(plate, pdk.tech_value("Mim_g")))


def check_split(capacitor, side, columns, rows):
    minimum = pdk.tech_value("cmim_minLW")
    if side < minimum:
        raise ValueError(f"{capacitor.name}: a unit of {side} um is below the kit's minimum of {minimum} um")
    if side > largest_unit():
        raise ValueError(f"{capacitor.name}: a unit of {side} um is above the kit's largest of "
                         f"{largest_unit():.2f} um")
    drawn = side * side * columns * rows
    if abs(drawn - capacitor.area) > TOLERANCE * capacitor.area:
        raise ValueError(f"{capacitor.name}: {columns} by {rows} units of {side} um give {drawn:.2f} um2, "
                         f"not the schematic's {capacitor.area:.2f} um2 within {TOLERANCE:.0%}")
    return drawn


def first_plate(layout, block, right=False):
    """MIM of the unit at the bottom left of a block, or at the bottom right."""
    plates = [polygon.bbox() for polygon in db.Region(block.cell.begin_shapes_rec(pdk.layer(layout, "MIM"))).each()]
    bottom = min(box.bottom for box in plates)
    row = sorted((box for box in plates if box.bottom == bottom), key=lambda box: box.left)
    return (row[-1] if right else row[0]).to_dtype(layout.dbu)


def place(cell, block, left, bottom):
    box = block.cell.dbbox()
    offset = db.DVector(left - box.left, bottom - box.bottom)
    cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(offset)))
    return offset


def iref_capacitors(layout, units=None, source=SOURCE, name="iref_capacitors"):
    """Cx below, Cc and C1 side by side above it, each a cap_cmim block with its pins on Metal5 at its left."""
    units = dict(UNITS if units is None else units)
    found = capacitors(list(units), source)
    if sorted(units) != sorted(UNITS):
        raise ValueError(f"the group holds {' '.join(UNITS)}, not {' '.join(units)}")
    if found["XCC"].top != found["XC1"].top:
        raise ValueError("the top plates of Cc and C1 are joined in the group, so they must share a net")
    for key, (side, columns, rows) in units.items():
        check_split(found[key], side, columns, rows)

    blocks = {}
    for key, (side, columns, rows) in units.items():
        capacitor = found[key]
        blocks[key] = capacitor_block(layout, f"{name}_{key.lower()}", side, columns, rows, top=capacitor.top,
                                      bottom=capacitor.bottom)

    # Cx along the bottom, Cc and C1 in a row above it
    cell = layout.create_cell(name)
    place(cell, blocks["XCX"], 0.0, 0.0)
    row = blocks["XCX"].cell.dbbox().height() + pdk.rule("Mn.f")
    cc = place(cell, blocks["XCC"], 0.0, row)
    c1 = place(cell, blocks["XC1"], blocks["XCC"].cell.dbbox().width() + SIDE_GAP, row)

    # top plates of Cc and C1 joined on TopMetal1, from the last Cc unit to C1
    last = first_plate(layout, blocks["XCC"], right=True).moved(cc)
    other = first_plate(layout, blocks["XC1"]).moved(c1)
    low = max(last.bottom, other.bottom) + 0.1
    high = min(last.top, other.top) - 0.1
    middle = (low + high) / 2
    if high - low < JOIN:
        raise ValueError("a join of the top plates of Cc and C1 this wide would leave their plates")
    rectangle(cell, layout, "TopMetal1", last.center().x, middle - JOIN / 2, other.center().x, middle + JOIN / 2)

    # pins come up into the group's own cell, and the blocks go
    cell.flatten(1, False)
    for block in blocks.values():
        layout.prune_cell(block.cell.cell_index(), -1)
    box = cell.dbbox()
    return Group(cell, units, box.width(), box.height())
