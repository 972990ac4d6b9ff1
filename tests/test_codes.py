import os
import shutil

import pytest

from mesabias import cosim, pdk, trim
from mesabias.benches import codes, die, iref
from mesabias.spice import Runner
from test_iref import CORNERS, NETLIST, ROOT, make_run, patched

INPUTS = ["rst_n", "sclk", "load", "sdata"]
NA = 1e-9


def register_model(schedule, inputs=INPUTS):
    """The trim register's behaviour replayed on the plan's events: the code at each strobe, the power-on code
    at the reset first."""
    state = dict.fromkeys(inputs, 0)
    shift = trim_code = None
    loaded = []
    for _, change in schedule.events:
        before = dict(state)
        state.update(change)
        if before["rst_n"] and not state["rst_n"]:
            shift = trim_code = iref.POWER_ON
            loaded.append(trim_code)
        if state["rst_n"] and not before["sclk"] and state["sclk"]:
            shift = (shift << 1 | state["sdata"]) & 2047
        if state["rst_n"] and not before["load"] and state["load"]:
            trim_code = shift
            loaded.append(trim_code)
    return loaded


def rising_map(step=0.01):
    """Made-up currents that rise by step from code to code along every line of the bench."""
    return {code: 50 * NA * (1 + step) ** (k + r1) for code in range(2048) for k, r1 in [trim.split(code)]}


# the codes and their order
def test_sequence_loads_192_codes_one_step_apart():
    sequence = codes.sequence()
    assert len(sequence) == 192
    named = {name: line for name, line, _ in codes.lines()}
    assert named["R1 codes at k 0"] == list(range(64))
    assert named["R1 codes at k 31"] == [31 << 6 | r1 for r1 in range(64)]
    assert named["k codes at R1 0"] == [k << 6 for k in range(32)]
    assert named["k codes at R1 63"] == [k << 6 | 63 for k in range(32)]
    for first, second in zip(sequence, sequence[1:]):
        (k1, r1), (k2, r2) = trim.split(first), trim.split(second)
        assert abs(k1 - k2) + abs(r1 - r2) <= 1, (first, second)


def test_plan_shifts_each_code_msb_first_and_reads_before_the_next_strobe():
    loads = [0, 1, 1024, 2047, 1062, 681]
    schedule = codes.plan(loads)
    times = [at for at, _ in schedule.events]
    assert times == sorted(times)
    assert register_model(schedule) == [iref.POWER_ON, *loads]
    strobes = [codes.CLOCK] + [at for at, change in schedule.events if change.get("load") == 1]
    assert len(schedule.reads) == len(loads) + 1
    for read, strobe in zip(schedule.reads, strobes[1:]):
        assert strobe - codes.CLOCK / 2 < read < strobe
    # the power-on code after code 0, 1024 after 1, 2047 and 681 turn on k devices, and 0 after the power-on code
    # and 1062 after 2047 move k by more than one; 1 after 0 is a step of R1 alone
    slots = [later - earlier for earlier, later in zip(strobes, [*strobes[1:], schedule.stop])]
    long, short = codes.LONG_SLOT, codes.SLOT
    assert slots == pytest.approx([long, long, short, long, long, long, long])


def test_a_slow_load_turns_on_a_k_device_or_moves_k_by_more_than_one():
    for before, after in [(0, 64), (1024, 960), (0, 1062), (960, 1984), (1062, 0), (2047, 1062), (128, 0)]:
        assert codes.slow_load(before, after), (before, after)
    for before, after in [(64, 0), (960, 896), (1, 63), (127, 64), (63, 0), (1984, 1920)]:
        assert not codes.slow_load(before, after), (before, after)


def test_plan_refuses_a_short_slot_and_codes_out_of_range():
    codes.plan([5], slot=13 * codes.CLOCK, long_slot=13 * codes.CLOCK)
    with pytest.raises(iref.BenchError, match="slot"):
        codes.plan([5], slot=12.9 * codes.CLOCK)
    with pytest.raises(iref.BenchError, match="slot"):
        codes.plan([5], slot=20 * codes.CLOCK, long_slot=19 * codes.CLOCK)
    for code in (-1, 2048):
        with pytest.raises(iref.BenchError, match="outside"):
            codes.plan([code])


