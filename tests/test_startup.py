from dataclasses import replace

import pytest

from mesabias import trim_report
from mesabias.benches import iref, startup
from mesabias.sizing import devices
from mesabias.spice import SpiceError
from test_iref import patched

ROOT = devices.ROOT
NETLIST = ROOT / "cells" / "iref" / "iref.spice"
CORNERS = {corner.name: corner for corner in devices.corners()}
CONDITIONS = {corner.name: corner for corner in trim_report.conditions()}
NA = 1e-9
LOW, HIGH = startup.RANGE


def judge(dc, live, gate=3.3, low=None, high=None):
    low = dc if low is None else low
    high = dc if high is None else high
    return startup.judge(low, high, dc, live, gate, 3.3)


# the judge
def test_error_takes_the_larger_side_in_either_order():
    a = judge(100 * NA, 100 * NA, low=99 * NA, high=101.5 * NA)
    b = judge(100 * NA, 100 * NA, low=98.5 * NA, high=101 * NA)
    assert a.valid and b.valid
    assert a.error_pct == pytest.approx(1.5) and b.error_pct == pytest.approx(1.5)


@pytest.mark.parametrize("ratio, inside", [(0.899, False), (0.901, True), (1.099, True), (1.101, False)])
def test_band_edges(ratio, inside):
    result = judge(ratio * 100 * NA, 100 * NA)
    assert result.in_band is inside and result.in_range and result.started
    if inside:
        assert result.error_pct == pytest.approx(0)
    else:
        assert result.error_pct >= startup.NO_DC_ERROR


@pytest.mark.parametrize("live, inside", [(LOW * 0.999, False), (LOW * 1.001, True), (HIGH * 0.999, True),
                                          (HIGH * 1.001, False)])
def test_range_edges(live, inside):
    # output and DC value equal to the 27 C current, so the range alone decides
    result = judge(live, live)
    assert result.in_range is inside and result.in_band and result.started
    if inside:
        assert result.error_pct == pytest.approx(0)
    else:
        assert result.error_pct >= startup.NO_DC_ERROR


def test_error_against_the_clamped_current_beyond_full_scale():
    # a start-up device left on: 27 C current far above the range, output three times its top
    result = judge(3 * HIGH, 3 * HIGH)
    assert not result.in_range and result.error_pct == pytest.approx(200)


def test_zero_state():
    result = judge(1e-12, 1e-12, gate=0.01, high=2e-12)
    assert not (result.in_range or result.started) and result.in_band
    assert result.error_pct == pytest.approx(100, abs=0.01)


def test_start_up_gate_left_low():
    just_on = judge(100 * NA, 100 * NA, gate=3.3 - 0.201)
    assert not just_on.started and just_on.error_pct >= startup.NO_DC_ERROR
    just_off = judge(100 * NA, 100 * NA, gate=3.3 - 0.199)
    assert just_off.started and just_off.error_pct == pytest.approx(0)


def test_no_dc_value_is_full_scale():
    result = startup.judge(100 * NA, 100 * NA, None, None, 3.3, 3.3)
    assert result.error_pct == startup.NO_DC_ERROR and not result.valid


def test_missing_27c_current_or_a_value_not_a_number_fails():
    with pytest.raises(iref.BenchError):
        startup.judge(100 * NA, 100 * NA, 100 * NA, None, 3.3, 3.3)
    with pytest.raises(iref.BenchError):
        startup.judge(float("nan"), 100 * NA, 100 * NA, 100 * NA, 3.3, 3.3)


# reading the logs
DC_LOG = "iout_dc = 9.9e-08\nstart_gate = 3.3\niout_live = 1.0e-07\nleak = 2.5e-12\n"
RAMP_LOG = "iout_high = 9.91e-08\niout_low = 9.89e-08\nstart_gate_end = 3.299\n"


class CannedRunner:
    def __init__(self, logs):
        self.logs = logs

    def folder(self, name):
        return name

    def run(self, name, deck, seed=None):
        log = self.logs[name]
        if isinstance(log, Exception):
            raise log
        return log


class CannedRun:
    """A run whose ngspice logs are given; the bench writes its merged netlist into folder."""
    corner, vdd, temp, netlist, header, seed = "tt", 3.3, 27, NETLIST, "header.spice", 1

    def __init__(self, folder, **logs):
        self.folder = folder
        self.logs = {"dc": DC_LOG, "ramp": RAMP_LOG, **logs}

    def runner(self):
        return CannedRunner(self.logs)


def test_measure_reads_both_runs(tmp_path):
    result = startup.measure(CannedRun(tmp_path))
    assert result.valid and result.dc == 99e-9 and result.live == 100e-9 and result.leak == 2.5e-12
    assert result.error_pct == pytest.approx(0.1 / 99 * 100)


@pytest.mark.parametrize("log", [DC_LOG.replace("1.0e-07", "1.0e-O7"), DC_LOG.replace("iout_live", "iout_lve"),
                                 DC_LOG + "iout_live = 1e-07\n", ""])
def test_garbled_or_missing_dc_value_counts_as_full_scale(tmp_path, log):
    assert startup.measure(CannedRun(tmp_path, dc=log)).error_pct == startup.NO_DC_ERROR


def test_transient_fallback_is_no_dc_value(tmp_path):
    log = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n" + DC_LOG
    assert startup.measure(CannedRun(tmp_path, dc=log)).error_pct == startup.NO_DC_ERROR


def test_failed_dc_run_counts_as_full_scale(tmp_path):
    assert startup.measure(CannedRun(tmp_path, dc=SpiceError("singular"))).error_pct == startup.NO_DC_ERROR


