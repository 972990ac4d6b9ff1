import argparse
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from mesabias.pdk import LAYERS

ACTIV, METAL1, PSD, NWELL = ((name, LAYERS[name]) for name in ("Activ", "Metal1", "pSD", "NWell"))

RING_PREFIX = "guard_ring"


@dataclass(frozen=True)
class DeviceKind:
    name: str
    noun: str
    plural: str
    missing: str
    layers: tuple


# the rhigh pcell draws its body on PolyRes and puts GatPoly only under the heads, so a body is taken as the kit's
# LVS takes it, PolyRes & EXTBlock & SalBlock & pSD & nSD, which gives one polygon between the heads of each unit
KINDS = (
    DeviceKind("gate", "gate", "gates", "MOS gate", ("GatPoly", "Activ")),
    DeviceKind("rhigh", "resistor body", "resistor bodies", "rhigh body",
               ("PolyRes", "EXTBlock", "SalBlock", "pSD", "nSD")),
    DeviceKind("mim", "MIM plate", "MIM plates", "MIM plate", ("MIM",)),
)
KIND_NAMES = tuple(kind.name for kind in KINDS)


class RingCheckError(Exception):
    pass


@dataclass
class RingResult:
    path: str
    cell: str
    ok: bool = False
    kind: str | None = None
    hole_area_um2: float = 0.0
    devices: int = 0
    counts: dict = field(default_factory=dict)
    errors: list[str] = field(default_factory=list)
    ring: int | None = None
    hole: object = None

    def summary(self):
        if self.ok:
            found = ", ".join(f"{count} {kind.noun if count == 1 else kind.plural}"
                              for kind, count in ((_kind(name), count) for name, count in self.counts.items()))
            return f"ring {self.cell}: {self.kind} closed, hole {self.hole_area_um2:.3f} um2, {found} inside"
        return f"ring {self.cell}: FAIL " + "; ".join(self.errors)


def _kind(name):
    for kind in KINDS:
        if kind.name == name:
            return kind
    raise RingCheckError(f"no device kind {name}, the kinds are {', '.join(KIND_NAMES)}")


def _read_layout(gds_path):
    if not os.path.isfile(gds_path):
        raise RingCheckError(f"no such file: {gds_path}")

    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise RingCheckError(f"cannot read layout: {error}") from error
    return layout


