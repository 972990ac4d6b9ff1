from pathlib import Path

import klayout.db as db
import pytest

from mesabias import pdk, samples
from mesabias.blocks import iref_ota
from mesabias.checks import centroid

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def group(tmp_path_factory):
    return samples.write("iref_ota", tmp_path_factory.mktemp("gds"))


def ports():
    for line in (ROOT / "cells" / "iref_ota.spice").read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return sorted(line.split()[2:])
    raise AssertionError("no subcircuit in cells/iref_ota.spice")


# sizes from the reference's netlist
def test_sizes_come_from_the_reference():
    table = iref_ota.devices(["XMA", "XMPD", "XMND"])
    assert (table["XMA"].w, table["XMA"].l) == (10.0, 2.0)
    assert table["XMA"].nets == ("a", "x", "tail")
    assert table["XMPD"].kind == "pmos" and table["XMPD"].nets == ("vg", "b", "vdd")
    assert (table["XMND"].w, table["XMND"].l) == (2.0, 2.0)


def test_unknown_device_name_fails():
    with pytest.raises(ValueError, match="no MOS device XMQ"):
        iref_ota.devices(["XMA", "XMQ"])
    layout = pdk.new_layout()
    with pytest.raises(ValueError, match="no MOS device XMPX"):
        iref_ota.iref_ota(layout, loads={**iref_ota.LOADS, "V": "XMPX"})


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        iref_ota.devices(["XMA"], tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt iref a x tail vss\nXMA a x tail vss sg13_hv_nmos w=10q l=2u\n.ends\n")
    with pytest.raises(ValueError, match="w=10q"):
        iref_ota.devices(["XMA"], garbled)
    garbled.write_text(".subckt iref a x tail vss\nXMA a x tail vss sg13_hv_nmos l=2u\n.ends\n")
    with pytest.raises(ValueError, match="no w"):
        iref_ota.devices(["XMA"], garbled)


def test_device_of_the_wrong_kind_fails():
    layout = pdk.new_layout()
    with pytest.raises(ValueError, match="XMPA must be nmos"):
        iref_ota.iref_ota(layout, mirror={"C": "XMPA", "V": "XMND"})


# the pair's grid
@pytest.mark.parametrize("rows", [("AABB", "AABB"), ("BBAA", "BBAA"), ("ABBA", "BABA"), ("AAAA", "BBBB")])
def test_rows_that_put_the_centroids_apart_fail(rows):
    with pytest.raises(ValueError, match="cannot share a centroid"):
        iref_ota.pair_unit(rows, 10.0)


@pytest.mark.parametrize("rows, counts", [(("ABBA", "AAAB"), "5 A and 3 B"), (("ABBA", "BBBA"), "3 A and 5 B")])
def test_unbalanced_rows_fail(rows, counts):
    with pytest.raises(ValueError, match=f"{counts} units"):
        iref_ota.pair_unit(rows, 10.0)


def test_unbalanced_group_fails():
    layout = pdk.new_layout()
    with pytest.raises(ValueError, match="cannot share a centroid"):
        iref_ota.iref_ota(layout, rows=("ABBA", "BAAA"))


@pytest.mark.parametrize("rows, count", [(("ABA", "BAB"), 3), (("ABBAAB", "BAABBA"), 6)])
def test_count_that_does_not_split_the_width_fails(rows, count):
    with pytest.raises(ValueError, match=f"does not split into {count} units"):
        iref_ota.pair_unit(rows, 10.0)
    with pytest.raises(ValueError, match=f"does not split into {count} units"):
        iref_ota.iref_ota(pdk.new_layout(), rows=rows)


def test_counts_that_split_the_width():
    assert iref_ota.pair_unit(("ABBA", "BAAB"), 10.0) == 2.5
    assert iref_ota.pair_unit(("ABBAABBA", "BAABBAAB"), 10.0) == 1.25


@pytest.mark.parametrize("kind, w, l", [("nmos", 0.295, 0.45), ("nmos", 0.3, 0.445), ("pmos", 0.295, 0.4),
                                        ("pmos", 0.3, 0.395)])
def test_unit_below_the_kit_minimum_fails(kind, w, l):
    with pytest.raises(ValueError, match="below the kit's minimum"):
        iref_ota.check_unit(kind, w, l)


@pytest.mark.parametrize("kind, w, l", [("nmos", 0.3, 0.45), ("pmos", 0.3, 0.4)])
def test_unit_at_the_kit_minimum_passes(kind, w, l):
    iref_ota.check_unit(kind, w, l)


def test_pair_of_forty_units_is_below_the_minimum():
    layout = pdk.new_layout()
    with pytest.raises(ValueError, match="unit w of 0.25 um is below the kit.s minimum"):
        iref_ota.iref_ota(layout, rows=("ABBA" * 10, "BAAB" * 10))


# the drawn group
def test_pair_groups_share_one_centroid(group):
    result = centroid.check(str(group))
    pair = {group.nets: group for group in result.groups if group.nets in (("a", "x", "tail"), ("b", "y", "tail"))}
    assert sorted(pair) == [("a", "x", "tail"), ("b", "y", "tail")]
    assert [pair[nets].units for nets in sorted(pair)] == [4, 4]
    assert pair[("a", "x", "tail")].centroid == pair[("b", "y", "tail")].centroid


def test_ports_are_labelled_in_the_top_cell(group):
    layout = db.Layout()
    layout.read(str(group))
    top = layout.top_cell()
    texts = top.shapes(pdk.layer(layout, "Metal2.text"))
    assert sorted(shape.text.string for shape in texts.each() if shape.is_text()) == ports()


def test_area_within_budget(group):
    layout = db.Layout()
    layout.read(str(group))
    box = layout.top_cell().dbbox()
    assert box.width() * box.height() <= 1000.0


def test_ring_hole_holds_with_a_side_left_out():
    # the fault open_guard_ring leaves out a side, and the group must still build for the ring check to see it
    from mesabias.blocks.iref_ota import ring_hole
    from mesabias.primitives.guard_ring import guard_ring

    layout = pdk.new_layout()
    ring = guard_ring(layout, "ptap", (0.0, 0.0, 10.0, 6.0))
    closed = ring_hole(layout, ring)
    shapes = ring.shapes(pdk.layer(layout, "Activ"))
    right = max(shapes.each(), key=lambda shape: shape.bbox().left)
    shapes.erase(right)
    assert ring_hole(layout, ring) == closed == db.Box(0, 0, 10000, 6000)
