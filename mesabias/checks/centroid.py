import argparse
import os
import sys
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from mesabias.pdk import LAYERS

# rhigh bodies are drawn on PolyRes between GatPoly heads, and cap_cmim plates are MIM over Metal5
TEXTS = ("Metal1", "Metal5", "TopMetal2")


class CentroidError(Exception):
    pass


@dataclass
class Group:
    kind: str
    nets: tuple
    units: int = 0
    area: Fraction = Fraction(0)
    moment: tuple = (Fraction(0), Fraction(0))

    def add(self, area, x, y):
        self.units += 1
        self.area += area
        self.moment = (self.moment[0] + area * x, self.moment[1] + area * y)

    @property
    def centroid(self):
        return self.moment[0] / self.area, self.moment[1] / self.area

    def describe(self, dbu):
        x, y = self.centroid
        return f"{self.kind} {'/'.join(self.nets)} ({self.units} units) at ({float(x) * dbu:.4f}, {float(y) * dbu:.4f}) um"


@dataclass
class Result:
    path: str
    cell: str
    dbu: float = 0.001
    groups: list = field(default_factory=list)
    worst: tuple = None

    @property
    def ok(self):
        return len(self.groups) >= 2 and self.worst is not None and self.worst[0] == 0

    def summary(self):
        if len(self.groups) < 2:
            return f"centroid {self.cell}: FAIL {len(self.groups)} device groups, a ratio needs two or more"
        if self.ok:
            return f"centroid {self.cell}: {len(self.groups)} groups share one centroid, " + \
                self.groups[0].describe(self.dbu)
        distance, group = self.worst
        return (f"centroid {self.cell}: FAIL centroids apart by up to {distance * self.dbu * 1e3:.4g} nm, "
                f"{group.describe(self.dbu)} against {self.groups[0].describe(self.dbu)}")


