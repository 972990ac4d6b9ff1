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
    assert high == [1, 2, 5, 10] and iref.POWER_ON == 1062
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
      sdint                    1                   1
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


def stress_row(**volts):
    return {quantity: volts.get(quantity, 0.0) for quantity in operating.QUANTITIES}


def test_worst_stress_in_either_order():
    figures = {"tt": {"stress": {"m": stress_row(vgs=3.3, vds=1.0, vdb=1.7)}},
               "ff": {"stress": {"m": stress_row(vgs=3.6, vds=0.5, vdb=1.5)}}}
    for order in (figures, dict(reversed(list(figures.items())))):
        worst = operating.worst_stress(order)
        assert worst["m"]["vgs"] == (3.6, "ff") and worst["m"]["vds"] == (1.0, "tt")
        assert worst["m"]["vdb"] == (1.7, "tt")


def test_worst_stress_fails_on_a_missing_device_or_voltage():
    whole = {"m": stress_row(vgs=1.0), "n": stress_row(vgs=2.0)}
    with pytest.raises(SpiceError, match="other devices"):
        operating.worst_stress({"tt": {"stress": whole}, "ff": {"stress": {"m": whole["m"]}}})
    short = {"m": {quantity: 1.0 for quantity in operating.QUANTITIES if quantity != "vdb"}}
    with pytest.raises(SpiceError, match="vdb"):
        operating.worst_stress({"tt": {"stress": short}})
    with pytest.raises(SpiceError):
        operating.worst_stress({})


def test_stress_in_the_netlist_terminals_either_way_round():
    # NMOS with d at 0.5 V, g at 2.0 V, s at 1.5 V and b at 0, as PSP prints it with source and drain swapped
    swapped = {"m": {"vgs": 1.5, "vds": 1.0, "vsb": 0.5, "sdint": -1}}
    volts = operating.stress(swapped)["m"]
    assert volts == pytest.approx({"vgs": 0.5, "vgd": 1.5, "vgb": 2.0, "vds": 1.0, "vdb": 0.5, "vsb": 1.5})
    straight = operating.stress({"m": {"vgs": 0.5, "vds": -1.0, "vsb": 1.5, "sdint": 1}})["m"]
    assert straight == pytest.approx(volts)
    with pytest.raises(SpiceError, match="sdint"):
        operating.stress({"m": {"vgs": 0.5, "vds": 1.0, "vsb": 1.5, "sdint": 0}})


def test_voltages_marked_against_the_card_and_the_rating():
    assert operating.mark("vgs", 2.999) == "2.999"
    assert operating.mark("vds", 3.001) == "3.001 over 3.0"
    assert operating.mark("vgd", 3.301) == "3.301 over 3.0 and 3.3"
    assert operating.mark("vdb", 1.599) == "1.599"
    assert operating.mark("vdb", 1.601) == "1.601 over 1.6"
    assert operating.mark("vsb", 1.601) == "1.601 over 1.6"
    assert operating.mark("vsb", 3.301) == "3.301 over 1.6 and 3.3"
    with pytest.raises(KeyError):
        operating.mark("vgx", 1.0)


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


# loop-breaking sweep: vg driven, the current that the OTA returns into vg
RAMP_TIME = 1e4
POINTS = 481
LEAKAGE = 1e-12


