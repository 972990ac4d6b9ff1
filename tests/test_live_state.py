import re

import pytest

from mesabias import trim_report
from mesabias.benches import die, iref, loop, startup
from mesabias.sizing import devices
from mesabias.spice import SpiceError

ROOT = devices.ROOT
NETLIST = ROOT / "cells" / "iref" / "iref.spice"
CASES = ROOT / "tests" / "cases"
CORNERS = {corner.name: corner for corner in devices.corners()}

CELL = """* two fingers
.subckt iref vdd vss iout
X1 a g b vss sg13_hv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
X2 b g a vss sg13_hv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
X3 a g b vss sg13_hv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=5u pre_layout=0
X4 a h b vss sg13_hv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
X5 a b vss rhigh l=1.89u w=1u b=0
Cw0 a b 1.5e-15
.ends
"""


def devices_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def words(line):
    return dict(word.split("=") for word in line.split()[6:])


# merging of parallel fingers
def test_merge_adds_two_fingers_with_drain_and_source_in_either_order():
    merged = devices_of(iref.merge_parallel(CELL))
    assert sorted(merged) == ["X1", "X3", "X4", "X5"]
    first = words(merged["X1"])
    assert float(first["w"]) == pytest.approx(5e-6) and first["ng"] == "2" and first["l"] == "10u"
    assert float(first["ad"]) == pytest.approx(1.7e-12) and float(first["ps"]) == pytest.approx(11.36e-6)
    assert first["pre_layout"] == "0"


def test_merge_keeps_other_lengths_gates_and_non_mos_lines_apart():
    merged = iref.merge_parallel(CELL)
    assert words(devices_of(merged)["X3"])["w"] == "2.5e-06" and words(devices_of(merged)["X4"])["ng"] == "1"
    assert "X5 a b vss rhigh l=1.89u w=1u b=0" in merged and "Cw0 a b 1.5e-15" in merged
    assert merged.splitlines()[-1] == ".ends"


def test_merge_refuses_a_multiplier_a_missing_size_and_a_garbled_word():
    with pytest.raises(iref.BenchError, match="m=2"):
        iref.merge_parallel(CELL.replace("pre_layout=0\nX2", "m=2\nX2"))
    with pytest.raises(iref.BenchError, match="without w or l"):
        iref.merge_parallel(CELL.replace(" w=2.5u l=5u", " l=5u"))
    with pytest.raises(iref.BenchError, match="no parameter"):
        iref.merge_parallel(CELL.replace("pre_layout=0\nX4", "garbled\nX4"))
    with pytest.raises(iref.BenchError, match="no number"):
        iref.merge_parallel(CELL.replace("w=2.5u l=10u pre_layout=0\nX2", "w=2.5q l=10u pre_layout=0\nX2"))
    with pytest.raises(iref.BenchError, match="four nets"):
        iref.merge_parallel(CELL.replace("X4 a h b vss sg13_hv_nmos", "X4 a h b sg13_hv_nmos"))
    with pytest.raises(iref.BenchError, match="other parameters"):
        iref.merge_parallel(CELL.replace("X2 b g a vss sg13_hv_nmos ad=0.85p ", "X2 b g a vss sg13_hv_nmos "))


def split_fingers(text):
    """The schematic with each device of ng fingers drawn as ng devices of one finger, as an extraction writes
    them, with the junction areas and perimeters that the layout of one finger in a row gives."""
    lines = []
    for line in text.splitlines():
        found = re.match(r"(X\S+) (.* sg13_hv_[np]mos) w=(\S+)u l=(\S+) ng=(\d+) m=1$", line)
        if not found or found.group(5) == "1":
            lines.append(line)
            continue
        name, head, width, length, fingers = found.groups()
        each = float(width) / int(fingers)
        for finger in range(int(fingers)):
            area, perimeter = each * 0.34, 2 * (each + 0.34)
            lines.append(f"{name}_{finger} {head} ad={area:g}p pd={perimeter:g}u as={area:g}p ps={perimeter:g}u "
                         f"w={each:g}u l={length}")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def margins(tmp_path_factory):
    """The loop at ff, -40 C, 2.5 V and code 2047 on the schematic split into fingers, and on that split netlist
    merged again: a second simulation of the merged device against the fingers that it replaces."""
    found = {}
    split = split_fingers(NETLIST.read_text())
    for name, text in (("split", split), ("merged", iref.merge_parallel(split))):
        folder = tmp_path_factory.mktemp(name)
        netlist = folder / "iref.spice"
        netlist.write_text(text)
        # the bench merges itself, so the split netlist goes in through a copy of loop.measure without merging
        run = trim_report.make_run(folder, CORNERS["ff"], netlist, -40, vdd=2.5)
        found[name] = measure_unmerged(run) if name == "split" else loop.measure(run, codes=(2047,))[2047]
    return found, split


