import re
import shutil
import subprocess

import pytest

from mesabias.benches import iref
from mesabias.sizing import devices

ROOT = devices.ROOT
SOURCE = ROOT / "rtl" / "trim_register.v"
BENCH = ROOT / "tests" / "cases" / "trim_register_tb.v"
LINE = re.compile(r"([a-z_]+) (\d+)")


def simulate(folder, source=SOURCE):
    """The labelled outputs that the testbench printed, in order: [(label, code)]."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    compiled = folder / "trim_register_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled), str(source), str(BENCH)], check=True,
                   capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    return parse(done.stdout)


def parse(text):
    printed = []
    finished = False
    for line in text.splitlines():
        if line == "done":
            finished = True
        elif "$finish called" in line:
            continue
        elif finished:
            raise AssertionError(f"output after the end: {line!r}")
        else:
            match = LINE.fullmatch(line)
            if not match:
                raise AssertionError(f"unparsed line {line!r}")
            printed.append((match.group(1), int(match.group(2))))
    if not finished:
        raise AssertionError("the testbench did not reach its end")
    return printed


def codes(printed, label):
    return [code for name, code in printed if name == label]


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("trim_register"))


def test_reset_loads_the_power_on_code_at_once(printed):
    assert codes(printed, "reset_asserted") == [iref.POWER_ON, iref.POWER_ON]
    assert codes(printed, "reset") == [iref.POWER_ON]


def test_strobe_without_a_shift_after_reset_keeps_the_power_on_code(printed):
    assert codes(printed, "strobe_after_reset") == [iref.POWER_ON]


def test_shift_and_load_of_the_end_codes_and_walking_bits(printed):
    walking_one = [1 << bit for bit in range(11)]
    walking_zero = [2047 ^ 1 << bit for bit in range(11)]
    assert codes(printed, "load") == [0, 2047, *walking_one, *walking_zero]


def test_outputs_hold_while_shifting_until_the_strobe(printed):
    assert codes(printed, "hold_start") == [1365]
    assert codes(printed, "hold") == [1365] * 11
    assert codes(printed, "hold_end") == [682]
    assert codes(printed, "strobe_again") == [682]


def test_reset_during_a_shift_clears_the_partial_code(printed):
    assert codes(printed, "reset_in_shift") == [iref.POWER_ON]
    assert codes(printed, "strobe_after_reset_in_shift") == [iref.POWER_ON]
    assert codes(printed, "load_after_reset") == [1234]


def test_the_power_on_code_of_the_register_is_the_benches(printed):
    text = SOURCE.read_text()
    assert re.search(r"POWER_ON = 11'd(\d+)", text).group(1) == str(iref.POWER_ON)


def test_a_register_with_a_swapped_shift_fails_the_walking_bits(tmp_path):
    # deliberate test bug: the shift runs lsb first, which reverses every code but the symmetric ones
    swapped = tmp_path / "trim_register.v"
    text = SOURCE.read_text().replace("{shift[9:0], sdata}", "{sdata, shift[10:1]}")
    assert text != SOURCE.read_text()
    swapped.write_text(text)
    found = simulate(tmp_path, swapped)
    assert codes(found, "load")[2:4] == [1024, 512]


def test_parse_refuses_garbled_and_cut_output():
    assert parse("load 5\ndone\n") == [("load", 5)]
    with pytest.raises(AssertionError, match="unparsed"):
        parse("load five\ndone\n")
    with pytest.raises(AssertionError, match="end"):
        parse("load 5\n")
    with pytest.raises(AssertionError, match="after the end"):
        parse("done\nload 5\n")