@pytest.mark.parametrize("log", [RAMP_LOG.replace("3.299", "nan"), RAMP_LOG.replace("iout_low", "iout_lo"), ""])
def test_garbled_or_missing_ramp_value_fails(tmp_path, log):
    with pytest.raises(SpiceError):
        startup.measure(CannedRun(tmp_path, ramp=log))


# the bench on the schematic
def bench(tmp_path, corner, temp, vdd, netlist=NETLIST):
    run = trim_report.make_run(tmp_path / "run", corner, netlist, temp, vdd=vdd)
    return startup.measure(run)


@pytest.mark.parametrize("name", sorted(CORNERS))
def test_bench_at_every_corner(tmp_path, name):
    result = bench(tmp_path, CORNERS[name], -40, 2.5)
    assert result.valid and result.error_pct < 2, result


def test_bench_at_a_corner_that_no_table_names(tmp_path):
    result = bench(tmp_path, replace(CORNERS["ss"], name="slow_cold"), -40, 2.5)
    assert result.valid and result.error_pct < 2, result


# the least and greatest 27 C current over corners, crossings and supplies; a move of either toward the
# range edges means the sizes have changed and RANGE needs a new run
@pytest.mark.parametrize("name, vdd", [("ss", 3.6), ("ff", 2.5)])
def test_27c_current_at_the_extremes_inside_the_range(tmp_path, name, vdd):
    run = trim_report.make_run(tmp_path, CONDITIONS[name], NETLIST, startup.LIVE_TEMP, vdd=vdd)
    runner = run.runner()
    split = tmp_path / "iref_leak.spice"
    split.write_text(iref.split_startup(NETLIST.read_text()))
    log = runner.run("dc", startup.dc_deck(run, split, iref.POWER_ON))
    _, live, _ = startup.read_dc(log, runner.folder("dc"))
    assert LOW * 1.05 <= live <= HIGH * 0.95, live


@pytest.mark.parametrize("fault", ["startup_gate_vdd", "startup_gate_vss"])
def test_startup_faults_fail_the_figure(tmp_path, fault):
    netlist = patched(tmp_path, ROOT / "tests" / "faults" / f"{fault}.patch")
    result = bench(tmp_path, CORNERS["tt"], -40, 3.6, netlist=netlist)
    assert not result.valid and result.error_pct > 2


# the start-up branch's current into vg
def test_split_moves_the_startup_branch_alone():
    text = iref.split_startup(NETLIST.read_text())
    assert "XMSU[1] vgleak su sumid vdd" in text and "Vleak vgleak vg 0" in text
    assert "XMPD vg b vdd vdd" in text and "XMSU[0] sumid su vdd vdd" in text


def test_split_without_a_startup_branch_fails():
    text = "\n".join(line for line in NETLIST.read_text().splitlines() if not line.startswith("XMSU[1] "))
    with pytest.raises(iref.BenchError, match="no start-up branch"):
        iref.split_startup(text + "\n")


@pytest.mark.parametrize("log", [DC_LOG.replace("leak", "leek"), DC_LOG.replace("2.5e-12", "2.5e-1Z")])
def test_garbled_or_missing_leak_is_no_dc_value(tmp_path, log):
    result = startup.measure(CannedRun(tmp_path, dc=log))
    assert result.error_pct == startup.NO_DC_ERROR and result.leak != result.leak


def test_leak_equals_the_startup_stack_alone_at_the_same_bias(tmp_path):
    # second simulation: the two start-up units by themselves, their drain, gate and source held at the
    # voltages that the followed live state gives at 125 C
    run = trim_report.make_run(tmp_path, CORNERS["tt"], NETLIST, 125, vdd=3.6)
    runner = run.runner()
    split = tmp_path / "iref_leak.spice"
    split.write_text(iref.split_startup(NETLIST.read_text()))
    log = runner.run("dc", startup.dc_deck(run, split, iref.POWER_ON))
    _, _, leak = startup.read_dc(log, runner.folder("dc"))
    state = iref.live_state(run, runner, split, iref.POWER_ON)

    sizes = "w=0.5u l=10u ng=1 m=1"
    deck = [f"* start-up stack alone", f".include {run.header}", f"Vdd vdd 0 3.6", f"Vgate su 0 {state['xdut.su']:g}",
            f"Vdrain vg 0 {state['xdut.vg']:g}", f"XMSU1 vg su sumid vdd sg13_hv_pmos {sizes}",
            f"XMSU0 sumid su vdd vdd sg13_hv_pmos {sizes}", ".control", "op", "let alone = i(vdrain)",
            "print alone", ".endc", ".end"]
    alone = startup.values(runner.run("alone", "\n".join(deck) + "\n"), ["alone"], "alone")["alone"]
    assert leak > 0 and alone > 0
    assert leak == pytest.approx(alone, rel=0.02)


def test_ramp_with_klu_agrees_with_the_sparse_solver(tmp_path):
    # second simulation of the ramp: the bench's deck without KLU, at the case where KLU with the default gmin
    # left iout 0.8 % off
    run = trim_report.make_run(tmp_path, CORNERS["ss"], NETLIST, -40, vdd=3.6)
    runner = run.runner()
    deck = startup.ramp_deck(run, NETLIST, iref.POWER_ON)
    figures = {}
    for name, text in (("klu", deck), ("sparse", deck.replace(iref.KLU + "\n", ""))):
        figures[name] = startup.read_ramp(runner.run(name, text), runner.folder(name))
    assert iref.KLU in deck
    assert figures["klu"][0] == pytest.approx(figures["sparse"][0], rel=1e-3)
    assert figures["klu"][1] == pytest.approx(figures["sparse"][1], rel=1e-3)
