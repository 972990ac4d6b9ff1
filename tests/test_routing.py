import klayout.db as db
import pytest

from mesabias import pdk, routing


@pytest.fixture
def layout():
    return pdk.new_layout()


def shapes(layout, cell, name):
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in
            db.Region(cell.shapes(pdk.layer(layout, name))).each()]


def label(layout, cell, metal, net, box):
    routing.label(cell, layout, metal, net, db.DBox(*box).to_itype(layout.dbu))


def test_wire_runs_half_its_width_past_each_end(layout):
    cell = layout.create_cell("top")
    routing.wire(cell, layout, "Metal4", (0, 1), (10, 1))
    assert shapes(layout, cell, "Metal4") == [db.DBox(-0.15, 0.85, 10.15, 1.15)]
    with pytest.raises(routing.RoutingError, match="neither horizontal nor vertical"):
        routing.wire(cell, layout, "Metal4", (0, 0), (1, 1))


def test_path_alternates_metals_with_a_via_at_each_bend(layout):
    cell = layout.create_cell("top")
    routing.path(cell, layout, [(0, 0), (0, 5), (8, 5), (8, 9)])
    assert len(shapes(layout, cell, "Via3")) == 2
    vertical = [box for box in shapes(layout, cell, "Metal3") if box.height() > 1]
    assert sorted(box.center().x for box in vertical) == [0, 8]
    with pytest.raises(routing.RoutingError, match="against the direction of Metal4"):
        routing.path(cell, layout, [(0, 0), (0, 5)], first="Metal4")
    with pytest.raises(routing.RoutingError, match="two points"):
        routing.path(cell, layout, [(0, 0)])


def test_stack_from_metal1_to_metal3(layout):
    cell = layout.create_cell("top")
    routing.stack(cell, layout, 1, 1, "Metal1", "Metal3", bottom_pad=False)
    assert shapes(layout, cell, "Metal1") == []
    assert shapes(layout, cell, "Metal2") == [db.DBox(0.85, 0.75, 1.15, 1.25)]
    assert len(shapes(layout, cell, "Via1")) == len(shapes(layout, cell, "Via2")) == 1
    assert shapes(layout, cell, "Via3") == []
    with pytest.raises(routing.RoutingError, match="upward"):
        routing.stack(cell, layout, 1, 1, "Metal3", "Metal1")


def test_pins_by_net_in_the_parent(layout):
    group = layout.create_cell("group")
    label(layout, group, "Metal2", "x", (0, 0, 0.3, 1))
    label(layout, group, "Metal1", "vss", (0, -2, 5, -1.5))
    found = routing.pins(layout, group, db.DTrans(db.DVector(10, 20)))
    assert found["x"] == [("Metal2", db.DBox(10, 20, 10.3, 21))]
    assert found["vss"][0][0] == "Metal1"
    group.shapes(pdk.layer(layout, "Metal2.text")).insert(db.Text("y", db.Trans(100, 500)))
    with pytest.raises(routing.RoutingError, match="carries"):
        routing.pins(layout, group)


def test_landing_on_a_metal2_pin_keeps_the_enclosure(layout):
    group = layout.create_cell("group")
    label(layout, group, "Metal2", "x", (0, 0, 0.3, 1))
    site = routing.landing(layout, group, "x", (5, 5), db.DTrans(db.DVector(10, 0)))
    assert site.metal == "Metal2"
    # the via keeps 0.05 um of the pin on every side
    assert 10.145 <= site.x <= 10.155 and site.y == 0.855


def test_landing_on_metal1_keeps_clear_of_the_group_metal2(layout):
    group = layout.create_cell("group")
    label(layout, group, "Metal1", "vg", (0, 0, 10, 0.29))
    # a riser of another net crossing the bus at x = 2
    routing.rectangle(group, layout, "Metal2", 1.9, -1, 2.1, 1)
    site = routing.landing(layout, group, "vg", (2, 0.145))
    assert site.metal == "Metal1"
    clearance = routing.CLEAR + routing.PAD[0] / 2
    assert abs(site.x - 2) >= 0.1 + clearance - 1e-9
    assert abs(site.x - 2) < 0.1 + clearance + 0.01


def test_landing_falls_back_on_the_net_riser(layout):
    group = layout.create_cell("group")
    label(layout, group, "Metal1", "kg", (0, 0, 1, 0.29))
    # the bus is too short for a pad beside its own riser, which carries a Via1 onto it
    routing.rectangle(group, layout, "Metal2", 0.4, -3, 0.6, 0.29)
    routing.rectangle(group, layout, "Via1", 0.405, 0.05, 0.595, 0.24)
    site = routing.landing(layout, group, "kg", (0.5, 5))
    assert site.metal == "Metal2"
    assert site.x == 0.5 and site.y == pytest.approx(0.29 - 0.145, abs=0.005)


def test_landing_fails_without_a_pin_or_a_place(layout):
    group = layout.create_cell("group")
    with pytest.raises(routing.RoutingError, match="no pin y"):
        routing.landing(layout, group, "y", (0, 0))
    label(layout, group, "Metal1", "y", (0, 0, 0.3, 0.29))
    routing.rectangle(group, layout, "Metal2", 0, -1, 0.3, 1)
    with pytest.raises(routing.RoutingError, match="no via fits"):
        routing.landing(layout, group, "y", (0, 0))


def test_ring_is_closed_with_vias_in_each_corner(layout):
    cell = layout.create_cell("top")
    routing.ring(cell, layout, (0, 0, 20, 10), 1.5, "vss")
    metal3 = db.Region(cell.shapes(pdk.layer(layout, "Metal3"))).merged()
    metal4 = db.Region(cell.shapes(pdk.layer(layout, "Metal4"))).merged()
    merged = (metal3 + metal4).merged()
    assert merged.count() == 1 and next(merged.each()).holes() == 1
    assert len(shapes(layout, cell, "Via3")) == 4 * 9
    vias = db.Region(cell.shapes(pdk.layer(layout, "Via3")))
    assert (vias - metal3).is_empty() and (vias - metal4).is_empty()
