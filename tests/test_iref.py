import json
import math
import subprocess

import pytest

from mesabias import operating, pdk, trim_report
from mesabias.benches import iref, loop as loop_bench, startup
from mesabias.sizing import devices
from mesabias.spice import Runner, SpiceError, rows, values

ROOT = devices.ROOT
NETLIST = ROOT / "cells" / "iref" / "iref.spice"
OP = json.loads((ROOT / "doc" / "iref_op.json").read_text())
SIZING = json.loads((ROOT / "doc" / "sizing.json").read_text())
CORNERS = {corner.name: corner for corner in devices.corners()}


def make_run(folder, corner, vdd, temp, netlist=NETLIST):
    return trim_report.make_run(folder, corner, netlist, temp, vdd=vdd)


# netlist patches of the benches
def test_break_at_vg_moves_the_ota_output_alone():
    text = iref.break_at_vg(NETLIST.read_text())
    moved = [line.split()[0] for line in text.splitlines() if " vgo " in f" {line} " and line.startswith("X")]
    assert sorted(moved) == ["XMND", "XMPD"]
    lines = text.splitlines()
    assert lines[lines.index(".ends") - 2:lines.index(".ends")] == ["Vprobe vg vgo dc 0 ac 1", "Iprobe 0 vg dc 0 ac 0"]


def test_break_at_vg_fails_without_the_cell_or_its_output_devices():
    with pytest.raises(iref.BenchError, match="no subcircuit"):
        iref.break_at_vg(NETLIST.read_text().replace(".subckt iref", ".subckt other"))
    garbled = NETLIST.read_text().replace("XMND vg c vss vss", "XMND vg vss vss vss")
    with pytest.raises(iref.BenchError, match="gate on c"):
        iref.break_at_vg(garbled)
    # an extraction with resistance splits vg into pieces, which still count as vg
    pieces = NETLIST.read_text().replace("XMPD vg b vdd", "XMPD vg__2 b__1 vdd")
    assert "XMPD vgo b__1 vdd" in iref.break_at_vg(pieces)


def test_trim_sources_and_their_range():
    lines = iref.trim_sources(iref.POWER_ON, 3.3)
    high = sorted(int(line.split()[1][5:-1]) for line in lines if line.endswith(" 3.3"))
    assert high == [0, 3, 5, 10] and iref.POWER_ON == 1065
    assert all(line.endswith(" 0") for line in iref.trim_sources(0, 3.3))
    assert all(line.endswith(" 2.5") for line in iref.trim_sources(2047, 2.5))
    for code in (-1, 2048):
        with pytest.raises(iref.BenchError):
            iref.trim_sources(code, 3.3)


def test_run_needs_every_setting(tmp_path):
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_CORNER": "tt",
               "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": ""}
    assert iref.Run.from_environment(environ).seed == 1
    with pytest.raises(iref.BenchError):
        iref.Run.from_environment({key: value for key, value in environ.items() if key != "SIGNOFF_VDD"})
    with pytest.raises(iref.BenchError):
        iref.Run.from_environment({**environ, "SIGNOFF_TEMP": "hot"})


def test_live_check_just_inside_and_outside():
    iref.check_live(10.01e-9, 3.3 - 0.199, 3.3, "run")
    iref.check_live(0.999e-6, 3.3, 3.3, "run")
    for current, gate in ((9.99e-9, 3.3), (1.001e-6, 3.3), (100e-9, 3.3 - 0.201)):
        with pytest.raises(iref.BenchError):
            iref.check_live(current, gate, 3.3, "run")


# the start-up figure
def test_startup_error_takes_the_larger_side_in_either_order():
    a = startup.judge(99e-9, 101.5e-9, 100e-9, 100e-9, 3.3, 3.3)
    b = startup.judge(98.5e-9, 101e-9, 100e-9, 100e-9, 3.3, 3.3)
    assert a.error_pct == pytest.approx(1.5) and b.error_pct == pytest.approx(1.5)


