import klayout.db as db
import pytest

from mesabias import pdk
from mesabias.samples import cap_over_row


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(pdk.layer(layout, name))).merged()


def drawn(cover):
    layout = pdk.new_layout()
    cell = cap_over_row(layout, cover, f"mim_{cover}").cell
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    devices = region(layout, cell, "ThickGateOx")
    ring = region(layout, cell, "Activ") - devices
    return region(layout, cell, "MIM"), gates, devices, ring, region(layout, cell, "Metal2")


def test_whole_cover_lies_over_every_gate_and_the_ring():
    mim, gates, _, ring, _ = drawn("whole")
    assert (gates - mim).is_empty()
    assert (ring - mim).is_empty()


def test_devices_cover_stays_inside_the_ring():
    mim, gates, _, ring, _ = drawn("devices")
    assert (gates & mim).count() == 4
    assert (ring & mim).is_empty()


def test_wiring_cover_misses_the_devices():
    mim, _, devices, _, metal2 = drawn("wiring")
    assert (devices & mim).is_empty()
    assert not (metal2 & mim).is_empty()


def test_ring_cover_misses_the_devices():
    mim, _, devices, ring, _ = drawn("ring")
    assert (devices & mim).is_empty()
    assert not (ring & mim).is_empty()


def test_unknown_cover_fails():
    with pytest.raises(ValueError, match="cover must be one of"):
        cap_over_row(pdk.new_layout(), "gates")
