import re
import subprocess
import sys
from pathlib import Path

import pytest

from mesabias.benches import mirror

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "mirror_run.txt"


def log(n4_out, p2_out):
    return (f"n4_ratio = 4\nn4_i_in = 1e-07\nn4_i_out = {n4_out}\n"
            f"p2_ratio = 2\np2_i_in = 1e-07\np2_i_out = {p2_out}\n")


def test_error_by_hand():
    # 402.04 nA out of 4 x 100 nA is 0.51 % high, 199 nA out of 2 x 100 nA is 0.5 % low
    errors, worst = mirror.figures(CASE.read_text(), ["n4", "p2"])
    assert errors["n4"] == pytest.approx(0.51)
    assert errors["p2"] == pytest.approx(-0.5)
    assert worst == "n4"


def test_worst_in_both_orders():
    errors, worst = mirror.figures(log(4.01e-7, 1.96e-7), ["n4", "p2"])
    assert worst == "p2" and errors["p2"] == pytest.approx(-2.0)
    errors, worst = mirror.figures(log(3.92e-7, 1.99e-7), ["n4", "p2"])
    assert worst == "n4" and errors["n4"] == pytest.approx(-2.0)


@pytest.mark.parametrize("text, message", [
    ("", "no mirror"),
    (log(4e-7, "abc"), "unparsed"),
    (log(4e-7, "nan"), "not finite"),
    (log(4e-7, 2e-7).replace("p2_i_in = 1e-07\n", ""), "no i_in"),
    (log(4e-7, 2e-7) + "n4_i_out = 4e-7\n", "twice"),
    (log(4e-7, 2e-7).replace("n4_", "n5_"), "n4"),
    (log(4e-7, 2e-7).replace("p2_ratio = 2", "p2_ratio = 0"), "no ratio error"),
])
def test_bad_logs_fail(text, message):
    with pytest.raises(mirror.BenchError, match=message):
        mirror.figures(text, ["n4", "p2"])


def k_log(k0_out, n4_out=4e-7, p2_out=2e-7):
    return log(n4_out, p2_out) + f"k0_ratio = 1.0078125\nk0_i_in = 1e-07\nk0_i_out = {k0_out}\n"


def test_reported_mirror_stays_out_of_the_worst():
    # k0 reads 1 % high against n4 at 0.5 % and p2 at -0.25 %, and then 0.1 % low against the same
    errors, worst = mirror.figures(k_log(1.0179e-7, 4.02e-7, 1.995e-7), ["n4", "p2"], ["k0"])
    assert errors["k0"] == pytest.approx(1.0, abs=1e-3) and worst == "n4"
    errors, worst = mirror.figures(k_log(1.00680e-7, 4.02e-7, 1.995e-7), ["n4", "p2"], ["k0"])
    assert errors["k0"] == pytest.approx(-0.1, abs=1e-3) and worst == "n4"
    errors, worst = mirror.figures(k_log(1.0179e-7, 4.001e-7, 1.99e-7), ["n4", "p2"], ["k0"])
    assert worst == "p2" and errors["p2"] == pytest.approx(-0.5)


@pytest.mark.parametrize("text, held, reported, message", [
    (log(4e-7, 2e-7), ["n4", "p2"], ["k0"], "no currents for mirror k0"),
    (k_log("1.0x7"), ["n4", "p2"], ["k0"], "unparsed"),
    (k_log(1e-7), ["n4", "p2"], ["k0", "p2"], "both held and reported"),
    (k_log(1e-7), [], ["n4", "p2", "k0"], "none is held"),
])
def test_bad_reports_fail(text, held, reported, message):
    with pytest.raises(mirror.BenchError, match=message):
        mirror.figures(text, held, reported)