def _top_cell(layout, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise RingCheckError(f"no cell named {name}")
        return cell

    tops = layout.top_cells()
    if not tops:
        raise RingCheckError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RingCheckError(f"{len(tops)} top cells ({names}), name one with --cell")
    return tops[0]


def _region(layout, top, layer, ring_cells, in_ring):
    index = layout.find_layer(*layer[1])
    if index is None:
        return db.Region()

    # unselect only the top cell, not all cells: unselect_all_cells also hides
    # the cells a ring places inside itself. selection then follows the
    # instance path, so a cell used both in and out of a ring counts on each side
    shapes = layout.begin_shapes(top, index)
    if in_ring:
        shapes.unselect_cells([top.cell_index()])
        shapes.select_cells(ring_cells)
    else:
        shapes.unselect_cells(ring_cells)
    return db.Region(shapes)


def _closed_ring(region, layer, errors):
    # keep corner-only contacts apart, a point touch does not close a ring
    polygons = list(region.merged(True, 0).each())
    name = layer[0]

    if not polygons:
        errors.append(f"open ring on {name} (no shapes)")
        return None
    if len(polygons) > 1:
        errors.append(f"open ring on {name} ({len(polygons)} polygons)")
        return None

    holes = polygons[0].holes()
    if holes == 0:
        errors.append(f"open ring on {name} (no hole)")
        return None
    if holes > 1:
        errors.append(f"split ring on {name} ({holes} holes)")
        return None
    return polygons[0]


def _box_um(polygon, dbu):
    box = polygon.bbox().to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


def check_ring(gds_path, cell=None, each=False, kinds=KIND_NAMES):
    """With each, every ring cell must close on its own, and every device must lie inside one of them.

    kinds names the devices that the rings must hold, from KIND_NAMES.
    """
    kinds = [_kind(name) for name in kinds]
    if not kinds:
        raise RingCheckError("no device kind to look for")
    layout = _read_layout(os.fspath(gds_path))
    top = _top_cell(layout, cell)

    ring_cells = [
        index for index in top.called_cells()
        if layout.cell(index).name.startswith(RING_PREFIX)
    ]
    if not ring_cells:
        raise RingCheckError(f"no {RING_PREFIX}* subcell under {top.name}")
    if not each:
        return _check(layout, top, ring_cells, os.fspath(gds_path), kinds)

    ordered = sorted(ring_cells, key=lambda index: layout.cell(index).name)
    results = [_check(layout, top, [index], os.fspath(gds_path), kinds, devices=False) for index in ordered]
    result = RingResult(path=os.fspath(gds_path), cell=top.name, kind="+".join(item.kind or "?" for item in results),
                        hole_area_um2=sum(item.hole_area_um2 for item in results))
    for item in results:
        result.errors += [f"{layout.cell(item.ring).name}: {error}" for error in item.errors]
    _place_devices(layout, top, ring_cells, [item.hole for item in results], result, kinds)
    result.ok = not result.errors
    return result


def _check(layout, top, ring_cells, path, kinds, devices=True):
    dbu = layout.dbu
    result = RingResult(path=path, cell=top.name)
    result.ring = ring_cells[0]
    errors = result.errors

    # ring kind
    has_psd = not _region(layout, top, PSD, ring_cells, True).is_empty()
    has_nwell = not _region(layout, top, NWELL, ring_cells, True).is_empty()
    layers = [ACTIV, METAL1]
    if has_psd and not has_nwell:
        result.kind = "ptap"
        layers.append(PSD)
    elif has_nwell and not has_psd:
        result.kind = "ntap"
        layers.append(NWELL)
    elif has_psd and has_nwell:
        errors.append("ring holds both pSD and NWell")
        layers += [PSD, NWELL]
    else:
        errors.append("ring holds neither pSD nor NWell")

    # ring closure per layer
    activ_ring = None
    for layer in layers:
        polygon = _closed_ring(_region(layout, top, layer, ring_cells, True), layer, errors)
        if layer is ACTIV:
            activ_ring = polygon

    hole = None
    if activ_ring is not None:
        hole = db.Polygon(list(activ_ring.each_point_hole(0)))
        result.hole_area_um2 = hole.area() * dbu * dbu
    result.hole = hole
    if devices:
        _place_devices(layout, top, ring_cells, [hole], result, kinds)

    result.ok = not errors
    return result


def _place_devices(layout, top, ring_cells, holes, result, kinds):
    dbu = layout.dbu
    errors = result.errors
    found = []
    for kind in kinds:
        region = _region(layout, top, (kind.layers[0], LAYERS[kind.layers[0]]), ring_cells, False).merged()
        for name in kind.layers[1:]:
            region &= _region(layout, top, (name, LAYERS[name]), ring_cells, False)
        polygons = sorted(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        result.counts[kind.name] = len(polygons)
        found += [(kind, polygon) for polygon in polygons]
    result.devices = len(found)
    if not found:
        names = [kind.missing for kind in kinds]
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " or " + names[-1]
        errors.append(f"no device inside the ring (no {listed})")

    # devices inside a hole
    holes = [hole for hole in holes if hole is not None]
    if not holes:
        return
    for kind, device in found:
        device_region = db.Region(device)
        if any((device_region - db.Region(hole)).is_empty() for hole in holes):
            continue
        if all((device_region & db.Region(hole)).is_empty() for hole in holes):
            errors.append(f"{kind.noun} {_box_um(device, dbu)} lies outside the ring")
        else:
            errors.append(f"{kind.noun} {_box_um(device, dbu)} crosses the ring's inner edge")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mesabias.checks.ring",
        description="Check that each layout's guard ring is closed around its devices.",
    )
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("--cell", help="cell to check, default the single top cell")
    parser.add_argument("--each", action="store_true", help="close each ring cell on its own, for cells of several rings")
    parser.add_argument("--kinds", default=",".join(KIND_NAMES),
                        help=f"devices that the rings must hold, default {','.join(KIND_NAMES)}")
    args = parser.parse_args(argv)
    kinds = [name for name in args.kinds.split(",") if name]
    unknown = [name for name in kinds if name not in KIND_NAMES]
    if unknown or not kinds:
        parser.error(f"--kinds takes {', '.join(KIND_NAMES)}, not {args.kinds!r}")

    failed = False
    for path in args.files:
        try:
            result = check_ring(path, args.cell, each=args.each, kinds=kinds)
        except RingCheckError as error:
            print(f"ring {path}: ERROR {error}")
            failed = True
            continue
        print(result.summary())
        if not result.ok:
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
