import json
import math

import pytest

from mesabias.sizing import devices, equations, study

FIGURES = json.loads((devices.ROOT / "doc" / "sizing.json").read_text())
TYPICAL = devices.corners()[0]


# fits of a bent curve against hand calculations
def test_bend_of_a_parabola_by_hand():
    # 0.5 V - 1.8 mV/K u - 2 uV/K^2 u^2 at u = -40, -20, 0, 20, 40 K: the square term is -3.2, -0.8, 0, -0.8,
    # -3.2 mV with a mean of -1.6 mV and no slope, so the line keeps -1.8 mV/K and the points lie
    # -1.6, +0.8, +1.6, +0.8 and -1.6 mV off it
    temps = [-13, 7, 27, 47, 67]
    values = [0.5 - 1.8e-3 * (temp - 27) - 2e-6 * (temp - 27) ** 2 for temp in temps]
    bend = devices.bend(temps, values)
    expected = [-1.6e-3, 0.8e-3, 1.6e-3, 0.8e-3, -1.6e-3]
    assert [bend.deviations[temp] for temp in temps] == pytest.approx(expected, abs=1e-9)
    assert bend.line_slope == pytest.approx(-1.8e-3, rel=1e-9)
    assert bend.local_slope == pytest.approx(-1.8e-3, rel=1e-9)
    assert bend.curvature == pytest.approx(-2e-6, rel=1e-6)


def test_tangent_apart_from_the_line_by_hand():
    # u^2 over u = 0, 20, 40 K is 0, 400, 1600 K^2: the line through them rises by 40 K per K, while the
    # tangent at u = 0 is flat, so 2 uV/K^2 of bend gives a line slope of 80 uV/K and a tangent of 0
    values = [2e-6 * u ** 2 for u in (0, 20, 40)]
    bend = devices.bend([27, 47, 67], values)
    assert bend.line_slope == pytest.approx(80e-6, rel=1e-9)
    assert bend.local_slope == pytest.approx(0, abs=1e-12)
    assert bend.curvature == pytest.approx(2e-6, rel=1e-9)


def test_straight_line_does_not_bend():
    bend = devices.bend(devices.TEMPS, [0.7 - 1.75e-3 * temp for temp in devices.TEMPS])
    assert max(abs(value) for value in bend.deviations.values()) < 1e-12
    assert bend.local_slope == pytest.approx(-1.75e-3, rel=1e-9)
    assert bend.curvature == pytest.approx(0, abs=1e-12)


def test_bend_rejects_garbled_curves():
    with pytest.raises(ValueError):
        devices.bend([-40, 27, 125], [0.6, 0.5])
    with pytest.raises(ValueError):
        devices.bend([-40, 27, 125], [0.6, math.nan, 0.4])
    with pytest.raises(ValueError):
        devices.bend([-40, 27, 125], [0.6, "0.5 V", 0.4])
    with pytest.raises(ValueError):
        devices.bend([-40, 125], [0.6, 0.4])
    device = devices.Device("pmos", 5.0, devices.VDS_LOOP)
    with pytest.raises(KeyError):
        devices.curve({(device, -40): [0, 0.6, 0], (device, 27): [0, 0.5, 0]}, device, [-40, 27, 125])


def test_largest_deviation_in_both_orders():
    for pair in (((-40, -3e-3), (125, 2e-3)), ((125, 2e-3), (-40, -3e-3))):
        assert devices.largest(dict(pair)) == -3e-3
    for pair in (((-40, 3e-3), (125, -2e-3)), ((125, -2e-3), (-40, 3e-3))):
        assert devices.largest(dict(pair)) == 3e-3
    with pytest.raises(ValueError):
        devices.largest({})


# the gap between equation 12 and simulation
def test_gap_share_by_hand():
    simulated, linear = 1.12, 1.04
    halfway = math.sqrt(simulated * linear)
    assert study.gap_share(simulated, linear, halfway) == pytest.approx(0.5)
    assert study.gap_share(simulated, linear, linear) == pytest.approx(0)
    assert study.gap_share(simulated, linear, simulated) == pytest.approx(1)
    assert study.gap_share(simulated, linear, linear ** 2 / simulated) == pytest.approx(-1)
    assert study.gap_share(simulated, linear, simulated ** 2 / linear) == pytest.approx(2)
    with pytest.raises(ValueError):
        study.gap_share(None, linear, halfway)
    with pytest.raises(ValueError):
        study.gap_share(simulated, simulated, halfway)


