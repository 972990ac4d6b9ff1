import math
from dataclasses import dataclass

from mesabias.benches import iref
from mesabias.spice import SpiceError, values

RAMP = 1e-3
WINDOW = (2.0e-3, 2.2e-3)
MAX_STEP = 5e-6
# the DC value must lie within BAND of the current of the power-on code at the corner, its supply and 27 C
# (the operating-point table of doc/iref.rst, which tests/test_iref.py simulates again); the zero state
# and a start-up device left on both lie far outside
BAND = 0.10
LIVE_TEMP = 27
# a DC value that cannot be solved leaves no reference, which counts as a full-scale error
NO_DC_ERROR = 100.0
LIVE = {"tt": 99.22e-9, "ss": 69.67e-9, "ff": 147.84e-9, "sf": 105.90e-9, "fs": 92.81e-9}


@dataclass(frozen=True)
class Result:
    error_pct: float
    dc: float
    live: float
    start_gate: float
    in_band: bool
    started: bool


def dc_deck(run, netlist, code):
    control = ["op", "let iout_dc = i(vload)", "let start_gate = v(xdut.su)", "print iout_dc start_gate"]
    lines = [f"* iref dc with a nodeset on vg, code {code}", *iref.dut_lines(run, netlist, code), iref.NODESET,
             ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_deck(run, netlist, code):
    start, stop = WINDOW
    control = [f"tran 1u {stop:g} 0 {MAX_STEP:g}",
               f"meas tran high max i(vload) from={start:g} to={stop:g}",
               f"meas tran low min i(vload) from={start:g} to={stop:g}",
               f"meas tran gate_end find v(xdut.su) at={stop:g}",
               "let iout_high = high", "let iout_low = low", "let start_gate_end = gate_end",
               "print iout_high iout_low start_gate_end"]
    # reltol tighter than the default: with a start-up device left on, the default stopped on a time step too small
    lines = [f"* iref start-up from a {RAMP * 1e3:g} ms supply ramp, code {code}",
             *iref.dut_lines(run, netlist, code, ramp=RAMP), ".option reltol=1e-4", ".control", *control, ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def judge(low, high, dc, live, start_gate, vdd, band=BAND):
    """The error over the window against the DC value. A DC value outside band of the stated live current, or
    a start-up gate that has not reached vdd, gives no live reference, so the error is then taken against
    the stated live current; a DC value that could not be solved (None) counts as NO_DC_ERROR."""
    if live <= 0:
        raise iref.BenchError(f"the stated current at {LIVE_TEMP} C is {live:g} A")
    if dc is None:
        return Result(NO_DC_ERROR, math.nan, live, start_gate, False, start_gate >= vdd - iref.STARTUP_OFF)
    in_band = abs(dc / live - 1) <= band
    started = start_gate >= vdd - iref.STARTUP_OFF
    reference = dc if in_band and started else live
    error = max(abs(high - reference), abs(low - reference)) / reference * 100
    return Result(error, dc, live, start_gate, in_band, started)


def measure(run, code=iref.POWER_ON, live=LIVE):
    if run.corner not in live:
        raise iref.BenchError(f"no live current is stated for corner {run.corner}")
    runner = run.runner()
    try:
        log = runner.run("dc", dc_deck(run, run.netlist, code), seed=run.seed)
        dc = values(log, ["iout_dc", "start_gate"], runner.folder("dc"))["iout_dc"]
    except SpiceError as error:
        print(f"no DC value: {error}".splitlines()[0])
        dc = None

    log = runner.run("ramp", ramp_deck(run, run.netlist, code), seed=run.seed)
    ramp = values(log, ["iout_high", "iout_low", "start_gate_end"], runner.folder("ramp"))
    return judge(ramp["iout_low"], ramp["iout_high"], dc, live[run.corner], ramp["start_gate_end"],
                 run.vdd)


def main():
    try:
        result = measure(iref.Run.from_environment())
    except iref.spice_errors() as error:
        iref.fail(error)
    print(f"dc {result.dc * 1e9:.2f} nA (nan: not solved) against {result.live * 1e9:.2f} nA stated for the corner at {LIVE_TEMP} C, "
          f"{'within' if result.in_band else 'outside'} {BAND:.0%}; start-up device "
          f"{'off' if result.started else 'on'} at the end of the window")
    iref.report("error_pct", result.error_pct)
    iref.report("startup_gate_v", result.start_gate)
    if not math.isnan(result.dc):
        iref.report("iout_dc_na", result.dc * 1e9)


if __name__ == "__main__":
    main()
