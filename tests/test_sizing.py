import json
import math

import pytest

from mesabias import pdk
from mesabias.sizing import core, devices, equations, study
from mesabias.spice import Runner

FIGURES = json.loads((devices.ROOT / "doc" / "sizing.json").read_text())
TYPICAL = devices.corners()[0]
CARD = {"tc1": -2300e-6, "tc2": 2.1e-6}


# fits and equations against hand calculations
def test_fits_by_hand():
    # y = 3 - 2 x, and y = 1 + 0.5 x - 0.25 x^2 through four points
    assert devices.linear_fit([0, 1, 2], [3, 1, -1]) == pytest.approx((-2, 3))
    assert devices.quadratic_fit([-1, 0, 1, 2], [0.25, 1, 1.25, 1]) == pytest.approx((1, 0.5, -0.25))
    with pytest.raises(ValueError):
        devices.linear_fit([1], [2])
    with pytest.raises(ValueError):
        devices.quadratic_fit([1, 1, 2], [1, 2, 3])


def test_kopt_by_hand():
    # dVTH 25 mV, dK_T21 -70 uV/K, n 1.5, tc1 -2300 ppm/K:
    # (-57.5 + 70) uV/K / (1 + 0.0023 x 300.15) = 7.3949 uV/K, times q/(n kB) = 7736.3 /V gives 0.057210
    pair = equations.Pair(dvth=0.025, dkt21=-70e-6, slope_factor=1.5, tc1=-2300e-6, tc2=0)
    assert equations.kopt(pair) == pytest.approx(math.exp(0.057210), rel=1e-5)

    # a resistor with no coefficient needs a flat drop, so dK_T21 alone sets k, and its sign flips ln k
    flat = equations.Pair(dvth=0.025, dkt21=-70e-6, slope_factor=1.5, tc1=0, tc2=0)
    rising = equations.Pair(dvth=0.025, dkt21=70e-6, slope_factor=1.5, tc1=0, tc2=0)
    assert math.log(equations.kopt(flat)) == pytest.approx(-math.log(equations.kopt(rising)))
    assert equations.kopt(flat) > 1 > equations.kopt(rising)


def test_kopt_zeroes_the_slope_of_equation_7():
    pair = equations.Pair(dvth=0.025, dkt21=-70e-6, slope_factor=1.5, tc1=-2300e-6, tc2=0)
    k = equations.kopt(pair)
    slope = (equations.current(pair, k, 1.0, 27.01) - equations.current(pair, k, 1.0, 26.99)) / 0.02
    assert abs(slope / equations.current(pair, k, 1.0)) < 1e-7
    off = (equations.current(pair, k * 1.02, 1.0, 27.01) - equations.current(pair, k * 1.02, 1.0, 26.99)) / 0.02
    assert off / equations.current(pair, k * 1.02, 1.0) > 1e-5


def test_current_by_hand():
    # 25 mV + 1.5 x 25.864 mV x ln 1.1 = 28.698 mV over 200 kohm is 143.49 nA, divided by n for the body effect
    pair = equations.Pair(dvth=0.025, dkt21=0, slope_factor=1.5, tc1=0, tc2=0)
    assert equations.current(pair, 1.1, 200e3, body=False) == pytest.approx(143.49e-9, rel=1e-4)
    assert equations.current(pair, 1.1, 200e3) == pytest.approx(143.49e-9 / 1.5, rel=1e-4)


# choices that pick a least or greatest
def point(k, tc, drop=0.02):
    return {"k": k, "tc": tc, "drop": drop}


def test_baseline_prefers_lowest_worst_coefficient_in_either_order():
    for first, second in (("5_0.8", "10_0.8"), ("10_0.8", "5_0.8")):
        table = {"tt": {first: point(1.10, 100), second: point(1.10, 90)},
                 "ss": {first: point(1.15, 110), second: point(1.15, 120)}}
        assert study.choose_baseline(table) == first


def test_baseline_window_tie_and_none():
    table = {"tt": {"5_0.6": point(1.25, 80, 0.03), "5_0.8": point(1.12, 95, 0.020), "5_1": point(1.08, 92, 0.015)},
             "ss": {"5_0.6": point(1.31, 85, 0.03), "5_0.8": point(1.16, 97, 0.020), "5_1": point(1.10, 93, 0.015)}}
    assert study.choose_baseline(table) == "5_0.8"
    table["tt"]["5_1"] = point(1.08, 80, 0.015)
    table["ss"]["5_1"] = point(1.10, 85, 0.015)
    assert study.choose_baseline(table) == "5_1"
    table["ss"]["5_1"] = None
    assert study.choose_baseline(table) == "5_0.8"
    with pytest.raises(ValueError, match="window"):
        study.choose_baseline({"tt": {"5_0.6": point(1.3, 80)}})


