import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mesabias.checks.ring import RingCheckError, check_ring, main
from mesabias.pdk import LAYERS

ROOT = Path(__file__).resolve().parents[1]
DBU = 0.001

ACTIV, GATPOLY, METAL1, PSD, NWELL = (LAYERS[name] for name in ("Activ", "GatPoly", "Metal1", "pSD", "NWell"))
MIM = LAYERS["MIM"]
RHIGH = [LAYERS[name] for name in ("PolyRes", "EXTBlock", "SalBlock", "pSD", "nSD")]

INSIDE = ((5, 5), (12, 7))


def ring_sides(left, bottom, right, top, width):
    return [
        db.DBox(left, bottom, right, bottom + width),
        db.DBox(left, top - width, right, top),
        db.DBox(left, bottom, left + width, top),
        db.DBox(right - width, bottom, right, top),
    ]


def with_gap(sides, cut=10.0):
    bottom = sides[0]
    return [
        db.DBox(bottom.left, bottom.bottom, cut, bottom.top),
        db.DBox(cut + DBU, bottom.bottom, bottom.right, bottom.top),
    ] + sides[1:]


def draw_device(layout, cell, x, y):
    cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(x, y, x + 2, y + 1))
    cell.shapes(layout.layer(*GATPOLY)).insert(db.DBox(x + 0.8, y - 0.3, x + 1.2, y + 1.3))


def draw_body(layout, cell, x, y):
    # rhigh body of 1 um by 2 um between two GatPoly heads
    for layer in RHIGH:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x, y, x + 1, y + 2))
    for bottom in (y - 0.4, y + 2):
        cell.shapes(layout.layer(*GATPOLY)).insert(db.DBox(x, bottom, x + 1, bottom + 0.4))


def draw_plate(layout, cell, x, y, size=3):
    cell.shapes(layout.layer(*MIM)).insert(db.DBox(x, y, x + size, y + size))


def gate_text(x, y):
    return f"({x + 0.8:.3f}, {y:.3f}; {x + 1.2:.3f}, {y + 1:.3f}) um"


