import math
from dataclasses import dataclass, replace

from mesabias.benches import iref
from mesabias.spice import SpiceError, values

RAMP = 1e-3
WINDOW = (2.0e-3, 2.2e-3)
MAX_STEP = 5e-6
BAND = 0.10
LIVE_TEMP = iref.START_TEMP
# The 27 C current of the power-on code ran from 70.6 nA (ss, 3.6 V) to 150.4 nA (ff, 2.5 V) over the five corners
# and the crossings ss_bcs and ff_wcs at 2.5 and 3.6 V (schematic at commit 8d550a6). The range holds that with
# 6 % to spare at the top, and the zero state and a start-up device left on both lie far outside it.
RANGE = (60e-9, 160e-9)
RAMP_GMIN = 1e-15
# a start-up figure without a live reference counts as a full-scale error
NO_DC_ERROR = 100.0


@dataclass(frozen=True)
class Result:
    error_pct: float
    dc: float
    live: float
    start_gate: float
    in_band: bool
    in_range: bool
    started: bool
    leak: float = math.nan

    @property
    def valid(self):
        return self.in_band and self.in_range and self.started


def dc_deck(run, netlist, code):
    """The live state followed from 27 C to the run's temperature: its first point gives the 27 C current, its
    last the DC value and the start-up gate."""
    if run.temp == iref.START_TEMP:
        picks = ["let iout_dc = i(vload)", "let start_gate = v(xdut.su)", "let iout_live = i(vload)",
                 "let leak = i(v.xdut.vleak)"]
    else:
        picks = ["let last = length(i(vload)) - 1", "let iout_dc = i(vload)[last]",
                 "let start_gate = v(xdut.su)[last]", "let iout_live = i(vload)[0]",
                 "let leak = i(v.xdut.vleak)[last]"]
    control = [*iref.follow_lines(run.temp), *picks, "print iout_dc start_gate iout_live leak"]
    lines = [f"* iref dc followed from the live state, code {code}", *iref.dut_lines(run, netlist, code),
             iref.nodeset(run.vdd), ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_deck(run, netlist, code):
    start, stop = WINDOW
    control = [f"tran 1u {stop:g} 0 {MAX_STEP:g}",
               f"meas tran high max i(vload) from={start:g} to={stop:g}",
               f"meas tran low min i(vload) from={start:g} to={stop:g}",
               f"meas tran gate_end find v(xdut.su) at={stop:g}",
               "let iout_high = high", "let iout_low = low", "let start_gate_end = gate_end",
               "print iout_high iout_low start_gate_end"]
    # reltol tighter than the default and Gear integration: with a start-up device left on, the trapezoidal rule
    # stopped on a time step too small in some cases. gmin below the default: the middle node of the off start-up
    # stack is held by leakage alone, and with KLU and gmin at 1e-12 S it drifted to vss while iout settled 0.8 % off
    # its DC value at ss and -40 C, where the sparse solver and KLU at 1e-15 S agree with the DC value.
    options = f".option reltol=1e-4 gmin={RAMP_GMIN:g} method=gear"
    lines = [f"* iref start-up from a {RAMP * 1e3:g} ms supply ramp, code {code}",
             *iref.dut_lines(run, netlist, code, ramp=RAMP), options, iref.KLU, ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_dc(log, where):
    # Reject an operating point that ngspice reached only by its transient fallback. With the start-up gate tied
    # to vdd that fallback gave iout of -0.9 to 1.2 uA, which is no solution of the cell.
    if "transient op" in log.lower():
        raise SpiceError(f"{where}: the operating point was reached only by the transient fallback")
    found = values(log, ["iout_dc", "start_gate", "iout_live", "leak"], where)
    return found["iout_dc"], found["iout_live"], found["leak"]


def read_ramp(log, where):
    found = values(log, ["iout_low", "iout_high", "start_gate_end"], where)
    return found["iout_low"], found["iout_high"], found["start_gate_end"]


def judge(low, high, dc, live, start_gate, vdd, band=BAND, span=RANGE):
    """The error over the window against the DC value when the DC value is live: within band of the 27 C
    current, that current within span, and the start-up gate at vdd. Otherwise the error is taken against the
    27 C current clamped into span and counts as at least NO_DC_ERROR, as does a DC value that was not solved
    (dc and live None)."""
    started = start_gate >= vdd - iref.STARTUP_OFF
    if dc is None:
        return Result(NO_DC_ERROR, math.nan, math.nan, start_gate, False, False, started)
    if live is None or not all(math.isfinite(value) for value in (low, high, dc, live, start_gate)):
        raise iref.BenchError(f"the start-up figures are not all numbers: {low}, {high}, {dc}, {live}, {start_gate}")

    in_range = span[0] <= live <= span[1]
    in_band = live > 0 and abs(dc / live - 1) <= band
    valid = in_band and in_range and started
    reference = dc if valid else min(max(live, span[0]), span[1])
    error = max(abs(high - reference), abs(low - reference)) / reference * 100
    if not valid:
        error = max(error, NO_DC_ERROR)
    return Result(error, dc, live, start_gate, in_band, in_range, started)


def measure(run, code=iref.POWER_ON):
    runner = run.runner()
    netlist, dc_netlist = iref.merged_netlists(run)
    split = run.folder / "iref_merged_dc_leak.spice"
    split.write_text(iref.split_startup(dc_netlist.read_text()))
    try:
        log = runner.run("dc", dc_deck(run, split, code), seed=run.seed)
        dc, live, leak = read_dc(log, runner.folder("dc"))
    except SpiceError as error:
        print(f"no DC value: {error}".splitlines()[0])
        dc, live, leak = None, None, math.nan

    log = runner.run("ramp", ramp_deck(run, netlist, code), seed=run.seed)
    low, high, start_gate = read_ramp(log, runner.folder("ramp"))
    return replace(judge(low, high, dc, live, start_gate, run.vdd), leak=leak)


def held(flag):
    return "yes" if flag else "no"


def main():
    try:
        result = measure(iref.Run.from_environment())
    except iref.spice_errors() as error:
        iref.fail(error)
    low, high = RANGE
    print(f"dc {result.dc * 1e9:.2f} nA, {LIVE_TEMP} C {result.live * 1e9:.2f} nA (nan: not solved)")
    print(f"dc within {BAND:.0%} of the {LIVE_TEMP} C current: {held(result.in_band)}")
    print(f"{LIVE_TEMP} C current within {low * 1e9:g} to {high * 1e9:g} nA: {held(result.in_range)}")
    print(f"start-up device off at the end of the window: {held(result.started)}")
    iref.report("error_pct", result.error_pct)
    iref.report("startup_gate_v", result.start_gate)
    if not math.isnan(result.dc):
        iref.report("iout_dc_na", result.dc * 1e9)
    if not math.isnan(result.live):
        iref.report("iout_live_na", result.live * 1e9)
    # the start-up branch's current into vg at the DC value, with its device off
    if not math.isnan(result.leak):
        iref.report("startup_leak_pa", result.leak * 1e12)


if __name__ == "__main__":
    main()