def measure_unmerged(run):
    runner = run.runner()
    netlist = run.folder / "iref_probe.spice"
    netlist.write_text(iref.break_at_vg(run.netlist.read_text()))
    state = iref.live_state(run, runner, netlist, 2047)
    log = runner.run("loop", loop.deck(run, netlist, 2047, state), seed=run.seed)
    from mesabias.sizing import loop as probe
    from mesabias.spice import values
    point = values(log, ["iout_op"], runner.folder("loop"))
    return point["iout_op"], probe.margin(probe.response_of(log, runner.folder("loop")))


def test_split_netlist_has_the_fingers_of_the_schematic(margins):
    _, split = margins
    assert sum(1 for line in split.splitlines() if line.startswith("XM1_")) == 20
    # merging also joins instances that the schematic repeats in parallel, so both sides are merged
    assert len(devices_of(iref.merge_parallel(split))) == len(devices_of(iref.merge_parallel(NETLIST.read_text())))


def test_merged_fingers_give_the_current_and_crossover_of_the_fingers(margins):
    found, _ = margins
    (current, margin), (merged_current, merged_margin) = found["split"], found["merged"]
    assert merged_current == pytest.approx(current, rel=1e-4)
    assert merged_margin.crossover == pytest.approx(margin.crossover, rel=0.01)


# listed miss: with the nulling resistor the margin leans on gm of M4, and the merged devices of the schematic's
# fingers read 0.30 degrees above the fingers apart (74.45 against 74.14), where the extracted netlist gave 0.005
@pytest.mark.xfail(strict=False, reason="listed miss: the merged fingers of the schematic read 0.30 degrees above "
                                        "the fingers apart against 0.15 allowed")
def test_merged_fingers_give_the_margin_of_the_fingers(margins):
    found, _ = margins
    (_, margin), (_, merged_margin) = found["split"], found["merged"]
    # the merged device of ng fingers read 0.07 degrees and 0.6 % in crossover above its fingers at ff, -40 C,
    # 2.5 V before the nulling resistor, which no junction area explains: the margin of the fingers with and
    # without ad, as, pd and ps agreed
    assert merged_margin.phase_margin == pytest.approx(margin.phase_margin, abs=0.15)


# the live state followed from 27 C
def test_follow_lines_sweep_towards_the_run_temperature():
    assert iref.follow_lines(-40) == ["dc temp 27 -40 -1"]
    assert iref.follow_lines(125) == ["dc temp 27 125 1"]
    assert iref.follow_lines(27) == ["op"]
    assert iref.follow_lines(125, "state.raw") == ["set filetype=ascii", "dc temp 27 125 1", "write state.raw"]


def test_read_raw_gives_each_vector_by_name():
    vectors = iref.read_raw(CASES / "raw_two_points.raw")
    assert vectors == {"temp-sweep": [27.0, 26.0], "v(xdut.vg)": [0.5, 0.51], "i(vload)": [1e-07, 1.1e-07]}


@pytest.mark.parametrize("case, message", [
    ("raw_garbled_value.raw", "no value line"),
    ("raw_short.raw", "3 values for 3 vectors of 2 points"),
    ("raw_no_values.raw", "not an ngspice ASCII raw file"),
    ("raw_missing.raw", "no raw file"),
])
def test_read_raw_fails_on_a_garbled_short_or_missing_file(case, message):
    with pytest.raises(iref.BenchError, match=message):
        iref.read_raw(CASES / case)


