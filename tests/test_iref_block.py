import klayout.db as db
import pytest

from mesabias import pdk, routing
from mesabias.blocks import iref as block

QUIET = ("y", "vg", "x", "src")
TRIM = [f"trim[{bit}]" for bit in range(block.BITS)]
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell", "ThickGateOx", "PolyRes", "MIM", "RES")
# a parallel run: two wires of one direction closer than this, side by side over more than RUN
NEAR = 2.0
RUN = 1.0


@pytest.fixture(scope="module")
def built():
    layout = pdk.new_layout()
    made = block.iref(layout)
    return layout, made


def own(layout, cell, name):
    return db.Region(cell.shapes(pdk.layer(layout, name)))


def test_top_cell_holds_the_groups_and_wiring_alone(built):
    layout, made = built
    children = sorted(layout.cell(instance.cell_index).name for instance in made.cell.each_inst())
    assert children == sorted(placed.cell.name for placed in made.groups.values())
    for name in DEVICE_LAYERS:
        assert own(layout, made.cell, name).is_empty(), name
    # Metal1 and Metal2 of the top cell are via pads inside a group
    groups = db.Region([placed.box.to_itype(layout.dbu) for placed in made.groups.values()])
    for name in ("Metal1", "Metal2"):
        assert (own(layout, made.cell, name) - groups).is_empty(), name


def test_groups_do_not_overlap(built):
    layout, made = built
    boxes = [placed.box for placed in made.groups.values()]
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            assert not first.overlaps(second)


def test_pins_lie_on_the_edge_with_the_trim_bits_in_order(built):
    layout, made = built
    found = routing.pins(layout, made.cell)
    assert sorted(found) == sorted(["vdd", "vss", "iout", *TRIM])
    die = made.die
    for net, shapes in found.items():
        assert len(shapes) == 1, net
        metal, box = shapes[0]
        assert metal in ("Metal3", "Metal4")
        assert box.left == pytest.approx(die.left) or box.right == pytest.approx(die.right), net
    levels = [found[net][0][1].center().y for net in TRIM]
    assert all(found[net][0][1].left == pytest.approx(die.left) for net in TRIM)
    assert levels == sorted(levels, reverse=True)
    assert found["iout"][0][1].right == pytest.approx(die.right)


def nets_on_upper_metals(layout, cell):
    """Flattened connectivity from Metal1 to Metal5 with every label; the Metal3 and Metal4 boxes of each named
    net."""
    flat = layout.dup()
    top = flat.cell(cell.name)
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    vias = ["Via1", "Via2", "Via3", "Via4"]
    made = {name: l2n.make_layer(flat.layer(*pdk.LAYERS[name]), name) for name in metals + vias}
    for index, via in enumerate(vias):
        l2n.connect(made[metals[index]], made[via])
        l2n.connect(made[via], made[metals[index + 1]])
    for name in metals:
        l2n.connect(made[name])
        text = l2n.make_text_layer(flat.layer(*pdk.LAYERS[f"{name}.text"]), f"{name}_text")
        l2n.connect(made[name], text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    found = {}
    for net in circuit.each_net():
        if not net.name:
            continue
        boxes = []
        for name in ("Metal3", "Metal4"):
            region = l2n.shapes_of_net(net, made[name], True)
            boxes += [part.bbox() for part in region.decompose_convex_to_region().each()]
        found.setdefault(net.name, []).extend(boxes)
    return found, flat.dbu


def parallel_runs(first, second, dbu, near=NEAR, run=RUN):
    """Pairs of boxes of one direction that lie closer than near side by side over more than run."""
    found = []
    for a in first:
        for b in second:
            for along, across in (("x", "y"), ("y", "x")):
                low = lambda box, axis: box.left if axis == "x" else box.bottom
                high = lambda box, axis: box.right if axis == "x" else box.top
                if any(high(box, along) - low(box, along) <= high(box, across) - low(box, across) for box in (a, b)):
                    continue
                overlap = min(high(a, along), high(b, along)) - max(low(a, along), low(b, along))
                gap = max(low(a, across), low(b, across)) - min(high(a, across), high(b, across))
                if overlap > run / dbu and gap < near / dbu:
                    found.append((a.to_dtype(dbu), b.to_dtype(dbu)))
    return found


def test_parallel_runs_are_found_in_either_order():
    dbu = 0.001
    wire = db.Box(0, 0, 10000, 300)
    beside = db.Box(2000, 1500, 8000, 1800)
    crossing = db.Box(5000, -5000, 5300, 5000)
    far = db.Box(0, 2400, 10000, 2700)
    assert len(parallel_runs([wire], [beside], dbu)) == 1
    assert len(parallel_runs([beside], [wire], dbu)) == 1
    assert parallel_runs([wire], [crossing], dbu) == []
    assert parallel_runs([wire], [far], dbu) == []
    # just past the run, and just short of it
    assert len(parallel_runs([wire], [db.Box(0, 1000, 1001, 1300)], dbu)) == 1
    assert parallel_runs([wire], [db.Box(0, 1000, 999, 1300)], dbu) == []


def test_quiet_nets_run_apart_from_the_trim_nets(built):
    layout, made = built
    found, dbu = nets_on_upper_metals(layout, made.cell)
    for net in QUIET:
        assert found.get(net), f"{net} has no wiring on Metal3 or Metal4"
    for net in TRIM:
        assert found.get(net), f"{net} has no wiring on Metal3 or Metal4"
    trims = [name for name in found if name.startswith("trim")]
    for quiet in QUIET:
        for trim in trims:
            assert parallel_runs(found[quiet], found[trim], dbu) == [], (quiet, trim)


def test_refuses_a_schematic_without_the_core_pair(tmp_path):
    text = (pdk.Path(__file__).resolve().parents[1] / "cells" / "iref" / "iref.spice").read_text()
    broken = tmp_path / "iref.spice"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XM1 ")) + "\n")
    with pytest.raises(ValueError, match="no device XM1"):
        block.pair_core(pdk.new_layout(), source=broken)
