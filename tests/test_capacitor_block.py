import klayout.db as db
import pytest

from mesabias import pdk
from mesabias.primitives.capacitor_array import capacitor_block


def pin_names(layout, cell):
    texts = cell.shapes(pdk.layer(layout, "Metal5.text"))
    return sorted(shape.text.string for shape in texts.each() if shape.is_text())


def test_block_draws_its_units_and_both_pins():
    layout = pdk.new_layout()
    block = capacitor_block(layout, "c", 10.0, 2, 3, top="vg", bottom="vss")
    mim = db.Region(block.cell.begin_shapes_rec(pdk.layer(layout, "MIM"))).merged()
    assert mim.count() == 6
    assert pin_names(layout, block.cell) == ["vg", "vss"]
    top, bottom = block.pins["vg"], block.pins["vss"]
    assert not top.overlaps(bottom)


def test_top_pad_stays_apart_from_the_sheet():
    layout = pdk.new_layout()
    block = capacitor_block(layout, "c", 15.0, 1, 1)
    metal5 = db.Region(block.cell.begin_shapes_rec(pdk.layer(layout, "Metal5"))).merged()
    # the sheet with its tab, and the top plate's pad
    assert metal5.count() == 2


@pytest.mark.parametrize("size, columns, rows, message", [
    (1.13, 1, 1, "minimum"),
    (10.0, 0, 1, "at least one"),
    (10.0, 1, 0, "at least one"),
    (3.0, 1, 1, "no room"),
])
def test_block_refuses_what_it_cannot_draw(size, columns, rows, message):
    layout = pdk.new_layout()
    with pytest.raises(ValueError, match=message):
        capacitor_block(layout, "c", size, columns, rows)