def sweep_deck(corner, temp, ramp_time=RAMP_TIME):
    # A DC sweep lost convergence where the start-up gate swings (vg near 0.2 V), and the transient operating
    # point that ngspice fell back on there was no solution (iout near -1.5 uA). A ramp of 1.2 V over 1e4 s
    # is slow enough to stand for the DC curve: its crossings matched those of the DC sweep within 0.1 mV, and a
    # ramp ten times faster moved them by up to 1.7 mV.
    netlist = iref.break_at_vg(NETLIST.read_text()).replace(
        "Vprobe vg vgo dc 0 ac 1", f"Vprobe vg vgo dc 0 ac 1\nVforce vg vss pwl(0 1.2 {ramp_time:g} 0)")
    step = ramp_time / (POINTS - 1)
    lines = [f"* iref loop broken at vg, {corner.name} {temp}", *devices.header(corner),
             f".lib cornerCAP.lib cap_{corner.res}", netlist, *iref.cell_lines(corner.vdd, iref.POWER_ON), ".control",
             f"option temp = {temp:g}",
             # downwards from a strongly on loop, because the first point converges there and not at zero
             f"tran {step:g} {ramp_time:g} 0 {step:g}", "linearize", "let back = i(v.xdut.vprobe)",
             "let iout = i(vload)", "let drive = v(xdut.vg)", "let index = 0", "while index < length(drive)",
             "let gate = drive[index]", "let current = back[index]", "let out = iout[index]",
             'echo "s $&gate $&current $&out"', "let index = index + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(points, floor=0.05, quiet=1e-10):
    """Gate voltages above floor where the returned current changes sign, with the output current there.
    Points whose current is below quiet are the zero state's leakage and are left out."""
    sinking = [point for point in points if point[2] < -LEAKAGE]
    if sinking:
        raise ValueError(f"{len(sinking)} points give a negative output current, first at vg {sinking[0][0]:g} V")
    found = []
    points = [point for point in points if point[0] > floor and abs(point[1]) >= quiet]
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
    # leakage that flips sign near zero current is not an operating point
    assert crossings([(0.1, -1e-11, 0.0), (0.2, 2e-11, 0.0), (0.3, 1e-9, 0.0)]) == []


def test_crossings_fail_on_a_sinking_output():
    assert crossings([(0.1, -1.0, 0.0), (0.2, 1.0, -0.9e-12)]) == [pytest.approx((0.15, 0.0))]
    with pytest.raises(ValueError, match="1 points give a negative output current, first at vg 0.2"):
        crossings([(0.1, -1.0, 0.0), (0.2, 1.0, -1.1e-12), (0.3, -1.0, 0.0)])


SWEEPS = [(corner, temp) for corner in CORNERS for temp in (-40, 27, 125)]


@pytest.mark.parametrize("corner,temp", SWEEPS, ids=[f"{corner}_{temp}" for corner, temp in SWEEPS])
def test_one_operating_point_besides_zero(runner, corner, temp):
    name = f"sweep_{corner}_{temp}".replace("-", "m")
    log = runner.run(name, sweep_deck(CORNERS[corner], temp))
    # a start that ngspice could only reach by its transient fallback is not taken as a solution
    assert "transient op" not in log.lower()
    points = rows(log, "s", 3, POINTS, runner.folder(name))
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
             *iref.cell_lines(3.3, iref.POWER_ON), iref.nodeset(3.3), ".control", "op",
             *(f"let v{index} = {probe}" for index, probe in enumerate(probes)),
             "print " + " ".join(f"v{index}" for index in range(len(probes))), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


# cap_cmim of the kit's typical card: 1.5 fF/um2 and 0.04 fF/um of perimeter
MIM_AREA = 1.5e-15
MIM_EDGE = 0.04e-15
# the hand figures leave out the signal that reaches the OTA's other input through x and the current of M2 into
# y, which take about 13 % off the crossover at tt; a Cc off by a factor of 2 moves the ratio by about 1.8
CROSSOVER_WINDOW = 0.25
MARGIN_WINDOW = 10.0


def mim(text, name):
    """Capacitance of a cap_cmim instance of the netlist, from its drawn width and length in um."""
    fields = dict(field.split("=") for field in next(line for line in text.splitlines()
                                                      if line.startswith(f"{name} ")).split()[3:] if "=" in field)
    width, length = (float(fields[key].rstrip("u")) for key in ("w", "l"))
    return MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)


