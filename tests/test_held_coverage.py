import json
import math

import pytest

from mesabias import pdk
from mesabias.sizing import budget, core, held_coverage, trimmed, trimplan
from mesabias.sizing.devices import ROOT, corners, thermal_voltage
from mesabias.spice import Runner, SpiceError

FIGURES = json.loads((ROOT / "doc" / "sizing.json").read_text())
TYPICAL = corners()[0]


# choices that pick a least or greatest
def candidate(sigma, drop, mirror=0.2e-3, margins=(60, 60, 60), area=1000.0):
    return {"sigma": sigma, "drop": drop, "sigma_mirror": mirror, "areas": {"pair": area, "mirror": 0.0},
            "margins": dict(zip(("tt_27", "ss_-40", "ff_125"), margins))}


def test_sizing_takes_least_area_in_either_order():
    for first, second in (("a", "b"), ("b", "a")):
        table = {first: candidate(0.6e-3, 0.02, area=900), second: candidate(0.6e-3, 0.02, area=1100)}
        assert held_coverage.choose_sizing(table) == first


def test_sizing_budget_mirror_and_margin_just_past():
    # three sigma at 12 % of 20 mV is 2.4 mV, so sigma 0.7999 mV is just inside and 0.8001 mV just past
    table = {"small": candidate(0.8001e-3, 0.02, area=500), "large": candidate(0.7999e-3, 0.02, area=900)}
    assert held_coverage.choose_sizing(table) == "large"
    table["small"] = candidate(0.5e-3, 0.02, mirror=0.4001e-3, area=500)
    assert held_coverage.choose_sizing(table) == "large"
    table["small"] = candidate(0.5e-3, 0.02, margins=(60, 54.99, 60), area=500)
    assert held_coverage.choose_sizing(table) == "large"
    table["small"] = candidate(0.5e-3, 0.02, margins=(60, 55.0, 60), area=500)
    assert held_coverage.choose_sizing(table) == "small"
    with pytest.raises(ValueError, match="no candidate"):
        held_coverage.choose_sizing({"only": candidate(1e-3, 0.02)})


def test_cx_takes_the_smallest_that_holds_every_case():
    def row(*margins):
        return {case: {"phase_margin": value} for case, value in zip(("tt_27", "ss_-40", "ff_125"), margins)}
    table = {"0": row(40, 30, 50), "5": row(60, 56, 57), "2.5": row(58, 54.9, 57), "7.5": row(61, 58, 59)}
    assert held_coverage.choose_cx(table) == 5.0
    assert held_coverage.choose_cx(dict(reversed(list(table.items())))) == 5.0
    with pytest.raises(ValueError, match="no Cx"):
        held_coverage.choose_cx({"0": row(40, 30, 50)})


def test_nearest_and_flattest_in_either_order():
    assert trimmed.nearest({3: 99.0e-9, 4: 101.5e-9}) == 3
    assert trimmed.nearest({4: 101.5e-9, 3: 99.0e-9}) == 3
    assert trimmed.nearest({5: 101.0e-9, 6: 99.5e-9}) == 6
    assert trimmed.flattest({1: 120.0, 2: 110.0}) == 2
    assert trimmed.flattest({2: 110.0, 1: 120.0}) == 2
    assert trimmed.flattest({2: 110.0, 1: 110.0}) == 1
    with pytest.raises(SpiceError):
        trimmed.nearest({})
    with pytest.raises(SpiceError):
        trimmed.flattest({})


def test_trim_table_fails_on_garbled_dead_or_short_output():
    points = [(16, 1, 27)]
    good = "c 16 32 27 1.0e-07 1.12 1e-6 1e-20\nc 16 1 27 1.01e-07 1.12 -2e-6 -3e-20\n"
    fingerprint, table = trimmed.table_of(good, points, "log")
    assert fingerprint == pytest.approx(1e-7) and table[16, 1, 27][0] == pytest.approx(1.01e-7)
    with pytest.raises(SpiceError):
        trimmed.table_of(good.replace("1.01e-07", "1.01e-0x"), points, "log")
    with pytest.raises(SpiceError, match="live"):
        trimmed.table_of(good.replace("1.01e-07", "2e-12"), points, "log")
    with pytest.raises(SpiceError, match="held"):
        trimmed.table_of(good.replace("-2e-6", "-1.1e-3"), points, "log")
    with pytest.raises(SpiceError, match="held"):
        trimmed.table_of(good.replace(" 1e-6", " 1.1e-3"), points, "log")
    # the start-up stand-in just past its limit, in either sense, on the fingerprint and on a code
    with pytest.raises(SpiceError, match="start-up"):
        trimmed.table_of(good.replace("-3e-20", "-1.01e-12"), points, "log")
    with pytest.raises(SpiceError, match="start-up"):
        trimmed.table_of(good.replace(" 1e-20", " 1.01e-12"), points, "log")
    assert trimmed.table_of(good.replace(" 1e-20", " 0.99e-12"), points, "log")[0] == pytest.approx(1e-7)
    with pytest.raises(SpiceError):
        trimmed.table_of(good.splitlines()[0], points, "log")


