import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mesabias import pdk
from mesabias.checks import antenna
from mesabias.pdk import rectangle

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GATE_W, GATE_L = 0.3, 0.45
WIRE_W = 0.3


def case(name):
    return CASES / f"antenna_{name}.lyrdb"


def draw_gate(path, wire):
    """A minimum nmosHV gate whose poly is taken out to a contact and a Metal1 wire of the given length."""
    layout = pdk.new_layout()
    top = layout.create_cell("gate")
    unit = pdk.pcell(layout, "nmosHV", w=f"{GATE_W}u", l=f"{GATE_L}u", ng=1)
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
    poly = unit.dbbox_per_layer(pdk.layer(layout, "GatPoly"))
    middle = (poly.left + poly.right) / 2

    rectangle(top, layout, "GatPoly", poly.left, poly.top, poly.right, poly.top + 0.52)
    rectangle(top, layout, "Cont", middle - 0.08, poly.top + 0.22, middle + 0.08, poly.top + 0.38)
    rectangle(top, layout, "Metal1", middle - WIRE_W / 2, poly.top + 0.17, middle + WIRE_W / 2,
              poly.top + 0.17 + wire)
    layout.write(str(path))
    return path


def fake_klayout(folder, report=None, sleep=0):
    """A stand-in for klayout that copies a case report to where the deck would write, or writes nothing."""
    script = folder / "klayout"
    copy = f"shutil.copy({str(report)!r}, target)" if report else "pass"
    script.write_text(f"#!{sys.executable}\nimport shutil, sys, time\n"
                      "target = [arg[7:] for arg in sys.argv if arg.startswith('report=')][0]\n"
                      f"time.sleep({sleep})\n{copy}\n")
    script.chmod(0o755)
    return str(script)


# report reading

def test_clean_report_passes():
    report = antenna.read_report(case("clean"))
    assert report.ok
    assert report.top == "unit"
    assert len(report.rules) == 9
    assert report.lines()[-1].startswith("antenna unit: clean, 9 antenna rules")


def test_one_marker_fails():
    report = antenna.read_report(case("one"))
    assert not report.ok
    assert report.violated == ["Ant.b_Metal1"]
    first, verdict = report.lines()
    assert first == "antenna unit: Ant.b_Metal1 1 marker, first at (0.340, 0.000; 0.790, 0.300) um"
    assert verdict.startswith("antenna unit: FAIL 1 of 9 rules violated, 1 marker (report ")


@pytest.mark.parametrize("name, counts", [
    ("two_rules", {"Ant.a": 1, "Ant.c": 3}),
    ("two_rules_swapped", {"Ant.a": 3, "Ant.c": 1}),
])
def test_each_rule_keeps_its_own_count(name, counts):
    report = antenna.read_report(case(name))
    assert {rule: len(report.markers[rule]) for rule in report.violated} == counts
    lines = report.lines()
    assert lines[0].startswith(f"antenna unit: Ant.a {counts['Ant.a']} marker")
    assert lines[1].startswith(f"antenna unit: Ant.c {counts['Ant.c']} marker")
    assert "FAIL 2 of 9 rules violated, 4 markers" in lines[2]


def test_first_marker_is_given_in_top_cell_coordinates():
    report = antenna.read_report(case("subcell"))
    assert report.markers["Ant.b_Metal1"] == ["at (9.700, 20.340; 10.000, 20.790) um (in gate)"]


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no report"):
        antenna.read_report(tmp_path / "absent.lyrdb")


@pytest.mark.parametrize("name, message", [
    ("garbled", "garbled report"),
    ("bad_value", "garbled marker value"),
    ("stray_rule", "Ant.z .* belongs to no rule"),
    ("no_rules", "names no antenna rule"),
    ("partial", "lacks the antenna rules Ant.d, Ant.e, Ant.f, Ant.g, Ant.h, Ant.i"),
])
def test_unreadable_report_fails(name, message):
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.read_report(case(name))


def test_other_file_is_no_report(tmp_path):
    path = tmp_path / "other.lyrdb"
    path.write_text('<?xml version="1.0"?>\n<netlist/>\n')
    with pytest.raises(antenna.AntennaError, match="not a report database"):
        antenna.read_report(path)


# runs that cannot happen

def test_missing_gds_fails(tmp_path, capsys):
    assert antenna.main([str(tmp_path / "absent.gds"), "--runs", str(tmp_path)]) == 1
    assert "ERROR no such file" in capsys.readouterr().out


def test_several_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(antenna.AntennaError, match="2 top cells"):
        antenna.check(tmp_path / "two.gds", runs=tmp_path)


def test_missing_klayout_fails(tmp_path):
    gds = draw_gate(tmp_path / "gate.gds", 1.0)
    with pytest.raises(antenna.AntennaError, match="cannot be run"):
        antenna.check(gds, runs=tmp_path, klayout=str(tmp_path / "noklayout"))


def test_unknown_kit_fails(tmp_path):
    gds = draw_gate(tmp_path / "gate.gds", 1.0)
    with pytest.raises(antenna.AntennaError, match="nokit"):
        antenna.check(gds, runs=tmp_path, kit="nokit")


def test_failing_deck_fails(tmp_path):
    gds = draw_gate(tmp_path / "gate.gds", 1.0)
    with pytest.raises(antenna.AntennaError, match="exited with status 1"):
        antenna.check(gds, runs=tmp_path, klayout=shutil.which("false"))


def test_slow_deck_fails(tmp_path):
    gds = draw_gate(tmp_path / "gate.gds", 1.0)
    with pytest.raises(antenna.AntennaError, match="longer than 0.5 s"):
        antenna.check(gds, runs=tmp_path, klayout=fake_klayout(tmp_path, case("clean"), sleep=5), timeout=0.5)


def test_deck_without_report_fails(tmp_path):
    gds = draw_gate(tmp_path / "gate.gds", 1.0)
    with pytest.raises(antenna.AntennaError, match="no report"):
        antenna.check(gds, runs=tmp_path, klayout=fake_klayout(tmp_path))


def test_report_of_another_cell_fails(tmp_path):
    gds = draw_gate(tmp_path / "gate.gds", 1.0)
    with pytest.raises(antenna.AntennaError, match="of cell unit, not gate"):
        antenna.check(gds, runs=tmp_path, klayout=fake_klayout(tmp_path, case("clean")))


def test_each_run_has_its_own_folder(tmp_path):
    gds = draw_gate(tmp_path / "gate.gds", 1.0)
    klayout = fake_klayout(tmp_path, case("clean"))
    runs = tmp_path / "runs"
    first, _ = antenna.run_deck(gds, runs=runs, klayout=klayout)
    second, _ = antenna.run_deck(gds, runs=runs, klayout=klayout)
    assert Path(first).parent != Path(second).parent
    assert len(list(runs.iterdir())) == 2


# the kit's deck

def test_kit_deck_flags_long_wire_on_small_gate(tmp_path, capsys):
    limit = pdk.rule("Ant.b")
    long_wire = 2 * limit * GATE_W * GATE_L / WIRE_W

    gds = draw_gate(tmp_path / "long.gds", long_wire)
    assert antenna.main([str(gds), "--runs", str(tmp_path / "runs")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("antenna gate: Ant.b_Metal1 1 marker, first at (0.340, 0.000; 0.790, 0.300) um")
    assert "FAIL" in lines[-1]

    gds = draw_gate(tmp_path / "short.gds", 1.0)
    assert antenna.main([str(gds), "--runs", str(tmp_path / "runs")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("antenna gate: clean")