def build(tmp_path, sides=None, devices=INSIDE, implant=PSD, layer_sides=None,
          ring_cell=True, name="mirror_n4", bodies=(), plates=()):
    sides = ring_sides(0, 0, 20, 14, 1.5) if sides is None else sides
    layer_sides = layer_sides or {}

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    ring = layout.create_cell("guard_ring_0") if ring_cell else top

    for layer in (ACTIV, implant, METAL1):
        if layer is None:
            continue
        for box in layer_sides.get(layer, sides):
            ring.shapes(layout.layer(*layer)).insert(box)
    if ring is not top:
        top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))

    for x, y in devices:
        draw_device(layout, top, x, y)
    for x, y in bodies:
        draw_body(layout, top, x, y)
    for plate in plates:
        draw_plate(layout, top, *plate)

    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def run_cli(*paths):
    command = [sys.executable, "-m", "mesabias.checks.ring", *map(str, paths)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


# closed rings

def test_closed_ptap_ring_passes(tmp_path):
    result = check_ring(build(tmp_path))
    assert result.ok, result.errors
    assert result.kind == "ptap"
    assert result.devices == 2
    assert result.errors == []


def test_closed_ntap_ring_passes(tmp_path):
    result = check_ring(build(tmp_path, implant=NWELL))
    assert result.ok, result.errors
    assert result.kind == "ntap"


def test_ring_from_two_rotated_cells_passes(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("mirror_n4")
    devices = layout.create_cell("nmos")
    for x, y in INSIDE:
        draw_device(layout, devices, x, y)
    top.insert(db.DCellInstArray(devices.cell_index(), db.DTrans()))

    # bottom and left side in each cell, the second turned 180 degrees
    corner = ring_sides(0, 0, 20, 14, 1.5)[0::2]
    placements = [db.DTrans(), db.DTrans(db.DTrans.R180, db.DVector(20, 14))]
    for index, placement in enumerate(placements):
        ring = layout.create_cell(f"guard_ring_{index}")
        for layer in (ACTIV, PSD, METAL1):
            for box in corner:
                ring.shapes(layout.layer(*layer)).insert(box)
        top.insert(db.DCellInstArray(ring.cell_index(), placement))
    path = tmp_path / "mirror_n4.gds"
    layout.write(str(path))

    result = check_ring(path)
    assert result.ok, result.errors
    assert result.devices == 2
    assert result.hole_area_um2 == pytest.approx(187.0, abs=1e-6)


# open rings

@pytest.mark.parametrize("layer, name", [(ACTIV, "Activ"), (PSD, "pSD"), (METAL1, "Metal1")])
def test_one_unit_gap_fails(tmp_path, layer, name):
    gapped = with_gap(ring_sides(0, 0, 20, 14, 1.5))
    result = check_ring(build(tmp_path, layer_sides={layer: gapped}))
    assert not result.ok
    assert result.errors == [f"open ring on {name} (no hole)"]


def test_missing_side_fails(tmp_path):
    result = check_ring(build(tmp_path, sides=ring_sides(0, 0, 20, 14, 1.5)[:3]))
    assert not result.ok
    assert "open ring on Activ (no hole)" in result.errors


@pytest.mark.parametrize("second", [ring_sides(3, 3, 17, 11, 1), ring_sides(30, 0, 50, 14, 1.5)],
                         ids=["concentric", "disjoint"])
def test_two_ring_polygons_fail(tmp_path, second):
    result = check_ring(build(tmp_path, sides=ring_sides(0, 0, 20, 14, 1.5) + second))
    assert not result.ok
    assert "open ring on Activ (2 polygons)" in result.errors


def test_ring_without_implant_fails(tmp_path):
    result = check_ring(build(tmp_path, implant=None))
    assert not result.ok
    assert result.kind is None


# devices

@pytest.mark.parametrize("devices, bad, reason", [
    (((5, 5), (25, 5)), (25, 5), "outside"),
    (((-8, 5), (12, 7)), (-8, 5), "outside"),
    (((5, 5), (17.5, 7)), (17.5, 7), "crosses"),
    (((0.5, 5), (12, 7)), (0.5, 5), "crosses"),
])
def test_device_not_inside_fails(tmp_path, devices, bad, reason):
    result = check_ring(build(tmp_path, devices=devices))
    assert not result.ok
    assert result.devices == 2
    assert len(result.errors) == 1
    assert reason in result.errors[0]
    assert gate_text(*bad) in result.errors[0]


def test_no_device_fails(tmp_path):
    result = check_ring(build(tmp_path, devices=()))
    assert not result.ok
    assert result.devices == 0
    assert result.errors == ["no device inside the ring (no MOS gate, rhigh body or MIM plate)"]


# passive devices

@pytest.mark.parametrize("bodies, plates, counts", [
    (((9, 3),), (), {"gate": 0, "rhigh": 1, "mim": 0}),
    ((), ((8, 8.5),), {"gate": 0, "rhigh": 0, "mim": 1}),
], ids=["rhigh", "mim"])
def test_ring_around_one_passive_device(tmp_path, bodies, plates, counts):
    result = check_ring(build(tmp_path, devices=(), bodies=bodies, plates=plates))
    assert result.ok, result.errors
    assert result.counts == counts

    result = check_ring(build(tmp_path, sides=ring_sides(0, 0, 20, 14, 1.5)[:3], devices=(), bodies=bodies,
                              plates=plates))
    assert not result.ok
    assert "open ring on Activ (no hole)" in result.errors


@pytest.mark.parametrize("bodies, plates, message", [
    (((25, 5),), (), "resistor body (25.000, 5.000; 26.000, 7.000) um lies outside the ring"),
    (((18, 5),), (), "resistor body (18.000, 5.000; 19.000, 7.000) um crosses the ring's inner edge"),
    ((), ((-5, 5),), "MIM plate (-5.000, 5.000; -2.000, 8.000) um lies outside the ring"),
    ((), ((1, 5),), "MIM plate (1.000, 5.000; 4.000, 8.000) um crosses the ring's inner edge"),
], ids=["body outside", "body across", "plate outside", "plate across"])
def test_passive_device_not_inside_fails(tmp_path, bodies, plates, message):
    result = check_ring(build(tmp_path, bodies=bodies, plates=plates))
    assert not result.ok
    assert result.devices == 3
    assert result.errors == [message]


@pytest.mark.parametrize("devices, bodies, plates, found", [
    (INSIDE, ((9, 3),), (), "2 gates, 1 resistor body, 0 MIM plates"),
    (INSIDE[:1], ((9, 3), (15.5, 3)), ((8, 8.5),), "1 gate, 2 resistor bodies, 1 MIM plate"),
    ((), ((9, 3),), ((2.5, 8.5), (8, 8.5)), "0 gates, 1 resistor body, 2 MIM plates"),
])
def test_summary_counts_each_kind(tmp_path, devices, bodies, plates, found):
    result = check_ring(build(tmp_path, devices=devices, bodies=bodies, plates=plates))
    assert result.ok, result.errors
    assert result.devices == len(devices) + len(bodies) + len(plates)
    assert result.summary() == f"ring mirror_n4: ptap closed, hole 187.000 um2, {found} inside"


def test_kinds_leave_a_plate_over_the_ring_alone(tmp_path):
    # a MIM over the whole ring and its gates, as in cap_over_row
    path = build(tmp_path, plates=((-1, -4, 22),))
    result = check_ring(path)
    assert result.errors == ["MIM plate (-1.000, -4.000; 21.000, 18.000) um crosses the ring's inner edge"]

    result = check_ring(path, kinds=("gate", "rhigh"))
    assert result.ok, result.errors
    assert result.summary() == "ring mirror_n4: ptap closed, hole 187.000 um2, 2 gates, 0 resistor bodies inside"
    assert run_cli("--kinds", "gate,rhigh", path).returncode == 0

    result = check_ring(build(tmp_path, devices=(), plates=((8, 8.5),)), kinds=("gate", "rhigh"))
    assert result.errors == ["no device inside the ring (no MOS gate or rhigh body)"]


def test_unknown_kind_fails(tmp_path):
    path = build(tmp_path)
    with pytest.raises(RingCheckError, match="no device kind nmos"):
        check_ring(path, kinds=("gate", "nmos"))
    with pytest.raises(SystemExit) as stop:
        main(["--kinds", "gate,nmos", str(path)])
    assert stop.value.code == 2


# hole area

def test_hole_area_hand_worked(tmp_path):
    # outer 20 x 14 um, 1.5 um wide: (20 - 3) x (14 - 3) = 17 x 11 = 187 um2
    result = check_ring(build(tmp_path, sides=ring_sides(0, 0, 20, 14, 1.5)))
    assert result.ok, result.errors
    assert result.hole_area_um2 == pytest.approx(187.0, abs=1e-6)


def test_hole_area_other_ring(tmp_path):
    # outer 30 x 10 um, 2 um wide: (30 - 4) x (10 - 4) = 26 x 6 = 156 um2
    result = check_ring(build(tmp_path, sides=ring_sides(0, 0, 30, 10, 2), devices=((5, 4),)))
    assert result.ok, result.errors
    assert result.hole_area_um2 == pytest.approx(156.0, abs=1e-6)


# unreadable input

def missing_file(tmp_path):
    return tmp_path / "absent.gds"


def garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(0).randbytes(4096))
    return path


def no_ring_cell(tmp_path):
    return build(tmp_path, ring_cell=False)


def two_top_cells(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    layout.create_cell("mirror_n4")
    layout.create_cell("mirror_n8")
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("make", [missing_file, garbled_file, no_ring_cell, two_top_cells])
def test_unreadable_input_raises(tmp_path, make):
    path = make(tmp_path)
    with pytest.raises(RingCheckError):
        check_ring(path)

    run = run_cli(path)
    assert run.returncode == 1
    assert "ERROR" in run.stdout


# command line

def test_cli_exit_codes(tmp_path):
    good = build(tmp_path, name="good")
    bad = build(tmp_path, sides=ring_sides(0, 0, 20, 14, 1.5)[:3], name="bad")

    run = run_cli(good)
    assert run.returncode == 0
    found = "2 gates, 0 resistor bodies, 0 MIM plates"
    assert run.stdout == f"ring good: ptap closed, hole 187.000 um2, {found} inside\n"

    run = run_cli(bad)
    assert run.returncode == 1
    assert run.stdout.startswith("ring bad: FAIL open ring on Activ (no hole)")

    assert run_cli(good, bad).returncode == 1


# cells of several rings

def build_two_rings(tmp_path, devices=INSIDE + ((35, 5),), open_second=False):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("iref_switches")
    second = ring_sides(30, 0, 45, 14, 1.5)
    for index, (sides, implant) in enumerate(((ring_sides(0, 0, 20, 14, 1.5), PSD), (second, NWELL))):
        ring = layout.create_cell(f"guard_ring_{index}")
        if open_second and index == 1:
            sides = sides[:3]
        for layer in (ACTIV, implant, METAL1):
            for box in sides:
                ring.shapes(layout.layer(*layer)).insert(box)
        top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    for x, y in devices:
        draw_device(layout, top, x, y)
    path = tmp_path / "iref_switches.gds"
    layout.write(str(path))
    return path


def test_each_ring_of_two_kinds_passes(tmp_path):
    result = check_ring(build_two_rings(tmp_path), each=True)
    assert result.ok, result.errors
    assert result.kind == "ptap+ntap"
    assert result.devices == 3
    # 17 x 11 and 12 x 11
    assert result.hole_area_um2 == pytest.approx(319.0, abs=1e-6)


def test_two_rings_fail_without_each(tmp_path):
    result = check_ring(build_two_rings(tmp_path))
    assert not result.ok
    assert "ring holds both pSD and NWell" in result.errors


def test_each_open_second_ring_fails(tmp_path):
    result = check_ring(build_two_rings(tmp_path, open_second=True), each=True)
    assert not result.ok
    assert result.errors == ["guard_ring_1: open ring on Activ (no hole)", "guard_ring_1: open ring on Metal1 (no hole)",
                             "guard_ring_1: open ring on NWell (no hole)",
                             "gate (35.800, 5.000; 36.200, 6.000) um lies outside the ring"]


@pytest.mark.parametrize("x, reason", [(24, "outside"), (42.5, "crosses")])
def test_each_device_between_rings_fails(tmp_path, x, reason):
    result = check_ring(build_two_rings(tmp_path, devices=INSIDE + ((x, 5),)), each=True)
    assert not result.ok
    assert len(result.errors) == 1
    assert reason in result.errors[0]


def test_cli_each(tmp_path):
    path = build_two_rings(tmp_path)
    assert run_cli(path).returncode == 1
    run = run_cli("--each", path)
    assert run.returncode == 0
    assert run.stdout.startswith("ring iref_switches: ptap+ntap closed")