def read(path):
    if not os.path.isfile(path):
        raise CentroidError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CentroidError(f"cannot read layout {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CentroidError(f"{path} holds {len(tops)} top cells, expected one")
    return layout, tops[0]


def extract(layout, top):
    """The netlist of MOS gates, rhigh bodies and MIM plates with their nets, flattened."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def make(name):
        return l2n.make_layer(layout.layer(*LAYERS[name]), name)

    activ, poly, cont, metal1, via1, metal2, oxide, polyres = (
        make(name) for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "ThickGateOx", "PolyRes"))
    metal5, mim, vmim, topmetal, topvia1, topvia2, topmetal2 = (
        make(name) for name in ("Metal5", "MIM", "Vmim", "TopMetal1", "TopVia1", "TopVia2", "TopMetal2"))
    texts = {name: l2n.make_text_layer(layout.layer(*LAYERS[f"{name}.text"]), f"{name}_text") for name in TEXTS}

    gate = activ & poly & oxide
    diffusion = activ - poly
    body = polyres
    heads = poly - polyres
    plate = mim & metal5
    for region, label in ((gate, "gate"), (diffusion, "diffusion"), (heads, "heads"), (plate, "plate")):
        l2n.register(region, label)

    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("mos"), {"SD": diffusion, "G": gate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorResistor("res", 1.0), {"R": body, "C": heads})
    l2n.extract_devices(db.DeviceExtractorCapacitor("cap", 1.0), {"P1": mim, "P2": metal5})

    for first, second in ((diffusion, cont), (poly, cont), (heads, cont), (cont, metal1), (metal1, via1),
                          (via1, metal2), (mim, vmim), (vmim, topmetal), (metal5, topvia1), (topvia1, topmetal),
                          (topmetal, topvia2), (topvia2, topmetal2)):
        l2n.connect(first, second)
    for region in (diffusion, poly, heads, cont, metal1, via1, metal2, metal5, mim, vmim, topmetal, topvia1, topvia2,
                   topmetal2):
        l2n.connect(region)
    for region, name in ((metal1, "Metal1"), (metal5, "Metal5"), (topmetal2, "TopMetal2")):
        l2n.connect(region, texts[name])
    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(top.name)
    if circuit is None:
        raise CentroidError(f"no circuit was extracted for {top.name}")
    # the netlist lives as long as its extractor
    return l2n, circuit


def area_of(device, dbu):
    kind = device.device_class().name
    if kind == "mos":
        width, length = device.parameter("W"), device.parameter("L")
    elif kind == "res":
        width, length = device.parameter("W"), device.parameter("L")
    else:
        return Fraction(round(device.parameter("A") / dbu ** 2))
    return Fraction(round(width / dbu)) * Fraction(round(length / dbu))


def groups_of(circuit, dbu):
    """Devices grouped by kind and terminal nets; units in series through a net without a name are one group (a
    stack). Devices with every terminal on one net are dummies and left out."""
    devices = []
    for device in circuit.each_device():
        nets = [device.net_for_terminal(terminal.id()) for terminal in device.device_class().terminal_definitions()]
        if any(net is None for net in nets):
            raise CentroidError(f"device {device.expanded_name()} has a terminal without a net")
        if len({net.name or net.cluster_id for net in nets}) == 1:
            continue
        devices.append((device, nets))

    parent = list(range(len(devices)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def signature(device, nets):
        names = [net.name or f"#{net.cluster_id}" for net in nets]
        kind = device.device_class().name
        if kind == "mos":
            drain_source = sorted((names[0], names[2]))
            return kind, (drain_source[0], names[1], drain_source[1])
        return kind, tuple(sorted(names))

    def links(device, nets):
        # units in series share an unlabelled net on their channel and, when they are MOS, one gate net
        if device.device_class().name == "mos":
            gate = nets[1].name or f"#{nets[1].cluster_id}"
            return [("net", net.cluster_id, gate) for net in (nets[0], nets[2]) if not net.name]
        return [("net", net.cluster_id) for net in nets if not net.name]

    first_by_signature = {}
    first_by_net = {}
    for index, (device, nets) in enumerate(devices):
        for key in [signature(device, nets)] + links(device, nets):
            table = first_by_signature if key[0] != "net" else first_by_net
            if key in table:
                parent[find(index)] = find(table[key])
            else:
                table[key] = index

    groups = {}
    for index, (device, nets) in enumerate(devices):
        root = find(index)
        if root not in groups:
            groups[root] = Group(*signature(*devices[root]))
        position = device.trans.disp
        x, y = (Fraction(round(value / dbu * 2), 2) for value in (position.x, position.y))
        groups[root].add(area_of(device, dbu), x, y)
    return sorted(groups.values(), key=lambda group: (group.kind, group.nets))


def select(groups, selectors):
    """The group that each selector names, a selector being the nets that its group carries (such as x+vg),
    after the kind of device where another kind carries them too (mos:y+vg)."""
    chosen = []
    for selector in selectors:
        kind, _, nets = selector.rpartition(":")
        wanted = set(nets.split("+"))
        if not nets or "" in wanted or kind not in ("", "mos", "res", "cap"):
            raise CentroidError(f"garbled group selector '{selector}'")
        found = [group for group in groups if wanted <= set(group.nets) and kind in ("", group.kind)]
        if len(found) != 1:
            raise CentroidError(f"selector {selector} names {len(found)} device groups, expected one")
        if found[0] in chosen:
            raise CentroidError(f"selector {selector} names a group that another selector names")
        chosen.append(found[0])
    return chosen


def check(path, cell=None, selectors=None, flat=False):
    layout, top = read(path)
    if cell is not None and top.name != cell:
        raise CentroidError(f"{path} holds {top.name}, not {cell}")
    # a block's groups are subcells, whose labels name nets only once they are flattened into the top
    if flat:
        top.flatten(-1, True)
    result = Result(path, top.name, layout.dbu)
    l2n, circuit = extract(layout, top)
    result.groups = groups_of(circuit, layout.dbu)
    del l2n
    if selectors is not None:
        result.groups = select(result.groups, selectors)
    if len(result.groups) >= 2:
        reference = result.groups[0].centroid
        result.worst = max(((abs(group.centroid[0] - reference[0]) + abs(group.centroid[1] - reference[1]), group)
                            for group in result.groups[1:]), key=lambda item: item[0])
    return result


def main():
    parser = argparse.ArgumentParser(description="area-weighted centroids of the device groups of each cell")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--groups", help="hold only these groups, each named by its nets, such as x+vg,y+vg")
    parser.add_argument("--flat", action="store_true", help="flatten the cell first, for a block of subcells")
    args = parser.parse_args()
    selectors = args.groups.split(",") if args.groups is not None else None
    failed = False
    for path in args.gds:
        try:
            result = check(path, selectors=selectors, flat=args.flat)
        except CentroidError as error:
            print(f"centroid {path}: FAIL {error}")
            failed = True
            continue
        print(result.summary())
        failed |= not result.ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
