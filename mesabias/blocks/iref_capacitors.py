import json
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from mesabias import pdk, routing
from mesabias.blocks.iref_groups import SOURCE, count, length, read
from mesabias.blocks.iref_resistor import read_units
from mesabias.pdk import rectangle
from mesabias.primitives.capacitor_array import capacitor_block
from mesabias.primitives.resistor_array import resistor_array

# unit side in um, columns and rows of each capacitor
UNITS = {"XCX": (40.8, 2, 1), "XCC": (11.54, 5, 1)}
TOLERANCE = 0.01
# the nulling resistor in series with Cc, one letter for its units
NULLING = {"Z": "XRZ"}

# Rows of blocks need the space of wide Metal5 (Mn.f, M5.f in the deck). Cc's pins keep this much more from the
# resistor's ring.
SIDE_GAP = 1.0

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


def place(cell, block, left, bottom, trans=db.DTrans()):
    """An instance of block turned by trans with the lower left corner of its box at (left, bottom)."""
    box = block.cell.dbbox().transformed(trans)
    placed = db.DTrans(db.DVector(left - box.left, bottom - box.bottom)) * trans
    cell.insert(db.DCellInstArray(block.cell.cell_index(), placed))
    return placed


def nulling(capacitor, source=SOURCE):
    """Unit count, unit size (w, l) and the far end of the nulling resistor, which runs from the capacitor's
    bottom plate."""
    counts, size, ends = read_units(source, NULLING)
    nets = ends["Z"]
    if len(nets) != 2 or capacitor.bottom not in nets:
        raise ValueError(f"the nulling resistor runs between {', '.join(sorted(nets))}, not from the bottom plate "
                         f"{capacitor.bottom} of {capacitor.name}")
    return counts["Z"], size, (nets - {capacitor.bottom}).pop()


def metal2_pin(layout, cell, net):
    found = [box for metal, box in routing.pins(layout, cell).get(net, []) if metal == "Metal2"]
    if len(found) != 1:
        raise ValueError(f"{cell.name} has {len(found)} Metal2 pins of {net}, expected one")
    return found[0]


def unlabel(layout, cell, net):
    """Labels and pin shapes of an inner net, which would otherwise become a port of the group."""
    for metal in ("Metal1", "Metal2", "Metal5"):
        texts = cell.shapes(pdk.layer(layout, f"{metal}.text"))
        named = [shape for shape in texts.each() if shape.is_text() and shape.text.string == net]
        spots = [shape.text.position() for shape in named]
        pins = cell.shapes(pdk.layer(layout, f"{metal}.pin"))
        for shape in [shape for shape in pins.each() if any(shape.polygon.inside(spot) for spot in spots)]:
            pins.erase(shape)
        for shape in named:
            texts.erase(shape)


def iref_capacitors(layout, units=None, source=SOURCE, name="iref_capacitors"):
    """Cx below, and above it the nulling resistor beside Cc, whose bottom plate takes the resistor's inner end;
    each capacitor a cap_cmim block with its pins on Metal5 at its left."""
    units = dict(UNITS if units is None else units)
    found = capacitors(list(units), source)
    if sorted(units) != sorted(UNITS):
        raise ValueError(f"the group holds {' '.join(UNITS)}, not {' '.join(units)}")
    for key, (side, columns, rows) in units.items():
        check_split(found[key], side, columns, rows)
    plate = found["XCC"].bottom
    units_z, (w, l), far = nulling(found["XCC"], source)

    blocks = {}
    for key, (side, columns, rows) in units.items():
        capacitor = found[key]
        blocks[key] = capacitor_block(layout, f"{name}_{key.lower()}", side, columns, rows, top=capacitor.top,
                                      bottom=capacitor.bottom)
    resistor = resistor_array(layout, f"{name}_nulling", w, l, "Z" * units_z, chain=(far, "Z", plate))

    # Cx along the bottom, above it the resistor turned over so that its pins face up
    cell = layout.create_cell(name)
    place(cell, blocks["XCX"], 0.0, 0.0)
    row = blocks["XCX"].cell.dbbox().height() + pdk.rule("Mn.f")
    flip = place(cell, resistor, 0.0, row, db.DTrans.M0)
    joint = flip * metal2_pin(layout, resistor.cell, plate).center()

    # Cc right of the resistor, its plate tab level with the joint, which a stack and Metal5 reach
    block = blocks["XCC"]
    box = block.cell.dbbox()
    tab = block.pins[plate].to_dtype(layout.dbu)
    left = resistor.cell.dbbox().transformed(flip).right + SIDE_GAP
    offset = place(cell, block, left, pdk.on_grid(joint.y - (tab.center().y - box.bottom))).disp
    tab = tab.moved(offset)
    routing.stack(cell, layout, joint.x, tab.center().y, "Metal2", "Metal5")
    rectangle(cell, layout, "Metal2", joint.x - routing.PAD[0] / 2, min(joint.y, tab.center().y),
              joint.x + routing.PAD[0] / 2, max(joint.y, tab.center().y))
    rectangle(cell, layout, "Metal5", joint.x - routing.PAD[1] / 2, tab.bottom, tab.left, tab.top)

    # pins come up into the group's own cell, the blocks go, and the joint stays unlabelled
    cell.flatten(1, False)
    for item in [*blocks.values(), resistor]:
        layout.prune_cell(item.cell.cell_index(), -1)
    unlabel(layout, cell, plate)
    box = cell.dbbox()
    return Group(cell, units, box.width(), box.height())