def hand_loop(small, cc, cx, rz=0.0):
    """Crossover and margin of the OTA's gm into Cc, with the poles at x and at the OTA's mirror node, and the
    zero that a nulling resistor rz larger than 1/gm of M4 puts at 1 / (2 pi Cc (rz - 1/gm))."""
    unity = small["xmb"][0] / (2 * math.pi * cc)
    pole_x = small["xm1"][0] / (2 * math.pi * (cx + small["xm1"][1] + small["xmb"][1]))
    pole_mirror = small["xmpa"][0] / (2 * math.pi * 2 * small["xmpa"][1])
    gm4 = small["xm4"][0] if "xm4" in small else 0.0
    zero = 1 / (2 * math.pi * cc * (rz - 1 / gm4)) if rz * gm4 > 1 else math.inf
    low, high = unity / 10, unity * 10
    for _ in range(60):
        middle = math.sqrt(low * high)
        gain = (unity / middle / math.hypot(1, middle / pole_x) / math.hypot(1, middle / pole_mirror) *
                math.hypot(1, middle / zero))
        low, high = (middle, high) if gain > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    margin = (90 - math.degrees(math.atan(crossover / pole_x)) - math.degrees(math.atan(crossover / pole_mirror)) +
              math.degrees(math.atan(crossover / zero)))
    return crossover, margin


def nulling(text):
    """The nulling resistor of the netlist from its drawn squares and the sizing study's rhigh at tt."""
    squares = 0.0
    for line in text.splitlines():
        if line.startswith("XRZ["):
            fields = dict(field.split("=") for field in line.split()[5:] if "=" in field)
            squares += float(fields["l"].rstrip("u")) / float(fields["w"].rstrip("u"))
    if not squares:
        raise ValueError("the netlist has no nulling resistor")
    return squares * SIZING["resistors"]["typ"]["ohm_per_square"]


def hand_misses(crossover, margin, hand):
    expected_crossover, expected_margin = hand
    misses = []
    if abs(crossover / expected_crossover - 1) > CROSSOVER_WINDOW:
        misses.append(f"crossover {crossover / 1e3:.1f} kHz against {expected_crossover / 1e3:.1f} kHz by hand")
    if abs(margin - expected_margin) > MARGIN_WINDOW:
        misses.append(f"margin {margin:.1f} against {expected_margin:.1f} degrees by hand")
    return misses


def test_hand_comparison_just_inside_and_outside_each_window():
    hand = (10e3, 60.0)
    assert hand_misses(12.49e3, 60.0, hand) == [] and hand_misses(7.51e3, 60.0, hand) == []
    assert hand_misses(12.51e3, 60.0, hand) and hand_misses(7.49e3, 60.0, hand)
    assert hand_misses(10e3, 69.9, hand) == [] and hand_misses(10e3, 50.1, hand) == []
    assert hand_misses(10e3, 70.1, hand) and hand_misses(10e3, 49.9, hand)


def test_hand_loop_by_hand():
    # gm 2 pi uS into 1 pF: 1 MHz; poles far away leave 90 degrees, a pole at the unity frequency takes 45 and
    # moves the crossover to 1 MHz / sqrt(golden ratio)
    far = (1.0, 1e-18)
    assert hand_loop({"xmb": (2 * math.pi * 1e-6, 0), "xm1": far, "xmpa": far}, 1e-12, 1e-12)[1] == (
        pytest.approx(90, abs=1e-3))
    crossover, margin = hand_loop({"xmb": (2 * math.pi * 1e-6, 0), "xm1": (2 * math.pi * 5e-6, 0), "xmpa": far},
                                  1e-12, 5e-12)
    assert crossover == pytest.approx(1e6 / math.sqrt((1 + math.sqrt(5)) / 2), rel=1e-6)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossover / 1e6)), abs=1e-3)
    # a zero at the pole cancels it: 1 MHz and 90 degrees again; 1/gm of M4 of 1 Mohm against 1 pF puts the zero
    # of 2 Mohm at 1 / (2 pi 1 us)
    small = {"xmb": (2 * math.pi * 1e-6, 0), "xm1": (2 * math.pi * 5e-6, 0), "xmpa": far, "xm4": (1e-6, 0)}
    crossover, margin = hand_loop(small, 1e-12, 5e-12, rz=1e6 + 1e6 / (2 * math.pi))
    assert crossover == pytest.approx(1e6, rel=1e-6) and margin == pytest.approx(90, abs=1e-3)
    assert hand_loop(small, 1e-12, 5e-12, rz=0.5e6) == hand_loop({**small, "xm4": (0, 0)}, 1e-12, 5e-12)


