import math
import subprocess
import sys
from pathlib import Path

import pytest

from mesabias import measure
from mesabias.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def sweep(cold, nominal, hot):
    return [(-40, cold * 1e-9), (27, nominal * 1e-9), (125, hot * 1e-9)]


def supply(low, nominal, high):
    return [(2.5, low * 1e-9), (3.3, nominal * 1e-9), (3.6, high * 1e-9)]


def test_tc_by_hand_on_both_sides_of_the_limit():
    # 101.65 and 98.35 nA around 100 nA over 165 K give 3.3 / (100 * 165) = 200 ppm/K
    # a spread of 3.29835 nA gives 199.9 ppm/K and one of 3.30165 nA gives 200.1 ppm/K
    assert measure.box_tc_ppm(sweep(101.65, 100, 98.35)) == pytest.approx(200.0, rel=1e-9)
    under = measure.box_tc_ppm(sweep(101.65, 100, 98.35165))
    over = measure.box_tc_ppm(sweep(101.65, 100, 98.34835))
    assert under == pytest.approx(199.9, rel=1e-9) and under < 200
    assert over == pytest.approx(200.1, rel=1e-9) and over > 200


def test_tc_is_relative_to_the_nominal_current():
    # 99 nA at 27 °C makes the same 3.3 nA spread 3.3 / (99 * 165) = 202.02 ppm/K
    assert measure.box_tc_ppm(sweep(101.65, 99, 98.35)) == pytest.approx(20000 / 99, rel=1e-9)


def test_tc_uses_the_real_extremes_in_both_orders():
    # bowed curve, 100.9 nA at 0 °C and 99.25 nA at 125 °C give 1.65 / (100 * 165) = 100 ppm/K
    # mirrored about 42.5 °C, the maximum moves to 85 °C and the minimum to -40 °C
    curve = [(-40, 99.6e-9), (0, 100.9e-9), (27, 100e-9), (58, 100e-9), (85, 100.3e-9), (125, 99.25e-9)]
    mirrored = [(85 - temperature, current) for temperature, current in curve]
    assert measure.box_tc_ppm(curve) == pytest.approx(100.0, rel=1e-9)
    assert measure.box_tc_ppm(mirrored) == pytest.approx(100.0, rel=1e-9)


def test_line_by_hand_on_both_sides_of_the_limit():
    # 98.9 to 101.1 nA around 100 nA over 1.1 V give 2.2 / (100 * 1.1) = 2 %/V
    # a spread of 2.189 nA gives 1.99 %/V and one of 2.211 nA gives 2.01 %/V
    assert measure.line_pct_per_v(supply(98.9, 100, 101.1)) == pytest.approx(2.0, rel=1e-9)
    under = measure.line_pct_per_v(supply(98.9, 100, 101.089))
    over = measure.line_pct_per_v(supply(98.9, 100, 101.111))
    assert under == pytest.approx(1.99, rel=1e-9) and under < 2
    assert over == pytest.approx(2.01, rel=1e-9) and over > 2


@pytest.mark.parametrize("points, message", [
    ([(27, 1e-7)], "two or more points"),
    (sweep(101.65, 100, 98.35)[:2], "span ends at 125"),
    ([(-40, 1.01e-7), (125, 0.99e-7)], "no point at the nominal"),
    (sweep(101.65, 100, 98.35) + [(27.0, 1e-7)], "27 appears twice"),
    (sweep(101.65, math.nan, 98.35), "not finite"),
    (sweep(101.65, math.inf, 98.35), "not finite"),
    ([(-40, "abc"), (27, 1e-7), (125, 1e-7)], "not a number"),
    ([(-40, None), (27, 1e-7), (125, 1e-7)], "not a number"),
    (sweep(101.65, 0, 98.35), "is zero"),
    (sweep(101.65, -100, 98.35), "not of the sign"),
])
def test_bad_temperature_sweeps_fail(points, message):
    with pytest.raises(MeasureError, match=message):
        measure.box_tc_ppm(points)


def test_bad_supply_sweeps_fail():
    with pytest.raises(MeasureError, match="span starts at 2.5"):
        measure.line_pct_per_v(supply(98.9, 100, 101.1)[1:])
    with pytest.raises(MeasureError, match="nominal supply 3.3"):
        measure.line_pct_per_v([(2.5, 1e-7), (3.6, 1e-7)])


def test_parse_points():
    text = "# temperature current\n\n-40 1.0165e-7\n  27 1.0e-7\n125 9.835e-8\n"
    assert measure.parse_points(text) == [(-40, 1.0165e-7), (27, 1e-7), (125, 9.835e-8)]
    for garbled in ("27 1.0e-7\n125 9.8x35e-8\n", "27 1.0e-7\n125\n", "27 1.0e-7 3\n"):
        with pytest.raises(MeasureError, match="is not two numbers"):
            measure.parse_points(garbled)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "mesabias.measure", *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_command(tmp_path):
    sweep_file = tmp_path / "tc.txt"
    sweep_file.write_text("-40 1.0165e-7\n27 1.0e-7\n125 9.835e-8\n")
    done = run("tc", str(sweep_file))
    assert done.returncode == 0 and done.stdout == "tc_ppm = 200\n"
    supply_file = tmp_path / "line.txt"
    supply_file.write_text("2.5 9.89e-8\n3.3 1.0e-7\n3.6 1.011e-7\n")
    done = run("line", str(supply_file))
    assert done.returncode == 0 and done.stdout == "line_pct_per_v = 2\n"


def test_command_fails_on_missing_or_garbled_file(tmp_path):
    done = run("tc", str(tmp_path / "absent.txt"))
    assert done.returncode == 1 and "absent.txt" in done.stderr and not done.stdout
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("-40 1.0165e-7\n27 1.0e-7 nA\n125 9.835e-8\n")
    done = run("line", str(garbled))
    assert done.returncode == 1 and "line 2" in done.stderr and not done.stdout
