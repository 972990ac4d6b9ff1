import re

import klayout.db as db
import pytest

from mesabias import pdk
from mesabias.blocks.iref_switches import SOURCE, devices, iref_switches, unit

PORTS = ["kg[0]", "kg[1]", "kg[2]", "kg[3]", "kg[4]", "r1", "r2", "r3", "r4", "r5", "r6"] + \
    [f"trim[{index}]" for index in range(11)] + ["vdd", "vg", "vss", "x"]


def netlist(tmp_path, old, new, count=1):
    text = SOURCE.read_text()
    changed, done = re.subn(old, new, text, count=count)
    assert done == count
    path = tmp_path / "iref.spice"
    path.write_text(changed)
    return path


def labels(layout, cell):
    names = []
    for layer in ("Metal1.text", "Metal2.text"):
        names += [shape.text.string for shape in cell.shapes(pdk.layer(layout, layer)).each() if shape.is_text()]
    return sorted(names)


def test_group_labels_every_port_once():
    layout = pdk.new_layout()
    group = iref_switches(layout)
    assert group.cell.name == "iref_switches"
    assert labels(layout, group.cell) == sorted(PORTS)
    gates = (db.Region(group.cell.begin_shapes_rec(pdk.layer(layout, "GatPoly")))
             & db.Region(group.cell.begin_shapes_rec(pdk.layer(layout, "Activ")))).merged()
    # 60 fingers and two dummies in each of the four rows
    assert gates.count() == 68


def test_trim_pins_run_in_order_along_the_bottom():
    layout = pdk.new_layout()
    group = iref_switches(layout)
    xs = [group.pins[f"trim[{index}]"].center().x for index in range(11)]
    assert xs == sorted(xs)
    bottom = group.cell.bbox().bottom
    assert all(group.pins[f"trim[{index}]"].bottom == bottom for index in range(11))


@pytest.mark.parametrize("old, new, message", [
    (r"(XMIN\[3\] .* w=)0\.5u", r"\g<1>0.2u", "minimum width"),
    (r"(XMIP\[0\] .* l=)0\.45u", r"\g<1>0.3u", "minimum length"),
    (r"(XMSD .* l=)1u", r"\g<1>0.44u", "minimum length"),
])
def test_unit_below_the_kit_minimum_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        iref_switches(pdk.new_layout(), source=netlist(tmp_path, old, new))


def test_width_that_fingers_cannot_split_fails(tmp_path):
    path = netlist(tmp_path, r"(XMS\[2\] .* ng=)4", r"\g<1>3")
    with pytest.raises(ValueError, match="split into 3 fingers"):
        iref_switches(pdk.new_layout(), source=path)


def test_unknown_device_name_fails(tmp_path):
    with pytest.raises(ValueError, match="XMQ is not a device"):
        unit(devices(), "XMQ")
    path = netlist(tmp_path, r"XMSE ", "XMSX ")
    with pytest.raises(ValueError, match="XMSE is not a device"):
        iref_switches(pdk.new_layout(), source=path)


@pytest.mark.parametrize("old, new, message", [
    (r"XMIN\[10\] [^\n]*\n", "", "cannot share columns"),
    (r"(XMS\[3\]) r4 (trimb\[3\]) r3", r"\1 r4 \2 r2", "does not start where"),
    (r"XMKN\[4\] [^\n]*\n", "", "cannot pair up"),
    (r"XMSU\[0\] sumid su vdd", "XMSU[0] sumid x vdd", "not one series stack on one gate"),
    (r"XMSU\[0\] sumid su vdd", "XMSU[0] vg su vdd", "not one series stack on one gate"),
])
def test_pattern_the_rows_cannot_take_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        iref_switches(pdk.new_layout(), source=netlist(tmp_path, old, new))
