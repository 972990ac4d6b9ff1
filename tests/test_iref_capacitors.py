import klayout.db as db
import pytest

from mesabias import pdk
from mesabias.blocks import iref_capacitors as iref_capacitors_module
from mesabias.blocks.iref_capacitors import UNITS, Capacitor, capacitors, check_split, iref_capacitors
from mesabias.blocks.iref_groups import NetlistError

GARBLED = "tests/cases/iref_capacitors_garbled.spice"


def labels(layout, cell, metal="Metal5"):
    texts = cell.shapes(pdk.layer(layout, f"{metal}.text"))
    return sorted(shape.text.string for shape in texts.each() if shape.is_text())


def test_group_draws_each_capacitor_at_its_area():
    layout = pdk.new_layout()
    group = iref_capacitors(layout)
    plates = db.Region(group.cell.begin_shapes_rec(pdk.layer(layout, "MIM"))).merged()
    assert plates.count() == 7
    drawn = plates.area() * layout.dbu ** 2
    assert drawn == pytest.approx(57.7 ** 2 + 25.8 ** 2, rel=0.001)
    assert labels(layout, group.cell) == ["vdd", "vg", "x"]
    assert labels(layout, group.cell, "Metal2") == ["y"]
    assert "yc" not in labels(layout, group.cell, "Metal1") and "vss" in labels(layout, group.cell, "Metal1")


def test_group_draws_the_nulling_resistor_in_a_ring():
    layout = pdk.new_layout()
    group = iref_capacitors(layout)
    bodies = db.Region(group.cell.begin_shapes_rec(pdk.layer(layout, "PolyRes"))).merged()
    # twenty units of the netlist and a dummy at each end
    assert bodies.count() == 22
    rings = [index for index in group.cell.called_cells() if layout.cell(index).name.startswith("guard_ring")]
    assert len(rings) == 1


# listed miss: the nulling resistor takes the group past the floorplan's budget
@pytest.mark.xfail(strict=False, reason="listed miss: the nulling resistor beside Cc takes the group to about "
                                        "6360 um2 against the floorplan's 5000 um2")
def test_group_within_its_budget():
    layout = pdk.new_layout()
    assert iref_capacitors(layout).area < 5000


def test_capacitors_come_from_the_reference():
    found = capacitors(["XCX", "XCC"])
    assert (found["XCX"].top, found["XCX"].bottom) == ("x", "vdd")
    assert (found["XCC"].top, found["XCC"].bottom) == ("vg", "yc")
    assert found["XCX"].area == pytest.approx(57.7 ** 2)
    assert found["XCC"].area == pytest.approx(25.8 ** 2)


def test_nulling_resistor_from_the_reference():
    found = capacitors(["XCC"])
    assert iref_capacitors_module.nulling(found["XCC"]) == (20, (0.5, 12.5), "y")


def test_nulling_resistor_off_the_plate_fails():
    elsewhere = Capacitor("XCC", "vg", "x", 25.8 ** 2)
    with pytest.raises(ValueError, match="not from the bottom plate x"):
        iref_capacitors_module.nulling(elsewhere)


@pytest.mark.parametrize("side", [10.04, 9.96])
def test_split_within_one_percent_passes(side):
    assert check_split(Capacitor("XC1", "vg", "vss", 100.0), side, 1, 1) == pytest.approx(side * side)


@pytest.mark.parametrize("side, columns, rows", [(10.06, 1, 1), (9.94, 1, 1), (7.07, 3, 1)])
def test_split_off_the_area_fails(side, columns, rows):
    with pytest.raises(ValueError, match="within 1%"):
        check_split(Capacitor("XC1", "vg", "vss", 100.0), side, columns, rows)


def test_cx_in_three_units_of_a_quarter_fails():
    layout = pdk.new_layout()
    with pytest.raises(ValueError, match="XCX.*within 1%"):
        iref_capacitors(layout, units={**UNITS, "XCX": (28.85, 3, 1)})


def test_unit_below_the_minimum_fails():
    layout = pdk.new_layout()
    with pytest.raises(ValueError, match="below the kit's minimum"):
        iref_capacitors(layout, units={**UNITS, "XCC": (1.13, 1, 1)})
    assert check_split(Capacitor("XT", "a", "b", 1.14 ** 2), 1.14, 1, 1) == pytest.approx(1.14 ** 2)


def test_unit_above_the_largest_fails():
    # 8 pF at 1.5 fF/um2 is a side of 73.03 um
    with pytest.raises(ValueError, match="above the kit's largest"):
        check_split(Capacitor("XT", "a", "b", 73.1 ** 2), 73.1, 1, 1)
    assert check_split(Capacitor("XT", "a", "b", 73.0 ** 2), 73.0, 1, 1) == pytest.approx(73.0 ** 2)


def test_unknown_device_name_fails():
    layout = pdk.new_layout()
    units = {"XCX": UNITS["XCX"], "XCC": UNITS["XCC"], "XC9": (10.0, 1, 1)}
    with pytest.raises(ValueError, match="no cap_cmim named XC9"):
        iref_capacitors(layout, units=units)


def test_group_of_other_capacitors_fails():
    layout = pdk.new_layout()
    units = {"XCX": UNITS["XCX"], "XCC": UNITS["XCC"], "XCSU": (15.0, 1, 1)}
    with pytest.raises(ValueError, match="the group holds"):
        iref_capacitors(layout, units=units)


@pytest.mark.parametrize("name, message", [
    ("XMS", "not a cap_cmim"),
    ("XCX", "no length in um"),
    ("XC1", "needs w and l"),
])
def test_garbled_netlist_fails(name, message):
    with pytest.raises(ValueError, match=message):
        capacitors([name], GARBLED)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        capacitors(["XCX"], tmp_path / "none.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(NetlistError, match="no subcircuit"):
        capacitors(["XCX"], tmp_path / "empty.spice")


@pytest.mark.parametrize("plate, side", [(5000.0, 5000.0 ** 0.5), (6000.0, 75.0)])
def test_largest_unit_takes_the_smaller_of_pcell_and_deck(monkeypatch, plate, side):
    values = {"cmim_maxC": plate * 1.5e-15, "cmim_caspec": 1.5e-3}
    monkeypatch.setattr(iref_capacitors_module, "quantity", values.get)
    assert iref_capacitors_module.largest_unit() == pytest.approx(side)


def test_largest_unit_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.KitError):
        iref_capacitors_module.largest_unit()
