import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
DBU = 0.001

# gds layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "RES": (24, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "PolyRes": (128, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "PWell": (46, 0),
    "TEXT": (63, 0),
    "EXTBlock": (111, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the process kit cannot be found")
    path = Path(root) / kit
    if not (path / "libs.tech" / "klayout" / "python").is_dir():
        raise KitError(f"kit {kit} is not installed under PDK_ROOT ({path} has no libs.tech/klayout/python)")
    return path


_library = None


def library(kit=KIT):
    global _library
    root = kit_root(kit)
    if _library is not None:
        return _library
    python = root / "libs.tech" / "klayout" / "python"
    for folder in (python / "pycell4klayout-api" / "source" / "python", python):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # the kit's pcell code imports pya, which the standalone module provides
    sys.modules.setdefault("pya", db)
    # the kit's loader writes its preprocessed modules under one fixed name in the temporary folder, so two
    # builds loading it at once removed each other's file; each load gets a folder of its own
    private = tempfile.mkdtemp(prefix="mesabias-pcells-")
    saved, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)

    _library = db.Library.library_by_name(LIBRARY)
    if _library is None:
        raise KitError(f"the kit {kit} did not register the PCell library {LIBRARY}")
    return _library


def new_layout():
    library()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def write_cell(layout, cell, path):
    """Write cell alone with what it instantiates: every other top cell of the layout is deleted first."""
    for index in [top.cell_index() for top in layout.top_cells() if top.cell_index() != cell.cell_index()]:
        layout.delete_cell_rec(index)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def um(value):
    return int(round(value / DBU))


def rectangle(cell, layout, layer_name, left, bottom, right, top):
    """A box on one layer, corners in um in either order."""
    box = db.Box(um(left), um(bottom), um(right), um(top))
    cell.shapes(layer(layout, layer_name)).insert(box)
    return box


def pcell(layout, name, **params):
    lib = library()
    decl = lib.layout().pcell_declaration(name)
    if decl is None:
        raise KitError(f"PCell {name} is missing from {LIBRARY}")
    # the kit's pcells take lengths as strings such as "2u"
    return layout.create_cell(name, LIBRARY, dict(params))


_rules = None


def rule(name, kit=KIT):
    """A rule value in um (or um2) by its name in the kit's DRC deck, such as M1.b or NW.e."""
    global _rules
    if _rules is None:
        path = kit_root(kit) / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
        try:
            _rules = json.loads(path.read_text())["drc_rules"]
        except (OSError, ValueError, KeyError) as error:
            raise KitError(f"the rule values of the kit cannot be read from {path}: {error}") from error
    key = name.replace(".", "_")
    if key not in _rules:
        raise KitError(f"rule {name} is not in the kit's DRC deck")
    return float(_rules[key])


def on_grid(value, grid=0.005):
    """Round a coordinate in um to the nearest point of the manufacturing grid."""
    return round(round(value / grid) * grid, 3)


def snap(value, grid=0.005):
    """Round a length in um up to the manufacturing grid."""
    steps = -(-round(value / grid, 6) // 1)
    return round(steps * grid, 3)


def tech_value(name, kit=KIT):
    """A value of the kit's PCell technology file, in um where it carries a unit."""
    path = kit_root(kit) / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    try:
        value = json.loads(path.read_text())["techParams"][name]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"{name} cannot be read from the PCell technology of the kit: {error}") from error
    if isinstance(value, str) and value.endswith("u"):
        value = value[:-1]
    return float(value)


def spiceinit(kit=KIT):
    """The .spiceinit lines that load the kit's compiled models and find its model files."""
    ngspice = kit_root(kit) / "libs.tech" / "ngspice"
    lines = [f"osdi '{ngspice / 'osdi' / name}.osdi'" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines + [f"setcs sourcepath = ( $sourcepath {ngspice / 'models'} )", ""])