def test_stimulus_columns_follow_the_register_inputs():
    schedule = codes.plan([2047])
    first = codes.stimulus(schedule, INPUTS).splitlines()
    other = codes.stimulus(schedule, list(reversed(INPUTS))).splitlines()
    assert first[0] == "* time rst_n sclk load sdata"
    assert first[2].split()[1:] == ["0s", "0s", "0s", "0s"]
    assert other[2].split()[1:] == ["0s", "0s", "0s", "0s"]
    assert first[1].split()[1:] == ["1s", "0s", "0s", "0s"] and other[1].split()[1:] == ["0s", "0s", "0s", "1s"]
    for wrong in (INPUTS[:3], [*INPUTS[:3], "reset"], [*INPUTS, "sdata"]):
        with pytest.raises(iref.BenchError, match="inputs"):
            codes.stimulus(schedule, wrong)


def test_stimulus_refuses_events_out_of_order():
    schedule = codes.plan([3])
    shuffled = codes.Plan(list(reversed(schedule.events)), schedule.reads, schedule.stop)
    with pytest.raises(iref.BenchError, match="order"):
        codes.stimulus(shuffled, INPUTS)


# the judgement
def test_order_of_a_rising_map():
    (step, low, high), broken = codes.order(rising_map())
    assert broken == [] and step == pytest.approx(0.01)


def test_order_takes_a_tie_or_a_fall_as_out_of_order():
    currents = rising_map()
    currents[5] = currents[4]
    (step, low, high), broken = codes.order(currents)
    assert broken == [("R1 codes at k 0", 4, 5)] and step == 0 and (low, high) == (4, 5)
    currents[5] = currents[4] * (1 - 1e-9)
    assert codes.order(currents)[1] == [("R1 codes at k 0", 4, 5)]
    currents[5] = currents[4] * (1 + 1e-9)
    assert codes.order(currents)[1] == []


def test_order_picks_the_smallest_step_wherever_it_lies():
    first = rising_map()
    first[31 << 6 | 10] = first[31 << 6 | 9] * 1.002
    second = rising_map()
    second[12 << 6 | 63] = second[11 << 6 | 63] * 1.003
    second[31 << 6 | 10] = second[31 << 6 | 9] * 1.004
    assert codes.order(first)[0][1:] == (31 << 6 | 9, 31 << 6 | 10)
    assert codes.order(first)[0][0] == pytest.approx(0.002)
    assert codes.order(second)[0][1:] == (11 << 6 | 63, 12 << 6 | 63)


def test_order_fails_on_a_missing_code():
    currents = rising_map()
    del currents[2047]
    with pytest.raises(iref.BenchError, match="lack code 2047"):
        codes.order(currents)


def test_a_code_loaded_twice_must_read_the_same():
    currents, apart = codes.map_currents([0, 1, 0], [50 * NA, 51 * NA, 50 * NA * (1 + 0.99 * codes.SETTLED)])
    assert currents[0] == 50 * NA and apart == []
    for sign in (1, -1):
        assert codes.map_currents([0, 1, 0], [50 * NA, 51 * NA, 50 * NA * (1 + sign * 1.01 * codes.SETTLED)])[1] == [0]
    with pytest.raises(ValueError):
        codes.map_currents([0, 1, 0], [50 * NA, 51 * NA])


@pytest.mark.parametrize("errors, late", [({64: 1.01 * codes.SETTLED, 127: 0.5 * codes.SETTLED}, [64]),
                                          ({64: 0.5 * codes.SETTLED, 127: -1.01 * codes.SETTLED}, [127]),
                                          ({64: 1.5 * codes.SETTLED, 127: -2 * codes.SETTLED}, [127, 64]),
                                          ({64: -2 * codes.SETTLED, 127: 1.5 * codes.SETTLED}, [64, 127])])
def test_unsettled_just_past_the_limit_in_either_code_and_sign(errors, late):
    assert codes.unsettled(errors) == late


def test_monotonic_needs_the_order_and_settled_readings():
    assert codes.monotonic([], [], []) == 1
    assert codes.monotonic([("R1 codes at k 0", 4, 5)], [], []) == 0
    assert codes.monotonic([], [64], []) == 0
    assert codes.monotonic([], [], [0]) == 0


def test_settled_within_the_limit_and_without_codes():
    assert codes.unsettled({64: 0.99 * codes.SETTLED, 127: -0.99 * codes.SETTLED}) == []
    with pytest.raises(iref.BenchError, match="no code"):
        codes.unsettled({})


def test_log_of_a_register_not_loaded_or_a_fallback_operating_point_fails():
    codes.check_log("Initial Transient Solution\n", "run")
    failed = ("Instance: aregister   Message: d_cosim failed to load simulation binary /x/trim_register.so.\n")
    with pytest.raises(iref.BenchError, match="did not load"):
        codes.check_log(failed, "run")
    with pytest.raises(iref.BenchError, match="did not load"):
        codes.check_log("Cannot open shared library /x/trim_register.so: no such file\n", "run")
    with pytest.raises(iref.BenchError, match="transient fallback"):
        codes.check_log("Note: Transient op started\nNote: Transient op finished successfully\n", "run")


