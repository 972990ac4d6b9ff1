import json

import pytest

from mesabias import pdk, trim, trim_report
from mesabias.benches import die, iref
from mesabias.measure import box_tc_ppm, line_pct_per_v
from mesabias.spice import Runner, values
from mesabias.sizing import study
from test_iref import CORNERS, OP, ROOT, SIZING, make_run


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return make_run(tmp_path_factory.mktemp("trim_tt"), CORNERS["tt"], 3.3, 27)


def test_code_map_rises_in_order(tmp_path):
    found = trim_report.code_map(tmp_path, 2)
    assert found["out_of_order"] == []
    committed = json.loads((ROOT / "doc" / "iref_trim.json").read_text())["map"]
    assert found["lowest"] == pytest.approx(committed["lowest"], rel=1e-5)
    assert found["highest"] == pytest.approx(committed["highest"], rel=1e-5)


# second simulations of the bench figures, by batch runs of fresh operating points
TEMPS = (-40, -20, 0, 27, 50, 75, 100, 125)
SUPPLIES = (2.5, 3.3, 3.6)


def batch(run, name, code, vdd, control):
    lines = [f"* iref check, code {code}", f".include {run.header}", f".include {run.netlist}",
             *iref.cell_lines(vdd, code), iref.nodeset(vdd), die.OPTIONS, ".control", *control, ".endc", ".end"]
    runner = Runner(run.folder / "checks", pdk.spiceinit(), jobs=1)
    return runner.run(name, "\n".join(lines) + "\n"), runner.folder(name)


def point(run, name, code, vdd=3.3, temp=27):
    lines = [f"option temp = {temp:g}", "op", "let iout = i(vload)", "let idd = -i(vdd) - i(vload)",
             "let m1 = @n.xdut.xm1.nsg13_hv_pmos[ids]", "let m2 = @n.xdut.xm2.nsg13_hv_pmos[ids]",
             "let tail = @n.xdut.xmt.nsg13_hv_nmos[ids]", "print iout idd m1 m2 tail"]
    log, where = batch(run, name, code, vdd, lines)
    return values(log, ["iout", "idd", "m1", "m2", "tail"], where)


@pytest.fixture(scope="module")
def session_figures(typical):
    with die.session(typical, name="figures") as opened:
        chip = die.Die(opened, 3.3)
        return {"current": chip.current(iref.POWER_ON), "sweep": chip.sweep(iref.POWER_ON, fine=True),
                "supply": chip.supply(iref.POWER_ON, 27)}


def test_current_against_a_batch_operating_point(typical, session_figures):
    found = point(typical, "op", iref.POWER_ON)
    assert session_figures["current"] == pytest.approx(found["iout"], rel=1e-4)
    assert session_figures["current"] == pytest.approx(OP["tt"]["iout"], rel=1e-3)


def test_box_coefficient_against_operating_points_at_eight_temperatures(typical, session_figures):
    sweep = dict(session_figures["sweep"])
    points = [(temp, point(typical, f"op_{temp}", iref.POWER_ON, temp=temp)["iout"]) for temp in TEMPS]
    for temp, current in points:
        assert sweep[temp] == pytest.approx(current, rel=1e-4), temp
    fine, coarse = box_tc_ppm(session_figures["sweep"]), box_tc_ppm(points)
    assert coarse <= fine + 0.1
    assert fine == pytest.approx(coarse, abs=2.0)


def test_line_and_supply_current_against_operating_points(typical, session_figures):
    sweep = {vdd: (current, supply) for vdd, current, supply in session_figures["supply"]}
    found = {vdd: point(typical, f"op_{vdd:g}V", iref.POWER_ON, vdd=vdd) for vdd in SUPPLIES}
    for vdd, row in found.items():
        assert sweep[vdd][0] == pytest.approx(row["iout"], rel=1e-4), vdd
        assert sweep[vdd][1] == pytest.approx(row["idd"], rel=1e-4), vdd
    line = line_pct_per_v([(vdd, current) for vdd, (current, _) in sweep.items()])
    assert line == pytest.approx(line_pct_per_v([(vdd, row["iout"]) for vdd, row in found.items()]), rel=0.05)

    # the supply current by hand: M1 carries k I, M2 carries I and the OTA twice its tail
    typical_point = found[3.3]
    by_hand = abs(typical_point["m1"]) + abs(typical_point["m2"]) + 2 * abs(typical_point["tail"])
    assert sweep[3.3][1] == pytest.approx(by_hand, rel=0.03)


# coverage table and (S3/S4)opt on the schematic
TRIM = json.loads((ROOT / "doc" / "iref_trim.json").read_text())


@pytest.mark.parametrize("error, tc, expected", [
    (0.0149, 169.9, True), (-0.0149, 169.9, True), (0.0151, 100.0, False), (-0.0151, 100.0, False),
    (0.0, 170.1, False),
])
def test_coverage_targets(error, tc, expected):
    assert trim_report.met(error, tc) is expected


def test_factor_in_both_orders():
    assert trim_report.factor(1.5, 1.0) == trim_report.factor(1.0, 1.5) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        trim_report.factor(0.0, 1.0)


def test_kopt_prediction_on_the_drawn_core(tmp_path):
    scan = trim_report.kopt(tmp_path, SIZING["predictions"]["tt"]["kopt"])
    assert scan["met"] and scan["factor"] <= study.KOPT_FACTOR
    committed = TRIM["kopt"]
    assert (scan["k_code"], scan["r1_code"]) == (committed["k_code"], committed["r1_code"])
    assert scan["k"] == pytest.approx(committed["k"], rel=1e-4)
    # the scan's best lies where the box coefficient turns, with its neighbours both higher
    best = scan["k_code"]
    assert scan["coefficients"][best - 1] > scan["coefficients"][best] < scan["coefficients"][best + 1]


def test_typical_case_of_the_coverage_table_again(tmp_path):
    tt = {corner.name: corner for corner in trim_report.conditions()}["tt"]
    row = trim_report.trim_case(tmp_path, tt, "nominal", 0.0)
    committed = TRIM["coverage"]["tt"]["nominal"]
    assert row["code"] == committed["code"] and row["met"]
    assert row["current"] == pytest.approx(committed["current"], rel=1e-5)
    assert row["tc"] == pytest.approx(committed["tc"], abs=0.05)


def test_steps_pick_the_smallest_and_largest_in_both_orders():
    assert trim_report.steps({0: 1.0, 1: 1.1, 2: 1.2, 3: 1.25}, (0, 2), (1, 3)) == (
        (pytest.approx(0.25 / 6, rel=1e-9), 2), (pytest.approx(0.1), 0))
    assert trim_report.steps({0: 1.2, 1: 1.25, 2: 1.0, 3: 1.1}, (0, 2), (1, 3)) == (
        (pytest.approx(0.25 / 6, rel=1e-9), 0), (pytest.approx(0.1), 2))
