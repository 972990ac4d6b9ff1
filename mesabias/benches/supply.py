from mesabias import trim
from mesabias.benches import die, iref
from mesabias.benches.trim import describe
from mesabias.measure import MeasureError, line_pct_per_v


def measure(run):
    """The die trimmed at 27 C in one session, then swept over the supply at the run's temperature in a second
    session, whose nodesets hold every net at the live state of the trimmed code followed from 27 C: an op
    straight at -40 C can settle at a point with y near vss and the start-up device on (doc/iref.rst, Layout)."""
    _, netlist = iref.merged_netlists(run)
    with die.session(run, netlist=netlist, name="supply") as session:
        result = trim.search(die.Die(session, run.vdd))
    state = iref.live_state(run, run.runner(), netlist, result.code, "supply_state")
    with die.session(run, netlist=netlist, name="supply_sweep", limit=2, code=result.code, state=state) as session:
        points = die.Die(session, run.vdd, result.code).supply(result.code, run.temp)
    line = line_pct_per_v([(vdd, current) for vdd, current, _ in points])
    supply = [cell for vdd, _, cell in points if abs(vdd - run.vdd) < 1e-6]
    if len(supply) != 1 or supply[0] <= 0:
        raise iref.BenchError(f"no positive supply current at {run.vdd:g} V in the sweep")
    return result, line, supply[0]


def main():
    try:
        run = iref.Run.from_environment()
        result, line, supply = measure(run)
    except (trim.TrimError, MeasureError, *iref.spice_errors()) as error:
        iref.fail(error)
    print(f"trimmed at {die.ROOM} C and {run.vdd:g} V: {describe(result)}")
    print(f"supply sweep at {run.temp:g} C")
    iref.report("line_pct_per_v", line)
    iref.report("idd_na", supply * 1e9)
    iref.report("code", result.code)


if __name__ == "__main__":
    main()
