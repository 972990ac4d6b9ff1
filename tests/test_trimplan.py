import json

import pytest

from mesabias.sizing import trimplan
from mesabias.sizing.devices import ROOT
from mesabias.sizing.trimplan import KPlan, R1Plan, Resistor, TrimPlanError

FIGURES = json.loads((ROOT / "doc" / "sizing.json").read_text())
IDEAL = Resistor(1000.0, 0.0)


# hand-worked R1 plans
def test_hand_plan_codes():
    plan = R1Plan(fixed=100, unit=1.0)
    assert plan.units(0) == 163
    assert plan.units(63) == 100
    assert plan.units(0b000101) == 158
    assert plan.ohm(0b000101, Resistor(1000.0, 50.0), switch=20.0) == pytest.approx(158 * 1050 + 40)
    with pytest.raises(TrimPlanError):
        plan.units(64)


def test_hand_plan_worst_error():
    # codes give 100 to 163 kohm in 1 kohm steps, so the worst lies between 100k and 101k: 1/201
    error, where = trimplan.r1_quantisation(R1Plan(100, 1.0), IDEAL, 0.0, 100, 163)
    assert error == pytest.approx(1 / 201)
    assert where == pytest.approx(2 * 100e3 * 101e3 / 201e3)


def test_just_past_and_just_inside_the_limit():
    # the lowest step of 1 in 33 units gives 1/67 = 1.493 %, of 1 in 32 units 1/65 = 1.538 %
    inside, _ = trimplan.r1_quantisation(R1Plan(33, 1.0), IDEAL, 0.0, 33, 96)
    past, _ = trimplan.r1_quantisation(R1Plan(32, 1.0), IDEAL, 0.0, 32, 95)
    assert inside == pytest.approx(1 / 67)
    assert trimplan.check_r1(inside) == inside
    assert past == pytest.approx(1 / 65)
    with pytest.raises(TrimPlanError, match="past"):
        trimplan.check_r1(past)


def test_switches_widen_the_carry_steps():
    # code 31 holds five closed switches and code 32 one, so their gap grows from 1 to 1 + 4 x 0.5 units
    plan = R1Plan(200, 1.0)
    error, where = trimplan.r1_quantisation(plan, IDEAL, 500.0, 203, 263)
    low, high = plan.ohm(32, IDEAL, 500.0), plan.ohm(31, IDEAL, 500.0)
    assert high - low == pytest.approx(3000.0)
    assert error == pytest.approx((high - low) / (high + low))
    assert where == pytest.approx(2 * low * high / (low + high))


def test_worst_gap_in_either_order_and_range_ends():
    values = [100.0, 104.0, 105.0]
    for order in (values, list(reversed(values)), [104.0, 100.0, 105.0]):
        error, where = trimplan.quantisation(order, 100, 105)
        assert error == pytest.approx(4 / 204)
        assert where == pytest.approx(2 * 100 * 104 / 204)
    # a range that runs past the last value is worst at its end
    error, where = trimplan.quantisation(values, 100, 110)
    assert (error, where) == (pytest.approx(110 / 105 - 1), 110)
    error, where = trimplan.quantisation(values, 90, 101)
    assert (error, where) == (pytest.approx(1 - 90 / 100), 90)


def test_design_holds_the_range_with_guard():
    plan = trimplan.design_r1(90.0, 215.0)
    assert plan.fixed * plan.unit <= 90.0 * 0.98
    assert plan.units(0) * plan.unit >= 215.0 * 1.02
    assert plan.fixed == 42
    with pytest.raises(TrimPlanError):
        trimplan.design_r1(100.0, 90.0)
    with pytest.raises(TrimPlanError):
        trimplan.design_r1(1.0, 1000.0)


# k plan
def test_k_plan_by_hand():
    plan = trimplan.design_k(1.21, 16)
    assert plan.stacks == ((1, 8), (1, 4), (1, 2), (1, 1), (2, 1))
    assert plan.step == pytest.approx(1 / 128)
    assert plan.k(0) == 1
    assert plan.k(31) == pytest.approx(1 + 31 / 128)
    assert plan.k(0b10001) == pytest.approx(1 + 17 / 128)
    coarse = trimplan.design_k(1.3, 16)
    assert coarse.stacks == ((1, 4), (1, 2), (1, 1), (2, 1), (4, 1))
    with pytest.raises(TrimPlanError):
        plan.k(32)
    with pytest.raises(TrimPlanError):
        trimplan.design_k(0.9, 16)


def test_order_sigma_by_hand():
    # each bit: share x 25 /V x 7 mV um over the root of its area; 3.0936, 2.1875, 0.7734, 0.2734, 0.0967 e-3
    plan = KPlan(16, ((1, 8), (1, 4), (1, 2), (1, 1), (2, 1)))
    assert trimplan.order_sigma(plan, 25.0, 7e-3, 25.0) == pytest.approx(3.8779e-3, rel=1e-4)


def test_step_rise_in_either_order():
    points = [(1.0, 200.0), (1.1, 100.0), (1.2, 140.0)]
    assert trimplan.step_rise(points, 0.1) == pytest.approx(50.0)
    assert trimplan.step_rise(list(reversed(points)), 0.1) == pytest.approx(50.0)
    mirrored = [(1.0, 140.0), (1.1, 100.0), (1.2, 200.0)]
    assert trimplan.step_rise(mirrored, 0.1) == pytest.approx(50.0)
    with pytest.raises(TrimPlanError, match="end"):
        trimplan.step_rise([(1.0, 90.0), (1.1, 100.0), (1.2, 140.0)], 0.1)


# saved plans
def test_missing_or_garbled_plan_fails():
    good = trimplan.as_dict(R1Plan(42, 2.1), trimplan.design_k(1.21, 16))
    assert trimplan.load(good) == (R1Plan(42, 2.1), trimplan.design_k(1.21, 16))
    with pytest.raises(TrimPlanError):
        trimplan.load({})
    with pytest.raises(TrimPlanError):
        trimplan.load({**good, "r1": {"fixed": "many", "unit": 2.1, "bits": 6}})
    with pytest.raises(TrimPlanError):
        trimplan.load({**good, "k": {"fingers": 16, "stacks": [[1, 0]]}})
    with pytest.raises(TrimPlanError):
        trimplan.quantisation([], 1, 2)
