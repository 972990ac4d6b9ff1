import pytest

from mesabias import pdk
from mesabias.primitives.device_array import device_array
from mesabias.primitives.mirror import device_row

STACK = {"A": ("n1", "g", "x"), "B": ("n2", "g", "n1"), "C": ("vss", "g", "n2")}
PAIR = {"A": ("a", "g", "vss"), "B": ("b", "g", "vss")}


def tracks(row):
    return len({box.center().y for box in row.buses.values()})


def test_packed_stack_shares_tracks():
    # x, n1 and n2 lie apart along the row and share the lowest track; the gate spans them all
    layout = pdk.new_layout()
    assert tracks(device_row(layout, "loose", "nmos", 1.0, 1.0, "ABC", STACK, ring=False)) == 4
    packed = device_row(layout, "packed", "nmos", 1.0, 1.0, "ABC", STACK, ring=False, pack=True)
    assert tracks(packed) == 2
    assert packed.buses["x"].center().y == packed.buses["n1"].center().y == packed.buses["n2"].center().y


def test_array_joins_rows_and_keeps_asked_labels():
    layout = pdk.new_layout()
    array = device_array(layout, "grid", "nmos", 1.0, 1.0, PAIR, ("ABBA", "BAAB"), centroid=("A", "B"),
                         ports={"a", "g", "vss"})
    assert sorted(array.straps) == ["a", "b", "g"]
    assert array.centroids["A"] == array.centroids["B"]
    texts = set()
    for layer in ("Metal1.text", "Metal2.text"):
        shapes = array.cell.shapes(pdk.layer(layout, layer))
        texts |= {shape.text.string for shape in shapes.each() if shape.is_text()}
    assert texts == {"a", "g", "vss"}


def test_array_refuses_patterns_off_one_centroid():
    with pytest.raises(ValueError, match="cannot share a centroid"):
        device_array(pdk.new_layout(), "skew", "nmos", 1.0, 1.0, PAIR, ("AB", "AB"), centroid=("A", "B"))


@pytest.mark.parametrize("kind, rows, centroid, message", [
    ("pmos", ("AB",), (), "nmos rows only"),
    ("nmos", (), (), "at least one row"),
    ("nmos", ("ABBA",), ("AC",), "in no row: C"),
])
def test_array_refuses_bad_input(kind, rows, centroid, message):
    with pytest.raises(ValueError, match=message):
        device_array(pdk.new_layout(), "bad", kind, 1.0, 1.0, PAIR, rows, centroid=centroid)
