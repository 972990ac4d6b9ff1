from pathlib import Path

import klayout.db as db
import pytest

from mesabias import pdk, samples
from mesabias.blocks.iref_mirror import iref_mirror
from mesabias.checks import centroid
from mesabias.checks.ring import check_ring
from mesabias.primitives.device_array import check_unit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PORTS = ["iout", "kg[0]", "kg[1]", "kg[2]", "kg[3]", "kg[4]", "tail", "vg", "vss", "x", "y"]
MAX_AREA = 12000.0


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return samples.write("iref_mirror", tmp_path_factory.mktemp("iref_mirror"))


def group(result, *nets):
    found = [item for item in result.groups if item.kind == "mos" and set(nets) <= set(item.nets)]
    assert len(found) == 1, [item.nets for item in result.groups]
    return found[0]


def test_mirror_devices_share_one_centroid(drawn):
    result = centroid.check(str(drawn))
    m3, m4, mo = group(result, "x", "vg"), group(result, "y", "vg"), group(result, "iout", "vg")
    assert [m3.units, m4.units, mo.units] == [16, 16, 16]
    assert m3.centroid == m4.centroid == mo.centroid
    assert group(result, "tail", "vg").centroid == m3.centroid
    # the k devices stand about the same vertical axis, in the top row
    for gate in ("kg[0]", "kg[1]", "kg[2]", "kg[3]", "kg[4]"):
        k = group(result, gate)
        assert k.centroid[0] == m3.centroid[0] and k.centroid[1] > m3.centroid[1]
    assert sum(item.units for item in result.groups) == 67


def test_group_fits_its_area_with_every_port_labelled(drawn):
    layout = db.Layout()
    layout.read(str(drawn))
    top = layout.top_cell()
    assert top.name == "iref_mirror"
    box = top.dbbox()
    assert box.width() * box.height() <= MAX_AREA
    names = set()
    for layer in ("Metal1.text", "Metal2.text"):
        shapes = top.shapes(layout.layer(*pdk.LAYERS[layer]))
        names |= {shape.text.string for shape in shapes.each() if shape.is_text()}
    assert sorted(names) == PORTS


def test_ring_closes_around_every_unit(drawn):
    result = check_ring(drawn)
    assert result.ok, result.errors
    # 67 units and two dummies at each end of the three rows
    assert result.devices == 73


def test_unit_at_the_kit_minimum():
    check_unit("nmos", 0.3, 0.45)
    with pytest.raises(ValueError, match="w of 0.295 um is below the kit's minimum"):
        check_unit("nmos", 0.295, 0.45)
    with pytest.raises(ValueError, match="l of 0.445 um is below the kit's minimum"):
        check_unit("nmos", 0.3, 0.445)


@pytest.mark.parametrize("unit, message", [((0.25, 10.0), "w of 0.25 um"), ((2.5, 0.4), "l of 0.4 um")])
def test_group_refuses_a_unit_below_the_minimum(unit, message):
    with pytest.raises(ValueError, match=message):
        iref_mirror(pdk.new_layout(), unit=unit)


def test_unknown_device_name():
    with pytest.raises(ValueError, match="no device XMK9"):
        iref_mirror(pdk.new_layout(), k_devices=("XMK0", "XMK9"))


def test_two_devices_for_one_middle_cannot_share_a_centroid():
    # MT and bit 4 each leave one unit for the middle of both lower rows
    with pytest.raises(ValueError, match="XMT and XMK4 each need the middle"):
        iref_mirror(pdk.new_layout(), centre=("XM3", "XM4", "XMO", "XMT", "XMK4"), k_devices=("XMK0", "XMK3"))


def test_odd_count_over_the_rows():
    with pytest.raises(ValueError, match="XM3: 15 units cannot split over 2 rows"):
        iref_mirror(pdk.new_layout(), k_devices=("XMK1",), source=CASES / "iref_mirror_odd.spice")


def test_odd_stack():
    with pytest.raises(ValueError, match="XMK1: a stack of 3 units cannot split"):
        iref_mirror(pdk.new_layout(), k_devices=("XMK1",), source=CASES / "iref_mirror_stack3.spice")


def test_size_that_is_no_whole_number_of_units():
    with pytest.raises(ValueError, match="XMT .* no whole number"):
        iref_mirror(pdk.new_layout(), unit=(2.0, 10.0), centre=("XMT",), k_devices=())