# the register's build
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    return cosim.build(folder, ROOT / "rtl" / "trim_register.v")


def test_build_gives_the_register_and_its_ports(built):
    assert built.name == "trim_register.so" and built.is_file()
    inputs, outputs = cosim.ports(built.parent)
    assert sorted(inputs) == sorted(INPUTS)
    assert outputs == codes.OUTPUTS
    assert codes.register_ports(built) == inputs


def test_build_without_verilator_fails_with_its_name(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in ("ngspice", "make"):
        os.symlink(shutil.which(tool), tools / tool)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(cosim.CosimError, match="verilator is not on PATH"):
        cosim.build(tmp_path / "build", ROOT / "rtl" / "trim_register.v")


def test_build_of_garbled_verilog_fails(tmp_path):
    source = tmp_path / "trim_register.v"
    source.write_text((ROOT / "rtl" / "trim_register.v").read_text().replace("endmodule", ""))
    with pytest.raises(cosim.CosimError, match="vlnggen built no"):
        cosim.build(tmp_path / "build", source)
    with pytest.raises(cosim.CosimError, match="no Verilog source"):
        cosim.build(tmp_path / "build", tmp_path / "missing.v")


def test_ports_refuse_a_garbled_or_missing_list(built, tmp_path):
    folder = tmp_path / "trim_register_obj_dir"
    shutil.copytree(built.parent / "trim_register_obj_dir", folder)
    with pytest.raises(cosim.CosimError, match="no port list"):
        (folder / "inputs.h").unlink()
        cosim.ports(tmp_path)
    (folder / "inputs.h").write_text("VL_DATA(8,rst_n,0,0)\nVL_DATA(8 sclk)\n")
    with pytest.raises(cosim.CosimError, match="unparsed"):
        cosim.ports(tmp_path)
    (folder / "inputs.h").write_text("/* Generated code: do not edit. */\n")
    with pytest.raises(cosim.CosimError, match="no ports"):
        cosim.ports(tmp_path)


def test_a_register_that_d_cosim_cannot_load_fails_the_transient(tmp_path, built):
    folder = tmp_path / "cosim"
    shutil.copytree(built.parent / "trim_register_obj_dir", folder / "trim_register_obj_dir")
    (folder / "trim_register.so").write_text("not a shared library\n")
    run = make_run(tmp_path / "run", CORNERS["tt"], 3.3, 27)
    merged, merged_dc = iref.merged_netlists(run)
    runner = Runner(tmp_path / "runs", pdk.spiceinit(), jobs=1)
    with pytest.raises(iref.BenchError, match="did not load"):
        codes.transient(run, runner, merged, merged_dc, folder / "trim_register.so", [0])


def test_bench_without_the_built_register_fails(tmp_path):
    run = make_run(tmp_path, CORNERS["tt"], 3.3, 27)
    with pytest.raises(iref.BenchError, match="not built"):
        codes.measure(run, register=tmp_path / "trim_register.so")


# second simulation: loads through the register against the DC code map of the same codes
def test_loads_through_the_register_equal_the_dc_currents(tmp_path, built):
    run = make_run(tmp_path, CORNERS["tt"], 3.3, 27)
    loads = [63, 127, 64, 0, 1062]
    merged, merged_dc = iref.merged_netlists(run)
    runner = Runner(tmp_path / "runs", pdk.spiceinit(), jobs=1)
    readings, _ = codes.transient(run, runner, merged, merged_dc, built, loads)
    dc = die.code_map(run, [iref.POWER_ON, *loads])
    for code, current in zip([iref.POWER_ON, *loads], readings):
        assert current == pytest.approx(dc[code], rel=codes.SETTLED), code


# the fault
def test_shorted_trim_bit_breaks_the_r1_order_by_dc(tmp_path):
    netlist = patched(tmp_path, ROOT / "tests" / "faults" / "shorted_trim_bit.patch")
    assert "trimb[3]" not in netlist.read_text()
    run = make_run(tmp_path / "run", CORNERS["tt"], 3.3, 27, netlist=netlist)
    currents = die.code_map(run, range(64))
    broken = [r1 for r1 in range(63) if not currents[r1 + 1] > currents[r1]]
    assert broken
    # every pair out of order has bits 2 and 3 apart on one side of it
    apart = [r1 for r1 in broken if (r1 >> 2 & 1) != (r1 >> 3 & 1) or ((r1 + 1) >> 2 & 1) != ((r1 + 1) >> 3 & 1)]
    assert apart == broken