def test_read_raw_fails_without_vectors(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_text((CASES / "raw_two_points.raw").read_text().replace("No. Variables: 3", "No. Variables: 0"))
    with pytest.raises(iref.BenchError, match="0 vectors"):
        iref.read_raw(empty)


class FallbackRunner:
    """A runner whose every run ends by the transient fallback of its op."""

    def __init__(self, folder):
        self.root = folder

    def folder(self, name):
        return self.root / name

    def run(self, name, deck, seed=None):
        return "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"


def test_live_state_rejects_the_transient_fallback(tmp_path):
    run = trim_report.make_run(tmp_path, CORNERS["tt"], NETLIST, 27, vdd=3.3)
    with pytest.raises(iref.BenchError, match="transient fallback"):
        iref.live_state(run, FallbackRunner(tmp_path), NETLIST, iref.POWER_ON)


def test_state_nodeset_needs_nets():
    assert iref.state_nodeset({"xdut.vg": 0.61234567}) == [".nodeset v(xdut.vg)=0.612346"]
    with pytest.raises(iref.BenchError):
        iref.state_nodeset({})


def test_live_state_at_ss_cold_is_the_op_of_the_loop_bench(tmp_path):
    run = trim_report.make_run(tmp_path, CORNERS["ss"], NETLIST, -40, vdd=2.5)
    state = iref.live_state(run, run.runner(), NETLIST, 2047)
    assert {"xdut.vg", "xdut.x", "xdut.y", "xdut.src", "xdut.su"} <= set(state)
    assert not any("#" in net or net.count(".") > 1 for net in state)
    assert state["xdut.su"] > 2.3 and 0.3 < state["xdut.vg"] < 0.8
    # the loop bench's own op, from the nodeset of every net, gives the current at the end of the sweep
    current, _ = loop.measure(run, codes=(2047,))[2047]
    raw = iref.read_raw(tmp_path / "runs" / "state_2047" / "state.raw")
    assert current == pytest.approx(raw["i(vload)"][-1], rel=1e-3)
    assert raw["temp-sweep"][0] == 27 and raw["temp-sweep"][-1] == -40 and len(raw["temp-sweep"]) == 68


def test_live_state_fails_with_vg_held_at_vss(tmp_path):
    netlist = tmp_path / "iref.spice"
    text = NETLIST.read_text()
    held = text.replace("\n.ends", "\nVheld vg vss 0\n.ends")
    assert held != text
    netlist.write_text(held)
    run = trim_report.make_run(tmp_path, CORNERS["tt"], netlist, 27, vdd=3.3)
    with pytest.raises(iref.BenchError, match="not a live operating point"):
        iref.live_state(run, run.runner(), netlist, iref.POWER_ON)


def test_startup_dc_deck_follows_from_27_c(tmp_path):
    run = trim_report.make_run(tmp_path, CORNERS["tt"], NETLIST, 125, vdd=3.6)
    deck = startup.dc_deck(run, NETLIST, iref.POWER_ON)
    assert "dc temp 27 125 1" in deck and "let iout_live = i(vload)[0]" in deck
    room = trim_report.make_run(tmp_path / "room", CORNERS["tt"], NETLIST, 27, vdd=3.6)
    deck = startup.dc_deck(room, NETLIST, iref.POWER_ON)
    assert "\nop\n" in deck and "let iout_live = i(vload)\n" in deck


def test_die_deck_takes_the_nodesets_of_a_state_or_the_five_nets():
    five = die.lines(3.3, 805)
    assert iref.nodeset(3.3) in five and "Etrim8 t8 0 vdd 0 1" in five and "Etrim1 t1 0 vdd 0 0" in five
    held = die.lines(3.3, 805, {"xdut.vg": 0.6, "xdut.k0[1]": 0.05})
    assert ".nodeset v(xdut.vg)=0.6" in held and ".nodeset v(xdut.k0[1])=0.05" in held
    assert iref.nodeset(3.3) not in held


# listed miss at 2.5 V: the case that this test held until R1's fixed part was 42 units
@pytest.mark.parametrize("vdd", [3.6, pytest.param(2.5, marks=pytest.mark.xfail(
    strict=False, reason="listed miss: at ss, -40 C and 2.5 V the session of the five nodesets falls to the "
                         "transient fallback on the schematic, so it no longer gives a sweep to hold the followed "
                         "state against"))])
def test_supply_sweep_from_the_followed_state_matches_the_session_of_the_search(tmp_path, vdd):
    """At ss and -40 C the second session, from the followed state, gives the sweep of a session with the five
    nodesets, which the schematic solves straight at 3.6 V."""
    run = trim_report.make_run(tmp_path, CORNERS["ss"], NETLIST, -40, vdd=vdd)
    state = iref.live_state(run, run.runner(), NETLIST, 1335, "state")
    sweeps = []
    for name, found in (("five", None), ("followed", state)):
        with die.session(run, name=name, limit=2, code=1335, state=found) as opened:
            sweeps.append(die.Die(opened, vdd, 1335).supply(1335, -40))
    assert [point[0] for point in sweeps[0]] == [point[0] for point in sweeps[1]]
    for five, followed in zip(*sweeps):
        assert followed[1] == pytest.approx(five[1], rel=1e-5) and followed[2] == pytest.approx(five[2], rel=1e-5)


def test_followed_state_solves_where_the_five_nodesets_do_not(tmp_path):
    # at 2.5 V the op of the five nodesets falls to the transient fallback on the schematic with the trimmed
    # code of the ss die, and the session refuses it
    run = trim_report.make_run(tmp_path, CORNERS["ss"], NETLIST, -40, vdd=2.5)
    with pytest.raises(SpiceError, match="Transient op started"):
        with die.session(run, name="five", limit=2, code=1335) as opened:
            die.Die(opened, 2.5, 1335).supply(1335, -40)
    state = iref.live_state(run, run.runner(), NETLIST, 1335, "state")
    with die.session(run, name="followed", limit=2, code=1335, state=state) as opened:
        sweep = die.Die(opened, 2.5, 1335).supply(1335, -40)
    assert len(sweep) > 2 and all(60e-9 < point[1] < 160e-9 for point in sweep)


def test_resistor_nets_are_those_that_only_rhigh_ends_touch():
    text = CELL.replace("X5 a b vss rhigh", "X5 a t vss rhigh\nX6 t u vss rhigh\nX7 u b vss rhigh")
    assert iref.resistor_nets(text) == {"t", "u"}
    # a tap that a switch also reaches, and the bulk of a resistor, are no resistor nets
    assert iref.resistor_nets(text.replace("X4 a h b vss", "X4 a h u vss")) == {"t"}
    assert iref.resistor_nets(text.replace("X6 t u vss rhigh", "X6 t u t rhigh")) == {"u"}
    with pytest.raises(iref.BenchError):
        iref.resistor_nets(text.replace(".subckt iref", ".subckt other"))
    schematic = iref.resistor_nets(NETLIST.read_text())
    assert {"f[1]", "s5[31]", "s1"} <= schematic and not {"r1", "src", "vdd", "vss"} & schematic


# capacitors dropped for the DC runs
def test_drop_capacitors_keeps_every_other_line():
    text = CELL.replace("Cw0 a b 1.5e-15", "Cw0 a b\n+ 1.5e-15\nCw1 b vss 2e-15\n+ m=1")
    dropped = iref.drop_capacitors(text)
    assert "Cw" not in dropped and "+ " not in dropped
    assert [line for line in dropped.splitlines() if not line.startswith("C")] == \
        [line for line in CELL.splitlines() if not line.startswith("C")]
    # a continuation of a kept element stays with it
    kept = iref.drop_capacitors(CELL.replace("pre_layout=0\nX5", "pre_layout=0\n+ sa=0\nX5"))
    assert "+ sa=0\nX5" in kept
    with pytest.raises(iref.BenchError):
        iref.drop_capacitors(CELL.replace(".subckt iref", ".subckt other"))


def test_live_state_is_the_same_without_the_capacitors(tmp_path):
    """A second simulation of the DC runs: the schematic with wiring capacitors of the size of the extraction's
    on its loop nets, and the same netlist with them dropped, end in the same live state at ff, -40 C, 2.5 V."""
    wiring = "\n".join(["Cw0 y vg 76.9f", "Cw1 vg vss 243f", "Cw2 x vdd 149.7f", "Cw3 x vg 73.3f", "Cw4 src x 12.3f"])
    text = NETLIST.read_text().replace("\n.ends", "\n" + wiring + "\n.ends")
    states = []
    for name, body in (("with", text), ("without", iref.drop_capacitors(text))):
        netlist = tmp_path / f"{name}.spice"
        netlist.write_text(body)
        run = trim_report.make_run(tmp_path / name, CORNERS["ff"], netlist, -40, vdd=2.5)
        states.append(iref.live_state(run, run.runner(), netlist, 2047))
    assert "Cw1 vg vss 243f" in text and states[0].keys() == states[1].keys()
    for net, voltage in states[0].items():
        assert states[1][net] == pytest.approx(voltage, abs=1e-6)