def test_startup_band_just_inside_and_outside():
    inside = startup.judge(109.9e-9, 109.9e-9, 109.9e-9, 100e-9, 3.3, 3.3)
    assert inside.in_band and inside.error_pct == pytest.approx(0)
    outside = startup.judge(110.1e-9, 110.1e-9, 110.1e-9, 100e-9, 3.3, 3.3)
    assert not outside.in_band and outside.error_pct == pytest.approx(10.1)
    # the zero state: the DC value and the output both near zero
    zero = startup.judge(1e-12, 2e-12, 1e-12, 100e-9, 0.01, 3.3)
    assert zero.error_pct == pytest.approx(100, abs=0.01)


def test_startup_gate_left_low_or_no_dc_value_fails():
    low_gate = startup.judge(80e-9, 80e-9, 80e-9, 100e-9, 3.3 - 0.21, 3.3)
    assert not low_gate.started and low_gate.error_pct == pytest.approx(20)
    assert startup.judge(100e-9, 100e-9, None, 100e-9, 3.3, 3.3).error_pct == startup.NO_DC_ERROR
    with pytest.raises(iref.BenchError):
        startup.judge(100e-9, 100e-9, 100e-9, 0.0, 3.3, 3.3)


def test_stated_currents_are_those_of_the_operating_table():
    for corner, current in startup.LIVE.items():
        assert current == pytest.approx(OP[corner]["iout"], rel=1e-3), corner


# operating-point table
SHOW = """ Capacitor: Fixed capacitor
     device        c.xdut.xcsu.c1
        ids             ?????????
 psp103va
     device        n.xdut.xm1.nsg13_        n.xdut.xmk0[7].ns
      model        xdut.xm1:sg13g2_h        xdut.xmk0[7]:sg13
        ids              6.9e-08                1e-20
        vds                0.53                 0.1
        vgs                0.53                 0.0
        vsb                    0                   0
        vth                 0.66                 0.7
        vgt                -0.13                -0.7
       vdss                 0.08                0.05
"""


def test_device_table_reads_the_show_columns():
    table = operating.device_table(SHOW, "log")
    assert set(table) == {"xm1", "xmk0[7]"} and table["xm1"]["vth"] == 0.66
    assert operating.region(table["xm1"]) == "weak, saturated"
    assert operating.region(table["xmk0[7]"]) == "off"
    assert operating.region({**table["xm1"], "vgt": 0.1, "vds": 0.05}) == "strong, linear"
    with pytest.raises(SpiceError):
        operating.device_table(SHOW.replace("0.53                 0.1", "0.53                 x"), "log")
    with pytest.raises(SpiceError):
        operating.device_table(SHOW.replace("        vth                 0.66                 0.7\n", ""), "log")
    with pytest.raises(SpiceError):
        operating.device_table("", "log")


def test_equation7_by_hand():
    # 20 mV of threshold difference and k = e: 20 mV + n VT
    drop = operating.equation7({"vth": 0.68}, {"vth": 0.66}, 1.3, math.e, temp=27)
    assert drop == pytest.approx(0.02 + 1.3 * 0.025865, rel=1e-3)


def test_worst_stress_in_either_order():
    figures = {"tt": {"stress": {"m": {"vgs": 3.3, "vds": 1.0, "vgb": 2.0}}},
               "ff": {"stress": {"m": {"vgs": 3.6, "vds": 0.5, "vgb": 2.0}}}}
    worst = operating.worst_stress(figures)
    assert worst["m"]["vgs"] == (3.6, "ff") and worst["m"]["vds"] == (1.0, "tt")
    reverse = operating.worst_stress(dict(reversed(list(figures.items()))))
    assert reverse["m"]["vgs"] == (3.6, "ff") and reverse["m"]["vds"] == (1.0, "tt")


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return Runner(tmp_path_factory.mktemp("iref"), pdk.spiceinit(), jobs=1)


