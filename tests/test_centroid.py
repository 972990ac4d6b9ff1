from fractions import Fraction

import klayout.db as db
import pytest

from mesabias import samples
from mesabias.checks import centroid
from mesabias.pdk import LAYERS


def box(cell, layout, name, left, bottom, right, top):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(left, bottom, right, top))


def pad(cell, layout, x, y, net):
    box(cell, layout, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, layout, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cell.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(db.DText(net, db.DTrans(x, y)))


def unit(cell, layout, x, y, nets, w=2.0, l=1.0):
    """A bare one-finger gate centred on (x, y) with labelled drain, gate and source contacts."""
    drain, gate, source = nets
    box(cell, layout, "Activ", x - l / 2 - 0.6, y - w / 2, x + l / 2 + 0.6, y + w / 2)
    box(cell, layout, "GatPoly", x - l / 2, y - w / 2 - 0.3, x + l / 2, y + w / 2 + 0.8)
    box(cell, layout, "ThickGateOx", x - l / 2 - 1, y - w / 2 - 1, x + l / 2 + 1, y + w / 2 + 1)
    pad(cell, layout, x - l / 2 - 0.3, y, drain)
    pad(cell, layout, x + l / 2 + 0.3, y, source)
    pad(cell, layout, x, y + w / 2 + 0.5, gate)


def write(tmp_path, units, name="pair", links=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for x, y, nets, *size in units:
        unit(cell, layout, x, y, nets, *size)
    for left, right, y in links:
        box(cell, layout, "Metal1", left, y - 0.1, right, y + 0.1)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


A = ("a", "g", "s")
B = ("b", "g", "s")
ABBA = [(0, 0, A), (4, 0, B), (8, 0, B), (12, 0, A)]


def test_symmetric_pair_passes(tmp_path):
    result = centroid.check(write(tmp_path, ABBA))
    assert result.ok and [group.units for group in result.groups] == [2, 2]
    assert "share one centroid" in result.summary()


def test_one_unit_one_grid_step_off_fails(tmp_path):
    moved = [(0, 0, A), (4, 0, B), (8.001, 0, B), (12, 0, A)]
    result = centroid.check(write(tmp_path, moved))
    assert not result.ok
    assert "FAIL centroids apart by up to 0.5 nm" in result.summary()


@pytest.mark.parametrize("first, second, worst", [(0.003, 0.001, "c"), (0.001, 0.003, "b")])
def test_worst_group_in_both_orders(tmp_path, first, second, worst):
    C = ("c", "g", "s")
    units = [(0, 0, A), (12, 0, A), (0, 4, A), (12, 4, A), (4, 0, B), (8 + second, 4, B), (4, 4, C),
             (8 + first, 0, C)]
    result = centroid.check(write(tmp_path, units))
    assert not result.ok
    assert result.worst[1].nets[0] == worst
    assert result.worst[0] == Fraction(3, 2)


def test_centroid_by_hand(tmp_path):
    # a at 0 um with twice the area of its unit at 10 um: (0 * 4 + 10 * 2) / 6 = 3.3333 um
    units = [(0, 0, A, 4.0, 1.0), (10, 0, A, 2.0, 1.0), (3, 0, B), (4, 0, B)]
    result = centroid.check(write(tmp_path, units))
    group = next(group for group in result.groups if group.nets[0] == "a")
    assert group.centroid[0] * result.dbu == pytest.approx(10 / 3, abs=1e-6)
    assert group.area == 4000 * 1000 + 2000 * 1000
    assert not result.ok


def test_series_stack_is_one_group(tmp_path):
    stack = [(0, 0, ("x", "k", "n1")), (4, 0, ("n1", "k", "n2")), (8, 0, ("n2", "k", "vss"))]
    # source pad of each unit to the drain pad of the next
    path = write(tmp_path, stack + [(4, 4, ("x", "v", "vss"))], links=[(0.8, 3.2, 0), (4.8, 7.2, 0)])
    # the inner nets carry labels here, so unlabel them by a second layout without those texts
    layout = db.Layout()
    layout.read(path)
    texts = layout.top_cells()[0].shapes(layout.layer(*LAYERS["Metal1.text"]))
    for shape in list(texts.each()):
        if shape.text.string.startswith("n"):
            texts.erase(shape)
    layout.write(path)
    result = centroid.check(path)
    assert sorted(group.units for group in result.groups) == [1, 3]
    assert {group.centroid[0] for group in result.groups} == {4000}
    assert result.worst[0] == 4000


def test_dummies_and_a_single_group(tmp_path):
    result = centroid.check(write(tmp_path, [(0, 0, A), (4, 0, ("s", "s", "s"))]))
    assert len(result.groups) == 1 and not result.ok
    assert "a ratio needs two or more" in result.summary()


def test_missing_or_unreadable_layout_fails(tmp_path):
    with pytest.raises(centroid.CentroidError, match="no such file"):
        centroid.check(str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(centroid.CentroidError, match="cannot read"):
        centroid.check(str(garbled))


def test_command_fails_on_a_garbled_file(tmp_path, capsys, monkeypatch):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    monkeypatch.setattr("sys.argv", ["centroid", str(garbled)])
    assert centroid.main() == 1
    assert f"centroid {garbled}: FAIL cannot read" in capsys.readouterr().out


def test_command_fails_on_a_missing_file(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["centroid", write(tmp_path, ABBA), str(tmp_path / "none.gds")])
    assert centroid.main() == 1
    printed = capsys.readouterr().out
    assert "share one centroid" in printed and "FAIL no such file" in printed


@pytest.mark.parametrize("name", ["pair_ota", "pair_core"])
def test_sample_pairs_share_a_centroid(tmp_path, name):
    result = centroid.check(str(samples.write(name, tmp_path)))
    assert result.ok, result.summary()


def test_load_on_an_unlabelled_drain_stays_apart_from_the_pair(tmp_path):
    # the pair's drain net a carries no label and is also the gate and drain of a diode load
    units = [(0, 0, ("a", "x", "t")), (4, 0, ("b", "y", "t")), (8, 0, ("b", "y", "t")), (12, 0, ("a", "x", "t")),
             (0, 6, ("a", "a", "vdd"))]
    path = write(tmp_path, units)
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cells()[0]
    texts = top.shapes(layout.layer(*LAYERS["Metal1.text"]))
    for shape in list(texts.each()):
        if shape.text.string == "a":
            texts.erase(shape)
    box(top, layout, "Metal1", -0.9, -3.1, -0.7, 7.6)
    box(top, layout, "Metal1", 11.1, -3.1, 11.3, 0)
    box(top, layout, "Metal1", -0.9, -3.1, 11.3, -2.9)
    box(top, layout, "Metal1", -0.9, 7.4, 0.1, 7.6)
    layout.write(path)
    result = centroid.check(path, selectors=["x+t", "y+t"])
    assert [group.units for group in result.groups] == [2, 2]
    assert result.ok


@pytest.mark.parametrize("selectors, message", [
    (["g"], "names 2 device groups"),
    (["nothing"], "names 0 device groups"),
    (["a+", "b"], "garbled"),
    (["a", "a+g"], "another selector"),
])
def test_selectors_must_name_one_group_each(tmp_path, selectors, message):
    with pytest.raises(centroid.CentroidError, match=message):
        centroid.check(write(tmp_path, ABBA), selectors=selectors)


@pytest.mark.parametrize("first, second", [("a", "c"), ("c", "a")])
def test_selected_groups_alone_are_held(tmp_path, first, second):
    # c sits off the centroid of a and b, which share one
    units = ABBA + [(20, 0, ("c", "g", "s"))]
    assert not centroid.check(write(tmp_path, units)).ok
    held = centroid.check(write(tmp_path, units), selectors=["a", "b"])
    assert held.ok and len(held.groups) == 2
    apart = centroid.check(write(tmp_path, units), selectors=[first, second])
    assert not apart.ok and apart.worst[0] == 14000


def test_command_takes_selectors(tmp_path, capsys, monkeypatch):
    units = ABBA + [(20, 0, ("c", "g", "s"))]
    monkeypatch.setattr("sys.argv", ["centroid", "--groups", "a,b", write(tmp_path, units)])
    assert centroid.main() == 0
    monkeypatch.setattr("sys.argv", ["centroid", "--groups", "a,zz", write(tmp_path, units)])
    assert centroid.main() == 1
    assert "FAIL selector zz names 0" in capsys.readouterr().out


def nested(tmp_path, units):
    """The units in a subcell, placed once in a top cell of their own."""
    layout = db.Layout()
    layout.dbu = 0.001
    inner = layout.create_cell("group")
    for x, y, nets, *size in units:
        unit(inner, layout, x, y, nets, *size)
    top = layout.create_cell("block")
    top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(30, 40))))
    path = tmp_path / "block.gds"
    layout.write(str(path))
    return str(path)