# the budget against a hand calculation
def test_offset_sigma_by_hand():
    # pair 200/5 and 40/1 um: 6 mV um x sqrt(1/1000 + 1/40) / 1.25 = 0.77397 mV;
    # mirror 40/10 um at k 1: 20 /V x 5 mV um x sqrt(2/400) = 7.0711e-3, times VT
    sizing = core.Core(5.0, 1.0, 40.0, 40.0, 10.0, 16)
    result = budget.offset_sigma(sizing, 1.0, 6e-3, 5e-3, 1.25, 20.0)
    assert result.pair == pytest.approx(0.77397e-3, rel=1e-4)
    assert result.mirror == pytest.approx(thermal_voltage(27) * 7.0711e-3, rel=1e-4)
    assert result.total == pytest.approx(math.hypot(result.pair, result.mirror))


def test_agreement_and_spread_in_either_order_and_failures():
    assert budget.agreement(1.0, 2.0) == pytest.approx(2.0)
    assert budget.agreement(2.0, 1.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        budget.agreement(0.0, 1.0)
    assert budget.spread([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(ValueError):
        budget.spread([1.0])


def test_die_offsets_by_hand():
    offsets = held_coverage.die_offsets(0.7e-3, 1.3)
    assert offsets == pytest.approx({"nominal": 0.0, "plus": 2.73e-3, "minus": -2.73e-3})


# committed figures
def test_committed_quantisation_recomputed_and_against_the_limit():
    plans = FIGURES["plans"]
    r1, _ = trimplan.load(plans)
    for res, row in plans["quantisation"].items():
        resistor = trimplan.Resistor(FIGURES["resistors"][res]["ohm_per_square"], held_coverage.HEAD_OHM)
        error, _ = trimplan.r1_quantisation(r1, resistor, row["switch_ohm"], row["low"], row["high"])
        assert error == pytest.approx(row["error"], rel=1e-9), res
    trimplan.check_r1(plans["worst_quantisation"])


def test_committed_plan_spans_every_case():
    plans = FIGURES["plans"]
    r1, kplan = trimplan.load(plans)
    for res, row in plans["quantisation"].items():
        resistor = trimplan.Resistor(FIGURES["resistors"][res]["ohm_per_square"], held_coverage.HEAD_OHM)
        shortest = r1.ohm(2 ** r1.bits - 1, resistor, row["switch_ohm"])
        longest = r1.ohm(0, resistor, row["switch_ohm"])
        assert shortest < resistor.ohm(row["low"]) and resistor.ohm(row["high"]) < longest, res
    assert kplan.high >= plans["k_high_needed"]


def test_committed_k_of_every_code_against_the_plan():
    """The simulated k of each code against the k that the plan gives from its finger shares: a bit at twice or half its share would
    be off by at least one step, and the order must hold at each temperature."""
    plans = FIGURES["plans"]
    _, kplan = trimplan.load(plans)
    for case, dies in FIGURES["coverage"].items():
        for die, row in dies.items():
            ratios = row["k_ratios"]
            assert sorted(ratios, key=int) == [str(code) for code in range(2 ** kplan.bits)], (case, die)
            for code, temps in ratios.items():
                assert temps["27"] == pytest.approx(kplan.k(int(code)), abs=kplan.step / 4), (case, die, code)
            for temp in ("-40", "27", "125"):
                ks = [ratios[str(code)][temp] for code in range(2 ** kplan.bits)]
                assert all(low < high for low, high in zip(ks, ks[1:])), (case, die, temp)


# short form at the typical corner
@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return Runner(tmp_path_factory.mktemp("coverage"), pdk.spiceinit(), jobs=1)


def chosen_sizing():
    chosen = FIGURES["chosen"]
    return budget.mirror_core(chosen["l1"], chosen["l2"], chosen["aspect"], chosen["units"])


def test_budget_monte_carlo_against_prediction(runner):
    chosen = FIGURES["chosen"]
    drops = budget.monte_carlo(runner, "mc", TYPICAL, chosen_sizing(), chosen["k_typical"], chosen["rlen_typical"])
    simulated = budget.spread(drops)
    assert simulated == pytest.approx(chosen["sigma_simulated"], rel=1e-3)
    assert budget.agreement(chosen["sigma"], simulated) < 1.5


def test_trim_of_the_typical_die_against_committed_row(runner):
    r1, kplan = trimplan.load(FIGURES["plans"])
    result = trimmed.trim(runner, "tt_nominal", TYPICAL, chosen_sizing(), r1, kplan)
    committed = FIGURES["coverage"]["tt"]["nominal"]
    assert (result.k_code, result.r1_code) == (committed["k_code"], committed["r1_code"])
    assert result.current == pytest.approx(committed["current"], rel=1e-3)
    assert result.tc == pytest.approx(committed["tc"], abs=1.0)


def test_trim_of_monte_carlo_seed_1_against_committed_row(runner):
    r1, kplan = trimplan.load(FIGURES["plans"])
    result = trimmed.trim(runner, "mc_1", TYPICAL, chosen_sizing(), r1, kplan, seed=1)
    committed = FIGURES["trimmed_mc"]["1"]
    assert (result.k_code, result.r1_code) == (committed["k_code"], committed["r1_code"])
    assert result.tc == pytest.approx(committed["tc"], abs=1.0)