def test_command_reports_without_holding(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(k_log(1.0179e-7, 4.02e-7, 1.995e-7))
    command = [sys.executable, "-m", "mesabias.benches.mirror", str(path), "--mirrors", "n4,p2", "--report", "k0"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0
    assert re.search(r"^ratio_k0_signed_pct = 1\.00", done.stdout, re.M)
    assert "ratio_error_pct = 0.5\n" in done.stdout
    done = subprocess.run(command[:-1] + ["k1"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "k1" in done.stderr


def test_command_prints_worst_and_fails_without_log(tmp_path):
    done = subprocess.run([sys.executable, "-m", "mesabias.benches.mirror", str(CASE)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0
    assert "ratio_error_pct = 0.51\n" in done.stdout
    done = subprocess.run([sys.executable, "-m", "mesabias.benches.mirror", str(tmp_path / "run.log")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "run.log" in done.stderr


def test_bench_against_a_drawn_error(ngspice):
    """Output units drawn 1 % wider must read as a 1 % high ratio, whatever the inversion level."""
    cells = []
    for name in ("mirror_n4", "mirror_p2"):
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        cells.append(re.sub(r"^(xout\d .*) w=2u", r"\1 w=2.02u", text, flags=re.M))
    # M3's sixteen units 1 % wider: M3 alone reads about 1 % high, and with the k devices 16 / 19.875 of that;
    # the 2.5 um units gain a little more than 1 % of effective width (1.12 % at tt)
    text = (ROOT / "cells" / "mirror_k.spice").read_text()
    cells.append(re.sub(r"^(xm3_\d+ .*) w=2.5u", r"\1 w=2.525u", text, flags=re.M))
    # the same for M3 of the reference group, whose MO is left as drawn
    text = (ROOT / "cells" / "iref_mirror.spice").read_text()
    cells.append(re.sub(r"^(XM3 .*) w=40u", r"\1 w=40.4u", text, flags=re.M))
    deck = (ROOT / "benches" / "primitives" / "mirror.sp").read_text().split("\n", 1)[1]
    output = ngspice("\n".join(cells) + "\n" + deck)
    errors, _ = mirror.figures(output, ["n4", "p2", "m3", "k31", "im3", "imo", "ik31"])
    assert errors["n4"] == pytest.approx(1.0, abs=0.1)
    assert errors["p2"] == pytest.approx(1.0, abs=0.1)
    assert errors["m3"] == pytest.approx(1.0, abs=0.25)
    assert errors["k31"] == pytest.approx(100 * 0.16 / 19.875, abs=0.25)
    assert errors["im3"] == pytest.approx(1.0, abs=0.25)
    assert errors["imo"] == pytest.approx(0.0, abs=0.01)
    assert errors["ik31"] == pytest.approx(100 * 0.16 / 19.875, abs=0.25)


def write_samples(folder, values):
    for index, (n4, p2) in enumerate(values, 1):
        run = folder / f"tt_sample_{index}"
        run.mkdir()
        run.joinpath("post.log").write_text(f"ratio_n4_signed_pct = {n4}\nratio_p2_signed_pct = {p2}\n"
                                            f"ratio_error_pct = {max(abs(n4), abs(p2))}\n")


def test_spread_by_hand(tmp_path):
    # n4: 1, 3, 5 has mean 3 and sample sigma 2; p2: -2, -2, 1 has mean -1 and sigma sqrt(3)
    write_samples(tmp_path, [(1, -2), (3, -2), (5, 1)])
    result = mirror.spread(tmp_path)
    assert result["n4"] == pytest.approx((3.0, 2.0, 3))
    assert result["p2"] == pytest.approx((-1.0, 3 ** 0.5, 3))


def test_spread_needs_good_runs(tmp_path):
    with pytest.raises(mirror.BenchError, match="0 mismatch runs"):
        mirror.spread(tmp_path)
    write_samples(tmp_path, [(1, 2), (2, 3)])
    (tmp_path / "tt_sample_2" / "post.log").write_text("ratio_n4_signed_pct = x1\n")
    with pytest.raises(mirror.BenchError, match="unparsed"):
        mirror.spread(tmp_path)
    (tmp_path / "tt_sample_2" / "post.log").write_text("ratio_n4_signed_pct = 1\n")
    with pytest.raises(mirror.BenchError, match="every mirror"):
        mirror.spread(tmp_path)
    (tmp_path / "tt_sample_2" / "post.log").write_text("nothing\n")
    with pytest.raises(mirror.BenchError, match="no signed"):
        mirror.spread(tmp_path)