def test_flat_names_the_nets_of_a_subcell(tmp_path):
    path = nested(tmp_path, ABBA)
    with pytest.raises(centroid.CentroidError, match="names 0 device groups"):
        centroid.check(path, selectors=["a", "b"])
    result = centroid.check(path, selectors=["a", "b"], flat=True)
    assert result.ok and [group.units for group in result.groups] == [2, 2]
    assert result.groups[0].centroid == (36000, 40000)


def test_flat_still_finds_a_subcell_apart(tmp_path):
    units = [(0, 0, A), (4, 0, B), (8, 0, A), (12, 0, B)]
    result = centroid.check(nested(tmp_path, units), selectors=["a", "b"], flat=True)
    assert not result.ok and result.worst[0] == 4000


def test_kind_picks_one_of_two_groups_on_the_same_nets(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    for x, y, nets in ABBA:
        unit(cell, layout, x, y, nets)
    # a plate on the nets of a, far from the pair
    box(cell, layout, "MIM", 40, 0, 44, 4)
    box(cell, layout, "Metal5", 39, -1, 45, 5)
    cell.shapes(layout.layer(*LAYERS["Metal5.text"])).insert(db.DText("a", db.DTrans(39.5, -0.5)))
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    with pytest.raises(centroid.CentroidError, match="names 2 device groups"):
        centroid.check(path, selectors=["a", "b"])
    with pytest.raises(centroid.CentroidError, match="garbled"):
        centroid.check(path, selectors=["bad:a", "b"])
    result = centroid.check(path, selectors=["mos:a", "mos:b"])
    assert result.ok and {group.kind for group in result.groups} == {"mos"}
