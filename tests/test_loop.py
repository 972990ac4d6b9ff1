import cmath
import json
import math

import pytest

from mesabias import pdk
from mesabias.sizing import budget, loop
from mesabias.sizing.devices import ROOT, corners
from mesabias.spice import Runner, SpiceError

FIGURES = json.loads((ROOT / "doc" / "sizing.json").read_text())

# driver gm 0.1 mS into 1 Mohm, load 1 Mohm with 1 nF, and a second pole at 15.915 kHz in the return
TOY = """* toy loop
Gdrive 0 vgo a 0 1e-4
Rdrive vgo 0 1e6
Vprobe vg vgo dc 0 ac 1
Iprobe 0 vg dc 0 ac 0
Rload vg 0 1e6
Cload vg 0 1e-9
Eback b 0 vg 0 -1
Rpole b a 1k
Cpole a 0 10n
"""


def toy_gain(freq):
    # 0.1 mS x 500 kohm = 50, poles at 1/(2 pi 500 kohm 1 nF) = 318.31 Hz and 1/(2 pi 1 kohm 10 nF) = 15.915 kHz
    s = 1j * freq
    return 50 / ((1 + s / 318.31) * (1 + s / 15915.5))


def toy_margin():
    low, high = 10.0, 1e6
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(toy_gain(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(toy_gain(low)))


def test_middlebrook_probe_on_a_toy_loop(tmp_path):
    runner = Runner(tmp_path, pdk.spiceinit(), jobs=1)
    log = runner.run("toy", "\n".join([TOY, ".control", *loop.analysis_lines("vg"), ".endc", ".end", ""]))
    result = loop.margin(loop.response_of(log, "toy"))
    crossover, phase_margin = toy_margin()
    assert result.dc_gain == pytest.approx(50, rel=1e-3)
    assert result.crossover == pytest.approx(crossover, rel=0.01)
    assert result.phase_margin == pytest.approx(phase_margin, abs=0.5)


def response(gain, freqs):
    return [(freq, gain(freq)) for freq in freqs]


def test_margin_by_hand_and_failures():
    freqs = [10 ** (index / 40) for index in range(321)]
    result = loop.margin(response(toy_gain, freqs))
    crossover, phase_margin = toy_margin()
    assert result.crossover == pytest.approx(crossover, rel=0.01)
    assert result.phase_margin == pytest.approx(phase_margin, abs=0.5)

    # one pole alone leaves 90 degrees; three equal poles at a gain of 100 leave none
    assert loop.margin(response(lambda f: 100 / (1 + 1j * f / 100), freqs)).phase_margin == pytest.approx(90.6, abs=0.2)
    assert loop.margin(response(lambda f: 100 / (1 + 1j * f / 1e3) ** 3, freqs)).phase_margin < 0
    with pytest.raises(SpiceError, match="cross"):
        loop.margin(response(lambda f: 100 / (1 + 1j * f / 1e9), freqs))
    with pytest.raises(SpiceError, match="negative feedback"):
        loop.margin(response(lambda f: -100 / (1 + 1j * f / 100), freqs))
    with pytest.raises(SpiceError):
        loop.margin([])


def test_garbled_or_short_response_fails():
    good = "\n".join(f"t {10 ** (index / 40):g} 1 0" for index in range(321))
    assert len(loop.response_of(good, "log")) == 321
    with pytest.raises(SpiceError, match="unparsed"):
        loop.response_of(good.replace("t 1 1 0", "t 1 1 nan-ish"), "log")
    with pytest.raises(SpiceError, match="lines of t"):
        loop.response_of("\n".join(good.splitlines()[:-1]), "log")


def test_hand_poles_against_probe_at_typical(tmp_path):
    runner = Runner(tmp_path, pdk.spiceinit(), jobs=1)
    chosen = FIGURES["chosen"]
    sizing = budget.mirror_core(chosen["l1"], chosen["l2"], chosen["aspect"], chosen["units"])
    caps = loop.Caps(cx=chosen["cx"])
    case = loop.Case(corners()[0], 27)
    result = loop.probe(runner, "loop", case, sizing, chosen["k_typical"], chosen["rlen_typical"], caps=caps)
    r1 = FIGURES["resistors"]["typ"]["ohm_per_square"] * result.rlen
    hand = loop.hand_margin(result.devices, caps, loop.Ota(), r1)
    ratio = hand.crossover / result.margin.crossover
    assert 1 / 1.5 < ratio < 1.5
    assert hand.phase_margin == pytest.approx(result.margin.phase_margin, abs=15)
    assert result.margin.phase_margin == pytest.approx(FIGURES["loop"]["chosen"]["tt_27"]["phase_margin"], abs=0.5)