def test_operating_point_against_committed_table(runner):
    found, table = operating.point(runner, CORNERS["tt"], 3.3, "op_tt")
    assert found["iout"] == pytest.approx(OP["tt"]["iout"], rel=1e-4)
    assert found["v_vg"] == pytest.approx(OP["tt"]["nodes"]["vg"], abs=1e-4)
    # equation 7 within 10 % of the simulated drop at every corner
    for corner in CORNERS:
        assert OP[corner]["drop_eq7"] == pytest.approx(OP[corner]["drop"], rel=operating.EQUATION_LIMIT), corner


# loop-breaking DC sweep: vg driven, the current that the OTA returns into vg
def sweep_deck(corner, temp, step=0.0025):
    netlist = iref.break_at_vg(NETLIST.read_text()).replace("Vprobe vg vgo dc 0 ac 1",
                                                           "Vprobe vg vgo dc 0 ac 1\nVforce vg vss dc 0")
    lines = [f"* iref loop broken at vg, {corner.name} {temp}", *devices.header(corner),
             f".lib cornerCAP.lib cap_{corner.res}", netlist, *iref.cell_lines(corner.vdd, iref.POWER_ON), ".control",
             f"option temp = {temp:g}",
             # downwards from a strongly on loop, because the first point converges there and not at zero
             f"dc v.xdut.vforce 1.2 0 {-step:g}", "let back = i(v.xdut.vprobe)", "let iout = i(vload)",
             "let drive = v(xdut.vg)", "let index = 0", "while index < length(drive)",
             "let gate = drive[index]", "let current = back[index]", "let out = iout[index]",
             'echo "s $&gate $&current $&out"', "let index = index + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(points, floor=0.05, quiet=1e-10):
    """Gate voltages above floor where the returned current changes sign, with the output current there.
    Points whose current is below quiet are the zero state's leakage and are left out."""
    found = []
    # a sinking output cannot give a negative iout: such a sweep point is not a solution
    points = [point for point in points if point[0] > floor and abs(point[1]) >= quiet and point[2] >= 0]
    for (gate, current, out), (gate_next, current_next, out_next) in zip(points, points[1:]):
        if (current > 0) != (current_next > 0):
            share = current / (current - current_next)
            # the output current is exponential in vg, so it is interpolated in its logarithm
            low, high = (math.log(max(value, 1e-30)) for value in (out, out_next))
            found.append((gate + share * (gate_next - gate), math.exp(low + share * (high - low))))
    return found


def test_crossings_by_hand_in_either_sense():
    assert crossings([(0.1, -1.0, 1.0), (0.2, 1.0, 4.0)]) == [pytest.approx((0.15, 2.0))]
    assert crossings([(0.1, 1.0, 1.0), (0.2, -3.0, 16.0)]) == [pytest.approx((0.125, 2.0))]
    assert crossings([(0.01, -1.0, 0.0), (0.03, 1.0, 0.0)]) == []
    assert crossings([(0.1, -1.0, 0.0), (0.2, 1.0, -1e-6), (0.3, -1.0, 0.0)]) == []
    # leakage that flips sign near zero current is not an operating point
    assert crossings([(0.1, -1e-11, 0.0), (0.2, 2e-11, 0.0), (0.3, 1e-9, 0.0)]) == []


SWEEP_MISS = pytest.mark.xfail(strict=True, reason="listed miss: at tt and -40 C the sweep stops on ngspice's singular "
                                                   "matrix at an rhigh node of R1 while it steps gmin")


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=SWEEP_MISS), "ss", "ff", "sf", "fs"])
def test_one_operating_point_besides_zero(runner, corner):
    for temp in (-40, 27, 125):
        name = f"sweep_{corner}_{temp}".replace("-", "m")
        log = runner.run(name, sweep_deck(CORNERS[corner], temp))
        points = rows(log, "s", 3, 481, runner.folder(name))
        found = crossings(points)
        assert len(found) == 1, (corner, temp, found)
        gate, current = found[0]
        assert 0.25 < gate < 0.75 and 30e-9 < current < 300e-9, (corner, temp, found)
        if temp == 27:
            # the same point as the operating-point table, which equation 7 holds within 10 %
            assert gate == pytest.approx(OP[corner]["nodes"]["vg"], abs=2e-3)
            assert current == pytest.approx(OP[corner]["iout"], rel=0.03)


