import klayout.db as db
import pytest

from mesabias import pdk, samples
from mesabias.checks.ring import check_ring
from mesabias.primitives.guard_ring import guard_ring
from mesabias.primitives.mirror import device_row, mirror


def gate_count(layout, cell):
    gates = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "GatPoly")))
    active = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "Activ")))
    return (gates & active).merged().count()


def labels(layout, cell):
    texts = cell.shapes(pdk.layer(layout, "Metal1.text"))
    return sorted(shape.text.string for shape in texts.each() if shape.is_text())


# gates inside the ring of each sample of MOS devices, dummies counted
RING_UNITS = {"mirror_n4": 7, "mirror_p2": 5, "row_p2": 5, "row_n3": 5, "pair_ota": 12, "pair_core": 28,
              "mirror_k": 51, "cap_over_row": 6}

# resistor bodies and MIM plates inside the ring of each passive sample, dummies counted
PASSIVE_UNITS = {"res_ratio": {"gate": 0, "rhigh": 26, "mim": 0}, "cap_ratio": {"gate": 0, "rhigh": 0, "mim": 32},
                 "iref_resistor": {"gate": 0, "rhigh": 107, "mim": 0}}


@pytest.mark.parametrize("name", sorted(RING_UNITS))
def test_sample_rings_close_around_every_unit(tmp_path, name):
    path = samples.write(name, tmp_path)
    # the MIM of cap_over_row lies over its ring by design
    kinds = ("gate", "rhigh") if name == "cap_over_row" else ("gate", "rhigh", "mim")
    result = check_ring(path, kinds=kinds)
    assert result.ok, result.errors
    assert result.devices == RING_UNITS[name]


@pytest.mark.parametrize("name", sorted(PASSIVE_UNITS))
def test_passive_sample_rings_close_around_every_unit(tmp_path, name):
    result = check_ring(samples.write(name, tmp_path))
    assert result.ok, result.errors
    assert result.counts == PASSIVE_UNITS[name]


def test_cap_over_row_plate_crosses_its_ring(tmp_path):
    result = check_ring(samples.write("cap_over_row", tmp_path))
    assert len(result.errors) == 1
    assert result.errors[0].startswith("MIM plate") and result.errors[0].endswith("crosses the ring's inner edge")


def test_mirror_draws_pattern_with_dummies_and_pins():
    layout = pdk.new_layout()
    row = mirror(layout, "m", "nmos", 2.0, 2.0, "ABBA", outputs={"A": "d_in", "B": "d_out"})
    assert gate_count(layout, row.cell) == 6
    assert row.units("A") == 2 and row.units("B") == 2
    assert labels(layout, row.cell) == ["d_in", "d_out", "gate", "vss"]


def test_device_row_gives_each_gate_its_bus():
    layout = pdk.new_layout()
    nets = {"A": ("y", "x", "src"), "B": ("x", "x", "vdd")}
    row = device_row(layout, "pair", "pmos", 4.0, 1.0, "AB", nets, ring=False)
    assert labels(layout, row.cell) == ["src", "vdd", "x", "y"]
    assert gate_count(layout, row.cell) == 4


def test_row_rejects_bad_patterns():
    layout = pdk.new_layout()
    with pytest.raises(ValueError, match="C"):
        device_row(layout, "bad", "nmos", 2.0, 2.0, "ABC", {"A": ("a", "g", "vss"), "B": ("b", "g", "vss")})
    with pytest.raises(ValueError, match="dummies"):
        device_row(layout, "bad2", "nmos", 2.0, 2.0, "AD", {"A": ("a", "g", "vss"), "D": ("d", "g", "vss")})
    with pytest.raises(ValueError, match="nokind"):
        device_row(layout, "bad3", "nokind", 2.0, 2.0, "A", {"A": ("a", "g", "vss")})


def test_ntap_ring_keeps_nbl_width():
    layout = pdk.new_layout()
    with pytest.raises(ValueError, match="1.0 um"):
        guard_ring(layout, "ntap", (0, 0, 10, 10), width=0.99)
    ring = guard_ring(layout, "ntap", (0, 0, 10, 10), width=1.0)
    active = db.Region(ring.begin_shapes_rec(pdk.layer(layout, "Activ"))).merged()
    assert active.count() == 1
    # outer 12 x 12 less the 10 x 10 hole
    assert active.area() * layout.dbu ** 2 == pytest.approx(44.0)


def test_device_row_with_a_size_for_each_device():
    layout = pdk.new_layout()
    nets = {"A": ("x", "x", "vdd"), "B": ("y", "x", "src")}
    row = device_row(layout, "pair2", "pmos", 5.0, 1.0, "ABA", nets, sizes={"B": (4.5, 0.45)}, ring=False)
    gates = (db.Region(row.cell.begin_shapes_rec(pdk.layer(layout, "GatPoly")))
             & db.Region(row.cell.begin_shapes_rec(pdk.layer(layout, "Activ")))).merged()
    widths = sorted(round(polygon.bbox().width() * layout.dbu, 3) for polygon in gates.each())
    # two dummies and two units of l = 1 um, one unit of l = 0.45 um
    assert widths == [0.45, 1.0, 1.0, 1.0, 1.0]


# common-centroid pair, resistor array and capacitor array
from mesabias import samples  # noqa: E402
from mesabias.checks import centroid  # noqa: E402
from mesabias.primitives.capacitor_array import capacitor_array  # noqa: E402
from mesabias.primitives.centroid_pair import centroid_pair  # noqa: E402
from mesabias.primitives.resistor_array import resistor_array  # noqa: E402


def test_generators_refuse_bad_patterns():
    layout = pdk.new_layout()
    nets = {"A": ("a", "g", "s"), "B": ("b", "g", "s")}
    with pytest.raises(ValueError, match="at least one row"):
        centroid_pair(layout, "p0", "nmos", 1.0, 1.0, nets, rows=())
    with pytest.raises(ValueError, match="differ in width"):
        centroid_pair(layout, "p1", "nmos", 1.0, 1.0, nets, rows=("ABBA", "ABBAB"))
    with pytest.raises(ValueError, match="letters other than D"):
        resistor_array(layout, "r0", 1.0, 1.89, "ADA")
    with pytest.raises(ValueError, match="letters other than D"):
        capacitor_array(layout, "c0", 5.0, "ABC", 1)
    with pytest.raises(ValueError, match="at least one row"):
        capacitor_array(layout, "c1", 5.0, "AB", 0)


@pytest.mark.parametrize("name, units", [("pair_ota", [4, 4]), ("pair_core", [4, 20]), ("res_ratio", [8, 16]),
                                         ("cap_ratio", [4, 8])])
def test_sample_arrays_draw_their_units(tmp_path, name, units):
    result = centroid.check(str(samples.write(name, tmp_path)))
    assert sorted(group.units for group in result.groups) == units
    assert result.ok, result.summary()