def test_best_k_and_edges():
    sweep = [core.Point(k, tc, 1e-7, 140, 0.5) for k, tc in ((1.0, 300), (1.1, 90), (1.2, 120), (1.3, 400))]
    assert core.best(sweep).k == 1.1
    assert core.best(list(reversed(sweep))).k == 1.1
    assert core.best(sweep[1:]) is None
    assert core.best(sweep[:2]) is None


def test_kopt_ratio_in_both_orders():
    assert study.kopt_ratio({"kopt": 1.0, "k_sim": 1.2}) == pytest.approx(1.2)
    assert study.kopt_ratio({"kopt": 1.2, "k_sim": 1.0}) == pytest.approx(1.2)
    with pytest.raises(ValueError):
        study.kopt_ratio({"kopt": 1.0, "k_sim": None})


def test_committed_equation_7_current_at_every_corner():
    for corner, row in FIGURES["predictions"].items():
        assert abs(row["current_eq7"] / 100e-9 - 1) < study.CURRENT_ERROR, corner


# short form of the study at the typical corner
@pytest.fixture(scope="module")
def short(tmp_path_factory):
    runner = Runner(tmp_path_factory.mktemp("sizing"), pdk.spiceinit())
    l1, l2 = (float(part) for part in FIGURES["baseline"].split("_"))
    thresholds = study.threshold_figures(runner, [TYPICAL], lengths=sorted({l2, l1, study.LONG}))
    resistors = study.resistor_figures(runner, [TYPICAL])
    table = study.core_figures(runner, [TYPICAL], resistors, [(l1, l2)])
    return runner, thresholds, resistors, table


def test_short_study_matches_committed_figures(short):
    _, thresholds, resistors, table = short
    for name, value in thresholds["tt"].items():
        committed = FIGURES["thresholds"]["tt"][name]
        assert value["vth"] == pytest.approx(committed["vth"], abs=2e-5), name
        assert value["kt"] == pytest.approx(committed["kt"], abs=2e-7), name
        assert value["n"] == pytest.approx(committed["n"], abs=2e-3), name
    assert resistors["typ"] == pytest.approx(FIGURES["resistors"]["typ"], rel=1e-4)
    point = table["tt"][FIGURES["baseline"]]
    committed = FIGURES["core"]["tt"][FIGURES["baseline"]]
    assert point["k"] == committed["k"]
    assert point["tc"] == pytest.approx(committed["tc"], abs=0.5)


def test_short_bend_matches_committed_figures(short):
    _, thresholds, _, _ = short
    row = study.bend_figures([TYPICAL], thresholds, FIGURES["resistors"], FIGURES["predictions"],
                             FIGURES["baseline"])["tt"]
    committed = FIGURES["bend"]["tt"]
    for name in ("m1", "m2", "dvth"):
        assert row[name]["deviation"] == pytest.approx(committed[name]["deviation"], abs=1e-6), name
        assert row[name]["local_slope"] == pytest.approx(committed[name]["local_slope"], abs=1e-8), name
    assert row["kopt_local"] == pytest.approx(committed["kopt_local"], rel=1e-4)


def test_kopt_prediction_within_factor_of_typical_simulation(short):
    _, thresholds, resistors, table = short
    row = study.prediction_figures(thresholds, resistors, table, [TYPICAL], FIGURES["baseline"])["tt"]
    assert study.kopt_ratio(row) <= study.KOPT_FACTOR
    assert abs(row["current_eq7"] / 100e-9 - 1) < study.CURRENT_ERROR


def test_rhigh_against_model_card(short):
    _, _, resistors, _ = short
    assert resistors["typ"]["tc1"] == pytest.approx(CARD["tc1"], rel=0.05)
    assert resistors["typ"]["tc2"] == pytest.approx(CARD["tc2"], rel=0.1)


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_avt_against_two_device_monte_carlo(short, kind):
    runner = short[0]
    avt, _ = devices.mismatch(runner, TYPICAL, kind)
    assert avt == pytest.approx(FIGURES["mismatch"][kind]["avt"], rel=1e-4)
    width, length = devices.PAIR
    measured = devices.pair_sigma(runner, TYPICAL, kind)
    assert measured == pytest.approx(math.sqrt(2) * avt / math.sqrt(width * length), rel=0.25)