def test_bent_pair_by_hand():
    pair = equations.Pair(dvth=0.025, dkt21=-70e-6, slope_factor=1.5, tc1=-2300e-6, tc2=0, curvature=-5e-9)
    assert pair.dvth_at(127) == pytest.approx(0.025 - 7e-3 - 5e-5)
    assert pair.dvth_at(-73) == pytest.approx(0.025 + 7e-3 - 5e-5)

    # the bend has no slope at 27 C, so the k of equation 12 still zeroes the slope of equation 7 there
    k = equations.kopt(pair)
    assert k == pytest.approx(math.exp(0.057210), rel=1e-5)
    slope = (equations.current(pair, k, 1.0, 27.01) - equations.current(pair, k, 1.0, 26.99)) / 0.02
    assert abs(slope / equations.current(pair, k, 1.0)) < 1e-7


# the study step on synthetic curves
def long_curve(u):
    return 0.600 - 1.800e-3 * u - 1.900e-6 * u ** 2


def short_curve(u):
    return 0.575 - 1.730e-3 * u - 1.895e-6 * u ** 2


def synthetic_inputs():
    thresholds = {}
    for length, curve in ((5.0, long_curve), (0.8, short_curve)):
        values = [curve(temp - 27) for temp in devices.TEMPS]
        slope, _ = devices.linear_fit(list(devices.TEMPS), values)
        thresholds[study.key("pmos", length, devices.VDS_LOOP)] = {"vth": curve(0), "kt": -slope, "n": 1.5,
                                                                    "curve": values}
    resistors = {"typ": {"tc1": -2300e-6, "tc2": 0.0}}
    predictions = {"tt": {"kopt": 1.04, "k_sim": 1.12}}
    return {"tt": thresholds}, resistors, predictions


def test_bend_figures_by_hand():
    # dVTH is 25 mV - 70 uV/K u - 5 nV/K^2 u^2, so the tangent is the pair of the hand check of equation 12
    thresholds, resistors, predictions = synthetic_inputs()
    row = study.bend_figures([TYPICAL], thresholds, resistors, predictions, "5_0.8")["tt"]
    assert row["dvth"]["local_slope"] == pytest.approx(-70e-6, rel=1e-6)
    assert row["dvth"]["curvature"] == pytest.approx(-5e-9, rel=1e-4)
    assert row["m1"]["curvature"] == pytest.approx(-1.9e-6, rel=1e-6)
    assert row["kopt_local"] == pytest.approx(math.exp(0.057210), rel=1e-5)
    assert row["factor_local"] == pytest.approx(1.12 / math.exp(0.057210), rel=1e-5)
    assert row["share"] == pytest.approx(1 - math.log(1.12 / math.exp(0.057210)) / math.log(1.12 / 1.04), rel=1e-4)

    # extracted less fitted, so the parabola opening downwards leaves both ends below the line
    assert row["m1"]["deviation"]["-40"] < 0 and row["m1"]["deviation"]["125"] < 0
    assert row["m1"]["deviation"]["27"] > 0
    assert row["m1"]["largest"] == max(row["m1"]["deviation"].values(), key=abs)


@pytest.mark.parametrize("change", [lambda row: row.pop("curve"), lambda row: row["curve"].pop(),
                                    lambda row: row["curve"].__setitem__(3, math.nan)],
                         ids=["no_curve", "short_curve", "not_a_number"])
def test_bend_figures_fail_on_a_missing_or_garbled_curve(change):
    thresholds, resistors, predictions = synthetic_inputs()
    change(thresholds["tt"][study.key("pmos", 0.8, devices.VDS_LOOP)])
    with pytest.raises(ValueError):
        study.bend_figures([TYPICAL], thresholds, resistors, predictions, "5_0.8")


# committed figures
def test_committed_bend_agrees_with_the_predictions():
    l1, l2 = (float(part) for part in FIGURES["baseline"].split("_"))
    corners = {corner.name: corner for corner in devices.corners()}
    for corner, row in FIGURES["bend"].items():
        prediction = FIGURES["predictions"][corner]
        assert row["dvth"]["line_slope"] == pytest.approx(prediction["dkt21"], abs=1e-10), corner
        assert row["factor"] == pytest.approx(study.kopt_ratio(prediction), rel=1e-9), corner
        resistor = FIGURES["resistors"][corners[corner].res]
        pair = study.pair_model(FIGURES["thresholds"], corner, resistor, l1, l2)
        tangent = equations.Pair(pair.dvth, row["dvth"]["local_slope"], pair.slope_factor, pair.tc1, pair.tc2)
        assert row["kopt_local"] == pytest.approx(equations.kopt(tangent), rel=1e-9), corner


def test_committed_curves_give_the_committed_thresholds():
    middle = list(devices.TEMPS).index(27)
    for corner, table in FIGURES["thresholds"].items():
        for name, row in table.items():
            assert len(row["curve"]) == len(devices.TEMPS), (corner, name)
            slope, _ = devices.linear_fit(list(devices.TEMPS), row["curve"])
            assert -slope == pytest.approx(row["kt"], abs=1e-12), (corner, name)
            assert row["curve"][middle] == row["vth"], (corner, name)
