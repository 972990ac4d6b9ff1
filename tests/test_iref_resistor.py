import re
from collections import Counter
from pathlib import Path

import pytest

from mesabias import pdk, samples
from mesabias.blocks import iref_resistor as block
from mesabias.checks import centroid
from mesabias.primitives.resistor_array import resistor_array
from mesabias.spice import SpiceError, values

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PORTS = ("r1", "r2", "r3", "r4", "r5", "r6", "src", "vdd", "vss")


def texts(cell, layout, name):
    found = {}
    iterator = cell.begin_shapes_rec(pdk.layer(layout, name))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            found.setdefault(shape.text_string, []).append(iterator.dtrans() * shape.dtext)
        iterator.next()
    return found


# group as drawn

def test_segments_share_one_centroid(tmp_path):
    result = centroid.check(str(samples.write("iref_resistor", tmp_path)), "iref_resistor")
    assert sorted(group.units for group in result.groups) == [1, 2, 4, 8, 16, 32, 42]
    assert result.ok, result.summary()


def test_pins_at_the_edge_and_area():
    layout = pdk.new_layout()
    array = block.iref_resistor(layout)
    box = array.cell.dbbox()
    assert box.width() * box.height() < 2500
    assert set(texts(array.cell, layout, "Metal1.text")) == set(PORTS)
    # every chain net leaves on Metal2 across the ring, ending on the cell's edge
    pins = texts(array.cell, layout, "Metal2.text")
    assert set(pins) == set(PORTS) - {"vss"}
    for net, places in pins.items():
        assert min(abs(place.y - box.bottom) for place in places) < 0.5 or \
            min(abs(place.y - box.top) for place in places) < 0.5, net


def test_pattern_is_the_palindrome_of_the_netlist_counts():
    counts, size, _ = block.read_units()
    assert counts == {"0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "5": 32, "F": 42}
    assert size == (1.0, 1.89)
    assert block.PATTERN == block.PATTERN[::-1] and block.PATTERN[52] == "0"
    assert Counter(block.PATTERN) == Counter(counts)
    even = block.interleave(counts)
    block.check_pattern(even, counts)
    assert Counter(even[:52]) == Counter({letter: count // 2 for letter, count in counts.items()})


# refused patterns and units

def swapped(pattern, first, second):
    letters = list(pattern)
    letters[first], letters[second] = letters[second], letters[first]
    return "".join(letters)


def test_odd_segment_away_from_the_middle():
    with pytest.raises(ValueError, match="segment 0 has an odd unit count away from the middle"):
        block.iref_resistor(pdk.new_layout(), pattern=swapped(block.PATTERN, 51, 52))


def test_pattern_that_is_no_palindrome():
    with pytest.raises(ValueError, match="not a palindrome"):
        block.iref_resistor(pdk.new_layout(), pattern=swapped(block.PATTERN, 0, 1))


def test_odd_count_that_the_split_cannot_take():
    with pytest.raises(ValueError, match="segments 0, 1 have odd unit counts"):
        block.iref_resistor(pdk.new_layout(), pattern=None, source=CASES / "r1_odd_segment.spice")


@pytest.mark.parametrize("case, message", [("r1_narrow_unit.spice", "width of 0.4 um is below the kit's minimum"),
                                           ("r1_short_unit.spice", "length of 0.9 um is below the kit's minimum")])
def test_unit_below_the_kit_minimum(case, message):
    with pytest.raises(ValueError, match=message):
        block.iref_resistor(pdk.new_layout(), pattern=None, source=CASES / case)


def test_unknown_device_name():
    segments = dict(block.SEGMENTS, **{"5": "XRS9"})
    with pytest.raises(ValueError, match="XRS9 is not a device"):
        block.iref_resistor(pdk.new_layout(), segments=segments)


def test_chain_against_the_netlist():
    chain = block.CHAIN[:4] + ("r3", "2", "r2") + block.CHAIN[7:]
    with pytest.raises(ValueError, match="XRS1 runs between"):
        block.iref_resistor(pdk.new_layout(), chain=chain)


def test_pattern_against_other_counts():
    with pytest.raises(ValueError, match="the pattern holds"):
        block.iref_resistor(pdk.new_layout(), source=CASES / "r1_odd_segment.spice")


# chain option of the array

def test_chain_joins_letters_in_series():
    layout = pdk.new_layout()
    array = resistor_array(layout, "chain", 1.0, 1.89, "BAAB", chain=("top", "A", "mid", "B", "end"))
    assert set(array.terminals) == {"top", "mid", "end"}
    assert set(texts(array.cell, layout, "Metal2.text")) == {"top", "mid", "end"}


@pytest.mark.parametrize("chain, message", [
    (("top", "A", "end"), "every letter"),
    (("top", "A", "top", "B", "end"), "distinct"),
    (("top", "A", "vss", "B", "end"), "apart from the rail"),
    (("top", "A", "mid", "B"), "starts and ends with a net"),
])
def test_bad_chains(chain, message):
    with pytest.raises(ValueError, match=message):
        resistor_array(pdk.new_layout(), "chain", 1.0, 1.89, "BAAB", chain=chain)


# bench figure

def bench(ngspice, res_ratio_b="1.89u", segment5="1.89u"):
    cells = (ROOT / "cells" / "res_ratio.spice").read_text()
    cells = re.sub(r"^(xb\d+ .*) l=1.89u", rf"\1 l={res_ratio_b}", cells, flags=re.M)
    group = (ROOT / "cells" / "iref_resistor.spice").read_text()
    group = re.sub(r"^(XRS5\[\d+\] .*) l=1.89u", rf"\1 l={segment5}", group, flags=re.M)
    deck = (ROOT / "benches" / "primitives" / "resistors.sp").read_text().split("\n", 1)[1]
    output = ngspice(".lib cornerRES.lib res_typ\n" + cells + group + deck)
    return values(output, ("ratio_signed_pct", "seg5_signed_pct", "ratio_error_pct"), "resistors bench")


def test_bench_holds_the_larger_error_in_both_orders(ngspice):
    figures = bench(ngspice, res_ratio_b="1.92u")
    assert figures["ratio_signed_pct"] < -1.0 and abs(figures["seg5_signed_pct"]) < 0.01
    assert figures["ratio_error_pct"] == pytest.approx(-figures["ratio_signed_pct"])
    figures = bench(ngspice, segment5="1.92u")
    assert figures["seg5_signed_pct"] > 1.0 and abs(figures["ratio_signed_pct"]) < 0.01
    assert figures["ratio_error_pct"] == pytest.approx(figures["seg5_signed_pct"])


def test_bench_without_the_group_fails(ngspice):
    cells = (ROOT / "cells" / "res_ratio.spice").read_text()
    deck = (ROOT / "benches" / "primitives" / "resistors.sp").read_text().split("\n", 1)[1]
    with pytest.raises(SpiceError):
        values(ngspice(".lib cornerRES.lib res_typ\n" + cells + deck), ("ratio_error_pct",), "resistors bench")