# loop probe against the hand calculation and the sizing study
def gm_deck():
    names = ("xmb", "xm1", "xm4", "xmpa")
    kinds = {"xm1": "pmos", "xmpa": "pmos"}
    probes = [f"@n.xdut.{name}.nsg13_hv_{kinds.get(name, 'nmos')}[{value}]" for name in names
              for value in ("gm", "cgg")]
    corner = CORNERS["tt"]
    lines = ["* small-signal values at tt", *devices.header(corner), ".lib cornerCAP.lib cap_typ", f".include {NETLIST}",
             *iref.cell_lines(3.3, iref.POWER_ON), iref.NODESET, ".control", "op",
             *(f"let v{index} = {probe}" for index, probe in enumerate(probes)),
             "print " + " ".join(f"v{index}" for index in range(len(probes))), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def test_loop_probe_against_hand_poles_and_the_study(runner, tmp_path):
    deck, names = gm_deck()
    log = runner.run("gm_tt", deck)
    found = values(log, [f"v{index}" for index in range(2 * len(names))], runner.folder("gm_tt"))
    small = {name: (found[f"v{2 * index}"], found[f"v{2 * index + 1}"]) for index, name in enumerate(names)}
    cc, cx = 1.0e-12, 5.0e-12

    # dominant pole by the Miller capacitor: the OTA's gm over Cc; the poles at x (1/gm of M1 against Cx and
    # the gates of M1, M2 and the OTA input) and at the OTA's mirror node take phase at the crossover
    crossover = small["xmb"][0] / (2 * math.pi * cc)
    pole_x = small["xm1"][0] / (2 * math.pi * (cx + small["xm1"][1] + small["xmb"][1]))
    pole_mirror = small["xmpa"][0] / (2 * math.pi * 2 * small["xmpa"][1])
    hand = 90 - math.degrees(math.atan(crossover / pole_x)) - math.degrees(math.atan(crossover / pole_mirror))

    run = make_run(tmp_path, CORNERS["tt"], 3.3, 27)
    results = loop_bench.measure(run, codes=(iref.POWER_ON,))
    _, margin = results[iref.POWER_ON]
    assert 0.5 < margin.crossover / crossover < 2
    assert margin.phase_margin == pytest.approx(hand, abs=20)
    study = SIZING["loop"]["chosen"]["tt_27"]["phase_margin"]
    assert margin.phase_margin == pytest.approx(study, abs=15)


# listed miss: the capacitor cut does not make the start-up settle late
@pytest.mark.xfail(strict=True, reason="the loop stays stable with Cc, Cx and C1 at 0.1 pF (22 to 55 degrees), so "
                                       "the output settles within 1 ms and the start-up row cannot catch the cut")
def test_compensation_cut_fails_the_startup_figure(tmp_path):
    work = tmp_path / "work"
    (work / "cells" / "iref").mkdir(parents=True)
    netlist = work / "cells" / "iref" / "iref.spice"
    netlist.write_text(NETLIST.read_text())
    (work / "cells" / "iref" / "iref.sch").write_text((NETLIST.parent / "iref.sch").read_text())
    patch = ROOT / "tests" / "faults" / "compensation_cut.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=work, check=True)
    run = make_run(tmp_path, CORNERS["ff"], 2.5, -40, netlist=netlist)
    assert startup.measure(run).error_pct > 2.0


def test_offset_pair_moves_the_gate_of_m2_alone():
    text = iref.offset_pair(NETLIST.read_text(), 0.002)
    assert "XM2 y gate2 src vdd" in text and "XM1 x x vdd vdd" in text
    lines = text.splitlines()
    assert lines[lines.index(".ends") - 1] == "Voffset x gate2 0.002"
    with pytest.raises(iref.BenchError, match="0 devices"):
        iref.offset_pair(NETLIST.read_text().replace("XM2 y x src", "XM2 y x vdd"), 0.002)