def test_mim_of_the_netlist():
    text = NETLIST.read_text()
    assert mim(text, "XCC") == pytest.approx(1.5e-15 * 25.8 ** 2 + 0.04e-15 * 4 * 25.8)
    assert 0.99e-12 < mim(text, "XCC") < 1.01e-12 and 4.99e-12 < mim(text, "XCX") < 5.02e-12


@pytest.fixture(scope="module")
def small_signal(runner):
    deck, names = gm_deck()
    log = runner.run("gm_tt", deck)
    found = values(log, [f"v{index}" for index in range(2 * len(names))], runner.folder("gm_tt"))
    return {name: (found[f"v{2 * index}"], found[f"v{2 * index + 1}"]) for index, name in enumerate(names)}


def probe(folder, scale=1.0):
    """The loop bench at tt, 27 C and 3.3 V with Cc's area scaled, and its crossover and margin."""
    text = NETLIST.read_text()
    if scale != 1.0:
        side = 25.8 * math.sqrt(scale)
        text = text.replace("XCC vg yc cap_cmim w=25.8u l=25.8u", f"XCC vg yc cap_cmim w={side:.4f}u l={side:.4f}u")
        assert text != NETLIST.read_text()
    netlist = folder / "iref.spice"
    netlist.write_text(text)
    _, margin = loop_bench.measure(make_run(folder, CORNERS["tt"], 3.3, 27, netlist=netlist),
                                   codes=(iref.POWER_ON,))[iref.POWER_ON]
    return margin.crossover, margin.phase_margin


def test_loop_probe_against_hand_poles_and_the_study(small_signal, tmp_path):
    text = NETLIST.read_text()
    hand = hand_loop(small_signal, mim(text, "XCC"), mim(text, "XCX"), nulling(text))
    crossover, margin = probe(tmp_path)
    assert hand_misses(crossover, margin, hand) == []
    study = SIZING["loop"]["chosen"]["tt_27"]["phase_margin"]
    assert margin == pytest.approx(study, abs=15)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_hand_comparison_fails_with_cc_off_by_two(small_signal, tmp_path, scale):
    text = NETLIST.read_text()
    hand = hand_loop(small_signal, mim(text, "XCC"), mim(text, "XCX"), nulling(text))
    crossover, margin = probe(tmp_path, scale)
    assert any(miss.startswith("crossover") for miss in hand_misses(crossover, margin, hand))


def patched(folder, patch):
    """A copy of the files that a patch names, with the patch applied, and the copy's netlist."""
    work = folder / "work"
    names = [line[6:].strip() for line in patch.read_text().splitlines() if line.startswith("--- a/")]
    for name in names:
        (work / name).parent.mkdir(parents=True, exist_ok=True)
        (work / name).write_text((ROOT / name).read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=work, check=True)
    return work / "cells" / "iref" / "iref.spice"


# listed miss: the capacitor cut does not make the start-up settle late
@pytest.mark.xfail(strict=True, reason="the loop stays stable with Cc and Cx at 0.1 pF (20 to 51 degrees), so "
                                       "the output settles within 1 ms and the start-up row cannot catch the cut")
def test_compensation_cut_fails_the_startup_figure(tmp_path):
    netlist = patched(tmp_path, ROOT / "tests" / "faults" / "compensation_cut.patch")
    run = make_run(tmp_path, CORNERS["ff"], 2.5, -40, netlist=netlist)
    assert startup.measure(run).error_pct > 2.0


def test_offset_pair_moves_the_gate_of_m2_alone():
    text = iref.offset_pair(NETLIST.read_text(), 0.002)
    assert "XM2 y gate2 src vdd" in text and "XM1 x x vdd vdd" in text
    lines = text.splitlines()
    assert lines[lines.index(".ends") - 1] == "Voffset x gate2 0.002"
    with pytest.raises(iref.BenchError, match="0 devices"):
        iref.offset_pair(NETLIST.read_text().replace("XM2 y x src", "XM2 y x vdd"), 0.002)
