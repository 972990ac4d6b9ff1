import pytest

from mesabias import loop_probe, trim_report
from mesabias.benches import iref, loop
from mesabias.sizing import devices

NETLIST = devices.ROOT / "cells" / "iref" / "iref.spice"
CORNERS = {corner.name: corner for corner in devices.corners()}
CELL = """* a small cell
.subckt iref vdd vss iout
X1 y vg vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
"""


# the added capacitor
def test_capacitor_goes_inside_the_subcircuit():
    text = loop_probe.with_capacitor(CELL, "y", 150e-15)
    lines = text.splitlines()
    assert lines[lines.index(".ends") - 1] == "Cprobe y vss 1.5e-13"
    assert loop_probe.with_capacitor(CELL, "vg", 4e-13, "vdd").count("Cprobe vg vdd 4e-13") == 1
    assert loop_probe.with_capacitor(CELL, "y", 0) == CELL


@pytest.mark.parametrize("net, other, farads, message", [
    ("z", "vss", 1e-13, "no net z"),
    ("y", "nowhere", 1e-13, "no net nowhere"),
    ("y", "vss", -1e-15, "negative"),
])
def test_bad_capacitor_fails(net, other, farads, message):
    with pytest.raises(loop_probe.ProbeError, match=message):
        loop_probe.with_capacitor(CELL, net, farads, other)


def test_netlist_without_the_cell_fails():
    with pytest.raises(iref.BenchError, match="no subcircuit iref"):
        loop_probe.with_capacitor(CELL.replace(".subckt iref", ".subckt other"), "y", 1e-13)


def test_values_and_corners():
    assert loop_probe.farads("150f") == pytest.approx(150e-15)
    assert loop_probe.farads("0") == 0
    with pytest.raises(loop_probe.ProbeError):
        loop_probe.farads("15x")
    assert len(loop_probe.cases(["tt", "ff"])) == 8
    with pytest.raises(loop_probe.ProbeError, match="no corner xx"):
        loop_probe.cases(["tt", "xx"])


# the table takes the least margin of the two codes, in either order
def test_table_takes_the_least_code_in_either_order():
    case = (CORNERS["ff"], 125, 2.5)
    first = loop_probe.table([(case, {0.0: {0: 60.0, 2047: 58.3}})], [0.0])
    second = loop_probe.table([(case, {0.0: {0: 58.3, 2047: 60.0}})], [0.0])
    assert first == second and "58.30" in first and "60.00" not in first
    rows = [(case, {0.0: {0: 61.0, 2047: 59.0}}), ((CORNERS["tt"], -40, 3.6), {0.0: {0: 70.0, 2047: 57.5}})]
    assert loop_probe.table(rows, [0.0]).splitlines()[-1].split()[-1] == "57.50"
    assert loop_probe.table(rows[::-1], [0.0]).splitlines()[-1].split()[-1] == "57.50"


# second simulation: no capacitor gives the loop bench's own margin, and one on y takes margin off
def test_probe_against_the_bench(tmp_path):
    case = (CORNERS["ff"], 125, 2.5)
    found = loop_probe.probe(tmp_path / "probe", NETLIST, "y", [0.0, 400e-15], case)
    run = trim_report.make_run(tmp_path / "bench", case[0], NETLIST, 125, vdd=2.5)
    bench = {code: margin.phase_margin for code, (_, margin) in loop.measure(run).items()}
    assert found[0.0] == pytest.approx(bench, abs=1e-6)
    assert all(found[400e-15][code] < found[0.0][code] - 1.0 for code in bench)
